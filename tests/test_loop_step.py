"""Reference step and supply ripple of the loop bench"""

import re
from pathlib import Path

import numpy as np
import pytest

from nemtrak import decks, loop_bench, measure, step_model

PS = 1e-12
PERIOD = 1 / loop_bench.TARGET
TREF = decks.TREF


def step_series(changes, before=-40 * PS):
    """Lateness at the edge before the step, then before + each change"""
    return np.concatenate(([before], before + np.asarray(changes, dtype=float)))


def decaying(size=100 * PS, cycles=loop_bench.AFTER_CYCLES, tau=3.0):
    return -size * np.exp(-np.arange(cycles + 1) / tau)


# Step error

def test_step_error_of_a_known_gap():
    print("step error where the ring trails the model by 15 ps at one edge")
    model_changes = decaying()
    ring_changes = model_changes.copy()
    ring_changes[6] += 15 * PS
    error = loop_bench.step_error_pct(step_series(model_changes), step_series(ring_changes, before=120 * PS))
    assert error == pytest.approx(15.0, rel=1e-6)


def test_step_error_in_both_orders():
    model_changes = decaying()
    ring_changes = model_changes.copy()
    ring_changes[3] -= 8 * PS
    ring_changes[12] += 11 * PS
    forward = loop_bench.step_error_pct(step_series(model_changes), step_series(ring_changes))
    backward = loop_bench.step_error_pct(step_series(ring_changes), step_series(model_changes))
    assert forward == pytest.approx(11.0, rel=1e-6)
    assert backward == pytest.approx(forward)


def test_step_error_sees_an_overshoot_of_the_other_sign():
    model_changes = decaying()
    ring_changes = model_changes.copy()
    model_changes[8] = 10 * PS
    ring_changes[8] = -10 * PS
    assert loop_bench.step_error_pct(step_series(model_changes), step_series(ring_changes)) == \
        pytest.approx(20.0, rel=1e-6)


def test_step_error_leaves_out_the_stepped_edge():
    model_changes = decaying()
    ring_changes = model_changes.copy()
    ring_changes[0] = -90 * PS
    assert loop_bench.step_error_pct(step_series(model_changes), step_series(ring_changes)) == \
        pytest.approx(0.0, abs=1e-9)


def test_step_error_folds_a_whole_ring_period():
    model_changes = decaying()
    ring = step_series(model_changes)
    ring[5:] += PERIOD
    assert loop_bench.step_error_pct(step_series(model_changes), ring) == pytest.approx(0.0, abs=1e-6)


def test_step_error_needs_the_step_at_its_edge():
    model_changes = decaying()
    with pytest.raises(measure.MeasurementError):
        loop_bench.step_error_pct(step_series(model_changes), step_series(-model_changes))
    late = np.concatenate(([0.0], model_changes[:-1]))
    with pytest.raises(measure.MeasurementError):
        loop_bench.step_error_pct(step_series(model_changes), step_series(late))


def test_step_error_fails_on_a_short_or_garbled_series():
    model = step_series(decaying())
    with pytest.raises(measure.MeasurementError):
        loop_bench.step_error_pct(model, model[:-1])
    garbled = model.copy()
    garbled[9] = np.nan
    with pytest.raises(measure.MeasurementError):
        loop_bench.step_error_pct(model, garbled)


# Ring lateness at the reference edges

def lateness_record(lateness, delay=150 * PS, width=90 * PS):
    """Ring crossings and pulses for a ring whose crossing nearest reference edge k lies
    lateness[k] after it, with the pulse of each edge delay after it"""
    references = 20e-9 + TREF * np.arange(len(lateness))
    pulses = [(reference + delay, reference + delay + width) for reference in references - TREF]
    pulses.append((references[-1] + delay, references[-1] + delay + width))
    ring = []
    for reference, (_, start), late in zip(references, pulses, lateness):
        crossings = reference + late - PERIOD * np.arange(loop_bench.N + 2)
        ring.extend(crossings[crossings > start])
    return np.sort(ring), pulses, references


def test_ring_lateness_reads_each_edge():
    print("ring lateness of a ring placed at known times before each pulse")
    lateness = np.array([-40, -140, -90, -60, -45, -38, 10]) * PS
    ring, pulses, references = lateness_record(lateness)
    found = loop_bench.ring_lateness(ring, pulses, references, PERIOD)
    assert found == pytest.approx(lateness, abs=0.01 * PS)


def test_ring_lateness_ignores_crossings_after_the_edge():
    lateness = np.array([-40, -140, -90]) * PS
    ring, pulses, references = lateness_record(lateness)
    moved = np.where(ring > references[1], ring + 30 * PS, ring)
    found = loop_bench.ring_lateness(moved, pulses, references[:2], PERIOD)
    assert found == pytest.approx(lateness[:2], abs=0.01 * PS)


def test_ring_lateness_fails_without_free_crossings():
    lateness = np.array([-40, -140, -90]) * PS
    ring, pulses, references = lateness_record(lateness)
    with pytest.raises(measure.MeasurementError):
        loop_bench.ring_lateness(ring[ring < references[1] - 3 * PERIOD], pulses, references, PERIOD)
    with pytest.raises(measure.MeasurementError):
        loop_bench.ring_lateness(ring, pulses[1:], references, PERIOD)
    with pytest.raises(measure.MeasurementError):
        loop_bench.ring_lateness(np.append(ring, np.nan), pulses, references, PERIOD)


# Ripple

def clock_edges(cycles, offset=400 * PS, shifted=()):
    """Reference edges and a clock of N edges a cycle, alternating 2 ps either side of offset,
    with the cycles in shifted 20 ps late"""
    references = TREF * np.arange(cycles + 1)
    clock = []
    for cycle, reference in enumerate(references[:-1]):
        pattern = np.where(np.arange(loop_bench.N) % 2, -2 * PS, 2 * PS)
        late = 20 * PS if cycle in shifted else 0.0
        clock.extend(reference + offset + PERIOD * np.arange(loop_bench.N) + pattern + late)
    return references, np.array(clock)


def test_added_jitter_of_a_known_shift():
    print("ripple jitter of a clock whose cycle 30 comes 20 ps late")
    references, clock = clock_edges(60, shifted=(30,))
    base, ripple = (0.0, 20 * TREF), (20 * TREF, 40 * TREF)
    added, before, during = loop_bench.added_jitter(references, clock, base, ripple)
    assert before == pytest.approx(4 * PS, abs=1e-3 * PS)
    assert during == pytest.approx(24 * PS, abs=1e-3 * PS)
    assert added == pytest.approx(20 * PS, abs=1e-3 * PS)
    swapped, _, _ = loop_bench.added_jitter(references, clock, ripple, base)
    assert swapped == pytest.approx(-20 * PS, abs=1e-3 * PS)


def test_added_jitter_fails_on_missing_or_garbled_edges():
    references, clock = clock_edges(60, shifted=(30,))
    base, ripple = (0.0, 20 * TREF), (20 * TREF, 40 * TREF)
    with pytest.raises(measure.MeasurementError):
        loop_bench.added_jitter(references, clock[clock < 30 * TREF], base, ripple)
    garbled = clock.copy()
    garbled[500] = np.nan
    with pytest.raises(measure.MeasurementError):
        loop_bench.added_jitter(references, garbled, base, ripple)
    with pytest.raises(measure.MeasurementError):
        loop_bench.added_jitter(references[5:], clock, base, ripple)


# Decks

class Setting:
    corner = "tt"
    vdd = 1.8
    temp = 27.0
    folder = Path("/nonexistent")
    root = Path("/nonexistent")

    def preamble(self, above=()):
        return ".include header.spice\n"


PRESET = {"band": 2, "code": 4, "control": 0.947, "gain": 366e6, "settle": 8e-9}


def pwl_rises(text, source):
    """Times at which a pulse train source rises, from its PWL points"""
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    terms = re.findall(r"(\S+) (0|\{vdd\})", line[line.index("pwl(") + 4:-1])
    rises = []
    for (time, level), (_, after) in zip(terms, terms[1:]):
        if level == "0" and after == "{vdd}":
            rises.append(float(time))
    return np.array(rises)


def test_step_deck_moves_every_edge_from_its_step_on():
    print("reference edges of the step deck")
    texts = loop_bench.loop_decks(Setting(), PRESET, 0.948)
    cycle, _, closing, stop = loop_bench.loop_times(PRESET)
    rises = pwl_rises(texts["loop"], "vref")
    steady = pwl_rises(texts["ripple"], "vref")
    first = loop_bench.step_edge(cycle)
    assert rises.size == first + loop_bench.AFTER_CYCLES + 1
    assert rises[first - 1] == pytest.approx(stop + loop_bench.REFERENCE_SHIFT, abs=2e-12)
    later = rises[1:] - rises[:-1] - TREF
    assert np.flatnonzero(np.abs(later) > 2e-12).tolist() == [0, first - 1]
    assert later[first - 1] == pytest.approx(100 * PS, abs=2e-12)
    assert rises[:first] == pytest.approx(steady[:first], abs=1e-15)
    assert steady.size == first + loop_bench.AFTER_CYCLES


def test_ripple_deck_starts_its_sine_after_cycle_40():
    texts = loop_bench.loop_decks(Setting(), PRESET, 0.948)
    _, _, closing, stop = loop_bench.loop_times(PRESET)
    assert stop == pytest.approx(closing + 40 * TREF)
    ripple = [line for line in texts["ripple"].splitlines() if line.startswith("vsupply")]
    assert len(ripple) == 1
    match = re.fullmatch(r"vsupply vfeed 0 sin\(\{vdd\} (\S+) (\S+) (\S+)\)", ripple[0])
    assert match is not None
    amplitude, frequency, delay = (float(value) for value in match.groups())
    assert amplitude == pytest.approx(18e-3)
    assert frequency == pytest.approx(10e6)
    assert delay == pytest.approx(stop, abs=1e-15)
    assert "vsupply vfeed 0 {vdd}\n" in texts["loop"]
    for text in texts.values():
        assert text.count("vsupply ") == 1
        assert f"rsupply vfeed vdd {loop_bench.SUPPLY_OHM:g}\n" in text
        assert "vdiv_hold div_hold 0 pwl(" in text and "vcp_en cp_en 0 pwl(" in text


def test_both_decks_run_past_their_last_cycle():
    texts = loop_bench.loop_decks(Setting(), PRESET, 0.948)
    _, _, closing, _ = loop_bench.loop_times(PRESET)
    for tag, cycles in (("loop", 41 + loop_bench.AFTER_CYCLES), ("ripple", 40 + loop_bench.AFTER_CYCLES)):
        stop = float(re.search(r"^tran \S+ (\S+)", texts[tag], re.M).group(1))
        assert stop > closing + cycles * TREF + loop_bench.REFERENCE_SHIFT + 1e-9


# Step model

def test_ring_line_through_the_plateaus():
    print("ring line of the step model from two plateaus")
    controls, frequencies = step_model.ring_line([0.9, 0.902], [6 * PS, -6 * PS], 366e6)
    assert np.diff(frequencies)[0] / np.diff(controls)[0] == pytest.approx(366e6)
    assert np.interp(0.901, controls, frequencies) == pytest.approx(loop_bench.TARGET, rel=1e-9)
    slow_controls, slow = step_model.ring_line([0.9, 0.902], [16 * PS, 4 * PS], 366e6)
    # 10 ps slow in 13.33 ns is 750 ppm
    assert np.interp(0.901, slow_controls, slow) / loop_bench.TARGET - 1 == pytest.approx(-750e-6, rel=1e-3)


def test_ring_line_fails_on_garbled_plateaus():
    with pytest.raises(measure.MeasurementError):
        step_model.ring_line([0.9, 0.902], [6 * PS, np.nan], 366e6)
    with pytest.raises(measure.MeasurementError):
        step_model.ring_line([0.9, 0.902], [6 * PS, -6 * PS], -1.0)


def step_record(cycle, lateness, step=2 * PS, delay=150 * PS, width=90 * PS):
    """Waveforms around the step: the reference edges planned for the step deck, a pulse on
    inj delay after each, and a ring whose crossing nearest edge step_edge - 1 + k lies
    lateness[k] after it"""
    edges = np.array(loop_bench.reference_edges(cycle, loop_bench.STEP_SIZE, loop_bench.AFTER_CYCLES + 1))
    first = loop_bench.step_edge(cycle) - 1
    edges = edges[first - 1:]
    lateness = np.concatenate(([lateness[0]], lateness))
    crossings = []
    for earlier, edge, late in zip(edges, edges[1:], lateness[1:]):
        group = edge + late - PERIOD * np.arange(loop_bench.N, 0, -1)
        crossings.extend(group[group > earlier + delay + width])
    crossings = np.array(crossings)
    # Sample at each crossing, where the phase bends across a pulse
    time = np.union1d(np.arange(edges[0] - 1e-9, edges[-1] + 2e-9, step), crossings)
    phase = np.interp(time, crossings, np.arange(crossings.size))
    corners = np.concatenate([[edge, edge + 100 * PS, edge + TREF / 2, edge + TREF / 2 + 100 * PS] for edge in edges])
    reference = np.interp(time, corners, np.tile([0.0, 1.8, 1.8, 0.0], edges.size))
    inj = np.zeros_like(time)
    for edge in edges:
        inj[(time >= edge + delay) & (time < edge + delay + width)] = 1.8
    return {"time": time, "v(ref)": reference, "v(vdd)": np.full_like(time, 1.8), "v(xcore.inj)": inj,
            "v(xcore.ringp)": 0.2 * np.sin(2 * np.pi * phase), "v(xcore.ringn)": -0.2 * np.sin(2 * np.pi * phase)}


def test_step_record_gives_the_ring_lateness():
    print("ring lateness read from the waveforms of a stepped run")
    cycle = 7
    changes = decaying()
    lateness = -50 * PS + np.concatenate(([0.0], changes))
    found = loop_bench.measure_step(step_record(cycle, lateness), cycle)
    assert found.shape == (loop_bench.AFTER_CYCLES + 2,)
    assert loop_bench.step_changes(found) == pytest.approx(changes, abs=0.05 * PS)


def test_step_record_fails_without_its_last_edge():
    cycle = 7
    lateness = -50 * PS + np.concatenate(([0.0], decaying()))
    vectors = step_record(cycle, lateness)
    keep = vectors["time"] < vectors["time"][-1] - 3e-9
    with pytest.raises(measure.MeasurementError):
        loop_bench.measure_step({name: values[keep] for name, values in vectors.items()}, cycle)


def ramps(time, rises, width):
    """A 1.8 V signal with 20 ps ramps, high for width from each rise"""
    corners = np.concatenate([[rise, rise + 20 * PS, rise + width, rise + width + 20 * PS] for rise in rises])
    return np.interp(time, corners, np.tile([0.0, 1.8, 1.8, 0.0], len(rises)))


def test_ripple_record_compares_cycles_41_to_60_with_21_to_40():
    print("ripple jitter read from the waveforms of a run whose cycle 50 comes 20 ps late")
    closing = 120e-9

    def record(shifted):
        references, clock = clock_edges(62, shifted=shifted)
        references, clock = references + closing, clock + closing
        time = np.arange(closing - 1e-9, references[-1] + 1e-9, 2 * PS)
        return {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(ref)": ramps(time, references, TREF / 2),
                "v(clk_out)": ramps(time, clock, PERIOD / 2)}

    vectors = record((49,))
    added, before, during = loop_bench.measure_ripple(vectors, closing)
    assert before == pytest.approx(4 * PS, abs=0.01 * PS)
    assert added == pytest.approx(20 * PS, abs=0.01 * PS)
    early, _, _ = loop_bench.measure_ripple(record((30,)), closing)
    assert early == pytest.approx(-20 * PS, abs=0.01 * PS)
    time = vectors["time"]
    keep = time < closing + 55 * TREF
    with pytest.raises(measure.MeasurementError):
        loop_bench.measure_ripple({name: values[keep] for name, values in vectors.items()}, closing)


def sine_response(strength, lock=0.07, harmonics=5):
    """Coefficients of jump = strength / 2 pi * sin(2 pi (lock - phase))"""
    coefficients = np.zeros(2 * harmonics + 1)
    amplitude = strength / (2 * np.pi)
    coefficients[1] = amplitude * np.sin(2 * np.pi * lock)
    coefficients[harmonics + 1] = -amplitude * np.cos(2 * np.pi * lock)
    return coefficients


def fitted_parts(strength=0.31):
    controls = [0.9455, 0.9485]
    indices = np.arange(3, 11)
    corrections = np.where(indices <= 6, 6 * PS, -6 * PS)
    pulls = np.linspace(-10 * PS, 10 * PS, indices.size)
    detuning = (controls, (indices, 5 * PS + 2.0 * pulls, corrections, None, pulls, None))
    measured = {"injection": (1.2e9, sine_response(strength), None),
                "pump": ((10e-6, 416e-6), (10e-6, 410e-6), (0.0, -59e-9)), "leakage": 0.0,
                "acquisition": (16.8e3, 47e-12, 3e-12, 0.0, 0.0), "tracking": (0.83e3, 47e-12, 3e-12, 0.0, 0.0)}
    return detuning, measured


def test_step_comparison_of_a_ring_that_follows_the_model():
    print("step comparison of transistor waveforms made from the model's own step response")
    detuning, measured = fitted_parts()
    blocks, point = step_model.fit(Setting(), PRESET, detuning, measured)
    assert step_model.injection_beta(blocks) == pytest.approx(0.31, rel=1e-6)
    predicted, _ = step_model.step_response(blocks, point, loop_bench.STEP_SIZE, loop_bench.AFTER_CYCLES)
    cycle = 7
    figures = loop_bench.step_comparison(Setting(), PRESET, detuning, measured,
                                         step_record(cycle, predicted - 30 * PS), cycle)
    assert figures["step_error_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["step_model_k00_ps"] == pytest.approx(-100.0, abs=0.5)
    assert figures["step_ring_k20_ps"] == pytest.approx(figures["step_model_k20_ps"], abs=0.05)

    # A ring that the injection pulls twice as hard departs from the model
    stronger = step_model.step_response(*step_model.fit(Setting(), PRESET, *fitted_parts(0.62)),
                                        loop_bench.STEP_SIZE, loop_bench.AFTER_CYCLES)[0]
    figures = loop_bench.step_comparison(Setting(), PRESET, detuning, measured, step_record(cycle, stronger), cycle)
    assert figures["step_error_pct"] > 10
