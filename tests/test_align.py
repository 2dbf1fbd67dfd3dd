"""Alignment bench measurements"""

import numpy as np
import pytest

from nemtrak import align_bench, measure
from nemtrak.loop_bench import N, TARGET, TREF
from nemtrak.spice import SimulationError

CORE = """** analog top
.subckt nemtrak_core ref fb vctrl
+ vdd vss
* ring
xring vctrl ringp ringn vdd vss ring
xcp up upb vctrl vdd vss cp
xlf vctrl vpreset vdd vss loop_filter
Cwire_vctrl vctrl vss 5.00f
.ends nemtrak_core
"""

BETA = 0.4
NEUTRAL = 7e-12
CURRENT = 430e-6
ZERO_CHARGE = 1.5e-15
SLOW = 1e-3
FAST = -1.5e-3
REFD_DELAY = 0.9e-9
PULSE_DELAY = 0.3e-9


def square(time, rises, width, edge=50e-12):
    """Logic waveform of 1.8 V pulses rising at rises"""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.interp(time, [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2],
                          [0, 1.8, 1.8, 0], left=0, right=0)
    return wave


def known_loop(start=30e-12):
    """A run whose phases follow a straight phase response, with a pump of known current"""
    edges = align_bench.reference_edges()
    step = edges[align_bench.STEP_CYCLE] + TREF / 2
    time = np.arange(0, edges[-2] + TREF / 4, 2e-12)

    # Ring slow by SLOW, then fast by FAST after the control step
    slow, fast = (1 + SLOW) / TARGET, (1 + FAST) / TARGET
    cycles = np.where(time < step, time / slow, step / slow + (time - step) / fast)
    drifts = {"slow": N * (slow - 1 / TARGET), "fast": N * (fast - 1 / TARGET)}

    # fb against refd, pulled toward NEUTRAL by BETA each cycle
    indices = range(align_bench.FIRST_FB, len(edges) - 1)
    phases = [start]
    for index in list(indices)[:-1]:
        drift = drifts["slow"] if index < align_bench.STEP_CYCLE else drifts["fast"]
        phases.append(phases[-1] + drift - BETA * (phases[-1] - NEUTRAL))
    refd = [edges[index] + REFD_DELAY for index in indices]
    fb = [moment + phase for moment, phase in zip(refd, phases)]

    # Pump current pulses of 200 ps after each refd edge
    current = np.zeros_like(time)
    for moment, phase in zip(refd, phases):
        current += (CURRENT * phase + ZERO_CHARGE) / 200e-12 * square(time, [moment + 0.2e-9], 200e-12) / 1.8
    vectors = {
        "time": time,
        "v(vdd)": np.full_like(time, 1.8),
        "v(xcore.refd)": square(time, [edge + REFD_DELAY for edge in edges], TREF / 2),
        "v(fb)": square(time, fb, TREF / 2),
        "v(xcore.inj)": square(time, [edge + PULSE_DELAY for edge in edges], 100e-12),
        "v(xcore.ringp)": 0.2 * np.sin(2 * np.pi * cycles),
        "v(xcore.ringn)": -0.2 * np.sin(2 * np.pi * cycles),
        "i(vmeter)": current,
    }
    return vectors, edges, np.array(phases), drifts


def test_pump_apart_moves_only_the_pump_and_filter():
    print("moving the pump and filter off vctrl")
    text = align_bench.pump_apart(CORE)
    lines = text.splitlines()
    assert lines[0] == ".subckt align_core ref fb vctrl vdd vss pump_out pump_filter"
    assert "xcp up upb pump_out vdd vss cp" in lines
    assert "xlf pump_filter vpreset vdd vss loop_filter" in lines
    assert "xring vctrl ringp ringn vdd vss ring" in lines
    assert "Cwire_vctrl vctrl vss 5.00f" in lines
    assert lines[-1] == ".ends align_core"


@pytest.mark.parametrize("dropped", ["xcp", "xlf"])
def test_pump_apart_needs_the_pump_and_filter(dropped):
    core = "\n".join(line for line in CORE.splitlines() if not line.startswith(dropped))
    with pytest.raises(SimulationError):
        align_bench.pump_apart(core)


def test_later_reference_edges_are_shifted():
    edges = align_bench.reference_edges()
    assert edges[1] - edges[0] == pytest.approx(TREF + align_bench.SHIFT)
    assert edges[-1] - edges[1] == pytest.approx((len(edges) - 2) * TREF)


def test_cycles_on_a_known_loop():
    print("measuring a synthetic run with a straight phase response")
    vectors, edges, phases, drifts = known_loop()
    indices, measured, corrections, pulls, charges = align_bench.cycles(vectors, edges)
    assert list(indices) == list(range(align_bench.FIRST_FB, len(edges) - 1))
    assert measured == pytest.approx(phases, abs=0.05e-12)

    # Slow ring before the step, fast after, nothing across it or after the last pulse
    step = list(indices).index(align_bench.STEP_CYCLE)
    assert corrections[:step] == pytest.approx(drifts["slow"], abs=0.05e-12)
    assert drifts["slow"] > 0 > drifts["fast"]
    assert corrections[step + 1:-1] == pytest.approx(drifts["fast"], abs=0.05e-12)
    assert np.isnan(corrections[step]) and np.isnan(corrections[-1])
    assert pulls[:step] == pytest.approx(BETA * (phases[:step] - NEUTRAL), abs=0.1e-12)
    assert charges[:-1] == pytest.approx(CURRENT * phases[:-1] + ZERO_CHARGE, abs=0.02e-15)

    # Both figures from the cycles
    neutral, slope = align_bench.neutral_phase(measured, pulls)
    assert neutral == pytest.approx(NEUTRAL, abs=0.2e-12)
    assert slope == pytest.approx(BETA, rel=0.02)
    charge, current = align_bench.zero_offset_charge(measured, charges)
    assert charge == pytest.approx(ZERO_CHARGE, abs=0.02e-15)
    assert current == pytest.approx(CURRENT, rel=1e-3)


def test_cycles_needs_every_vector():
    vectors, edges, _, _ = known_loop()
    del vectors["v(fb)"]
    with pytest.raises(measure.MeasurementError):
        align_bench.cycles(vectors, edges)


@pytest.mark.parametrize("slip", [1, -1])
def test_cycles_fails_a_divider_that_miscounts(slip):
    print("slipping fb by one ring period")
    vectors, edges, phases, _ = known_loop()
    refd = [edges[index] + REFD_DELAY for index in range(align_bench.FIRST_FB, len(edges) - 1)]
    fb = [moment + phase for moment, phase in zip(refd, phases)]
    fb[4:] = [moment + slip / TARGET for moment in fb[4:]]
    vectors["v(fb)"] = square(vectors["time"], fb, TREF / 2)
    with pytest.raises(measure.MeasurementError, match="divide"):
        align_bench.cycles(vectors, edges)


def test_cycles_fails_an_extra_fb_edge():
    vectors, edges, phases, _ = known_loop()
    refd = [edges[index] + REFD_DELAY for index in range(align_bench.FIRST_FB, len(edges) - 1)]
    fb = sorted([moment + phase for moment, phase in zip(refd, phases)] + [refd[3] + TREF / 3])
    vectors["v(fb)"] = square(vectors["time"], fb, TREF / 8)
    with pytest.raises(measure.MeasurementError, match="divide"):
        align_bench.cycles(vectors, edges)


def test_cycles_needs_the_whole_record():
    vectors, edges, _, _ = known_loop()
    keep = vectors["time"] < edges[-3]
    short = {name: values[keep] for name, values in vectors.items()}
    with pytest.raises(measure.MeasurementError):
        align_bench.cycles(short, edges)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_neutral_phase_in_either_order(order):
    phases = np.array([40, 25, 12, -8, -20]) * 1e-12
    pulls = 0.45 * (phases - 5e-12)
    neutral, slope = align_bench.neutral_phase(phases[order], pulls[order])
    assert neutral == pytest.approx(5e-12)
    assert slope == pytest.approx(0.45)


def test_neutral_phase_leaves_out_the_bent_part():
    phases = np.array([150, 25, 12, -8, -20]) * 1e-12
    pulls = 0.45 * (phases - 5e-12)
    pulls[0] = 30e-12
    neutral, _ = align_bench.neutral_phase(phases, pulls)
    assert neutral == pytest.approx(5e-12)


def test_neutral_phase_rejects_a_falling_response():
    phases = np.array([40, 25, 12, -8]) * 1e-12
    with pytest.raises(measure.MeasurementError):
        align_bench.neutral_phase(phases, -0.45 * phases)


def test_line_fit_needs_spread_and_points():
    with pytest.raises(measure.MeasurementError):
        align_bench.line_fit([1e-12, 2e-12, 3e-12], [1, 2, 3])
    with pytest.raises(measure.MeasurementError):
        align_bench.line_fit([0, 20e-12], [1, 2])


def test_zero_offset_charge_leaves_out_another_ring_edge():
    phases = np.array([-20, -5, 10, 30, 30 + 1e12 / TARGET]) * 1e-12
    charges = 420e-6 * phases - 2e-15
    charges[-1] = 0.0
    charge, current = align_bench.zero_offset_charge(phases, charges)
    assert charge == pytest.approx(-2e-15)
    assert current == pytest.approx(420e-6)


def test_zero_offset_charge_with_a_missing_cycle():
    phases = np.array([-20, -5, 10, 30]) * 1e-12
    charges = 420e-6 * phases - 2e-15
    charges[1] = np.nan
    charge, current = align_bench.zero_offset_charge(phases, charges)
    assert charge == pytest.approx(-2e-15)
    assert current == pytest.approx(420e-6)


def test_probe_correction_takes_the_last_interval():
    vectors, _, _, drifts = known_loop()
    assert align_bench.probe_correction(vectors) == pytest.approx(drifts["fast"], abs=0.05e-12)
    del vectors["v(xcore.inj)"]
    with pytest.raises(measure.MeasurementError):
        align_bench.probe_correction(vectors)


GAIN = 400e6


def test_next_control_speeds_up_a_slow_ring():
    print("stepping a slow and a fast ring toward zero correction")
    slope = N * GAIN / TARGET ** 2
    assert slope == pytest.approx(4.444e-9, rel=1e-3)
    assert align_bench.next_control([(0.86, slope * 2e-3)], GAIN) == pytest.approx(0.862)
    assert align_bench.next_control([(0.86, -slope * 1e-3)], GAIN) == pytest.approx(0.859)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_next_control_solves_a_line(order):
    tried = [(0.80, 30e-12), (0.90, -10e-12)][order]
    assert align_bench.next_control(tried, GAIN) == pytest.approx(0.875)
    with pytest.raises(measure.MeasurementError):
        align_bench.next_control([(0.80, 5e-12), (0.90, 5e-12)], GAIN)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_measured_slope_from_two_probes(order):
    tried = [(0.80, 30e-12), (0.90, -10e-12)][order]
    assert align_bench.measured_slope(tried, GAIN) == pytest.approx(0.4e-9)
    assert align_bench.measured_slope(tried[:1], GAIN) == pytest.approx(N * GAIN / TARGET ** 2)


def test_measured_slope_rejects_a_rising_correction_and_no_gain():
    with pytest.raises(measure.MeasurementError):
        align_bench.measured_slope([(0.80, -10e-12), (0.90, 30e-12)], GAIN)
    with pytest.raises(measure.MeasurementError):
        align_bench.measured_slope([(0.85, 5e-12)], 0.0)
    with pytest.raises(measure.MeasurementError):
        align_bench.measured_slope([(0.85, 5e-12)], float("nan"))


def test_plateau_controls_drift_the_ring_either_way():
    print("placing the plateaus for 6 ps a cycle at 4 ps/mV")
    low, high = align_bench.plateau_controls(0.85, 4e-9, 6e-12)
    assert low == pytest.approx(0.8485)
    assert high == pytest.approx(0.8515)
    # The lower plateau runs the ring slow, so its correction is positive
    assert 4e-9 * (0.85 - low) == pytest.approx(6e-12)
    with pytest.raises(measure.MeasurementError):
        align_bench.plateau_controls(0.85, -4e-9)


def test_fold_keeps_small_phases_and_folds_whole_periods():
    period = 1 / TARGET
    phases = np.array([-40e-12, 12e-12, period - 40e-12, -2 * period + 12e-12])
    assert align_bench.fold(phases) == pytest.approx([-40e-12, 12e-12, -40e-12, 12e-12], abs=1e-18)


class FakeSetting:
    def preamble(self, above=()):
        return ".include header.spice\n"


def test_pump_load_follows_the_analog_top():
    print("checking that the pump load comes after the analog top in the deck")
    preset = {"band": 2, "code": 4}
    text = align_bench.alignment_deck(FakeSetting(), "", preset, [0.85, 0.86], "align")
    lines = text.splitlines()
    top = next(number for number, line in enumerate(lines) if line.startswith("xcore "))
    for name in ("xpbias ", "xpvtoi ", "vmeter "):
        assert next(number for number, line in enumerate(lines) if line.startswith(name)) > top
    assert "vband_t1 band_t1 0 {1*vdd}" in lines and "vband_t2 band_t2 0 {0*vdd}" in lines
    assert "vdac_t3 dac_t3 0 {1*vdd}" in lines and "vdac_t4 dac_t4 0 {0*vdd}" in lines
