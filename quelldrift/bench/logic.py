# ============================================================================
# logic.py      Icarus reset test of the control logic
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
RESET_BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
FIGURE_LINE = re.compile(r"^\s*reset_unknowns\s*=\s*(\S+)\s*$")


class LogicBenchError(Exception):
    """A tool is missing, a build or run failed, or its output is garbled."""


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise LogicBenchError(f"{RTL}: no SystemVerilog sources")
    return sources


def run_icarus(bench, top, folder, plusargs=(), sources=None):
    """Compile the logic with one testbench, run it, and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not on PATH")
    bench = Path(bench)
    if not bench.is_file():
        raise LogicBenchError(f"{bench}: no such testbench")

    image = Path(folder) / f"{top}.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image),
         *map(str, sources or rtl_sources()), str(bench)],
        capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicBenchError(f"iverilog failed on {bench.name}:\n{build.stdout}{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image), *plusargs],
                         capture_output=True, text=True, cwd=folder)
    if run.returncode != 0:
        raise LogicBenchError(f"vvp failed on {bench.name}:\n{run.stdout}{run.stderr}")
    return run.stdout


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def reset_unknowns(text):
    """Count of unknown output bits from the reset testbench's output."""
    values = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            if not re.fullmatch(r"\d+", match.group(1)):
                raise LogicBenchError(f"unparsed count in '{line.strip()}'")
            values.append(int(match.group(1)))
    if len(values) != 1:
        raise LogicBenchError(f"expected one reset_unknowns line, found {len(values)}")
    return values[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            text = run_icarus(RESET_BENCH, "reset_tb", folder)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                text = run_icarus(RESET_BENCH, "reset_tb", scratch)
        count = reset_unknowns(text)
    except LogicBenchError as error:
        sys.exit(f"logic: {error}")

    for line in text.splitlines():
        if line.startswith("unknown "):
            print(line, file=sys.stderr)
    print(f"reset_unknowns = {count}")


if __name__ == "__main__":
    main()
