# ============================================================================
# harness.py      cocotb side of the loop around qd_ctrl
# ============================================================================

from dataclasses import dataclass

import numpy as np
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from quelldrift.cosim.loop import SteppedLoop
from quelldrift.cosim.tank import Tank

REFERENCE_NS = 6.4
CONTROL_NS = 2 * REFERENCE_NS
WAKE_LEAD_NS = 5.4              # wake before the interval it plans
SLOTS = 72                      # fdiv edges a plan can hold
LOCKED_SPAN = 8                 # control periods a wake covers while locked
SETTLED_SPAN = 32               # the same, once vtune and the codes rest, if enabled
SETTLED_MOVE = 1e-3             # V, largest vtune move over a wake that counts as resting
OSCILLATOR_START_NS = 1000.0    # bias_en to a running oscillator
HYSTERESIS = 0.013              # V, window comparator at tt
WINDOW_NS = 128 * CONTROL_NS    # lock detection window

ADDRESS_MODE     = 0x0
ADDRESS_BAND_SET = 0x1
ADDRESS_FINE_SET = 0x2
ADDRESS_STATUS   = 0x3
ADDRESS_BAND     = 0x4
ADDRESS_FINE     = 0x5
ADDRESS_CAUSE    = 0x7

POWER_DOWN, SEARCH, TRACK, FROZEN = range(4)
STATE_SEARCH = 7
STATE_CLOSE  = 8
STATE_TRACK  = 10
STATE_HOLD   = 11


class CosimError(RuntimeError):
    """The harness met a state it cannot model, or the simulator gave garbage."""


def _packed(values):
    """Whole numbers below 2^32 as one integer, 32 bits each, the first lowest."""
    return int.from_bytes(np.asarray(values, dtype="<u4").tobytes(), "little")


# ----------------------------------------------------------------------------
# Monitor word of cosim_top
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Outputs:
    band: int
    fine: int
    q_invert: int
    preset: int
    buf_en: int
    bias_en: int
    lol: int
    lock: int
    state: int
    cause: int

    @classmethod
    def unpack(cls, word):
        return cls(band=word & 0x1F, fine=(word >> 5) & 0xF, q_invert=(word >> 9) & 1,
                   preset=(word >> 10) & 1, buf_en=(word >> 11) & 1, bias_en=(word >> 12) & 1,
                   lol=(word >> 13) & 1, lock=(word >> 14) & 1, state=(word >> 15) & 0xF,
                   cause=(word >> 19) & 0xF)

    @property
    def cal_fail(self):
        return int(self.cause != 0)


# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

class Harness:
    """The loop model stepped against the logic, one wake at a time.

    Each wake falls 5.4 ns before a model interval of two reference periods,
    or of eight clk_ctrl periods while the logic is locked and tracking or
    holding. The outputs read there set that interval's codes, and its fdiv
    edges are planned into the simulator as delays from the wake.
    """

    def __init__(self, dut, parameters, offset=0.0, drift=0.0, temperature=27.0,
                 curve_temperature=27.0):
        self.dut = dut
        self.tank = Tank(parameters, offset=offset, drift=drift, temperature=temperature,
                         curve_temperature=curve_temperature)
        self.loop = SteppedLoop(self.tank)
        self.p = parameters
        self.window = parameters.window
        self.raw_order = 0
        self.reference_on = True
        self.outputs = None
        self.bias_since = None
        self.oscillator_on = False
        self.order = 0
        self.vt_hi = 0
        self.vt_lo = 0
        self.plan = 0
        self.history = []
        self.checks = []
        self.slips = 0
        self.counting_slips = False
        self.slip_base = None
        self.watchers = []
        self.interval_start_ns = None
        self.locked_span = LOCKED_SPAN
        self.settled_span = None
        self.span = 1
        self._span_codes = None
        self._span_vtune = None
        self._words = {}

    # ------------------------------------------------------------------------
    # Time
    # ------------------------------------------------------------------------

    @property
    def now_ns(self):
        return get_sim_time("fs") / 1e6

    async def start(self):
        """Drive every input to rest, then wait for the first wake of the grid."""
        for name in ("order", "vt_hi", "vt_lo", "reg_wr", "plan_count"):
            getattr(self.dut, name).value = 0
        self.dut.ref_on.value = 1
        self.dut.rst_n.value = 1
        self.guard_base = self._guard_count()
        now = get_sim_time("fs")
        control_fs = round(CONTROL_NS * 1e6)
        control = now // control_fs + 1
        wake = control * control_fs - round(WAKE_LEAD_NS * 1e6)
        if wake <= now:
            control += 1
            wake += control_fs
        await Timer(wake - now, unit="fs")
        self.interval_start_ns = control * CONTROL_NS
        self.loop.advance(self.interval_start_ns * 1e-9, 0.0, 0, 16, 8, True, False)

    # ------------------------------------------------------------------------
    # One wake
    # ------------------------------------------------------------------------

    def _guard_count(self):
        return int(self.dut.guard_violations.value)

    def guard_violations(self):
        """Changes of q_invert with buf_en high since the start, out of reset."""
        return self._guard_count() - self.guard_base

    def _span(self, outputs):
        """Control periods up to the next wake: more of them once the codes rest.

        With settled_span set, a wake covers that many periods while the codes
        are those of the last wake and vtune has moved less than SETTLED_MOVE
        since. A code step then reaches the model within settled_span periods,
        and the wakes fall back to locked_span while the loop moves after it.
        """
        if not (self.reference_on and outputs is not None and outputs.lock
                and outputs.state in (STATE_TRACK, STATE_HOLD)):
            self._span_codes = None
            return 1
        codes = (outputs.band, outputs.fine)
        vtune = self.loop.vtune
        resting = self.settled_span is not None and codes == self._span_codes \
            and abs(vtune - self._span_vtune) < SETTLED_MOVE
        self._span_codes, self._span_vtune = codes, vtune
        return self.settled_span if resting else self.locked_span

    async def step(self):
        word = self.dut.monitor.value
        outputs = self._words.get(str(word))
        if outputs is None:
            outputs = Outputs.unpack(int(word)) if word.is_resolvable else None
            self._words[str(word)] = outputs
        if outputs != self.outputs:
            self.history.append((self.now_ns, outputs))
        self.outputs = outputs
        now = self.now_ns
        span = self.span = self._span(outputs)
        start_ns = self.interval_start_ns
        stop_ns = start_ns + span * CONTROL_NS

        # oscillator and its order flop
        bias = outputs is not None and outputs.bias_en
        if not bias:
            self.bias_since = None
            self.oscillator_on = False
        elif self.bias_since is None:
            self.bias_since = now
        elif now - self.bias_since >= OSCILLATOR_START_NS:
            self.oscillator_on = True
        buffers = self.oscillator_on and outputs.buf_en
        if buffers:
            self._drive("order", self.raw_order ^ outputs.q_invert)

        # model interval
        references = 2 * span if self.reference_on else 0
        band = outputs.band if outputs is not None else 16
        fine = outputs.fine if outputs is not None else 8
        preset = outputs is None or bool(outputs.preset)
        edges, rows = self.loop.advance(stop_ns * 1e-9, start_ns * 1e-9, references, band, fine,
                                        preset, self.oscillator_on)
        if len(rows):
            self._rows(rows, preset)

        # window comparator
        vtune = self.loop.vtune
        low, high = self.window
        if vtune > high:
            self._drive("vt_hi", 1)
        elif vtune < high - HYSTERESIS:
            self._drive("vt_hi", 0)
        if vtune < low:
            self._drive("vt_lo", 1)
        elif vtune > low + HYSTERESIS:
            self._drive("vt_lo", 0)

        if buffers and len(edges):
            self._plan(edges, now)

        for watcher in self.watchers:
            watcher(self)
        self.interval_start_ns = stop_ns
        await Timer(round(span * CONTROL_NS * 1e6), unit="fs")

    def _drive(self, name, value):
        if getattr(self, name) != value:
            setattr(self, name, value)
            getattr(self.dut, name).value = value

    def _plan(self, edges, now_ns):
        if len(edges) > SLOTS:
            raise CosimError(f"{len(edges)} fdiv edges in one interval at {now_ns:.1f} ns")
        delay = np.rint(edges[:, 0] * 1e15 - now_ns * 1e6)
        fall = delay + np.rint(0.5 * self.p.divide_ratio / edges[:, 1] * 1e15)
        if delay.min() <= 0 or fall.max() >= 1 << 32:
            raise CosimError(f"an fdiv edge {delay.min():.0f} fs from the wake cannot be planned")
        self.dut.plan_count.value = len(edges)
        self.dut.plan_rise.value = _packed(delay)
        self.dut.plan_fall.value = _packed(fall)
        self.plan ^= 1
        self.dut.plan.value = self.plan

    def _rows(self, rows, preset):
        if preset or not self.counting_slips:
            return
        whole = np.rint(rows[:, 1] / self.p.period)
        if self.slip_base is None:
            self.slip_base = whole[0]
        self.slips += int(abs(whole[0] - self.slip_base) + np.abs(whole[1:] - whole[:-1]).sum())
        self.slip_base = whole[-1]

    def count_slips(self, on=True):
        """Count whole-period steps of the model's error from the next edge on."""
        self.counting_slips = on
        self.slip_base = None

    # ------------------------------------------------------------------------
    # Case helpers
    # ------------------------------------------------------------------------

    def check(self, name, ok, detail):
        self.checks.append((name, bool(ok), detail))

    async def run_ns(self, duration):
        stop = self.now_ns + duration
        while self.now_ns < stop - 1e-6:
            await self.step()

    async def run_until(self, condition, limit_ns):
        """Step until condition(outputs) holds; return the time or None."""
        stop = self.now_ns + limit_ns
        while self.now_ns < stop:
            await self.step()
            if self.outputs is not None and condition(self.outputs):
                return self.now_ns
        return None

    async def reset(self):
        self.dut.rst_n.value = 0
        await self.run_ns(200.0)
        self.dut.rst_n.value = 1
        released = self.now_ns
        await self.run_ns(4 * CONTROL_NS)
        return released

    async def write(self, address, data):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_wr.value = 1
        await self.step()
        self.dut.reg_wr.value = 0
        await self.step()

    async def read(self, address):
        self.dut.reg_addr.value = address
        await self.step()
        value = self.dut.reg_rdata.value
        if not value.is_resolvable:
            raise CosimError(f"register 0x{address:x} read {value}")
        return int(value)

    def set_reference(self, on):
        self.reference_on = on
        self.dut.ref_on.value = int(on)

    def first(self, predicate, since_ns=0.0):
        """First time from since_ns at which the outputs satisfy predicate, or None."""
        state = None
        for time, outputs in self.history:
            if time > since_ns:
                if state is not None and predicate(state):
                    return since_ns
                break
            state = outputs
        else:
            if state is not None and predicate(state):
                return since_ns
        for time, outputs in self.history:
            if time > since_ns and outputs is not None and predicate(outputs):
                return time
        return None
