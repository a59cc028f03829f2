# ============================================================================
# cases.py      cocotb cases of qd_ctrl around the loop model
# ============================================================================

import json
import os
from dataclasses import replace

import cocotb

from quelldrift.cosim.harness import (ADDRESS_BAND, ADDRESS_BAND_SET, ADDRESS_CAUSE, ADDRESS_FINE,
                                      ADDRESS_FINE_SET, ADDRESS_MODE, ADDRESS_STATUS, FROZEN,
                                      POWER_DOWN, SEARCH, SETTLED_SPAN, STATE_CLOSE, STATE_SEARCH, TRACK,
                                      WINDOW_NS, Harness)
from quelldrift.cosim.loop import RAIL_HIGH
from quelldrift.cosim.tank import Tank, load_parameters

TARGET_HZ         = 5e9
BEYOND_HZ         = 300e6       # tank beyond the reach of its end band
RESIDUAL_HZ       = 10e6
LOCK_LIMIT_NS     = 40_000.0
CAL_FAIL_LIMIT_NS = 60_000.0
RUN_NS            = 80_000.0
STOP_NS           = 5_000.0

# Pump current share at which the typed-in loop first reads exactly 256 in
# the sixth window after closure, the 8.2 us of settling of the lock-time count.
SETTLE_PUMP_SCALE = 0.015


# ----------------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------------

def _settings():
    path = os.environ.get("QUELLDRIFT_COSIM_SETTINGS")
    if not path:
        return {}
    with open(path) as handle:
        return json.load(handle)


def _parameters():
    path = os.environ.get("QUELLDRIFT_COSIM_PARAMETERS")
    if not path:
        raise RuntimeError("QUELLDRIFT_COSIM_PARAMETERS is not set")
    return load_parameters(path)


def _record(name, bench, figures=None):
    path = os.environ.get("QUELLDRIFT_COSIM_RESULTS")
    if not path:
        raise RuntimeError("QUELLDRIFT_COSIM_RESULTS is not set")
    guard = bench.guard_violations()
    bench.check(f"{name}_q_invert_guard", guard == 0, f"{guard} change(s) of q_invert with buf_en high")
    entry = {"case": name, "checks": bench.checks, "figures": figures or {}}
    with open(path, "a") as handle:
        handle.write(json.dumps(entry) + "\n")


async def _bench(dut, offset=0.0, parameters=None, **tank):
    settings = _settings()
    parameters = parameters or _parameters()
    bench = Harness(dut, parameters, offset=offset, drift=settings.get("drift", 0.0),
                    curve_temperature=settings.get("curve_temperature", 27.0), **tank)
    await bench.start()
    return bench


def _beyond_offset(parameters, high):
    """Tank offset that puts the target 300 MHz beyond the end band's window."""
    tank = Tank(parameters)
    low_v, high_v = parameters.window
    if high:
        return TARGET_HZ + BEYOND_HZ - tank.frequency(0, 8, low_v)
    return TARGET_HZ - BEYOND_HZ - tank.frequency(31, 8, high_v)


def _us(time_ns, origin_ns):
    return "never" if time_ns is None else f"{(time_ns - origin_ns) / 1e3:.2f} us"


async def _lock_start(bench, raw_order, name, limit_ns=LOCK_LIMIT_NS):
    """Reset, wait for lock; return the release time and the lock time."""
    bench.raw_order = raw_order
    released = await bench.reset()
    locked = await bench.run_until(lambda out: out.lock, limit_ns - (bench.now_ns - released))
    bench.check(f"{name}_lock", locked is not None,
                f"lock {_us(locked, released)} after release, band {bench.outputs.band}, "
                f"fine {bench.outputs.fine}")
    return released, locked


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@cocotb.test()
async def good_start(dut):
    """Cold start in track mode with the order corrected, run to 80 us."""
    bench = await _bench(dut)
    released, locked = await _lock_start(bench, 1, "good_start")
    vtune = bench.loop.vtune
    bench.count_slips()
    await bench.run_ns(RUN_NS - (bench.now_ns - released))
    low, high = bench.window
    cal_fail = bench.first(lambda out: out.cal_fail, released)
    bench.check("good_start_no_cal_fail", cal_fail is None, f"cal_fail {_us(cal_fail, released)}")
    bench.check("good_start_vtune_in_window", low <= vtune <= high, f"vtune {vtune:.3f} V at lock")
    bench.check("good_start_held", bench.outputs.lock and not bench.outputs.lol and bench.slips == 0,
                f"lock {bench.outputs.lock}, lol {bench.outputs.lol}, {bench.slips} slips after lock")
    status = await bench.read(ADDRESS_STATUS)
    bench.check("good_start_order", status == 0x09 and bench.order == 0 and bench.outputs.q_invert,
                f"status 0x{status:02x}, order {bench.order}, q_invert {bench.outputs.q_invert}")
    figures = {"lock_us": None if locked is None else (locked - released) / 1e3, "vtune": vtune}
    _record("good_start", bench, figures)


@cocotb.test()
async def slow_settle(dut):
    """Cold start of a loop whose pump is cut until it needs 8 us to settle."""
    parameters = _parameters()
    scale = _settings().get("settle_pump_scale", SETTLE_PUMP_SCALE)
    slow = replace(parameters, pump_up=scale * parameters.pump_up, pump_down=scale * parameters.pump_down)
    bench = await _bench(dut, parameters=slow)
    released, locked = await _lock_start(bench, 1, "slow_settle")
    closed = bench.first(lambda out: out.state >= STATE_CLOSE, released)
    await bench.run_ns(RUN_NS - (bench.now_ns - released))
    cal_fail = bench.first(lambda out: out.cal_fail, released)
    settled = None if locked is None or closed is None else (locked - closed - 4 * WINDOW_NS) / 1e3
    bench.check("slow_settle_no_cal_fail", cal_fail is None,
                f"cal_fail {_us(cal_fail, released)}, first exact window "
                f"{'never' if settled is None else f'{settled:.2f} us'} after closure")
    bench.check("slow_settle_held", bench.outputs.lock and not bench.outputs.lol,
                f"lock {bench.outputs.lock}, lol {bench.outputs.lol} at {RUN_NS / 1e3:.0f} us")
    _record("slow_settle", bench, {"settle_us": settled})


async def _beyond_bank(dut, name, high, mode):
    parameters = _parameters()
    bench = await _bench(dut, offset=_beyond_offset(parameters, high))
    released = await bench.reset()
    if mode != TRACK:
        await bench.write(ADDRESS_MODE, mode)
    await bench.run_ns(CAL_FAIL_LIMIT_NS - (bench.now_ns - released))
    cal_fail = bench.first(lambda out: out.cal_fail, released)
    lock = bench.first(lambda out: out.lock, released)
    bench.check(f"{name}_cal_fail", cal_fail is not None and cal_fail - released <= CAL_FAIL_LIMIT_NS,
                f"cal_fail {_us(cal_fail, released)} after release")
    bench.check(f"{name}_lock_low", lock is None, f"lock {_us(lock, released)}, band {bench.outputs.band}")
    cause = await bench.read(ADDRESS_CAUSE)
    bench.check(f"{name}_cause", cause & 0x1, f"fail_cause 0x{cause:02x}")
    _record(name, bench, {"cal_fail_us": None if cal_fail is None else (cal_fail - released) / 1e3})


@cocotb.test()
async def tank_high_track(dut):
    await _beyond_bank(dut, "tank_high_track", True, TRACK)


@cocotb.test()
async def tank_low_track(dut):
    await _beyond_bank(dut, "tank_low_track", False, TRACK)


@cocotb.test()
async def tank_high_search(dut):
    await _beyond_bank(dut, "tank_high_search", True, SEARCH)


@cocotb.test()
async def tank_low_search(dut):
    await _beyond_bank(dut, "tank_low_search", False, SEARCH)


@cocotb.test()
async def drift_beyond_fine(dut):
    """Tank falling at 2 MHz/us while locked and tracking, until the fine bank ends."""
    bench = await _bench(dut)
    released, locked = await _lock_start(bench, 0, "drift")
    start_fine = bench.outputs.fine
    rate = -2e6 / 1e3               # Hz per ns
    held = {"lost_at": None, "fine_at_loss": None}

    def drift(harness):
        harness.tank.offset += rate * 12.8 * harness.span
        out = harness.outputs
        if held["lost_at"] is None and out is not None and (not out.lock or out.lol):
            held["lost_at"] = harness.now_ns
            held["fine_at_loss"] = out.fine

    bench.watchers.append(drift)
    drift_start = bench.now_ns
    tracker_end = await bench.run_until(lambda out: out.cause & 0x4, 150_000.0)
    bench.watchers.clear()
    fine = bench.outputs.fine
    bench.check("drift_tracker_end", tracker_end is not None and fine == 15,
                f"fail_cause bit 2 {_us(tracker_end, drift_start)} into the drift, "
                f"fine {start_fine} to {fine}")
    lost_fine = held["fine_at_loss"]
    bench.check("drift_followed", lost_fine is None or lost_fine == 15,
                f"lock held to fine 15" if lost_fine is None or lost_fine == 15 else
                f"lock lost at fine {lost_fine}, {_us(held['lost_at'], drift_start)} into the drift")
    _record("drift_beyond_fine", bench,
            {"tracker_end_us": None if tracker_end is None else (tracker_end - drift_start) / 1e3})


@cocotb.test()
async def single_slip(dut):
    """One fdiv edge taken from the divider after lock."""
    bench = await _bench(dut)
    released, locked = await _lock_start(bench, 0, "slip")
    await bench.run_ns(3_000.0)
    bench.count_slips()
    await bench.run_ns(100.0)
    bench.loop.slip()
    slipped = bench.now_ns
    lol = await bench.run_until(lambda out: out.lol, 2 * WINDOW_NS + 500.0)
    bench.check("slip_lol", lol is not None, f"lol {_us(lol, slipped)} after the slip")
    relock = await bench.run_until(lambda out: out.lock, 20_000.0)
    bench.check("slip_relock", relock is not None and bench.slips == 1,
                f"lock back {_us(relock, slipped)} after the slip, {bench.slips} slip in the model")
    _record("single_slip", bench)


@cocotb.test()
async def residual_error(dut):
    """Frozen bank where vtune at its rail leaves the oscillator 10 MHz low."""
    parameters = _parameters()
    tank = Tank(parameters)
    offset = TARGET_HZ - RESIDUAL_HZ - tank.frequency(16, 8, RAIL_HIGH)
    bench = await _bench(dut, offset=offset)
    released = await bench.reset()
    await bench.write(ADDRESS_BAND_SET, 16)
    await bench.write(ADDRESS_FINE_SET, 8)
    await bench.write(ADDRESS_MODE, FROZEN)
    started = bench.now_ns
    await bench.run_ns(CAL_FAIL_LIMIT_NS)
    lock = bench.first(lambda out: out.lock, started)
    error = bench.loop.frequency(16, 8) - TARGET_HZ
    bench.check("residual_frequency", -11e6 < error < -9e6, f"oscillator {error / 1e6:+.2f} MHz off")
    bench.check("residual_lock_low", lock is None, f"lock {_us(lock, started)}")
    cause = await bench.read(ADDRESS_CAUSE)
    bench.check("residual_timeout", cause & 0x2, f"fail_cause 0x{cause:02x}")
    _record("residual_error", bench)


@cocotb.test()
async def reference_stop(dut):
    """Reference stopped for 5 us while locked."""
    bench = await _bench(dut)
    released, locked = await _lock_start(bench, 0, "stop")
    await bench.run_ns(3_000.0)
    bench.set_reference(False)
    stopped = bench.now_ns
    dropped = await bench.run_until(lambda out: not out.lock, 1_000.0)
    bench.check("stop_lock_low", dropped is not None, f"lock low {_us(dropped, stopped)} after the stop")
    await bench.run_ns(stopped + STOP_NS - bench.now_ns)
    bench.check("stop_lol", bench.outputs.lol and not bench.outputs.lock,
                f"lol {bench.outputs.lol}, lock {bench.outputs.lock}, vtune {bench.loop.vtune:.3f} V")
    bench.set_reference(True)
    back = bench.now_ns
    await bench.run_ns(200.0)
    bench.check("stop_lock_low_on_return", not bench.outputs.lock, f"lock {bench.outputs.lock} 200 ns after")
    relock = await bench.run_until(lambda out: out.lock, 40_000.0)
    bench.check("stop_relock", relock is not None and relock >= back + 4 * WINDOW_NS,
                f"lock back {_us(relock, back)} after the reference returned, "
                f"four windows take {4 * WINDOW_NS / 1e3:.2f} us")
    status = await bench.read(ADDRESS_STATUS)
    bench.check("stop_lol_sticky", status & 0x2, f"status 0x{status:02x}")
    await bench.write(ADDRESS_STATUS, 0x02)
    status = await bench.read(ADDRESS_STATUS)
    bench.check("stop_lol_cleared", not status & 0x2 and not bench.outputs.lol, f"status 0x{status:02x}")
    _record("reference_stop", bench)


async def _restart(bench, mode, raw_order, name, power_down):
    """Start again in mode with the given raw order; check I leads Q at lock."""
    if power_down:
        await bench.write(ADDRESS_MODE, POWER_DOWN)
        await bench.run_ns(2_000.0)
        bench.check(f"{name}_power_down", not bench.outputs.bias_en and not bench.outputs.buf_en,
                    f"bias_en {bench.outputs.bias_en}, buf_en {bench.outputs.buf_en}")
    before = bench.outputs.q_invert
    bench.raw_order = raw_order
    await bench.write(ADDRESS_MODE, mode)
    written = bench.now_ns
    locked = await bench.run_until(lambda out: out.lock, LOCK_LIMIT_NS)
    searched = bench.first(lambda out: out.state == STATE_SEARCH, written)
    status = await bench.read(ADDRESS_STATUS)
    ok = locked is not None and bench.order == 0 and bench.outputs.q_invert == raw_order \
        and (status >> 3) & 1 == raw_order
    if mode == FROZEN:
        ok = ok and searched is None
    bench.check(name, ok,
                f"q_invert {before} before, raw {raw_order}, lock {_us(locked, written)}, "
                f"order {bench.order}, q_invert {bench.outputs.q_invert}, status 0x{status:02x}"
                + (f", search {'entered' if searched else 'skipped'}" if mode == FROZEN else ""))


@cocotb.test()
async def power_down_frozen(dut):
    """Track, power-down, frozen bank, with the raw order reversed and not."""
    bench = await _bench(dut)
    await _lock_start(bench, 0, "frozen_first")
    band = await bench.read(ADDRESS_BAND)
    fine = await bench.read(ADDRESS_FINE)
    await bench.write(ADDRESS_BAND_SET, band)
    await bench.write(ADDRESS_FINE_SET, fine)
    await _restart(bench, FROZEN, 1, "frozen_raw_1", True)
    await _restart(bench, FROZEN, 0, "frozen_raw_0", True)
    _record("power_down_frozen", bench)


@cocotb.test()
async def restart_inverted(dut):
    """Restarts of track mode while q_invert is 1, in both raw orders."""
    bench = await _bench(dut)
    await _lock_start(bench, 1, "inverted_first")
    await _restart(bench, TRACK, 0, "inverted_raw_0", False)
    await _restart(bench, TRACK, 1, "inverted_again", False)
    await _restart(bench, TRACK, 1, "inverted_raw_1", False)
    _record("restart_inverted", bench)


# ----------------------------------------------------------------------------
# Figures for the model bench
# ----------------------------------------------------------------------------

@cocotb.test()
async def lock_time(dut):
    """Cold starts in both raw orders; lock time from the release of rst_n."""
    bench = await _bench(dut)
    times = []
    for raw_order in (0, 1):
        released, locked = await _lock_start(bench, raw_order, f"lock_time_raw_{raw_order}",
                                             limit_ns=CAL_FAIL_LIMIT_NS)
        times.append(None if locked is None else (locked - released) / 1e3)
    _record("lock_time", bench, {"lock_us": times})


@cocotb.test()
async def lock_window(dut):
    """Cold starts with the tank offset across one band step; vtune at each lock."""
    parameters = _parameters()
    offsets = _settings().get("offsets", [0.0])
    locks = []
    for offset in offsets:
        bench = await _bench(dut, offset=offset, parameters=parameters)
        released, locked = await _lock_start(bench, 0, f"lock_window_{offset / 1e6:+.1f}MHz",
                                             limit_ns=CAL_FAIL_LIMIT_NS)
        locks.append({"offset": offset, "band": bench.outputs.band, "fine": bench.outputs.fine,
                      "vtune": None if locked is None else bench.loop.vtune})
    _record("lock_window", bench, {"locks": locks})


@cocotb.test()
async def ramp(dut):
    """Cold start at the cold end, then the temperature ramp with the tracker acting."""
    settings = _settings()
    cold, hot = settings.get("ramp_from", -40.0), settings.get("ramp_to", 125.0)
    rate = settings.get("ramp_rate", 10.0) / 1e6        # degree per ns
    bench = await _bench(dut, temperature=cold)
    bench.settled_span = SETTLED_SPAN
    released, locked = await _lock_start(bench, 0, "ramp_start")
    await bench.run_ns(5_000.0)
    bench.count_slips()
    fine_start = bench.outputs.fine
    lol_start = bench.outputs.lol

    def heat(harness):
        harness.tank.temperature = min(hot, harness.tank.temperature + rate * 12.8 * harness.span)

    bench.watchers.append(heat)
    ramp_start = len(bench.history)
    await bench.run_ns((hot - cold) / rate)
    bench.watchers.clear()
    await bench.run_ns(5_000.0)
    ramp_history = bench.history[ramp_start - 1:]
    lol_rises = sum(1 for (_, before), (_, after) in zip(ramp_history, ramp_history[1:])
                    if before is not None and after is not None and after.lol and not before.lol)
    bench.check("ramp_no_cal_fail", not bench.outputs.cal_fail, f"fail_cause 0x{bench.outputs.cause:x}")
    _record("ramp", bench, {"slips": bench.slips if locked is not None else None,
                            "lol_rises": lol_rises + lol_start, "fine_start": fine_start,
                            "fine_end": bench.outputs.fine, "locked": locked is not None})

