# ============================================================================
# oscfit.py      Oscillator gain and vtune load for the loop bench
# ============================================================================

import numpy as np

from quelldrift import measure, spice
from quelldrift.measure import MeasureError
from quelldrift.spice import ROOT

TARGET = 5e9
BAND_START = 16
FINE_MID = 8
STEP_GUESS = 31e6           # coarse step at typical, refined from the runs
DELTA = 0.05                # vtune offset either side of mid, at 1.2 V
MID = 23 / 48               # vmid over vdd, the centre of the window in qd_bias
LOAD = "125f"               # serializer input and wire, divider or flop input

# hold low, ramp, hold high (seconds)
HOLD_LOW = (2.0e-9, 4.0e-9)
RAMP = (4.0e-9, 5.0e-9)
HOLD_HIGH = (5.6e-9, 8.0e-9)
STOP = 8.0e-9


# ----------------------------------------------------------------------------
# Deck pieces shared with the loop bench
# ----------------------------------------------------------------------------

def code_sources(c, band, fine):
    """Band and fine lines, each through the 200 Ohm of a logic output."""
    lines = []
    for k in range(31):
        level = c["vdd"] if k < 31 - band else 0.0
        lines.append(f"vband{k} band{k}_drive 0 {level}\nrband{k} band{k}_drive band{k} 200")
    for k in range(15):
        level = c["vdd"] if k < 15 - fine else 0.0
        lines.append(f"vfine{k} fine{k}_drive 0 {level}\nrfine{k} fine{k}_drive fine{k} 200")
    return "\n".join(lines)


def tank_kick(prefix=""):
    """Start near full amplitude with Q a quarter period behind I.

    The coils short the tank at DC, so each primary carries its peak current
    in the operating point from a source released at t = 0 (cell I) and
    50 ps later (cell Q).
    """
    return (f"ikicki {prefix}ip {prefix}in pwl(0 30m 2p 0)\n"
            f"ikickq {prefix}qp {prefix}qn pwl(0 30m 50p 30m 52p 0)")


# ----------------------------------------------------------------------------
# Fit runs
# ----------------------------------------------------------------------------

def deck(c, band):
    v0 = MID * c["vdd"]
    low, high = v0 - DELTA * c["vdd"] / 1.2, v0 + DELTA * c["vdd"] / 1.2
    return f"""* quelldrift oscillator fit, band {band}
.include {c['header']}
.include {c['netlist']}
{code_sources(c, band, FINE_MID)}
vdd     vdd     0 {c['vdd']}
vosc    vosc    0 {c['vosc']}
vbias   bias_en 0 {c['vdd']}

* vtune from a stiff source, low then high, through an ammeter
vvcp vcp 0 pwl(0 {low} {RAMP[0]} {low} {RAMP[1]} {high})
rvcp vcp vtune 100
vmtune vtune vtune_core 0

xcore ip in qp qn gip gin gqp gqn vtune_core vdd 0
+ {' '.join(f'band{k}' for k in range(31))}
+ {' '.join(f'fine{k}' for k in range(15))}
+ qd_vco_core
xcoils ip in qp qn gip gin gqp gqn vg vosc 0 qd_coils
xbias bias_en vg iref vbn vmid vref_hi vref_lo vdd 0 qd_bias
xpdiode iref iref vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* output slices into the serializer loads
xbuf0   ip in 0 vdd clk0   vdd 0 qd_outbuf
xbuf180 in ip 0 vdd clk180 vdd 0 qd_outbuf
xbuf90  qp qn 0 vdd clk90  vdd 0 qd_outbuf
xbuf270 qn qp 0 vdd clk270 vdd 0 qd_outbuf
cl0   clk0   0 {LOAD}
cl90  clk90  0 {LOAD}
cl180 clk180 0 {LOAD}
cl270 clk270 0 {LOAD}

{tank_kick()}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 2p {STOP} 1.5n
wrdata fit_band{band}.txt v(ip) v(in) v(vtune) i(vmtune)
.endc
.end
"""


def measure_band(table):
    t = table["time"]
    diff = table["v(ip)"] - table["v(in)"]
    f_low = measure.frequency(t[t < HOLD_LOW[1]], diff[t < HOLD_LOW[1]], 0.0, HOLD_LOW[0])
    f_high = measure.frequency(t, diff, 0.0, HOLD_HIGH[0])
    v_low = measure.mean_over(t, table["v(vtune)"], *HOLD_LOW)
    v_high = measure.mean_over(t, table["v(vtune)"], HOLD_HIGH[0], t[-1])

    # current drawn over the ramp, less its ends, over the ramp's slope
    current = measure.mean_over(t, table["i(vmtune)"], RAMP[0] + 0.1e-9, RAMP[1] - 0.1e-9)
    slope = (v_high - v_low) / (RAMP[1] - RAMP[0])
    if v_high - v_low <= 0:
        raise MeasureError("vtune did not rise over the fit's ramp")
    return {
        "f0": 0.5 * (f_low + f_high),
        "kvco": (f_high - f_low) / (v_high - v_low),
        "v0": 0.5 * (v_low + v_high),
        "cvt": current / slope,
    }


def fit(c, folder):
    """Band nearest the target at mid window, and the gain and load there."""
    results = {}
    band = BAND_START
    for _ in range(4):
        spice.run(deck(c, band), folder, f"fit_band{band}")
        table = measure.read_wrdata(folder / f"fit_band{band}.txt",
                                    ["v(ip)", "v(in)", "v(vtune)", "i(vmtune)"])
        results[band] = measure_band(table)
        if len(results) >= 2:
            codes = sorted(results)
            step = (results[codes[-1]]["f0"] - results[codes[0]]["f0"]) / (codes[-1] - codes[0])
        else:
            step = STEP_GUESS
        if step <= 0:
            raise MeasureError("frequency does not rise with the band code")
        nearest = min(results, key=lambda code: abs(results[code]["f0"] - TARGET))
        wanted = int(np.clip(nearest + round((TARGET - results[nearest]["f0"]) / step), 0, 31))
        if wanted in results:
            break
        band = wanted

    chosen = results[wanted]
    if abs(chosen["f0"] - TARGET) > step:
        raise MeasureError(f"no band reaches {TARGET / 1e9} GHz at mid window")
    return {**chosen, "band": wanted, "fine": FINE_MID, "cvg": 0.7e-12}
