# ============================================================================
# blk_varactor.py      qd_varactor against the kit varactor cell
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.measure import MeasureError

OP_TABLE = "varactor_op.txt"
AC_TABLE = "varactor_ac.txt"
OP_COLUMNS = ["v(well)", "v(gate)", "i(vkit_g1)", "i(vkit_g2)", "i(vkit_w)",
              "i(vwrap_g1)", "i(vwrap_g2)", "i(vwrap_w)"]
AC_COLUMNS = ["i(vkit_g1)", "i(vwrap_g1)"]
POINTS = 75


# ----------------------------------------------------------------------------
# Appended tables
# ----------------------------------------------------------------------------

def read_appended(path, first):
    """Header and rows of a table appended to once a point, each time with its header."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != first:
        raise MeasureError(f"{path}: header does not start with '{first}'")
    header = lines[0]
    try:
        rows = [[float(x) for x in line] for line in lines if line != header]
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: a row does not have {len(header)} columns")
    table = np.array(rows, dtype=float).reshape(len(rows), len(header))
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return header, table


def operating_points(path):
    header, table = read_appended(path, "gate")
    for name in OP_COLUMNS:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
    return {name: table[:, header.index(name)] for name in OP_COLUMNS}


def capacitances(path):
    """Gate capacitance (F) of both copies at each point, from the 5 GHz admittance."""
    header, table = read_appended(path, "frequency")
    columns = {}
    for name in AC_COLUMNS:
        where = [k for k, column in enumerate(header) if column == name]
        if len(where) != 2 or where[1] != where[0] + 1:
            raise MeasureError(f"{path}: no real and imaginary columns for {name}")
        columns[name] = table[:, where[0]] + 1j * table[:, where[1]]
    omega = 2 * np.pi * table[:, 0]
    return {name: -value.imag / omega for name, value in columns.items()}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def compare(points, caps):
    """Largest differences between the wrapper and the kit cell."""
    cap_kit = caps["i(vkit_g1)"]
    cap_wrap = caps["i(vwrap_g1)"]
    if cap_kit.size != points["v(gate)"].size:
        raise MeasureError(f"{cap_kit.size} AC points against {points['v(gate)'].size} operating points")
    if np.any(cap_kit <= 0) or np.any(cap_wrap <= 0):
        raise MeasureError("a gate capacitance is not positive")

    gate_kit = points["i(vkit_g1)"] + points["i(vkit_g2)"]
    gate_wrap = points["i(vwrap_g1)"] + points["i(vwrap_g2)"]
    return {
        "cap_error_pct": 100 * np.max(np.abs(cap_wrap - cap_kit) / cap_kit),
        "gate_current_error_na": 1e9 * np.max(np.abs(gate_wrap - gate_kit)),
        "well_current_error_na": 1e9 * np.max(np.abs(points["i(vwrap_w)"] - points["i(vkit_w)"])),
        "cap_min_ff": 1e15 * cap_kit.min(),
        "cap_max_ff": 1e15 * cap_kit.max(),
    }


def figures(folder):
    points = operating_points(Path(folder) / OP_TABLE)
    caps = capacitances(Path(folder) / AC_TABLE)
    if points["v(gate)"].size != POINTS:
        raise MeasureError(f"the sweep has {points['v(gate)'].size} points, not {POINTS}")
    return compare(points, caps)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("blk_varactor: SIGNOFF_DIR is not set")
    try:
        measure.print_figures(figures(folder))
    except MeasureError as error:
        sys.exit(f"blk_varactor: {error}")


if __name__ == "__main__":
    main()
