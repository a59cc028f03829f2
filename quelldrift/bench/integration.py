# ============================================================================
# integration.py      Macro model test against the loop model
# ============================================================================

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from quelldrift.cosim.run import CosimRunError, lock_time_us
from quelldrift.cosim.tank import typical_parameters
from quelldrift.model import ModelError

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
MODEL = ROOT / "integration" / "quelldrift.sv"
BENCH = ROOT / "benches" / "integration" / "quelldrift_tb.sv"
TOP = "quelldrift_tb"

# Lock is decided at the end of a 128-cycle window of clk_ctrl, so the phase
# of the oscillator at loop closure can move it by one window (1.6384 us).
# The loop model reads lock at wakes 12.8 ns apart and releases rst_n at one
# of them, which adds up to two clk_ctrl periods.
CONTROL_US = 0.0128
LOCK_TOLERANCE_US = (128 + 2) * CONTROL_US

CHECKS = [
    "order0_cold_lock",
    "order0_cold_status",
    "order0_cold_quadrature",
    "order0_frozen_lock_falls",
    "order0_frozen_start",
    "order0_frozen_lock",
    "order0_frozen_quadrature",
    "order0_track_lock",
    "order0_track_quadrature",
    "order0_stop_lock_low",
    "order0_stop_lol",
    "order0_stop_relock",
    "order0_stop_lol_sticky",
    "order0_stop_lol_cleared",
    "order0_select_guard",
    "order1_cold_lock",
    "order1_cold_status",
    "order1_cold_quadrature",
    "order1_power_down",
    "order1_select_guard",
    "beyond_cal_fail",
    "beyond_no_lock",
    "beyond_select_guard",
]
FIGURES = ["integration_lock_raw0_us", "integration_lock_raw1_us", "integration_lock_us",
           "integration_failures"]

CHECK_LINE = re.compile(r"^check (\w+): (pass|MISS), (.*)$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
NUMBER = re.compile(r"^(\d+(\.\d+)?|inf)$")


class IntegrationError(Exception):
    """A tool is missing, the build or run failed, or the output is garbled."""


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def sources():
    rtl = sorted(RTL.glob("*.sv"))
    if not rtl:
        raise IntegrationError(f"{RTL}: no SystemVerilog sources")
    for path in (MODEL, BENCH):
        if not path.is_file():
            raise IntegrationError(f"{path}: no such file")
    return [*rtl, MODEL, BENCH]


def run_icarus(folder, files=None):
    """Build and run the testbench; return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IntegrationError(f"{tool} is not on PATH")
    image = Path(folder) / f"{TOP}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image),
                            *map(str, files or sources())], capture_output=True, text=True)
    if build.returncode != 0 or build.stderr.strip():
        raise IntegrationError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    if run.returncode != 0 or run.stderr.strip():
        raise IntegrationError(f"vvp failed:\n{run.stdout}{run.stderr}")
    return run.stdout


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def _value(name, text):
    if not NUMBER.match(text):
        raise IntegrationError(f"{name}: unparsed value '{text}'")
    if name == "integration_failures":
        if not text.isdigit():
            raise IntegrationError(f"{name}: not a whole number '{text}'")
        return int(text)
    return float(text)


def parse(text):
    """Checks and figures of the testbench output; any other line is an error."""
    checks = {}
    figures = {}
    for line in text.splitlines():
        check = CHECK_LINE.match(line)
        figure = FIGURE_LINE.match(line)
        if check:
            name, verdict, detail = check.groups()
            if name in checks:
                raise IntegrationError(f"check {name} printed twice")
            checks[name] = (verdict == "pass", detail)
        elif figure:
            name, value = figure.groups()
            if name not in FIGURES:
                raise IntegrationError(f"unknown figure '{line}'")
            if name in figures:
                raise IntegrationError(f"figure {name} printed twice")
            figures[name] = _value(name, value)
        else:
            raise IntegrationError(f"unparsed line '{line}'")

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise IntegrationError(f"no {', '.join(missing)} line")
    unknown = sorted(set(checks) - set(CHECKS))
    absent = [name for name in CHECKS if name not in checks]
    if unknown or absent:
        raise IntegrationError(f"checks not as listed: unknown {unknown}, absent {absent}")
    missed = sum(1 for ok, _ in checks.values() if not ok)
    if missed != figures["integration_failures"]:
        raise IntegrationError(f"{missed} MISS lines against integration_failures = "
                               f"{figures['integration_failures']}")
    later = max(figures["integration_lock_raw0_us"], figures["integration_lock_raw1_us"])
    if later != figures["integration_lock_us"] and not abs(later - figures["integration_lock_us"]) <= 0.0015:
        raise IntegrationError(f"integration_lock_us = {figures['integration_lock_us']} is not the "
                               f"later of the two starts ({later})")
    return {"checks": checks, "failures": figures["integration_failures"],
            "lock_us": figures["integration_lock_us"],
            "lock_raw_us": (figures["integration_lock_raw0_us"], figures["integration_lock_raw1_us"])}


def compare(lock_us, model_lock_us, tolerance_us=LOCK_TOLERANCE_US):
    """Lock time error of the macro model against the loop model; pass or not."""
    error = lock_us - model_lock_us
    return error, math.isfinite(error) and abs(error) <= tolerance_us


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(folder):
    folder = Path(folder)
    started = time.monotonic()
    text = run_icarus(folder)
    (folder / "integration.log").write_text(text)
    result = parse(text)
    result["seconds"] = time.monotonic() - started
    started = time.monotonic()
    result["model_lock_us"] = lock_time_us(typical_parameters(), folder / "cosim")
    result["model_seconds"] = time.monotonic() - started
    result["lock_error_us"], result["lock_agrees"] = compare(result["lock_us"], result["model_lock_us"])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quelldrift.bench.integration")
    parser.add_argument("--folder", help="keep the run here (default: a scratch folder)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.folder:
            Path(arguments.folder).mkdir(parents=True, exist_ok=True)
            result = run(arguments.folder)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                result = run(scratch)
    except (IntegrationError, CosimRunError, ModelError) as error:
        sys.exit(f"integration: {error}")

    for name, (ok, detail) in result["checks"].items():
        print(f"check {name}: {'pass' if ok else 'MISS'}, {detail}".replace("=", ":"))
    print(f"check lock_time: {'pass' if result['lock_agrees'] else 'MISS'}, macro model "
          f"{result['lock_us']:.3f} us (raw order 0 {result['lock_raw_us'][0]:.3f}, "
          f"1 {result['lock_raw_us'][1]:.3f}), loop model {result['model_lock_us']:.3f} us, "
          f"tolerance {LOCK_TOLERANCE_US:.4f} us")
    failures = result["failures"] + (0 if result["lock_agrees"] else 1)
    print(f"failures = {failures}")
    print(f"lock_us = {result['lock_us']:.3f}")
    print(f"model_lock_us = {result['model_lock_us']:.3f}")
    print(f"lock_error_us = {result['lock_error_us']:.3f}")
    print(f"integration: Icarus {result['seconds']:.1f} s, loop model {result['model_seconds']:.1f} s",
          file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
