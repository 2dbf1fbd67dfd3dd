"""Closed-loop bench on transistors"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from nemtrak import alignment, measure, model, sensitivity, step_model
from nemtrak.decks import (CORE_PORTS, FIRST_EDGE, N, STEP, TARGET, TREF, cpu_minutes, deck,
                           divider_hold_shift, fixed_levels, free_run_corrections, level_sources, presets,
                           pulse_train, pwl_source)
from nemtrak.spice import Setting, SimulationError, run, timed_run

REFERENCE_SHIFT = 200e-12
INJECTION_CYCLES = 7
CYCLES = 40
LAST = 10
# The record runs past the last judged cycle to hold the pulse that ends cycle 40
TAIL = 1.5e-9
SKIPPED_PERIODS = 3
FIRST_CYCLES = (1, 5)
DRIFT_CYCLES = ((31, 35), (36, 40))

# Reference step and supply ripple after the 40 cycles
STEP_SIZE = 100e-12
AFTER_CYCLES = 20
RIPPLE_AMPLITUDE = 18e-3
RIPPLE_FREQUENCY = 10e6
BASE_CYCLES = (21, 40)
# Both runs feed the IP through the same source resistance, so that their DC conditions match.
# 0.5 Ohm stands for the bumps and the few millimetres of top-metal grid that feed a small block
# on the die, and drops about 2 mV at the IP's 4 mA.
SUPPLY_OHM = 0.5
LOOP_VECTORS = ("v(clk_out) v(ref) v(xcore.refd) v(fb) v(vctrl) v(vdd) i(vsupply) v(early) v(late) "
                "v(xcore.up) v(xcore.dn) v(xcore.inj) v(xcore.ringp) v(xcore.ringn)")


def release_cycle(settle):
    """Reference cycle in which div_hold falls: once the ring has settled, and not before
    INJECTION_CYCLES shifted reference edges have pulsed the ring, as the logic waits for
    injection to hold the ring"""
    return max(INJECTION_CYCLES, math.ceil((settle + 5e-9 - FIRST_EDGE) / TREF))


def reference_edges(cycle, step=0.0, after=0):
    """Rising edges: the first on time, every later one shifted late.

    The shift comes while injection alone holds the ring and the divider is held. after more
    edges follow the record's last, and from step_edge(cycle) on every edge comes step later.
    """
    return [FIRST_EDGE + index * TREF + (REFERENCE_SHIFT if index >= 1 else 0.0)
            + (step if index >= step_edge(cycle) else 0.0)
            for index in range(cycle + CYCLES + 3 + after)]


def step_edge(cycle):
    """Index of the first stepped edge: one cycle after the edge that closes cycle 40, which the
    existing rows read"""
    return cycle + CYCLES + 3


def locked_preset(setting, preset):
    """Control voltage that the locked loop will hold, from an injection-only run of the analog
    top at two held voltages either side of the free-running preset, the correction there, and
    the run's held voltages and cycles"""
    core = alignment.pump_apart((setting.root / "build" / "nemtrak_core.spice").read_text())
    controls = alignment.plateau_controls(preset["control"], alignment.correction_slope(preset["gain"]))
    run(alignment.alignment_deck(setting, core, preset, controls, "detuning"), setting.folder, "detuning")
    vectors = measure.read_vectors(setting.folder / "detuning.txt")
    found = alignment.cycles(vectors, alignment.reference_edges())
    indices, phases, corrections, _, pulls, charges = found
    control, held = alignment.locked_control(controls, indices, phases, corrections, pulls, charges)
    return control, held, (controls, found)


def loop_times(preset):
    """Reference cycle of the release, div_hold's fall, the loop's closing and the end of its
    40th cycle.

    div_hold falls in the middle of a reference cycle. tspc_div releases the divider on the
    next refd edge and closes the loop, releasing the counter and the PFD, on the one after.
    """
    cycle = release_cycle(preset["settle"])
    hold_release = FIRST_EDGE + (cycle + 0.5) * TREF
    closing = FIRST_EDGE + (cycle + 2) * TREF
    return cycle, hold_release, closing, closing + CYCLES * TREF


def control_sources(preset, hold_release):
    """The control pins, held as the logic sets them for a release and track"""
    levels = fixed_levels(preset["band"], preset["code"])
    levels.pop("div_rst")
    sources = level_sources(levels)
    sources += "\n" + pwl_source("div_hold", [(0, 1), (hold_release, 0)])
    sources += "\n" + pwl_source("cp_en", [(0, 0), (hold_release, 1)])
    return sources


def supply_source(ripple_start=None):
    """The supply through SUPPLY_OHM, with RIPPLE_AMPLITUDE of sine ripple from ripple_start"""
    if ripple_start is None:
        source = "vsupply vfeed 0 {vdd}"
    else:
        source = (f"vsupply vfeed 0 sin({{vdd}} {RIPPLE_AMPLITUDE:g} {RIPPLE_FREQUENCY:g} "
                  f"{ripple_start:.9e})")
    return f"{source}\nrsupply vfeed vdd {SUPPLY_OHM:g}"


def loop_decks(setting, preset, control):
    """The step and ripple decks, from the same presets and the same 40 cycles.

    The step deck delays every reference edge from step_edge on by STEP_SIZE and runs
    AFTER_CYCLES past it. The ripple deck keeps the reference and puts ripple on the supply
    from the end of cycle 40 for AFTER_CYCLES.
    """
    cycle, hold_release, closing, stop = loop_times(preset)
    controls = control_sources(preset, hold_release)
    body = f".ic v(vctrl)={control:.5f}\n"
    texts = {}
    for tag, edges, supply in (
            ("loop", reference_edges(cycle, STEP_SIZE, AFTER_CYCLES + 1), supply_source()),
            ("ripple", reference_edges(cycle, 0.0, AFTER_CYCLES), supply_source(stop))):
        sources = controls + "\n" + pulse_train("vref", "refsource", edges, TREF / 2)
        end = edges[-1] + TAIL
        analysis = f"tran {STEP:.3e} {end:.5e} 0 {STEP:.3e}\nwrdata {tag}.txt {LOOP_VECTORS}"
        title = "closed loop at 1.2 GHz, " + ("100 ps reference step" if tag == "loop" else "supply ripple")
        texts[tag] = deck(setting, title, "xcore " + CORE_PORTS + " nemtrak_core", sources, body, analysis,
                          supply=supply)
    return texts


def closed_loop(setting, preset, control):
    """40 reference cycles after the loop closes, from a reference shifted 200 ps, then the
    step in one run and the ripple in another, run at once"""
    texts = loop_decks(setting, preset, control)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {tag: pool.submit(timed_run, text, setting.folder, tag) for tag, text in texts.items()}
        spent = {tag: job.result()[1] / 60 for tag, job in runs.items()}
    return {tag: measure.read_vectors(setting.folder / f"{tag}.txt") for tag in texts}, spent


def measure_loop(vectors, release, stop):
    time = vectors["time"]
    if time[-1] < stop:
        raise measure.MeasurementError(f"record ends at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    start, stop = measure.window_of_last_cycles(stop, TREF, LAST)
    half = 0.5 * float(np.mean(vectors["v(vdd)"]))
    output = vectors["v(clk_out)"]
    clock = measure.in_window(measure.crossings(time, output, half), start, stop)
    # Print the error's magnitude for its row, because a lone max passes a negative value
    error = measure.frequency_error_ppm(measure.whole_cycle_frequency(clock, N), TARGET)
    result = {
        "freq_error_ppm": abs(error),
        "freq_error_signed_ppm": error,
        "dj_pp_ps": measure.tie_peak_to_peak(time, output, half, start, stop, period=1 / TARGET) * 1e12,
    }

    # Drift of the output against the reference over the same cycles
    reference = measure.in_window(measure.crossings(time, vectors["v(ref)"], half), start, stop)
    result["drift_ps"] = measure.phase_drift(reference, measure.crossings(time, output, half)) * 1e12
    result["power_mw"] = measure.mean_supply_power(time, vectors["v(vdd)"], -vectors["i(vsupply)"],
                                                   start, stop) * 1e3

    # Free-running error of the ring between injection pulses
    starts, corrections = free_run_corrections(vectors, half)
    before = corrections[starts < release]
    if before.size == 0:
        raise measure.MeasurementError("no free-running ring periods before the release")
    free_period = 1 / TARGET + before[-1] / N
    result["freerun_before_release_ppm"] = measure.frequency_error_ppm(1 / free_period, TARGET)
    result.update(settling_figures(vectors, half, release))
    last = corrections[(starts >= start) & (starts < stop)]
    if last.size < LAST - 1:
        raise measure.MeasurementError(f"{last.size} injection intervals in the last {LAST} cycles")
    result["inject_correction_ps"] = float(np.mean(last)) * 1e12

    # Compare fb with refd from the loop's closing on
    refd, errors = measure.phase_error_series(time, vectors["v(xcore.refd)"], vectors["v(fb)"],
                                              half, half, release, stop)
    first = measure.in_window(measure.crossings(time, vectors["v(fb)"], half), release)
    if first.size == 0:
        raise measure.MeasurementError("no fb edge after the divider's release")
    result["first_fb_error_ps"] = -measure.phase_errors(first[:1], refd)[0] * 1e12
    result["pfd_offset_ps"] = float(np.mean(errors[refd >= start])) * 1e12

    # Control voltage at the start and where the loop holds it
    result["vctrl_start_v"] = float(vectors["v(vctrl)"][0])
    inside = (time >= start) & (time <= stop)
    result["vctrl_locked_v"] = float(np.trapezoid(vectors["v(vctrl)"][inside], time[inside]) /
                                     (time[inside][-1] - time[inside][0]))

    # Output edges by their place in the reference cycle
    # Take the reference edge that ends cycle 40 too, from the record's tail
    whole = measure.in_window(measure.crossings(time, vectors["v(ref)"], half), start, stop + TAIL)
    tie = measure.tie_by_position(whole, measure.in_window(measure.crossings(time, output, half), start),
                                  1 / TARGET, N)
    for position, value in enumerate(tie):
        result[f"tie_position_{position:02d}_ps"] = value * 1e12
    result["tie_position_pp_ps"] = float(np.ptp(tie)) * 1e12
    return result


def settling_figures(vectors, half, release):
    """The ring's free-running error after the loop closes: its change between cycles 31 to 35
    and 36 to 40, and its start, cycles 1 to 5, against cycles 36 to 40"""
    for name in ("time", "v(xcore.ringp)", "v(xcore.ringn)", "v(xcore.inj)"):
        if name not in vectors:
            raise measure.MeasurementError(f"record has no {name}")
    time = vectors["time"]
    ring = measure.crossings(time, vectors["v(xcore.ringp)"] - vectors["v(xcore.ringn)"], 0.0)
    pulses = measure.pulse_windows(time, vectors["v(xcore.inj)"], half)
    stops, errors = measure.free_running_errors(ring, pulses, 1 / TARGET, skip=SKIPPED_PERIODS)
    first, earlier, later = (measure.cycle_mean(stops, errors, release, TREF, *cycles)
                             for cycles in (FIRST_CYCLES,) + DRIFT_CYCLES)
    # Print magnitudes for the rows, because a lone max passes a negative value
    return {
        "freerun_first_ppm": first,
        "freerun_last_ppm": later,
        "freerun_drift_ppm": abs(later - earlier),
        "freerun_drift_signed_ppm": later - earlier,
        "start_error_ppm": abs(first - later),
        "start_error_signed_ppm": first - later,
    }


# Step and ripple

def ring_lateness(ring, pulses, references, period, skip=SKIPPED_PERIODS, least=3, most=6):
    """The ring's free-running crossing nearest each reference edge, less the edge.

    A straight line through up to most ring crossings between the pulse before the edge (its
    first skip periods left out) and the edge itself is extended to the edge, so the value is
    read before the edge's own pulse moves the ring. It rises as the ring falls behind.
    """
    ring = np.sort(np.asarray(ring, dtype=float))
    stops = np.array([stop for _, stop in pulses], dtype=float)
    if not period > 0 or not np.all(np.isfinite(ring)):
        raise measure.MeasurementError("ring lateness needs finite crossings and a positive period")
    found = []
    for reference in np.asarray(references, dtype=float):
        earlier = stops[stops < reference]
        if earlier.size == 0:
            raise measure.MeasurementError(f"no pulse before the reference edge at {reference * 1e9:.2f} ns")
        free = ring[(ring > earlier[-1]) & (ring < reference)][skip:][-most:]
        if free.size < least:
            raise measure.MeasurementError(f"{free.size} free ring crossings before {reference * 1e9:.2f} ns")
        slope, intercept = np.polyfit(np.arange(free.size), free, 1)
        crossing = intercept + slope * np.round((reference - intercept) / slope)
        found.append(crossing - reference)
    return np.array(found)


def step_changes(lateness, period=1 / TARGET):
    """Change of each lateness from the first, the edge before the step, within half a period"""
    lateness = np.asarray(lateness, dtype=float)
    change = lateness[1:] - lateness[0]
    return (change + period / 2) % period - period / 2


def step_error_pct(model_lateness, ring_lateness, size=STEP_SIZE, after=AFTER_CYCLES, period=1 / TARGET):
    """Largest difference between the model's and the ring's change of lateness over the after
    edges that follow the stepped one, as a percentage of the step.

    Each holds the lateness at the edge before the step, at the stepped edge and at the after
    edges that follow. Both must show the step at the stepped edge.
    """
    changes = []
    for name, values in (("model", model_lateness), ("ring", ring_lateness)):
        values = np.asarray(values, dtype=float)
        if values.shape != (after + 2,) or not np.all(np.isfinite(values)):
            raise measure.MeasurementError(f"{name} lateness needs {after + 2} finite values")
        change = step_changes(values, period)
        if abs(change[0] + size) > 0.2 * size:
            raise measure.MeasurementError(f"{name} moves {change[0] * 1e12:+.1f} ps at the stepped edge, "
                                           f"not {-size * 1e12:.0f}")
        changes.append(change)
    if not size > 0:
        raise measure.MeasurementError("the step must be positive")
    return float(np.max(np.abs(changes[0][1:] - changes[1][1:]))) / size * 100


def measure_step(vectors, cycle):
    """The ring's lateness at the reference edge before the step, at the stepped edge and at
    the AFTER_CYCLES edges after it"""
    time = vectors["time"]
    half = 0.5 * float(np.mean(vectors["v(vdd)"]))
    planned = np.array(reference_edges(cycle, STEP_SIZE, AFTER_CYCLES + 1)[step_edge(cycle) - 1:])
    found = measure.crossings(time, vectors["v(ref)"], half)
    references = []
    for edge in planned:
        near = found[np.abs(found - edge) < TREF / 4]
        if near.size != 1:
            raise measure.MeasurementError(f"{near.size} reference edges near {edge * 1e9:.2f} ns")
        references.append(near[0])
    ring = measure.crossings(time, vectors["v(xcore.ringp)"] - vectors["v(xcore.ringn)"], 0.0)
    pulses = measure.pulse_windows(time, vectors["v(xcore.inj)"], half)
    return ring_lateness(ring, pulses, references, 1 / TARGET)


def reference_tie(reference, clock, period=1 / TARGET):
    """Each clock edge's time after the latest reference edge before it, modulo period, about
    the median of them all"""
    reference = np.sort(np.asarray(reference, dtype=float))
    clock = np.asarray(clock, dtype=float)
    if not np.all(np.isfinite(reference)) or not np.all(np.isfinite(clock)) or not period > 0:
        raise measure.MeasurementError("garbled edges")
    if reference.size == 0 or clock.size == 0 or np.any(clock < reference[0]):
        raise measure.MeasurementError("a clock edge comes before the first reference edge")
    latest = reference[np.searchsorted(reference, clock, side="right") - 1]
    phase = (clock - latest) % period
    return (phase - np.median(phase) + period / 2) % period - period / 2


def added_jitter(reference, clock, base, ripple, multiplier=N, period=1 / TARGET):
    """Peak-to-peak TIE of the clock in the ripple window less that in the base window, with the
    TIE taken against the run's own reference edges, and the two peak-to-peak values.

    Each window is (start, stop) and must hold multiplier clock edges a reference cycle.
    """
    reference = np.asarray(reference, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if not np.all(np.isfinite(reference)) or not np.all(np.isfinite(clock)):
        raise measure.MeasurementError("garbled edges")
    spreads = []
    for start, stop in (base, ripple):
        inside = (clock >= start) & (clock < stop)
        expected = round((stop - start) / (multiplier * period)) * multiplier
        if abs(np.count_nonzero(inside) - expected) > 1:
            raise measure.MeasurementError(f"{np.count_nonzero(inside)} clock edges in "
                                           f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns, expected {expected}")
        spreads.append(float(np.ptp(reference_tie(reference, clock[inside], period))))
    return spreads[1] - spreads[0], spreads[0], spreads[1]


def measure_ripple(vectors, closing):
    """Jitter that the ripple adds over its AFTER_CYCLES cycles against cycles 21 to 40"""
    time = vectors["time"]
    half = 0.5 * float(np.mean(vectors["v(vdd)"]))
    base = (closing + (BASE_CYCLES[0] - 1) * TREF, closing + BASE_CYCLES[1] * TREF)
    ripple = (closing + CYCLES * TREF, closing + (CYCLES + AFTER_CYCLES) * TREF)
    if time[-1] < ripple[1]:
        raise measure.MeasurementError(f"ripple record ends at {time[-1] * 1e9:.2f} ns")
    return added_jitter(measure.crossings(time, vectors["v(ref)"], half),
                        measure.crossings(time, vectors["v(clk_out)"], half), base, ripple)


def step_comparison(setting, preset, detuning, measured, record, cycle):
    """The model fitted at the corner against the transistors' step, with the figures to print"""
    blocks, point = step_model.fit(setting, preset, detuning, measured)
    predicted, _ = step_model.step_response(blocks, point, STEP_SIZE, AFTER_CYCLES)
    found = measure_step(record, cycle)
    figures = {"step_error_pct": step_error_pct(predicted, found)}
    up, down, _ = measured["pump"]
    acquisition, tracking = measured["acquisition"], measured["tracking"]
    figures.update({
        "step_model_beta": step_model.injection_beta(blocks),
        "step_model_pump_up_ua": up[1] * 1e6,
        "step_model_pump_down_ua": down[1] * 1e6,
        "step_model_r_track_kohm": tracking[0] / 1e3,
        "step_model_c1_pf": acquisition[1] * 1e12,
        "step_model_c2_pf": acquisition[2] * 1e12,
        "step_model_alignment_ps": blocks.alignment * 1e12,
        "step_model_vctrl_v": point["control"],
    })
    for index, (model_change, ring_change) in enumerate(zip(step_changes(predicted), step_changes(found))):
        figures[f"step_model_k{index:02d}_ps"] = model_change * 1e12
        figures[f"step_ring_k{index:02d}_ps"] = ring_change * 1e12
    return figures


def detuning_and_blocks(setting, preset):
    """The injection-only detuning run beside the hold-shift run and the step model's block runs"""
    with ThreadPoolExecutor(max_workers=2) as pool:
        detuning = pool.submit(locked_preset, setting, preset)
        side = pool.submit(side_runs, setting, preset)
        return detuning.result(), side.result()


def side_runs(setting, preset):
    try:
        shift = divider_hold_shift(setting, preset)
    except measure.MeasurementError as error:
        print(f"hold shift not measured: {error}", file=sys.stderr, flush=True)
        shift = None
    try:
        measured = step_model.measure_blocks(setting, preset)
    except (measure.MeasurementError, sensitivity.SensitivityError) as error:
        print(f"step model blocks not measured: {error}", file=sys.stderr, flush=True)
        measured = None
    return shift, measured


def main():
    try:
        setting = Setting()
        preset = presets(setting)
        print(f"band_1g2 = {preset['band']}")
        print(f"code_lowest_good = {preset['lowest']}")
        print(f"code_1g2 = {preset['code']}")
        print(f"vctrl_1g2_v = {preset['control']:.5f}")
        print(f"kvco_mhz_per_v = {preset['gain'] / 1e6:.1f}")
        print(f"preset_settle_ns = {preset['settle'] * 1e9:.1f}")
        print(f"preset_cpu_min = {cpu_minutes():.2f}", flush=True)

        (control, held, detuning), (shift, measured) = detuning_and_blocks(setting, preset)

        # Print the shift's magnitude for its row, because a lone max passes a negative value
        if shift is not None:
            print(f"hold_shift_ppm = {abs(shift * 1e6):.1f}")
            print(f"hold_shift_signed_ppm = {shift * 1e6:.1f}", flush=True)
        print(f"vctrl_preset_v = {control:.5f}")
        print(f"detuning_mv = {(control - preset['control']) * 1e3:.4g}")
        print(f"detuning_correction_ps = {held * 1e12:.4g}")
        if measured is not None:
            print(f"step_blocks_cpu_min = {step_model.block_cpu_minutes():.2f}")
        print(f"detuning_cpu_min = {cpu_minutes():.2f}", flush=True)

        records, spent = closed_loop(setting, preset, control)
        print(f"step_cpu_min = {spent['loop']:.2f}")
        print(f"ripple_cpu_min = {spent['ripple']:.2f}", flush=True)
        cycle, _, closing, stop = loop_times(preset)
        result = measure_loop(records["loop"], closing, stop)
        result["preset_offset_mv"] = (control - result["vctrl_locked_v"]) * 1e3
    except (SimulationError, measure.MeasurementError, sensitivity.SensitivityError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    # Step against the model, and the ripple
    try:
        if measured is None:
            raise measure.MeasurementError("a block of the step model was not measured")
        result.update(step_comparison(setting, preset, detuning, measured, records["loop"], cycle))
    except (measure.MeasurementError, model.ModelError) as error:
        print(f"step comparison not measured: {error}", file=sys.stderr)
    try:
        added, base, ripple = measure_ripple(records["ripple"], closing)
        result.update({"ripple_dj_pp_ps": added * 1e12, "ripple_base_tie_pp_ps": base * 1e12,
                       "ripple_tie_pp_ps": ripple * 1e12})
    except measure.MeasurementError as error:
        print(f"ripple not measured: {error}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
