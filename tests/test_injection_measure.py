"""Settling, injection and drift measurement tests"""

import numpy as np
import pytest

from nemtrak import measure
from nemtrak.measure import MeasurementError

PS = 1e-12
NS = 1e-9
PERIOD = 1 / 1.2e9
TREF = 1 / 75e6


def settling_edges(amplitude, time_constant, count=400):
    """Edges of a ring whose period decays towards PERIOD"""
    edges = [0.0]
    for _ in range(count):
        edges.append(edges[-1] + PERIOD * (1 + amplitude * np.exp(-edges[-1] / time_constant)))
    return np.array(edges)


def injected_edges(error, kick, cycles=12, multiplier=16):
    """Ring edges that run free with a relative period error and jump by kick at each pulse.

    Pulses are placed in the middle of a ring period once every reference cycle.
    """
    edges = [0.0]
    pulses = []
    for cycle in range(cycles):
        for index in range(multiplier):
            if index == 8:
                middle = edges[-1] + PERIOD / 2
                pulses.append((middle - 50 * PS, middle + 50 * PS))
                edges.append(edges[-1] + PERIOD * (1 + error) - kick)
            else:
                edges.append(edges[-1] + PERIOD * (1 + error))
    return np.array(edges), pulses


# Settling

@pytest.mark.parametrize("time_constant", [5 * NS, 10 * NS])
def test_settling_time_of_an_exponential(time_constant):
    print(f"settling of a period that decays with {time_constant / NS:.0f} ns")
    edges = settling_edges(0.02, time_constant)
    expected = time_constant * np.log(0.02 / 5e-4)
    assert measure.settling_time(edges, 5e-4) == pytest.approx(expected, abs=2 * PERIOD)


def test_settling_time_from_a_given_start():
    edges = settling_edges(0.02, 5 * NS) + 3 * NS
    assert measure.settling_time(edges, 5e-4, start=0.0) == pytest.approx(
        3 * NS + 5 * NS * np.log(40), abs=2 * PERIOD)


def test_settled_record_gives_its_first_edge():
    edges = 2 * NS + PERIOD * np.arange(50)
    assert measure.settling_time(edges, 5e-4, start=0.0) == pytest.approx(2 * NS)


def test_record_still_moving_fails():
    edges = settling_edges(0.02, 100 * NS, count=100)
    with pytest.raises(MeasurementError):
        measure.settling_time(edges, 5e-4)


@pytest.mark.parametrize("edges, tolerance", [
    (PERIOD * np.arange(5), 5e-4),
    (PERIOD * np.arange(50), 0.0),
    (PERIOD * np.arange(50)[::-1], 5e-4),
])
def test_settling_rejects_bad_input(edges, tolerance):
    with pytest.raises(MeasurementError):
        measure.settling_time(edges, tolerance)


# Pulses

def test_pulse_windows_of_two_pulses():
    time = np.arange(0, 10 * NS, 10 * PS)
    signal = np.where(((time > 2 * NS) & (time < 2.12 * NS)) | ((time > 6 * NS) & (time < 6.1 * NS)), 1.8, 0.0)
    windows = measure.pulse_windows(time, signal, 0.9)
    assert len(windows) == 2
    assert windows[0][1] - windows[0][0] == pytest.approx(120 * PS, abs=10 * PS)
    assert windows[1][0] == pytest.approx(6 * NS, abs=10 * PS)


def test_no_pulse_fails():
    time = np.arange(0, 10 * NS, 10 * PS)
    with pytest.raises(MeasurementError):
        measure.pulse_windows(time, np.zeros_like(time), 0.9)


# Injection correction

@pytest.mark.parametrize("error", [1e-4, -3e-4])
def test_correction_is_the_free_running_error_times_n(error):
    print(f"ring running {error * 1e6:+.0f} ppm slow between pulses")
    edges, pulses = injected_edges(error, kick=16 * error * PERIOD)
    starts, corrections = measure.injection_corrections(edges, pulses, PERIOD, 16, guard=PERIOD)
    assert starts.size == len(pulses) - 1
    assert corrections == pytest.approx(16 * error * PERIOD, rel=1e-6)


def test_correction_is_positive_for_a_slow_ring():
    edges, pulses = injected_edges(2e-4, kick=3.2e-3 * PERIOD)
    _, corrections = measure.injection_corrections(edges, pulses, PERIOD, 16, guard=PERIOD)
    assert np.all(corrections > 0)


def test_correction_ignores_the_kick_at_each_pulse():
    edges, pulses = injected_edges(0.0, kick=0.05 * PERIOD)
    _, corrections = measure.injection_corrections(edges, pulses, PERIOD, 16, guard=PERIOD)
    assert np.max(np.abs(corrections)) < 1e-3 * PS


def test_correction_without_free_periods_fails():
    edges, pulses = injected_edges(1e-4, kick=0.0, cycles=1)
    with pytest.raises(MeasurementError):
        measure.injection_corrections(edges, pulses, PERIOD, 16, guard=PERIOD)
    with pytest.raises(MeasurementError):
        measure.injection_corrections(edges, pulses, -PERIOD, 16, guard=PERIOD)


# Drift

@pytest.mark.parametrize("step", [0.5 * PS, -1.5 * PS])
def test_drift_of_a_ramp(step):
    print(f"output moving {step / PS:+.1f} ps a reference cycle")
    reference = 1 * NS + TREF * np.arange(11)
    output = np.concatenate([reference + 20 * PS + step * np.arange(11) + k * PERIOD for k in range(-2, 3)])
    assert measure.phase_drift(reference, output) == pytest.approx(10 * step, rel=1e-6)


def test_drift_of_a_locked_output_is_zero():
    reference = TREF * np.arange(11)
    output = np.sort(np.concatenate([reference + 30 * PS + k * PERIOD for k in range(16)]))
    assert measure.phase_drift(reference, output) == pytest.approx(0.0, abs=1e-3 * PS)


def test_drift_needs_two_reference_edges():
    with pytest.raises(MeasurementError):
        measure.phase_drift([1 * NS], [1 * NS])
