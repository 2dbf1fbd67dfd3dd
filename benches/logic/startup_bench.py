"""Cold start and relock on a corner's fitted blocks"""

import json
import os
from dataclasses import replace
from pathlib import Path

import cocotb

from nemtrak import model, plant
from driver import CTRL, Driver, Stop

BLOCKS = Path(os.environ.get("NEMTRAK_BLOCKS", "startup_blocks.json"))
RESULTS = Path(os.environ.get("NEMTRAK_RESULTS", "startup_results.jsonl"))
COLD_LIMIT = 3000
HOLD_CYCLES = 50
STANDBY_CYCLES = 3750
RELOCK_LIMIT = 2600


def fitted(n):
    """The corner's blocks with the tracking resistance measured at this N's control voltage"""
    blocks, _, data = plant.read_case(BLOCKS)
    resistance = float(data["tracking_resistances"][str(n)])
    return replace(blocks, filter=replace(blocks.filter, tracking_resistance=resistance))


async def run_start(driver, n):
    """Reset release to lock, 50 us of standby in lock, then the exit to lock again"""
    await driver.start()
    await driver.setup_n(n)
    if await driver.lock(COLD_LIMIT, f"lock at N = {n}") is None:
        return None, None
    await driver.cycles(HOLD_CYCLES)

    # Enter standby and leave it STANDBY_CYCLES edges later
    driver.write(CTRL, 0x03)
    entry = driver.edge_ps(driver.cycle)
    await driver.cycles(STANDBY_CYCLES)
    driver.write(CTRL, 0x01)
    exit_ps = driver.edge_ps(driver.cycle)
    await driver.lock(RELOCK_LIMIT, "relock after standby")
    return entry, exit_ps


def record(driver, n, entry, exit_ps):
    """One line of the run: the edges' times and what the controller showed after each"""
    rows = [(driver.edge_ps(cycle), values["locked"], values["state"], plant.thermometer(values["dac_t"]),
             plant.thermometer(values["band_t"])) for cycle, (values, _, _) in enumerate(driver.history)]
    times, locked, states, codes, bands = (list(column) for column in zip(*rows)) if rows else ([],) * 5
    return {"n": n, "release_ps": driver.release_ps, "standby_ps": entry, "exit_ps": exit_ps, "times": times,
            "locked": locked, "states": states, "codes": codes, "bands": bands, "failures": driver.failures}


def start_test(n):
    """A test at one N that records its run whatever stops it"""
    async def run(dut):
        entry = exit_ps = None
        driver = Driver(dut, f"startup_{n}", fitted(n))
        try:
            entry, exit_ps = await run_start(driver, n)
        except Stop:
            pass
        except (plant.PlantError, model.ModelError) as error:
            driver.check(False, f"plant stopped: {error}")
        with open(RESULTS, "a") as handle:
            handle.write(json.dumps(record(driver, n, entry, exit_ps)) + "\n")
        driver.trace(RESULTS.with_name(f"startup_{n}.trace"))
    run.__name__ = run.__qualname__ = f"startup_{n}"
    return cocotb.test(run)


for _n in model.MULTIPLIERS:
    globals()[f"startup_{_n}"] = start_test(_n)
