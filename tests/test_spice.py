"""ngspice runs and bench settings"""

import pytest

from nemtrak import decks
from nemtrak.spice import Setting, SimulationError, figures, run


def test_figures_reads_name_value_lines():
    print("parsing figures from a log")
    log = "band_1g2 = 2\nnoise line\nvctrl_1g2_v = 8.455e-01\n  code = -3\n"
    assert figures(log) == {"band_1g2": 2.0, "vctrl_1g2_v": 0.8455, "code": -3.0}


def test_figures_skips_garbled_lines():
    assert figures("gain = abc\n= 3\n") == {}


def test_setting_needs_the_signoff_variables(tmp_path):
    with pytest.raises(SimulationError):
        Setting({"SIGNOFF_HEADER": str(tmp_path / "h.spice")})


def test_setting_needs_existing_files(tmp_path):
    environ = {"SIGNOFF_HEADER": str(tmp_path / "missing.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "missing2.spice"),
               "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(SimulationError):
        Setting(environ)


def test_run_returns_the_log(tmp_path):
    print("running a divider deck in ngspice")
    deck = "divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    log = run(deck, tmp_path, "divider")
    assert figures(log)["vb"] == pytest.approx(1.2, rel=1e-6)


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = "broken\nv1 a 0 1.8\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        run(deck, tmp_path, "broken")


def test_codes_are_thermometer_and_binary():
    assert decks.thermometer("band_t", 2) == {
        "band_t0": 1, "band_t1": 1, "band_t2": 0, "band_t3": 0, "band_t4": 0, "band_t5": 0, "band_t6": 0}
    assert decks.nsel_bits(16) == {"nsel0": 0, "nsel1": 0, "nsel2": 1}
    assert decks.nsel_bits(10) == {"nsel0": 1, "nsel1": 0, "nsel2": 0}
