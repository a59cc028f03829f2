# ============================================================================
# startup.py      Start time of the oscillator from rest
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.measure import MeasureError

SETTLED = 0.9               # share of the final amplitude
QUADRATURE_DEG = 10.0       # allowed distance of |lag| from 90 degrees
FINAL_WINDOW = 10e-9
MIN_SWING = 0.5             # final amplitude over pi * vosc, below which it is no oscillation


def lags(t, cell_i, cell_q, starts):
    """Angle by which Q lags I at each cycle start of I, in degrees."""
    edges_q = measure.crossings(t, cell_q, 0.0, "rise")
    period = np.diff(starts, append=starts[-1] + (starts[-1] - starts[-2]))
    result = np.full(starts.size, np.nan)
    for k, start in enumerate(starts):
        later = edges_q[edges_q >= start]
        if later.size:
            angle = 360.0 * (later[0] - start) / period[k]
            result[k] = (angle + 180.0) % 360.0 - 180.0
    return result


def start_time(t, cell_i, cell_q, vosc):
    """First time after which both cells hold their amplitude in quadrature."""
    final_i = measure.amplitude(t, cell_i, t[-1] - FINAL_WINDOW)
    final_q = measure.amplitude(t, cell_q, t[-1] - FINAL_WINDOW)
    for name, final in (("I", final_i), ("Q", final_q)):
        if final < MIN_SWING * math.pi * vosc:
            raise MeasureError(f"cell {name} ends at {final:.3f} V, so it never started")

    starts, amp_i = measure.cycle_amplitudes(t, cell_i, 0.0)
    if starts.size < 3:
        raise MeasureError("too few cycles of cell I")
    place = np.searchsorted(t, starts)
    amp_q = np.array([0.5 * np.ptp(cell_q[a:b]) if b > a else 0.0
                      for a, b in zip(place, np.append(place[1:], t.size))])
    lag = lags(t, cell_i, cell_q, starts)
    good = (amp_i >= SETTLED * final_i) & (amp_q >= SETTLED * final_q) \
        & (np.abs(np.abs(lag) - 90.0) <= QUADRATURE_DEG)

    # the last cycle is cut by the end of the run, so it is left out
    good = good[:-1]
    if not good[-1]:
        raise MeasureError("the oscillator has not settled in quadrature by the end of the run")
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if bad.size else 0
    if starts[first] > t[-1] - FINAL_WINDOW:
        raise MeasureError("the oscillator has not settled for the last 10 ns of the run")
    return starts[first], final_i, final_q, float(np.mean(lag[first:-1]))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vosc = os.environ.get("SIGNOFF_VOSC")
    if not folder or not vosc:
        sys.exit("startup: SIGNOFF_DIR or SIGNOFF_VOSC is not set")
    try:
        table = measure.read_wrdata(Path(folder) / "startup.txt", ["v(ip)", "v(in)", "v(qp)", "v(qn)"])
        t = table["time"]
        start, final_i, final_q, lag = start_time(
            t, table["v(ip)"] - table["v(in)"], table["v(qp)"] - table["v(qn)"], float(vosc))
        measure.print_figures({
            "start_ns": start * 1e9,
            "swing_i_ratio": final_i / (math.pi * float(vosc)),
            "swing_q_ratio": final_q / (math.pi * float(vosc)),
            "lag_deg": lag,
        })
    except MeasureError as error:
        sys.exit(f"startup: {error}")


if __name__ == "__main__":
    main()
