"""Block decks of the model bench"""

import math

import numpy as np

from nemtrak import decks
from nemtrak.decks import EDGE, FIRST_EDGE, TREF

REFERENCE_CODE = 5
# The curves bend most at low control, so the points are closer there
CONTROLS = (0.40, 0.55, 0.70, 1.00, 1.30)
BAND_GROUPS = ((0, 1, 2, 3), (4, 5, 6, 7))
STEPS_PER_CYCLE = 50
START_CYCLES = 10
# Start the ring soon after time zero, because before the kick the circuit only idles at its
# operating point. The band runs shorten their first plateau by the idle time saved, so that
# every plateau keeps its time after the kick.
KICK = 0.1e-9
BAND_SETTLE_CYCLES = 2
JUDGED_CYCLES = 2

# Ring frequency at the 0.85 V preset by band, and its change with control, at tt and 27 C
BAND_GUESS = (1.65e9, 1.41e9, 1.19e9, 0.98e9, 0.81e9, 0.66e9, 0.545e9, 0.447e9)
CONTROL_SLOPE_LOW = 0.26
CONTROL_SLOPE_HIGH = 0.31
# Margins on a guess before any band of the run's corner has been measured
SLOW_MARGIN = 0.7
FAST_MARGIN = 1.3
MEASURED_MARGIN = 0.05
BAND_MARGIN = 0.1

ENABLE_TIME = KICK
# The divider's bias DAC holds vbias on a node that rises until about 60 ns after enable, and its load
# pulls the ring down 0.1 to 0.3% as it does, so the run lasts past that with a final window after it
ENABLE_RUN = 110e-9
ENABLE_FINAL = 12e-9

INJECT_START_CYCLES = 12
INJECT_SPACING = 5.5
INJECT_PULSES = 24
INJECT_TAIL_CYCLES = 6

# Ring stage 3 output, 4.33 kOhm in parallel with 43.4 fF at tt (div_source design bench).
# The bench source keeps the real part at each frequency, because the swing that it is
# given already carries the node capacitance.
RING_OUTPUT_OHM = 4330
RING_OUTPUT_FARAD = 43.4e-15
DIVIDER_FREQUENCIES = (0.6e9, 1.2e9)
DIVIDER_TOP = 0.6
DIVIDER_STEP_DB = 2.0
DIVIDER_SPAN_DB = 14.0
DIVIDER_SETTLE_CYCLES = 2
DIVIDER_JUDGED_CYCLES = 6
DIVIDER_RESET = 2e-9
DIVIDER_LEAD_CYCLES = 12
DIVIDER_STEPS_PER_CYCLE = 12
FREE_RUN = 25e-9
FREE_RUN_JUDGED = 18e-9
FREE_RUN_FREQUENCY = 1.2e9

PUMP_OFFSETS = (0, 0, 0, 1000e-12, 1000e-12, -1000e-12, -1000e-12, 0, 0, 0)
PUMP_ENABLE = 1e-9
PUMP_RELEASE = 3e-9
PUMP_FIRST = 7e-9
PUMP_TAIL = 1e-9
PUMP_STEP = 40e-12
PUMP_EDGE = 50e-12

FILTER_POINTS_PER_DECADE = 5
FILTER_BAND = (1e3, 1e9)

SUPPLY_RAMP = 100e-9
STARTUP_STOP = 3e-6
STARTUP_STEP = 2e-9
PRESET_ON = 10e-9
PRESET_STOP = 2.5e-6
BIAS_OUTPUTS = ("ring", "div", "buf", "fb", "cp")
RING_VECTORS = "v(xcore.ringp) v(xcore.ringn) v(vdd)"

# Consumers of the bias outputs that a deck does not otherwise load, as the pump bench has them
DIODE = ("sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
         "nrd=0.145 nrs=0.145")


def bias_loads(nets):
    return "\n".join(f"x{net}_load {net} {net} vss vss {DIODE}" for net in nets)


def control_factor(control):
    """Ring frequency at control against the preset, from the tt band curves"""
    step = control - 0.85
    return 1 + (CONTROL_SLOPE_LOW if step < 0 else CONTROL_SLOPE_HIGH) * step


def ring_deck(setting, ring, title, sources, analysis):
    subckt, ports = ring
    return decks.deck(setting, title, "xcore " + " ".join(ports) + " ring_level", sources, subckt,
                      analysis, above=("ring",))


def transient(step, stop, vectors, tag):
    return f"tran {step:.4e} {stop:.5e} 0 {step:.4e}\nwrdata {tag}.txt {vectors}"


# Band curves

def band_estimate(band, control, known):
    """A band's frequency at control from the corner's measured points.

    Two measured controls of the band give a straight line through them. The curves bend up, so
    the line reads low beyond them, which lengthens the plateaus rather than cutting them short.
    With one point, or only other bands, the guess's shape scales from the nearest point.
    """
    levels = sorted((level for (other, level) in known if other == band), key=lambda level: abs(level - control))
    if len(levels) >= 2:
        low, high = sorted(levels[:2])
        slope = (known[(band, high)] - known[(band, low)]) / (high - low)
        return known[(band, low)] + slope * (control - low)
    (other, level), frequency = min(known.items(), key=lambda item: (abs(item[0][1] - control),
                                                                   abs(item[0][0] - band)))
    return frequency * BAND_GUESS[band] * control_factor(control) / (BAND_GUESS[other] * control_factor(level))


def band_plan(bands, control, known=None):
    """Plateau lengths, judged windows and time step for one run over bands at one control.

    known maps (band, control) to measured frequencies of this corner, which set the estimates,
    so only the corner's first run needs wide margins.
    """
    if known:
        guess = np.array([band_estimate(band, control, known) for band in bands])
        slow, fast = 1 - BAND_MARGIN, 1 + BAND_MARGIN
    else:
        guess = np.array([BAND_GUESS[band] for band in bands]) * control_factor(control)
        slow, fast = SLOW_MARGIN, FAST_MARGIN
    # A window of JUDGED_CYCLES + 1 periods holds at least that many edges
    lengths = [(BAND_SETTLE_CYCLES + JUDGED_CYCLES + 1) / (slow * frequency) for frequency in guess]
    lengths[0] += START_CYCLES / (slow * guess[0]) - (FIRST_EDGE - KICK)
    starts, stops = decks.plateaus(lengths)
    windows = [(stop - (JUDGED_CYCLES + 1) / (slow * frequency), stop) for stop, frequency in zip(stops, guess)]
    step = 1 / (STEPS_PER_CYCLE * fast * guess.max())
    return starts, stops, windows, step


def band_deck(setting, ring, bands, control, starts, stops, step, tag):
    sources = "\n".join([
        decks.level_sources(decks.fixed_levels(code=REFERENCE_CODE)),
        decks.stepped_bits("band_t", bands, starts), decks.kick(KICK),
        f"vcontrol vctrl 0 {control:.4f}"])
    return ring_deck(setting, ring, f"band curves at {control:.2f} V", sources,
                     transient(step, stops[-1], RING_VECTORS, tag))


# Enable from standby

def enable_deck(setting, ring, band, control, step, tag):
    """Ring and divider enabled together from standby, with the bias up, as a standby exit"""
    levels = decks.fixed_levels(band, REFERENCE_CODE)
    for name in ("ring_en", "div_en"):
        levels.pop(name)
    sources = "\n".join([
        decks.level_sources(levels),
        decks.pwl_source("ring_en", [(0, 0), (ENABLE_TIME, 1)]),
        decks.pwl_source("div_en", [(0, 0), (ENABLE_TIME, 1)]),
        f"vref refsource 0 pwl(0 0 {ENABLE_TIME + FIRST_EDGE:.3e} 0 "
        f"{ENABLE_TIME + FIRST_EDGE + EDGE:.3e} {{vdd}})",
        f"vcontrol vctrl 0 {control:.5f}"])
    return ring_deck(setting, ring, f"enable from standby in band {band}", sources,
                     transient(step, ENABLE_TIME + ENABLE_RUN, RING_VECTORS + " v(ring_en)", tag))


def van_der_corput(index):
    spread, weight = 0.0, 0.5
    while index:
        spread += weight * (index & 1)
        index >>= 1
        weight /= 2
    return spread


def inject_plan(frequency, drift=0.0):
    """Rising reference edges: one that starts the ring, then test edges spaced INJECT_SPACING
    ring periods apart, offset so that their phases follow a van der Corput sequence.

    drift is the phase, in cycles, by which each pulse lands later in the ring's cycle than the
    plan puts it, from the ring running off frequency and each pulse's jump; the plan takes it
    out, pulse by pulse.
    """
    period = 1 / frequency
    first = KICK + INJECT_START_CYCLES * period
    rises = [KICK]
    for index in range(INJECT_PULSES):
        offset = (van_der_corput(index) - (INJECT_SPACING % 1) * index) % 1.0
        rises.append(first + (INJECT_SPACING * index + offset - drift * index) * period)
    return rises, first, rises[-1] + INJECT_TAIL_CYCLES * period


def code_plan(frequency):
    """Divider codes and states of the code runs, and the stop and judged window of each.

    Each run starts from the operating point at its code, so that vbias has settled, which
    takes tens of ns after a code step at the low codes.
    """
    states = [(code, False) for code in range(decks.CODES)] + [(REFERENCE_CODE, True)]
    stop = (START_CYCLES + BAND_SETTLE_CYCLES + JUDGED_CYCLES + 1) / (frequency * (1 - MEASURED_MARGIN)) + KICK
    window = (stop - (JUDGED_CYCLES + 1) / (frequency * (1 - MEASURED_MARGIN)), stop)
    return states, stop, window


def codes_deck(setting, ring, band, control, frequency, tag):
    """One run at each divider code with the divider running, and one with it held at the
    reference code"""
    states, stop, _ = code_plan(frequency)
    levels = decks.fixed_levels(band, 0)
    sources = "\n".join([decks.level_sources(levels), decks.kick(KICK), f"vcontrol vctrl 0 {control:.5f}"])
    lines = []
    for index, (code, held) in enumerate(states):
        lines += [f"alter vdac_t{bit} dc = {setting.vdd if bit < code else 0:g}" for bit in range(7)]
        lines += [f"alter vdiv_rst dc = {setting.vdd if held else 0:g}",
                  transient(1 / (STEPS_PER_CYCLE * frequency * (1 + MEASURED_MARGIN)), stop, RING_VECTORS,
                            f"{tag}_{index}"),
                  "destroy all"]
    return ring_deck(setting, ring, f"divider codes at {frequency / 1e9:.2f} GHz", sources, "\n".join(lines))


def inject_deck(setting, ring, band, control, frequency, tag, drift=0.0):
    """Test pulses from the reference through inj_pulse"""
    rises, _, stop = inject_plan(frequency, drift)
    width = min(1.5e-9, INJECT_SPACING / frequency / 3)
    sources = "\n".join([
        decks.level_sources(decks.fixed_levels(band, REFERENCE_CODE)),
        decks.pulse_train("vref", "refsource", rises, width, digits=6),
        f"vcontrol vctrl 0 {control:.5f}"])
    step = 1 / (STEPS_PER_CYCLE * frequency)
    return ring_deck(setting, ring, f"injection at {frequency / 1e9:.2f} GHz", sources,
                     transient(step, stop, RING_VECTORS + " v(xcore.inj)", tag))


# Divider sensitivity

def source_ohm(frequency):
    """Real part of the ring stage's output impedance"""
    product = 2 * math.pi * frequency * RING_OUTPUT_OHM * RING_OUTPUT_FARAD
    return RING_OUTPUT_OHM / (1 + product ** 2)


def divider_levels():
    """Amplitudes of the downward sweep, then of the upward one"""
    count = int(round(DIVIDER_SPAN_DB / DIVIDER_STEP_DB))
    down = DIVIDER_TOP * 10 ** (-np.arange(count + 1) * DIVIDER_STEP_DB / 20)
    return down, down[-2::-1]


def divider_plan(frequency, swing, free_run=False):
    """Amplitude steps (start, level) and the judged windows of the downward and upward sweeps.

    The divider is released from reset at the ring's own swing, for its first periods, and the
    sweeps follow.
    """
    period = 1 / frequency
    down, up = divider_levels()
    length = (DIVIDER_SETTLE_CYCLES + DIVIDER_JUDGED_CYCLES) * period
    begin = DIVIDER_RESET + DIVIDER_LEAD_CYCLES * period
    levels = list(down) + list(up)
    starts = [begin + index * length for index in range(len(levels))]
    windows = [(start + DIVIDER_SETTLE_CYCLES * period, start + length) for start in starts]
    steps = [(0.0, swing)] + list(zip(starts, levels))
    stop = starts[-1] + length
    free = None
    if free_run:
        steps.append((stop, 0.0))
        free = (stop + FREE_RUN - FREE_RUN_JUDGED, stop + FREE_RUN)
        stop += FREE_RUN
    return steps, windows[:len(down)], windows[len(down):], free, stop


def amplitude_pwl(steps, period):
    terms = [f"0 {steps[0][1]:.5f}"]
    for (start, level), (_, before) in zip(steps[1:], steps):
        terms.append(f"{start:.5e} {before:.5f} {start + 0.02 * period:.5e} {level:.5f}")
    return " ".join(terms)


def divider_deck(setting, frequency, swing, common_mode, tag):
    """One transient a code: the divider with its DAC and its buffer, clocked by a sine behind the
    ring's source resistance, released from reset and then swept down and up in amplitude"""
    period = 1 / frequency
    free_run = frequency == FREE_RUN_FREQUENCY
    steps, _, _, _, stop = divider_plan(frequency, swing, free_run)
    ohm = source_ohm(frequency)
    step = period / DIVIDER_STEPS_PER_CYCLE
    lines = [
        f"divider sensitivity at {frequency / 1e9:.2f} GHz",
        setting.preamble().rstrip(),
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "xbias ibias_ring ibias_div ibias_buf ibias_fb ibias_cp vpreset vdd vss bias_gen",
        bias_loads(("ibias_ring", "ibias_buf", "ibias_cp")),
        "ven en 0 {vdd}",
        f"vrst rst 0 pwl(0 {{vdd}} {DIVIDER_RESET - EDGE:.3e} {{vdd}} {DIVIDER_RESET:.3e} 0)",
        *[f"vdac_t{bit} dac_t{bit} 0 0" for bit in range(7)],
        f"vamp amp 0 pwl({amplitude_pwl(steps, period)})",
        f"bsp sp 0 v={common_mode:.4f}+0.5*v(amp)*sin({2 * math.pi * frequency:.6e}*time)",
        f"bsn sn 0 v={common_mode:.4f}-0.5*v(amp)*sin({2 * math.pi * frequency:.6e}*time)",
        f"rsp sp ckp {ohm:.1f}",
        f"rsn sn ckn {ohm:.1f}",
        "xdac dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 ibias_div en vbias vdd vss bias_dac",
        "xdiv ckp ckn vbias rst en divp divn vdd vss cml_div2",
        "xbuf divp divn ibias_fb en divck divtap vdd vss cml2cmos",
        # tspc_div's clock input
        "cdivck divck vss 5f",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in range(decks.CODES):
        for bit in range(7):
            lines.append(f"alter vdac_t{bit} dc = {setting.vdd if bit < code else 0:g}")
        lines += [f"tran {step:.4e} {stop:.5e} 0 {step:.4e}",
                  "let dout = v(divp) - v(divn)",
                  f"wrdata {tag}_code{code}.txt dout",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Pump, filter, leakage, preset and bias start-up

def pump_neighbours(cp_output="vctrl"):
    """pfd, cp, the real loop_filter and ring_vtoi, fed by bias_gen"""
    return "\n".join([
        "xbias ibias_ring ibias_div ibias_buf ibias_fb ibias_cp vpreset vdd vss bias_gen",
        bias_loads(("ibias_div", "ibias_buf", "ibias_fb")),
        "xpfd refd fb pfd_rst up upb dn dnb early late vdd vss pfd",
        "xearly_load early vss vss vdd vdd early_load sky130_fd_sc_hd__inv_1",
        "xlate_load late vss vss vdd vdd late_load sky130_fd_sc_hd__inv_1",
        f"xcp up upb dn dnb cp_en gear ibias_cp {cp_output} vdd vss cp",
        "xlf vctrl vpreset preset gear vdd vss loop_filter",
        "xvtoi vctrl ring_en ibias_ring vbn vdd vss ring_vtoi",
        # Gate load of the three ring tails
        "cvbn vbn vss 200f",
    ])


def block_deck(setting, title, body, control_lines, supply="vsupply vdd 0 {vdd}", options="method=trap klu"):
    return "\n".join([
        title,
        setting.preamble().rstrip(),
        supply,
        "vground vss 0 0",
        body,
        f".options {options}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *control_lines,
        ".endc",
        ".end",
    ]) + "\n"


def pump_plan():
    """Scheduled fb-to-refd offset of each reference cycle, and the refd edges"""
    edges = [PUMP_FIRST + index * TREF for index in range(len(PUMP_OFFSETS) + 1)]
    return list(PUMP_OFFSETS), edges


def edge_source(name, node, rises):
    """Clock through 50 ohm into a kit buffer, high for half a reference cycle from each rise"""
    terms = ["0 0"]
    for rise in rises:
        terms.append(f"{rise:.5e} 0 {rise + PUMP_EDGE:.5e} {{vdd}} {rise + TREF / 2:.5e} {{vdd}} "
                     f"{rise + TREF / 2 + PUMP_EDGE:.5e} 0")
    return "\n".join([f"v{name} {name}_in 0 pwl({' '.join(terms)})",
                      f"r{name} {name}_in {name}_source 50",
                      f"x{name}_buffer {name}_source vss vss vdd vdd {node} sky130_fd_sc_hd__buf_2"])


def pump_deck(setting, control, tag):
    """One run a gear, each from the operating point, because a gear change moves the pump's
    dummy branch by tens of millivolts for a hundred nanoseconds"""
    offsets, edges = pump_plan()
    body = "\n".join([
        edge_source("refd_clock", "refd", edges),
        edge_source("fb_clock", "fb", [edge + offset for edge, offset in zip(edges, offsets)]),
        decks.pwl_source("pfd_rst", [(0, 1), (PUMP_RELEASE, 0)]),
        decks.pwl_source("cp_en", [(0, 0), (PUMP_ENABLE, 1)]),
        decks.level_sources({"gear": 0, "preset": 0, "ring_en": 1}),
        "vmeter pump_out vctrl 0",
        pump_neighbours("pump_out"),
        f".ic v(vctrl)={control:.5f}",
    ])
    stop = edges[-1] + PUMP_TAIL
    lines = []
    for gear in (0, 1):
        lines += [f"alter vgear dc = {setting.vdd * gear:g}",
                  transient(PUMP_STEP, stop, "v(refd) v(fb) i(vmeter) v(vdd)", f"{tag}_gear{gear}"),
                  "destroy all"]
    return block_deck(setting, "pump into the loop filter in both gears", body, lines)


def filter_deck(setting, controls, tag):
    """Standby leakage of vctrl, then the admittance at vctrl in both gears at each control.

    vctrl is held at its DC level through a 1 MH choke, so the choke's current is the node's
    leakage and the AC test current flows into the filter alone.
    """
    body = "\n".join([
        f"vhold hold 0 {controls[0]:.5f}",
        "lhold hold vctrl 1e6",
        "itest 0 vctrl dc 0 ac 1",
        decks.level_sources({"pfd_rst": 1, "cp_en": 0, "gear": 0, "preset": 0, "ring_en": 0,
                             "refd": 0, "fb": 0}),
        pump_neighbours(),
    ])
    lines = ["op", "let leakage = i(vhold)", "echo model_leakage $&leakage", "destroy all",
             f"alter vcp_en dc = {setting.vdd:g}", f"alter vring_en dc = {setting.vdd:g}"]
    for index, control in enumerate(controls):
        lines.append(f"alter vhold dc = {control:.5f}")
        for gear in (0, 1):
            lines += [f"alter vgear dc = {setting.vdd * gear:g}",
                      f"ac dec {FILTER_POINTS_PER_DECADE} {FILTER_BAND[0]:g} {FILTER_BAND[1]:g}",
                      "let zreal = real(v(vctrl))", "let zimag = imag(v(vctrl))",
                      f"wrdata {tag}_{index}_gear{gear}.txt zreal zimag", "destroy all"]
    return block_deck(setting, "filter admittance and standby leakage", body, lines)


def startup_deck(setting, tag):
    """Bias start-up from a supply ramp with every bias output into its real consumer, then the
    filter preset from 0 V with the bias up.

    The first run starts from 0 V everywhere, with the preset on and the enables rising with the
    supply, as in reset. Each bias output passes a meter.
    """
    vdd = setting.vdd
    body = "\n".join([
        "xbias ibias_ring_out ibias_div_out ibias_buf_out ibias_fb_out ibias_cp_out vpreset vdd vss bias_gen",
        *[f"vmeter_{name} ibias_{name}_out ibias_{name} 0" for name in BIAS_OUTPUTS],
        "xvtoi vctrl vdd ibias_ring vbn vdd vss ring_vtoi",
        "cvbn vbn vss 200f",
        "xdac vdd vdd vdd vdd vdd vdd vdd ibias_div vdd vbias vdd vss bias_dac",
        "xdiv vdd vdd vbias vdd vdd divp divn vdd vss cml_div2",
        # Buffers off, because their idle inverters oscillate with no input, while the diode
        # on each bias input stays connected
        "xobuf vdd vdd ibias_buf vss clk_out ckr vdd vss cml2cmos",
        "cload clk_out vss 100f",
        "xfbuf vdd vdd ibias_fb vss divck divtap vdd vss cml2cmos",
        "xcp vss vdd vss vdd vss vss ibias_cp vctrl vdd vss cp",
        f"vpreset_control preset 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd:g})",
        "xlf vctrl vpreset preset vss vdd vss loop_filter",
        ".ic v(vctrl)=0",
    ])
    meters = " ".join(f"i(vmeter_{name})" for name in BIAS_OUTPUTS)
    preset_pwl = f"0 0 {PRESET_ON:.3e} 0 {PRESET_ON + EDGE:.3e} {vdd:g} 1 {vdd:g}"
    analysis = [
        f"tran {STARTUP_STEP:.3e} {STARTUP_STOP:.3e} 0 {STARTUP_STEP:.3e} uic",
        f"wrdata {tag}.txt {meters}",
        "destroy all",
        f"alter @vsupply[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]",
        f"alter @vpreset_control[pwl] = [ {preset_pwl} ]",
        f"tran {STARTUP_STEP:.3e} {PRESET_STOP:.3e} 0 {STARTUP_STEP:.3e}",
        f"wrdata {tag}_preset.txt v(vctrl) v(xlf.c1_bottom) v(vpreset)",
    ]
    return block_deck(setting, "bias start-up from the supply ramp, then the filter preset", body, analysis,
                      supply=f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd:g})")
