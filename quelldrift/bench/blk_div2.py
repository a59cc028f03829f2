# ============================================================================
# blk_div2.py      Figures of the qd_div2 block testbench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.measure import (MeasureError, duty_cycle, edges_between, input_capacitance,
                                 mean_over, steady_from)

CLOCKS = ("clk0", "clk90", "clk180", "clk270")
RATIO = 2


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(run_dir):
    names = [f"v({clock})" for clock in CLOCKS] + [f"i(v{clock})" for clock in CLOCKS]
    names += ["v(vdd)", "v(div2)", "i(vdd)"]
    table = measure.read_wrdata(Path(run_dir) / "div2.txt", names)
    t = table["time"]
    clk0 = table["v(clk0)"]
    out = table["v(div2)"]
    vdd = float(np.median(table["v(vdd)"]))
    if not vdd > 0:
        raise MeasureError(f"supply reads {vdd} V")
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
