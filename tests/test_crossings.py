"""Crossing summary tests"""

import pytest

from nemtrak import crossings

LOG = """Circuit: cml2cmos design bench
Warning: Eta0 = -0.0026 is negative.
duty_pct1 = 4.812e+01
ckr_delay_ps1 = 121.5
m4_ring1200 ratio failed
Error: no such vector xdut.pulse
timestep too small; time = 1.2e-08
cin_ff = 3.1
vbias_code4         =  8.653058e-01 from=  1.850000e-07 to=  2.000010e-07
"""


def test_log_figures_faults_and_notes(tmp_path):
    print("figures, faults and notes of one log")
    log = tmp_path / "run.log"
    log.write_text(LOG)
    figures, faults, notes = crossings.read_log(log)
    assert figures == {"duty_pct1": 48.12, "ckr_delay_ps1": 121.5, "cin_ff": 3.1, "vbias_code4": 0.8653058}
    assert faults == ["Error: no such vector xdut.pulse", "timestep too small; time = 1.2e-08"]
    assert notes == ["m4_ring1200 ratio failed"]


def test_missing_log_fails(tmp_path):
    print("missing log")
    with pytest.raises(crossings.CrossingError):
        crossings.read_log(tmp_path / "absent.log")


def test_out_of_line_against_the_corner_span():
    print("figure against the span of three corners")
    span = crossings.envelope([100.0, 140.0, None, 120.0])
    assert span == (100.0, 140.0)
    assert not crossings.out_of_line(143.0, span)
    assert crossings.out_of_line(150.0, span)
    assert crossings.out_of_line(80.0, span)
    assert not crossings.out_of_line(None, span)
    assert not crossings.out_of_line(150.0, None)


def test_summary_marks_missing_runs_and_faults(tmp_path):
    print("summary with a missing run and a fault")
    deck = tmp_path / "cml2cmos.sp"
    deck.write_text("cml2cmos design bench\n")
    run = tmp_path / "runs" / "cml2cmos_ss_cold"
    run.mkdir(parents=True)
    (run / "run.log").write_text(LOG)
    reference = tmp_path / "sim" / "cml2cmos_tt"
    reference.mkdir(parents=True)
    (reference / "run.log").write_text("duty_pct1 = 50.1\nckr_delay_ps1 = 80\n")
    text = crossings.summary([deck], ["ss_cold", "ff_hot_low"], tmp_path / "runs", ["tt"], tmp_path / "sim")
    assert "ff_hot_low: not run" in text
    assert "ss_cold: ngspice: timestep too small; time = 1.2e-08" in text
    row = next(line for line in text.splitlines() if line.startswith("ckr_delay_ps1"))
    assert row.split() == ["ckr_delay_ps1", "121.5*", "80"]
