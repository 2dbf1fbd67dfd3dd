"""Lock transient plot of a loop run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from nemtrak import alignment, measure  # noqa: E402

KINDS = ("behavioural", "schematic", "model")


def plot_lock(vectors, title, path):
    """Draw vctrl and the per-cycle phase errors into a PNG of about 800 x 500 pixels"""
    time = vectors["time"]
    half = 0.5 * np.mean(vectors["v(vdd)"])

    # Phase errors at each reference edge once fb runs
    # Reference edges before the first fb edge are skipped, because the divider
    # is held in reset there and their nearest fb edge is a cycle away.
    reference_period = np.median(np.diff(measure.crossings(time, vectors["v(ref)"], half)))
    # The behavioural loop records its own nets, the transistor loop the analog top's, where fb
    # is taken at the PFD's input
    fb = vectors["v(fb)"] if "v(fb)" in vectors else vectors[alignment.FB]
    start = measure.crossings(time, fb, half)[0] - reference_period / 2
    refd = vectors["v(refd)"] if "v(refd)" in vectors else vectors["v(xcore.refd)"]
    refd_edges, fb_errors = measure.phase_error_series(time, refd, fb, half, half, start=start)
    ref_edges, out_errors = measure.phase_error_series(
        time, vectors["v(ref)"], vectors["v(clk_out)"], half, half, start=start
    )

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    upper.plot(time * 1e9, vectors["v(vctrl)"], color="tab:blue", linewidth=1)
    upper.set_ylabel("vctrl (V)")
    upper.grid(True, alpha=0.3)

    lower.plot(refd_edges * 1e9, fb_errors * 1e12, "o-", markersize=3, label="fb - refd")
    lower.plot(ref_edges * 1e9, out_errors * 1e12, "s-", markersize=3, label="clk_out - ref")
    lower.axhline(0, color="black", linewidth=0.5)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("phase error (ps)")
    lower.legend(loc="upper right", fontsize=8)
    lower.grid(True, alpha=0.3)

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="plot a loop run's lock transient")
    parser.add_argument("folder", type=Path, help="run folder holding loop.txt")
    parser.add_argument("--kind", choices=KINDS, required=True, help="what the blocks of the run are")
    parser.add_argument("--output", type=Path, help="PNG to write (default: lock.png in the folder)")
    args = parser.parse_args()

    output = args.output or args.folder / "lock.png"
    print(f"reading {args.folder / 'loop.txt'}", file=sys.stderr)
    try:
        vectors = measure.read_vectors(args.folder / "loop.txt")
        plot_lock(vectors, f"Lock transient, {args.folder.name} ({args.kind})", output)
    except (measure.MeasurementError, KeyError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
