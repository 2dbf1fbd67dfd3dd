"""Alignment bench on transistors"""

import sys

import numpy as np

from nemtrak import alignment, decks, measure, sensitivity
from nemtrak.decks import cpu_minutes
from nemtrak.spice import Setting, SimulationError, run

PROBE_EDGE = 2
PROBE_TAIL = 0.7e-9
PROBE_LIMIT = 3e-12
PROBES = 4
LOCK_LIMIT = 30e-12


def main():
    try:
        setting = Setting()
        core = alignment.pump_apart((setting.root / "build" / "nemtrak_core.spice").read_text())
        edges = alignment.reference_edges()

        # Calibrate band and code as the logic does, because mismatch moves the ring by percents
        preset = decks.presets(setting)
        print(f"band {preset['band']}, code {preset['code']} (lowest good {preset['lowest']}), "
              f"{preset['control']:.5f} V, {preset['gain'] / 1e6:.1f} MHz/V, "
              f"cpu {cpu_minutes():.2f} min", flush=True)

        # Find the ring's own centre in the whole top from short runs
        tried = []
        control = preset["control"]
        for attempt in range(PROBES):
            tag = f"probe{attempt}"
            run(alignment.alignment_deck(setting, core, preset, [control, control], tag, last=PROBE_EDGE,
                               tail=PROBE_TAIL), setting.folder, tag)
            correction = alignment.probe_correction(measure.read_vectors(setting.folder / f"{tag}.txt"))
            print(f"probe at {control:.5f} V: correction {correction * 1e12:.2f} ps, "
                  f"cpu {cpu_minutes():.2f} min", flush=True)
            tried.append((control, correction))
            control = alignment.next_control(tried, preset["gain"])
            if abs(correction) <= PROBE_LIMIT:
                break
        centre = control
        if abs(tried[-1][1]) > LOCK_LIMIT:
            raise measure.MeasurementError(f"no control voltage within {LOCK_LIMIT * 1e12:.0f} ps "
                                           f"of zero correction in {PROBES} probes")

        # Two plateaus that drift the ring either way by a set correction a cycle
        slope = alignment.measured_slope(tried, preset["gain"])
        controls = alignment.plateau_controls(centre, slope)
        print(f"plateaus at {controls[0]:.5f} and {controls[1]:.5f} V, "
              f"{slope * 1e9:.2f} ps/mV", flush=True)
        run(alignment.alignment_deck(setting, core, preset, controls, "align"), setting.folder, "align")
        indices, phases, corrections, ring_phases, pulls, charges = alignment.cycles(
            measure.read_vectors(setting.folder / "align.txt"), edges)
        for row in zip(indices, phases, corrections, ring_phases, pulls, charges):
            print("edge {}: fb - refd {:.2f} ps, correction {:.2f} ps, ring {:.2f} ps, pull {:.2f} ps, "
                  "charge {:.2f} fC".format(row[0], *(value * scale for value, scale in
                                                      zip(row[1:], (1e12, 1e12, 1e12, 1e12, 1e15)))),
                  flush=True)
        folded = alignment.fold(phases)
        if np.any(folded != phases):
            print("fb lands whole ring periods from refd", flush=True)
        phase, _ = alignment.neutral_phase(folded, pulls)
        try:
            beta = alignment.injection_beta(ring_phases, pulls)
        except measure.MeasurementError as error:
            print(f"no injection strength: {error}", flush=True)
            beta = None
        # The pump's first cycle after the PFD's release is left out
        charge, current = alignment.zero_offset_charge(phases[1:], charges[1:])
    except (SimulationError, measure.MeasurementError, sensitivity.SensitivityError, OSError) as error:
        print(f"align bench failed: {error}", file=sys.stderr)
        return 1

    # Settled cycles of each plateau
    first = (indices > alignment.FIRST_FB) & (indices <= alignment.STEP_CYCLE)
    second = indices > alignment.STEP_CYCLE + 1
    print(f"align_band = {preset['band']}")
    print(f"align_code = {preset['code']}")
    print(f"align_control_low_v = {controls[0]:.5f}")
    print(f"align_control_high_v = {controls[1]:.5f}")
    print(f"align_fb_ps = {np.mean(phases[indices >= indices[-2]]) * 1e12:.4g}")
    print(f"align_fb_low_ps = {np.mean(phases[first]) * 1e12:.4g}")
    print(f"align_correction_low_ps = {np.nanmean(corrections[first]) * 1e12:.4g}")
    print(f"align_correction_ps = {np.nanmean(corrections[second]) * 1e12:.4g}")
    if beta is not None:
        print(f"align_beta = {beta:.4g}")
    print(f"align_error_ps = {phase * 1e12:.4g}")
    print(f"pump_current_ua = {current * 1e6:.4g}")
    print(f"pump_charge_fc = {charge * 1e15:.4g}")
    print(f"static_offset_ps = {(phase + charge / current) * 1e12:.4g}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
