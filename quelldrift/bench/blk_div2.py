# ============================================================================
# blk_div2.py      Figures of the qd_div2 block testbench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.measure import MeasureError, integral, mean_over

CLOCKS = ("clk0", "clk90", "clk180", "clk270")
RATIO = 2


# ----------------------------------------------------------------------------
# Divider measurements
# ----------------------------------------------------------------------------

def duty_cycle(t, v, level, t_from=0.0):
    """Mean share of each period, rising edge to rising edge, spent above level."""
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[rises >= t_from]
    falls = measure.crossings(t, v, level, "fall")
    shares = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period from {start:.4g} s")
        shares.append((inside[0] - start) / (end - start))
    if len(shares) < 2:
        raise MeasureError(f"only {len(shares)} whole periods after {t_from} s")
    return float(np.mean(shares))


def edges_between(fast_edges, slow_edges):
    """Number of fast edges in each interval [a, b) between successive slow edges."""
    fast_edges = np.sort(np.asarray(fast_edges, dtype=float))
    slow_edges = np.sort(np.asarray(slow_edges, dtype=float))
    if slow_edges.size < 2:
        raise MeasureError(f"only {slow_edges.size} edges of the slow signal")
    counts = np.searchsorted(fast_edges, slow_edges[1:]) - np.searchsorted(fast_edges, slow_edges[:-1])
    return counts.astype(int)


def steady_from(fast_edges, slow_edges, ratio):
    """First slow edge after which every slow period holds exactly ratio fast edges."""
    slow_edges = np.sort(np.asarray(slow_edges, dtype=float))
    counts = edges_between(fast_edges, slow_edges)
    wrong = np.nonzero(counts != ratio)[0]
    if wrong.size == 0:
        return float(slow_edges[0])
    if wrong[-1] >= counts.size - 2:
        raise MeasureError(f"the division is not steady at the end of the run (counts {counts[-3:]})")
    return float(slow_edges[wrong[-1] + 1])


def input_capacitance(t, v, current, level, half_window, t_from=0.0):
    """Charge taken by a pin over each rising edge, divided by the step."""
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[(edges - half_window >= max(t_from, t[0])) & (edges + half_window <= t[-1])]
    if edges.size < 2:
        raise MeasureError(f"only {edges.size} whole rising edges after {t_from} s")
    charge = [integral(t, current, edge - half_window, edge + half_window) for edge in edges]
    step = [np.interp(edge + half_window, t, v) - np.interp(edge - half_window, t, v) for edge in edges]
    if min(step) <= 0:
        raise MeasureError("a rising edge has no step")
    return float(np.mean(charge) / np.mean(step))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(run_dir):
    names = [f"v({clock})" for clock in CLOCKS] + [f"i(v{clock})" for clock in CLOCKS]
    names += ["v(div2)", "i(vdd)"]
    table = measure.read_wrdata(Path(run_dir) / "div2.txt", names)
    t = table["time"]
    clk0 = table["v(clk0)"]
    out = table["v(div2)"]
    vdd = float(np.max(clk0))
    half = 0.5 * vdd

    # steady division
    clock_edges = measure.crossings(t, clk0, half, "rise")
    if clock_edges.size < 4:
        raise MeasureError(f"only {clock_edges.size} clock edges")
    clock_period = (clock_edges[-1] - clock_edges[0]) / (clock_edges.size - 1)
    out_edges = measure.crossings(t, out, half, "rise")
    start = steady_from(clock_edges, out_edges, RATIO)
    t_from = max(start, 0.5 * t[-1])

    f_in = measure.frequency(t, clk0, half, t_from)
    f_out = measure.frequency(t, out, half, t_from)
    counts = edges_between(clock_edges, out_edges[out_edges >= t_from])

    # supply, over whole output periods
    window = out_edges[out_edges >= t_from]
    power = -vdd * mean_over(t, table["i(vdd)"], window[0], window[-1])

    result = {
        "f_in_ghz": f_in / 1e9,
        "f_out_ghz": f_out / 1e9,
        "division": counts.sum() / counts.size,
        "clk_edges_per_out_min": counts.min(),
        "clk_edges_per_out_max": counts.max(),
        "start_ns": start * 1e9,
        "duty_pct": 100 * duty_cycle(t, out, half, t_from),
        "out_high_v": np.max(out[t >= t_from]),
        "out_low_v": np.min(out[t >= t_from]),
        "power_mw": power * 1e3,
    }

    # a source current is positive into its plus node, so the pin takes minus it
    for clock in CLOCKS:
        cin = input_capacitance(t, table[f"v({clock})"], -table[f"i(v{clock})"], half,
                                0.25 * clock_period, t_from)
        result[f"cin_{clock}_ff"] = cin * 1e15
    return result


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("blk_div2: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        measure.print_figures(figures(run_dir))
    except MeasureError as error:
        print(f"blk_div2: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
