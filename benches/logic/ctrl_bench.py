"""Controller bench around the loop plant"""

import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from nemtrak import model, plant
from nemtrak.plant import thermometer

CASES = Path(os.environ.get("NEMTRAK_CASES", Path(__file__).resolve().parents[2] / "tests" / "cases" / "logic"))
RESULTS = Path(os.environ.get("NEMTRAK_RESULTS", "logic_results.jsonl"))
PERIOD_PS = 1e12 / model.FREF
FLAG_DELAY_PS = 500
REFD_DELAY_PS = 300
READ_DELAY_PS = 1
COLD_START_US = 25.0
STATES = {"reset": 0, "search": 1, "acquire": 2, "inject": 3, "calibrate": 4, "confirm": 5, "lock": 6,
          "standby": 7, "test": 8, "fail": 9}
CTRL, MULT, STATUS = 0x00, 0x01, 0x02
SYNCHRONISER = 3


class Stop(Exception):
    pass


class Bench:
    """One case: the plant, the clock and fb driven from it, and the checks"""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.blocks, self.faults, self.case = plant.read_case(CASES / f"{name}.json")
        self.expect = self.case["expect"]
        self.plant = plant.Plant(self.blocks, self.faults)
        self.failures = []
        self.cycle = 0
        self.start_ps = math.ceil(get_sim_time(unit="ps") / PERIOD_PS + 1) * PERIOD_PS
        self.flags = (False, True)
        self.writes = []
        self.pending = []
        self.history = []
        self.released = None
        self.reference = True
        self.outputs = {}
        self.last_state = None
        self.nsel_bad = 0
        self.search_bad = 0

    def check(self, condition, text):
        if not condition:
            self.failures.append(text)
            self.dut._log.error(f"{self.name}: {text}")
        return condition

    # Drive

    def edge_ps(self, cycle):
        return self.start_ps + cycle * PERIOD_PS

    async def wait_until(self, moment_ps):
        now = get_sim_time(unit="ps")
        if round(moment_ps) > now:
            await Timer(round(moment_ps) - now, unit="ps")

    def read(self):
        """Controller outputs as integers; an unknown bit stops the case"""
        values = {}
        for name in ("band_t", "nsel", "dac_t", "ring_en", "div_en", "div_hold", "cp_en", "gear", "inj_en",
                     "preset", "ref_lost", "locked", "cal_fail", "reg_rdata"):
            try:
                values[name] = int(getattr(self.dut, name).value)
            except ValueError:
                self.check(False, f"cycle {self.cycle}: {name} is unknown ({getattr(self.dut, name).value})")
                raise Stop from None
        values["inner"] = self.inner()
        values["state"] = values["reg_rdata"] >> 4 if int(self.dut.reg_addr.value) == STATUS else None
        values["status"] = values["reg_rdata"] if int(self.dut.reg_addr.value) == STATUS else None
        return values

    def inner(self):
        """Window and count signals inside the controller, for the trace only"""
        try:
            return (f"{int(self.dut.window.missed.value)}/{int(self.dut.window.streak.value)}/"
                    f"{int(self.dut.fb_count.value)}")
        except (AttributeError, ValueError):
            return "-"

    def controls(self, values):
        band, code = thermometer(values["band_t"]), thermometer(values["dac_t"])
        self.check(band is not None, f"cycle {self.cycle}: band_t {values['band_t']:07b} is not a thermometer code")
        self.check(code is not None, f"cycle {self.cycle}: dac_t {values['dac_t']:07b} is not a thermometer code")
        if values["nsel"] > 4:
            self.nsel_bad += 1
            if self.nsel_bad == 1:
                self.check(False, f"cycle {self.cycle}: nsel {values['nsel']} lies outside 0 to 4")
            raise Stop
        if band is None or code is None:
            raise Stop
        return plant.Controls(band=band, nsel=values["nsel"], code=code, ring_en=bool(values["ring_en"]),
                              div_en=bool(values["div_en"]), div_hold=bool(values["div_hold"]),
                              cp_en=bool(values["cp_en"]), gear=values["gear"], inj_en=bool(values["inj_en"]),
                              preset=bool(values["preset"]))

    def check_search(self, values, controls):
        """Every cycle of Reset and band search carries the Reset settings"""
        # Registers read 0 until the controller's reset synchroniser lets go
        if self.released is None or self.cycle < self.released + SYNCHRONISER \
                or values["state"] not in (STATES["reset"], STATES["search"]):
            return
        wrong = [name for name, value in (("preset", controls.preset), ("cp_en", not controls.cp_en),
                                          ("inj_en", not controls.inj_en), ("code 7", controls.code == 7),
                                          ("gear", controls.gear == 0), ("ring_en", controls.ring_en),
                                          ("div_en", controls.div_en)) if not value]
        if wrong:
            self.search_bad += 1
            if self.search_bad == 1:
                self.check(False, f"cycle {self.cycle}: band search without the Reset settings ({', '.join(wrong)})")

    async def run_cycle(self):
        """One reference cycle: clock edge, outputs to the plant, fb and flags from it"""
        edge = self.edge_ps(self.cycle)
        await self.wait_until(edge)
        if self.reference:
            self.dut.clk.value = 1
        await self.wait_until(edge + READ_DELAY_PS)

        # Apply register writes one cycle long
        self.dut.reg_we.value = 0
        self.dut.reg_addr.value = STATUS
        if self.writes:
            address, data = self.writes.pop(0)
            self.dut.reg_addr.value = address
            self.dut.reg_wdata.value = data
            self.dut.reg_we.value = 1
        await Timer(1, unit="ps")

        values = self.read()
        controls = self.controls(values)
        self.check_search(values, controls)
        self.outputs = values
        result = self.plant.step(controls, reference=self.reference)
        self.history.append((values, controls, result))

        # Schedule flags, fb transitions and the falling clock edge. fb follows refd, which lags
        # the reference at the controller by REFD_DELAY_PS, so its edges may fall in the next cycle.
        events = [(edge + FLAG_DELAY_PS, "flags", self.flags)] if self.reference else []
        events.append((edge + 0.5 * PERIOD_PS, "clk", 0))
        start = edge + READ_DELAY_PS + 2
        for moment in result.rises:
            events.append((max(edge + REFD_DELAY_PS + moment * 1e12, start), "fb", 1))
        for moment in result.falls:
            events.append((max(edge + REFD_DELAY_PS + moment * 1e12, start), "fb", 0))
        if self.reference:
            self.flags = (result.early, result.late)
        self.pending = sorted(self.pending + events, key=lambda item: round(item[0]))
        following = self.edge_ps(self.cycle + 1)
        while self.pending and round(self.pending[0][0]) < round(following):
            moment, name, value = self.pending.pop(0)
            await self.wait_until(moment)
            if name == "flags":
                self.dut.early.value, self.dut.late.value = int(value[0]), int(value[1])
            else:
                getattr(self.dut, name).value = value
        self.cycle += 1
        return values

    async def start(self, test=None):
        """Hold reset for four cycles, then release it between clock edges"""
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk.value = 0
        dut.fb.value = 0
        dut.early.value = 0
        dut.late.value = 1
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.test_en.value = int(test is not None)
        band, code, nsel = test or (0, 0, 0)
        dut.test_band.value, dut.test_code.value, dut.test_mult.value = band, code, nsel
        await self.wait_until(self.start_ps - 0.5 * PERIOD_PS)
        values = self.read()
        for _ in range(4):
            values = await self.run_cycle()
        await self.wait_until(self.edge_ps(self.cycle - 1) + 0.75 * PERIOD_PS)
        dut.rst_n.value = 1
        self.released = self.cycle
        return values

    async def until(self, predicate, limit, text=None):
        """Run cycles until predicate(outputs) holds; count a failure after limit cycles"""
        for _ in range(limit):
            values = await self.run_cycle()
            if predicate(values):
                return True
        if text:
            self.check(False, f"{text} within {limit} cycles")
        return False

    async def cycles(self, count):
        for _ in range(count):
            await self.run_cycle()

    async def restarted(self, text):
        """Band search again, directly or through the Reset state"""
        entered = await self.until(lambda values: values["state"] in (STATES["reset"], STATES["search"]), 5,
                                   f"Reset or band search {text}")
        if entered:
            await self.until(lambda values: values["state"] == STATES["search"], 90, f"band search {text}")

    def write(self, address, data):
        self.writes.append((address, data))

    def band(self):
        return thermometer(self.outputs["band_t"])

    def code(self):
        return thermometer(self.outputs["dac_t"])

    # Common checks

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

    async def lock(self, limit=2600, text="cold start lock", required=False):
        """Run to the lock flag and return the cycles it took; a required lock that fails ends the case"""
        start = self.cycle
        if await self.until(lambda values: values["locked"], limit, text):
            return self.cycle - start
        if required:
            raise Stop
        return None

    async def setup_n(self, n):
        """Write MULT once the controller's own reset has let go"""
        if n != 16:
            await self.cycles(4)
            self.write(MULT, n)
            await self.until(lambda values: values["nsel"] == n // 2 - 4, 4, f"nsel for N = {n} after the MULT write")

    def trace(self):
        """Write one line a cycle: state, band, code, controls, fb edges, flags, fb - refd and vctrl"""
        with open(RESULTS.with_name(f"{self.name}.trace"), "w") as handle:
            handle.write("cycle state band code ring div hold pump gear inject preset locked edges early late "
                         "feedback_ps control missed/streak/count ref_lost\n")
            for cycle, (values, controls, result) in enumerate(self.history):
                handle.write(f"{cycle} {values['state']} {controls.band} {controls.code} {controls.ring_en:d} "
                             f"{controls.div_en:d} {controls.div_hold:d} {controls.cp_en:d} {controls.gear} "
                             f"{controls.inj_en:d} {controls.preset:d} {values['locked']} {len(result.rises)} "
                             f"{result.early:d} {result.late:d} {result.feedback * 1e12:.1f} {result.control:.5f} {values['inner']} {values['ref_lost']}\n")

    def finish(self):
        self.trace()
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

@case_test
async def reference_stop(bench):
    step = bench.case["steps"][0]
    await bench.start()
    await bench.lock(text="lock before the reference stops", required=True)
    await bench.cycles(step["after_lock"])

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

    # Return the reference and relock
    bench.reference = True
    await bench.until(lambda values: not values["ref_lost"], 20, "ref_lost falling after the reference returns")
    cycles = await bench.lock(2600, "relock after the reference returns")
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
