# ============================================================================
# blk_pfd.py      Figures of the qd_pfd block testbench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.measure import MeasureError, mean_over, pulse_widths

# ----------------------------------------------------------------------------
# Bench timing
# ----------------------------------------------------------------------------
# These follow the .param lines of benches/blocks/pfd.sp.

PERIOD = 6.4e-9
START = 1e-9
SETTLE = START + 2 * PERIOD
WINDOW = 8 * PERIOD
MIN_PULSES = 7
CASES = ("late", "early", "phase")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def worst_pair_skew(t, true, complement, level, t_from=0.0):
    """Largest offset, in seconds, between a signal's crossings and its complement's."""
    worst = 0.0
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        edges = measure.crossings(t, true, level, edge)
        edges = edges[edges >= t_from]
        errors = measure.edge_errors(edges, measure.crossings(t, complement, level, other))
        worst = max(worst, float(np.max(np.abs(errors))))
    return worst


def delays(t, source, output, level, t_from):
    """Delay from each rising crossing of source to the next rising crossing of output."""
    inputs = measure.crossings(t, source, level, "rise")
    result = measure.next_edge_delays(inputs[inputs >= t_from], measure.crossings(t, output, level, "rise"))
    if result.size == 0:
        raise MeasureError(f"no output edge follows an input edge after {t_from:.3g} s")
    return result


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(table):
    t = table["time"]
    vdd = float(np.mean(table["v(vdd_phase)"]))
    level = vdd / 2

    # pulse widths
    result = {}
    for case in CASES:
        for output in ("up", "dn"):
            widths = pulse_widths(t, table[f"v({output}_{case})"], level, SETTLE)
            if widths.size < MIN_PULSES:
                raise MeasureError(
                    f"{output}_{case}: {widths.size} pulses after settling, expected {MIN_PULSES} or more")
            result[f"{case}_{output}_ps"] = 1e12 * np.mean(widths)
    result["min_pulse_ps"] = min(result["phase_up_ps"], result["phase_dn_ps"])

    # up to dn skew, each from its own input pin
    for case, name in (("phase", "skew_ps"), ("equal", "path_skew_ps")):
        up_delay = delays(t, table[f"v(ref_{case})"], table[f"v(up_{case})"], level, SETTLE)
        dn_delay = delays(t, table[f"v(fdiv_{case})"], table[f"v(dn_{case})"], level, SETTLE)
        count = min(up_delay.size, dn_delay.size)
        result[name] = 1e12 * np.mean(dn_delay[:count] - up_delay[:count])

    # complementary pairs
    worst = 0.0
    for case in CASES:
        for output in ("up", "dn"):
            worst = max(worst, worst_pair_skew(
                t, table[f"v({output}_{case})"], table[f"v({output}b_{case})"], level, SETTLE))
    result["pair_skew_ps"] = 1e12 * worst

    # divider and supply
    result["clk_ctrl_mhz"] = 1e-6 * measure.frequency(t, table["v(clk_phase)"], level, SETTLE)
    current = mean_over(t, table["i(vsup_phase)"], SETTLE, SETTLE + WINDOW)
    result["power_uw"] = -1e6 * vdd * current
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("blk_pfd: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    names = ["v(vdd_phase)", "i(vsup_phase)", "v(ref_phase)", "v(fdiv_phase)", "v(clk_phase)"]
    names += ["v(ref_equal)", "v(fdiv_equal)", "v(up_equal)", "v(dn_equal)"]
    names += [f"v({output}_{case})" for case in CASES for output in ("up", "upb", "dn", "dnb")]
    try:
        table = measure.read_wrdata(Path(folder) / "pfd.txt", names)
        measure.print_figures(figures(table))
    except MeasureError as error:
        print(f"blk_pfd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
