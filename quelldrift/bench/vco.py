# ============================================================================
# vco.py      Swing, gate load, stress and gain of the oscillator
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.measure import MeasureError, mean_over, read_ac

# ----------------------------------------------------------------------------
# Deck timing
# ----------------------------------------------------------------------------
# Sweep point j holds band j at the window bottom for j < 32 and band 63 - j
# at the top after the move. The gain run ramps vtune up and down once a
# band, with a hold between bands.
START = 7e-9
DWELL = 0.7e-9
MOVE  = 2.5e-9
RAMP  = 3e-9
HOLD  = 1e-9
BANDS = 32

# windows at the end of each sweep point, each half of SETTLE_SPAN longer
# than the slowest period
MEASURED    = 0.5e-9
SETTLE_SPAN = 0.6e-9

# the two halves of SETTLE_SPAN must agree this closely in amplitude
SETTLE_TOLERANCE = 0.01

# the two cells must agree this closely in amplitude
CELL_MATCH = 0.05

TARGET_HZ = 5.0e9

# local gain at these fractions of the window, each fitted over cycles
# within half a span of the point
KVCO_POINTS = (0.1, 0.26, 0.42, 0.58, 0.74, 0.9)
KVCO_SPAN   = 0.2

GATE_SAMPLES = 16

# cc3 of the deck, whose charge the vtune ammeter reads with the core's
VTUNE_BENCH_CAP = 1.1e-12

TANK     = ("ip", "in", "qp", "qn")
SWITCHES = (("gip", "ip"), ("gin", "in"), ("gqp", "qp"), ("gqn", "qn"))
BANK_CELLS = (("band0", "xbi0"), ("band30", "xbi30"), ("fine0", "xfi0"), ("fine14", "xfi14"),
              ("band0", "xbq0"), ("band30", "xbq30"), ("fine0", "xfq0"), ("fine14", "xfq14"))

SWEEP_COLUMNS = ([f"v({node})" for pair in SWITCHES for node in pair]
                 + ["v(vtune)", "v(vosc)", "v(code)", "v(select)"]
                 + sorted({f"v({line})" for line, _ in BANK_CELLS})
                 + [f"v(xcore.{cell}.{side})" for _, cell in BANK_CELLS for side in ("a", "b")])
KVCO_COLUMNS = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(vtune)", "v(code)", "v(select)",
                "i(vmtune)", "v(vosc)", "v(xcoils.ctr)", "i(vvosc)", "v(vref_lo)", "v(vref_hi)"]


# ----------------------------------------------------------------------------
# Cycles
# ----------------------------------------------------------------------------

def whole_cycles(t, wave, t0, t1):
    """Rising zero crossings of wave within [t0, t1], at least two."""
    edges = measure.crossings(t, wave, 0.0, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size < 2:
        raise MeasureError(f"no whole cycle between {t0:.4g} and {t1:.4g} s")
    return edges


def cycle_amplitudes(t, wave, edges):
    """Half the peak-to-peak value of each cycle between successive edges."""
    amplitudes = []
    for a, b in zip(edges[:-1], edges[1:]):
        inside = (t >= a) & (t <= b)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"cycle at {a:.4g} s has too few samples")
        amplitudes.append(0.5 * np.ptp(wave[inside]))
    return np.array(amplitudes)


def cycle_means(t, y, edges):
    """Time average of y over each cycle."""
    return np.array([mean_over(t, y, a, b) for a, b in zip(edges[:-1], edges[1:])])


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def point_end(j):
    return START + (j + 1) * DWELL + (MOVE if j >= BANDS else 0.0)


def point_place(j):
    """Band code and window end ('low' or 'high') of sweep point j."""
    return (j, "low") if j < BANDS else (2 * BANDS - 1 - j, "high")


def sweep_point(table, j):
    """Settled amplitude of each cell, frequency and vtune at the end of point j."""
    band, end = point_place(j)
    name = f"band {band} at the window {end}"
    t = table["time"]
    t1 = point_end(j)
    if t[-1] < t1 - 1e-12:
        raise MeasureError(f"{name}: the sweep ends at {t[-1]:.4g} s")
    t1 = min(t1, t[-1])

    code = mean_over(t, table["v(code)"], t1 - MEASURED, t1)
    select = mean_over(t, table["v(select)"], t1 - MEASURED, t1)
    if abs(code - band) > 0.01 or abs(select - (end == "high")) > 0.01:
        raise MeasureError(f"{name}: the deck holds code {code:.3g} and select {select:.3g}")

    amplitudes = {}
    for cell, (plus, minus) in (("I", ("ip", "in")), ("Q", ("qp", "qn"))):
        wave = table[f"v({plus})"] - table[f"v({minus})"]
        settled_amplitude(t, wave, t1, f"{name}: cell {cell}")
        edges = whole_cycles(t, wave, t1 - MEASURED, t1)
        amplitudes[cell] = float(np.mean(cycle_amplitudes(t, wave, edges)))
        if cell == "I":
            frequency = (edges.size - 1) / (edges[-1] - edges[0])
            vtune = mean_over(t, table["v(vtune)"], edges[0], edges[-1])
            vosc = mean_over(t, table["v(vosc)"], edges[0], edges[-1])

    if abs(amplitudes["Q"] - amplitudes["I"]) > CELL_MATCH * amplitudes["I"]:
        raise MeasureError(f"{name}: cell amplitudes differ, I {amplitudes['I']:.4g} V, "
                           f"Q {amplitudes['Q']:.4g} V")
    return {"band": band, "end": end, "amplitude_i": amplitudes["I"], "amplitude_q": amplitudes["Q"],
            "frequency": frequency, "vtune": vtune, "vosc": vosc}


def swing_extremes(points):
    """Lowest and highest cell amplitude over pi*vosc."""
    ratios = [point[f"amplitude_{cell}"] / (math.pi * point["vosc"])
              for point in points for cell in ("i", "q")]
    return min(ratios), max(ratios)


def bracketing_bands(points, target=TARGET_HZ):
    """Bands whose window ends straddle the target frequency."""
    ends = {}
    for point in points:
        ends.setdefault(point["band"], {})[point["end"]] = point["frequency"]
    bands = []
    for band, frequency in sorted(ends.items()):
        if set(frequency) != {"low", "high"}:
            raise MeasureError(f"band {band} lacks a window end")
        if frequency["low"] <= target <= frequency["high"]:
            bands.append(band)
    return bands


# ----------------------------------------------------------------------------
# Oxide stress
# ----------------------------------------------------------------------------

def stress(table, t_from=START):
    """Largest gate-oxide voltage over the switches, varactors and bank switches.

    Each bank cell holds one switch between its inner nodes a and b, gated by
    its line, and all cells of one bank are alike. The first and last cell of
    each bank are probed, which between them are on and off at every code.
    """
    keep = table["time"] >= t_from
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples after {t_from:.4g} s")

    def node(name):
        return 0.0 if name == "vss" else table[f"v({name})"][keep]

    pairs = []
    for gate, drain in SWITCHES:
        pairs += [(gate, drain), (gate, "vss")]
    for tank in TANK:
        pairs += [(tank, "vtune"), (tank, "vss")]
    for line, cell in BANK_CELLS:
        pairs += [(line, f"xcore.{cell}.a"), (line, f"xcore.{cell}.b"), (line, "vss")]
    return max(float(np.max(np.abs(node(a) - node(b)))) for a, b in pairs)


# ----------------------------------------------------------------------------
# Gain and vtune capacitance
# ----------------------------------------------------------------------------

def segment_start(k):
    return START + k * (2 * RAMP + HOLD)


def ramp_cycles(table, k):
    """Frequency, vtune, its slope and the vtune current of each cycle of
    segment k, and the direction (+1 up, -1 down) of the ramp it lies on."""
    t = table["time"]
    wave = table["v(ip)"] - table["v(in)"]
    rows = []
    for direction, t0 in ((1, segment_start(k)), (-1, segment_start(k) + RAMP)):
        edges = whole_cycles(t, wave, t0, t0 + RAMP)
        vtune = np.interp(edges, t, table["v(vtune)"])
        for a, b, va, vb in zip(edges[:-1], edges[1:], vtune[:-1], vtune[1:]):
            rows.append((1.0 / (b - a), mean_over(t, table["v(vtune)"], a, b), (vb - va) / (b - a),
                         mean_over(t, table["i(vmtune)"], a, b), direction))
    return np.array(rows)


def local_fit(cycles, centre, half_width):
    """Local gain and vtune capacitance from the cycles within half_width of centre.

    The frequency is fitted as f0 + gain * (v - centre) with its own offset
    for each ramp direction, which takes up drift and lag. The current is
    fitted as capacitance * slope + leak.
    """
    near = np.abs(cycles[:, 1] - centre) <= half_width
    chosen = cycles[near]
    for direction in (1, -1):
        if np.count_nonzero(chosen[:, 4] == direction) < 2:
            raise MeasureError(f"fewer than two cycles near {centre:.4g} V on a ramp")
    frequency, vtune, slope, current, direction = chosen.T
    design = np.column_stack((vtune - centre, direction == 1, direction == -1)).astype(float)
    gain = np.linalg.lstsq(design, frequency, rcond=None)[0][0]
    capacitance = np.linalg.lstsq(np.column_stack((slope, np.ones_like(slope))), current,
                                  rcond=None)[0][0]
    return gain, capacitance


def kvco_band_count(table):
    """Bands in the gain run, from its length."""
    count = round((table["time"][-1] - START + HOLD) / (2 * RAMP + HOLD))
    if count < 1 or table["time"][-1] < segment_start(count - 1) + 2 * RAMP - 1e-12:
        raise MeasureError(f"the gain run ends at {table['time'][-1]:.4g} s, inside a ramp")
    return count


def kvco_points(table):
    """Local gain and vtune capacitance at each point of every band of the gain run."""
    t = table["time"]
    low = mean_over(t, table["v(vref_lo)"], START, t[-1])
    high = mean_over(t, table["v(vref_hi)"], START, t[-1])
    if high - low < 0.05:
        raise MeasureError(f"window {low:.4g} to {high:.4g} V is too narrow")
    points = []
    for k in range(kvco_band_count(table)):
        band = round(mean_over(t, table["v(code)"], segment_start(k), segment_start(k) + 2 * RAMP))
        cycles = ramp_cycles(table, k)
        for fraction in KVCO_POINTS:
            centre = low + fraction * (high - low)
            gain, capacitance = local_fit(cycles, centre, 0.5 * KVCO_SPAN * (high - low))
            points.append({"band": band, "vtune": centre, "gain": gain,
                           "capacitance": capacitance - VTUNE_BENCH_CAP})
    return points, low, high


def write_points(path, points):
    rows = ["band vtune_v kvco_mhz_v vtune_cap_ff"]
    for point in points:
        rows.append(f"{point['band']:4d} {point['vtune']:.4f} {point['gain'] / 1e6:9.2f} "
                    f"{point['capacitance'] * 1e15:8.1f}")
    Path(path).write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Gate node and coil
# ----------------------------------------------------------------------------

def read_gate(path):
    """Capacitance at gip, and its part to ip, from each AC probe run.

    ngspice appends one table a run. The node takes the negative of the
    probe source's current, and ip, held by its own source, takes Cgd's.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such gate probe table")
    header = ["frequency"] + ["i(vforce_gip)"] * 2 + ["i(vforce_ip)"] * 2
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "frequency":
            if words != header:
                raise MeasureError(f"{path}: unexpected header {line.strip()!r}")
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: unparsed row {line.strip()!r}") from None
        if len(values) != len(header):
            raise MeasureError(f"{path}: a row does not have {len(header)} columns")
        omega = 2 * math.pi * values[0]
        gate = -complex(values[1], values[2])
        if gate.imag <= 0:
            raise MeasureError(f"{path}: admittance {gate:.4g} at gip is not capacitive")
        rows.append((gate.imag / omega, values[4] / omega))
    if len(rows) != GATE_SAMPLES:
        raise MeasureError(f"{path}: {len(rows)} probe runs, not {GATE_SAMPLES}")
    return np.array(rows)


def coil_figures(ac):
    """Q and inductance of the primary at the AC point."""
    omega = 2 * math.pi * ac["frequency"][0]
    impedance = (ac["v(cp)"] - ac["v(cn)"])[0]
    if impedance.real <= 0 or impedance.imag <= 0:
        raise MeasureError(f"primary impedance {impedance:.4g} is not inductive with loss")
    return {"coil_q": impedance.imag / impedance.real, "inductance": impedance.imag / omega}


def settled_amplitude(t, wave, t1, name):
    """Amplitude over the last SETTLE_SPAN before t1, refused unless both halves agree."""
    middle = t1 - 0.5 * SETTLE_SPAN
    early = measure.amplitude(t[t <= middle], wave[t <= middle], t1 - SETTLE_SPAN)
    late = measure.amplitude(t[t <= t1], wave[t <= t1], middle)
    if abs(late - early) > SETTLE_TOLERANCE * late:
        raise MeasureError(f"{name} amplitude not settled ({early:.4g} then {late:.4g} V)")
    return late


def reference_point(table):
    """Frequency, coil drop and rail power over the settled cycles before the first ramp."""
    t = table["time"]
    wave = table["v(ip)"] - table["v(in)"]
    settled_amplitude(t, wave, START, "gain run start: cell I")
    edges = whole_cycles(t, wave, START - MEASURED, START)
    t0, t1 = edges[0], edges[-1]
    return {
        "frequency": (edges.size - 1) / (t1 - t0),
        "drop": mean_over(t, table["v(vosc)"] - table["v(xcoils.ctr)"], t0, t1),
        "power": mean_over(t, -table["i(vvosc)"] * table["v(vosc)"], t0, t1),
    }


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(folder):
    folder = Path(folder)
    ac = read_ac(folder / "vco_ac.txt", ["v(cp)", "v(cn)"])
    sweep = measure.read_wrdata(folder / "vco_sweep.txt", SWEEP_COLUMNS)
    kvco = measure.read_wrdata(folder / "vco_kvco.txt", KVCO_COLUMNS)
    gate = read_gate(folder / "vco_gate.txt")

    points = [sweep_point(sweep, j) for j in range(2 * BANDS)]
    swing_low, swing_high = swing_extremes(points)

    gains, window_low, window_high = kvco_points(kvco)
    reaching = bracketing_bands(points)
    if not reaching:
        raise MeasureError(f"no band brackets {TARGET_HZ / 1e9:g} GHz inside the window")
    run = sorted({point["band"] for point in gains})
    missing = [band for band in reaching if band not in run]
    if missing:
        raise MeasureError(f"bands {missing} reach {TARGET_HZ / 1e9:g} GHz but the gain run holds {run}")
    gains = [point for point in gains if point["band"] in reaching]
    write_points(folder / "vco_kvco_points.txt", gains)

    # The tank is 1/(w^2 Lp) at the settled cycle where the gate was probed,
    # with Lp the primary's inductance at 5 GHz, so it counts the gate load
    # reflected through the transformer.
    coil = coil_figures(ac)
    worst = int(np.argmax(gate[:, 0]))
    reference = reference_point(kvco)
    tank = 1.0 / ((2 * math.pi * reference["frequency"]) ** 2 * coil["inductance"])
    return {
        "f_ghz": reference["frequency"] / 1e9,
        "swing_ratio": swing_low,
        "swing_ratio_max": swing_high,
        "cgs_ratio": gate[worst, 0] / tank,
        "stress_v": stress(sweep),
        "coil_q": coil["coil_q"],
        "coil_dc_drop_mv": reference["drop"] * 1e3,
        "vtune_cap_ff": max(point["capacitance"] for point in gains) * 1e15,
        "kvco_min_mhz_v": min(point["gain"] for point in gains) / 1e6,
        "kvco_max_mhz_v": max(point["gain"] for point in gains) / 1e6,
        "gate_cap_ff": gate[worst, 0] * 1e15,
        "gate_drain_cap_ff": gate[worst, 1] * 1e15,
        "tank_cap_ff": tank * 1e15,
        "power_mw": reference["power"] * 1e3,
        "window_low_v": window_low,
        "window_high_v": window_high,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("vco: SIGNOFF_DIR is not set")
    try:
        result = figures(folder)
        highest = result.pop("swing_ratio_max")
        measure.print_figures(result)
        # The highest swing goes out under the row's own name as well, so that
        # the row holds it against its upper limit.
        measure.print_figures({"swing_ratio": highest})
    except MeasureError as error:
        sys.exit(f"vco: {error}")


if __name__ == "__main__":
    main()
