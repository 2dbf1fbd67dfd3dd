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


def run_cocotb(folder, module, tests, environment, rtl=RTL, log=None):
    """Build nemtrak_ctrl in folder and run the named tests of a bench module there"""
    from cocotb_tools.runner import get_runner

    # Pass settings through os.environ and sys.path, which the runner copies over its extra_env
    os.environ.update(environment)
    sys.path[:0] = [path for path in (str(ROOT), str(BENCH)) if path not in sys.path]
    runner = get_runner("icarus")
    print(f"building nemtrak_ctrl for {module}", flush=True)
    runner.build(sources=[rtl / name for name in SOURCES], hdl_toplevel="nemtrak_ctrl", build_dir=folder,
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True, log_file=log)
    print(f"running {len(tests)} tests of {module}", flush=True)
    runner.test(hdl_toplevel="nemtrak_ctrl", test_module=module, build_dir=folder, test_dir=folder,
                test_filter=rf"\.({'|'.join(tests)})$", timescale=("1ps", "1ps"),
                log_file=log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", type=Path, help="build folder to keep")
    parser.add_argument("--only", help="regular expression of the cases to run")
    parser.add_argument("--rtl", type=Path, default=RTL, help="folder of the controller's sources")
    args = parser.parse_args(argv)
    if shutil.which("iverilog") is None:
        print("iverilog not found on PATH", file=sys.stderr)
        return 1
    with tempfile.TemporaryDirectory() as scratch:
        folder = (args.keep or Path(scratch)).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        results = folder / "logic_results.jsonl"
        results.unlink(missing_ok=True)
        wanted = [name for name in cases() if re.search(args.only or "", name)]
        run_cocotb(folder, MODULE, wanted, {"NEMTRAK_RESULTS": str(results)}, args.rtl)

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
