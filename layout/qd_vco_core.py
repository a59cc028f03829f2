# ============================================================================
# qd_vco_core.py      Layout of the quadrature oscillator core
# ============================================================================

import os
import sys
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import pya                      # noqa: E402
import sg13g2_pycell_lib        # noqa: E402,F401  registers SG13_dev

OUTPUT = Path(__file__).resolve().parent.parent / "build/layout/qd_vco_core.gds"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2   = (133, 0)
TOPMETAL2 = (134, 0)

PIN_DATATYPE  = 2
TEXT_DATATYPE = 25

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The I half is drawn left of x = 0 and placed again mirrored as the Q half.
# Bank rows stack upward from y = 0, main devices sit below.
COARSE_CELLS = 31
FINE_CELLS   = 15
ROW_PITCH    = 6.0              # caps plus TopMetal1 space (3.78 + 1.64), rounded up

RAIL_RIGHT   = -1.5             # vss rail, 3 um apart from the mirrored one
RAIL_WIDTH   = 1.5
RES_LENGTH   = 15.4             # rhigh body, about 50 kohm at 0.5 um
RES_X        = RAIL_RIGHT - RAIL_WIDTH - RES_LENGTH - 0.15   # tail contacts on the rail
SWITCH_END   = RES_X - 1.6      # room for the gate contact bar
LANDING_A    = SWITCH_END - 10.0 # coarse switch (8 um) and its b strap
LANDING_B    = LANDING_A - 3.6  # 1.9 um TopVia2 pad, TopMetal1 space 1.64
COLUMN_N     = LANDING_B - 5.8  # bus edge 1 um clear of the landing stack
COLUMN_WIDTH = 4.2
BUS_EXTEND   = 0.6              # Metal5 beyond MIM
BUS_GAP      = 8.0              # p to n bus space; the 2 fF left lies outside Magic's 8 um halo
COLUMN_P     = COLUMN_N - COLUMN_WIDTH - 2 * BUS_EXTEND - BUS_GAP

TOP_Y = (COARSE_CELLS + FINE_CELLS) * ROW_PITCH

# Row offsets from the row base
CAP_CENTRE   = 3.0
SWITCH_BASE  = 2.34             # middle diffusion strip on CAP_CENTRE
RES_B_CENTRE = 1.2
RES_A_CENTRE = 3.0              # in line with strip 1
GATE_CONTACT = 4.2
PTAP_BASE    = 4.3
TIE_LOW      = 4.8              # vss line under the band line
BAND_LOW     = 5.2
BAND_HIGH    = 5.6

STRIP_PITCH  = 0.51             # source/drain pitch of the kit nmos


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
class Canvas:

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, pcell, trans):
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))

    def label(self, layer, name, x, y, width=0.4, height=0.4):
        pin = (layer[0], PIN_DATATYPE)
        text = self.layout.layer(layer[0], TEXT_DATATYPE)
        self.box(pin, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.cell.shapes(text).insert(pya.DText(name, pya.DTrans(x, y)))

    def net_name(self, layer, name, x, y):
        text = self.layout.layer(layer[0], TEXT_DATATYPE)
        self.cell.shapes(text).insert(pya.DText(name, pya.DTrans(x, y)))


def via_array(canvas, layer, x1, y1, x2, y2, size=0.19, space=0.22):
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch) + 1)
    x0 = (x1 + x2 - (columns - 1) * pitch) / 2
    y0 = (y1 + y2 - (rows - 1) * pitch) / 2
    for i in range(columns):
        for j in range(rows):
            canvas.square(layer, x0 + i * pitch, y0 + j * pitch, size)


class Devices:

    def __init__(self, layout):
        self.layout = layout
        self.cache = {}

    def get(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def nmos(self, width, fingers):
        return self.get("nmos", model="sg13_lv_nmos", w=width, l="0.13u", ng=fingers)

    def cmim(self, side):
        return self.get("cmim", model="cap_cmim", w=side, l=side)

    def stack(self, bottom, top):
        return self.get("via_stack", b_layer=bottom, t_layer=top, vn_columns=2, vn_rows=2)


# ----------------------------------------------------------------------------
# Bank row
# ----------------------------------------------------------------------------
BANK = {
    "coarse": dict(cap="4.2u", cap_side=4.2, width="16u", finger=8.0, fingers=2),
    "fine":   dict(cap="2.4u", cap_side=2.4, width="5.4u", finger=5.4, fingers=1),
}


def bank_row(canvas, devices, kind, base):
    spec = BANK[kind]
    side = spec["cap_side"]
    finger = spec["finger"]
    fingers = spec["fingers"]
    centre = base + CAP_CENTRE

    # caps, bottom plates in the bus columns
    cap = devices.cmim(spec["cap"])
    inset = (COLUMN_WIDTH - side) / 2
    for column in (COLUMN_P, COLUMN_N):
        canvas.place(cap, pya.DTrans(column + inset, centre - side / 2))

    # p-side top plate over the n column on TopMetal2
    p_plate = COLUMN_P + COLUMN_WIDTH / 2
    canvas.square(TOPVIA2, p_plate, centre, 0.9)
    canvas.square(TOPVIA2, LANDING_A, centre, 0.9)
    canvas.box(TOPMETAL2, p_plate - 1.0, centre - 1.0, LANDING_A + 1.0, centre + 1.0)
    canvas.square(TOPMETAL1, LANDING_A, centre, 1.9)
    canvas.place(devices.stack("Metal2", "TopMetal1"), pya.DTrans(LANDING_A, centre))

    # n-side top plate out on TopMetal1
    canvas.box(TOPMETAL1, COLUMN_N + COLUMN_WIDTH / 2, centre - 0.95, LANDING_B + 0.82, centre + 0.95)
    canvas.place(devices.stack("Metal1", "TopMetal1"), pya.DTrans(LANDING_B, centre))

    # switch, diffusion strips along x
    left = SWITCH_END - finger
    switch_y = base + SWITCH_BASE
    canvas.place(devices.nmos(spec["width"], fingers), pya.DTrans(pya.DTrans.M45, pya.DVector(left, switch_y)))
    strip = [switch_y + 0.07 + k * STRIP_PITCH for k in range(fingers + 1)]

    # node b: strip 0 (and 2) to landing B and resistor B
    canvas.box(METAL1, LANDING_B - 0.35, strip[0], left, strip[0] + 0.16)
    canvas.box(METAL1, LANDING_B - 0.35, strip[0], LANDING_B + 0.35, centre + 0.31)
    if fingers == 2:
        canvas.box(METAL1, left - 0.5, strip[0], left - 0.2, strip[2] + 0.16)
        canvas.box(METAL1, left - 0.5, strip[2], left, strip[2] + 0.16)
    contact_x = RES_X - 0.28
    canvas.box(METAL1, SWITCH_END, strip[0], contact_x + 0.15, strip[0] + 0.16)
    canvas.box(METAL1, contact_x - 0.15, base + RES_B_CENTRE - 0.23, contact_x + 0.15, strip[0] + 0.16)

    # node a: strip 1, Metal2 hop over the b strap to landing A
    hop_x = left + 0.5
    canvas.box(METAL1, hop_x - 0.2, centre - 0.105, hop_x + 0.2, centre + 0.105)
    canvas.square(VIA1, hop_x, centre, 0.19)
    canvas.box(METAL2, LANDING_A - 0.35, centre - 0.12, hop_x + 0.15, centre + 0.12)

    # node a: strip 1 straight on to the head of resistor A
    canvas.box(METAL1, SWITCH_END - 0.3, centre - 0.08, contact_x + 0.15, centre + 0.08)

    # gate bar and contact at the centre-side end
    gate_x = SWITCH_END + 0.36
    gate_y = base + GATE_CONTACT
    canvas.box(GATPOLY, SWITCH_END + 0.18, switch_y + 0.34, SWITCH_END + 0.54, gate_y + 0.3)
    canvas.square(CONT, gate_x, gate_y, 0.16)
    canvas.square(METAL1, gate_x, gate_y, 0.4)
    canvas.square(VIA1, gate_x, gate_y, 0.19)
    canvas.box(METAL2, gate_x - 0.15, gate_y - 0.15, gate_x + 0.15, base + BAND_HIGH)

    # band or fine line to the centre
    canvas.box(METAL2, gate_x - 0.15, base + BAND_LOW, 0.0, base + BAND_HIGH)

    # Substrate tie above the switch, and its line to the rail under the band
    # line. The resistor bodies are kept 1.2 um or more from both lines.
    canvas.place(devices.get("ptap1", w=f"{finger}u", l="0.78u"), pya.DTrans(left, base + PTAP_BASE))
    canvas.box(METAL1, left + 0.18, base + TIE_LOW, RAIL_RIGHT, base + BAND_HIGH)

    # Straight bars. With bends the kit PCell draws l for every segment, and
    # a short rhigh body fits the row without them.
    resistor = devices.get("rhigh", w="0.5u", l=f"{RES_LENGTH}u", b=0)
    for y in (RES_A_CENTRE, RES_B_CENTRE):
        canvas.place(resistor, pya.DTrans(pya.DTrans.R270, pya.DVector(RES_X, base + y + 0.25)))


# ----------------------------------------------------------------------------
# Main devices
# ----------------------------------------------------------------------------
MAIN_SWITCH_Y  = -29.2          # ptap just under the varactor
MAIN_FINGER    = 8.4            # 168 um in 20 fingers
MAIN_WIDTH     = 10.5           # kit nmos outline at ng = 20
VARACTOR_TOP   = -7.0           # G2 stacks clear of the fixed cap
VARACTOR_SIZE  = (17.85, 10.55) # kit SVaricap outline at w = 8.9 um, Nx = 8
WELL_PIN_Y     = 4.965          # middle of the kit cell's W pin
FIXED_CAP_Y    = -5.0

BUS_P_CENTRE   = COLUMN_P + COLUMN_WIDTH / 2
BUS_N_CENTRE   = COLUMN_N + COLUMN_WIDTH / 2
BUS_MIDDLE     = (BUS_P_CENTRE + BUS_N_CENTRE) / 2
# Switches sit 3.5 um outward of the bus centres. The kit ptap carries a
# sub! text at its centre, and Magic would move it onto a bus drawn over it.
MAIN_P_LEFT    = BUS_P_CENTRE - 3.5 - MAIN_WIDTH / 2
MAIN_N_LEFT    = BUS_N_CENTRE + 3.5 - MAIN_WIDTH / 2
SUB_Y          = MAIN_SWITCH_Y + MAIN_FINGER + 0.5     # ptap over the sources


def main_switch(canvas, devices, left):
    bottom = MAIN_SWITCH_Y
    top = bottom + MAIN_FINGER
    canvas.place(devices.nmos("168u", 20), pya.DTrans(left, bottom))

    # sources (even strips) up into the ptap
    for k in range(0, 21, 2):
        x = left + 0.07 + k * STRIP_PITCH
        canvas.box(METAL1, x, top, x + 0.16, SUB_Y + 0.3)
    canvas.place(devices.get("ptap1", w=f"{MAIN_WIDTH}u", l="0.78u"), pya.DTrans(left, SUB_Y))

    # Drains (odd strips) rise on narrow Metal2 and Metal3 strips and meet
    # only on Metal4. A full plate low down would sit over the sources.
    plate_low, plate_high = bottom + 1.0, top - 1.0
    for k in range(1, 21, 2):
        x = left + 0.15 + k * STRIP_PITCH
        for metal in (METAL1, METAL2, METAL3):
            canvas.box(metal, x - 0.105, plate_low, x + 0.105, plate_high)
        for via in (VIA1, VIA2, VIA3):
            via_array(canvas, via, x - 0.095, plate_low + 0.1, x + 0.095, plate_high - 0.1, space=0.29)
    for metal in (METAL4, METAL5):
        canvas.box(metal, left, plate_low, left + MAIN_WIDTH, plate_high)
    via_array(canvas, VIA4, left + 0.1, plate_low + 0.1, left + MAIN_WIDTH - 0.1, plate_high - 0.1, space=0.29)

    # gate bar below
    canvas.box(GATPOLY, left + 0.2, bottom - 0.54, left + 10.3, bottom - 0.18)
    for k in range(20):
        canvas.square(CONT, left + 0.405 + k * STRIP_PITCH, bottom - 0.36, 0.16)
    canvas.box(METAL1, left + 0.2, bottom - 1.4, left + MAIN_WIDTH - 0.2, bottom - 0.23)
    via_array(canvas, VIA1, left + 0.3, bottom - 1.3, left + MAIN_WIDTH - 0.3, bottom - 0.4)
    canvas.box(METAL2, left + 0.2, bottom - 1.4, left + MAIN_WIDTH - 0.2, bottom - 0.23)
    canvas.box(METAL2, left + MAIN_WIDTH / 2 - 1.0, bottom - 4.0, left + MAIN_WIDTH / 2 + 1.0, bottom - 1.0)
    return left + MAIN_WIDTH / 2, bottom - 3.0


def main_devices(canvas, devices):
    gates = [main_switch(canvas, devices, left) for left in (MAIN_P_LEFT, MAIN_N_LEFT)]

    # bus ends widened over the switch drains
    canvas.box(METAL5, MAIN_P_LEFT, MAIN_SWITCH_Y + 1.0, COLUMN_P + COLUMN_WIDTH + BUS_EXTEND, MAIN_SWITCH_Y + MAIN_FINGER - 1.0)
    canvas.box(METAL5, COLUMN_N - BUS_EXTEND, MAIN_SWITCH_Y + 1.0, MAIN_N_LEFT + MAIN_WIDTH, MAIN_SWITCH_Y + MAIN_FINGER - 1.0)

    # one substrate line from both switches to the rail and across the centre
    canvas.box(METAL1, MAIN_P_LEFT + 0.16, SUB_Y + 0.09, 0.0, SUB_Y + 0.69)

    # varactor, mirrored so that its well contact faces the centre
    width, height = VARACTOR_SIZE
    right = BUS_MIDDLE + width / 2
    low = VARACTOR_TOP - height
    canvas.place(devices.get("SVaricap", w="8.9u", l="0.8u", Nx=8), pya.DTrans(pya.DTrans.M90, pya.DVector(right, low)))

    # G1 bar (bottom) to p, G2 bar (top) to n, stacks kept inside the bars
    g1_low, g1_high = low + 0.01, low + 0.27
    g2_low, g2_high = low + 9.66, low + 9.92
    for offset in (-0.5, 1.0, 2.5):
        p_x, n_x = BUS_P_CENTRE + offset, BUS_N_CENTRE - offset
        canvas.box(METAL1, p_x - 0.35, g1_low - 1.0, p_x + 0.35, g1_high)
        canvas.place(devices.stack("Metal1", "Metal5"), pya.DTrans(p_x, g1_low - 0.7))
        canvas.box(METAL1, n_x - 0.35, g2_low, n_x + 0.35, g2_high + 1.0)
        canvas.place(devices.stack("Metal1", "Metal5"), pya.DTrans(n_x, g2_high + 0.7))

    # well contact to the vtune line
    well_y = low + WELL_PIN_Y
    canvas.box(METAL1, right - 0.49, well_y - 0.31, right + 2.0, well_y + 0.31)
    canvas.place(devices.stack("Metal1", "Metal2"), pya.DTrans(right + 1.65, well_y))
    canvas.box(METAL2, right + 1.3, well_y - 0.25, 0.0, well_y + 0.25)

    # fixed cap on the n bus, top plate over to the p bus
    fixed = devices.cmim("3.0u")
    canvas.place(fixed, pya.DTrans(COLUMN_N + 0.6, FIXED_CAP_Y))
    tap_y = FIXED_CAP_Y + 1.5
    canvas.box(TOPMETAL1, BUS_P_CENTRE - 0.82, tap_y - 0.82, COLUMN_N + 2.1, tap_y + 0.82)
    canvas.square(TOPVIA1, BUS_P_CENTRE, tap_y, 0.42)

    return gates, well_y


# ----------------------------------------------------------------------------
# Half and top
# ----------------------------------------------------------------------------
def draw_half(layout, devices):
    half = layout.create_cell("qd_vco_half")
    canvas = Canvas(layout, half)

    rows = ["coarse"] * COARSE_CELLS + ["fine"] * FINE_CELLS
    for index, kind in enumerate(rows):
        bank_row(canvas, devices, kind, index * ROW_PITCH)

    gates, well_y = main_devices(canvas, devices)

    # tank buses over the cap columns, narrowed to the fine caps
    bus_low = MAIN_SWITCH_Y + 1.0
    fine_low = COARSE_CELLS * ROW_PITCH
    fine_half = BANK["fine"]["cap_side"] / 2 + BUS_EXTEND
    for column in (COLUMN_P, COLUMN_N):
        middle = column + COLUMN_WIDTH / 2
        canvas.box(METAL5, column - BUS_EXTEND, bus_low, column + COLUMN_WIDTH + BUS_EXTEND, fine_low)
        canvas.box(METAL5, middle - fine_half, fine_low, middle + fine_half, TOP_Y)

    # vss rail for the resistor ends and row ties
    canvas.box(METAL1, RAIL_RIGHT - RAIL_WIDTH, SUB_Y + 0.09, RAIL_RIGHT, TOP_Y - ROW_PITCH + BAND_HIGH)
    return half, gates, well_y


def build():
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("qd_vco_core")
    devices = Devices(layout)
    half, gates, well_y = draw_half(layout, devices)
    top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(0, 0)))
    top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(0, 0))))
    canvas = Canvas(layout, top)

    # ports
    bus_label_y = TOP_Y - 2.0
    for sign, (p, n) in ((-1, ("ip", "in")), (1, ("qp", "qn"))):
        canvas.label(METAL5, p, -sign * (COLUMN_P + COLUMN_WIDTH / 2), bus_label_y)
        canvas.label(METAL5, n, -sign * (COLUMN_N + COLUMN_WIDTH / 2), bus_label_y)
    for sign, names in ((-1, ("gip", "gin")), (1, ("gqp", "gqn"))):
        for (x, y), name in zip(gates, names):
            canvas.label(METAL2, name, -sign * x, y)
    for index in range(COARSE_CELLS + FINE_CELLS):
        name = f"band{index}" if index < COARSE_CELLS else f"fine{index - COARSE_CELLS}"
        canvas.label(METAL2, name, 0.0, index * ROW_PITCH + (BAND_LOW + BAND_HIGH) / 2, height=0.3)
    canvas.label(METAL2, "vtune", 0.0, well_y, height=0.3)
    canvas.label(METAL1, "vss", 0.0, SUB_Y + 0.39, height=0.3)

    # Inner nodes of the bank cells carry the schematic's flattened names, so
    # that benches probe the same nets in the extraction.
    for index in range(COARSE_CELLS + FINE_CELLS):
        centre = index * ROW_PITCH + CAP_CENTRE
        cell = f"b{{}}{index}" if index < COARSE_CELLS else f"f{{}}{index - COARSE_CELLS}"
        for sign, side in ((-1, "i"), (1, "q")):
            name = "x" + cell.format(side)
            canvas.net_name(METAL2, f"{name}_a", -sign * LANDING_A, centre)
            canvas.net_name(METAL1, f"{name}_b", -sign * LANDING_B, centre)

    # vdd has no device here, only a pin stub
    canvas.box(METAL2, -0.5, MAIN_SWITCH_Y - 4.0, 0.5, MAIN_SWITCH_Y - 2.0)
    canvas.label(METAL2, "vdd", 0.0, MAIN_SWITCH_Y - 3.0)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = top.dbbox()
    print(f"{OUTPUT}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    build()
