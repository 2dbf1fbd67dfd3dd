"""Edge-by-edge model of the Nemtrak loop"""

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm
from scipy.optimize import brentq

from nemtrak.injection import evaluate_response

FREF = 75e6
MULTIPLIERS = (8, 10, 12, 14, 16)
PRESET = 0.85
BANDS = 8
CODES = 8
GEARS = ("acquisition", "tracking")
GAUSS_POINTS = 12
PHASE_GRID = 4000
LOOP_GRID = 3000
SETTLE_BAND = 2e-12
FINAL_CYCLES = 10
HELD_CYCLES = 50


# Fitted blocks, in SI units

@dataclass(frozen=True)
class Ring:
    controls: np.ndarray
    bands: np.ndarray
    reference_code: int
    code_shift: dict
    hold_shift: float
    settle: float


@dataclass(frozen=True)
class Injection:
    frequencies: np.ndarray
    coefficients: np.ndarray


@dataclass(frozen=True)
class Divider:
    frequencies: np.ndarray
    downward: np.ndarray
    upward: np.ndarray
    free_running: np.ndarray
    stretch: np.ndarray
    swing: float


@dataclass(frozen=True)
class Pump:
    up: tuple
    down: tuple
    standing: tuple
    leakage: float


@dataclass(frozen=True)
class Filter:
    resistance: float
    tracking_resistance: float
    c1: float
    c2: float
    preset_time: float


@dataclass(frozen=True)
class Blocks:
    corner: str
    vdd: float
    temp: float
    ring: Ring
    injection: Injection
    divider: Divider
    pump: Pump
    filter: Filter
    bias_startup: float
    fref: float = FREF
    notes: dict = field(default_factory=dict)
    alignment: float = 0.0


class ModelError(ValueError):
    pass


# Checks of the fitted blocks

def _finite(value, name):
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds nan or infinity")
    return array


def _positive(value, name):
    array = _finite(value, name)
    if np.any(array <= 0):
        raise ModelError(f"{name} must be positive")
    return array


def _rising(value, name, least=2):
    array = _finite(value, name)
    if array.ndim != 1 or array.size < least or np.any(np.diff(array) <= 0):
        raise ModelError(f"{name} must hold at least {least} values rising at every step")
    return array


def check_blocks(blocks):
    """Raise ModelError on a fitted block that the model cannot use"""
    # Check the ring
    ring = blocks.ring
    controls = _rising(ring.controls, "ring controls")
    bands = _positive(ring.bands, "ring bands")
    if bands.shape != (BANDS, controls.size):
        raise ModelError(f"ring bands have shape {bands.shape}, not {(BANDS, controls.size)}")
    for band, curve in enumerate(bands):
        if np.any(np.diff(curve) <= 0):
            raise ModelError(f"band {band} does not rise with vctrl at every point")
    if ring.reference_code not in range(CODES) or not set(ring.code_shift) <= set(range(CODES)):
        raise ModelError("ring codes must lie in 0 to 7")
    _finite(list(ring.code_shift.values()) + [ring.hold_shift], "ring shifts")
    if not _finite(ring.settle, "ring settling") >= 0:
        raise ModelError("ring settling time is negative")

    # Check the injection
    frequencies = _rising(blocks.injection.frequencies, "injection frequencies", least=1)
    coefficients = _finite(blocks.injection.coefficients, "injection coefficients")
    if coefficients.ndim != 2 or coefficients.shape[0] != frequencies.size or coefficients.shape[1] % 2 != 1 \
            or coefficients.shape[1] < 3:
        raise ModelError(f"injection coefficients have shape {coefficients.shape}")

    # Check the divider
    divider = blocks.divider
    points = _rising(divider.frequencies, "divider frequencies", least=1).size
    for name in ("downward", "upward"):
        curve = np.asarray(getattr(divider, name), dtype=float)
        if curve.shape != (CODES, points) or np.any(np.isinf(curve)) or np.any(curve <= 0):
            raise ModelError(f"divider {name} curves must be positive, nan or of shape {(CODES, points)}")
    if np.any(np.asarray(divider.upward) < np.asarray(divider.downward)):
        raise ModelError("divider upward curve lies below its downward curve")
    free = np.asarray(divider.free_running, dtype=float)
    stretch = np.asarray(divider.stretch, dtype=float)
    if free.shape != (CODES,) or np.any(np.isinf(free)) or np.any(free <= 0):
        raise ModelError("divider free-running frequencies must be positive or nan")
    if stretch.shape != (CODES,) or np.any(np.isnan(stretch)) or np.any(stretch <= 0):
        raise ModelError("divider stretch must be positive or infinite")
    _positive(divider.swing, "divider swing")

    # Check the pump and filter
    pump = blocks.pump
    for name, values in (("up", pump.up), ("down", pump.down), ("standing", pump.standing)):
        if len(values) != len(GEARS):
            raise ModelError(f"pump {name} needs one value per gear")
    _positive(list(pump.up) + list(pump.down), "pump currents")
    _finite(list(pump.standing) + [pump.leakage], "pump standing and leakage currents")
    loop_filter = blocks.filter
    _positive([loop_filter.resistance, loop_filter.tracking_resistance, loop_filter.c1, loop_filter.c2],
              "filter resistances and capacitances")
    _positive(blocks.fref, "reference frequency")
    _finite(blocks.alignment, "alignment offset")


def _multiplier(n):
    if n not in MULTIPLIERS:
        raise ModelError(f"N = {n} is not one of {MULTIPLIERS}")
    return n


def gear_index(gear):
    if gear not in GEARS:
        raise ModelError(f"gear {gear!r} is not one of {GEARS}")
    return GEARS.index(gear)


# Ring

def band_curve(ring, band):
    """Ring frequency against vctrl in one band, at the reference code with the divider running"""
    return PchipInterpolator(ring.controls, ring.bands[band], extrapolate=False)


def frequency_scale(ring, code=None, held=False):
    """Ratio of the ring's frequency at this code and divider state to its band curve"""
    code = ring.reference_code if code is None else code
    if code != ring.reference_code and code not in ring.code_shift:
        raise ModelError(f"no ring frequency shift is known for code {code}")
    shift = ring.code_shift.get(code, 0.0) if code != ring.reference_code else 0.0
    return (1 + shift) * ((1 + ring.hold_shift) if held else 1.0)


def _on_curve(curve, controls):
    frequencies = curve(controls)
    if np.any(np.isnan(frequencies)):
        raise ModelError(f"vctrl {np.max(controls):.4f} V or {np.min(controls):.4f} V lies outside the band curve")
    return frequencies


def ring_frequency(ring, band, control, code=None, held=False):
    return _on_curve(band_curve(ring, band), control) * frequency_scale(ring, code, held)


def ring_gain(ring, band, control, code=None):
    """Ring gain in Hz/V at a control voltage"""
    return float(band_curve(ring, band).derivative()(control)) * frequency_scale(ring, code)


def first_settled_edge(blocks, enable):
    """Index of the first reference edge at which a ring enabled at time enable has settled"""
    return int(np.ceil((enable + blocks.ring.settle) * blocks.fref))


def operating_point(blocks, n, code=None):
    """Band at the preset nearest n * fref in log, the control voltage for n * fref and the ring gain there"""
    check_blocks(blocks)
    ring = blocks.ring
    target = _multiplier(n) * blocks.fref
    scale = frequency_scale(ring, code)

    # Pick the band at the preset
    at_preset = np.array([band_curve(ring, band)(PRESET) for band in range(BANDS)]) * scale
    if np.any(np.isnan(at_preset)):
        raise ModelError(f"the preset {PRESET} V lies outside the band curves")
    band = int(np.argmin(np.abs(np.log(at_preset / target))))

    # Solve the band curve itself, so that the model runs exactly on target there
    curve = band_curve(ring, band)
    low, high = ring.controls[0], ring.controls[-1]
    if not curve(low) * scale <= target <= curve(high) * scale:
        raise ModelError(f"band {band} does not reach {target / 1e9:.4f} GHz")
    control = brentq(lambda level: float(curve(level)) * scale - target, low, high, xtol=1e-12)
    return {"band": band, "control": control, "gain": ring_gain(ring, band, control, code),
            "frequency": target}


# Injection

def response_coefficients(injection, frequency):
    """Phase-response coefficients at a ring frequency, linear between measured ones and held flat beyond"""
    columns = np.asarray(injection.coefficients, dtype=float).T
    return np.array([np.interp(frequency, injection.frequencies, column) for column in columns])


def jump(coefficients, phase):
    """Jump in ring cycles (positive advances the ring) of a pulse phase cycles after the ring's crossing"""
    return evaluate_response(coefficients, np.atleast_1d(phase))[0]


def lock_phase(coefficients):
    """Stable zero of the phase response, where the jump turns from advance to retard"""
    grid = np.linspace(0.0, 1.0, PHASE_GRID, endpoint=False)
    value = jump(coefficients, grid)
    stable = np.flatnonzero((value > 0) & (np.roll(value, -1) <= 0))
    if stable.size != 1:
        raise ModelError(f"the phase response has {stable.size} stable zeros, not one")
    start = grid[stable[0]]
    return brentq(lambda phase: jump(coefficients, phase)[0], start, start + 1 / PHASE_GRID, xtol=1e-12) % 1.0


def beta(blocks, frequency):
    """Injection strength at a ring frequency: minus the phase response's slope at its stable zero"""
    check_blocks(blocks)
    coefficients = response_coefficients(blocks.injection, frequency)
    _, slope = evaluate_response(coefficients, np.array([lock_phase(coefficients)]))
    if not -slope[0] > 0:
        raise ModelError("the phase response is flat at its stable zero")
    return float(-slope[0])


def held_lateness(blocks, n, drift):
    """Lateness (s) at which one pulse takes back drift, the seconds a free-running ring loses a reference cycle.

    Raises ModelError when the drift lies outside the injection's lock range.
    """
    check_blocks(blocks)
    period = 1 / (_multiplier(n) * blocks.fref)
    coefficients = response_coefficients(blocks.injection, n * blocks.fref)
    lock = lock_phase(coefficients)
    grid = lock + np.linspace(-0.5, 0.5, PHASE_GRID + 1)
    value = jump(coefficients, grid)

    # Walk from the stable zero out to the advance and retard peaks
    early = late = PHASE_GRID // 2
    while early > 0 and value[early - 1] > value[early]:
        early -= 1
    while late < grid.size - 1 and value[late + 1] < value[late]:
        late += 1
    wanted = drift / period
    if not value[late] <= wanted <= value[early]:
        raise ModelError(f"a drift of {drift * 1e12:.2f} ps a cycle lies outside the injection's lock range")
    phase = brentq(lambda phase: jump(coefficients, phase)[0] - wanted, grid[early], grid[late], xtol=1e-12)
    return (lock - phase) * period


# Divider

def divider_threshold(divider, code, frequency, upward=False):
    """Swing at which a code stops dividing (downward) or starts again (upward), infinite where it never divides"""
    curve = np.asarray(divider.upward if upward else divider.downward, dtype=float)[code]
    level = float(np.interp(frequency, divider.frequencies, curve))
    return level if np.isfinite(level) else np.inf


def divides(divider, code, frequency, dividing, swing=None):
    """Divider state for a ring at frequency: a dividing divider holds above its downward curve,
    and a failed one needs the upward curve to lock again"""
    swing = divider.swing if swing is None else swing
    return bool(swing >= divider_threshold(divider, code, frequency, upward=not dividing))


def divided_edges(blocks, code, frequency, duration, dividing=True, released=False, swing=None):
    """Rising edges of the divide-by-2 output over duration, and whether it divides at the end.

    The first edge comes half a ring period into the window, so that a window of whole
    reference cycles never splits an edge. A divider released from reset stretches its
    first period to its stretch in ring periods, and below its curve it runs at its own
    free-running frequency whatever the ring does.
    """
    check_blocks(blocks)
    divider = blocks.divider
    dividing = divides(divider, code, frequency, dividing, swing)
    start = 0.5 / frequency
    if dividing:
        period = 2 / frequency
        first = (divider.stretch[code] if released else 2.0) / frequency
        if not np.isfinite(first):
            return np.empty(0), dividing
        edges = np.concatenate(([start], start + first + period * np.arange(int(duration / period) + 1)))
    else:
        free = divider.free_running[code]
        if not np.isfinite(free):
            raise ModelError(f"code {code} fails at {frequency / 1e9:.4f} GHz and has no free-running frequency")
        edges = start + np.arange(int(duration * free) + 2) / free
    return edges[edges < duration], dividing


def feedback_count(blocks, n, code, frequency, cycles, dividing=True, released=False, swing=None):
    """fb edges in cycles reference cycles, and whether the divider divides at the end"""
    edges, dividing = divided_edges(blocks, code, frequency, cycles / blocks.fref, dividing, released, swing)
    return int(edges[::_multiplier(n) // 2].size), dividing


def release_slip(blocks, code):
    """Whole ring periods by which the first fb after a release comes late.

    The stretch is rounded to whole ring periods because fb is retimed on the ring's own clock.
    """
    stretch = blocks.divider.stretch[code]
    if not np.isfinite(stretch):
        raise ModelError(f"code {code} does not start after a release")
    return int(np.floor(stretch - 2.0 + 0.5))


# PFD, pump and filter

def pump_charge(blocks, gear, error):
    """Charge of one PFD event: UP for a late fb, DN for an early one, never on longer than a reference cycle"""
    index = gear_index(gear)
    width = min(abs(error), 1 / blocks.fref)
    return blocks.pump.up[index] * width if error > 0 else -blocks.pump.down[index] * width


def filter_resistance(blocks, gear):
    return (blocks.filter.resistance, blocks.filter.tracking_resistance)[gear_index(gear)]


def filter_matrix(blocks, gear):
    """State matrix of (vctrl, C1 node, current into vctrl), the current held between events"""
    resistance = filter_resistance(blocks, gear)
    c1, c2 = blocks.filter.c1, blocks.filter.c2
    return np.array([
        [-1 / (resistance * c2), 1 / (resistance * c2), 1 / c2],
        [1 / (resistance * c1), -1 / (resistance * c1), 0.0],
        [0.0, 0.0, 0.0],
    ])


def transition_and_integral(matrix, interval):
    """exp(A T) and the integral of exp(A s) over 0 to T, from one augmented exponential"""
    size = matrix.shape[0]
    augmented = np.zeros((2 * size, 2 * size))
    augmented[:size, :size] = matrix
    augmented[:size, size:] = np.eye(size)
    exponential = expm(augmented * interval)
    return exponential[:size, :size], exponential[:size, size:]


def charge_response(blocks, gear, cycles):
    """g_m, the integral of vctrl over cycle m after a unit charge on vctrl at the start of cycle 0 (V s/C)"""
    check_blocks(blocks)
    step, area = transition_and_integral(filter_matrix(blocks, gear)[:2, :2], 1 / blocks.fref)
    state = np.array([1 / blocks.filter.c2, 0.0])
    response = []
    for _ in range(cycles):
        response.append(area[0] @ state)
        state = step @ state
    return np.array(response)


def standby_drift(blocks, duration):
    """Change of vctrl over a standby of duration, with the pump off and the filter floating"""
    check_blocks(blocks)
    return blocks.pump.leakage * duration / (blocks.filter.c1 + blocks.filter.c2)


# Linear tracking loop

def loop_gain(blocks, n, gear="tracking", injection=True, code=None):
    """Function giving L(z) on the unit circle at frequencies (Hz).

    L(z) = Icp Tout Kvco G(z) / (z - (1 - beta)), where G(z), the sum of g_m z^-m, is
    summed in closed form as c Psi z (zI - Phi)^-1 b.
    """
    point = operating_point(blocks, n, code)
    index = gear_index(gear)
    current = 0.5 * (blocks.pump.up[index] + blocks.pump.down[index])
    strength = beta(blocks, point["frequency"]) if injection else 0.0
    interval = 1 / blocks.fref
    step, area = transition_and_integral(filter_matrix(blocks, gear)[:2, :2], interval)
    charge = np.array([1 / blocks.filter.c2, 0.0])
    scale = current * point["gain"] / point["frequency"]

    def gain(frequencies):
        z = np.exp(2j * np.pi * np.atleast_1d(frequencies) * interval)
        summed = np.array([value * (area[0] @ np.linalg.solve(value * np.eye(2) - step, charge)) for value in z])
        return scale * summed / (z - (1 - strength))
    return gain


def tracking_loop(blocks, n, gear="tracking", injection=True, code=None):
    """Bandwidth, phase margin and crossover of the linear tracking loop in a gear"""
    return loop_figures(loop_gain(blocks, n, gear, injection, code), blocks.fref)


def loop_figures(gain, fref):
    """Crossover and phase margin of L, and the closed-loop -3 dB bandwidth of L / (1 + L), below fref / 2.

    Where |L| crosses 1 more than once the crossover with the least margin is given.
    """
    grid = np.logspace(np.log10(fref) - 7, np.log10(fref / 2), LOOP_GRID)
    values = gain(grid)
    magnitude = np.abs(values)
    closed = np.abs(values / (1 + values))
    phase = np.unwrap(np.angle(values))
    phase -= 2 * np.pi * np.ceil(phase[0] / (2 * np.pi))

    # Find each crossover and its margin
    crossings = np.flatnonzero(np.diff(np.sign(magnitude - 1)) != 0)
    if crossings.size == 0:
        raise ModelError(f"|L| never crosses 1 below {fref / 2e6:.1f} MHz")
    margins = []
    for index in crossings:
        crossover = brentq(lambda frequency: abs(gain(frequency)[0]) - 1, grid[index], grid[index + 1])
        angle = np.angle(gain(crossover)[0])
        angle += 2 * np.pi * np.round((phase[index] - angle) / (2 * np.pi))
        margins.append((180 + np.degrees(angle), crossover))
    margin, crossover = min(margins)

    # Find the closed loop's first fall below -3 dB
    level = 1 / np.sqrt(2)
    below = np.flatnonzero(closed < level)
    if below.size == 0 or below[0] == 0:
        raise ModelError("the closed loop never falls through -3 dB below fref / 2")
    index = below[0]
    bandwidth = brentq(lambda frequency: abs(gain(frequency)[0] / (1 + gain(frequency)[0])) - level,
                       grid[index - 1], grid[index])
    return {"bandwidth": bandwidth, "phase_margin": float(margin), "crossover": crossover}


# Edge-by-edge run

def reference_delays(edges, steps):
    """Delay of each reference edge from (cycle, seconds) steps, each holding from its cycle on"""
    delays = np.zeros(edges)
    for cycle, size in steps or ():
        delays[int(cycle):] += size
    return delays


def _wrapped(error, interval):
    return (error + 0.5 * interval) % interval - 0.5 * interval


@dataclass
class LoopState:
    """The loop at a reference edge, before the pulse"""
    lateness: float
    control: float
    bottom: float
    dividing: bool = True
    slip: float = 0.0
    free_error: float = 0.0


class Loop:
    """The fitted blocks at one N, band, code and gear, stepped one reference edge at a time"""

    def __init__(self, blocks, n, band=None, code=None, gear="tracking", point=None):
        point = operating_point(blocks, n, code) if point is None else point
        if band is not None and band not in range(BANDS):
            raise ModelError(f"band {band} is not one of 0 to {BANDS - 1}")
        self.blocks = blocks
        self.n = n
        self.point = point
        self.band = point["band"] if band is None else band
        self.code = blocks.ring.reference_code if code is None else code
        self.gear = gear
        self.index = gear_index(gear)
        self.period = 1 / point["frequency"]
        self.curve = band_curve(blocks.ring, self.band)
        self.scale = frequency_scale(blocks.ring, self.code)
        self.coefficients = response_coefficients(blocks.injection, point["frequency"])
        self.lock = lock_phase(self.coefficients)
        self.matrix = filter_matrix(blocks, gear)
        self.nodes, self.weights = np.polynomial.legendre.leggauss(GAUSS_POINTS)
        self.transitions = {}

    def transition(self, interval):
        """Filter transition over the interval and to each Gauss point inside it"""
        if interval not in self.transitions:
            inside = [expm(self.matrix * 0.5 * interval * (1 + node)) for node in self.nodes]
            self.transitions[interval] = (expm(self.matrix * interval), np.array(inside))
        return self.transitions[interval]

    def edge(self, state, interval, injection=True, pump=True, disturbance=0.0):
        """Advance the state over one reference edge and the interval after it, and return
        fb minus refd, the pulse's correction, the pump's charge and the ring's mean frequency"""
        blocks, period = self.blocks, self.period

        # Compare fb with refd, and land the pump's charge on vctrl as an impulse, because the
        # pulse is far shorter than a reference cycle
        feedback = state.lateness + blocks.alignment + state.slip if state.dividing else state.free_error
        charge = pump_charge(blocks, self.gear, feedback) if pump else 0.0
        current = blocks.pump.standing[self.index] if pump else blocks.pump.leakage
        levels = np.array([state.control + charge / blocks.filter.c2, state.bottom, current])

        # Pull the ring toward the pulse
        correction = jump(self.coefficients, self.lock - state.lateness / period)[0] * period if injection else 0.0
        state.lateness -= correction

        # Run the ring free to the next edge on the filter's exact trajectory
        step, inside = self.transition(interval)
        turns = 0.5 * interval * self.weights @ _on_curve(self.curve, inside[:, 0, :] @ levels) * self.scale
        state.lateness += (self.n - turns) * period + disturbance
        state.control, state.bottom, _ = step @ levels
        frequency = turns / interval

        # Divide, or run free below the curve and come back a whole number of ring periods off.
        # Blocks fitted without a divider stand for a code that the bench has seen divide.
        if blocks.divider is None:
            dividing = True
        else:
            dividing = divides(blocks.divider, self.code, frequency, state.dividing)
        if state.dividing and not dividing:
            state.free_error = feedback
        if not state.dividing and dividing:
            state.slip = period * np.round((state.free_error - state.lateness - blocks.alignment) / period)
        if not dividing:
            free_period = (self.n // 2) / blocks.divider.free_running[self.code]
            if not np.isfinite(free_period):
                raise ModelError(f"code {self.code} fails and has no free-running frequency")
            state.free_error = _wrapped(state.free_error + free_period - interval, 1 / blocks.fref)
        state.dividing = dividing
        return {"feedback": feedback, "correction": correction, "charge": charge, "frequency": frequency}


def simulate(blocks, n, cycles, control=None, phase=0.0, steps=None, *, bottom=None, injection=True,
             gear="tracking", band=None, code=None, pump=True, dividing=True, disturbance=None, point=None):
    """Run the loop edge by edge for cycles reference cycles.

    control and bottom are the starting vctrl and C1 node (both the operating point's control
    by default), phase the ring's starting lateness (s), steps (cycle, seconds) pairs that delay
    every reference edge from that cycle on, and disturbance seconds added to the ring's
    lateness in each cycle. With the pump off the filter takes the standby leakage. point
    (band, control, gain and frequency) replaces the operating point of the band curves, for
    blocks fitted around that one point, whose other bands and divider are not measured.
    Returns arrays with one value a cycle, taken at the reference edge before the pulse.
    """
    loop = Loop(blocks, n, band, code, gear, point)
    control = loop.point["control"] if control is None else control
    state = LoopState(float(phase), control, control if bottom is None else bottom, dividing)
    disturbance = np.zeros(cycles) if disturbance is None else _finite(disturbance, "disturbance")
    if disturbance.shape != (cycles,):
        raise ModelError("disturbance needs one value a cycle")
    reference = 1 / blocks.fref
    delays = reference_delays(cycles + 1, steps)

    record = {name: [] for name in ("time", "phase_error", "control", "bottom", "feedback", "correction",
                                    "charge", "frequency", "dividing")}
    for cycle in range(cycles):
        record["time"].append(cycle * reference + delays[cycle])
        record["phase_error"].append(state.lateness)
        record["control"].append(state.control)
        record["bottom"].append(state.bottom)
        interval = reference + delays[cycle + 1] - delays[cycle]
        values = loop.edge(state, interval, injection, pump, disturbance[cycle])
        for name, value in values.items():
            record[name].append(value)
        record["dividing"].append(state.dividing)
    return {name: np.array(values) for name, values in record.items()}


def pull_in_cycles(blocks, n, offset=5e-3, cycles=300, tolerance=SETTLE_BAND, code=None):
    """Reference cycles that the tracking loop takes to pull in from a filter offset.

    The loop runs edge by edge in the tracking gear with injection, from the operating point
    with the ring on its ideal edge and both filter nodes offset volts above the operating
    point's control. The result is the first reference cycle, counted from 0, from which fb
    minus refd stays within tolerance of its final value, the mean over the last 10 cycles.
    A run raises ModelError when its ring slips a cycle (lateness beyond half a ring period),
    its divider stops dividing, or fb minus refd still moves by more than a tenth of the
    tolerance over the last 50 cycles.
    """
    point = operating_point(blocks, n, code)
    run = simulate(blocks, n, cycles, control=point["control"] + offset, code=code)
    if np.any(np.abs(run["phase_error"]) > 0.5 / point["frequency"]):
        raise ModelError(f"the ring slips a cycle in the pull-in from {offset * 1e3:.1f} mV")
    if not np.all(run["dividing"]):
        raise ModelError("the divider stops dividing in the pull-in")
    feedback = run["feedback"]
    final = np.mean(feedback[-FINAL_CYCLES:])
    tail = feedback[-HELD_CYCLES:]
    if tail.max() - tail.min() > 0.1 * tolerance:
        raise ModelError(f"the pull-in from {offset * 1e3:.1f} mV has not settled in {cycles} cycles")
    outside = np.flatnonzero(np.abs(feedback - final) > tolerance)
    return 0 if outside.size == 0 else int(outside[-1]) + 1
