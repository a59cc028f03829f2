# ============================================================================
# spice.py      Running ngspice decks from the bench scripts
# ============================================================================

import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SpiceError(Exception):
    """A simulation failed or the corner is not set."""


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def corner():
    """The corner that signoff set for this run."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
             "SIGNOFF_VDD", "SIGNOFF_VOSC", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vosc": float(os.environ["SIGNOFF_VOSC"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def write_spiceinit(folder):
    """ngspice start-up file beside the decks: one thread, the kit's models."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        if not (models / name).is_file():
            raise SpiceError(f"kit model {models / name} is missing")
        lines.append(f"osdi {models / name}")

    # Runs side by side share the folder, so a reader must never see the file
    # half written: write a copy and move it into place.
    target = Path(folder) / ".spiceinit"
    scratch = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    scratch.write_text("\n".join(lines) + "\n")
    os.replace(scratch, target)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Lines of an ngspice log that void the run. ngspice goes on after several of
# them (an ignored device line, a failed measure) and still exits with 0.
PROBLEMS = re.compile("|".join([
    r"^\s*error\b",
    r"doAnalyses: ",
    r"simulation\(s\) aborted",
    r"timestep too small",
    r"singular matrix",
    r"is not a valid .* line, ignored",
    r"could not be set up properly, ignored",
    r"unrecognized (name|parameter) .*ignored",
    r"unknown (parameter|subckt|model type)",
    r"unimplemented dot command",
    r"could not (find|open)|unable to open|can't open|cannot open|no such file",
    r"undefined (parameter|number)",
    r"cannot compute substitute",
    r"too (many|few) parameters for subcircuit",
    r"mismatch: \d+ formal but \d+ actual params",
    r"\bmeas(ure)?\b.* failed",
    r"fatal error",
    r"simulation interrupted",
    r"no simulations run",
]), re.IGNORECASE)


PAUSED = re.compile(r"^(\w+ )?simulation interrupted$", re.IGNORECASE)


def problems(text, pauses=False):
    """Lines of an ngspice log that void its run.

    A deck that pauses by a count of points logs each pause as a doAnalyses
    line and then an interrupted simulation. At the first pause ngspice 45
    repeats the operating point's last message (for example too many
    iterations, after gmin stepping converged), so with pauses every
    doAnalyses line followed by an interruption is a pause. An aborted
    analysis still counts.
    """
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line]
    if pauses:
        lines = [line for k, line in enumerate(lines)
                 if not PAUSED.match(line)
                 and not (line.startswith("doAnalyses:") and k + 1 < len(lines)
                          and PAUSED.match(lines[k + 1]))]

    # ngspice echoes the deck's title line, whose words must not count
    return [line for line in lines if PROBLEMS.search(line) and not line.startswith("Circuit:")]


def run(deck, folder, name, pauses=False):
    """Write deck as NAME.sp in folder, run it, and return its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                    stdout=out, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SpiceError(f"{path}: ngspice is not on PATH") from None

    text = log.read_text()
    found = problems(text, pauses)
    if result.returncode < 0:
        raise SpiceError(f"{path}: ngspice killed by signal {-result.returncode} (log {log})")
    if found:
        raise SpiceError(f"{path}: {found[0]} (log {log})")
    if result.returncode != 0:
        raise SpiceError(f"{path}: ngspice exit code {result.returncode} (log {log})")
    return text


def subckt_nodes(path, name):
    """Internal nodes of a passive subcircuit, for .ic lines of a preset state."""
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt\s+{name}\s+(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise SpiceError(f"{path}: no subcircuit {name}")
    lines = re.sub(r"\n\+", " ", body.group(1)).splitlines()
    ports = lines[0].split()
    nodes = set()
    for line in lines[1:]:
        words = re.split(r";|\s\$\s", line)[0].split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0].lower() in "rcl":
            nodes.update(words[1:3])
        elif words[0][0].lower() == "x":
            plain = [w for w in words[1:] if "=" not in w]
            nodes.update(plain[:-1])
    return sorted(nodes - set(ports) - {"0"})
