# ============================================================================
# test_datasheet.py      Generated tables of the datasheet
# ============================================================================

import pytest

from quelldrift.datasheet import (block_area, device_area, iq_notes, iq_samples, iq_table, noise_table,
                                  read_figures, read_points, replace_block, rows_table, subcircuits, worst)
from quelldrift.measure import MeasureError

CASES = "tests/cases/datasheet"
RESULTS = "tests/cases/results"


def table_lines(text):
    return [line.strip() for line in text.splitlines() if line.strip().startswith('"')]


# ----------------------------------------------------------------------------
# Worst figure and margin
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[5.30, 5.20], [5.20, 5.30]])
def test_minimum_row_takes_the_least_in_either_order(values):
    figure, margin = worst({"name": "range_high", "min": 5.12}, values)
    assert figure == 5.20 and margin == pytest.approx(0.08)


@pytest.mark.parametrize("values", [[21.4, 30.0], [30.0, 21.4]])
def test_maximum_row_takes_the_greatest_with_a_negative_margin_when_missed(values):
    figure, margin = worst({"name": "power", "max": 25}, values)
    assert figure == 30.0 and margin == pytest.approx(-5.0)


@pytest.mark.parametrize("values", [[52.5, 46.0], [46.0, 52.5]])
def test_two_sided_row_takes_the_figure_nearest_a_bound(values):
    figure, margin = worst({"name": "duty", "min": 45, "max": 55}, values)
    assert figure == 46.0 and margin == pytest.approx(1.0)


def test_no_figure_or_no_limit_fails():
    with pytest.raises(MeasureError):
        worst({"name": "power", "max": 36}, [])
    with pytest.raises(MeasureError):
        worst({"name": "power"}, [1.0])


# ----------------------------------------------------------------------------
# Rows table
# ----------------------------------------------------------------------------

def test_rows_table_gives_every_corner_with_its_worst_condition():
    text = rows_table(f"{RESULTS}/config.toml", read_points(f"{RESULTS}/values.csv"), set(), "test run",
                      {"range_high": {"fast": "no sample settles"}})
    lines = table_lines(text)
    assert lines[0].startswith('"range_high", "≥ 5.12", "GHz", "tt", "5.24 at 125 °C", "+0.12"')
    assert lines[1].startswith('"range_high", "≥ 5.12", "GHz", "slow", "5.2 at -40 °C", "+0.08"')
    assert '"fast", "no sample settles", ""' in lines[2] and lines[2].endswith('"missed"')
    assert lines[3].startswith('"power", "≤ 36", "mW", "tt", "21.4", "+14.6"')
    assert len(lines) == 3 + 1 + 3
    assert text.endswith("from the test run.")


def test_pending_row_is_marked_only_where_missed(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value\npower,tt,40\n")
    lines = table_lines(rows_table(f"{RESULTS}/config.toml", read_points(tmp_path / "values.csv"),
                                   {"power", "range_high"}, "run"))
    power = next(line for line in lines if line.startswith('"power"'))
    assert '"-4"' in power and power.endswith('"missed, pending"')


def test_garbled_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_points(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value\npower,tt,many\n")
    with pytest.raises(MeasureError):
        read_points(tmp_path / "values.csv")


# ----------------------------------------------------------------------------
# I/Q samples and noise
# ----------------------------------------------------------------------------

def test_iq_counts_over_the_limit_and_unsettled_samples():
    samples = iq_samples(f"{CASES}/iq")
    assert sorted(samples["tt"], key=lambda x: (x is None, x)) == [-1.5, 6.25, None]
    notes = iq_notes(samples)["iq_error"]
    assert notes["tt"] == "6.25, 1 of 3 over 4, 1 unsettled"
    assert notes["fast"] == "3, 0 of 1 over 4"
    lines = [line for line in iq_table(samples, "run").splitlines() if line.strip()]
    tt = lines[lines.index("   * - tt"):lines.index("   * - tt") + 12]
    assert [cell.split("- ")[1] for cell in tt[1:]] == ["3", "2", "0", "1", "0", "1", "0", "0", "1",
                                                         "6.25°", "6.25°"]


def test_iq_without_samples_fails(tmp_path):
    with pytest.raises(MeasureError):
        iq_samples(tmp_path)


def test_noise_table_in_femtoseconds_at_each_corner():
    lines = noise_table(f"{CASES}/model", "run").splitlines()
    pump = lines.index("   * - qd_cp, pump current noise")
    assert lines[pump + 1:pump + 4] == ["     - 100", "     - 200", "     - 300"]
    total = lines.index("   * - Total (row jitter)")
    assert lines[total + 1:total + 4] == ["     - 300", "     - 600", "     - 900"]


def test_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_figures(tmp_path / "command.log")
    (tmp_path / "command.log").write_text("jitter_ps = fast\n")
    with pytest.raises(MeasureError):
        read_figures(tmp_path / "command.log")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("jitter_ps = 0.7\n")
    with pytest.raises(MeasureError):
        noise_table(tmp_path, "run")


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

def test_device_areas():
    assert device_area("xm1 a b c c sg13_lv_nmos w=2u l=0.5u as=1p ad=1p".split()) == pytest.approx(3.0)
    assert device_area("xc1 a b cap_cmim w=10u l=5u".split()) == pytest.approx(50.0)
    assert device_area("xr1 a b c rppd w=1u l=8u".split()) == pytest.approx(10.0)
    assert device_area("xl1 a b c qd_leaf".split()) is None
    with pytest.raises(MeasureError):
        device_area("xc1 a b cap_cmim w=10u".split())


def test_block_area_adds_every_level():
    cells = subcircuits([f"{CASES}/blocks.sp"])
    assert block_area("qd_leaf", cells) == pytest.approx(53.0)
    well = (2 * 0.38 + 2 * 1 + 1.11) * (2 + 0.97)
    assert block_area("qd_top", cells) == pytest.approx(10 + 2 * 53 + 2 * well)
    with pytest.raises(MeasureError):
        block_area("qd_other", cells)
    with pytest.raises(MeasureError):
        subcircuits([f"{CASES}/missing.sp"])


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def test_generated_block_is_replaced_between_its_markers():
    text = "head\n.. generated rows\n\nold\n\n.. end of rows\ntail\n"
    assert replace_block(text, "rows", "new") == "head\n.. generated rows\n\nnew\n\n.. end of rows\ntail\n"
    with pytest.raises(MeasureError):
        replace_block("head\n.. generated rows\n", "rows", "new")
