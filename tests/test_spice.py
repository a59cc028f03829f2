# ============================================================================
# test_spice.py      Deck running and netlist reading
# ============================================================================

import pytest

from quelldrift import spice
from quelldrift.spice import SpiceError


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


def test_run_reports_failure(tmp_path):
    deck = "broken deck\nv1 a 0 1\nr1 a 0 nonsense\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path, "broken")


def test_run_passes(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert "v(b) = 5.0" in spice.run(deck, tmp_path, "divider")
