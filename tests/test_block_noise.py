"""Block noise helper tests"""

import math

import numpy as np
import pytest

from nemtrak import block_noise
from nemtrak.measure import MeasurementError


# Edge variance

def test_edge_variance_against_a_hand_worked_edge():
    print("1e-22 A^2/Hz over 20 ps against 100 uA gives 1e-25 s^2")
    variance = block_noise.edge_variance(1e-22, 20e-12, 100e-6)
    assert variance == pytest.approx(1e-25, rel=1e-12)
    assert math.sqrt(variance) == pytest.approx(0.3162e-12, rel=1e-3)


def test_edge_variance_takes_the_current_by_magnitude():
    print("a falling edge's negative current")
    assert block_noise.edge_variance(1e-22, 20e-12, -100e-6) == pytest.approx(1e-25, rel=1e-12)


@pytest.mark.parametrize("density, duration, current", [
    (0.0, 20e-12, 1e-4), (1e-22, -1e-12, 1e-4), (1e-22, 20e-12, 0.0), (math.nan, 20e-12, 1e-4),
    (None, 20e-12, 1e-4), ("noise", 20e-12, 1e-4)])
def test_edge_variance_refuses_bad_inputs(density, duration, current):
    print(f"density {density!r}, duration {duration!r}, current {current!r}")
    with pytest.raises(MeasurementError):
        block_noise.edge_variance(density, duration, current)


def test_white_sequence_densities():
    print("100 fs rms at 75 MHz, and at 1.2 GHz as phase")
    assert block_noise.timing_density(100e-15, 75e6) == pytest.approx(2e-26 / 75e6, rel=1e-12)
    expected = (2 * math.pi * 1.2e9) ** 2 * 2e-26 / 1.2e9
    assert block_noise.phase_density(100e-15, 1.2e9) == pytest.approx(expected, rel=1e-12)


# Spectrum fits

def test_white_and_flicker_fit_recovers_a_synthetic_spectrum():
    print("S = 2e-22 + 1e-16 / f from 1 kHz to 1 GHz")
    frequency = np.logspace(3, 9, 61)
    density = 2e-22 + 1e-16 / frequency
    white, flicker, error = block_noise.fit_white_flicker(frequency, density, 1e3, 1e9)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker == pytest.approx(1e-16, rel=1e-6)
    assert error < 1e-6


def test_fit_keeps_to_its_band():
    print("a roll-off above 1 MHz is left out of a fit to 1 MHz")
    frequency = np.logspace(3, 9, 61)
    density = (1e-20 + 1e-15 / frequency) / (1 + (frequency / 10e6) ** 2)
    white, flicker, _ = block_noise.fit_white_flicker(frequency, density, 1e3, 1e6)
    assert white == pytest.approx(1e-20, rel=0.02)
    assert flicker == pytest.approx(1e-15, rel=0.02)
    corner = block_noise.corner_frequency(frequency, density, 0.5e-20, 1e6)
    assert corner == pytest.approx(10e6, rel=0.1)


def test_fit_refuses_a_rising_spectrum_and_a_thin_band():
    print("density rising with frequency, then two points in the band")
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasurementError):
        block_noise.fit_white_flicker(frequency, 1e-22 * frequency, 1e3, 1e9)
    with pytest.raises(MeasurementError):
        block_noise.fit_white_flicker(frequency, np.full(61, 1e-22), 1e3, 1.2e3)


def test_plateau_is_the_median_in_its_band():
    print("one outlier in the band")
    frequency = np.array([1e8, 3e8, 1e9, 3e9, 1e10])
    density = np.array([5e-22, 2e-22, 9e-22, 2e-22, 1e-23])
    assert block_noise.plateau(frequency, density, 0.3e9, 3e9) == pytest.approx(2e-22)


# Parsing

def test_tagged_value_reads_one_number():
    print("rj_cap0 in a log")
    log = "Doing analysis\nrj_cap0 7.11243E-15\nrj_g0 4.2825E-05\n"
    assert block_noise.tagged_value(log, "rj_cap0") == pytest.approx(7.11243e-15)


@pytest.mark.parametrize("log", [
    "nothing here\n", "rj_cap0 7.1e-15\nrj_cap0 7.2e-15\n", "rj_cap0 garbled\n", "rj_cap0\n",
    "rj_cap0 nan\n", "rj_cap0 1e-15 2e-15\n"])
def test_tagged_value_refuses_missing_or_garbled_values(log):
    print(f"log {log!r}")
    with pytest.raises(MeasurementError):
        block_noise.tagged_value(log, "rj_cap0")


def test_read_spectra_squares_densities(tmp_path):
    print("a wrdata file of one noise vector")
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-11\n 1e4 1e-11\n")
    frequency, spectra = block_noise.read_spectra(path)
    assert list(frequency) == [1e3, 1e4]
    assert spectra["onoise_spectrum"] == pytest.approx([4e-22, 1e-22])


@pytest.mark.parametrize("text", [
    "", " frequency onoise_spectrum\n", " frequency onoise_spectrum\n 1e3 2e-11\n 1e4 x\n",
    " frequency onoise_spectrum\n 1e3 2e-11\n 1e4 nan\n", " frequency onoise_spectrum\n 1e3 2e-11\n 1e4\n"])
def test_read_spectra_refuses_garbled_files(tmp_path, text):
    print(f"file {text!r}")
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        block_noise.read_spectra(path)


def test_read_spectra_refuses_a_missing_file(tmp_path):
    print("no file")
    with pytest.raises(MeasurementError):
        block_noise.read_spectra(tmp_path / "none.txt")


def test_device_densities_group_by_instance():
    print("two devices of xlf, one of xcp, with their parts")
    part = np.array([1e-18])
    spectra = {
        "onoise_spectrum": part * 3,
        "onoise.m.xlf.xmngear.msky130_fd_pr__nfet_01v8": part,
        "onoise.m.xlf.xmngear.msky130_fd_pr__nfet_01v8.id": part,
        "onoise_r.xlf.xrkeep.rbody": part,
        "onoise_r.xlf.xrkeep.rbody_thermal": part,
        "onoise.m.xcp.xmtail.msky130_fd_pr__nfet_01v8": part,
        "onoise.m.xcp.xmtail.msky130_fd_pr__nfet_01v8.1overf": part,
    }
    density, count = block_noise.block_density(spectra, "xlf")
    assert count == 2
    assert density == pytest.approx(2e-18)
    with pytest.raises(MeasurementError):
        block_noise.block_density(spectra, "xvtoi")


# Edges and overlap

def test_find_edge_reads_a_linear_ramp():
    print("0 to 1.8 V in 100 ps from 1 ns")
    time = np.linspace(0, 2e-9, 2001)
    signal = np.clip((time - 1e-9) / 100e-12, 0, 1) * 1.8
    edge = block_noise.find_edge(time, signal, "rising", 1.05e-9, 0.4e-9)
    assert edge.time == pytest.approx(1.05e-9, abs=1e-13)
    assert edge.duration == pytest.approx(80e-12, abs=1e-13)
    assert edge.slope == pytest.approx(1.8 / 100e-12, rel=1e-3)
    assert edge.level == pytest.approx(0.9)


def test_overlap_of_two_pulses():
    print("two pulses overlapping by 200 ps")
    time = np.linspace(0, 2e-9, 2001)
    first = block_noise.high_intervals(time, ((time > 0.5e-9) & (time < 1.0e-9)) * 1.0, 0.5)
    second = block_noise.high_intervals(time, ((time > 0.8e-9) & (time < 1.5e-9)) * 1.0, 0.5)
    assert block_noise.overlap_time(first, second, 0, 2e-9) == pytest.approx(200e-12, abs=2e-12)
