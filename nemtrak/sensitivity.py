"""Divider sensitivity extraction"""

import math
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np

LOCK_TOLERANCE = 0.01
SWING_DERATE = 0.05
TOP_CODE = 7


class SensitivityError(ValueError):
    pass


class Step(NamedTuple):
    locked: bool
    mean_error: Optional[float]
    worst_error: Optional[float]
    edges: int


def _checked(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise SensitivityError(f"{name} is empty or not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise SensitivityError(f"{name} holds NaN or infinity")
    return array


def crossings(time, voltage, hysteresis=0.0):
    """Rising zero crossings of a differential waveform.

    A crossing counts only once the waveform has been below -hysteresis and then
    rises above +hysteresis, so feedthrough ripple of a stalled divider is no edge.
    Its time is the linear interpolation of the last zero crossing before that.
    """
    time = _checked(time, "time")
    voltage = _checked(voltage, "voltage")
    if time.size != voltage.size:
        raise SensitivityError("time and voltage differ in length")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise SensitivityError("time does not increase")
    if hysteresis < 0:
        raise SensitivityError("hysteresis is negative")

    # Find the arming and firing points of a Schmitt trigger
    found = []
    armed = False
    last_zero = None
    low = voltage < -hysteresis
    high = voltage > hysteresis
    for index in range(1, voltage.size):
        if low[index]:
            armed = True
        if voltage[index - 1] < 0 <= voltage[index]:
            fraction = -voltage[index - 1] / (voltage[index] - voltage[index - 1])
            last_zero = time[index - 1] + fraction * (time[index] - time[index - 1])
        if armed and high[index] and last_zero is not None:
            found.append(last_zero)
            armed = False
            last_zero = None
    return np.asarray(found)


def output_period(edges):
    """Mean output period from rising crossing times"""
    edges = _checked(edges, "crossing times")
    if edges.size < 3:
        raise SensitivityError(f"only {edges.size} edges, at least 3 are needed")
    if np.any(np.diff(edges) <= 0):
        raise SensitivityError("crossing times do not increase")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def period_errors(edges, input_period):
    """Relative error of the mean output period and of the worst single one against twice the input period"""
    if not input_period > 0:
        raise SensitivityError("input period must be positive")
    mean = output_period(edges)
    periods = np.diff(np.asarray(edges, dtype=float))
    target = 2.0 * input_period
    return float(abs(mean / target - 1.0)), float(np.max(np.abs(periods / target - 1.0)))


def period_error(edges, input_period):
    """Relative error of the mean output period, the figure that judges lock"""
    return period_errors(edges, input_period)[0]


def is_locked(edges, input_period, tolerance=LOCK_TOLERANCE):
    return bool(period_error(edges, input_period) <= tolerance)


def least_edges(start, stop, input_period):
    """Fewest edges a divided window may hold: its whole output periods less one, and never under 3"""
    if not stop > start:
        raise SensitivityError(f"window {start}..{stop} is empty")
    if not input_period > 0:
        raise SensitivityError("input period must be positive")
    # Round the window to whole output periods, so rounding of the times costs no edge
    expected = int(round((stop - start) / (2.0 * input_period)))
    return max(3, expected - 1)


def judge_windows(edges, windows, input_period, tolerance=LOCK_TOLERANCE):
    """Lock, mean period error and worst single period error for each (start, stop) window.

    A window is input-locked when its mean output period is within the tolerance of twice
    the input period and no edge is missing. The worst single period is reported beside
    it and does not judge. A window with too few edges holds a stalled or self-oscillating
    divider, is not locked, and has no period errors (None).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise SensitivityError("crossing times are garbled")
    if not input_period > 0:
        raise SensitivityError("input period must be positive")
    if len(windows) == 0:
        raise SensitivityError("no windows to classify")
    judged = []
    for start, stop in windows:
        least = least_edges(start, stop, input_period)
        inside = edges[(edges >= start) & (edges < stop)]
        if int(inside.size) < least:
            judged.append(Step(False, None, None, int(inside.size)))
            continue
        mean, single = period_errors(inside, input_period)
        judged.append(Step(bool(mean <= tolerance), mean, single, int(inside.size)))
    return judged


def classify_windows(edges, windows, input_period, tolerance=LOCK_TOLERANCE):
    """Input-locked (True) or not for each (start, stop) window of one record"""
    return [step.locked for step in judge_windows(edges, windows, input_period, tolerance)]


def _sweep(amplitudes, locked, descending):
    amplitudes = _checked(amplitudes, "amplitudes")
    locked = np.asarray(locked, dtype=bool)
    if locked.shape != amplitudes.shape:
        raise SensitivityError("amplitudes and states differ in length")
    steps = np.diff(amplitudes)
    if descending and np.any(steps >= 0):
        raise SensitivityError("a downward sweep must fall at every step")
    if not descending and np.any(steps <= 0):
        raise SensitivityError("an upward sweep must rise at every step")
    if np.any(amplitudes <= 0):
        raise SensitivityError("amplitudes must be positive")
    return amplitudes, locked


def downward_sensitivity(amplitudes, locked):
    """Least amplitude still divided while the amplitude falls from a locked start.

    Returns None when the first step is not locked. When every step is locked the
    result is the last amplitude, an upper bound of the true sensitivity.
    """
    amplitudes, locked = _sweep(amplitudes, locked, descending=True)
    if not locked[0]:
        return None
    failing = np.flatnonzero(~locked)
    last = failing[0] - 1 if failing.size else amplitudes.size - 1
    return float(amplitudes[last])


def upward_sensitivity(amplitudes, locked):
    """Amplitude from which the divider stays locked while the amplitude rises.

    Returns None when the last step is not locked.
    """
    amplitudes, locked = _sweep(amplitudes, locked, descending=False)
    if not locked[-1]:
        return None
    failing = np.flatnonzero(~locked)
    first = failing[-1] + 1 if failing.size else 0
    return float(amplitudes[first])


def _scaled(level, decibels):
    return level * 10.0 ** (decibels / 20.0)


def refine_down(amplitudes, locked, step_db, span_db):
    """Finer staircase across the edge of a coarse downward sweep.

    Returns (lead, levels). The lead repeats the coarse levels above the last two
    that held, so the divider comes down from lock by the same steps. The judged
    levels are the coarse level above the last locked one, then steps of step_db from
    the last locked level to span_db below it. Returns None when the coarse sweep needs
    no refinement (never locked, or locked to its last level).
    """
    amplitudes, locked = _sweep(amplitudes, locked, descending=True)
    if not 0 < step_db <= span_db:
        raise SensitivityError("refinement needs 0 < step <= span")
    held = downward_sensitivity(amplitudes, locked)
    if held is None or held == amplitudes[-1]:
        return None
    index = int(np.flatnonzero(amplitudes == held)[0])
    count = int(round(span_db / step_db))
    first = max(index - 1, 0)
    levels = list(amplitudes[first:index]) + [_scaled(held, -step * step_db) for step in range(count + 1)]
    return amplitudes[:first].copy(), np.asarray(levels)


def refine_up(amplitudes, locked, step_db, span_db):
    """Finer staircase across the edge of a coarse upward sweep.

    Returns (lead, levels). The lead repeats the coarse levels below the last one that
    was not locked, and the judged levels climb in steps of step_db from that level to
    span_db above it. Returns None when the coarse sweep needs no refinement.
    """
    amplitudes, locked = _sweep(amplitudes, locked, descending=False)
    if not 0 < step_db <= span_db:
        raise SensitivityError("refinement needs 0 < step <= span")
    held = upward_sensitivity(amplitudes, locked)
    if held is None or held == amplitudes[0]:
        return None
    index = int(np.flatnonzero(amplitudes == held)[0])
    start = float(amplitudes[index - 1])
    count = int(round(span_db / step_db))
    levels = [_scaled(start, step * step_db) for step in range(count + 1)]
    return amplitudes[:index - 1].copy(), np.asarray(levels)


def ratio_db(high, low):
    if not (high > 0 and low > 0) or not math.isfinite(high) or not math.isfinite(low):
        raise SensitivityError(f"can't take a ratio of {high} and {low}")
    return 20.0 * math.log10(high / low)


def hysteresis_db(upward, downward):
    return ratio_db(upward, downward)


def margin_db(swing, sensitivity, derate=SWING_DERATE):
    """Ring swing, less its drift over temperature, over the downward sensitivity"""
    return ratio_db(swing * (1.0 - derate), sensitivity)


def code_search(divides, top=TOP_CODE):
    """Step the code down from the top until one fails, and keep the lowest good one plus one.

    divides maps each code to True when the divider holds its count there. Returns
    (lowest good code, chosen code). The chosen code is None when the top code fails
    or is itself the lowest good code, which the logic flags as a failed calibration.
    """
    lowest = None
    for code in range(top, -1, -1):
        if code not in divides:
            raise SensitivityError(f"code {code} was not judged")
        if not divides[code]:
            break
        lowest = code
    if lowest is None or lowest == top:
        return lowest, None
    return lowest, lowest + 1


def _finite(values, purpose):
    if not values:
        raise SensitivityError(f"nothing to pick a {purpose} from")
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise SensitivityError(f"{key} has no finite value")
    return values


def worst(values):
    """Smallest value and its key from a mapping of named figures"""
    key = min(_finite(values, "worst"), key=values.get)
    return key, values[key]


def largest(values):
    key = max(_finite(values, "largest"), key=values.get)
    return key, values[key]


def read_waveform(path):
    """Time and differential output from an ngspice wrdata file with one scale column"""
    path = Path(path)
    if not path.is_file():
        raise SensitivityError(f"{path} is missing")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                if number == 1:
                    continue
                raise SensitivityError(f"{path}:{number} is not numeric") from None
            if rows and len(values) != len(rows[0]):
                raise SensitivityError(f"{path}:{number} has {len(values)} columns, not {len(rows[0])}")
            rows.append(values)
    if not rows:
        raise SensitivityError(f"{path} holds no data")
    table = np.asarray(rows)
    if table.shape[1] < 2:
        raise SensitivityError(f"{path} has no value column")
    return _checked(table[:, 0], "time"), _checked(table[:, -1], "voltage")
