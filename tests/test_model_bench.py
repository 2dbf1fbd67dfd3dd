"""Model bench reductions and decks"""

from pathlib import Path

import numpy as np
import pytest

from nemtrak import model_bench as bench
from nemtrak import model_decks as decks
from nemtrak.measure import MeasurementError
from nemtrak.spice import Setting

CASES = Path(__file__).parent / "cases"
NS = 1e-9
PS = 1e-12
CONTROLS = decks.CONTROLS


def straight_bands(slope=0.3, order=1):
    """Bands 1.2 times apart, band 2 at 1.2 GHz at the preset, each rising slope per volt"""
    table = np.array([[1.2e9 * 1.2 ** (2 - band) * (1 + slope * (control - 0.85)) for control in CONTROLS]
                      for band in range(8)])
    return table if order > 0 else table[::-1]


def measured(table):
    return {(band, control): table[band, k] for band in range(8) for k, control in enumerate(CONTROLS)}


# Ring

def test_window_frequencies_read_each_plateau():
    print("reading two plateaus of a ring at 1.0 and 1.25 GHz")
    edges = np.concatenate((np.arange(0, 20) * 1.0 * NS, 20 * NS + np.arange(1, 30) * 0.8 * NS))
    found = bench.window_frequencies(edges, [(10 * NS, 19.5 * NS), (30 * NS, 42 * NS)])
    assert found == pytest.approx([1e9, 1.25e9], rel=1e-9)


def test_window_without_edges_fails():
    print("checking that a stopped ring fails")
    with pytest.raises(MeasurementError):
        bench.window_frequencies(np.arange(10) * NS, [(20 * NS, 30 * NS)])


def test_band_table_orders_the_curves():
    print("assembling band curves from a mapping")
    table = straight_bands()
    assert np.allclose(bench.band_table(measured(table)), table)


def test_band_table_fails_on_missing_or_garbled_points():
    print("checking a missing point, a falling curve and swapped bands")
    points = measured(straight_bands())
    del points[(3, CONTROLS[1])]
    with pytest.raises(MeasurementError):
        bench.band_table(points)
    falling = measured(straight_bands(slope=-0.3))
    with pytest.raises(MeasurementError):
        bench.band_table(falling)
    with pytest.raises(MeasurementError):
        bench.band_table(measured(straight_bands(order=-1)))


def test_operating_choice_solves_a_straight_band():
    print("solving 1.1 GHz and 0.6 GHz on straight bands of 0.3 per volt")
    table = straight_bands()
    band, control, gain = bench.operating_choice(CONTROLS, table, 1.1e9)
    assert band == 2
    assert control == pytest.approx(0.85 + (1.1 / 1.2 - 1) / 0.3, abs=1e-6)
    assert gain == pytest.approx(0.3 * 1.2e9, rel=1e-6)
    band, control, gain = bench.operating_choice(CONTROLS, table, 0.6e9)
    assert band == 6
    assert gain == pytest.approx(0.3 * 1.2e9 * 1.2 ** -4, rel=1e-6)


def test_operating_choice_fails_outside_the_band():
    print("checking that a target beyond a band's reach fails")
    with pytest.raises(MeasurementError):
        bench.operating_choice(CONTROLS, straight_bands(slope=0.01), 1.1e9)


def test_shifts_keep_their_sign():
    print("a held divider that slows the ring gives a negative shift")
    assert bench.fractional_shift(0.9995e9, 1e9) == pytest.approx(-5e-4)
    assert bench.fractional_shift(1e9, 0.9995e9) > 0
    with pytest.raises(MeasurementError):
        bench.fractional_shift(0.0, 1e9)


def test_restart_stretch_reads_the_first_periods():
    print("a first divided period of 3 ring periods after a release")
    ring = 0.8 * NS
    divided = 10 * NS + np.concatenate(([0.0], 3 * ring + 2 * ring * np.arange(6)))
    assert bench.restart_stretch(divided, 9 * NS, ring) == pytest.approx(3.0)
    assert bench.restart_stretch(divided, 9 * NS, ring / 2) == pytest.approx(6.0)
    assert bench.restart_stretch(divided[:3], 9 * NS, ring) == np.inf
    assert bench.restart_stretch(divided, 30 * NS, ring) == np.inf
    assert bench.restart_stretch(divided, 9 * NS, ring, stop=15 * NS) == np.inf


def test_swing_of_a_sine():
    print("a 0.45 V sine has 0.45 V of peak swing")
    time = np.linspace(0, 10 * NS, 2001)
    assert bench.peak_swing(0.45 * np.sin(2 * np.pi * 1.2e9 * time)) == pytest.approx(0.45, rel=1e-4)
    with pytest.raises(MeasurementError):
        bench.peak_swing([np.nan, 1.0])


# Injection

def ring_vectors(strength, lock=0.3, period=0.8 * NS, pulses=30, spacing=5.5):
    """Ring and inj waveforms in which each pulse jumps the ring by a sine response of slope -strength"""
    first = 10 * period
    edges, starts, time = [], [0.5 * NS], 0.0
    centre = first
    count = 0
    while count < pulses or time < centre + 8 * period:
        time += period
        if count < pulses and centre < time:
            phase = 1 - (time - centre) / period
            time -= strength / (2 * np.pi) * np.sin(2 * np.pi * (lock - phase)) * period
            starts.append(centre - 50 * PS)
            count += 1
            centre += (spacing + 0.37 * (count % 3) + 0.0618 * count) * period
        edges.append(time)
    edges = np.array(edges)
    grid = np.arange(0, edges[-1], 5 * PS)
    cycles = np.interp(grid, edges, np.arange(1, edges.size + 1), left=0)
    inject = np.zeros_like(grid)
    for start in starts:
        inject[(grid >= start) & (grid < start + 100 * PS)] = 1.8
    vectors = {"time": grid, "v(vdd)": np.full_like(grid, 1.8), "v(xcore.inj)": inject,
               "v(xcore.ringp)": 0.2 * np.sin(2 * np.pi * cycles), "v(xcore.ringn)": -0.2 * np.sin(2 * np.pi * cycles)}
    return vectors, first - 60 * PS


@pytest.mark.parametrize("strength", [0.2, 0.4])
def test_injection_fit_recovers_beta(strength):
    print(f"fitting a ring pulled with beta {strength}")
    vectors, first = ring_vectors(strength)
    free_running, _, _, phases, jumps = bench.injection_record(vectors, first)
    frequency, coefficients, (advance, retard, beta, lock) = bench.injection_fit(free_running, phases, jumps)
    assert frequency == pytest.approx(1.25e9, rel=1e-3)
    assert beta == pytest.approx(strength, rel=0.03)
    assert advance == pytest.approx(strength / (2 * np.pi), rel=0.03)
    assert lock == pytest.approx(0.3, abs=0.01)
    assert coefficients.shape == (11,)


def test_injection_fit_needs_pulses():
    print("checking a record without test pulses")
    vectors, first = ring_vectors(0.3)
    with pytest.raises(MeasurementError):
        bench.injection_record(vectors, vectors["time"][-1])


def test_phase_drift_of_a_slow_ring():
    print("a ring 0.4% slower than planned, with pulses 5.5 planned periods apart")
    planned = 1.2e9
    edges = np.arange(400) / (planned * 0.996)
    centres = 20 / planned + 5.5 / planned * np.arange(24)
    assert bench.phase_drift(edges, centres, planned) == pytest.approx(5.5 * (0.996 - 1), rel=1e-6)


def test_injection_runs_again_where_the_pulses_bunch(monkeypatch):
    print("a first run whose pulses all land at one phase, then a run with the drift taken out")
    bunched, first = ring_vectors(0.3, spacing=5.0)
    spread, _ = ring_vectors(0.3)
    records = iter([bunched, spread])
    drifts = []

    def deck(*arguments):
        drifts.append(arguments[6:])
        return "deck"
    monkeypatch.setattr(bench.md, "inject_deck", deck)
    monkeypatch.setattr(bench.md, "inject_plan", lambda frequency, drift=0.0: ([], first, 0.0))
    monkeypatch.setattr(bench, "simulate", lambda setting, text, tag: next(records))
    frequency, _, (_, _, beta, _) = bench.measure_injection(None, None, 2, 0.8, 1.25e9)
    assert len(drifts) == 2 and drifts[0] == () and len(drifts[1]) == 1
    assert frequency == pytest.approx(1.25e9, rel=1e-3) and beta == pytest.approx(0.3, rel=0.05)


def test_inject_plan_takes_the_drift_out():
    print("a plan with a drift moves each pulse earlier by that drift")
    plain, first, _ = decks.inject_plan(1.2e9)
    moved, _, _ = decks.inject_plan(1.2e9, drift=0.02)
    shifts = (np.array(plain[1:]) - np.array(moved[1:])) * 1.2e9
    assert moved[0] == plain[0] and shifts == pytest.approx(0.02 * np.arange(decks.INJECT_PULSES))


# Divider

def test_sweep_thresholds():
    print("a code that stops dividing below 0.3 V and starts again at 0.48 V")
    down = np.array([0.6, 0.48, 0.38, 0.3, 0.24, 0.19])
    up = down[-2::-1]
    low, high = bench.sweep_thresholds(down, down >= 0.3, up, up >= 0.48)
    assert (low, high) == (0.3, 0.48)
    low, high = bench.sweep_thresholds(down, down > 1, up, up > 1)
    assert np.isnan(low) and np.isnan(high)
    low, high = bench.sweep_thresholds(down, down >= 0.38, up, up >= 0.3)
    assert (low, high) == (0.38, 0.38)


def test_free_running_frequency():
    print("a divider output at 1.5 GHz, and one too slow to read")
    edges = np.arange(40) / 1.5e9
    assert bench.free_running(edges, (2 * NS, 20 * NS)) == pytest.approx(1.5e9)
    assert np.isnan(bench.free_running(np.array([1 * NS, 30 * NS]), (0, 20 * NS)))


# Pump

def test_cycle_charges_of_a_constant_current():
    print("10 uA for one reference cycle is 133 fC")
    time = np.linspace(0, 100 * NS, 10001)
    edges = [20 * NS, 20 * NS + 13.3333 * NS, 20 * NS + 2 * 13.3333 * NS]
    charges = bench.cycle_charges(time, np.full_like(time, 10e-6), edges)
    assert charges == pytest.approx([133.333e-15, 133.333e-15], rel=1e-4)
    with pytest.raises(MeasurementError):
        bench.cycle_charges(time, time, [20 * NS, 120 * NS])


def pump_cycles(up, down, standing):
    scheduled = np.array([0, 1000, -1000, 500, -500, 0]) * PS
    measured = scheduled + np.array([1, -2, 2, 0, 1, -1]) * PS
    charges = np.where(measured > 0, up * measured, down * measured) + standing * bench.TREF
    return measured, charges, scheduled


@pytest.mark.parametrize("up, down", [(420e-6, 400e-6), (400e-6, 420e-6)])
def test_pump_currents_recover_each_side(up, down):
    print(f"a pump of {up * 1e6:.0f} uA up and {down * 1e6:.0f} uA down with 50 nA standing")
    found = bench.pump_currents(*pump_cycles(up, down, 50e-9))
    assert found[0] == pytest.approx(up, rel=0.01)
    assert found[1] == pytest.approx(down, rel=0.01)
    assert found[2] == pytest.approx(50e-9, abs=5e-9)


def test_pump_currents_keep_the_sign_of_a_swapped_pump():
    print("a pump that pulls vctrl down on UP gives a negative UP current")
    found = bench.pump_currents(*pump_cycles(-10e-6, 10e-6, -20e-9))
    assert found[0] < 0 < found[1]
    assert found[2] == pytest.approx(-20e-9, rel=0.2)


def test_repeated_cycles_skip_each_step():
    print("keeping the cycles that repeat their offset")
    keep = bench.repeated_cycles([0, 0, 0, 1, 1, -1, -1, 0, 0, 0])
    assert list(keep) == [False, False, True, False, True, False, True, False, True, True]


def test_pump_currents_fail_on_garbled_input():
    print("checking a schedule with one side missing and a garbled charge")
    measured, charges, scheduled = pump_cycles(10e-6, 10e-6, 0)
    positive = scheduled >= 0
    with pytest.raises(MeasurementError):
        bench.pump_currents(measured[positive], charges[positive], scheduled[positive] * 0)
    charges[2] = np.nan
    with pytest.raises(MeasurementError):
        bench.pump_currents(measured, charges, scheduled)
    with pytest.raises(MeasurementError):
        bench.pump_currents(measured[:3], charges, scheduled)


# Filter

@pytest.mark.parametrize("resistance", [17e3, 1e3])
def test_filter_fit_recovers_the_parts(resistance):
    print(f"fitting R = {resistance / 1e3:.0f} kOhm, C1 = 47 pF, C2 = 3 pF")
    frequency = np.logspace(3, 9, 31)
    admittance = bench.filter_admittance(frequency, resistance, 47e-12, 3e-12, 2e-9)
    found = bench.fit_filter(frequency, admittance)
    assert found[:3] == pytest.approx((resistance, 47e-12, 3e-12), rel=0.01)
    assert found[4] < 1e-6


def test_filter_fit_reads_its_case_file():
    print("fitting the admittance written in the case file")
    frequency, values = bench.read_columns(CASES / "model_filter_ac.txt", 3)
    found = bench.fit_filter(frequency, 1 / (values[:, 0] + 1j * values[:, 1]))
    assert found[:3] == pytest.approx((16.9e3, 47e-12, 3e-12), rel=0.01)


def test_filter_fit_fails_on_garbled_input():
    print("checking a garbled case file and a plain capacitor")
    with pytest.raises(MeasurementError):
        bench.read_columns(CASES / "model_filter_ac_garbled.txt", 3)
    frequency = np.logspace(3, 9, 31)
    with pytest.raises(MeasurementError):
        bench.fit_filter(frequency, 2j * np.pi * frequency * 50e-12)


# Start-up

def test_settle_time_takes_the_slowest_trace_in_either_order():
    print("two traces settling at 0.5 and 1.2 us, in both orders")
    time = np.linspace(0, 3e-6, 3001)
    fast = 20e-6 * (1 + 0.3 * np.exp(-time / 0.1e-6))
    slow = 20e-6 * (1 + 0.3 * np.exp(-time / 0.28e-6))
    expected = 0.28e-6 * np.log(30)
    assert bench.settle_time(time, [fast, slow], 0.01) == pytest.approx(expected, abs=25e-9)
    assert bench.settle_time(time, [slow, fast], 0.01) == pytest.approx(expected, abs=25e-9)
    assert bench.settle_time(time, [fast], 0.01) < bench.settle_time(time, [slow], 0.01)


def test_settle_time_ignores_trapezoidal_ringing():
    print("a settled current with alternating ringing reads as settled")
    time = np.linspace(0, 3e-6, 3001)
    ringing = 20e-6 * (1 + 0.05 * (-1) ** np.arange(time.size))
    assert bench.settle_time(time, [ringing], 0.01) < 0.1e-6


def test_settle_time_fails_when_still_moving():
    print("checking a ramp that has not settled")
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasurementError):
        bench.settle_time(time, [20e-6 * (1 + time / 1e-6)], 0.01)


def test_tagged_value():
    print("reading one tagged number from a log")
    log = "note\nmodel_leakage -1.25e-12\n"
    assert bench.tagged_value(log, "model_leakage") == -1.25e-12
    for text in ("note\n", "model_leakage\n", "model_leakage abc\n", log + log):
        with pytest.raises(MeasurementError):
            bench.tagged_value(text, "model_leakage")


# Model figures

@pytest.mark.parametrize("order", [1, -1])
def test_rows_pick_the_worst_n_in_either_order(order):
    print("picking the least and greatest bandwidth and the least margin")
    values = dict(zip(bench.MULTIPLIERS[::order], (0.6e6, 0.9e6, 1.2e6, 1.5e6, 1.8e6)))
    margins = dict(zip(bench.MULTIPLIERS[::order], (70, 62, 55, 58, 66)))
    pulls = dict(zip(bench.MULTIPLIERS[::order], (12, 30, 18, 9, 20)))
    found = {n: {"loop": {"bandwidth": values[n], "phase_margin": margins[n]}, "pull_in": pulls[n]}
             for n in bench.MULTIPLIERS}
    rows = bench.model_rows(found)
    assert rows == {"ftl_bw_min_mhz": pytest.approx(0.6), "ftl_bw_max_mhz": pytest.approx(1.8),
                    "ftl_pm_min_deg": 55, "pullin_cycles": 30}


def test_rows_leave_out_a_figure_with_an_n_missing():
    print("an N without a figure leaves the worst out")
    found = {n: {"loop": {"bandwidth": 1e6, "phase_margin": 60}, "pull_in": 10} for n in bench.MULTIPLIERS[1:]}
    assert bench.model_rows(found) == {}


# Decks

def setting(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    (tmp_path / "build").mkdir()
    return Setting({"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                    "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.71", "ROOT": str(tmp_path)})


def test_band_plan_scales_from_a_measured_band():
    print("planning band plateaus from a guess and from a measured band")
    starts, stops, windows, step = decks.band_plan((0, 1, 2, 3), 0.85)
    assert len(starts) == 4 and all(window[1] == stop for window, stop in zip(windows, stops))
    assert step == pytest.approx(1 / (decks.STEPS_PER_CYCLE * decks.FAST_MARGIN * decks.BAND_GUESS[0]))
    slower = {(0, 0.85): decks.BAND_GUESS[0] / 2}
    _, stops_slow, _, step_slow = decks.band_plan((0, 1, 2, 3), 0.85, slower)
    assert step_slow == pytest.approx(2 / (decks.STEPS_PER_CYCLE * (1 + decks.BAND_MARGIN) * decks.BAND_GUESS[0]))
    assert stops_slow[-1] > stops[-1]


def test_band_plan_starts_the_ring_before_the_first_window():
    print("checking that the first band runs its start cycles after the kick")
    starts, stops, windows, _ = decks.band_plan((0, 1, 2, 3), 0.85)
    period = 1 / (decks.BAND_GUESS[0] * decks.control_factor(0.85))
    assert starts[0] == 0 and decks.KICK < windows[0][0]
    assert windows[0][0] - decks.KICK > decks.START_CYCLES * period


def test_pump_plan_enables_before_the_first_edge():
    print("checking the pump's enable, release and first refd edge")
    offsets, edges = decks.pump_plan()
    assert decks.PUMP_ENABLE < decks.PUMP_RELEASE < edges[0] - bench.CHARGE_LEAD
    assert len(edges) == len(offsets) + 1 and edges[1] - edges[0] == pytest.approx(decks.TREF)


def test_band_estimate_follows_two_measured_points():
    print("estimating a band from two of its points, and from another band")
    known = {(2, 0.7): 1.1e9, (2, 1.0): 1.2e9}
    assert decks.band_estimate(2, 0.55, known) == pytest.approx(1.05e9)
    assert decks.band_estimate(2, 1.3, known) == pytest.approx(1.3e9)
    found = decks.band_estimate(3, 0.7, known)
    assert found == pytest.approx(1.1e9 * decks.BAND_GUESS[3] / decks.BAND_GUESS[2])


def test_code_plan_runs_each_code_and_the_hold():
    print("planning a run at each divider code and one held")
    states, stop, window = decks.code_plan(1.2e9)
    assert states == [(code, False) for code in range(8)] + [(decks.REFERENCE_CODE, True)]
    assert window[1] == stop and (stop - window[0]) * 1.2e9 > decks.JUDGED_CYCLES + 1


def test_divider_plan_releases_at_the_swing_before_the_sweeps():
    print("planning the divider release and its sweeps")
    steps, down, up, free, stop = decks.divider_plan(1.2e9, 0.45, free_run=True)
    assert steps[0] == (0.0, 0.45) and steps[1][1] == decks.DIVIDER_TOP
    assert steps[1][0] > decks.DIVIDER_RESET + 8 / 1.2e9
    assert len(down) == len(up) + 1 and free[1] == stop
    assert decks.divider_plan(0.6e9, 0.45)[3] is None


def test_inject_plan_spreads_the_phases():
    print("spreading the test pulses over the ring cycle")
    rises, first, stop = decks.inject_plan(1.2e9)
    phases = np.sort([((rise - first) * 1.2e9) % 1 for rise in rises[1:]])
    assert len(rises) == decks.INJECT_PULSES + 1 and stop > rises[-1]
    assert np.max(np.diff(np.concatenate((phases, [phases[0] + 1])))) < 0.1


def test_divider_levels_sweep_down_and_back():
    print("checking the sweep levels")
    down, up = decks.divider_levels()
    assert down[0] == decks.DIVIDER_TOP and np.all(np.diff(down) < 0) and np.all(np.diff(up) > 0)
    assert up[-1] == pytest.approx(decks.DIVIDER_TOP)
    assert 20 * np.log10(down[0] / down[-1]) == pytest.approx(decks.DIVIDER_SPAN_DB)


def test_source_resistance_falls_with_frequency():
    print("checking the ring's source resistance")
    assert decks.source_ohm(1.2e9) == pytest.approx(1443, rel=0.01)
    assert decks.source_ohm(0.6e9) > decks.source_ohm(1.2e9)


def test_block_decks_name_their_records(tmp_path):
    print("building the block decks")
    bench_setting = setting(tmp_path)
    assert "wrdata pump_gear1.txt" in decks.pump_deck(bench_setting, 0.88, "pump")
    text = decks.filter_deck(bench_setting, [0.8, 0.9], "filter")
    assert "filter_1_gear1.txt" in text and "lhold hold vctrl 1e6" in text
    text = decks.divider_deck(bench_setting, 1.2e9, 0.45, 1.57, "divider")
    assert text.count("\ntran ") == 8 and "alter vdac_t4 dc = 1.71" in text
    text = decks.codes_deck(bench_setting, (".subckt ring_level\n.ends\n", ["ref"]), 2, 0.88, 1.2e9, "codes")
    assert text.count("\ntran ") == 9 and "alter vdiv_rst dc = 1.71" in text and "wrdata codes_8.txt" in text
    text = decks.startup_deck(bench_setting, "startup")
    assert text.count("\ntran ") == 2 and "uic" in text


def test_random_jitter_runs_at_the_typical_condition_alone():
    class Condition:
        def __init__(self, corner, temp, vdd):
            self.corner, self.temp, self.vdd = corner, temp, vdd
    assert bench.nominal(Condition("tt", 27.0, 1.8))
    assert not bench.nominal(Condition("tt", 125.0, 1.8))
    assert not bench.nominal(Condition("tt", 27.0, 1.71))
    assert not bench.nominal(Condition("ss_hot", 27.0, 1.8))
