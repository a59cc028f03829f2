# ============================================================================
# test_bench_blk_varactor.py      Known-answer tests of the varactor copy figures
# ============================================================================

import numpy as np
import pytest

from quelldrift.bench import blk_varactor
from quelldrift.measure import MeasureError

FREQUENCY = 5e9
POINTS = blk_varactor.POINTS


def write_tables(folder, cap_kit, cap_wrap, gate_kit=None, gate_wrap=None, well_kit=None):
    """Appended operating-point and AC tables, one header a point as ngspice writes them."""
    gate_kit = np.zeros(len(cap_kit)) if gate_kit is None else gate_kit
    gate_wrap = np.zeros(len(cap_kit)) if gate_wrap is None else gate_wrap
    well_kit = np.full(len(cap_kit), -1e-12) if well_kit is None else well_kit
    op_header = " gate v(well) v(gate) " + " ".join(blk_varactor.OP_COLUMNS[2:])
    ac_header = " frequency i(vkit_g1) i(vkit_g1) i(vwrap_g1) i(vwrap_g1)"
    op_rows, ac_rows = [], []
    omega = 2 * np.pi * FREQUENCY
    for k in range(len(cap_kit)):
        well, gate = 0.3 + 0.15 * (k // 15), 0.1 * (k % 15)
        op_rows += [op_header, f" {gate} {well} {gate} {gate_kit[k]} 0 {well_kit[k]} "
                               f"{gate_wrap[k]} 0 -1e-12"]
        ac_rows += [ac_header, f" {FREQUENCY} -1e-4 {-omega * cap_kit[k]:.10e} "
                               f"-1e-4 {-omega * cap_wrap[k]:.10e}"]
    (folder / blk_varactor.OP_TABLE).write_text("\n".join(op_rows) + "\n")
    (folder / blk_varactor.AC_TABLE).write_text("\n".join(ac_rows) + "\n")


def caps():
    return np.linspace(70e-15, 130e-15, POINTS)


def test_equal_copies_give_zero():
    cap = caps()
    points = {name: np.zeros(POINTS) for name in blk_varactor.OP_COLUMNS}
    points["v(gate)"] = np.arange(POINTS) * 0.1
    result = blk_varactor.compare(points, {"i(vkit_g1)": cap, "i(vwrap_g1)": cap.copy()})
    assert result["cap_error_pct"] == 0
    assert result["cap_min_ff"] == pytest.approx(70)
    assert result["cap_max_ff"] == pytest.approx(130)


@pytest.mark.parametrize("where", [0, POINTS - 1])
def test_largest_cap_error_at_either_end(tmp_path, where):
    cap = caps()
    wrap = cap.copy()
    wrap[where] *= 1.02
    wrap[POINTS // 2] *= 0.995
    write_tables(tmp_path, cap, wrap)
    result = blk_varactor.figures(tmp_path)
    assert result["cap_error_pct"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("where", [3, POINTS - 4])
def test_largest_gate_current_error(tmp_path, where):
    gate_kit = np.zeros(POINTS)
    gate_wrap = np.zeros(POINTS)
    gate_wrap[where] = 2e-12
    gate_kit[POINTS // 2] = -0.5e-12
    write_tables(tmp_path, caps(), caps(), gate_kit, gate_wrap)
    result = blk_varactor.figures(tmp_path)
    assert result["gate_current_error_na"] == pytest.approx(2e-3, rel=1e-6)
    assert result["well_current_error_na"] == pytest.approx(0, abs=1e-9)


def test_well_current_error(tmp_path):
    well = np.full(POINTS, -1e-12)
    well[10] = -4e-12
    write_tables(tmp_path, caps(), caps(), well_kit=well)
    assert blk_varactor.figures(tmp_path)["well_current_error_na"] == pytest.approx(3e-3, rel=1e-6)


def test_missing_table_fails(tmp_path):
    write_tables(tmp_path, caps(), caps())
    (tmp_path / blk_varactor.AC_TABLE).unlink()
    with pytest.raises(MeasureError, match="no such table"):
        blk_varactor.figures(tmp_path)


def test_garbled_row_fails(tmp_path):
    write_tables(tmp_path, caps(), caps())
    path = tmp_path / blk_varactor.OP_TABLE
    path.write_text(path.read_text().replace(" 0.3 ", " 0.3x ", 1))
    with pytest.raises(MeasureError, match="unparsed"):
        blk_varactor.figures(tmp_path)


def test_short_sweep_fails(tmp_path):
    write_tables(tmp_path, caps()[:-1], caps()[:-1])
    with pytest.raises(MeasureError, match="points"):
        blk_varactor.figures(tmp_path)


def test_negative_capacitance_fails(tmp_path):
    cap = caps()
    cap[5] = -cap[5]
    write_tables(tmp_path, cap, caps())
    with pytest.raises(MeasureError, match="not positive"):
        blk_varactor.figures(tmp_path)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_tables(tmp_path, caps(), caps())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    blk_varactor.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cap_error_pct"]) == 0
    assert float(printed["cap_max_ff"]) == pytest.approx(130, rel=1e-6)
