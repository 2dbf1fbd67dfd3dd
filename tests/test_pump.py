"""Pump bench reduction"""

import numpy as np
import pytest

from nemtrak import measure, pump

C1 = 47e-12
C2 = 3e-12
SCHEDULE = [0] * 4 + [-1000, -1000, 1000, 1000, -500, -500, 500, 500, 0, 0]
RESISTANCE = {"0": 16.9e3, "1": 1.0e3}


def admittance(resistance, hertz=1e6):
    """Admittance at vctrl of R in series with C1, beside C2"""
    omega = 2 * np.pi * hertz
    return 1 / (resistance + 1 / (1j * omega * C1)) + 1j * omega * C2


def synthetic_log(current, standing, scale=1.0, gears=("0", "1"), resistance=RESISTANCE):
    """Log lines for a pump giving current times the offset plus a standing charge each cycle"""
    lines = [f"pump_capacitance {C1:.6e} {C2:.6e}", "pump_preset_level 0.85",
             "pump_preset_file preset.txt"]
    for gear in gears:
        value = admittance(resistance[gear])
        lines.append(f"pump_admittance {gear} 1e6 {value.real:.9e} {value.imag:.9e}")
        lines.append(f"pump_follower {gear} 0.852 0.85")
        level = 0.85
        for k, offset in enumerate(SCHEDULE + [0]):
            lines.append(f"pump_sample {gear} {k} {offset} {level:.12f} {level:.12f}")
            charge = scale * (current[gear] * offset * 1e-12 + standing * pump.PERIOD)
            level += charge / (C1 + C2)
    return "\n".join(lines)


def preset_table(path, settle):
    time = np.linspace(0, 2e-6, 401)
    level = 0.85 * (1 - np.exp(-time / (settle / np.log(85))))
    np.savetxt(path, np.column_stack([time, level, time, level]))


def test_known_slope_and_standing(tmp_path):
    currents = {"0": 10e-6, "1": 420e-6}
    print("checking a pump at its nominal currents with 50 nA standing")
    record = pump.parse_log(synthetic_log(currents, 50e-9))
    preset_table(tmp_path / "preset.txt", 0.5e-6)
    rows = pump.figures(record, tmp_path)
    named = dict(rows)
    assert named["gain_error_acquisition_pct"] == pytest.approx(0, abs=1e-6)
    assert named["gain_error_tracking_pct"] == pytest.approx(0, abs=1e-6)
    assert named["standing_signed_tracking_na"] == pytest.approx(50, rel=1e-6)
    assert named["follower_offset_mv"] == pytest.approx(2, rel=1e-6)
    assert named["preset_us"] == pytest.approx(0.5, abs=0.01)
    assert named["acquisition_resistance_ohm"] == pytest.approx(16.9e3, rel=1e-6)
    assert named["tracking_resistance_ohm"] == pytest.approx(1.0e3, rel=1e-6)
    assert [name for name, _ in rows].count("gain_error_pct") == 2


def test_factor_of_two_and_swapped_sign():
    print("checking a pump at twice its current and one with the sign swapped")
    doubled = pump.parse_log(synthetic_log({"0": 20e-6, "1": 840e-6}, -80e-9))
    offsets, charges = pump.cycle_charges(doubled["samples"]["tracking"], C1, C2)
    result = pump.gear_figures(*pump.settled_points(offsets, charges), 420e-6)
    assert result["gain_error_pct"] == pytest.approx(100, rel=1e-6)
    assert result["standing_signed_na"] == pytest.approx(-80, rel=1e-6)
    swapped = pump.parse_log(synthetic_log({"0": -10e-6, "1": -420e-6}, 0))
    offsets, charges = pump.cycle_charges(swapped["samples"]["acquisition"], C1, C2)
    result = pump.gear_figures(*pump.settled_points(offsets, charges), 10e-6)
    assert result["gain_error_pct"] == pytest.approx(-200, rel=1e-6)


def test_preset_time_takes_the_slower_node():
    print("checking that the preset waits for the slower node, in both orders")
    time = np.linspace(0, 1e-6, 101)
    fast = np.where(time < 0.2e-6, 0.0, 0.85)
    slow = np.where(time < 0.6e-6, 0.0, 0.85)
    assert pump.preset_time(time, (fast, slow), 0.85) == pytest.approx(0.6e-6)
    assert pump.preset_time(time, (slow, fast), 0.85) == pytest.approx(0.6e-6)


def test_unsettled_preset_fails():
    print("checking that a preset still moving at the end raises")
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasurementError):
        pump.preset_time(time, (0.85 * time / 1e-6,), 0.85)


def test_missing_gear_fails(tmp_path):
    print("checking that a log without the tracking run raises")
    record = pump.parse_log(synthetic_log({"0": 10e-6}, 0, gears=("0",)))
    preset_table(tmp_path / "preset.txt", 0.5e-6)
    with pytest.raises(measure.MeasurementError):
        pump.figures(record, tmp_path)


def test_garbled_and_empty_logs_fail():
    print("checking garbled and empty logs")
    with pytest.raises(measure.MeasurementError):
        pump.parse_log("pump_capacitance 4.7e-11 nonsense")
    with pytest.raises(measure.MeasurementError):
        pump.parse_log("")
    text = synthetic_log({"0": 10e-6, "1": 420e-6}, 0).replace("pump_sample 1 5 ", "pump_sample 1 50 ")
    record = pump.parse_log(text)
    with pytest.raises(measure.MeasurementError):
        pump.cycle_charges(record["samples"]["tracking"], C1, C2)


def test_resistance_follows_its_gear(tmp_path):
    print("checking R in each gear at twice the resistance and with the gears swapped")
    preset_table(tmp_path / "preset.txt", 0.5e-6)
    currents = {"0": 10e-6, "1": 420e-6}
    doubled = dict(pump.figures(pump.parse_log(synthetic_log(currents, 0, resistance={"0": 33.8e3, "1": 2e3})), tmp_path))
    assert doubled["tracking_resistance_ohm"] == pytest.approx(2e3, rel=1e-6)
    swapped = dict(pump.figures(pump.parse_log(synthetic_log(currents, 0, resistance={"0": 1e3, "1": 16.9e3})), tmp_path))
    assert swapped["tracking_resistance_ohm"] == pytest.approx(16.9e3, rel=1e-6)
    assert swapped["acquisition_resistance_ohm"] == pytest.approx(1e3, rel=1e-6)


def test_resistance_without_c2_taken_out_differs():
    print("checking that C2 is taken out of the admittance")
    value = admittance(1e3)
    assert pump.series_resistance(1e6, value, C2) == pytest.approx(1e3, rel=1e-9)
    assert pump.series_resistance(1e6, value, 0) != pytest.approx(1e3, rel=0.05)
    with pytest.raises(measure.MeasurementError):
        pump.series_resistance(0, value, C2)


def test_missing_admittance_fails(tmp_path):
    print("checking that a log without the tracking admittance raises")
    text = "\n".join(line for line in synthetic_log({"0": 10e-6, "1": 420e-6}, 0).splitlines()
                     if not line.startswith("pump_admittance 1"))
    preset_table(tmp_path / "preset.txt", 0.5e-6)
    with pytest.raises(measure.MeasurementError):
        pump.figures(pump.parse_log(text), tmp_path)
    with pytest.raises(measure.MeasurementError):
        pump.parse_log("pump_admittance 1 1e6 0.001")
