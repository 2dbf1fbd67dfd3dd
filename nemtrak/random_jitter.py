"""Random-jitter estimate at the operating point"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from nemtrak import block_noise, device_noise, isf_bench, phase_noise, plant
from nemtrak.decks import cpu_minutes
from nemtrak.measure import MeasurementError
from nemtrak.spice import Setting, SimulationError, timed_run

ISF_STEPS = 100
ISF_NODES = ("ringp", "tail3")
PLOT_POINTS = 200
NOTE = ("random jitter is an estimate: .noise at bias points and the ISF from charge kicks, "
        "shaped by the fitted model; the reference source's own noise is excluded")


def spectrum_function(frequencies, densities):
    """A density as a function of f, log-log between the sweep's points"""
    logs = np.log(frequencies)
    values = np.log(np.maximum(densities, 1e-60))

    def density(points):
        points = np.asarray(points, dtype=float)
        if np.any(points < frequencies[0]) or np.any(points > frequencies[-1]):
            raise phase_noise.NoiseError("a density is asked for outside its sweep")
        return np.exp(np.interp(np.log(points), logs, values))
    return density


def ring_isfs(results):
    """ISF of each kicked node, after checks that every node was fitted and ringp kept its linearity"""
    missing = [name for name in ISF_NODES if name not in results["nodes"]]
    if missing:
        raise MeasurementError(f"no ISF for {', '.join(missing)}")
    if not results["nodes"]["ringp"].get("linear"):
        raise MeasurementError("the kicks on ringp are not small enough to be linear")
    return {name: phase_noise.ISF(np.array(figures["coefficients"]), figures["q_max"])
            for name, figures in results["nodes"].items()}


def estimate(setting, blocks, inject_text, n=16, again=False):
    """rj_rms_ps, each path's share and the cost, from the ring's kicks and the blocks' .noise.

    Writes jitter/phase_noise.json, the output's L(f) of each path, for the plot. With again, the
    ISF runs already in the folder are read, not rerun.
    """
    folder = Path(setting.folder) / "jitter"
    folder.mkdir(parents=True, exist_ok=True)
    frequency = n * blocks.fref
    seconds = {}

    # Impulse sensitivity from the kicked ring
    results, reference = isf_bench.measure_isf(inject_text, folder, ISF_NODES, ("ringp",), steps=ISF_STEPS,
                                                again=again, floor=False)
    seconds["isf"] = results["cpu_seconds_run_here"]
    isfs = ring_isfs(results)
    period = results["period"]

    # Stage noise at points of the cycle
    preamble = setting.preamble()
    bands = device_noise.source_levels(inject_text, "band_t")
    times, phases = device_noise.stage_points(reference, np.array(results["rising"]), results["stretches"], period)
    levels = device_noise.stage_levels(reference, times)
    stage = block_noise.open_cell(setting, "ring_stage", ("tail",))[0]
    _, seconds["stage"] = timed_run(device_noise.stage_deck(preamble, stage, levels, bands, setting.vdd, "stage"),
                                    folder, "stage")
    sources, stage_table = device_noise.stage_sources(folder, "stage", phases, 1 / period)

    # Bias nodes through the ring's sensitivity to them
    ring_text = (Path(setting.root) / "build" / "ring.spice").read_text()
    sensitivity = device_noise.frequency_sensitivity(folder, inject_text, ring_text)
    seconds["shift"] = sensitivity["seconds"]
    control = float(device_noise.deck_lines(inject_text, "vcontrol")[0].split()[-1])
    common = {"outp": float(np.mean(reference["v(xcore.ringp)"])), "outn": float(np.mean(reference["v(xcore.ringn)"]))}
    _, seconds["bias"] = timed_run(device_noise.bias_deck(preamble, control, common, bands, setting.vdd, sensitivity,
                                                          "bias"), folder, "bias")
    bias = spectrum_function(*device_noise.read_spectrum(folder / "bias_0.txt"))

    # Pump, filter, pulse path and output buffer, counting their runs' CPU time as reaped
    start = cpu_minutes()
    pump = block_noise.pump_noise(setting, control, "noise_pump")
    filter_frequencies, filter_densities = block_noise.filter_noise(setting, control, "noise_filter")
    pulse = block_noise.pulse_noise(setting, "noise_pulse")
    buffer = block_noise.buffer_noise(setting, "noise_buffer", frequency)
    seconds["blocks"] = 60 * (cpu_minutes() - start)
    on_fraction = pump["on_time"] * blocks.fref

    # Average the pump's noise over the cycle. Its white part is fast against the on-time and
    # averages by the duty, while its slow parts pass whole charges and average by its square.
    def pump_density(points):
        points = np.asarray(points, dtype=float)
        slow = pump["flicker"] / points + pump["band"] / (1 + (points / pump["band_corner"]) ** 2)
        return on_fraction * pump["white"] + on_fraction ** 2 * slow

    # Shape every path and integrate
    paths = phase_noise.output_noise(
        blocks, n, sources, isfs, pump=pump_density, pulse=pulse["density"], buffer=buffer["phase_density"],
        control=spectrum_function(filter_frequencies, filter_densities), frequency_noise={"bias": bias})
    total = phase_noise.combined(paths)
    rms = phase_noise.jitter(total, frequency)
    parts = phase_noise.shares(paths)
    grid = np.geomspace(phase_noise.LOW, phase_noise.HIGH, PLOT_POINTS)
    record = {
        "note": NOTE, "frequency": frequency, "rj_rms_ps": rms * 1e12, "shares": parts,
        "path_rms_ps": {name: phase_noise.jitter(path, frequency) * 1e12 for name, path in paths.items()},
        "offsets": grid.tolist(),
        "ssb_dbc": {name: phase_noise.single_sideband(path(grid)).tolist() for name, path in paths.items()},
        "total_dbc": phase_noise.single_sideband(total(grid)).tolist(),
        "isf": {name: {key: results["nodes"][name][key] for key in ("gamma_rms", "gamma_0", "q_max")}
                for name in ISF_NODES},
        "sensitivity_hz_per_v": {key: sensitivity[key] for key in ("vbn", "vbp")},
        "stage_white": stage_table, "pump": pump, "pulse": pulse, "buffer": buffer,
        "cpu_seconds": seconds,
    }
    (folder / "phase_noise.json").write_text(json.dumps(record, indent=1, default=float))
    print(f"note: {NOTE}", flush=True)
    figures = {"rj_rms_ps": rms * 1e12, "rj_cpu_min": sum(seconds.values()) / 60}
    for name, value in parts.items():
        figures[f"rj_share_{name.replace(' ', '_')}"] = value
    return figures


def main():
    parser = argparse.ArgumentParser(description="Random-jitter estimate again from a model bench run at tt")
    parser.add_argument("folder", type=Path, help="the model bench's run folder, with header.spice, cells.spice, "
                                                  "inject_1200.sp and startup/startup_blocks.json")
    parser.add_argument("--root", type=Path, default=Path.cwd())
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    try:
        setting = Setting({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                           "SIGNOFF_DIR": str(folder), "ROOT": str(arguments.root.resolve())})
        blocks = plant.load_blocks(json.loads((folder / "startup" / "startup_blocks.json").read_text())["blocks"])
        figures = estimate(setting, blocks, (folder / "inject_1200.sp").read_text(), again=True)
    except (OSError, KeyError, ValueError, MeasurementError, SimulationError, plant.PlantError) as error:
        print(f"random jitter not estimated: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
