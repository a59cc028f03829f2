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
SWEEP = "order_sweep.txt"
PERIOD_PS = 200.0

# search: first delay of clk90 (ps), the order read there, last delay
SEARCHES = {
    "rise_from_0": (-50.0, 1, 50.0),
    "rise_from_1": (-50.0, 1, 50.0),
    "fall_from_0": (-150.0, 0, -50.0),
    "fall_from_1": (-150.0, 0, -50.0),
}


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


# ----------------------------------------------------------------------------
# Lead sweep
# ----------------------------------------------------------------------------

def read_sweep(path):
    """Points of the lead sweep as {search: [(delay_ps, bit), ...]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    points = {name: [] for name in SEARCHES}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4 or fields[0] not in SEARCHES:
            raise MeasureError(f"{path.name} line {number} is not a sweep point: {line!r}")
        try:
            delay, level, supply = (float(field) for field in fields[1:])
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not a sweep point: {line!r}") from None
        if not 0.5 < supply < 2.0:
            raise MeasureError(f"{path.name} line {number} has a supply of {supply} V")
        # split at half supply, as the deck's search does
        points[fields[0]].append((delay, int(level > 0.5 * supply)))
    for name, found in points.items():
        if not found:
            raise MeasureError(f"{path.name} has no point of {name}")
    return points


def flip_delay(points, start, start_bit, stop):
    """Delay of clk90 (ps) at which the order leaves start_bit, between start and stop."""
    low, high = start, stop
    for delay, bit in points:
        if not start <= delay <= stop:
            raise MeasureError(f"sweep point at {delay:g} ps lies outside {start:g} to {stop:g} ps")
        if bit == start_bit:
            low = max(low, delay)
        else:
            high = min(high, delay)
    if low > high:
        raise MeasureError(f"order flips back and forth between {start:g} and {stop:g} ps")
    return 0.5 * (low + high)


def lead_figures(points):
    """Flip leads and the margin about 90 degrees of lead, in degrees."""
    flips = {name: flip_delay(points[name], *SEARCHES[name]) for name in SEARCHES}
    degrees = 360.0 / PERIOD_PS

    # Q lead in degrees is the advance of clk90 on clk0, -delay
    result = {}
    for state in ("0", "1"):
        result[f"flip_0_from_{state}_deg"] = -flips[f"rise_from_{state}"] * degrees
        result[f"flip_180_from_{state}_deg"] = -flips[f"fall_from_{state}"] * degrees

    # a start that must read 0 (I leading, delay +50 ps) starts worst from 1
    i_margin = min(50.0 - flips["rise_from_1"], flips["fall_from_1"] + PERIOD_PS - 50.0)
    q_margin = min(flips["rise_from_0"] + 50.0, -50.0 - flips["fall_from_0"])
    result["margin_i_deg"] = i_margin * degrees
    result["margin_q_deg"] = q_margin * degrees
    result["margin_deg"] = min(i_margin, q_margin) * degrees
    return result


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

    result.update(lead_figures(read_sweep(Path(run_dir) / SWEEP)))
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
