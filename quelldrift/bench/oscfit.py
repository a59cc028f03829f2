# ============================================================================
# oscfit.py      Oscillator and divider fits for the loop bench
# ============================================================================

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from quelldrift import measure, spice
from quelldrift.measure import MeasureError

TARGET = 5e9
FIRST_BANDS = (16, 15)
FINE_MID = 8
LOAD = "100f"               # serializer clock input and wire
FDIV_LOAD = "5f"            # detector input
CML_SWING = 0.4             # qd_div2 latch swing below vdd
DIVIDER_HOLD = 1e-3         # sink on the low latch nodes, twice the tail current
DIVIDER_RELEASE = 3.0e-9    # the slices' coupling has settled by then
DIVIDER_RAMP = 0.4e-9       # hold falls to zero over this
MID = 23 / 48               # vmid over vdd, the centre of the window in qd_bias
STEP_GUESS = 31e6           # coarse step at typical, refined from the runs

# sweep run: mid window while fdiv first rises, then low end to high end (seconds)
SWEEP_HOLD = 4.5e-9
SWEEP_JUMP = 0.1e-9
SWEEP_STOP = 12.0e-9
SWEEP_SKIP = 0.3e-9
SWEEP_SPAN = (-0.1, 1.1)    # shares of the window, so that its ends are read whole
SWEEP_STILL = (2.0e-9, 4.4e-9)
SMOOTH_CYCLES = 5
GATE_WINDOWS = (3.58e-9, 6.38e-9, 9.18e-9, 11.98e-9)
GATE_RATIO_MAX = 0.85       # beyond this the three windows give no usable decay

# Hold run: either side of the lock voltage, then the port steps (seconds).
# The tank and the slices' coupling drift by about 1 MHz until 3 ns after the
# kick, which on the flat part of the curve is a large share of the step.
DELTA = 0.02                # vtune offset either side of the lock voltage, at 1.2 V
HOLD_LOW = (3.4e-9, 5.0e-9)
RAMP = (5.0e-9, 6.0e-9)
HOLD_HIGH = (6.6e-9, 8.6e-9)
PORT_STEP = (9.2e-9, 9.3e-9)
PORT_BEFORE = (7.6e-9, 9.2e-9)
PORT_AFTER = (9.8e-9, 11.1e-9)
PORT_RISE = 0.02            # step on the gate and tail ports, volts
STOP = 11.2e-9

BANDS = " ".join(f"band{k}" for k in range(31))
FINES = " ".join(f"fine{k}" for k in range(15))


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


def gate_start(vg, prefix=""):
    """vg at its running level, or left to the operating point.

    The running tank holds the gate bias some 5 mV above its operating point,
    and vg reaches that level with a time constant of about 6 ns through the
    4 pF on the centre taps. The oscillator's frequency follows vg by about
    0.6 MHz/mV, so a run that starts vg at the operating point drifts by
    more than a megahertz over its first 40 ns.
    """
    if vg is None:
        return "* vg from the operating point"
    return f".ic v({prefix}vg)={vg:.5f}"


def divider_state(c, prefix=""):
    """Dividers set with every output low, so fdiv rises on the first div2 edge.

    The slave and master of qd_div2 hold the same value, so the master has
    to track once before the slave turns the output. Every TSPC stage of
    qd_div16 holds t high and its output low.
    """
    high, low = c["vdd"], c["vdd"] - CML_SWING
    div2 = {"mp": high, "mn": low, "sp": high, "sn": low}
    div16 = {}
    for k in range(1, 5):
        div16.update({f"t{k}": high, f"x{k}": 0.0, f"y{k}": high,
                      f"a{k}": high, f"b{k}": 0.0, f"c{k}": 0.0})
    div16.update({"d2": 0.0, "d4": 0.0, "d8": 0.0, "q16": 0.0, "q16b": high})
    nodes = [f"v({prefix}xdiv2.{node})={value:.4g}" for node, value in div2.items()]
    nodes += [f"v({prefix}xdiv16.{node})={value:.4g}" for node, value in div16.items()]
    lines = [".ic " + " ".join(nodes[k:k + 6]) for k in range(0, len(nodes), 6)]

    # The slices' AC coupling settles over the first 2 ns, and their glitches
    # would move the divider's state by whole clock periods, differently in
    # every run. Sinks on the low latch nodes hold qd_div2, and with it
    # qd_div16, until then. The hold is released slowly, because a 50 ps
    # release kicked the qd_div2 slave out of its held 1.1 V split faster than
    # the latch regrows at slow, and it missed a toggle.
    release = f"pwl(0 {DIVIDER_HOLD} {DIVIDER_RELEASE} {DIVIDER_HOLD} {DIVIDER_RELEASE + DIVIDER_RAMP} 0)"
    for node in ("mn", "sn"):
        lines.append(f"ihold_{node} {prefix}xdiv2.{node} 0 {release}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Fit decks
# ----------------------------------------------------------------------------

def deck(c, band, name, vtune_source, port_steps, stop, vg=None):
    """Oscillator, slices, order flop and dividers as in the loop, vtune forced."""
    if port_steps:
        step = f"pwl(0 0 {PORT_STEP[0]} 0 {PORT_STEP[1]} {PORT_RISE})"
        gate = f"vmvg  vg  vg_core  {step}\nvmvbn vbn vbn_div {step}"
    else:
        gate = "vmvg  vg  vg_core  0\nvmvbn vbn vbn_div 0"
    return f"""* quelldrift oscillator and divider fit, band {band}
.include {c['header']}
.include {c['netlist']}
{code_sources(c, band, FINE_MID)}
vdd     vdd     0 {c['vdd']}
vosc    vosc    0 {c['vosc']}
vbias   bias_en 0 {c['vdd']}

* vtune forced through 100 Ohm and an ammeter
{vtune_source}
rvcp vcp vtune 100
vmtune vtune vtune_core 0

xcore ip in qp qn gip gin gqp gqn vtune_core vdd 0 {BANDS} {FINES} qd_vco_core
xcoils ip in qp qn gip gin gqp gqn vg_core vosc 0 qd_coils
xbias bias_en vg iref vbn vmid vref_hi vref_lo vdd 0 qd_bias
xpdiode iref iref vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* gate and tail ports through series sources that step them
{gate}

* output slices, order flop and dividers
xbuf0   ip in 0 vdd vbn clk0   vdd 0 qd_outbuf
xbuf180 in ip 0 vdd vbn clk180 vdd 0 qd_outbuf
xbuf90  qp qn 0 vdd vbn clk90  vdd 0 qd_outbuf
xbuf270 qn qp 0 vdd vbn clk270 vdd 0 qd_outbuf
xorder  clk0 clk90 clk180 clk270 order vdd 0 qd_order_flop
xdiv2   clk0 clk180 clk90 clk270 vbn_div div2 vdd 0 qd_div2
xdiv16  div2 fdiv vdd 0 qd_div16

* serializer, order and detector loads
cl0    clk0   0 {LOAD}
cl90   clk90  0 {LOAD}
cl180  clk180 0 {LOAD}
cl270  clk270 0 {LOAD}
corder order  0 2f
cfdiv  fdiv   0 {FDIV_LOAD}

{tank_kick()}
{divider_state(c)}
{gate_start(vg)}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 2p {stop:.4e} 0 2p
wrdata {name}.txt v(ip) v(in) v(vtune_core) i(vmtune) v(clk0) v(clk180) v(div2) v(fdiv)
+ v(xdiv2.sp) v(xdiv2.sn) v(xdiv16.d2) v(xdiv16.d4) v(xdiv16.d8) v(vref_lo) v(vref_hi)
+ v(vg_core) i(vmvg) v(vbn_div) i(vmvbn)
.endc
.end
"""


def sweep_deck(c, band, still=False):
    """vtune across the thresholds of qd_bias, whatever they are.

    vtune starts at mid window, near where the transistor run starts, so
    that fdiv's first edge comes as it will there. The still deck stops at
    the end of the mid-window part, which is all the band search needs.
    """
    start, end = SWEEP_SPAN
    ramp = f"{SWEEP_HOLD + SWEEP_JUMP} {start} {SWEEP_STOP} {end}"
    source = (f"vsweep sweep 0 pwl(0 0.5 {SWEEP_HOLD} 0.5 {ramp})\n"
              "bvcp vcp 0 v = v(vref_lo) + (v(vref_hi) - v(vref_lo)) * v(sweep)")
    if still:
        return deck(c, band, f"still_band{band}", source, False, SWEEP_STILL[1])
    return deck(c, band, f"sweep_band{band}", source, False, SWEEP_STOP)


def hold_deck(c, band, v_lock, vg=None):
    delta = DELTA * c["vdd"] / 1.2
    low, high = v_lock - delta, v_lock + delta
    source = f"vvcp vcp 0 pwl(0 {low} {RAMP[0]} {low} {RAMP[1]} {high})"
    return deck(c, band, "hold", source, True, STOP, vg)


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def tuning_curve(table):
    """Frequency of each cycle over the sweep, against vtune in that cycle."""
    t = table["time"]
    edges = measure.crossings(t, table["v(ip)"] - table["v(in)"], 0.0, "rise")
    edges = edges[edges >= SWEEP_HOLD + SWEEP_SKIP]
    if edges.size < 2 * SMOOTH_CYCLES:
        raise MeasureError(f"only {edges.size} cycles over the sweep")
    vtune = np.interp(0.5 * (edges[1:] + edges[:-1]), t, table["v(vtune_core)"])
    frequency = 1 / np.diff(edges)

    # a running mean over a few cycles takes out the step's jitter
    kernel = np.ones(SMOOTH_CYCLES) / SMOOTH_CYCLES
    vtune = np.convolve(vtune, kernel, "valid")
    frequency = np.convolve(frequency, kernel, "valid")
    if np.any(np.diff(vtune) <= 0):
        raise MeasureError("vtune does not rise over the sweep")
    return vtune, frequency


def window(table):
    """The comparator thresholds of qd_bias, the ends of the tuning window."""
    t = table["time"]
    low = measure.mean_over(t, table["v(vref_lo)"], SWEEP_HOLD, t[-1])
    high = measure.mean_over(t, table["v(vref_hi)"], SWEEP_HOLD, t[-1])
    if not low < high:
        raise MeasureError(f"window thresholds out of order ({low:.3f} V, {high:.3f} V)")
    return low, high


def crossing(vtune, frequency, target):
    """vtune where the curve first meets the target, or None."""
    above = np.nonzero(frequency >= target)[0]
    if not above.size or above[0] == 0:
        return None
    k = above[0]
    share = (target - frequency[k - 1]) / (frequency[k] - frequency[k - 1])
    return float(vtune[k - 1] + share * (vtune[k] - vtune[k - 1]))


def still_frequency(table):
    """Oscillator frequency at mid window, before the ramp."""
    t = table["time"]
    still = t <= SWEEP_STILL[1]
    diff = table["v(ip)"] - table["v(in)"]
    return measure.frequency(t[still], diff[still], 0.0, SWEEP_STILL[0])


def measure_sweep(table, target=TARGET):
    """Frequency at mid window and the voltage where the band meets the target.

    The varactors follow vtune with a delay, so the curve read on the ramp
    lies some 25 mV high. The still part at mid window gives one static
    point, and the curve is moved onto it.
    """
    low, high = window(table)
    t = table["time"]
    f_still = still_frequency(table)
    v_still = measure.mean_over(t, table["v(vtune_core)"], *SWEEP_STILL)

    vtune, frequency = tuning_curve(table)
    on_ramp = crossing(vtune, frequency, f_still)
    if on_ramp is None:
        raise MeasureError(f"the sweep does not pass its own mid-window frequency ({f_still / 1e9:.4f} GHz)")
    lag = on_ramp - v_still

    # first crossing of the target, and none where it falls outside the window
    v_lock = crossing(vtune, frequency, target)
    if v_lock is not None:
        v_lock -= lag
        if not low <= v_lock <= high:
            v_lock = None
    return {
        "f_mid": f_still,
        "v_lock": v_lock,
        "lag": lag,
        "window": (low, high),
    }


def settled_level(t, v, edges=GATE_WINDOWS):
    """Level that a first-order decay is heading for, and its shortfall at t = 0.

    The means of three equal windows step by d1 and then d2. For a decay
    d2/d1 is the same ratio r at every step, the rest of the way is
    d2 r/(1 - r), and the shortfall grows by 1/r for each window width back
    to t = 0. A ratio outside (0, GATE_RATIO_MAX) shows no usable decay, and
    the last window's mean is taken with no shortfall.
    """
    if len(edges) != 4:
        raise MeasureError("a settled level needs three windows")
    means = [measure.mean_over(t, v, edges[k], edges[k + 1]) for k in range(3)]
    d1, d2 = means[1] - means[0], means[2] - means[1]
    ratio = d2 / d1 if d1 else 0.0
    if not 0 < ratio < GATE_RATIO_MAX:
        return means[2], 0.0
    level = means[2] + d2 * ratio / (1 - ratio)
    width = edges[1] - edges[0]
    centre = 0.5 * (edges[0] + edges[1])

    # a window's mean of the decay is its centre value times sinh(x)/x
    x = -0.5 * np.log(ratio)
    return level, (level - means[0]) * ratio ** (-centre / width) * x / np.sinh(x)


def gate_levels(table):
    """vg at the operating point, its running level, and the start that lands on it.

    The starting tank takes charge from vg, and the bias restores it over
    some 6 ns. Starting vg above its operating point by the shortfall that
    the decay traces back to t = 0 leaves it near its running level after
    the first nanosecond. A hold run at tt started 10 mV up drifted by
    -0.55 mV over its windows, against +1.7 mV from the operating point.
    """
    t, v = table["time"], table["v(vg_core)"]
    level, shortfall = settled_level(t, v)
    return {"vg_op": float(v[0]), "vg_settled": float(level), "vg_start": float(v[0] + shortfall)}


def first_fdiv(table, vdd):
    """fdiv's first rising edge from the set state."""
    edges = measure.crossings(table["time"], table["v(fdiv)"], vdd / 2, "rise")
    edges = edges[edges > 20e-12]
    if edges.size == 0:
        raise MeasureError("fdiv never rose from the set state")
    return float(edges[0])


# fdiv back through every stage of the ripple counter to the div2 output
DIVIDER_CHAIN = ["v(fdiv)", "v(xdiv16.d8)", "v(xdiv16.d4)", "v(xdiv16.d2)", "v(div2)"]


def divider_delays(table, vdd, before):
    """Delays of both dividers for the last fdiv edge before a time.

    The edge is traced back stage by stage, each to the last rising edge of
    its input, so that a ripple longer than a clock period is still read
    whole. qd_div2's delay runs from the last clk0 or clk180 edge before its
    slave latch turns to its CMOS output.
    """
    t = table["time"]
    level = vdd / 2
    edges = measure.crossings(t, table["v(fdiv)"], level, "rise")
    edges = edges[(edges > 20e-12) & (edges < before)]
    if edges.size == 0:
        raise MeasureError("fdiv never rose from the set state")
    times = [edges[-1]]
    for name in DIVIDER_CHAIN[1:]:
        earlier = measure.crossings(t, table[name], level, "rise")
        earlier = earlier[earlier < times[-1]]
        if earlier.size == 0:
            raise MeasureError(f"no rising edge of {name} before the fdiv edge it should cause")
        times.append(earlier[-1])
    fdiv, div2 = times[0], times[-1]

    slave = table["v(xdiv2.sp)"] - table["v(xdiv2.sn)"]
    turns = np.sort(np.concatenate([measure.crossings(t, slave, 0.0, "rise"),
                                    measure.crossings(t, slave, 0.0, "fall")]))
    turns = turns[turns < div2]
    if turns.size == 0:
        raise MeasureError("the div2 slave latch did not turn before its output")
    clocks = np.sort(np.concatenate([measure.crossings(t, table["v(clk0)"], level, "rise"),
                                     measure.crossings(t, table["v(clk180)"], level, "rise")]))
    clocks = clocks[clocks < turns[-1]]
    if clocks.size == 0:
        raise MeasureError("no clock edge before the div2 slave turned")
    return {
        "div2_delay": float(div2 - clocks[-1]),
        "div16_delay": float(fdiv - div2),
        "delay": float(fdiv - clocks[-1]),
    }


def port_capacitance(t, v, i, before, after):
    """Charge into a port over the voltage it moved, between two windows.

    The current is taken as flowing into the port. Its mean in the window
    before the step is a leak, and is taken off the charge.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    leak = measure.mean_over(t, i, *before)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1] - 2 * leak) * np.diff(t))))
    moved = measure.mean_over(t, v, *after) - measure.mean_over(t, v, *before)
    if abs(moved) < 1e-3:
        raise MeasureError(f"the port moved only {moved * 1e3:.2f} mV")
    return (measure.mean_over(t, charge, *after) - measure.mean_over(t, charge, *before)) / moved


def measure_hold(table, target=TARGET):
    """Gain, vtune load and the gate and tail loads around the lock voltage."""
    t = table["time"]
    diff = table["v(ip)"] - table["v(in)"]
    low = t < HOLD_LOW[1]
    high = t < HOLD_HIGH[1]
    f_low = measure.frequency(t[low], diff[low], 0.0, HOLD_LOW[0])
    f_high = measure.frequency(t[high], diff[high], 0.0, HOLD_HIGH[0])
    v_low = measure.mean_over(t, table["v(vtune_core)"], *HOLD_LOW)
    v_high = measure.mean_over(t, table["v(vtune_core)"], *HOLD_HIGH)
    if v_high - v_low <= 0:
        raise MeasureError("vtune did not rise over the fit's ramp")

    # current drawn over the ramp, less its ends, over the ramp's slope
    current = measure.mean_over(t, table["i(vmtune)"], RAMP[0] + 0.1e-9, RAMP[1] - 0.1e-9)
    slope = (v_high - v_low) / (RAMP[1] - RAMP[0])
    f0 = 0.5 * (f_low + f_high)
    v0 = 0.5 * (v_low + v_high)
    kvco = (f_high - f_low) / (v_high - v_low)
    if kvco <= 0:
        raise MeasureError(f"frequency falls with vtune ({kvco / 1e6:.1f} MHz/V)")
    return {
        "f0": f0,
        "kvco": kvco,
        "v0": v0,
        "v_lock": v0 + (target - f0) / kvco,
        "cvt": current / slope,
        "vg_drift": measure.mean_over(t, table["v(vg_core)"], *HOLD_HIGH)
        - measure.mean_over(t, table["v(vg_core)"], *HOLD_LOW),
        "cvg": port_capacitance(t, table["v(vg_core)"], table["i(vmvg)"], PORT_BEFORE, PORT_AFTER),
        "ctail": port_capacitance(t, table["v(vbn_div)"], table["i(vmvbn)"], PORT_BEFORE, PORT_AFTER),
    }


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

FIT_COLUMNS = ["v(ip)", "v(in)", "v(vtune_core)", "i(vmtune)", "v(clk0)", "v(clk180)", "v(div2)",
               "v(fdiv)", "v(xdiv2.sp)", "v(xdiv2.sn)", "v(xdiv16.d2)", "v(xdiv16.d4)",
               "v(xdiv16.d8)", "v(vref_lo)", "v(vref_hi)", "v(vg_core)", "i(vmvg)",
               "v(vbn_div)", "i(vmvbn)"]


def sweep(c, folder, run=spice.run):
    """Band nearest the target at mid window, its lock voltage and fdiv's first edge.

    The band search reads only the mid-window part of each band, from short
    still runs, and the chosen band alone is swept across the window.
    """
    f_mid = {}

    def still(band):
        run(sweep_deck(c, band, still=True), folder, f"still_band{band}")
        f_mid[band] = still_frequency(measure.read_wrdata(folder / f"still_band{band}.txt", FIT_COLUMNS))

    # tt wants the start band and fast the one below, so both run at once
    with ThreadPoolExecutor(len(FIRST_BANDS)) as pool:
        list(pool.map(still, FIRST_BANDS))

    for _ in range(4):
        codes = sorted(f_mid)
        step = (f_mid[codes[-1]] - f_mid[codes[0]]) / (codes[-1] - codes[0])
        if step <= 0:
            raise MeasureError("frequency does not rise with the band code")
        nearest = min(f_mid, key=lambda code: abs(f_mid[code] - TARGET))
        wanted = int(np.clip(nearest + round((TARGET - f_mid[nearest]) / step), 0, 31))
        if wanted in f_mid:
            break
        still(wanted)
    else:
        raise MeasureError("the band search did not settle in four more still runs")

    run(sweep_deck(c, wanted), folder, f"sweep_band{wanted}")
    table = measure.read_wrdata(folder / f"sweep_band{wanted}.txt", FIT_COLUMNS)
    chosen = measure_sweep(table)
    if chosen["v_lock"] is None:
        raise MeasureError(f"band {wanted} does not reach {TARGET / 1e9} GHz inside the window")
    return {**chosen, "first_fdiv": first_fdiv(table, c["vdd"]), **gate_levels(table),
            "band": wanted, "fine": FINE_MID}


def hold(c, swept, folder, run=spice.run):
    """Gain, loads and divider delay either side of the sweep's lock voltage."""
    run(hold_deck(c, swept["band"], swept["v_lock"], swept["vg_start"]), folder, "hold")
    table = measure.read_wrdata(folder / "hold.txt", FIT_COLUMNS)
    return {**measure_hold(table), **divider_delays(table, c["vdd"], PORT_STEP[0]),
            "first_fdiv": first_fdiv(table, c["vdd"])}
