"""Closed-loop bench on transistors"""

import sys

import numpy as np

from nemtrak import measure, sensitivity
from nemtrak.spice import Setting, SimulationError, run

FREF = 75e6
TREF = 1 / FREF
TARGET = 1.2e9
N = 16
PRESET = 0.85
BANDS = 8
CODES = 8
FIRST_EDGE = 1e-9
EDGE = 100e-12
FREE_STEP = 16e-12
FREE_STOP = 16e-9
FREE_SETTLE = 8e-9
LOOP_STEP = 20e-12

CORE_PORTS = (
    "ref clk_out vctrl band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 "
    "dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 nsel0 nsel1 nsel2 "
    "ring_en div_en div_hold cp_en gear inj_en preset fb early late vdd vss"
)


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


def core_deck(setting, title, sources, body, analysis):
    return (
        f"{title}\n"
        + setting.preamble(above=("ring", "nemtrak_core"))
        + "xcore " + CORE_PORTS + " nemtrak_core\n"
        + "vsupply vdd 0 {vdd}\n"
        + "vground vss 0 0\n"
        + "rref refsource ref 50\n"
        + "cload clk_out vss 100f\n"
        + sources + "\n"
        + body + "\n"
        + ".options method=trap\n"
        + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" + analysis + "\n.endc\n.end\n"
    )


def free_run_levels(band, code):
    levels = {"ring_en": 1, "div_en": 1, "div_hold": 0, "cp_en": 0,
              "gear": 1, "inj_en": 1, "preset": 0}
    levels.update(thermometer("band_t", band))
    levels.update(thermometer("dac_t", code))
    levels.update(nsel_bits(N))
    return levels


def free_run_sources(band, code, control):
    """Held control voltage and one reference edge that kicks the ring"""
    sources = level_sources(free_run_levels(band, code))
    sources += f"\nvref refsource 0 pwl(0 0 {FIRST_EDGE:.3e} 0 {FIRST_EDGE + EDGE:.3e} {{vdd}})"
    return sources + f"\nvcontrol vctrl 0 {control:.5f}"


def free_run(setting, band, code, control, tag):
    """Ring frequency at one control voltage, injection kicking the ring once"""
    sources = free_run_sources(band, code, control)
    analysis = (f"tran {FREE_STEP:.3e} {FREE_STOP:.3e} 0 {FREE_STEP:.3e}\n"
                f"wrdata free_{tag}.txt v(clk_out) v(xcore.divck)")
    run(core_deck(setting, f"free run band {band}", sources, "", analysis), setting.folder, f"free_{tag}")
    return settled(setting.folder / f"free_{tag}.txt", setting.vdd / 2)[0]


def settled(path, half):
    """Ring frequency and divider edges after the ring has settled"""
    vectors = measure.read_vectors(path)
    time = vectors["time"]
    ring = measure.mean_frequency(time, vectors["v(clk_out)"], half, FREE_SETTLE, FREE_STOP)
    divided = measure.in_window(measure.crossings(time, vectors["v(xcore.divck)"], half),
                                FREE_SETTLE, FREE_STOP)
    return ring, divided


def divides(ring, divided):
    """Input-locked when every divided period is within 1% of two ring periods"""
    if divided.size < 3:
        return False
    return sensitivity.is_locked(divided, 1 / ring)


def find_band(setting):
    """Band whose preset frequency sits nearest 1.2 GHz, then the control voltage for 1.2 GHz"""
    band = 2
    tried = {}
    while band not in tried:
        tried[band] = free_run(setting, band, CODES - 1, PRESET, f"b{band}")
        print(f"band {band}: {tried[band] / 1e9:.4f} GHz at {PRESET} V", flush=True)
        if tried[band] < TARGET / 1.08 and band > 0:
            band -= 1
        elif tried[band] > TARGET * 1.08 and band < BANDS - 1:
            band += 1
    band = min(tried, key=lambda key: abs(np.log(tried[key] / TARGET)))

    # Solve the control voltage by secant steps
    points = [(PRESET, tried[band])]
    control = PRESET + (0.15 if points[0][1] < TARGET else -0.15)
    for _ in range(6):
        frequency = free_run(setting, band, CODES - 1, control, f"v{len(points)}")
        print(f"band {band}: {frequency / 1e9:.5f} GHz at {control:.4f} V", flush=True)
        points.append((control, frequency))
        if abs(frequency / TARGET - 1) < 3e-4:
            break
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if f2 == f1:
            raise SimulationError("ring frequency does not move with vctrl")
        control = v2 + (TARGET - f2) * (v2 - v1) / (f2 - f1)
        control = float(np.clip(control, 0.3, 1.4))
    control, frequency = points[-1]
    if abs(frequency / TARGET - 1) > 2e-3:
        raise SimulationError(f"no control voltage gives 1.2 GHz in band {band}")
    gain = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
    return band, control, gain


def search_code(setting, band, control):
    """Lowest divider code that divides, plus one, from one run over every code"""
    sources = free_run_sources(band, CODES - 1, control)
    steps = []
    for code in range(CODES - 1, -1, -1):
        for bit in range(7):
            steps.append(f"alter vdac_t{bit} dc = {setting.vdd if bit < code else 0:g}")
        steps.append(f"tran {FREE_STEP:.3e} {FREE_STOP:.3e} 0 {FREE_STEP:.3e}")
        steps.append(f"wrdata code_{code}.txt v(clk_out) v(xcore.divck)")
        steps.append("destroy all")
    run(core_deck(setting, f"divider code search band {band}", sources, "", "\n".join(steps)),
        setting.folder, "codes")

    # Judge each code after the ring has settled
    judged = {}
    for code in range(CODES):
        judged[code] = divides(*settled(setting.folder / f"code_{code}.txt", setting.vdd / 2))
        print(f"code {code}: {'divides' if judged[code] else 'fails'}", flush=True)
    lowest, chosen = sensitivity.code_search(judged)
    if chosen is None:
        raise SimulationError(f"calibration fails: lowest good code is {lowest}")
    return chosen, lowest


def closed_loop(setting, band, code, control):
    """40 reference cycles with the reference shifted 200 ps after the first edge"""
    step = 200e-12
    release = FIRST_EDGE + 4.5 * TREF
    pump_on = FIRST_EDGE + 1.5 * TREF
    stop = FIRST_EDGE + 40 * TREF
    levels = free_run_levels(band, code)
    for name in ("div_hold", "cp_en"):
        levels.pop(name)
    sources = level_sources(levels)
    sources += "\n" + pwl_source("div_hold", [(0, 1), (release, 0)])
    sources += "\n" + pwl_source("cp_en", [(0, 0), (pump_on, 1)])
    edges = [f"0 0 {FIRST_EDGE:.4e} 0 {FIRST_EDGE + EDGE:.4e} {{vdd}}",
             f"{FIRST_EDGE + TREF / 2:.4e} {{vdd}} {FIRST_EDGE + TREF / 2 + EDGE:.4e} 0"]
    for cycle in range(1, 41):
        rise = FIRST_EDGE + cycle * TREF + step
        edges.append(f"{rise:.4e} 0 {rise + EDGE:.4e} {{vdd}} "
                     f"{rise + TREF / 2:.4e} {{vdd}} {rise + TREF / 2 + EDGE:.4e} 0")
    sources += "\nvref refsource 0 pwl(" + " ".join(edges) + ")"
    body = f".ic v(vctrl)={control + 0.005:.5f}"
    analysis = (
        f"tran {LOOP_STEP:.3e} {stop:.4e} 0 {LOOP_STEP:.3e}\n"
        "wrdata loop.txt v(clk_out) v(ref) v(xcore.refd) v(fb) v(vctrl) v(vdd) i(vsupply) v(early) v(late) "
        "v(xcore.up) v(xcore.dn)"
    )
    run(core_deck(setting, "closed loop at 1.2 GHz", sources, body, analysis), setting.folder, "loop")
    return measure_loop(setting.folder / "loop.txt", stop, release)


def measure_loop(path, stop, release):
    vectors = measure.read_vectors(path)
    time = vectors["time"]
    stop = min(stop, time[-1])
    start, stop = measure.window_of_last_cycles(stop, TREF, 10)
    half = 0.5 * float(np.mean(vectors["v(vdd)"]))
    clock = measure.in_window(measure.crossings(time, vectors["v(clk_out)"], half), start, stop)
    result = {
        "freq_error_ppm": measure.frequency_error_ppm(measure.whole_cycle_frequency(clock, N), TARGET),
        "dj_pp_ps": measure.tie_peak_to_peak(time, vectors["v(clk_out)"], half, start, stop,
                                             period=1 / TARGET) * 1e12,
        "power_mw": measure.mean_supply_power(time, vectors["v(vdd)"], -vectors["i(vsupply)"],
                                              start, stop) * 1e3,
    }

    # Compare fb with refd from the divider's release on
    refd, errors = measure.phase_error_series(time, vectors["v(xcore.refd)"], vectors["v(fb)"],
                                              half, half, release, stop)
    first = measure.in_window(measure.crossings(time, vectors["v(fb)"], half), release)
    if first.size == 0:
        raise measure.MeasurementError("no fb edge after the divider's release")
    result["first_fb_error_ps"] = -measure.phase_errors(first[:1], refd)[0] * 1e12
    result["pfd_offset_ps"] = float(np.mean(errors[refd >= start])) * 1e12
    return result


def main():
    try:
        setting = Setting()
        band, control, gain = find_band(setting)
        print(f"band_1g2 = {band}")
        print(f"vctrl_1g2_v = {control:.4f}")
        print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
        code, lowest = search_code(setting, band, control)
        print(f"code_lowest_good = {lowest}")
        print(f"code_1g2 = {code}")
        result = closed_loop(setting, band, code, control)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
