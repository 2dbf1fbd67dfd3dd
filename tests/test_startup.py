"""Start-up timing from the controller's records"""

import json
import math
from pathlib import Path

import pytest

from nemtrak import model_bench, plant, startup
from nemtrak.startup import StartupError

CASES = Path(__file__).parent / "cases" / "startup"


def short_records():
    return startup.read_records(CASES / "short.jsonl")


# Lock times

def test_lock_time_from_the_start_to_the_first_high_edge():
    print("locked rises on the edge 30 ns after a start between edges")
    times = [0, 10000, 20000, 30000, 40000, 50000]
    assert startup.lock_time(times, [0, 0, 0, 0, 1, 1], 5000) == pytest.approx(35e-9)
    assert startup.lock_edge(times, [0, 0, 0, 0, 1, 1], 5000) == 4


def test_lock_time_starts_on_an_edge_that_is_the_start():
    print("a start on an edge counts that edge")
    assert startup.lock_time([0, 10000, 20000], [0, 0, 1], 10000) == pytest.approx(10e-9)


def test_lock_already_high_at_the_start_gives_nothing():
    print("locked high at the start has nothing to time")
    with pytest.raises(StartupError, match="already high"):
        startup.lock_time([0, 10000, 20000], [0, 1, 1], 10000)


def test_lock_that_never_rises_gives_nothing():
    print("locked never rises")
    with pytest.raises(StartupError, match="never rose"):
        startup.lock_time([0, 10000, 20000], [0, 0, 0], 0)


@pytest.mark.parametrize("times, locked, start", [
    ([0, 10000], [0, 0, 1], 0),
    ([0, 20000, 10000], [0, 0, 1], 0),
    ([0, 10000, 20000], [0, 2, 1], 0),
    ([0, math.nan, 20000], [0, 0, 1], 0),
    ([0, "x", 20000], [0, 0, 1], 0),
    ([], [], 0),
    ([0, 10000, 20000], [0, 0, 1], None),
    ([0, 10000, 20000], [0, 0, 1], 30000),
])
def test_garbled_records_fail(times, locked, start):
    print(f"garbled record {times} {locked} from {start}")
    with pytest.raises(StartupError):
        startup.lock_time(times, locked, start)


# Records

def test_short_record_gives_its_known_answers():
    print("cold start 25 ns, code 5 at lock, relock 30 ns after a 50 us standby")
    found, reasons = startup.measure(short_records()[16])
    assert found["cold_start"] == pytest.approx(25e-9)
    assert found["relock"] == pytest.approx(30e-9)
    assert found["code"] == 5
    assert reasons == []


def test_record_that_never_locks_gives_no_figure():
    print("N = 8 never locks: no cold start, relock or code")
    found, reasons = startup.measure(short_records()[8])
    assert found == {"cold_start": None, "relock": None, "code": None}
    assert any("never rose" in reason for reason in reasons)
    assert any("check failed" in reason for reason in reasons)


def test_missing_record_gives_no_figure():
    found, reasons = startup.measure(None)
    print(f"no record: {reasons}")
    assert found == {"cold_start": None, "relock": None, "code": None}
    assert reasons


def test_relock_withheld_without_the_ring_settling():
    print("the relock is run but not given where the ring's settling was not measured")
    found, reasons = startup.measure(short_records()[16], settled=False)
    assert found["relock"] is None
    assert found["cold_start"] == pytest.approx(25e-9)
    assert any("0.030 us" in reason for reason in reasons)


def test_relock_needs_a_full_standby():
    print("a standby 10 ns short gives no relock")
    record = dict(short_records()[16], standby_ps=70000 + 10000)
    found, reasons = startup.measure(record)
    assert found["relock"] is None and found["cold_start"] is not None
    assert any("standby lasted" in reason for reason in reasons)


def test_relock_needs_the_standby_state_before_the_exit():
    print("a record without standby before the exit gives no relock")
    record = short_records()[16]
    record["states"] = [6 if state == 7 else state for state in record["states"]]
    found, reasons = startup.measure(record)
    assert found["relock"] is None
    assert any("not standby" in reason for reason in reasons)


def test_garbled_results_file_fails():
    print("a results file with a cut line")
    with pytest.raises(StartupError):
        startup.read_records(CASES / "garbled.jsonl")


def test_missing_fields_give_no_figure():
    record = short_records()[16]
    del record["codes"]
    found, reasons = startup.measure(record)
    print(f"record without codes: {reasons}")
    assert found["cold_start"] is None and found["code"] is None
    assert any("garbled" in reason for reason in reasons)


# Rows

@pytest.mark.parametrize("order", [1, -1])
def test_rows_take_the_slowest_n_in_either_order(order):
    print("worst cold start and relock over N, code from N = 16")
    colds = dict(zip(model_bench.MULTIPLIERS[::order], (8e-6, 11e-6, 9e-6, 10e-6, 7e-6)))
    relocks = dict(zip(model_bench.MULTIPLIERS[::order], (0.6e-6, 0.5e-6, 0.9e-6, 0.7e-6, 0.8e-6)))
    found = {n: {"cold_start": colds[n], "relock": relocks[n], "code": n // 2 - 3} for n in model_bench.MULTIPLIERS}
    rows = model_bench.startup_rows(found)
    assert rows == {"cold_start_us": pytest.approx(11.0), "relock_us": pytest.approx(0.9), "code_1g2_model": 5}


def test_rows_leave_out_a_figure_with_an_n_missing():
    print("an N without a lock leaves out both times, and no N = 16 leaves out the code")
    found = {n: {"cold_start": 8e-6, "relock": 0.6e-6, "code": 5} for n in model_bench.MULTIPLIERS}
    found[16] = {"cold_start": None, "relock": None, "code": None}
    assert model_bench.startup_rows(found) == {}
    found[16] = {"cold_start": 8e-6, "relock": None, "code": 6}
    assert model_bench.startup_rows(found) == {"cold_start_us": pytest.approx(8.0), "code_1g2_model": 6}


def test_rows_from_the_short_records():
    print("the short records' N = 8 never locks, so only the code is given")
    found = {n: startup.measure(record)[0] for n, record in short_records().items()}
    assert model_bench.startup_rows(found) == {"code_1g2_model": 5}


# Runs that cannot give figures

def blocks_at_tt():
    return plant.read_case(Path(__file__).parent / "cases" / "logic" / "cold_start_16.json")[0]


def test_no_icarus_gives_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(startup.shutil, "which", lambda name: None)
    found, spent = startup.run_startup(blocks_at_tt(), {n: 1e3 for n in model_bench.MULTIPLIERS}, tmp_path)
    error = capsys.readouterr().err
    print(f"without iverilog: {error.strip()}")
    assert found == {} and spent is None
    assert "iverilog" in error
    assert model_bench.startup_rows(found) == {}


def test_crashed_run_gives_no_figure(monkeypatch, tmp_path, capsys):
    def crash(*arguments, **keywords):
        raise SystemExit(1)
    monkeypatch.setattr(startup.shutil, "which", lambda name: "/bin/iverilog")
    monkeypatch.setattr(startup, "run_cocotb", crash)
    found, spent = startup.run_startup(blocks_at_tt(), {n: 1e3 for n in model_bench.MULTIPLIERS}, tmp_path)
    error = capsys.readouterr().err
    print(f"crashed run: {error.strip().splitlines()[0]}")
    assert all(value is None for figures in found.values() for value in figures.values())
    assert spent is not None and model_bench.startup_rows(found) == {}
    assert "no record" in error
    assert (tmp_path / "startup" / "startup_blocks.json").exists()


def save_blocks(monkeypatch, folder, resistances):
    """Leave the blocks file of a start-up run whose simulation does nothing"""
    with monkeypatch.context() as patch:
        patch.setattr(startup.shutil, "which", lambda name: "/bin/iverilog")
        patch.setattr(startup, "run_cocotb", lambda *arguments, **keywords: None)
        startup.run_startup(blocks_at_tt(), resistances, folder)


def test_replay_reads_the_saved_blocks(monkeypatch, tmp_path):
    passed = {}

    def fake_run(blocks, resistances, folder, settled):
        passed.update(blocks=blocks, resistances=resistances, settled=settled)
        return {}, 0.0
    save_blocks(monkeypatch, tmp_path, {n: 1e3 + n for n in model_bench.MULTIPLIERS})
    monkeypatch.setattr(startup, "run_startup", fake_run)
    saved = tmp_path / "startup" / "startup_blocks.json"
    print(f"replaying {saved.name}")
    startup.replay(saved, tmp_path / "again", settled=False)
    assert passed["resistances"] == {n: 1e3 + n for n in model_bench.MULTIPLIERS}
    assert passed["blocks"].divider.swing == blocks_at_tt().divider.swing and passed["settled"] is False
    assert startup.main([str(saved), str(tmp_path / "again")]) == 1


def test_replay_without_resistances_fails(monkeypatch, tmp_path):
    save_blocks(monkeypatch, tmp_path, {n: 1e3 for n in model_bench.MULTIPLIERS})
    saved = tmp_path / "startup" / "startup_blocks.json"
    data = json.loads(saved.read_text())
    del data["tracking_resistances"]["16"]
    saved.write_text(json.dumps(data))
    print("replaying blocks without the resistance at N = 16")
    with pytest.raises(StartupError):
        startup.replay(saved, tmp_path / "again")
    assert startup.main([str(saved), str(tmp_path / "again")]) == 1
