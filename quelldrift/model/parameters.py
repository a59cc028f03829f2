# ============================================================================
# parameters.py      Loop parameters fitted at each corner
# ============================================================================

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """A loop parameter is missing, garbled or out of its range."""


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite ({value})")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ModelError(f"{name} must be positive, not {value}")
    return value


def _non_negative(name, value):
    value = _number(name, value)
    if value < 0:
        raise ModelError(f"{name} must not be negative, not {value}")
    return value


def checked_table(name, x, y):
    """Two equal, finite 1-D arrays, x rising strictly."""
    try:
        x = np.asarray(x, dtype=float).ravel()
        y = np.asarray(y, dtype=float).ravel()
    except (TypeError, ValueError):
        raise ModelError(f"{name}: a table value is not a number") from None
    if x.size == 0 or y.size == 0:
        raise ModelError(f"{name}: empty table")
    if x.size != y.size:
        raise ModelError(f"{name}: {x.size} abscissae against {y.size} values")
    if x.size < 2:
        raise ModelError(f"{name}: a table needs two points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{name}: a table value is not finite")
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{name}: abscissae must rise strictly")
    return x, y


# ----------------------------------------------------------------------------
# Tuning curve
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class TuningCurve:
    """Oscillator frequency against vtune in one band."""

    band: int
    vtune: np.ndarray           # V
    frequency: np.ndarray       # Hz, output

    def __post_init__(self):
        vtune, frequency = checked_table(f"tuning curve of band {self.band}", self.vtune, self.frequency)
        if np.any(np.diff(frequency) <= 0):
            raise ModelError(f"tuning curve of band {self.band}: frequency must rise with vtune")
        object.__setattr__(self, "vtune", vtune)
        object.__setattr__(self, "frequency", frequency)
        shape = PchipInterpolator(vtune, frequency, extrapolate=False)
        object.__setattr__(self, "_shape", shape)
        object.__setattr__(self, "_derivative", shape.derivative())

    def frequency_at(self, v):
        """Frequency at vtune v, extended by the end slopes outside the table."""
        v = np.asarray(v, dtype=float)
        low, high = self.vtune[0], self.vtune[-1]
        inside = self._shape(np.clip(v, low, high))
        below = self.frequency[0] + self._derivative(low) * (v - low)
        above = self.frequency[-1] + self._derivative(high) * (v - high)
        return np.where(v < low, below, np.where(v > high, above, inside))

    def slope(self, v):
        """Local Kvco (Hz/V) at vtune v."""
        v = np.clip(np.asarray(v, dtype=float), self.vtune[0], self.vtune[-1])
        return self._derivative(v)

    def vtune_at(self, frequency):
        """vtune at which the band runs at the given frequency."""
        span = (self.vtune[0] - 2.0, self.vtune[-1] + 2.0)
        target = lambda v: float(self.frequency_at(v)) - frequency
        if target(span[0]) * target(span[1]) > 0:
            raise ModelError(f"band {self.band} cannot reach {frequency / 1e9:.4f} GHz")
        return brentq(target, *span, xtol=1e-12)

    def reaches(self, frequency, window):
        return float(self.frequency_at(window[0])) <= frequency <= float(self.frequency_at(window[1]))


# ----------------------------------------------------------------------------
# Noise sources
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Spectrum:
    """One-sided power spectral density, interpolated on log-log axes."""

    frequency: np.ndarray       # Hz
    density: np.ndarray         # unit^2/Hz

    def __post_init__(self):
        frequency, density = checked_table("spectrum", self.frequency, self.density)
        if frequency[0] <= 0 or np.any(density < 0):
            raise ModelError("spectrum: frequencies must be positive and densities not negative")
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "density", density)

    @classmethod
    def flat(cls, density):
        density = _non_negative("flat density", density)
        return cls(np.array([1.0, 1e12]), np.array([density, density]))

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        if not np.any(self.density):
            return np.zeros_like(f)
        floor = np.finfo(float).tiny
        log_density = np.log(np.maximum(self.density, floor))
        log_f = np.log(self.frequency)
        slope_low = (log_density[1] - log_density[0]) / (log_f[1] - log_f[0])
        slope_high = (log_density[-1] - log_density[-2]) / (log_f[-1] - log_f[-2])
        x = np.log(f)
        y = np.interp(x, log_f, log_density)
        y = np.where(x < log_f[0], log_density[0] + slope_low * (x - log_f[0]), y)
        y = np.where(x > log_f[-1], log_density[-1] + slope_high * (x - log_f[-1]), y)
        return np.where(np.exp(y) <= floor, 0.0, np.exp(y))


def oscillator_phase_from_isf(isf_rms, isf_dc, current_density, flicker_corner, charge_max,
                              frequency=np.logspace(3, 9, 61)):
    """Free-running phase noise S_phi (rad^2/Hz) of one white and flicker current source.

    The impulse sensitivity function's rms and mean come from the charge kicks,
    the current density and its flicker corner from the .noise run, and
    L = isf_rms^2 i^2 / (2 q_max^2 w^2), with the 1/f^3 corner at
    flicker_corner (isf_dc / isf_rms)^2 (A general theory of phase noise in
    electrical oscillators, Hajimiri and Lee, section V). S_phi is twice L.
    """
    isf_rms = _positive("isf_rms", isf_rms)
    isf_dc = _non_negative("isf_dc", isf_dc)
    current_density = _non_negative("current_density", current_density)
    flicker_corner = _non_negative("flicker_corner", flicker_corner)
    charge_max = _positive("charge_max", charge_max)
    frequency = np.asarray(frequency, dtype=float)
    white = isf_rms ** 2 * current_density / (charge_max ** 2 * (2 * math.pi * frequency) ** 2)
    return Spectrum(frequency, white * (1 + flicker_corner * (isf_dc / isf_rms) ** 2 / frequency))


@dataclass(frozen=True)
class NoiseSources:
    """Device noise referred to the point where each source enters the loop."""

    pump_current: Spectrum          # A^2/Hz into vcp, averaged over the reference cycle
    detector_timing: Spectrum       # s^2/Hz, reference receiver and detector
    divider_timing: Spectrum        # s^2/Hz, at fdiv
    oscillator_phase: Spectrum      # rad^2/Hz, free-running output, 2 L(f)
    temperature: float = 300.15     # K, thermal noise of R1 and R3

    def __post_init__(self):
        for name in ("pump_current", "detector_timing", "divider_timing", "oscillator_phase"):
            if not isinstance(getattr(self, name), Spectrum):
                raise ModelError(f"noise source {name} must be a Spectrum")
        _positive("temperature", self.temperature)


# ----------------------------------------------------------------------------
# Loop parameters
# ----------------------------------------------------------------------------

def _linear_curve(band=16, kvco=150e6, centre=0.6, frequency=5e9):
    vtune = np.array([0.35, 0.85])
    return TuningCurve(band, vtune, frequency + kvco * (vtune - centre))


@dataclass(frozen=True)
class LoopParameters:
    reference_frequency: float = 156.25e6   # Hz
    divide_ratio: int = 32

    # pump and detector
    pump_up: float = 100e-6                 # A
    pump_down: float = 100e-6               # A
    leakage: float = 0.0                    # A into vcp, positive raises vtune
    reset_pulse: float = 210e-12            # s, both sources on after the later edge
    down_extra: float = 0.0                 # s, dn on after up resets, negative for up

    # filter, C3 total with the vtune capacitance in it
    r1: float = 13e3
    c1: float = 56e-12
    c2: float = 1.5e-12
    r3: float = 2.7e3
    c3: float = 1.5e-12
    vtune_capacitance: float = 0.428e-12

    # oscillator and dividers
    tuning: tuple = field(default_factory=lambda: (_linear_curve(),))
    band: int = 16
    window: tuple = (0.35, 0.85)            # V, comparator thresholds
    divider_delay: float = 0.0              # s, oscillator edge to fdiv

    noise: NoiseSources = None

    def __post_init__(self):
        fref = _positive("reference_frequency", self.reference_frequency)
        if isinstance(self.divide_ratio, bool) or not isinstance(self.divide_ratio, (int, np.integer)) \
                or self.divide_ratio < 1:
            raise ModelError(f"divide_ratio must be a whole number of 1 or more, not {self.divide_ratio!r}")

        for name in ("pump_up", "pump_down", "r1", "c1", "c2", "r3", "c3"):
            _positive(name, getattr(self, name))
        _number("leakage", self.leakage)
        if _non_negative("reset_pulse", self.reset_pulse) >= 0.5 / fref:
            raise ModelError("reset_pulse must be shorter than half a reference period")
        if self.reset_pulse + abs(_number("down_extra", self.down_extra)) >= 0.5 / fref:
            raise ModelError("reset_pulse and down_extra must together be shorter than half a reference period")
        if _non_negative("vtune_capacitance", self.vtune_capacitance) > self.c3:
            raise ModelError("vtune_capacitance is part of c3 and cannot exceed it")
        if _non_negative("divider_delay", self.divider_delay) >= 0.5 / fref:
            raise ModelError("divider_delay must be shorter than half a reference period")

        if not self.tuning:
            raise ModelError("no tuning curve")
        if not all(isinstance(curve, TuningCurve) for curve in self.tuning):
            raise ModelError("tuning must hold TuningCurve entries")
        if self.band not in [curve.band for curve in self.tuning]:
            raise ModelError(f"no tuning curve for band {self.band}")
        if not isinstance(self.window, (tuple, list)) or len(self.window) != 2 \
                or not _number("window low", self.window[0]) < _number("window high", self.window[1]):
            raise ModelError(f"window must be (low, high), not {self.window!r}")
        if self.noise is not None and not isinstance(self.noise, NoiseSources):
            raise ModelError("noise must be NoiseSources or None")

    # ------------------------------------------------------------------------
    # Derived values
    # ------------------------------------------------------------------------

    @property
    def period(self):
        return 1.0 / self.reference_frequency

    @property
    def target_frequency(self):
        return self.divide_ratio * self.reference_frequency

    @property
    def pump_current(self):
        return 0.5 * (self.pump_up + self.pump_down)

    @property
    def curve(self):
        """Tuning curve of the band the loop runs in."""
        return next(curve for curve in self.tuning if curve.band == self.band)

    def with_vtune_capacitance(self, measured):
        """Copy with a measured vtune capacitance, keeping the cap_cmim part of C3."""
        measured = _non_negative("measured vtune capacitance", measured)
        return replace(self, c3=self.c3 - self.vtune_capacitance + measured, vtune_capacitance=measured)

    def lock_vtune(self):
        return self.curve.vtune_at(self.target_frequency)

    def kvco_at_lock(self):
        return float(self.curve.slope(self.lock_vtune()))
