# ============================================================================
# test_bench_flow.py      Report readers of the flow bench
# ============================================================================

import json
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from quelldrift.bench import flow
from quelldrift.bench.flow import FlowBenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

# case file -> where the flow writes it, under the work folder
LAYOUT = {
    "corners_setup_slow.rpt": Path("reports") / flow.BLOCK / "6_corners.rpt",
    "route_drc.rpt": Path("reports") / flow.BLOCK / "5_route_drc.rpt",
    "power_typ.rpt": Path("reports") / flow.BLOCK / "6_power_typ.rpt",
    "power_typ_default.rpt": Path("reports") / flow.BLOCK / "6_power_typ_default.rpt",
    "route.json": Path("logs") / flow.BLOCK / "5_2_route.json",
    "report.json": Path("logs") / flow.BLOCK / "6_report.json",
}


def lay_out(work, corners="corners_setup_slow.rpt", final=None):
    """A work folder holding the case reports where the flow leaves them."""
    for name, target in LAYOUT.items():
        source = CASES / (corners if name == "corners_setup_slow.rpt" else name)
        (work / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, work / target)
    if final is not None:
        metrics = json.loads((CASES / "report.json").read_text())
        metrics.update(final)
        (work / LAYOUT["report.json"]).write_text(json.dumps(metrics))
    return work


# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------

def test_corner_slacks_known():
    slacks = flow.corner_slacks((CASES / "corners_setup_slow.rpt").read_text())
    assert slacks == {
        ("slow", "setup"): pytest.approx(1.1375, abs=1e-9),
        ("slow", "hold"): pytest.approx(0.1991, abs=1e-9),
        ("fast", "setup"): pytest.approx(1.4128, abs=1e-9),
        ("fast", "hold"): pytest.approx(0.0568, abs=1e-9),
    }


def test_corner_slacks_negative():
    slacks = flow.corner_slacks((CASES / "corners_setup_fast.rpt").read_text())
    assert slacks[("fast", "setup")] == pytest.approx(-0.3081, abs=1e-9)
    assert slacks[("slow", "hold")] == pytest.approx(-0.0213, abs=1e-9)
    assert slacks[("slow", "setup")] == pytest.approx(0.9120, abs=1e-9)
    assert slacks[("fast", "hold")] == pytest.approx(0.0347, abs=1e-9)


@pytest.mark.parametrize("corners, final, setup, hold", [
    ("corners_setup_slow.rpt", None, "1.1375", "0.0568"),
    ("corners_setup_fast.rpt",
     {"finish__timing__setup__ws": -0.30812, "finish__timing__hold__ws": -0.02128},
     "-0.3081", "-0.0213"),
])
def test_worst_at_either_corner(tmp_path, corners, final, setup, hold):
    values = flow.figures(lay_out(tmp_path, corners, final))
    assert values["setup_slack_ns"] == setup
    assert values["hold_slack_ns"] == hold


def test_corner_slacks_disagree_with_flow(tmp_path):
    lay_out(tmp_path, final={"finish__timing__hold__ws": 0.0668})
    with pytest.raises(FlowBenchError, match="hold"):
        flow.figures(tmp_path)


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


CORNERS_TEXT = (CASES / "corners_setup_slow.rpt").read_text()
FAST_HOLD_TITLE = CORNERS_TEXT.index("fast hold report_checks")
FAST_HOLD_BANNER = CORNERS_TEXT.rindex("\n=====", 0, FAST_HOLD_TITLE)
FAST_HOLD_TABLE = CORNERS_TEXT.index("Group", FAST_HOLD_TITLE)


@pytest.mark.parametrize("text", [
    "",
    garble(CORNERS_TEXT, "7.5239", "7.52x9"),
    garble(CORNERS_TEXT, "fdiv                                    0.2252", "fdiv"),
    garble(CORNERS_TEXT, "fast hold", "typ hold"),
    garble(CORNERS_TEXT, "fast setup", "slow setup"),
    CORNERS_TEXT[:FAST_HOLD_BANNER],
    CORNERS_TEXT[:FAST_HOLD_TABLE],
    "clk_ctrl   1.0\n" + CORNERS_TEXT,
    CORNERS_TEXT + "\ntyp setup report_checks\nclk_ctrl   3.0000\n",
])
def test_corner_slacks_garbled(text):
    with pytest.raises(FlowBenchError):
        flow.corner_slacks(text)


# ----------------------------------------------------------------------------
# Router and antenna violations
# ----------------------------------------------------------------------------

def test_drc_count_known():
    assert flow.drc_count((CASES / "route_drc.rpt").read_text()) == 2
    assert flow.drc_count("") == 0


def test_drc_count_garbled():
    with pytest.raises(FlowBenchError):
        flow.drc_count("violation type: Short\nshort at (1, 2)\n")


def test_violations_add_router_and_antenna(tmp_path):
    values = flow.figures(lay_out(tmp_path))
    assert values["drc_violations"] == "2"
    assert values["antenna_violations"] == "1"
    assert values["violations"] == "3"


def test_drc_report_disagrees_with_metrics(tmp_path):
    lay_out(tmp_path)
    report = tmp_path / LAYOUT["route_drc.rpt"]
    report.write_text(report.read_text().split("violation type: Short")[0])
    with pytest.raises(FlowBenchError, match="DRC"):
        flow.figures(tmp_path)


@pytest.mark.parametrize("value", [None, "0", -1, 1.5, float("nan"), True])
def test_metric_count_garbled(value):
    metrics = {} if value is None else {"count": value}
    with pytest.raises(FlowBenchError):
        flow.metric(metrics, "count", int)


def test_metrics_not_json(tmp_path):
    lay_out(tmp_path)
    (tmp_path / LAYOUT["route.json"]).write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(FlowBenchError):
        flow.figures(tmp_path)


# ----------------------------------------------------------------------------
# Power at the typical corner
# ----------------------------------------------------------------------------

POWER_TEXT = (CASES / "power_typ_default.rpt").read_text()
LOCK_POWER_TEXT = (CASES / "power_typ.rpt").read_text()


def test_power_known():
    assert flow.typical_power_uw(POWER_TEXT) == pytest.approx(2899.3, abs=0.05)
    assert flow.typical_power_uw(LOCK_POWER_TEXT) == pytest.approx(822.8, abs=0.05)


@pytest.mark.parametrize("text", [
    "",
    garble(POWER_TEXT, "(Watts)", ""),
    garble(POWER_TEXT, "2.8993e-03 100.0%", "nan 100.0%"),
    garble(POWER_TEXT, "2.8993e-03 100.0%", "-2.8993e-03 100.0%"),
    garble(POWER_TEXT, "2.8993e-03 100.0%", "2.8993e-03"),
    POWER_TEXT + "Total                2.2796e-03 6.1932e-04 3.5220e-07 2.8993e-03 100.0%\n",
])
def test_power_garbled(text):
    with pytest.raises(FlowBenchError):
        flow.typical_power_uw(text)


ACTIVITY = "inputs 0.1 toggles per fdiv cycle at duty 0.5, clock inputs every cycle, propagated"
LOCK_ACTIVITY = "lock run of the routed netlist, 1024 clk_ctrl cycles in lock (flow/lock_tb.sv)"


def test_power_activity_known():
    assert flow.power_activity(POWER_TEXT) == ACTIVITY
    assert flow.power_activity(LOCK_POWER_TEXT) == LOCK_ACTIVITY


@pytest.mark.parametrize("text", [
    "",
    POWER_TEXT.split("\n", 1)[1],
    POWER_TEXT.split("\n", 1)[1] + POWER_TEXT.split("\n", 1)[0] + "\n",
    POWER_TEXT + POWER_TEXT.split("\n", 1)[0] + "\n",
    garble(POWER_TEXT, ACTIVITY, ""),
])
def test_power_activity_garbled(text):
    with pytest.raises(FlowBenchError):
        flow.power_activity(text)


# ----------------------------------------------------------------------------
# Whole bench on a finished run
# ----------------------------------------------------------------------------

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(lay_out(tmp_path)))
    flow.main(["--no-run"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["setup_slack_ns"] == "1.1375"
    assert lines["hold_slack_ns"] == "0.0568"
    assert lines["violations"] == "3"
    assert lines["power_uw"] == "822.8"
    assert lines["power_default_uw"] == "2899.3"
    assert lines["cells"] == "1757"
    assert lines["area_um2"] == "66817.1"
    assert lines["cell_area_um2"] == "29458.6"
    assert lines["utilisation_pct"] == "60.2"


def test_main_writes_the_power_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(lay_out(tmp_path)))
    flow.main(["--no-run"])
    written = tomllib.loads((tmp_path / flow.POWER_FILE).read_text())
    assert written == {"power_uw": 822.8, "activity": LOCK_ACTIVITY}


def test_main_fails_on_a_power_report_without_activity(tmp_path, monkeypatch):
    lay_out(tmp_path)
    report = tmp_path / LAYOUT["power_typ.rpt"]
    report.write_text(report.read_text().split("\n", 1)[1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="activity"):
        flow.main(["--no-run"])
    assert not (tmp_path / flow.POWER_FILE).exists()


@pytest.mark.parametrize("name", sorted(LAYOUT))
def test_main_fails_on_missing_report(tmp_path, monkeypatch, name):
    lay_out(tmp_path)
    (tmp_path / LAYOUT[name]).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        flow.main(["--no-run"])
    assert str(stop.value).startswith("flow: ")
    assert LAYOUT[name].name in str(stop.value)


@pytest.mark.parametrize("key", [
    "finish__timing__setup__ws",
    "finish__design__die__area",
    "finish__design__instance__count__stdcell",
])
def test_main_fails_on_missing_metric(tmp_path, monkeypatch, key):
    lay_out(tmp_path)
    final = tmp_path / LAYOUT["report.json"]
    metrics = json.loads(final.read_text())
    del metrics[key]
    final.write_text(json.dumps(metrics))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match=key):
        flow.main(["--no-run"])


# ----------------------------------------------------------------------------
# Flow configuration
# ----------------------------------------------------------------------------

def test_config_files_exist():
    config = (ROOT / "flow" / "config.mk").read_text()
    names = re.findall(r"\$\(FLOW_DIR\)/(\w+\.(?:tcl|sdc))", config)
    assert "constraint.sdc" in names and "cts_repair.tcl" in names
    for name in names:
        assert (ROOT / "flow" / name).is_file(), name
    assert (ROOT / "flow" / "run").stat().st_mode & 0o111
