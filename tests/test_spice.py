# ============================================================================
# test_spice.py      Deck running and netlist reading
# ============================================================================

import shutil
from pathlib import Path

import pytest

from quelldrift import spice
from quelldrift.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "spice"


def failure(tmp_path, case):
    """Run one deck of the cases, which must fail, and return the error and the log's problems."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (CASES / f"{case}.sp").read_text()
    deck = deck.replace("{script}", str(CASES / "stop_ngspice.sh"))
    with pytest.raises(SpiceError) as error:
        spice.run(deck, tmp_path, case)
    return str(error.value), spice.problems((tmp_path / f"{case}.log").read_text())


# ----------------------------------------------------------------------------
# Netlists and corners
# ----------------------------------------------------------------------------

def test_subckt_nodes(tmp_path):
    path = tmp_path / "block.sp"
    path.write_text(
        ".subckt block a b vss\n"
        "xr1 a mid vss rppd w=1u l=5u ; R1\n"
        "xc1 mid vss cap_cmim w=10u\n"
        "+ l=10u\n"
        "r2 b inner 1k\n"
        "* a comment naming ghost\n"
        ".ends block\n")
    assert spice.subckt_nodes(path, "block") == ["inner", "mid"]
    with pytest.raises(SpiceError):
        spice.subckt_nodes(path, "other")


def test_corner_needs_signoff(monkeypatch):
    for name in ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_DIR"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SpiceError, match="not run by signoff"):
        spice.corner()


# ----------------------------------------------------------------------------
# Runs that pass
# ----------------------------------------------------------------------------

def test_run_passes(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert "v(b) = 5.0" in spice.run(deck, tmp_path, "divider")


def test_title_words_do_not_count():
    log = "Circuit: timestep too small on a missing include\n\nv(b) = 5.0e-01\n"
    assert spice.problems(log) == []


def test_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        spice.run("divider\nv1 a 0 1\nr1 a 0 1k\n.end\n", tmp_path, "divider")


# ----------------------------------------------------------------------------
# Runs that ngspice voids
# ----------------------------------------------------------------------------

def test_bad_value(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "broken deck\nv1 a 0 1\nr1 a 0 nonsense\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path, "broken")


def test_invalid_line(tmp_path):
    message, _ = failure(tmp_path, "invalid_line")
    assert "'r2 a 0' is not a valid resistor instance line, ignored" in message


def test_missing_include(tmp_path):
    message, _ = failure(tmp_path, "missing_include")
    assert "include file absent_block.sp" in message


def test_undefined_parameter(tmp_path):
    message, _ = failure(tmp_path, "undefined_parameter")
    assert "Undefined parameter [rload]" in message


def test_subcircuit_node_count(tmp_path):
    message, _ = failure(tmp_path, "subckt_nodes")
    assert 'Too many parameters for subcircuit type "halve"' in message


def test_subcircuit_parameter_count(tmp_path):
    message, _ = failure(tmp_path, "subckt_parameters")
    assert "Mismatch: 0 formal but 1 actual params" in message


def test_timestep_too_small(tmp_path):
    message, found = failure(tmp_path, "timestep")
    assert "Timestep too small" in message
    assert "tran simulation(s) aborted" in found


def test_failed_measure(tmp_path):
    message, found = failure(tmp_path, "failed_measure")
    assert "t_high" in message
    assert ".meas tran t_high when v(a)=2 rise=1 failed!" in found


def test_killed_run(tmp_path):
    message, _ = failure(tmp_path, "killed")
    assert "killed by signal 9" in message


def test_exit_code(tmp_path):
    message, found = failure(tmp_path, "exit_code")
    assert "exit code 3" in message
    assert found == []
