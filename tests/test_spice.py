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


# ----------------------------------------------------------------------------
# Decks that pause by a count of points
# ----------------------------------------------------------------------------

PAUSE_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
 Reference value :  0.00000e+00
doAnalyses: Too many iterations without convergence

tran simulation interrupted
 Reference value :  2.00686e-07
doAnalyses: pause requested

simulation interrupted
"""


def test_pauses_pass_only_when_expected():
    assert spice.problems(PAUSE_LOG, pauses=True) == []
    assert "doAnalyses: Too many iterations without convergence" in spice.problems(PAUSE_LOG)


def test_abort_after_a_pause_still_fails():
    log = PAUSE_LOG + "doAnalyses: TRAN:  Timestep too small\n\ntran simulation(s) aborted\n"
    found = spice.problems(log, pauses=True)
    assert "doAnalyses: TRAN:  Timestep too small" in found
    assert "tran simulation(s) aborted" in found


def test_paused_run_passes(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = """paused rc
v1 a 0 pulse(0 1 0 1n 1n 50n 100n)
r1 a b 1k
c1 b 0 1p
.control
let points = 200
stop after $&points
tran 1n 1u
let check = time[length(time) - 1]
while check lt 0.99u
  let points = length(time) + 200
  stop after $&points
  resume
  let check = time[length(time) - 1]
end
print check
.endc
.end
"""
    log = spice.run(deck, tmp_path, "paused", pauses=True)
    assert "interrupted" in log
    with pytest.raises(SpiceError, match="interrupted|doAnalyses"):
        spice.run(deck, tmp_path, "paused")


def test_spiceinit_is_never_seen_half_written(tmp_path, monkeypatch):
    spice.write_spiceinit(tmp_path)
    target = tmp_path / ".spiceinit"
    whole = target.read_text()
    assert whole.startswith("set num_threads=1\n") and whole.count("osdi ") == len(spice.OSDI)

    # a run starting while another rewrites the file must still read it whole
    seen = []
    replace = spice.os.replace

    def watching_replace(source, destination):
        seen.append(Path(destination).read_text())
        replace(source, destination)

    monkeypatch.setattr(spice.os, "replace", watching_replace)
    spice.write_spiceinit(tmp_path)
    assert seen == [whole]
    assert target.read_text() == whole
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]


def test_spiceinit_needs_the_kit_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="is missing"):
        spice.write_spiceinit(tmp_path)
    assert not (tmp_path / ".spiceinit").exists()
