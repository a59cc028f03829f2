# ============================================================================
# blk_div16.py      Figures of the qd_div16 block testbench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.measure import MeasureError, duty_cycle, edges_between, mean_over, steady_from

RATIO = 16


def figures(run_dir):
    table = measure.read_wrdata(Path(run_dir) / "div16.txt", ["v(in)", "v(fdiv)", "i(vdd)"])
    t = table["time"]
    clock = table["v(in)"]
    fdiv = table["v(fdiv)"]
    vdd = float(np.max(clock))
    half = 0.5 * vdd

    # steady division
    in_edges = measure.crossings(t, clock, half, "rise")
    if in_edges.size < 4:
        raise MeasureError(f"only {in_edges.size} input edges")
    fdiv_edges = measure.crossings(t, fdiv, half, "rise")
    start = steady_from(in_edges, fdiv_edges, RATIO)
    counted = fdiv_edges[fdiv_edges >= start]
    counts = edges_between(in_edges, counted)

    # the first steady edge can still carry the delay of the start state
    t_from = counted[1]

    # supply, over whole output periods
    power = -vdd * mean_over(t, table["i(vdd)"], t_from, counted[-1])

    return {
        "f_in_ghz": measure.frequency(t, clock, half, t_from) / 1e9,
        "f_fdiv_mhz": measure.frequency(t, fdiv, half, t_from) / 1e6,
        "fdiv_edges": counted.size,
        "in_edges": counts.sum(),
        "division": counts.sum() / counts.size,
        "in_edges_per_fdiv_min": counts.min(),
        "in_edges_per_fdiv_max": counts.max(),
        "start_ns": start * 1e9,
        "duty_pct": 100 * duty_cycle(t, fdiv, half, t_from),
        "power_mw": power * 1e3,
    }


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("blk_div16: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        measure.print_figures(figures(run_dir))
    except MeasureError as error:
        print(f"blk_div16: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
