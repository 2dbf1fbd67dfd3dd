"""Controller driver around the loop plant"""

import math

from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from nemtrak import model, plant
from nemtrak.plant import thermometer

PERIOD_PS = 1e12 / model.FREF
FLAG_DELAY_PS = 500
REFD_DELAY_PS = 300
READ_DELAY_PS = 1
STATES = {"reset": 0, "search": 1, "acquire": 2, "inject": 3, "calibrate": 4, "confirm": 5, "lock": 6,
          "standby": 7, "test": 8, "fail": 9}
CTRL, MULT, STATUS = 0x00, 0x01, 0x02
SYNCHRONISER = 3


class Stop(Exception):
    pass


class Driver:
    """The plant, the clock and fb driven from it, and the checks that the drive makes"""

    def __init__(self, dut, name, blocks, faults=plant.Faults()):
        self.dut = dut
        self.name = name
        self.blocks = blocks
        self.faults = faults
        self.plant = plant.Plant(blocks, faults)
        self.failures = []
        self.cycle = 0
        self.start_ps = math.ceil(get_sim_time(unit="ps") / PERIOD_PS + 1) * PERIOD_PS
        self.flags = (False, True)
        self.writes = []
        self.pending = []
        self.history = []
        self.released = None
        self.release_ps = None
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
        self.release_ps = get_sim_time(unit="ps")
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

    def trace(self, path):
        """Write one line a cycle: state, band, code, controls, fb edges, flags, fb - refd and vctrl"""
        with open(path, "w") as handle:
            handle.write("cycle state band code ring div hold pump gear inject preset locked edges early late "
                         "feedback_ps control missed/streak/count ref_lost\n")
            for cycle, (values, controls, result) in enumerate(self.history):
                handle.write(f"{cycle} {values['state']} {controls.band} {controls.code} {controls.ring_en:d} "
                             f"{controls.div_en:d} {controls.div_hold:d} {controls.cp_en:d} {controls.gear} "
                             f"{controls.inj_en:d} {controls.preset:d} {values['locked']} {len(result.rises)} "
                             f"{result.early:d} {result.late:d} {result.feedback * 1e12:.1f} {result.control:.5f} {values['inner']} {values['ref_lost']}\n")
