# ============================================================================
# extract.py      Own extraction of the drawn core, varicaps put back
# ============================================================================
"""Magic's capacitance-only extraction of a drawn cell, with its varicaps.

Magic has no device for the kit's SVaricap: it reads the fingers as a few
small pmos and the poly over the well as wiring. Each varicap is therefore
cut down to its Metal1 in a flat copy of the layout before Magic sees it, so
that its terminals stay on the wires that reach them and nothing of the
device is counted twice. The terminals are then traced through the metal
stack in KLayout, and a qd_varactor with the PCell's sizes goes back on the
nets that their port labels name.

    $PYTHON_EXE layout/extract.py build/layout/qd_vco_core.gds \
        circuits/qd_vco_core.sp build/layout/qd_vco_core.ext.spice
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PYCELLS = KIT / "libs.tech/klayout/python"
sys.path[:0] = [str(PYCELLS), str(PYCELLS / "pycell4klayout-api/source/python")]

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

from magic_netlist import SUBSTRATE, ExtractError, magic_elements, merged_fingers, resistor_bodies  # noqa: E402

MAGICRC = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

METAL1 = 8
METALS = [8, 10, 30, 50, 67, 126, 134]
VIAS = {19: (8, 10), 29: (10, 30), 49: (30, 50), 66: (50, 67), 125: (67, 126), 133: (126, 134)}
DRAWING, PIN, TEXT = 0, 2, 25

VARICAP = "SVaricap"


# ----------------------------------------------------------------------------
# Varicaps
# ----------------------------------------------------------------------------

def varicap_pins(cell):
    """G1, W and G2 pin boxes of one SVaricap, in its own coordinates."""
    layer = cell.layout().find_layer(METAL1, PIN)
    boxes = [shape.bbox() for shape in cell.shapes(layer).each()] if layer is not None else []
    if len(boxes) != 3:
        raise ExtractError(f"{cell.name} has {len(boxes)} Metal1 pins, not G1, W and G2")

    # The gate pins are the two bars along the fingers, G1 below G2, and W the short one.
    boxes.sort(key=lambda box: box.width(), reverse=True)
    gates, well = sorted(boxes[:2], key=lambda box: box.center().y), boxes[2]
    return {"g1": gates[0], "w": well, "g2": gates[1]}


def find_varicaps(layout, top):
    """Every SVaricap under top: sizes and pin boxes in top's coordinates."""
    found = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        inst, trans = iterator.current_inst_element().inst(), iterator.trans()
        if inst.cell.basic_name() == VARICAP or inst.cell.name.startswith(VARICAP):
            if not inst.is_pcell():
                raise ExtractError(f"{inst.cell.name} is not the kit's PCell, so its sizes are unknown")
            params = inst.pcell_parameters_by_name()
            where = trans * inst.cplx_trans
            pins = {name: where * box for name, box in varicap_pins(inst.cell).items()}
            found.append({"cell": inst.cell.cell_index(), "l": params["l"], "w": params["w"],
                          "nx": int(params["Nx"]), "pins": pins})
        iterator.next()
    return found


def strip_varicaps(layout, varicaps):
    """Put a cell of each varicap's Metal1 in its place, so that Magic sees wires."""
    metal1 = layout.layer(METAL1, DRAWING)
    wires = {}
    for index in {varicap["cell"] for varicap in varicaps}:
        plain = layout.create_cell(f"{layout.cell(index).name}_wires")
        plain.shapes(metal1).insert(layout.cell(index).shapes(metal1))
        wires[index] = plain.cell_index()
    for parent in layout.each_cell():
        for inst in list(parent.each_inst()):
            if inst.cell_index in wires:
                inst.cell_index = wires[inst.cell_index]


# ----------------------------------------------------------------------------
# Metal connectivity
# ----------------------------------------------------------------------------

def connectivity(layout, top):
    """Nets of the metal stack with the top cell's labels."""
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    metals, texts = {}, {}
    for number in METALS:
        metals[number] = l2n.make_layer(layout.layer(number, DRAWING), f"m{number}")
        texts[number] = l2n.make_text_layer(layout.layer(number, TEXT), f"t{number}")
        l2n.connect(metals[number])
        l2n.connect(metals[number], texts[number])
    for number, (below, above) in VIAS.items():
        via = l2n.make_layer(layout.layer(number, DRAWING), f"v{number}")
        l2n.connect(via)
        l2n.connect(via, metals[below])
        l2n.connect(via, metals[above])
    l2n.extract_netlist()
    return l2n, metals


def labels_of(l2n, metals, box):
    """Port labels on the net under the middle of a Metal1 pin box."""
    net = l2n.probe_net(metals[METAL1], box.center())
    if net is None:
        return set()
    names = set()
    for number in METALS:
        layer = l2n.layer_by_name(f"t{number}")
        shapes = pya.Shapes()
        l2n.shapes_of_net(net, layer, True, shapes)
        names |= {shape.text_string for shape in shapes.each() if shape.is_text()}
    return names


def varicap_nets(l2n, metals, varicap, ports):
    """The port that each terminal of one varicap reaches."""
    nets = {}
    for terminal, box in varicap["pins"].items():
        names = labels_of(l2n, metals, box) & set(ports)
        if len(names) != 1:
            where = f"({box.center().x / 1000:g}, {box.center().y / 1000:g})"
            found = ", ".join(sorted(names)) or "no port"
            raise ExtractError(f"the varicap terminal {terminal} at {where} reaches {found}")
        nets[terminal] = names.pop()
    return nets


# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------

MAGIC_SCRIPT = """drc off
gds readonly true
gds read {gds}
load {top}
select top cell
expand
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top off
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o {spice}
quit -noprompt
"""


def run_magic(gds, top, folder):
    script = folder / "extract.tcl"
    spice = folder / "magic.spice"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, top=top, spice=spice.name))
    with open(folder / "magic.log", "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=1800)
    if done.returncode != 0 or not spice.exists():
        raise ExtractError(f"Magic failed, see {folder / 'magic.log'}")
    ext = (folder / f"{top}.ext").read_text()
    found = re.findall(r'^substrate "([^"]+)"', ext, re.M)
    return spice.read_text(), found[0] if found else None, resistor_bodies(ext)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def schematic_ports(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)", text, re.M | re.I)
    if not match:
        raise ExtractError(f"{path} has no .subckt {name}")
    return [word for word in match.group(1).split() if "=" not in word]


def extract(gds, schematic, output, top="qd_vco_core", varactor=None):
    layout = pya.Layout()
    if not Path(gds).is_file():
        raise ExtractError(f"{gds} is missing")
    layout.read(str(gds))
    cell = layout.cell(top)
    if cell is None:
        raise ExtractError(f"{gds} has no cell {top}")
    ports = schematic_ports(schematic, top)

    varicaps = find_varicaps(layout, cell)
    strip_varicaps(layout, varicaps)
    l2n, metals = connectivity(layout, cell)
    placed = [varicap_nets(l2n, metals, varicap, ports) for varicap in varicaps]

    # Magic reads one flat cell, with the labels of the top cell only.
    for index in cell.called_cells():
        for number in METALS:
            layer = layout.find_layer(number, TEXT)
            if layer is not None:
                layout.cell(index).shapes(layer).clear()
    cell.flatten(True)
    folder = Path(output).parent / f"{top}.magic"
    folder.mkdir(parents=True, exist_ok=True)
    flat = folder / "flat.gds"
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(flat), options)
    elements = merged_fingers(magic_elements(*run_magic(flat.resolve(), top, folder)))

    lines = [
        f"* {top}: generated by layout/extract.py from {gds}; do not edit",
        "* Magic's capacitance-only extraction, with the varicaps put back as qd_varactor",
        f".subckt {top} {' '.join(ports)}",
        *elements,
    ]
    for n, (varicap, nets) in enumerate(zip(varicaps, placed)):
        lines.append(f"xvaricap{n} {nets['g1']} {nets['w']} {nets['g2']} {SUBSTRATE} qd_varactor "
                     f"l={varicap['l']} w={varicap['w']} nx={varicap['nx']}")
    lines += [f".ends {top}", ""]

    # A netlist given to the benches as it is must carry the varactor's own subcircuit.
    if varactor:
        lines += [f"* {Path(varactor).name}, copied as it stands", Path(varactor).read_text()]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines))
    return len(elements), len(varicaps)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--top", default="qd_vco_core")
    parser.add_argument("--varactor", help="file of the qd_varactor subcircuit, appended to the output")
    args = parser.parse_args()
    try:
        count, varicaps = extract(args.gds, args.schematic, args.output, args.top, args.varactor)
    except ExtractError as error:
        sys.exit(f"extract: {error}")
    print(f"extract: {count} elements from Magic and {varicaps} varicaps in {args.output}")


if __name__ == "__main__":
    main()
