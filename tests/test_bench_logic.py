# ============================================================================
# test_bench_logic.py      Reset test and directed cases of the logic
# ============================================================================

import re
import shutil
from pathlib import Path

import pytest

from quelldrift.bench import logic
from quelldrift.bench.logic import LogicBenchError

ROOT = Path(__file__).resolve().parents[1]
CASES_BENCH = ROOT / "tests" / "cases" / "logic_tb.sv"

# A case that fails stays listed here with its reason, marked xfail.
CASES = [
    "good_start",
    "start_sweep",
    "tank_high",
    "tank_low",
    "tank_high_search",
    "end_code_margin",
    "order_restart",
    "order_failure",
    "frozen_codes",
    "reference_stop",
    "reset_while_stopped",
    "single_slip",
    "residual_error",
    "drift",
    "search_hold",
]


# ----------------------------------------------------------------------------
# Reset figure
# ----------------------------------------------------------------------------

def test_reset_count_read():
    text = "unknown q_invert\nunknown band3\nreset_unknowns = 2\nlogic_tb.sv:9: $finish called\n"
    assert logic.reset_unknowns(text) == 2
    assert logic.reset_unknowns("reset_unknowns = 0") == 0


@pytest.mark.parametrize("text", [
    "",
    "reset_unknowns =",
    "reset_unknowns = x",
    "reset_unknowns = 1.5",
    "reset_unknowns = -1",
    "reset_unknowns = 0\nreset_unknowns = 3",
    "reset_unknown = 0",
])
def test_reset_count_garbled(text):
    with pytest.raises(LogicBenchError):
        logic.reset_unknowns(text)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(LogicBenchError, match="no such testbench"):
        logic.run_icarus(tmp_path / "absent_tb.sv", "absent_tb", tmp_path)


def test_broken_source_fails(tmp_path):
    broken = tmp_path / "qd_broken.sv"
    broken.write_text("module qd_broken (input logic a;\nendmodule\n")
    with pytest.raises(LogicBenchError, match="iverilog failed"):
        logic.run_icarus(logic.RESET_BENCH, "reset_tb", tmp_path,
                         sources=[*logic.rtl_sources(), broken])


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicBenchError, match="not on PATH"):
        logic.run_icarus(logic.RESET_BENCH, "reset_tb", tmp_path)


# ----------------------------------------------------------------------------
# Reset bench on the design and on a copy with one flop left unreset
# ----------------------------------------------------------------------------

def test_reset_bench_runs(tmp_path):
    text = logic.run_icarus(logic.RESET_BENCH, "reset_tb", tmp_path)
    assert logic.reset_unknowns(text) >= 0


def test_reset_bench_counts_an_unreset_flop(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    sequencer = copy / "qd_sequencer.sv"
    text = sequencer.read_text()
    line = "            q_invert      <= 1'b0;\n"
    assert text.count(line) == 1
    sequencer.write_text(text.replace(line, ""))
    output = logic.run_icarus(logic.RESET_BENCH, "reset_tb", tmp_path,
                              sources=sorted(copy.glob("*.sv")))
    assert logic.reset_unknowns(output) == 1
    assert "unknown q_invert" in output


# ----------------------------------------------------------------------------
# Directed cases around the toy loop
# ----------------------------------------------------------------------------

def case_result(text):
    """Failed check lines, and the count of checks, from one case's output."""
    if re.search(r"^error:", text, re.MULTILINE):
        raise LogicBenchError(text)
    checks = re.findall(r"^checks = (\d+)$", text, re.MULTILINE)
    failures = re.findall(r"^failures = (\d+)$", text, re.MULTILINE)
    if len(checks) != 1 or len(failures) != 1:
        raise LogicBenchError(f"no single checks and failures line in:\n{text}")
    failed = [line for line in text.splitlines() if re.match(r"check .* fail", line)]
    if len(failed) != int(failures[0]):
        raise LogicBenchError(f"failures = {failures[0]} but {len(failed)} failed lines")
    return failed, int(checks[0])


def test_case_result_read():
    text = "check a pass: x\ncheck b fail: y\nchecks = 2\nfailures = 1\n"
    assert case_result(text) == (["check b fail: y"], 2)
    with pytest.raises(LogicBenchError):
        case_result("check a pass: x\nchecks = 1\n")
    with pytest.raises(LogicBenchError):
        case_result("error: unknown case 'x'\nchecks = 0\nfailures = 0\n")
    with pytest.raises(LogicBenchError):
        case_result("checks = 1\nfailures = 1\n")


@pytest.mark.parametrize("case", CASES)
def test_logic_case(case, tmp_path):
    text = logic.run_icarus(CASES_BENCH, "logic_tb", tmp_path, plusargs=[f"+case={case}"])
    failed, checks = case_result(text)
    assert checks > 0
    assert failed == [], text
