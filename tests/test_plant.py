"""Tests of the loop plant"""

import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from nemtrak import model, plant
from test_model import make_blocks

CASES = Path(__file__).parent / "cases" / "logic"


def blocks_at_tt():
    return plant.read_case(CASES / "cold_start_16.json")[0]


def run(machine, controls, cycles):
    return [machine.step(controls) for _ in range(cycles)]


def counted(cycles):
    return sum(len(cycle.rises) for cycle in cycles)


def running(n, **changes):
    settings = dict(band=2, nsel=n // 2 - 4, code=7, ring_en=True, div_en=True)
    settings.update(changes)
    return plant.Controls(**settings)


@pytest.mark.parametrize("n", [8, 16])
def test_ring_on_target_counts_every_cycle(n):
    machine = plant.Plant(blocks_at_tt(), plant.Faults(stuck=1.0))
    cycles = run(machine, running(n), 34)
    print(f"N = {n}: {counted(cycles[2:])} fb edges in 32 cycles")
    assert counted(cycles[2:]) == 32


def test_ring_one_percent_fast_counts_right_and_misses_the_window():
    machine = plant.Plant(blocks_at_tt(), plant.Faults(stuck=1.01))
    cycles = run(machine, running(16, inj_en=False), 66)
    count = counted(cycles[2:34])
    misses = sum(cycle.early or cycle.late for cycle in cycles[2:66])
    print(f"1% fast: {count} fb edges in 32 cycles, {misses} of 64 edges outside the window")
    assert count in (32, 33)
    assert misses >= 60


def test_one_percent_slow_counts_fewer():
    machine = plant.Plant(blocks_at_tt(), plant.Faults(stuck=0.99))
    count = counted(run(machine, running(16), 34)[2:])
    print(f"1% slow: {count} fb edges in 32 cycles")
    assert count in (31, 32)


def test_code_below_threshold_stops_dividing():
    blocks = blocks_at_tt()
    frequency = model.ring_frequency(blocks.ring, 2, 0.96, code=3)
    assert not model.divides(blocks.divider, 3, frequency, True)
    machine = plant.Plant(blocks, plant.Faults(stuck=1.0))
    before = counted(run(machine, running(16), 10))
    after = run(machine, replace(running(16), code=3), 34)
    print(f"code 3 at 1.2 GHz: {before} edges before, {counted(after[2:])} after")
    assert before >= 9
    assert counted(after[2:]) == 0
    assert all(cycle.late and not cycle.early for cycle in after[2:])


def test_failing_code_runs_at_its_free_running_frequency():
    blocks = blocks_at_tt()
    divider = replace(blocks.divider, swing=0.05)
    machine = plant.Plant(replace(blocks, divider=divider), plant.Faults(stuck=1.0))
    cycles = run(machine, running(16, code=5), 34)
    expected = 32 * divider.free_running[5] / 8 / blocks.fref
    print(f"code 5 below its curve: {counted(cycles[2:])} edges, {expected:.1f} expected")
    assert abs(counted(cycles[2:]) - expected) <= 1.5


def test_band_counts_at_the_preset_rise_toward_faster_bands():
    blocks = blocks_at_tt()
    machine = plant.Plant(blocks)
    run(machine, replace(running(16), band=4, preset=True), 75)
    counts = []
    for band in (4, 3, 2, 1):
        cycles = run(machine, replace(running(16), band=band, preset=True), 34)
        counts.append(counted(cycles[2:]))
    expected = [32 * model.ring_frequency(blocks.ring, band, model.PRESET, code=7) / (16 * blocks.fref)
                for band in (4, 3, 2, 1)]
    print(f"band counts {counts} against {np.round(expected, 2).tolist()}")
    assert all(abs(count - value) <= 1 for count, value in zip(counts, expected))


def lock_at(blocks, code=7, cycles=200, pump=True):
    point = model.operating_point(blocks, 16, code=code)
    machine = plant.Plant(blocks, plant.Faults(restart=0.0))
    machine.control = machine.bottom = point["control"]
    base = dict(band=point["band"], code=code, gear=1, inj_en=True)
    run(machine, running(16, div_hold=True, **base), 6)
    run(machine, running(16, **base), 3)
    return machine, run(machine, running(16, cp_en=pump, **base), cycles)


def test_locked_plant_matches_the_model():
    blocks = blocks_at_tt()
    _, cycles = lock_at(blocks)
    reference = model.simulate(blocks, 16, 200, code=7, phase=6e-12)
    feedback = cycles[-1].feedback
    error = cycles[-1].frequency / 1.2e9 - reference["frequency"][-1] / 1.2e9
    print(f"locked fb - refd {feedback * 1e12:.2f} ps, model {reference['feedback'][-1] * 1e12:.2f} ps, "
          f"frequency {error:.1e} apart")
    assert abs(feedback - reference["feedback"][-1]) < 0.2e-12
    assert abs(error) < 5e-6
    assert not any(cycle.early or cycle.late for cycle in cycles)


def test_release_stretch_puts_fb_a_ring_period_late():
    blocks = blocks_at_tt()
    stretch = blocks.divider.stretch.copy()
    stretch[5] = 3.0
    _, cycles = lock_at(replace(blocks, divider=replace(blocks.divider, stretch=stretch)), code=5, cycles=20, pump=False)
    late = np.array([cycle.feedback for cycle in cycles])
    print(f"fb - refd after a stretched release: {late[-1] * 1e12:.0f} ps")
    assert abs(late[-1] - 1 / 1.2e9) < 50e-12
    assert all(cycle.late for cycle in cycles[2:])


def test_slip_moves_fb_two_ring_periods():
    blocks = blocks_at_tt()
    point = model.operating_point(blocks, 16, code=7)
    machine = plant.Plant(blocks, plant.Faults(restart=0.0, slips=(6,)))
    machine.control = machine.bottom = point["control"]
    base = dict(band=point["band"], gear=1, inj_en=True)
    run(machine, running(16, div_hold=True, **base), 4)
    before = run(machine, running(16, **base), 10)[-1].feedback
    after = run(machine, running(16, code=6, **base), 12)
    print(f"fb - refd {before * 1e12:.1f} ps before the slip, {after[-1].feedback * 1e12:.0f} ps after")
    assert abs(before) < 20e-12
    assert abs(after[-1].feedback - 2 / 1.2e9) < 50e-12
    assert not after[2].late and after[-1].late


def test_stopped_reference_holds_down():
    machine, _ = lock_at(blocks_at_tt(), cycles=20)
    start = machine.control
    cycles = [machine.step(running(16, band=2, gear=1, inj_en=True, cp_en=True), reference=False)
              for _ in range(3)]
    print(f"vctrl {start:.4f} V before the reference stops, {cycles[-1].control:.4f} V three cycles later")
    assert machine.pfd < 0
    assert cycles[-1].control < start - 0.05
    assert counted(cycles) >= 2


def test_standby_drift_follows_the_leakage():
    blocks = blocks_at_tt()
    blocks = replace(blocks, pump=replace(blocks.pump, leakage=1e-9))
    machine = plant.Plant(blocks)
    machine.control = machine.bottom = 0.9
    cycles = run(machine, plant.Controls(band=2), 750)
    expected = model.standby_drift(blocks, 750 / blocks.fref)
    c1, c2 = blocks.filter.c1, blocks.filter.c2
    drift = (c1 * machine.bottom + c2 * machine.control) / (c1 + c2) - 0.9
    print(f"drift in 10 us {drift * 1e3:.4f} mV, leakage gives {expected * 1e3:.4f} mV")
    assert abs(drift - expected) < 0.01 * abs(expected)
    assert counted(cycles) == 0


def test_restart_settles_within_the_ring_settling_time():
    blocks = blocks_at_tt()
    machine = plant.Plant(blocks)
    machine.control = machine.bottom = 0.9
    first = run(machine, running(16), 1)[0].frequency
    steady = model.ring_frequency(blocks.ring, 2, 0.9, code=7)
    settled = float(machine.frequency(np.array([0.9]), np.array([blocks.ring.settle]))[0])
    print(f"first cycle {first / steady - 1:.2e} off, {settled / steady - 1:.2e} at the settling time")
    assert 1e-3 < first / steady - 1 < 1e-2
    assert settled / steady - 1 == pytest.approx(plant.SETTLED, rel=1e-6)


def test_unknown_settling_fails_at_ring_enable():
    blocks = blocks_at_tt()
    with pytest.raises((plant.PlantError, model.ModelError)):
        plant.Plant(replace(blocks, ring=replace(blocks.ring, settle=math.nan))).step(running(16))


def test_bad_controls_fail():
    machine = plant.Plant(blocks_at_tt())
    for controls in (running(16, gear=2), replace(running(16), nsel=5), replace(running(16), band=8)):
        with pytest.raises(plant.PlantError):
            machine.step(controls)


def test_blocks_round_trip_through_json():
    blocks = make_blocks()
    again = plant.load_blocks(json.loads(json.dumps(plant.dump_blocks(blocks))))
    assert again.ring.code_shift == blocks.ring.code_shift
    assert np.array_equal(again.divider.downward, blocks.divider.downward, equal_nan=True)
    assert again.pump.up == blocks.pump.up


def test_garbled_case_files_fail(tmp_path):
    text = (CASES / "cold_start_16.json").read_text()
    truncated = tmp_path / "truncated.json"
    truncated.write_text(text[: len(text) // 2])
    data = json.loads(text)
    del data["blocks"]["filter"]["c1"]
    missing = tmp_path / "missing.json"
    missing.write_text(json.dumps(data))
    data = json.loads(text)
    data["blocks"]["ring"]["bands"][0][1] = math.nan
    bad = tmp_path / "nan.json"
    bad.write_text(json.dumps(data))
    for path in (truncated, missing, tmp_path / "absent.json"):
        with pytest.raises((plant.PlantError, OSError)):
            plant.read_case(path)
    with pytest.raises(model.ModelError):
        plant.read_case(bad)


def test_first_fb_meets_the_third_refd_after_div_hold_falls():
    blocks = blocks_at_tt()
    point = model.operating_point(blocks, 16, code=7)
    machine = plant.Plant(blocks, plant.Faults(restart=0.0))
    machine.control = machine.bottom = point["control"]
    base = dict(band=point["band"], gear=1, inj_en=True, cp_en=True)
    run(machine, running(16, div_hold=True, **base), 4)
    held_pfd = machine.pfd
    after = run(machine, running(16, **base), 4)
    edges = [len(cycle.rises) for cycle in after]
    print(f"fb edges per cycle after div_hold falls {edges}, PFD state in hold {held_pfd}")
    assert held_pfd == 0
    assert edges[:2] == [0, 0] and sum(edges[2:]) >= 1
    first = after[2].rises[0] if after[2].rises else after[3].rises[0] + machine.reference
    assert abs(first - machine.reference) < 20e-12


def test_stopped_fb_stays_low_and_keeps_the_count():
    machine, cycles = lock_at(blocks_at_tt(), cycles=60)
    before = cycles[-1].feedback
    hold = running(16, band=2, code=7, gear=1, inj_en=True)
    machine.fb_stopped = True
    stopped = run(machine, hold, 5)
    machine.fb_stopped = False
    after = run(machine, hold, 3)
    print(f"fb - refd {before * 1e12:.1f} ps before the stop, {after[-1].feedback * 1e12:.1f} ps after, "
          f"{counted(stopped)} fb edges while stopped")
    assert counted(stopped) == 0
    assert all(cycle.late and not cycle.early for cycle in stopped)
    assert all(math.isnan(cycle.feedback) for cycle in stopped)
    assert counted(after) == 3 and not any(cycle.early or cycle.late for cycle in after)
    assert abs(after[-1].feedback - before) < 10e-12


def test_stopped_fb_leaves_up_on():
    machine, _ = lock_at(blocks_at_tt(), cycles=60)
    start = machine.control
    machine.fb_stopped = True
    run(machine, running(16, band=2, code=7, gear=1, inj_en=True, cp_en=True), 2)
    print(f"vctrl {start:.4f} V in lock, {machine.control:.4f} V two cycles after fb stops with the pump on")
    assert machine.pfd > 0
    assert machine.control > start + 0.05


@pytest.mark.parametrize("shift", [1e-3, -1e-3])
def test_calibration_step_matches_the_model(shift):
    blocks = blocks_at_tt()
    steps = {code: shift * (5 - code) for code in range(model.CODES)}
    blocks = replace(blocks, ring=replace(blocks.ring, code_shift=steps))
    machine, _ = lock_at(blocks, code=6, cycles=300)
    band = model.operating_point(blocks, 16, code=6)["band"]

    # Step to code 5 with the pump off for two edges, then on, as the controller runs it
    cycles = [machine.step(running(16, band=band, code=5, gear=1, inj_en=True, cp_en=edge >= model.PUMP_WAIT))
              for edge in range(model.CALIBRATION_EDGES)]
    found = np.array([cycle.feedback for cycle in cycles])
    expected = model.calibration_step(blocks, 16, 5, 6, plant.WINDOW)
    peak, model_peak = found[np.argmax(np.abs(found))], expected[np.argmax(np.abs(expected))]
    print(f"code 5 moves the ring {shift * 1e6:+.0f} ppm: peak fb - refd {peak * 1e12:+.1f} ps, "
          f"model {model_peak * 1e12:+.1f} ps")
    assert np.sign(peak) == np.sign(model_peak) == -np.sign(shift)
    assert abs(peak - model_peak) < 0.25 * abs(model_peak)
    assert not any(cycle.early or cycle.late for cycle in cycles)
