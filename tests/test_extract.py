# ============================================================================
# test_extract.py      Own extraction with the varicaps put back
# ============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
SCHEMATIC = ".subckt qd_vco_core ip in vtune vss\n.ends qd_vco_core\n"


def run(*args, cwd=ROOT):
    return subprocess.run([PYTHON_EXE, *map(str, args)], cwd=cwd, capture_output=True, text=True)


def extracted(tmp_path, mode):
    gds = tmp_path / f"{mode}.gds"
    made = run(ROOT / "tests/cases/varicap_toy.py", gds, mode)
    assert made.returncode == 0, made.stderr
    schematic = tmp_path / "core.sp"
    schematic.write_text(SCHEMATIC)
    output = tmp_path / f"{mode}.spice"
    done = run(ROOT / "layout/extract.py", gds, schematic, output)
    return done, output


def varicap_lines(path):
    return [line for line in path.read_text().splitlines() if line.startswith("xvaricap")]


def test_tools_present():
    assert shutil.which("magic"), "Magic is not installed"
    assert Path(PYTHON_EXE).exists(), f"{PYTHON_EXE} is missing"


def test_varicap_on_its_nets(tmp_path):
    done, output = extracted(tmp_path, "plain")
    assert done.returncode == 0, done.stderr
    assert varicap_lines(output) == ["xvaricap0 ip vtune in vss qd_varactor l=0.8u w=8.9u nx=8"]
    text = output.read_text()
    assert text.splitlines()[2] == ".subckt qd_vco_core ip in vtune vss"
    assert "sg13_lv_nmos" in text
    assert "sg13_lv_pmos" not in text      # the fingers are not read as pmos


def test_swapped_gate_wires(tmp_path):
    done, output = extracted(tmp_path, "swapped")
    assert done.returncode == 0, done.stderr
    assert varicap_lines(output) == ["xvaricap0 in vtune ip vss qd_varactor l=0.8u w=8.9u nx=8"]


def test_open_terminal_fails(tmp_path):
    done, output = extracted(tmp_path, "open")
    assert done.returncode != 0
    assert "terminal g2" in done.stderr and "no port" in done.stderr
    assert not output.exists()


def test_missing_layout_fails(tmp_path):
    schematic = tmp_path / "core.sp"
    schematic.write_text(SCHEMATIC)
    done = run(ROOT / "layout/extract.py", tmp_path / "none.gds", schematic, tmp_path / "out.spice")
    assert done.returncode != 0
    assert "none.gds is missing" in done.stderr
    assert not (tmp_path / "out.spice").exists()
