# ============================================================================
# loop.py      Loop model stepped between reference edges
# ============================================================================

import math

import numba
import numpy as np

from quelldrift.cosim.tank import Tank
from quelldrift.model import ModelError
from quelldrift.model.sampled import QUEUE, _modes, _queue_edge, _step, _tangent, _vtune

EDGES            = 80           # fdiv edges or reference rows a call can return
RAIL_LOW         = 0.1          # V, pump compliance on vcp
RAIL_HIGH        = 1.1          # V

# clock array
TIME, PHASE, UP, DOWN, DOWN_START, RESET_AT, REFERENCES, CROSSINGS, HEAD, TAIL = range(10)


# ----------------------------------------------------------------------------
# Kernel
# ----------------------------------------------------------------------------
# The same event loop as the model's own kernel, resumable between calls. The
# model has no pump compliance, so a stopped reference or a tank beyond its
# bank would pump vtune without bound. Here the pump stops at RAIL_LOW and
# RAIL_HIGH on vcp, and vcp is held there. Rows hold, for each reference edge,
# its time, the time error, vtune and the frequency.

@numba.njit(cache=True)
def _clamp(z, vcp_out, vcp_in, low, high):
    vcp = 0.0
    for i in range(z.size):
        vcp += vcp_out[i] * z[i]
    if vcp < low or vcp > high:
        target = low if vcp < low else high
        for i in range(z.size):
            z[i] += vcp_in[i] * (target - vcp)
    return vcp


@numba.njit(cache=True)
def _interval(z, clock, queue, modes, grid, constants, edges, rows):
    lam = modes[0]
    b = modes[1]
    out = modes[2]
    vcp_out = modes[3]
    vcp_in = modes[4]
    grid_frequency = grid[0]
    grid_slope = grid[1]
    (first_reference, reference_count, period, t_stop, ndiv, pump_up, pump_down, leakage,
     reset_pulse, divider_delay, pump_setting, max_step, extra) = constants[:13]
    pump_on = pump_setting > 0.5
    z_new = np.empty_like(z)
    infinity = np.inf
    t = clock[TIME]
    phase = clock[PHASE]
    up = clock[UP] > 0.5
    down = clock[DOWN] > 0.5
    down_start = clock[DOWN_START]
    t_reset = clock[RESET_AT]
    head = int(clock[HEAD])
    tail = int(clock[TAIL])
    edge_count = 0
    row_count = 0
    next_reference = 0

    while True:
        t_reference = first_reference + next_reference * period \
            if next_reference < reference_count else infinity
        t_divider = queue[head % QUEUE] if head < tail else infinity
        t_next = min(t_reference, t_divider, t_reset, t + max_step, t_stop)

        vcp = 0.0
        for i in range(z.size):
            vcp += vcp_out[i] * z[i]
        current = 0.0
        if pump_on:
            current = leakage
            if up:
                current += pump_up
            if down:
                current -= pump_down
            if (current > 0.0 and vcp >= RAIL_HIGH) or (current < 0.0 and vcp <= RAIL_LOW):
                current = 0.0

        # interval up to the next event, or the count of ndiv first
        moved, phase, counted = _step(z, lam, b, out, current, t_next - t, z_new, phase, ndiv,
                                      grid_frequency, grid_slope, extra)
        _clamp(z, vcp_out, vcp_in, RAIL_LOW, RAIL_HIGH)
        if counted:
            t += moved
            clock[CROSSINGS] += 1.0
            tail = _queue_edge(queue, head, tail, t + divider_delay)
            continue

        t = t_next
        if t >= t_stop:
            break

        # detector events
        if t == t_reset:
            up = False
            down = False
            t_reset = infinity
        if t == t_reference:
            f_now, _ = _tangent(_vtune(z, out), grid_frequency, grid_slope, extra)
            if row_count >= rows.shape[0]:
                raise ValueError("more reference edges in one call than the buffer holds")
            rows[row_count, 0] = t
            rows[row_count, 1] = ((clock[REFERENCES] - clock[CROSSINGS] + 1.0) * ndiv - phase) / f_now \
                + divider_delay
            rows[row_count, 2] = _vtune(z, out)
            rows[row_count, 3] = f_now
            row_count += 1
            clock[REFERENCES] += 1.0
            up = True
            next_reference += 1
        if t == t_divider:
            head += 1
            if edge_count >= edges.shape[0]:
                raise ValueError("more fdiv edges in one call than the buffer holds")
            f_now, _ = _tangent(_vtune(z, out), grid_frequency, grid_slope, extra)
            edges[edge_count, 0] = t
            edges[edge_count, 1] = f_now
            edge_count += 1
            if not down:
                down = True
                down_start = t
        if up and down and t_reset == infinity:
            t_reset = t + reset_pulse

    clock[TIME] = t
    clock[PHASE] = phase
    clock[UP] = 1.0 if up else 0.0
    clock[DOWN] = 1.0 if down else 0.0
    clock[DOWN_START] = down_start
    clock[RESET_AT] = t_reset
    clock[HEAD] = head
    clock[TAIL] = tail
    return edge_count, row_count


# ----------------------------------------------------------------------------
# Stepped loop
# ----------------------------------------------------------------------------

class SteppedLoop:
    """The sampled loop advanced interval by interval under the logic's codes.

    With preset asserted the filter rests at vmid and the pump is off. With
    the oscillator stopped no edge comes, and its divider starts from zero.
    """

    def __init__(self, tank, max_step_share=0.125):
        if not isinstance(tank, Tank):
            raise ModelError("SteppedLoop needs a Tank")
        self.tank = tank
        p = tank.parameters
        if p.down_extra != 0:
            raise ModelError("SteppedLoop has one reset pulse for up and dn, so down_extra must be 0")
        self.p = p
        lam, b, out, inverse = _modes(p)
        vectors = np.linalg.inv(inverse)
        self.modes = np.ascontiguousarray(np.vstack([lam, b, out, vectors[0], inverse[:, 0]]))
        self.out = out
        self.vcp_out = vectors[0].copy()
        self.rest = inverse @ np.full(3, tank.vmid)
        self.z = self.rest.copy()
        self.clock = np.zeros(10)
        self.clock[RESET_AT] = math.inf
        self.queue = np.full(QUEUE, math.inf)
        self.edges = np.zeros((EDGES, 2))
        self.rows = np.zeros((EDGES, 4))
        self.constants = np.array([0.0, 0.0, p.period, 0.0, p.divide_ratio, p.pump_up, p.pump_down,
                                   p.leakage, p.reset_pulse, p.divider_delay, 0.0,
                                   max_step_share * p.period, 0.0])
        self.grids = {}
        self.running = False

    @property
    def time(self):
        return self.clock[TIME]

    @property
    def vtune(self):
        return float(self.out @ self.z)

    @property
    def vcp(self):
        return float(self.vcp_out @ self.z)

    def frequency(self, band, fine):
        return self.tank.frequency(band, fine, self.vtune)

    def _stop_oscillator(self, t_stop):
        self.clock[:] = 0.0
        self.clock[TIME] = t_stop
        self.clock[RESET_AT] = math.inf
        self.queue[:] = math.inf
        self.running = False

    def slip(self):
        """Take one fdiv edge away, as a divider that misses a count of N."""
        self.clock[PHASE] -= self.p.divide_ratio

    def advance(self, t_stop, first_reference, references, band, fine, preset, running):
        """Run to t_stop with references edges one period apart from first_reference.

        Returns the fdiv edges (time, frequency) and one row a reference edge
        (time, error, vtune, frequency).
        """
        if references and not self.time <= first_reference < t_stop:
            raise ModelError("reference edges must fall inside the interval")
        if not running:
            self._stop_oscillator(t_stop)
            if preset:
                self.z[:] = self.rest
            return self.edges[:0], self.rows[:0]
        if preset:
            self.z[:] = self.rest
            self.clock[UP] = self.clock[DOWN] = 0.0
            self.clock[RESET_AT] = math.inf
        self.running = True
        grid = self.grids.get(band)
        if grid is None:
            grid = self.grids[band] = np.ascontiguousarray(np.vstack(self.tank.band_grid(band)))
        constants = self.constants
        constants[0] = first_reference
        constants[1] = references
        constants[3] = t_stop
        constants[10] = 0.0 if preset else 1.0
        constants[12] = self.tank.extra(band, fine)
        edge_count, row_count = _interval(self.z, self.clock, self.queue, self.modes, grid, constants,
                                          self.edges, self.rows)
        return self.edges[:edge_count], self.rows[:row_count]
