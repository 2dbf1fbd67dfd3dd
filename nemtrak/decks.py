"""Analog-top decks, presets and free-running corrections for the loop benches"""

import math
import resource

import numpy as np
from scipy.interpolate import PchipInterpolator

from nemtrak import measure, sensitivity
from nemtrak.spice import SimulationError, run

FREF = 75e6
TREF = 1 / FREF
TARGET = 1.2e9
N = 16
PRESET = 0.85
SEARCHED_BANDS = 6
BAND_STEP = 1.2
CODES = 8
FIRST_EDGE = 1e-9
EDGE = 100e-12
STEP = 20e-12
SETTLE = 30e-9
PLATEAU = 12e-9
CODE_PLATEAU = 16e-9
JUDGED = 6e-9
RESTART = 2e-9
SLOW_START = 2.5
SETTLE_TOLERANCE = 5e-4
# The ring moves to its held frequency within about 10 ns of div_rst
HOLD_PLATEAU = 25e-9
HOLD_WINDOW = 12e-9
# Injection pulses are found at a quarter of the supply, because a weak pulse on inj can peak
# under half of it
PULSE_LEVEL = 0.25
CONTROL_STEPS = (-0.3, -0.15, 0.0, 0.15, 0.3)
FINE_STEPS = (-0.015, -0.005, 0.005, 0.015)
FINE_ATTEMPTS = 3

# Blocks left out of the preset decks: the pump and filter are replaced by the held
# control voltage, and the divider chain's logic by a released divider
RING_LEVEL_DROPS = ("xtspc", "xpfd", "xcp", "xlf")

CORE_PORTS = (
    "ref clk_out vctrl band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 "
    "dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 nsel0 nsel1 nsel2 "
    "ring_en div_en div_hold cp_en gear inj_en preset fb early late vdd vss"
)

# The controller's load on each pin that the analog top drives into it: the controller's input
# buffer, a kit buf_2, and the wire to it
CONTROLLER_PINS = ("fb", "early", "late")
CONTROLLER_WIRE = 50e-15


def thermometer(name, code):
    return {f"{name}{bit}": 1 if bit < code else 0 for bit in range(7)}


def nsel_bits(divide):
    value = divide // 2 - 4
    return {f"nsel{bit}": (value >> bit) & 1 for bit in range(3)}


def level_sources(levels):
    return "\n".join(f"v{name} {name} 0 {{{value}*vdd}}" for name, value in levels.items())


def pwl_source(name, points):
    """Logic stand-in with real edges: points are (time, level) steps"""
    terms = [f"0 {{{points[0][1]}*vdd}}"]
    for time, level in points[1:]:
        terms.append(f"{time:.4e} {{{1 - level}*vdd}} {time + EDGE:.4e} {{{level}*vdd}}")
    return f"v{name} {name} 0 pwl({' '.join(terms)})"


def stepped_bits(name, codes, starts):
    """Thermometer bits that take codes[k] from starts[k] on, with real edges"""
    lines = []
    for bit in range(7):
        levels = [1 if bit < code else 0 for code in codes]
        terms = [f"0 {{{levels[0]}*vdd}}"]
        for start, before, after in zip(starts[1:], levels, levels[1:]):
            terms.append(f"{start:.4e} {{{before}*vdd}} {start + EDGE:.4e} {{{after}*vdd}}")
        lines.append(f"v{name}{bit} {name}{bit} 0 pwl({' '.join(terms)})")
    return "\n".join(lines)


def stepped_control(levels, starts):
    """Held control voltage that steps to levels[k] at starts[k]"""
    terms = [f"0 {levels[0]:.5f}"]
    for start, before, after in zip(starts[1:], levels, levels[1:]):
        terms.append(f"{start:.4e} {before:.5f} {start + EDGE:.4e} {after:.5f}")
    return f"vcontrol vctrl 0 pwl({' '.join(terms)})"


def plateaus(lengths):
    """Start and stop times of plateaus of the given lengths, one after another"""
    stops = np.cumsum(lengths)
    return [0.0] + list(stops[:-1]), list(stops)


# Decks

def netlist_lines(text):
    """Tokens of each non-blank netlist line, with continuation lines joined"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return [line.split() for line in lines if line.split()]


def ring_level(core_text):
    """The analog top without the blocks of RING_LEVEL_DROPS, with its own wire loads.

    Returns the subcircuit text and its ports. Nets left with nothing but their wire load
    are dropped, and div_rst becomes a port so that the deck releases the divider.
    """
    inside = False
    header = None
    body = []
    for tokens in netlist_lines(core_text):
        word = tokens[0].lower()
        if word == ".subckt" and tokens[1] == "nemtrak_core":
            inside, header = True, tokens[2:]
        elif inside and word.startswith(".ends"):
            inside = False
        elif inside and word[0] not in "*." and word not in RING_LEVEL_DROPS:
            body.append(tokens)
    if header is None:
        raise SimulationError("no nemtrak_core subcircuit in the analog top")

    # Keep the nets that a device still uses
    used = set()
    for tokens in body:
        if not tokens[0].lower().startswith("cwire"):
            used.update(token for token in tokens[1:] if "=" not in token)
    kept = [tokens for tokens in body if not tokens[0].lower().startswith("cwire") or tokens[1] in used]
    ports = [port for port in header if port in used] + ["div_rst"]
    text = ".subckt ring_level " + " ".join(ports) + "\n"
    text += "\n".join(" ".join(tokens) for tokens in kept) + "\n.ends ring_level\n"
    return text, ports


def written_vectors(analysis):
    """Vectors that the wrdata lines of an analysis write, each once"""
    vectors = []
    for line in analysis.splitlines():
        words = line.split()
        if words[:1] == ["wrdata"]:
            vectors += [word for word in words[2:] if word not in vectors]
    return vectors


def deck(setting, title, instance, sources, body, analysis, above=("ring", "nemtrak_core"), written_only=False):
    """Deck of one analog-top or ring-level instance; written_only keeps no vectors but the
    written ones"""
    saved = ""
    if written_only:
        vectors = written_vectors(analysis)
        if not vectors:
            raise SimulationError("the analysis writes no vectors to keep")
        # Keep only what wrdata writes, because the analog top otherwise holds its 7000
        # nodes and currents at every time point, about 1 MB a nanosecond
        saved = ".save " + " ".join(vectors) + "\n"
    return (
        f"{title}\n"
        + setting.preamble(above=above)
        + body
        + instance + "\n"
        + "vsupply vdd 0 {vdd}\n"
        + "vground vss 0 0\n"
        + "rref refsource ref 50\n"
        + "cload clk_out vss 100f\n"
        + sources + "\n"
        + saved
        # KLU gives the same ring edges as Sparse to 1e-7 ps in two thirds of the time
        + ".options method=trap klu\n"
        + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" + analysis + "\n.endc\n.end\n"
    )


def controller_loads(pins=CONTROLLER_PINS):
    """Deck lines that load each of pins as the controller does"""
    lines = []
    for pin in pins:
        lines.append(f"x{pin}_input {pin} vss vss vdd vdd {pin}_input sky130_fd_sc_hd__buf_2")
        lines.append(f"c{pin}_wire {pin} vss {CONTROLLER_WIRE * 1e15:g}f")
    return "\n".join(lines)


def fixed_levels(band=None, code=None):
    levels = {"ring_en": 1, "div_en": 1, "inj_en": 1, "gear": 1, "preset": 0, "div_rst": 0}
    if band is not None:
        levels.update(thermometer("band_t", band))
    if code is not None:
        levels.update(thermometer("dac_t", code))
    levels.update(nsel_bits(N))
    return levels


def kick(time=FIRST_EDGE):
    """One reference edge that starts the ring through the injection"""
    return f"vref refsource 0 pwl(0 0 {time:.3e} 0 {time + EDGE:.3e} {{vdd}})"


def preset_run(setting, ring, tag, sources, stop):
    """Run the ring-level deck and return its vectors"""
    subckt, ports = ring
    analysis = (f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}\n"
                f"wrdata {tag}.txt v(xcore.ringp) v(xcore.ringn) v(xcore.divck) v(vdd)")
    text = deck(setting, f"ring level, {tag}", "xcore " + " ".join(ports) + " ring_level",
                sources, subckt, analysis, above=("ring",), written_only=True)
    run(text, setting.folder, tag)
    return measure.read_vectors(setting.folder / f"{tag}.txt")


def ring_edges(vectors):
    return measure.crossings(vectors["time"], vectors["v(xcore.ringp)"] - vectors["v(xcore.ringn)"], 0.0)


def plateau_frequencies(edges, starts, stops):
    """Ring frequency over the second half of each plateau"""
    found = []
    for start, stop in zip(starts, stops):
        window = measure.in_window(edges, 0.5 * (start + stop), stop)
        if window.size < 4:
            raise measure.MeasurementError(f"ring stopped in the plateau at {start * 1e9:.1f} ns")
        found.append((window.size - 1) / (window[-1] - window[0]))
    return np.array(found)


# Presets

def find_band(setting, ring):
    """Band whose frequency at the preset sits nearest 1.2 GHz, from one run over every band"""
    bands = list(range(SEARCHED_BANDS))
    starts, stops = plateaus([SETTLE] + [PLATEAU * BAND_STEP ** band for band in bands[1:]])
    sources = "\n".join([
        level_sources(fixed_levels(code=CODES - 1)),
        stepped_bits("band_t", bands, starts), kick(), f"vcontrol vctrl 0 {PRESET}"])
    vectors = preset_run(setting, ring, "bands", sources, stops[-1])
    frequencies = plateau_frequencies(ring_edges(vectors), starts, stops)
    for band, frequency in zip(bands, frequencies):
        print(f"band {band}: {frequency / 1e9:.4f} GHz at {PRESET} V", flush=True)
    return int(np.argmin(np.abs(np.log(frequencies / TARGET))))


def control_for_target(levels, frequencies):
    """Control voltage for TARGET by monotone interpolation of frequency against vctrl,
    and the ring's gain there"""
    order = np.argsort(levels)
    levels = np.asarray(levels)[order]
    frequencies = np.asarray(frequencies)[order]
    if np.any(np.diff(frequencies) <= 0):
        raise SimulationError("ring frequency does not rise with vctrl")
    if not frequencies[0] <= TARGET <= frequencies[-1]:
        raise SimulationError(f"1.2 GHz lies outside {frequencies[0] / 1e9:.4f} to "
                              f"{frequencies[-1] / 1e9:.4f} GHz")
    inverse = PchipInterpolator(frequencies, levels)
    return float(inverse(TARGET)), 1 / float(inverse.derivative()(TARGET))


def sweep_control(setting, ring, band, code, levels, tag):
    """Frequencies at the given control voltages, from one run that settles at the first,
    and the settling time of that first plateau"""
    starts, stops = plateaus([SETTLE] + [PLATEAU] * (len(levels) - 1))
    sources = "\n".join([level_sources(fixed_levels(band, code)), kick(),
                         stepped_control(levels, starts)])
    vectors = preset_run(setting, ring, tag, sources, stops[-1])
    edges = ring_edges(vectors)
    frequencies = plateau_frequencies(edges, starts, stops)
    for level, frequency in zip(levels, frequencies):
        print(f"band {band}, code {code}: {frequency / 1e9:.5f} GHz at {level:.4f} V", flush=True)
    settle = measure.settling_time(measure.in_window(edges, None, stops[0]), SETTLE_TOLERANCE)
    return frequencies, settle


def pulse_train(source, node, starts, width, digits=5):
    """PWL source that rises at each start, with EDGE-long edges, and falls width later"""
    terms = ["0 0"]
    for start in starts:
        terms.append(f"{start:.{digits}e} 0 {start + EDGE:.{digits}e} {{vdd}} "
                     f"{start + width:.{digits}e} {{vdd}} {start + width + EDGE:.{digits}e} 0")
    return f"{source} {node} 0 pwl(" + " ".join(terms) + ")"


def restart_pulses(starts):
    """div_rst high for RESTART from each start, as div_hold does after calibration"""
    return pulse_train("vdiv_rst", "div_rst", starts, RESTART, digits=4)


def search_code(setting, ring, band, control):
    """Lowest divider code that divides after a restart, plus one, stepping the code down.

    Each code is judged as calibration judges it: the divider is restarted from reset, and
    no divided period after the restart may reach SLOW_START ring periods, and the divider
    must then divide by two. The first plateau only lets the ring settle.
    """
    codes = [CODES - 1] + list(range(CODES - 1, -1, -1))
    starts, stops = plateaus([SETTLE] + [CODE_PLATEAU] * CODES)
    levels = fixed_levels(band)
    levels.pop("div_rst")
    releases = [start + EDGE + RESTART + EDGE for start in starts[1:]]
    sources = "\n".join([level_sources(levels), stepped_bits("dac_t", codes, starts), kick(),
                         restart_pulses([start + EDGE for start in starts[1:]]),
                         f"vcontrol vctrl 0 {control:.5f}"])
    vectors = preset_run(setting, ring, "codes", sources, stops[-1])
    edges = ring_edges(vectors)
    half = 0.5 * float(np.mean(vectors["v(vdd)"]))
    divided = measure.crossings(vectors["time"], vectors["v(xcore.divck)"], half)
    frequencies = plateau_frequencies(edges, starts, stops)
    ring_period = 1 / float(np.median(frequencies))
    windows = [(stop - JUDGED, stop) for stop in stops[1:]]
    states = sensitivity.classify_windows(divided, windows, ring_period)

    # Longest divided period after each restart, in ring periods, which shows a slow start
    longest = []
    for release, stop in zip(releases, stops[1:]):
        after = measure.in_window(divided, release, stop)
        longest.append(float(np.max(np.diff(after))) / ring_period if after.size > 2 else math.inf)
    judged = {}
    for code, state, stretch in zip(codes[1:], states, longest):
        judged[code] = bool(state and stretch < SLOW_START)
        print(f"code {code}: {'divides' if state else 'fails'}, longest period after restart "
              f"{stretch:.2f} ring periods{'' if judged[code] else ', rejected'}", flush=True)
    lowest, chosen = sensitivity.code_search(judged)
    if chosen is None:
        raise SimulationError(f"calibration fails: lowest good code is {lowest}")
    shift = frequencies[1 + codes[1:].index(chosen)] - frequencies[1]
    return chosen, lowest, shift


def presets(setting):
    """Band, divider code and control voltage for 1.2 GHz from ring-level decks"""
    core = (setting.root / "build" / "nemtrak_core.spice").read_text()
    ring = ring_level(core)
    band = find_band(setting, ring)
    coarse = [float(np.clip(PRESET + step, 0.35, 1.4)) for step in CONTROL_STEPS]
    frequencies, _ = sweep_control(setting, ring, band, CODES - 1, coarse, "control")
    control, gain = control_for_target(coarse, frequencies)
    code, lowest, shift = search_code(setting, ring, band, control)

    # Solve again at the chosen code, which loads the ring differently, around the voltage
    # that the code's own frequency shift predicts. The short coarse plateaus have not quite
    # settled, so the fine span moves to where its own frequencies point if it misses.
    centre = control - shift / gain
    for attempt in range(FINE_ATTEMPTS):
        fine = [centre + step for step in FINE_STEPS]
        frequencies, settle = sweep_control(setting, ring, band, code, fine, f"fine{attempt}")
        if frequencies.min() <= TARGET <= frequencies.max():
            break
        centre += (TARGET - float(np.mean(frequencies))) / gain
    else:
        raise SimulationError(f"no control voltage near {centre:.4f} V gives 1.2 GHz at code {code}")
    solved, gain = control_for_target(fine, frequencies)
    return {"band": band, "code": code, "lowest": lowest, "control": solved, "gain": gain,
            "settle": settle}


# Divider held against running

def hold_shift(edges, running, held):
    """Fractional frequency of the ring in the held window against the mean of the running windows.

    Running windows on both sides of the held one cancel a slow drift of the ring.
    """
    if not running:
        raise measure.MeasurementError("no running window")
    frequencies = [measure.window_frequency(edges, start, stop) for start, stop in list(running) + [held]]
    return frequencies[-1] / float(np.mean(frequencies[:-1])) - 1


def divider_hold_shift(setting, preset):
    """Ring's fractional frequency shift with div_rst high against running, at the preset band,
    code and control voltage, from one ring-level deck: running, held, running again"""
    ring = ring_level((setting.root / "build" / "nemtrak_core.spice").read_text())
    starts, stops = plateaus([SETTLE + HOLD_PLATEAU, HOLD_PLATEAU, HOLD_PLATEAU])
    levels = fixed_levels(preset["band"], preset["code"])
    levels.pop("div_rst")
    sources = "\n".join([level_sources(levels), kick(), f"vcontrol vctrl 0 {preset['control']:.5f}",
                         pwl_source("div_rst", [(0, 0), (starts[1], 1), (starts[2], 0)])])
    vectors = preset_run(setting, ring, "hold", sources, stops[-1])
    windows = [(stop - HOLD_WINDOW, stop) for stop in stops]
    return hold_shift(ring_edges(vectors), [windows[0], windows[2]], windows[1])


def injection_pulses(vectors, half):
    """Windows of the pulses on inj, found at PULSE_LEVEL of the supply"""
    return measure.pulse_windows(vectors["time"], vectors["v(xcore.inj)"], 2 * PULSE_LEVEL * half)


def free_run_corrections(vectors, half):
    """Start of each interval between injection pulses, and the ring's free-running correction in it"""
    time = vectors["time"]
    ring = measure.crossings(time, vectors["v(xcore.ringp)"] - vectors["v(xcore.ringn)"], 0.0)
    pulses = injection_pulses(vectors, half)
    return measure.injection_corrections(ring, pulses, 1 / TARGET, N, guard=1 / TARGET)



def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60
