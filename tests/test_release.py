"""Release bench reduction"""

from pathlib import Path

import numpy as np
import pytest

from nemtrak import release
from nemtrak.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
SUPPLY = 1.8
PERIOD = 1 / 1.2e9
GAP = 8
EDGE = 40 * PS
NAMES = ("v(div_hold)", "v(refd)", "v(fb)", "v(divck)", "v(xtspc.run)", "v(xtspc.count_run)")


def levels(time, rising, falling):
    """A logic signal with linear edges that cross mid-swing at the given times"""
    value = np.zeros_like(time)
    for up in rising:
        value += np.clip((time - up) / EDGE + 0.5, 0, 1)
    for down in falling:
        value -= np.clip((time - down) / EDGE + 0.5, 0, 1)
    return SUPPLY * value


def pulses(times, width):
    times = np.asarray(times, dtype=float)
    return times, times + width


def write_record(path, fb_errors, hold_falls=(1 * NS, 50 * NS), hold_rises=(45 * NS,), stop=95 * NS,
                 ratios=(16, 8), drop=None):
    """A record with two releases, whose first fb lands the given time after its refd edge"""
    time = np.arange(0, stop, 2 * PS)
    refd = np.arange(4.6 * NS, stop - PERIOD, GAP * PERIOD)
    fb, run, count_run = [], [], []
    for fall, ratio, error in zip(hold_falls, ratios, fb_errors):
        after = refd[refd > fall]
        run.append(after[1] + 1.4 * PERIOD)
        count_run.append(after[1] + 2.9 * PERIOD)
        fb.append(after[1 + ratio // GAP] + error)
    ends = list(hold_rises) + [stop + NS]
    columns = {
        "v(div_hold)": levels(time, [0.0] + list(hold_rises), list(hold_falls)),
        "v(refd)": levels(time, *pulses(refd, 2 * PERIOD)),
        "v(fb)": levels(time, *pulses(fb, PERIOD)),
        "v(divck)": levels(time, *pulses(np.arange(0.3 * NS, stop - 2 * PERIOD, 2 * PERIOD), PERIOD)),
        "v(xtspc.run)": levels(time, run, ends),
        "v(xtspc.count_run)": levels(time, count_run, ends),
    }
    names = [name for name in NAMES if name != drop]
    table = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(["time"] + names), comments="")


def log_text(name="release_0.txt"):
    return "\n".join([
        f"release_supply {SUPPLY}",
        f"release_record {name} 1.2 {GAP}",
        f"release_case {name} 1 16",
        f"release_case {name} 2 8",
    ])


def test_known_errors(tmp_path):
    print("checking a record whose first fb edges land 23 ps late and 41 ps early")
    write_record(tmp_path / "release_0.txt", (23 * PS, -41 * PS))
    rows = dict(release.figures(release.parse_log(log_text()), tmp_path))
    assert rows["first_fb_n16_1p2ghz_ps"] == pytest.approx(23, abs=0.5)
    assert rows["first_fb_n8_1p2ghz_ps"] == pytest.approx(-41, abs=0.5)
    assert rows["first_fb_ps"] == pytest.approx(-41, abs=0.5)
    assert rows["release_setup_ps"] == pytest.approx(release_setup_expected(), abs=2)


def release_setup_expected():
    """Time from run to the next divck fall in the synthetic record, in ps"""
    refd = np.arange(4.6 * NS, 95 * NS, GAP * PERIOD)
    run = refd[refd > 1 * NS][1] + 1.4 * PERIOD
    falls = np.arange(0.3 * NS, 95 * NS, 2 * PERIOD) + PERIOD
    return (falls[falls > run][0] - run) / PS


def test_whole_period_late_and_early(tmp_path):
    print("checking that a release one ring period late or early reads as such, with its sign")
    write_record(tmp_path / "release_0.txt", (PERIOD, -2 * PERIOD))
    rows = dict(release.figures(release.parse_log(log_text()), tmp_path))
    assert rows["first_fb_n16_1p2ghz_ps"] == pytest.approx(PERIOD / PS, abs=0.5)
    assert rows["first_fb_n8_1p2ghz_ps"] == pytest.approx(-2 * PERIOD / PS, abs=0.5)


def test_case_names():
    print("checking the figure names of each case")
    assert release.case_name(8, 0.6e9) == "n8_0p6ghz"
    assert release.case_name(16, 1.2e9) == "n16_1p2ghz"


def test_missing_fb_fails(tmp_path):
    print("checking that a record without fb after the second release raises")
    write_record(tmp_path / "release_0.txt", (0, 200 * NS))
    with pytest.raises(MeasurementError):
        release.figures(release.parse_log(log_text()), tmp_path)


def test_missing_vector_and_file_fail(tmp_path):
    print("checking that a record without fb, and a missing record, raise")
    write_record(tmp_path / "release_0.txt", (0, 0), drop="v(fb)")
    with pytest.raises(MeasurementError):
        release.figures(release.parse_log(log_text()), tmp_path)
    with pytest.raises(MeasurementError):
        release.figures(release.parse_log(log_text("release_9.txt")), tmp_path)


def test_garbled_record_fails():
    print("checking that a garbled record raises")
    with pytest.raises(MeasurementError):
        release.figures(release.parse_log(log_text("wrdata_garbled.txt")), CASES)


def test_garbled_and_short_logs_fail():
    print("checking garbled, empty and inconsistent logs")
    with pytest.raises(MeasurementError):
        release.parse_log("")
    with pytest.raises(MeasurementError):
        release.parse_log(log_text().replace("release_case release_0.txt 2 8", "release_case release_0.txt two 8"))
    with pytest.raises(MeasurementError):
        release.parse_log(log_text().replace(f"release_supply {SUPPLY}\n", ""))
    with pytest.raises(MeasurementError):
        release.parse_log(log_text().replace("release_case release_0.txt 2 8", "release_case release_0.txt 2 12"))
    with pytest.raises(MeasurementError):
        release.parse_log(log_text().replace("release_record release_0.txt", "release_record release_1.txt"))


def test_uneven_refd_fails(tmp_path):
    print("checking that refd edges off their spacing raise")
    write_record(tmp_path / "release_0.txt", (0, 0))
    text = log_text().replace(f"1.2 {GAP}", "1.1 8")
    with pytest.raises(MeasurementError):
        release.figures(release.parse_log(text), tmp_path)
