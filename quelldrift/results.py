# ============================================================================
# results.py      Results table of a sign-off run, for the README
# ============================================================================

import csv
import re
import sys
import tomllib
from pathlib import Path

from quelldrift.measure import MeasureError

CORNERS = ("tt", "slow", "fast")
MODEL_BENCHES = {"model"}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def config_parts(config):
    """The configuration and every file it includes, parsed, included files first."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    include = data.get("include")
    parts = [part for name in ([include] if isinstance(include, str) else include or [])
             for part in config_parts(Path(name))]
    return parts + [data]


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    return [row for part in config_parts(config) for row in part.get("spec", [])]


def netlists(config):
    """What each bench simulates: the drawn cells' extraction, the schematic, or the RTL.

    A cell with its own layout or netlist key runs as its extraction in every
    bench whose deck or cell list names it. The model bench fits its loop model
    to such runs.
    """
    parts = config_parts(config)
    drawn = {cell["name"] for part in parts for cell in part.get("cell", [])
             if cell.get("netlist") or cell.get("layout")}
    sources = {}
    for part in parts:
        for bench in part.get("bench", []):
            cells = bench.get("cell", [])
            cells = {cells} if isinstance(cells, str) else set(cells)
            deck = Path(bench["deck"]) if bench.get("deck") else None
            text = deck.read_text() if deck and deck.is_file() else ""
            text = "\n".join(re.split(r"[;$]", line)[0] for line in text.splitlines() if not line.lstrip().startswith("*"))
            uses = {name for name in drawn if name in cells or re.search(rf"\b{name}\b", text)}
            if not uses:
                sources[bench["name"]] = "RTL" if bench.get("no_corners") and not cells else "schematic"
            else:
                kind = "model fitted to " if bench["name"] in MODEL_BENCHES else ""
                sources[bench["name"]] = kind + "extracted " + ", ".join(sorted(uses))
    return sources


def read_points(path):
    """Figures by row and corner from signoff's values.csv, each with its condition."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no values table")
    points = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values table")
        for line in reader:
            corner, _, condition = (line["where"] or "").partition(" ")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from None
            points.setdefault(line["row"], {}).setdefault(corner, []).append((value, condition))
    return points


def read_values(path):
    """Figures by row and corner from signoff's values.csv."""
    return {row: {corner: [value for value, _ in found] for corner, found in corners.items()}
            for row, corners in read_points(path).items()}


def read_status(path):
    """Status column of signoff's table.md, by the row's description."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no results table")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        # rows that share a description come in the order of the configuration
        status.setdefault(cells[0], []).append(cells[7])
    return status


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"≥ {row['min']:g}{unit}"
    return f"≤ {row['max']:g}{unit}"


def worst_text(row, values):
    """The worst of a corner's figures against the row's bound, or their span."""
    if not values:
        return "no figure"
    if "min" in row and "max" in row:
        low, high = min(values), max(values)
        return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    return f"{(min(values) if 'min' in row else max(values)):.4g}"


def table(config, values, status):
    lines = ["| Row | Limit | tt | slow | fast | Bench | Netlist | Status |",
             "|---|---|---|---|---|---|---|---|"]
    sources = netlists(config)
    taken = {}
    for row in rows_of(config):
        figures = values.get(row["name"], {})
        cells = [worst_text(row, figures.get(corner, [])) if corner in row.get("corners", CORNERS)
                 else "not specified" for corner in CORNERS]
        about = row.get("about", row["name"])
        states = status.get(about, status.get(row["name"], ["not run"]))
        state = states[min(taken.get(about, 0), len(states) - 1)]
        taken[about] = taken.get(about, 0) + 1
        state = re.sub(r"\s+", " ", state)
        bench = row["figure"].split(".")[0]
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {bench} | {sources.get(bench, 'no bench')} | {state} |")
    return "\n".join(lines)


def read_pending(path):
    """Rows of the specification that stand in the pending list."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no pending list")
    rows = set()
    for line in path.read_text().splitlines():
        key = line.split()[0] if line.strip() else ""
        if key.count(":") == 2 and key.split(":")[1] == "spec":
            rows.add(key.split(":")[2])
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m quelldrift.results CONFIG PENDING SPEC_FOLDER [SPEC_FOLDER ...]")

    # A later folder, such as one bench rerun with `signoff sim`, replaces the
    # corners it holds. The status is the pending list's, which the whole run
    # holds to signoff's own verdict.
    values = {}
    for folder in map(Path, argv[2:]):
        for row, corners in read_values(folder / "values.csv").items():
            values.setdefault(row, {}).update(corners)
    pending = read_pending(argv[1])
    status = {row["name"]: ["pending" if row["name"] in pending else
                            "stretch" if row.get("stretch") else "met"]
              for row in rows_of(argv[0])}
    print(table(argv[0], values, status))


if __name__ == "__main__":
    main()
