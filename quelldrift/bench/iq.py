# ============================================================================
# iq.py      Quadrature error between adjacent clock outputs
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.measure import MeasureError

CLOCKS = ("clk0", "clk90", "clk180", "clk270")
MIN_CYCLES = 2
SETTLED_DEG = 0.3           # largest spread of one pair's lag over the window
WINDOW_FROM = 1.6e-9        # the run settles before this, and is read after it


def wrap_deg(angle):
    """Angle in (-180, 180]."""
    angle = (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0
    return np.where(angle == -180.0, 180.0, angle)


def cycle_lags(t, a, b, level):
    """Angle by which b lags a at each whole cycle of a, in degrees."""
    edges_a = measure.crossings(t, a, level, "rise")
    edges_b = measure.crossings(t, b, level, "rise")
    if edges_a.size < MIN_CYCLES + 1:
        raise MeasureError(f"only {edges_a.size} rising edges, {MIN_CYCLES + 1} needed")
    lags = []
    for start, end in zip(edges_a[:-1], edges_a[1:]):
        later = edges_b[edges_b >= start]
        if later.size == 0:
            break
        lags.append(360.0 * (later[0] - start) / (end - start))
    if len(lags) < MIN_CYCLES:
        raise MeasureError(f"only {len(lags)} whole cycles with an edge of each clock")
    return wrap_deg(lags)


def quadrature_errors(t, clocks, level):
    """Deviation from 90 degrees of each adjacent pair, as (name, mean, spread)."""
    for name in CLOCKS:
        v = clocks[name]
        if not (np.min(v) < level < np.max(v)):
            raise MeasureError(f"{name} stays on one side of {level:.3g} V, so it does not switch")
    result = []
    for a, b in zip(CLOCKS, CLOCKS[1:] + CLOCKS[:1]):
        lags = cycle_lags(t, clocks[a], clocks[b], level)
        result.append((f"{a}_{b}_deg", float(np.mean(lags)) - 90.0, float(np.ptp(lags))))
    return result


def core_error(t, table):
    """Deviation from 90 degrees of the lag of cell Q behind cell I, at the tank."""
    cell_i = table["v(ip)"] - table["v(in)"]
    cell_q = table["v(qp)"] - table["v(qn)"]
    return float(np.mean(cycle_lags(t, cell_i, cell_q, 0.0))) - 90.0


def figures(run_dir, vdd):
    names = [f"v({name})" for name in CLOCKS] + ["v(ip)", "v(in)", "v(qp)", "v(qn)"]
    table = measure.read_wrdata(Path(run_dir) / "iq.txt", names)
    window = table["time"] >= WINDOW_FROM
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"the run ends at {1e9 * table['time'][-1]:.2f} ns, before the window at {1e9 * WINDOW_FROM:.1f} ns")
    table = {name: values[window] for name, values in table.items()}
    t = table["time"]
    level = 0.5 * vdd
    clocks = {name: table[f"v({name})"] for name in CLOCKS}

    errors = quadrature_errors(t, clocks, level)
    for name, _, spread in errors:
        if spread > SETTLED_DEG:
            raise MeasureError(f"{name} moves by {spread:.2f} deg over the window, so it has not settled")

    result = {"error_deg": max(abs(error) for _, error, _ in errors)}
    result.update({name: error for name, error, _ in errors})
    result["core_error_deg"] = core_error(t, table)
    result["freq_ghz"] = measure.frequency(t, clocks["clk0"], level) / 1e9
    return result


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run_dir or not vdd:
        print("iq: SIGNOFF_DIR or SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        measure.print_figures(figures(run_dir, float(vdd)))
    except MeasureError as error:
        print(f"iq: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
