# ============================================================================
# blk_order_flop.py      Figures of the qd_order_flop block testbench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.measure import MeasureError, input_capacitance, mean_over

CLOCKS = ("clk0", "clk90", "clk180", "clk270")
RUNS = {"i_leads": "order_i_leads.txt", "q_leads": "order_q_leads.txt"}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_run(run_dir, file_name):
    names = [f"v({clock})" for clock in CLOCKS] + ["v(order)"]
    names += [f"i(vpin{clock[3:]})" for clock in CLOCKS]
    return measure.read_wrdata(Path(run_dir) / file_name, names)


def order_bit(table, vdd, t_from):
    """Level of order after t_from as 0 or 1, and its crossings in that window."""
    t = table["time"]
    order = table["v(order)"]
    level = mean_over(t, order, t_from, t[-1])
    if 0.2 * vdd < level < 0.8 * vdd:
        raise MeasureError(f"order sits at {level:.3f} V, neither low nor high")
    toggles = (measure.count_edges(t, order, 0.5 * vdd, t_from, t[-1], "rise")
               + measure.count_edges(t, order, 0.5 * vdd, t_from, t[-1], "fall"))
    return int(level > 0.5 * vdd), toggles


def figures(run_dir):
    runs = {name: read_run(run_dir, file_name) for name, file_name in RUNS.items()}
    result = {}
    toggles = 0
    for name, table in runs.items():
        t = table["time"]
        vdd = float(np.max(table["v(clk0)"]))
        t_from = 0.5 * t[-1]
        bit, count = order_bit(table, vdd, t_from)
        result[f"order_{name}"] = bit
        toggles += count
    result["order_toggles"] = toggles

    # a source current is positive into its plus node, the slice side here,
    # so it flows on into the pin
    table = runs["i_leads"]
    t = table["time"]
    vdd = float(np.max(table["v(clk0)"]))
    period = 1.0 / measure.frequency(t, table["v(clk0)"], 0.5 * vdd, 0.5 * t[-1])
    capacitance = {}
    for clock in CLOCKS:
        capacitance[clock] = input_capacitance(t, table[f"v({clock})"], table[f"i(vpin{clock[3:]})"],
                                               0.5 * vdd, 0.25 * period, 0.5 * t[-1])
        result[f"cin_{clock}_ff"] = capacitance[clock] * 1e15
    result["cin_spread_ff"] = (max(capacitance.values()) - min(capacitance.values())) * 1e15
    return result


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("blk_order_flop: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        measure.print_figures(figures(run_dir))
    except MeasureError as error:
        print(f"blk_order_flop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
