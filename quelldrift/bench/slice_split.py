# ============================================================================
# slice_split.py      Slice delay spread split stage by stage
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.bench.iq import wrap_deg
from quelldrift.measure import MeasureError

# slice instance, output and the tank pair on its inp and inn, with q_invert low
SLICES = (
    ("xbuf0", "clk0", "ip", "in"),
    ("xbuf90", "clk90", "qp", "qn"),
    ("xbuf180", "clk180", "in", "ip"),
    ("xbuf270", "clk270", "qn", "qp"),
)
STAGES = ("pair", "inverter", "second", "taper", "predriver", "driver")
# the edge of each stage node that carries a rising input crossing to a
# rising output, so that every stage is timed on the same physical edge
EDGES = ("fall", "rise", "fall", "rise", "fall", "rise")
READ_FROM = 3.0e-9          # after the coupling capacitors have settled
MINIMUM_SAMPLES = 3


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def stage_lags(table, vdd):
    """Lag in degrees of every stage node behind its slice's own input crossing.

    The pair is read at the zero crossing of op - on, the AC-coupled first
    inverter at its own mean, and the DC-coupled stages and the output at half
    vdd, each on the edge that the rising input crossing makes there."""
    t = table["time"]
    window = t >= READ_FROM
    lags = {}
    for instance, output, plus, minus in SLICES:
        reference = table[f"v({plus})"] - table[f"v({minus})"]
        nodes = [
            (table[f"v({instance}.op)"] - table[f"v({instance}.on)"], 0.0),
            (table[f"v({instance}.x1p)"], float(np.mean(table[f"v({instance}.x1p)"][window]))),
            (table[f"v({instance}.x2p)"], 0.5 * vdd),
            (table[f"v({instance}.x3)"], 0.5 * vdd),
            (table[f"v({instance}.x4)"], 0.5 * vdd),
            (table[f"v({output})"], 0.5 * vdd),
        ]
        lags[output] = [measure.lag_deg(t, reference, node, 0.0, level, READ_FROM, edge)
                        for (node, level), edge in zip(nodes, EDGES)]
    return lags


def read_run(path):
    """Stage lags of the first run of one outbuf bench folder."""
    names = ["v(buf_en)", "v(q_invert)"]
    for instance, output, plus, minus in SLICES:
        names += [f"v({output})", f"v({plus})"]
        names += [f"v({instance}.{node})" for node in ("op", "on", "x1p", "x2p", "x3", "x4")]
    table = measure.read_wrdata(Path(path) / "outbuf_0.txt", names)
    vdd = float(np.median(table["v(buf_en)"]))
    if not vdd > 0:
        raise MeasureError(f"{path}: buf_en is not high")
    if np.median(table["v(q_invert)"]) > 0.5 * vdd:
        raise MeasureError(f"{path}: q_invert is high in the first run")
    return stage_lags(table, vdd)


# ----------------------------------------------------------------------------
# Spread over the samples
# ----------------------------------------------------------------------------

def split(runs):
    """Standard deviation in degrees of each stage's own delay, and of the whole slice.

    Each slice position keeps its own mean, so that the systematic differences
    between positions (the clk0 supply, the divider on clk0 and clk180) drop
    out and only mismatch remains. Every stage's deviation is the change of
    its lag over that of the stage before it."""
    if len(runs) < MINIMUM_SAMPLES:
        raise MeasureError(f"only {len(runs)} samples, {MINIMUM_SAMPLES} needed")
    increments = {stage: [] for stage in STAGES}
    totals, quadrature = [], []
    for _, output, _, _ in SLICES:
        lags = np.array([run[output] for run in runs])
        if lags.shape[1] != len(STAGES):
            raise MeasureError(f"{output}: {lags.shape[1]} stages, {len(STAGES)} expected")
        centre = np.degrees(np.arctan2(np.mean(np.sin(np.radians(lags)), axis=0),
                                       np.mean(np.cos(np.radians(lags)), axis=0)))
        deviation = wrap_deg(lags - centre)
        before = np.zeros(len(runs))
        for k, stage in enumerate(STAGES):
            increments[stage].extend(deviation[:, k] - before)
            before = deviation[:, k]
        totals.extend(deviation[:, -1])
    for run in runs:
        quadrature.append(wrap_deg(run["clk90"][-1] - run["clk0"][-1]))
    result = {stage: float(np.std(values, ddof=1)) for stage, values in increments.items()}
    result["slice"] = float(np.std(totals, ddof=1))
    result["stages_rss"] = math.sqrt(sum(result[stage] ** 2 for stage in STAGES))
    result["iq_pair"] = float(np.std(quadrature, ddof=1))
    return result


def run_folders(root, corner):
    """The sample folders of one corner in a signoff sim output folder."""
    folders = sorted(Path(root).glob(f"spec/outbuf/{corner}_sample_*"))
    if not folders:
        raise MeasureError(f"no sample folder of corner {corner} under {root}")
    return folders


def main(argv=None):
    parser = argparse.ArgumentParser(description="split of the slices' delay spread by stage")
    parser.add_argument("root", help="output folder of signoff sim outbuf with --samples")
    parser.add_argument("--corner", action="append", required=True)
    args = parser.parse_args(argv)
    try:
        for corner in args.corner:
            folders = run_folders(args.root, corner)
            result = split([read_run(folder) for folder in folders])
            print(f"{corner}: {len(folders)} samples, sigma in degrees at the clock")
            for name, value in result.items():
                print(f"  {name:10s} {value:6.3f}")
    except MeasureError as error:
        print(f"slice_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
