# ============================================================================
# varicap_toy.py      Small drawn cell for the extraction tests
# ============================================================================
"""One kit SVaricap and one nmos on labelled Metal1 wires.

    $PYTHON_EXE tests/cases/varicap_toy.py OUT.gds [plain|swapped|open]

plain puts G1 on ip, G2 on in and the well on vtune; swapped crosses the two
gate wires; open leaves G2 on no port.
"""

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

output, mode = sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "plain"
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("qd_vco_core")
metal1, text1 = layout.layer(8, 0), layout.layer(8, 25)

# devices
varicap = layout.create_cell("SVaricap", "SG13_dev", {"w": "8.9u", "l": "0.8u", "Nx": 8})
top.insert(pya.CellInstArray(varicap.cell_index(), pya.Trans(0, 0)))
nmos = layout.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "0.13u", "ng": 1})
top.insert(pya.CellInstArray(nmos.cell_index(), pya.Trans(30000, 0)))

# G1 bar (y 0.01 to 0.27 um) down to its pad, G2 bar (y 9.66 to 9.92 um) up to its pad
top.shapes(metal1).insert(pya.Box(750, -3000, 1500, 270))
top.shapes(metal1).insert(pya.Box(750, 9660, 1500, 13000))
lower, upper = ("in", "ip") if mode == "swapped" else ("ip", "in")
top.shapes(text1).insert(pya.Text(lower, 1000, -2500))
if mode != "open":
    top.shapes(text1).insert(pya.Text(upper, 1000, 12500))

# well pin to vtune
top.shapes(metal1).insert(pya.Box(-3000, 4495, 490, 5435))
top.shapes(text1).insert(pya.Text("vtune", -2500, 4965))

layout.write(output)
