# ============================================================================
# test_capcheck.py      Own extraction's capacitance against Magic's
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from capcheck import (SECTION_SUFFIXES, CapacitanceError, check, magic_capacitors, measure,  # noqa: E402
                      net_sums, own_capacitors, split_bodies, suffix_map)
from magic_netlist import ExtractError  # noqa: E402

PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
BUILD = ROOT / "build/layout"
MAGIC = BUILD / "qd_vco_core.magic"
BUILT = {"magic": MAGIC / "magic.spice", "ext": MAGIC / "qd_vco_core.ext", "own": BUILD / "qd_vco_core.ext.spice"}
CASES = ROOT / "tests/cases/capcheck"
TOY = {"magic": CASES / "toy_magic.spice", "ext": CASES / "toy.ext", "own": CASES / "toy_own.spice"}
TANK = {"ip", "in", "qp", "qn"}
FEMTO = 1e-15


# ----------------------------------------------------------------------------
# Copies of the core's extraction
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def built():
    if not all(path.is_file() for path in BUILT.values()):
        done = subprocess.run(["make", "extract"], cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr[-2000:]
    missing = [str(path) for path in BUILT.values() if not path.is_file()]
    assert not missing, f"make extract left no {', '.join(missing)}"
    return BUILT


@pytest.fixture
def copies(built, tmp_path):
    paths = {}
    for key, path in built.items():
        paths[key] = tmp_path / path.name
        shutil.copyfile(path, paths[key])
    return paths


def edit_capacitors(path, change):
    """Rewrite every Cw line of an own netlist through change(words), None to delete it."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("Cw"):
            words = change(line.split())
            if words is None:
                continue
            line = " ".join(words)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


def run_check(paths, **options):
    return check(paths["magic"], paths["ext"], paths["own"], **options)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def test_good_extraction_passes(copies):
    figures = run_check(copies)
    assert TANK <= set(figures.nets)
    assert figures.nets["ip"][1] == pytest.approx(figures.nets["ip"][0], rel=1e-5)
    assert figures.own_total == pytest.approx(figures.reference_total, rel=0.02)


def test_all_capacitors_removed_fails(copies):
    edit_capacitors(copies["own"], lambda words: None)
    with pytest.raises(CapacitanceError, match="ip has .* no capacitance"):
        run_check(copies)


def test_tank_capacitors_removed_fails(copies):
    edit_capacitors(copies["own"], lambda words: None if TANK & set(words[1:3]) else words)
    with pytest.raises(CapacitanceError) as error:
        run_check(copies)
    for net in TANK:
        assert f"{net} has" in str(error.value)


def test_coupling_capacitors_removed_fails(copies):
    edit_capacitors(copies["own"], lambda words: words if "vss" in words[1:3] else None)
    with pytest.raises(CapacitanceError, match="own total"):
        run_check(copies)


def test_garbled_own_line_fails(copies):
    edit_capacitors(copies["own"], lambda words: words[:3] if words[0] == "Cw7" else words)
    with pytest.raises(ExtractError, match="cannot read the capacitor"):
        run_check(copies)


def test_garbled_magic_line_fails(copies):
    text = copies["magic"].read_text()
    copies["magic"].write_text(text.replace("\nC1 ", "\nC1 4.2x ", 1))
    with pytest.raises(ExtractError, match="cannot read the capacitor"):
        run_check(copies)


def test_unknown_magic_element_fails(copies):
    with copies["magic"].open("a") as spice:
        spice.write("L1 ip in 1n\n")
    with pytest.raises(ExtractError, match="unexpected line"):
        run_check(copies)


@pytest.mark.parametrize("key", ["magic", "ext", "own"])
def test_missing_file_fails(copies, key):
    copies[key].unlink()
    with pytest.raises(ExtractError, match="cannot read"):
        run_check(copies)


def test_missing_subcircuit_fails(copies):
    copies["own"].write_text(copies["own"].read_text().replace(".ends qd_vco_core", ""))
    with pytest.raises(ExtractError, match="no .ends"):
        run_check(copies)
    with pytest.raises(ExtractError, match="no .subckt"):
        run_check(copies, top="qd_vco_tank")


def test_missing_substrate_fails(copies):
    text = copies["ext"].read_text()
    copies["ext"].write_text("\n".join(line for line in text.splitlines() if not line.startswith("substrate")))
    with pytest.raises(ExtractError, match="no substrate"):
        run_check(copies)


def test_section_nodes_on_core(copies):
    edit_capacitors(copies["own"], lambda words: [word.replace("ip", "ip_r3") if word == "ip" else word
                                                  for word in words])
    with pytest.raises(CapacitanceError, match="ip has .* no capacitance"):
        run_check(copies)
    figures = run_check(copies, net_of=suffix_map(SECTION_SUFFIXES))
    assert figures.nets["ip"][1] == pytest.approx(figures.nets["ip"][0], rel=1e-5)


def test_command_line(copies):
    command = [PYTHON_EXE, str(ROOT / "layout/capcheck.py"), copies["magic"], copies["ext"], copies["own"]]
    good = subprocess.run(command, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "own total" in good.stdout

    edit_capacitors(copies["own"], lambda words: None if TANK & set(words[1:3]) else words)
    bad = subprocess.run(command, capture_output=True, text=True)
    assert bad.returncode != 0
    assert "capcheck: ip has" in bad.stderr


# ----------------------------------------------------------------------------
# Hand-written cases
# ----------------------------------------------------------------------------

def test_toy_magic_sums():
    capacitors, bodies = magic_capacitors(TOY["magic"], TOY["ext"])
    assert bodies == {"n_a_0_0": ("xr", "vss")}
    sums = net_sums(capacitors)
    assert sums == pytest.approx({"ip": 7 * FEMTO, "in": 4 * FEMTO, "vss": 8.5 * FEMTO,
                                  "xr": 1.5 * FEMTO, "n_a_0_0": 7 * FEMTO})
    substrate, ends, rest = split_bodies(capacitors, bodies)
    assert sum(farads for *_, farads in substrate) == pytest.approx(4 * FEMTO)
    assert sum(farads for *_, farads in ends) == pytest.approx(1 * FEMTO)
    assert len(rest) == 6


def test_toy_own_sums():
    ports, capacitors = own_capacitors(TOY["own"])
    assert ports == ["ip", "in", "gip", "vss"]
    assert net_sums(capacitors) == pytest.approx({"ip": 7 * FEMTO, "in": 4 * FEMTO, "vss": 6 * FEMTO,
                                                  "xr": 2 * FEMTO})


def test_toy_figures():
    figures = measure(TOY["magic"], TOY["ext"], TOY["own"])
    assert list(figures.nets) == ["ip", "in", "vss"]
    assert figures.nets["ip"] == pytest.approx((7 * FEMTO, 7 * FEMTO))
    assert figures.nets["in"] == pytest.approx((4 * FEMTO, 4 * FEMTO))
    assert figures.nets["vss"] == pytest.approx((4.5 * FEMTO, 6 * FEMTO))
    assert figures.uncompared == ["gip"]
    assert figures.magic_total == pytest.approx(14 * FEMTO)
    assert figures.reference_total == pytest.approx(9 * FEMTO)
    assert figures.own_total == pytest.approx(9.5 * FEMTO)


def test_section_node_counted_on_its_net(tmp_path):
    own = tmp_path / "own.spice"
    own.write_text(TOY["own"].read_text().replace("Cw1 ip vss", "Cw1 ip_r3 vss_i"))
    _, capacitors = own_capacitors(own)
    assert net_sums(capacitors)["ip"] == pytest.approx(3 * FEMTO)
    sums = net_sums(capacitors, suffix_map(SECTION_SUFFIXES))
    assert sums["ip"] == pytest.approx(7 * FEMTO)
    assert sums["vss"] == pytest.approx(6 * FEMTO)
    assert "ip_r3" not in sums


def test_suffix_map():
    net_of = suffix_map(SECTION_SUFFIXES, nets={"ip", "vss", "gip"})
    assert [net_of(node) for node in ["ip_r3", "vss_q", "gip_g", "ip", "xbi3_a", "fine_g"]] == \
        ["ip", "vss", "gip", "ip", "xbi3_a", "fine_g"]
    assert suffix_map([])("ip_r3") == "ip_r3"
