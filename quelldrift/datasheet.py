# ============================================================================
# datasheet.py      Generated tables of the datasheet
# ============================================================================

import argparse
import csv
import json
import re
import sys
from pathlib import Path

from quelldrift.measure import MeasureError
from quelldrift.results import CORNERS, netlists, read_pending, rows_of

IQ_LIMIT_DEG = 4.0
IQ_BINS_DEG  = (1, 2, 4, 8, 16)
FIGURE_LINE  = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# MIM capacitance and the resistor heads, for the area of the passives
CMIM_FF_PER_UM2 = 1.5
RESISTOR_HEAD_UM = 1.0

KIT_MOS      = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KIT_PASSIVES = ("cap_cmim", "rppd", "rhigh", "rsil")
VARACTOR     = "qd_varactor"     # two gates, each the size of its well diode

BLOCKS = ("qd_vco_core", "qd_outbuf", "qd_order_flop", "qd_div2", "qd_div16",
          "qd_pfd", "qd_cp", "qd_filter", "qd_bias")
BLOCK_BENCHES = {"qd_outbuf": "blk_outbuf", "qd_div2": "blk_div2", "qd_div16": "blk_div16",
                 "qd_pfd": "blk_pfd", "qd_cp": "blk_cp", "qd_bias": "blk_bias"}
INSTANCES = {"qd_outbuf": 4}
NOISE_SOURCES = (("jitter_pump_fs", "qd_cp, pump current noise"),
                 ("jitter_r1_fs", "qd_filter, R1"),
                 ("jitter_r3_fs", "qd_filter, R3"),
                 ("jitter_oscillator_fs", "qd_vco_core with qd_coils"))


# ----------------------------------------------------------------------------
# Specification rows
# ----------------------------------------------------------------------------

def worst(row, values):
    """The worst figure against the row's limit and its margin (negative: missed).

    A row with two bounds takes the figure nearest either bound.
    """
    if not values:
        raise MeasureError(f"{row['name']}: no figure to judge")
    candidates = []
    if "min" in row:
        low = min(values)
        candidates.append((low - row["min"], low))
    if "max" in row:
        high = max(values)
        candidates.append((row["max"] - high, high))
    if not candidates:
        raise MeasureError(f"{row['name']}: the row has no limit")
    margin, figure = min(candidates)
    return figure, margin


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"≥ {row['min']:g}"
    return f"≤ {row['max']:g}"


def source_text(source):
    if source.startswith("model fitted to "):
        return "model (fitted to the " + source[len("model fitted to "):] + ")"
    if source.startswith("extracted"):
        return "extracted layout (" + source[len("extracted "):] + "), other blocks schematic"
    return source


def csv_line(cells):
    return "   " + ", ".join('"' + str(cell).replace('"', '""') + '"' for cell in cells)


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


def condition_text(condition):
    match = re.fullmatch(r"temp=(-?[0-9.]+)", condition.strip())
    return f" at {float(match.group(1)):g} °C" if match else (f" at {condition}" if condition else "")


def rows_table(config, points, pending, run, notes=None):
    """One line for every row at every corner that the row names.

    notes gives, by row and corner, the text for a corner at which the run
    recorded no figure.
    """
    notes = notes or {}
    sources = netlists(config)
    lines = [".. csv-table::",
             "   :header: " + ", ".join(f'"{head}"' for head in
                                       ("Row", "Limit", "Unit", "Corner", "Figure", "Margin", "Source", "Status")),
             "   :widths: 14 10 6 6 12 9 28 15", ""]
    for row in rows_of(config):
        bench = row["figure"].split(".")[0]
        source = source_text(sources.get(bench, "no bench"))
        for corner in row.get("corners", CORNERS):
            found = points.get(row["name"], {}).get(corner, [])
            if found:
                figure, margin = worst(row, [value for value, _ in found])
                where = next(condition for value, condition in found if value == figure)
                figure_text, margin_text = f"{figure:.4g}{condition_text(where)}", f"{margin:+.4g}"
                state = "met" if margin >= 0 else "missed"
            else:
                figure_text = notes.get(row["name"], {}).get(corner, "no figure")
                margin_text, state = "", "missed"
            if row.get("stretch"):
                state += ", stretch"
            elif row["name"] in pending and state != "met":
                state += ", pending"
            lines.append(csv_line((row["name"], limit_text(row), row.get("unit", ""), corner,
                                   figure_text, margin_text, source, state)))
    lines += ["", f"Generated by ``python3 -m quelldrift.datasheet`` from the {run}."]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def read_figures(path):
    """name = number lines of a bench's log. Other lines are ignored."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: unparsed figure in '{line.strip()}'") from None
    return figures


def need(figures, name, where):
    if name not in figures:
        raise MeasureError(f"{where}: no figure {name}")
    return figures[name]


# ----------------------------------------------------------------------------
# I/Q error distribution
# ----------------------------------------------------------------------------

def iq_samples(folder):
    """error_deg of every sample by corner, None for a sample that gave none."""
    folder = Path(folder)
    runs = sorted(folder.glob("*_sample_*"))
    if not runs:
        raise MeasureError(f"{folder}: no iq samples")
    samples = {}
    for run in runs:
        corner = run.name.split("_sample_")[0]
        log = run / "post.log"
        figures = read_figures(log) if log.is_file() else {}
        samples.setdefault(corner, []).append(figures.get("error_deg"))
    return samples


def iq_notes(samples):
    """Text of the iq row at each corner, from the samples' own logs."""
    notes = {}
    for corner, errors in samples.items():
        settled = [abs(x) for x in errors if x is not None]
        if not settled:
            notes[corner] = f"no sample of {len(errors)} settles"
        else:
            over = sum(1 for x in settled if x > IQ_LIMIT_DEG)
            notes[corner] = f"{max(settled):.4g}, {over} of {len(errors)} over {IQ_LIMIT_DEG:g}"
            if len(settled) < len(errors):
                notes[corner] += f", {len(errors) - len(settled)} unsettled"
    return {"iq_error": notes}


def iq_table(samples, run):
    bins = [0, *IQ_BINS_DEG]
    heads = [f"{low:g} to {high:g}°" for low, high in zip(bins, bins[1:])] + [f"over {bins[-1]:g}°"]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Samples",
             "     - Settled", *[f"     - {head}" for head in heads],
             f"     - Over {IQ_LIMIT_DEG:g}°", "     - Median", "     - Worst"]
    for corner in CORNERS:
        if corner not in samples:
            continue
        errors = sorted(abs(x) for x in samples[corner] if x is not None)
        counts = [sum(1 for x in errors if low <= x < high) for low, high in zip(bins, bins[1:])]
        counts.append(sum(1 for x in errors if x >= bins[-1]))
        over = sum(1 for x in errors if x > IQ_LIMIT_DEG)
        median = f"{errors[len(errors) // 2]:.2f}°" if errors else "none"
        high = f"{errors[-1]:.2f}°" if errors else "none"
        lines += [f"   * - {corner}", f"     - {len(samples[corner])}", f"     - {len(errors)}",
                  *[f"     - {count}" for count in counts], f"     - {over}",
                  f"     - {median}", f"     - {high}"]
    lines += ["", f"Generated by ``python3 -m quelldrift.datasheet`` from the iq bench of the {run}."]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Area of the blocks not drawn
# ----------------------------------------------------------------------------

def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise MeasureError(f"unparsed value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def _cards(text):
    """Lines of a SPICE file with continuations joined and comments cut."""
    cards = []
    for line in text.splitlines():
        line = re.split(r"\s[;$]", " " + line)[0][1:].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def subcircuits(paths):
    """Instance cards of every subcircuit in the files, by name."""
    found = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise MeasureError(f"{path}: no such netlist")
        name = None
        for card in _cards(path.read_text()):
            words = card.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                found[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0].lower() == "x":
                found[name].append(words)
    return found


def device_area(words):
    """Drawn area of one kit device card in um2, or None for a subcircuit."""
    parameters = {key.lower(): _number(value) for key, _, value in
                  (word.partition("=") for word in words if "=" in word)}
    model = next((word for word in words[1:] if "=" not in word and
                  word in KIT_MOS + KIT_PASSIVES), None)
    if model is None and VARACTOR in words[1:]:
        nx = parameters.get("nx", 1.0)
        return (nx * 0.38e-6 + nx * parameters["l"] + 1.11e-6) * (parameters["w"] + 0.97e-6) * 2e12
    if model is None:
        return None
    width, length = parameters.get("w"), parameters.get("l")
    if width is None or length is None:
        raise MeasureError(f"{words[0]}: {model} without w and l")
    if model in KIT_MOS:
        return (width * length + parameters.get("as", 0.0) + parameters.get("ad", 0.0)) * 1e12
    if model == "cap_cmim":
        return width * length * 1e12
    return width * (length + 2 * RESISTOR_HEAD_UM * 1e-6) * 1e12


def block_area(name, cells, seen=()):
    """Device and capacitor area of a subcircuit and all below it, in um2."""
    if name not in cells:
        raise MeasureError(f"no subcircuit {name}")
    if name in seen:
        raise MeasureError(f"{name} instantiates itself")
    total = 0.0
    for words in cells[name]:
        area = device_area(words)
        if area is None:
            child = next((word for word in reversed(words[1:]) if "=" not in word), None)
            total += block_area(child, cells, (*seen, name))
        else:
            total += area
    return total


def area_table(cells, core_um2, logic_um2, run):
    """Area by block: the drawn core and the logic as laid out, the rest as device sums."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Block", "     - Instances",
             "     - Area (µm²)", "     - Source"]
    total = 0.0
    for block in BLOCKS:
        count = INSTANCES.get(block, 1)
        if block == "qd_vco_core":
            area, source = core_um2, "drawn layout, the tool's lvs figure"
        else:
            area, source = count * block_area(block, cells), "device and capacitor area of the schematic"
        total += area
        lines += [f"   * - {block}", f"     - {count}", f"     - {area:,.0f}", f"     - {source}"]
    total += logic_um2
    lines += ["   * - qd_ctrl", "     - 1", f"     - {logic_um2:,.0f}", "     - routed block, the flow's report",
              "   * - Total", "     -", f"     - {total:,.0f}", "     - sum of the lines above, no routing between blocks",
              "", f"Generated by ``python3 -m quelldrift.datasheet`` from circuits/ and the {run}."]
    return "\n".join(lines)


def block_power_uw(figures, where):
    if "power_uw" in figures:
        return figures["power_uw"]
    if "power_mw" in figures:
        return figures["power_mw"] * 1e3
    raise MeasureError(f"{where}: no power_uw or power_mw figure")


def power_table(block_logs, oscillator_mw, loop_mw, logic_uw, run, block_run):
    """Power at tt by block, from the block benches, against the whole loop's."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Block", "     - Instances",
             "     - Power (mW)", "     - Source"]
    total = 0.0
    for block in BLOCKS:
        count = INSTANCES.get(block, 1)
        if block == "qd_vco_core":
            power, source = oscillator_mw, "vco bench, vosc rail, mean of -40 and 125 °C"
        elif block in BLOCK_BENCHES:
            bench = BLOCK_BENCHES[block]
            log = Path(block_logs) / bench / "spec" / bench / "tt" / "post.log"
            power = count * block_power_uw(read_figures(log), bench) / 1e3
            source = f"{bench} bench, {block_run}"
        else:
            continue
        total += power
        lines += [f"   * - {block}", f"     - {count}", f"     - {power:.3f}", f"     - {source}"]
    lines += ["   * - Sum of the analog blocks", "     -", f"     - {total:.2f}", "     - estimate, blocks alone",
              "   * - Whole loop on transistors", "     -", f"     - {loop_mw:.2f}",
              "     - loop bench transistor run, both rails (row power)",
              "   * - qd_ctrl", "     - 1", f"     - {logic_uw / 1e3:.3f}", "     - flow bench, the flow's power report at typical",
              "   * - Macro", "     -", f"     - {loop_mw + logic_uw / 1e3:.2f}", "     - whole loop and qd_ctrl",
              "", f"Generated by ``python3 -m quelldrift.datasheet`` from the {run} and the block benches."]
    return "\n".join(lines)


def noise_table(model_logs, run):
    """Jitter by source at each corner from the model bench."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Source", *[f"     - {c} (fs rms)" for c in CORNERS]]
    figures = {corner: read_figures(Path(model_logs) / corner / "command.log") for corner in CORNERS}
    for name, label in NOISE_SOURCES:
        lines += [f"   * - {label}", *[f"     - {need(figures[c], name, c + ' model log'):.0f}" for c in CORNERS]]
    lines += ["   * - Total (row jitter)", *[f"     - {need(figures[c], 'jitter_ps', c + ' model log') * 1e3:.0f}"
                                                for c in CORNERS]]
    lines += ["", f"Generated by ``python3 -m quelldrift.datasheet`` from the model bench of the {run}."]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def flow_log(folder):
    """The flow bench's log, in the folder of its one run."""
    logs = sorted(Path(folder).glob("**/command.log"))
    if len(logs) != 1:
        raise MeasureError(f"{folder}: expected one flow log, found {len(logs)}")
    return logs[0]


def replace_block(text, name, body):
    """Put body between the '.. generated NAME' and '.. end of NAME' comments."""
    begin, end = f".. generated {name}", f".. end of {name}"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise MeasureError(f"the document needs one '{begin}' and one '{end}' line")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n\n{body}\n\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quelldrift.datasheet")
    parser.add_argument("config")
    parser.add_argument("pending")
    parser.add_argument("spec", help="spec folder of the whole run")
    parser.add_argument("--run", required=True, help="the run, as the tables name it")
    parser.add_argument("--document", required=True, help="datasheet whose generated blocks are replaced")
    parser.add_argument("--core-report", required=True, help="report.json of the core's whole run")
    parser.add_argument("--blocks", required=True, help="folder of the block benches' signoff sim runs at tt, one a bench")
    parser.add_argument("--blocks-run", required=True, help="the block benches' run, as the table names it")
    arguments = parser.parse_args(argv)

    spec = Path(arguments.spec)
    try:
        points = read_points(spec / "values.csv")
        pending = read_pending(arguments.pending)
        samples = iq_samples(spec / "iq")
        document = Path(arguments.document)
        text = document.read_text()
        text = replace_block(text, "rows", rows_table(arguments.config, points, pending, arguments.run,
                                                      iq_notes(samples)))
        text = replace_block(text, "iq", iq_table(samples, arguments.run))
        text = replace_block(text, "noise", noise_table(spec / "model", arguments.run))
        flow = read_figures(flow_log(spec / "flow"))
        core = json.loads(Path(arguments.core_report).read_text())["figures"]
        cells = subcircuits(sorted(Path("circuits").glob("*.sp")))
        text = replace_block(text, "area", area_table(cells, need(core, "qd_vco_core.area_um2", "core report"),
                                                      need(flow, "area_um2", "flow log"), arguments.run))
        oscillator = [need(read_figures(log), "power_mw", str(log)) for log in sorted((spec / "vco").glob("tt_temp_*/post.log"))]
        if len(oscillator) != 2:
            raise MeasureError(f"{spec / 'vco'}: expected the tt runs at two temperatures, found {len(oscillator)}")
        loop = points.get("power", {}).get("tt")
        if not loop:
            raise MeasureError("no tt figure of the power row")
        text = replace_block(text, "power", power_table(arguments.blocks, sum(oscillator) / 2, loop[0][0],
                                                        need(flow, "power_uw", "flow log"), arguments.run,
                                                        arguments.blocks_run))
    except (MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"datasheet: {error}")
    document.write_text(text)


if __name__ == "__main__":
    main()
