# ============================================================================
# test_integration.py      Macro model test and its output reader
# ============================================================================

import math
from pathlib import Path

import pytest

from quelldrift.bench import integration
from quelldrift.bench.integration import IntegrationError

CASES = Path(__file__).resolve().parent / "cases"
OUTPUT = (CASES / "integration_output.txt").read_text()
WINDOW_US = 128 * 0.0128


def edited(text, old, new):
    assert old in text
    return text.replace(old, new)


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("integration")
    return integration.run(folder), folder


def test_every_check_passes(run_folder):
    result, folder = run_folder
    missed = [name for name, (ok, _) in result["checks"].items() if not ok]
    assert missed == []
    assert result["failures"] == 0
    assert (folder / "integration.log").is_file()


def test_lock_time_agrees_with_loop_model(run_folder):
    result, _ = run_folder
    assert 20.0 < result["model_lock_us"] < 40.0
    assert 20.0 < result["lock_us"] < 40.0
    assert result["lock_agrees"]
    assert abs(result["lock_error_us"]) <= integration.LOCK_TOLERANCE_US


def test_main_prints_figures(run_folder, capsys, monkeypatch, tmp_path):
    result, _ = run_folder
    monkeypatch.setattr(integration, "run", lambda folder: result)
    assert integration.main(["--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert set(figures) == {"failures", "lock_us", "model_lock_us", "lock_error_us"}
    assert figures["failures"] == "0"
    assert float(figures["lock_error_us"]) == pytest.approx(
        float(figures["lock_us"]) - float(figures["model_lock_us"]), abs=0.002)
    assert sum(line.startswith("check ") for line in lines) == len(integration.CHECKS) + 1


def test_main_counts_a_late_lock(run_folder, capsys, monkeypatch, tmp_path):
    result, _ = run_folder
    late = dict(result, lock_us=result["model_lock_us"] + 2 * WINDOW_US)
    late["lock_error_us"], late["lock_agrees"] = integration.compare(late["lock_us"], late["model_lock_us"])
    monkeypatch.setattr(integration, "run", lambda folder: late)
    assert integration.main(["--folder", str(tmp_path)]) == 1
    assert "failures = 1" in capsys.readouterr().out.splitlines()


# ----------------------------------------------------------------------------
# Output reader
# ----------------------------------------------------------------------------

def test_known_answer():
    parsed = integration.parse(OUTPUT)
    assert parsed["failures"] == 0
    assert parsed["lock_us"] == 27.863
    assert parsed["lock_raw_us"] == (25.712, 27.863)
    assert len(parsed["checks"]) == len(integration.CHECKS) == 23
    assert parsed["checks"]["beyond_cal_fail"] == (True, "cal_fail 22.53 us after release, fail_cause 0x03, band 0")


def test_miss_counted():
    text = edited(OUTPUT, "check order1_cold_status: pass", "check order1_cold_status: MISS")
    text = edited(text, "integration_failures = 0", "integration_failures = 1")
    parsed = integration.parse(text)
    assert parsed["failures"] == 1
    assert parsed["checks"]["order1_cold_status"][0] is False


def test_miss_count_must_match():
    text = edited(OUTPUT, "check order1_cold_status: pass", "check order1_cold_status: MISS")
    with pytest.raises(IntegrationError, match="MISS"):
        integration.parse(text)


@pytest.mark.parametrize("first, second", [("25.712", "27.863"), ("27.863", "25.712")])
def test_later_start_in_either_order(first, second):
    text = edited(OUTPUT, "integration_lock_raw0_us = 25.712", f"integration_lock_raw0_us = {first}")
    text = edited(text, "integration_lock_raw1_us = 27.863", f"integration_lock_raw1_us = {second}")
    assert integration.parse(text)["lock_us"] == 27.863
    with pytest.raises(IntegrationError, match="later"):
        integration.parse(edited(text, "integration_lock_us = 27.863", "integration_lock_us = 25.712"))


def test_no_lock_reads_inf_and_fails_the_comparison():
    text = edited(OUTPUT, "integration_lock_raw1_us = 27.863", "integration_lock_raw1_us = inf")
    text = edited(text, "integration_lock_us = 27.863", "integration_lock_us = inf")
    parsed = integration.parse(text)
    assert math.isinf(parsed["lock_us"])
    assert integration.compare(parsed["lock_us"], 27.878)[1] is False


@pytest.mark.parametrize("figure", integration.FIGURES)
def test_missing_summary_line(figure):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(figure + " "))
    with pytest.raises(IntegrationError, match=figure):
        integration.parse(text)


def test_missing_check():
    text = "\n".join(line for line in OUTPUT.splitlines() if "beyond_cal_fail" not in line)
    with pytest.raises(IntegrationError, match="beyond_cal_fail"):
        integration.parse(text)


@pytest.mark.parametrize("line", [
    "",
    "check order0_cold_lock pass, lock",
    "check order0_cold_lock: maybe, lock",
    "check run_limit: MISS, cases still running at 300 us",
    "integration_failures = 0",
    "integration_lock_us = 27.863",
    "lock_us = 27.863",
    "VCD info: dumpfile open",
    "quelldrift_tb.sv:402: $finish called at 86000000000 (1fs)",
])
def test_garbled_line(line):
    with pytest.raises(IntegrationError):
        integration.parse(OUTPUT + line + "\n")


@pytest.mark.parametrize("old, new", [
    ("integration_failures = 0", "integration_failures = x"),
    ("integration_failures = 0", "integration_failures = 0.5"),
    ("integration_failures = 0", "integration_failures = -1"),
    ("integration_lock_us = 27.863", "integration_lock_us = -27.863"),
    ("integration_lock_us = 27.863", "integration_lock_us = 27.863 us"),
    ("integration_lock_raw0_us = 25.712", "integration_lock_raw0_us = nan"),
])
def test_garbled_value(old, new):
    with pytest.raises(IntegrationError):
        integration.parse(edited(OUTPUT, old, new))


def test_empty_output():
    with pytest.raises(IntegrationError):
        integration.parse("")


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def test_tolerance_is_a_window_and_two_control_periods():
    assert integration.LOCK_TOLERANCE_US == pytest.approx(1.664)


def test_compare_known_answer():
    error, agrees = integration.compare(27.863, 27.8784)
    assert error == pytest.approx(-0.0154)
    assert agrees


def test_compare_sign():
    assert integration.compare(27.8784 + WINDOW_US, 27.8784)[0] == pytest.approx(WINDOW_US)
    assert integration.compare(27.8784 - WINDOW_US, 27.8784)[0] == pytest.approx(-WINDOW_US)


@pytest.mark.parametrize("lock_us, agrees", [
    (27.8784 + WINDOW_US, True),
    (26.222, True),
    (27.8784 + 2 * WINDOW_US, False),
    (27.8784 - 2 * WINDOW_US, False),
    (2 * 27.8784, False),
    (27.8784 / 2, False),
    (math.inf, False),
    (math.nan, False),
])
def test_compare_window(lock_us, agrees):
    assert integration.compare(lock_us, 27.8784)[1] is agrees


# ----------------------------------------------------------------------------
# Runs that cannot finish
# ----------------------------------------------------------------------------

def test_failed_build(tmp_path):
    with pytest.raises(IntegrationError, match="iverilog failed"):
        integration.run_icarus(tmp_path, [CASES / "integration_broken_tb.sv"])


def test_run_without_summary(tmp_path):
    text = integration.run_icarus(tmp_path, [CASES / "integration_silent_tb.sv"])
    with pytest.raises(IntegrationError):
        integration.parse(text)


def test_missing_tool(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IntegrationError, match="not on PATH"):
        integration.run_icarus(tmp_path)


def test_missing_model(tmp_path, monkeypatch):
    monkeypatch.setattr(integration, "MODEL", tmp_path / "absent.sv")
    with pytest.raises(IntegrationError, match="absent.sv"):
        integration.sources()
