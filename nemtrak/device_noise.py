"""Ring and bias device noise"""

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from nemtrak import measure, phase_noise
from nemtrak import model_decks as md
from nemtrak.measure import MeasurementError
from nemtrak.spice import timed_run

POINTS = 24
SWEEP = (4, 1e3, 1e10)
FLICKER_AT = 1e3
WHITE_FLOOR_AT = 1e6
SHIFT = 10e-3
SHIFT_STOP = 36e-9
SHIFT_WINDOW = (16e-9, 35e-9)
STAGE = "xcore.xring"
HELD = ("outp", "outn", "tail")
# Stage x3 takes s2 and drives the ring's outputs
STAGE_NODES = {"inp": "v(xcore.xring.s2p)", "inn": "v(xcore.xring.s2n)", "outp": "v(xcore.ringp)",
               "outn": "v(xcore.ringn)", "tail": "v(xcore.xring.x3.tail)", "vbn": "v(xcore.xring.vbn)",
               "vbp": "v(xcore.xring.vbp)", "inj": "v(xcore.inj)"}


# Netlist pieces

def subckt(text, name):
    """Lines of one subcircuit, from .subckt to .ends"""
    match = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise MeasurementError(f"no subcircuit {name}")
    return match.group(0)


def shifted_ring(ring_text, shift_n=0.0, shift_p=0.0):
    """The ring with vbn and vbp of its three stages moved from the bias by fixed sources.

    The replica keeps the unshifted vbn, so a shift of vbn leaves vbp where it was.
    """
    text = subckt(ring_text, "ring")
    replica = re.search(r"^xreplica vbn vbp ", text, re.MULTILINE)
    vtoi = re.search(r"^(xvtoi .*) vbn (vdd vss ring_vtoi)$", text, re.MULTILINE)
    if replica is None or vtoi is None:
        raise MeasurementError("the ring does not bias its stages through xreplica and xvtoi")
    text = text.replace(replica.group(0), "xreplica vbn_bias vbp_bias ")
    text = text.replace(vtoi.group(0), f"{vtoi.group(1)} vbn_bias {vtoi.group(2)}")
    return text.replace(".ends ring", f"vshift_n vbn vbn_bias {shift_n:.6g}\nvshift_p vbp vbp_bias {shift_p:.6g}\n"
                                      ".ends ring")


def source_levels(deck_text, prefix):
    """DC level (in units of vdd) of every source named v<prefix>N in a deck"""
    found = dict(re.findall(rf"^v({prefix}\d+) \S+ 0 \{{([0-9.]+)\*vdd\}}", deck_text, re.MULTILINE))
    if not found:
        raise MeasurementError(f"the deck has no {prefix} sources")
    return {name: float(value) for name, value in found.items()}


def deck_lines(deck_text, first_word):
    return [line for line in deck_text.splitlines() if line.split()[:1] and line.split()[0].lower() == first_word]


def noise_readers(analyses, tag):
    """Control lines writing each .noise analysis's spectrum to tag_k.txt, counting ngspice's plots"""
    lines = []
    for index, analysis in enumerate(analyses):
        lines += [analysis, f"setplot noise{2 * index + 1}", f"wrdata {tag}_{index}.txt onoise_spectrum"]
    return lines


def read_spectrum(path):
    """(frequencies, single-sided density) of one written noise spectrum, squared from V/sqrt(Hz)"""
    if not path.is_file():
        raise MeasurementError(f"{path.name} was not written")
    vectors = measure.read_vectors(path)
    if "onoise_spectrum" not in vectors:
        raise MeasurementError(f"{path.name} holds no noise spectrum")
    frequencies, values = vectors["time"], vectors["onoise_spectrum"]
    if frequencies.size < 3 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError(f"{path.name} holds a garbled noise spectrum")
    return frequencies, values ** 2


def at(frequencies, densities, frequency):
    """A density at one frequency, log-log between sweep points"""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasurementError(f"{frequency:.3g} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(np.maximum(densities, 1e-60)))))


def white_and_flicker(frequencies, densities, carrier):
    """White density at the carrier and flicker coefficient (A^2) from the excess at FLICKER_AT"""
    white = at(frequencies, densities, carrier)
    excess = at(frequencies, densities, FLICKER_AT) - at(frequencies, densities, WHITE_FLOOR_AT)
    return white, max(excess, 0.0) * FLICKER_AT


# Stage noise over the cycle

def stage_points(reference, rising, stretches, period, points=POINTS):
    """Times of points spread over one ring cycle in the middle of the longest free stretch, with
    their phases after the cycle's rising edge"""
    start, stop = max(stretches, key=lambda pair: pair[1] - pair[0])
    inside = rising[(rising >= start) & (rising + period <= stop)]
    if inside.size == 0:
        raise MeasurementError("no free-running ring cycle for the stage noise")
    origin = float(inside[inside.size // 2])
    phases = np.arange(points) / points
    return origin + phases * period, phases


def stage_levels(reference, times):
    """Node voltages of stage x3 at each time"""
    missing = [vector for vector in STAGE_NODES.values() if vector not in reference]
    if missing:
        raise MeasurementError(f"the reference run did not record {', '.join(missing)}")
    return [{name: float(np.interp(time, reference["time"], reference[vector]))
             for name, vector in STAGE_NODES.items()} for time in times]


def stage_deck(preamble, stage_text, levels, bands, vdd, tag):
    """Short-circuit noise currents of the held outputs and tail of one ring stage at each point.

    Every pin is held by a source at its level in the running ring, and a 1 ohm CCVS reads each
    held node's current as a voltage, because .noise only takes a voltage output.
    """
    first = levels[0]
    body = [f"ring stage noise at {len(levels)} points of the cycle", preamble.rstrip(), stage_text,
            "vsupply vdd 0 {vdd}", "vground vss 0 0",
            "xstage inp inn held_outp held_outn vbn vbp " + " ".join(f"band_t{bit}" for bit in range(7))
            + " inj vdd vss held_tail ring_stage_open"]
    body += [f"v{name} {name} 0 dc {first[name]:.6f}" for name in ("inp", "inn", "vbn", "vbp", "inj")]
    body += [f"vheld_{name} held_{name} 0 dc {first[name]:.6f}{' ac 1' if name == 'outp' else ''}" for name in HELD]
    body += [f"hread_{name} read_{name} 0 vheld_{name} 1" for name in HELD]
    body += [f"vband_t{bit} band_t{bit} 0 {bands[f'band_t{bit}'] * vdd:g}" for bit in range(7)]
    body += [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    analyses = []
    for level in levels:
        sets = [f"alter v{name} dc = {level[name]:.6f}" for name in ("inp", "inn", "vbn", "vbp", "inj")]
        sets += [f"alter vheld_{name} dc = {level[name]:.6f}" for name in HELD]
        for name in HELD:
            analyses.append("\n".join(sets) + f"\nnoise v(read_{name}) vheld_outp dec {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}")
    body += noise_readers(analyses, tag) + [".endc", ".end"]
    return "\n".join(body) + "\n"


def stage_sources(folder, tag, phases, carrier, count_outputs=6, count_tails=3):
    """Sources for the phase-noise model: each output node of the ring and each tail, white and
    flicker at each phase, counted by the ring's symmetry"""
    white = {name: [] for name in HELD}
    flicker = {name: [] for name in HELD}
    for point in range(phases.size):
        for index, name in enumerate(HELD):
            found = white_and_flicker(*read_spectrum(folder / f"{tag}_{point * len(HELD) + index}.txt"), carrier)
            white[name].append(found[0])
            flicker[name].append(found[1])

    # Take outp's noise and ISF for all six outputs, because outn and the other stages repeat it
    # half a cycle and a third of a cycle on
    return {
        "ring outputs": phase_noise.Source("ringp", np.array(white["outp"]), flicker=np.array(flicker["outp"]),
                                           phases=phases, count=count_outputs),
        "ring tails": phase_noise.Source("tail3", np.array(white["tail"]), flicker=np.array(flicker["tail"]),
                                         phases=phases, count=count_tails),
    }, {"outp": white["outp"], "outn": white["outn"], "tail": white["tail"],
        "outp_flicker": flicker["outp"], "tail_flicker": flicker["tail"]}


# Bias nodes that set the ring's frequency

def shift_deck(inject_text, ring_text, shift_n, shift_p, tag):
    """The injection deck with one starting pulse, the ring's vbn and vbp shifted, and a short run"""
    lines = []
    pulse = None
    for line in inject_text.splitlines():
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".include" and line.rstrip().endswith("ring.spice"):
            line = shifted_ring(ring_text, shift_n, shift_p)
        elif word == "vref":
            head, points = line.split("pwl(", 1)
            values = points.rstrip().rstrip(")").split()
            if len(values) < 10:
                raise MeasurementError("the reference source is not a train of pulses")
            line = f"{head}pwl({' '.join(values[:10])})"
            pulse = True
        elif word == "tran":
            step = float(words[1])
            line = f"tran {step:.4e} {SHIFT_STOP:.4e} 0 {step:.4e}"
        elif word == "wrdata":
            line = f"wrdata {tag}.txt v(xcore.ringp) v(xcore.ringn)"
        lines.append(line)
    if not pulse:
        raise MeasurementError("the injection deck has no reference source")
    lines[0] = f"{lines[0]}, vbn shifted {shift_n * 1e3:g} mV and vbp {shift_p * 1e3:g} mV, one pulse"
    return "\n".join(lines) + "\n"


def run_frequency(folder, text, tag):
    _, seconds = timed_run(text, folder, tag)
    vectors = measure.read_vectors(folder / f"{tag}.txt")
    difference = vectors["v(xcore.ringp)"] - vectors["v(xcore.ringn)"]
    rising = measure.crossings(vectors["time"], difference, 0.0, "rising")
    inside = rising[(rising >= SHIFT_WINDOW[0]) & (rising <= SHIFT_WINDOW[1])]
    if inside.size < 10:
        raise MeasurementError(f"{tag}: {inside.size} ring edges in the window")
    return (inside.size - 1) / (inside[-1] - inside[0]), seconds


def frequency_sensitivity(folder, inject_text, ring_text, shift=SHIFT):
    """dF/dV of the ring's vbn with vbp held and of vbp alone (Hz/V), from three short free runs"""
    jobs = {"shift_none": (0.0, 0.0), "shift_vbn": (shift, 0.0), "shift_vbp": (0.0, shift)}
    with ThreadPoolExecutor(len(jobs)) as pool:
        found = dict(zip(jobs, pool.map(
            lambda item: run_frequency(folder, shift_deck(inject_text, ring_text, *item[1], item[0]), item[0]),
            jobs.items())))
    base = found["shift_none"][0]
    return {"frequency": base, "vbn": (found["shift_vbn"][0] - base) / shift,
            "vbp": (found["shift_vbp"][0] - base) / shift,
            "seconds": sum(value[1] for value in found.values())}


def bias_deck(preamble, control, levels, bands, vdd, sensitivity, tag):
    """Noise of the ring's frequency from the V-to-I, the replica and the bias generator.

    vctrl is held by a noiseless source, because the filter's noise is a path of its own. The
    three stages load vbn and vbp with their inputs at the ring's common mode. A behavioural
    source weighs vbn and vbp by the ring's sensitivity to each, which is noiseless.
    """
    common = 0.5 * (levels["outp"] + levels["outn"])
    bits = " ".join(f"band_t{bit}" for bit in range(7))
    body = [f"ring bias noise at vctrl {control:.4f} V", preamble.rstrip(), "vsupply vdd 0 {vdd}", "vground vss 0 0",
            "xbias ibias_ring ibias_div ibias_buf ibias_fb ibias_cp vpreset vdd vss bias_gen",
            md.bias_loads(("ibias_div", "ibias_buf", "ibias_fb", "ibias_cp")),
            "xvtoi vctrl vdd ibias_ring vbn vdd vss ring_vtoi",
            "xreplica vbn vbp vdd vdd vss ring_replica",
            *[f"xload{index} common common out{index}p out{index}n vbn vbp {bits} vss vdd vss ring_stage"
              for index in range(3)],
            f"vcommon common 0 dc {common:.5f}",
            f"vcontrol vctrl 0 dc {control:.5f} ac 1",
            *[f"vband_t{bit} band_t{bit} 0 {bands[f'band_t{bit}'] * vdd:g}" for bit in range(7)],
            f"bfrequency frequency 0 v = {sensitivity['vbn']:.6e} * v(vbn) + {sensitivity['vbp']:.6e} * v(vbp)",
            ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            *noise_readers([f"noise v(frequency) vcontrol dec {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}"], tag),
            "op", "echo bias_vbn $&v(vbn)", "echo bias_vbp $&v(vbp)",
            ".endc", ".end"]
    return "\n".join(body) + "\n"
