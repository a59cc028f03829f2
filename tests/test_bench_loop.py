# ============================================================================
# test_bench_loop.py      Lock decision and oscillator fit of the loop bench
# ============================================================================

import shutil

import numpy as np
import pytest

from quelldrift import measure, spice
from quelldrift.bench import loop, oscfit
from quelldrift.measure import MeasureError

VDD = 1.2


def square(t, edges, width):
    """CMOS-level square wave with 5 ps ramps at the given rising edges."""
    v = np.zeros_like(t)
    for edge in edges:
        v += np.clip((t - edge) / 5e-12, 0, 1) - np.clip((t - edge - width) / 5e-12, 0, 1)
    return VDD * v


def clocks(errors):
    """Reference and fdiv waves whose fdiv edges sit errors away from ref."""
    ref_edges = 1e-9 + loop.TREF * np.arange(len(errors))
    t = np.arange(0, ref_edges[-1] + loop.TREF, 2e-12)
    return t, square(t, ref_edges, loop.TREF / 2), square(t, ref_edges + errors, loop.TREF / 2)


def test_locked_after_decay():
    errors = 1e-9 * np.exp(-np.arange(60) / 8.0)
    t, ref, fdiv = clocks(errors)
    figures = loop.lock_figures(t, ref, fdiv, VDD)
    assert figures["locked"]
    assert figures["ref_edges"] == figures["fdiv_edges"] == loop.LOCK_CYCLES

    # 1 ns * exp(-k/8) falls inside 2% of the period (128 ps) from cycle 17 on
    assert figures["settle_us"] == pytest.approx(17 * loop.TREF * 1e6, rel=1e-3)
    assert figures["error_max_ps"] == pytest.approx(1e3 * np.exp(-40 / 8.0), rel=0.005)


def test_late_and_early_are_signed():
    t, ref, fdiv = clocks(np.full(40, 50e-12))
    assert loop.lock_figures(t, ref, fdiv, VDD)["error_ps"] == pytest.approx(50, abs=1)
    t, ref, fdiv = clocks(np.full(40, -50e-12))
    assert loop.lock_figures(t, ref, fdiv, VDD)["error_ps"] == pytest.approx(-50, abs=1)


def test_error_outside_band_is_not_lock():
    errors = np.full(40, 20e-12)
    errors[-3] = 200e-12
    t, ref, fdiv = clocks(errors)
    assert not loop.lock_figures(t, ref, fdiv, VDD)["locked"]


def test_error_ending_outside_has_no_settling_time():
    errors = np.full(40, 20e-12)
    errors[-1] = 300e-12
    t, ref, fdiv = clocks(errors)
    figures = loop.lock_figures(t, ref, fdiv, VDD)
    assert not figures["locked"]
    assert figures["settle_us"] is None
    assert "settle_time_us" not in loop.settle_figures(dict(figures, vtune_v=0.6))


def test_slipped_count_is_not_lock():
    errors = np.zeros(40)
    t, ref, fdiv = clocks(errors)
    ref_edges = 1e-9 + loop.TREF * np.arange(40)
    extra = square(t, [ref_edges[-5] + loop.TREF / 2 + 0.5e-9], 0.5e-9)
    assert not loop.lock_figures(t, ref, np.maximum(fdiv, extra), VDD)["locked"]


def lock_stop_run(tmp_path, offset, stop=1.5e-6):
    """Reference and fdiv sources offset apart under the settling run's stop, and its end time."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    first = 3e-9
    high = loop.TREF / 2 - 100e-12
    deck = f"""lock stop
vref ref_in 0 pulse(0 {VDD} {first} 100p 100p {high} {loop.TREF})
vdiv fdiv   0 pulse(0 {VDD} {first + offset} 100p 100p {high} {loop.TREF})
vvt  vtune  0 0.6
vup  up     0 0
vdn  dn     0 0
rref ref_in 0 1k
rdiv fdiv   0 1k
{loop.lock_stop({"vdd": VDD}, first, stop)}
wrdata stop.txt v(ref_in) v(fdiv)
.endc
.end
"""
    log = spice.run(deck, tmp_path, "stop", pauses=True)
    t = measure.read_wrdata(tmp_path / "stop.txt")["time"]
    return t[-1], "held = 1.0" in log


def test_settling_run_stops_once_held(tmp_path):
    end, held = lock_stop_run(tmp_path, 50e-12)
    assert held
    assert (loop.HOLD_CYCLES + 1) * loop.TREF < end < 0.6e-6


def test_settling_run_outside_band_runs_to_its_end(tmp_path):
    end, held = lock_stop_run(tmp_path, -200e-12)
    assert not held
    assert end == pytest.approx(1.5e-6)


def test_too_few_edges_fails():
    t, ref, fdiv = clocks(np.zeros(10))
    with pytest.raises(MeasureError):
        loop.lock_figures(t, ref, fdiv, VDD)


# ----------------------------------------------------------------------------
# Oscillator and divider fits
# ----------------------------------------------------------------------------

def oscillation(t, frequency):
    phase = 2 * np.pi * np.cumsum(frequency) * (t[1] - t[0])
    return 0.6 + 0.6 * np.sin(phase), 0.6 - 0.6 * np.sin(phase)


def sweep_table(curve, low=0.35, high=0.77, lag=0.0):
    """The sweep's vtune, and a frequency that follows it lag seconds late."""
    t = np.arange(0, oscfit.SWEEP_STOP, 0.5e-12)
    start, end = oscfit.SWEEP_SPAN
    ramp_start = oscfit.SWEEP_HOLD + oscfit.SWEEP_JUMP
    times = [0, oscfit.SWEEP_HOLD, ramp_start, oscfit.SWEEP_STOP]
    vtune = low + (high - low) * np.interp(t, times, [0.5, 0.5, start, end])
    felt = low + (high - low) * np.interp(t - lag, times, [0.5, 0.5, start, end])
    ip, in_ = oscillation(t, curve(felt))
    return {"time": t, "v(ip)": ip, "v(in)": in_, "v(vtune_core)": vtune,
            "v(vref_lo)": np.full(t.size, low), "v(vref_hi)": np.full(t.size, high)}


def bent(v):
    """Steep low in the window and flat high, as the inversion-mode varactor."""
    return 4.95e9 + 0.2e9 * (1 - np.exp(-(v - 0.35) / 0.1))


def test_sweep_lock_voltage_and_mid_window():
    result = oscfit.measure_sweep(sweep_table(bent))
    v_lock = 0.35 - 0.1 * np.log(1 - 0.05e9 / 0.2e9)
    assert result["v_lock"] == pytest.approx(v_lock, abs=3e-3)
    assert result["f_mid"] == pytest.approx(bent(0.56), rel=2e-4)
    assert result["window"] == pytest.approx((0.35, 0.77))


def test_sweep_lag_is_taken_out():
    # 0.35 ns late on a ramp of 68 mV/ns reads the curve 24 mV high
    straight = lambda v: 5e9 + 100e6 * (v - 0.60)
    late = oscfit.measure_sweep(sweep_table(straight, lag=0.35e-9))
    ramp = 1.2 * 0.42 / (oscfit.SWEEP_STOP - oscfit.SWEEP_HOLD - oscfit.SWEEP_JUMP)
    assert late["lag"] == pytest.approx(0.35e-9 * ramp, rel=0.005)
    assert late["v_lock"] == pytest.approx(0.60, abs=2e-3)
    assert late["f_mid"] == pytest.approx(straight(0.56), rel=1e-5)


def test_sweep_window_read_from_thresholds():
    result = oscfit.measure_sweep(sweep_table(bent, 0.30, 0.90))
    assert result["window"] == pytest.approx((0.30, 0.90))
    assert result["f_mid"] == pytest.approx(bent(0.60), rel=2e-4)


def test_sweep_target_outside_window():
    assert oscfit.measure_sweep(sweep_table(lambda v: 4.9e9 + 0.1e9 * v))["v_lock"] is None
    assert oscfit.measure_sweep(sweep_table(lambda v: 5.1e9 + 0.1e9 * v))["v_lock"] is None

    # crosses the target just beyond the window's high end
    assert oscfit.measure_sweep(sweep_table(lambda v: 5e9 + 0.1e9 * (v - 0.80)))["v_lock"] is None
    assert oscfit.measure_sweep(sweep_table(lambda v: 5e9 + 0.1e9 * (v - 0.75)))["v_lock"] == \
        pytest.approx(0.75, abs=1e-3)


def test_sweep_falling_vtune_fails():
    table = sweep_table(bent)
    table["v(vtune_core)"] = table["v(vtune_core)"][::-1]
    with pytest.raises(MeasureError):
        oscfit.measure_sweep(table)


def test_sweep_swapped_thresholds_fail():
    table = sweep_table(bent)
    table["v(vref_lo)"], table["v(vref_hi)"] = table["v(vref_hi)"], table["v(vref_lo)"]
    with pytest.raises(MeasureError, match="out of order"):
        oscfit.measure_sweep(table)


def divider_table(trigger, slave_at, stage_edges, period=200e-12):
    """clk0 and clk180, the slave turning, and div2 to fdiv rising at stage_edges."""
    t = np.arange(0, 2e-9, 0.5e-12)
    clk0 = square(t, np.arange(trigger % period, 2e-9, period), period / 2)
    clk180 = square(t, np.arange((trigger + period / 2) % period, 2e-9, period), period / 2)
    slave = np.interp(t, [0, slave_at - 5e-12, slave_at + 5e-12, 2e-9], [0.2, 0.2, -0.2, -0.2])
    table = {"time": t, "v(clk0)": clk0, "v(clk180)": clk180,
             "v(xdiv2.sp)": 1.0 + slave / 2, "v(xdiv2.sn)": 1.0 - slave / 2}
    for name, edge in zip(reversed(oscfit.DIVIDER_CHAIN), stage_edges):
        # every stage also rose a whole period of its own earlier
        table[name] = square(t, [edge - 1.5e-9, edge], 0.5e-9)
    return table


HALF_RAMP = 2.5e-12


def test_divider_delays_known_answer():
    # clk180 rises at 0.5 ns, the slave turns 30 ps later, div2 70 ps, fdiv 150 ps after that
    edges = [0.57e-9, 0.61e-9, 0.65e-9, 0.69e-9, 0.72e-9]
    delays = oscfit.divider_delays(divider_table(0.4e-9, 0.53e-9, edges), VDD, 1.9e-9)
    assert delays["div2_delay"] == pytest.approx(70e-12, abs=1e-12)
    assert delays["div16_delay"] == pytest.approx(150e-12, abs=1e-12)
    assert delays["delay"] == pytest.approx(220e-12, abs=1e-12)


def test_divider_delay_past_a_clock_period():
    # a ripple of 550 ps, longer than a div2 period, is traced stage by stage
    edges = [0.57e-9, 0.70e-9, 0.83e-9, 0.96e-9, 1.12e-9]
    delays = oscfit.divider_delays(divider_table(0.4e-9, 0.53e-9, edges), VDD, 1.9e-9)
    assert delays["div16_delay"] == pytest.approx(550e-12, abs=1e-12)
    assert delays["delay"] == pytest.approx(620e-12, abs=1e-12)


def test_divider_edges_after_the_limit_are_left_out():
    edges = [0.57e-9, 0.61e-9, 0.65e-9, 0.69e-9, 0.72e-9]
    with pytest.raises(MeasureError, match="never rose"):
        oscfit.divider_delays(divider_table(0.4e-9, 0.53e-9, edges), VDD, 0.2e-9)


def test_first_fdiv_edge():
    table = divider_table(0.4e-9, 0.53e-9, [0.57e-9, 0.61e-9, 0.65e-9, 0.69e-9, 0.72e-9])
    table["v(fdiv)"] = square(table["time"], [0.72e-9, 1.4e-9], 0.3e-9)
    assert oscfit.first_fdiv(table, VDD) == pytest.approx(0.72e-9 + HALF_RAMP, abs=1e-12)


def test_divider_missing_edges_fail():
    edges = [0.57e-9, 0.61e-9, 0.65e-9, 0.69e-9, 0.72e-9]
    table = divider_table(0.4e-9, 0.53e-9, edges)
    table["v(fdiv)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="fdiv never rose"):
        oscfit.first_fdiv(table, VDD)
    table = divider_table(0.4e-9, 0.53e-9, edges)
    table["v(xdiv16.d4)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="d4"):
        oscfit.divider_delays(table, VDD, 1.9e-9)


def port_table(capacitance, rise, leak=0.0):
    """A port stepped by rise over PORT_STEP, with a ripple and a leak."""
    t = np.arange(0, oscfit.STOP, 0.5e-12)
    v = 0.7 + rise * np.clip((t - oscfit.PORT_STEP[0]) / (oscfit.PORT_STEP[1] - oscfit.PORT_STEP[0]), 0, 1)
    i = capacitance * np.gradient(v, t) + leak + 1e-3 * np.cos(2 * np.pi * 10e9 * t)
    return t, v, i


def test_port_capacitance_known_answer():
    for capacitance, rise in ((0.5e-12, 0.02), (2e-12, -0.02)):
        t, v, i = port_table(capacitance, rise, leak=3e-6)
        assert oscfit.port_capacitance(t, v, i, oscfit.PORT_BEFORE, oscfit.PORT_AFTER) == \
            pytest.approx(capacitance, rel=0.005)


def test_port_that_does_not_move_fails():
    t, v, i = port_table(0.5e-12, 0.0)
    with pytest.raises(MeasureError, match="moved only"):
        oscfit.port_capacitance(t, v, i, oscfit.PORT_BEFORE, oscfit.PORT_AFTER)


def hold_table(f_low, f_high, v_low, v_high, c_vt, c_gate, c_tail):
    t = np.arange(0, oscfit.STOP, 0.5e-12)
    ramp = np.clip((t - oscfit.RAMP[0]) / (oscfit.RAMP[1] - oscfit.RAMP[0]), 0, 1)
    vtune = v_low + (v_high - v_low) * ramp
    ip, in_ = oscillation(t, f_low + (f_high - f_low) * ramp)
    current = np.where((t > oscfit.RAMP[0]) & (t < oscfit.RAMP[1]),
                       c_vt * (v_high - v_low) / (oscfit.RAMP[1] - oscfit.RAMP[0]), 0.0)
    _, v_gate, i_gate = port_table(c_gate, -0.02)
    _, v_tail, i_tail = port_table(c_tail, -0.02)
    return {"time": t, "v(ip)": ip, "v(in)": in_, "v(vtune_core)": vtune, "i(vmtune)": current,
            "v(vg_core)": v_gate, "i(vmvg)": i_gate, "v(vbn_div)": v_tail, "i(vmvbn)": i_tail}


def test_hold_fit_known_answer():
    table = hold_table(4.99e9, 5.01e9, 0.55, 0.59, 0.4e-12, 1.5e-12, 0.45e-12)
    result = oscfit.measure_hold(table)
    assert result["f0"] == pytest.approx(5.0e9, rel=1e-4)
    assert result["v0"] == pytest.approx(0.57, abs=1e-4)
    assert result["kvco"] == pytest.approx(500e6, rel=0.005)
    assert result["v_lock"] == pytest.approx(0.57, abs=1e-3)
    assert result["cvt"] == pytest.approx(0.4e-12, rel=0.01)
    assert result["cvg"] == pytest.approx(1.5e-12, rel=0.005)
    assert result["ctail"] == pytest.approx(0.45e-12, rel=0.005)


def test_hold_fit_lock_voltage_off_centre():
    result = oscfit.measure_hold(hold_table(4.97e9, 4.99e9, 0.55, 0.59, 0.4e-12, 1e-12, 1e-12))
    # 20 MHz short of the target at 0.57 V, at 500 MHz/V
    assert result["v_lock"] == pytest.approx(0.57 + 0.04, abs=1e-3)


def test_hold_fit_falling_frequency_fails():
    with pytest.raises(MeasureError, match="falls"):
        oscfit.measure_hold(hold_table(5.01e9, 4.99e9, 0.55, 0.59, 0.4e-12, 1e-12, 1e-12))
    with pytest.raises(MeasureError, match="did not rise"):
        oscfit.measure_hold(hold_table(4.99e9, 5.01e9, 0.59, 0.55, 0.4e-12, 1e-12, 1e-12))


def test_settled_level_of_a_decay():
    t = np.arange(0, 12e-9, 2e-12)
    rising = 0.7167 - 0.006 * np.exp(-t / 5.5e-9)
    falling = 0.7167 + 0.006 * np.exp(-t / 2.0e-9)
    level, shortfall = oscfit.settled_level(t, rising)
    assert level == pytest.approx(0.7167, abs=2e-5)
    assert shortfall == pytest.approx(0.006, rel=0.005)
    level, shortfall = oscfit.settled_level(t, falling)
    assert level == pytest.approx(0.7167, abs=2e-5)
    assert shortfall == pytest.approx(-0.006, rel=0.005)


def test_settled_level_without_a_decay():
    t = np.arange(0, 12e-9, 2e-12)
    assert oscfit.settled_level(t, np.full(t.size, 0.71)) == (pytest.approx(0.71), 0.0)
    growing = 0.71 + 1e-3 * np.exp(t / 5e-9)
    last = np.mean(growing[t >= oscfit.GATE_WINDOWS[2]])
    assert oscfit.settled_level(t, growing) == (pytest.approx(last, rel=1e-4), 0.0)


def test_gate_start_lands_on_the_running_level():
    t = np.arange(0, 12e-9, 2e-12)
    vg = 0.7167 - 0.0078 * np.exp(-t / 5.7e-9)
    vg[0] = 0.7169
    levels = oscfit.gate_levels({"time": t, "v(vg_core)": vg})
    assert levels["vg_op"] == 0.7169
    assert levels["vg_settled"] == pytest.approx(0.7167, abs=2e-5)
    assert levels["vg_start"] == pytest.approx(0.7169 + 0.0078, abs=2e-4)


def test_settled_level_needs_its_windows():
    t = np.arange(0, 8e-9, 2e-12)
    with pytest.raises(MeasureError):
        oscfit.settled_level(t, np.full(t.size, 0.71))
    with pytest.raises(MeasureError, match="three windows"):
        oscfit.settled_level(t, np.full(t.size, 0.71), (1e-9, 2e-9, 3e-9))


def test_gate_start():
    assert oscfit.gate_start(0.71672, "xq.") == ".ic v(xq.vg)=0.71672"
    assert not oscfit.gate_start(None).startswith(".ic")


def test_divider_state_names_every_stage():
    lines = oscfit.divider_state({"vdd": VDD}, "xq.")
    assert all(line.startswith((".ic ", "ihold_")) for line in lines.splitlines())
    assert "ihold_sn xq.xdiv2.sn 0 pwl(" in lines
    assert "v(xq.xdiv2.sp)=1.2" in lines and "v(xq.xdiv2.sn)=0.8" in lines
    assert "v(xq.xdiv16.t4)=1.2" in lines and "v(xq.xdiv16.q16)=0" in lines


def test_code_lines():
    lines = oscfit.code_sources({"vdd": VDD}, band=29, fine=8).splitlines()
    high = [line.split()[0] for line in lines if line.startswith("v") and line.split()[-1] == str(VDD)]
    assert high == ["vband0", "vband1"] + [f"vfine{k}" for k in range(7)]


def transistor_table(fdiv_offset, up_width, dn_width, vtune_end, drop_clk=False):
    ref_edges = 2e-9 + loop.TREF * np.arange(11)
    t = np.arange(0, ref_edges[-1] + loop.TREF / 4, 2e-12)
    clk_edges = ref_edges[0] + fdiv_offset + loop.TREF / 32 * np.arange(-5, 32 * 10 + 5)
    if drop_clk:
        clk_edges = np.delete(clk_edges, 100)
    return {
        "time": t,
        "v(ref_in)": square(t, ref_edges, loop.TREF / 2),
        "v(fdiv)": square(t, ref_edges + fdiv_offset, loop.TREF / 2),
        "v(clk0)": square(t, clk_edges, loop.TREF / 64),
        "v(xq.up)": square(t, ref_edges, up_width),
        "v(xq.dn)": square(t, ref_edges, dn_width),
        "v(xq.vtune)": np.linspace(0.6, vtune_end, t.size),
        "v(xq.vcp)": np.linspace(0.61, vtune_end + 0.01, t.size),
        "v(xq.xfilter.rz)": np.linspace(0.62, vtune_end + 0.02, t.size),
        "i(vdd)": np.full(t.size, -10e-3),
        "i(vosc)": np.full(t.size, -5e-3),
    }


CORNER = {"vdd": VDD, "vosc": 0.4}


def test_transistor_run_early_fdiv():
    figures = loop.transistor_figures(transistor_table(-50e-12, 10e-12, 60e-12, 0.59), CORNER, 10)
    assert figures["tr_count_ok"] == 1
    # vtune falls 10 mV over the whole table, of which ten periods fall between the windows
    span = 2e-9 + 10.25 * loop.TREF
    assert figures["tr_vtune_step_mv"] == pytest.approx(-10 * 10 * loop.TREF / span, rel=0.01)
    assert figures["tr_clk0_per_fdiv"] == 32
    assert figures["tr_first_error_ps"] == pytest.approx(-50, abs=1)
    assert figures["tr_net_pulse_ps"] == pytest.approx(-50 * 10, rel=0.01)
    assert figures["tr_correction_ok"] == 1
    assert figures["analog_power_mw"] == pytest.approx(1.2 * 10 + 0.4 * 5, rel=1e-6)
    assert "power_mw" not in figures


def test_transistor_run_wrong_sign():
    # fdiv late asks for up, so more dn and a falling vtune are wrong
    figures = loop.transistor_figures(transistor_table(50e-12, 10e-12, 60e-12, 0.59), CORNER, 10)
    assert figures["tr_correction_ok"] == 0
    figures = loop.transistor_figures(transistor_table(50e-12, 60e-12, 10e-12, 0.61), CORNER, 10)
    assert figures["tr_correction_ok"] == 1


def test_transistor_run_miscount():
    figures = loop.transistor_figures(transistor_table(-50e-12, 10e-12, 60e-12, 0.59, drop_clk=True),
                                      CORNER, 10)
    assert figures["tr_count_ok"] == 0
    assert loop.transistor_figures(transistor_table(-50e-12, 10e-12, 60e-12, 0.59), CORNER, 9)[
        "tr_count_ok"] == 0


def test_transistor_run_missing_column():
    table = transistor_table(-50e-12, 10e-12, 60e-12, 0.59)
    del table["v(xq.dn)"]
    with pytest.raises(KeyError):
        loop.transistor_figures(table, CORNER, 10)


def test_phase_step_both_directions():
    cycles = np.arange(11)
    assert loop.phase_step(-64e-12 + 3e-12 * cycles) == pytest.approx(3e-12, rel=1e-9)
    assert loop.phase_step(64e-12 - 5e-12 * cycles) == pytest.approx(-5e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        loop.phase_step([1e-12])


def test_transistor_run_phase_step():
    table = transistor_table(-50e-12, 10e-12, 60e-12, 0.59)
    ref_edges = 2e-9 + loop.TREF * np.arange(11)
    table["v(fdiv)"] = square(table["time"], ref_edges - 50e-12 + 4e-12 * np.arange(11), loop.TREF / 2)
    figures = loop.transistor_figures(table, CORNER, 10)
    assert figures["tr_phase_step_ps"] == pytest.approx(4, abs=0.05)
    assert figures["tr_first_error_ps"] == pytest.approx(-50, abs=0.5)


def test_transistor_run_late_window():
    table = transistor_table(-50e-12, 10e-12, 60e-12, 0.59)
    ref_edges = 2e-9 + loop.TREF * np.arange(11)
    table["v(fdiv)"] = square(table["time"], ref_edges - 50e-12 + 4e-12 * np.arange(11) ** 2, loop.TREF / 2)
    figures = loop.transistor_figures(table, CORNER, 10)
    start = ref_edges[loop.COMPARE_FROM] - loop.TREF / 2
    share = start / table["time"][-1]
    assert figures["tr_late_ref_edges"] == 11 - loop.COMPARE_FROM
    assert figures["tr_late_first_error_ps"] == pytest.approx(-50 + 4 * loop.COMPARE_FROM ** 2, abs=0.5)
    late = np.arange(loop.COMPARE_FROM, 11)
    assert figures["tr_late_phase_step_ps"] == pytest.approx(np.polyfit(late, 4.0 * late ** 2, 1)[0], abs=0.1)
    assert figures["tr_late_net_pulse_ps"] == pytest.approx(-50 * (10 - loop.COMPARE_FROM), rel=0.01)
    assert figures["tr_late_vtune_v"] == pytest.approx(0.6 - 0.01 * share, abs=1e-4)
    assert figures["tr_late_vcp_v"] == pytest.approx(0.61 - 0.01 * share, abs=1e-4)
    assert figures["tr_late_r1_node_v"] == pytest.approx(0.62 - 0.01 * share, abs=1e-4)


def test_transistor_run_late_window_needs_its_edges_and_nodes():
    table = transistor_table(-50e-12, 10e-12, 60e-12, 0.59)
    del table["v(xq.xfilter.rz)"]
    with pytest.raises(KeyError):
        loop.transistor_figures(table, CORNER, 10)
    ref_edges = 2e-9 + loop.TREF * np.arange(loop.COMPARE_FROM + 1)
    t = np.arange(0, ref_edges[-1] + loop.TREF / 4, 2e-12)
    short = {name: np.interp(t, table["time"], values) for name, values in transistor_table(
        -50e-12, 10e-12, 60e-12, 0.59).items() if name != "time"}
    short["time"] = t
    with pytest.raises(MeasureError, match="needs"):
        loop.transistor_figures(short, CORNER, loop.COMPARE_FROM)


def test_figures_name_their_fit():
    swept = {"band": 16, "window": (0.35, 0.85), "f_mid": 4.99e9, "first_fdiv": 3.7e-9, "v_lock": 0.69,
             "vg_op": 0.717, "vg_settled": 0.716, "vg_start": 0.724}
    held = {"v_lock": 0.68, "f0": 5e9, "v0": 0.69, "kvco": 35e6, "cvt": 0.27e-12, "cvg": 1.4e-12,
            "ctail": 0.66e-12, "div2_delay": 180e-12, "div16_delay": 390e-12, "delay": 570e-12,
            "first_fdiv": 3.8e-9, "vg_drift": -0.4e-3}
    figures = {**loop.sweep_figures(swept), **loop.hold_figures(held)}
    assert figures["osc_vlock_v"] == 0.68
    assert figures["osc_kvco_mhz_v"] == pytest.approx(35)
    assert figures["div_delay_ps"] == pytest.approx(570)
    assert figures["div_first_fdiv_ns"] == pytest.approx(3.8)
    assert figures["osc_vg_start_v"] == 0.724
    assert figures["osc_vg_drift_mv"] == pytest.approx(-0.4)


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

FIT_CORNER = {"vdd": VDD, "vosc": 0.4, "header": "header.spice", "netlist": "cells.spice"}


def fake_sweeps(f_mid_of_band):
    """A stand-in for ngspice that writes a sweep table for the band it is asked for."""
    asked = []

    def run(deck, folder, name):
        kind, band = name.split("_band")
        asked.append((kind, int(band)))
        band = int(band)
        table = sweep_table(lambda v: f_mid_of_band(band) + 100e6 * (v - 0.56))
        t = table["time"][::8]
        columns = {column: values[::8] for column, values in table.items()}
        columns["v(fdiv)"] = square(t, [3.7e-9], 1e-9)
        for column in oscfit.FIT_COLUMNS:
            columns.setdefault(column, np.zeros(t.size))
        names = ["time"] + oscfit.FIT_COLUMNS
        rows = np.column_stack([columns[column] for column in names])
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / f"{name}.txt", rows, header=" ".join(names), comments="")

    return run, asked


def test_band_search_picks_nearest_at_mid_window(tmp_path):
    # 40 MHz a band, 5 GHz between bands 17 and 18 but nearer 18
    run, asked = fake_sweeps(lambda band: 4.9e9 + 40e6 * (band - 15.4))
    swept = oscfit.sweep(FIT_CORNER, tmp_path, run)
    assert swept["band"] == 18
    assert sorted(asked) == [("still", 15), ("still", 16), ("still", 18), ("sweep", 18)]
    assert swept["f_mid"] == pytest.approx(5.004e9, rel=1e-4)
    assert swept["v_lock"] == pytest.approx(0.56 - 0.04, abs=3e-3)
    assert swept["first_fdiv"] == pytest.approx(3.7e-9 + 2.5e-12, abs=3e-12)


def test_band_search_below_the_start(tmp_path):
    run, asked = fake_sweeps(lambda band: 5.0e9 + 40e6 * (band - 15) + 5e6)
    assert oscfit.sweep(FIT_CORNER, tmp_path, run)["band"] == 15
    assert sorted(asked) == [("still", 15), ("still", 16), ("sweep", 15)]


def test_band_search_with_falling_bands_fails(tmp_path):
    run, _ = fake_sweeps(lambda band: 5.0e9 - 40e6 * (band - 15))
    with pytest.raises(MeasureError, match="does not rise"):
        oscfit.sweep(FIT_CORNER, tmp_path, run)


# ----------------------------------------------------------------------------
# Power of the macro
# ----------------------------------------------------------------------------

POWER_FILE = 'power_uw = 2899.3\nactivity = "inputs 0.1 toggles per fdiv cycle"\n'


def test_ctrl_power_known(tmp_path):
    path = tmp_path / "power.toml"
    path.write_text(POWER_FILE)
    assert loop.ctrl_power_mw(path) == (pytest.approx(2.8993, abs=1e-9), "inputs 0.1 toggles per fdiv cycle")


def test_macro_power_adds_the_logic_at_typical_only():
    figures = loop.macro_power(33.6, (2.9, "inputs 0.1"))
    assert figures == {"ctrl_power_mw": 2.9, "power_mw": pytest.approx(36.5, abs=1e-9)}
    assert loop.macro_power(33.6, None) == {}


@pytest.mark.parametrize("text", [
    None,
    "",
    "power_uw = 2899.3\n",
    'activity = "inputs 0.1"\n',
    'power_uw = -2899.3\nactivity = "inputs 0.1"\n',
    'power_uw = nan\nactivity = "inputs 0.1"\n',
    'power_uw = "2899.3"\nactivity = "inputs 0.1"\n',
    'power_uw = 2899.3\nactivity = ""\n',
    'power_uw = 2899.3\nactivity = "inputs 0.1\n',
])
def test_ctrl_power_garbled(tmp_path, text):
    path = tmp_path / "power.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError):
        loop.ctrl_power_mw(path)
