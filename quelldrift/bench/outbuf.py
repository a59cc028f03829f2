# ============================================================================
# outbuf.py      Levels, duty cycle and count of the slices on the core
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.bench.blk_div2 import duty_cycle, edges_between
from quelldrift.bench.blk_outbuf import phasor
from quelldrift.measure import MeasureError, mean_over

CLOCKS = ("clk0", "clk90", "clk180", "clk270")
TANK = ("ip", "in", "qp", "qn")

# The receivers are AC-coupled with a 1 ns bias time constant, so the first
# window opens 3 ns into the run. qd_div2 loses its state while buf_en holds
# both of its clocks low and needs up to 2 ns to divide again, so the second
# window opens 2.5 ns after buf_en rises.
FIRST_FROM = 3.0e-9
SETTLE_AFTER_ENABLE = 2.5e-9
MINIMUM_CYCLES = 8


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def cycle_levels(t, v, level, t0, t1):
    """Highest and lowest value of each whole cycle between rising crossings in [t0, t1]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising crossings of {level:.3g} V in [{t0:.3g}, {t1:.3g}] s")
    highs, lows = [], []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = v[(t >= start) & (t <= end)]
        highs.append(inside.max())
        lows.append(inside.min())
    return np.array(highs), np.array(lows)


def clock_figures(t, v, level, t0, t1):
    """Lowest high level, highest low level and duty cycle of a clock over [t0, t1].

    A clock that stops or has runts in the window still gets figures, so that
    its rows fail rather than the bench: its extremes over the window, and
    the share of the window spent above level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    try:
        high, low = cycle_levels(t, v, level, t0, t1)
        inside = t <= t1
        return high.min(), low.max(), duty_cycle(t[inside], v[inside], level, t0)
    except MeasureError:
        inside = (t >= t0) & (t <= t1)
        above = mean_over(t, (v > level).astype(float), t0, t1)
        return v[inside].max(), v[inside].min(), above


def divider_count_right(clock_edges, divider_edges, t0, t1):
    """True when the divider rises exactly once every two clock rises over [t0, t1].

    Every divider period must hold two clock edges, and the divider edges must
    cover the window to within two clock periods at either end, so that a
    divider that stops part way through fails."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    clocks = clock_edges[(clock_edges >= t0) & (clock_edges <= t1)]
    if clocks.size < MINIMUM_CYCLES:
        raise MeasureError(f"only {clocks.size} clock edges in [{t0:.3g}, {t1:.3g}] s")
    period = (clocks[-1] - clocks[0]) / (clocks.size - 1)
    inside = divider_edges[(divider_edges >= t0) & (divider_edges <= t1)]
    if inside.size < 2:
        return False
    if inside[0] - t0 > 2.5 * period or t1 - inside[-1] > 2.5 * period:
        return False
    return bool(np.all(edges_between(clock_edges, inside) == 2))


def node_load(t, voltage, current, frequency, t0, t1):
    """Capacitance that a tank node sees at the fundamental, from the current into its taps."""
    cycles = math.floor((t1 - t0) * frequency)
    if cycles < 2:
        raise MeasureError(f"fewer than two cycles in [{t0:.3g}, {t1:.3g}] s")
    t1 = t0 + cycles / frequency
    admittance = phasor(t, current, frequency, t0, t1) / phasor(t, voltage, frequency, t0, t1)
    return admittance.imag / (2 * np.pi * frequency)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def windows(t, enable, vdd):
    """Settled windows before buf_en falls and after it rises again."""
    falls = measure.crossings(t, enable, 0.5 * vdd, "fall")
    rises = measure.crossings(t, enable, 0.5 * vdd, "rise")
    if falls.size != 1 or rises.size != 1 or not falls[0] < rises[0]:
        raise MeasureError(f"buf_en falls {falls.size} and rises {rises.size} times, not once each in that order")
    first = (FIRST_FROM, float(falls[0]))
    second = (float(rises[0]) + SETTLE_AFTER_ENABLE, float(t[-1]))
    for t0, t1 in (first, second):
        if t1 - t0 < 1e-9:
            raise MeasureError(f"window [{t0:.3g}, {t1:.3g}] s is shorter than 1 ns")
    return first, second


def figures(run_dir):
    names = [f"v({clock})" for clock in CLOCKS] + [f"v({node})" for node in TANK]
    names += [f"i(vtap_{node})" for node in TANK]
    names += ["v(buf_en)", "v(q_invert)", "v(div2)", "i(vvdd_dut)"]
    table = measure.read_wrdata(Path(run_dir) / "outbuf.txt", names)
    t = table["time"]
    enable = table["v(buf_en)"]
    vdd = float(enable[0])
    if not vdd > 0:
        raise MeasureError(f"buf_en starts at {vdd} V, not at vdd")
    half = 0.5 * vdd

    select = table["v(q_invert)"]
    first, second = windows(t, enable, vdd)
    if np.interp(first[1], t, select) > half or np.interp(second[0], t, select) < half:
        raise MeasureError("q_invert is not low in the first window and high in the second")

    highs, lows, duties, counts = [], [], [], []
    clock_edges = measure.crossings(t, table["v(clk0)"], half, "rise")
    divider_edges = measure.crossings(t, table["v(div2)"], half, "rise")
    for t0, t1 in (first, second):
        for clock in CLOCKS:
            high, low, duty = clock_figures(t, table[f"v({clock})"], half, t0, t1)
            highs.append(high)
            lows.append(low)
            duties.append(duty)
        counts.append(divider_count_right(clock_edges, divider_edges, t0, t1))

    # loads and supply over whole clk0 periods of the first window
    frequency = measure.frequency(t[t <= first[1]], table["v(clk0)"][t <= first[1]], half, first[0])
    edges = clock_edges[(clock_edges >= first[0]) & (clock_edges <= first[1])]
    power = -vdd * mean_over(t, table["i(vvdd_dut)"], edges[0], edges[-1])
    result = {
        "freq_ghz": frequency / 1e9,
        "high_min": min(highs) / vdd,
        "low_max": max(lows) / vdd,
        "duty_min_pct": 100 * min(duties),
        "duty_max_pct": 100 * max(duties),
        "div2_count_ok": 1 if all(counts) else 0,
        "power_mw": power * 1e3,
    }
    for node in TANK:
        load = node_load(t, table[f"v({node})"], table[f"i(vtap_{node})"], frequency, edges[0], edges[-1])
        result[f"load_{node}_ff"] = load * 1e15
    return result


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("outbuf: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        measure.print_figures(figures(run_dir))
    except MeasureError as error:
        print(f"outbuf: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
