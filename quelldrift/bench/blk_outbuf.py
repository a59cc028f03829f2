# ============================================================================
# blk_outbuf.py      Figures of the qd_outbuf block testbench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.measure import MeasureError, duty_cycle, mean_over, pulse_widths

CLOCKS = ("clk0", "clk90", "clk180", "clk270")
SLICES_PER_NODE = 2         # each tank node feeds an own and an opposite slice
SETTLE = 2e-9               # coupling bias after en, about two time constants
QUIET_FROM = 1e-9           # DC start of the run, left out of the disabled count


# ----------------------------------------------------------------------------
# Edge measurements
# ----------------------------------------------------------------------------

def transition_times(t, v, low, high, edge="rise", t_from=0.0):
    """Time from low to high (rise) or from high to low (fall) of each whole edge."""
    if not low < high:
        raise MeasureError(f"low level {low} is not below high level {high}")
    first, last = (low, high) if edge == "rise" else (high, low)
    starts = measure.crossings(t, v, first, edge)
    ends = measure.crossings(t, v, last, edge)
    starts = starts[starts >= t_from]
    times = []
    for k, start in enumerate(starts):
        later = ends[ends > start]
        if later.size == 0:
            break
        if k + 1 < starts.size and later[0] > starts[k + 1]:
            continue
        times.append(later[0] - start)
    if not times:
        raise MeasureError(f"no whole {edge} edge from {low} to {high} after {t_from} s")
    return np.array(times)


def runts(t, v, low, high, t_from=0.0):
    """Pulses after t_from that cross one level but turn back before the other."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    count = 0
    for first, last, edge, back, beyond in ((low, high, "rise", "fall", np.max),
                                           (high, low, "fall", "rise", np.min)):
        starts = measure.crossings(t, v, first, edge)
        ends = measure.crossings(t, v, first, back)
        for start in starts[starts >= t_from]:
            later = ends[ends > start]
            if later.size == 0:
                break
            inside = v[(t >= start) & (t <= later[0])]
            peak = beyond(inside) if inside.size else first
            if (edge == "rise" and peak < last) or (edge == "fall" and peak > last):
                count += 1
    return count


def delay_through(t, stages, levels, t_from=0.0):
    """Delay along a chain of nodes, summed from the lags of adjacent stages.

    Each stage delay must be below one period, which holds for single gates,
    so the sum is free of the whole-period ambiguity of one lag."""
    if len(stages) != len(levels) or len(stages) < 2:
        raise MeasureError("a chain needs two or more nodes, each with a level")
    edges = measure.crossings(t, stages[0], levels[0], "rise")
    edges = edges[edges >= t_from]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges at the start of the chain")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    total = 0.0
    for a, b, level_a, level_b in zip(stages[:-1], stages[1:], levels[:-1], levels[1:]):
        total += (measure.lag_deg(t, a, b, level_a, level_b, t_from) % 360.0) / 360.0 * period
    return total


def phasor(t, v, freq, t0, t1):
    """Complex amplitude of v at freq over [t0, t1], which should hold whole periods."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 20:
        raise MeasureError(f"too few samples in [{t0}, {t1}] for a phasor")
    times = t[inside]
    product = v[inside] * np.exp(-2j * np.pi * freq * times)
    return 2.0 * np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(times)) / (times[-1] - times[0])


def wrap_deg(angle):
    """Angle in (-180, 180]."""
    angle = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if angle == -180.0 else angle


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(run_dir):
    names = ["v(ip)", "v(in)", "v(en)", "i(vdd_dut)", "i(vtap_ip)", "v(xbuf0.x2p)"]
    names += [f"v({clock})" for clock in CLOCKS]
    table = measure.read_wrdata(Path(run_dir) / "outbuf.txt", names)
    t = table["time"]
    en = table["v(en)"]
    vdd = float(en[-1])
    half = 0.5 * vdd
    clocks = {clock: table[f"v({clock})"] for clock in CLOCKS}
    clk0 = clocks["clk0"]

    enable = measure.crossings(t, en, half, "rise")
    if enable.size != 1:
        raise MeasureError(f"en rises {enable.size} times, not once")
    t_enable = float(enable[0])
    t_from = t_enable + SETTLE
    if t_from > t[-1] - 2e-9:
        raise MeasureError(f"run ends at {t[-1]:.3g} s, too soon after en at {t_enable:.3g} s")

    # clock shape
    frequency = measure.frequency(t, clk0, half, t_from)
    period = 1.0 / frequency
    rise = transition_times(t, clk0, 0.2 * vdd, 0.8 * vdd, "rise", t_from)
    fall = transition_times(t, clk0, 0.2 * vdd, 0.8 * vdd, "fall", t_from)

    # delay from the differential zero crossing at the slice pins
    difference = table["v(ip)"] - table["v(in)"]
    delay = delay_through(t, [difference, table["v(xbuf0.x2p)"], clk0], [0.0, half, half], t_from)

    # own against opposite path, both on the Q pair
    swap = wrap_deg(measure.lag_deg(t, clocks["clk90"], clocks["clk270"], half, half, t_from) - 180.0)
    quadrature = wrap_deg(measure.lag_deg(t, clk0, clocks["clk90"], half, half, t_from) - 90.0)

    # supply of the clk0 slice, over whole periods
    edges = measure.crossings(t, clk0, half, "rise")
    edges = edges[edges >= t_from]
    power = -vdd * mean_over(t, table["i(vdd_dut)"], edges[0], edges[-1])

    # load on a tank node at the fundamental, shared by two slices
    voltage = phasor(t, table["v(ip)"], frequency, edges[0], edges[-1])
    current = phasor(t, table["i(vtap_ip)"], frequency, edges[0], edges[-1])
    tank_load = (current / voltage).imag / (2 * np.pi * frequency) / SLICES_PER_NODE

    # enable: quiet while low, whole pulses from the first one on
    disabled_edges = 0
    runt_count = 0
    first_ratio = []
    for v in clocks.values():
        disabled_edges += measure.count_edges(t, v, half, QUIET_FROM, t_enable, "rise")
        disabled_edges += measure.count_edges(t, v, half, QUIET_FROM, t_enable, "fall")
        runt_count += runts(t, v, 0.2 * vdd, 0.8 * vdd, t_enable)
        steady = np.median(pulse_widths(t, v, half, t_from))
        first_ratio.append(pulse_widths(t, v, half, t_enable)[0] / steady)

    return {
        "freq_ghz": frequency / 1e9,
        "duty_pct": 100 * duty_cycle(t, clk0, half, t_from),
        "duty_swap_pct": 100 * duty_cycle(t, clocks["clk270"], half, t_from),
        "rise_ps": np.mean(rise) * 1e12,
        "fall_ps": np.mean(fall) * 1e12,
        "delay_ps": delay * 1e12,
        "power_mw": power * 1e3,
        "swap_error_deg": swap,
        "swap_delay_ps": swap / 360.0 * period * 1e12,
        "quadrature_error_deg": quadrature,
        "tank_load_ff": tank_load * 1e15,
        "disabled_edges": disabled_edges,
        "runts": runt_count,
        "first_pulse_ratio": min(first_ratio),
    }


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("blk_outbuf: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        measure.print_figures(figures(run_dir))
    except MeasureError as error:
        print(f"blk_outbuf: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
