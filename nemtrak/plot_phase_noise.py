"""Phase noise by source"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_record(path):
    """The model bench's phase_noise.json, after a check of the parts the plot needs"""
    record = json.loads(Path(path).read_text())
    missing = [key for key in ("offsets", "ssb_dbc", "total_dbc", "rj_rms_ps", "shares") if key not in record]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    size = len(record["offsets"])
    if any(len(values) != size for values in list(record["ssb_dbc"].values()) + [record["total_dbc"]]):
        raise ValueError(f"{path}: a path's curve does not match its offsets")
    return record


def plot(record, title, output):
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=80)
    offsets = record["offsets"]
    ranked = sorted(record["ssb_dbc"], key=lambda name: -record["shares"][name])
    for name in ranked:
        axes.semilogx(offsets, record["ssb_dbc"][name], linewidth=1.2,
                      label=f"{name} ({100 * record['shares'][name]:.1f} %)")
    axes.semilogx(offsets, record["total_dbc"], color="black", linewidth=1.0, linestyle="--",
                  label=f"total, {record['rj_rms_ps']:.1f} ps rms")
    axes.set_xlabel("offset from 1.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the output's phase noise by source")
    parser.add_argument("record", help="phase_noise.json from the model bench at tt")
    parser.add_argument("--output", default="doc/plots/phase_noise.png")
    parser.add_argument("--title", default="Estimated phase noise at tt, schematic, by source")
    arguments = parser.parse_args()
    try:
        record = read_record(arguments.record)
    except (OSError, ValueError) as error:
        print(f"phase-noise plot not drawn: {error}", file=sys.stderr)
        return 1
    plot(record, arguments.title, arguments.output)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
