# ============================================================================
# figures.py      Spur, jitter, settling and agreement of the loop
# ============================================================================

import math

import numpy as np

from quelldrift.model import linear
from quelldrift.model.parameters import BOLTZMANN, ModelError, checked_table
from quelldrift.model.sampled import simulate

JITTER_BAND = (10e3, 40e6)      # Hz
SPUR_CYCLES = 6000
SPUR_FLOOR_DBC = -300.0
SETTLED_SPAN = 50               # cycles
SETTLED_TOLERANCE = 1e-16       # s


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def _pulse_fundamental(start, width, frequency):
    """Fourier integral of a unit pulse at the given frequency."""
    w = 2 * math.pi * frequency
    return (np.exp(-1j * w * start) - np.exp(-1j * w * (start + width))) / (1j * w)


def ripple_fundamental(p, trace):
    """Amplitude (V) of the vtune ripple at fref from the last cycle's pulses."""
    pulses = np.array([trace.up_offset, trace.up_width, trace.down_offset, trace.down_width])[:, -SETTLED_SPAN:]
    if pulses.shape[1] < SETTLED_SPAN or not np.all(np.isfinite(pulses)):
        raise ModelError("the last cycles closed no pulse pair; the loop is not locked")
    if np.ptp(pulses[2] - pulses[0]) > SETTLED_TOLERANCE:
        raise ModelError("the pulses are still moving at the end of the run")
    up_offset, up_width, down_offset, down_width = pulses[:, -1]
    fref = p.reference_frequency
    coefficient = (p.pump_up * _pulse_fundamental(up_offset, up_width, fref)
                   - p.pump_down * _pulse_fundamental(down_offset, down_width, fref)) / p.period
    impedance = linear.filter_impedance(p, fref)
    return 2 * abs(coefficient) * abs(impedance)


def spur_dbc(p, cycles=SPUR_CYCLES):
    """Reference sideband from the settled pulses, as narrowband FM."""
    trace = simulate(p, cycles)
    kvco = float(p.curve.slope(trace.vtune[-1]))
    sideband = kvco * ripple_fundamental(p, trace) / (2 * p.reference_frequency)
    return max(20 * math.log10(sideband), SPUR_FLOOR_DBC) if sideband > 0 else SPUR_FLOOR_DBC


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------
# Every source is taken to the output as timing noise (s^2/Hz) through the
# sampled loop. Sources at the detector pass G/(1 + G), those inside the loop
# pass 1/(1 + G). The figure is an estimate from simulated sensitivities and
# device noise, because ngspice has no periodic noise analysis.

def _band(low, high, points):
    if not 0 < low < high:
        raise ModelError(f"integration band ({low}, {high}) is empty")
    return np.logspace(math.log10(low), math.log10(high), points)


def _rms(frequency, values):
    values = np.asarray(values, dtype=float)
    if values.shape != frequency.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ModelError("density must give a finite, non-negative value at every frequency")
    return math.sqrt(np.trapezoid(values, frequency))


def integrated_rms(density, low=JITTER_BAND[0], high=JITTER_BAND[1], points=4000):
    """Square root of the integral of a one-sided density from low to high."""
    frequency = _band(low, high, points)
    return _rms(frequency, density(frequency))


def output_timing_densities(p, frequency, kvco=None):
    """Output timing noise (s^2/Hz) of each source at the given frequencies."""
    if p.noise is None:
        raise ModelError("no noise sources; fit them from the .noise runs first")
    kvco = p.kvco_at_lock() if kvco is None else kvco
    noise = p.noise
    frequency = np.asarray(frequency, dtype=float)
    gain = linear.open_loop(p, frequency, kvco)
    tracking = np.abs(gain / (1 + gain)) ** 2
    rejection = np.abs(1 / (1 + gain)) ** 2

    # resistor voltage to vtune, then vtune to time advance
    a, inputs = linear.filter_state_space(p)
    s = 2j * np.pi * frequency
    resolvent = s[:, None, None] * np.eye(3) - a[None]
    to_vtune = np.linalg.solve(resolvent, np.broadcast_to(inputs, (len(s), 3, 3)))[:, 2, :]
    to_advance = kvco / (p.target_frequency * s)
    thermal = 4 * BOLTZMANN * noise.temperature

    return {
        "pump": noise.pump_current(frequency) * (p.period / p.pump_current) ** 2 * tracking,
        "detector": noise.detector_timing(frequency) * tracking,
        "divider": noise.divider_timing(frequency) * tracking,
        "r1": thermal * p.r1 * np.abs(to_vtune[:, 1] * to_advance) ** 2 * rejection,
        "r3": thermal * p.r3 * np.abs(to_vtune[:, 2] * to_advance) ** 2 * rejection,
        "oscillator": noise.oscillator_phase(frequency) / (2 * math.pi * p.target_frequency) ** 2
                      * rejection,
    }


def phase_noise_dbc(p, frequency, kvco=None):
    """Single-sideband phase noise (dBc/Hz) of the output from each source and in total."""
    densities = output_timing_densities(p, frequency, kvco)
    densities["total"] = sum(densities.values())
    scale = 0.5 * (2 * math.pi * p.target_frequency) ** 2
    with np.errstate(divide="ignore"):
        return {name: 10 * np.log10(scale * density) for name, density in densities.items()}


def jitter_budget(p, kvco=None, points=4000):
    """Integrated jitter (s rms) of each source and of their sum."""
    frequency = _band(*JITTER_BAND, points)
    budget = {name: _rms(frequency, density)
              for name, density in output_timing_densities(p, frequency, kvco).items()}
    budget["total"] = math.sqrt(sum(value ** 2 for value in budget.values()))
    return budget


def jitter_ps(p, kvco=None):
    return 1e12 * jitter_budget(p, kvco)["total"]


# ----------------------------------------------------------------------------
# Step responses
# ----------------------------------------------------------------------------

def settling_time(time, error, step, tolerance=0.01):
    """First time after which the error stays within tolerance of the step."""
    time, error = checked_table("phase step", time, error)
    if not (math.isfinite(step) and step != 0):
        raise ModelError(f"step must be finite and non-zero, not {step}")
    outside = np.nonzero(np.abs(error) > tolerance * abs(step))[0]
    if outside.size == 0:
        return time[0]
    if outside[-1] == time.size - 1:
        raise ModelError("the response has not settled by the end of the run")
    return time[outside[-1] + 1]


def agreement(first, second, step, window):
    """Largest difference of two step responses over the window, as a share of the step."""
    first_time, first_response = checked_table("first response", *first)
    second_time, second_response = checked_table("second response", *second)
    if not (math.isfinite(step) and step != 0):
        raise ModelError(f"step must be finite and non-zero, not {step}")
    start, stop = window
    if not start < stop:
        raise ModelError(f"window ({start}, {stop}) is empty")
    for name, time in (("first", first_time), ("second", second_time)):
        if start < time[0] or stop > time[-1]:
            raise ModelError(f"the {name} response does not cover the window ({start}, {stop})")

    times = np.union1d(first_time, second_time)
    times = np.concatenate(([start], times[(times > start) & (times < stop)], [stop]))
    difference = np.interp(times, first_time, first_response) - np.interp(times, second_time, second_response)
    return float(np.max(np.abs(difference)) / abs(step))
