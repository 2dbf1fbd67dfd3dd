"""Edge and power measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from nemtrak import measure
from nemtrak.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


def clock_waveform(rising, falling, edge_time=50 * PS, step=5 * PS, low=0.0, high=1.8):
    """Sample a clock with linear edges that cross mid-swing at the given times"""
    corners_time = []
    corners_value = []
    for up, down in zip(rising, falling):
        corners_time += [up - edge_time / 2, up + edge_time / 2, down - edge_time / 2, down + edge_time / 2]
        corners_value += [low, high, high, low]
    time = np.arange(corners_time[0] - step, corners_time[-1] + step, step)
    return time, np.interp(time, corners_time, corners_value)


def clock_from_edges(rising, duty=0.5):
    rising = np.asarray(rising)
    period = np.mean(np.diff(rising))
    return clock_waveform(rising, rising + duty * period)


# Reading wrdata

def test_read_pairs_without_names():
    time, values, names = measure.read_wrdata(CASES / "wrdata_pairs.txt")
    assert names is None
    assert values.shape == (9, 2)
    assert time[-1] == pytest.approx(2 * NS)
    assert values[4, 0] == 1.0
    np.testing.assert_array_equal(values[:, 1], values[:, 0] / 2)


@pytest.mark.parametrize("case", ["wrdata_named.txt", "wrdata_single.txt"])
def test_read_named_layouts(case):
    vectors = measure.read_vectors(CASES / case)
    assert sorted(vectors) == ["time", "v(a)", "v(b)"]
    np.testing.assert_array_equal(vectors["v(b)"], vectors["v(a)"] / 2)
    assert vectors["time"][1] == pytest.approx(0.25 * NS)


def test_crossings_in_a_file():
    vectors = measure.read_vectors(CASES / "wrdata_named.txt")
    rising = measure.crossings(vectors["time"], vectors["v(a)"], 0.5, "rising")
    falling = measure.crossings(vectors["time"], vectors["v(a)"], 0.5, "falling")
    np.testing.assert_allclose(rising, [0.5 * NS], rtol=1e-12)
    np.testing.assert_allclose(falling, [1.5 * NS], rtol=1e-12)


@pytest.mark.parametrize(
    "case, message",
    [
        ("wrdata_missing.txt", "no such"),
        ("wrdata_empty.txt", "empty"),
        ("wrdata_nan.txt", "NaN"),
        ("wrdata_garbled.txt", "unparsable"),
        ("wrdata_truncated.txt", "columns"),
        ("wrdata_time_mismatch.txt", "time column"),
    ],
)
def test_bad_files_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(CASES / case)


def test_vectors_need_names():
    with pytest.raises(MeasurementError, match="names"):
        measure.read_vectors(CASES / "wrdata_pairs.txt")


# Crossings and frequency

def test_sine_crossings_rising_and_falling():
    frequency = 100e6
    phase = 0.3
    time = np.arange(0, 50 * NS, 10 * PS)
    signal = np.sin(2 * np.pi * frequency * time + phase)
    rising = measure.crossings(time, signal, 0.0, "rising")
    falling = measure.crossings(time, signal, 0.0, "falling")
    first_rising = (1 - phase / (2 * np.pi)) / frequency
    np.testing.assert_allclose(rising, first_rising + np.arange(rising.size) / frequency, atol=0.01 * PS)
    np.testing.assert_allclose(falling, first_rising - 0.5 / frequency + np.arange(falling.size) / frequency,
                               atol=0.01 * PS)
    assert rising.size == 5 and falling.size == 5


def test_crossings_on_a_skewed_duty_cycle():
    period = 10 * NS
    rising = 1 * NS + period * np.arange(4)
    time, signal = clock_waveform(rising, rising + 0.25 * period)
    np.testing.assert_allclose(measure.crossings(time, signal, 0.9, "rising"), rising, atol=1e-3 * PS)
    np.testing.assert_allclose(measure.crossings(time, signal, 0.9, "falling"), rising + 2.5 * NS, atol=1e-3 * PS)


def test_crossings_reject_an_unknown_edge():
    with pytest.raises(MeasurementError, match="edge"):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_mean_frequency_and_error():
    target = 1.2e9
    frequency = target * (1 + 100e-6)
    edges = 1 * NS + np.arange(200) / frequency
    time, signal = clock_from_edges(edges)
    measured = measure.mean_frequency(time, signal, 0.9, start=10 * NS, stop=150 * NS)
    assert measured == pytest.approx(frequency, rel=1e-9)
    assert measure.frequency_error_ppm(measured, target) == pytest.approx(100.0, abs=0.01)
    assert measure.frequency_error_ppm(target * (1 - 50e-6), target) == pytest.approx(-50.0, abs=1e-6)


def test_periods_of_a_square_wave():
    edges = 2 * NS + np.arange(10) * (1 / 1.2e9)
    time, signal = clock_from_edges(edges)
    np.testing.assert_allclose(measure.periods(time, signal, 0.9), 1 / 1.2e9, rtol=1e-9)


def test_too_few_edges_fail():
    edges = 2 * NS + np.arange(10) * 1 * NS
    time, signal = clock_from_edges(edges)
    with pytest.raises(MeasurementError, match="1 rising edges"):
        measure.mean_frequency(time, signal, 0.9, start=3.5 * NS, stop=4.5 * NS)
    with pytest.raises(MeasurementError, match="edges"):
        measure.periods(time, np.zeros_like(time), 0.9)
    with pytest.raises(MeasurementError, match="edges"):
        measure.tie_peak_to_peak(time, signal, 0.9, start=3.5 * NS, stop=5.5 * NS)


# Time interval error

def test_tie_of_a_sinusoidal_pattern_with_given_period():
    period = 1 / 1.2e9
    amplitude = 3 * PS
    cycle = np.arange(80)
    edges = 1 * NS + cycle * period + amplitude * np.sin(2 * np.pi * cycle / 8)
    time, signal = clock_from_edges(edges)
    assert measure.tie_peak_to_peak(time, signal, 0.9, period=period) == pytest.approx(2 * amplitude, abs=0.01 * PS)


def test_tie_fit_removes_a_frequency_error_only():
    period = 1 / 1.2e9 * (1 + 300e-6)
    cycle = np.arange(200)
    plain = 1 * NS + cycle * period
    assert np.ptp(measure.time_interval_error(plain)) < 1e-3 * PS

    # Given the nominal period the offset shows as a ramp
    nominal = measure.time_interval_error(plain, 1 / 1.2e9)
    assert np.ptp(nominal) == pytest.approx(199 * 300e-6 / 1.2e9, rel=1e-6)

    amplitude = 2 * PS
    wobbled = plain + amplitude * np.sin(2 * np.pi * cycle / 10)
    assert np.ptp(measure.time_interval_error(wobbled)) == pytest.approx(2 * amplitude * np.sin(0.4 * np.pi), rel=0.02)


@pytest.mark.parametrize("first, second", [(4 * PS, -1 * PS), (-1 * PS, 4 * PS)])
def test_tie_peaks_unequal_in_both_orders(first, second):
    period = 1 / 1.2e9
    edges = 1 * NS + np.arange(20) * period
    edges[5] += first
    edges[12] += second
    time, signal = clock_from_edges(edges)
    assert measure.tie_peak_to_peak(time, signal, 0.9, period=period) == pytest.approx(5 * PS, abs=1e-3 * PS)


def test_tie_sign_and_step():
    period = 1 / 1.2e9
    edges = 1 * NS + np.arange(40) * period
    edges[20:] += 7 * PS
    tie = measure.time_interval_error(edges, period)
    assert tie[-1] - tie[0] == pytest.approx(7 * PS, abs=1e-6 * PS)
    assert np.ptp(tie) == pytest.approx(7 * PS, abs=1e-6 * PS)


def test_tie_over_the_last_reference_cycles():
    reference_period = 1 / 75e6
    period = reference_period / 16
    cycle = np.arange(40 * 16 + 2)
    settling = 150 * PS * np.exp(-cycle / 60.0)
    ripple = 2 * PS * np.sin(2 * np.pi * cycle / 16)
    edges = 0.3 * NS + cycle * period + settling + ripple
    time, signal = clock_from_edges(edges)
    start, stop = measure.window_of_last_cycles(40 * reference_period, reference_period, 10)
    tail = measure.tie_peak_to_peak(time, signal, 0.9, start, stop, period=period)
    whole = measure.tie_peak_to_peak(time, signal, 0.9, period=period)
    assert tail == pytest.approx(4 * PS, abs=0.15 * PS)
    assert whole > 100 * PS


# Phase error

def test_phase_error_sign():
    reference = np.arange(5) * 13.333 * NS + 1 * NS
    np.testing.assert_allclose(measure.phase_errors(reference, reference + 50 * PS), 50 * PS, atol=1e-6 * PS)
    np.testing.assert_allclose(measure.phase_errors(reference, reference - 30 * PS), -30 * PS, atol=1e-6 * PS)


@pytest.mark.parametrize("before, after, nearest", [(60, 40, 40), (40, 60, -40)])
def test_phase_error_picks_the_nearest_edge(before, after, nearest):
    reference = np.array([10 * NS, 20 * NS])
    output = np.sort(np.concatenate([reference - before * PS, reference + after * PS]))
    np.testing.assert_allclose(measure.phase_errors(reference, output), nearest * PS, atol=1e-6 * PS)


def test_phase_error_series_on_waveforms():
    reference_period = 1 / 75e6
    reference_edges = 2 * NS + np.arange(6) * reference_period
    delays = np.array([120, 90, 60, 30, 0, -30]) * PS
    time, reference = clock_from_edges(reference_edges)
    output_time, output = clock_from_edges(reference_edges + delays, duty=0.3)
    output = np.interp(time, output_time, output)
    edges, errors = measure.phase_error_series(time, reference, output, 0.9, 0.9, stop=60 * NS)
    np.testing.assert_allclose(edges, reference_edges[:5], atol=1e-3 * PS)
    np.testing.assert_allclose(errors, delays[:5], atol=0.01 * PS)


def test_phase_error_without_edges_fails():
    with pytest.raises(MeasurementError, match="output"):
        measure.phase_errors([1 * NS], [])
    with pytest.raises(MeasurementError, match="reference"):
        measure.phase_errors([], [1 * NS])


# Supply power

def test_mean_power_of_correlated_voltage_and_current():
    frequency = 10e6
    time = np.linspace(0, 3 / frequency, 3001)
    wave = np.sin(2 * np.pi * frequency * time)
    voltage = 1.8 + 0.1 * wave
    current = 1e-3 + 0.5e-3 * wave
    power = measure.mean_supply_power(time, voltage, current)
    assert power == pytest.approx(1.8e-3 + 0.1 * 0.5e-3 / 2, rel=1e-6)


def test_mean_power_in_a_window_between_samples():
    time = np.linspace(0, 1e-6, 11)
    current = 2e-3 * time / 1e-6
    voltage = np.full_like(time, 1.8)
    power = measure.mean_supply_power(time, voltage, current, start=0.23e-6, stop=0.77e-6)
    assert power == pytest.approx(1.8e-3, rel=1e-9)


def test_power_window_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 11)
    ones = np.ones_like(time)
    with pytest.raises(MeasurementError, match="window"):
        measure.mean_supply_power(time, ones, ones, start=0.5e-6, stop=2e-6)
    with pytest.raises(MeasurementError, match="window"):
        measure.mean_supply_power(time, ones, ones, start=0.5e-6, stop=0.5e-6)


def test_whole_cycle_frequency_ignores_repeating_pattern():
    print("checking whole-cycle frequency on a patterned clock")
    period = 1 / 1.2e9
    pattern = np.array([3, -1, 0, 2, -4, 0, 1, -1, 0, 0, 2, -2, 0, 1, -1, 0]) * 1e-12
    edges = np.arange(16 * 10 + 1) * period + np.resize(pattern, 161)
    assert measure.whole_cycle_frequency(edges, 16) == pytest.approx(1.2e9, rel=1e-9)
    assert measure.whole_cycle_frequency(edges * 2, 16) == pytest.approx(0.6e9, rel=1e-9)


def test_whole_cycle_frequency_needs_a_cycle():
    with pytest.raises(measure.MeasurementError):
        measure.whole_cycle_frequency(np.arange(10) * 1e-9, 16)


# Free-running error between injection pulses

def injected_ring(errors_ppm, period=1 / 1.2e9, multiplier=16, disturbed=3, kick=20 * PS):
    """Ring edges and pulses for reference cycles whose free-running error is given in ppm.

    The first disturbed periods after each pulse are stretched by kick, as a pulse's pull would.
    """
    edges, pulses = [], []
    time = 0.0
    for error in errors_ppm:
        pulses.append((time - 60 * PS, time + 60 * PS))
        free = period / (1 + error * 1e-6)
        for index in range(multiplier):
            time += free + (kick if index < disturbed else 0.0)
            edges.append(time)
        time = edges[-1] + 0.4 * free
    pulses.append((time - 60 * PS, time + 60 * PS))
    return np.array(edges), pulses


def test_free_running_error_skips_the_disturbed_periods():
    print("reading the free-running error of an injected ring")
    edges, pulses = injected_ring([100.0, -250.0, 40.0])
    stops, errors = measure.free_running_errors(edges, pulses, 1 / 1.2e9)
    assert stops.size == 3
    np.testing.assert_allclose(errors, [100.0, -250.0, 40.0], atol=0.5)


def test_free_running_error_sees_the_pull_without_skipping():
    edges, pulses = injected_ring([0.0, 0.0])
    _, errors = measure.free_running_errors(edges, pulses, 1 / 1.2e9, skip=0)
    assert np.all(errors < -1000)


def test_free_running_error_needs_free_periods():
    edges, pulses = injected_ring([0.0, 0.0], multiplier=4)
    with pytest.raises(MeasurementError):
        measure.free_running_errors(edges, pulses, 1 / 1.2e9)
    with pytest.raises(MeasurementError):
        measure.free_running_errors(edges, pulses, 0.0)


def test_cycle_mean_takes_the_named_cycles():
    period = 1 / 75e6
    times = 5 * NS + period * (np.arange(40) + 0.3)
    values = np.arange(1.0, 41.0)
    assert measure.cycle_mean(times, values, 5 * NS, period, 36, 40) == pytest.approx(38.0)
    assert measure.cycle_mean(times, values, 5 * NS, period, 1, 5) == pytest.approx(3.0)
    assert measure.cycle_mean(times, values, 5 * NS, period, 31, 35) == pytest.approx(33.0)


def test_cycle_mean_fails_on_a_missing_cycle():
    period = 1 / 75e6
    times = period * (np.arange(40) + 0.3)
    with pytest.raises(MeasurementError):
        measure.cycle_mean(np.delete(times, 37), np.ones(39), 0.0, period, 36, 40)
    with pytest.raises(MeasurementError):
        measure.cycle_mean(times, np.ones(39), 0.0, period, 36, 40)


# Time interval error by position in the reference cycle

@pytest.mark.parametrize("position", [0, 7, 15])
def test_tie_by_position_finds_the_early_edge(position):
    print(f"placing a 6 ps early edge at position {position}")
    period = 1 / 1.2e9
    multiplier = 16
    reference = 1 * NS + np.arange(11) * multiplier * period
    output = []
    for start in reference[:-1]:
        edges = start + 10 * PS + period * np.arange(multiplier)
        edges[position] -= 6 * PS
        output.extend(edges)
    tie = measure.tie_by_position(reference, output, period, multiplier)
    assert tie.size == multiplier
    assert np.argmin(tie) == position
    assert tie.max() - tie.min() == pytest.approx(6 * PS, rel=1e-6)
    assert tie[position] == pytest.approx(-6 * PS * (1 - 1 / multiplier), rel=1e-6)


def test_tie_by_position_fails_on_a_miscount():
    period = 1 / 1.2e9
    reference = np.arange(3) * 16 * period
    output = np.delete(np.arange(32) * period + 5 * PS, 20)
    with pytest.raises(MeasurementError):
        measure.tie_by_position(reference, output, period, 16)


def test_preset_time_takes_the_slower_node():
    print("checking that the preset waits for the slower node, in both orders")
    time = np.linspace(0, 1e-6, 101)
    fast = np.where(time < 0.2e-6, 0.0, 0.85)
    slow = np.where(time < 0.6e-6, 0.0, 0.85)
    assert measure.preset_time(time, (fast, slow), 0.85, 0.01) == pytest.approx(0.6e-6)
    assert measure.preset_time(time, (slow, fast), 0.85, 0.01) == pytest.approx(0.6e-6)


def test_unsettled_preset_fails():
    print("checking that a preset still moving at the end raises")
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        measure.preset_time(time, (0.85 * time / 1e-6,), 0.85, 0.01)


def test_largest_magnitude_keeps_its_sign_in_either_order():
    print("the value of largest magnitude of unequal values, forwards and backwards")
    for values in ([-3e-4, 1e-4, 2e-4], [2e-4, 1e-4, -3e-4]):
        assert measure.largest_magnitude(values) == -3e-4
    for values in ([30.0, -10.0], [-10.0, 30.0]):
        assert measure.largest_magnitude(values) == 30.0


def test_largest_magnitude_needs_finite_values():
    print("checking an empty list and a nan")
    with pytest.raises(MeasurementError):
        measure.largest_magnitude([])
    with pytest.raises(MeasurementError):
        measure.largest_magnitude([1e-4, np.nan])
