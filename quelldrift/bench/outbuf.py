# ============================================================================
# outbuf.py      Levels, duty cycle and count of the slices on the core
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.bench.blk_outbuf import phasor, transition_times
from quelldrift.measure import MeasureError, duty_cycle, edges_between, mean_over

CLOCKS = ("clk0", "clk90", "clk180", "clk270")
TANK = ("ip", "in", "qp", "qn")

# The inverters are AC-coupled with a 1 ns bias time constant, so each run
# is measured from 3 ns on. qd_div2 leaves its imposed start split within
# about 1.5 ns of the first full clocks at slow, so its count starts at 4 ns.
SETTLE = 3.0e-9
DIVIDER_FROM = 4.0e-9
MINIMUM_CYCLES = 8
SETTINGS = (0, 1)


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


def edge_times(t, v, vdd, t0, t1):
    """Mean 20 to 80 % rise and fall time of a clock over [t0, t1].

    A clock without a whole edge of either kind in the window reads as one
    edge spanning the whole window, the slowest that the run can show."""
    inside = t <= t1
    times = []
    for edge in ("rise", "fall"):
        try:
            times.append(float(np.mean(transition_times(t[inside], v[inside], 0.2 * vdd, 0.8 * vdd, edge, t0))))
        except MeasureError:
            times.append(t1 - t0)
    return tuple(times)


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

def run_figures(path, setting):
    """Worst levels, duty cycles and divider count of one run, with its clk0 table."""
    names = [f"v({clock})" for clock in CLOCKS] + [f"v({node})" for node in TANK]
    names += [f"i(vtap_{node})" for node in TANK]
    names += ["v(buf_en)", "v(q_invert)", "v(div2)", "i(vvdd_dut)", "v(xbuf0.t)"]
    table = measure.read_wrdata(path, names)
    t = table["time"]
    vdd = float(np.median(table["v(buf_en)"]))
    if not vdd > 0 or np.min(table["v(buf_en)"]) < 0.9 * vdd:
        raise MeasureError(f"{path.name}: buf_en is not held at vdd")
    half = 0.5 * vdd
    t0, t1 = SETTLE, float(t[-1])
    if t1 - DIVIDER_FROM < 1e-9:
        raise MeasureError(f"{path.name}: run ends at {t1:.3g} s, less than 1 ns into the divider count")
    select = np.median(table["v(q_invert)"][t >= t0]) > half
    if select != bool(setting):
        raise MeasureError(f"{path.name}: q_invert is not {setting}")

    highs, lows, duties, edges = [], [], [], []
    for clock in CLOCKS:
        high, low, duty = clock_figures(t, table[f"v({clock})"], half, t0, t1)
        highs.append(high)
        lows.append(low)
        duties.append(duty)
        edges.append(edge_times(t, table[f"v({clock})"], vdd, t0, t1))
    clock_edges = measure.crossings(t, table["v(clk0)"], half, "rise")
    divider_edges = measure.crossings(t, table["v(div2)"], half, "rise")
    counted = divider_count_right(clock_edges, divider_edges, DIVIDER_FROM, t1)
    tail = float(np.min(table["v(xbuf0.t)"][t >= t0]))
    return {"vdd": vdd, "highs": highs, "lows": lows, "duties": duties, "counted": counted,
            "rises": [edge[0] for edge in edges], "falls": [edge[1] for edge in edges], "tail": tail,
            "table": table, "window": (t0, t1), "clock_edges": clock_edges}


def figures(run_dir):
    runs = [run_figures(Path(run_dir) / f"outbuf_{setting}.txt", setting) for setting in SETTINGS]
    vdd = runs[0]["vdd"]
    highs = [high for run in runs for high in run["highs"]]
    lows = [low for run in runs for low in run["lows"]]
    duties = [duty for run in runs for duty in run["duties"]]
    rises = [rise for run in runs for rise in run["rises"]]
    falls = [fall for run in runs for fall in run["falls"]]

    # loads and supply over whole clk0 periods of the first run
    first = runs[0]
    table = first["table"]
    t = table["time"]
    t0, t1 = first["window"]
    edges = first["clock_edges"][(first["clock_edges"] >= t0) & (first["clock_edges"] <= t1)]
    if edges.size < MINIMUM_CYCLES:
        raise MeasureError(f"only {edges.size} clk0 edges after {t0:.3g} s")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    power = -vdd * mean_over(t, table["i(vvdd_dut)"], edges[0], edges[-1])
    result = {
        "freq_ghz": frequency / 1e9,
        "high_min": min(highs) / vdd,
        "low_max": max(lows) / vdd,
        "duty_min_pct": 100 * min(duties),
        "duty_max_pct": 100 * max(duties),
        "div2_count_ok": 1 if all(run["counted"] for run in runs) else 0,
        "rise_max_ps": max(rises) * 1e12,
        "fall_max_ps": max(falls) * 1e12,
        "tail_min_v": min(run["tail"] for run in runs),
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
