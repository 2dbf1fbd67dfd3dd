"""Random jitter estimate tests"""

import math

import numpy as np
import pytest

from nemtrak import model, phase_noise
from nemtrak.phase_noise import ISF, LinearityError, NoiseError, Source
from test_model import make_blocks

FREF = 75e6
F0 = 1.2e9
PERIOD = 1 / F0
Q_MAX = 20e-15 * 0.6
CHARGE = 1e-18
WHITE = 1e-22


def sine_isf(dc=0.0):
    """Gamma(x) = dc + sin(2 pi x)"""
    coefficients = np.zeros(2 * phase_noise.HARMONICS + 1)
    coefficients[0] = dc
    coefficients[phase_noise.HARMONICS + 1] = 1.0
    return ISF(coefficients, Q_MAX)


def known_isf(phases):
    return 0.2 + np.sin(2 * np.pi * phases) + 0.3 * np.cos(6 * np.pi * phases) - 0.1 * np.sin(8 * np.pi * phases)


def kicks(points=24, charge=CHARGE, shape=known_isf):
    """Kick times and the advances in ring cycles that an ISF of this shape gives"""
    times = np.arange(points) / points * PERIOD
    return times, shape(times / PERIOD) * charge / Q_MAX / (2 * np.pi)


# Source to ring

def test_white_noise_through_a_sine_isf():
    print("white current noise through Gamma = sin(2 pi x), 10 kHz to 37.5 MHz")
    isf = sine_isf()
    assert isf.rms == pytest.approx(1 / math.sqrt(2))
    assert isf.dc == pytest.approx(0.0, abs=1e-15)
    source = Source("a", WHITE)
    closed = 0.5 * WHITE / (4 * math.pi ** 2 * Q_MAX ** 2) * (1 / 10e3 - 1 / 37.5e6)
    sigma = phase_noise.jitter(lambda frequencies: phase_noise.ring_noise(frequencies, source, isf), F0)
    assert sigma == pytest.approx(math.sqrt(closed) / (2 * math.pi * F0), rel=0.05)
    assert sigma == pytest.approx(math.sqrt(closed) / (2 * math.pi * F0), rel=1e-4)

    # Check L(f) against Hajimiri and Lee at 1 MHz
    level = phase_noise.single_sideband(phase_noise.ring_noise(np.array([1e6]), source, isf))[0]
    expected = 10 * math.log10(0.5 * WHITE / (8 * math.pi ** 2 * 1e12 * Q_MAX ** 2))
    assert level == pytest.approx(expected, abs=1e-9)


def test_flicker_upconverts_through_the_dc_of_the_isf():
    print("flicker corner of 1 MHz through an ISF with a dc of 0.3")
    frequencies = np.array([1e4, 1e5, 1e6])
    isf = sine_isf(dc=0.3)
    white = phase_noise.ring_noise(frequencies, Source("a", WHITE), isf)
    total = phase_noise.ring_noise(frequencies, Source("a", WHITE, corner=1e6), isf)
    flicker = WHITE * 1e6 / frequencies * 0.09 / (4 * math.pi ** 2 * frequencies ** 2 * Q_MAX ** 2)
    assert np.allclose(total - white, flicker, rtol=1e-9)

    # A flicker coefficient adds the same as the corner it stands for
    coefficient = phase_noise.ring_noise(frequencies, Source("a", WHITE, flicker=WHITE * 1e6), isf)
    assert np.allclose(coefficient, total, rtol=1e-12)

    # A sine ISF has no dc and passes no flicker
    assert np.allclose(phase_noise.ring_noise(frequencies, Source("a", WHITE, corner=1e6), sine_isf()),
                       phase_noise.ring_noise(frequencies, Source("a", WHITE), sine_isf()), rtol=1e-9)


def test_modulated_source_weights_the_isf():
    print("source following cos^2 of the cycle under a sine ISF")
    phases = np.arange(256) / 256
    source = Source("a", WHITE * np.cos(2 * np.pi * phases) ** 2, phases=phases)
    rms, dc, white = phase_noise.effective_isf(source, sine_isf())
    assert white == pytest.approx(WHITE)
    assert rms ** 2 * white == pytest.approx(WHITE / 8, rel=1e-3)
    assert dc == pytest.approx(0.0, abs=1e-6)

    # A flat profile is the stationary source
    flat = Source("a", np.full(4, WHITE), phases=np.arange(4) / 4)
    assert phase_noise.effective_isf(flat, sine_isf(0.2)) == pytest.approx((sine_isf(0.2).rms, 0.2, WHITE))


# ISF extraction

def test_isf_recovered_from_synthetic_kicks():
    print("ISF with a dc and three harmonics from 24 kicks")
    times, advances = kicks()
    isf = phase_noise.extract_isf(times, CHARGE, advances, PERIOD, Q_MAX)
    assert np.allclose(isf.values, known_isf(isf.phases), atol=1e-9)
    assert isf.dc == pytest.approx(0.2, abs=1e-9)
    assert isf.rms == pytest.approx(math.sqrt(0.04 + 0.5 + 0.045 + 0.005), rel=1e-9)
    assert isf.residual < 1e-9

    # Let q_max come from the node and recover the same ISF
    assert phase_noise.node_charge(20e-15, 0.6) == pytest.approx(Q_MAX)
    assert isf(0.25) == pytest.approx(known_isf(0.25), abs=1e-9)


def test_linearity_check():
    print("kicks at two charges, scaling and saturating")
    times, advances = kicks()
    _, doubled = kicks(charge=2 * CHARGE)
    isf = phase_noise.extract_isf(times, CHARGE, advances, PERIOD, Q_MAX, repeat=(2 * CHARGE, doubled))
    assert isf.rms > 0
    with pytest.raises(LinearityError):
        phase_noise.extract_isf(times, CHARGE, advances, PERIOD, Q_MAX, repeat=(2 * CHARGE, 1.5 * advances))
    with pytest.raises(LinearityError):
        phase_noise.check_linearity(CHARGE, 1e-4, 2 * CHARGE, 1.5e-4)
    phase_noise.check_linearity(CHARGE, 1e-4, 2 * CHARGE, 2.05e-4)
    with pytest.raises(NoiseError):
        phase_noise.check_linearity(CHARGE, 1e-4, CHARGE, 1e-4)


def garbled_kicks():
    times, advances = kicks()
    with_nan = advances.copy()
    with_nan[5] = np.nan
    swapped = times.copy()
    swapped[[3, 4]] = swapped[[4, 3]]
    few_times, few_advances = kicks(points=11)
    gapped = np.delete(np.arange(24), np.arange(8, 12))
    return {
        "missing advances": (times, None),
        "nan advance": (times, with_nan),
        "text advances": (times, ["a"] * 24),
        "empty kicks": ([], []),
        "times out of order": (swapped, advances),
        "time beyond the period": (times + 0.5 * PERIOD, advances),
        "eleven kicks": (few_times, few_advances),
        "unequal lengths": (times, advances[:-1]),
        "gap in the cycle": (times[gapped], advances[gapped]),
    }


@pytest.mark.parametrize("case", list(garbled_kicks()))
def test_garbled_kicks_raise(case):
    print(f"kicks with {case}")
    times, advances = garbled_kicks()[case]
    with pytest.raises(NoiseError):
        phase_noise.extract_isf(times, CHARGE, advances, PERIOD, Q_MAX)


def test_garbled_sources_raise():
    print("sources with a nan density, phases without densities, no ISF for a node")
    with pytest.raises(NoiseError):
        phase_noise.ring_noise(np.array([1e6]), Source("a", np.nan), sine_isf())
    with pytest.raises(NoiseError):
        phase_noise.ring_noise(np.array([1e6]), Source("a", [WHITE, WHITE]), sine_isf())
    with pytest.raises(NoiseError):
        phase_noise.output_noise(make_blocks(), 16, {"tail": Source("b", WHITE)}, {"a": sine_isf()})


# Shaping

@pytest.mark.parametrize("strength", [0.1, 0.35, 0.8])
def test_injection_highpass_limits(strength):
    print(f"injection high-pass at beta = {strength}")
    low = np.array([1e3, 1e4])
    shaping = np.abs(phase_noise.injection_highpass(low, strength, FREF)) ** 2
    assert shaping == pytest.approx((2 * np.pi * low / (strength * FREF)) ** 2, rel=1e-3)
    middle = np.abs(phase_noise.injection_highpass(FREF / 2, strength, FREF)) ** 2
    assert middle == pytest.approx((2 / (2 - strength)) ** 2, rel=1e-12)

    # A shift of both the ring and the pulse passes whole
    frequencies = np.geomspace(1e3, FREF / 2, 50)
    total = phase_noise.injection_highpass(frequencies, strength, FREF) \
        + phase_noise.injection_lowpass(frequencies, strength, FREF)
    assert np.allclose(total, 1.0, atol=1e-12)


def test_injection_strength_out_of_range_raises():
    print("injection strengths of 0 and 2")
    for strength in (0.0, 2.0):
        with pytest.raises(NoiseError):
            phase_noise.injection_highpass(1e6, strength, FREF)


def test_output_noise_at_the_operating_point():
    print("paths of the loop at N = 16 with a sine ISF, pump, pulse and buffer noise")
    blocks = make_blocks()
    strength = model.beta(blocks, F0)
    gain = model.loop_gain(blocks, 16)
    source = Source("a", WHITE)
    paths = phase_noise.output_noise(blocks, 16, {"tail": source}, {"a": sine_isf()}, pump=1e-24, pulse=1e-30,
                                     buffer=1e-16)
    assert set(paths) == {"tail", "pump", "pulse", "buffer"}

    # Check each path against its own shaping
    frequencies = np.array([1e4, 1e6, 3e7])
    ring = phase_noise.ring_noise(frequencies, source, sine_isf())
    assert paths["tail"](frequencies) == pytest.approx(
        ring * phase_noise.ring_shaping(frequencies, strength, FREF, gain), rel=1e-9)
    impedance = phase_noise.filter_impedance(blocks)(frequencies)
    pump = 350e6 ** 2 * np.abs(impedance) ** 2 * 1e-24 / frequencies ** 2
    assert paths["pump"](frequencies) == pytest.approx(
        pump * phase_noise.ring_shaping(frequencies, strength, FREF, gain), rel=1e-6)
    pulse = (2 * np.pi * F0) ** 2 * 1e-30 * phase_noise.pulse_shaping(frequencies, strength, FREF, gain)
    assert paths["pulse"](frequencies) == pytest.approx(pulse, rel=1e-9)
    assert paths["buffer"](frequencies) == pytest.approx(1e-16)

    # Check that the injection and loop take out the ring's slow noise
    assert np.all(paths["tail"](frequencies[:2]) < 0.1 * ring[:2])
    sigma = phase_noise.jitter(phase_noise.combined(paths), F0)
    print(f"rms jitter {sigma * 1e15:.1f} fs")
    assert sum(phase_noise.shares(paths).values()) == pytest.approx(1.0)


@pytest.mark.parametrize("cycles", [10, 40, 100])
def test_ring_shaping_matches_the_edge_model(cycles):
    frequency = FREF / cycles
    print(f"ring shaping against the edge-by-edge model at {frequency / 1e6:.2f} MHz")
    blocks = make_blocks()
    strength = model.beta(blocks, F0)
    shaping = phase_noise.ring_shaping(frequency, strength, FREF, model.loop_gain(blocks, 16))

    # Disturb the ring for 20 periods and measure the last 10
    size = 1e-15
    count = 20 * cycles
    disturbance = size * np.cos(2 * np.pi * np.arange(count) / cycles)
    lateness = model.simulate(blocks, 16, count, disturbance=disturbance)["phase_error"][count // 2:]
    carrier = np.exp(-2j * np.pi * np.arange(count // 2) / cycles)
    amplitude = 2 * abs(np.mean(lateness * carrier))
    free = size / abs(1 - np.exp(-2j * np.pi * frequency / FREF))
    assert (amplitude / free) ** 2 == pytest.approx(shaping, rel=1e-6)


# Integration

def test_integration_of_a_pure_inverse_square():
    print("1e-2 / f^2 over 10 kHz to 37.5 MHz and over 1 to 10 MHz")
    for low, high in ((10e3, 37.5e6), (1e6, 10e6)):
        value = phase_noise.variance(lambda frequencies: 1e-2 / frequencies ** 2, low, high)
        assert value == pytest.approx(1e-2 * (1 / low - 1 / high), rel=1e-5)
    sigma = phase_noise.jitter(lambda frequencies: 1e-2 / frequencies ** 2, F0)
    assert sigma == pytest.approx(math.sqrt(1e-2 * (1 / 10e3 - 1 / 37.5e6)) / (2 * math.pi * F0), rel=1e-5)
    with pytest.raises(NoiseError):
        phase_noise.variance(lambda frequencies: 1e-2 / frequencies ** 2, 1e6, 1e5)


def test_shares_sum_to_one_in_either_order():
    print("shares of a white, a 1/f^2 and a 1/f^3 density")
    densities = {
        "white": lambda frequencies: np.full(np.shape(frequencies), 1e-15),
        "ring": lambda frequencies: 1e-2 / frequencies ** 2,
        "flicker": lambda frequencies: 1e3 / frequencies ** 3,
    }
    forward = phase_noise.shares(densities)
    backward = phase_noise.shares(dict(reversed(list(densities.items()))))
    for result in (forward, backward):
        assert sum(result.values()) == pytest.approx(1.0, abs=1e-12)
    assert forward == pytest.approx(backward, rel=1e-12)
    total = phase_noise.variance(phase_noise.combined(densities))
    assert forward["ring"] == pytest.approx(phase_noise.variance(densities["ring"]) / total, rel=1e-12)


def test_figure_of_merit():
    print("1 ps rms at 10 mW")
    assert phase_noise.figure_of_merit(1e-12, 10e-3) == pytest.approx(-230.0, abs=1e-9)
    with pytest.raises(NoiseError):
        phase_noise.figure_of_merit(0.0, 10e-3)



# Sources at phases, counts and frequency noise

def test_flicker_at_phases_carries_its_own_modulation():
    print("flicker that only flows in the first half of the cycle, under an ISF with a dc of 0.3")
    phases = np.arange(512) / 512
    frequencies = np.array([1e4, 1e6])
    isf = sine_isf(dc=0.3)
    flicker = np.where(phases < 0.5, 1e-16, 0.0)
    source = Source("a", np.full(phases.size, WHITE), flicker=flicker, phases=phases)
    white = phase_noise.ring_noise(frequencies, Source("a", WHITE), isf)
    excess = phase_noise.ring_noise(frequencies, source, isf) - white

    # The dc of Gamma over the first half is 0.3 / 2 + 1 / pi within the interpolation
    dc = float(np.mean(isf(phases) * (phases < 0.5)))
    expected = dc ** 2 * 1e-16 / frequencies / (4 * math.pi ** 2 * frequencies ** 2 * Q_MAX ** 2)
    assert excess == pytest.approx(expected, rel=0.02)
    assert dc == pytest.approx(0.15 + 1 / math.pi, rel=0.02)


def test_count_adds_uncorrelated_nodes():
    frequencies = np.array([1e5, 1e7])
    single = phase_noise.ring_noise(frequencies, Source("a", WHITE), sine_isf())
    six = phase_noise.ring_noise(frequencies, Source("a", WHITE, count=6), sine_isf())
    assert six == pytest.approx(6 * single, rel=1e-12)
    with pytest.raises(NoiseError):
        phase_noise.ring_noise(frequencies, Source("a", WHITE, count=0), sine_isf())


def test_white_frequency_noise_integrates_to_its_closed_form():
    print("white frequency noise of 100 Hz^2/Hz, free-running, 10 kHz to 37.5 MHz")
    level = 100.0
    density = lambda frequencies: phase_noise.modulation_noise(frequencies, lambda f: np.full(np.shape(f), level))
    closed = level * (1 / 10e3 - 1 / 37.5e6)
    assert phase_noise.variance(density) == pytest.approx(closed, rel=1e-4)


def test_control_and_bias_paths_follow_the_ring_shaping():
    blocks = make_blocks()
    strength = model.beta(blocks, F0)
    gain = model.loop_gain(blocks, 16)
    point = model.operating_point(blocks, 16)
    paths = phase_noise.output_noise(blocks, 16, control=1e-16, frequency_noise={"bias": 1e4})
    assert set(paths) == {"filter", "bias"}
    frequencies = np.array([1e4, 1e6, 3e7])
    shaping = phase_noise.ring_shaping(frequencies, strength, FREF, gain)
    assert paths["filter"](frequencies) == pytest.approx(point["gain"] ** 2 * 1e-16 / frequencies ** 2 * shaping,
                                                         rel=1e-9)
    assert paths["bias"](frequencies) == pytest.approx(1e4 / frequencies ** 2 * shaping, rel=1e-9)
    with pytest.raises(NoiseError):
        phase_noise.output_noise(blocks, 16, frequency_noise={"bias": -1.0})["bias"](frequencies)
