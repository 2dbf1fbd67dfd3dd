"""Cold start and relock through the controller's RTL"""

import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np

from nemtrak import model, plant
from nemtrak.decks import cpu_minutes
from nemtrak.logic_bench import run_cocotb

MODULE = "startup_bench"
STANDBY = 50e-6
STANDBY_STATE = 7


class StartupError(ValueError):
    pass


def lock_edge(times_ps, locked, start_ps):
    """Index of the first edge at or after start_ps that shows locked high.

    Raises StartupError where the record is garbled, where locked is already high at the first
    edge (nothing to time) or where it never rises.
    """
    try:
        times = np.asarray(times_ps, dtype=float)
        flags = np.asarray(locked, dtype=float)
    except (TypeError, ValueError) as error:
        raise StartupError(f"garbled record: {error}") from None
    if times.ndim != 1 or times.shape != flags.shape or times.size == 0:
        raise StartupError("times and flags differ in length or are empty")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0) or not np.all(np.isin(flags, (0, 1))):
        raise StartupError("times must rise and flags must be 0 or 1")
    if start_ps is None or not math.isfinite(start_ps):
        raise StartupError("no start time")
    after = np.flatnonzero(times >= start_ps)
    if after.size == 0:
        raise StartupError("the record ends before the start")
    if flags[after[0]]:
        raise StartupError("locked is already high at the start")
    high = after[flags[after] == 1]
    if high.size == 0:
        raise StartupError(f"locked never rose in {after.size} edges")
    return int(high[0])


def lock_time(times_ps, locked, start_ps):
    """Seconds from start_ps to the first edge that shows locked high"""
    return (float(times_ps[lock_edge(times_ps, locked, start_ps)]) - start_ps) * 1e-12


def measure(record, settled=True):
    """Cold start, relock and the code at lock of one N's record, each None with a reason when the
    record cannot give it"""
    found = {"cold_start": None, "relock": None, "code": None}
    reasons = []
    if record is None:
        return found, ["no record (the run crashed or did not reach this N)"]
    reasons += [f"check failed: {text}" for text in record.get("failures", [])]
    try:
        times, locked = record["times"], record["locked"]
        first = lock_edge(times, locked, record["release_ps"])
        cold, code = lock_time(times, locked, record["release_ps"]), record["codes"][first]
    except StartupError as error:
        return found, reasons + [f"cold start: {error}"]
    except (KeyError, TypeError, IndexError) as error:
        return found, reasons + [f"garbled record: {error!r}"]
    found.update(cold_start=cold, code=code)

    # Time the relock only after a full standby
    try:
        entry, exit_ps = record["standby_ps"], record["exit_ps"]
        if entry is None or exit_ps is None:
            raise StartupError("standby was never entered")
        if abs((exit_ps - entry) * 1e-12 - STANDBY) > 1e-9:
            raise StartupError(f"standby lasted {(exit_ps - entry) * 1e-6:.3f} us, not {STANDBY * 1e6:g} us")
        before = int(np.flatnonzero(np.asarray(times, dtype=float) < exit_ps)[-1])
        if record["states"][before] != STANDBY_STATE:
            raise StartupError(f"state {record['states'][before]} before the exit, not standby")
        relock = lock_time(times, locked, exit_ps)
    except StartupError as error:
        return found, reasons + [f"relock: {error}"]
    except (KeyError, TypeError, IndexError) as error:
        return found, reasons + [f"garbled record: {error!r}"]
    if settled:
        found["relock"] = relock
    else:
        reasons.append(f"relock took {relock * 1e6:.3f} us with the enable run's length standing in for the "
                       f"ring's settling, which was not measured, so no relock figure is given")
    return found, reasons


def read_records(path):
    """Records by N from the bench's results file; a garbled line raises StartupError"""
    records = {}
    if not path.exists():
        return records
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            records[int(record["n"])] = record
        except (ValueError, KeyError, TypeError) as error:
            raise StartupError(f"{path} line {number}: {error}") from None
    return records


def run_startup(blocks, resistances, folder, settled=True):
    """Cold start and relock at every N through the RTL on Icarus, against the blocks.

    Returns the measurements by N and the CPU minutes of the Icarus part, which is None where it
    could not start.
    """
    if shutil.which("iverilog") is None:
        print("start-up not run: iverilog not found on PATH", file=sys.stderr, flush=True)
        return {}, None
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        print(f"start-up not run: {error}", file=sys.stderr, flush=True)
        return {}, None

    # Hand the blocks over as a file in the run folder
    folder = Path(folder) / "startup"
    folder.mkdir(parents=True, exist_ok=True)
    blocks_path = folder / "startup_blocks.json"
    results = folder / "startup_results.jsonl"
    results.unlink(missing_ok=True)
    data = {"about": f"fitted blocks at {blocks.corner}, {blocks.vdd:g} V, {blocks.temp:g} C",
            "blocks": plant.dump_blocks(blocks),
            "tracking_resistances": {str(n): float(resistances[n]) for n in model.MULTIPLIERS}}
    blocks_path.write_text(json.dumps(data, indent=1) + "\n")

    # Catch the runner's exit on a simulator crash, so that the bench keeps its other figures
    before = cpu_minutes()
    try:
        run_cocotb(folder, MODULE, [f"startup_{n}" for n in model.MULTIPLIERS],
                   {"NEMTRAK_BLOCKS": str(blocks_path), "NEMTRAK_RESULTS": str(results)},
                   log=folder / "cocotb.log")
    except (RuntimeError, OSError, SystemExit) as error:
        print(f"start-up run failed: {error!r} (see {folder / 'cocotb.log'})", file=sys.stderr, flush=True)
    spent = cpu_minutes() - before

    # Measure each N
    try:
        records = read_records(results)
    except StartupError as error:
        print(f"start-up results not read: {error}", file=sys.stderr, flush=True)
        records = {}
    found = {}
    for n in model.MULTIPLIERS:
        found[n], reasons = measure(records.get(n), settled)
        for reason in reasons:
            print(f"start-up at N = {n}: {reason}", file=sys.stderr, flush=True)
        shown = [f"{label} {found[n][name] * 1e6:.3f} us" for name, label in (("cold_start", "cold start"),
                 ("relock", "relock")) if found[n][name] is not None]
        if found[n]["code"] is not None:
            shown.append(f"code {found[n]['code']}")
        print(f"start-up at N = {n}: {', '.join(shown) or 'no figure'}", flush=True)
    return found, spent


def replay(path, folder, settled=True):
    """Start-up figures from the fitted blocks that a model bench run left in its start-up folder"""
    blocks, _, data = plant.read_case(path)
    try:
        resistances = {n: float(data["tracking_resistances"][str(n)]) for n in model.MULTIPLIERS}
    except (KeyError, TypeError, ValueError) as error:
        raise StartupError(f"{path}: no tracking resistance for every N ({error!r})") from None
    return run_startup(blocks, resistances, folder, settled)


def main(argv=None):
    import argparse

    from nemtrak.model_bench import startup_rows

    parser = argparse.ArgumentParser(description="Replay the model bench's start-up part on saved fitted blocks")
    parser.add_argument("blocks", type=Path, help="startup_blocks.json of a model bench run")
    parser.add_argument("folder", type=Path, help="run folder")
    parser.add_argument("--unsettled", action="store_true", help="the run did not measure the ring's settling")
    args = parser.parse_args(argv)
    try:
        found, spent = replay(args.blocks, args.folder, not args.unsettled)
    except (StartupError, plant.PlantError, model.ModelError) as error:
        print(f"start-up not replayed: {error}", file=sys.stderr)
        return 1
    if spent is None:
        return 1
    rows = startup_rows(found)
    rows["startup_cpu_min"] = spent
    for name, value in rows.items():
        print(f"{name} = {value:.6g}")
    return 0 if len(rows) == 4 else 1


if __name__ == "__main__":
    sys.exit(main())
