"""Design benches at the crossings"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nemtrak.corners import CORNERS, CROSSINGS, header

# A figure line as echo, print and .meas write it, the last with from, to, targ or trig after it
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAULT = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"could not find a valid modelname|unable to open|no such command|singular matrix", re.I)
# A failed measure is a note, as scripts/sim treats it, because the bench leaves its figure out
MEASURE = re.compile(r"^\s*error:\s*measure\b", re.I)
WARNING = re.compile(r"^\s*warning\b", re.I)
NOTE = re.compile(r"\bfailed\b", re.I)
REFERENCES = ("tt", "ss_hot", "ff_cold")


class CrossingError(RuntimeError):
    pass


def read_log(path):
    """Figures, ngspice faults and failure notes from one run log"""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    figures, faults, notes = {}, [], []
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        text = line.strip()
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif FAULT.search(line) and not MEASURE.match(line) and text not in faults:
            faults.append(text)
        elif (NOTE.search(line) or MEASURE.match(line)) and not WARNING.match(line) and text not in notes:
            notes.append(text)
    return figures, faults, notes


def run_one(deck, corner, root):
    """One bench at one condition through scripts/sim, in its own folder"""
    result = subprocess.run(["scripts/sim", str(deck), corner, str(root)], capture_output=True, text=True)
    folder = Path(root) / f"{Path(deck).stem}_{corner}"
    status = "ran" if result.returncode == 0 else f"failed (exit {result.returncode})"
    print(f"{Path(deck).stem} at {corner}: {status}", flush=True)
    return result.returncode, folder


def write_models(conditions, folder, pdk_root):
    """Model header of every condition, the reference corners included"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in conditions:
        if corner not in CORNERS:
            raise CrossingError(f"no model header for {corner}")
        (folder / f"{corner}.spice").write_text(header(corner, pdk_root))


def plan(decks, conditions):
    """Every bench at every condition, the longest decks first so the slow runs overlap"""
    if not decks or not conditions:
        raise CrossingError("no benches or no conditions to run")
    ordered = sorted(decks, key=lambda deck: (-Path(deck).stat().st_size, Path(deck).name))
    return [(deck, corner) for deck in ordered for corner in conditions]


def envelope(values):
    present = [value for value in values if value is not None]
    return (min(present), max(present)) if present else None


def out_of_line(value, span):
    """Outside the span of the reference corners by more than a tenth of its width or 2%"""
    if span is None or value is None:
        return False
    low, high = span
    slack = max(0.1 * (high - low), 0.02 * max(abs(low), abs(high)), 1e-12)
    return value < low - slack or value > high + slack


def number(value):
    return "-" if value is None else f"{value:.4g}"


def summary(decks, conditions, root, references, reference_root):
    """Table of every figure per condition, with the reference corners beside it"""
    lines = [
        "Design benches at the crossings",
        "",
        "Conditions: " + ", ".join(f"{name} ({spec['process']}, {spec['vdd']} V, {spec['temp']} C, "
                                     f"{spec['rescap']} R and C)" for name, spec in CROSSINGS.items()
                                     if name in conditions),
        f"Reference corners from {reference_root}: " + (", ".join(references) or "none found"),
        "A * marks a crossing figure outside the span of the reference corners by more than a tenth "
        "of that span or 2%.",
        "",
    ]
    for deck in decks:
        name = Path(deck).stem
        runs, missing = {}, []
        for corner in conditions:
            log = Path(root) / f"{name}_{corner}" / "run.log"
            if log.is_file():
                runs[corner] = read_log(log)
            else:
                missing.append(corner)
        known = {}
        for corner in references:
            log = Path(reference_root) / f"{name}_{corner}" / "run.log"
            if log.is_file():
                known[corner] = read_log(log)
            else:
                missing.append(corner)
        columns = list(runs) + list(known)
        figures = []
        for corner in columns:
            source = runs.get(corner) or known[corner]
            figures += [key for key in source[0] if key not in figures]
        width = max([len(key) for key in figures] + [6])
        lines.append(f"== {name}")
        lines.append(" ".join([f"{'figure':<{width}}"] + [f"{corner:>11}" for corner in columns]))
        for key in figures:
            span = envelope([known[corner][0].get(key) for corner in known])
            cells = []
            for corner in columns:
                source = runs.get(corner) or known[corner]
                value = source[0].get(key)
                mark = "*" if corner in runs and out_of_line(value, span) else " "
                cells.append(f"{number(value):>10}{mark}")
            lines.append(" ".join([f"{key:<{width}}"] + cells))
        for corner in missing:
            lines.append(f"{corner}: not run")
        for corner, (figures_found, faults, notes) in list(runs.items()) + list(known.items()):
            if not figures_found:
                lines.append(f"{corner}: no figures printed")
            for fault in faults:
                lines.append(f"{corner}: ngspice: {fault}")
            for note in notes:
                lines.append(f"{corner}: {note}")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="run every design bench at each crossing and at the corners")
    parser.add_argument("--benches", default="benches/blocks")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--models", default="build/models")
    parser.add_argument("--jobs", type=int, default=0, help="parallel runs, nproc when 0")
    parser.add_argument("--conditions", nargs="+", choices=list(CROSSINGS) + list(REFERENCES),
                        default=list(CROSSINGS) + list(REFERENCES),
                        help="run only these conditions, to finish an interrupted run")
    parser.add_argument("--decks", nargs="+", metavar="NAME",
                        help="rerun only these benches, after a bench was mended; the summary covers every bench")
    parser.add_argument("--summary-only", action="store_true")
    args = parser.parse_args()

    # Collect every bench, so none is skipped silently
    decks = sorted(Path(args.benches).glob("*.sp"))
    if not decks:
        print(f"no benches in {args.benches}", file=sys.stderr)
        return 1
    conditions = [name for name in list(CROSSINGS) + list(REFERENCES) if name in args.conditions]
    chosen = decks
    if args.decks:
        chosen = [deck for deck in decks if deck.stem in args.decks]
        unknown = sorted(set(args.decks) - {deck.stem for deck in chosen})
        if unknown:
            print(f"no such bench in {args.benches}: {', '.join(unknown)}", file=sys.stderr)
            return 1
    jobs = args.jobs or os.cpu_count() or 1
    root = Path(args.out)
    root.mkdir(parents=True, exist_ok=True)

    # Run each bench at each condition in its own folder, the corners in the same tree as the crossings
    failed = []
    if not args.summary_only:
        write_models(conditions, args.models, os.environ.get("PDK_ROOT", "/opt/pdk"))
        runs = plan(chosen, conditions)
        print(f"{len(chosen)} benches at {len(conditions)} conditions, {jobs} at once", flush=True)
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {pool.submit(run_one, deck, corner, root): (deck.stem, corner) for deck, corner in runs}
            for future, key in futures.items():
                code, _ = future.result()
                if code:
                    failed.append(key)

    # Write the table
    references = [corner for corner in REFERENCES
                  if any((root / f"{deck.stem}_{corner}" / "run.log").is_file() for deck in decks)]
    try:
        text = summary(decks, list(CROSSINGS), root, references, root)
    except CrossingError as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        return 1
    if failed:
        text += "\nRuns that failed: " + ", ".join(f"{name} at {corner}" for name, corner in failed) + "\n"
    (root / "summary.txt").write_text(text + "\n")
    print(f"summary in {root / 'summary.txt'}")
    if failed:
        print("failed runs: " + ", ".join(f"{name} at {corner}" for name, corner in failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
