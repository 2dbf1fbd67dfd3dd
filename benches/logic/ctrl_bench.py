"""Controller bench around the loop plant"""

import json
import os
from pathlib import Path

import cocotb

from nemtrak import model, plant
from nemtrak.plant import thermometer
from driver import CTRL, MULT, STATES, STATUS, Driver, Stop

CASES = Path(os.environ.get("NEMTRAK_CASES", Path(__file__).resolve().parents[2] / "tests" / "cases" / "logic"))
RESULTS = Path(os.environ.get("NEMTRAK_RESULTS", "logic_results.jsonl"))
COLD_START_US = 25.0
SETTLE_CYCLES = 7


class Bench(Driver):
    """One case: its case file's blocks and faults, and the checks of what it expects"""

    def __init__(self, dut, name):
        blocks, faults, self.case = plant.read_case(CASES / f"{name}.json")
        super().__init__(dut, name, blocks, faults)
        self.expect = self.case["expect"]

    def check_locked(self, expect, since, limit_us=None):
        values = self.outputs
        if expect.get("locked"):
            self.check(values["locked"] == 1, "locked is low at the end")
            self.check(values["state"] == STATES["lock"], f"state {values['state']} at the end, not lock")
        if "bands" in expect and values["locked"]:
            self.check(self.band() in expect["bands"], f"band {self.band()} kept, expected {expect['bands']}")
        if "codes" in expect and values["locked"]:
            self.check(self.code() in expect["codes"], f"code {self.code()} kept, expected {expect['codes']}")
        if "cal_fail" in expect:
            self.check(values["cal_fail"] == int(expect["cal_fail"]), f"cal_fail is {values['cal_fail']}")
            self.check(bool(values["status"] >> 2 & 1) == values["cal_fail"], "STATUS.cal_fail differs from cal_fail")
        else:
            self.check(values["cal_fail"] == 0, "cal_fail is high")
        self.check(bool(values["status"] & 1) == bool(values["locked"]), "STATUS.locked differs from locked")
        if limit_us is not None and since is not None:
            self.check(since / model.FREF * 1e6 <= limit_us,
                       f"lock took {since / model.FREF * 1e6:.2f} us, limit {limit_us} us")

    def finish(self):
        self.trace(RESULTS.with_name(f"{self.name}.trace"))
        self.dut._log.info(f"{self.name}: {len(self.failures)} failed checks in {self.cycle} cycles")
        with open(RESULTS, "a") as handle:
            handle.write(json.dumps({"case": self.name, "failures": self.failures, "cycles": self.cycle}) + "\n")
        assert not self.failures, "; ".join(self.failures)


def case_test(body, name=None, *arguments):
    """A bench test that runs body on its case and records the checks whatever stops it"""
    name = name or body.__name__

    async def run(dut):
        bench = Bench(dut, name)
        try:
            await body(bench, *arguments)
        except Stop:
            pass
        bench.finish()
    run.__name__ = run.__qualname__ = name
    return cocotb.test(run)


async def cold_start(bench):
    await bench.start()
    await bench.setup_n(bench.case["n"])
    cycles = await bench.lock()
    if cycles is not None:
        bench.dut._log.info(f"{bench.name}: locked after {cycles / model.FREF * 1e6:.2f} us, "
                            f"band {bench.band()}, code {bench.code()}")
        await bench.until(lambda values: not values["locked"], 100)
    bench.check_locked(bench.expect, cycles, COLD_START_US)


async def never_locks(bench, limit):
    """Run the case's window and check that lock never rises and cal_fail does"""
    await bench.start()
    await bench.setup_n(bench.case["n"])
    rose = await bench.until(lambda values: values["cal_fail"], limit, "cal_fail rising")
    if rose:
        await bench.cycles(50)
    bench.check(not any(values["locked"] for values, _, _ in bench.history), "locked rose")
    bench.check_locked(bench.expect, None)
    bench.dut._log.info(f"{bench.name}: state {bench.outputs['state']}, band {bench.band()}, code {bench.code()}")


# Cold start and calibration, then cases that must end in cal_fail

for _name in ("cold_start_8", "cold_start_10", "cold_start_12", "cold_start_14", "cold_start_16",
              "calibration_slip", "slow_ring", "self_oscillating", "confirm_stretch", "ring_pull"):
    globals()[_name] = case_test(cold_start, _name)

for _name, _limit in (("ring_one_percent", 3200), ("top_code_only", 2600), ("no_code", 3200)):
    globals()[_name] = case_test(never_locks, _name, _limit)


# Events in and around lock

async def locked_before_stop(bench):
    """Lock, hold it for the case's cycles, and return the case's step"""
    step = bench.case["steps"][0]
    await bench.start()
    await bench.lock(text="lock before the reference stops", required=True)
    await bench.cycles(step["after_lock"])
    return step


async def relock_after_return(bench):
    """Return the reference and relock, giving the cycles to lock or None"""
    bench.reference = True
    await bench.until(lambda values: not values["ref_lost"], 20, "ref_lost falling after the reference returns")
    return await bench.lock(2600, "relock after the reference returns")

@case_test
async def reference_stop(bench):
    step = await locked_before_stop(bench)

    # Stop the reference and watch the watchdog
    bench.reference = False
    seen, forced = False, True
    for _ in range(step["stop_cycles"]):
        values = await bench.run_cycle()
        seen = seen or values["ref_lost"] == 1
        if values["ref_lost"]:
            forced = forced and values["cp_en"] == 0 and values["inj_en"] == 0
    bench.check(seen, "ref_lost never rose while the reference was stopped")
    bench.check(forced, "cp_en or inj_en high while ref_lost")

    cycles = await relock_after_return(bench)
    if cycles is not None:
        bench.dut._log.info(f"reference_stop: relocked {cycles / model.FREF * 1e6:.2f} us after the reference returned")
    bench.check_locked(bench.expect, None)


@case_test
async def mult_change(bench):
    step = bench.case["steps"][0]
    await bench.start()
    await bench.setup_n(8)
    await bench.lock(text="lock at N = 8", required=True)
    bench.check(bench.outputs["nsel"] == 0, f"nsel {bench.outputs['nsel']} at N = 8")
    await bench.cycles(step["after_lock"])
    bench.write(*step["write"])
    await bench.restarted("after the MULT write")
    bench.check(bench.outputs["locked"] == 0, "locked high in band search")
    cycles = await bench.lock(2600, "relock at N = 16")
    bench.check(bench.outputs["nsel"] == 4, f"nsel {bench.outputs['nsel']} at N = 16")
    bench.check_locked(bench.expect, cycles, COLD_START_US)


@case_test
async def loss_of_lock(bench):
    step = bench.case["steps"][0]
    await bench.start()
    await bench.lock(text="lock before the ring jumps", required=True)
    await bench.cycles(step["after_lock"])
    bench.plant.shift = bench.faults.shift
    await bench.until(lambda values: not values["locked"], 40, "locked falling after the ring jumps")
    await bench.restarted("after loss of lock")
    bench.check(bench.outputs["status"] >> 1 & 1 == 1, "STATUS.lost low after loss of lock")
    cycles = await bench.lock(2600, "relock after loss of lock")
    bench.check(bench.outputs["status"] >> 1 & 1 == 1, "STATUS.lost cleared without a write")
    bench.write(STATUS, 0x02)
    await bench.cycles(3)
    bench.check(bench.outputs["status"] >> 1 & 1 == 0, "STATUS.lost still set after writing 1")
    bench.check_locked(bench.expect, cycles, COLD_START_US)


def standby_outputs(values):
    return (values["ring_en"], values["div_en"], values["cp_en"], values["inj_en"], values["gear"],
            values["preset"]) == (0, 0, 0, 0, 0, 0)


@case_test
async def standby_before_lock(bench):
    step = bench.case["steps"][0]
    await bench.start()
    await bench.until(lambda values: values["state"] == step["state"], 800, "acquisition")
    await bench.cycles(step["wait"])
    band, code = bench.band(), bench.code()
    bench.write(CTRL, 0x03)
    await bench.until(lambda values: values["state"] == STATES["standby"], 5, "standby state")
    await bench.cycles(step["standby_cycles"])
    values = bench.outputs
    bench.check(standby_outputs(values), "standby outputs not all low")
    bench.check((bench.band(), bench.code()) == (band, code), "band or code not held in standby")
    bench.write(CTRL, 0x01)
    await bench.restarted("after a standby that began before lock")
    cycles = await bench.lock(2600, "lock after the standby exit")
    bench.check_locked(bench.expect, cycles, COLD_START_US)


@case_test
async def standby_after_lock(bench):
    step = bench.case["steps"][0]
    await bench.start()
    await bench.lock(text="lock before standby", required=True)
    await bench.cycles(step["after_lock"])
    band, code = bench.band(), bench.code()
    bench.write(CTRL, 0x03)
    await bench.until(lambda values: values["state"] == STATES["standby"], 5, "standby state")
    low = True
    for _ in range(step["standby_cycles"]):
        values = await bench.run_cycle()
        low = low and standby_outputs(values)
    bench.check(low, "standby outputs not all low through standby")
    bench.check((bench.band(), bench.code()) == (band, code), "band or code not held in standby")
    bench.write(CTRL, 0x01)
    mark = len(bench.history)
    cycles = await bench.lock(400, "relock after standby")
    states = {values["state"] for values, _, _ in bench.history[mark:]}
    bench.check(not states & {STATES["reset"], STATES["search"]}, "Reset or band search in the relock after standby")
    pulses = [values["div_hold"] for values, _, _ in bench.history[mark:]]
    bench.check(any(pulses), "no div_hold pulse on standby exit")
    if cycles is not None:
        bench.dut._log.info(f"standby_after_lock: relocked {cycles / model.FREF * 1e6:.2f} us after the exit")
    bench.check_locked(bench.expect, cycles, bench.expect["relock_us"])


@case_test
async def test_entry(bench):
    step = bench.case["steps"][0]
    band, code, nsel = step["test"]
    bench.plant.control = bench.plant.bottom = step["control"]
    await bench.start(test=(band, code, nsel))
    start = len(bench.history)
    await bench.cycles(12)
    holds = [values["div_hold"] for values, _, _ in bench.history[start:]]
    edge = bench.expect["hold_edge"]
    bench.check(all(holds[:edge - 1]) and not any(holds[edge - 1:]),
                f"div_hold after each edge from release {holds}, expected to fall on edge {edge}")
    cycles = await bench.lock(400, "lock from the test entry")
    bench.check(not any(values["preset"] for values, _, _ in bench.history), "preset rose in the test entry")
    codes = {thermometer(values["dac_t"]) for values, _, _ in bench.history}
    bench.check(codes == {code}, f"codes {sorted(codes)} in the test entry, expected {code} held")
    pumps = [values["cp_en"] and values["gear"] for values, _, _ in bench.history[start + edge:]]
    bench.check(any(pumps), "pump never on in the tracking gear after div_hold fell")
    bench.check_locked(bench.expect, cycles)


# Standby exits, reference loss and failed calibration

async def lock_and_sleep(bench, step):
    """Lock, hold lock, enter standby and return at the last standby cycle"""
    await bench.lock(text="lock before standby", required=True)
    await bench.cycles(step["after_lock"])
    bench.write(CTRL, 0x03)
    await bench.until(lambda values: values["state"] == STATES["standby"], 5, "standby state")
    await bench.cycles(step["standby_cycles"])


async def exit_and_write(bench, step, writes):
    """Leave standby, then write each of writes delay edges after the exit, relocking each time"""
    await bench.start()
    for delay, (address, data, n) in zip(step["delays"], writes):
        await lock_and_sleep(bench, step)
        bench.write(CTRL, 0x01)
        await bench.cycles(delay)
        bench.write(address, data)
        await bench.restarted(f"after a write {delay} edges after the standby exit")
        cycles = await bench.lock(2600, f"relock after the write {delay} edges after the exit")
        bench.check(bench.outputs["nsel"] == n // 2 - 4, f"nsel {bench.outputs['nsel']} at N = {n}")
        expect = bench.expect["by_n"][str(n)] if "by_n" in bench.expect else bench.expect
        bench.check_locked(expect, cycles, COLD_START_US)
        bench.dut._log.info(f"{bench.name}: write {delay} edges after the exit, relocked at N = {n} "
                            f"band {bench.band()} code {bench.code()}")


@case_test
async def standby_exit_mult(bench):
    step = bench.case["steps"][0]
    await exit_and_write(bench, step, [(MULT, n, n) for n in step["multipliers"]])


@case_test
async def standby_exit_restart(bench):
    step = bench.case["steps"][0]
    await exit_and_write(bench, step, [(CTRL, 0x05, 16)] * len(step["delays"]))


async def exit_times_out(bench, step):
    """Leave standby and check that the lock time-out restarts band search and sets the lost bit"""
    timeout = bench.expect["relock_timeout"]
    bench.write(CTRL, 0x01)
    mark = len(bench.history)
    limit = 1 + SETTLE_CYCLES + 2 + timeout + 4
    searched = await bench.until(lambda values: values["state"] in (STATES["reset"], STATES["search"]), limit,
                                 "band search after the lock time-out")
    waited = len(bench.history) - mark
    bench.check(not any(values["locked"] for values, _, _ in bench.history[mark:]), "locked rose after the exit")
    if searched:
        bench.dut._log.info(f"{bench.name}: band search {waited} edges after the exit")
        bench.check(waited >= timeout, f"band search {waited} edges after the exit, before the time-out")
        await bench.cycles(2)
        bench.check(bench.outputs["status"] >> 1 & 1 == 1, "STATUS.lost low after the lock time-out")
    return searched


@case_test
async def standby_fb_stopped(bench):
    step = bench.case["steps"][0]
    await bench.start()
    await lock_and_sleep(bench, step)
    bench.plant.fb_stopped = True
    mark = len(bench.history)
    await exit_times_out(bench, step)
    await bench.cycles(max(0, step["stopped_cycles"] - (len(bench.history) - mark)))
    bench.plant.fb_stopped = False
    cycles = await bench.lock(2600, "lock once fb returns")
    bench.check_locked(bench.expect, cycles, COLD_START_US)


@case_test
async def standby_off_range(bench):
    step = bench.case["steps"][0]
    await bench.start()
    await lock_and_sleep(bench, step)
    bench.plant.shift = bench.faults.shift
    await exit_times_out(bench, step)
    cycles = await bench.lock(2600, "lock in another band after the time-out")
    bench.check_locked(bench.expect, cycles, COLD_START_US)


@case_test
async def standby_after_cal_fail(bench):
    step = bench.case["steps"][0]
    await bench.start()
    await bench.until(lambda values: values["cal_fail"], 3200, "cal_fail rising")
    await bench.cycles(step["after_fail"])
    bench.write(CTRL, 0x03)
    entered = await bench.until(lambda values: values["state"] == STATES["standby"], 5, "standby state after cal_fail")
    low = entered
    for _ in range(step["standby_cycles"] if entered else 0):
        values = await bench.run_cycle()
        low = low and standby_outputs(values)
    bench.check(low, "standby outputs not all low in a standby written after cal_fail")
    bench.write(CTRL, 0x01)
    await bench.restarted("after a standby that began in cal_fail")
    await bench.until(lambda values: values["cal_fail"], 3200, "cal_fail rising again")
    await bench.cycles(50)
    bench.check(not any(values["locked"] for values, _, _ in bench.history), "locked rose")
    bench.check_locked(bench.expect, None)


@case_test
async def reference_outage(bench):
    step = await locked_before_stop(bench)

    # Stop the reference and check locked against ref_lost every cycle
    bench.reference = False
    detected, high = None, []
    for cycle in range(step["stop_cycles"]):
        values = await bench.run_cycle()
        if values["ref_lost"] and detected is None:
            detected = cycle
        if detected is not None and values["locked"]:
            high.append(cycle)
    bench.check(not high, f"locked high in {len(high)} cycles of the outage after the watchdog saw it"
                          + (f", from cycle {high[0]} to {high[-1]}" if high else ""))
    bench.check(detected is not None and detected <= step["detect_cycles"],
                f"ref_lost rose {detected} cycles into the outage, limit {step['detect_cycles']}")
    bench.check(bench.outputs["locked"] == 0, "locked high at the end of the outage")
    bench.dut._log.info(f"{bench.name}: ref_lost and locked low {detected} cycles into the outage")

    cycles = await relock_after_return(bench)
    bench.check_locked(bench.expect, cycles)


calibration_pull = case_test(cold_start, "calibration_pull")
