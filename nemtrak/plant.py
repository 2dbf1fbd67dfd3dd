"""Loop plant for the controller's bench"""

import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields

import numpy as np
from scipy.linalg import expm

from nemtrak import model

WINDOW = 100e-12
SUBSTEPS = 32
SETTLED = 5e-4


class PlantError(ValueError):
    pass


@dataclass(frozen=True)
class Controls:
    """Controller outputs that steer the plant for one reference cycle"""
    band: int = 0
    nsel: int = 4
    code: int = 7
    ring_en: bool = False
    div_en: bool = False
    div_hold: bool = False
    cp_en: bool = False
    gear: int = 0
    inj_en: bool = False
    preset: bool = False

    @property
    def n(self):
        return 2 * (self.nsel + 4)


@dataclass
class Cycle:
    """What the plant gives back for one reference cycle, times in s from the cycle's reference edge"""
    rises: list
    falls: list
    early: bool
    late: bool
    frequency: float
    control: float
    feedback: float = math.nan


@dataclass(frozen=True)
class Faults:
    """Plant changes that a case asks for on top of the fitted blocks.

    stuck holds the ring at that ratio to N times the reference whatever its band and control.
    shift is a fractional step of the ring's frequency that the bench applies at a moment it chooses.
    slips lists codes whose divider drops one divide-by-2 count, once, slip_cycle cycles after
    the code is first set. restart is the ring's fractional frequency error at enable, which
    decays to SETTLED within the ring's settling time.
    """
    stuck: float = math.nan
    shift: float = 0.0
    slips: tuple = ()
    slip_cycle: int = 6
    restart: float = 0.01


def thermometer(value, width=7):
    """Count of a thermometer code, or None where its ones are not at the bottom"""
    count = bin(value).count("1")
    return count if value == (1 << count) - 1 and count <= width else None


# Case files

def _encode(value):
    if isinstance(value, np.ndarray):
        return _encode(value.tolist())
    if isinstance(value, dict):
        return {str(key): _encode(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_encode(item) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


def dump_blocks(blocks):
    """Fitted blocks as plain JSON-ready data (nan and inf kept as JSON's NaN and Infinity)"""
    return _encode(asdict(blocks))


def load_blocks(data):
    """Fitted blocks from dump_blocks data; raises PlantError on a missing or unknown field"""
    def build(kind, values, arrays=()):
        if not isinstance(values, dict):
            raise PlantError(f"{kind.__name__} is not a table of fields")
        names = {item.name for item in fields(kind)}
        required = {item.name for item in fields(kind) if item.default is MISSING and item.default_factory is MISSING}
        if set(values) - names or required - set(values):
            raise PlantError(f"{kind.__name__} fields do not match: unknown {sorted(set(values) - names)}, "
                             f"missing {sorted(required - set(values))}")
        return kind(**{name: np.array(item, dtype=float) if name in arrays else item for name, item in values.items()})

    try:
        ring = dict(data["ring"])
        ring["code_shift"] = {int(code): float(shift) for code, shift in ring["code_shift"].items()}
        pump = {name: tuple(item) if isinstance(item, list) else item for name, item in data["pump"].items()}
        blocks = dict(data)
        blocks.update(
            ring=build(model.Ring, ring, ("controls", "bands")),
            injection=build(model.Injection, data["injection"], ("frequencies", "coefficients")),
            divider=build(model.Divider, data["divider"], ("frequencies", "downward", "upward", "free_running",
                                                             "stretch")),
            pump=build(model.Pump, pump),
            filter=build(model.Filter, data["filter"]))
        return build(model.Blocks, blocks)
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        if isinstance(error, PlantError):
            raise
        raise PlantError(f"garbled blocks: {error!r}") from error


def read_case(path):
    """A case file: its fitted blocks, plant faults and the rest of its fields"""
    with open(path) as handle:
        try:
            data = json.load(handle)
        except json.JSONDecodeError as error:
            raise PlantError(f"{path}: {error}") from error
    if not isinstance(data, dict) or "blocks" not in data:
        raise PlantError(f"{path} holds no blocks")
    blocks = load_blocks(data.pop("blocks"))
    model.check_blocks(blocks)
    faults = data.pop("faults", {})
    try:
        faults = Faults(**{key: tuple(value) if isinstance(value, list) else value for key, value in faults.items()})
    except TypeError as error:
        raise PlantError(f"{path}: {error}") from error
    return blocks, faults, data


# Plant

@dataclass
class _Divider:
    on: bool = False
    held: bool = False
    started: bool = True
    dividing: bool = True
    mark: float = math.nan
    free_next: float = math.nan
    level: bool = False
    waiting: int = 0
    code_cycles: int = 0
    slipped: set = field(default_factory=set)


class Plant:
    """The loop around the controller, stepped one reference cycle at a time.

    The ring's phase is kept in ring cycles from time zero, so that its rising crossings sit at
    whole numbers. fb rises when the phase passes a mark and falls half a divide ratio later.
    Marks lie on the grid where an injection-locked ring with no drift puts fb on refd.
    With fb_stopped set, fb stays low while the divider keeps counting, as a cut feedback path.
    """

    def __init__(self, blocks, faults=Faults()):
        model.check_blocks(blocks)
        self.blocks = blocks
        self.faults = faults
        self.reference = 1 / blocks.fref
        self.step_length = self.reference / SUBSTEPS
        self.time = 0.0
        self.control = 0.0
        self.bottom = 0.0
        self.phase = 0.0
        self.ring_on = False
        self.enabled = 0.0
        self.pfd = 0
        self.early = False
        self.late = True
        self.divider = _Divider()
        self.previous = Controls()
        self.controls = Controls()
        self.shift = 0.0
        self.fb_stopped = False
        self.grids = {}
        self.exponentials = {}
        self.preset_constant = blocks.filter.preset_time / math.log(model.PRESET / 0.01)
        self.curves = [model.band_curve(blocks.ring, band) for band in range(model.BANDS)]

    # Ring

    def _grid(self, n):
        """Lock phase of the injection at N times the reference, and fb's mark offset"""
        if n not in self.grids:
            coefficients = model.response_coefficients(self.blocks.injection, n * self.blocks.fref)
            lock = model.lock_phase(coefficients)
            offset = (lock + self.blocks.alignment * n * self.blocks.fref) % 1.0
            self.grids[n] = (coefficients, offset)
        return self.grids[n]

    def _settle_constant(self):
        settle = self.blocks.ring.settle
        if not np.isfinite(settle):
            raise PlantError("the ring's settling time is not known, so a ring enable cannot be modelled")
        if self.faults.restart <= SETTLED:
            return math.inf
        return settle / math.log(self.faults.restart / SETTLED)

    def frequency(self, control, time):
        """Ring frequency at a control voltage and time under the present controls"""
        controls = self.controls
        if not self.ring_on:
            return np.zeros_like(np.asarray(control, dtype=float))
        if np.isfinite(self.faults.stuck):
            return np.full_like(np.asarray(control, dtype=float), self.faults.stuck * controls.n * self.blocks.fref)

        # Hold the control inside the measured curve, as the V-to-I stage saturates
        ring = self.blocks.ring
        level = np.clip(control, ring.controls[0], ring.controls[-1])
        scale = model.frequency_scale(ring, controls.code, held=self.divider.on and self.divider.held
                                     and self.divider.waiting < 2)
        settling = self._settle_constant()
        since = np.asarray(time) - self.enabled
        restart = 1 + self.faults.restart * np.exp(-since / settling) if np.isfinite(settling) else 1.0
        return self.curves[controls.band](level) * scale * restart * (1 + self.shift)

    # Filter

    def _exponential(self, gear, length):
        key = (gear, length)
        if key not in self.exponentials:
            matrix = model.filter_matrix(self.blocks, model.GEARS[gear])
            self.exponentials[key] = (expm(matrix * length), expm(matrix * 0.5 * length))
        return self.exponentials[key]

    def _current(self, state):
        controls, pump = self.controls, self.blocks.pump
        if not controls.cp_en:
            return pump.leakage
        gear = controls.gear
        return pump.standing[gear] + (pump.up[gear] if state > 0 else -pump.down[gear] if state < 0 else 0.0)

    def _advance_filter(self, current, length):
        """Filter nodes at the middle and end of a substep"""
        if self.controls.preset:
            decay = np.exp(-np.array([0.5, 1.0]) * length / self.preset_constant)
            middle, end = (model.PRESET + (np.array([self.control, self.bottom]) - model.PRESET) * value
                           for value in decay)
            return middle, end
        full, half = self._exponential(self.controls.gear, length)
        levels = np.array([self.control, self.bottom, current])
        vdd = self.blocks.vdd
        return np.clip((half @ levels)[:2], 0.0, vdd), np.clip((full @ levels)[:2], 0.0, vdd)

    # Divider

    def _free_period(self, n, code):
        free = self.blocks.divider.free_running[code]
        return (n // 2) / free if np.isfinite(free) else math.inf

    def _lose_count(self, n):
        """Put fb half a divide ratio off, as a divider that lost its state restarts anywhere"""
        _, offset = self._grid(n)
        self.divider.mark = math.floor(self.phase - offset) + offset + n // 2 + 1
        self.divider.level = False

    def _release(self, n):
        """Release the divider on this reference edge, retimed on the ring's clock"""
        divider, blocks = self.divider, self.blocks
        _, offset = self._grid(n)
        divider.held = False
        divider.level = False
        stretch = blocks.divider.stretch[self.controls.code]
        divider.started = bool(np.isfinite(stretch))
        if not divider.started:
            return

        # Start from reset as a divider that must lock again, on its upward curve
        code = self.controls.code
        frequency = float(self.frequency(np.array([self.control]), np.array([self.time]))[0])
        divider.dividing = model.divides(blocks.divider, code, max(frequency, 1.0), False)
        if divider.dividing:
            divider.mark = round(self.phase - offset) + offset + n + model.release_slip(blocks, code)
        else:
            divider.free_next = self.time + self._free_period(n, code)

    def _edge_controls(self, controls, reference):
        """Apply the controls that the controller set at this reference edge"""
        previous, divider = self.controls, self.divider
        self.previous, self.controls = previous, controls
        n = controls.n

        # Enable or stop the ring
        if controls.ring_en and not self.ring_on:
            self.ring_on = True
            self.enabled = self.time
            self._settle_constant()
            self._lose_count(n)
        elif not controls.ring_en:
            self.ring_on = False

        # Power, hold and release the divider
        running = controls.ring_en and controls.div_en
        if not running:
            divider.on = False
            divider.level = False
        elif not divider.on:
            divider.on = True
            divider.held = controls.div_hold
            self._lose_count(n)
        # The divider restarts on the first refd edge after div_hold falls, and the counter and the
        # PFD on the second, so the first fb meets the third
        if running and controls.div_hold:
            divider.held = True
            divider.waiting = 0
            divider.level = False
        elif running and divider.held and reference:
            divider.waiting += 1
            if divider.waiting == 3:
                self._release(n)
        if controls.nsel != previous.nsel and running and not controls.div_hold:
            self._lose_count(n)

        # Count cycles at this code for a planted slip
        divider.code_cycles = 0 if controls.code != previous.code else divider.code_cycles + 1
        code = controls.code
        if (code in self.faults.slips and code not in divider.slipped and divider.code_cycles == self.faults.slip_cycle
                and running and not divider.held and divider.dividing):
            divider.slipped.add(code)
            divider.mark += 2

    # Reference cycle

    def _fb_events(self, start_phase, end_phase, start, length, n):
        """fb transitions inside a substep, as (time in the cycle, rising) pairs"""
        divider = self.divider
        if not (divider.on and not divider.held and divider.started):
            return []
        events = []
        if divider.dividing:
            half = n // 2
            span = end_phase - start_phase
            while True:
                target = divider.mark if not divider.level else divider.mark - n + half
                if target > end_phase or span <= 0:
                    break
                moment = start + length * max(0.0, (target - start_phase) / span)
                events.append((moment, not divider.level))
                divider.level = not divider.level
                if divider.level:
                    divider.mark += n
        else:
            period = self._free_period(n, self.controls.code)
            while np.isfinite(period) and divider.free_next < self.time + start + length:
                moment = max(divider.free_next - self.time, start)
                events.append((moment, True))
                events.append((min(moment + 0.5 * period, start + length), False))
                divider.free_next += period
            divider.level = False
        return events

    def _pfd(self, rising):
        if rising:
            self.pfd = 0 if self.pfd > 0 else -1

    def _substep(self, index, n):
        """Run one substep: ring phase, fb edges, PFD and filter"""
        length = self.step_length
        start = index * length
        begin_state = self.pfd
        saved = (self.divider.mark, self.divider.level, self.divider.free_next)

        for attempt in range(2):
            current_start = self._current(begin_state)
            if attempt == 0:
                current = current_start
            middle, end = self._advance_filter(current, length)
            times = self.time + start + np.array([0.0, 0.5, 1.0]) * length
            values = self.frequency(np.array([self.control, middle[0], end[0]]), times)
            turns = length / 6 * (values[0] + 4 * values[1] + values[2])

            # Find the fb edges, then charge the substep with the PFD's mean current
            self.divider.mark, self.divider.level, self.divider.free_next = saved
            self.pfd = begin_state
            events = self._fb_events(self.phase, self.phase + turns, start, length, n)
            if self.fb_stopped:
                events = []
            if not any(rising for _, rising in events):
                break
            charge, moment, state = 0.0, start, begin_state
            for time, rising in events:
                charge += self._current(state) * (time - moment)
                moment = time
                if rising:
                    self._pfd(True)
                    state = self.pfd
            charge += self._current(state) * (start + length - moment)
            current = charge / length
        self.phase += turns
        self.control, self.bottom = end
        return events, turns

    def _level(self, extra, n):
        """fb level extra seconds after the cycle's end, without running the plant"""
        divider = self.divider
        if not (divider.on and not divider.held and divider.started):
            return False
        if not divider.dividing or self.fb_stopped:
            return False
        frequency = float(self.frequency(np.array([self.control]), np.array([self.time]))[0])
        phase = self.phase + frequency * extra
        level, mark = divider.level, divider.mark
        half = n // 2
        while True:
            target = mark if not level else mark - n + half
            if target > phase:
                return level
            level = not level
            if level:
                mark += n

    def step(self, controls, reference=True):
        """Run one reference cycle under the controls that the controller set at its edge.

        With reference False the reference has stopped: no refd edge, no pulse, and the
        early and late flags hold.
        """
        if controls.nsel not in range(5):
            raise PlantError(f"nsel {controls.nsel} lies outside 0 to 4")
        if controls.band not in range(model.BANDS) or controls.code not in range(model.CODES):
            raise PlantError(f"band {controls.band} or code {controls.code} lies outside 0 to 7")
        if controls.gear not in (0, 1):
            raise PlantError(f"gear {controls.gear} is not 0 or 1")
        n = controls.n
        coefficients, offset = self._grid(n)
        held = self.divider.on and self.divider.held
        self._edge_controls(controls, reference)
        held = held or (self.divider.on and self.divider.held)

        # Set UP on refd, unless the PFD is held with the counter, and pull the ring with the pulse
        if reference:
            self.pfd = 0 if self.pfd < 0 or held else 1
            if controls.inj_en and self.ring_on:
                self.phase += float(model.jump(coefficients, self.phase % 1.0)[0])

        # Run the substeps
        start_level = self.divider.level and self.divider.on and not self.fb_stopped
        events_all = []
        rises, falls, turns = [], [], 0.0
        for index in range(SUBSTEPS):
            events, taken = self._substep(index, n)
            turns += taken
            events_all.extend(events)
            for moment, rising in events:
                (rises if rising else falls).append(moment)
        frequency = turns / self.reference
        self.time += self.reference

        # Stop or restart the divider by its curves
        divider = self.divider
        if divider.on and not divider.held and divider.started and self.ring_on:
            dividing = model.divides(self.blocks.divider, controls.code, max(frequency, 1.0), divider.dividing)
            if divider.dividing and not dividing:
                period = self._free_period(n, controls.code)
                divider.free_next = self.time + (0.5 * period if np.isfinite(period) else 0.0)
                divider.level = False
            elif not divider.dividing and dividing:
                ahead = self.divider.free_next - self.time
                start = self.phase + frequency * (ahead if np.isfinite(ahead) and ahead > 0 else 0.0)
                divider.mark = math.ceil(start - offset) + offset
                divider.level = False
            divider.dividing = dividing

        # Sample fb at refd minus and plus the window
        feedback = math.nan
        if divider.on and not divider.held and divider.started and divider.dividing and frequency > 0 \
                and not self.fb_stopped:
            nearest = divider.mark if divider.level is False else divider.mark - n
            candidates = np.array([nearest - n, nearest, nearest + n])
            feedback = float(candidates[np.argmin(np.abs(candidates - self.phase))] - self.phase) / frequency
        if reference:
            level = start_level
            for moment, rising in events_all:
                if moment <= self.reference - WINDOW:
                    level = rising
            self.early = bool(level) and divider.on and not divider.held
            self.late = not self._level(WINDOW, n)
        return Cycle(rises, falls, self.early, self.late, frequency, self.control, feedback)
