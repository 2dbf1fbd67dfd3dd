"""Controller RTL in the analog top's decks through d_cosim"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from nemtrak import measure
from nemtrak.decks import TREF
from nemtrak.logic_reset import RTL, SOURCES
from nemtrak.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "benches" / "loop" / "ctrl_cosim.sv"
IMAGE = "ctrl_cosim.vvp"
EDGE = 100e-12
# The RTL has no delays of its own, so its outputs follow the clock by the least step that
# d_cosim takes, and the dac_bridge ramp and the kit buffer give the real edge
LOGIC_DELAY = 1e-12
BRIDGE_DELAY = 1e-12
BUFFER = "sky130_fd_sc_hd__buf_2"

# Vector bits, LSB first, as ctrl_cosim packs them
INPUTS = (["clk", "rst_n", "fb", "early", "late", "test_en"]
          + [f"test_band{bit}" for bit in range(3)] + [f"test_code{bit}" for bit in range(3)]
          + [f"test_mult{bit}" for bit in range(3)])
PINS = ([f"band_t{bit}" for bit in range(7)] + [f"nsel{bit}" for bit in range(3)]
        + [f"dac_t{bit}" for bit in range(7)]
        + ["ring_en", "div_en", "div_hold", "cp_en", "gear", "inj_en", "preset"])
MONITORS = ["ref_lost", "locked", "cal_fail", "lost"] + [f"state{bit}" for bit in range(4)]
OUTPUTS = PINS + MONITORS
ANALOG_INPUTS = {"clk": "ref", "rst_n": "rst_n", "fb": "fb", "early": "early", "late": "late"}

STATES = {0: "Reset", 6: "Lock", 8: "Test hold"}
TEST_HOLD, LOCK = 8, 6
# CFG_HOLD's reset value: div_hold falls in the cycle of reference edge 8, counted from 1
HOLD_EDGES = 7
# rst_n rises halfway to the first reference edge, and the power-on pulse ends halfway to that
RESET_FRACTION = 0.5
POWER_ON_FRACTION = 0.5
# The pump and the Lock state start on the rising reference edge, and div_hold falls on the
# falling edge after it
HOLD_LEAD = 0.5 * TREF
# Bridge ramp and buffer, over which the logic's outputs are not judged
SETTLE_TIME = 0.5e-9
# Keep the time-step control of the decks without XSPICE devices, which ngspice would otherwise
# tighten from trtol 7 to 1 for the whole circuit
CONTROL = "set xtrtol=7"


class CosimError(SimulationError):
    pass


# Build

def build(folder):
    """Compile the controller and its wrapper into folder, and return the image's path"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise CosimError("iverilog not found on PATH")
    image = folder / IMAGE
    sources = [str(RTL / name) for name in SOURCES] + [str(WRAPPER)]
    for source in sources:
        if not Path(source).is_file():
            raise CosimError(f"missing source {source}")
    compiled = subprocess.run([iverilog, "-g2012", "-s", "ctrl_cosim", "-o", str(image), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise CosimError(f"iverilog failed: {(compiled.stderr or compiled.stdout).strip()}")
    return image


# Deck text

def tied_inputs(band, code, divide):
    """Levels of the test entry's tied inputs, by input name"""
    if not (0 <= band <= 7 and 0 <= code <= 7):
        raise CosimError(f"band {band} or code {code} lies outside 0 to 7")
    if divide not in (8, 10, 12, 14, 16):
        raise CosimError(f"N = {divide} is not one of 8 to 16 in steps of 2")
    mult = divide // 2 - 4
    levels = {"test_en": 1}
    for bit in range(3):
        levels[f"test_band{bit}"] = (band >> bit) & 1
        levels[f"test_code{bit}"] = (code >> bit) & 1
        levels[f"test_mult{bit}"] = (mult >> bit) & 1
    return levels


def entry_levels(band, code, divide):
    """Control pins of the test entry, by pin name"""
    tied_inputs(band, code, divide)
    levels = {f"band_t{bit}": int(bit < band) for bit in range(7)}
    levels.update({f"nsel{bit}": ((divide // 2 - 4) >> bit) & 1 for bit in range(3)})
    levels.update({f"dac_t{bit}": int(bit < code) for bit in range(7)})
    levels.update(ring_en=1, div_en=1, div_hold=1, cp_en=0, gear=1, inj_en=1, preset=0)
    return levels


def vector(names):
    """Digital nodes of a d_cosim vector, MSB first as d_cosim maps them"""
    return "[" + " ".join(f"d_{name}" for name in reversed(names)) + "]"


def controller_sources(image, band, code, divide, reset_release):
    """Deck lines that drive the analog top's control pins from the controller.

    Each pin is driven through a dac_bridge and a kit buffer. The clock is the analog top's own
    ref node, and fb, early and late are read at its ports. rst_n rises at reset_release.

    d_cosim gives every output ZERO at the operating point and the logic's first values 1 ps
    later, so a power-on pulse that ends at POWER_ON_FRACTION of reset_release holds the pins
    whose test entry is high, and the analog top starts from the state that the logic holds.
    """
    power_on = POWER_ON_FRACTION * reset_release
    entry = entry_levels(band, code, divide)
    lines = [
        "* controller on Icarus",
        f".model ctrl_logic d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] delay={LOGIC_DELAY:g}",
        f".model ctrl_adc adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} "
        f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})",
        f".model ctrl_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} "
        f"t_rise={EDGE:g} t_fall={EDGE:g})",
        ".model ctrl_high d_pullup",
        ".model ctrl_low d_pulldown",
        f".model ctrl_or d_or(rise_delay={LOGIC_DELAY:g} fall_delay={LOGIC_DELAY:g})",
        f"vrst_n rst_n 0 pwl(0 0 {reset_release:.4e} 0 {reset_release + EDGE:.4e} {{vdd}})",
        f"vpower_on power_on 0 pwl(0 {{vdd}} {power_on:.4e} {{vdd}} {power_on + EDGE:.4e} 0)",
        "apower_on [power_on] [d_power_on] ctrl_adc",
        "actrl_in [" + " ".join(ANALOG_INPUTS.values()) + "] ["
        + " ".join(f"d_{name}" for name in ANALOG_INPUTS) + "] ctrl_adc",
    ]

    # Tie the test entry's inputs
    for name, level in tied_inputs(band, code, divide).items():
        lines.append(f"a{name} d_{name} {'ctrl_high' if level else 'ctrl_low'}")

    lines.append(f"actrl {vector(INPUTS)} {vector(OUTPUTS)} ctrl_logic")

    # Buffer every control pin with a kit cell
    for name in PINS:
        driven = f"d_{name}"
        if entry[name]:
            driven = f"d_{name}_on"
            lines.append(f"a{name}_on [d_{name} d_power_on] {driven} ctrl_or")
        lines.append(f"a{name}_dac [{driven}] [{name}_logic] ctrl_dac")
        lines.append(f"x{name}_buffer {name}_logic vss vss vdd vdd {name} {BUFFER}")

    # Read the status bits for the path check alone
    for name in MONITORS:
        lines.append(f"a{name}_dac [d_{name}] [status_{name}] ctrl_dac")
    return "\n".join(lines)


def recorded():
    """Vectors that the path check reads besides v(ref), v(vctrl) and v(vdd)"""
    return " ".join([f"v({name})" for name in PINS]
                    + [f"v(status_{name})" for name in MONITORS])


# Path check

def _levels(vectors, name, half):
    key = f"v({name})"
    if key not in vectors:
        raise CosimError(f"record has no {key}")
    values = np.asarray(vectors[key], dtype=float)
    if not np.all(np.isfinite(values)):
        raise CosimError(f"{key} is not finite")
    return values > half


def _thermometer(vectors, name, half):
    bits = np.array([_levels(vectors, f"{name}{bit}", half) for bit in range(7)])
    codes = bits.sum(axis=0)
    # A thermometer code has its ones at the bottom
    expected = np.arange(7)[:, None] < codes[None, :]
    if np.any(bits != expected):
        raise CosimError(f"{name} is not a thermometer code")
    return codes


def _first_change(time, levels, after=None):
    changes = np.flatnonzero(levels[1:] != levels[:-1])
    if after is not None:
        changes = changes[time[changes + 1] > after]
    return changes


def check_path(vectors, band, code, settle_time):
    """Check that the controller holds the test entry and releases once into Lock.

    Returns the time at which div_hold falls. settle_time is the time the logic's outputs take
    to settle after a clock edge (bridge ramp and buffer), over which levels are not judged.
    """
    if "time" not in vectors or len(vectors["time"]) < 2:
        raise CosimError("record has no time")
    time = np.asarray(vectors["time"], dtype=float)
    if np.any(np.diff(time) <= 0):
        raise CosimError("record's time does not rise")
    half = 0.5 * float(np.mean(vectors["v(vdd)"])) if "v(vdd)" in vectors else None
    if half is None or not np.isfinite(half) or half <= 0:
        raise CosimError("record has no supply voltage")

    # Judge from the bridges' first step on, because their outputs start at zero
    if time[-1] <= settle_time:
        raise CosimError("record ends before the logic's outputs settle")
    judged = time >= settle_time
    time = time[judged]
    vectors = {name: np.asarray(values)[judged] for name, values in vectors.items() if name != "time"}
    vectors["time"] = time

    # Check the fixed pins
    failures = []
    for name, wanted in (("preset", False), ("inj_en", True), ("gear", True), ("ring_en", True),
                         ("div_en", True), ("status_cal_fail", False), ("status_ref_lost", False),
                         ("status_lost", False)):
        levels = _levels(vectors, name, half)
        wrong = np.flatnonzero(levels != wanted)
        if wrong.size:
            failures.append(f"{name} {'low' if wanted else 'high'} at {time[wrong[0]] * 1e9:.3f} ns")
    for name, wanted in (("band_t", band), ("dac_t", code)):
        codes = _thermometer(vectors, name, half)
        wrong = np.flatnonzero(codes != wanted)
        if wrong.size:
            failures.append(f"{name} is {codes[wrong[0]]} at {time[wrong[0]] * 1e9:.3f} ns, "
                            f"expected {wanted}")

    # Find the one fall of div_hold
    hold = _levels(vectors, "div_hold", half)
    if not hold[0]:
        failures.append("div_hold low at the start")
    changes = _first_change(time, hold)
    if changes.size == 0:
        raise CosimError("div_hold never falls" + ("; " + "; ".join(failures) if failures else ""))
    if changes.size > 1:
        failures.append(f"div_hold rises again at {time[changes[1] + 1] * 1e9:.3f} ns")
    fall = measure.crossings(time, vectors["v(div_hold)"], half, "falling")[0]

    # The pump starts half a cycle ahead of the release and stays on
    start = fall - HOLD_LEAD
    pump = _levels(vectors, "cp_en", half)
    before = (time < start - settle_time)
    after = (time > start + settle_time)
    if np.any(pump[before]):
        failures.append(f"cp_en high at {time[before][pump[before]][0] * 1e9:.3f} ns, before the release")
    if not np.all(pump[after]):
        failures.append(f"cp_en low at {time[after][~pump[after]][0] * 1e9:.3f} ns, after the release")

    # Read the state: Reset while the synchroniser holds, then Test hold, then Lock
    state = sum(_levels(vectors, f"status_state{bit}", half).astype(int) << bit for bit in range(4))
    # A bridge ramp passes the bits one by one, so judge the states that last beyond it
    edges = np.flatnonzero(state[1:] != state[:-1]) + 1
    bounds = list(edges) + [len(state)]
    starts = [0] + list(edges)
    lasting = [int(state[start]) for start, stop in zip(starts, bounds)
               if time[stop - 1] - time[start] > settle_time or stop == len(state)]
    sequence = [value for index, value in enumerate(lasting) if index == 0 or value != lasting[index - 1]]
    if sequence and sequence[0] == 0:
        sequence = sequence[1:]
    if sequence != [TEST_HOLD, LOCK]:
        named = ", ".join(STATES.get(value, str(value)) for value in sequence) or "none"
        failures.append(f"states {named}, expected Test hold then Lock")
    else:
        locking = time[np.flatnonzero(state == LOCK)[0]]
        if abs(locking - start) > settle_time:
            failures.append(f"Lock at {locking * 1e9:.3f} ns, div_hold falls at {fall * 1e9:.3f} ns")
    if failures:
        raise CosimError("controller left the release and track path: " + "; ".join(failures))
    return fall


def release_check(path, band, code, edges):
    """Check the closed-loop record's path, and return the release time and vctrl then.

    div_hold must fall between reference edges HOLD_EDGES and HOLD_EDGES + 1, counted from 0,
    as the bench's timing of the closing assumes.
    """
    vectors = measure.read_vectors(path)
    fall = check_path(vectors, band, code, SETTLE_TIME)
    if len(edges) < HOLD_EDGES + 2:
        raise CosimError(f"{len(edges)} reference edges, too few for the release")
    first, last = edges[HOLD_EDGES], edges[HOLD_EDGES + 1]
    if not first < fall < last:
        raise CosimError(f"div_hold falls at {fall * 1e9:.3f} ns, outside {first * 1e9:.3f} to {last * 1e9:.3f} ns")
    return fall, value_at(vectors, "v(vctrl)", fall)


def value_at(vectors, name, moment):
    time = np.asarray(vectors["time"], dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise CosimError(f"{moment * 1e9:.3f} ns lies outside the record")
    return float(np.interp(moment, time, vectors[name]))


# Release timing deck, a design run outside sign-off

# Band, code and control voltage for 1.2 GHz from the loop bench's design runs
DESIGN_PRESETS = {"tt": (2, 4, 0.947), "ss_hot": (0, 4, 0.626), "ff_cold": (3, 3, 0.714)}
TIMING_CYCLES = 11


def timing_deck(setting, image, band, code, control, divide, edges, reset_release, stop):
    from nemtrak.decks import CORE_PORTS, STEP, TREF, controller_loads, deck, pulse_train
    sources = controller_sources(image, band, code, divide, reset_release)
    sources += "\n" + pulse_train("vref", "refsource", edges, TREF / 2)
    # The bridges read fb, early and late without a load, so the controller's own load is added
    sources += "\n" + controller_loads()
    analysis = (f"{CONTROL}\ntran {STEP:.3e} {stop:.5e} 0 {STEP:.3e}\n"
                "wrdata timing.txt v(vdd) v(xcore.refd) v(xcore.ckr) v(xcore.xtspc.hold_b) v(xcore.div_rst) "
                "v(xcore.pfd_rst) v(fb) v(ref) v(vctrl) " + recorded())
    return deck(setting, "release timing with the controller", "xcore " + CORE_PORTS + " nemtrak_core",
                sources, f".ic v(vctrl)={control:.5f}\n", analysis)


def release_timing(vectors):
    """Timing of div_hold's fall against the reference, refd and the ckr samples of refd.

    tspc_div samples refd on ckr once hold_b opens its flops, and arms the release on a refd
    edge that follows a low sample. The releasing refd edge is the one before div_rst falls.
    take_margin is the time from hold_b opening to the last sample before that edge, and
    skip_margin the time from the last sample before the refd edge ahead of it to hold_b
    opening; both must be well positive for a defined edge. Times are in seconds.
    """
    time = vectors["time"]
    half = 0.5 * float(np.mean(vectors["v(vdd)"]))
    reference = measure.crossings(time, vectors["v(ref)"], half)
    refd = measure.crossings(time, vectors["v(xcore.refd)"], half)
    ckr = measure.crossings(time, vectors["v(xcore.ckr)"], half)
    hold = measure.crossings(time, vectors["v(div_hold)"], half, "falling")
    opened = measure.crossings(time, vectors["v(xcore.xtspc.hold_b)"], half)
    released = measure.crossings(time, vectors["v(xcore.div_rst)"], half, "falling")
    if hold.size != 1 or opened.size != 1:
        raise CosimError(f"div_hold falls {hold.size} times, hold_b rises {opened.size} times")
    if released.size == 0:
        raise CosimError("the divider is never released")
    edge = int(np.searchsorted(reference, hold[0])) - 1
    if edge < 0:
        raise CosimError("div_hold falls before the first reference edge")

    # Pair each reference edge with its refd edge
    paired = [refd[np.searchsorted(refd, moment)] for moment in reference if np.searchsorted(refd, moment) < refd.size]
    paired = np.array(paired)
    delays = paired - reference[:paired.size]
    releasing = int(np.searchsorted(paired, released[0])) - 1
    if releasing < 1:
        raise CosimError("no refd edge ahead of the releasing one")
    take = ckr[ckr < paired[releasing]][-1]
    skip = ckr[ckr < paired[releasing - 1]]
    if skip.size == 0:
        raise CosimError("no ckr edge ahead of the refd edge before the release")
    return {
        "refd_delay_min": float(np.min(delays)), "refd_delay_max": float(np.max(delays)),
        "hold_fall": float(hold[0] - reference[edge]),
        "hold_open": float(opened[0] - reference[edge]),
        "take_margin": float(take - opened[0]),
        "skip_margin": float(opened[0] - skip[-1]),
        "release_after_refd": float(released[0] - paired[releasing]),
        "hold_edge": edge,
        "release_edge": releasing,
    }


def main():
    from nemtrak.corners import CORNERS, header
    from nemtrak.decks import FIRST_EDGE, N, TREF
    from nemtrak.spice import Setting, SimulationError, run
    parser = argparse.ArgumentParser(description="release timing of the analog top with the controller")
    parser.add_argument("corner", choices=sorted(DESIGN_PRESETS))
    parser.add_argument("--shift", type=float, default=200e-12)
    args = parser.parse_args()
    band, code, control = DESIGN_PRESETS[args.corner]
    folder = ROOT / "build" / "cosim" / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    # Gather the corner's models and the leaf cells as sign-off does
    (folder / "models.spice").write_text(header(args.corner, os.environ.get("PDK_ROOT", "/opt/pdk")))
    cells = "".join((ROOT / "build" / f"{path.stem}.spice").read_text()
                    for path in sorted((ROOT / "cells").glob("*.sch")))
    (folder / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                       "set numdgt=10\nset ngbehavior=hsa\n")
    spec = CORNERS[args.corner]
    setting = Setting({"SIGNOFF_HEADER": str(folder / "models.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(spec["vdd"]),
                       "SIGNOFF_TEMP": str(spec["temp"]), "ROOT": str(ROOT)})
    edges = [FIRST_EDGE + index * TREF + (args.shift if index >= 1 else 0.0) for index in range(TIMING_CYCLES + 1)]
    stop = edges[-1] + 0.5 * TREF
    try:
        image = build(folder)
        print(f"running the release timing deck at {args.corner} in {folder}", flush=True)
        run(timing_deck(setting, image, band, code, control, N, edges, RESET_FRACTION * FIRST_EDGE, stop),
            folder, "timing")
        vectors = measure.read_vectors(folder / "timing.txt")
        fall = check_path(vectors, band, code, SETTLE_TIME)
        figures = release_timing(vectors)
    except (CosimError, SimulationError, measure.MeasurementError) as error:
        print(f"release timing failed: {error}", file=sys.stderr)
        return 1
    print(f"hold_fall_ns = {fall * 1e9:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if "edge" in name else f"{name}_ps = {value * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
