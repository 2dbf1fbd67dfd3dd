"""Ring tuning curves"""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONTROL = {"lo": 0.4, "mid": 0.85, "hi": 1.3}
FIGURE = re.compile(r"^f_b(\d)_(lo|mid|hi)_ghz\s*=\s*([-+0-9.eE]+)\s*$")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.]+)")


def read_tuning(path):
    """Return {band: {vctrl: GHz}} and the first simulated temperature from a ring bench log."""
    bands = {}
    temperature = None
    with open(path) as handle:
        for line in handle:
            found = FIGURE.match(line.strip())
            if found:
                band, point, value = int(found.group(1)), found.group(2), float(found.group(3))
                bands.setdefault(band, {})[CONTROL[point]] = value
            elif temperature is None:
                match = TEMPERATURE.search(line)
                if match:
                    temperature = float(match.group(1))
    if not bands:
        raise ValueError(f"{path}: no f_b*_ghz figures, so the ring bench did not finish")
    for band, points in sorted(bands.items()):
        if len(points) != len(CONTROL):
            raise ValueError(f"{path}: band {band} has {len(points)} of {len(CONTROL)} control points")
    return bands, temperature


def plot(bands, title, output):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for band, points in sorted(bands.items()):
        controls = sorted(points)
        axes.plot(controls, [points[v] for v in controls], marker="o", label=f"band {band}")

    # Mark the target and the preset
    axes.axhline(1.2, color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(0.85, color="grey", linestyle=":", linewidth=0.8)

    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(ncol=2, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="draw the ring tuning curves from a ring bench log")
    parser.add_argument("log", help="run.log of the ring bench")
    parser.add_argument("--run", help="run label for the title, default: the log's folder and temperature")
    parser.add_argument("--output", default="doc/plots/tuning.png")
    args = parser.parse_args()

    print(f"reading {args.log}")
    try:
        bands, temperature = read_tuning(args.log)
    except (OSError, ValueError) as error:
        sys.exit(str(error))

    label = args.run
    if label is None:
        folder = os.path.basename(os.path.dirname(os.path.abspath(args.log)))
        label = f"schematic, {folder}"
        if temperature is not None:
            label += f", {temperature:g} C"

    # Write the picture
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    plot(bands, f"Ring tuning ({label})", args.output)
    print(f"wrote {args.output} with {len(bands)} bands")


if __name__ == "__main__":
    main()
