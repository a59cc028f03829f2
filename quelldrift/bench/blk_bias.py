# ============================================================================
# blk_bias.py      Figures of the qd_bias block testbench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.measure import MeasureError

WAVES = "bias.txt"
COLUMNS = [
    "v(vdd)", "v(bias_en)", "v(vg)", "v(vbn)", "v(vmid)", "v(vref_hi)",
    "v(vref_lo)", "v(vfilt)", "i(vsup)", "i(viref)", "i(vsw_lo)", "i(vsw_hi)",
    "i(vtail)", "i(vr1)",
]

FINAL_WINDOW    = 200e-9              # averaged for the settled values
OFF_WINDOW      = (-100e-9, -10e-9)   # before bias_en rises, with vdd up
SETTLE_SHARE    = 0.01                # settled within 1% of the final value
GM_STEP         = 10e-3               # gate difference of the two switch copies
SWITCH_WIDTH_UM = 100.0
R1_BIAS         = 0.5                 # volts across the R1 copy
ICP_R1_NOMINAL  = 20e-6 * 13e3 / 1.2


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def window_mean(t, v, t0, t1):
    """Mean of v over [t0, t1]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = v[(t >= t0) & (t <= t1)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two samples in [{t0}, {t1}]")
    return float(np.mean(inside))


def final_value(t, v, window):
    """Mean of v over the last window seconds."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    tail = v[t >= t[-1] - window]
    if tail.size < 2:
        raise MeasureError(f"fewer than two samples in the last {window} s")
    return float(np.mean(tail))


def settling_time(t, v, t_start, tolerance, final):
    """Time after t_start at which v last leaves final +- tolerance."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"start {t_start} lies outside the run")
    outside = np.abs(v - final) > tolerance
    if outside[-1]:
        raise MeasureError("the signal is still outside its band at the end of the run")

    index = np.nonzero(outside & (t >= t_start))[0]
    if index.size == 0:
        return 0.0

    # interpolate where the last excursion re-enters the band
    k = index[-1]
    edge = final + np.sign(v[k] - final) * tolerance
    t_in = t[k] + (t[k + 1] - t[k]) * (edge - v[k]) / (v[k + 1] - v[k])
    return float(t_in - t_start)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(waves):
    t = waves["time"]
    vdd = final_value(t, waves["v(vdd)"], FINAL_WINDOW)
    final = {name: final_value(t, waves[name], FINAL_WINDOW) for name in COLUMNS}

    enable = measure.crossings(t, waves["v(bias_en)"], vdd / 2, "rise")
    if enable.size != 1:
        raise MeasureError(f"bias_en rises {enable.size} times, expected once")
    t_enable = enable[0]

    off = {name: window_mean(t, waves[name], t_enable + OFF_WINDOW[0], t_enable + OFF_WINDOW[1])
           for name in ("v(vdd)", "v(vg)", "i(vsup)", "i(viref)")}

    iref = final["i(viref)"]
    r1 = -R1_BIAS / final["i(vr1)"]
    # ngspice counts source current into the positive node
    power = -final["v(vdd)"] * final["i(vsup)"]
    if iref <= 0 or r1 <= 0 or power <= 0:
        raise MeasureError("iref, R1 or supply power has the wrong sign")

    switch_gm = (final["i(vsw_lo)"] - final["i(vsw_hi)"]) / GM_STEP / SWITCH_WIDTH_UM

    vg_settle = settling_time(t, waves["v(vg)"], t_enable,
                              SETTLE_SHARE * final["v(vg)"], final["v(vg)"])
    vmid_settle = settling_time(t, waves["v(vfilt)"], t_enable,
                                SETTLE_SHARE * final["v(vfilt)"], final["v(vfilt)"])

    return {
        "vg_v": final["v(vg)"],
        "switch_gm_us_per_um": switch_gm * 1e6,
        "iref_ua": iref * 1e6,
        "icp_r1_norm": iref * r1 / vdd / ICP_R1_NOMINAL,
        "vbn_v": final["v(vbn)"],
        "tail_ua": -final["i(vtail)"] * 1e6,
        "vmid_v": final["v(vmid)"],
        "vref_hi_v": final["v(vref_hi)"],
        "vref_lo_v": final["v(vref_lo)"],
        "vg_settle_ns": vg_settle * 1e9,
        "vmid_settle_ns": vmid_settle * 1e9,
        "power_uw": power * 1e6,
        "vg_off_mv": off["v(vg)"] * 1e3,
        "iref_off_na": off["i(viref)"] * 1e9,
        "power_off_nw": -off["v(vdd)"] * off["i(vsup)"] * 1e9,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("blk_bias: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        waves = measure.read_wrdata(Path(folder) / WAVES, COLUMNS)
        measure.print_figures(figures(waves))
    except MeasureError as error:
        print(f"blk_bias: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
