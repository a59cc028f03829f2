# ============================================================================
# order.py      Phase order after starts from rest, through the select
# ============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from quelldrift import measure, spice
from quelldrift.bench import oscfit
from quelldrift.bench.iq import CLOCKS
from quelldrift.measure import MeasureError
from quelldrift.spice import SpiceError

BAND = 16
FINE = 8
LOAD = "100f"

# seeded cell first, then the other after the lead (s)
STARTS = [(cell, lead) for cell in ("i", "q") for lead in (1e-12, 5e-12, 20e-12, 50e-12)]

# ----------------------------------------------------------------------------
# Sequencer timeline (s)
# ----------------------------------------------------------------------------
# The sequencer's states keep their order but are cut from hundreds of
# nanoseconds to the few that the oscillator and the slices need. A start
# seeded with a 1 ps lead is within 1 deg of quadrature only after about
# 6.4 ns (tt and slow), and the first read leaves the flop about 1 ns more.

SEED_AT    = 0.1e-9
SEED_WIDTH = 20e-12
SEED_AMPS  = 10e-6
ENABLE_AT  = 2.5e-9
READ_AT    = 7.5e-9
MUTE_AT    = 7.6e-9
INVERT_AT  = 8.0e-9
UNMUTE_AT  = 8.4e-9
CHECK_AT   = 10.4e-9
EDGE       = 100e-12 / 0.6      # 100 ps from 20 to 80 %
STEP       = "4p"

WINDOW     = 1.0e-9             # order read from the waveforms before each read
LEADS_DEG  = (45.0, 135.0)      # a lag inside this range is a lead of one output over the next


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def ramp(at):
    """Expression that rises from 0 to 1 over one logic edge from at."""
    return f"min(max((time - {at:.6e}) / {EDGE:.6e}, 0), 1)"


def window(at):
    """Expression that is 1 for 50 ps from at, with 10 ps edges."""
    return (f"min(max((time - {at:.6e}) / 10p, 0), 1) "
            f"- min(max((time - {at + 60e-12:.6e}) / 10p, 0), 1)")


def seed(name, plus, minus, at):
    return (f"iseed{name} {plus} {minus} pwl(0 0 {at:.6e} 0 {at + 10e-12:.6e} {SEED_AMPS:.3e} "
            f"{at + 10e-12 + SEED_WIDTH:.6e} {SEED_AMPS:.3e} {at + 20e-12 + SEED_WIDTH:.6e} 0)")


def deck(c, first, lead):
    vdd = c["vdd"]
    at = {"i": SEED_AT, "q": SEED_AT}
    at["q" if first == "i" else "i"] += lead
    return f"""* quelldrift order start, {first} seeded {lead * 1e12:.0f} ps first
.include {c['header']}
.include {c['netlist']}
{oscfit.code_sources(c, BAND, FINE)}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
rvss  vss  0   1m
vvdd  vdd  vss {vdd}
vvosc vosc vss {c['vosc']}

vbias_en bias_en vss {vdd}
xbias    bias_en vg iref vbn vmid vref_hi vref_lo vdd vss qd_bias
xpdiode  iref iref vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

rr3 vmid  vtune 2.7k
cc3 vtune vss   1.1p

* ----------------------------------------------------------------------------
* Oscillator, at rest in the operating point
* ----------------------------------------------------------------------------
xcore ip in qp qn gip gin gqp gqn vtune vdd vss
+ {' '.join(f'band{k}' for k in range(31))}
+ {' '.join(f'fine{k}' for k in range(15))}
+ qd_vco_core
xcoils ip in qp qn gip gin gqp gqn vg vosc vss qd_coils

{seed('i', 'ip', 'in', at['i'])}
{seed('q', 'qp', 'qn', at['q'])}

* ----------------------------------------------------------------------------
* Slices and loads
* ----------------------------------------------------------------------------
xbuf0   ip in vss      buf_en vbn clk0   vdd vss qd_outbuf
xbuf180 in ip vss      buf_en vbn clk180 vdd vss qd_outbuf
xbuf90  qp qn q_invert buf_en vbn clk90  vdd vss qd_outbuf
xbuf270 qn qp q_invert buf_en vbn clk270 vdd vss qd_outbuf

cser0   clk0   vss {LOAD}
cser90  clk90  vss {LOAD}
cser180 clk180 vss {LOAD}
cser270 clk270 vss {LOAD}

xorder clk0 clk90 clk180 clk270 order vdd vss qd_order_flop
corder order vss 2f

xdiv2 clk0 clk180 clk90 clk270 vbn div2 vdd vss qd_div2
cdiv2 div2 vss 5f

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* The read samples order onto seen. If it reads 1, the outputs are held low
* while q_invert rises, as the sequencer does. Both lines leave through the
* 200 ohm of a logic output.
bread vss seen i = 0.1 * (v(order) - v(seen)) * ({window(READ_AT)})
cseen seen vss 1p
rseen seen vss 1e12

bq_invert q_invert_drive vss v = {vdd} * (v(seen) > {vdd / 2}) * {ramp(INVERT_AT)}
rq_invert q_invert_drive q_invert 200
bbuf_en   buf_en_drive   vss v = {vdd} * {ramp(ENABLE_AT)} * (1 - (v(seen) > {vdd / 2}) * ({ramp(MUTE_AT)} - {ramp(UNMUTE_AT)}))
rbuf_en   buf_en_drive   buf_en 200

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {STEP} {CHECK_AT:.6e} 0 {STEP}
wrdata order.txt v(ip) v(in) v(qp) v(qn) v(clk0) v(clk90) v(clk180) v(clk270) v(order) v(q_invert) v(buf_en)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def lead_deg(t, a, b, level, t0, t1):
    """Mean lag of b behind a over [t0, t1] in degrees, or None if either is still."""
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"too few samples in [{t0:.3g}, {t1:.3g}] s")
    for v in (a, b):
        if not np.min(v[inside]) < level < np.max(v[inside]):
            return None
    try:
        return measure.lag_deg(t[inside], a[inside], b[inside], level, level)
    except MeasureError:
        return None


def logic_level(t, v, vdd, t0, t1):
    """Mean of v over [t0, t1] as 0 or 1, or None between 0.2 and 0.8 of vdd."""
    level = measure.mean_over(t, v, t0, t1) / vdd
    if 0.2 < level < 0.8:
        return None
    return int(level > 0.5)


def in_quadrature(angle):
    return angle is not None and LEADS_DEG[0] < angle < LEADS_DEG[1]


def start_figures(table, vdd):
    """Raw order, flop reads and output order of one start."""
    t = table["time"]
    if t[-1] < CHECK_AT - 1e-12:
        raise MeasureError(f"run ends at {t[-1]:.3g} s, before the check at {CHECK_AT:.3g} s")
    end = t[-1]
    cell_i = table["v(ip)"] - table["v(in)"]
    cell_q = table["v(qp)"] - table["v(qn)"]

    raw = lead_deg(t, cell_i, cell_q, 0.0, READ_AT - WINDOW, READ_AT)
    if raw is None:
        raise MeasureError("the oscillator does not run by the first read")
    first_read = logic_level(t, table["v(order)"], vdd, READ_AT - 0.2e-9, READ_AT)
    last_read = logic_level(t, table["v(order)"], vdd, end - 0.2e-9, end)

    half = 0.5 * vdd
    clocks = [table[f"v({name})"] for name in CLOCKS]
    leads = [lead_deg(t, a, b, half, end - WINDOW, end)
             for a, b in zip(clocks, clocks[1:] + clocks[:1])]
    return {
        "reversed": raw < 0.0,
        "first_read": first_read,
        "last_read": last_read,
        "inverted": logic_level(t, table["v(q_invert)"], vdd, end - 0.2e-9, end) == 1,
        "right": all(in_quadrature(angle) for angle in leads),
    }


def totals(starts):
    """Counts over all starts.

    A reversed start counts as exercising the select only if q_invert was
    set, so a flop that misses the reversed order cannot meet order_exercised.
    """
    return {
        "wrong_starts": sum(not start["right"] for start in starts),
        "reversed_starts": sum(start["reversed"] and start["inverted"] for start in starts),
        "raw_reversed_starts": sum(start["reversed"] for start in starts),
        "misread_starts": sum(start["first_read"] != int(start["reversed"]) for start in starts),
        "check_fails": sum(start["last_read"] != 0 for start in starts),
        "starts": len(starts),
    }


def read_start(folder):
    names = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(order)", "v(q_invert)"]
    names += [f"v({clock})" for clock in CLOCKS]
    return measure.read_wrdata(Path(folder) / "order.txt", names)


def run_start(c, first, lead):
    name = f"start_{first}_{lead * 1e12:.0f}ps"
    folder = c["folder"] / name
    spice.run(deck(c, first, lead), folder, name)
    start = start_figures(read_start(folder), c["vdd"])
    print(f"order: {name}: reversed {int(start['reversed'])}, reads {start['first_read']} "
          f"then {start['last_read']}, q_invert {int(start['inverted'])}, "
          f"I leads Q {int(start['right'])}", file=sys.stderr)
    return start


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase order after starts from rest")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args(argv)

    try:
        c = spice.corner()
        with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
            runs = [pool.submit(run_start, c, first, lead) for first, lead in STARTS]
            starts = [run.result() for run in runs]
        measure.print_figures(totals(starts))
    except (SpiceError, MeasureError) as error:
        print(f"order: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
