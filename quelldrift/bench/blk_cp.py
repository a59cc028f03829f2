# ============================================================================
# blk_cp.py      Figures of the charge pump and filter testbench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from quelldrift.measure import (MeasureError, crossings, integral, mean_over, print_figures,
                                 read_ac, read_wrdata)

NS = 1e-9
US = 1e-6

# ----------------------------------------------------------------------------
# Schedule of benches/blocks/cp.sp
# ----------------------------------------------------------------------------
# Each current is averaged over the last 8 ns of its 39 ns window, after the
# bias lines have recovered from the change of vcp or of the trim code.

LEVELS = {"0p35": 0.0, "0p6": 100 * NS, "0p85": 200 * NS}
TRIMS = {"00": 420 * NS, "10": 540 * NS, "11": 660 * NS}
UP_WINDOW = (31.5 * NS, 39.5 * NS)
DN_WINDOW = (71.5 * NS, 79.5 * NS)
IDLE_WINDOW = (91.5 * NS, 99.5 * NS)

PULSE_START = 310 * NS
PULSE_PERIOD = 6.4 * NS
PULSE_CYCLES = 8
SETTLE_CYCLES = 2

CAP_STEP = (995 * NS, 1060 * NS)

SAMPLES = {"0p6": 1.45 * US, "0p3": 4.9 * US, "0p9": 11.1 * US}
LO_ASSERT = (1.7 * US, 4.1 * US)
LO_RELEASE = (5.2 * US, 7.6 * US)
HI_ASSERT = (7.9 * US, 10.3 * US)
HI_RELEASE = (11.4 * US, 13.8 * US)

PRESET_SETTLED = (9.5 * US, 10 * US)
PRESET_RELEASED = 10.3 * US

TRAN_COLUMNS = [
    "i(vhold_a)", "i(vdd_a)", "i(vtune_src)", "i(viref_a)", "v(vcp_a)", "v(vtune_a)",
    "v(vt_hi_a)", "v(vt_lo_a)", "v(vref_hi)", "v(vref_lo)", "v(vdd_a)",
    "v(vcp_b)", "v(vmid_b)",
]


# ----------------------------------------------------------------------------
# Window measurements
# ----------------------------------------------------------------------------

def value_at(t, v, when):
    """v at one instant, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"instant {when} lies outside the waveform")
    return float(np.interp(when, t, np.asarray(v, dtype=float)))


def first_crossing(t, v, level, edge, t0, t1):
    """First crossing of level within [t0, t1), or MeasureError."""
    times = crossings(t, v, level, edge)
    times = times[(times >= t0) & (times < t1)]
    if times.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:.3g} V between {t0} and {t1}")
    return float(times[0])


# ----------------------------------------------------------------------------
# AC tables and the filter fit
# ----------------------------------------------------------------------------

def fit_filter(frequency, impedance, iterations=4):
    """Zero, poles and total capacitance of Z(s) = (b0 + b1 s) / (s (1 + a1 s + a2 s^2)).

    Solved as a linear least-squares problem, reweighted by the last estimate of
    the denominator so that every decade counts alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 8 or frequency.size != impedance.size:
        raise MeasureError("too few points for the filter fit")
    scale = 2 * np.pi * 1e6
    s = 1j * 2 * np.pi * frequency / scale

    weight = 1.0 / np.abs(impedance * s)
    for _ in range(iterations):
        columns = np.stack([np.ones_like(s), s, -impedance * s**2, -impedance * s**3], axis=1)
        target = impedance * s
        rows = np.concatenate([(columns * weight[:, None]).real, (columns * weight[:, None]).imag])
        rhs = np.concatenate([(target * weight).real, (target * weight).imag])
        (b0, b1, a1, a2), *_ = np.linalg.lstsq(rows, rhs, rcond=None)
        weight = 1.0 / np.abs(s * (1 + a1 * s + a2 * s**2))

    if b0 <= 0 or b1 <= 0 or a2 <= 0:
        raise MeasureError("the filter fit has no left-half-plane zero and poles")
    poles = np.sort(np.abs(np.roots([a2, a1, 1.0]))) * scale / (2 * np.pi)
    zero = b0 / b1 * scale / (2 * np.pi)
    capacitance = 1.0 / (b0 * scale)
    return zero, poles, capacitance


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def pump_figures(tran):
    t = tran["time"]
    into_vcp = tran["i(vhold_a)"]
    figures = {}

    iref = mean_over(t, tran["i(viref_a)"], *IDLE_WINDOW)
    figures["iref_ua"] = iref / 1e-6

    worst = 0.0
    idle_worst = 0.0
    for name, start in LEVELS.items():
        up = mean_over(t, into_vcp, start + UP_WINDOW[0], start + UP_WINDOW[1])
        dn = -mean_over(t, into_vcp, start + DN_WINDOW[0], start + DN_WINDOW[1])
        idle = mean_over(t, into_vcp, start + IDLE_WINDOW[0], start + IDLE_WINDOW[1])
        if up <= 0 or dn <= 0:
            raise MeasureError(f"no pump current at vcp {name}: up {up:.3g} A, dn {dn:.3g} A")
        mismatch = 100 * (up - dn) / (0.5 * (up + dn))
        figures[f"icp_up_ua_{name}"] = up / 1e-6
        figures[f"icp_dn_ua_{name}"] = dn / 1e-6
        figures[f"mismatch_pct_{name}"] = mismatch
        worst = max(worst, abs(mismatch))
        idle_worst = max(idle_worst, abs(idle))
    figures["mismatch_worst_pct"] = worst
    figures["idle_current_na"] = idle_worst / 1e-9
    figures["icp_ratio"] = figures["icp_up_ua_0p6"] * 1e-6 / iref

    nominal = 0.5 * (figures["icp_up_ua_0p6"] + figures["icp_dn_ua_0p6"])
    for code, start in TRIMS.items():
        up = mean_over(t, into_vcp, start + UP_WINDOW[0], start + UP_WINDOW[1]) / 1e-6
        dn = -mean_over(t, into_vcp, start + DN_WINDOW[0], start + DN_WINDOW[1]) / 1e-6
        figures[f"icp_up_ua_trim{code}"] = up
        figures[f"icp_dn_ua_trim{code}"] = dn
    figures["trim_step_pct"] = 100 * (
        0.5 * (figures["icp_up_ua_trim11"] + figures["icp_dn_ua_trim11"])
        - 0.5 * (figures["icp_up_ua_trim00"] + figures["icp_dn_ua_trim00"])
    ) / (3 * nominal)

    charges = []
    for k in range(SETTLE_CYCLES, PULSE_CYCLES):
        start = PULSE_START + k * PULSE_PERIOD
        charges.append(integral(t, into_vcp, start, start + PULSE_PERIOD))
    charge = float(np.mean(charges))
    figures["q_net_fc"] = charge / 1e-15
    figures["offset_ps"] = charge / (nominal * 1e-6) / 1e-12

    vdd = mean_over(t, tran["v(vdd_a)"], PULSE_START, PULSE_START + PULSE_CYCLES * PULSE_PERIOD)
    supply = -mean_over(
        t, tran["i(vdd_a)"],
        PULSE_START + SETTLE_CYCLES * PULSE_PERIOD, PULSE_START + PULSE_CYCLES * PULSE_PERIOD,
    )
    figures["power_uw"] = vdd * supply / 1e-6
    return figures


def comparator_figures(tran):
    t = tran["time"]
    vtune = tran["v(vtune_a)"]
    vdd = float(np.mean(tran["v(vdd_a)"]))
    figures = {}

    for name, when in SAMPLES.items():
        figures[f"vt_hi_v_at_{name}"] = value_at(t, tran["v(vt_hi_a)"], when)
        figures[f"vt_lo_v_at_{name}"] = value_at(t, tran["v(vt_lo_a)"], when)

    ref_hi = float(np.mean(tran["v(vref_hi)"]))
    ref_lo = float(np.mean(tran["v(vref_lo)"]))
    half = 0.5 * vdd
    lo_on = value_at(t, vtune, first_crossing(t, tran["v(vt_lo_a)"], half, "rise", *LO_ASSERT))
    lo_off = value_at(t, vtune, first_crossing(t, tran["v(vt_lo_a)"], half, "fall", *LO_RELEASE))
    hi_on = value_at(t, vtune, first_crossing(t, tran["v(vt_hi_a)"], half, "rise", *HI_ASSERT))
    hi_off = value_at(t, vtune, first_crossing(t, tran["v(vt_hi_a)"], half, "fall", *HI_RELEASE))
    figures["hi_assert_mv"] = (hi_on - ref_hi) / 1e-3
    figures["hi_release_mv"] = (hi_off - ref_hi) / 1e-3
    figures["hi_hysteresis_mv"] = (hi_on - hi_off) / 1e-3
    figures["lo_assert_mv"] = (lo_on - ref_lo) / 1e-3
    figures["lo_release_mv"] = (lo_off - ref_lo) / 1e-3
    figures["lo_hysteresis_mv"] = (lo_off - lo_on) / 1e-3

    # vtune_src delivers the charge out of its positive node
    charge = -integral(t, tran["i(vtune_src)"], *CAP_STEP)
    step = value_at(t, vtune, CAP_STEP[1]) - value_at(t, vtune, CAP_STEP[0])
    if abs(step) < 0.05:
        raise MeasureError(f"vtune step of {step:.3g} V is too small for the capacitance")
    figures["vtune_cap_ff"] = charge / step / 1e-15
    return figures


def preset_figures(tran):
    t = tran["time"]
    settled = mean_over(t, tran["v(vcp_b)"], *PRESET_SETTLED)
    vmid = mean_over(t, tran["v(vmid_b)"], *PRESET_SETTLED)
    released = value_at(t, tran["v(vcp_b)"], PRESET_RELEASED)
    return {
        "preset_vcp_v": settled,
        "preset_error_mv": (settled - vmid) / 1e-3,
        "release_rise_mv": (released - settled) / 1e-3,
    }


def filter_figures(ac):
    zero, poles, capacitance = fit_filter(ac["frequency"], ac["v(vtune_f)"])
    return {
        "filter_zero_khz": zero / 1e3,
        "filter_pole2_mhz": poles[0] / 1e6,
        "filter_pole3_mhz": poles[1] / 1e6,
        "filter_cap_pf": capacitance / 1e-12,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    tran = read_wrdata(folder / "cp_tran.txt", TRAN_COLUMNS)
    ac = read_ac(folder / "cp_filter.txt", ["v(vtune_f)"])

    figures = {}
    figures.update(pump_figures(tran))
    figures.update(comparator_figures(tran))
    figures.update(preset_figures(tran))
    figures.update(filter_figures(ac))
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"blk_cp: {error}", file=sys.stderr)
        sys.exit(1)
