# ============================================================================
# magic_netlist.py      Magic's flat netlist read into simulation lines
# ============================================================================

import re

SUBSTRATE = "vss"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ExtractError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([afpnum]?)", text)
    if not match:
        raise ExtractError(f"cannot read the size {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def plain_node(name):
    """Magic's generated names, such as a_n19826_2660#, as plain SPICE node names."""
    return re.sub(r"^(\S+)#$", lambda match: "n_" + re.sub(r"\W", "_", match.group(1)), name)


def resistor_bodies(ext):
    """{body node: (end, end)} of every resistor in Magic's .ext file."""
    bodies = {}
    for line in ext.splitlines():
        if line.startswith("device rsubckt"):
            quoted = re.findall(r'"([^"]+)"', line)
            if len(quoted) != 4:
                raise ExtractError(f"cannot read the resistor in '{line[:80]}'")
            bodies[plain_node(quoted[1])] = (plain_node(quoted[2]), plain_node(quoted[3]))
    return bodies


def magic_elements(text, substrate, bodies):
    """Device and capacitor lines of Magic's flat netlist, with plain node names.

    Magic names the substrate on its own where no label reaches it, and the
    core has one substrate, vss. It also gives each resistor's body a node of
    its own, reached only by capacitors. The kit's resistor model carries the
    body's capacitance to the substrate, so that part is dropped, and half of
    the body's coupling to any other net goes to either end of the resistor.
    """
    same = {substrate, substrate.rstrip("!")} if substrate else set()
    joined = re.sub(r"\n\+", " ", text)
    lines, capacitors = [], {}
    for line in joined.splitlines():
        line = re.split(r"\*\*|\s\$", line)[0].strip()
        if not line or line[0] in "*.":
            continue
        if line[0] not in "XxCc":
            raise ExtractError(f"unexpected line in Magic's netlist: {line[:80]}")
        words = [SUBSTRATE if word in same else plain_node(word) for word in line.split()]
        if words[0][0] in "Xx":
            lines.append(" ".join(words))
            continue
        if len(words) != 4:
            raise ExtractError(f"cannot read the capacitor in '{line[:80]}'")
        if any(node in bodies for node in words[1:3]) and SUBSTRATE in words[1:3]:
            continue
        ends = [bodies.get(node, (node, node)) for node in words[1:3]]
        for a in ends[0]:
            for b in ends[1]:
                if a != b:
                    pair = tuple(sorted((a, b)))
                    capacitors[pair] = capacitors.get(pair, 0.0) + number(words[3]) / 4
    if not lines:
        raise ExtractError("Magic extracted no device")

    # one capacitor for each pair of nets, in a fixed order
    kept = sorted((pair, farads) for pair, farads in capacitors.items() if farads >= 1e-19)
    lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(kept)]
    return lines


def merged_fingers(lines):
    """Fingers of one transistor as one device with ng, as the kit's model takes them.

    Magic writes each finger apart, which multiplies the PSP evaluations of
    every time step. Fingers in parallel, on the same four nets in either
    drain and source order, are summed in w and in their diffusion areas and
    perimeters, with the shared drain and source kept on one side.
    """
    groups, order, others = {}, [], []
    for line in lines:
        words = line.split()
        model = next((word for word in words[1:] if "=" not in word and word.startswith("sg13_") and "mos" in word), None)
        if words[0][0] not in "Xx" or model is None:
            others.append(line)
            continue
        drain, gate, source, body = words[1:5]
        values = dict(word.split("=", 1) for word in words if "=" in word)
        flipped = drain > source
        key = (min(drain, source), gate, max(drain, source), body, model, values["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        if flipped:
            values = values | {"ad": values.get("as"), "as": values.get("ad"), "pd": values.get("ps"), "ps": values.get("pd")}
        groups[key].append(values)

    devices = []
    for n, key in enumerate(order):
        drain, gate, source, body, model, length = key
        fingers = groups[key]
        total = {name: sum(number(finger[name]) for finger in fingers) for name in ("w", "ad", "as", "pd", "ps")}
        devices.append(f"Xm{n} {drain} {gate} {source} {body} {model} w={total['w']:.6g} l={length} ng={len(fingers)} "
                       f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")
    return devices + others
