"""Closed-loop bench on transistors"""

import math
import sys

import numpy as np

from nemtrak import alignment, decks, measure, sensitivity
from nemtrak.decks import (CORE_PORTS, FIRST_EDGE, N, STEP, TARGET, TREF, controller_loads, cpu_minutes,
                           deck, divider_hold_shift, fixed_levels, free_run_corrections, level_sources, presets,
                           pulse_train, pwl_source)
from nemtrak.spice import Setting, SimulationError, run

# The ring starts this far from where injection alone settles it
START_ERROR = 40e-12
SETTLED_EDGES = (4, 5, 6)
INJECTION_CYCLES = 16
CAPTURE_STEPS = 5
CYCLES = 40
LAST = 10
# The record runs past the last judged cycle to hold the pulse that ends cycle 40
TAIL = 1.5e-9
SKIPPED_PERIODS = 3
FIRST_CYCLES = (1, 5)
DRIFT_CYCLES = ((31, 35), (36, 40))


def release_cycle(settle):
    """Reference cycle in which div_hold falls: once the ring has settled, and not before
    INJECTION_CYCLES shifted reference edges have pulsed the ring, so that injection alone has
    captured it"""
    return max(INJECTION_CYCLES, math.ceil((settle + 5e-9 - FIRST_EDGE) / TREF))


def reference_edges(cycle, shift):
    """Rising edges: the first on time, every later one shifted.

    The shift comes while injection alone holds the ring and the divider is held.
    """
    return [FIRST_EDGE + index * TREF + (shift if index >= 1 else 0.0)
            for index in range(cycle + CYCLES + 3)]


def start_shift(centres, phases, edges, error=START_ERROR):
    """Reference shift that puts the closed loop's first shifted pulse error from the ring phase
    at which injection alone settles it, from the detuning run's pulse centres and ring phases.

    The ring starts from its first pulse at much the same phase in both runs. A later pulse
    finds the ring earlier by the same time, so the detuning run's own shift grows by its first
    shifted phase less the settled one, less the error.
    """
    centres, phases = np.asarray(centres, dtype=float), np.asarray(phases, dtype=float)

    def phase_at(index):
        inside = (centres > edges[index]) & (centres < edges[index] + TREF / 2)
        if np.count_nonzero(inside) != 1:
            raise measure.MeasurementError(f"no single measured pulse at reference edge {index}")
        return phases[inside][0]

    settled = np.mean([phase_at(index) for index in SETTLED_EDGES])
    return alignment.SHIFT + float(alignment.fold(phase_at(1) - settled - error))


def locked_preset(setting, preset):
    """Control voltage that the locked loop will hold, from an injection-only run of the analog
    top at two held voltages either side of the free-running preset, and the correction there"""
    core = alignment.pump_apart((setting.root / "build" / "nemtrak_core.spice").read_text())
    controls = alignment.plateau_controls(preset["control"], alignment.correction_slope(preset["gain"]))
    run(alignment.alignment_deck(setting, core, preset, controls, "detuning"), setting.folder, "detuning")
    vectors = measure.read_vectors(setting.folder / "detuning.txt")
    edges = alignment.reference_edges()
    indices, phases, corrections, _, pulls, charges = alignment.cycles(vectors, edges)
    control, held = alignment.locked_control(controls, indices, phases, corrections, pulls, charges)

    # Ring phase at each pulse, for the closed loop's start
    half = 0.5 * float(np.mean(vectors["v(vdd)"]))
    ring = measure.crossings(vectors["time"], vectors["v(xcore.ringp)"] - vectors["v(xcore.ringn)"], 0.0)
    centres, ring_phases, _ = alignment.pulse_pulls(ring, decks.injection_pulses(vectors, half), 1 / TARGET)
    return control, held, start_shift(centres, ring_phases, edges)


def closed_loop(setting, preset, control, shift):
    """40 reference cycles after the loop closes, from a reference shift that leaves the ring
    START_ERROR from its settled phase and that injection alone has taken up before the release.

    div_hold falls in the middle of a reference cycle. tspc_div releases the divider on the
    next refd edge and closes the loop, releasing the counter and the PFD, on the one after.
    """
    cycle = release_cycle(preset["settle"])
    hold_release = FIRST_EDGE + (cycle + 0.5) * TREF
    closing = FIRST_EDGE + (cycle + 2) * TREF
    stop = closing + CYCLES * TREF
    levels = fixed_levels(preset["band"], preset["code"])
    levels.pop("div_rst")
    sources = level_sources(levels)
    sources += "\n" + pwl_source("div_hold", [(0, 1), (hold_release, 0)])
    sources += "\n" + pwl_source("cp_en", [(0, 0), (hold_release, 1)])
    sources += "\n" + pulse_train("vref", "refsource", reference_edges(cycle, shift), TREF / 2)
    sources += "\n" + controller_loads()
    body = f".ic v(vctrl)={control:.5f}\n"
    analysis = (
        f"tran {STEP:.3e} {stop + TAIL:.5e} 0 {STEP:.3e}\n"
        f"wrdata loop.txt v(clk_out) v(ref) v(xcore.refd) {alignment.FB} v(vctrl) v(vdd) i(vsupply) "
        "v(early) v(late) v(xcore.up) v(xcore.dn) v(xcore.inj) v(xcore.ringp) v(xcore.ringn)"
    )
    text = deck(setting, "closed loop at 1.2 GHz", "xcore " + CORE_PORTS + " nemtrak_core", sources, body,
                analysis, written_only=True)
    run(text, setting.folder, "loop")
    return measure_loop(setting.folder / "loop.txt", closing, stop, hold_release)


def capture_step(ring, pulses, release):
    """Largest change of the ring's phase against its injection pulses from one reference
    cycle to the next, over the CAPTURE_STEPS cycles before the release, in ring cycles"""
    centres, phases, _ = alignment.pulse_pulls(ring, pulses, 1 / TARGET)
    before = centres < release
    centres, phases = centres[before][-(CAPTURE_STEPS + 1):], phases[before][-(CAPTURE_STEPS + 1):]
    if centres.size < CAPTURE_STEPS + 1:
        raise measure.MeasurementError(f"{centres.size} measured pulses before the release")
    if np.any(np.abs(np.diff(centres) - TREF) > 0.1 * TREF):
        raise measure.MeasurementError("the pulses before the release are not a pulse a cycle")
    return float(np.max(np.abs(alignment.fold(np.diff(phases))))) * TARGET


def measure_loop(path, release, stop, hold_release):
    vectors = measure.read_vectors(path)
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
    ring = measure.crossings(time, vectors["v(xcore.ringp)"] - vectors["v(xcore.ringn)"], 0.0)
    pulses = decks.injection_pulses(vectors, half)
    result["capture_step_cycles"] = capture_step(ring, pulses, hold_release)
    last = corrections[(starts >= start) & (starts < stop)]
    if last.size < LAST - 1:
        raise measure.MeasurementError(f"{last.size} injection intervals in the last {LAST} cycles")
    result["inject_correction_ps"] = float(np.mean(last)) * 1e12

    # Compare fb with refd at the PFD's inputs from the loop's closing on
    refd, errors = measure.phase_error_series(time, vectors["v(xcore.refd)"], vectors[alignment.FB],
                                              half, half, release, stop)
    first = measure.in_window(measure.crossings(time, vectors[alignment.FB], half), release)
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
    pulses = decks.injection_pulses(vectors, half)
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

        # Print the shift's magnitude for its row, because a lone max passes a negative value
        try:
            shift = divider_hold_shift(setting, preset) * 1e6
        except measure.MeasurementError as error:
            print(f"hold shift not measured: {error}", file=sys.stderr)
        else:
            print(f"hold_shift_ppm = {abs(shift):.1f}")
            print(f"hold_shift_signed_ppm = {shift:.1f}", flush=True)

        control, held, shift = locked_preset(setting, preset)
        print(f"vctrl_preset_v = {control:.5f}")
        print(f"start_shift_ps = {shift * 1e12:.1f}")
        print(f"detuning_mv = {(control - preset['control']) * 1e3:.4g}")
        print(f"detuning_correction_ps = {held * 1e12:.4g}")
        print(f"detuning_cpu_min = {cpu_minutes():.2f}", flush=True)
        result = closed_loop(setting, preset, control, shift)
        result["preset_offset_mv"] = (control - result["vctrl_locked_v"]) * 1e3
    except (SimulationError, measure.MeasurementError, sensitivity.SensitivityError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
