# ============================================================================
# linear.py      Sampled small-signal loop: gain, margin, bandwidth
# ============================================================================

import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from quelldrift.loopdesign import Loop
from quelldrift.model.parameters import ModelError

LOWEST_HZ = 1e3


# ----------------------------------------------------------------------------
# State space
# ----------------------------------------------------------------------------
# Filter state x = (vcp, vc1, vtune). Inputs are the pump current into vcp and
# the noise voltages in series with R1 and R3.

def filter_state_space(p):
    g1, g3 = 1 / p.r1, 1 / p.r3
    a = np.array([
        [-(g1 + g3) / p.c2, g1 / p.c2, g3 / p.c2],
        [g1 / p.c1,         -g1 / p.c1, 0.0],
        [g3 / p.c3,         0.0,        -g3 / p.c3],
    ])
    inputs = np.array([
        [1 / p.c2, g1 / p.c2,  g3 / p.c2],
        [0.0,      -g1 / p.c1, 0.0],
        [0.0,      0.0,        -g3 / p.c3],
    ])
    return a, inputs


def loop_state_space(p, kvco):
    """Filter plus the oscillator's time advance a (s), da/dt = Kvco vtune / f."""
    a_filter, inputs = filter_state_space(p)
    a = np.zeros((4, 4))
    a[:3, :3] = a_filter
    a[3, 2] = kvco / p.target_frequency
    b = np.zeros((4, 3))
    b[:3] = inputs
    return a, b


def to_sampled(p, kvco):
    """Ad = exp(A T), and the kick of one coulomb carried to the next reading."""
    a, b = loop_state_space(p, kvco)
    return expm(a * p.period), expm(a * (p.period - p.divider_delay)) @ b[:, 0]


# ----------------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------------
# Each cycle the detector turns the time error e into a charge ICP e, taken as
# an impulse at the reference edge. With matched currents the reset pulse moves
# no net charge, so the impulse sits at the edge itself. The divider reads the
# oscillator d before its edge, so with c picking a
#
#   G(z) = ICP c (zI - Ad)^-1 exp(A (T - d)) b

def open_loop(p, frequency, kvco):
    """Sampled loop gain G(e^jwT), exact for impulse charge."""
    shape = np.shape(frequency)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float)).ravel()
    transition, kick = to_sampled(p, kvco)
    z = np.exp(2j * np.pi * frequency * p.period)
    resolvent = z[:, None, None] * np.eye(4) - transition[None]
    response = np.linalg.solve(resolvent, np.broadcast_to(kick, (len(z), 4))[..., None])
    return (p.pump_current * response[:, 3, 0]).reshape(shape)


def open_loop_delayed(p, frequency, kvco):
    """Continuous loop gain times exp(-sT/2), for comparison with open_loop."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    return continuous_loop(p, kvco).open_loop(frequency) * np.exp(-s * p.period / 2)


def continuous_loop(p, kvco):
    return Loop(icp=p.pump_current, kvco=kvco, ndiv=p.divide_ratio,
                r1=p.r1, c1=p.c1, c2=p.c2, r3=p.r3, c3=p.c3)


def filter_impedance(p, frequency):
    """vtune over pump current (ohm)."""
    return continuous_loop(p, 0.0).impedance(frequency)


def closed_loop(p, frequency, kvco):
    """Reference to output phase transfer G/(1 + G)."""
    return _tracking(open_loop(p, frequency, kvco))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _first_fall(level, limit, p):
    """Lowest frequency at which level(f) falls through limit, below fref/2."""
    grid = np.logspace(math.log10(LOWEST_HZ), math.log10(0.499 * p.reference_frequency), 1500)
    values = level(grid) - limit
    below = np.nonzero(values < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the loop gain never falls through its level below fref/2")
    k = below[0]
    return brentq(lambda f: float(level(f)) - limit, grid[k - 1], grid[k], xtol=1e-3)


def _tracking(gain):
    return gain / (1 + gain)


def crossover_hz(p, kvco, gain=open_loop):
    return _first_fall(lambda f: np.abs(gain(p, f, kvco)), 1.0, p)


def phase_margin_deg(p, kvco, gain=open_loop):
    angle = math.degrees(np.angle(gain(p, crossover_hz(p, kvco, gain), kvco)))
    if angle > 0:
        angle -= 360.0
    return 180.0 + angle


def bandwidth_hz(p, kvco, gain=open_loop):
    """-3 dB frequency of the reference to output phase transfer."""
    return _first_fall(lambda f: np.abs(_tracking(gain(p, f, kvco))), 1 / math.sqrt(2), p)


def peaking_db(p, kvco, gain=open_loop):
    grid = np.logspace(math.log10(LOWEST_HZ), math.log10(0.499 * p.reference_frequency), 3000)
    return 20 * math.log10(np.abs(_tracking(gain(p, grid, kvco))).max())


# ----------------------------------------------------------------------------
# Extremes over the local slope
# ----------------------------------------------------------------------------

def local_slopes(p, points=11):
    """Local Kvco across the window in every band that reaches the target."""
    vtune = np.linspace(p.window[0], p.window[1], points)
    bands = [curve for curve in p.tuning if curve.reaches(p.target_frequency, p.window)]
    if not bands:
        raise ModelError(f"no band reaches {p.target_frequency / 1e9:.4f} GHz inside the window")
    return np.concatenate([curve.slope(vtune) for curve in bands])


def _slopes(slopes):
    slopes = np.atleast_1d(np.asarray(slopes, dtype=float))
    if slopes.size == 0:
        raise ModelError("no local slope given")
    if not np.all(np.isfinite(slopes)) or np.any(slopes <= 0):
        raise ModelError(f"local slopes must be positive and finite, not {slopes}")
    return slopes


def bandwidth_extremes(p, slopes):
    """Lowest and highest bandwidth (Hz) over the given local slopes."""
    bandwidths = [bandwidth_hz(p, kvco) for kvco in _slopes(slopes)]
    return min(bandwidths), max(bandwidths)


def worst_phase_margin(p, slopes):
    return min(phase_margin_deg(p, kvco) for kvco in _slopes(slopes))
