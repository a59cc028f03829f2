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


def write_table(path, t, clock, out, supply=1.2, current=-1e-3):
    columns = {"time": t, "v(vdd)": supply + 0 * t}
    for name in blk_div2.CLOCKS:
        columns[f"v({name})"] = 0.95 * supply * clock
        columns[f"i(v{name})"] = 0 * t
    columns["v(div2)"] = supply * out
    columns["i(vdd)"] = current + 0 * t
    header = " ".join(columns)
    rows = np.column_stack(list(columns.values()))
    body = "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows)
    (path / "div2.txt").write_text(f" {header}\n{body}\n")


def test_no_output_edges(tmp_path):
    t, clock = square(5e9, 0.5, cycles=20, steps=100)
    write_table(tmp_path, t, clock, 0 * t)
    with pytest.raises(MeasureError):
        blk_div2.figures(tmp_path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_divide_by_two(tmp_path, duty):
    t, clock = square(5e9, 0.5, cycles=40, steps=200)
    _, out = square(2.5e9, duty, cycles=20, steps=400, delay=10e-12)
    write_table(tmp_path, t, clock, out)
    result = blk_div2.figures(tmp_path)
    assert result["f_out_ghz"] == pytest.approx(2.5, rel=1e-3)
    assert result["division"] == 2
    assert result["duty_pct"] == pytest.approx(100 * duty, abs=0.2)
    assert result["power_mw"] == pytest.approx(1.2, rel=1e-3)


def test_divide_by_three_is_seen(tmp_path):
    t, clock = square(5e9, 0.5, cycles=60, steps=200)
    _, out = square(5e9 / 3, 0.5, cycles=20, steps=600, delay=10e-12)
    write_table(tmp_path, t, clock, out)
    with pytest.raises(MeasureError, match="not steady"):
        blk_div2.figures(tmp_path)


def test_missing_supply_column(tmp_path):
    t, clock = square(5e9, 0.5, cycles=20, steps=100)
    write_table(tmp_path, t, clock, clock)
    text = (tmp_path / "div2.txt").read_text().replace("v(vdd)", "v(vxx)", 1)
    (tmp_path / "div2.txt").write_text(text)
    with pytest.raises(MeasureError, match="no column"):
        blk_div2.figures(tmp_path)
