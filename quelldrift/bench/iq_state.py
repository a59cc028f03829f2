# ============================================================================
# iq_state.py      Settled start of the iq bench, one corner a run
# ============================================================================

import os
import re
import sys
from pathlib import Path

STATE_DIR = Path("benches/iq_state")
INCLUDE = Path("benches/lib/iq_state.sp")
COILS = Path("circuits/qd_coils.sp")
COIL_INSTANCE = "xcoils"

# Each corner has its own coil Q, so qcoil picks the corner inside the deck.
CORNER_KEYS = {"slow": 10, "tt": 11, "fast": 12}

# Nodes held by the bench's own sources take no .ic.
SOURCE_NODES = {"vdd", "vss", "vosc", "bias_en", "buf_en", "q_invert"}

# Inside the coils only the centre node under the top inductor has a
# capacitor. The other inner nodes are tied to a held node by an inductor,
# which is a short in the operating point.
HELD_COIL_NODES = {"ctr"}

# Inner nodes of kit cells (a MIM's plate node, a resistor's thermal node)
# and of the varactor copy. The operating point solves them, and a flat
# extraction renames the path above them, so a held value could not land.
DEVICE_INNER_NODES = {"1", "dt", "w0", "w1", "g2a", "bi1", "bi2"}


class StateError(Exception):
    pass


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------

def read_last_point(path):
    """Names and values of the last point of an ascii ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise StateError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise StateError(f"{path} is not an ascii raw file") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    fields = [field for line in lines[values_at:] for field in line.split()]
    if points < 1 or len(names) != count or len(fields) != points * (count + 1):
        raise StateError(f"{path} holds {len(fields)} fields, {points} points of {count} expected")
    try:
        return dict(zip(names, map(float, fields[-count:])))
    except ValueError as error:
        raise StateError(f"{path}: unparsed value ({error})") from None


def split_state(point):
    """Node voltages to hold and coil currents of one point.

    ngspice takes no .ic on a device's inner node (name#node), and the
    operating point solves those from the held nodes around them.
    """
    nodes, coils = {}, {}
    for name, value in point.items():
        coil = re.fullmatch(rf"i\(l\.{COIL_INSTANCE}\.(\w+)\)", name)
        node = re.fullmatch(r"v\(([^()#]+)\)", name)
        if coil:
            coils[coil.group(1)] = value
        elif node:
            name = node.group(1)
            inner = name.startswith(COIL_INSTANCE + ".")
            if name in SOURCE_NODES or name.endswith("_drive"):
                continue
            if name.count(".") >= 2 and name.rsplit(".", 1)[1] in DEVICE_INNER_NODES:
                continue
            if not inner or name.split(".", 1)[1] in HELD_COIL_NODES:
                nodes[name] = value
    if not nodes or not coils:
        raise StateError(f"found {len(nodes)} nodes and {len(coils)} coil currents, both are needed")
    return nodes, coils


def coil_terminals(path=COILS):
    """Deck nodes at either end of every inductor of the coils."""
    text = Path(path).read_text()
    ports = re.search(r"(?im)^\.subckt\s+\S+\s+(.*)$", text)
    if not ports:
        raise StateError(f"{path} has no .subckt line")
    ports = set(ports.group(1).split())

    def deck_name(node):
        return node if node in ports else f"{COIL_INSTANCE}.{node}"

    return {match.group(1).lower(): (deck_name(match.group(2)), deck_name(match.group(3)))
            for match in re.finditer(r"(?im)^(l\w+)\s+(\S+)\s+(\S+)", text)}


# ----------------------------------------------------------------------------
# State files
# ----------------------------------------------------------------------------

def write_corner(corner, time, nodes, coils, folder=STATE_DIR):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"# Settled state of the iq bench at {corner}, nominal, at {time * 1e9:.3f} ns.",
             "# Written by quelldrift/bench/iq_state.py from benches/iq_state.sp (make iq-state)."]
    lines += [f"v {name} {value:.9e}" for name, value in sorted(nodes.items())]
    lines += [f"i {name} {value:.9e}" for name, value in sorted(coils.items())]
    (folder / f"{corner}.txt").write_text("\n".join(lines) + "\n")


def read_corner(path):
    nodes, coils = {}, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 3 or fields[0] not in ("v", "i"):
                raise ValueError
            (nodes if fields[0] == "v" else coils)[fields[1]] = float(fields[2])
        except ValueError:
            raise StateError(f"{path}:{number}: unreadable line {line!r}") from None
    return nodes, coils


def by_corner(values, name):
    """Ternary on qcoil over the corners, tt last."""
    expression = f"{values['tt'][name]:.7g}"
    for corner in ("fast", "slow"):
        expression = f"qcoil == {CORNER_KEYS[corner]} ? {values[corner][name]:.7g} : {expression}"
    return "{" + expression + "}"


def write_include(folder=STATE_DIR, path=INCLUDE, coils_path=COILS):
    """Deck lines that hold the settled state of each corner in the operating point."""
    nodes, coils = {}, {}
    for corner in CORNER_KEYS:
        if not (folder / f"{corner}.txt").is_file():
            raise StateError(f"no state for {corner} in {folder}, run make iq-state")
        nodes[corner], coils[corner] = read_corner(folder / f"{corner}.txt")
    node_names = set.intersection(*(set(values) for values in nodes.values()))
    coil_names = set.intersection(*(set(values) for values in coils.values()))
    terminals = coil_terminals(coils_path)
    if coil_names != set(terminals):
        raise StateError(f"the states hold coils {sorted(coil_names)}, {coils_path} has {sorted(terminals)}")
    if len(node_names) != len(nodes["tt"]):
        raise StateError("the corners' states hold different nodes, run make iq-state")

    known = " + ".join(f"(qcoil == {key})" for key in CORNER_KEYS.values())
    lines = ["* " + "=" * 76,
             f"* {path.name}      Settled state of the iq bench",
             "* " + "=" * 76,
             "* Written by quelldrift/bench/iq_state.py from benches/iq_state.sp and",
             "* benches/iq_state/*.txt (make iq-state).",
             "",
             f".csparam iq_state_found = {{{known}}}",
             "",
             "* node voltages"]
    lines += [f".ic v({name}) = {by_corner(nodes, name)}" for name in sorted(node_names)]
    lines += ["", "* coil currents, each from a source across its inductor until 1 fs"]
    for name in sorted(coil_names):
        first, second = terminals[name]
        current = by_corner(coils, name)
        lines.append(f"istate_{name} {second} {first} pwl(0 {current} 1f {current} 2f 0)")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Post of iq_state
# ----------------------------------------------------------------------------

def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not run_dir or not corner:
        print("iq_state: SIGNOFF_DIR or SIGNOFF_CORNER is not set", file=sys.stderr)
        return 2
    if corner not in CORNER_KEYS:
        print(f"iq_state: no key for corner {corner}", file=sys.stderr)
        return 2
    try:
        point = read_last_point(Path(run_dir) / "iq_state.raw")
        nodes, coils = split_state(point)
        write_corner(corner, point["time"], nodes, coils)
        if all((STATE_DIR / f"{name}.txt").is_file() for name in CORNER_KEYS):
            write_include()
    except StateError as error:
        print(f"iq_state: {error}", file=sys.stderr)
        return 1
    print(f"state_nodes = {len(nodes)}")
    print(f"state_coils = {len(coils)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
