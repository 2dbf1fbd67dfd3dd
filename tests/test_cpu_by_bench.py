"""CPU by bench"""

from pathlib import Path

import pytest

from nemtrak import cpu_by_bench


def fake_process(proc, pid, utime, stime, folder, start=100):
    entry = proc / str(pid)
    entry.mkdir()
    rest = ["S"] + ["0"] * 10 + [str(utime), str(stime)] + ["0"] * 6 + [str(start)] + ["0"] * 20
    (entry / "stat").write_text(f"{pid} (ngspice -b) " + " ".join(rest) + "\n")
    (entry / "cwd").symlink_to(folder)


def test_reads_times_and_folders(tmp_path):
    proc = tmp_path / "proc"
    proc.mkdir()
    run = tmp_path / "run"
    run.mkdir()
    fake_process(proc, 12, 300, 100, run)
    fake_process(proc, 13, 100, 300, run, start=7)
    found = cpu_by_bench.process_times(proc)
    ticks = cpu_by_bench.TICKS
    assert found[("12", "100")] == (400 / ticks, str(run))
    assert found[("13", "7")] == (400 / ticks, str(run))


def test_garbled_stat_fails(tmp_path):
    proc = tmp_path / "proc"
    (proc / "5").mkdir(parents=True)
    (proc / "5" / "stat").write_text("5 (ngspice) S 1 2\n")
    (proc / "5" / "cwd").symlink_to(tmp_path)
    with pytest.raises(IndexError):
        cpu_by_bench.process_times(proc)


def test_bench_of_run_folders(tmp_path):
    base = tmp_path / "build" / "signoff"
    loop = base / "nemtrak" / "spec" / "loop" / "ff_cold"
    loop.mkdir(parents=True)
    assert cpu_by_bench.bench_of(loop, base) == ("nemtrak", "loop", "ff_cold")
    assert cpu_by_bench.bench_of(base / "nemtrak" / "spec", base) == ("nemtrak", "spec", "")
    assert cpu_by_bench.bench_of(tmp_path, base) is None
    assert cpu_by_bench.bench_of(base, base) is None


def test_table_sums_by_bench():
    totals = {("nemtrak", "loop", "tt"): 600.0, ("nemtrak", "loop", "ss_hot"): 1200.0,
              ("nemtrak", "pump", "tt"): 60.0}
    lines = cpu_by_bench.table(totals)
    assert lines[0] == "nemtrak loop: 30.0 CPU min (ss_hot 20.0, tt 10.0)"
    assert lines[1] == "nemtrak pump: 1.0 CPU min (tt 1.0)"
    assert lines[-1] == "total under build/signoff: 31.0 CPU min"
