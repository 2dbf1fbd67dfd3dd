"""Edge-by-edge model tests"""

import dataclasses
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from nemtrak import model
from nemtrak.model import ModelError

FREF = 75e6
TREF = 1 / FREF
TARGET = 1.2e9
TOUT = 1 / TARGET
KVCO = 350e6
C1 = 47e-12
C2 = 3e-12
CTOTAL = C1 + C2
PS = 1e-12


def sine_response(strength, lock=0.25, harmonics=2):
    """Coefficients of jump = strength / 2 pi * sin(2 pi (lock - phase)), whose slope at lock is -strength"""
    coefficients = np.zeros(2 * harmonics + 1)
    amplitude = strength / (2 * np.pi)
    coefficients[1] = amplitude * np.sin(2 * np.pi * lock)
    coefficients[harmonics + 1] = -amplitude * np.cos(2 * np.pi * lock)
    return coefficients


def band_centres(order=1):
    return [TARGET * 1.2 ** (band - 5 if order > 0 else 2 - band) for band in range(model.BANDS)]


def make_blocks(strength=0.35, current=420e-6, tracking_resistance=1e3, standing=0.0, leakage=0.0,
                alignment=0.0, order=1, code_shift=None, c2=C2):
    """Straight band curves of 350 MHz/V through 1.2 GHz at 0.85 V in band 5, a sine phase response"""
    controls = np.linspace(0.4, 1.3, 10)
    bands = np.array([centre + KVCO * (controls - 0.85) for centre in band_centres(order)])
    ring = model.Ring(controls, bands, 5, code_shift or {}, -7e-4, 20e-9)
    response = sine_response(strength)
    injection = model.Injection(np.array([0.6e9, 1.2e9]), np.array([response, response]))
    downward = np.array([[0.6 / 1.5 ** code] * 2 for code in range(model.CODES)])
    divider = model.Divider(np.array([0.5e9, 1.3e9]), downward, 1.2 * downward, np.full(model.CODES, 0.5e9),
                            np.full(model.CODES, 2.0), 0.45)
    pump = model.Pump((10e-6, current), (10e-6, current), (0.0, standing), leakage)
    loop_filter = model.Filter(17e3, tracking_resistance, C1, c2, 0.6e-6)
    return model.Blocks("tt", 1.8, 27.0, ring, injection, divider, pump, loop_filter, 1e-6,
                        alignment=alignment)


def replace(blocks, part, **changes):
    return dataclasses.replace(blocks, **{part: dataclasses.replace(getattr(blocks, part), **changes)})


# Ring

def test_operating_point_on_a_straight_band():
    print("solving 1.2 GHz on straight band curves")
    point = model.operating_point(make_blocks(), 16)
    assert point["band"] == 5
    assert point["control"] == pytest.approx(0.85, abs=1e-9)
    assert point["gain"] == pytest.approx(KVCO, rel=1e-6)
    assert point["frequency"] == TARGET


def test_band_choice_in_both_orders():
    for order, expected in ((1, {16: 5, 8: 1}), (-1, {16: 2, 8: 6})):
        print(f"picking bands with the band order {order:+d}")
        blocks = make_blocks(order=order)
        for n, band in expected.items():
            assert model.operating_point(blocks, n)["band"] == band


def test_code_and_hold_shift_move_the_ring():
    print("shifting the ring by divider code and by a held divider")
    blocks = make_blocks(code_shift={3: 1e-3})
    point = model.operating_point(blocks, 16, code=3)
    assert point["control"] == pytest.approx(0.85 + (TARGET / 1.001 - TARGET) / KVCO, abs=1e-9)
    assert point["gain"] == pytest.approx(KVCO * 1.001, rel=1e-6)
    held = model.ring_frequency(blocks.ring, 5, 0.85, held=True)
    assert held == pytest.approx(TARGET * (1 - 7e-4), rel=1e-9)
    with pytest.raises(ModelError):
        model.ring_frequency(blocks.ring, 5, 0.85, code=2)


def test_first_settled_edge():
    print("first reference edge after the ring has settled")
    assert model.first_settled_edge(make_blocks(), 1e-6) == 77


# Injection

def test_beta_of_a_sine_response():
    print("beta and lock phase of a sine phase response of slope -0.35")
    blocks = make_blocks()
    assert model.beta(blocks, TARGET) == pytest.approx(0.35, rel=1e-6)
    assert model.lock_phase(sine_response(0.35)) == pytest.approx(0.25, abs=1e-9)


def test_beta_of_a_response_with_a_second_harmonic():
    print("beta of a response with a second harmonic, slope 2 pi 0.05 + 4 pi 0.0159155")
    coefficients = np.array([0.0, 0.05, 0.0, 0.0, 0.0159155])
    blocks = replace(make_blocks(), "injection", frequencies=np.array([TARGET]),
                     coefficients=coefficients[None, :])
    assert model.beta(blocks, TARGET) == pytest.approx(2 * np.pi * 0.05 + 4 * np.pi * 0.0159155, rel=1e-6)


def test_beta_interpolates_and_holds_flat_in_both_orders():
    for low, high in ((0.45, 0.3), (0.3, 0.45)):
        print(f"beta between {low} at 0.6 GHz and {high} at 1.2 GHz")
        blocks = replace(make_blocks(), "injection",
                         coefficients=np.array([sine_response(low), sine_response(high)]))
        assert model.beta(blocks, 0.9e9) == pytest.approx(0.5 * (low + high), rel=1e-6)
        assert model.beta(blocks, 0.5e9) == pytest.approx(low, rel=1e-6)
        assert model.beta(blocks, 1.3e9) == pytest.approx(high, rel=1e-6)


def test_held_lateness_balances_the_drift():
    blocks = make_blocks()
    for drift in (5 * PS, -5 * PS):
        print(f"ring losing {drift / PS:+.0f} ps a cycle under injection")
        expected = TOUT / (2 * np.pi) * math.asin(2 * np.pi * drift / (0.35 * TOUT))
        lateness = model.held_lateness(blocks, 16, drift)
        assert lateness == pytest.approx(expected, rel=1e-6)
        assert np.sign(lateness) == np.sign(drift)
    print("drift beyond the lock range of 46.4 ps a cycle")
    for drift in (50 * PS, -50 * PS):
        with pytest.raises(ModelError):
            model.held_lateness(blocks, 16, drift)


# Divider

def test_divider_needs_the_upward_curve_to_relock():
    divider = make_blocks().divider
    downward = 0.6 / 1.5 ** 3
    print(f"code 3 between its curves at {downward:.4f} and {1.2 * downward:.4f} V")
    between = 1.1 * downward
    assert model.divides(divider, 3, TARGET, dividing=True, swing=between)
    assert not model.divides(divider, 3, TARGET, dividing=False, swing=between)
    assert not model.divides(divider, 3, TARGET, dividing=True, swing=0.99 * downward)
    assert model.divides(divider, 3, TARGET, dividing=False, swing=1.21 * downward)


def test_failed_divider_miscounts():
    blocks = make_blocks()
    print("counting fb over 32 cycles, dividing and self-oscillating at 0.5 GHz")
    assert model.feedback_count(blocks, 16, 3, TARGET, 32) == (32, True)
    count, dividing = model.feedback_count(blocks, 16, 0, TARGET, 32)
    assert not dividing
    assert count == 27


def test_stretch_after_reset_release():
    blocks = replace(make_blocks(), "divider", stretch=np.array([2.0, 3.0, 2.4, 2.6, np.inf, 2.0, 2.0, 2.0]))
    print("first divided period after a release at stretch 3")
    edges, _ = model.divided_edges(blocks, 1, TARGET, 20 * TOUT, released=True)
    assert np.diff(edges)[0] == pytest.approx(3 * TOUT, rel=1e-9)
    assert np.diff(edges)[1:] == pytest.approx(2 * TOUT, rel=1e-9)
    print("fb slip after a release at stretch 2, 3, 2.4 and 2.6")
    assert [model.release_slip(blocks, code) for code in range(4)] == [0, 1, 0, 1]
    print("a divider that never starts")
    assert model.divided_edges(blocks, 4, TARGET, 20 * TOUT, released=True)[0].size == 0
    with pytest.raises(ModelError):
        model.release_slip(blocks, 4)


def test_failed_divider_without_free_running_frequency_raises():
    print("failing code with no free-running figure")
    blocks = replace(make_blocks(), "divider", free_running=np.full(model.CODES, np.nan))
    with pytest.raises(ModelError):
        model.feedback_count(blocks, 16, 0, TARGET, 32)


# Calibration step

@pytest.mark.parametrize("shift", [1e-3, -1e-3])
def test_calibration_step_takes_the_pull_back_with_the_pump(shift):
    blocks = make_blocks(code_shift={4: shift})
    static = model.held_lateness(blocks, 16, -shift * TREF)
    print(f"code 4 moves the ring {shift * 1e6:+.0f} ppm, {static / PS:+.1f} ps held by injection alone")
    pumped = model.calibration_step(blocks, 16, 4, 5, 100 * PS)
    alone = model.calibration_step(blocks, 16, 4, 5, 100 * PS, wait=model.CALIBRATION_EDGES)
    peak = pumped[np.argmax(np.abs(pumped))]
    print(f"peak fb - refd {peak / PS:+.1f} ps with the pump, {alone[-1] / PS:+.1f} ps without")
    assert np.sign(peak) == np.sign(static) == -np.sign(shift)
    assert abs(pumped[0]) < 0.1 * PS
    assert abs(peak) < 0.8 * abs(static)
    assert abs(pumped[-1]) < 0.5 * abs(peak)
    assert alone[-1] == pytest.approx(static, rel=0.1)


def test_calibration_step_stops_the_pump_outside_the_window():
    blocks = make_blocks(code_shift={4: 1e-3})
    pumped = model.calibration_step(blocks, 16, 4, 5, 100 * PS)
    print("the same step judged in a 2 ps window, which it leaves at once")
    narrow = model.calibration_step(blocks, 16, 4, 5, 2 * PS)
    alone = model.calibration_step(blocks, 16, 4, 5, 2 * PS, wait=model.CALIBRATION_EDGES)
    assert narrow == pytest.approx(alone, abs=1e-3 * PS)
    assert abs(narrow[-1]) > 2 * abs(pumped[-1])


def test_calibration_step_of_a_code_that_does_not_divide_raises():
    print("code 0 below its curve at 1.2 GHz")
    with pytest.raises(ModelError):
        model.calibration_step(make_blocks(code_shift={0: 0.0}), 16, 0, 1, 100 * PS)


# Filter

def test_filter_with_a_tiny_resistor_integrates():
    print("g_m of a filter whose R is 1 ohm against T / (C1 + C2), and R (C1 / Ctotal)^2 more in cycle 0")
    blocks = make_blocks(tracking_resistance=1.0)
    response = model.charge_response(blocks, "tracking", 20)
    assert response[0] == pytest.approx(TREF / CTOTAL + 1.0 * (C1 / CTOTAL) ** 2, rel=1e-9)
    assert response[1:] == pytest.approx(TREF / CTOTAL, rel=1e-9)


def test_filter_response_against_its_analytic_sum():
    print("g_m of R = 17 kOhm, C1 = 47 pF, C2 = 3 pF against the two-term impulse response")
    blocks = make_blocks()
    tau = 17e3 * C1 * C2 / CTOTAL
    index = np.arange(30)
    decaying = 17e3 * (C1 / CTOTAL) ** 2 * (np.exp(-index * TREF / tau) - np.exp(-(index + 1) * TREF / tau))
    assert model.charge_response(blocks, "acquisition", 30) == pytest.approx(TREF / CTOTAL + decaying, rel=1e-9)


def test_standby_drift():
    print("3 nA for 50 us on 50 pF")
    blocks = make_blocks(leakage=3e-9)
    assert model.standby_drift(blocks, 50e-6) == pytest.approx(3e-3, rel=1e-9)


# Tracking loop

def impedance(resistance, frequency):
    """Filter impedance: R and C1 in series, beside C2"""
    s = 2j * np.pi * frequency
    series = resistance + 1 / (s * C1)
    return series / (1 + s * C2 * series)


def approximate_gain(current, resistance, strength, frequency):
    """L with G(z) taken as the filter impedance delayed to mid-cycle, exp(j w T / 2) Z(j w)"""
    z = np.exp(2j * np.pi * frequency * TREF)
    summed = np.sqrt(z) * impedance(resistance, frequency)
    return current * TOUT * KVCO * summed / (z - (1 - strength))


def approximate_crossover(current, resistance, strength):
    crossover = brentq(lambda f: abs(approximate_gain(current, resistance, strength, f)) - 1, 1e3, 30e6)
    margin = 180 + np.degrees(np.angle(approximate_gain(current, resistance, strength, crossover)))
    return crossover, margin


def test_closed_form_loop_gain_matches_the_charge_response():
    print("L from (zI - Phi)^-1 against the sum of g_m with the integrator's tail")
    blocks = make_blocks()
    response = model.charge_response(blocks, "acquisition", 400)
    gain = model.loop_gain(blocks, 16, "acquisition")
    for frequency in (20e3, 300e3, 5e6):
        z = np.exp(2j * np.pi * frequency * TREF)
        summed = np.sum(response * z ** -np.arange(400)) + TREF / CTOTAL * z ** -400 / (1 - 1 / z)
        expected = 10e-6 * TOUT * KVCO * summed / (z - 0.65)
        assert gain(frequency)[0] == pytest.approx(expected, rel=1e-6)


def test_hand_case_in_the_tracking_gear():
    print("420 uA, 1 kOhm, 47 pF, 3 pF, 350 MHz/V, N = 16, beta 0.35")
    loop = model.tracking_loop(make_blocks(), 16)
    crossover, margin = approximate_crossover(420e-6, 1e3, 0.35)
    factor = 420e-6 * TOUT * KVCO / (0.35 * CTOTAL)
    proportional = 420e-6 * TOUT * KVCO * 1e3 * (C1 / CTOTAL) ** 2 / 0.35
    rough = factor / (2 * np.pi * math.sqrt(1 - proportional ** 2))
    print(f"model {loop['crossover'] / 1e6:.3f} MHz, {loop['phase_margin']:.1f} deg, "
          f"approximation {crossover / 1e6:.3f} MHz, {margin:.1f} deg, rough {rough / 1e6:.3f} MHz")
    assert loop["crossover"] == pytest.approx(crossover, rel=0.03)
    assert loop["crossover"] == pytest.approx(rough, rel=0.05)
    assert loop["phase_margin"] == pytest.approx(margin, abs=3)
    assert loop["phase_margin"] > 80
    assert 0.6 * loop["crossover"] < loop["bandwidth"] < 1.5 * loop["crossover"]


def test_acquisition_gear_with_injection_gives_tens_of_kilohertz():
    print("10 uA and 17 kOhm with the injection on")
    loop = model.tracking_loop(make_blocks(), 16, gear="acquisition")
    crossover, margin = approximate_crossover(10e-6, 17e3, 0.35)
    print(f"model {loop['crossover'] / 1e3:.1f} kHz, approximation {crossover / 1e3:.1f} kHz")
    assert loop["crossover"] == pytest.approx(crossover, rel=0.03)
    assert 10e3 < loop["bandwidth"] < 60e3


def test_acquisition_gear_without_injection_is_type_two():
    print("10 uA and 17 kOhm with the injection off")
    loop = model.tracking_loop(make_blocks(), 16, gear="acquisition", injection=False)
    crossover, margin = approximate_crossover(10e-6, 17e3, 0.0)
    print(f"model {loop['crossover'] / 1e3:.1f} kHz, {loop['phase_margin']:.1f} deg, "
          f"approximation {crossover / 1e3:.1f} kHz, {margin:.1f} deg")
    assert loop["crossover"] == pytest.approx(crossover, rel=0.02)
    assert loop["phase_margin"] == pytest.approx(margin, abs=2)
    assert 50 < loop["phase_margin"] < 70


def test_bandwidth_follows_the_pump():
    print("tracking bandwidth at 210, 420 and 840 uA")
    currents = (210e-6, 420e-6, 840e-6)
    widths = [model.tracking_loop(make_blocks(current=current), 16)["crossover"] for current in currents]
    assert widths[0] < widths[1] < widths[2]
    assert widths[2] / widths[0] == pytest.approx(4, rel=0.15)


def test_least_margin_is_picked_in_both_orders():
    print("|L| crossing 1 three times, margins falling and then rising along frequency")
    decades = [0.0, 4.0, 4.5, 5.0, 5.5, 7.6]
    decibels = [40.0, 6.0, -6.0, 6.0, -6.0, -60.0]
    for phases, expected in (([-100.0, -100.0, -110.0, -120.0, -130.0, -170.0], 10 ** 5.25),
                             ([-160.0, -160.0, -150.0, -140.0, -130.0, -90.0], 10 ** 4.25)):
        def gain(frequencies):
            decade = np.log10(np.atleast_1d(frequencies))
            size = 10 ** (np.interp(decade, decades, decibels) / 20)
            return size * np.exp(1j * np.radians(np.interp(decade, decades, phases)))
        figures = model.loop_figures(gain, FREF)
        print(f"least margin {figures['phase_margin']:.1f} deg at {figures['crossover'] / 1e3:.1f} kHz")
        assert figures["crossover"] == pytest.approx(expected, rel=1e-3)
        assert figures["phase_margin"] == pytest.approx(180 + np.angle(gain(expected)[0], deg=True), abs=0.1)


# Edge-by-edge runs

def test_injection_alone_pulls_a_late_ring_in():
    print("ring 10 ps late, pump off, beta 0.35")
    run = model.simulate(make_blocks(), 16, 8, phase=10 * PS, pump=False)
    assert run["phase_error"] == pytest.approx(10 * PS * 0.65 ** np.arange(8), rel=2e-3)
    assert np.all(run["correction"] > 0)


def test_ring_follows_the_exact_filter_trajectory():
    for gear, index in (("acquisition", 0), ("tracking", 1)):
        print(f"one UP pulse of 50 ps in the {gear} gear, injection off")
        blocks = make_blocks()
        run = model.simulate(blocks, 16, 2, phase=50 * PS, gear=gear, injection=False)
        current = blocks.pump.up[index]
        lost = TOUT * KVCO * model.charge_response(blocks, gear, 1)[0] * current * 50 * PS
        assert run["charge"][0] == pytest.approx(current * 50 * PS, rel=1e-12)
        assert run["phase_error"][1] == pytest.approx(50 * PS - lost, rel=1e-9)


def test_reference_step_makes_the_ring_early():
    print("100 ps reference step at cycle 5, pump off")
    run = model.simulate(make_blocks(), 16, 12, steps=[(5, 100 * PS)], pump=False)
    assert run["phase_error"][:5] == pytest.approx(0, abs=1e-18)
    assert run["phase_error"][5] == pytest.approx(-100 * PS, rel=1e-6)
    assert run["time"][5] == pytest.approx(5 * TREF + 100 * PS, rel=1e-12)
    assert run["correction"][5] < 0
    assert abs(run["phase_error"][6]) < 0.75 * 100 * PS


def test_standing_current_offsets_the_pfd_both_ways():
    for standing in (1e-6, -1e-6):
        print(f"standing {standing * 1e6:+.0f} uA at 290 uA")
        run = model.simulate(make_blocks(current=290e-6, standing=standing), 16, 400)
        expected = -standing * TREF / 290e-6
        assert np.mean(run["feedback"][-10:]) == pytest.approx(expected, rel=0.01)


def test_alignment_offset_is_held_by_the_ring():
    print("fb 20 ps after refd at the neutral point")
    run = model.simulate(make_blocks(alignment=20 * PS), 16, 400)
    assert np.mean(run["feedback"][-10:]) == pytest.approx(0, abs=0.05 * PS)
    assert np.mean(run["phase_error"][-10:]) == pytest.approx(-20 * PS, rel=0.01)
    assert np.mean(run["correction"][-10:]) == pytest.approx(-0.35 * 20 * PS, rel=0.02)


def test_pull_in_against_a_geometric_decay():
    print("beta 1 and R of 1 ohm: the lateness falls by 1 - Icp Tout Kvco T / Ctotal a cycle")
    ratio = 0.82
    current = (1 - ratio) * CTOTAL / (TOUT * KVCO * TREF)
    blocks = make_blocks(strength=1.0, current=current, tracking_resistance=1.0)
    first = TOUT * KVCO * TREF * 5e-3
    expected = math.ceil(1 + math.log(2 * PS / first) / math.log(ratio))
    run = model.simulate(blocks, 16, 20, control=0.85 + 5e-3)
    assert run["phase_error"][1:6] == pytest.approx(-first * ratio ** np.arange(5), rel=0.01)
    cycles = model.pull_in_cycles(blocks, 16)
    print(f"pull-in {cycles} cycles, closed form {expected}")
    assert cycles == expected


def test_pull_in_is_the_same_from_either_side():
    blocks = make_blocks()
    counts = []
    for offset in (5e-3, -5e-3):
        counts.append(model.pull_in_cycles(blocks, 16, offset=offset))
        print(f"pull-in from {offset * 1e3:+.0f} mV: {counts[-1]} cycles")
    assert abs(counts[0] - counts[1]) <= 1
    assert 20 < counts[0] < 80
    assert model.pull_in_cycles(blocks, 16, offset=2e-3) < counts[0]


def test_pull_in_that_slips_raises():
    print("pull-in from 100 mV, far outside the lock range")
    with pytest.raises(ModelError, match="slips"):
        model.pull_in_cycles(make_blocks(), 16, offset=0.1)


def test_pull_in_that_never_settles_raises():
    print("pull-in with a 2 uA tracking pump, which still drifts after 300 cycles")
    with pytest.raises(ModelError, match="not settled"):
        model.pull_in_cycles(make_blocks(current=2e-6), 16)


def test_divider_failing_in_a_run_shows_and_stops_the_pull_in():
    print("swing below every downward curve")
    blocks = replace(make_blocks(), "divider", swing=0.01)
    run = model.simulate(blocks, 16, 10, pump=False)
    assert not np.any(run["dividing"])
    with pytest.raises(ModelError):
        model.pull_in_cycles(blocks, 16)


# Garbled fits

def test_garbled_blocks_raise():
    blocks = make_blocks()
    bands = blocks.ring.bands.copy()
    bands[3, 4] = bands[3, 3] - 1e6
    upward = blocks.divider.upward.copy()
    upward[2, 0] = 0.5 * blocks.divider.downward[2, 0]
    cases = {
        "non-monotone band curve": replace(blocks, "ring", bands=bands),
        "band curves of the wrong shape": replace(blocks, "ring", bands=bands[:7]),
        "nan coefficients": replace(blocks, "injection", coefficients=np.full((2, 5), np.nan)),
        "negative capacitance": replace(blocks, "filter", c1=-47e-12),
        "zero tracking resistance": replace(blocks, "filter", tracking_resistance=0.0),
        "upward curve below downward": replace(blocks, "divider", upward=upward),
        "nan stretch": replace(blocks, "divider", stretch=np.full(model.CODES, np.nan)),
        "nan pump current": replace(blocks, "pump", up=(10e-6, np.nan)),
    }
    for name, garbled in cases.items():
        print(f"garbled fit: {name}")
        with pytest.raises(ModelError):
            model.tracking_loop(garbled, 16)


def test_phase_response_without_one_stable_zero_raises():
    for name, coefficients in (("no zero", [0.05, 0.01, 0.0, 0.0, 0.0]),
                               ("two stable zeros", [0.0, 0.0, 0.0, 0.0, 0.05])):
        print(f"phase response with {name}")
        blocks = replace(make_blocks(), "injection", frequencies=np.array([TARGET]),
                         coefficients=np.array([coefficients]))
        with pytest.raises(ModelError):
            model.beta(blocks, TARGET)


def test_bad_arguments_raise():
    blocks = make_blocks()
    print("unknown gear, N = 9, vctrl off the band curve, short disturbance")
    with pytest.raises(ModelError):
        model.tracking_loop(blocks, 16, gear="fast")
    with pytest.raises(ModelError):
        model.operating_point(blocks, 9)
    with pytest.raises(ModelError):
        model.simulate(blocks, 16, 5, control=1.5)
    with pytest.raises(ModelError):
        model.simulate(blocks, 16, 5, disturbance=np.zeros(4))
