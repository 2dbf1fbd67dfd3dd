"""Injection phase response and ring settling"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from nemtrak import measure
from nemtrak.measure import MeasurementError

# Widest stretch of the ring cycle, in cycles, that the pulses may leave unsampled, so that a
# five-harmonic fit of the phase response is held by points on every part of the cycle
GAP_LIMIT = 0.16


# Phase jump at each pulse

def pulse_centres(time, pulse, threshold):
    """Return the rising and falling threshold crossings of each whole pulse in the record"""
    rising = measure.crossings(time, pulse, threshold, "rising")
    falling = measure.crossings(time, pulse, threshold, "falling")
    falling = falling[falling > rising[0]] if rising.size else falling
    count = min(rising.size, falling.size)
    if count < 1:
        raise MeasurementError("no whole injection pulse in the record")
    return rising[:count], falling[:count]


def phase_jumps(edges, starts, stops, before=3, skip=2, after=3, tolerance=2e-3):
    """Return the phase of each pulse in the ring cycle and the phase jump that it gives, in cycles.

    The ring's edges before and after each pulse are fitted with one period,
    one curvature and two offsets, so a slow drift of the period drops out. The
    phase is the pulse's mid-time after the last undisturbed edge, and a
    positive jump is an advance (later edges come earlier).
    """
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if edges.ndim != 1 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("ring edges must be a rising sequence")
    if starts.shape != stops.shape or np.any(stops <= starts):
        raise MeasurementError("each pulse needs a start before its stop")

    phases = []
    jumps = []
    settled_from = -np.inf
    for start, stop in zip(starts, stops):
        first_after = np.searchsorted(edges, stop)
        last_before = np.searchsorted(edges, start) - 1
        pre = np.arange(last_before - before + 1, last_before + 1)
        post = np.arange(first_after + skip, first_after + skip + after)

        # Use only pulses with undisturbed edges either side
        usable = pre[0] >= 0 and post[-1] < edges.size and edges[pre[0]] >= settled_from
        if first_after + skip < edges.size:
            settled_from = edges[first_after + skip]
        if not usable:
            continue

        # Fit both sides with a shared period and curvature
        index = np.concatenate((pre, post)).astype(float)
        origin = float(last_before)
        cycle = index - origin
        step = np.concatenate((np.zeros(before), np.ones(after)))
        design = np.column_stack((np.ones_like(cycle), cycle, cycle ** 2, step))
        times = edges[index.astype(int)]
        offset, period, curvature, shift = np.linalg.lstsq(design, times, rcond=None)[0]
        if period <= 0:
            raise MeasurementError("ring period fitted as not positive")

        # Drop a pulse whose ring has not recovered within the skipped edges
        residual = times - design @ np.array([offset, period, curvature, shift])
        if np.max(np.abs(residual)) > tolerance * period:
            continue

        # Place the pulse in the cycle and read the jump in cycles
        centre = 0.5 * (start + stop)
        phases.append(((centre - offset) / period) % 1.0)
        jump = -shift / period
        jumps.append(jump - np.round(jump))
    if not phases:
        raise MeasurementError("no pulse has undisturbed ring edges either side")
    return np.array(phases), np.array(jumps)


# Figures of the phase response

def fit_response(phases, jumps, harmonics=5):
    """Return the Fourier coefficients (constant, then cosine and sine of each harmonic) fitted to a phase response"""
    order = np.arange(1, harmonics + 1)
    angle = 2 * np.pi * np.outer(phases, order)
    design = np.column_stack((np.ones_like(phases), np.cos(angle), np.sin(angle)))
    coefficients = np.linalg.lstsq(design, jumps, rcond=None)[0]
    return coefficients, jumps - design @ coefficients


def evaluate_response(coefficients, phases):
    """Return the fitted jump and its slope at the given phases"""
    harmonics = (coefficients.size - 1) // 2
    order = np.arange(1, harmonics + 1)
    angle = 2 * np.pi * np.outer(phases, order)
    cosine = coefficients[1:harmonics + 1]
    sine = coefficients[harmonics + 1:]
    value = coefficients[0] + np.cos(angle) @ cosine + np.sin(angle) @ sine
    slope = 2 * np.pi * (np.cos(angle) @ (order * sine) - np.sin(angle) @ (order * cosine))
    return value, slope


def widest_gap(phases):
    """The widest stretch of the ring cycle, in cycles, that no pulse phase falls in"""
    ordered = np.sort(np.asarray(phases, dtype=float) % 1.0)
    return float(np.max(np.diff(np.concatenate((ordered, [ordered[0] + 1.0])))))


def phase_response(phases, jumps, harmonics=5, gap_limit=GAP_LIMIT, tolerance=2e-3):
    """Return (advance, retard, beta, lock phase) of a phase response, in cycles.

    The jumps are fitted with a Fourier series, because the pulses land at
    scattered phases and the response is steepest at its stable zero, where a
    straight line through the nearest pulses reads low. Advance and retard are
    the fitted curve's largest jump each way (both positive). beta is the
    negative slope at the stable zero, where the jump turns from advance to
    retard as the pulse moves later in the cycle.
    """
    phases = np.asarray(phases, dtype=float) % 1.0
    jumps = np.asarray(jumps, dtype=float)
    least = 2 * (2 * harmonics + 1)
    if phases.shape != jumps.shape or phases.ndim != 1 or phases.size < least:
        raise MeasurementError(f"phase response needs at least {least} points")

    # Check that the pulses cover the whole cycle
    gap = widest_gap(phases)
    if gap > gap_limit:
        raise MeasurementError(f"pulses leave {gap:.3f} cycles of the ring cycle unsampled")

    # Fit the response and reject one that the series cannot follow
    coefficients, residual = fit_response(phases, jumps, harmonics)
    if np.sqrt(np.mean(residual ** 2)) > tolerance:
        raise MeasurementError(f"phase response departs {np.sqrt(np.mean(residual ** 2)):.4f} cycles from its fit")
    grid = np.linspace(0.0, 1.0, 4000, endpoint=False)
    value, _ = evaluate_response(coefficients, grid)
    advance = value.max()
    retard = -value.min()
    if advance <= 0 or retard <= 0:
        raise MeasurementError("the phase response does not change sign")

    # Find the one change from advance to retard
    following = np.roll(value, -1)
    stable = np.flatnonzero((value > 0) & (following <= 0))
    if stable.size != 1:
        raise MeasurementError(f"the phase response has {stable.size} stable zeros")
    index = stable[0]
    lock = (grid[index] + value[index] / (value[index] - following[index]) / grid.size) % 1.0
    _, slope = evaluate_response(coefficients, np.array([lock]))
    return advance, retard, -slope[0], lock


# Settling after enable

def settling_time(time, ring, enable, threshold, tolerance=5e-4, final=10e-9, group=4):
    """Return the time from enable until the ring's frequency stays within tolerance of its final value.

    Frequencies are taken over groups of cycles, and the final value is the
    mean over the last final seconds, which must itself hold still.
    """
    edges = measure.crossings(time, ring, threshold, "rising")
    edges = edges[edges > enable]
    if edges.size < 4 * group:
        raise MeasurementError(f"{edges.size} ring edges after enable, too few to judge settling")
    tail = edges[edges >= edges[-1] - final]
    if tail.size < 2 * group + 1:
        raise MeasurementError("too few edges in the final window")
    settled = (tail.size - 1) / (tail[-1] - tail[0])

    # Reject a record whose final window still drifts
    middle = tail.size // 2
    early = middle / (tail[middle] - tail[0])
    late = (tail.size - 1 - middle) / (tail[-1] - tail[middle])
    if abs(late / early - 1) > tolerance / 2:
        raise MeasurementError(f"ring still drifts {abs(late / early - 1) * 100:.3f}% in the final window")

    # Find the last group outside the tolerance
    count = (edges.size - 1) // group
    starts = edges[0:count * group:group]
    stops = edges[group:count * group + 1:group]
    frequency = group / (stops - starts)
    outside = np.flatnonzero(np.abs(frequency / settled - 1) > tolerance)
    if outside.size == 0:
        return starts[0] - enable, settled
    return stops[outside[-1]] - enable, settled


# Restart against a long run

def restart_shift(time, ring, standby, enable, threshold, running=1e-6, settled=100e-9, window=50e-9):
    """Return the ring's fractional frequency change from its last window before standby to a settled
    window after it restarts, at one band and control voltage.

    The ring must have run for at least running before standby, and the window after the
    restart starts settled after enable. A positive shift means that the ring comes back faster.
    """
    edges = measure.crossings(time, ring, threshold, "rising")
    if edges.size == 0 or standby - edges[0] < running:
        raise MeasurementError(f"ring ran {(standby - edges[0]) * 1e9 if edges.size else 0:.0f} ns before standby, "
                               f"less than {running * 1e9:.0f} ns")
    if time[-1] < enable + settled + window:
        raise MeasurementError(f"record ends {(time[-1] - enable) * 1e9:.0f} ns after the restart, "
                               f"before its window at {settled * 1e9:.0f} ns")
    before = measure.window_frequency(edges, standby - window, standby)
    after = measure.window_frequency(edges, enable + settled, enable + settled + window)
    return after / before - 1


# Figures of one bench run

def point_figures(vectors):
    """Return the injection figures of one frequency point of the ring bench"""
    time = vectors["time"]
    half = 0.5 * np.mean(vectors["v(vdd_load)"])
    ring = vectors["v(ringp)"] - vectors["v(ringn)"]
    edges = measure.crossings(time, ring, 0.0, "rising")
    starts, stops = pulse_centres(time, vectors["v(inj)"], half)
    if starts.size < 3:
        raise MeasurementError(f"{starts.size} injection pulses, too few")

    # Take the free-running frequency over the 8 ns before the first test pulse
    free_edges = measure.in_window(edges, starts[1] - 8e-9, starts[1])
    if free_edges.size < 3:
        raise MeasurementError("ring not running before the first test pulse")
    frequency = (free_edges.size - 1) / (free_edges[-1] - free_edges[0])

    # Leave out the pulse that starts the ring and the first one after it
    phases, jumps = phase_jumps(edges, starts[2:], stops[2:])
    advance, retard, beta, lock = phase_response(phases, jumps)
    return [
        ("inject_freq_ghz", frequency / 1e9),
        ("inject_pulses", phases.size),
        ("inject_advance_cycles", advance),
        ("inject_retard_cycles", retard),
        ("inject_beta", beta),
        ("inject_lock_phase_cycles", lock),
    ]


def enable_edge(vectors, edge="rising"):
    """Return the one edge of the ring's enable in a record"""
    time = vectors["time"]
    half = 0.5 * np.mean(vectors["v(vdd_load)"])
    enable = measure.crossings(time, vectors["v(ring_en)"], half, edge)
    if enable.size != 1:
        raise MeasurementError(f"ring enable has {enable.size} {edge} edges in the record")
    return enable[0]


def settle_figures(vectors):
    """Return the settling figures of the ring bench's free run after enable"""
    enable = enable_edge(vectors)
    ring = vectors["v(ringp)"] - vectors["v(ringn)"]
    settle, settled = settling_time(vectors["time"], ring, enable, 0.0, final=15e-9)
    return [("settle_ns", settle * 1e9), ("settled_ghz", settled / 1e9)]


def restart_figures(records):
    """Return the worst restart shift of the ring bench's restart runs, in ppm.

    In each record the ring runs from its operating point with its enable high, goes to
    standby once and restarts. The magnitude goes to the row, because a lone max passes a
    negative value.
    """
    shifts = []
    for vectors in records:
        ring = vectors["v(ringp)"] - vectors["v(ringn)"]
        standby = enable_edge(vectors, "falling")
        enable = enable_edge(vectors, "rising")
        if enable <= standby:
            raise MeasurementError("the ring's enable rises before it falls in the restart run")
        shifts.append(restart_shift(vectors["time"], ring, standby, enable, 0.0))
    worst = measure.largest_magnitude(shifts) * 1e6
    return [("restart_shift_ppm", abs(worst)), ("restart_shift_signed_ppm", worst)]


def main():
    parser = argparse.ArgumentParser(description="print the ring bench's injection and settling figures")
    parser.add_argument("folder", type=Path, nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--points", default="1200,600", help="frequency points in MHz, as the deck names its files")
    arguments = parser.parse_args()
    folder = arguments.folder
    if folder is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("give a folder or set SIGNOFF_DIR")
        folder = Path(os.environ["SIGNOFF_DIR"])

    # Read every record first, because a missing or garbled one means that the deck failed
    parts = [(f"inject_{name}", point_figures) for name in arguments.points.split(",")]
    parts.append(("settle", settle_figures))
    records = {}
    try:
        for file_name in [name for name, _ in parts] + ["restart"]:
            records[file_name] = measure.read_vectors(folder / file_name)
    except MeasurementError as error:
        print(f"ring bench records: {error}", file=sys.stderr)
        return 1

    # Print what each record gives. Both injection points print the same names, so a point
    # that gives no figure would leave its row judged on the other point alone: the bench
    # then fails, after printing the rest.
    jobs = [(file_name, function, records[file_name]) for file_name, function in parts]
    jobs.append(("restart", restart_figures, [records["restart"]]))
    missing = []
    for label, function, argument in jobs:
        try:
            figures = function(argument)
        except MeasurementError as error:
            print(f"{label}: not measured: {error}", file=sys.stderr)
            missing.append(label)
            continue
        for name, value in figures:
            print(f"{name} = {value:.6g}")
    if missing:
        print(f"ring bench failed: no figures from {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
