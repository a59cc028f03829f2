# ============================================================================
# test_layout_lvs.py      Netgen match of the own extraction
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SCHEMATIC = """.subckt qd_vco_core ip in vtune g vss
xm ip g vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xr ip vss vss rppd w=0.5u l=96u
xc ip in cap_cmim w=4.2u l=4.2u
xv ip vtune in vss qd_varactor l=0.8u w=8.9u nx=8
.ends qd_vco_core
"""

EXTRACTED = """.subckt qd_vco_core ip in vtune g vss
Xm0 ip g vss vss sg13_lv_nmos w=1.6e-05 l=0.13u ng=2
X1 ip vss vss rppd l=96u w=0.5u
X2 ip in cap_cmim l=4.2u w=4.2u
Cw0 ip vss 2e-15
xvaricap0 ip vtune in vss qd_varactor l=0.8u w=8.9u nx=8
.ends qd_vco_core
"""


def run(tmp_path, extracted, schematic=SCHEMATIC):
    (tmp_path / "ext.spice").write_text(extracted)
    (tmp_path / "schematic.sp").write_text(schematic)
    return subprocess.run([sys.executable, ROOT / "layout/lvs.py", tmp_path / "ext.spice", tmp_path / "schematic.sp",
                           tmp_path / "lvs"], capture_output=True, text=True)


def test_netgen_present():
    assert shutil.which("netgen"), "netgen is not installed"


def test_match(tmp_path):
    done = run(tmp_path, EXTRACTED)
    assert done.returncode == 0, done.stderr + done.stdout
    assert "1 varactors" in done.stdout


def test_swapped_cap_plates_fail(tmp_path):
    done = run(tmp_path, EXTRACTED.replace("X2 ip in cap_cmim", "X2 in ip cap_cmim"))
    assert done.returncode != 0
    assert "does not match" in done.stderr


def test_switch_on_wrong_net_fails(tmp_path):
    done = run(tmp_path, EXTRACTED.replace("Xm0 ip g vss", "Xm0 in g vss"))
    assert done.returncode != 0


def test_varactor_swapped_or_resized_fails(tmp_path):
    done = run(tmp_path, EXTRACTED.replace("xvaricap0 ip vtune in", "xvaricap0 in vtune ip"))
    assert done.returncode != 0 and "varactors differ" in done.stderr
    done = run(tmp_path, EXTRACTED.replace("nx=8", "nx=6"))
    assert done.returncode != 0 and "varactors differ" in done.stderr


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "layout/lvs.py", tmp_path / "none.spice", tmp_path / "none.sp",
                           tmp_path / "lvs"], capture_output=True, text=True)
    assert done.returncode != 0 and "missing" in done.stderr
