"""CPU time by sign-off bench"""

import argparse
import os
import signal
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def process_times(proc=Path("/proc")):
    """CPU seconds and working folder of every process that can be read, by pid"""
    found = {}
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            folder = os.readlink(entry / "cwd")
        except OSError:
            continue
        # The command name may hold spaces, so split after its closing parenthesis
        fields = stat[stat.rindex(")") + 2:].split()
        seconds = (int(fields[11]) + int(fields[12])) / TICKS
        found[(entry.name, fields[19])] = (seconds, folder)
    return found


def bench_of(folder, base):
    """(configuration, bench, condition) of a run folder under base, or None outside it"""
    try:
        parts = Path(folder).resolve().relative_to(base).parts
    except ValueError:
        return None
    if not parts:
        return None
    configuration = parts[0]
    if "spec" in parts[1:]:
        index = parts.index("spec")
        bench = parts[index + 1] if len(parts) > index + 1 else "spec"
        condition = parts[index + 2] if len(parts) > index + 2 else ""
        return configuration, bench, condition
    return configuration, parts[1] if len(parts) > 1 else "", ""


def table(totals):
    """Lines of CPU minutes by configuration and bench, with the conditions under each bench"""
    lines = []
    benches = {}
    for (configuration, bench, condition), seconds in totals.items():
        benches.setdefault((configuration, bench), {})[condition] = seconds
    grand = sum(totals.values())
    for (configuration, bench), conditions in sorted(benches.items()):
        total = sum(conditions.values())
        shown = ", ".join(f"{name or '-'} {seconds / 60:.1f}" for name, seconds in sorted(conditions.items()))
        lines.append(f"{configuration} {bench}: {total / 60:.1f} CPU min ({shown})")
    lines.append(f"total under build/signoff: {grand / 60:.1f} CPU min")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base", type=Path, help="folder whose runs are counted, such as build/signoff")
    parser.add_argument("--interval", type=float, default=2.0, help="seconds between samples")
    parser.add_argument("--output", type=Path, required=True, help="file that the table is written to")
    args = parser.parse_args(argv)
    base = args.base.resolve()
    latest = {}
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    print(f"sampling CPU of the runs under {base} every {args.interval:g} s", flush=True)

    # Keep each process's last reading, as its times only grow until it exits
    while not stopping:
        for key, (seconds, folder) in process_times().items():
            place = bench_of(folder, base)
            if place is not None:
                latest[key] = (place, seconds)
        time.sleep(args.interval)

    totals = {}
    for place, seconds in latest.values():
        totals[place] = totals.get(place, 0.0) + seconds
    lines = table(totals)
    lines.append(f"each process is read every {args.interval:g} s, so up to that much of each run's last "
                 "CPU time and runs shorter than it are not counted")
    args.output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
