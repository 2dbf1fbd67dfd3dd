"""Alignment bench measurements"""

import numpy as np
import pytest

from nemtrak import alignment, measure
from nemtrak.decks import N, TARGET, TREF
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
RING_NEUTRAL = -40e-12
NEUTRAL = 7e-12
CURRENT = 430e-6
ZERO_CHARGE = 1.5e-15
SLOW = 4e-4
FAST = -3e-4
REFD_DELAY = 0.9e-9
PULSE_DELAY = 0.3e-9
PULSE_WIDTH = 100e-12


def square(time, rises, width, edge=50e-12):
    """Logic waveform of 1.8 V pulses rising at rises"""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.interp(time, [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2],
                          [0, 1.8, 1.8, 0], left=0, right=0)
    return wave


def pulled_ring(centres, periods, start, stop, lead):
    """Rising ring crossings from start to stop with the given period before and after each
    change, each pulse at a centre moving the later crossings earlier by BETA times the lead of
    the crossing nearest it over RING_NEUTRAL. Returns the crossings and, per pulse, the free
    crossing's lead over the centre and the pull."""
    changes, values = periods
    crossings = [centres[1] + lead - round((centres[1] - start) / (1 / TARGET)) / TARGET]
    found = []
    pending = list(centres)
    while crossings[-1] < stop:
        now = crossings[-1]
        following = now + values[int(np.searchsorted(changes, now, side="right"))]
        while pending and pending[0] <= following:
            centre = pending.pop(0)
            if centre <= now:
                continue
            free = now if centre - now < following - centre else following
            pull = BETA * (free - centre - RING_NEUTRAL)
            found.append((centre, free - centre, pull))
            following -= pull
        crossings.append(following)
    return np.array(crossings), found


def known_loop(lead=-10e-12):
    """A run whose ring is pulled along a straight phase response, with a pump of known current.

    fb carries the pull of its own edge's pulse, as in the analog top.
    """
    edges = alignment.reference_edges()
    step = edges[alignment.STEP_CYCLE] + TREF / 2
    time = np.arange(0, edges[-2] + TREF / 4, 2e-12)
    centres = [edge + PULSE_DELAY + PULSE_WIDTH / 2 for edge in edges]
    slow, fast = (1 + SLOW) / TARGET, (1 + FAST) / TARGET
    crossings, found = pulled_ring(centres, ([step], [slow, fast]), 0.3e-9, time[-1], lead)
    drifts = {"slow": N * (slow - 1 / TARGET), "fast": N * (fast - 1 / TARGET)}

    # fb against refd from the ring's phase after each pulse
    indices = range(alignment.FIRST_FB, len(edges) - 1)
    by_centre = {round(centre * 1e15): (ring, pull) for centre, ring, pull in found}
    rings = np.array([by_centre[round(centres[index] * 1e15)][0] for index in indices])
    pulls = np.array([by_centre[round(centres[index] * 1e15)][1] for index in indices])
    phases = rings - pulls - RING_NEUTRAL + NEUTRAL
    refd = [edges[index] + REFD_DELAY for index in indices]
    fb = [moment + phase for moment, phase in zip(refd, phases)]

    # Pump current pulses of 200 ps after each refd edge
    current = np.zeros_like(time)
    for moment, phase in zip(refd, phases):
        current += (CURRENT * phase + ZERO_CHARGE) / 200e-12 * square(time, [moment + 0.2e-9], 200e-12) / 1.8
    cycle_count = np.interp(time, crossings, np.arange(crossings.size))
    vectors = {
        "time": time,
        "v(vdd)": np.full_like(time, 1.8),
        "v(xcore.refd)": square(time, [edge + REFD_DELAY for edge in edges], TREF / 2),
        alignment.FB: square(time, fb, TREF / 2),
        "v(xcore.inj)": square(time, [edge + PULSE_DELAY for edge in edges], PULSE_WIDTH),
        "v(xcore.ringp)": 0.2 * np.sin(2 * np.pi * cycle_count),
        "v(xcore.ringn)": -0.2 * np.sin(2 * np.pi * cycle_count),
        "i(vmeter)": current,
    }
    return vectors, edges, phases, drifts, rings, pulls


def test_pump_apart_moves_only_the_pump_and_filter():
    print("moving the pump and filter off vctrl")
    text = alignment.pump_apart(CORE)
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
        alignment.pump_apart(core)


def test_later_reference_edges_are_shifted():
    edges = alignment.reference_edges()
    assert edges[1] - edges[0] == pytest.approx(TREF + alignment.SHIFT)
    assert edges[-1] - edges[1] == pytest.approx((len(edges) - 2) * TREF)


def test_cycles_on_a_known_loop():
    print("measuring a synthetic run with a straight phase response")
    vectors, edges, phases, drifts, rings, pulls = known_loop()
    indices, measured, corrections, ring_phases, measured_pulls, charges = alignment.cycles(vectors, edges)
    assert list(indices) == list(range(alignment.FIRST_FB, len(edges) - 1))
    assert measured == pytest.approx(phases, abs=0.05e-12)

    # Slow ring before the step, fast after, nothing across it or after the last pulse
    step = list(indices).index(alignment.STEP_CYCLE)
    assert corrections[:step] == pytest.approx(drifts["slow"], abs=0.05e-12)
    assert drifts["slow"] > 0 > drifts["fast"]
    assert corrections[step + 1:-1] == pytest.approx(drifts["fast"], abs=0.05e-12)
    assert np.isnan(corrections[step]) and np.isnan(corrections[-1])

    # Pulls taken on the ring, which fb lags when they are positive
    assert ring_phases[:-1] == pytest.approx(rings[:-1], abs=0.1e-12)
    assert measured_pulls[:-1] == pytest.approx(pulls[:-1], abs=0.1e-12)
    assert np.isnan(measured_pulls[-1])
    assert np.ptp(pulls) > 5e-12 and np.min(pulls) < 0 < np.max(pulls)
    assert charges[:-1] == pytest.approx(CURRENT * phases[:-1] + ZERO_CHARGE, abs=0.02e-15)

    # Both figures from the cycles
    neutral, slope = alignment.neutral_phase(measured, measured_pulls)
    assert neutral == pytest.approx(NEUTRAL, abs=0.2e-12)
    assert slope == pytest.approx(1 / BETA - 1, rel=0.02)
    assert alignment.injection_beta(ring_phases, measured_pulls) == pytest.approx(BETA, rel=0.02)
    charge, current = alignment.zero_offset_charge(measured, charges)
    assert charge == pytest.approx(ZERO_CHARGE, abs=0.02e-15)
    assert current == pytest.approx(CURRENT, rel=1e-3)


def test_cycles_needs_every_vector():
    vectors, edges, *_ = known_loop()
    del vectors[alignment.FB]
    with pytest.raises(measure.MeasurementError):
        alignment.cycles(vectors, edges)


@pytest.mark.parametrize("slip", [1, -1])
def test_cycles_fails_a_divider_that_miscounts(slip):
    print("slipping fb by one ring period")
    vectors, edges, phases, *_ = known_loop()
    refd = [edges[index] + REFD_DELAY for index in range(alignment.FIRST_FB, len(edges) - 1)]
    fb = [moment + phase for moment, phase in zip(refd, phases)]
    fb[4:] = [moment + slip / TARGET for moment in fb[4:]]
    vectors[alignment.FB] = square(vectors["time"], fb, TREF / 2)
    with pytest.raises(measure.MeasurementError, match="divide"):
        alignment.cycles(vectors, edges)


def test_cycles_fails_an_extra_fb_edge():
    vectors, edges, phases, *_ = known_loop()
    refd = [edges[index] + REFD_DELAY for index in range(alignment.FIRST_FB, len(edges) - 1)]
    fb = sorted([moment + phase for moment, phase in zip(refd, phases)] + [refd[3] + TREF / 3])
    vectors[alignment.FB] = square(vectors["time"], fb, TREF / 8)
    with pytest.raises(measure.MeasurementError, match="divide"):
        alignment.cycles(vectors, edges)


def test_cycles_needs_the_whole_record():
    vectors, edges, *_ = known_loop()
    keep = vectors["time"] < edges[-3]
    short = {name: values[keep] for name, values in vectors.items()}
    with pytest.raises(measure.MeasurementError):
        alignment.cycles(short, edges)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_neutral_phase_in_either_order(order):
    pulls = np.array([-4, -1, 2, 6, 9]) * 1e-12
    phases = 5e-12 + 2.5 * pulls
    neutral, slope = alignment.neutral_phase(phases[order], pulls[order])
    assert neutral == pytest.approx(5e-12)
    assert slope == pytest.approx(2.5)


def test_neutral_phase_leaves_out_the_bent_part_and_gaps():
    pulls = np.array([30, 9, 6, 2, -1, np.nan]) * 1e-12
    phases = 5e-12 + 2.5 * pulls
    phases[0] = 40e-12
    neutral, _ = alignment.neutral_phase(phases, pulls)
    assert neutral == pytest.approx(5e-12)


def test_neutral_phase_needs_a_spread_of_pulls():
    pulls = np.array([2, 3, 4, 5]) * 1e-12
    with pytest.raises(measure.MeasurementError):
        alignment.neutral_phase(5e-12 + 2.5 * pulls, pulls)


def test_neutral_phase_rejects_fb_that_leads_with_the_pull():
    pulls = np.array([-4, -1, 2, 6]) * 1e-12
    with pytest.raises(measure.MeasurementError):
        alignment.neutral_phase(5e-12 - 2.5 * pulls, pulls)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_injection_beta_in_either_order(order):
    ring_phases = np.array([-55, -45, -38, -30, -25]) * 1e-12
    pulls = 0.35 * (ring_phases + 40e-12)
    assert alignment.injection_beta(ring_phases[order], pulls[order]) == pytest.approx(0.35)
    assert alignment.injection_beta(ring_phases[order], 2 * pulls[order]) == pytest.approx(0.7)
    with pytest.raises(measure.MeasurementError):
        alignment.injection_beta(ring_phases[order], -pulls[order])


def ring_with_pulls(shifts, period=1 / TARGET):
    """Ring crossings with a pulse every 16 crossings, 0.3 of a period after a crossing, each
    moving the later crossings earlier by its shift"""
    crossings, pulses = [], []
    offset = 0.0
    for index, shift in enumerate(shifts):
        base = index * N * period
        crossings += [base + offset + count * period for count in range(N // 2)]
        centre = base + (N // 2 - 0.7) * period
        pulses.append((centre - 50e-12, centre + 50e-12))
        offset -= shift
        crossings += [base + offset + count * period for count in range(N // 2, N)]
    return np.array(crossings), pulses


def test_pulse_pulls_known_answer_and_sign():
    print("measuring the pulls of pulses that advance and retard a ring")
    shifts = [0.0, 8e-12, -5e-12, 16e-12, 0.0]
    crossings, pulses = ring_with_pulls(shifts)
    centres, ring_phases, pulls = alignment.pulse_pulls(crossings, pulses, 1 / TARGET)
    assert pulls == pytest.approx(shifts[1:-1], abs=1e-15)
    assert centres == pytest.approx([0.5 * sum(pulse) for pulse in pulses[1:-1]])
    lead = -0.3 / TARGET
    assert ring_phases == pytest.approx([lead, lead - 8e-12, lead - 3e-12], abs=1e-15)


def test_pulse_pulls_needs_free_edges():
    crossings, pulses = ring_with_pulls([0.0, 8e-12, 0.0])
    with pytest.raises(measure.MeasurementError):
        alignment.pulse_pulls(crossings[:3], pulses, 1 / TARGET)
    with pytest.raises(measure.MeasurementError):
        alignment.pulse_pulls(crossings, pulses, 0.0)


def test_line_fit_needs_spread_and_points():
    with pytest.raises(measure.MeasurementError):
        alignment.line_fit([1e-12, 2e-12, 3e-12], [1, 2, 3])
    with pytest.raises(measure.MeasurementError):
        alignment.line_fit([0, 20e-12], [1, 2])


def test_zero_offset_charge_leaves_out_another_ring_edge():
    phases = np.array([-20, -5, 10, 30, 30 + 1e12 / TARGET]) * 1e-12
    charges = 420e-6 * phases - 2e-15
    charges[-1] = 0.0
    charge, current = alignment.zero_offset_charge(phases, charges)
    assert charge == pytest.approx(-2e-15)
    assert current == pytest.approx(420e-6)


def test_zero_offset_charge_with_a_missing_cycle():
    phases = np.array([-20, -5, 10, 30]) * 1e-12
    charges = 420e-6 * phases - 2e-15
    charges[1] = np.nan
    charge, current = alignment.zero_offset_charge(phases, charges)
    assert charge == pytest.approx(-2e-15)
    assert current == pytest.approx(420e-6)


def test_probe_correction_takes_the_last_interval():
    vectors, _, _, drifts, *_ = known_loop()
    assert alignment.probe_correction(vectors) == pytest.approx(drifts["fast"], abs=0.05e-12)
    del vectors["v(xcore.inj)"]
    with pytest.raises(measure.MeasurementError):
        alignment.probe_correction(vectors)


GAIN = 400e6


def test_next_control_speeds_up_a_slow_ring():
    print("stepping a slow and a fast ring toward zero correction")
    slope = N * GAIN / TARGET ** 2
    assert slope == pytest.approx(4.444e-9, rel=1e-3)
    assert alignment.next_control([(0.86, slope * 2e-3)], GAIN) == pytest.approx(0.862)
    assert alignment.next_control([(0.86, -slope * 1e-3)], GAIN) == pytest.approx(0.859)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_next_control_solves_a_line(order):
    tried = [(0.80, 30e-12), (0.90, -10e-12)][order]
    assert alignment.next_control(tried, GAIN) == pytest.approx(0.875)
    with pytest.raises(measure.MeasurementError):
        alignment.next_control([(0.80, 5e-12), (0.90, 5e-12)], GAIN)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_measured_slope_from_two_probes(order):
    tried = [(0.80, 30e-12), (0.90, -10e-12)][order]
    assert alignment.measured_slope(tried, GAIN) == pytest.approx(0.4e-9)
    assert alignment.measured_slope(tried[:1], GAIN) == pytest.approx(N * GAIN / TARGET ** 2)


def test_measured_slope_rejects_a_rising_correction_and_no_gain():
    with pytest.raises(measure.MeasurementError):
        alignment.measured_slope([(0.80, -10e-12), (0.90, 30e-12)], GAIN)
    with pytest.raises(measure.MeasurementError):
        alignment.measured_slope([(0.85, 5e-12)], 0.0)
    with pytest.raises(measure.MeasurementError):
        alignment.measured_slope([(0.85, 5e-12)], float("nan"))


def test_plateau_controls_drift_the_ring_either_way():
    print("placing the plateaus for 6 ps a cycle at 4 ps/mV")
    low, high = alignment.plateau_controls(0.85, 4e-9, 6e-12)
    assert low == pytest.approx(0.8485)
    assert high == pytest.approx(0.8515)
    # The lower plateau runs the ring slow, so its correction is positive
    assert 4e-9 * (0.85 - low) == pytest.approx(6e-12)
    with pytest.raises(measure.MeasurementError):
        alignment.plateau_controls(0.85, -4e-9)


def test_fold_keeps_small_phases_and_folds_whole_periods():
    period = 1 / TARGET
    phases = np.array([-40e-12, 12e-12, period - 40e-12, -2 * period + 12e-12])
    assert alignment.fold(phases) == pytest.approx([-40e-12, 12e-12, -40e-12, 12e-12], abs=1e-18)


class FakeSetting:
    def preamble(self, above=()):
        return ".include header.spice\n"


def test_pump_load_follows_the_analog_top():
    print("checking that the pump load comes after the analog top in the deck")
    preset = {"band": 2, "code": 4}
    text = alignment.alignment_deck(FakeSetting(), "", preset, [0.85, 0.86], "align")
    lines = text.splitlines()
    top = next(number for number, line in enumerate(lines) if line.startswith("xcore "))
    for name in ("xpbias ", "xpvtoi ", "vmeter "):
        assert next(number for number, line in enumerate(lines) if line.startswith(name)) > top
    assert "vband_t1 band_t1 0 {1*vdd}" in lines and "vband_t2 band_t2 0 {0*vdd}" in lines
    assert "vdac_t3 dac_t3 0 {1*vdd}" in lines and "vdac_t4 dac_t4 0 {0*vdd}" in lines


# Control voltage that the locked loop holds

def plateau_run(low=3e-12, high=-3e-12, neutral=7e-12, slope=2.5, zero_charge_phase=12e-12, current=430e-6):
    """Per-cycle figures of an injection-only run with known lines"""
    indices = np.arange(alignment.FIRST_FB, alignment.LAST_EDGE)
    pulls = np.linspace(-6e-12, 8e-12, indices.size)
    phases = neutral + slope * pulls
    charges = current * (phases - zero_charge_phase)
    corrections = np.where(indices <= alignment.STEP_CYCLE, low, high)
    corrections[(indices == alignment.FIRST_FB) | (indices == alignment.STEP_CYCLE)] = np.nan
    return indices, phases, corrections, pulls, charges


def test_locked_control_from_two_plateaus():
    print("solving the locked control voltage from two plateaus")
    indices, phases, corrections, pulls, charges = plateau_run()
    control, held = alignment.locked_control([0.86, 0.864], indices, phases, corrections, pulls, charges)
    assert held == pytest.approx(2e-12, rel=1e-6)
    assert control == pytest.approx(0.86 + 1e-12 / 1.5e-9, rel=1e-9)


def test_locked_control_follows_the_pump_offset():
    indices, phases, corrections, pulls, charges = plateau_run(zero_charge_phase=2e-12)
    control, held = alignment.locked_control([0.86, 0.864], indices, phases, corrections, pulls, charges)
    assert held == pytest.approx(-2e-12, rel=1e-6)
    assert control == pytest.approx(0.86 + 5e-12 / 1.5e-9, rel=1e-9)


def test_locked_control_rejects_a_correction_that_rises():
    indices, phases, corrections, pulls, charges = plateau_run(low=-3e-12, high=3e-12)
    with pytest.raises(measure.MeasurementError):
        alignment.locked_control([0.86, 0.864], indices, phases, corrections, pulls, charges)


def test_locked_control_rejects_a_pump_of_the_wrong_sign():
    indices, phases, corrections, pulls, charges = plateau_run(current=-430e-6)
    with pytest.raises(measure.MeasurementError):
        alignment.locked_control([0.86, 0.864], indices, phases, corrections, pulls, charges)


def test_locked_control_needs_both_plateaus():
    indices, phases, corrections, pulls, charges = plateau_run()
    corrections[indices > alignment.STEP_CYCLE] = np.nan
    with pytest.raises(measure.MeasurementError):
        alignment.locked_control([0.86, 0.864], indices, phases, corrections, pulls, charges)
