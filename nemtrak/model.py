"""Edge-by-edge model of the Nemtrak loop"""

from dataclasses import dataclass, field

import numpy as np

FREF = 75e6
MULTIPLIERS = (8, 10, 12, 14, 16)
PRESET = 0.85
CODES = 8


# Fitted blocks, in SI units

@dataclass(frozen=True)
class Ring:
    controls: np.ndarray
    bands: np.ndarray
    reference_code: int
    code_shift: dict
    hold_shift: float
    settle: float


@dataclass(frozen=True)
class Injection:
    frequencies: np.ndarray
    coefficients: np.ndarray


@dataclass(frozen=True)
class Divider:
    frequencies: np.ndarray
    downward: np.ndarray
    upward: np.ndarray
    free_running: np.ndarray
    stretch: np.ndarray
    swing: float


@dataclass(frozen=True)
class Pump:
    up: tuple
    down: tuple
    standing: tuple
    leakage: float


@dataclass(frozen=True)
class Filter:
    resistance: float
    tracking_resistance: float
    c1: float
    c2: float
    preset_time: float


@dataclass(frozen=True)
class Blocks:
    corner: str
    vdd: float
    temp: float
    ring: Ring
    injection: Injection
    divider: Divider
    pump: Pump
    filter: Filter
    bias_startup: float
    fref: float = FREF
    notes: dict = field(default_factory=dict)


class ModelError(ValueError):
    pass


# Functions that the model bench and the controller work call

def operating_point(blocks, n, code=None):
    """Band at the preset nearest n * fref in log, the control voltage and ring gain there"""
    raise NotImplementedError


def beta(blocks, frequency):
    """Injection strength: minus the phase response's slope at its stable zero"""
    raise NotImplementedError


def tracking_loop(blocks, n, gear="tracking", injection=True, code=None):
    """Bandwidth, phase margin and crossover of the linear tracking loop"""
    raise NotImplementedError


def pull_in_cycles(blocks, n, offset=5e-3, cycles=300, tolerance=2e-12, code=None):
    """Reference cycles until fb minus refd stays within tolerance of its final value"""
    raise NotImplementedError


def simulate(blocks, n, cycles, control=None, phase=0.0, steps=None, *, bottom=None, injection=True,
             gear="tracking", band=None, code=None, pump=True, dividing=True, disturbance=None):
    """Edge-by-edge run, per reference cycle"""
    raise NotImplementedError
