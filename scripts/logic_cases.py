# Generates the logic bench's case files in tests/cases/logic from pickled fitted blocks
"""Each case holds the fitted blocks at tt with its own changes, the plant's faults, the run's
settings and what the controller must reach. The blocks come from the model bench's records of
a CI run at tt, replayed without ngspice and pickled as {"blocks": Blocks, ...}.

    python scripts/logic_cases.py BLOCKS.pkl [tests/cases/logic]
"""

import json
import math
import pickle
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from nemtrak import model, plant

TYPICAL = {8: 5, 10: 4, 12: 3, 14: 3, 16: 2}
SEARCH = 32
MISCOUNT = 40
EDGE = 0.2


def preset_counts(blocks, n):
    """Exact fb counts over a search window at the preset, each band at the top code"""
    counts = []
    for band in range(model.BANDS):
        frequency = model.ring_frequency(blocks.ring, band, model.PRESET, code=7)
        if not model.divides(blocks.divider, 7, frequency, True):
            free = blocks.divider.free_running[7]
            frequency = free * 2 if np.isfinite(free) else 0.0
        counts.append(SEARCH * frequency / (n * blocks.fref))
    return counts


def search_bands(blocks, n):
    """Bands that the search may keep; two where the counts lie within two counts of a tie, as each
    window's count can read one above or below its mean"""
    counts = preset_counts(blocks, n)
    band = min(TYPICAL[n] + 2, model.BANDS - 1)
    kept, tried = None, []
    while band >= 0:
        count = counts[band]
        tried.append(band)
        if count <= MISCOUNT and (kept is None or count > counts[kept]):
            if count >= SEARCH and kept is not None:
                this, before = abs(count - SEARCH), abs(counts[kept] - SEARCH)
                if abs(this - before) < 2:
                    return sorted({band, kept})
                return [band if this < before else kept]
            if count >= SEARCH:
                return [band]
            kept = band
        band -= 1
    return [min(tried)]


def judged(blocks, n, code, slips):
    """Whether a code passes its calibration window: True, False, or None near the window's edge.

    The pump tracks each code's pull from the first window sample until a miss, so a code fails
    when it does not divide, or when the step from the code above pulls fb out of the window
    before the pump takes the pull back.
    """
    if code in slips or not model.divides(blocks.divider, code, n * blocks.fref, True):
        return False
    if code == 7:
        return True
    try:
        peak = np.max(np.abs(model.calibration_step(blocks, n, code, code + 1, plant.WINDOW)))
    except model.ModelError:
        return False
    if abs(peak - plant.WINDOW) < EDGE * plant.WINDOW:
        return None
    return peak < plant.WINDOW


def calibrated_codes(blocks, n, slips=()):
    """Codes that calibration may end on, empty where cal_fail must rise"""
    def ends(lowest):
        if lowest is None or lowest == 7:
            return []
        chosen = lowest + 1
        if model.release_slip(blocks, chosen) != 0:
            chosen += 1
            if chosen > 7 or model.release_slip(blocks, chosen) != 0:
                return []
        return [chosen]

    codes, lowest = set(), None
    for code in range(7, -1, -1):
        verdict = judged(blocks, n, code, slips)
        if verdict is None:
            codes.update(ends(lowest))
        elif not verdict:
            break
        lowest = code
    codes.update(ends(lowest))
    return sorted(codes)


def case(blocks, name, n, about, faults=None, steps=(), **expect):
    faults = faults or plant.Faults()
    return name, {
        "about": about,
        "n": n,
        "faults": {key: list(value) if isinstance(value, tuple) else value
                   for key, value in vars(faults).items()},
        "steps": list(steps),
        "expect": expect,
        "blocks": plant.dump_blocks(blocks),
    }


def normal(blocks, n, **expect):
    values = {"bands": search_bands(blocks, n), "codes": calibrated_codes(blocks, n), "locked": True}
    values.update(expect)
    return values


def build(blocks):
    cases = []

    # Cold start at each N
    for n in model.MULTIPLIERS:
        cases.append(case(blocks, f"cold_start_{n}", n, f"cold start at N = {n} with the fitted blocks at tt",
                          **normal(blocks, n)))

    # Ring 1% fast whatever its band and control
    cases.append(case(blocks, "ring_one_percent", 16, "a ring held 1% fast counts right and must never lock",
                      plant.Faults(stuck=1.01), locked=False, cal_fail=True, never_locked=True))

    # Divider slip in a calibration window, without the code shifts so that only the slip fails a code
    ring = blocks.ring
    steady = replace(blocks, ring=replace(ring, code_shift={code: 0.0 for code in ring.code_shift}))
    slips = (4,)
    cases.append(case(steady, "calibration_slip", 16, "the divider slips once while code 4 is judged, so code 4 "
                      "fails and code 6 is kept", plant.Faults(slips=slips),
                      **normal(steady, 16, codes=calibrated_codes(steady, 16, slips))))

    # No band reaching the target
    slow = replace(blocks, ring=replace(blocks.ring, bands=blocks.ring.bands * 0.72))
    cases.append(case(slow, "slow_ring", 16, "every band at the preset is below 1.2 GHz, so the fastest band "
                      "tried is kept", bands=[0], locked=True, codes=calibrated_codes(slow, 16)))

    # Top code self-oscillating in the slowest band
    divider = blocks.divider
    frequencies = np.concatenate(([0.45e9, 0.46e9], divider.frequencies))
    downward = np.concatenate((divider.downward[:, :1], divider.downward[:, :1], divider.downward), axis=1)
    upward = np.concatenate((divider.upward[:, :1], divider.upward[:, :1], divider.upward), axis=1)
    downward[7, 0] = upward[7, 0] = 1.0
    oscillating = replace(blocks, divider=replace(divider, frequencies=frequencies, downward=downward, upward=upward))
    counts = preset_counts(oscillating, 8)
    cases.append(case(oscillating, "self_oscillating", 8, f"the top code self-oscillates in band 7 at N = 8 "
                      f"(count {counts[7]:.0f}), which must be rejected", **normal(oscillating, 8)))

    # Only the top code dividing, then no code at all
    never = np.full_like(divider.downward, math.nan)
    for name, lowest, about in (("top_code_only", 7, "only code 7 divides, so calibration must fail"),
                                ("no_code", 8, "no code divides, so cal_fail must rise")):
        down, up = never.copy(), never.copy()
        down[lowest:], up[lowest:] = divider.downward[lowest:], divider.upward[lowest:]
        changed = replace(blocks, divider=replace(divider, downward=down, upward=up))
        cases.append(case(changed, name, 16, about, cal_fail=True, locked=False))

    # Stretched first periods at the chosen code
    chosen = calibrated_codes(steady, 16)[0]
    stretch = divider.stretch.copy()
    stretch[chosen] = 3.0
    stretched = replace(steady, divider=replace(divider, stretch=stretch))
    cases.append(case(stretched, "confirm_stretch", 16, f"code {chosen} stretches its first period by one ring "
                      f"period after div_hold, so its confirm fails and the code steps up once",
                      **normal(stretched, 16)))

    # Code steps and holds that pull the ring
    pulling = replace(blocks, ring=replace(ring, hold_shift=-1e-3,
                                           code_shift={code: 2 * shift for code, shift in ring.code_shift.items()}))
    cases.append(case(pulling, "ring_pull", 16, "the held divider slows the ring by 1000 ppm and each code step "
                      "moves it twice the fitted shift", **normal(pulling, 16)))

    # Events in and around lock
    cases.append(case(blocks, "reference_stop", 16, "the reference stops for 2 us in lock and returns",
                      steps=[{"after_lock": 100, "stop_cycles": 150}], ref_lost=True, relock=True,
                      **normal(blocks, 16)))
    cases.append(case(blocks, "mult_change", 8, "MULT goes from 8 to 16 in lock", steps=[
        {"after_lock": 50, "write": [1, 16]}], restart=True, **normal(blocks, 16)))
    cases.append(case(blocks, "loss_of_lock", 16, "the ring jumps 2% fast in lock", plant.Faults(shift=0.02),
                      steps=[{"after_lock": 50, "shift": True}], lost=True, relock=True,
                      **normal(replace(blocks, ring=replace(ring, bands=ring.bands * 1.02)), 16)))
    cases.append(case(blocks, "standby_before_lock", 16, "standby in acquisition, then exit",
                      steps=[{"state": 2, "wait": 100, "standby_cycles": 200}], restart=True, **normal(blocks, 16)))
    cases.append(case(blocks, "standby_after_lock", 16, "50 us of standby in lock, then exit",
                      steps=[{"after_lock": 50, "standby_cycles": 3750}], relock=True, relock_us=2.0,
                      **normal(blocks, 16)))
    # Standby exits, reference loss and calibration under the pump
    exits = [{"after_lock": 50, "standby_cycles": 100, "delays": list(range(1, 11))}]
    cases.append(case(blocks, "standby_exit_mult", 16, "MULT written 1 to 10 edges after each of ten standby "
                      "exits, between N = 12 and 16, must restart band search every time",
                      steps=[dict(exits[0], multipliers=[12, 16] * 5)], restart=True, locked=True,
                      by_n={str(n): normal(blocks, n) for n in (12, 16)}))
    cases.append(case(blocks, "standby_exit_restart", 16, "CTRL.restart written 1 to 10 edges after each of ten "
                      "standby exits must restart band search every time", steps=exits, restart=True,
                      **normal(blocks, 16)))
    cases.append(case(blocks, "standby_fb_stopped", 16, "fb stops in standby and stays stopped after the exit, "
                      "so the lock time-out must restart band search and set the lost bit",
                      steps=[{"after_lock": 50, "standby_cycles": 100, "stopped_cycles": 200}], lost=True,
                      relock_timeout=150, **normal(blocks, 16)))
    slower = 0.85
    cases.append(case(blocks, "standby_off_range", 16, "the ring returns from standby 15% slow, beyond its band's "
                      "reach, so the lock time-out must restart band search and set the lost bit",
                      plant.Faults(shift=slower - 1), steps=[{"after_lock": 50, "standby_cycles": 100}], lost=True,
                      relock_timeout=150, **normal(replace(blocks, ring=replace(ring, bands=ring.bands * slower)), 16)))
    down, up = never.copy(), never.copy()
    failing = replace(blocks, divider=replace(divider, downward=down, upward=up))
    cases.append(case(failing, "standby_after_cal_fail", 16, "standby written after cal_fail must power down, and its "
                      "exit restart band search", steps=[{"after_fail": 20, "standby_cycles": 100}],
                      cal_fail=True, locked=False))
    cases.append(case(blocks, "reference_outage", 16, "the reference stops for 2 us in lock, and locked must stay "
                      "low from the watchdog's detection to the reference's return",
                      steps=[{"after_lock": 100, "stop_cycles": 150, "detect_cycles": 16}], relock=True,
                      **normal(blocks, 16)))
    pulls = {code: 1e-3 * (5 - code) for code in range(model.CODES)}
    pulled = replace(blocks, ring=replace(ring, code_shift=pulls))
    lowest = min(code for code in range(model.CODES) if model.divides(divider, code, 16 * blocks.fref, True))
    cases.append(case(pulled, "calibration_pull", 16, f"each code step down runs the ring 1000 ppm faster, which "
                      f"the pump takes back, so the kept code is the lowest dividing code {lowest} plus one",
                      **normal(pulled, 16)))

    chosen = calibrated_codes(blocks, 16)[-1]
    point = model.operating_point(blocks, 16, code=chosen)
    cases.append(case(blocks, "test_entry", 16, "test entry at the operating point, held eight edges",
                      steps=[{"test": [point["band"], chosen, 4], "control": point["control"]}],
                      bands=[point["band"]], codes=[chosen], locked=True, hold_edge=9))
    return cases


def main():
    source = Path(sys.argv[1])
    folder = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).parents[1] / "tests" / "cases" / "logic"
    with open(source, "rb") as handle:
        blocks = pickle.load(handle)["blocks"]
    model.check_blocks(blocks)
    folder.mkdir(parents=True, exist_ok=True)
    for name, data in build(blocks):
        path = folder / f"{name}.json"
        path.write_text(json.dumps(data, indent=1) + "\n")
        print(f"wrote {path}: {data['about']}; expect {data['expect']}")


if __name__ == "__main__":
    main()
