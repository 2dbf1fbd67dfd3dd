"""Divider sign-off bench"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from nemtrak import sensitivity

RING_GHZ = (0.6, 0.75, 0.9, 1.05, 1.2)
SWINGS = (0.35, 0.45, 0.55)
RING_COMMON_MODE_DROP = 0.23
# Ring stage 3 output, 4.33 kOhm in parallel with 43.4 fF at tt (benches/blocks/div_source.sp).
# The source keeps only the real part at each frequency, because the measured ring swing
# already carries the node capacitance and the divider's own load.
RING_OUTPUT_OHM = 4330
RING_OUTPUT_FARAD = 43.4e-15
TOP_LEVEL = 0.6
SWEEP_DB = 20.0
COARSE_DB = 1.0
FINE_DB = 0.25
FINE_DOWN_SPAN_DB = 1.5
FINE_UP_SPAN_DB = 2.0
# Let vbias settle on its hold capacitor for at least 40 ns after each code step
SEARCH_SETTLE = 24
SEARCH_SETTLE_NS = 40.0
SEARCH_JUDGE = 16
SWEEP_SETTLE = 6
SWEEP_JUDGE = 12
LEAD_CYCLES = 6
START_CYCLES = 16
RESET_NS = 2.0
POINTS_PER_CYCLE = 40
EDGE_NS = 0.05

# Output edges must pass 0.1 V differential, the least swing taken as a real edge
OUTPUT_THRESHOLD = 0.1

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"could not find a valid modelname|unable to open|no such command", re.I | re.M)


class BenchError(RuntimeError):
    pass


def sweep_levels(descending):
    count = int(round(SWEEP_DB / COARSE_DB)) + 1
    levels = TOP_LEVEL * 10.0 ** (-np.arange(count) * COARSE_DB / 20.0)
    return levels if descending else levels[::-1]


def source_ohm(ghz):
    """Real part of the ring stage's output impedance at the clock frequency"""
    product = 2.0 * math.pi * ghz * 1e9 * RING_OUTPUT_OHM * RING_OUTPUT_FARAD
    return RING_OUTPUT_OHM / (1.0 + product ** 2)


def pwl(points):
    return " ".join(f"{value:.6g}" for point in points for value in point)


def code_bits(code_at, stop):
    """PWL text for each DAC bit, from a list of (start time, code)"""
    bits = []
    for bit in range(7):
        points = []
        level = None
        for start, code in code_at:
            new = 1 if code > bit else 0
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points.append((start, level))
                points.append((start + EDGE_NS * 1e-9, new))
            level = new
        points.append((stop, level))
        bits.append(points)
    return bits


class Pass:
    """One transient: a fixed frequency, an amplitude staircase and a code schedule"""

    def __init__(self, name, ghz, amplitudes, codes, settle, judge, lead=()):
        self.name = name
        self.ghz = ghz
        self.amplitudes = np.asarray(amplitudes, dtype=float)
        self.codes = list(codes)
        self.lead = [float(value) for value in lead]
        self.period = 1e-9 / ghz
        self.begin = RESET_NS * 1e-9 + START_CYCLES * self.period
        self.start = self.begin + len(self.lead) * LEAD_CYCLES * self.period
        self.step = (settle + judge) * self.period
        self.windows = [(self.start + index * self.step + settle * self.period, self.start + (index + 1) * self.step)
                        for index in range(len(self.amplitudes))]
        self.stop = self.start + len(self.amplitudes) * self.step

    def control(self, vdd):
        # Build the amplitude staircase, unjudged lead levels first
        steps = [(self.begin + index * LEAD_CYCLES * self.period, value) for index, value in enumerate(self.lead)]
        steps += [(self.start + index * self.step, value) for index, value in enumerate(self.amplitudes)]
        amplitude = [(0.0, steps[0][1])]
        for (begin, value), (_, before) in zip(steps[1:], steps):
            amplitude.append((begin, before))
            amplitude.append((begin + 0.02 * self.period, value))
        amplitude.append((self.stop, self.amplitudes[-1]))
        schedule = [(self.start + index * self.step if index else 0.0, code) for index, code in enumerate(self.codes)]
        ohm = source_ohm(self.ghz)
        lines = [f"* {self.name}", f"alter vfreq dc={self.ghz * 1e9:.6g}", f"alter @vamp[pwl] = [ {pwl(amplitude)} ]",
                 f"alter rsp {ohm:.6g}", f"alter rsn {ohm:.6g}"]
        for bit, points in enumerate(code_bits(schedule, self.stop)):
            scaled = [(at, level * vdd) for at, level in points]
            lines.append(f"alter @vt{bit}[pwl] = [ {pwl(scaled)} ]")
        tick = self.period / POINTS_PER_CYCLE
        lines += [f"tran {tick:.4g} {self.stop:.6g} 0 {tick:.4g}", "let dout = v(outp) - v(outn)",
                  f"wrdata {self.name}.txt dout", "let supply = -i(vdiv)", f"wrdata {self.name}_supply.txt supply",
                  "destroy all"]
        return lines

    def states(self, folder):
        time_axis, voltage = sensitivity.read_waveform(Path(folder) / f"{self.name}.txt")
        if time_axis[-1] < 0.99 * self.stop:
            raise BenchError(f"{self.name} stopped at {time_axis[-1]:.3g} s of {self.stop:.3g} s")
        edges = sensitivity.crossings(time_axis, voltage, OUTPUT_THRESHOLD)
        return sensitivity.classify_windows(edges, self.windows, self.period)

    def currents(self, folder):
        """Mean divider supply current in each judged window"""
        time_axis, supply = sensitivity.read_waveform(Path(folder) / f"{self.name}_supply.txt")
        means = []
        for start, stop in self.windows:
            inside = (time_axis >= start) & (time_axis <= stop)
            if np.count_nonzero(inside) < 2:
                raise BenchError(f"{self.name} has no current samples in {start:.3g}..{stop:.3g} s")
            means.append(float(np.trapezoid(supply[inside], time_axis[inside]) / (time_axis[inside][-1] - time_axis[inside][0])))
        return means


def search_pass(ghz, swing):
    codes = list(range(sensitivity.TOP_CODE, -1, -1))
    settle = max(SEARCH_SETTLE, math.ceil(SEARCH_SETTLE_NS * ghz))
    return Pass(f"search_{ghz:g}_{swing:g}".replace(".", "p"), ghz, [swing] * len(codes), codes,
                settle, SEARCH_JUDGE)


def sweep_pass(ghz, code, descending, refined=None):
    label = "down" if descending else "up"
    lead, levels = (), sweep_levels(descending)
    if refined is not None:
        label, (lead, levels) = "fine" + label, refined
    return Pass(f"{label}_{ghz:g}_code{code}".replace(".", "p"), ghz, levels, [code] * len(levels),
                SWEEP_SETTLE, SWEEP_JUDGE, lead)


def sweeps(setting, downward, upward, name):
    """Coarse sweeps, then a finer staircase across each edge they found"""
    coarse = {(ghz, code, True): sweep_pass(ghz, code, True) for ghz, code in sorted(downward)}
    coarse.update({(ghz, code, False): sweep_pass(ghz, code, False) for ghz, code in sorted(upward)})
    if not coarse:
        return {}
    states, _ = simulate(setting, list(coarse.values()), f"{name}_coarse")

    # Refine each edge, reaching it by the coarse steps so the history matches
    fine = {}
    for key, item in coarse.items():
        ghz, code, descending = key
        if descending:
            refined = sensitivity.refine_down(item.amplitudes, states[item.name], FINE_DB, FINE_DOWN_SPAN_DB)
        else:
            refined = sensitivity.refine_up(item.amplitudes, states[item.name], FINE_DB, FINE_UP_SPAN_DB)
        if refined is not None:
            fine[key] = sweep_pass(ghz, code, descending, refined)
    if fine:
        states.update(simulate(setting, list(fine.values()), f"{name}_fine")[0])

    # Take the fine result where there is one
    found = {}
    for key, item in coarse.items():
        item = fine.get(key, item)
        pick = sensitivity.downward_sensitivity if key[2] else sensitivity.upward_sensitivity
        found[key] = pick(item.amplitudes, states[item.name])
    return found


def deck(setting, passes):
    vdd = setting["vdd"]
    lines = [
        f"* divider sensitivity, {len(passes)} passes",
        f".include {setting['header']}",
        f".include {setting['netlist']}",
        "",
        "* Supplies, bias and control",
        "Vdd vdd 0 {vdd}",
        "Vdiv vdiv 0 {vdd}",
        "Ibias vdd ibias 20u",
        "Ven en 0 {vdd}",
        f"Vrst rst 0 pwl(0 {{vdd}} {RESET_NS}n {{vdd}} {RESET_NS + EDGE_NS}n 0)",
        *[f"Vt{bit} t{bit} 0 pwl(0 0 1 0)" for bit in range(7)],
        "",
        "* Ring stage 3 as a sine behind its output resistance",
        "Vfreq freq 0 1e9",
        "Vamp amp 0 pwl(0 0.45 1 0.45)",
        f"Bsp sp 0 V={{vdd-{RING_COMMON_MODE_DROP}}}+0.5*v(amp)*sin(6.283185307179586*v(freq)*time)",
        f"Bsn sn 0 V={{vdd-{RING_COMMON_MODE_DROP}}}-0.5*v(amp)*sin(6.283185307179586*v(freq)*time)",
        f"Rsp sp ckp {source_ohm(1.2):.6g}",
        f"Rsn sn ckn {source_ohm(1.2):.6g}",
        "",
        "* Divider and its DAC",
        "Xdac t0 t1 t2 t3 t4 t5 t6 ibias en vbias vdd 0 bias_dac",
        "Xdiv ckp ckn vbias rst en outp outn vdiv 0 cml_div2",
        "",
        "* Next stage, the 4 um input pair of cml2cmos",
        "XMlp loadp outp loadtail 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15",
        "XMln loadn outn loadtail 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15",
        "Rlp vdd loadp 5k",
        "Rln vdd loadn 5k",
        "Iload loadtail 0 80u",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for item in passes:
        lines += item.control(vdd)
    lines += ["echo bench done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(setting, passes, name):
    folder = setting["folder"]
    path = folder / f"{name}.sp"
    path.write_text(deck(setting, passes))
    began = time.process_time()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / f"{name}.log").write_text(result.stdout)
    problems = ERROR.findall(result.stdout)
    if result.returncode != 0 or problems or "bench done" not in result.stdout:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}), see {folder / (name + '.log')}")
    child = time.process_time() - began
    print(f"{name}: {len(passes)} passes simulated", flush=True)
    return {item.name: item.states(folder) for item in passes}, child


def settings():
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
    if missing:
        raise BenchError("not set: " + " ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", header.read_text(), re.M)
        if not found:
            raise BenchError(f"no vdd in $SIGNOFF_VDD or {header}")
        vdd = found[1]
    return {"header": header, "netlist": netlist, "folder": folder, "vdd": float(vdd),
            "seed": os.environ.get("SIGNOFF_SEED") or None}


def main():
    setting = settings()
    mismatch = setting["seed"] is not None
    print(f"divider bench at vdd {setting['vdd']:g} V" + (f", mismatch sample {setting['seed']}" if mismatch else ""),
          flush=True)

    # Search the code at every frequency and swing, from the top code down
    searches = {(ghz, swing): search_pass(ghz, swing) for ghz in RING_GHZ for swing in SWINGS}
    judged, _ = simulate(setting, list(searches.values()), "search")
    chosen = {}
    lowest = {}
    for key, item in searches.items():
        divides = dict(zip(item.codes, judged[item.name]))
        lowest[key], chosen[key] = sensitivity.code_search(divides)
        print(f"  {key[0]:g} GHz {key[1]:g} V: lowest good code {lowest[key]}, chosen {chosen[key]}", flush=True)
    failed = [key for key, code in chosen.items() if code is None]

    # Report the divider current at each code, 1.2 GHz and 0.45 V
    reference = searches[(1.2, 0.45)]
    for code, current in zip(reference.codes, reference.currents(setting["folder"])):
        print(f"div_current_code{code}_ua = {current * 1e6:.3f}")

    # Sweep the amplitude down at each chosen code, and at the lowest good code for the step
    downward = set()
    for key, code in chosen.items():
        if code is None:
            continue
        downward.add((key[0], code))
        if lowest[key] > 0:
            downward.add((key[0], code - 1))
    upward = set() if mismatch else {(key[0], code) for key, code in chosen.items() if code is not None}
    found = sweeps(setting, downward, upward, "sweeps")

    down = {}
    for ghz, code in sorted(downward):
        down[(ghz, code)] = found[(ghz, code, True)]
        print(f"  {ghz:g} GHz code {code}: downward sensitivity {down[(ghz, code)]} V", flush=True)
    up = {}
    for ghz, code in sorted(upward):
        up[(ghz, code)] = found[(ghz, code, False)]
        print(f"  {ghz:g} GHz code {code}: upward sensitivity {up[(ghz, code)]} V", flush=True)

    # Margin at each swing less its drift, worst over frequencies and swings
    margins = {}
    for key, code in chosen.items():
        if code is not None and down[(key[0], code)] is not None:
            margins[key] = sensitivity.margin_db(key[1], down[(key[0], code)])
    if failed:
        print(f"no code calibrates at {len(failed)} points: " + ", ".join(f"{g:g} GHz {s:g} V" for g, s in failed))
    if margins and len(margins) == len(chosen):
        where, value = sensitivity.worst(margins)
        print(f"worst margin at {where[0]:g} GHz and {where[1]:g} V")
        print(f"margin_min_db = {value:.3f}")

    if not mismatch:
        # Hysteresis of each chosen code's sweeps
        spans = {key: sensitivity.hysteresis_db(up[key], down[key]) for key in upward
                 if up[key] is not None and down[key] is not None}
        if spans and len(spans) == len(upward):
            print(f"hysteresis_max_db = {sensitivity.largest(spans)[1]:.3f}")

    # Sensitivity change from the lowest good code to the chosen one, where a code below failed
    steps = {}
    for key, code in chosen.items():
        if code is None or lowest[key] == 0:
            continue
        below, above = down.get((key[0], code - 1)), down.get((key[0], code))
        if below is not None and above is not None:
            steps[key] = sensitivity.ratio_db(below, above)
    if steps:
        where, value = sensitivity.worst(steps)
        print(f"least code step at {where[0]:g} GHz and {where[1]:g} V")
        print(f"code_step_min_db = {value:.3f}")

    # Report the highest code chosen at 1.2 GHz, which the least swing sets
    at_top = [chosen[(1.2, swing)] for swing in SWINGS]
    if None not in at_top:
        print(f"code_1g2 = {max(at_top)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, sensitivity.SensitivityError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
