# ============================================================================
# extresist.py      Series resistances checked against Magic's extresist
# ============================================================================
"""The layout script's series resistances held to Magic's resistance extraction.

    $PYTHON_EXE layout/extresist.py build/layout/qd_vco_core.gds \
        build/layout/qd_vco_core.sections.json build/extresist
"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pya

KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MAGICRC = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
TOP     = "qd_vco_core"


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layers and figures
# ----------------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
PSD     = (14, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
METAL3  = (30, 0)
METAL4  = (50, 0)
METAL5  = (67, 0)
TEXT    = 25

NETS           = ("ip", "gip", "vss")
BUS_TAPS       = ("u0", "u15", "u23", "d0", "d14", "d21")
VIA2_OHMS      = 9.0            # as in the layout script and the kit's Magic tech
SOURCE_OFFSET  = 255            # nm, half the strip pitch
CONTACT_OFFSET = 255            # nm, half the poly contact pitch


# ----------------------------------------------------------------------------
# Labelled copy
# ----------------------------------------------------------------------------
# Magic places a node wherever a label sits, so the copy carries a label at
# every point that a figure needs. The drawing itself is left as it is.

def region(layout, top, layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def polygon_at(shapes, point):
    for polygon in shapes.each():
        if polygon.inside(point):
            return pya.Region(polygon)
    raise CheckError(f"nothing drawn at ({point.x / 1000:g}, {point.y / 1000:g})")


def top_texts(layout, top):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                position = pya.Point(shape.text_pos.x, shape.text_pos.y)
                found.setdefault(shape.text_string, []).append((info.layer, position))
    return found


class Labels:

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def add(self, layer, name, point):
        self.top.shapes(self.layout.layer(layer[0], TEXT)).insert(pya.Text(name, pya.Trans(point)))
        return name


def beside(loads, offset):
    """Each load split in halves at either side of it, halves that meet joined.

    A label on a contact or via lands on the cut, and Magic then puts its node
    on the layer below or drops it, so the labels are set on plain metal at
    both sides instead.
    """
    points = {}
    for centre, share in loads:
        for dx in (-offset, offset):
            key = (centre.x + dx, centre.y)
            points[key] = points.get(key, 0.0) + share / 2
    return [(pya.Point(x, y), share) for (x, y), share in sorted(points.items())]


def labelled_copy(gds, path, sections):
    layout = pya.Layout()
    layout.read(str(gds))
    top = layout.cell(TOP)
    if top is None:
        raise CheckError(f"{gds} has no cell {TOP}")

    # The kit cells' own texts go, so that the many sub! labels of the ties
    # cannot join distant points of vss in Magic's network.
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            shapes = layout.cell(index).shapes(layer)
            for shape in [shape for shape in shapes.each() if shape.is_text()]:
                shapes.erase(shape)
    top.flatten(True)
    texts = top_texts(layout, top)
    labels = Labels(layout, top)
    points = {}

    # bus taps on Metal5 and Metal4 at each capacitor's centre height
    port = texts["ip"][0][1]
    metal4, metal5 = region(layout, top, METAL4), region(layout, top, METAL5)
    points["taps"] = {}
    for cell, tap in sections["taps"].items():
        centre = texts[f"x{cell[0]}i{cell[1:]}_a"][0][1]
        point = pya.Point(port.x, centre.y)
        for shapes in (metal4, metal5):
            polygon_at(shapes, point)
        points["taps"][tap] = (labels.add(METAL5, f"ip_{tap}", point), labels.add(METAL4, f"ip4_{tap}", point))
    polygon_at(metal4, port)
    points["port"] = ("ip", labels.add(METAL4, "ip4_port", port))

    # The Q half's vss pin is dropped, for the same reason as sub!.
    pins = [point for layer, point in texts["vss"] if layer == METAL3[0]]
    pin = min(pins, key=lambda point: abs(point.x - port.x))
    metal3_text = top.shapes(layout.layer(METAL3[0], TEXT))
    for shape in [shape for shape in metal3_text.each() if shape.is_text() and shape.text_string == "vss"]:
        if pya.Point(shape.text_pos.x, shape.text_pos.y) != pin:
            metal3_text.erase(shape)

    # source landings of the switch on the ip side of the pin
    strap = polygon_at(region(layout, top, METAL2), pin)
    diffusion = region(layout, top, ACTIV) - region(layout, top, PSD)
    vias = (region(layout, top, VIA1) & strap).interacting(diffusion)
    side = 1 if port.x > pin.x else -1
    groups = []
    for group in vias.sized(150).merged().each():
        cuts = sorted((polygon.bbox().center() for polygon in vias.interacting(pya.Region(group)).each()), key=lambda point: point.y)
        if (cuts[0].x - pin.x) * side > 0:
            groups.append(cuts)
    if len(groups) != sections["source"]["strips"]:
        raise CheckError(f"{len(groups)} source landings under the strap, not {sections['source']['strips']}")

    # Magic keeps one label in each tile, and a tile of the strap ends at the
    # next cut on either side. Each landing has one label level with its
    # middle via, at the right in row A and at the left in row B, so that
    # the two offsets cancel.
    middle_y = sorted(cuts[len(cuts) // 2].y for cuts in groups)
    row_b = middle_y[len(middle_y) // 2]
    points["sources"] = {}
    for cuts in sorted(groups, key=lambda cuts: (cuts[0].x, cuts[0].y)):
        middle = cuts[len(cuts) // 2]
        dx = -SOURCE_OFFSET if middle.y >= row_b else SOURCE_OFFSET
        points["sources"][labels.add(METAL2, f"vss_s{len(points['sources'])}", pya.Point(middle.x + dx, middle.y))] = 1.0
    points["pin"] = "vss"

    # poly contacts of the gip switch, each bar with its share of the current
    pad = texts["gip"][0][1]
    bars = polygon_at(region(layout, top, METAL1), pad)
    contacts = (region(layout, top, CONT) & bars).interacting(region(layout, top, GATPOLY)).not_interacting(region(layout, top, ACTIV))
    rows = {}
    for polygon in contacts.each():
        rows.setdefault(polygon.bbox().center().y, []).append(polygon.bbox().center())
    if len(rows) != 3:
        raise CheckError(f"gate contacts of gip in {len(rows)} bars, not 3")
    middle = sorted(rows)[1]
    points["contacts"] = {}
    for y, centres in rows.items():
        share = (0.5 if y == middle else 0.25) / len(centres)
        for point, part in beside([(centre, share) for centre in centres], CONTACT_OFFSET):
            points["contacts"][labels.add(METAL1, f"gip_c{len(points['contacts'])}", point)] = part
    points["pad"] = ("gip", labels.add(METAL1, "gip_m1", pad))

    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
    return points


# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------
# extresist include forces the nets named through whatever their lumped
# resistance, and simplify off keeps every resistor, however small.
MAGIC_SCRIPT = """drc off
gds readonly true
gds read {gds}
load {top}
select top cell
expand
{includes}
extresist simplify off
extract do resistance
extract all
ext2spice extresist on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o networks.spice
quit -noprompt
"""


def run_magic(gds, folder):
    script = folder / "extresist.tcl"
    includes = "\n".join(f"extresist include {net}" for net in NETS)
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), top=TOP, includes=includes))
    result = folder / f"{TOP}.res.ext"
    result.unlink(missing_ok=True)
    with open(folder / "magic.log", "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=1800)
    if done.returncode != 0 or not result.exists():
        raise CheckError(f"Magic failed, see {folder / 'magic.log'}")
    return result


def read_networks(path):
    """Resistors of Magic's .res.ext, with the node positions in um."""
    text = path.read_text()
    scale = re.search(r"^scale \S+ \S+ (\S+)", text, re.M)
    unit = float(scale.group(1)) / 100 if scale else 0.01
    nodes = {}
    for name, x, y in re.findall(r'^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)', text, re.M):
        if name in nodes:
            raise CheckError(f"Magic gives two nodes named {name}")
        nodes[name] = (int(x) * unit, int(y) * unit)
    resistors = [(a, b, float(ohms)) for a, b, ohms in re.findall(r'^resist "([^"]+)" "([^"]+)" (\S+)', text, re.M)]
    return nodes, resistors


# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------
DEVICE_TERMINAL = re.compile(r".+\.t\d+")


def effective(resistors, sources, sink, ties=(), open_terminals=False):
    """Power-equivalent resistance for the shares of current given, into sink.

    Tied nodes are joined without resistance. With open_terminals, every
    resistor that reaches a device terminal is left out, which cuts the
    contacts to diffusion and poly from the metal.
    """
    alias = dict(ties)
    edges = []
    for a, b, ohms in resistors:
        a, b = alias.get(a, a), alias.get(b, b)
        if a == b or (open_terminals and (DEVICE_TERMINAL.fullmatch(a) or DEVICE_TERMINAL.fullmatch(b))):
            continue
        edges.append((a, b, ohms))

    # the part of the network that reaches the sink
    reached, frontier = {sink}, [sink]
    neighbours = {}
    for a, b, _ in edges:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    while frontier:
        for node in neighbours.get(frontier.pop(), []):
            if node not in reached:
                reached.add(node)
                frontier.append(node)
    missing = [node for node in sources if node not in reached]
    if missing:
        raise CheckError(f"{', '.join(missing[:4])} not joined to {sink} in Magic's network")

    index = {node: k for k, node in enumerate(sorted(reached - {sink}))}
    conductance = np.zeros((len(index), len(index)))
    for a, b, ohms in edges:
        if a not in reached:
            continue
        if ohms <= 0:
            raise CheckError(f"resistor of {ohms} ohm between {a} and {b}")
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += 1 / ohms
                if other in index:
                    conductance[index[node], index[other]] -= 1 / ohms
    current = np.zeros(len(index))
    for node, share in sources.items():
        current[index[node]] += share
    voltage = np.linalg.solve(conductance, current)
    return sum(share * voltage[index[node]] for node, share in sources.items()) / sum(sources.values()) ** 2


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def bus_to(sections):
    """Sum of the sections from the drain plate to every tap."""
    total = {"port": 0.0}
    for section in sections["bus"]:
        total[section["to"]] = total[section["from"]] + section["ohms"]
    return total


def compare(resistors, points, sections):
    rows = []
    script = bus_to(sections)
    port, port4 = points["port"]
    for tap in BUS_TAPS:
        metal5, metal4 = points["taps"][tap]
        tied = effective(resistors, {metal5: 1.0}, port, ties=[(metal4, metal5), (port4, port)])
        rows.append((f"ip bus, plate to {tap}, Metal4 and Metal5 tied", tied, script[tap]))
    for tap in BUS_TAPS:
        metal5, _ = points["taps"][tap]
        drawn = effective(resistors, {metal5: 1.0}, port)
        rows.append((f"ip bus, port label to {tap} on Metal5", drawn, script[tap]))

    source = sections["source"]
    strap = effective(resistors, points["sources"], points["pin"], open_terminals=True)
    rows.append(("vss strap and Via2, landings to pin", strap, source["metal_ohms"] + VIA2_OHMS / source["via2"]))

    gate = sections["gate"]
    pad, pad_metal1 = points["pad"]
    bars = effective(resistors, points["contacts"], pad_metal1, open_terminals=True)
    rows.append(("gip bars and spines, contacts to pad", bars, gate["metal_ohms"]))

    # The script's gate figure begins at the bars, so the pad's Via1 has no
    # counterpart there.
    via = effective(resistors, {pad_metal1: 1.0}, pad)
    rows.append(("gip pad Via1", via, None))
    return rows


def table(rows):
    width = max(len(row[0]) for row in rows)
    lines = [f"{'path at 27 C':<{width}}  {'Magic':>8}  {'script':>8}  {'ratio':>6}"]
    for path, magic, script in rows:
        if script is not None:
            lines.append(f"{path:<{width}}  {magic:8.4f}  {script:8.4f}  {magic / script:6.3f}")
        else:
            lines.append(f"{path:<{width}}  {magic:8.4f}  {'-':>8}  {'-':>6}")
    return "\n".join(lines)


def check(gds, sections_path, folder):
    for path in (gds, sections_path):
        if not Path(path).is_file():
            raise CheckError(f"{path} is missing")
    sections = json.loads(Path(sections_path).read_text())
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "labelled.gds"
    points = labelled_copy(gds, copy, sections)
    _, resistors = read_networks(run_magic(copy, folder))
    return compare(resistors, points, sections)


def main():
    root = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="?", default=root / "build/layout/qd_vco_core.gds", type=Path)
    parser.add_argument("sections", nargs="?", default=root / "build/layout/qd_vco_core.sections.json", type=Path)
    parser.add_argument("folder", nargs="?", default=root / "build/extresist", type=Path)
    args = parser.parse_args()
    try:
        rows = check(args.gds, args.sections, args.folder)
    except CheckError as error:
        sys.exit(f"extresist: {error}")
    print(table(rows))


if __name__ == "__main__":
    main()
