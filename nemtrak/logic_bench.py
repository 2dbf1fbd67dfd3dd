"""Controller bench on Icarus"""

import argparse
import json
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from nemtrak.logic_reset import RTL, SOURCES

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
MODULE = "ctrl_bench"
CASES = ROOT / "tests" / "cases" / "logic"


def cases():
    """Case names, one bench test to each case file"""
    return sorted(path.stem for path in CASES.glob("*.json"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", type=Path, help="build folder to keep")
    parser.add_argument("--only", help="regular expression of the cases to run")
    parser.add_argument("--rtl", type=Path, default=RTL, help="folder of the controller's sources")
    args = parser.parse_args(argv)
    if shutil.which("iverilog") is None:
        print("iverilog not found on PATH", file=sys.stderr)
        return 1
    from cocotb_tools.runner import get_runner

    with tempfile.TemporaryDirectory() as scratch:
        folder = (args.keep or Path(scratch)).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        results = folder / "logic_results.jsonl"
        results.unlink(missing_ok=True)
        runner = get_runner("icarus")
        print("building nemtrak_ctrl for the bench", flush=True)
        runner.build(sources=[args.rtl / name for name in SOURCES], hdl_toplevel="nemtrak_ctrl", build_dir=folder,
                     build_args=["-g2012"], timescale=("1ps", "1ps"), always=True)
        environment = {"NEMTRAK_RESULTS": str(results), "PYTHONPATH": os.pathsep.join(
            [str(ROOT), str(BENCH), os.environ.get("PYTHONPATH", "")])}
        os.environ.update(environment)
        sys.path[:0] = [str(ROOT), str(BENCH)]
        print("running the bench cases", flush=True)
        wanted = [name for name in cases() if re.search(args.only or "", name)]
        runner.test(hdl_toplevel="nemtrak_ctrl", test_module=MODULE, build_dir=folder, test_dir=folder,
                    extra_env=environment, test_filter=rf"\.({'|'.join(wanted)})$", timescale=("1ps", "1ps"))

        # Count each case's failed checks, and a case that left no record as one
        recorded = {}
        if results.exists():
            for line in results.read_text().splitlines():
                record = json.loads(line)
                recorded[record["case"]] = record
        failures = 0
        for name in wanted:
            record = recorded.get(name)
            if record is None:
                print(f"{name}: FAIL, no record (crashed or not run)")
                failures += 1
                continue
            count = len(record["failures"])
            failures += count
            print(f"{name}: {'pass' if count == 0 else 'FAIL'} in {record['cycles']} cycles")
            for text in record["failures"]:
                print(f"    {text}")
        print(f"{len(wanted) - sum(1 for name in wanted if name in recorded and not recorded[name]['failures'])} "
              f"of {len(wanted)} cases failed")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
