"""Controller decks and the release-and-track path check"""

import re

import numpy as np
import pytest

from nemtrak import cosim

VDD = 1.8
STEP = 10e-12
STOP = 100e-9
FALL = 60e-9
SETTLE = 0.5e-9


def record(band=2, code=4, fall=FALL, **changes):
    """Synthetic record of the test entry: div_hold falls at fall, the pump turns on and the
    state goes from Reset through Test hold to Lock"""
    time = np.arange(0.0, STOP, STEP)
    high = np.full(time.size, VDD)
    low = np.zeros(time.size)
    released = time >= fall
    started = time >= fall - cosim.HOLD_LEAD
    vectors = {"time": time, "v(vdd)": high.copy(), "v(ref)": low.copy(), "v(vctrl)": np.full(time.size, 0.9)}
    for name, level in (("preset", 0), ("inj_en", 1), ("gear", 1), ("ring_en", 1), ("div_en", 1)):
        vectors[f"v({name})"] = high.copy() if level else low.copy()
    for name in ("cal_fail", "ref_lost", "lost", "locked"):
        vectors[f"v(status_{name})"] = low.copy()
    vectors["v(div_hold)"] = np.where(released, 0.0, VDD)
    vectors["v(cp_en)"] = np.where(started, VDD, 0.0)
    for bit in range(7):
        vectors[f"v(band_t{bit})"] = high.copy() if bit < band else low.copy()
        vectors[f"v(dac_t{bit})"] = high.copy() if bit < code else low.copy()
    state = np.where(time < 20e-9, 0, np.where(started, cosim.LOCK, cosim.TEST_HOLD))
    for bit in range(4):
        vectors[f"v(status_state{bit})"] = ((state >> bit) & 1) * VDD
    for name, change in changes.items():
        change(vectors[name], time)
    return vectors


def test_path_gives_the_release():
    print("checking a clean release into Lock")
    fall = cosim.check_path(record(), 2, 4, SETTLE)
    assert fall == pytest.approx(FALL, abs=STEP)
    later = cosim.check_path(record(fall=75e-9), 2, 4, SETTLE)
    assert later == pytest.approx(75e-9, abs=STEP)


def pulse(start, stop, level):
    def change(values, time):
        values[(time >= start) & (time < stop)] = level
    return change


@pytest.mark.parametrize("name, change, words", [
    ("v(preset)", pulse(30e-9, 31e-9, VDD), "preset high"),
    ("v(inj_en)", pulse(80e-9, 81e-9, 0.0), "inj_en low"),
    ("v(div_hold)", pulse(80e-9, 82e-9, VDD), "div_hold rises again"),
    ("v(cp_en)", pulse(90e-9, 91e-9, 0.0), "cp_en low"),
    ("v(cp_en)", pulse(40e-9, 41e-9, VDD), "cp_en high"),
    ("v(cp_en)", pulse(FALL - 7e-9, FALL, 0.0), "cp_en low"),
    ("v(band_t2)", pulse(70e-9, 71e-9, VDD), "band_t is 3"),
    ("v(dac_t3)", pulse(10e-9, 11e-9, 0.0), "dac_t is 3"),
    ("v(status_cal_fail)", pulse(90e-9, 91e-9, VDD), "status_cal_fail high"),
    ("v(gear)", pulse(90e-9, 91e-9, 0.0), "gear low"),
])
def test_path_fails_off_the_path(name, change, words):
    print(f"checking that {words} fails")
    with pytest.raises(cosim.CosimError, match=words):
        cosim.check_path(record(**{name: change}), 2, 4, SETTLE)


def set_state(start, stop, value):
    def change(values, time, bit):
        values[(time >= start) & (time < stop)] = ((value >> bit) & 1) * VDD
    return change


@pytest.mark.parametrize("start, stop, value", [(70e-9, 80e-9, 1), (30e-9, 40e-9, 6), (0.0, 55e-9, 0)])
def test_path_fails_on_other_states(start, stop, value):
    print(f"checking that state {value} from {start * 1e9:.0f} ns fails")
    vectors = record()
    for bit in range(4):
        set_state(start, stop, value)(vectors[f"v(status_state{bit})"], vectors["time"], bit)
    with pytest.raises(cosim.CosimError, match="states"):
        cosim.check_path(vectors, 2, 4, SETTLE)


def test_path_fails_when_lock_comes_apart_from_the_release():
    vectors = record()
    time = vectors["time"]
    for bit in range(4):
        set_state(FALL - cosim.HOLD_LEAD, FALL, cosim.TEST_HOLD)(vectors[f"v(status_state{bit})"], time, bit)
    with pytest.raises(cosim.CosimError, match="Lock at"):
        cosim.check_path(vectors, 2, 4, SETTLE)


def test_path_fails_when_div_hold_never_falls():
    vectors = record()
    vectors["v(div_hold)"][:] = VDD
    with pytest.raises(cosim.CosimError, match="never falls"):
        cosim.check_path(vectors, 2, 4, SETTLE)


def test_path_fails_on_a_missing_or_garbled_record():
    vectors = record()
    del vectors["v(status_state2)"]
    with pytest.raises(cosim.CosimError, match="no v\\(status_state2\\)"):
        cosim.check_path(vectors, 2, 4, SETTLE)
    vectors = record()
    vectors["v(inj_en)"][100] = np.nan
    with pytest.raises(cosim.CosimError, match="not finite"):
        cosim.check_path(vectors, 2, 4, SETTLE)
    vectors = record()
    vectors["v(band_t5)"][:] = VDD
    with pytest.raises(cosim.CosimError, match="thermometer"):
        cosim.check_path(vectors, 2, 4, SETTLE)
    with pytest.raises(cosim.CosimError, match="no time"):
        cosim.check_path({"time": np.array([0.0])}, 2, 4, SETTLE)


# Deck text

def test_vectors_go_msb_first():
    print("checking the d_cosim vector order")
    text = cosim.controller_sources("/run/ctrl_cosim.vvp", 2, 4, 16, 0.5e-9)
    line = next(line for line in text.splitlines() if line.startswith("actrl "))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", line)
    assert inputs.split()[0] == "d_test_mult2" and inputs.split()[-1] == "d_clk"
    assert outputs.split()[0] == "d_state3" and outputs.split()[-1] == "d_band_t0"
    assert len(inputs.split()) == 15 and len(outputs.split()) == 32
    assert line.endswith("ctrl_logic")


def test_entry_levels_follow_the_tied_inputs():
    levels = cosim.entry_levels(5, 3, 10)
    assert [levels[f"band_t{bit}"] for bit in range(7)] == [1, 1, 1, 1, 1, 0, 0]
    assert [levels[f"dac_t{bit}"] for bit in range(7)] == [1, 1, 1, 0, 0, 0, 0]
    assert [levels[f"nsel{bit}"] for bit in range(3)] == [1, 0, 0]
    assert levels["div_hold"] == 1 and levels["cp_en"] == 0 and levels["preset"] == 0
    assert sorted(levels) == sorted(cosim.PINS)


def test_tied_inputs_carry_band_code_and_n():
    levels = cosim.tied_inputs(5, 3, 16)
    assert [levels[f"test_band{bit}"] for bit in range(3)] == [1, 0, 1]
    assert [levels[f"test_code{bit}"] for bit in range(3)] == [1, 1, 0]
    assert [levels[f"test_mult{bit}"] for bit in range(3)] == [0, 0, 1]
    assert cosim.tied_inputs(0, 0, 8)["test_mult0"] == 0
    assert cosim.tied_inputs(0, 0, 10)["test_mult0"] == 1
    text = cosim.controller_sources("x.vvp", 5, 3, 16, 0.5e-9)
    assert "atest_band0 d_test_band0 ctrl_high" in text and "atest_band1 d_test_band1 ctrl_low" in text
    assert "atest_en d_test_en ctrl_high" in text


@pytest.mark.parametrize("band, code, divide", [(8, 3, 16), (2, -1, 16), (2, 3, 9)])
def test_tied_inputs_refuse_bad_values(band, code, divide):
    with pytest.raises(cosim.CosimError):
        cosim.tied_inputs(band, code, divide)


def test_every_pin_is_buffered_by_a_kit_cell():
    text = cosim.controller_sources("x.vvp", 2, 4, 16, 0.5e-9)
    for name in cosim.PINS:
        assert f"x{name}_buffer {name}_logic vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2" in text
    # Pins high in the test entry pass the power-on pulse, the others come from the logic alone
    high = ["band_t0", "band_t1", "nsel2", "dac_t0", "dac_t1", "dac_t2", "dac_t3",
            "ring_en", "div_en", "div_hold", "gear", "inj_en"]
    for name in cosim.PINS:
        if name in high:
            assert f"a{name}_on [d_{name} d_power_on] d_{name}_on ctrl_or" in text
            assert f"a{name}_dac [d_{name}_on] [{name}_logic] ctrl_dac" in text
        else:
            assert f"a{name}_on " not in text
            assert f"a{name}_dac [d_{name}] [{name}_logic] ctrl_dac" in text
    assert "vpower_on power_on 0 pwl(0 {vdd} 2.5000e-10 {vdd} 3.5000e-10 0)" in text
    # Nothing but the buffer drives a pin
    assert not re.search(r"^v(band_t|dac_t|nsel|div_hold|cp_en|gear|inj_en|preset)", text, re.M)
    assert "delay=1e-12" in text and "t_rise=1e-10" in text and "rise_delay=1e-12" in text


def test_reset_is_a_real_edge_from_the_stimulus():
    text = cosim.controller_sources("x.vvp", 2, 4, 16, 0.5e-9)
    assert "vrst_n rst_n 0 pwl(0 0 5.0000e-10 0 6.0000e-10 {vdd})" in text
    assert "actrl_in [ref rst_n fb early late] [d_clk d_rst_n d_fb d_early d_late] ctrl_adc" in text


def test_build_fails_without_iverilog(monkeypatch, tmp_path):
    monkeypatch.setattr(cosim.shutil, "which", lambda name: None)
    with pytest.raises(cosim.CosimError, match="iverilog"):
        cosim.build(tmp_path)


def test_build_fails_on_a_garbled_source(monkeypatch, tmp_path):
    if cosim.shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for this test")
    garbled = tmp_path / "ctrl_cosim.sv"
    garbled.write_text("module ctrl_cosim (input logic a;\n")
    monkeypatch.setattr(cosim, "WRAPPER", garbled)
    with pytest.raises(cosim.CosimError, match="iverilog failed"):
        cosim.build(tmp_path / "run")


def test_build_gives_an_image(tmp_path):
    if cosim.shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for this test")
    image = cosim.build(tmp_path)
    assert image.is_file() and image.name == cosim.IMAGE


def test_path_skips_the_bridges_first_step():
    print("checking that the outputs' first step from zero is not judged")
    vectors = record()
    start = vectors["time"] < 0.2e-9
    for name in ("v(inj_en)", "v(div_hold)", "v(gear)", "v(ring_en)", "v(div_en)", "v(band_t0)", "v(band_t1)",
                 "v(dac_t0)", "v(dac_t1)", "v(dac_t2)", "v(dac_t3)"):
        vectors[name][start] = 0.0
    assert cosim.check_path(vectors, 2, 4, SETTLE) == pytest.approx(FALL, abs=STEP)
    vectors["v(inj_en)"][(vectors["time"] > 0.6e-9) & (vectors["time"] < 0.7e-9)] = 0.0
    with pytest.raises(cosim.CosimError, match="inj_en low"):
        cosim.check_path(vectors, 2, 4, SETTLE)


def test_release_check_wants_the_fall_in_the_hold_cycle(tmp_path):
    print("checking the release against the reference edges")
    vectors = record()
    names = [name for name in vectors if name != "time"]
    path = tmp_path / "loop.txt"
    rows = np.column_stack([vectors["time"]] + [vectors[name] for name in names])
    np.savetxt(path, rows, header=" ".join(["time"] + names), comments="")
    edges = [1e-9 + index * 8e-9 for index in range(10)]
    fall, held = cosim.release_check(path, 2, 4, edges)
    assert fall == pytest.approx(FALL, abs=STEP) and held == pytest.approx(0.9)
    early = [1e-9 + index * 9e-9 for index in range(10)]
    with pytest.raises(cosim.CosimError, match="outside"):
        cosim.release_check(path, 2, 4, early)
    with pytest.raises(cosim.CosimError, match="too few"):
        cosim.release_check(path, 2, 4, edges[:5])
