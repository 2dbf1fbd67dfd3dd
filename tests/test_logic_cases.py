"""Tests of the logic bench's expectations"""

import importlib.util
from dataclasses import replace
from pathlib import Path

import numpy as np

from nemtrak import plant
from test_plant import blocks_at_tt

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "logic_cases.py"
spec = importlib.util.spec_from_file_location("logic_cases", SCRIPT)
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def steady():
    blocks = blocks_at_tt()
    return replace(blocks, ring=replace(blocks.ring, code_shift={code: 0.0 for code in blocks.ring.code_shift}))


def test_thermometer_codes():
    print("thermometer counts")
    assert [plant.thermometer(value) for value in (0, 1, 3, 0x7F)] == [0, 1, 2, 7]
    assert plant.thermometer(0b10) is None and plant.thermometer(0b101) is None and plant.thermometer(0xFF) is None


def test_search_keeps_the_nearer_band():
    blocks = blocks_at_tt()
    counts = cases.preset_counts(blocks, 16)
    print(f"counts at N = 16: {np.round(counts, 1).tolist()}")
    assert cases.search_bands(blocks, 16) == [2]
    assert counts[1] > 32 > counts[2]


def test_search_keeps_the_fastest_band_when_none_reaches():
    blocks = blocks_at_tt()
    slow = replace(blocks, ring=replace(blocks.ring, bands=blocks.ring.bands * 0.72))
    print("slow ring search")
    assert cases.search_bands(slow, 16) == [0]


def test_calibration_ends_one_above_the_lowest_good_code():
    blocks = steady()
    print("codes at N = 16 without code shifts")
    assert cases.calibrated_codes(blocks, 16) == [5]
    assert cases.calibrated_codes(blocks, 16, slips=(4,)) == [6]
    assert cases.calibrated_codes(blocks, 16, slips=(6,)) == []


def test_stretched_code_steps_up():
    blocks = steady()
    stretch = blocks.divider.stretch.copy()
    stretch[5] = 3.0
    print("stretched code 5")
    assert cases.calibrated_codes(replace(blocks, divider=replace(blocks.divider, stretch=stretch)), 16) == [6]


def test_pulled_codes_that_divide_pass_with_the_pump():
    blocks = blocks_at_tt()
    print("codes at N = 16 with the fitted code shifts, then with 1000 ppm a code step")
    assert cases.calibrated_codes(blocks, 16) == [5]
    pulls = {code: 1e-3 * (5 - code) for code in range(8)}
    assert cases.calibrated_codes(replace(blocks, ring=replace(blocks.ring, code_shift=pulls)), 16) == [5]


def test_pull_beyond_the_injection_range_fails_the_code():
    blocks = blocks_at_tt()
    pulls = {code: 1e-3 * (5 - code) for code in range(8)}
    pulls[4] = pulls[5] + 6e-3
    print("code 4 moves the ring 6000 ppm, past the injection's range")
    assert cases.calibrated_codes(replace(blocks, ring=replace(blocks.ring, code_shift=pulls)), 16) == [6]
