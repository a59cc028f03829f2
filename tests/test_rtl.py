# ============================================================================
# test_rtl.py      Synthesis of the control logic in Yosys
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "read_slang -Wextra -Wconversion {sources}; synth -top qd_ctrl; check -assert; stat"

# ABC's scorr step prints this for every design, because Yosys hands ABC the
# combinational part only. It is the one warning line let through.
ABC_SCORR = "ABC: Warning: The network is combinational"


def warning_lines(log):
    return [line for line in log.splitlines()
            if re.search(r"warning", line, re.IGNORECASE)
            and not line.startswith(ABC_SCORR)
            and not re.fullmatch(r"Build succeeded: 0 errors, 0 warnings", line.strip())]


def cell_count(log):
    counts = re.findall(r"^\s+(\d+) cells$", log, re.MULTILINE)
    if not counts:
        raise AssertionError("no cell count in the Yosys log")
    return int(counts[-1])


@pytest.fixture(scope="module")
def synthesis(tmp_path_factory):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    assert sources, "no sources in rtl/"
    log_path = tmp_path_factory.mktemp("yosys") / "yosys.log"
    run = subprocess.run(["yosys", "-l", str(log_path), "-p", SCRIPT.format(sources=" ".join(sources))],
                         capture_output=True, text=True, cwd=ROOT)
    log = log_path.read_text() if log_path.is_file() else run.stdout + run.stderr
    return run.returncode, log


def test_synthesis_succeeds(synthesis):
    returncode, log = synthesis
    assert returncode == 0, log[-3000:]
    assert "Found and reported 0 problems" in log


def test_synthesis_has_no_warning(synthesis):
    _, log = synthesis
    assert warning_lines(log) == []


def test_synthesis_keeps_the_logic(synthesis):
    _, log = synthesis
    # a design swept away by a missing clock or reset would shrink to a few cells
    assert cell_count(log) > 500


def test_warning_filter():
    log = "\n".join([
        "Build succeeded: 0 errors, 0 warnings",
        "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").",
        "rtl/x.sv:3:14: warning: implicit conversion truncates from 5 to 4 bits [-Wwidth-trunc]",
        "Warning: Replacing memory \\mem with list of registers.",
        "Build succeeded: 0 errors, 1 warning",
    ])
    assert len(warning_lines(log)) == 3


def test_cell_count_reads_the_last_table():
    log = "   12 cells\nstuff\n     1323 cells\n"
    assert cell_count(log) == 1323
    with pytest.raises(AssertionError):
        cell_count("no table")
