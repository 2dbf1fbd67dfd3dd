"""Injection phase response and settling tests"""

import numpy as np
import pytest

from nemtrak import injection
from nemtrak.measure import MeasurementError

NS = 1e-9
PS = 1e-12


def response(phase):
    """A known phase response with its stable zero at 0.25 and a slope there of -0.4"""
    phase = np.asarray(phase) % 1.0
    return 0.05 * np.sin(2 * np.pi * (0.25 - phase)) + 0.0159155 * np.sin(4 * np.pi * (0.25 - phase))


def extremes(function):
    grid = np.linspace(0, 1, 100000, endpoint=False)
    values = function(grid)
    return values.max(), -values.min()


def known_points(count=40):
    phases = (np.arange(count) * 0.618034) % 1.0
    return phases, response(phases)


def ring_with_pulses(jumps_at, period=0.8 * NS, cycles=200, drift=0.0, spacing=6.5):
    """Ring edges with a phase jump at each pulse, and the pulses' starts and stops"""
    phase_shift = 0.0
    edges = []
    starts = []
    stops = []
    time = 0.0
    pulse_index = 0
    next_pulse = 3.3 * period
    for cycle in range(cycles):
        local = period * (1 + drift * time / NS)
        time += local
        while next_pulse < time:
            position = 1 - (time - next_pulse) / local
            jump = jumps_at(position)
            starts.append(next_pulse - 50 * PS)
            stops.append(next_pulse + 50 * PS)
            time -= jump * local
            phase_shift += jump
            pulse_index += 1
            next_pulse += (spacing + 0.37 * (pulse_index % 3)) * period
        edges.append(time)
    return np.array(edges), np.array(starts), np.array(stops)


# Phase jumps from edges

def test_jumps_recover_a_known_response():
    edges, starts, stops = ring_with_pulses(lambda phase: float(response(phase)))
    phases, jumps = injection.phase_jumps(edges, starts, stops)
    assert phases.size > 20
    assert jumps == pytest.approx(response(phases), abs=2e-3)


def test_jumps_ignore_a_slow_drift_of_the_period():
    edges, starts, stops = ring_with_pulses(lambda phase: 0.05, drift=1e-3)
    phases, jumps = injection.phase_jumps(edges, starts, stops)
    assert jumps == pytest.approx(0.05, abs=1e-3)


def test_an_advance_reads_positive_and_a_retard_negative():
    for size in (0.03, -0.03):
        edges, starts, stops = ring_with_pulses(lambda phase: size)
        _, jumps = injection.phase_jumps(edges, starts, stops)
        assert np.all(np.sign(jumps) == np.sign(size))


def test_jumps_need_rising_edges():
    with pytest.raises(MeasurementError):
        injection.phase_jumps([3.0, 2.0, 1.0], [1.5], [1.6])


def test_jumps_need_pulses_with_edges_either_side():
    edges = np.arange(10) * NS
    with pytest.raises(MeasurementError):
        injection.phase_jumps(edges, [0.5 * NS], [0.6 * NS])


# Figures of the phase response

def test_response_figures_of_a_known_response():
    advance, retard, beta, lock = injection.phase_response(*known_points())
    expected_advance, expected_retard = extremes(response)
    assert advance == pytest.approx(expected_advance, abs=1e-3)
    assert retard == pytest.approx(expected_retard, abs=1e-3)
    # slope at 0.25 is 2 pi 0.05 + 4 pi 0.0159155 = 0.5142
    assert beta == pytest.approx(2 * np.pi * 0.05 + 4 * np.pi * 0.0159155, rel=0.02)
    assert lock == pytest.approx(0.25, abs=0.005)


def test_response_takes_the_stable_zero_and_not_the_unstable_one():
    phases, jumps = known_points()
    _, _, _, lock = injection.phase_response(phases, jumps)
    mirrored = injection.phase_response((1 - phases) % 1.0, -jumps)
    assert lock == pytest.approx(0.25, abs=0.005)
    assert mirrored[3] == pytest.approx(0.75, abs=0.005)
    assert mirrored[0] == pytest.approx(extremes(response)[1], abs=1e-3)


def test_response_picks_the_larger_lobe_in_either_order():
    # Two advance lobes of unequal height, sampled forwards and backwards
    def lobes(phase):
        return 0.04 * np.sin(2 * np.pi * phase) + 0.02 * np.sin(6 * np.pi * phase) - 0.01
    phases = (np.arange(50) * 0.618034) % 1.0
    expected = extremes(lobes)
    forward = injection.phase_response(phases, lobes(phases))
    backward = injection.phase_response(phases[::-1], lobes(phases[::-1]))
    assert forward[:2] == pytest.approx(expected, abs=1e-3)
    assert backward[:2] == pytest.approx(expected, abs=1e-3)


def test_response_rejects_a_rough_response():
    phases = (np.arange(40) * 0.618034) % 1.0
    jumps = response(phases)
    jumps[7] += 0.05
    with pytest.raises(MeasurementError):
        injection.phase_response(phases, jumps)


def test_response_rejects_a_gap_in_the_cycle():
    phases = np.linspace(0, 0.6, 30)
    with pytest.raises(MeasurementError):
        injection.phase_response(phases, response(phases))


def test_response_rejects_one_sign():
    phases = np.linspace(0, 1, 40, endpoint=False)
    with pytest.raises(MeasurementError):
        injection.phase_response(phases, 0.01 + 0.005 * np.sin(2 * np.pi * phases))


def test_response_rejects_too_few_points():
    phases = np.linspace(0, 1, 12, endpoint=False)
    with pytest.raises(MeasurementError):
        injection.phase_response(phases, response(phases))


# Settling

def settling_record(time_constant=15 * NS, step=0.05 * NS, stop=150 * NS):
    """A ring enabled at 2 ns whose frequency settles exponentially from 1% fast to 1.2 GHz"""
    time = np.arange(0, stop, step)
    frequency = 1.2e9 * (1 + 0.01 * np.exp(-(time - 2 * NS) / time_constant))
    phase = np.cumsum(frequency) * step
    ring = np.where(time > 2 * NS, np.sin(2 * np.pi * phase), -1.0)
    return time, ring


def test_settling_of_a_known_exponential():
    time, ring = settling_record()
    settle, settled = injection.settling_time(time, ring, 2 * NS, 0.0, group=4)
    # 1% decays to 0.05% after ln(20) time constants
    assert settle == pytest.approx(15 * NS * np.log(20), abs=3 * NS)
    assert settled == pytest.approx(1.2e9, rel=2e-4)


def test_settling_rejects_a_record_still_drifting():
    time, ring = settling_record(time_constant=40 * NS, stop=60 * NS)
    with pytest.raises(MeasurementError):
        injection.settling_time(time, ring, 2 * NS, 0.0)


def test_settling_rejects_a_ring_that_never_runs():
    time = np.arange(0, 50 * NS, 0.05 * NS)
    with pytest.raises(MeasurementError):
        injection.settling_time(time, np.zeros_like(time) - 1, 2 * NS, 0.0)


# Files

def run_main(folder, monkeypatch):
    monkeypatch.setattr("sys.argv", ["injection", str(folder)])
    return injection.main()


def test_main_fails_without_files(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch) == 1
    assert "inject_" not in capsys.readouterr().out


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch, capsys):
    for name in ("inject_1200", "inject_600", "settle", "restart"):
        (tmp_path / name).write_text("time v(ringp) v(ringn) v(inj)\n0 1 0.5 0\n1e-9 x 1 1\n")
    assert run_main(tmp_path, monkeypatch) == 1
    assert "=" not in capsys.readouterr().out


def test_main_fails_where_a_record_gives_no_figure(tmp_path, monkeypatch, capsys):
    # A ring that never runs gives no figure, but the records are whole
    time = np.arange(0, 20 * NS, 0.05 * NS)
    flat = np.zeros_like(time)
    columns = {"v(ringp)": flat + 1.0, "v(ringn)": flat + 1.0, "v(inj)": flat, "v(ring_en)": flat + 1.8,
               "v(vdd_load)": flat + 1.8}
    header = "time " + " ".join(columns)
    rows = np.column_stack([time] + list(columns.values()))
    for name in ("inject_1200", "inject_600", "settle", "restart"):
        np.savetxt(tmp_path / name, rows, header=header, comments="")
    assert run_main(tmp_path, monkeypatch) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out and "inject_600" in captured.err


def test_point_figures_of_a_synthetic_record():
    # A sine ring whose phase jumps by the known response at each pulse
    period = 0.8 * NS
    edges, starts, stops = ring_with_pulses(lambda phase: float(response(phase)), period=period, cycles=400)
    time = np.arange(0, edges[-1], 5 * PS)
    phase = np.interp(time, edges, np.arange(edges.size), left=np.nan)
    phase = np.where(np.isnan(phase), (time - edges[0]) / period, phase)
    inject = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        inject[(time >= start) & (time <= stop)] = 1.8
    vectors = {"time": time, "v(ringp)": 1.5 + 0.2 * np.sin(2 * np.pi * phase),
               "v(ringn)": 1.5 - 0.2 * np.sin(2 * np.pi * phase), "v(inj)": inject,
               "v(vdd_load)": np.full_like(time, 1.8)}
    figures = dict(injection.point_figures(vectors))
    expected_advance, expected_retard = extremes(response)
    assert figures["inject_freq_ghz"] == pytest.approx(1.25, rel=5e-3)
    assert figures["inject_advance_cycles"] == pytest.approx(expected_advance, abs=3e-3)
    assert figures["inject_retard_cycles"] == pytest.approx(expected_retard, abs=3e-3)
    assert figures["inject_beta"] == pytest.approx(0.514, rel=0.05)


# Restart shift

def restart_record(shift, standby=1005 * NS, restart=1025 * NS, stop=1180 * NS, step=20 * PS, before=1.2e9):
    """A ring enabled from the start that goes to standby and comes back shift off its frequency before it"""
    time = np.arange(0, stop, step)
    frequency = np.where(time < standby, before, before * (1 + shift))
    phase = np.cumsum(frequency) * step
    running = (time > 2 * NS) & ((time < standby) | (time > restart + 1 * NS))
    ring = np.where(running, np.sin(2 * np.pi * phase), -1.0)
    enable = np.where((time > standby) & (time < restart), 0.0, 1.8)
    return {"time": time, "v(ringp)": 1.5 + 0.2 * ring, "v(ringn)": 1.5 - 0.2 * ring,
            "v(ring_en)": enable, "v(vdd_load)": np.full_like(time, 1.8), "v(inj)": np.zeros_like(time)}


def shift_of(vectors, **keywords):
    ring = vectors["v(ringp)"] - vectors["v(ringn)"]
    return injection.restart_shift(vectors["time"], ring, 1005 * NS, 1025 * NS, 0.0, **keywords)


def test_restart_shift_of_a_known_step():
    print("restart shift of a ring that comes back 250 ppm fast")
    assert shift_of(restart_record(250e-6)) == pytest.approx(250e-6, abs=5e-6)


def test_restart_shift_keeps_its_sign():
    print("restart shift of a ring that comes back 120 ppm slow")
    figures = dict(injection.restart_figures([restart_record(-120e-6)]))
    assert figures["restart_shift_signed_ppm"] == pytest.approx(-120, abs=5)
    assert figures["restart_shift_ppm"] == pytest.approx(120, abs=5)


def test_restart_shift_of_a_steady_ring_is_zero():
    print("restart shift of a ring that comes back where it was")
    assert abs(shift_of(restart_record(0.0))) < 2e-6


def test_restart_figures_take_the_worst_record():
    print("restart figures over two records")
    records = [restart_record(80e-6), restart_record(-200e-6)]
    for ordered in (records, records[::-1]):
        figures = dict(injection.restart_figures(ordered))
        assert figures["restart_shift_signed_ppm"] == pytest.approx(-200, abs=5)


def test_restart_shift_needs_1_us_of_running():
    print("restart shift of a ring that went to standby after 500 ns")
    vectors = restart_record(0.0)
    ring = vectors["v(ringp)"] - vectors["v(ringn)"]
    with pytest.raises(MeasurementError):
        injection.restart_shift(vectors["time"], ring, 500 * NS, 1025 * NS, 0.0)


def test_restart_shift_rejects_a_short_record():
    print("restart shift of a record that stops 60 ns after the restart")
    with pytest.raises(MeasurementError):
        shift_of(restart_record(0.0, stop=1085 * NS))


def test_restart_shift_rejects_a_ring_that_does_not_restart():
    print("restart shift of a ring that stays stopped after standby")
    vectors = restart_record(0.0)
    after = vectors["time"] > 1005 * NS
    vectors["v(ringp)"][after] = 1.3
    vectors["v(ringn)"][after] = 1.7
    with pytest.raises(MeasurementError):
        injection.restart_figures([vectors])


def test_restart_figures_need_one_standby():
    print("restart figures of a record whose enable never falls")
    vectors = restart_record(0.0)
    vectors["v(ring_en)"] = np.full_like(vectors["time"], 1.8)
    with pytest.raises(MeasurementError):
        injection.restart_figures([vectors])


def save_records(folder, vectors, names):
    header = "time " + " ".join(name for name in vectors if name != "time")
    rows = np.column_stack([vectors[name] for name in vectors])
    for name in names:
        np.savetxt(folder / name, rows, header=header, comments="")
    return header


def test_main_prints_the_restart_shift_from_its_record(tmp_path, monkeypatch, capsys):
    print("restart shift through the post script, with the other records unusable, so that it fails")
    save_records(tmp_path, restart_record(150e-6), ("inject_1200", "inject_600", "settle", "restart"))
    assert run_main(tmp_path, monkeypatch) == 1
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["restart_shift_ppm"]) == pytest.approx(150, abs=5)
    assert float(figures["restart_shift_signed_ppm"]) == pytest.approx(150, abs=5)


def test_main_fails_on_a_garbled_restart_record(tmp_path, monkeypatch, capsys):
    print("post script with a garbled restart record")
    header = save_records(tmp_path, restart_record(0.0), ("inject_1200", "inject_600", "settle"))
    (tmp_path / "restart").write_text(header + "\n0 1 1 1 1 1 0\n1e-9 1 x 1 1 1 0\n")
    assert run_main(tmp_path, monkeypatch) == 1
    assert "restart_shift" not in capsys.readouterr().out


def test_main_fails_without_the_restart_record(tmp_path, monkeypatch, capsys):
    print("post script with every record but the restart run's")
    save_records(tmp_path, restart_record(0.0), ("inject_1200", "inject_600", "settle"))
    assert run_main(tmp_path, monkeypatch) == 1
    assert "=" not in capsys.readouterr().out
