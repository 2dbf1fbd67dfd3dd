"""Model of the loop bench's reference step"""

import math

import numpy as np

from nemtrak import alignment, decks, model, model_bench
from nemtrak.decks import N, TARGET, TREF
from nemtrak.injection import evaluate_response
from nemtrak.measure import MeasurementError
from nemtrak.spice import RUN_CPU

# Cycles that the model runs before the step, from the operating point, to settle in lock
WARM_CYCLES = 200
SETTLED = 0.1e-12
# The straight ring curve reaches past the 14 mV that a 100 ps pump pulse puts on C2
CURVE_SPAN = 0.1
BLOCK_RUNS = ("inject_1200", "inject_1200_again", "pump", "filter")


def measure_blocks(setting, preset):
    """The injection's phase response at 1.2 GHz, the pumps and the filter at the preset, from
    the model bench's own block runs"""
    ring = decks.ring_level((setting.root / "build" / "nemtrak_core.spice").read_text())
    frequency, coefficients, figures = model_bench.measure_injection(setting, ring, preset["band"],
                                                                     preset["control"], TARGET)
    up, down, standing = model_bench.measure_pump(setting, preset["control"])
    leakage, fits = model_bench.measure_filter(setting, [preset["control"]])
    return {
        "injection": (frequency, coefficients, figures),
        "pump": (up, down, standing),
        "leakage": leakage,
        "acquisition": fits[(preset["control"], 0)],
        "tracking": fits[(preset["control"], 1)],
    }


def block_cpu_minutes():
    """CPU of the block runs that the step model adds, from each run's own usage"""
    return sum(RUN_CPU.get(name, 0.0) for name in BLOCK_RUNS) / 60


def ring_line(controls, corrections, gain):
    """Control voltages and ring frequencies of a straight curve through the detuning run's
    plateaus at the preset's gain.

    The plateaus give the analog top's own frequency level, as a correction per reference
    cycle (positive when the ring runs slow), and the preset's settled control steps give the
    slope, which the plateaus' few millivolts cannot give as well.
    """
    controls = np.asarray(controls, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if controls.shape != (2,) or corrections.shape != (2,) or not np.all(np.isfinite(corrections)):
        raise MeasurementError("the ring line needs a correction on each of two plateaus")
    if not gain > 0:
        raise MeasurementError(f"ring gain {gain:.3g} Hz/V is not positive")
    centre = float(controls.mean())
    frequency = N / (TREF + float(corrections.mean()))
    ends = np.array([centre - CURVE_SPAN, centre + CURVE_SPAN])
    return ends, frequency + gain * (ends - centre)


def fit(setting, preset, detuning, measured):
    """model.Blocks around the locked point, and the point itself.

    detuning holds the injection-only run's held controls and its cycles. The bands that the
    preset search did not choose hold nan, and the blocks carry no divider, so the blocks
    serve model.simulate at this point alone.
    """
    controls, (indices, phases, corrections, _, pulls, _) = detuning
    low, high = alignment.plateau_corrections(controls, indices, corrections)
    neutral, _ = alignment.neutral_phase(phases, pulls)
    levels, frequencies = ring_line(controls, [low, high], preset["gain"])
    bands = np.full((model.BANDS, levels.size), np.nan)
    bands[preset["band"]] = frequencies

    frequency, coefficients, _ = measured["injection"]
    up, down, standing = measured["pump"]
    acquisition, tracking = measured["acquisition"], measured["tracking"]
    blocks = model.Blocks(
        corner=setting.corner, vdd=setting.vdd, temp=setting.temp,
        ring=model.Ring(levels, bands, preset["code"], {}, 0.0, math.nan),
        injection=model.Injection(np.array([frequency]), np.atleast_2d(coefficients)),
        divider=None,
        pump=model.Pump(tuple(up), tuple(down), tuple(standing), measured["leakage"]),
        filter=model.Filter(acquisition[0], tracking[0], acquisition[1], acquisition[2], math.nan),
        bias_startup=math.nan,
        alignment=neutral,
    )
    control = float(np.interp(TARGET, frequencies, levels))
    point = {"band": preset["band"], "control": control, "gain": preset["gain"], "frequency": TARGET}
    return blocks, point


def injection_beta(blocks):
    coefficients = model.response_coefficients(blocks.injection, TARGET)
    _, slope = evaluate_response(coefficients, np.array([model.lock_phase(coefficients)]))
    return float(-slope[0])


def step_response(blocks, point, size, after):
    """The model's lateness at the reference edge before the step, at the stepped edge and at
    the after edges that follow, from a run that settles in lock first"""
    cycles = WARM_CYCLES + after + 1
    record = model.simulate(blocks, N, cycles, control=point["control"], steps=[(WARM_CYCLES, size)],
                            band=point["band"], code=blocks.ring.reference_code, point=point)
    lateness = record["phase_error"]
    settled = lateness[WARM_CYCLES - 20:WARM_CYCLES]
    if np.ptp(settled) > SETTLED:
        raise model.ModelError(f"the model still moves {np.ptp(settled) * 1e12:.2f} ps before the step")
    if not np.all(record["dividing"]):
        raise model.ModelError("the model's divider stops")
    return lateness[WARM_CYCLES - 1:], record
