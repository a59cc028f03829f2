# ============================================================================
# lvs.py      Netgen match of the own extraction against the schematic
# ============================================================================
"""Match the own extracted netlist of a drawn cell against its schematic.

The sign-off tool's LVS flattens qd_varactor, the hot-safe copy of the kit's
varicap, into its model's diode and resistors, and so refuses the core. This
match keeps qd_varactor as a black box on both sides and holds the sizes of
every varactor to the schematic's by text, since netgen compares no
properties of a black box. Parasitic capacitors are left out.

    python3 layout/lvs.py build/layout/qd_vco_core.ext.spice \
        circuits/qd_vco_core.sp build/layout/lvs
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SETUP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl"
BLACK_BOX = "qd_varactor"
STUB = f".subckt {BLACK_BOX} g1 well g2 sub\n.ends {BLACK_BOX}\n"


class LvsError(Exception):
    pass


def cards(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def devices_only(text):
    """The netlist without parasitic capacitors, comments or other subcircuits' bodies."""
    kept, inside = [], None
    for line in cards(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower()
        parasitic = head[0] == "c" and not _is_mim(words)
        if inside not in (None, BLACK_BOX) and not parasitic:
            kept.append(line)
        if head == ".ends":
            inside = None
    return "\n".join(kept) + "\n"


def _is_mim(words):
    return any(word.lower().startswith("cap_") for word in words[1:])


def varactor_sizes(text):
    """Sorted (g1, well, g2, l, w, nx) of every qd_varactor call."""
    found = []
    for line in cards(text):
        words = line.split()
        if words and words[0][0] in "xX" and BLACK_BOX in (word.lower() for word in words):
            nodes = words[1:5]
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            found.append((*nodes[:3], values.get("l"), values.get("w"), values.get("nx")))
    return sorted(found)


def match(extracted, schematic, folder, top="qd_vco_core"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (extracted, schematic):
        if not Path(path).is_file():
            raise LvsError(f"{path} is missing")
    layout_text, schematic_text = Path(extracted).read_text(), Path(schematic).read_text()

    drawn, wanted = varactor_sizes(layout_text), varactor_sizes(schematic_text)
    if not wanted:
        raise LvsError(f"{schematic} calls no {BLACK_BOX}")
    if drawn != wanted:
        raise LvsError(f"varactors differ: layout {drawn}, schematic {wanted}")

    (folder / "layout.spice").write_text(STUB + devices_only(layout_text))
    (folder / "schematic.spice").write_text(STUB + devices_only(schematic_text))
    report = folder / "lvs.report"
    report.unlink(missing_ok=True)
    done = subprocess.run(["netgen", "-batch", "lvs", f"layout.spice {top}", f"schematic.spice {top}",
                           str(SETUP), report.name], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "netgen.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not report.exists():
        raise LvsError(f"netgen failed, see {folder / 'netgen.log'}")
    text = report.read_text()
    final = text.rsplit("Subcircuit summary:", 1)[-1]
    if "Netlists match uniquely" not in final and "Circuits match uniquely" not in final:
        raise LvsError(f"{top} does not match its schematic, see {report}")
    if "Netlists do not match" in final or "Cell pin lists are equivalent" not in final:
        raise LvsError(f"{top} pins or nets differ, see {report}")
    return len(drawn)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("folder")
    parser.add_argument("--top", default="qd_vco_core")
    args = parser.parse_args()
    try:
        varactors = match(args.extracted, args.schematic, args.folder, args.top)
    except LvsError as error:
        sys.exit(f"lvs: {error}")
    print(f"lvs: {args.top} matches its schematic, with {varactors} varactors of the schematic's sizes")


if __name__ == "__main__":
    main()
