# ============================================================================
# test_results.py      Results table of a sign-off run
# ============================================================================

import pytest

from quelldrift.measure import MeasureError
from quelldrift.results import read_status, read_values, table

CASES = "tests/cases/results"


def lines_by_row():
    text = table(f"{CASES}/config.toml", read_values(f"{CASES}/values.csv"),
                 read_status(f"{CASES}/table.md"))
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[1:-1]]
            for line in text.splitlines()[2:]}


def test_worst_of_a_minimum_row_is_the_least_at_each_corner():
    row = lines_by_row()["range_high"]
    assert row[2:5] == ["5.24", "5.2", "no figure"]
    assert row[1] == "≥ 5.12 GHz" and row[5] == "tuning"
    assert row[6] == "no bench"
    assert row[7] == "met on the schematic"


def test_maximum_row_and_unspecified_corners():
    row = lines_by_row()["power"]
    assert row[2:5] == ["21.4", "not specified", "not specified"]
    assert row[1] == "≤ 36 mW"


def test_two_sided_row_gives_its_span_and_included_rows_come_first():
    rows = lines_by_row()
    assert list(rows) == ["range_high", "power", "clock_duty_min"]
    assert rows["clock_duty_min"][2] == "52.5 to 53.9"
    assert rows["clock_duty_min"][7] == "not run"


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value\nrange_high,tt,fast\n")
    with pytest.raises(MeasureError):
        read_values(tmp_path / "values.csv")
    (tmp_path / "table.md").write_text("| a | b |\n|---|---|\n| x | y |\n")
    with pytest.raises(MeasureError):
        read_status(tmp_path / "table.md")


def test_rows_sharing_a_description_keep_their_own_status(tmp_path):
    (tmp_path / "config.toml").write_text(
        '[[spec]]\nname = "lock_typical"\nfigure = "loop.locked"\nmin = 1\nabout = "locks"\n\n'
        '[[spec]]\nname = "lock_corners"\nfigure = "loop.locked"\nmin = 1\nabout = "locks"\n')
    (tmp_path / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| locks | at least 1 | 1 | | tt | 1 | 1 | met on the schematic |\n"
        "| locks | at least 1 | 0 | | slow | 0 | 1 | missed on the schematic |\n")
    text = table(tmp_path / "config.toml", {}, read_status(tmp_path / "table.md"))
    states = [line.split("|")[-2].strip() for line in text.splitlines()[2:]]
    assert states == ["met on the schematic", "missed on the schematic"]


def test_pending_rows_are_read_by_their_spec_key(tmp_path):
    from quelldrift.results import read_pending
    (tmp_path / "pending").write_text("quelldrift:spec:iq_error   misses\nbench-flow   not built\n"
                                      "quelldrift:faults   none\n")
    assert read_pending(tmp_path / "pending") == {"iq_error"}
    with pytest.raises(MeasureError):
        read_pending(tmp_path / "missing")


def test_netlist_column_names_the_extracted_cell(tmp_path):
    deck = tmp_path / "tuning.sp"
    deck.write_text("tuning\nxcore ip in qd_vco_core\n")
    comment = tmp_path / "outbuf.sp"
    comment.write_text("outbuf\n* load of qd_vco_core\ncl a 0 1p ; as qd_vco_core\n")
    (tmp_path / "config.toml").write_text(
        '[[cell]]\nname = "qd_vco_core"\nnetlist = "build/x.spice"\n\n'
        f'[[bench]]\nname = "tuning"\ndeck = "{deck}"\n\n'
        f'[[bench]]\nname = "outbuf"\ndeck = "{comment}"\n\n'
        '[[bench]]\nname = "model"\ncommand = "m"\ncell = ["qd_vco_core", "qd_cp"]\n\n'
        '[[bench]]\nname = "logic"\ncommand = "l"\nno_corners = "logic"\n\n'
        '[[spec]]\nname = "range_high"\nfigure = "tuning.f_high_ghz"\nmin = 5.12\n\n'
        '[[spec]]\nname = "duty"\nfigure = "outbuf.duty_pct"\nmin = 45\n\n'
        '[[spec]]\nname = "jitter"\nfigure = "model.jitter_ps"\nmax = 1.5\n\n'
        '[[spec]]\nname = "reset"\nfigure = "logic.reset_unknowns"\nmax = 0\n\n'
        '[[spec]]\nname = "flow_hold"\nfigure = "flow.hold_slack_ns"\nmin = 0\n')
    text = table(tmp_path / "config.toml", {}, {})
    column = {line.split("|")[1].strip(): line.split("|")[7].strip() for line in text.splitlines()[2:]}
    assert column == {"range_high": "extracted qd_vco_core", "duty": "schematic",
                      "jitter": "model fitted to extracted qd_vco_core", "reset": "RTL", "flow_hold": "no bench"}
