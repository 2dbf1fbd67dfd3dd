"""Block noise at bias points"""

import math
from dataclasses import dataclass

import numpy as np

from nemtrak import decks, device_noise, measure
from nemtrak import model_decks as md
from nemtrak.measure import MeasurementError
from nemtrak.spice import timed_run

# Every density here is single-sided over f > 0, as ngspice's .noise gives it. ngspice has no
# periodic noise analysis and its devices are silent in a transient, so every figure is an
# estimate from .noise at bias points, with the bias points taken from short transients.

# Operating point at 1.2 GHz in band 2 at tt, from the model bench
CONTROL = 0.955
BAND = 2
RING_FREQUENCY = 1.2e9
RING_SWING = 0.43
# Mean of ringp and ringn in the model bench's injection run at 1.2 GHz
RING_COMMON_MODE = 1.53
FREF = decks.FREF

NOISE_BAND = (1e3, 1e9)
NOISE_POINTS = 10
FLICKER_FIT = (1e3, 1e6)
WHITE_PLATEAU = (0.3e9, 1e9)

PUMP_STEP = 10e-12
PUMP_CYCLES = 2
PUMP_TAIL = 2e-9

# Edge noise: short-circuit densities to 10 GHz, white level read where the gates are flat
EDGE_POINTS = 3
EDGE_SPAN = (1e5, 1e10)
EDGE_WHITE = (0.3e9, 3e9)
CAPACITANCE_FREQUENCY = 1e9
LEVELS = (0.1, 0.5, 0.9)

PULSE_STEP = 2e-12
PULSE_RISES = (0.5e-9, 3.5e-9)
PULSE_WIDTH = 1.5e-9
PULSE_STOP = 5e-9
PULSE_WINDOW = 0.4e-9
BUFFER_STEPS_PER_CYCLE = 200
BUFFER_CYCLES = 12

# Injection pulse path in inj_pulse, each node with its driver's inputs. The reference edge
# passes refb and refbuf before it splits, so both pulse edges share their timing noise.
PULSE_SHARED = (("refb", ("ref",)), ("refbuf", ("refb",)))
PULSE_RISE = (("injb", ("refbuf", "refdn", "enok")), ("inj", ("injb",)))
PULSE_FALL = (("w1", ("refbuf",)), ("w2", ("w1",)), ("refdn", ("w2",)),
              ("injb", ("refbuf", "refdn", "enok")), ("inj", ("injb",)))
PULSE_NODES = ("refb", "refbuf", "w1", "w2", "refdn", "injb", "enok")

# Output buffer path from the inputs to out. gb takes the input pair's edge through the coupling
# capacitor, so its stage holds the inputs and leaves dn free, and its noise includes the pair's.
BUFFER_PATH = (("gb", ("inp", "inn", "b1")), ("b1", ("gb", "a1")), ("b2", ("b1",)), ("out", ("b2",)))
BUFFER_NODES = ("gb", "b1", "b2", "a1")


# Pure helpers

def _finite(value, name):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} is empty or holds nan or infinity")
    return array


def _positive(value, name):
    array = _finite(value, name)
    if np.any(array <= 0):
        raise MeasurementError(f"{name} must be positive")
    return array


def edge_variance(density, duration, current):
    """Timing variance (s^2) of one edge from a white short-circuit current density (A^2/Hz)
    integrated over the edge's duration (s) against the current that moves the node (A).

    The single-sided density S gives S / 2 over both signs of frequency, so the charge
    integrated over the duration has variance S * duration / 2.
    """
    density = float(_positive(density, "noise density"))
    duration = float(_positive(duration, "edge duration"))
    current = float(_positive(abs(_finite(current, "edge current")), "edge current"))
    return density * duration / (2 * current ** 2)


def timing_density(sigma, rate):
    """Single-sided density (s^2/Hz) of a white sequence of timing errors of rms sigma taken at rate"""
    return 2 * float(_positive(sigma, "sigma")) ** 2 / float(_positive(rate, "rate"))


def phase_density(sigma, frequency):
    """Single-sided phase density (rad^2/Hz) of a clock whose every edge has an independent error"""
    frequency = float(_positive(frequency, "frequency"))
    return (2 * math.pi * frequency) ** 2 * timing_density(sigma, frequency)


def _band(frequency, density, low, high, least=2):
    frequency = _positive(frequency, "frequencies")
    density = _positive(density, "densities")
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise MeasurementError("frequencies and densities must be 1-D arrays of one length")
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(keep) < least:
        raise MeasurementError(f"{np.count_nonzero(keep)} points from {low:.3g} to {high:.3g} Hz, "
                               f"need {least}")
    return frequency[keep], density[keep]


def plateau(frequency, density, low, high):
    """Median density from low to high"""
    _, values = _band(frequency, density, low, high)
    return float(np.median(values))


def fit_white_flicker(frequency, density, low, high):
    """White level W and flicker coefficient K of S = W + K / f from low to high.

    The fit weighs each point by 1 / S, so that every point counts by its relative error.
    Returns W, K and the worst relative error of the fit.
    """
    frequency, density = _band(frequency, density, low, high, least=3)
    weight = 1 / density
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, density * weight, rcond=None)
    if not white > 0 or not flicker >= 0:
        raise MeasurementError(f"no white and flicker fit: W {white:.3g}, K {flicker:.3g}")
    error = float(np.max(np.abs(white + flicker / frequency - density) / density))
    return float(white), float(flicker), error


def corner_frequency(frequency, density, level, start):
    """First frequency above start at which density falls to level, interpolated in log-log"""
    frequency = _positive(frequency, "frequencies")
    density = _positive(density, "densities")
    above = frequency >= start
    for index in np.flatnonzero(above[:-1]):
        if density[index] >= level > density[index + 1]:
            share = math.log(density[index] / level) / math.log(density[index] / density[index + 1])
            return float(frequency[index] * (frequency[index + 1] / frequency[index]) ** share)
    raise MeasurementError(f"density does not fall to {level:.3g} above {start:.3g} Hz")


def tagged_value(text, tag):
    """The one finite number that a log prints after tag"""
    value = measure.tagged_value(text, tag)
    if not math.isfinite(value):
        raise MeasurementError(f"{tag} is {value}")
    return value


def read_spectra(path):
    """Frequencies and named densities squared (units^2/Hz) of a wrdata file of noise vectors"""
    frequency, values, names = measure.read_wrdata(path)
    if names is None:
        raise MeasurementError(f"{path}: no vector names")
    if np.any(frequency <= 0) or np.any(values < 0):
        raise MeasurementError(f"{path}: a frequency or density is not positive")
    return frequency, {name: values[:, column] ** 2 for column, name in enumerate(names)}


def device_totals(names):
    """Names of the per-device noise vectors, without their per-source parts.

    ngspice names a device's total onoise.m.path or onoise_r.path and each of its sources
    after it with a dot or an underscore, so a total is a name that another one extends.
    """
    names = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    extended = set()
    for name in names:
        for index, letter in enumerate(name):
            if letter in "._" and index > len("onoise"):
                extended.add(name[:index])
    return [name for name in names if name in extended]


def instance_path(name):
    """Instance path of a device noise vector, as a list of names"""
    parts = name[len("onoise") + 1:].split(".")
    return parts[1:]


def block_density(spectra, instance):
    """Sum of the device densities under one top-level instance"""
    totals = [name for name in device_totals(spectra) if instance_path(name)[:1] == [instance]]
    if not totals:
        raise MeasurementError(f"no noise vectors of devices in {instance}")
    return np.sum([spectra[name] for name in totals], axis=0), len(totals)


# Edges

@dataclass(frozen=True)
class Edge:
    time: float
    early: float
    late: float
    slope: float
    level: float
    swing: float

    @property
    def duration(self):
        return self.late - self.early


def _closest_crossing(time, signal, threshold, direction, near, start, stop):
    found = measure.in_window(measure.crossings(time, signal, threshold, direction), start, stop)
    if found.size == 0:
        raise MeasurementError(f"no {direction} crossing of {threshold:.3f} V from {start * 1e9:.3f} "
                               f"to {stop * 1e9:.3f} ns")
    return float(found[np.argmin(np.abs(found - near))])


def find_edge(time, signal, direction, near, half_window):
    """The edge of one direction nearest to near, with its 10, 50 and 90 % times between the
    extremes on either side of it within half_window, and its slope at 50 %"""
    time = _finite(time, "time")
    signal = _finite(signal, "signal")
    if time.shape != signal.shape or time.size < 3:
        raise MeasurementError("time and signal must be arrays of one length")
    start, stop = near - half_window, near + half_window
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three samples near {near * 1e9:.3f} ns")
    middle = 0.5 * (signal[inside].min() + signal[inside].max())
    rough = _closest_crossing(time, signal, middle, direction, near, start, stop)

    # Take the levels either side of the crossing
    before = inside & (time <= rough)
    after = inside & (time >= rough)
    if direction == "rising":
        first, last = signal[before].min(), signal[after].max()
    else:
        first, last = signal[before].max(), signal[after].min()
    if abs(last - first) <= 0:
        raise MeasurementError(f"no swing near {near * 1e9:.3f} ns")
    times = [_closest_crossing(time, signal, first + share * (last - first), direction, rough, start, stop)
             for share in LEVELS]
    if not times[0] <= times[1] <= times[2]:
        raise MeasurementError(f"edge near {near * 1e9:.3f} ns is not monotonic")
    slope = float(np.interp(times[1], time, np.gradient(signal, time)))
    return Edge(times[1], times[0], times[2], slope, first + 0.5 * (last - first), abs(last - first))


def high_intervals(time, signal, threshold):
    """(start, stop) of each stretch in which signal lies above threshold"""
    rises = list(measure.crossings(time, signal, threshold, "rising"))
    falls = list(measure.crossings(time, signal, threshold, "falling"))
    if signal[0] >= threshold:
        rises.insert(0, time[0])
    if signal[-1] >= threshold:
        falls.append(time[-1])
    if len(rises) != len(falls) or any(fall < rise for rise, fall in zip(rises, falls)):
        raise MeasurementError("unpaired crossings")
    return list(zip(rises, falls))


def overlap_time(first, second, start, stop):
    """Time within [start, stop] in which both lists of intervals are on"""
    total = 0.0
    for begin, end in first:
        for other_begin, other_end in second:
            low = max(begin, other_begin, start)
            high = min(end, other_end, stop)
            total += max(0.0, high - low)
    return total


# Decks

def noise_deck(setting, title, body, control_lines):
    """A deck for .noise, with the Sparse solver because KLU breaks .noise.

    The pump's bias needs more than the default 100 iterations at each analysis's own operating
    point, where a bare op would fall back on gmin stepping.
    """
    return md.block_deck(setting, title, body, control_lines, options="method=trap itl1=1000")


def run_deck(setting, text, tag):
    return timed_run(text, setting.folder, tag)


def cell_text(setting, name):
    """A cell's subcircuit as the netlist defines it"""
    return device_noise.subckt(setting.netlist.read_text(), name).splitlines()


def open_cell(setting, name, nodes):
    """The cell under the name name_open, with its internal nodes added to its ports"""
    lines = cell_text(setting, name)
    header = lines[0].split()
    ports = header[2:]
    body = "\n".join(lines[1:-1])
    missing = [node for node in nodes if not any(node in line.split()[1:] for line in lines[1:-1])]
    if missing:
        raise MeasurementError(f"{name} has no nodes {', '.join(missing)}")
    text = " ".join([".subckt", f"{name}_open", *ports, *nodes]) + "\n" + body + f"\n.ends {name}_open\n"
    return text, ports


def wire_loads(setting, nets, prefix=""):
    """Wire capacitors of the ring and the analog top on the given nets, as capacitors to vss"""
    lines = []
    for level in ("ring", "nemtrak_core"):
        text = (setting.root / "build" / f"{level}.spice").read_text()
        for tokens in decks.netlist_lines(text):
            if tokens[0].lower().startswith("cwire_") and tokens[1] in nets and len(tokens) >= 4:
                lines.append(f"cwire_{level}_{prefix}{tokens[1]} {prefix}{tokens[1]} vss {tokens[3]}")
    return "\n".join(lines)


def band_levels(band=BAND):
    return {f"band_t{bit}": 1 if bit < band else 0 for bit in range(7)}


def band_pins(band=BAND):
    return " ".join(f"band_t{bit}" for bit in range(7))


def sample(time, signal, at):
    return float(np.interp(at, time, signal))


def copy_density(spectra, index):
    """Sum of the device densities of one stage copy, whose instances all begin with xs<index>_"""
    prefix = f"xs{index}_"
    totals = [name for name in device_totals(spectra) if instance_path(name)[:1]
              and instance_path(name)[0].startswith(prefix)]
    if not totals:
        raise MeasurementError(f"no noise vectors of devices in copy {index}")
    return np.sum([spectra[name] for name in totals], axis=0)


def edge_noise(log, setting, tag, stages, edges):
    """Density, capacitance, current and variance of each held stage from the edge deck"""
    frequency, spectra = read_spectra(setting.folder / f"{tag}.txt")
    if "onoise_spectrum" not in spectra:
        raise MeasurementError(f"{tag}.txt has no onoise_spectrum")
    densities = [copy_density(spectra, index) for index in range(len(stages))]

    # The copies share only ideal sources, so their densities must add up to the whole
    share = np.sum(densities, axis=0) / spectra["onoise_spectrum"]
    if np.any(np.abs(share - 1) > 0.01):
        raise MeasurementError(f"the copies give {share.min():.3f} to {share.max():.3f} of the total")
    found = []
    for index, (name, edge, density) in enumerate(zip(stages, edges, densities)):
        white = plateau(frequency, density, *EDGE_WHITE)
        capacitance = tagged_value(log, f"rj_cap{index}")
        conductance = tagged_value(log, f"rj_g{index}")
        if capacitance <= 0:
            raise MeasurementError(f"{name}: capacitance {capacitance:.3g} F is not positive")
        held = abs(tagged_value(log, f"rj_idc{index}"))
        current = capacitance * abs(edge.slope)
        variance = edge_variance(white, edge.duration, current)
        found.append({"node": name, "white": white, "low": float(density[0]), "capacitance": capacitance,
                      "conductance": conductance, "current": current, "held": held,
                      "duration": edge.duration, "slope": edge.slope, "variance": variance})
        print(f"  {name}: S_i {white:.3g} A^2/Hz ({density[0] / white:.1f} of it at {frequency[0]:.0e} Hz, "
              f"{density[-1] / white:.2f} at {frequency[-1]:.0e} Hz), C {capacitance * 1e15:.1f} fF, "
              f"C/G {capacitance / conductance * 1e12 if conductance > 0 else math.inf:.0f} ps, "
              f"10-90 {edge.duration * 1e12:.1f} ps, I = C dV/dt {current * 1e6:.0f} uA "
              f"(held {held * 1e6:.0f} uA), sigma {math.sqrt(variance) * 1e15:.1f} fs", flush=True)
    return found


def held_copy_lines(index, levels, output, level):
    """Sources that hold one stage copy's inputs and output, and the output's meter.

    The meters are in series, so that one noise run reads every copy at once and the
    per-device densities split the sum between the copies.
    """
    lines = [f"vin{index}_{node} s{index}_{node} 0 {value:.5f}" for node, value in levels.items()]
    below = "0" if index == 0 else f"sense{index}"
    lines += [f"vout{index} s{index}_{output} 0 dc {level:.5f} ac 1",
              f"hsense{index} sense{index + 1} {below} vout{index} 1"]
    return lines


def edge_control(count, tag):
    """Admittance and held current of every copy, then one noise run over all of them"""
    lines = [f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}"]
    for index in range(count):
        lines += [f"let cap{index} = -imag(i(vout{index})) / (2 * pi * {CAPACITANCE_FREQUENCY:g})",
                  f"let g{index} = -real(i(vout{index}))",
                  f"echo rj_cap{index} $&cap{index}", f"echo rj_g{index} $&g{index}"]
    lines += ["destroy all", "op"]
    for index in range(count):
        lines += [f"let idc{index} = i(vout{index})", f"echo rj_idc{index} $&idc{index}"]
    lines += ["destroy all",
              f"noise v(sense{count}) vout0 dec {EDGE_POINTS} {EDGE_SPAN[0]:g} {EDGE_SPAN[1]:g} 1",
              "setplot previous",
              f"wrdata {tag}.txt all"]
    return lines


# Charge pump

def pump_on_deck(setting, control, tag):
    """The real pfd driving the cp into the loop filter and ring_vtoi, refd and fb together"""
    rises = [md.PUMP_FIRST + index * decks.TREF for index in range(PUMP_CYCLES)]
    body = "\n".join([
        md.edge_source("refd_clock", "refd", rises),
        md.edge_source("fb_clock", "fb", rises),
        decks.pwl_source("pfd_rst", [(0, 1), (md.PUMP_RELEASE, 0)]),
        decks.pwl_source("cp_en", [(0, 0), (md.PUMP_ENABLE, 1)]),
        decks.level_sources({"gear": 1, "preset": 0, "ring_en": 1}),
        "vmeter pump_out vctrl 0",
        md.pump_neighbours("pump_out"),
        f".ic v(vctrl)={control:.5f}",
    ])
    stop = rises[-1] + PUMP_TAIL
    lines = [f"tran {PUMP_STEP:.3e} {stop:.4e} 0 {PUMP_STEP:.3e}",
             f"wrdata {tag}.txt v(up) v(dn) v(xcp.gup) v(xcp.gdn)"]
    return md.block_deck(setting, "pump overlap with refd and fb together", body, lines), rises


def pump_noise_deck(setting, control, tag):
    """The cp alone with both switches on, then both off, its output held at control"""
    levels = {"up": 1, "upb": 0, "dn": 1, "dnb": 0, "cp_en": 1, "gear": 1}
    body = "\n".join([
        decks.level_sources(levels),
        "xbias ibias_ring ibias_div ibias_buf ibias_fb ibias_cp vpreset vdd vss bias_gen",
        md.bias_loads(("ibias_ring", "ibias_div", "ibias_buf", "ibias_fb")),
        "xcp up upb dn dnb cp_en gear ibias_cp pump_out vdd vss cp",
        f"vhold pump_out 0 dc {control:.5f} ac 1",
        "hsense sense 0 vhold 1",
    ])
    sweep = f"noise v(sense) vhold dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}"
    lines = ["op", "let standing = i(vhold)", "echo rj_standing_on $&standing", "destroy all",
             sweep, "setplot previous", f"wrdata {tag}_on.txt onoise_spectrum", "destroy all"]
    for name, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
        lines.append(f"alter v{name} dc = {setting.vdd * level:g}")
    lines += ["op", "let standing = i(vhold)", "echo rj_standing_off $&standing", "destroy all",
              sweep, "setplot previous", f"wrdata {tag}_off.txt onoise_spectrum"]
    return noise_deck(setting, "pump output current noise, both switches on and off", body, lines)


def pump_on_time(vectors, rises, vdd):
    """Time in each reference cycle with both switches on, from their gates at half the supply.

    The up switches are pfets driven by gup and the down switches nfets driven by gdn, so both
    conduct while gup is low and gdn high.
    """
    time = vectors["time"]
    half = 0.5 * vdd
    up = high_intervals(time, -vectors["v(xcp.gup)"], -half)
    down = high_intervals(time, vectors["v(xcp.gdn)"], half)
    pfd_up = high_intervals(time, vectors["v(up)"], half)
    pfd_down = high_intervals(time, vectors["v(dn)"], half)
    switches, gates = [], []
    for rise in rises:
        start, stop = rise - 0.5 * decks.TREF, rise + 0.5 * decks.TREF
        switches.append(overlap_time(up, down, start, stop))
        gates.append(overlap_time(pfd_up, pfd_down, start, stop))
    if min(switches) <= 0 or min(gates) <= 0:
        raise MeasurementError(f"no overlap of both pump sources: {switches}, pfd {gates}")
    return switches, gates


def pump_noise(setting, control=CONTROL, folder_tag="rj_pump"):
    """Output current noise of the charge pump in the tracking gear while UP and DN are both on.

    The cp is fed by the real bias_gen and its output is held at control by a voltage source
    whose current a 1 ohm CCVS reads. An estimate from .noise at this one bias point.

    The spectrum is not white plus flicker. The bias lines of the 330 um output sources (the
    feed mirror, the pbias diode and the gear switches in series with the gates) give a band
    level well above the output devices' own white noise, which rolls off at band_corner where
    the sources' gate capacitance filters it. So S(f) is about
    flicker / f + band / (1 + (f / band_corner)^2) + white.

    white is the median from 0.3 to 1 GHz and describes the switches and sources themselves.
    It averages over the cycle by on_time * fref, because its correlation time is far shorter
    than the on-time. band and flicker are slower than the on-time, so each pulse carries
    on_time times the same current error and they average by (on_time * fref)^2.

    on_time is the time per reference cycle in which both switches conduct when refd and fb
    arrive together, from the switch gates inside the cp (gup low, gdn high at half the
    supply), in a transient of the real pfd driving the cp into the real loop_filter and
    ring_vtoi. pfd_on_time is the same overlap read at the pfd's up and dn outputs, shorter by
    the cp's hold gates.

    off_white is the plateau density with both switches off and off_ratio the largest ratio of
    the off density to the on density over the sweep.
    """
    tag = folder_tag
    deck, rises = pump_on_deck(setting, control, f"{tag}_tran")
    _, transient_seconds = run_deck(setting, deck, f"{tag}_tran")
    vectors = measure.read_vectors(setting.folder / f"{tag}_tran.txt")
    switches, gates = pump_on_time(vectors, rises, setting.vdd)

    log, noise_seconds = run_deck(setting, pump_noise_deck(setting, control, tag), tag)
    frequency, spectra = read_spectra(setting.folder / f"{tag}_on.txt")
    off_frequency, off_spectra = read_spectra(setting.folder / f"{tag}_off.txt")
    on = spectra.get("onoise_spectrum")
    off = off_spectra.get("onoise_spectrum")
    if on is None or off is None or not np.array_equal(frequency, off_frequency):
        raise MeasurementError("pump noise spectra are missing or differ in frequency")

    # Split the spectrum into its three parts
    white = plateau(frequency, on, *WHITE_PLATEAU)
    band, flicker, fit_error = fit_white_flicker(frequency, on, *FLICKER_FIT)
    corner = corner_frequency(frequency, on, white + 0.5 * band, FLICKER_FIT[1])
    off_white = plateau(off_frequency, off, *WHITE_PLATEAU)
    off_ratio = float(np.max(off / on))
    figures = {
        "white": white,
        "flicker": flicker,
        "band": band,
        "band_corner": corner,
        "fit_error": fit_error,
        "on_time": float(np.mean(switches)),
        "pfd_on_time": float(np.mean(gates)),
        "standing_current": tagged_value(log, "rj_standing_on"),
        "off_white": off_white,
        "off_ratio": off_ratio,
        "off_standing_current": tagged_value(log, "rj_standing_off"),
        "cpu_seconds": transient_seconds + noise_seconds,
    }
    print(f"pump: white {white:.3g} A^2/Hz, flicker K {flicker:.3g} A^2 "
          f"(corner {flicker / white / 1e6:.3g} MHz against white), band {band:.3g} A^2/Hz "
          f"to {corner / 1e6:.1f} MHz (fit within {fit_error:.0%}), both on "
          f"{figures['on_time'] * 1e12:.0f} ps a cycle ({', '.join(f'{value * 1e12:.0f}' for value in switches)} ps, "
          f"pfd {figures['pfd_on_time'] * 1e12:.0f} ps), off {off_white:.3g} A^2/Hz "
          f"(at most {off_ratio:.2g} of on), {figures['cpu_seconds']:.1f} CPU s", flush=True)
    return figures


# Loop filter

def filter_deck(setting, control, tag):
    """The filter in the tracking gear with the pump off and ring_vtoi on, vctrl held at control
    through a 1 MH choke, which is noiseless and opens above 1 kHz"""
    levels = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "cp_en": 0, "gear": 1, "preset": 0, "ring_en": 1}
    body = "\n".join([
        f"vhold hold 0 dc {control:.5f} ac 1",
        "lhold hold vctrl 1e6",
        decks.level_sources(levels),
        "xbias ibias_ring ibias_div ibias_buf ibias_fb ibias_cp vpreset vdd vss bias_gen",
        md.bias_loads(("ibias_div", "ibias_buf", "ibias_fb")),
        "xcp up upb dn dnb cp_en gear ibias_cp vctrl vdd vss cp",
        "xlf vctrl vpreset preset gear vdd vss loop_filter",
        "xvtoi vctrl ring_en ibias_ring vbn vdd vss ring_vtoi",
        "cvbn vbn vss 200f",
    ])
    lines = [f"noise v(vctrl) vhold dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1",
             "setplot previous", f"wrdata {tag}.txt all"]
    return noise_deck(setting, "loop filter noise at vctrl, tracking gear, pump off", body, lines)


def filter_noise(setting, control=CONTROL, folder_tag="rj_filter"):
    """Voltage density at vctrl (V^2/Hz) from the loop filter's own devices, 1 kHz to 1 GHz.

    The filter is in the tracking gear with the cp present but disabled and ring_vtoi as its
    load, and the density is the sum of the per-device densities of the filter's instance,
    so the pump's, the bias's and ring_vtoi's own noise are left out. An estimate from .noise
    at this one bias point. Returns the frequencies and the densities.
    """
    tag = folder_tag
    _, seconds = run_deck(setting, filter_deck(setting, control, tag), tag)
    frequency, spectra = read_spectra(setting.folder / f"{tag}.txt")
    density, count = block_density(spectra, "xlf")
    if "onoise_spectrum" not in spectra:
        raise MeasurementError(f"{tag}.txt has no onoise_spectrum")
    total = spectra["onoise_spectrum"]
    if np.any(density > total * (1 + 1e-6)):
        raise MeasurementError("the filter's share exceeds the total at vctrl")
    points = [(at, float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density)))),
               float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(total)))))
              for at in (10e3, 1e6, 10e6)]
    print("filter: " + ", ".join(f"{value:.3g} V^2/Hz at {at:.0e} Hz ({value / every:.0%} of all)"
                                 for at, value, every in points)
          + f", {count} devices, {seconds:.1f} CPU s", flush=True)
    return frequency, density


# Injection pulse

def pulse_bias_lines(control, band=BAND):
    """bias_gen, ring_vtoi and ring_replica at control, for vbn and vbp of the load stage"""
    return "\n".join([
        "xbias ibias_ring ibias_div ibias_buf ibias_fb ibias_cp vpreset vdd vss bias_gen",
        md.bias_loads(("ibias_div", "ibias_buf", "ibias_fb", "ibias_cp")),
        f"vcontrol vctrl 0 {control:.5f}",
        "xvtoi vctrl ring_en ibias_ring vbn vdd vss ring_vtoi",
        "xreplica vbn vbp ring_en vdd vss ring_replica",
        "cvbn vbn vss 200f",
        decks.level_sources({"ring_en": 1, **band_levels(band)}),
    ])


def load_stage(name, inj, band=BAND):
    """A ring_stage whose inj pin is driven, with its inputs and outputs at the common mode"""
    return f"x{name} cm cm cm cm vbn vbp {band_pins(band)} {inj} vdd vss ring_stage"


def pulse_transient_deck(setting, control, common_mode, tag):
    vectors = " ".join(["v(ref)", "v(inj)"] + [f"v(xinj.{node})" for node in PULSE_NODES])
    body = "\n".join([
        decks.pulse_train("vref", "refsource", list(PULSE_RISES), PULSE_WIDTH),
        "rref refsource ref 50",
        decks.level_sources({"inj_en": 1}),
        "xinj ref inj_en inj refd vdd vss inj_pulse",
        wire_loads(setting, ("inj", "ref", "refd")),
        pulse_bias_lines(control),
        f"vcm cm 0 {common_mode:.4f}",
        load_stage("load", "inj"),
    ])
    lines = ["op", "echo rj_vbn $&vbn", "echo rj_vbp $&vbp", "destroy all",
             f"tran {PULSE_STEP:.3e} {PULSE_STOP:.3e} 0 {PULSE_STEP:.3e}", f"wrdata {tag}.txt {vectors}"]
    return md.block_deck(setting, "injection pulse edges into a ring stage", body, lines)


def back_chain(time, node, path, last, direction, half_window):
    """Edges of a path's nodes, found from its last edge backwards, each nearest to the next
    node's 50 % time and opposite to it in direction"""
    chain = [(path[-1][0], last, path[-1][1])]
    for name, inputs in reversed(path[:-1]):
        direction = "falling" if direction == "rising" else "rising"
        chain.append((name, find_edge(time, node(name), direction, chain[-1][1].time, half_window), inputs))
    return chain[::-1]


def pulse_edges(vectors):
    """Edges of the second reference pulse along both paths"""
    time = vectors["time"]

    def node(name):
        return vectors["v(ref)" if name == "ref" else "v(inj)" if name == "inj" else f"v(xinj.{name})"]

    # Split inj at its peak, then step back through the drivers
    pulse = time >= PULSE_RISES[1]
    peak = float(time[pulse][np.argmax(node("inj")[pulse])])
    reach = PULSE_WINDOW / 2
    rise = find_edge(time, node("inj"), "rising", peak - reach / 2, reach / 2)
    fall = find_edge(time, node("inj"), "falling", peak + reach / 2, reach / 2)
    rising = back_chain(time, node, PULSE_SHARED + PULSE_RISE, rise, "rising", PULSE_WINDOW)
    falling = back_chain(time, node, PULSE_SHARED + PULSE_FALL, fall, "falling", PULSE_WINDOW)
    return rising, falling, node


def pulse_noise_deck(setting, stages, vectors, node, bias, common_mode, tag):
    """One copy of inj_pulse for each stage, with the stage's inputs and output held at their
    levels at the output's crossing"""
    cell, ports = open_cell(setting, "inj_pulse", PULSE_NODES)
    time = vectors["time"]
    lines = [cell, f"vvbn vbn 0 {bias['vbn']:.5f}", f"vvbp vbp 0 {bias['vbp']:.5f}",
             f"vcm cm 0 {common_mode:.4f}", decks.level_sources(band_levels())]
    for index, (name, edge, inputs) in enumerate(stages):
        levels = {"ref": sample(time, node("ref"), edge.time), "en": setting.vdd}
        levels.update({input_node: sample(time, node(input_node), edge.time) for input_node in inputs})
        lines += held_copy_lines(index, levels, name, edge.level)
        pins = [f"s{index}_{port}" if port not in ("vdd", "vss") else port for port in ports]
        inner = [f"s{index}_{inner_node}" for inner_node in PULSE_NODES]
        lines.append(f"xs{index}_cell {' '.join(pins + inner)} inj_pulse_open")
        lines.append(wire_loads(setting, ("inj", "ref", "refd"), prefix=f"s{index}_"))

        # Load inj with its ring stage only where inj is held, because each copy of the kit's
        # models costs seconds to expand and inj's load does not reach the other nodes
        if name == "inj":
            lines.append(load_stage(f"s{index}_load", f"s{index}_inj"))
    return noise_deck(setting, "injection pulse stage noise at the crossings", "\n".join(lines),
                      edge_control(len(stages), tag))


def pulse_noise(setting, folder_tag="rj_pulse", control=CONTROL, common_mode=RING_COMMON_MODE):
    """Timing noise of the injection pulse from inj_pulse into the inj pin of a ring stage.

    The reference arrives through 50 ohm with 100 ps edges. A short transient gives every
    node's edge on the pulse's path (its 50 % time, its 10 to 90 % time dt and its slope at 50 %).
    Each switching gate is then copied with its inputs held at their levels at its output's
    crossing and its output held at the crossing level, and .noise gives the short-circuit
    current density S_i at the output, read as the median from 0.3 to 3 GHz. The node's
    capacitance C is the imaginary part of the held output's admittance at 1 GHz over omega,
    with the inputs held, which is the incremental capacitance at the crossing that a noise
    charge must fill, Miller capacitance to the input included. Each edge's variance is
    S_i dt / (2 (C dV/dt)^2).

    refb and refbuf lie on both edges' paths, so their error moves the rising and the falling
    edge together and the pulse centre's variance is shared + (rise_only + fall_only) / 4,
    not (rise + fall) / 4, which would halve the shared part. Flicker of the gates, which
    moves the pulses together over many cycles, and the reference's own jitter are left out.

    Returns sigma_t (s rms at the pulse centre), sigma_rise and sigma_fall (s rms at inj's
    edges) and density, the single-sided timing density 2 sigma_t^2 / fref (s^2/Hz) of a white
    sequence of pulses at fref.
    """
    tag = folder_tag
    log, transient_seconds = run_deck(setting, pulse_transient_deck(setting, control, common_mode,
                                                                    f"{tag}_tran"), f"{tag}_tran")
    bias = {name: tagged_value(log, f"rj_{name}") for name in ("vbn", "vbp")}
    vectors = measure.read_vectors(setting.folder / f"{tag}_tran.txt")
    rising, falling, node = pulse_edges(vectors)
    shared_count = len(PULSE_SHARED)
    stages = rising + falling[shared_count:]
    print(f"pulse: inj peaks at {vectors['v(inj)'].max():.2f} V, "
          f"{(falling[-1][1].time - rising[-1][1].time) * 1e12:.0f} ps between its 50 % times", flush=True)

    log, noise_seconds = run_deck(setting, pulse_noise_deck(setting, stages, vectors, node, bias,
                                                            common_mode, tag), tag)
    found = edge_noise(log, setting, tag, [name for name, _, _ in stages], [edge for _, edge, _ in stages])
    shared = sum(item["variance"] for item in found[:shared_count])
    rise_only = sum(item["variance"] for item in found[shared_count:len(rising)])
    fall_only = sum(item["variance"] for item in found[len(rising):])
    centre = shared + (rise_only + fall_only) / 4
    figures = {
        "sigma_t": math.sqrt(centre),
        "sigma_rise": math.sqrt(shared + rise_only),
        "sigma_fall": math.sqrt(shared + fall_only),
        "sigma_shared": math.sqrt(shared),
        "density": timing_density(math.sqrt(centre), FREF),
        "width": falling[-1][1].time - rising[-1][1].time,
        "cpu_seconds": transient_seconds + noise_seconds,
    }
    print(f"pulse: sigma_t {figures['sigma_t'] * 1e15:.1f} fs at the centre (rise "
          f"{figures['sigma_rise'] * 1e15:.1f}, fall {figures['sigma_fall'] * 1e15:.1f}, shared "
          f"{figures['sigma_shared'] * 1e15:.1f} fs), S_t {figures['density']:.3g} s^2/Hz, "
          f"{figures['cpu_seconds']:.1f} CPU s", flush=True)
    return figures


# Output buffer

def buffer_source_lines(frequency, swing, common_mode):
    """The ring's outputs as a sine behind their source resistance, as the divider bench has them"""
    omega = 2 * math.pi * frequency
    ohm = md.source_ohm(frequency)
    return "\n".join([
        f"bsp sp 0 v={common_mode:.4f}+{0.5 * swing:.4f}*sin({omega:.6e}*time)",
        f"bsn sn 0 v={common_mode:.4f}-{0.5 * swing:.4f}*sin({omega:.6e}*time)",
        f"rsp sp inp {ohm:.1f}",
        f"rsn sn inn {ohm:.1f}",
    ])


def buffer_bias_lines(prefix=""):
    return "\n".join([
        f"x{prefix}bias {prefix}ibias_ring {prefix}ibias_div {prefix}ibias_buf {prefix}ibias_fb "
        f"{prefix}ibias_cp {prefix}vpreset vdd vss bias_gen",
        md.bias_loads(tuple(f"{prefix}ibias_{name}" for name in ("ring", "div", "fb", "cp"))),
    ])


def buffer_transient_deck(setting, frequency, swing, common_mode, tag):
    vectors = " ".join(["v(inp)", "v(inn)", "v(clk_out)"] + [f"v(xbuf.{name})" for name in BUFFER_NODES])
    body = "\n".join([
        buffer_source_lines(frequency, swing, common_mode),
        buffer_bias_lines(),
        decks.level_sources({"en": 1}),
        "xbuf inp inn ibias_buf en clk_out ckr vdd vss cml2cmos",
        "cload clk_out vss 100f",
        wire_loads(setting, ("clk_out", "ckr")),
    ])
    step = 1 / (BUFFER_STEPS_PER_CYCLE * frequency)
    lines = [f"tran {step:.4e} {BUFFER_CYCLES / frequency:.5e} 0 {step:.4e}", f"wrdata {tag}.txt {vectors}"]
    return md.block_deck(setting, "output buffer edges from a ring-like sine", body, lines)


def buffer_edges(vectors, frequency):
    """Edges of the last whole output cycle, rising then falling, found backwards from clk_out"""
    time = vectors["time"]
    period = 1 / frequency

    def node(name):
        if name in ("inp", "inn"):
            return vectors[f"v({name})"]
        return vectors["v(clk_out)"] if name == "out" else vectors[f"v(xbuf.{name})"]

    found = {}
    for direction in ("rising", "falling"):
        half = 0.5 * float(node("out").max() + node("out").min())
        edges = measure.in_window(measure.crossings(time, node("out"), half, direction),
                                  time[-1] - 2 * period, time[-1] - 0.5 * period)
        if edges.size == 0:
            raise MeasurementError(f"no {direction} clk_out edge in the last cycles")
        last = find_edge(time, node("out"), direction, float(edges[-1]), 0.5 * period)
        found[direction] = back_chain(time, node, BUFFER_PATH, last, direction, 0.5 * period)
    return found, node


def buffer_noise_deck(setting, stages, vectors, node, tag):
    """One copy of cml2cmos for each stage with its own bias_gen, inputs and output held"""
    cell, ports = open_cell(setting, "cml2cmos", BUFFER_NODES)
    time = vectors["time"]
    lines = [cell]
    for index, (name, edge, inputs) in enumerate(stages):
        levels = {"en": setting.vdd}
        levels.update({input_node: sample(time, node(input_node), edge.time)
                       for input_node in ("inp", "inn") + tuple(inputs)})
        lines += held_copy_lines(index, levels, name, edge.level)
        pins = {"ibias": f"s{index}_ibias_buf", "out": f"s{index}_out", "vdd": "vdd", "vss": "vss"}
        outer = [pins.get(port, f"s{index}_{port}") for port in ports]
        inner = [f"s{index}_{inner_node}" for inner_node in BUFFER_NODES]
        lines.append(f"xs{index}_cell {' '.join(outer + inner)} cml2cmos_open")
        lines.append(buffer_bias_lines(f"s{index}_"))
        lines.append(f"cload{index} s{index}_out vss 100f")
        lines.append(wire_loads(setting, ("clk_out", "ckr"), prefix=f"s{index}_").replace(
            f"s{index}_clk_out", f"s{index}_out"))
    return noise_deck(setting, "output buffer stage noise at the crossings", "\n".join(lines),
                      edge_control(len(stages), tag))


def buffer_noise(setting, folder_tag="rj_buffer", frequency=RING_FREQUENCY, swing=RING_SWING,
                 common_mode=RING_COMMON_MODE):
    """Timing noise of clk_out from the output buffer cml2cmos, by the pulse's edge method.

    The inputs are a differential sine at frequency with the ring's swing (peak of ringp - ringn)
    and common mode, behind the ring stage's source resistance, ibias comes from bias_gen and
    clk_out drives 100 fF with its wire loads. The path is the input pair into gb through the
    coupling capacitor, then b1, b2 and out. gb's stage holds the inputs and leaves dn free, so
    its density carries the pair's and the load resistors' noise through the capacitor along
    with the feedback resistor's. The a side (ga, a1) only reaches b1 through the weak
    cross-coupled pair and is held there, so its own noise is left out, as is flicker, which
    is correlated from cycle to cycle.

    Returns sigma_rise and sigma_fall (s rms at clk_out's edges), sigma_t (the rising edge's,
    which times the clock) and phase_density 2 (2 pi f)^2 sigma_t^2 / f (rad^2/Hz), the white
    phase density of a clock whose every edge has an independent error.
    """
    tag = folder_tag
    _, transient_seconds = run_deck(setting, buffer_transient_deck(setting, frequency, swing, common_mode,
                                                                   f"{tag}_tran"), f"{tag}_tran")
    vectors = measure.read_vectors(setting.folder / f"{tag}_tran.txt")
    chains, node = buffer_edges(vectors, frequency)
    stages = chains["rising"] + chains["falling"]
    log, noise_seconds = run_deck(setting, buffer_noise_deck(setting, stages, vectors, node, tag), tag)
    found = edge_noise(log, setting, tag, [name for name, _, _ in stages], [edge for _, edge, _ in stages])
    count = len(chains["rising"])
    rise = math.sqrt(sum(item["variance"] for item in found[:count]))
    fall = math.sqrt(sum(item["variance"] for item in found[count:]))
    figures = {
        "sigma_t": rise,
        "sigma_rise": rise,
        "sigma_fall": fall,
        "phase_density": phase_density(rise, frequency),
        "cpu_seconds": transient_seconds + noise_seconds,
    }
    print(f"buffer: sigma_t {rise * 1e15:.1f} fs at the rising edge (falling {fall * 1e15:.1f} fs), "
          f"S_phi {figures['phase_density']:.3g} rad^2/Hz, {figures['cpu_seconds']:.1f} CPU s", flush=True)
    return figures
