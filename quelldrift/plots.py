# ============================================================================
# plots.py      Tuning, lock and phase noise plots for the docs
# ============================================================================
# Reads the run folders that `signoff sim` leaves under build/ (or, with
# --run, those of a whole `signoff run`) and writes small PNGs to doc/plots.
# `make plots` runs the benches first.

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from quelldrift import measure
from quelldrift.bench import loop, tuning
from quelldrift.cosim.tank import load_parameters
from quelldrift.measure import MeasureError
from quelldrift.model import ModelError, phase_noise_dbc
from quelldrift.model.figures import JITTER_BAND
from quelldrift.results import netlists
from quelldrift.spice import ROOT

BUILD = ROOT / "build" / "signoff"
CONFIG = ROOT / "signoff" / "quelldrift.toml"
PLOTS = ROOT / "doc" / "plots"


def tuning_curves(spec, out):
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for temp, style in (("-40", "-"), ("125", "--")):
        folder = spec("tuning") / "tuning" / f"tt_temp_{temp}"
        for end, colour in (("low", "tab:blue"), ("high", "tab:red")):
            points = tuning.sweep(folder / f"tuning_{end}.txt")
            axis.plot(range(tuning.FIRST, tuning.FIRST + len(points)), [f / 1e9 for f, _ in points],
                      style, color=colour,
                      label=f"vtune at window {end}, {temp} C")
    axis.axhspan(4.88, 5.12, color="0.9", label="specified range")
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Tuning curves, {core_netlist('tuning')}, tuning bench at tt, fine code 8", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock_transient(spec, out):
    folder = spec("loop") / "loop" / "tt" / "settle"
    table = measure.read_wrdata(folder / "settle.txt", ["v(ref_in)", "v(fdiv)", "v(vtune)"])
    t = table["time"]
    level = table["v(ref_in)"].max() / 2
    ref_edges = measure.crossings(t, table["v(ref_in)"], level)
    errors = measure.edge_errors(ref_edges, measure.crossings(t, table["v(fdiv)"], level))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    top.plot(ref_edges * 1e6, errors * 1e12, ".", markersize=2)
    top.axhspan(-loop.LOCK_SHARE * loop.TREF * 1e12, loop.LOCK_SHARE * loop.TREF * 1e12,
                color="0.9", label="lock band, 2% of a reference period")
    top.set_ylabel("fdiv - ref (ps)")
    top.legend(fontsize=7)
    top.set_title("Lock transient, settling run of the loop bench at tt\n"
                  f"(oscillator fitted to the {core_netlist('loop')})", fontsize=9)
    bottom.plot(t * 1e6, table["v(vtune)"])
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


NOISE_SOURCES = {"pump": "charge pump", "r1": "R1", "r3": "R3", "oscillator": "oscillator",
                 "total": "total"}


def phase_noise(spec, out):
    parameters = load_parameters(spec("model") / "model" / "tt" / "cosim" / "loop_parameters.json")
    frequency = np.logspace(3, 8, 300)
    noise = phase_noise_dbc(parameters, frequency)

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for name, label in NOISE_SOURCES.items():
        axis.semilogx(frequency, noise[name], "k-" if name == "total" else "-", label=label,
                      linewidth=1.5 if name == "total" else 1.0)
    axis.axvspan(*JITTER_BAND, color="0.93", label="jitter band")
    axis.set_ylim(max(-170, float(np.min(noise["total"])) - 40), float(np.max(noise["total"])) + 10)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"Phase noise by source, model bench at tt, fitted to runs of the {core_netlist('model')}\n"
                   "(detector and divider noise not fitted)", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


PLOTS_BY_NAME = {
    "tuning": tuning_curves,
    "lock": lock_transient,
    "phase_noise": phase_noise,
}


def core_netlist(bench):
    """'extracted core' where the bench simulates the drawn core's extraction, else 'schematic'."""
    return "extracted core" if "extracted" in netlists(CONFIG).get(bench, "") else "schematic"


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots of the tuning, loop and model benches")
    parser.add_argument("plots", nargs="*", default=list(PLOTS_BY_NAME),
                        help="plots to draw (" + ", ".join(PLOTS_BY_NAME) + "), all by default")
    parser.add_argument("--run", type=Path, help="spec folder of a whole signoff run")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS_BY_NAME]
    if unknown:
        parser.error("no plot named " + ", ".join(unknown))
    if args.run:
        spec = lambda bench: args.run
    else:
        spec = lambda bench: BUILD / f"quelldrift.sim.{bench}" / "spec"

    PLOTS.mkdir(parents=True, exist_ok=True)
    try:
        for name in args.plots:
            PLOTS_BY_NAME[name](spec, PLOTS / f"{name}.png")
    except (MeasureError, ModelError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
