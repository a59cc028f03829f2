# ============================================================================
# sampled.py      Cycle-by-cycle loop with event-driven pump pulses
# ============================================================================

import math
from dataclasses import dataclass

import numba
import numpy as np

from quelldrift.model.linear import filter_state_space, to_sampled
from quelldrift.model.parameters import ModelError

GRID_START = -1.0               # V
GRID_STOP = 2.5                 # V
GRID_STEP = 0.25e-3             # V
QUEUE = 8                       # pending fdiv edges
NEWTON_TOLERANCE = 1e-19        # s
NEWTON_LIMIT = 60


# ----------------------------------------------------------------------------
# Kernel
# ----------------------------------------------------------------------------
# The filter runs in its modes, dz/dt = lambda z + b u, so that any interval
# under a constant pump current u is solved exactly:
#
#   z(t)      = z0 + (lambda z0 + b u) (e^(lambda t) - 1) / lambda
#   int z dt  = z0 (e^(lambda t) - 1) / lambda + b u ((e^(lambda t) - 1) / lambda - t) / lambda
#
# Inside an interval the oscillator follows the tangent of its tuning curve at
# the interval's starting vtune, f = f_a + K_a (vtune - v_a). Intervals never
# exceed max_step, so the tangent error stays second order.

@numba.njit(cache=True)
def _advance(z, lam, b, out, u, dt, z_new):
    """Move the modes dt ahead; return the integral of vtune over dt."""
    integral = 0.0
    for i in range(z.size):
        x = lam[i] * dt
        if abs(x) < 1e-4:
            growth = dt * (1.0 + x / 2.0 + x * x / 6.0)
            ramp = dt * dt * (0.5 + x / 6.0 + x * x / 24.0)
        else:
            growth = math.expm1(x) / lam[i]
            ramp = (growth - dt) / lam[i]
        z_new[i] = z[i] + (lam[i] * z[i] + b[i] * u) * growth
        integral += out[i] * (z[i] * growth + b[i] * u * ramp)
    return integral


@numba.njit(cache=True)
def _vtune(z, out):
    v = 0.0
    for i in range(z.size):
        v += out[i] * z[i]
    return v


@numba.njit(cache=True)
def _tangent(v, grid_frequency, grid_slope, extra):
    """Frequency, raised by extra, and local Kvco at v from the uniform grid."""
    last = grid_frequency.size - 1
    position = (v - GRID_START) / GRID_STEP
    if position <= 0.0:
        return grid_frequency[0] + extra + grid_slope[0] * (v - GRID_START), grid_slope[0]
    if position >= last:
        return grid_frequency[last] + extra + grid_slope[last] * (v - GRID_START - last * GRID_STEP), \
            grid_slope[last]
    k = int(position)
    share = position - k
    frequency = grid_frequency[k] + share * (grid_frequency[k + 1] - grid_frequency[k])
    slope = grid_slope[k] + share * (grid_slope[k + 1] - grid_slope[k])
    return frequency + extra, slope


@numba.njit(cache=True)
def _edge_time(z, lam, b, out, u, dt, z_new, target, f_a, k_a, v_a):
    """Time within dt at which the oscillator phase has advanced by target.

    Newton steps on the exact filter state, kept inside a shrinking bracket.
    """
    low = 0.0
    high = dt
    tau = min(max(target / f_a, 0.0), dt)
    for _ in range(NEWTON_LIMIT):
        integral = _advance(z, lam, b, out, u, tau, z_new)
        excess = f_a * tau + k_a * (integral - v_a * tau) - target
        if excess > 0.0:
            high = tau
        else:
            low = tau
        rate = f_a + k_a * (_vtune(z_new, out) - v_a)
        step = tau - excess / rate
        if step <= low or step >= high:
            step = 0.5 * (low + high)
        if abs(step - tau) < NEWTON_TOLERANCE or high - low < NEWTON_TOLERANCE:
            return step
        tau = step
    return tau


@numba.njit(cache=True)
def _step(z, lam, b, out, current, dt, z_new, phase, ndiv, grid_frequency, grid_slope, extra):
    """Move the filter and the oscillator dt ahead, or only up to the count of ndiv.

    Returns the time moved, the phase after it and whether the count was reached.
    """
    v_a = _vtune(z, out)
    f_a, k_a = _tangent(v_a, grid_frequency, grid_slope, extra)
    integral = _advance(z, lam, b, out, current, dt, z_new)
    phase_end = phase + f_a * dt + k_a * (integral - v_a * dt)
    if phase_end < ndiv:
        z[:] = z_new
        return dt, phase_end, False
    tau = _edge_time(z, lam, b, out, current, dt, z_new, ndiv - phase, f_a, k_a, v_a)
    _advance(z, lam, b, out, current, tau, z_new)
    z[:] = z_new
    return tau, 0.0, True


@numba.njit(cache=True)
def _queue_edge(queue, head, tail, t):
    """Put an fdiv edge at t behind those pending; return the new tail."""
    if tail - head >= QUEUE:
        raise ValueError("more fdiv edges pending than the queue holds")
    queue[tail % QUEUE] = t
    return tail + 1


@numba.njit(cache=True)
def _run(cycles, period, ndiv, pump_up, pump_down, leakage, reset_pulse, down_extra, divider_delay,
         lam, b, out, z_start, phase_start, crossings_start, grid_frequency, grid_slope,
         shift, max_step, t_stop,
         time, error, vtune, frequency, up_offset, up_width, down_offset, down_width):
    z = z_start.copy()
    z_new = np.empty_like(z)
    phase = phase_start
    crossings = crossings_start
    t = -0.5 * period
    infinity = np.inf

    # detector state
    k = 0
    up = False
    down = False
    up_start = 0.0
    down_start = 0.0
    last_reference = 0.0
    t_reset = infinity
    t_up_off = infinity
    t_down_off = infinity
    pending = np.full(QUEUE, infinity)
    head = 0
    tail = 0

    while True:
        t_reference = k * period + shift[k] if k < cycles else infinity
        t_divider = pending[head % QUEUE] if head < tail else infinity
        t_next = min(t_reference, t_divider, t_up_off, t_down_off, t + max_step, t_stop)

        current = leakage
        if up:
            current += pump_up
        if down:
            current -= pump_down

        # interval up to the next event, or the count of ndiv first
        moved, phase, counted = _step(z, lam, b, out, current, t_next - t, z_new, phase, ndiv,
                                      grid_frequency, grid_slope, 0.0)
        if counted:
            t += moved
            crossings += 1
            tail = _queue_edge(pending, head, tail, t + divider_delay)
            continue

        t = t_next
        if t >= t_stop:
            break

        # detector events
        if t == t_up_off:
            up_offset[k - 1] = up_start - last_reference
            up_width[k - 1] = t - up_start
            up = False
            t_up_off = infinity
        if t == t_down_off:
            down_offset[k - 1] = down_start - last_reference
            down_width[k - 1] = t - down_start
            down = False
            t_down_off = infinity
        if t_up_off == infinity and t_down_off == infinity:
            t_reset = infinity
        if t == t_reference:
            f_now, _ = _tangent(_vtune(z, out), grid_frequency, grid_slope, 0.0)
            time[k] = t
            vtune[k] = _vtune(z, out)
            frequency[k] = f_now
            error[k] = ((k - crossings + 1) * ndiv - phase) / f_now + divider_delay
            if not up:
                up = True
                up_start = t
            last_reference = t
            k += 1
        if t == t_divider:
            head += 1
            if not down:
                down = True
                down_start = t
        if up and down and t_reset == infinity:
            t_reset = t + reset_pulse
            t_up_off = t_reset + max(-down_extra, 0.0)
            t_down_off = t_reset + max(down_extra, 0.0)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Trace:
    """One row a reference cycle, sampled at the reference edge."""

    time: np.ndarray            # s
    error: np.ndarray           # s, fdiv edge minus reference edge
    vtune: np.ndarray           # V
    frequency: np.ndarray       # Hz, output
    up_offset: np.ndarray       # s, from the reference edge, pulse pair closed in the cycle
    up_width: np.ndarray        # s
    down_offset: np.ndarray     # s
    down_width: np.ndarray      # s
    period: float               # s

    @property
    def slips(self):
        """Whole reference periods, rounded, that fdiv has gained (negative) or lost."""
        return np.round(self.error / self.period).astype(int)

    @property
    def wrapped_error(self):
        """Error within half a period, as the detector sees it."""
        return self.error - self.slips * self.period


def _modes(p):
    a, inputs = filter_state_space(p)
    lam, vectors = np.linalg.eig(a)
    if np.max(np.abs(lam.imag)) > 1e-9 * np.max(np.abs(lam)):
        raise ModelError("filter modes are not real; check R and C")
    lam, vectors = lam.real, vectors.real
    inverse = np.linalg.inv(vectors)
    return lam, inverse @ inputs[:, 0], vectors[2].copy(), inverse


def _start_state(inverse, vtune_start, filter_start):
    """Modes of a filter at rest at vtune_start, or at the node voltages (vcp, R1 node, vtune)."""
    if filter_start is None:
        return inverse @ np.full(3, float(vtune_start))
    nodes = np.asarray(filter_start, dtype=float)
    if nodes.shape != (3,) or not np.all(np.isfinite(nodes)):
        raise ModelError(f"filter_start must hold three finite voltages (vcp, R1 node, vtune), not {filter_start!r}")
    return inverse @ nodes


def simulate(p, cycles, reference_shift=None, initial_error=0.0, vtune_start=None, max_step_share=0.125,
             filter_start=None):
    """Run the loop for whole reference cycles from a filter at rest at vtune_start, or in filter_start."""
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ModelError(f"cycles must be a whole number of 1 or more, not {cycles!r}")
    period = p.period
    shift = np.zeros(cycles) if reference_shift is None else np.asarray(reference_shift, dtype=float)
    if shift.shape != (cycles,) or not np.all(np.isfinite(shift)):
        raise ModelError(f"reference_shift must hold {cycles} finite values")
    if abs(shift[0]) >= 0.5 * period or np.any(np.diff(shift) <= -period):
        raise ModelError("reference_shift must keep the reference edges in order after the start")
    if not (math.isfinite(initial_error) and abs(initial_error) < 0.5 * period):
        raise ModelError("initial_error must lie within half a reference period")

    curve = p.curve
    start = p.lock_vtune() if vtune_start is None else float(vtune_start)
    if not math.isfinite(start):
        raise ModelError(f"vtune_start is not finite ({vtune_start})")
    lam, b, out, inverse = _modes(p)
    z_start = _start_state(inverse, start, filter_start)
    if filter_start is not None:
        start = float(filter_start[2])

    # place the first crossing so that fdiv comes initial_error after the first reference edge
    lead = 0.5 * period + shift[0] + initial_error - p.divider_delay
    if lead <= 0:
        raise ModelError("divider_delay and initial_error put the first fdiv edge before the run")
    count = lead * float(curve.frequency_at(start))
    whole = math.ceil(count / p.divide_ratio)
    crossings_start = 1 - whole
    phase_start = whole * p.divide_ratio - count

    grid = np.arange(GRID_START, GRID_STOP + 0.5 * GRID_STEP, GRID_STEP)
    grid_frequency = np.asarray(curve.frequency_at(grid), dtype=float)
    grid_slope = np.asarray(curve.slope(grid), dtype=float)

    rows = [np.full(cycles, np.nan) for _ in range(8)]
    _run(cycles, period, p.divide_ratio, p.pump_up, p.pump_down, p.leakage, p.reset_pulse,
         p.down_extra, p.divider_delay, lam, b, out, z_start, phase_start, crossings_start,
         grid_frequency, grid_slope, shift, max_step_share * period,
         (cycles - 0.5) * period + shift[-1], *rows)
    return Trace(*rows, period=period)


def vtune_between(p, trace, vtune_start, times, filter_start=None):
    """vtune at the given times (s), from a filter at rest at vtune_start half a period before the run.

    The pump pulses come from the trace, which keeps only the pairs closed in
    the run. A time that a pair left open could reach fails, because that
    pulse would be missed.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise ModelError("times must be a non-empty list of finite values")
    start = -0.5 * trace.period
    if np.any(times < start) or np.any(np.diff(times) < 0):
        raise ModelError("times must rise and lie after the start of the run")
    closed = np.isfinite(trace.up_width) & np.isfinite(trace.down_width)
    if np.any(~closed & (trace.time - 0.5 * trace.period < times[-1])):
        raise ModelError("a time lies after a pulse pair that the run left open")

    # pump current changes at each pulse edge
    edges = [(start, 0.0)]
    for k in np.nonzero(closed)[0]:
        for offset, width, current in ((trace.up_offset[k], trace.up_width[k], p.pump_up),
                                       (trace.down_offset[k], trace.down_width[k], -p.pump_down)):
            edges.append((trace.time[k] + offset, current))
            edges.append((trace.time[k] + offset + width, -current))
    edges.sort()

    lam, b, out, inverse = _modes(p)
    z = _start_state(inverse, vtune_start, filter_start)
    z_new = np.empty_like(z)
    t, current = start, p.leakage
    values = np.empty(times.size)
    k = 0
    for when, change in edges[1:] + [(np.inf, 0.0)]:
        while k < times.size and times[k] <= when:
            _advance(z, lam, b, out, current, times[k] - t, z_new)
            values[k] = _vtune(z_new, out)
            k += 1
        if k == times.size:
            break
        _advance(z, lam, b, out, current, when - t, z_new)
        z[:] = z_new
        t, current = when, current + change
    return values


def _after_lead(p, shift, lead):
    """Run with the given reference shift; rows from cycle lead on."""
    trace = simulate(p, len(shift), reference_shift=shift)
    rows = {name: value[lead:] for name, value in vars(trace).items() if name != "period"}
    rows["time"] = rows["time"] - rows["time"][0]
    return Trace(**rows, period=trace.period)


def phase_shift(step, cycles):
    """Reference delay (s) of each cycle for a phase step of step seconds at cycle 0."""
    return np.full(cycles, float(step))


def frequency_shift(p, step, cycles):
    """Reference delay (s) of each cycle for a frequency step of step Hz at cycle 0."""
    return np.arange(cycles) * (1 / (p.reference_frequency + step) - p.period)


def _stepped(shift, lead):
    return np.concatenate((np.zeros(lead), shift))


def phase_step(p, step, cycles=800, lead=16):
    """Reference delayed by step (s) from cycle lead on; rows from the step on."""
    return _after_lead(p, _stepped(phase_shift(step, cycles - lead), lead), lead)


def frequency_step(p, step, cycles=800, lead=16):
    """Reference frequency raised by step (Hz) from cycle lead on; rows from the step on."""
    return _after_lead(p, _stepped(frequency_shift(p, step, cycles - lead), lead), lead)


def lock_transient(p, frequency_error, cycles=1000):
    """Lock from a filter at rest where the oscillator runs frequency_error (Hz) off."""
    start = p.curve.vtune_at(p.target_frequency + frequency_error)
    return simulate(p, cycles, vtune_start=start)


def linear_response(p, kvco, shift):
    """Error of the linear sampled loop to a reference delayed by shift (s) each cycle."""
    transition, kick = to_sampled(p, kvco)
    state = np.zeros(4)
    error = np.empty(len(shift))
    for k, delay in enumerate(shift):
        error[k] = -delay - state[3]
        state = transition @ state + kick * p.pump_current * error[k]
    return p.period * np.arange(len(shift)), error


def linear_phase_step(p, kvco, step, cycles=800):
    return linear_response(p, kvco, phase_shift(step, cycles))
