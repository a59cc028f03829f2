# ============================================================================
# tuning.py      Band coverage and tuning gain of the oscillator
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.measure import MeasureError

FIRST = 2
LAST = 26
ENDS = ("low", "high")
CENTRE_HZ = 5.0e9

# the rows' range, which the run bands must reach at both ends
ROW_LOW_HZ = 4.82e9
ROW_HIGH_HZ = 5.12e9

# code timing of the deck: code FIRST + k ends at START + k * DWELL and its
# last MEASURED seconds are read
START = 6e-9
DWELL = 1.2e-9
MEASURED = 0.8e-9

# staircase run, vref_lo to vref_hi in sixths at band 16, on its own timing
LEVELS = 7
LEVEL_DWELL = 2.5e-9
LEVEL_MEASURED = 1.5e-9

# a cell below this differential amplitude is taken as stopped
MIN_AMPLITUDE_V = 0.3

# I and Q must run at one frequency, or the cells have not locked
LOCK_TOLERANCE = 1e-3


# ----------------------------------------------------------------------------
# One band
# ----------------------------------------------------------------------------

def band_point(table, t0, t1, name):
    """Frequency (Hz) and mean vtune (V) of the run in [t0, t1)."""
    t = table["time"]
    inside = (t >= t0) & (t < t1)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{name}: no samples")
    t = t[inside]
    cell_i = table["v(ip)"][inside] - table["v(in)"][inside]
    cell_q = table["v(qp)"][inside] - table["v(qn)"][inside]

    for cell, wave in (("I", cell_i), ("Q", cell_q)):
        if measure.amplitude(t, wave) < MIN_AMPLITUDE_V:
            raise MeasureError(f"{name}: cell {cell} is not oscillating")

    f_i = measure.frequency(t, cell_i, 0.0)
    f_q = measure.frequency(t, cell_q, 0.0)
    if abs(f_q - f_i) > LOCK_TOLERANCE * f_i:
        raise MeasureError(f"{name}: cells I and Q run at {f_i:.6g} and {f_q:.6g} Hz")
    vtune = table["v(vtune)"][inside]
    return f_i, float(np.trapezoid(vtune, t) / (t[-1] - t[0]))


def steps(path, count, what, dwell=DWELL, measured=MEASURED):
    """Frequency and vtune of each of count steps, one a dwell, from one run."""
    table = measure.read_wrdata(path, ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(vtune)"])
    if table["time"][-1] < START + (count - 1) * dwell - 0.01 * dwell:
        raise MeasureError(f"{path}: the run ends at {table['time'][-1]:.4g} s, before the last {what}")
    points = []
    for k in range(count):
        end = START + k * dwell
        points.append(band_point(table, end - measured, end, f"{path} {what} {k}"))
    return points


def sweep(path):
    """Frequency and vtune of every run band code from one window end's run."""
    return steps(path, LAST - FIRST + 1, "band")


# ----------------------------------------------------------------------------
# Band plan
# ----------------------------------------------------------------------------

def band_plan(low, high, vtune_low, vtune_high, centre=CENTRE_HZ):
    """Coverage, overlaps and gains of bands given at both window ends.

    low and high hold each band's frequency at the low and high end of the
    window, ordered by band code, with frequency rising with the code.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    vtune_low = np.asarray(vtune_low, dtype=float)
    vtune_high = np.asarray(vtune_high, dtype=float)
    if low.size < 2 or not (low.shape == high.shape == vtune_low.shape == vtune_high.shape):
        raise MeasureError("band plan needs at least two bands, each with both ends")
    if np.any(vtune_high <= vtune_low):
        raise MeasureError("a band's high window end is not above its low end")

    gain = (high - low) / (vtune_high - vtune_low)
    if np.any(gain <= 0):
        band = int(np.nonzero(gain <= 0)[0][0])
        raise MeasureError(f"band {band} does not rise with vtune")

    overlap = high[:-1] - low[1:]
    step = np.diff(0.5 * (low + high))
    if np.any(step <= 0):
        band = int(np.nonzero(step <= 0)[0][0])
        raise MeasureError(f"band {band + 1} is not above band {band}")

    # the covered range is the run of overlapping bands that holds the centre
    first, runs = 0, []
    for k in range(1, low.size):
        if overlap[k - 1] < 0:
            runs.append((first, k - 1))
            first = k
    runs.append((first, low.size - 1))
    held = [(a, b) for a, b in runs if low[a] <= centre <= high[b]]
    a, b = held[0] if held else max(runs, key=lambda run: high[run[1]] - low[run[0]])

    return {
        "f_low": low[a],
        "f_high": high[b],
        "overlap_min": overlap.min(),
        "gain_min": gain.min(),
        "gain_max": gain.max(),
        "step_max": step.max(),
    }


def check_reach(low, high):
    """The run bands must span the rows' range, or a figure would hide a band left out."""
    if low[0] > ROW_LOW_HZ:
        raise MeasureError(f"the lowest band run starts at {low[0] / 1e9:.4f} GHz, above "
                           f"{ROW_LOW_HZ / 1e9} GHz; run lower codes")
    if high[-1] < ROW_HIGH_HZ:
        raise MeasureError(f"the highest band run ends at {high[-1] / 1e9:.4f} GHz, below "
                           f"{ROW_HIGH_HZ / 1e9} GHz; run higher codes")


# ----------------------------------------------------------------------------
# Local gain
# ----------------------------------------------------------------------------

def local_gain(freqs, vtunes, centre=CENTRE_HZ):
    """Slopes between adjacent staircase levels, referred to the centre frequency.

    At a fixed coil the gain goes as f^3 times the varactor's capacitance
    slope, so a band that sits a few percent off the centre is scaled by
    (centre / f)^3 to give the gain at lock, where the tank is the same in
    every band.
    """
    freqs = np.asarray(freqs, dtype=float)
    vtunes = np.asarray(vtunes, dtype=float)
    if freqs.size < 2 or freqs.shape != vtunes.shape:
        raise MeasureError("local gain needs at least two levels, each with its vtune")
    if np.any(np.diff(vtunes) <= 0):
        raise MeasureError("the staircase levels do not rise")
    slope = np.diff(freqs) / np.diff(vtunes)
    if np.any(slope <= 0):
        raise MeasureError(f"the frequency does not rise at level {int(np.nonzero(slope <= 0)[0][0]) + 1}")
    scale = (centre / (0.5 * (freqs[1:] + freqs[:-1]))) ** 3
    return 0.5 * (vtunes[1:] + vtunes[:-1]), slope * scale


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(folder):
    points = {end: sweep(Path(folder) / f"tuning_{end}.txt") for end in ENDS}
    low = [f for f, _ in points["low"]]
    high = [f for f, _ in points["high"]]
    check_reach(low, high)
    plan = band_plan(low, high, [v for _, v in points["low"]], [v for _, v in points["high"]])

    levels = steps(Path(folder) / "tuning_local.txt", LEVELS, "level", LEVEL_DWELL, LEVEL_MEASURED)
    vtunes, gains = local_gain([f for f, _ in levels], [v for _, v in levels])
    local = {
        "kvco_local_min_mhz_v": gains.min() / 1e6,
        "kvco_local_max_mhz_v": gains.max() / 1e6,
        "local_band_ghz": levels[LEVELS // 2][0] / 1e9,
    }
    for k, (vtune, gain) in enumerate(zip(vtunes, gains)):
        local[f"local{k}_vtune_v"] = vtune
        local[f"local{k}_kvco_mhz_v"] = gain / 1e6
    return local | {
        "f_low_ghz": plan["f_low"] / 1e9,
        "f_high_ghz": plan["f_high"] / 1e9,
        "overlap_min_mhz": plan["overlap_min"] / 1e6,
        "kvco_min_mhz_v": plan["gain_min"] / 1e6,
        "kvco_max_mhz_v": plan["gain_max"] / 1e6,
        "step_max_mhz": plan["step_max"] / 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("tuning: SIGNOFF_DIR is not set")
    try:
        measure.print_figures(figures(folder))
    except MeasureError as error:
        sys.exit(f"tuning: {error}")


if __name__ == "__main__":
    main()
