# ============================================================================
# capcheck.py      Own extraction's capacitance held to Magic's
# ============================================================================
"""Capacitance of the own extraction's port nets against Magic's netlist.

    $PYTHON_EXE layout/capcheck.py build/layout/qd_vco_core.magic/magic.spice \
        build/layout/qd_vco_core.magic/qd_vco_core.ext build/layout/qd_vco_core.ext.spice
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from magic_netlist import SUBSTRATE, ExtractError, number, plain_node, resistor_bodies

# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------

# Every port net of the core but vss matches Magic to the six digits of the Cw
# lines. vss is one end of every bias resistor, so it takes half of each body's
# coupling to other nets when the bodies are folded, 16.8 fF over Magic's
# 737.4 fF (+2.3 %).
NET_TOLERANCE   = 0.03

# magic_elements drops pairs below 1e-19 F, and the floor allows 200 of them
# on one net. None is dropped on the core today.
NET_FLOOR       = 0.02e-15

# The fold keeps half of a body's coupling to its own end (1.7 fF on the core)
# and loses the quarter of body-to-body coupling that lands on vss at both
# sides (4.3 fF), so the own total is 0.2 % below Magic's less the bodies.
TOTAL_TOLERANCE = 0.02

# node names of the resistor sections that the own netlist can add
SECTION_SUFFIXES = (r"_r\d+", r"_[iq]", r"_g")


class CapacitanceError(ExtractError):
    pass


@dataclass
class Figures:
    nets: dict
    uncompared: list
    magic_total: float
    body_substrate: float
    body_ends: float
    own_total: float

    @property
    def reference_total(self):
        return self.magic_total - self.body_substrate - self.body_ends


# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

def same_net(node):
    return node


def suffix_map(patterns, nets=None):
    """Own-netlist node to the net it stands for, with any of the suffixes cut off."""
    if not patterns:
        return same_net
    pattern = re.compile(rf"(.+?)(?:{'|'.join(patterns)})")

    def net_of(node):
        match = pattern.fullmatch(node)
        if match and (nets is None or match.group(1) in nets):
            return match.group(1)
        return node
    return net_of


def net_sums(capacitors, net_of=same_net):
    """{net: farads of every capacitor touching it}, a capacitor between two nets on both."""
    sums = {}
    for a, b, farads in capacitors:
        for net in {net_of(a), net_of(b)}:
            sums[net] = sums.get(net, 0.0) + farads
    return sums


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ExtractError(f"cannot read {path} ({error.strerror})") from None


def spice_lines(text):
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        line = re.split(r"\*\*|\s\$", line)[0].strip()
        if line and line[0] != "*":
            yield line


def capacitor(line, where, node=same_net):
    words = line.split()
    if len(words) != 4:
        raise ExtractError(f"cannot read the capacitor in {where}: {line[:80]}")
    try:
        farads = number(words[3])
    except ExtractError:
        raise ExtractError(f"cannot read the capacitor in {where}: {line[:80]}") from None
    return node(words[1]), node(words[2]), farads


def magic_capacitors(spice_path, ext_path):
    """Capacitors of Magic's netlist and resistor bodies of its .ext file, in plain node names."""
    ext = read(ext_path)
    found = re.findall(r'^substrate "([^"]+)"', ext, re.M)
    if not found:
        raise ExtractError(f"{ext_path} has no substrate line")
    same = {found[0], found[0].rstrip("!")}

    def node(name):
        return SUBSTRATE if name in same else plain_node(name)

    # Body ends are renamed here too, since resistor_bodies leaves the substrate's own name.
    bodies = {body: tuple(SUBSTRATE if end in same else end for end in ends)
              for body, ends in resistor_bodies(ext).items()}

    capacitors = []
    for line in spice_lines(read(spice_path)):
        if line[0] in ".Xx":
            continue
        if line[0] not in "Cc":
            raise ExtractError(f"unexpected line in {spice_path}: {line[:80]}")
        capacitors.append(capacitor(line, spice_path, node))
    if not capacitors:
        raise ExtractError(f"{spice_path} has no capacitor")
    return capacitors, bodies


def split_bodies(capacitors, bodies):
    """Magic's capacitors as those of a body to the substrate, of a body to its own ends, and the rest."""
    substrate, ends, rest = [], [], []
    for item in capacitors:
        a, b, _ = item
        body = a if a in bodies else b if b in bodies else None
        other = b if body == a else a
        if body is None:
            rest.append(item)
        elif SUBSTRATE in (a, b):
            substrate.append(item)
        elif other in bodies[body]:
            ends.append(item)
        else:
            rest.append(item)
    return substrate, ends, rest


def own_capacitors(path, top="qd_vco_core"):
    """Ports and capacitors of the subcircuit top in the own netlist."""
    ports, capacitors, inside, closed = None, [], False, False
    for line in spice_lines(read(path)):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and inside:
            break
        if keyword == ".subckt" and len(words) > 1 and words[1] == top:
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif keyword == ".ends" and inside:
            inside, closed = False, True
        elif not inside:
            continue
        elif line[0] in "Cc":
            capacitors.append(capacitor(line, path))
        elif not (line[0].isalpha() or line[0] == "."):
            raise ExtractError(f"unexpected line in {path}: {line[:80]}")
    if ports is None:
        raise ExtractError(f"{path} has no .subckt {top}")
    if not closed:
        raise ExtractError(f"{path} has no .ends for {top}")
    return ports, capacitors


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def measure(magic_spice_path, ext_path, own_netlist_path, top="qd_vco_core", net_of=same_net):
    magic, bodies = magic_capacitors(magic_spice_path, ext_path)
    ports, own = own_capacitors(own_netlist_path, top)
    substrate, ends, rest = split_bodies(magic, bodies)

    # The kit's resistor model carries the body's capacitance, so it is left out of Magic's side.
    magic_sums = net_sums(rest)
    own_sums = net_sums(own, net_of)
    compared = [port for port in ports if magic_sums.get(port, 0.0) > 0.0]
    return Figures(
        nets={port: (magic_sums[port], own_sums.get(port, 0.0)) for port in compared},
        uncompared=[port for port in ports if port not in compared],
        magic_total=sum(farads for *_, farads in magic),
        body_substrate=sum(farads for *_, farads in substrate),
        body_ends=sum(farads for *_, farads in ends),
        own_total=sum(farads for *_, farads in own),
    )


def problems(figures, tolerance=NET_TOLERANCE, floor=NET_FLOOR, total_tolerance=TOTAL_TOLERANCE):
    found = []
    for net, (magic, own) in figures.nets.items():
        if own <= 0.0:
            found.append(f"{net} has {magic * 1e15:.4f} fF in Magic and no capacitance in the own netlist")
        elif abs(own - magic) > max(tolerance * magic, floor):
            found.append(f"{net} has {own * 1e15:.4f} fF against Magic's {magic * 1e15:.4f} fF "
                         f"(tolerance {tolerance:.0%})")
    reference = figures.reference_total
    if abs(figures.own_total - reference) > total_tolerance * reference:
        found.append(f"the own total of {figures.own_total * 1e15:.3f} fF is outside {total_tolerance:.0%} "
                     f"of Magic's {reference * 1e15:.3f} fF less the resistor bodies")
    return found


def check(magic_spice_path, ext_path, own_netlist_path, top="qd_vco_core", net_of=same_net,
          tolerance=NET_TOLERANCE, floor=NET_FLOOR, total_tolerance=TOTAL_TOLERANCE):
    figures = measure(magic_spice_path, ext_path, own_netlist_path, top, net_of)
    found = problems(figures, tolerance, floor, total_tolerance)
    if found:
        raise CapacitanceError("\n".join(found))
    return figures


def table(figures):
    lines = [f"{'net':10s} {'Magic fF':>10s} {'own fF':>10s} {'ratio':>8s}"]
    for net, (magic, own) in figures.nets.items():
        lines.append(f"{net:10s} {magic * 1e15:10.4f} {own * 1e15:10.4f} {own / magic:8.4f}")
    if figures.uncompared:
        lines.append(f"no capacitance in Magic: {' '.join(figures.uncompared)}")
    lines += [
        "",
        f"{'Magic total':34s} {figures.magic_total * 1e15:10.3f} fF",
        f"{'resistor bodies to the substrate':34s} {figures.body_substrate * 1e15:10.3f} fF",
        f"{'resistor bodies to their own ends':34s} {figures.body_ends * 1e15:10.3f} fF",
        f"{'Magic total less the bodies':34s} {figures.reference_total * 1e15:10.3f} fF",
        f"{'own total':34s} {figures.own_total * 1e15:10.3f} fF"
        f" {figures.own_total / figures.reference_total:8.4f}",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("magic_spice")
    parser.add_argument("ext")
    parser.add_argument("own_netlist")
    parser.add_argument("--top", default="qd_vco_core")
    parser.add_argument("--suffix", action="append", default=[],
                        help="pattern of a section node's suffix, cut off to find its net (repeatable)")
    args = parser.parse_args()
    try:
        figures = measure(args.magic_spice, args.ext, args.own_netlist, args.top, suffix_map(args.suffix))
    except ExtractError as error:
        sys.exit(f"capcheck: {error}")
    print(table(figures))
    found = problems(figures)
    if found:
        sys.exit("\n".join(f"capcheck: {problem}" for problem in found))
    print(f"capcheck: {len(figures.nets)} port nets and the total within tolerance")


if __name__ == "__main__":
    main()
