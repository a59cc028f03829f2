# ============================================================================
# flow.py      Routed control logic: slack, violations, power, area
# ============================================================================

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN_SCRIPT = ROOT / "flow" / "run"
DEFAULT_WORK = ROOT / "build" / "flow"
BLOCK = Path("ihp-sg13g2") / "qd_ctrl" / "base"

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The per-corner table has four decimals and the metrics full precision.
AGREEMENT_NS = 0.001

SECTION_TITLE = re.compile(r"^(\w+) (setup|hold) report_checks\b")
GROUP_ROW = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)$")
RULE = re.compile(r"^[-=]+$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%$")
POWER_ACTIVITY = re.compile(r"^Activity: (\S.*)$")
POWER_FILE = "qd_ctrl_power.toml"


class FlowBenchError(Exception):
    """A report is missing, or a line in it is not as the flow writes it."""


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------

def corner_slacks(text):
    """Worst slack of each (corner, check) from the flow's 6_corners.rpt."""
    tables = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if not line or RULE.match(line):
            continue
        title = SECTION_TITLE.match(line)
        if title:
            current = (title.group(1), title.group(2))
            if current in tables:
                raise FlowBenchError(f"{current[0]} {current[1]} is reported twice")
            tables[current] = []
            continue
        if current is None:
            raise FlowBenchError(f"line outside any corner's table: '{line}'")
        if re.fullmatch(r"Group\s+Slack", line):
            continue
        row = GROUP_ROW.match(line)
        if not row:
            raise FlowBenchError(f"unparsed line in the {current[0]} {current[1]} table: '{line}'")
        tables[current].append(float(row.group(2)))

    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = tables.get((corner, check))
            if not values:
                raise FlowBenchError(f"no {check} slack at the {corner} corner")
            slacks[(corner, check)] = min(values)
    extra = sorted({corner for corner, _ in tables} - set(CORNERS))
    if extra:
        raise FlowBenchError(f"unexpected corner {', '.join(extra)}")
    return slacks


def drc_count(text):
    """Number of violations in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowBenchError(f"unparsed line in the DRC report: '{line.strip()}'")
    return count


def metric(metrics, key, kind=float):
    """One value of an ORFS metrics file, which must be a finite number."""
    if key not in metrics:
        raise FlowBenchError(f"metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowBenchError(f"{key} is not a number: {value!r}")
    if kind is int:
        if value != int(value) or value < 0:
            raise FlowBenchError(f"{key} is not a count: {value!r}")
        return int(value)
    return float(value)


def typical_power_uw(text):
    """Total power in uW from report_power, which prints watts."""
    if "(Watts)" not in text:
        raise FlowBenchError("power report does not state watts")
    totals = [POWER_TOTAL.match(line.strip()) for line in text.splitlines()
              if line.strip().startswith("Total")]
    if len(totals) != 1 or totals[0] is None:
        raise FlowBenchError(f"expected one Total row in the power report, found {len(totals)} or an unparsed one")
    try:
        watts = float(totals[0].group(4))
    except ValueError:
        raise FlowBenchError(f"unparsed total power '{totals[0].group(4)}'") from None
    if not math.isfinite(watts) or watts <= 0:
        raise FlowBenchError(f"total power {watts} W is not positive")
    return watts * 1e6


def power_activity(text):
    """The switching activity that power.tcl names on the report's first line."""
    lines = text.splitlines()
    named = POWER_ACTIVITY.match(lines[0].strip()) if lines else None
    if named is None or sum(line.startswith("Activity:") for line in lines) != 1:
        raise FlowBenchError("power report does not name its activity on its first line, once")
    return named.group(1)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_text(path):
    if not path.is_file():
        raise FlowBenchError(f"{path}: no such report")
    return path.read_text()


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowBenchError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowBenchError(f"{path}: not a metrics object")
    return metrics


def figures(work):
    """All figures of a finished run in the work folder, in print order."""
    reports = Path(work) / "reports" / BLOCK
    logs = Path(work) / "logs" / BLOCK

    slacks = corner_slacks(read_text(reports / "6_corners.rpt"))
    route = read_metrics(logs / "5_2_route.json")
    final = read_metrics(logs / "6_report.json")

    # timing
    setup = min(slacks[(corner, "setup")] for corner in CORNERS)
    hold = min(slacks[(corner, "hold")] for corner in CORNERS)
    for check, worst in (("setup", setup), ("hold", hold)):
        overall = metric(final, f"finish__timing__{check}__ws")
        if abs(overall - worst) > AGREEMENT_NS:
            raise FlowBenchError(
                f"worst {check} slack {worst:.4f} ns over the corners differs from the flow's {overall:.4f} ns")

    # routing
    drc = drc_count(read_text(reports / "5_route_drc.rpt"))
    drc_metric = metric(route, "detailedroute__route__drc_errors", int)
    if drc != drc_metric:
        raise FlowBenchError(f"DRC report lists {drc} violations, the router's metrics {drc_metric}")
    antenna = metric(route, "detailedroute__antenna__violating__nets", int)

    power = typical_power_uw(read_text(reports / "6_power_typ.rpt"))
    power_default = typical_power_uw(read_text(reports / "6_power_typ_default.rpt"))

    values = {
        "setup_slack_ns": f"{setup:.4f}",
        "hold_slack_ns": f"{hold:.4f}",
        "violations": f"{drc + antenna}",
        "power_uw": f"{power:.1f}",
        "power_default_uw": f"{power_default:.1f}",
    }
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = f"{slacks[(corner, check)]:.4f}"
    values.update({
        "drc_violations": f"{drc}",
        "antenna_violations": f"{antenna}",
        "cells": f"{metric(final, 'finish__design__instance__count__stdcell', int)}",
        "cell_area_um2": f"{metric(final, 'finish__design__instance__area__stdcell'):.1f}",
        "area_um2": f"{metric(final, 'finish__design__die__area'):.1f}",
        "utilisation_pct": f"{100 * metric(final, 'finish__design__instance__utilization'):.1f}",
    })
    return values


def power_file(work):
    """Power and activity of the block for the loop bench, which make flow commits."""
    text = read_text(Path(work) / "reports" / BLOCK / "6_power_typ.rpt")
    activity = power_activity(text)
    if '"' in activity or "\\" in activity:
        raise FlowBenchError(f"activity '{activity}' can't stand in a TOML string")
    return "\n".join([
        f"# {POWER_FILE}: generated by python3 -m quelldrift.bench.flow; do not edit",
        "# qd_ctrl routed, power report at the typical Liberty corner (1.2 V, 25 C)",
        f"power_uw = {typical_power_uw(text):.1f}",
        f'activity = "{activity}"',
        "",
    ])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quelldrift.bench.flow")
    parser.add_argument("--no-run", action="store_true", help="read the reports of the last run only")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) if folder else DEFAULT_WORK

    if not arguments.no_run:
        if not RUN_SCRIPT.is_file():
            sys.exit(f"flow: {RUN_SCRIPT} is missing")
        # The script's own messages go to stderr, so stdout holds figures only.
        run = subprocess.run([str(RUN_SCRIPT)], cwd=ROOT, stdout=sys.stderr)
        if run.returncode != 0:
            sys.exit(f"flow: {RUN_SCRIPT.relative_to(ROOT)} failed with exit code {run.returncode}")

    try:
        values = figures(work)
        (work / POWER_FILE).write_text(power_file(work))
    except FlowBenchError as error:
        sys.exit(f"flow: {error}")

    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
