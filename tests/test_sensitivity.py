"""Sensitivity extractor tests"""

import math

import numpy as np
import pytest

from nemtrak import sensitivity

INPUT_PERIOD = 1.0 / 1.2e9


def sine(period, cycles=20, points=200, amplitude=0.3, phase=0.0):
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    return time, amplitude * np.sin(2 * np.pi * time / period + phase)


def square(period, cycles=20, points=200, amplitude=0.3):
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    return time, np.where((time / period) % 1.0 < 0.5, amplitude, -amplitude)


# Crossings and period
def test_sine_period_is_found():
    print("sine of known period")
    time, voltage = sine(2.0 * INPUT_PERIOD)
    edges = sensitivity.crossings(time, voltage, 0.05)
    assert sensitivity.output_period(edges) == pytest.approx(2.0 * INPUT_PERIOD, rel=1e-4)


def test_rising_edges_only():
    print("rising edges of a sine that starts high")
    period = 1e-9
    time, voltage = sine(period, cycles=10, phase=np.pi / 2)
    edges = sensitivity.crossings(time, voltage, 0.05)
    # Rising zero crossings of cos are at 3/4 of each period
    assert edges[0] == pytest.approx(0.75 * period, rel=1e-3)
    assert np.allclose(np.diff(edges), period, rtol=1e-4)


def test_inverted_sine_moves_edges_half_a_period():
    print("inverted output")
    period = 1e-9
    time, voltage = sine(period, cycles=10)
    straight = sensitivity.crossings(time, voltage, 0.05)
    inverted = sensitivity.crossings(time, -voltage, 0.05)
    # The sine starts on zero going up, which is no armed edge
    assert straight[0] == pytest.approx(period, rel=1e-3)
    assert inverted[0] == pytest.approx(0.5 * period, rel=1e-3)


def test_ripple_below_threshold_is_no_edge():
    print("small ripple of a stalled divider")
    time, voltage = sine(INPUT_PERIOD, amplitude=0.02)
    assert sensitivity.crossings(time, voltage, 0.05).size == 0


def test_square_wave_period():
    print("square wave")
    time, voltage = square(2.0 * INPUT_PERIOD)
    edges = sensitivity.crossings(time, voltage, 0.1)
    assert sensitivity.output_period(edges) == pytest.approx(2.0 * INPUT_PERIOD, rel=1e-3)


# Lock classification
def test_divided_output_is_locked():
    print("output at half the input frequency")
    time, voltage = sine(2.0 * INPUT_PERIOD)
    edges = sensitivity.crossings(time, voltage, 0.05)
    assert sensitivity.is_locked(edges, INPUT_PERIOD)


def test_output_at_input_frequency_is_not_locked():
    print("output at the input frequency, a factor of 2 off")
    time, voltage = sine(INPUT_PERIOD)
    edges = sensitivity.crossings(time, voltage, 0.05)
    assert not sensitivity.is_locked(edges, INPUT_PERIOD)


def test_one_percent_threshold():
    print("period 0.8 and 1.2 percent off")
    for error, locked in ((0.008, True), (0.012, False), (-0.008, True), (-0.012, False)):
        time, voltage = sine(2.0 * INPUT_PERIOD * (1 + error))
        edges = sensitivity.crossings(time, voltage, 0.05)
        assert sensitivity.is_locked(edges, INPUT_PERIOD) is locked
        assert sensitivity.period_error(edges, INPUT_PERIOD) == pytest.approx(abs(error), rel=1e-2)


def test_windows_split_locked_and_free_running():
    print("locked first half, self-oscillating second half")
    first_time, first = sine(2.0 * INPUT_PERIOD, cycles=8)
    stop = first_time[-1]
    second_time, second = sine(1.7 * INPUT_PERIOD, cycles=10)
    time = np.concatenate([first_time, stop + second_time[1:]])
    voltage = np.concatenate([first, second[1:]])
    edges = sensitivity.crossings(time, voltage, 0.05)
    windows = [(0.0, stop), (stop, time[-1])]
    assert sensitivity.classify_windows(edges, windows, INPUT_PERIOD) == [True, False]


def test_window_without_edges_is_not_locked():
    print("stalled window")
    time, voltage = sine(2.0 * INPUT_PERIOD, cycles=6)
    edges = sensitivity.crossings(time, voltage, 0.05)
    windows = [(0.0, time[-1]), (time[-1], 2 * time[-1])]
    assert sensitivity.classify_windows(edges, windows, INPUT_PERIOD) == [True, False]


def test_noisy_step_inside_one_percent_is_locked():
    print("noisy step with its mean 0.9 percent off")
    rng = np.random.default_rng(5)
    output = 2.0 * INPUT_PERIOD * 1.009
    edges = np.arange(24) * output + rng.uniform(-0.006, 0.006, 24) * output
    edges[0], edges[-1] = 0.0, 23 * output
    mean, single = sensitivity.period_errors(edges, INPUT_PERIOD)
    assert mean == pytest.approx(0.009, rel=1e-6)
    assert single > 0.01
    assert sensitivity.is_locked(edges, INPUT_PERIOD)
    window = [(-0.5 * output, 23.5 * output)]
    step = sensitivity.judge_windows(edges, window, INPUT_PERIOD)[0]
    assert step.locked and step.edges == 24
    assert step.mean_error == pytest.approx(mean)
    assert step.worst_error == pytest.approx(single)
    assert sensitivity.classify_windows(edges, window, INPUT_PERIOD) == [True]


def test_quiet_step_outside_one_percent_is_not_locked():
    print("quiet step with its mean 1.1 percent off")
    output = 2.0 * INPUT_PERIOD * 0.989
    edges = np.arange(24) * output
    assert not sensitivity.is_locked(edges, INPUT_PERIOD)
    step = sensitivity.judge_windows(edges, [(-0.5 * output, 23.5 * output)], INPUT_PERIOD)[0]
    assert not step.locked
    assert step.mean_error == pytest.approx(0.011, rel=1e-6)


def test_window_with_the_least_edge_count_passes():
    print("window holding its expected count less one")
    # This window is 10.000000000000002 output periods long in floating point
    start = 5e-9
    stop = start + 20 * INPUT_PERIOD
    assert (stop - start) / (2 * INPUT_PERIOD) > 10
    assert sensitivity.least_edges(start, stop, INPUT_PERIOD) == 9
    edges = start + (np.arange(9) + 0.5) * 2 * INPUT_PERIOD
    assert sensitivity.classify_windows(edges, [(start, stop)], INPUT_PERIOD) == [True]
    assert sensitivity.classify_windows(edges[:-1], [(start, stop)], INPUT_PERIOD) == [False]
    short = sensitivity.judge_windows(edges[:-1], [(start, stop)], INPUT_PERIOD)[0]
    assert short.edges == 8 and short.mean_error is None


def test_least_edges_never_under_three():
    print("least edge count of short windows")
    assert sensitivity.least_edges(0.0, 2 * INPUT_PERIOD, INPUT_PERIOD) == 3
    assert sensitivity.least_edges(0.0, 12 * INPUT_PERIOD, INPUT_PERIOD) == 5
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.least_edges(1e-9, 1e-9, INPUT_PERIOD)


# Sweeps and hysteresis
def test_downward_sensitivity():
    print("downward sweep")
    levels = [0.6, 0.5, 0.4, 0.3, 0.2]
    assert sensitivity.downward_sensitivity(levels, [True, True, True, False, False]) == 0.4
    assert sensitivity.downward_sensitivity(levels, [True, True, False, True, False]) == 0.5
    assert sensitivity.downward_sensitivity(levels, [False, True, True, True, True]) is None
    assert sensitivity.downward_sensitivity(levels, [True] * 5) == 0.2


def test_upward_sensitivity():
    print("upward sweep")
    levels = [0.2, 0.3, 0.4, 0.5, 0.6]
    assert sensitivity.upward_sensitivity(levels, [False, False, True, True, True]) == 0.4
    assert sensitivity.upward_sensitivity(levels, [False, True, False, True, True]) == 0.5
    assert sensitivity.upward_sensitivity(levels, [True, True, True, True, False]) is None


def test_sweep_direction_is_checked():
    print("sweeps given in the wrong order")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.downward_sensitivity([0.2, 0.3], [True, True])
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.upward_sensitivity([0.3, 0.2], [True, True])


def test_hysteresis_sign_and_size():
    print("hysteresis in dB")
    assert sensitivity.hysteresis_db(0.2, 0.1) == pytest.approx(20 * math.log10(2))
    assert sensitivity.hysteresis_db(0.1, 0.2) == pytest.approx(-20 * math.log10(2))


# Code search and margin
def test_code_search_steps_down_to_first_failure():
    print("code search")
    divides = {7: True, 6: True, 5: True, 4: True, 3: False, 2: True, 1: False, 0: False}
    assert sensitivity.code_search(divides) == (4, 5)


def test_code_search_flags_top_code():
    print("only the top code divides, or none")
    only_top = {code: code == 7 for code in range(8)}
    assert sensitivity.code_search(only_top) == (7, None)
    assert sensitivity.code_search({code: False for code in range(8)}) == (None, None)
    assert sensitivity.code_search({code: True for code in range(8)}) == (0, 1)


def test_code_search_needs_every_code():
    print("missing code")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.code_search({7: True, 6: True})


def test_margin_takes_swing_less_five_percent():
    print("margin")
    assert sensitivity.margin_db(0.45, 0.2) == pytest.approx(20 * math.log10(0.45 * 0.95 / 0.2))
    assert sensitivity.margin_db(0.2, 0.45) < 0


def test_worst_margin_in_both_orders():
    print("worst of unequal margins")
    assert sensitivity.worst({"a": 3.2, "b": 4.1}) == ("a", 3.2)
    assert sensitivity.worst({"b": 4.1, "a": 3.2}) == ("a", 3.2)
    assert sensitivity.largest({"a": 0.5, "b": 1.5}) == ("b", 1.5)
    assert sensitivity.largest({"b": 1.5, "a": 0.5}) == ("b", 1.5)


# Missing and garbled input
def test_empty_and_nan_inputs_fail():
    print("empty and NaN")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.crossings([], [])
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.crossings([0.0, 1.0, 2.0], [0.1, float("nan"), -0.1])
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.crossings([0.0, 1.0], [0.1])
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.downward_sensitivity([], [])


def test_too_few_edges_fail():
    print("too few edges")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.output_period([1e-9, 2e-9])
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.is_locked([1e-9], INPUT_PERIOD)


def test_bad_numbers_fail():
    print("zero or negative quantities")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.margin_db(0.45, 0.0)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.period_error([1e-9, 2e-9, 3e-9], 0.0)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.worst({"a": float("nan")})
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.worst({})


def test_waveform_file(tmp_path):
    print("wrdata file")
    time, voltage = sine(2.0 * INPUT_PERIOD, cycles=6)
    good = tmp_path / "good.txt"
    good.write_text("time dout\n" + "\n".join(f"{t:.9e} {v:.6e}" for t, v in zip(time, voltage)) + "\n")
    read_time, read_voltage = sensitivity.read_waveform(good)
    assert read_time.size == time.size
    assert sensitivity.is_locked(sensitivity.crossings(read_time, read_voltage, 0.05), INPUT_PERIOD)


def test_missing_and_garbled_files_fail(tmp_path):
    print("missing, empty and garbled files")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.read_waveform(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.read_waveform(empty)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time dout\n0 0.1\n1e-10 abc\n")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.read_waveform(garbled)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("0 0.1\n1e-10 0.2 0.3\n")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.read_waveform(ragged)


# Refined staircases across the edge
def test_refine_down_brackets_the_edge():
    print("fine downward staircase")
    coarse = 0.6 * 10.0 ** (-np.arange(8) / 20.0)
    locked = [True, True, True, True, False, False, False, False]
    lead, levels = sensitivity.refine_down(coarse, locked, 0.25, 1.5)
    # Coarse lead from the top, then one coarse step above the last locked level and seven 0.25 dB steps
    assert np.allclose(lead, coarse[:2])
    assert levels[0] == pytest.approx(coarse[2])
    assert levels[1] == pytest.approx(coarse[3])
    assert np.allclose(20 * np.log10(levels[1:-1] / levels[2:]), 0.25)
    assert levels[-1] == pytest.approx(coarse[3] * 10 ** (-1.5 / 20))
    assert levels.size == 8
    # The coarse failing level lies inside the fine staircase
    assert np.any(np.isclose(levels, coarse[4]))


def test_refine_down_from_the_top_level():
    print("coarse sweep that holds only its first level")
    lead, levels = sensitivity.refine_down([0.6, 0.5, 0.4], [True, False, False], 0.25, 1.0)
    assert lead.size == 0
    assert levels[0] == 0.6
    assert levels.size == 5
    assert np.all(np.diff(levels) < 0)


def test_refine_down_needs_an_edge():
    print("no edge to refine")
    coarse = [0.6, 0.5, 0.4]
    assert sensitivity.refine_down(coarse, [True, True, True], 0.25, 1.5) is None
    assert sensitivity.refine_down(coarse, [False, True, True], 0.25, 1.5) is None


def test_fine_result_beats_coarse_grid():
    print("edge hidden by a 1 dB grid")
    edge = 0.2
    coarse = 0.6 * 10.0 ** (-np.arange(21) / 20.0)
    coarse_result = sensitivity.downward_sensitivity(coarse, coarse >= edge)
    lead, levels = sensitivity.refine_down(coarse, coarse >= edge, 0.25, 1.5)
    assert np.all(np.diff(np.concatenate([lead, levels])) < 0)
    fine_result = sensitivity.downward_sensitivity(levels, levels >= edge)
    assert 20 * np.log10(coarse_result / edge) < 1.0
    assert 0.0 <= 20 * np.log10(fine_result / edge) < 0.25
    assert fine_result < coarse_result


def test_refine_up_brackets_the_edge():
    print("fine upward staircase")
    coarse = 0.6 * 10.0 ** (-np.arange(8)[::-1] / 20.0)
    locked = [False, False, False, False, True, True, True, True]
    lead, levels = sensitivity.refine_up(coarse, locked, 0.25, 2.0)
    assert np.allclose(lead, coarse[:3])
    assert levels[0] == pytest.approx(coarse[3])
    assert np.allclose(20 * np.log10(levels[1:] / levels[:-1]), 0.25)
    assert levels[-1] == pytest.approx(coarse[3] * 10 ** (2.0 / 20))
    edge = 0.5 * (coarse[3] + coarse[4])
    assert sensitivity.upward_sensitivity(levels, levels >= edge) < coarse[4]


def test_refine_up_needs_an_edge():
    print("no upward edge to refine")
    coarse = [0.2, 0.3, 0.4]
    assert sensitivity.refine_up(coarse, [True, True, True], 0.25, 2.0) is None
    assert sensitivity.refine_up(coarse, [True, True, False], 0.25, 2.0) is None


def test_refine_rejects_bad_settings():
    print("bad refinement settings and garbled sweeps")
    coarse = [0.6, 0.5, 0.4]
    locked = [True, False, False]
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.refine_down(coarse, locked, 0.0, 1.5)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.refine_down(coarse, locked, 0.5, 0.25)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.refine_down(coarse[::-1], locked, 0.25, 1.5)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.refine_down(coarse, locked[:2], 0.25, 1.5)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.refine_down([0.6, float("nan"), 0.4], locked, 0.25, 1.5)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.refine_up(coarse[::-1], [False, True, True], 0.0, 2.0)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.refine_up(coarse, [False, True, True], 0.25, 2.0)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.refine_up([], [], 0.25, 2.0)


def test_code_step_worst_in_both_orders():
    print("least code step of unequal steps")
    steps = {(0.6, 0.35): sensitivity.ratio_db(0.30, 0.18), (1.2, 0.35): sensitivity.ratio_db(0.30, 0.12)}
    assert sensitivity.worst(steps)[0] == (0.6, 0.35)
    assert sensitivity.worst(dict(reversed(list(steps.items()))))[0] == (0.6, 0.35)
    assert sensitivity.worst(steps)[1] == pytest.approx(20 * math.log10(0.30 / 0.18))
