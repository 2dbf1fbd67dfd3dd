"""Edge and power measurements on ngspice waveforms"""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform file or a window that cannot give the figure asked for"""


# Reading wrdata files

def read_wrdata(path):
    """Return time, values (one column per vector) and the vector names or None.

    Both layouts of ngspice's wrdata are read: time and value pairs (the
    default) and a single time column (set wr_singlescale). A first line of
    names (set wr_vecnames) is used when present, and decides the layout.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such wrdata file") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasurementError(f"{path}: empty wrdata file")

    # Take the header when the first line is not numbers
    names = None
    header = rows[0][1]
    if not _is_number(header[0]):
        names = header
        rows = rows[1:]
        if not rows:
            raise MeasurementError(f"{path}: header but no data")

    # Parse every row with one column count
    width = len(rows[0][1])
    table = np.empty((len(rows), width))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsable line {' '.join(fields)!r}") from None
    if not np.all(np.isfinite(table)):
        number = rows[int(np.argwhere(~np.isfinite(table))[0][0])][0]
        raise MeasurementError(f"{path}:{number}: NaN or infinite value")
    if names is not None and len(names) != width:
        raise MeasurementError(f"{path}: {len(names)} names for {width} columns")

    # Split into the time axis and the vectors
    paired = names is None or (width > 2 and names[2].lower() == "time")
    if paired:
        if width % 2:
            raise MeasurementError(f"{path}: odd column count {width} for time and value pairs")
        time = table[:, 0]
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], time):
                raise MeasurementError(f"{path}: time column {column + 1} differs from column 1")
        values = table[:, 1::2]
        if names is not None:
            names = names[1::2]
    else:
        time = table[:, 0]
        values = table[:, 1:]
        names = names[1:]
    if time.size < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, values, names


def read_vectors(path):
    """Return a dict of the named vectors of a wrdata file, with its time under 'time'"""
    time, values, names = read_wrdata(path)
    if names is None:
        raise MeasurementError(f"{path}: no vector names (write it with set wr_vecnames)")
    vectors = {"time": time}
    for column, name in enumerate(names):
        vectors[name] = values[:, column]
    return vectors


def tagged_value(text, tag):
    """The one number that a log prints after tag"""
    found = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [tag]]
    if len(found) != 1 or len(found[0]) != 1:
        raise MeasurementError(f"the log prints {tag} {len(found)} times")
    try:
        return float(found[0][0])
    except ValueError:
        raise MeasurementError(f"{tag} is not a number: {found[0][0]!r}") from None


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Edges

def crossings(time, signal, threshold, edge="rising"):
    """Return the times at which signal crosses threshold, linearly interpolated"""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasurementError("time and signal must be 1-D arrays of one length")

    above = signal >= threshold
    if edge == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "falling":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasurementError(f"edge must be 'rising' or 'falling', not {edge!r}")

    # Interpolate between the samples either side
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (threshold - s0) * (t1 - t0) / (s1 - s0)


def in_window(edges, start=None, stop=None):
    """Return the edges at or after start and at or before stop"""
    edges = np.asarray(edges, dtype=float)
    keep = np.ones(edges.shape, dtype=bool)
    if start is not None:
        keep &= edges >= start
    if stop is not None:
        keep &= edges <= stop
    return edges[keep]


def _window_edges(time, signal, threshold, start, stop, edge, least, purpose):
    edges = in_window(crossings(time, signal, threshold, edge), start, stop)
    if edges.size < least:
        raise MeasurementError(
            f"{purpose}: {edges.size} {edge} edges in [{start}, {stop}], need at least {least}"
        )
    return edges


# Frequency

def periods(time, signal, threshold, start=None, stop=None, edge="rising"):
    """Return the periods between successive edges in the window"""
    edges = _window_edges(time, signal, threshold, start, stop, edge, 2, "periods")
    return np.diff(edges)


def mean_frequency(time, signal, threshold, start=None, stop=None, edge="rising"):
    """Return the mean frequency over the whole periods in the window"""
    edges = _window_edges(time, signal, threshold, start, stop, edge, 2, "mean frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def whole_cycle_frequency(edges, multiplier):
    """Return the mean frequency over a whole number of reference cycles of edges.

    An injection-locked clock repeats its period pattern every reference cycle,
    so measuring over whole multiples of it leaves the pattern out.
    """
    edges = np.asarray(edges, dtype=float)
    intervals = (edges.size - 1) // multiplier * multiplier
    if intervals < multiplier:
        raise MeasurementError(f"whole-cycle frequency: {edges.size} edges, need at least {multiplier + 1}")
    return intervals / (edges[intervals] - edges[0])


def frequency_error_ppm(frequency, target):
    """Return the error of frequency against target in parts per million"""
    if target <= 0:
        raise MeasurementError(f"target frequency must be positive, not {target}")
    return (frequency / target - 1.0) * 1e6


def largest_magnitude(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes"""
    values = np.asarray(list(values), dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to take the largest magnitude of")
    return float(values[np.argmax(np.abs(values))])


# Time interval error

def time_interval_error(edges, period=None):
    """Return each edge's time minus the ideal clock's edge.

    With a period given only the ideal clock's phase is fitted (mean TIE is
    zero), so a frequency error shows as a ramp. Without one, phase and period
    are both fitted by least squares. Edges are taken as consecutive cycles.
    """
    edges = np.asarray(edges, dtype=float)
    least = 2 if period is not None else 3
    if edges.size < least:
        raise MeasurementError(f"time interval error: {edges.size} edges, need at least {least}")
    cycle = np.arange(edges.size)
    if period is None:
        slope, intercept = np.polyfit(cycle, edges, 1)
        return edges - (intercept + slope * cycle)
    if period <= 0:
        raise MeasurementError(f"ideal period must be positive, not {period}")
    offset = edges - period * cycle
    return offset - offset.mean()


def tie_peak_to_peak(time, signal, threshold, start=None, stop=None, period=None, edge="rising"):
    """Return the peak-to-peak time interval error of the edges in the window"""
    least = 2 if period is not None else 3
    edges = _window_edges(time, signal, threshold, start, stop, edge, least, "time interval error")
    tie = time_interval_error(edges, period)
    return tie.max() - tie.min()


# Phase error against a reference

def phase_errors(reference_edges, output_edges):
    """Return, for each reference edge, the nearest output edge minus the reference edge.

    A positive error means that the output lags the reference.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    output_edges = np.sort(np.asarray(output_edges, dtype=float))
    if reference_edges.size < 1:
        raise MeasurementError("phase error: no reference edges")
    if output_edges.size < 1:
        raise MeasurementError("phase error: no output edges")

    # Compare the output edges either side of each reference edge
    after = np.searchsorted(output_edges, reference_edges)
    later = output_edges[np.minimum(after, output_edges.size - 1)] - reference_edges
    earlier = output_edges[np.maximum(after - 1, 0)] - reference_edges
    return np.where(np.abs(earlier) <= np.abs(later), earlier, later)


def phase_error_series(time, reference, output, reference_threshold, output_threshold,
                       start=None, stop=None):
    """Return the rising reference edges in the window and the phase error at each.

    Output edges are taken from the whole record, so that the nearest one is
    found at the window's ends too.
    """
    reference_edges = _window_edges(
        time, reference, reference_threshold, start, stop, "rising", 1, "phase error reference"
    )
    output_edges = crossings(time, output, output_threshold, "rising")
    return reference_edges, phase_errors(reference_edges, output_edges)


# Supply power

def mean_supply_power(time, voltage, current, start=None, stop=None):
    """Return the mean of voltage times current over the window (trapezoidal).

    current is the current drawn from the supply, positive into the circuit.
    Note that an ngspice supply source's own branch current has the other sign.
    """
    time = np.asarray(time, dtype=float)
    power = np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    if time.shape != power.shape or time.ndim != 1 or time.size < 2:
        raise MeasurementError("power: time, voltage and current must be 1-D arrays of one length")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"power: window [{start}, {stop}] is empty or outside the record [{time[0]}, {time[-1]}]"
        )

    # Cut the record at the window ends
    inside = (time > start) & (time < stop)
    cut_time = np.concatenate(([start], time[inside], [stop]))
    cut_power = np.interp(cut_time, time, power)
    return np.trapezoid(cut_power, cut_time) / (stop - start)


def window_of_last_cycles(stop, reference_period, cycles):
    """Return (start, stop) covering the last whole reference cycles before stop"""
    if cycles < 1 or reference_period <= 0 or not math.isfinite(stop):
        raise MeasurementError("window needs a positive period and at least one cycle")
    return stop - cycles * reference_period, stop


# Settling and injection

def settling_time(edges, tolerance, start=None):
    """Return the time from start until every period stays within tolerance of the final period.

    The final period is the mean of the last quarter of the record, which must itself be
    settled, so a record that is still moving at its end fails.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 9:
        raise MeasurementError(f"settling: {edges.size} edges, need at least 9")
    if not tolerance > 0:
        raise MeasurementError(f"settling tolerance must be positive, not {tolerance}")
    start = edges[0] if start is None else start
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasurementError("settling: edges do not increase")
    tail = periods.size // 4
    final = periods[-tail:].mean()
    outside = np.flatnonzero(np.abs(periods / final - 1) > tolerance)
    if outside.size and outside[-1] >= periods.size - tail:
        raise MeasurementError("settling: the period is still moving at the end of the record")
    if outside.size == 0:
        return float(edges[0] - start)
    return float(edges[outside[-1] + 1] - start)


def preset_time(time, nodes, final, band):
    """Time after which every node stays within band of final

    A node must then hold for the last fifth of the record, so that a ramp which just reaches the
    band at the end does not read as settled.
    """
    outside = np.zeros(len(time), dtype=bool)
    for node in nodes:
        outside |= np.abs(np.asarray(node) - final) > band
    if not outside.any():
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    if last == len(time) - 1 or time[last + 1] > time[0] + 0.8 * (time[-1] - time[0]):
        raise MeasurementError("the preset does not settle within the run")
    return float(time[last + 1])


def pulse_windows(time, signal, threshold):
    """Return (start, stop) of every complete pulse above threshold"""
    rises = crossings(time, signal, threshold, "rising")
    falls = crossings(time, signal, threshold, "falling")
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            windows.append((float(rise), float(later[0])))
    if not windows:
        raise MeasurementError("no complete pulse in the record")
    return windows


def injection_corrections(edges, pulses, period, multiplier, guard):
    """Return the start of each interval between successive pulses, and the correction in it.

    The correction is multiplier times the mean error of the ring periods that keep guard
    clear of both pulses, against the ideal period: the time that the ring, running free,
    falls behind in one reference cycle and the injection must then take back. It is
    positive when the ring runs slow.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    if not period > 0 or multiplier < 1 or guard < 0:
        raise MeasurementError("injection correction needs a positive period and multiplier")
    starts, corrections = [], []
    for (_, stop), (following, _) in zip(pulses, pulses[1:]):
        free = edges[(edges > stop + guard) & (edges < following - guard)]
        if free.size < 3:
            continue
        mean_period = (free[-1] - free[0]) / (free.size - 1)
        starts.append(stop)
        corrections.append(multiplier * (mean_period - period))
    if not corrections:
        raise MeasurementError("no interval between pulses holds two free-running periods")
    return np.array(starts), np.array(corrections)


def phase_drift(reference_edges, output_edges):
    """Return how far the output moves against the reference across the reference edges.

    The nearest output edge to each reference edge gives a phase error, and the slope of a
    straight line through them, times the span, is the drift. A positive drift means that
    the output falls behind.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.size < 2:
        raise MeasurementError(f"drift: {reference_edges.size} reference edges, need at least 2")
    errors = phase_errors(reference_edges, output_edges)
    slope = np.polyfit(reference_edges - reference_edges[0], errors, 1)[0]
    return float(slope * (reference_edges[-1] - reference_edges[0]))


# Free-running error of an injected ring

def free_running_errors(edges, pulses, period, skip=3, guard=None):
    """Return the end of each pulse and the ring's free-running frequency error after it, in ppm.

    The periods between successive pulses are taken without the first skip periods after a
    pulse, which the pulse still disturbs, and without edges within guard of the next pulse.
    The error is positive when the ring runs fast.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    guard = period if guard is None else guard
    if not period > 0 or skip < 0 or guard < 0:
        raise MeasurementError("free-running error needs a positive period")
    stops, errors = [], []
    for (_, stop), (following, _) in zip(pulses, pulses[1:]):
        free = edges[(edges > stop) & (edges < following - guard)][skip:]
        if free.size < 3:
            continue
        mean_period = (free[-1] - free[0]) / (free.size - 1)
        stops.append(stop)
        errors.append((period / mean_period - 1.0) * 1e6)
    if not errors:
        raise MeasurementError(f"no interval between pulses holds two periods after skipping {skip}")
    return np.array(stops), np.array(errors)


def cycle_mean(times, values, origin, reference_period, first, last):
    """Mean of the values whose times fall in reference cycles first to last after origin.

    Cycle k runs from origin + (k - 1) periods to origin + k periods. Every cycle must hold one
    value at least.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or not reference_period > 0 or not 1 <= first <= last:
        raise MeasurementError("cycle mean needs matching times and values and cycles from 1")
    cycle = np.floor((times - origin) / reference_period).astype(int) + 1
    chosen = (cycle >= first) & (cycle <= last)
    missing = sorted(set(range(first, last + 1)) - set(cycle[chosen].tolist()))
    if missing:
        raise MeasurementError(f"no value in reference cycles {missing}")
    return float(np.mean(values[chosen]))


def tie_by_position(reference_edges, output_edges, period, multiplier):
    """Mean time interval error of the output edges by their position in the reference cycle.

    Position 0 is the first output edge after each reference edge. The output's edges in each
    whole reference cycle are compared with an ideal clock of the given period whose phase is
    fitted over all of them, so only the pattern that repeats every reference cycle is left.
    """
    reference_edges = np.sort(np.asarray(reference_edges, dtype=float))
    output_edges = np.sort(np.asarray(output_edges, dtype=float))
    if reference_edges.size < 2 or not period > 0 or multiplier < 1:
        raise MeasurementError("TIE by position needs two reference edges and a positive period")
    rows = []
    for start, stop in zip(reference_edges, reference_edges[1:]):
        inside = output_edges[(output_edges >= start) & (output_edges < stop)]
        if inside.size != multiplier:
            raise MeasurementError(f"{inside.size} output edges in a reference cycle, expected {multiplier}")
        rows.append(inside)
    edges = np.concatenate(rows)
    tie = time_interval_error(edges, period)
    return tie.reshape(len(rows), multiplier).mean(axis=0)

# Post scripts of deck benches

def print_figures(bench, parse_log, figures):
    """Print the figures of a run folder's log and records, and return the exit status

    The folder is the first argument or $SIGNOFF_DIR. A log or record that cannot give every
    figure prints nothing and returns 1.
    """
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    print(f"reading {log}", file=sys.stderr)
    try:
        rows = figures(parse_log(log.read_text()), folder)
    except (OSError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


def window_frequency(edges, start, stop, least=8):
    """Return the mean frequency of the rising edges in a window"""
    window = in_window(edges, start, stop)
    if window.size < least:
        raise MeasurementError(f"{window.size} ring edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, too few")
    return (window.size - 1) / (window[-1] - window[0])
