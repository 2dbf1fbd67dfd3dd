"""Analog-top decks, presets and the loop bench's reference timing"""

import numpy as np
import pytest

from nemtrak import alignment, decks, loop_bench, measure
from nemtrak.spice import SimulationError

CORE = """** analog top
.subckt nemtrak_core ref fb vctrl
+ vdd vss
xring vctrl ringp ringn vdd vss ring
xdiv ringp ringn div_rst divck vdd vss cml_div2
xtspc divck div_rst fb vdd vss tspc_div
xcp up vctrl vdd vss cp
Cwire_ringp ringp vss 5.00f
Cwire_fb fb vss 3.00f
Cwire_up up vss 3.00f
Cwire_divck divck vss 4.00f
.ends nemtrak_core
"""


def test_ring_level_drops_the_logic_and_pump():
    print("cutting the ring level out of an analog top")
    text, ports = decks.ring_level(CORE)
    assert "xtspc" not in text and "xcp" not in text
    assert "xring" in text and "xdiv" in text
    assert "Cwire_ringp ringp vss 5.00f" in text and "Cwire_divck" in text
    assert "Cwire_fb" not in text and "Cwire_up" not in text
    assert ports == ["vctrl", "vdd", "vss", "div_rst"]
    assert text.startswith(".subckt ring_level vctrl vdd vss div_rst")


def test_ring_level_needs_the_top():
    with pytest.raises(SimulationError):
        decks.ring_level(".subckt other a b\n.ends\n")


class FakeSetting:
    def preamble(self, above=()):
        return ".include header.spice\n"


ANALYSIS = "tran 2e-11 1e-8 0 2e-11\nwrdata a.txt v(ringp) i(vsupply) v(fb)\nwrdata b.txt v(fb) v(xcore.refd)"


def test_deck_keeps_only_the_written_vectors():
    print("keeping only the vectors that wrdata writes")
    text = decks.deck(FakeSetting(), "title", "xcore a b top", "", "", ANALYSIS, written_only=True)
    lines = text.splitlines()
    saves = [line for line in lines if line.startswith(".save")]
    assert saves == [".save v(ringp) i(vsupply) v(fb) v(xcore.refd)"]
    assert lines.index(saves[0]) < lines.index(".control")


def test_deck_keeps_every_vector_unless_asked():
    text = decks.deck(FakeSetting(), "title", "xcore a b top", "", "", ANALYSIS)
    assert ".save" not in text


def test_deck_without_written_vectors_fails():
    with pytest.raises(SimulationError):
        decks.deck(FakeSetting(), "title", "xcore a b top", "", "", "tran 2e-11 1e-8", written_only=True)


def test_alignment_deck_keeps_its_written_vectors():
    print("checking the .save lines of the alignment deck")
    text = alignment.alignment_deck(FakeSetting(), "", {"band": 2, "code": 4}, [0.85, 0.86], "detuning")
    assert ".save " + alignment.VECTORS in text.splitlines()


def test_control_for_target_on_a_straight_line():
    levels = [0.7, 0.85, 1.0]
    frequencies = [1.1e9, 1.19e9, 1.28e9]
    control, gain = decks.control_for_target(levels, frequencies)
    assert control == pytest.approx(0.85 + 0.01 / 0.09 * 0.15)
    assert gain == pytest.approx(0.09e9 / 0.15)
    assert decks.control_for_target(levels[::-1], frequencies[::-1])[0] == pytest.approx(control)


@pytest.mark.parametrize("frequencies", [[1.3e9, 1.25e9, 1.1e9], [1.21e9, 1.25e9, 1.3e9]])
def test_control_for_target_fails_when_it_cannot_solve(frequencies):
    with pytest.raises(SimulationError):
        decks.control_for_target([0.7, 0.85, 1.0], frequencies)


@pytest.mark.parametrize("shift", [310e-12, -90e-12])
def test_reference_shift_comes_before_the_loop_closes(shift):
    cycle = 3
    edges = loop_bench.reference_edges(cycle, shift)
    steps = [later - earlier for earlier, later in zip(edges, edges[1:])]
    shifted = [index for index, step in enumerate(steps) if abs(step - decks.TREF) > 1e-15]
    assert shifted == [0]
    assert steps[0] - decks.TREF == pytest.approx(shift)
    assert len(edges) == cycle + loop_bench.CYCLES + 3


def settling_pulses(first, settled, edges):
    """Pulse centres 0.8 ns after each edge and the ring phase at each, first at edge 1 and
    settled from edge 4 on"""
    centres = [edge + 0.8e-9 for edge in edges[1:9]]
    phases = [first, 0.5 * (first + settled), settled + 2e-12] + [settled] * 5
    return centres, phases


def test_start_shift_puts_the_first_pulse_near_the_settled_phase():
    print("choosing the closed loop's reference shift from the detuning run")
    edges = alignment.reference_edges()
    centres, phases = settling_pulses(150e-12, -40e-12, edges)
    shift = loop_bench.start_shift(centres, phases, edges)
    assert shift == pytest.approx(alignment.SHIFT + 190e-12 - loop_bench.START_ERROR)
    centres, phases = settling_pulses(-100e-12, -40e-12, edges)
    shift = loop_bench.start_shift(centres, phases, edges)
    assert shift == pytest.approx(alignment.SHIFT - 60e-12 - loop_bench.START_ERROR)


def test_start_shift_folds_a_whole_ring_period():
    edges = alignment.reference_edges()
    period = 1 / decks.TARGET
    centres, phases = settling_pulses(0.45 * period, -0.45 * period, edges)
    shift = loop_bench.start_shift(centres, phases, edges, error=0.0)
    assert shift == pytest.approx(alignment.SHIFT - 0.1 * period)


def test_start_shift_needs_the_pulses():
    edges = alignment.reference_edges()
    centres, phases = settling_pulses(150e-12, -40e-12, edges)
    with pytest.raises(measure.MeasurementError):
        loop_bench.start_shift(centres[1:], phases[1:], edges)


def test_release_waits_for_the_ring_to_settle():
    assert loop_bench.release_cycle(10e-9) == loop_bench.INJECTION_CYCLES
    assert loop_bench.release_cycle(250e-9) == 20


def test_release_waits_for_injection_after_the_shift():
    cycle = loop_bench.release_cycle(0.0)
    edges = loop_bench.reference_edges(cycle, 200e-12)
    hold_release = decks.FIRST_EDGE + (cycle + 0.5) * decks.TREF
    pulses_after_shift = [edge for edge in edges[1:] if edge < hold_release]
    assert len(pulses_after_shift) == loop_bench.INJECTION_CYCLES


def captured_ring(errors, period=1 / decks.TARGET):
    """Ring crossings with a pulse each reference cycle, where the ring runs errors[k] ring
    cycles late between pulses k - 1 and k"""
    crossings, pulses = [], []
    for index, error in enumerate(errors):
        centre = index * decks.TREF
        pulses.append((centre - 50e-12, centre + 50e-12))
        crossings += [centre - (count + 0.3 - error) * period for count in range(decks.N)]
    return np.sort(np.array(crossings)), pulses


def test_capture_step_of_a_ring_still_pulled_in():
    print("measuring how far the ring's phase still moves before the release")
    errors = [0.2 * 0.7 ** index for index in range(12)]
    crossings, pulses = captured_ring(errors)
    release = pulses[10][1] + 1e-9
    expected = max(abs(later - earlier) for earlier, later in zip(errors[5:10], errors[6:11]))
    assert loop_bench.capture_step(crossings, pulses, release) == pytest.approx(expected, rel=1e-6)


def test_capture_step_keeps_a_larger_step_in_either_order():
    errors = [0.0] * 6 + [0.004, 0.0, -0.002, 0.0] + [0.0] * 2
    crossings, pulses = captured_ring(errors)
    release = pulses[10][1] + 1e-9
    assert loop_bench.capture_step(crossings, pulses, release) == pytest.approx(0.004, rel=1e-6)
    errors = [0.0] * 6 + [-0.002, 0.0, 0.004, 0.0] + [0.0] * 2
    crossings, pulses = captured_ring(errors)
    assert loop_bench.capture_step(crossings, pulses, release) == pytest.approx(0.004, rel=1e-6)


def test_capture_step_needs_enough_pulses():
    crossings, pulses = captured_ring([0.0] * 12)
    with pytest.raises(measure.MeasurementError):
        loop_bench.capture_step(crossings, pulses, pulses[3][1] + 1e-9)


def test_capture_step_needs_a_pulse_each_cycle():
    crossings, pulses = captured_ring([0.0] * 12)
    del pulses[7]
    with pytest.raises(measure.MeasurementError):
        loop_bench.capture_step(crossings, pulses, pulses[9][1] + 1e-9)


def test_stepped_bits_follow_the_codes():
    text = decks.stepped_bits("dac_t", [7, 3], [0.0, 30e-9])
    lines = text.splitlines()
    assert len(lines) == 7
    assert lines[2].startswith("vdac_t2 dac_t2 0 pwl(0 {1*vdd} 3.0000e-08 {1*vdd}")
    assert lines[3].endswith("3.0000e-08 {1*vdd} 3.0100e-08 {0*vdd})")


def injected_record(errors_ppm, release, step=2e-12):
    """Waveforms of a ring whose free-running error in reference cycle k after release is
    errors_ppm[k - 1], with a pulse on inj at each reference edge and the three periods after
    it stretched by 15 ps"""
    period = 1 / loop_bench.TARGET
    pulses = release - loop_bench.TREF + 0.4e-9 + loop_bench.TREF * np.arange(len(errors_ppm) + 2)
    edges = []
    for pulse, error in zip(pulses, [errors_ppm[0]] + list(errors_ppm) + [errors_ppm[-1]]):
        free = period / (1 + error * 1e-6)
        periods = [period + 15e-12] * 3 + [free] * 12
        edges.extend(pulse + 0.2 * period + np.concatenate(([0.0], np.cumsum(periods))))
    times = np.arange(pulses[0] - 1e-9, edges[-1] - 1e-10, step)
    phase = np.interp(times, edges, np.arange(len(edges)), left=-1, right=len(edges))
    inj = np.zeros_like(times)
    for pulse in pulses:
        inj[(times > pulse - 50e-12) & (times < pulse + 50e-12)] = 1.8
    return {"time": times, "v(xcore.ringp)": 0.2 * np.sin(2 * np.pi * phase),
            "v(xcore.ringn)": -0.2 * np.sin(2 * np.pi * phase), "v(xcore.inj)": inj}


def test_settling_figures_of_a_drifting_ring():
    print("reading drift and start error from a ring whose error falls 2 ppm a cycle")
    release = 100e-9
    errors = 300.0 - 2.0 * np.arange(1, 41)
    figures = loop_bench.settling_figures(injected_record(errors, release), 0.9, release)
    assert figures["freerun_drift_signed_ppm"] == pytest.approx(-10.0, abs=0.5)
    assert figures["freerun_drift_ppm"] == pytest.approx(10.0, abs=0.5)
    assert figures["start_error_signed_ppm"] == pytest.approx(70.0, abs=0.5)
    assert figures["freerun_last_ppm"] == pytest.approx(300.0 - 76.0, abs=2.0)


def test_settling_figures_of_a_rising_ring():
    release = 100e-9
    errors = -100.0 + 4.0 * np.arange(1, 41)
    figures = loop_bench.settling_figures(injected_record(errors, release), 0.9, release)
    assert figures["freerun_drift_signed_ppm"] == pytest.approx(20.0, abs=0.5)
    assert figures["start_error_signed_ppm"] == pytest.approx(-140.0, abs=0.5)
    assert figures["start_error_ppm"] == pytest.approx(140.0, abs=0.5)


def test_settling_figures_fail_on_a_short_record():
    release = 100e-9
    vectors = injected_record(np.zeros(40), release)
    short = vectors["time"] < release + 37 * loop_bench.TREF
    with pytest.raises(measure.MeasurementError):
        loop_bench.settling_figures({name: values[short] for name, values in vectors.items()}, 0.9, release)
    with pytest.raises(measure.MeasurementError):
        loop_bench.settling_figures({"time": vectors["time"]}, 0.9, release)


# Divider held against running

NS = 1e-9


def ring_edges_with_hold(shift, drift=0.0, stop=105 * NS, held=(55 * NS, 80 * NS)):
    """Rising edges of a 1.2 GHz ring that runs shift off while held and drifts linearly in frequency"""
    edges = []
    time = 0.0
    while time < stop:
        frequency = 1.2e9 * (1 + drift * time / NS)
        if held[0] <= time < held[1]:
            frequency *= 1 + shift
        time += 1 / frequency
        edges.append(time)
    return np.array(edges)


WINDOWS = [(43 * NS, 55 * NS), (93 * NS, 105 * NS)]
HELD = (68 * NS, 80 * NS)


def test_hold_shift_of_a_known_step():
    print("hold shift of a ring 300 ppm slower while held")
    shift = decks.hold_shift(ring_edges_with_hold(-300e-6), WINDOWS, HELD)
    assert shift == pytest.approx(-300e-6, abs=3e-6)


def test_hold_shift_keeps_its_sign():
    print("hold shift of a ring 150 ppm faster while held")
    assert decks.hold_shift(ring_edges_with_hold(150e-6), WINDOWS, HELD) == pytest.approx(150e-6, abs=3e-6)


def test_hold_shift_cancels_a_linear_drift():
    print("hold shift with the ring drifting 2 ppm a nanosecond")
    shift = decks.hold_shift(ring_edges_with_hold(-100e-6, drift=2e-6), WINDOWS, HELD)
    assert shift == pytest.approx(-100e-6, abs=5e-6)


def test_hold_shift_rejects_a_ring_that_stops():
    print("hold shift of a ring that stops in the held window")
    edges = ring_edges_with_hold(0.0)
    edges = edges[(edges < 60 * NS) | (edges > 85 * NS)]
    with pytest.raises(measure.MeasurementError):
        decks.hold_shift(edges, WINDOWS, HELD)


def test_hold_shift_needs_a_running_window():
    with pytest.raises(measure.MeasurementError):
        decks.hold_shift(ring_edges_with_hold(0.0), [], HELD)


def test_injection_pulses_finds_a_pulse_under_half_supply():
    print("finding a weak injection pulse")
    time = np.linspace(0, 2e-9, 2001)
    inj = np.where((time > 0.5e-9) & (time < 0.6e-9), 0.8, 0.0)
    vectors = {"time": time, "v(xcore.inj)": inj}
    windows = decks.injection_pulses(vectors, 0.855)
    assert len(windows) == 1
    assert windows[0][0] == pytest.approx(0.5e-9, abs=2e-12)
    assert windows[0][1] == pytest.approx(0.6e-9, abs=2e-12)
    with pytest.raises(measure.MeasurementError):
        decks.injection_pulses({"time": time, "v(xcore.inj)": 0.3 * inj}, 0.855)


def test_controller_loads_each_pin_with_a_buffer_input_and_wire():
    lines = decks.controller_loads().splitlines()
    for pin in ("fb", "early", "late"):
        assert f"x{pin}_input {pin} vss vss vdd vdd {pin}_input sky130_fd_sc_hd__buf_2" in lines
        assert f"c{pin}_wire {pin} vss 50f" in lines
    assert len(lines) == 6
