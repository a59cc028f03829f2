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


# Each case gives the line of the error and a further line the log must show.
VOIDED = [
    ("invalid_line", "'r2 a 0' is not a valid resistor instance line, ignored", None),
    ("missing_include", "include file absent_block.sp", None),
    ("undefined_parameter", "Undefined parameter [rload]", "Cannot compute substitute"),
    ("subckt_nodes", 'Too many parameters for subcircuit type "halve"', None),
    ("subckt_parameters", "Mismatch: 0 formal but 1 actual params", None),
    ("timestep", "Timestep too small", "tran simulation(s) aborted"),
    ("failed_measure", "t_high", ".meas tran t_high when v(a)=2 rise=1 failed!"),
    ("killed", "killed by signal 9", None),
    ("exit_code", "exit code 3", None),
]


@pytest.mark.parametrize("case, text, line", VOIDED, ids=[case for case, _, _ in VOIDED])
def test_voided_run(tmp_path, case, text, line):
    message, found = failure(tmp_path, case)
    assert text in message
    if line:
        assert line in found
