# ============================================================================
# measure.py      Figures from ngspice waveform tables
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform is missing, garbled, or lacks the event asked for."""


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_wrdata(path, names=None):
    """Read a table written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: header does not start with 'time'")
    try:
        rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: a row does not have {len(header)} columns")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name: table[:, k] for k, name in enumerate(header)}

    for name in names or []:
        if name not in columns and flat_name(name) in columns:
            columns[name] = columns[flat_name(name)]
        if name not in columns:
            raise MeasureError(f"{path}: no column {name}")
    return columns


def flat_name(name):
    """A probe of a cell's inner net as it reads in the cell's flat extraction.

    v(xcore.xbi0.a) becomes v(xcore.xbi0_a): the cell's instance stays, and
    the path inside it is joined with underscores, as the extractor names it.
    """
    match = re.fullmatch(r"(\w\()([^.()]+)\.([^()]+)\)", name)
    if not match:
        return name
    return f"{match.group(1)}{match.group(2)}.{match.group(3).replace('.', '_')})"


def read_ac(path, names):
    """Complex vectors from a wrdata table of an AC run (real and imaginary columns)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such AC table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows")
    header = lines[0].split()
    if header[0] != "frequency":
        raise MeasureError(f"{path}: header does not start with 'frequency'")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: a row does not have {len(header)} columns")

    vectors = {"frequency": table[:, 0]}
    for name in names:
        where = [k for k, column in enumerate(header) if column == name]
        if len(where) != 2 or where[1] != where[0] + 1:
            raise MeasureError(f"{path}: no real and imaginary columns for {name}")
        vectors[name] = table[:, where[0]] + 1j * table[:, where[1]]
    return vectors


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value differ in length or are too short")
    if edge == "rise":
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def count_edges(t, v, level, t0, t1, edge="rise"):
    """Number of crossings in [t0, t1)."""
    times = crossings(t, v, level, edge)
    return int(np.count_nonzero((times >= t0) & (times < t1)))


def frequency(t, v, level, t_from=0.0):
    """Mean frequency over whole periods between rising crossings after t_from."""
    times = crossings(t, v, level, "rise")
    times = times[times >= t_from]
    if times.size < 3:
        raise MeasureError(f"only {times.size} rising crossings of {level} after {t_from}")
    return (times.size - 1) / (times[-1] - times[0])


def lag_deg(t, a, b, level_a, level_b, t_from=0.0, edge_b="rise"):
    """Mean angle in degrees, in (-180, 180], from each rising edge of a to the next edge_b of b."""
    edges_a = crossings(t, a, level_a, "rise")
    edges_a = edges_a[edges_a >= t_from]
    edges_b = crossings(t, b, level_b, edge_b)
    if edges_a.size < 3:
        raise MeasureError(f"only {edges_a.size} rising edges of the reference after {t_from}")
    period = (edges_a[-1] - edges_a[0]) / (edges_a.size - 1)

    angles = []
    for edge in edges_a[:-1]:
        later = edges_b[edges_b >= edge]
        if later.size == 0:
            break
        angles.append(360.0 * (later[0] - edge) / period)
    if not angles:
        raise MeasureError("no edge of the second signal follows the reference")

    # mean on the circle, so that angles near +-180 do not cancel
    radians = np.radians(angles)
    mean = math.degrees(math.atan2(np.mean(np.sin(radians)), np.mean(np.cos(radians))))
    return 180.0 if mean <= -180.0 else mean


def amplitude(t, v, t_from=0.0):
    """Half of the peak-to-peak value after t_from."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    window = v[t >= t_from]
    if window.size < 2:
        raise MeasureError(f"no samples after {t_from}")
    return 0.5 * (window.max() - window.min())


def cycle_amplitudes(t, v, level):
    """Start time and half peak-to-peak of each whole cycle between rising crossings."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = crossings(t, v, level, "rise")
    if edges.size < 2:
        raise MeasureError(f"fewer than two rising crossings of {level}")
    place = np.searchsorted(t, edges)
    amplitudes = [0.5 * np.ptp(v[a:b]) if b > a else 0.0 for a, b in zip(place[:-1], place[1:])]
    return edges[:-1], np.array(amplitudes)


def next_edge_delays(starts, ends):
    """Time from each start to the first end at or after it, for the starts that have one."""
    starts = np.asarray(starts, dtype=float)
    ends = np.sort(np.asarray(ends, dtype=float))
    place = np.searchsorted(ends, starts)
    followed = place < ends.size
    return ends[place[followed]] - starts[followed]


def pulse_widths(t, v, level, t_from=0.0):
    """Width of each high pulse that rises after t_from and falls again."""
    rises = crossings(t, v, level, "rise")
    widths = next_edge_delays(rises[rises >= t_from], crossings(t, v, level, "fall"))
    if widths.size == 0:
        raise MeasureError(f"no whole pulse above {level:.3g} V after {t_from:.3g} s")
    return widths


def duty_cycle(t, v, level, t_from=0.0):
    """Mean share of each period, rising edge to rising edge, spent above level."""
    rises = crossings(t, v, level, "rise")
    rises = rises[rises >= t_from]
    falls = crossings(t, v, level, "fall")
    shares = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period from {start:.4g} s")
        shares.append((inside[0] - start) / (end - start))
    if len(shares) < 2:
        raise MeasureError(f"only {len(shares)} whole periods after {t_from} s")
    return float(np.mean(shares))


def edge_errors(ref_edges, other_edges):
    """For each reference edge, the nearest other edge minus it, in seconds."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    other_edges = np.sort(np.asarray(other_edges, dtype=float))
    if ref_edges.size == 0 or other_edges.size == 0:
        raise MeasureError("no edges to compare")
    place = np.searchsorted(other_edges, ref_edges)
    before = other_edges[np.clip(place - 1, 0, other_edges.size - 1)]
    after = other_edges[np.clip(place, 0, other_edges.size - 1)]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    return nearest - ref_edges


def edges_between(fast_edges, slow_edges):
    """Number of fast edges in each interval [a, b) between successive slow edges."""
    fast_edges = np.sort(np.asarray(fast_edges, dtype=float))
    slow_edges = np.sort(np.asarray(slow_edges, dtype=float))
    if slow_edges.size < 2:
        raise MeasureError(f"only {slow_edges.size} edges of the slow signal")
    counts = np.searchsorted(fast_edges, slow_edges[1:]) - np.searchsorted(fast_edges, slow_edges[:-1])
    return counts.astype(int)


def steady_from(fast_edges, slow_edges, ratio):
    """First slow edge after which every slow period holds exactly ratio fast edges."""
    slow_edges = np.sort(np.asarray(slow_edges, dtype=float))
    counts = edges_between(fast_edges, slow_edges)
    wrong = np.nonzero(counts != ratio)[0]
    if wrong.size == 0:
        return float(slow_edges[0])
    if wrong[-1] >= counts.size - 2:
        raise MeasureError(f"the division is not steady at the end of the run (counts {counts[-3:]})")
    return float(slow_edges[wrong[-1] + 1])


# ----------------------------------------------------------------------------
# Averages
# ----------------------------------------------------------------------------

def integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1], interpolated at both ends."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape:
        raise MeasureError("time and value differ in length")
    if not t0 < t1:
        raise MeasureError(f"empty window [{t0}, {t1}]")
    if t.size < 2 or t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0}, {t1}] lies outside the run")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def mean_over(t, y, t0, t1):
    """Time average of y over [t0, t1]."""
    return integral(t, y, t0, t1) / (t1 - t0)


# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

def input_capacitance(t, v, current, level, half_window, t_from=0.0):
    """Charge taken by a pin over each rising edge, divided by the step."""
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges - half_window >= max(t_from, t[0])) & (edges + half_window <= t[-1])]
    if edges.size < 2:
        raise MeasureError(f"only {edges.size} whole rising edges after {t_from} s")
    charge = [integral(t, current, edge - half_window, edge + half_window) for edge in edges]
    step = [np.interp(edge + half_window, t, v) - np.interp(edge - half_window, t, v) for edge in edges]
    if min(step) <= 0:
        raise MeasureError("a rising edge has no step")
    return float(np.mean(charge) / np.mean(step))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def print_figures(figures):
    """Print figures as 'name = number' lines, refusing a value that is not finite."""
    for name, value in figures.items():
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite")
        print(f"{name} = {value:.6g}")
