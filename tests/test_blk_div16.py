# ============================================================================
# test_blk_div16.py      Known-answer tests of the div16 figures
# ============================================================================

import numpy as np
import pytest

from quelldrift.bench import blk_div16
from quelldrift.measure import MeasureError


def write_table(path, ratio, fdiv_duty=0.5, cycles=96, steps=40):
    f_in = 2.5e9
    t = np.linspace(0.0, cycles / f_in, cycles * steps + 1)
    clock = np.where((t * f_in) % 1.0 < 0.5, 1.2, 0.0)
    fdiv = np.where(((t - 0.1 / f_in) * f_in / ratio) % 1.0 < fdiv_duty, 1.2, 0.0)
    supply = np.full_like(t, -50e-6)
    rows = np.column_stack([t, clock, fdiv, supply])
    body = "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows)
    (path / "div16.txt").write_text(f" time v(in) v(fdiv) i(vdd)\n{body}\n")


def test_divide_by_16(tmp_path):
    write_table(tmp_path, 16, fdiv_duty=0.25)
    result = blk_div16.figures(tmp_path)
    assert result["division"] == 16
    assert result["in_edges_per_fdiv_min"] == 16
    assert result["in_edges_per_fdiv_max"] == 16
    assert result["f_fdiv_mhz"] == pytest.approx(156.25, rel=1e-3)
    assert result["duty_pct"] == pytest.approx(25, abs=0.5)
    assert result["power_mw"] == pytest.approx(0.06, rel=1e-6)
    assert result["in_edges"] == 16 * (result["fdiv_edges"] - 1)


def test_wrong_ratio_fails(tmp_path):
    write_table(tmp_path, 8)
    with pytest.raises(MeasureError, match="not steady"):
        blk_div16.figures(tmp_path)


def test_missing_table(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        blk_div16.figures(tmp_path)
