"""Random jitter from ISF and device noise"""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid

from nemtrak import model

# Every density here is S_phi(f), the single-sided spectrum of the output's phase in rad^2/Hz
# over f > 0, and every current density is single-sided too. The SSB figure L(f) is S_phi / 2.
LOW = 10e3
HIGH = 37.5e6
POINTS = 4000
HARMONICS = 5
LEAST_PHASES = 12
GRID = 1024
LINEARITY = 0.1


class NoiseError(ValueError):
    pass


class LinearityError(NoiseError):
    pass


# Checks of the inputs

def _array(value, name):
    if value is None:
        raise NoiseError(f"{name} is missing")
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not numeric") from None
    if array.size == 0:
        raise NoiseError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds nan or infinity")
    return array


def _positive(value, name, zero=False):
    """A finite array above zero, or at least zero where zero is allowed"""
    array = _array(value, name)
    if np.any(array < 0) or (not zero and np.any(array == 0)):
        raise NoiseError(f"{name} must be {'zero or more' if zero else 'positive'}")
    return array


def _phases(value, name):
    """Phases (cycles) rising at every step within one cycle"""
    array = _array(value, name)
    if array.ndim != 1 or np.any(np.diff(array) <= 0):
        raise NoiseError(f"{name} must rise at every step")
    if array[0] < 0 or array[-1] >= 1:
        raise NoiseError(f"{name} must lie within one ring cycle")
    return array


def _matched(values, size, name):
    try:
        return np.broadcast_to(values, (size,))
    except ValueError:
        raise NoiseError(f"{name} hold {np.size(values)} values for {size} kicks") from None


# Impulse sensitivity function

def _basis(phases, harmonics):
    """Columns 1, cos(2 pi k x) and sin(2 pi k x) for k = 1 to harmonics"""
    angles = 2 * np.pi * np.outer(np.atleast_1d(phases), np.arange(1, harmonics + 1))
    return np.hstack([np.ones((angles.shape[0], 1)), np.cos(angles), np.sin(angles)])


@dataclass(frozen=True)
class ISF:
    """Impulse sensitivity of one ring node, a Fourier series in the ring's phase x (cycles).

    A charge q put on the node at phase x advances the ring by Gamma(x) q / q_max radians.
    """
    coefficients: np.ndarray
    q_max: float
    residual: float = 0.0

    @property
    def harmonics(self):
        return (self.coefficients.size - 1) // 2

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(np.sqrt(self.coefficients[0] ** 2 + 0.5 * np.sum(self.coefficients[1:] ** 2)))

    @property
    def phases(self):
        return np.arange(GRID) / GRID

    @property
    def values(self):
        return self(self.phases)

    def __call__(self, phases):
        values = _basis(phases, self.harmonics) @ self.coefficients
        return values if np.ndim(phases) else float(values[0])


def node_charge(capacitance, swing):
    """q_max of a node: its capacitance (F) times its peak-to-peak swing (V).

    q_max scales the ISF and cancels in the phase noise, so it only needs to be the same in the
    extraction and the noise.
    """
    return float(_positive(capacitance, "node capacitance") * _positive(swing, "node swing"))


def check_linearity(charges, advances, other_charges, other_advances, tolerance=LINEARITY):
    """Raise LinearityError unless two runs of kicks at the same phases advance the ring in
    proportion to their charges, within tolerance of the largest advance per charge"""
    charges = _array(charges, "kick charges")
    other_charges = _array(other_charges, "repeated kick charges")
    advances = _array(advances, "phase advances")
    other_advances = _array(other_advances, "repeated phase advances")
    if advances.shape != other_advances.shape or advances.ndim > 1:
        raise NoiseError(f"the runs hold {advances.size} and {other_advances.size} advances")
    size = advances.size
    charges = _matched(charges, size, "kick charges")
    other_charges = _matched(other_charges, size, "repeated kick charges")
    if np.any(charges == 0) or np.any(other_charges == 0):
        raise NoiseError("a kick has no charge")
    if np.allclose(charges, other_charges, rtol=1e-3, atol=0):
        raise NoiseError("the two runs need different charges to test linearity")

    # Compare with the largest value, because near the ISF's zeros the advances are lost in
    # the run's own timing error
    first = advances / charges
    second = other_advances / other_charges
    scale = max(np.max(np.abs(first)), np.max(np.abs(second)))
    worst = np.max(np.abs(first - second))
    if worst > tolerance * scale:
        raise LinearityError(f"the advance per charge differs by {worst / scale:.1%} of its largest value "
                             f"between the two charges, more than {tolerance:.1%}")


def extract_isf(times, charges, advances, period, q_max, harmonics=HARMONICS, repeat=None,
                tolerance=LINEARITY):
    """ISF of a node from charge kicks over one ring period, as a series of the given harmonics.

    times are the kicks' times (s) after the ring's reference crossing, rising within one period,
    charges their charges (C) and advances how far each kick brings the ring's later crossings
    forward, in ring cycles (positive advances the ring, as in model.jump). repeat holds
    (charges, advances) of a second run at the same times, checked for linearity when given.
    """
    period = float(_positive(period, "ring period"))
    q_max = float(_positive(q_max, "q_max"))
    phases = _phases(_array(times, "kick times") / period, "kick times")
    charges = _matched(_array(charges, "kick charges"), phases.size, "kick charges")
    advances = _array(advances, "phase advances")
    if advances.shape != phases.shape:
        raise NoiseError(f"{advances.size} phase advances for {phases.size} kicks")
    if np.any(charges == 0):
        raise NoiseError("a kick has no charge")

    # Check the coverage of the cycle
    least = max(LEAST_PHASES, 2 * harmonics + 1)
    if phases.size < least:
        raise NoiseError(f"{phases.size} kicks are too few, {harmonics} harmonics need at least {least}")
    gap = np.max(np.diff(np.append(phases, phases[0] + 1)))
    if gap > 0.5 / harmonics:
        raise NoiseError(f"the kicks leave a gap of {gap:.3f} cycle, more than {0.5 / harmonics:.3f} "
                         f"for {harmonics} harmonics")
    if repeat is not None:
        check_linearity(charges, advances, *repeat, tolerance=tolerance)

    # Fit the series to the advance in radians per q_max
    values = 2 * np.pi * advances * q_max / charges
    design = _basis(phases, harmonics)
    coefficients = np.linalg.lstsq(design, values, rcond=None)[0]
    residual = float(np.sqrt(np.mean((values - design @ coefficients) ** 2)))
    return ISF(coefficients, q_max, residual)


# Device noise into the ring

@dataclass(frozen=True)
class Source:
    """Current noise of one device or node into a ring node, single-sided (A^2/Hz).

    density is white, or its value at phases (cycles) of the ring cycle for a source whose
    noise follows the ring's waveform. corner is a flicker corner (Hz) on the white density and
    flicker a flicker coefficient (A^2) giving flicker / f, and the two add. flicker may also be
    given at the phases, and then carries its own modulation. count is the number of such nodes
    in the ring, each with the same ISF and noise shifted in phase, and uncorrelated.
    """
    node: str
    density: object
    corner: float = 0.0
    flicker: object = 0.0
    phases: object = None
    count: int = 1


def _weighted(isf, phases, density, name):
    """rms and dc of Gamma(x) alpha(x), with alpha the square root of density over its peak taken
    linearly between phases around the cycle, and the peak"""
    if density.shape != phases.shape or phases.size < 2:
        raise NoiseError(f"the source at {name} needs a density at each of two or more phases")
    peak = float(np.max(density))
    if not peak > 0:
        return 0.0, 0.0, 0.0
    grid = np.arange(GRID) / GRID
    values = isf(grid) * np.sqrt(np.interp(grid, phases, density, period=1.0) / peak)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values)), peak


def effective_isf(source, isf):
    """rms and dc of the effective ISF Gamma(x) alpha(x), and the white density alpha is relative to"""
    density = _positive(source.density, f"density of the source at {source.node}", zero=True)
    if source.phases is None:
        if density.ndim != 0:
            raise NoiseError(f"the source at {source.node} gives densities without phases")
        return isf.rms, isf.dc, float(density)
    phases = _phases(source.phases, f"phases of the source at {source.node}")
    if not np.max(density) > 0:
        raise NoiseError(f"the source at {source.node} has no white density at any phase")
    return _weighted(isf, phases, density, source.node)


def _flicker(source, isf, white, dc):
    """dc of the ISF that the flicker sees and the flicker coefficient (A^2) it is relative to"""
    corner = float(_positive(source.corner, "flicker corner", zero=True))
    flicker = _positive(source.flicker, f"flicker of the source at {source.node}", zero=True)
    if flicker.ndim == 0:
        return dc, white * corner + float(flicker)
    if source.phases is None:
        raise NoiseError(f"the source at {source.node} gives flicker without phases")
    _, flicker_dc, peak = _weighted(isf, _phases(source.phases, "phases"), flicker, source.node)
    if corner:
        raise NoiseError(f"the source at {source.node} gives both a corner and flicker at phases")
    return flicker_dc, peak


def ring_noise(frequencies, source, isf):
    """Free-running ring S_phi (rad^2/Hz) that one source gives, times its count.

    After Hajimiri and Lee, L(f) = Gamma_rms^2 S_i / (8 pi^2 f^2 q_max^2) for white S_i, and the
    flicker part of S_i upconverts through Gamma_0 in place of Gamma_rms, giving 1/f^3.
    """
    rms, dc, white = effective_isf(source, isf)
    flicker_dc, flicker = _flicker(source, isf, white, dc)
    frequencies = _positive(frequencies, "frequencies")
    if not (isinstance(source.count, int) and source.count >= 1):
        raise NoiseError(f"the source at {source.node} has a count of {source.count}")

    # Double L(f) into S_phi
    return source.count * (rms ** 2 * white + flicker_dc ** 2 * flicker / frequencies) \
        / (4 * np.pi ** 2 * frequencies ** 2 * isf.q_max ** 2)


def modulation_noise(frequencies, density):
    """Free-running ring S_phi (rad^2/Hz) from noise in its frequency, S_f (Hz^2/Hz), as S_f / f^2"""
    frequencies = _positive(frequencies, "frequencies")
    return _positive(density(frequencies), "frequency noise density", zero=True) / frequencies ** 2


def pump_noise(frequencies, density, impedance, gain):
    """Free-running ring S_phi (rad^2/Hz) from pump current noise density (A^2/Hz).

    The current sets vctrl through the filter's impedance (a function of f, ohm) and the ring's
    frequency through its gain (Hz/V), and S_phi = S_f / f^2. A pump that conducts for t_on of
    each reference cycle gives about t_on fref times its density while on.
    """
    frequencies = _positive(frequencies, "frequencies")
    return gain ** 2 * np.abs(impedance(frequencies)) ** 2 * density / frequencies ** 2


def pulse_noise(frequencies, density, frequency):
    """Phase of the injection edge in ring radians (rad^2/Hz) from its timing noise (s^2/Hz)"""
    return (2 * np.pi * frequency) ** 2 * density * np.ones(np.shape(frequencies))


def filter_impedance(blocks, gear="tracking"):
    """Impedance (ohm) at vctrl of the loop filter, C2 beside R in series with C1, as a function of f"""
    resistance = model.filter_resistance(blocks, gear)
    c1, c2 = blocks.filter.c1, blocks.filter.c2

    def impedance(frequencies):
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        return 1 / (s * c2 + 1 / (resistance + 1 / (s * c1)))
    return impedance


# Shaping by the injection and the tracking loop

def _delay(frequencies, fref, strength):
    """z^-1 on the unit circle, after a check of the injection strength"""
    if not 0 < strength < 2:
        raise NoiseError(f"an injection strength of {strength} does not settle")
    return np.exp(-2j * np.pi * np.asarray(frequencies, dtype=float) / float(_positive(fref, "fref")))


def injection_highpass(frequencies, strength, fref):
    """H_inj = (1 - z^-1) / (1 - (1 - beta) z^-1), the part of the ring's own phase that a pulse
    each reference cycle leaves"""
    delay = _delay(frequencies, fref, strength)
    return (1 - delay) / (1 - (1 - strength) * delay)


def injection_lowpass(frequencies, strength, fref):
    """beta z^-1 / (1 - (1 - beta) z^-1), the part of the pulse's phase that the ring takes"""
    delay = _delay(frequencies, fref, strength)
    return strength * delay / (1 - (1 - strength) * delay)


def loop_shaping(frequencies, gain=None):
    """|1 / (1 + L)|^2 of the tracking loop, whose L already holds the injection, or 1 without a loop"""
    if gain is None:
        return np.ones(np.shape(frequencies))
    return np.abs(1 / (1 + gain(frequencies))) ** 2


def ring_shaping(frequencies, strength, fref, gain=None):
    """Power gain from the free-running ring's phase to the output"""
    return np.abs(injection_highpass(frequencies, strength, fref)) ** 2 * loop_shaping(frequencies, gain)


def pulse_shaping(frequencies, strength, fref, gain=None):
    """Power gain from the injection edge's phase to the output.

    The loop compares fb with refd, which does not carry this noise, so it works against the
    ring's following of the pulse as against any other ring error.
    """
    return np.abs(injection_lowpass(frequencies, strength, fref)) ** 2 * loop_shaping(frequencies, gain)


def _density(value, name):
    """A density as a function of f, from a function or a white value"""
    if callable(value):
        return value
    level = float(_positive(value, name, zero=True))
    return lambda frequencies: np.full(np.shape(frequencies), level)


def output_noise(blocks, n, sources=None, isfs=None, pump=None, pulse=None, buffer=None, gear="tracking",
                 code=None, control=None, frequency_noise=None):
    """Output S_phi of each path at the operating point for N, each a function of f.

    sources maps names to Source and isfs nodes to ISF. pump is the pump's current noise
    (A^2/Hz), pulse the injection edge's timing noise (s^2/Hz) and buffer the output buffer's own
    S_phi, each white or a function of f. control is the filter's own voltage noise at vctrl
    (V^2/Hz), and frequency_noise maps names to the ring frequency's noise (Hz^2/Hz) that a
    bias node gives. Only the given paths are returned.
    """
    point = model.operating_point(blocks, n, code)
    frequency = point["frequency"]
    strength = model.beta(blocks, frequency)
    gain = model.loop_gain(blocks, n, gear, True, code)
    isfs = isfs or {}

    def shaped(free, shaping):
        return lambda frequencies: free(frequencies) * shaping(frequencies, strength, blocks.fref, gain)

    # Shape the ring's own sources
    paths = {}
    for name, source in (sources or {}).items():
        if source.node not in isfs:
            raise NoiseError(f"no ISF is given for node {source.node} of source {name}")
        paths[name] = shaped(lambda frequencies, source=source: ring_noise(frequencies, source, isfs[source.node]),
                             ring_shaping)

    # Shape the pump, pulse and buffer
    if pump is not None:
        current = _density(pump, "pump density")
        impedance = filter_impedance(blocks, gear)
        paths["pump"] = shaped(lambda frequencies: pump_noise(frequencies, current(frequencies), impedance,
                                                              point["gain"]), ring_shaping)
    if control is not None:
        voltage = _density(control, "control density")
        paths["filter"] = shaped(lambda frequencies: modulation_noise(
            frequencies, lambda values: point["gain"] ** 2 * voltage(values)), ring_shaping)
    for name, density in (frequency_noise or {}).items():
        paths[name] = shaped(lambda frequencies, density=_density(density, f"{name} density"):
                             modulation_noise(frequencies, density), ring_shaping)
    if pulse is not None:
        timing = _density(pulse, "pulse density")
        paths["pulse"] = shaped(lambda frequencies: pulse_noise(frequencies, timing(frequencies), frequency),
                                pulse_shaping)
    if buffer is not None:
        paths["buffer"] = _density(buffer, "buffer density")
    return paths


# Integration

def combined(densities):
    """Sum of several densities as one function of f"""
    parts = list(densities.values())
    return lambda frequencies: sum(part(frequencies) for part in parts)


def variance(density, low=LOW, high=HIGH, points=POINTS):
    """Phase variance (rad^2), the integral of S_phi from low to high.

    The injection's shaping is that of a sampled loop and holds below fref / 2, which is where
    the band stops by default.
    """
    if not 0 < low < high:
        raise NoiseError(f"the band {low} to {high} Hz is empty")
    frequencies = np.geomspace(low, high, points)
    values = _positive(density(frequencies), "phase-noise density", zero=True)

    # Integrate S df as S f d(ln f), trapezoidal on the log grid
    return float(trapezoid(values * frequencies, np.log(frequencies)))


def jitter(density, frequency, low=LOW, high=HIGH, points=POINTS):
    """rms jitter (s) of an output at frequency (Hz) with S_phi density"""
    return float(np.sqrt(variance(density, low, high, points)) / (2 * np.pi * frequency))


def shares(densities, low=LOW, high=HIGH, points=POINTS):
    """Each density's part of the summed variance"""
    variances = {name: variance(density, low, high, points) for name, density in densities.items()}
    total = sum(variances.values())
    if not total > 0:
        raise NoiseError("the densities hold no variance in the band")
    return {name: value / total for name, value in variances.items()}


def single_sideband(density):
    """L(f) in dBc/Hz from S_phi values"""
    return 10 * np.log10(np.asarray(density, dtype=float) / 2)


def figure_of_merit(rms_jitter, power):
    """FOM (dB) = 10 log10(sigma_t^2 P) with sigma_t in s and P in mW, from power in W"""
    seconds = float(_positive(rms_jitter, "jitter"))
    milliwatts = float(_positive(power, "power")) / 1e-3
    return float(10 * np.log10(seconds ** 2 * milliwatts))
