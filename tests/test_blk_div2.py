# ============================================================================
# test_blk_div2.py      Known-answer tests of the divider measurements
# ============================================================================

import numpy as np
import pytest

from quelldrift.bench import blk_div2
from quelldrift.measure import MeasureError


def square(freq, duty, cycles=10, steps=1000, delay=0.0):
    t = np.linspace(0.0, cycles / freq, cycles * steps + 1)
    phase = ((t - delay) * freq) % 1.0
    return t, np.where(phase < duty, 1.0, 0.0)


# ----------------------------------------------------------------------------
# Missing input
# ----------------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        blk_div2.figures(tmp_path)


def test_missing_column(tmp_path):
    (tmp_path / "div2.txt").write_text(" time v(clk0)\n 0 0\n 1e-12 1.2\n")
    with pytest.raises(MeasureError, match="no column"):
        blk_div2.figures(tmp_path)


def test_no_output_edges(tmp_path):
    t, clock = square(5e9, 0.5, cycles=20, steps=100)
    columns = {"time": t}
    for name in blk_div2.CLOCKS:
        columns[f"v({name})"] = 1.2 * clock
        columns[f"i(v{name})"] = 0 * t
    columns["v(div2)"] = 0 * t
    columns["i(vdd)"] = 0 * t - 1e-3
    header = " ".join(columns)
    rows = np.column_stack(list(columns.values()))
    body = "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows)
    (tmp_path / "div2.txt").write_text(f" {header}\n{body}\n")
    with pytest.raises(MeasureError):
        blk_div2.figures(tmp_path)
