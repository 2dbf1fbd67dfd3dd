"""Ring and bias noise deck tests"""

import numpy as np
import pytest

from nemtrak import device_noise, random_jitter
from nemtrak.measure import MeasurementError
from nemtrak.phase_noise import NoiseError

RING = """* Ring oscillator

.subckt ring vctrl ibias en band_t0 inj ringp ringn vdd vss
x1 ringn ringp s1p s1n vbn vbp band_t0 vss vdd vss ring_stage
xreplica vbn vbp en vdd vss ring_replica
xvtoi vctrl en ibias vbn vdd vss ring_vtoi

.ends ring
"""


def write_spectrum(path, rows):
    path.write_text(" frequency       onoise_spectrum\n" + "".join(f" {f:.8e} {v:.8e}\n" for f, v in rows))


def test_shifted_ring_keeps_the_replica_on_the_bias():
    print("vbn and vbp of the stages moved by sources after the bias")
    text = device_noise.shifted_ring(RING, 0.01, 0.0)
    assert "xreplica vbn_bias vbp_bias en vdd vss ring_replica" in text
    assert "xvtoi vctrl en ibias vbn_bias vdd vss ring_vtoi" in text
    assert "vshift_n vbn vbn_bias 0.01" in text and "vshift_p vbp vbp_bias 0" in text
    assert "x1 ringn ringp s1p s1n vbn vbp" in text
    with pytest.raises(MeasurementError):
        device_noise.shifted_ring(RING.replace("xreplica vbn vbp", "xreplica vbp vbn"))


def test_white_and_flicker_from_a_known_spectrum(tmp_path):
    print("1e-22 A^2/Hz white with a 1 MHz corner, read at 1.2 GHz")
    frequencies = np.geomspace(1e3, 1e10, 29)
    write_spectrum(tmp_path / "s_0.txt", zip(frequencies, np.sqrt(1e-22 * (1 + 1e6 / frequencies))))
    found = device_noise.read_spectrum(tmp_path / "s_0.txt")
    white, flicker = device_noise.white_and_flicker(*found, 1.2e9)
    assert white == pytest.approx(1e-22, rel=1e-3)
    assert flicker == pytest.approx(1e-22 * 1e6, rel=0.01)


@pytest.mark.parametrize("rows", [[(1e3, 1e-11)], [(1e3, 1e-11), (1e4, float("nan")), (1e5, 1e-12)]])
def test_garbled_spectrum_raises(tmp_path, rows):
    write_spectrum(tmp_path / "s_0.txt", rows)
    with pytest.raises(MeasurementError):
        device_noise.read_spectrum(tmp_path / "s_0.txt")


def test_missing_spectrum_raises(tmp_path):
    with pytest.raises(MeasurementError):
        device_noise.read_spectrum(tmp_path / "s_9.txt")
    (tmp_path / "s_1.txt").write_text(" frequency other\n 1e3 1\n 1e4 1\n 1e5 1\n")
    with pytest.raises(MeasurementError):
        device_noise.read_spectrum(tmp_path / "s_1.txt")


def test_stage_points_cover_one_free_cycle():
    period = 1e-9
    rising = np.arange(40) * period
    times, phases = device_noise.stage_points({}, rising, [(0.0, 5e-9), (10e-9, 30e-9)], period)
    assert times.size == phases.size == device_noise.POINTS
    assert 10e-9 <= times[0] and times[-1] + period / device_noise.POINTS <= 30e-9 + 1e-18
    assert np.allclose(np.diff(times), period / device_noise.POINTS)
    with pytest.raises(MeasurementError):
        device_noise.stage_points({}, rising, [(0.5e-9, 1.2e-9)], period)


def test_source_levels_need_the_sources():
    deck = "t\nvband_t0 band_t0 0 {1*vdd}\nvband_t1 band_t1 0 {0*vdd}\n"
    assert device_noise.source_levels(deck, "band_t") == {"band_t0": 1.0, "band_t1": 0.0}
    with pytest.raises(MeasurementError):
        device_noise.source_levels("t\n", "band_t")


def test_spectrum_function_refuses_offsets_outside_its_sweep():
    density = random_jitter.spectrum_function(np.array([1e3, 1e6, 1e9]), np.array([1e-10, 1e-13, 1e-13]))
    assert density(np.array([1e6]))[0] == pytest.approx(1e-13)
    assert density(np.array([np.sqrt(1e3 * 1e6)]))[0] == pytest.approx(np.sqrt(1e-10 * 1e-13))
    with pytest.raises(NoiseError):
        density(np.array([10.0]))


def test_isfs_need_every_node_and_a_linear_ringp():
    nodes = {"ringp": {"coefficients": [0.2, 1.0, 0.0], "q_max": 4e-14, "linear": True},
             "tail3": {"coefficients": [0.0, 0.1, 0.0], "q_max": 1e-14}}
    isfs = random_jitter.ring_isfs({"nodes": nodes})
    assert isfs["ringp"].dc == pytest.approx(0.2)
    with pytest.raises(MeasurementError):
        random_jitter.ring_isfs({"nodes": {"ringp": nodes["ringp"]}})
    with pytest.raises(MeasurementError):
        random_jitter.ring_isfs({"nodes": dict(nodes, ringp=dict(nodes["ringp"], linear=False))})
