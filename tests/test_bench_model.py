# ============================================================================
# test_bench_model.py      Measures and fits of the model bench
# ============================================================================

import math

import numpy as np
import pytest

from quelldrift.bench import blk_cp, model
from quelldrift.measure import MeasureError
from quelldrift.model import ModelError, TuningCurve
from quelldrift.spice import SpiceError

VDD = 1.2
WINDOW = {"vref_lo": 0.35, "vref_hi": 0.85, "vmid": 0.6}


# ----------------------------------------------------------------------------
# Window thresholds
# ----------------------------------------------------------------------------

def test_window_from_printed_op():
    text = "v(vref_lo) = 3.49e-01\nv(vref_hi) = 8.49e-01\nv(vmid) = 6.00e-01\n"
    assert model.window_figures(text) == {"vref_lo": 0.349, "vref_hi": 0.849, "vmid": 0.6}


def test_window_missing_or_out_of_order():
    with pytest.raises(MeasureError, match="vmid"):
        model.window_figures("v(vref_lo) = 0.35\nv(vref_hi) = 0.85\n")
    with pytest.raises(MeasureError, match="order"):
        model.window_figures("v(vref_lo) = 0.85\nv(vref_hi) = 0.35\nv(vmid) = 0.6\n")


# ----------------------------------------------------------------------------
# Oscillator core
# ----------------------------------------------------------------------------

def core_table(frequency_of, capacitance, step=1e-12):
    """Tank wave and vtune current of a staircase run with a known curve and load."""
    levels, points = model.staircase(WINDOW)
    t = np.arange(model.SETTLE - model.HOLD, points[-1][0] + model.TAIL, step)
    times, values = zip(*points)
    vtune = np.interp(t, times, values)
    phase = 2 * np.pi * np.cumsum(frequency_of(vtune)) * step
    current = capacitance * np.gradient(vtune, t)
    return levels, {"time": t, "v(ip)": 0.5 * np.sin(phase), "v(in)": -0.5 * np.sin(phase),
                    "v(vtune)": vtune, "i(vmtune)": current}


def test_core_frequency_and_capacitance():
    curve = lambda v: 4.9e9 + 200e6 * v - 60e6 * v ** 2
    levels, table = core_table(curve, 0.4e-12)
    result = model.core_figures(table, levels)
    assert result["vtune"] == pytest.approx(levels, abs=1e-6)
    assert result["frequency"] == pytest.approx(curve(levels), rel=2e-4)
    assert result["capacitance"] == pytest.approx(np.full(len(levels) - 1, 0.4e-12), rel=0.02)
    assert result["capacitance_vtune"] == pytest.approx(0.5 * (levels[1:] + levels[:-1]))


def test_core_needs_cycles_and_a_rising_vtune():
    levels, table = core_table(lambda v: 0.5e9 + 0 * v, 0.4e-12)
    with pytest.raises(MeasureError, match="tank cycles"):
        model.core_figures(table, levels)
    levels, table = core_table(lambda v: 5e9 + 0 * v, 0.4e-12)
    table["v(vtune)"] = table["v(vtune)"][::-1].copy()
    with pytest.raises(MeasureError, match="did not rise"):
        model.core_figures(table, levels)


def test_staircase_covers_the_window():
    levels, points = model.staircase(WINDOW)
    assert len(levels) >= 5
    assert levels[0] == WINDOW["vref_lo"] and levels[-1] == WINDOW["vref_hi"]
    for (start, stop), level in zip(model.hold_windows(levels), levels):
        times, values = zip(*points)
        assert np.interp([start, stop], times, values) == pytest.approx([level, level])


def drift_table(frequency, path=None):
    t = np.arange(model.SETTLE - model.HOLD, model.DRIFT_STOP + 1e-12, 1e-12)
    wave = 0.5 * np.sin(2 * np.pi * frequency * t)
    table = {"time": t, "v(ip)": wave, "v(in)": -wave}
    if path is not None:
        rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, wave, -wave))
        path.write_text("time v(ip) v(in)\n" + rows + "\n")
    return table


def test_drift_count_known_answer(tmp_path):
    drift_table(5.012e9, tmp_path / "drift_hot.txt")
    assert model.read_drift(tmp_path, "drift_hot") == pytest.approx(5.012e9, rel=1e-5)


def test_drift_count_missing_or_short(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        model.read_drift(tmp_path, "drift_cold")
    drift_table(1e9, tmp_path / "drift_cold.txt")
    with pytest.raises(MeasureError, match="tank cycles"):
        model.read_drift(tmp_path, "drift_cold")


def test_drift_fit_in_both_directions():
    rising = model.drift_fit({"drift_cold": 4.990e9, "drift_hot": 5.023e9}, 27.0, 5.004e9)
    assert rising["drift"] == pytest.approx(0.2e6)
    assert rising["bow"] == pytest.approx(5.004e9 - (4.990e9 + 67 * 0.2e6), abs=1.0)
    falling = model.drift_fit({"drift_cold": 5.023e9, "drift_hot": 4.990e9}, 125.0, 4.990e9)
    assert falling["drift"] == pytest.approx(-0.2e6)
    assert falling["bow"] == pytest.approx(0.0, abs=1.0)


def test_drift_deck_sets_its_own_temperature():
    c = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.2, "vosc": 0.4}
    deck = model.drift_deck(c, 17, 0.51, -40.0, "drift_cold")
    assert deck.index(".include h.spice") < deck.index(".temp -40\n")
    assert "vvcp   vcp   0 0.51000" in deck
    assert "wrdata drift_cold.txt v(ip) v(in)" in deck


def test_ramp_figures_and_failed_checks(capsys):
    ramp = {"figures": {"slips": 0, "lol_rises": 0, "fine_start": 12, "fine_end": 3},
            "checks": [("ramp_start_locked", True, ""), ("ramp_no_cal_fail", False, "fail_cause 0x4")]}
    model.print_ramp(ramp)
    lines = capsys.readouterr().out.splitlines()
    assert lines[:4] == ["ramp_slips = 0", "ramp_lol_rises = 0", "ramp_fine_start = 12", "ramp_fine_end = 3"]
    assert lines[4] == "note: ramp check ramp_no_cal_fail failed: fail_cause 0x4"
    ramp["figures"]["slips"] = None
    with pytest.raises(model.CosimRunError, match="no lock"):
        model.print_ramp(ramp)


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def band_result(band, step=40e6, kvco=100e6, offset=0.0):
    vtune = np.linspace(0.35, 0.85, 6)
    frequency = 5e9 + offset + step * (band - 16) + kvco * (vtune - 0.6)
    return {"vtune": vtune, "frequency": frequency}


def test_search_from_one_band_guesses_the_step():
    # 31 MHz a code and 50 MHz across the window: 18 locks, and alone reaches
    lock, wanted = model.bands_wanted({16: band_result(16, offset=-62e6)}, 0.6)
    assert lock == 18
    assert wanted == {18}


def test_search_takes_the_nearest_band_and_every_band_reaching():
    results = {band: band_result(band, offset=15e6) for band in (15, 16, 17)}
    lock, wanted = model.bands_wanted(results, 0.6)
    assert lock == 16
    assert wanted == {15, 16}

    results = {band: band_result(band, offset=-15e6) for band in (15, 16, 17)}
    assert model.bands_wanted(results, 0.6) == (16, {16, 17})

    # a band predicted within the margin of reaching is run to see
    assert model.reaches(np.array([4.990e9, 4.996e9]), model.REACH_MARGIN)
    assert not model.reaches(np.array([4.990e9, 4.994e9]), model.REACH_MARGIN)
    assert model.reaches(np.array([5.004e9, 5.010e9]), model.REACH_MARGIN)
    assert not model.reaches(np.array([5.006e9, 5.010e9]), model.REACH_MARGIN)


def test_search_refuses_a_falling_band_order():
    results = {15: band_result(16), 16: band_result(15)}
    with pytest.raises(MeasureError, match="rise with the band"):
        model.bands_wanted(results, 0.6)


# ----------------------------------------------------------------------------
# Charge pump
# ----------------------------------------------------------------------------

UP = {"0p35": 104e-6, "0p6": 103e-6, "0p85": 100e-6}
DOWN = {"0p35": 102e-6, "0p6": 102.5e-6, "0p85": 103e-6}
IDLE = {"0p35": -6e-9, "0p6": -9e-9, "0p85": -4e-9}
SWITCHING = -0.5e-15
COMPARATOR = 8e-15


def pump_table():
    t = np.arange(0, model.PUMP_STOP + 1e-9, 50e-12)
    into_vcp = np.zeros_like(t)
    for name, start in blk_cp.LEVELS.items():
        for (low, high), value in ((blk_cp.UP_WINDOW, UP[name]), (blk_cp.DN_WINDOW, -DOWN[name]),
                                   (blk_cp.IDLE_WINDOW, IDLE[name])):
            into_vcp[(t >= start + low - 5e-9) & (t <= start + high)] = value
    for code, start in blk_cp.TRIMS.items():
        into_vcp[(t >= start + blk_cp.UP_WINDOW[0]) & (t <= start + blk_cp.UP_WINDOW[1])] = 100e-6
        into_vcp[(t >= start + blk_cp.DN_WINDOW[0]) & (t <= start + blk_cp.DN_WINDOW[1])] = -100e-6

    # equal pulses: the mismatch over the pulse plus the switching charge
    charge = (UP["0p6"] - DOWN["0p6"]) * model.EQUAL_PULSE + SWITCHING
    for k in range(blk_cp.PULSE_CYCLES):
        start = blk_cp.PULSE_START + k * blk_cp.PULSE_PERIOD + 2e-9
        into_vcp[(t >= start) & (t < start + 1e-9)] = charge / 1e-9

    vtune = np.where(t < model.CAP_STEP[0] + 1e-9, 0.6, 0.7)
    vtune = np.interp(t, [0, model.CAP_STEP[0], model.CAP_STEP[0] + 2e-9, t[-1]], [0.6, 0.6, 0.7, 0.7])
    return {"time": t, "i(vhold_a)": into_vcp, "i(vdd_a)": np.full_like(t, -200e-6),
            "i(viref_a)": np.full_like(t, 20e-6), "v(vdd_a)": np.full_like(t, VDD),
            "v(vtune_a)": vtune, "i(vtune_src)": -COMPARATOR * np.gradient(vtune, t)}


def test_pump_currents_leakage_and_switching_charge():
    pump = model.pump_fit(pump_table())
    assert pump["up"] == pytest.approx([UP[k] for k in ("0p35", "0p6", "0p85")], rel=1e-3)
    assert pump["down"] == pytest.approx([DOWN[k] for k in ("0p35", "0p6", "0p85")], rel=1e-3)
    assert pump["idle"] == pytest.approx([IDLE[k] for k in ("0p35", "0p6", "0p85")], rel=1e-3)
    assert pump["switching_charge"] == pytest.approx(SWITCHING, rel=0.01)
    assert pump["comparator_capacitance"] == pytest.approx(COMPARATOR, rel=0.01)

    up, down, idle = model.pump_at(pump, 0.725)
    assert up == pytest.approx(101.5e-6, rel=1e-3)
    assert down == pytest.approx(102.75e-6, rel=1e-3)
    assert idle == pytest.approx(-6.5e-9, rel=1e-3)


def test_pump_outside_its_levels_and_without_current():
    pump = model.pump_fit(pump_table())
    with pytest.raises(MeasureError, match="outside"):
        model.pump_at(pump, 0.96)
    assert model.pump_at(pump, 0.3)[0] == pytest.approx(104.2e-6, rel=1e-3)
    assert model.pump_at(pump, 0.9)[1] == pytest.approx(103.1e-6, rel=1e-3)
    table = pump_table()
    table["i(vhold_a)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="no pump current"):
        model.pump_fit(table)


def test_pump_deck_keeps_the_block_schedule():
    deck = model.elements(model.CP_DECK, model.PUMP_SOURCES)
    assert deck.count("\n+") > 10 and "vhold_a vcp_a" in deck
    with pytest.raises(SpiceError, match="no element vnothing"):
        model.elements(model.CP_DECK, ["vup", "vnothing"])


# ----------------------------------------------------------------------------
# Dividers
# ----------------------------------------------------------------------------

def square(t, period, delay, duty=0.5):
    phase = np.mod(t - delay, period) / period
    return VDD * (phase < duty).astype(float) * (t >= delay)


def divider_table(clock_period, stages):
    """clk0 and a ripple chain in which each stage follows its input's rises after a delay."""
    t = np.arange(0, 36e-9, 0.5e-12)
    table = {"time": t, "v(clk0)": square(t, clock_period, 0.5e-9)}
    delay, period = 0.5e-9, clock_period
    for name, stage in zip(model.DIVIDER_CHAIN[1:], stages):
        delay, period = delay + stage, 2 * period
        table[name] = square(t, period, delay)
    return table


def test_divider_stages_add_up():
    stages = [176e-12, 80e-12, 86e-12, 86e-12, 158e-12]
    fast = divider_table(0.2e-9, [176e-12 + 30e-12] + stages[1:])
    slow = divider_table(1e-9, stages)
    assert model.divider_stages(fast, slow, VDD) == pytest.approx(sum(stages), abs=1e-12)

    # the first stage comes from the slow run, the others from the fast run
    slow_only = divider_table(1e-9, [176e-12, 100e-12, 100e-12, 100e-12, 100e-12])
    fast_only = divider_table(0.2e-9, [50e-12, 80e-12, 86e-12, 86e-12, 158e-12])
    assert model.divider_stages(fast_only, slow_only, VDD) == pytest.approx(sum(stages), abs=1e-12)


def test_divider_runs_hold_one_edge_after_the_start():
    fast_stop, slow_stop = model.DIVIDER_RUNS["fast"][1], model.DIVIDER_RUNS["slow"][1]
    assert fast_stop - model.DIVIDER_START > model.NDIV / model.TARGET
    assert slow_stop - model.DIVIDER_START > 2 / model.DIVIDER_SLOW
    stages = [176e-12, 80e-12, 86e-12, 86e-12, 158e-12]
    fast = divider_table(0.2e-9, stages)
    slow = divider_table(1e-9, stages)
    for table, stop in ((fast, fast_stop), (slow, slow_stop)):
        inside = table["time"] <= stop
        for name in table:
            table[name] = table[name][inside]
    assert model.divider_stages(fast, slow, VDD) == pytest.approx(sum(stages), abs=1e-12)


def test_divider_delay_from_phase_and_stages():
    stages = [176e-12, 80e-12, 86e-12, 86e-12, 158e-12]
    fast = divider_table(0.2e-9, stages)
    phase = model.divider_phase(fast, VDD, 0.1e-9)
    assert phase == pytest.approx(math.fmod(sum(stages), 0.1e-9), abs=1e-12)
    assert model.divider_delay(phase, sum(stages) + 30e-12) == pytest.approx(sum(stages), abs=1e-12)
    assert model.divider_delay(phase, sum(stages) - 30e-12) == pytest.approx(sum(stages), abs=1e-12)


def test_divider_without_fdiv_or_div2_edge():
    fast = divider_table(0.2e-9, [1e-10] * 5)
    slow = divider_table(1e-9, [1e-10] * 5)
    fast["v(fdiv)"] = np.zeros_like(fast["time"])
    with pytest.raises(MeasureError, match="fdiv does not rise"):
        model.divider_stages(fast, slow, VDD)
    fast = divider_table(0.2e-9, [1e-10] * 5)
    slow["v(div2)"] = np.zeros_like(slow["time"])
    with pytest.raises(MeasureError, match="div2 does not rise"):
        model.divider_stages(fast, slow, VDD)


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

def detector_table(up_width, dn_width, pulses=5):
    t = np.arange(0, model.DETECTOR_STOP + 6.4e-9 * (pulses - model.DETECTOR_PULSES), 1e-12)
    table = {"time": t, "v(vdd_phase)": np.full_like(t, VDD)}
    edges = 1.3e-9 + 6.4e-9 * np.arange(pulses + 2)
    for output, width in (("up", up_width), ("dn", dn_width)):
        high = np.zeros_like(t, dtype=bool)
        for edge in edges:
            high |= (t >= edge) & (t < edge + width)
        table[f"v({output}_phase)"] = VDD * high
    return table


def test_detector_pulse_takes_the_shorter_in_both_orders():
    assert model.detector_pulse(detector_table(210e-12, 228e-12))["min_pulse_ps"] == pytest.approx(210, abs=0.5)
    assert model.detector_pulse(detector_table(228e-12, 210e-12))["min_pulse_ps"] == pytest.approx(210, abs=0.5)
    assert model.detector_pulse(detector_table(228e-12, 210e-12, pulses=3))["phase_up_ps"] == \
        pytest.approx(228, abs=0.5)


def test_detector_pulse_needs_its_pulses():
    table = detector_table(210e-12, 228e-12, pulses=3)
    inside = table["time"] < model.DETECTOR_STOP - 6.4e-9
    with pytest.raises(MeasureError, match="pulses after settling"):
        model.detector_pulse({name: values[inside] for name, values in table.items()})
    table["v(up_phase)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="no whole pulse"):
        model.detector_pulse(table)


def test_detector_deck_keeps_the_in_phase_copy_alone():
    deck = model.detector_deck({"header": "header.spice", "netlist": "cells.spice"})
    assert "xphase " in deck and ".ic v(xphase.yu)" in deck
    for case in ("late", "early", "equal"):
        assert f"x{case} " not in deck and f"_{case} " not in deck
    assert f"tran 10p {model.DETECTOR_STOP:.4e}" in deck


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def filter_ac(r1, c1, c2, r3, c3):
    s = 2j * np.pi * model.FILTER_PROBE
    middle = 1 / (1 + s * r1 * c1)
    return {"frequency": np.array([model.FILTER_PROBE]),
            "i(vdrive_a)": np.array([-(1 / r3 + s * c2 + s * c1 * middle)]),
            "v(xfa.rz)": np.array([middle]),
            "i(vdrive_b)": np.array([-(1 / r3 + s * c3)])}


def test_filter_values_known_answer():
    values = model.filter_values(filter_ac(13e3, 56e-12, 1.5e-12, 2.7e3, 1.1e-12))
    assert values == pytest.approx({"r1": 13e3, "c1": 56e-12, "c2": 1.5e-12, "r3": 2.7e3, "c3": 1.1e-12},
                                   rel=1e-9)
    values = model.filter_values(filter_ac(11.7e3, 61.6e-12, 1.65e-12, 2.43e3, 1.21e-12))
    assert values["r1"] == pytest.approx(11.7e3) and values["c2"] == pytest.approx(1.65e-12)


def test_filter_not_rc():
    ac = filter_ac(13e3, 56e-12, 1.5e-12, 2.7e3, 1.1e-12)
    ac["i(vdrive_b)"] = -ac["i(vdrive_b)"]
    with pytest.raises(MeasureError, match="not those of R and C"):
        model.filter_values(ac)


# ----------------------------------------------------------------------------
# Noise table
# ----------------------------------------------------------------------------

def test_spectrum_table(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n1e3 2e-11\n1e4 1e-11\n1e5 3e-11\n")
    frequency, density = model.read_spectrum(path, "onoise_spectrum")
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert density == pytest.approx([4e-22, 1e-22, 9e-22])


def test_spectrum_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        model.read_spectrum(tmp_path / "absent.txt", "onoise_spectrum")
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n1e3 2e-11\n1e4 x\n")
    with pytest.raises(MeasureError, match="unparsed"):
        model.read_spectrum(path, "onoise_spectrum")
    path.write_text("time v(a)\n1 2\n3 4\n")
    with pytest.raises(MeasureError, match="header"):
        model.read_spectrum(path, "onoise_spectrum")


# ----------------------------------------------------------------------------
# Window margin
# ----------------------------------------------------------------------------

def curves(step=40e6, kvco=100e6, bands=(15, 16, 17, 18), offset=0.0):
    vtune = np.linspace(0.3, 0.9, 7)
    return [TuningCurve(band, vtune, 5e9 + offset + step * (band - 16) + kvco * (vtune - 0.6))
            for band in bands]


def test_window_margin_known_answer():
    # half a step either side of vmid is 0.2 V at 100 MHz/V
    assert model.window_margin(curves(), 0.6, (0.35, 0.85), 40e6) == pytest.approx(0.05)
    assert model.window_margin(curves(kvco=200e6), 0.6, (0.35, 0.85), 40e6) == pytest.approx(0.15)


def test_window_margin_picks_the_nearer_edge_in_both_orders():
    low = model.window_margin(curves(), 0.6, (0.45, 0.85), 40e6)
    high = model.window_margin(curves(), 0.6, (0.35, 0.75), 40e6)
    assert low == pytest.approx(-0.05)
    assert high == pytest.approx(-0.05)
    assert model.window_margin(curves()[::-1], 0.6, (0.45, 0.85), 40e6) == pytest.approx(low)

    # the worst band is taken, whichever comes first
    flat = curves(kvco=50e6, bands=(17,))
    assert model.window_margin(curves(bands=(16,)) + flat, 0.6, (0.35, 0.85), 40e6) == pytest.approx(-0.15)
    assert model.window_margin(flat + curves(bands=(16,)), 0.6, (0.35, 0.85), 40e6) == pytest.approx(-0.15)


def test_window_margin_beyond_the_table_follows_the_end_secant():
    # flat top: 10 MHz/V over the last 0.1 V, so half a 40 MHz step lands 1.6 V above the table
    vtune = np.array([0.35, 0.45, 0.55, 0.65, 0.75, 0.85])
    frequency = 5e9 + np.array([-60e6, -35e6, -12e6, 0.0, 3e6, 4e6])
    bent = [TuningCurve(16, vtune, frequency)]
    centre = float(bent[0].frequency_at(0.6))
    expected = 0.85 - (0.85 + (centre + 20e6 - frequency[-1]) / 10e6)
    assert model.window_margin(bent, 0.6, (0.35, 0.85), 40e6) == pytest.approx(expected)
    assert model.vtune_for(bent[0], frequency[0] - 25e6) == pytest.approx(0.25)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Oscillator noise
# ----------------------------------------------------------------------------

PERIOD = 1 / model.TARGET


def kicked_table(sensitivity_of, step=0.5e-12):
    """Tank wave whose phase jumps by dphi/dq times the kick charge at each kick."""
    t = np.arange(model.KICK_START - 0.5e-9, model.kick_stop(PERIOD), step)
    charge = model.KICK_CURRENT * model.KICK_WIDTH
    phase = 2 * np.pi * t / PERIOD
    kicked_at = []
    for centre in model.kick_times(PERIOD) + 0.5 * (model.KICK_WIDTH + 0.5e-12):
        x = (np.interp(centre, t, phase) / (2 * np.pi)) % 1.0
        kicked_at.append(x)
        phase += np.where(t > centre, sensitivity_of(x) * charge, 0.0)
    table = {"time": t, "v(ip)": 0.4 * np.sin(phase), "v(in)": -0.4 * np.sin(phase)}
    for node in model.HELD_NODES[2:]:
        table[f"v({node})"] = 0.1 * np.cos(phase)
    return table, np.array(kicked_at)


def test_kick_sensitivity_known_answer():
    sensitivity_of = lambda x: 2e11 * np.sin(2 * np.pi * x) + 0.3e11
    table, kicked_at = kicked_table(sensitivity_of)
    phases, sensitivity, period = model.kick_sensitivity(table, PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert phases == pytest.approx(kicked_at, abs=1e-3)
    assert sensitivity == pytest.approx(sensitivity_of(phases), abs=0.01e11)


def test_kick_sensitivity_needs_the_kicks():
    table, _ = kicked_table(lambda x: 0.0 * x)
    cut = table["time"] < model.kick_times(PERIOD)[5]
    with pytest.raises(MeasureError, match="tank crossings"):
        model.kick_sensitivity({name: values[cut] for name, values in table.items()}, PERIOD)


def test_bias_points_span_one_cycle():
    phases, points = model.bias_points(kicked_table(lambda x: 0.0 * x)[0], PERIOD)
    assert len(points) == model.BIAS_POINTS and phases[0] == 0
    assert [point["ip"] for point in points] == pytest.approx(0.4 * np.sin(2 * np.pi * phases), abs=2e-3)


def test_oscillator_phase_weights_each_point():
    frequency = np.logspace(3, 10, 71)
    white = np.full_like(frequency, 1e-22)
    phases = np.linspace(0, 1, 20, endpoint=False)
    bias = np.arange(4) / 4

    # noise only at the point where the sensitivity peaks
    sensitivity = 1e11 * np.sin(2 * np.pi * phases)
    spectra = [(frequency, white * (4.0 if k == 1 else 0.0) + 1e-40) for k in range(4)]
    spectrum, figures = model.oscillator_phase(phases, sensitivity, bias, spectra)
    assert figures["white"] == pytest.approx(1e-22, rel=1e-6)
    assert figures["isf_rms"] == pytest.approx(1e11, rel=1e-3)
    assert figures["isf_dc"] == pytest.approx(0.5e11, rel=1e-3)

    # S_phi = dphi/dq_rms^2 x 2 i^2 / w^2 for the two cells
    assert spectrum(1e6) == pytest.approx(1e22 * 2e-22 / (2 * np.pi * 1e6) ** 2, rel=1e-3)

    # a low-frequency excess reaches the phase through the mean sensitivity only
    excess = white * (1 + (1e6 / frequency))
    spectra = [(frequency, excess)] * 4
    spectrum, _ = model.oscillator_phase(phases, sensitivity + 0.2e11, bias, spectra)
    weight = 1e11 * np.sin(2 * np.pi * bias) + 0.2e11
    at = 1e4
    expected = 2 * ((0.2e11) ** 2 * 1e-22 * (1 + 1e6 / at) + np.mean(weight ** 2) * 1e-22
                    - (0.2e11) ** 2 * 1e-22) / (2 * np.pi * at) ** 2
    assert spectrum(at) == pytest.approx(expected, rel=1e-3)

    # the same noise where the sensitivity is zero gives none
    spectra = [(frequency, white * (4.0 if k == 0 else 0.0) + 1e-40) for k in range(4)]
    spectrum, figures = model.oscillator_phase(phases, sensitivity, bias, spectra)
    assert figures["isf_rms"] < 1e-3 * 1e11


def test_oscillator_phase_refuses_silent_or_mixed_runs():
    frequency = np.logspace(3, 10, 71)
    phases = np.linspace(0, 1, 20, endpoint=False)
    with pytest.raises(MeasureError, match="no noise at the tank"):
        model.oscillator_phase(phases, phases, np.arange(2) / 2, [(frequency, 0 * frequency)] * 2)
    with pytest.raises(MeasureError, match="differ"):
        model.oscillator_phase(phases, phases, np.arange(2) / 2,
                               [(frequency, 1 + 0 * frequency), (frequency * 2, 1 + 0 * frequency)])


# ----------------------------------------------------------------------------
# Loop parameters and figures
# ----------------------------------------------------------------------------

def corner_fits():
    fits = model.Fits()
    fits.window = dict(WINDOW)
    for band in (15, 16, 17):
        result = band_result(band, step=30e6, kvco=120e6, offset=10e6)
        result["capacitance_vtune"] = np.linspace(0.4, 0.8, 5)
        result["capacitance"] = np.full(5, 0.4e-12)
        fits.cores[band] = result
    fits.pump = {"vcp": np.array([0.35, 0.6, 0.85]), "up": np.array([102e-6, 101e-6, 100e-6]),
                 "down": np.array([100e-6, 100e-6, 100e-6]), "idle": np.array([-5e-9, -5e-9, -5e-9]),
                 "switching_charge": -0.5e-15, "comparator_capacitance": 8e-15}
    fits.detector = {"min_pulse_ps": 210.0}
    fits.filter = {"r1": 13e3, "c1": 56e-12, "c2": 1.5e-12, "r3": 2.7e3, "c3": 1.1e-12}
    fits.divider = {"phase": 85e-12, "stages": 587e-12}
    frequency = np.logspace(3, 9, 7)
    fits.pump_noise = (frequency, np.full(7, 1e-21))
    fits.oscillator_phase = model.Spectrum(frequency, 1e-12 * (1e6 / frequency) ** 2)
    fits.oscillator_noise = {"isf_rms": 1e11, "isf_dc": 1e10, "white": 1e-22, "at_1mhz": 2e-22}
    fits.drift = model.drift_fit({"drift_cold": 4.97e9, "drift_hot": 5.03e9}, 27.0, 5e9)
    return fits


def test_loop_parameters_from_the_fits():
    c = {"temp": 27.0}
    parameters, fitted = model.loop_parameters(c, corner_fits())
    assert parameters.band == 16                              # 5.01 GHz at vmid
    assert fitted["lock_vtune"] == pytest.approx(0.6 - 10e6 / 120e6, abs=1e-4)
    assert parameters.pump_up == pytest.approx(101.333e-6, rel=1e-4)
    assert parameters.c3 == pytest.approx(1.1e-12 + 0.4e-12 + 8e-15)
    assert parameters.vtune_capacitance == pytest.approx(0.408e-12)
    assert parameters.divider_delay == pytest.approx(585e-12)
    assert parameters.window == (0.35, 0.85)
    assert fitted["step"] == pytest.approx(30e6)


def test_loop_figures_print_both_bandwidths(capsys):
    fits = corner_fits()
    parameters, fitted = model.loop_parameters({"temp": 27.0}, fits)
    sources, left_out = model.noise_sources({"temp": 27.0}, parameters, fits)
    parameters = model.replace(parameters, noise=sources)
    bandwidth, figures = model.loop_figures(parameters, fits, fitted)
    assert bandwidth[0] == pytest.approx(bandwidth[1])         # one slope everywhere
    assert figures["kvco_min_mhz_v"] == pytest.approx(120, rel=1e-6)
    assert figures["bands_reaching"] == 2                      # 17 starts at 5.01 GHz
    assert figures["window_margin_mv"] == pytest.approx(250 - 125, abs=1)
    assert figures["spur_dbc"] > figures["spur_without_switching_dbc"]
    model.print_results(bandwidth, figures, left_out)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines[:2]] == ["bandwidth_mhz", "bandwidth_mhz"]
    assert "tank_drift_mhz_per_c = 0.363636" in lines
    assert lines[-1].startswith("note: jitter_ps leaves out detector_timing, divider_timing")
