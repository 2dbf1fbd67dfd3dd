"""Injection-only runs of the analog top, with the pump apart from the ring's control"""

import numpy as np

from nemtrak import decks, measure
from nemtrak.decks import FIRST_EDGE, N, STEP, TARGET, TREF
from nemtrak.spice import SimulationError

SHIFT = 275e-12
HOLD_RELEASE = 0.5
PUMP_ON = 1.5
FIRST_FB = 3
STEP_CYCLE = 6
LAST_EDGE = 11
SAMPLE_LEAD = 2.5e-9
PLATEAU_CORRECTION = 6e-12
# The phase response stays straight to about 16 ps of pull with the strong pulse, which a
# plateau 1.5 mV off the ring's own centre reaches at ff_cold
FIT_LIMIT = 16e-12
LEAST_SPREAD = 10e-12
# 4 ps of pull moves fb by about 10 ps at the injection's usual strength
LEAST_PULL_SPREAD = 4e-12
FREE_EDGES = 6


def pump_apart(core_text):
    """The analog top with its pump and filter moved from vctrl onto ports of their own.

    The ring then runs at a held control voltage while the pump drives the real filter,
    the pump through pump_out and the filter at pump_filter, for a meter between them.
    """
    found = {"head": False, "xcp": False, "xlf": False}
    out = []
    inside = False
    for tokens in decks.netlist_lines(core_text):
        line = " ".join(tokens)
        word = tokens[0].lower()
        if word == ".subckt" and tokens[1] == "nemtrak_core":
            if "vctrl" not in tokens[2:]:
                raise SimulationError("the analog top has no vctrl port")
            inside = found["head"] = True
            out.append(" ".join([".subckt", "align_core"] + tokens[2:] + ["pump_out", "pump_filter"]))
        elif inside and word.startswith(".ends"):
            inside = False
            out.append(".ends align_core")
        elif inside and word in ("xcp", "xlf"):
            if "vctrl" not in tokens[1:-1]:
                raise SimulationError(f"{word} does not drive vctrl")
            found[word] = True
            net = "pump_out" if word == "xcp" else "pump_filter"
            out.append(" ".join([net if token == "vctrl" else token for token in tokens]))
        elif inside and word[0] != "*":
            out.append(line)
    missing = [name for name, seen in found.items() if not seen]
    if missing:
        raise SimulationError("analog top lacks " + ", ".join(missing))
    return "\n".join(out) + "\n"


def reference_edges():
    """Rising reference edges: the first starts the ring, every later one comes SHIFT late.

    The ring starts where the pulse that kicked it left it, close to the injection's unstable
    zero, so the shift moves the later pulses near the stable one.
    """
    return [FIRST_EDGE + index * TREF + (SHIFT if index else 0.0) for index in range(LAST_EDGE + 2)]


def reference_source(edges):
    """Reference through 50 ohm with real edges"""
    return decks.pulse_train("vref", "refsource", edges, TREF / 2)


# Pump load as the pump bench has it: the filter node carries a copy of the ring's V-to-I,
# with a bias generator of its own whose other outputs sink into diodes. The pump's charge is
# read from the current through a meter at its output, because the filter voltage moves only
# 20 uV a femtocoulomb, under the solver's tolerance on a 0.86 V node.
PUMP_LOAD = """
vmeter pump_out pump_filter 0
xpbias pbias_ring pbias_div pbias_buf pbias_fb pbias_cp pvpreset vdd vss bias_gen
xpdiv_load pbias_div pbias_div vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpbuf_load pbias_buf pbias_buf vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpfb_load pbias_fb pbias_fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpcp_load pbias_cp pbias_cp vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpvtoi pump_filter vdd pbias_ring pvbn vdd vss ring_vtoi
cpvbn pvbn vss 200f
"""

# fb at the PFD's input, ahead of tspc_div's buffer for the fb port
FB = "v(xcore.fb_pfd)"
VECTORS = (f"v(ref) v(xcore.refd) {FB} v(xcore.inj) v(xcore.ringp) v(xcore.ringn) "
           "i(vmeter) v(pump_filter) v(vdd)")


def alignment_deck(setting, core, preset, controls, tag, last=LAST_EDGE, tail=TREF / 4):
    """One run to edge last at the preset's band and code: the ring held at controls[0], then
    at controls[1] from the middle of cycle STEP_CYCLE, the divider released, and the pump
    driving its own filter"""
    edges = reference_edges()
    step = edges[STEP_CYCLE] + TREF / 2
    stop = edges[last] + tail
    levels = decks.fixed_levels(preset["band"], preset["code"])
    levels.pop("div_rst")
    sources = "\n".join([
        decks.level_sources(levels),
        decks.pwl_source("div_hold", [(0, 1), (FIRST_EDGE + HOLD_RELEASE * TREF, 0)]),
        decks.pwl_source("cp_en", [(0, 0), (FIRST_EDGE + PUMP_ON * TREF, 1)]),
        reference_source(edges),
        decks.stepped_control(controls, [0.0, step]),
        # Mismatch is drawn in netlist order, so the pump load follows the analog top to
        # leave its blocks the draws that the ring-level calibration decks give them
        PUMP_LOAD,
        decks.controller_loads(),
    ])
    start = controls[0]
    body = core + f".ic v(pump_filter)={start:.5f}\n"
    analysis = f"tran {STEP:.3e} {stop:.5e} 0 {STEP:.3e}\nwrdata {tag}.txt {VECTORS}"
    instance = "xcore " + decks.CORE_PORTS + " pump_out pump_filter align_core"
    return decks.deck(setting, f"alignment at {controls[0]:.4f} and {controls[1]:.4f} V", instance,
                      sources, body, analysis, above=("ring",), written_only=True)


def pulse_pulls(edges, pulses, period, guard=None, least=3, most=FREE_EDGES):
    """Ring phase at each injection pulse and the pull of that pulse.

    Straight lines through up to most free-running ring edges before the pulse and after it,
    each kept guard clear of the pulses, give the crossing nearest the pulse's centre as the
    ring would have made it without the pulse and as it made it with the pulse. The phase is
    the first less the centre, and the pull is how far the pulse moved that crossing earlier.
    Returns arrays of the pulse centre, phase and pull, for the pulses that have least edges
    on both sides.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    guard = period if guard is None else guard
    if not period > 0 or guard < 0 or least < 2:
        raise measure.MeasurementError("pulse pulls need a positive period and two edges a side")
    found = []
    for earlier, (start, stop), later in zip(pulses, pulses[1:], pulses[2:]):
        before = edges[(edges > earlier[1] + guard) & (edges < start - guard)][-most:]
        after = edges[(edges > stop + guard) & (edges < later[0] - guard)][:most]
        if before.size < least or after.size < least:
            continue
        centre = 0.5 * (start + stop)
        lines = [np.polyfit(np.arange(side.size), side, 1) for side in (before, after)]
        free, pulled = [line[1] + line[0] * np.round((centre - line[1]) / line[0]) for line in lines]
        pull = (free - pulled + period / 2) % period - period / 2
        found.append((centre, free - centre, pull))
    if not found:
        raise measure.MeasurementError("no pulse has free-running ring edges on both sides")
    return tuple(np.array(column) for column in zip(*found))


def cycles(vectors, edges):
    """Per reference cycle k from FIRST_FB: fb minus refd, the injection's correction, the ring's
    phase at the pulse of edge k and that pulse's pull, and the pump's charge.

    The phase is taken at the PFD's inputs, positive when fb lags. Between pulses the ring runs
    free and drifts by the correction (positive when it runs slow). The pull is measured on the
    ring itself, because fb comes from ring edges that follow the pulse of its own edge and so
    carries part of that pulse's pull. The charge of cycle k is the pump's output current
    integrated from SAMPLE_LEAD before edge k to SAMPLE_LEAD before edge k + 1. Returns arrays
    of the edge index, phase, correction, ring phase, pull and charge.
    """
    for name in ("time", "v(vdd)", "v(xcore.refd)", FB, "v(xcore.inj)", "v(xcore.ringp)",
                 "v(xcore.ringn)", "i(vmeter)"):
        if name not in vectors:
            raise measure.MeasurementError(f"record has no {name}")
    time = vectors["time"]
    half = 0.5 * float(np.mean(vectors["v(vdd)"]))
    indices = np.arange(FIRST_FB, len(edges) - 1)
    if time[-1] < edges[indices[-1]] + TREF / 5:
        raise measure.MeasurementError(f"record ends at {time[-1] * 1e9:.1f} ns")

    # Phase of fb against refd at each edge
    refd = measure.in_window(measure.crossings(time, vectors["v(xcore.refd)"], half), edges[FIRST_FB])
    refd = refd[refd < edges[indices[-1]] + TREF / 2]
    if refd.size != indices.size:
        raise measure.MeasurementError(f"{refd.size} refd edges for {indices.size} reference edges")
    fb = measure.crossings(time, vectors[FB], half)
    phases = measure.phase_errors(refd, fb)

    # Fail a divider that miscounts, because the pump then sees whole ring periods of error
    counted = measure.in_window(fb, refd[0] - TREF / 2, refd[-1] + TREF / 2)
    if counted.size != refd.size or np.any(np.abs(np.diff(phases)) > 0.5 / TARGET):
        raise measure.MeasurementError(f"{counted.size} fb edges for {refd.size} refd edges, "
                                       f"phase steps up to {np.max(np.abs(np.diff(phases))) * 1e12:.0f} ps: "
                                       f"the divider does not divide by {N}")

    # Free-running drift between the pulses of successive edges
    starts, found = decks.free_run_corrections(vectors, half)
    corrections = np.full(indices.size, np.nan)
    for position, index in enumerate(indices[:-1]):
        inside = (starts > edges[index]) & (starts < edges[index + 1])
        if np.count_nonzero(inside) == 1 and index != STEP_CYCLE:
            corrections[position] = found[inside][0]

    # Pull of each edge's own pulse
    ring = measure.crossings(time, vectors["v(xcore.ringp)"] - vectors["v(xcore.ringn)"], 0.0)
    pulses = decks.injection_pulses(vectors, half)
    centres, ring_found, pulls_found = pulse_pulls(ring, pulses, 1 / TARGET)
    ring_phases = np.full(indices.size, np.nan)
    pulls = np.full(indices.size, np.nan)
    for position, index in enumerate(indices):
        inside = (centres > edges[index]) & (centres < edges[index] + TREF / 2)
        if np.count_nonzero(inside) == 1:
            ring_phases[position] = ring_found[inside][0]
            pulls[position] = pulls_found[inside][0]

    # Charge from the pump in each cycle
    charges = np.full(indices.size, np.nan)
    current = vectors["i(vmeter)"]
    for position, index in enumerate(indices[:-1]):
        start, stop = edges[index] - SAMPLE_LEAD, edges[index + 1] - SAMPLE_LEAD
        inside = (time > start) & (time < stop)
        moments = np.concatenate(([start], time[inside], [stop]))
        charges[position] = np.trapezoid(np.interp(moments, time, current), moments)
    return indices, phases, corrections, ring_phases, pulls, charges


def line_fit(x, y, least_spread=LEAST_SPREAD):
    """Slope and intercept of a least-squares straight line, which needs a spread in x"""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3:
        raise measure.MeasurementError(f"{x.size} points, need at least 3 for a line")
    if np.ptp(x) < least_spread:
        raise measure.MeasurementError(f"points span {np.ptp(x) * 1e12:.1f} ps, need {least_spread * 1e12:.0f}")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def neutral_phase(phases, pulls, limit=FIT_LIMIT):
    """fb minus refd where the injection pulls nothing, and its slope against the pull.

    Only cycles whose pull stays within limit are fitted, because the phase response bends
    beyond its straight part.
    """
    phases = np.asarray(phases, dtype=float)
    pulls = np.asarray(pulls, dtype=float)
    keep = np.isfinite(pulls) & np.isfinite(phases) & (np.abs(pulls) <= limit)
    slope, intercept = line_fit(pulls[keep], phases[keep], LEAST_PULL_SPREAD)
    if not slope > 0:
        raise measure.MeasurementError(f"fb does not lag further as the pull grows (slope {slope:.3g})")
    return intercept, slope


def injection_beta(ring_phases, pulls, limit=FIT_LIMIT):
    """Share of the ring's phase that one pulse takes back, from the pull against the ring's phase"""
    ring_phases = np.asarray(ring_phases, dtype=float)
    pulls = np.asarray(pulls, dtype=float)
    keep = np.isfinite(pulls) & np.isfinite(ring_phases) & (np.abs(pulls) <= limit)
    slope, _ = line_fit(ring_phases[keep], pulls[keep])
    if not slope > 0:
        raise measure.MeasurementError(f"the injection's pull falls with the ring's phase (slope {slope:.3g})")
    return slope


def zero_offset_charge(phases, charges, limit=0.25 / TARGET):
    """Pump charge per cycle at zero fb-to-refd offset, and the pump current.

    Cycles whose fb lands beyond limit from refd are left out, because there the PFD
    compares refd with another ring edge.
    """
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    keep = np.isfinite(charges) & (np.abs(phases) <= limit)
    current, charge = line_fit(phases[keep], charges[keep])
    return charge, current


def probe_correction(vectors):
    """Correction in the last interval between pulses of a short run"""
    for name in ("time", "v(vdd)", "v(xcore.inj)", "v(xcore.ringp)", "v(xcore.ringn)"):
        if name not in vectors:
            raise measure.MeasurementError(f"record has no {name}")
    half = 0.5 * float(np.mean(vectors["v(vdd)"]))
    _, corrections = decks.free_run_corrections(vectors, half)
    return float(corrections[-1])


def correction_slope(gain):
    """Fall of the correction per volt of control for a ring gain in Hz per volt, at which
    the correction falls by N times the period change"""
    if not gain > 0:
        raise measure.MeasurementError(f"ring gain {gain:.3g} Hz/V is not positive")
    return N * gain / TARGET ** 2


def measured_slope(tried, gain):
    """Correction slope from the secant of the last two probes, or from the gain with one"""
    if len(tried) < 2:
        return correction_slope(gain)
    (earlier, before), (control, correction) = tried[-2:]
    if control == earlier or correction == before:
        raise measure.MeasurementError("the correction does not move with the control voltage")
    slope = (before - correction) / (control - earlier)
    if not slope > 0:
        raise measure.MeasurementError(f"the correction rises with the control voltage "
                                       f"({slope * 1e9:.3g} ps/mV)")
    return slope


def next_control(tried, gain):
    """Next control voltage toward zero correction from (control, correction) pairs"""
    control, correction = tried[-1]
    return control + correction / measured_slope(tried, gain)


def plateau_controls(centre, slope, correction=PLATEAU_CORRECTION):
    """Control voltages either side of the centre at which the ring drifts by about
    correction a reference cycle, slow on the first plateau and fast on the second"""
    if not slope > 0 or not correction > 0:
        raise measure.MeasurementError("plateaus need a positive slope and correction")
    return [centre - correction / slope, centre + correction / slope]


def fold(phases, period=1 / TARGET):
    """Phases brought within half a ring period of zero"""
    return (np.asarray(phases, dtype=float) + period / 2) % period - period / 2


def locked_control(controls, indices, phases, corrections, pulls, charges):
    """Control voltage at which the locked loop holds the ring, from a run at two held voltages.

    The locked loop holds fb where the pump's charge per cycle is zero, and there each pulse
    must take back the ring's free-running correction. The line of fb against the pull gives
    the pull at that phase, and the line of the correction against the control voltage through
    the two plateaus gives the voltage at which the correction equals it. Returns the voltage
    and the correction that the locked loop holds.
    """
    indices = np.asarray(indices)
    phases = np.asarray(phases, dtype=float)
    if np.any(np.abs(fold(phases) - phases) > 0.25 / TARGET):
        raise measure.MeasurementError("fb lands whole ring periods from refd")
    neutral, slope = neutral_phase(phases, pulls)

    # The pump's first cycle after the PFD's release is left out
    charge, current = zero_offset_charge(phases[1:], np.asarray(charges, dtype=float)[1:])
    if not current > 0:
        raise measure.MeasurementError(f"pump charge falls as fb lags ({current * 1e6:.3g} uA)")
    held = (-charge / current - neutral) / slope

    # Correction on each plateau, without the cycle that the step falls in
    corrections = np.asarray(corrections, dtype=float)
    plateaus = [corrections[(indices > FIRST_FB) & (indices <= STEP_CYCLE)],
                corrections[indices > STEP_CYCLE + 1]]
    if any(not np.any(np.isfinite(values)) for values in plateaus) or controls[1] == controls[0]:
        raise measure.MeasurementError("no correction on one of the plateaus")
    low, high = (float(np.nanmean(values)) for values in plateaus)
    falling = (low - high) / (controls[1] - controls[0])
    if not falling > 0:
        raise measure.MeasurementError(f"the correction rises with the control voltage "
                                       f"({falling * 1e9:.3g} ps/mV)")
    return controls[0] + (low - held) / falling, held
