# ============================================================================
# test_bench_loop.py      Lock decision and oscillator fit of the loop bench
# ============================================================================

import numpy as np
import pytest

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
    assert figures["error_max_ps"] == pytest.approx(1e3 * np.exp(-40 / 8.0), rel=0.02)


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


def test_too_few_edges_fails():
    t, ref, fdiv = clocks(np.zeros(10))
    with pytest.raises(MeasureError):
        loop.lock_figures(t, ref, fdiv, VDD)


def test_oscillator_fit_known_answer():
    f_low, f_high, c_vt = 4.99e9, 5.01e9, 0.4e-12
    v_low, v_high = 0.55, 0.65
    t = np.arange(0, oscfit.STOP, 0.5e-12)
    ramp = np.clip((t - oscfit.RAMP[0]) / (oscfit.RAMP[1] - oscfit.RAMP[0]), 0, 1)
    vtune = v_low + (v_high - v_low) * ramp
    frequency = f_low + (f_high - f_low) * ramp
    phase = 2 * np.pi * np.cumsum(frequency) * (t[1] - t[0])
    current = np.where((t > oscfit.RAMP[0]) & (t < oscfit.RAMP[1]),
                       c_vt * (v_high - v_low) / (oscfit.RAMP[1] - oscfit.RAMP[0]), 0.0)
    table = {"time": t, "v(ip)": 0.6 + 0.6 * np.sin(phase), "v(in)": 0.6 - 0.6 * np.sin(phase),
             "v(vtune)": vtune, "i(vmtune)": current}
    result = oscfit.measure_band(table)
    assert result["f0"] == pytest.approx(5.0e9, rel=1e-4)
    assert result["kvco"] == pytest.approx(200e6, rel=0.01)
    assert result["cvt"] == pytest.approx(c_vt, rel=0.01)

    falling = dict(table, **{"v(vtune)": vtune[::-1]})
    with pytest.raises(MeasureError):
        oscfit.measure_band(falling)


def test_code_lines():
    lines = oscfit.code_sources({"vdd": VDD}, band=29, fine=8).splitlines()
    high = [line.split()[0] for line in lines if line.startswith("v") and line.split()[-1] == str(VDD)]
    assert high == ["vband0", "vband1"] + [f"vfine{k}" for k in range(7)]


def transistor_table(fdiv_offset, up_width, dn_width, vtune_end, drop_clk=False):
    ref_edges = 1e-9 + loop.TREF * np.arange(11)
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
        "i(vdd)": np.full(t.size, -10e-3),
        "i(vosc)": np.full(t.size, -5e-3),
    }


CORNER = {"vdd": VDD, "vosc": 0.4}


def test_transistor_run_early_fdiv():
    figures = loop.transistor_figures(transistor_table(-50e-12, 10e-12, 60e-12, 0.59), CORNER, 10)
    assert figures["tr_count_ok"] == 1
    assert figures["tr_clk0_per_fdiv"] == 32
    assert figures["tr_first_error_ps"] == pytest.approx(-50, abs=1)
    assert figures["tr_net_pulse_ps"] == pytest.approx(-50 * 11, rel=0.05)
    assert figures["tr_correction_ok"] == 1
    assert figures["power_mw"] == pytest.approx(1.2 * 10 + 0.4 * 5, rel=1e-6)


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
