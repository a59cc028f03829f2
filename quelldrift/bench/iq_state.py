# ============================================================================
# iq_state.py      Settled receiver bias for the iq bench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.measure import MeasureError

STATE_DIR = Path("benches/iq_state")
INCLUDE = Path("benches/lib/iq_state.sp")

# Each corner has its own coil Q, so qcoil picks the corner inside the deck.
CORNER_KEYS = {"slow": 10, "tt": 11, "fast": 12}

# slice, its inp and inn, and the cell whose phase it follows
SLICES = (("xbuf0", "ip", "in", "i"), ("xbuf180", "in", "ip", "i"),
          ("xbuf90", "qp", "qn", "q"), ("xbuf270", "qn", "qp", "q"))
TANK = {"i": ("ip", "in"), "q": ("qp", "qn")}
RELEASE = {"i": 0.0, "q": 52e-12}   # end of each kick in the deck
WINDOW = 2e-9                       # settled part of the run that is averaged
MIN_CYCLES = 4


# ----------------------------------------------------------------------------
# Coupling capacitor voltage
# ----------------------------------------------------------------------------

def gate_names():
    return [(slice_, side) for slice_, *_ in SLICES for side in ("gate_p", "gate_n")]


def settled_gates(table):
    """Gate voltage for each receiver at the start of the kick.

    The receiver's coupling capacitor is its slow state. Its voltage is read
    in the settled end of the run at the phase at which each cell leaves its
    kick, and subtracted from the tank node's operating point, so that the
    capacitor starts charged as it will run.
    """
    t = table["time"]
    if t[-1] - t[0] < 2 * WINDOW:
        raise MeasureError(f"the run covers {1e9 * (t[-1] - t[0]):.2f} ns, {2e9 * WINDOW:.1f} ns needed")
    gates = {}
    for slice_, inp, inn, cell in SLICES:
        pos, neg = TANK[cell]
        d = table[f"v({pos})"] - table[f"v({neg})"]
        after = t >= RELEASE[cell] + 20e-12
        if not after.any():
            raise MeasureError(f"no point after the release of cell {cell}")
        edge = "rise" if d[np.argmax(after)] > d[0] else "fall"
        times = measure.crossings(t, d, 0.0, edge)
        times = times[times >= t[-1] - WINDOW]
        if times.size < MIN_CYCLES:
            raise MeasureError(f"cell {cell} crosses zero {times.size} times in the window, {MIN_CYCLES} needed")
        for side, node in (("gate_p", inp), ("gate_n", inn)):
            cap = table[f"v({node})"] - table[f"v({slice_}.{side})"]
            gates[f"{slice_}.{side}"] = float(table[f"v({node})"][0] - np.mean(np.interp(times, t, cap)))
    return gates


# ----------------------------------------------------------------------------
# State files
# ----------------------------------------------------------------------------

def write_corner(corner, gates, folder=STATE_DIR):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"# Settled receiver gates of the iq bench at {corner}, nominal.",
             "# Written by quelldrift/bench/iq_state.py from benches/iq_state.sp (make iq-state)."]
    lines += [f"{name} {value:.6f}" for name, value in sorted(gates.items())]
    (folder / f"{corner}.txt").write_text("\n".join(lines) + "\n")


def read_corner(path):
    gates = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        try:
            gates[fields[0]] = float(fields[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}")
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}")
    missing = {f"{slice_}.{side}" for slice_, side in gate_names()} - set(gates)
    if missing:
        raise MeasureError(f"{path} has no value for {', '.join(sorted(missing))}")
    return gates


def write_include(folder=STATE_DIR, path=INCLUDE):
    """Deck lines that start each receiver gate at its settled bias."""
    states = {}
    for corner in CORNER_KEYS:
        if not (folder / f"{corner}.txt").is_file():
            raise MeasureError(f"no state for {corner} in {folder}, run make iq-state")
        states[corner] = read_corner(folder / f"{corner}.txt")
    known = " + ".join(f"(qcoil == {key})" for key in CORNER_KEYS.values())
    lines = ["* " + "=" * 76,
             f"* {path.name}      Settled receiver bias of the iq bench",
             "* " + "=" * 76,
             "* Written by quelldrift/bench/iq_state.py from benches/iq_state.sp and",
             "* benches/iq_state/*.txt (make iq-state).",
             "",
             f".csparam iq_state_found = {{{known}}}",
             ""]
    for slice_, side in gate_names():
        name = f"{slice_}.{side}"
        expression = f"{states['tt'][name]:.6f}"
        for corner in ("fast", "slow"):
            expression = f"qcoil == {CORNER_KEYS[corner]} ? {states[corner][name]:.6f} : {expression}"
        lines.append(f".ic v({name}) = {{{expression}}}")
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
    names = [f"v({node})" for node in ("ip", "in", "qp", "qn")]
    names += [f"v({slice_}.{side})" for slice_, side in gate_names()]
    try:
        gates = settled_gates(measure.read_wrdata(Path(run_dir) / "iq_state.txt", names))
        write_corner(corner, gates)
        if all((STATE_DIR / f"{name}.txt").is_file() for name in CORNER_KEYS):
            write_include()
    except MeasureError as error:
        print(f"iq_state: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(gates.items()):
        print(f"{name.replace('.', '_')}_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
