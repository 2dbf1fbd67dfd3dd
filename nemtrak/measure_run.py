"""Loop run figures from wrdata output"""

import argparse
import sys
from pathlib import Path

import numpy as np

from nemtrak import measure

PS = 1e-12


def loop_figures(vectors, reference_frequency, multiplier, cycles, last):
    """Return the loop's figures as (name, value) pairs, measured over the last cycles"""
    time = vectors["time"]
    reference_period = 1 / reference_frequency
    target = multiplier * reference_frequency
    stop = cycles * reference_period
    if time[-1] < stop * (1 - 1e-9):
        raise measure.MeasurementError(
            f"record ends at {time[-1] * 1e9:.2f} ns, before {cycles} reference cycles"
        )
    # Stop at the record's end, which wrdata rounds to nine digits
    start, stop = measure.window_of_last_cycles(min(stop, time[-1]), reference_period, last)
    half = 0.5 * np.mean(vectors["v(vdd)"])

    # Measure the output over the window
    clock = vectors["v(clk_out)"]
    frequency = measure.mean_frequency(time, clock, half, start, stop)
    jitter = measure.tie_peak_to_peak(time, clock, half, start, stop, period=1 / target)

    # Compare fb with refd at each reference edge
    edges, errors = measure.phase_error_series(time, vectors["v(refd)"], vectors["v(fb)"], half, half,
                                               start, stop)

    # Count cycles outside the lock window, reading early and late after each refd edge
    settled = np.minimum(edges + 1e-9, time[-1])
    outside = (np.interp(settled, time, vectors["v(early)"]) > half) | (
        np.interp(settled, time, vectors["v(late)"]) > half
    )
    figures = [
        ("freq_error_ppm", measure.frequency_error_ppm(frequency, target)),
        ("dj_pp_ps", jitter / PS),
        ("fb_phase_error_ps", np.mean(errors) / PS),
        ("fb_phase_error_pp_ps", np.ptp(errors) / PS),
        ("window_misses", int(np.count_nonzero(outside))),
    ]
    if "i(vsense)" in vectors:
        power = measure.mean_supply_power(time, vectors["v(vdd)"], vectors["i(vsense)"], start, stop)
        figures.append(("power_mw", power * 1e3))
    return figures


def main():
    parser = argparse.ArgumentParser(description="print a loop run's figures")
    parser.add_argument("folder", type=Path, help="run folder holding loop.txt")
    parser.add_argument("--reference", type=float, default=75e6, help="reference frequency in Hz")
    parser.add_argument("--multiplier", type=int, default=16, help="N")
    parser.add_argument("--cycles", type=int, default=40, help="reference cycles in the run")
    parser.add_argument("--last", type=int, default=10, help="reference cycles measured at the end")
    args = parser.parse_args()

    path = args.folder / "loop.txt"
    print(f"reading {path}", file=sys.stderr)
    try:
        vectors = measure.read_vectors(path)
        figures = loop_figures(vectors, args.reference, args.multiplier, args.cycles, args.last)
    except (measure.MeasurementError, KeyError) as error:
        print(f"measure_run: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
