"""Model bench: block fits at the corner and the tracking loop"""

import math
import sys
from dataclasses import replace

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from nemtrak import decks, injection, measure, model, phase_noise, random_jitter, sensitivity
from nemtrak import model_decks as md
from nemtrak.decks import TREF, cpu_minutes
from nemtrak.measure import MeasurementError, tagged_value
from nemtrak.spice import Setting, SimulationError, run
from nemtrak.startup import run_startup

PRESET = model.PRESET
MULTIPLIERS = model.MULTIPLIERS
SETTLE_TOLERANCE = 5e-4
STARTUP_TOLERANCE = 0.01
STARTUP_WINDOW = 20e-9
PRESET_BAND = 0.01
STRETCH_PERIODS = 4
CHARGE_LEAD = 2.5e-9
FILTER_RESIDUAL = 0.05
PULL_OFFSET = 5e-3
# Divider output edges must pass 0.1 V differential, as in the divider bench
OUTPUT_THRESHOLD = 0.1


# Ring

def window_frequencies(edges, windows, least=4):
    """Mean frequency of the edges inside each (start, stop) window"""
    edges = np.asarray(edges, dtype=float)
    found = []
    for start, stop in windows:
        inside = measure.in_window(edges, start, stop)
        if inside.size < least:
            raise MeasurementError(f"{inside.size} ring edges in {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(found)


def band_table(measured, bands=model.BANDS, controls=md.CONTROLS):
    """Frequencies as an array of bands by controls from a mapping (band, control) -> Hz.

    Every curve must rise with control, and every band must run slower than the one below it.
    """
    table = np.full((bands, len(controls)), np.nan)
    for (band, control), frequency in measured.items():
        table[band, controls.index(control)] = frequency
    if np.isnan(table).any():
        missing = [(band, controls[k]) for band, k in zip(*np.nonzero(np.isnan(table)))]
        raise MeasurementError(f"no frequency for band and control {missing}")
    if np.any(np.diff(table, axis=1) <= 0):
        raise MeasurementError("a band's frequency does not rise with control")
    if np.any(np.diff(table, axis=0) >= 0):
        raise MeasurementError("a band does not run slower than the band below it")
    return table


def operating_choice(controls, table, frequency, preset=PRESET):
    """Band whose preset frequency is nearest in log, and the control and gain for frequency on it"""
    controls = np.asarray(controls, dtype=float)
    at_preset = np.array([float(PchipInterpolator(controls, row)(preset)) for row in table])
    band = int(np.argmin(np.abs(np.log(at_preset / frequency))))
    row = table[band]
    if not row[0] <= frequency <= row[-1]:
        raise MeasurementError(f"{frequency / 1e9:.3f} GHz lies outside band {band}'s "
                               f"{row[0] / 1e9:.3f} to {row[-1] / 1e9:.3f} GHz")
    inverse = PchipInterpolator(row, controls)
    return band, float(inverse(frequency)), 1 / float(inverse.derivative()(frequency))


def fractional_shift(frequency, reference):
    if not reference > 0 or not frequency > 0:
        raise MeasurementError(f"frequencies {frequency} and {reference} must be positive")
    return frequency / reference - 1


def restart_stretch(divided, release, ring_period, stop=math.inf, periods=STRETCH_PERIODS):
    """Longest of the first divided periods after a release, in ring periods; inf if fewer come
    before stop"""
    if not ring_period > 0:
        raise MeasurementError("ring period must be positive")
    after = np.sort(np.asarray(divided, dtype=float))
    after = after[(after > release) & (after < stop)]
    if after.size < periods + 1:
        return math.inf
    return float(np.max(np.diff(after[:periods + 1]))) / ring_period


def peak_swing(signal):
    signal = np.asarray(signal, dtype=float)
    if signal.size < 2 or not np.all(np.isfinite(signal)):
        raise MeasurementError("no swing in an empty or garbled record")
    return 0.5 * float(signal.max() - signal.min())


def cut(vectors, start, stop):
    """The vectors inside [start, stop]"""
    keep = (vectors["time"] >= start) & (vectors["time"] <= stop)
    return {name: values[keep] for name, values in vectors.items()}


# Injection

def injection_record(vectors, first):
    """Free-running frequency before the test pulses, the test pulses' centres, and the phase and
    jump of each pulse with undisturbed ring edges either side"""
    time = vectors["time"]
    half = 0.5 * float(np.mean(vectors["v(vdd)"]))
    edges = ring_edges(vectors)
    starts, stops = injection.pulse_centres(time, vectors["v(xcore.inj)"], half)
    tests = starts > first - 0.5e-9
    if np.count_nonzero(tests) < 3:
        raise MeasurementError(f"{np.count_nonzero(tests)} test pulses")
    # Leave out the edge next to the first test pulse, which the pulse may already move
    free = measure.in_window(edges, starts[~tests][-1] if np.any(~tests) else None, starts[tests][0])[-8:-1]
    if free.size < 4:
        raise MeasurementError("ring not running before the first test pulse")
    frequency = (free.size - 1) / (free[-1] - free[0])
    phases, jumps = injection.phase_jumps(edges, starts[tests], stops[tests])
    return frequency, edges, 0.5 * (starts[tests] + stops[tests]), phases, jumps


def phase_drift(edges, centres, planned):
    """Mean phase, in cycles, by which each test pulse lands later in the ring's cycle than the one
    before it, beyond the planned frequency's spacing: the ring's own count of cycles between
    pulses against the plan's"""
    count = np.interp(centres, edges, np.arange(edges.size))
    return float(np.mean(np.diff(count) - np.diff(centres) * planned))


def injection_fit(frequency, phases, jumps, harmonics=5):
    """Free-running frequency, Fourier coefficients of the phase response, and the response's
    (advance, retard, beta, lock phase)"""
    figures = injection.phase_response(phases, jumps, harmonics)
    coefficients, _ = injection.fit_response(phases, jumps, harmonics)
    return frequency, coefficients, figures


# Divider

def sweep_thresholds(down_levels, down_states, up_levels, up_states):
    """Downward and upward sensitivity of one sweep pair, nan where the divider never divides"""
    downward = sensitivity.downward_sensitivity(down_levels, down_states)
    upward = sensitivity.upward_sensitivity(up_levels, up_states)
    downward = math.nan if downward is None else downward
    upward = math.nan if upward is None else upward
    if math.isfinite(upward) and math.isfinite(downward) and upward < downward:
        upward = downward
    return downward, upward


def free_running(edges, window, least=3):
    """Frequency of the divider's output edges in the window, nan with too few"""
    inside = measure.in_window(edges, *window)
    if inside.size < least:
        return math.nan
    return (inside.size - 1) / (inside[-1] - inside[0])


# Pump

def cycle_charges(time, current, edges, lead=CHARGE_LEAD):
    """Charge of the current from lead before each edge to lead before the next"""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for start, stop in zip(np.asarray(edges[:-1]) - lead, np.asarray(edges[1:]) - lead):
        if start < time[0] or stop > time[-1]:
            raise MeasurementError(f"cycle {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the record")
        inside = (time > start) & (time < stop)
        moments = np.concatenate(([start], time[inside], [stop]))
        charges.append(np.trapezoid(np.interp(moments, time, current), moments))
    return np.array(charges)


def repeated_cycles(scheduled, skip=2):
    """Cycles that repeat the offset of the cycle before, after the first skip cycles.

    The pump's charge in the first cycle at a new offset still carries the recovery from the
    step, so only the repeats are judged.
    """
    scheduled = np.asarray(scheduled, dtype=float)
    keep = np.zeros(scheduled.size, dtype=bool)
    keep[1:] = scheduled[1:] == scheduled[:-1]
    keep[:skip] = False
    return keep


def pump_currents(offsets, charges, scheduled, period=TREF):
    """UP and DN current magnitudes and the standing current of one gear.

    offsets are the measured fb-to-refd offsets (positive when fb lags), charges the charge into
    the filter in each cycle, scheduled the planned offsets, which group the cycles. The UP
    current is the slope of charge against offset over cycles at zero and later fb, DN over zero
    and earlier fb. The standing current is the mean charge at zero offset over the period.
    """
    offsets, charges, scheduled = (np.asarray(values, dtype=float) for values in (offsets, charges, scheduled))
    if not offsets.shape == charges.shape == scheduled.shape or offsets.size == 0:
        raise MeasurementError("offsets, charges and schedule differ in length")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(charges)):
        raise MeasurementError("garbled offsets or charges")
    slopes = []
    for side in (scheduled >= 0, scheduled <= 0):
        if len(set(scheduled[side])) < 2:
            raise MeasurementError("each side needs zero and one other offset")
        slopes.append(np.polyfit(offsets[side], charges[side], 1)[0])
    zero = scheduled == 0
    return slopes[0], slopes[1], float(np.mean(charges[zero])) / period


# Filter

def filter_admittance(frequency, resistance, c1, c2, shunt=0.0):
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    return shunt + omega * c2 + 1 / (resistance + 1 / (omega * c1))


def fit_filter(frequency, admittance, tolerance=FILTER_RESIDUAL):
    """R, C1, C2 and a shunt conductance fitted to the admittance at vctrl, with the fit's rms
    relative error"""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 6 or frequency.shape != admittance.shape or not np.all(np.isfinite(admittance)):
        raise MeasurementError("filter admittance needs at least six finite points")
    omega = 2 * np.pi * frequency
    c2 = admittance.imag[-1] / omega[-1]
    total = admittance.imag[0] / omega[0]
    if not total > 2 * c2 > 0:
        raise MeasurementError("the admittance does not look like a filter at vctrl")
    series = 1 / (admittance - 1j * omega * c2)
    middle = np.argmin(np.abs(omega - 1 / np.sqrt(np.abs(series.real).mean() * (total - c2) * c2 + 1e-30)))
    guess = np.log([max(series.real[middle], 1.0), total - c2, c2, max(admittance.real[0], 1e-12)])

    def residual(values):
        model_values = filter_admittance(frequency, *np.exp(values))
        error = (model_values - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    result = least_squares(residual, guess, x_scale=1.0)
    error = float(np.sqrt(np.mean(residual(result.x) ** 2)))
    if error > tolerance:
        raise MeasurementError(f"filter fit departs {error:.3f} from the admittance")
    resistance, c1, c2, shunt = np.exp(result.x)
    return resistance, c1, c2, shunt, error


# Start-up and preset

def windowed(time, values, width):
    """Means of values over consecutive windows of the given width, and the windows' ends.

    Averaging removes the trapezoidal rule's alternating ringing on branch currents.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    ends = np.arange(time[0] + width, time[-1] + width / 2, width)
    means = []
    for stop in ends:
        start = stop - width
        inside = (time > start) & (time < stop)
        moments = np.concatenate(([start], time[inside], [stop]))
        means.append(np.trapezoid(np.interp(moments, time, values), moments) / width)
    return ends, np.array(means)


def settle_time(time, traces, tolerance, width=STARTUP_WINDOW, start=None):
    """Time from start until every trace's window means stay within tolerance of its final value.

    The final value is the mean of the last fifth of the record, where every trace must already
    hold within half the tolerance.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 10 or np.any(np.diff(time) <= 0):
        raise MeasurementError("settling needs a rising time axis")
    start = time[0] if start is None else start
    latest = start
    for trace in traces:
        ends, means = windowed(time, trace, width)
        tail = ends >= time[0] + 0.8 * (time[-1] - time[0])
        final = means[tail].mean()
        if not final or not np.all(np.isfinite(means)):
            raise MeasurementError("a trace settles at zero or is garbled")
        deviation = np.abs(means / final - 1)
        if np.any(deviation[tail] > tolerance / 2):
            raise MeasurementError("a trace is still moving at the end of the record")
        outside = np.flatnonzero(deviation > tolerance)
        if outside.size:
            latest = max(latest, ends[outside[-1]])
    return latest - start


# Runs

def ring_edges(vectors):
    return measure.crossings(vectors["time"], vectors["v(xcore.ringp)"] - vectors["v(xcore.ringn)"], 0.0)


def simulate(setting, text, tag):
    """Run a deck and read its record tag.txt"""
    run(text, setting.folder, tag)
    return measure.read_vectors(setting.folder / f"{tag}.txt")


def read_columns(path, width):
    """A numeric table of the given width below a header line"""
    time, values, _ = measure.read_wrdata(path)
    if values.shape[1] != width - 1:
        raise MeasurementError(f"{path}: {values.shape[1] + 1} columns, expected {width}")
    return time, values


def measure_bands(setting, ring):
    """Every band at every control, one run a control and band group"""
    known = {}
    order = sorted(md.CONTROLS, key=lambda control: abs(control - PRESET))
    for control in order:
        for group in md.BAND_GROUPS:
            starts, stops, windows, step = md.band_plan(group, control, known)
            tag = f"bands_{int(round(control * 100))}_{group[0]}"
            vectors = simulate(setting, md.band_deck(setting, ring, group, control, starts, stops, step, tag), tag)
            frequencies = window_frequencies(ring_edges(vectors), windows, least=md.JUDGED_CYCLES + 1)
            for band, frequency in zip(group, frequencies):
                known[(band, control)] = frequency
                print(f"band {band} at {control:.2f} V: {frequency / 1e9:.5f} GHz", flush=True)
            print(f"cpu {cpu_minutes():.2f} min", flush=True)
    return known


def measure_enable(setting, ring, band, control):
    """Time from ring enable until the ring stays within SETTLE_TOLERANCE of its final frequency"""
    tag = "enable"
    vectors = simulate(setting, md.enable_deck(setting, ring, band, control, ring_step(), tag), tag)
    half = 0.5 * float(np.mean(vectors["v(vdd)"]))
    enable = measure.crossings(vectors["time"], vectors["v(ring_en)"], half)
    if enable.size != 1:
        raise MeasurementError(f"ring_en rises {enable.size} times")
    settle, _ = injection.settling_time(vectors["time"], vectors["v(xcore.ringp)"] - vectors["v(xcore.ringn)"],
                                        enable[0], 0.0, SETTLE_TOLERANCE, final=md.ENABLE_FINAL)
    return settle


def ring_step():
    return 1 / (md.STEPS_PER_CYCLE * 1.2e9 * (1 + md.MEASURED_MARGIN))


def measure_injection(setting, ring, band, control, frequency):
    """Free-running frequency, phase-response coefficients and figures at one frequency.

    Each pulse moves the ring's phase for good, and the ring may run off the planned frequency,
    so the pulses' phases drift from the plan by the same amount each pulse. Where that leaves
    part of the cycle unsampled, a second run places its pulses with the first run's drift taken
    out, and the fit holds the pulses of both runs.
    """
    tag = f"inject_{int(round(frequency / 1e6))}"
    vectors = simulate(setting, md.inject_deck(setting, ring, band, control, frequency, tag), tag)
    _, first, _ = md.inject_plan(frequency)
    free_running, edges, centres, phases, jumps = injection_record(vectors, first)
    gap = injection.widest_gap(phases)
    if gap > injection.GAP_LIMIT:
        drift = phase_drift(edges, centres, frequency)
        print(f"injection at {frequency / 1e9:.2f} GHz: pulses leave {gap:.3f} cycles unsampled and "
              f"drift {drift:+.4f} cycles a pulse; running again with the drift taken out", flush=True)
        again = f"{tag}_again"
        vectors = simulate(setting, md.inject_deck(setting, ring, band, control, frequency, again, drift), again)
        _, _, _, more_phases, more_jumps = injection_record(vectors, first)
        phases, jumps = np.concatenate((phases, more_phases)), np.concatenate((jumps, more_jumps))
    return injection_fit(free_running, phases, jumps)


def measure_codes(setting, ring, band, control, frequency):
    """Ring frequency at each divider code and with the divider held, its swing and common mode"""
    tag = "codes"
    run(md.codes_deck(setting, ring, band, control, frequency, tag), setting.folder, tag)
    states, _, window = md.code_plan(frequency)
    found = {}
    for index, state in enumerate(states):
        vectors = measure.read_vectors(setting.folder / f"{tag}_{index}.txt")
        found[state] = window_frequencies(ring_edges(vectors), [window], least=md.JUDGED_CYCLES + 1)[0]
        if state == (md.REFERENCE_CODE, False):
            judged = cut(vectors, *window)
    running = found[(md.REFERENCE_CODE, False)]
    return {
        "running": running,
        "hold_shift": fractional_shift(found[(md.REFERENCE_CODE, True)], running),
        "code_shift": {code: fractional_shift(found[(code, False)], running) for code in range(decks.CODES)},
        "swing": peak_swing(judged["v(xcore.ringp)"] - judged["v(xcore.ringn)"]),
        "common_mode": 0.5 * float(np.mean(judged["v(xcore.ringp)"] + judged["v(xcore.ringn)"])),
    }


def measure_divider(setting, frequency, swing, common_mode):
    """Downward and upward sensitivity of every code, and each code's free-running frequency
    and first periods after its release"""
    tag = f"divider_{int(round(frequency / 1e6))}"
    free_run = frequency == md.FREE_RUN_FREQUENCY
    run(md.divider_deck(setting, frequency, swing, common_mode, tag), setting.folder, tag)
    steps, down_windows, up_windows, free_window, _ = md.divider_plan(frequency, swing, free_run)
    down_levels, up_levels = md.divider_levels()
    downward, upward, free, stretch = [], [], [], []
    for code in range(decks.CODES):
        time, output = sensitivity.read_waveform(setting.folder / f"{tag}_code{code}.txt")
        edges = sensitivity.crossings(time, output, OUTPUT_THRESHOLD)
        down_states = sensitivity.classify_windows(edges, down_windows, 1 / frequency)
        up_states = sensitivity.classify_windows(edges, up_windows, 1 / frequency)
        low, high = sweep_thresholds(down_levels, down_states, up_levels, up_states)
        downward.append(low)
        upward.append(high)
        free.append(free_running(edges, free_window) if free_run else math.nan)
        # Judge the first periods at the ring's swing only, before the sweep raises the amplitude
        stretch.append(restart_stretch(edges, md.DIVIDER_RESET, 1 / frequency, stop=steps[1][0]))
        print(f"divider code {code} at {frequency / 1e9:.2f} GHz: downward {low:.4f} V, upward {high:.4f} V, "
              f"longest of the first periods {stretch[-1]:.2f} ring periods"
              + (f", free-running {free[-1] / 1e9:.4f} GHz" if free_run else ""), flush=True)
    return np.array(downward), np.array(upward), np.array(free), np.array(stretch)


def measure_pump(setting, control):
    """UP, DN and standing current in (acquisition, tracking)"""
    tag = "pump"
    run(md.pump_deck(setting, control, tag), setting.folder, tag)
    offsets, _ = md.pump_plan()
    scheduled = np.array(offsets)
    found = []
    for gear in (0, 1):
        vectors = measure.read_vectors(setting.folder / f"{tag}_gear{gear}.txt")
        time = vectors["time"]
        half = 0.5 * float(np.mean(vectors["v(vdd)"]))
        refd = measure.crossings(time, vectors["v(refd)"], half)
        if refd.size != scheduled.size + 1:
            raise MeasurementError(f"{refd.size} refd edges for {scheduled.size} cycles")
        measured = measure.phase_errors(refd[:-1], measure.crossings(time, vectors["v(fb)"], half))
        charges = cycle_charges(time, vectors["i(vmeter)"], refd)
        keep = repeated_cycles(scheduled)
        found.append(pump_currents(measured[keep], charges[keep], scheduled[keep]))
    return tuple(tuple(value[index] for value in found) for index in range(3))


def measure_filter(setting, controls):
    """Standby leakage into vctrl, and R, C1 and C2 in both gears at each control"""
    tag = "filter"
    log = run(md.filter_deck(setting, controls, tag), setting.folder, tag)
    leakage = tagged_value(log, "model_leakage")
    fits = {}
    for index, control in enumerate(controls):
        for gear in (0, 1):
            frequency, values = read_columns(setting.folder / f"{tag}_{index}_gear{gear}.txt", 3)
            fits[(control, gear)] = fit_filter(frequency, 1 / (values[:, 0] + 1j * values[:, 1]))
    return leakage, fits


def measure_startup(setting):
    tag = "startup"
    vectors = simulate(setting, md.startup_deck(setting, tag), tag)
    meters = [vectors[f"i(vmeter_{name})"] for name in md.BIAS_OUTPUTS]
    startup = settle_time(vectors["time"], meters, STARTUP_TOLERANCE)
    preset = measure.read_vectors(setting.folder / f"{tag}_preset.txt")
    time = preset["time"]
    final = float(np.mean(preset["v(vpreset)"][time >= 0.9 * time[-1]]))
    nodes = (preset["v(vctrl)"], preset["v(vctrl)"] - preset["v(xlf.c1_bottom)"])
    return startup, measure.preset_time(time, nodes, final, PRESET_BAND) - md.PRESET_ON


# Model

def over_multipliers(values, pick):
    """pick (min or max) of a figure over every N, or None when one N has none"""
    if any(values.get(n) is None or not math.isfinite(values[n]) for n in MULTIPLIERS):
        return None
    return pick(values[n] for n in MULTIPLIERS)


def loop_figures(blocks, tracking_resistances):
    """Operating point, tracking loop and pull-in at each N, with the filter's tracking
    resistance measured at that N's control voltage"""
    found = {}
    for n in MULTIPLIERS:
        fitted = replace(blocks, filter=replace(blocks.filter, tracking_resistance=tracking_resistances[n]))
        try:
            point = model.operating_point(fitted, n)
            loop = model.tracking_loop(fitted, n, gear="tracking")
            pulls = [model.pull_in_cycles(fitted, n, offset=sign * PULL_OFFSET) for sign in (1, -1)]
        except model.ModelError as error:
            print(f"model at N = {n}: {error}", file=sys.stderr, flush=True)
            continue
        found[n] = {"point": point, "loop": loop, "pull_in": max(pulls)}
        print(f"multiplier {n}: band {point['band']}, {point['control']:.4f} V, {point['gain'] / 1e6:.1f} MHz/V, "
              f"bandwidth {loop['bandwidth'] / 1e6:.3f} MHz, margin {loop['phase_margin']:.1f} deg, "
              f"pull-in {pulls[0]} and {pulls[1]} cycles", flush=True)
    return found


def model_rows(found):
    """The figures that the tracking-loop and pull-in rows judge, worst over N"""
    bandwidths = {n: found[n]["loop"]["bandwidth"] / 1e6 for n in found}
    margins = {n: found[n]["loop"]["phase_margin"] for n in found}
    pulls = {n: found[n]["pull_in"] for n in found}
    rows = {"ftl_bw_min_mhz": over_multipliers(bandwidths, min),
            "ftl_bw_max_mhz": over_multipliers(bandwidths, max),
            "ftl_pm_min_deg": over_multipliers(margins, min),
            "pullin_cycles": over_multipliers(pulls, max)}
    return {name: value for name, value in rows.items() if value is not None}


def startup_rows(found):
    """Cold start and relock in us, worst over N, and the code that calibration kept at 1.2 GHz"""
    rows = {}
    for name in ("cold_start", "relock"):
        times = {n: found[n][name] * 1e6 for n in found if found[n].get(name) is not None}
        rows[f"{name}_us"] = over_multipliers(times, max)
    rows["code_1g2_model"] = found.get(16, {}).get("code")
    return {name: value for name, value in rows.items() if value is not None}


# Bench

def attempt(label, function, *arguments):
    """A part's result, or None when its records cannot give it; a failed simulation propagates"""
    try:
        return function(*arguments)
    except (MeasurementError, sensitivity.SensitivityError, phase_noise.NoiseError) as error:
        print(f"{label} not measured: {error}", file=sys.stderr, flush=True)
        return None


def main():
    try:
        setting = Setting()
        ring = decks.ring_level((setting.root / "build" / "nemtrak_core.spice").read_text())
        table = band_table(measure_bands(setting, ring))
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    try:
        figures = run_blocks(setting, ring, table)
    except (SimulationError, MeasurementError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_min"] = cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def run_blocks(setting, ring, table):
    """Measure every block at the points that the band curves give, fit the model and run it"""
    figures = {}
    choices = {}
    for n in MULTIPLIERS:
        choice = attempt(f"operating point at N = {n}", operating_choice, md.CONTROLS, table, n * model.FREF)
        if choice is not None:
            choices[n] = choice
    if 16 not in choices or 8 not in choices:
        raise MeasurementError("no operating point at 0.6 or 1.2 GHz")

    # Ring from standby, injection at 0.6 and 1.2 GHz, and the ring at each divider code
    settle = attempt("ring settling after enable", measure_enable, setting, ring, *choices[16][:2])
    if settle is not None:
        figures["ring_settle_ns"] = settle * 1e9
    fits = {n: attempt(f"injection at N = {n}", measure_injection, setting, ring, *choices[n][:2], n * model.FREF)
            for n in (8, 16)}
    responses = []
    for n in (8, 16):
        if fits[n] is not None:
            frequency, coefficients, (advance, retard, strength, _) = fits[n]
            label = f"{int(round(n * model.FREF / 1e6))}mhz"
            figures[f"beta_{label}"] = strength
            figures[f"inject_advance_{label}_cycles"] = advance
            figures[f"inject_retard_{label}_cycles"] = retard
            responses.append((frequency, coefficients))
    ring_point = attempt("ring at each divider code", measure_codes, setting, ring, *choices[16][:2], 16 * model.FREF)
    if ring_point is not None:
        figures["hold_shift_ppm"] = ring_point["hold_shift"] * 1e6
        figures["ring_swing_v"] = ring_point["swing"]
        for code, shift in ring_point["code_shift"].items():
            if code != md.REFERENCE_CODE:
                figures[f"code_shift_c{code}_ppm"] = shift * 1e6
    print(f"cpu {cpu_minutes():.2f} min", flush=True)

    # Divider from a sine at the ring's own swing and common mode
    divider = None
    if ring_point is not None:
        curves = [attempt(f"divider at {frequency / 1e9:.1f} GHz", measure_divider, setting, frequency,
                          ring_point["swing"], ring_point["common_mode"]) for frequency in md.DIVIDER_FREQUENCIES]
        if all(curve is not None for curve in curves):
            top = md.DIVIDER_FREQUENCIES.index(md.FREE_RUN_FREQUENCY)
            downward = np.column_stack([curve[0] for curve in curves])
            upward = np.column_stack([curve[1] for curve in curves])
            free, stretch = curves[top][2], curves[top][3]
            divider = model.Divider(np.array(md.DIVIDER_FREQUENCIES), downward, upward, free, stretch,
                                    ring_point["swing"])
            for code in range(decks.CODES):
                if math.isfinite(downward[code, top]):
                    figures[f"div_down_c{code}_v"] = downward[code, top]
                if math.isfinite(stretch[code]):
                    figures[f"div_stretch_c{code}"] = stretch[code]
                if math.isfinite(free[code]):
                    figures[f"div_free_c{code}_ghz"] = free[code] / 1e9
        print(f"cpu {cpu_minutes():.2f} min", flush=True)

    # Pump, filter and bias
    pump = attempt("pump", measure_pump, setting, choices[16][1])
    if pump is not None:
        up, down, standing = pump
        for index, gear in enumerate(("acq", "track")):
            figures[f"pump_up_{gear}_ua"] = up[index] * 1e6
            figures[f"pump_down_{gear}_ua"] = down[index] * 1e6
            figures[f"pump_standing_{gear}_na"] = standing[index] * 1e9
    controls = {n: choice[1] for n, choice in choices.items()}
    measured = attempt("filter", measure_filter, setting, [controls[n] for n in sorted(controls)])
    startup = attempt("bias start-up and preset", measure_startup, setting)
    print(f"cpu {cpu_minutes():.2f} min", flush=True)
    if measured is not None:
        leakage, parts = measured
        acquisition, tracking = parts[(controls[16], 0)], parts[(controls[16], 1)]
        figures["vctrl_leakage_na"] = leakage * 1e9
        figures["filter_r_acq_kohm"] = acquisition[0] / 1e3
        figures["filter_r_track_kohm"] = tracking[0] / 1e3
        figures["filter_c1_pf"] = acquisition[1] * 1e12
        figures["filter_c2_pf"] = acquisition[2] * 1e12
        for n in sorted(controls):
            figures[f"filter_r_track_n{n}_kohm"] = parts[(controls[n], 1)][0] / 1e3
    if startup is not None:
        figures["bias_startup_us"] = startup[0] * 1e6
        figures["preset_us"] = startup[1] * 1e6

    # Fit and run the model
    if len(responses) < 2 or any(part is None for part in (ring_point, divider, pump, measured, startup)) \
            or len(controls) < len(MULTIPLIERS):
        print("model not run: a block is missing", file=sys.stderr, flush=True)
        return figures
    blocks = model.Blocks(
        corner=setting.corner, vdd=setting.vdd, temp=setting.temp,
        ring=model.Ring(np.array(md.CONTROLS), table, md.REFERENCE_CODE, ring_point["code_shift"],
                        ring_point["hold_shift"], math.nan if settle is None else settle),
        injection=model.Injection(np.array([item[0] for item in responses]),
                                  np.vstack([item[1] for item in responses])),
        divider=divider,
        pump=model.Pump(tuple(up), tuple(down), tuple(standing), leakage),
        filter=model.Filter(acquisition[0], tracking[0], acquisition[1], acquisition[2], startup[1]),
        bias_startup=startup[0],
        notes={"running_1g2": ring_point["running"], "common_mode": ring_point["common_mode"]},
    )
    if settle is None:
        try:
            model.check_blocks(blocks)
        except model.ModelError:
            # The tracking loop and the pull-in never read the ring's settling, so where the ring has
            # not settled within the enable run, the run's length stands in for it there. The relock,
            # which turns injection on 93 ns after the ring, is then not printed. The cold start is,
            # as it counts nothing until 1 us after the ring's enable.
            blocks = replace(blocks, ring=replace(blocks.ring, settle=md.ENABLE_RUN))
    resistances = {n: parts[(controls[n], 1)][0] for n in MULTIPLIERS}
    found = loop_figures(blocks, resistances)
    for n, values in found.items():
        figures[f"ring_band_n{n}"] = values["point"]["band"]
        figures[f"ring_control_n{n}_v"] = values["point"]["control"]
        figures[f"ring_gain_n{n}_mhz_per_v"] = values["point"]["gain"] / 1e6
        figures[f"ftl_bw_n{n}_mhz"] = values["loop"]["bandwidth"] / 1e6
        figures[f"ftl_pm_n{n}_deg"] = values["loop"]["phase_margin"]
        figures[f"pullin_n{n}_cycles"] = values["pull_in"]
    figures.update(model_rows(found))

    # Controller's own sequence on Icarus against the fitted blocks
    starts, spent = run_startup(blocks, resistances, setting.folder, settled=settle is not None)
    figures.update(startup_rows(starts))
    if spent is not None:
        figures["startup_cpu_min"] = spent

    # Random jitter at the typical corner alone
    if nominal(setting):
        found = attempt("random jitter", random_jitter.estimate, setting, blocks,
                        (setting.folder / "inject_1200.sp").read_text())
        if found is not None:
            figures.update(found)
    return figures


def nominal(setting):
    return setting.corner == "tt" and math.isclose(setting.temp, 27) and math.isclose(setting.vdd, 1.8)


if __name__ == "__main__":
    sys.exit(main())
