# ============================================================================
# logic.py      Reset test and loop-model cases of the logic
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from quelldrift.cosim.run import BEYOND_BANK_CASES, LOGIC_CASES, CosimRunError, run_cases
from quelldrift.cosim.tank import load_parameters, typical_parameters
from quelldrift.model import ModelError

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
RESET_BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
LINES_WRAPPER = ROOT / "benches" / "logic" / "qd_ctrl_lines.sv"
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
         *map(str, sources or rtl_sources()), str(LINES_WRAPPER), str(bench)],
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


# ----------------------------------------------------------------------------
# Cases around the loop model
# ----------------------------------------------------------------------------

def case_lines(results, cases):
    """Result lines of every case, the failed-check count and the flag figure.

    The lines carry no equals sign, so the sign-off reads none of them as a
    figure.
    """
    lines = []
    failures = 0
    for case in cases:
        if case not in results:
            raise LogicBenchError(f"no result from case {case}")
        checks = results[case]["checks"]
        if not checks:
            raise LogicBenchError(f"case {case} made no check")
        missed = sum(1 for _, ok, _ in checks if not ok)
        failures += missed
        verdict = "pass" if not missed else f"MISS {missed} of {len(checks)}"
        lines.append(f"case {case}: {verdict}")
        for name, ok, detail in checks:
            lines.append(f"  {name}: {'pass' if ok else 'MISS'}, {detail}".replace("=", ":"))
    flagged = all(ok for case in BEYOND_BANK_CASES
                  for name, ok, _ in results[case]["checks"]
                  if name.endswith(("_cal_fail", "_lock_low")))
    return lines, failures, int(flagged)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quelldrift.bench.logic")
    parser.add_argument("--parameters", help="loop parameters as JSON (default: typed-in tt values)")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    try:
        parameters = load_parameters(arguments.parameters) if arguments.parameters else typical_parameters()
        with tempfile.TemporaryDirectory() as scratch:
            work = Path(folder) if folder else Path(scratch)
            text = run_icarus(RESET_BENCH, "reset_tb", work)
            count = reset_unknowns(text)
            results = run_cases(parameters, LOGIC_CASES, work / "cosim")
        lines, failures, flagged = case_lines(results, LOGIC_CASES)
    except (LogicBenchError, CosimRunError, ModelError) as error:
        sys.exit(f"logic: {error}")

    for line in text.splitlines():
        if line.startswith("unknown "):
            print(line, file=sys.stderr)
    for line in lines:
        print(line)
    print(f"reset_unknowns = {count}")
    print(f"failures = {failures}")
    print(f"cal_fail_flagged = {flagged}")


if __name__ == "__main__":
    main()
