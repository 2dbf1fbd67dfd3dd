"""Crossing summary tests"""

import pytest

from nemtrak import crossings

LOG = """Circuit: cml2cmos design bench
Warning: Eta0 = -0.0026 is negative.
duty_pct1 = 4.812e+01
ckr_delay_ps1 = 121.5
m4_ring1200 ratio failed
Error: no such vector xdut.pulse
Error: measure  tk  when(WHEN) : out of interval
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
    assert notes == ["m4_ring1200 ratio failed", "Error: measure  tk  when(WHEN) : out of interval"]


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


def test_summary_lists_reference_faults_and_missing_corners(tmp_path):
    print("summary with a reference fault and a missing corner")
    deck = tmp_path / "pfd.sp"
    deck.write_text("pfd design bench\n")
    for corner, text in (("ss_cold", "window_late_ps = 151\n"), ("tt", "window_late_ps = 100\n"),
                         ("ss_hot", "window_late_ps = 120\nError: no such vector x.y\n")):
        run = tmp_path / "runs" / f"pfd_{corner}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    text = crossings.summary([deck], ["ss_cold"], tmp_path / "runs", ["tt", "ss_hot", "ff_cold"],
                             tmp_path / "runs")
    assert "ff_cold: not run" in text
    assert "ss_hot: ngspice: Error: no such vector x.y" in text
    row = next(line for line in text.splitlines() if line.startswith("window_late_ps"))
    assert row.split() == ["window_late_ps", "151*", "100", "120"]


def test_plan_runs_every_bench_at_every_condition_longest_first(tmp_path):
    print("run plan over two benches and two conditions")
    short = tmp_path / "short.sp"
    short.write_text("short\n")
    long = tmp_path / "long.sp"
    long.write_text("long bench\n" * 20)
    runs = crossings.plan([short, long], ["ss_cold", "tt"])
    assert runs == [(long, "ss_cold"), (long, "tt"), (short, "ss_cold"), (short, "tt")]
    assert crossings.plan([long, short], ["tt"]) == [(long, "tt"), (short, "tt")]
    with pytest.raises(crossings.CrossingError):
        crossings.plan([], ["tt"])


def test_model_headers_for_corners_and_crossings(tmp_path):
    print("model headers for a corner and a crossing")
    crossings.write_models(["tt", "ss_cold"], tmp_path, "/kit")
    cold = (tmp_path / "ss_cold.spice").read_text()
    assert "parameters_fet_ss.spice" in cold and ".temp -40" in cold and ".param vdd=1.71" in cold
    assert ".temp 27" in (tmp_path / "tt.spice").read_text()
    with pytest.raises(crossings.CrossingError):
        crossings.write_models(["ss_warm"], tmp_path, "/kit")


def test_unknown_bench_name_fails(tmp_path, monkeypatch):
    print("rerun of a bench that does not exist")
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "pfd.sp").write_text("pfd design bench\n")
    monkeypatch.setattr("sys.argv", ["crossings", "--benches", str(benches), "--out", str(tmp_path / "out"),
                                     "--decks", "pdf"])
    assert crossings.main() == 1
    assert not list((tmp_path / "out").glob("pfd_*"))
