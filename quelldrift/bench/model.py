# ============================================================================
# model.py      Loop model fitted to block runs at one corner
# ============================================================================

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from quelldrift import measure, spice
from quelldrift.bench import blk_cp, blk_pfd, oscfit
from quelldrift.cosim.run import CosimRunError, lock_time_us, locked_slips, ramp_run
from quelldrift.measure import MeasureError
from quelldrift.model import (LoopParameters, ModelError, NoiseSources, Spectrum, TuningCurve,
                              bandwidth_extremes, bandwidth_hz, jitter_budget,
                              phase_margin_deg, spur_dbc,
                              worst_phase_margin)
from quelldrift.spice import ROOT, SpiceError

CLOCK_LOAD = "125f"         # serializer input and wire, divider or flop input

TARGET = 5e9
FREF = 156.25e6
NDIV = 32

# ----------------------------------------------------------------------------
# Oscillator runs
# ----------------------------------------------------------------------------
# vtune steps across the window in a staircase. The first level holds while
# the kicked tank settles, then each level is reached by a ramp and held.
# After the kick the frequency rings by 3 to 5 MHz for about 6 ns, a third of
# one level's step, so the first level is read from 7.2 ns.

LEVELS = 6
SETTLE = 8.0e-9
RAMP = 0.4e-9
HOLD = 1.0e-9
MEASURE_AFTER = 0.2e-9          # into a hold, before the frequency count
TAIL = 20e-12                   # run past the last hold
BAND_START = 16
BAND_LIMIT = 8                  # core runs at most, a corner

# ----------------------------------------------------------------------------
# Other runs
# ----------------------------------------------------------------------------

PUMP_STOP = 830e-9
CAP_STEP = (760e-9, 830e-9)     # vtune step 0.1 V, comparator input load
EQUAL_PULSE = 100e-12           # width of the equal pulses of the pump deck
PUMP_REACH = 0.1                # V, extrapolation past the pump's end levels
FILTER_PROBE = 1e6              # Hz
DIVIDER_SLOW = 1e9              # Hz, clock of the coarse delay run
NOISE_BAND = (1e3, 1e9)

# Verilator runs qd_ctrl about twenty times faster than Icarus, which sets
# the time of the 16.5 ms ramp.
COSIM_SIMULATOR = "verilator"


class Run:
    """One ngspice run: its deck, folder and wall time."""

    def __init__(self, name, deck, simulated):
        self.name = name
        self.deck = deck
        self.simulated = simulated      # s of transient, 0 for AC, op and noise
        self.seconds = None


def execute(run, folder):
    start = time.monotonic()
    text = spice.run(run.deck, folder, run.name)
    run.seconds = time.monotonic() - start
    return text


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def includes(c):
    return f".include {c['header']}\n.include {c['netlist']}\n"


def body_of(deck_path, keep_control=False):
    """Lines of a block deck after its title, less its cell includes and, unless kept, its runs."""
    if not deck_path.is_file():
        raise SpiceError(f"{deck_path}: no such deck")
    lines = deck_path.read_text().splitlines()[1:]
    kept = []
    in_control = False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True

        # bench libraries stay, by their absolute path; signoff supplies the cells
        if word.startswith(".include"):
            library = (deck_path.parent / line.split()[1]).resolve()
            if library.is_relative_to(ROOT / "benches"):
                kept.append(f".include {library}")
                continue
        skipped = word.startswith((".include", ".lib")) or (
            not keep_control and (in_control or word.startswith((".end", ".tran"))))
        if not skipped:
            kept.append(line)
        if word.startswith(".endc"):
            in_control = False
    return "\n".join(kept) + "\n"


def elements(deck_path, names):
    """Element lines of a block deck, with their continuations, by name."""
    lines = deck_path.read_text().splitlines()
    found = {}
    for k, line in enumerate(lines):
        words = line.split()
        if words and words[0] in names:
            block = [line]
            for follow in lines[k + 1:]:
                if not follow.startswith("+"):
                    break
                block.append(follow)
            found[words[0]] = "\n".join(block)
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{deck_path}: no element " + ", ".join(missing))
    return "\n".join(found[name] for name in names) + "\n"


def control(analysis, table, vectors):
    return f""".control
set wr_singlescale
set wr_vecnames
{analysis}
wrdata {table} {' '.join(vectors)}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Window thresholds
# ----------------------------------------------------------------------------

def window_deck(c):
    return f"""* quelldrift model fit, window thresholds
{includes(c)}
vdd   vdd     0 {c['vdd']}
vbias bias_en 0 {c['vdd']}
xbias bias_en vg iref vbn vmid vref_hi vref_lo vdd 0 qd_bias
xpdiode iref iref vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.control
op
print v(vref_lo) v(vref_hi) v(vmid)
.endc
.end
"""


def window_figures(text):
    """Thresholds from the op run's printed table."""
    values = {}
    for name in ("vref_lo", "vref_hi", "vmid"):
        found = re.search(rf"^\s*v\({name}\)\s*=\s*(\S+)", text, re.M)
        if not found:
            raise MeasureError(f"the window run printed no v({name})")
        values[name] = float(found.group(1))
    if not 0 < values["vref_lo"] < values["vmid"] < values["vref_hi"]:
        raise MeasureError(f"window thresholds out of order: {values}")
    return values


# ----------------------------------------------------------------------------
# Oscillator core
# ----------------------------------------------------------------------------

def staircase(window):
    """vtune levels across the window and the pwl that visits them."""
    levels = np.linspace(window["vref_lo"], window["vref_hi"], LEVELS)
    points = [(0.0, levels[0]), (SETTLE, levels[0])]
    for level in levels[1:]:
        start = points[-1][0]
        points += [(start + RAMP, level), (start + RAMP + HOLD, level)]
    return levels, points


def hold_windows(levels):
    """Measuring window of each level."""
    windows = [(SETTLE - HOLD + MEASURE_AFTER, SETTLE)]
    for k in range(1, len(levels)):
        end = SETTLE + k * (RAMP + HOLD)
        windows.append((end - HOLD + MEASURE_AFTER, end))
    return windows


def core_with_bias(vtune):
    """Core, coils, bias and the pump's reference diode, vtune on the named node."""
    return f"""xcore ip in qp qn gip gin gqp gqn {vtune} vdd 0
+ {' '.join(f'band{k}' for k in range(31))}
+ {' '.join(f'fine{k}' for k in range(15))}
+ qd_vco_core
xcoils ip in qp qn gip gin gqp gqn vg vosc 0 qd_coils
xbias bias_en vg iref vbn vmid vref_hi vref_lo vdd 0 qd_bias
xpdiode iref iref vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u"""


def oscillator_deck(c, title, band, vcp, start, run):
    """Core, coils, bias and output slices, vtune from vcp through an ammeter."""
    return f"""* quelldrift model fit, {title}
{includes(c)}
{oscfit.code_sources(c, band, oscfit.FINE_MID)}
vdd     vdd     0 {c['vdd']}
vosc    vosc    0 {c['vosc']}
vbias   bias_en 0 {c['vdd']}

vvcp   vcp   0 {vcp}
rvcp   vcp   vtune 100
vmtune vtune vtune_core 0

{core_with_bias('vtune_core')}

* output slices into the serializer loads
xbuf0   ip in 0 vdd vbn clk0   vdd 0 qd_outbuf
xbuf180 in ip 0 vdd vbn clk180 vdd 0 qd_outbuf
xbuf90  qp qn 0 vdd vbn clk90  vdd 0 qd_outbuf
xbuf270 qn qp 0 vdd vbn clk270 vdd 0 qd_outbuf
cl0   clk0   0 {CLOCK_LOAD}
cl90  clk90  0 {CLOCK_LOAD}
cl180 clk180 0 {CLOCK_LOAD}
cl270 clk270 0 {CLOCK_LOAD}

{oscfit.tank_kick()}
{start}
.options method=trap
{run}"""


def core_deck(c, band, window):
    levels, points = staircase(window)
    pwl = "pwl(" + " ".join(f"{t:.4e} {v:.5f}" for t, v in points) + ")"
    run = control(f"tran 2p {points[-1][0] + TAIL:.4e} {SETTLE - HOLD:.4e}", f"core_band{band}.txt",
                  ["v(ip)", "v(in)", "v(vtune)", "i(vmtune)"])
    return oscillator_deck(c, f"oscillator band {band}", band, pwl, "", run)


def core_run(c, band, window):
    return Run(f"core_band{band}", core_deck(c, band, window), staircase(window)[1][-1][0] + TAIL)


def edge_frequency(edges, start, stop):
    """Mean frequency of the rising tank crossings between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"only {inside.size} tank cycles between {start:.3g} and {stop:.3g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def core_figures(table, levels):
    """Frequency at each level, and the vtune capacitance over each ramp."""
    t = table["time"]
    tank = table["v(ip)"] - table["v(in)"]
    edges = measure.crossings(t, tank, 0.0, "rise")
    vtune, frequency = [], []
    windows = hold_windows(levels)
    for start, stop in windows:
        frequency.append(edge_frequency(edges, start, stop))
        vtune.append(measure.mean_over(t, table["v(vtune)"], start, stop))

    # charge into vtune over each ramp, less the drift of the holds beside it
    capacitance, between = [], []
    for k in range(1, len(windows)):
        ramp = SETTLE + (k - 1) * (RAMP + HOLD)
        before = measure.mean_over(t, table["i(vmtune)"], *windows[k - 1])
        after = measure.mean_over(t, table["i(vmtune)"], *windows[k])
        start, stop = ramp - 0.1e-9, ramp + RAMP + MEASURE_AFTER
        charge = measure.integral(t, table["i(vmtune)"], start, stop) \
            - before * (ramp - start) - after * (stop - ramp - RAMP) - 0.5 * (before + after) * RAMP
        step = vtune[k] - vtune[k - 1]
        if step <= 0:
            raise MeasureError("vtune did not rise between two levels")
        capacitance.append(charge / step)
        between.append(0.5 * (vtune[k] + vtune[k - 1]))
    return {
        "vtune": np.array(vtune),
        "frequency": np.array(frequency),
        "capacitance_vtune": np.array(between),
        "capacitance": np.array(capacitance),
    }


def read_core(folder, band, window):
    levels, _ = staircase(window)
    table = measure.read_wrdata(folder / f"core_band{band}.txt",
                                ["v(ip)", "v(in)", "v(vtune)", "i(vmtune)"])
    return core_figures(table, levels)


# ----------------------------------------------------------------------------
# Drift with temperature
# ----------------------------------------------------------------------------
# The lock band is held at the lock vtune at both ends of the temperature
# range and counted over one hold after the same settling as the first level
# of a core run. The tank's drift is the line through the two counts.

DRIFT_TEMPERATURES = {"drift_cold": -40.0, "drift_hot": 125.0}     # degree C
DRIFT_STOP = SETTLE + HOLD


def drift_deck(c, band, vtune, temperature, name):
    run = control(f"tran 2p {DRIFT_STOP:.4e} {SETTLE - HOLD:.4e}", f"{name}.txt", ["v(ip)", "v(in)"])
    # the header's own .temp comes first, and ngspice keeps the last one
    return oscillator_deck(c, f"oscillator band {band} at {temperature:g} C", band, f"{vtune:.5f}",
                           f".temp {temperature:g}", run)


def drift_run(c, band, vtune, name):
    return Run(name, drift_deck(c, band, vtune, DRIFT_TEMPERATURES[name], name), DRIFT_STOP)


def read_drift(folder, name):
    table = measure.read_wrdata(folder / f"{name}.txt", ["v(ip)", "v(in)"])
    edges = measure.crossings(table["time"], table["v(ip)"] - table["v(in)"], 0.0, "rise")
    return edge_frequency(edges, SETTLE, DRIFT_STOP)


def drift_fit(counts, corner_temperature, corner_frequency):
    """Drift (Hz per degree) through the two counts, and the bow at the corner's temperature."""
    cold, hot = (DRIFT_TEMPERATURES[name] for name in ("drift_cold", "drift_hot"))
    drift = (counts["drift_hot"] - counts["drift_cold"]) / (hot - cold)
    line = counts["drift_cold"] + drift * (corner_temperature - cold)
    return {"drift": drift, "bow": corner_frequency - line, **counts}


# ----------------------------------------------------------------------------
# Band search around the target
# ----------------------------------------------------------------------------
# The logic counts each band at vmid after the preset and ends on the code
# nearer the target, so the lock band is the one whose vmid frequency is
# nearest. Every band whose curve reaches the target inside the window is
# fitted too. A band not yet run is predicted from the nearest one run,
# shifted by the band step, and is run if it comes within REACH_MARGIN.

REACH_MARGIN = 5e6


def vmid_frequency(result, vmid):
    return float(np.interp(vmid, result["vtune"], result["frequency"]))


def band_step(results, vmid):
    codes = sorted(results)
    if len(codes) < 2:
        return oscfit.STEP_GUESS
    step = np.polyfit(codes, [vmid_frequency(results[code], vmid) for code in codes], 1)[0]
    if step <= 0:
        raise MeasureError("frequency does not rise with the band code")
    return float(step)


def predicted_curve(results, code, step):
    nearest = min(results, key=lambda known: abs(known - code))
    return results[nearest]["frequency"] + step * (code - nearest)


def reaches(frequency, margin=0.0):
    return frequency[0] <= TARGET + margin and frequency[-1] >= TARGET - margin


def bands_wanted(results, vmid):
    """Lock band and every band to be run, from the runs so far."""
    step = band_step(results, vmid)
    curves = {code: predicted_curve(results, code, step) for code in range(31)}
    vtune = results[min(results)]["vtune"]
    lock = min(curves, key=lambda code: abs(float(np.interp(vmid, vtune, curves[code])) - TARGET))
    wanted = {lock} | {code for code, curve in curves.items() if reaches(curve, REACH_MARGIN)}
    return lock, wanted


# ----------------------------------------------------------------------------
# Charge pump
# ----------------------------------------------------------------------------
# The schedule of the pump block bench up to its trim windows, so that its
# own measures read this run. The pump's reference comes from qd_bias here.

PUMP_SOURCES = ["vup", "vupb", "vdn", "vdnb", "rup", "rupb", "rdn", "rdnb",
                "vtrim0", "vtrim1", "vpre_a", "vhold_a"]
CP_DECK = ROOT / "benches" / "blocks" / "cp.sp"


def pump_deck(c):
    vtune = 0.5 * c["vdd"]
    return f"""* quelldrift model fit, charge pump
{includes(c)}
vdd_a   vdd_a   0 {c['vdd']}
vdd_ref vdd_ref 0 {c['vdd']}
vbias   bias_en 0 {c['vdd']}
xbias bias_en vg iref_b vbn vmid vref_hi vref_lo vdd_ref 0 qd_bias
viref_a iref_a iref_b 0
cvg  vg  0 0.7p
cvbn vbn 0 50f

{elements(CP_DECK, PUMP_SOURCES)}
vtune_src vts 0 pwl(0 {vtune} {CAP_STEP[0]:.4e} {vtune} {CAP_STEP[0] + 2e-9:.4e} {vtune + 0.1})
rtune     vts vtune_a 100

xa up_a upb_a dn_a dnb_a vcp_a vtune_a iref_a vmid vref_hi vref_lo preset_a
+ trim0_a trim1_a vt_hi_a vt_lo_a vdd_a 0 qd_cp
cvt_hi vt_hi_a 0 2f
cvt_lo vt_lo_a 0 2f

{control(f"tran 2p {PUMP_STOP:.4e} 0 1n", "cp_tran.txt",
         ['i(vhold_a)', 'i(vdd_a)', 'i(viref_a)', 'i(vtune_src)', 'v(vdd_a)', 'v(vtune_a)'])}"""


def level_voltage(name):
    return float(name.replace("p", "."))


def pump_fit(table):
    """Pump figures of the block bench, and the currents against vcp."""
    figures = blk_cp.pump_figures(table)
    t = table["time"]
    vcp, up, down, idle = [], [], [], []
    for name, start in blk_cp.LEVELS.items():
        vcp.append(level_voltage(name))
        up.append(figures[f"icp_up_ua_{name}"] * 1e-6)
        down.append(figures[f"icp_dn_ua_{name}"] * 1e-6)
        idle.append(measure.mean_over(t, table["i(vhold_a)"], start + blk_cp.IDLE_WINDOW[0],
                                      start + blk_cp.IDLE_WINDOW[1]))

    # the equal pulses carry the mismatch too, which the model already has
    nominal = "0p6"
    mismatch_charge = (figures[f"icp_up_ua_{nominal}"] - figures[f"icp_dn_ua_{nominal}"]) * 1e-6 * EQUAL_PULSE
    switching = figures["q_net_fc"] * 1e-15 - mismatch_charge

    charge = -measure.integral(t, table["i(vtune_src)"], *CAP_STEP)
    step = blk_cp.value_at(t, table["v(vtune_a)"], CAP_STEP[1]) - blk_cp.value_at(t, table["v(vtune_a)"], CAP_STEP[0])
    if abs(step) < 0.05:
        raise MeasureError(f"vtune step of {step:.3g} V is too small for the comparator load")
    return {
        "vcp": np.array(vcp), "up": np.array(up), "down": np.array(down), "idle": np.array(idle),
        "switching_charge": switching,
        "comparator_capacitance": charge / step,
        "figures": figures,
    }


def pump_at(pump, vcp):
    """Up, down and idle current at one vcp, linear between the levels and past the end ones."""
    levels = pump["vcp"]
    if not levels[0] - PUMP_REACH <= vcp <= levels[-1] + PUMP_REACH:
        raise MeasureError(f"vcp {vcp:.3f} V lies outside the pump's levels")
    pair = slice(0, 2) if vcp < levels[1] else slice(-2, None)
    if levels[0] <= vcp <= levels[-1]:
        return tuple(float(np.interp(vcp, levels, pump[key])) for key in ("up", "down", "idle"))
    return tuple(float(np.polyval(np.polyfit(levels[pair], pump[key][pair], 1), vcp))
                 for key in ("up", "down", "idle"))


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

PFD_DECK = ROOT / "benches" / "blocks" / "pfd.sp"
DETECTOR_PULSES = 3
DETECTOR_STOP = blk_pfd.SETTLE + (DETECTOR_PULSES - 0.5) * blk_pfd.PERIOD
DETECTOR_COLUMNS = ["v(vdd_phase)", "v(up_phase)", "v(dn_phase)"]


def detector_deck(c):
    """The in-phase copy of the detector block bench alone, for three pulses after its settling."""
    others = [case for case in (*blk_pfd.CASES, "equal") if case != "phase"]
    kept = []
    for line in body_of(PFD_DECK).splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        other_copy = any(name.endswith(f"_{case}") or name == f"x{case}" for case in others)
        other_start = name == ".ic" and "xphase." not in line
        if not (other_copy or other_start):
            kept.append(line)
    body = "\n".join(kept)
    if "xphase " not in body:
        raise SpiceError(f"{PFD_DECK}: no in-phase copy xphase")
    return f"""* quelldrift model fit, detector
{includes(c)}
{body}
{control(f"tran 10p {DETECTOR_STOP:.4e} 0 10p", "pfd.txt", DETECTOR_COLUMNS)}"""


def detector_pulse(table):
    """Mean UP and DN pulse of the in-phase copy after settling, and the shorter of the two."""
    t = table["time"]
    level = 0.5 * float(np.mean(table["v(vdd_phase)"]))
    result = {}
    for output in ("up", "dn"):
        widths = measure.pulse_widths(t, table[f"v({output}_phase)"], level, blk_pfd.SETTLE)
        if widths.size < DETECTOR_PULSES:
            raise MeasureError(f"{output}_phase: {widths.size} pulses after settling, "
                               f"expected {DETECTOR_PULSES}")
        result[f"phase_{output}_ps"] = 1e12 * float(np.mean(widths))
    result["min_pulse_ps"] = min(result["phase_up_ps"], result["phase_dn_ps"])
    return result


def read_detector(folder):
    return detector_pulse(measure.read_wrdata(folder / "pfd.txt", DETECTOR_COLUMNS))


# ----------------------------------------------------------------------------
# Dividers
# ----------------------------------------------------------------------------
# The delay from the clock edge that completes the count to fdiv is longer
# than half a 5 GHz period, so the 5 GHz run gives it only modulo that half
# period. Only the first stage (clk0 to div2) takes that long. The ripple
# stages of qd_div16 each switch well within half their input period, so the
# 5 GHz run adds them up back from fdiv to div2. A short run at 1 GHz, slow
# enough for qd_div2 too, gives the clk0 to div2 delay. The whole delay is the
# 5 GHz phase plus the number of half periods that brings it nearest that sum.

DIV2_DECK = ROOT / "benches" / "blocks" / "div2.sp"
DIVIDER_CHAIN = ["v(clk0)", "v(div2)", "v(xload.d2)", "v(xload.d4)", "v(xload.d8)", "v(fdiv)"]
DIVIDER_START = 3e-9

# The fast run ends just after one whole fdiv period past DIVIDER_START, and
# the slow run after one whole div2 period.
DIVIDER_RUNS = {"fast": (TARGET, DIVIDER_START + NDIV / TARGET + 0.4e-9),
                "slow": (DIVIDER_SLOW, DIVIDER_START + 2 / DIVIDER_SLOW + 0.3e-9)}


def divider_deck(c, name):
    clock, stop = DIVIDER_RUNS[name]
    body = body_of(DIV2_DECK)
    body, count = re.subn(r"^\.param fclk\s*=.*$", f".param fclk  = {clock:.6e}", body, flags=re.M)
    if count != 1:
        raise SpiceError(f"{DIV2_DECK}: no .param fclk line")
    return f"""* quelldrift model fit, divider delay at {clock / 1e9:g} GHz
{includes(c)}
{body}
{control(f"tran 1p {stop:.4e} 0 2p", f"divider_{name}.txt", DIVIDER_CHAIN)}"""


def last_fdiv_edge(table, vdd):
    fdiv = measure.crossings(table["time"], table["v(fdiv)"], vdd / 2, "rise")
    fdiv = fdiv[fdiv > DIVIDER_START]
    if fdiv.size == 0:
        raise MeasureError(f"fdiv does not rise after {DIVIDER_START * 1e9:g} ns")
    return fdiv[-1]


def crossings_both(t, v, level):
    return np.sort(np.concatenate([measure.crossings(t, v, level, "rise"),
                                   measure.crossings(t, v, level, "fall")]))


def divider_phase(table, vdd, half_period):
    """Delay of the last fdiv rise from the clk0 crossing before it."""
    edge = last_fdiv_edge(table, vdd)
    clock = crossings_both(table["time"], table["v(clk0)"], vdd / 2)
    clock = clock[clock < edge]
    if clock.size == 0 or edge - clock[-1] > 1.01 * half_period:
        raise MeasureError("clk0 is not running before the fdiv edge")
    return edge - clock[-1]


def first_stage(table, vdd):
    """Delay of the last div2 rise from the clk0 crossing before it."""
    t = table["time"]
    rises = measure.crossings(t, table["v(div2)"], vdd / 2, "rise")
    rises = rises[rises > DIVIDER_START]
    if rises.size == 0:
        raise MeasureError(f"div2 does not rise after {DIVIDER_START * 1e9:g} ns")
    clock = crossings_both(t, table["v(clk0)"], vdd / 2)
    clock = clock[clock < rises[-1]]
    if clock.size == 0:
        raise MeasureError("clk0 does not switch before the div2 edge")
    return rises[-1] - clock[-1]


def divider_stages(fast, slow, vdd):
    """Sum of stage delays: div2 to fdiv back from the fast run's last fdiv rise, clk0 to div2 from the slow run."""
    t = fast["time"]
    edge = last_fdiv_edge(fast, vdd)
    total = 0.0
    for source in reversed(DIVIDER_CHAIN[1:-1]):
        both = crossings_both(t, fast[source], vdd / 2)
        before = both[both < edge]
        if before.size == 0:
            raise MeasureError(f"{source} does not switch before the stage after it")
        total += edge - before[-1]
        edge = before[-1]
    return total + first_stage(slow, vdd)


def divider_delay(phase, stages, half_period=0.5 / TARGET):
    return phase + half_period * round((stages - phase) / half_period)


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------
# One copy is driven at vcp with vtune held, the other at vtune with vcp held.
# The held copy's vtune admittance gives R3 and C3, and the node between R1
# and C1 gives R1 C1, so that the driven admittance splits into C1 and C2.

def filter_deck(c):
    return f"""* quelldrift model fit, loop filter
{includes(c)}
vdrive_a vcp_a   0 dc 0 ac 1
vheld_a  vtune_a 0 0
xfa vcp_a vtune_a 0 qd_filter

vheld_b  vcp_b   0 0
vdrive_b vtune_b 0 dc 0 ac 1
xfb vcp_b vtune_b 0 qd_filter

{control(f"ac lin 1 {FILTER_PROBE:.4e} {FILTER_PROBE:.4e}", "filter.txt",
         ['i(vdrive_a)', 'v(xfa.rz)', 'i(vdrive_b)'])}"""


def filter_values(ac):
    """R1, C1, C2, R3 and C3 from one frequency."""
    omega = 2 * math.pi * ac["frequency"][0]
    vtune_admittance = -ac["i(vdrive_b)"][0]
    vcp_admittance = -ac["i(vdrive_a)"][0]
    middle = ac["v(xfa.rz)"][0]
    if vtune_admittance.real <= 0 or vtune_admittance.imag <= 0 or middle.imag >= 0:
        raise MeasureError("the filter's admittances are not those of R and C")
    r3 = 1 / vtune_admittance.real
    c3 = vtune_admittance.imag / omega
    rest = vcp_admittance - 1 / r3
    c1 = -rest.real / (omega * middle.imag)
    c2 = (rest.imag - omega * c1 * middle.real) / omega
    r1 = ((1 / middle - 1) / (1j * omega)).real / c1
    values = {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3}
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"filter {name} came out as {value:.4g}")
    return values


# ----------------------------------------------------------------------------
# Pump noise
# ----------------------------------------------------------------------------
# Both sources on, vcp held at the lock point. The holding source's current
# drives a 1 Ohm transresistance, so the output noise is the current noise.

def pump_noise_deck(c, vcp):
    return f"""* quelldrift model fit, pump noise
{includes(c)}
vdd_a   vdd_a   0 {c['vdd']}
vbias   bias_en 0 {c['vdd']}
xbias bias_en vg iref vbn vmid vref_hi vref_lo vdd_a 0 qd_bias
cvg  vg  0 0.7p
vup   up_a   0 {c['vdd']}
vupb  upb_a  0 0
vdn   dn_a   0 {c['vdd']}
vdnb  dnb_a  0 0
vtrim0 trim0_a 0 {c['vdd']}
vtrim1 trim1_a 0 0
vpre  preset_a 0 0
vhold vcp_a   0 dc {vcp:.5f} ac 1
vtune vtune_a 0 {vcp:.5f}
xa up_a upb_a dn_a dnb_a vcp_a vtune_a iref vmid vref_hi vref_lo preset_a
+ trim0_a trim1_a vt_hi_a vt_lo_a vdd_a 0 qd_cp
cvt_hi vt_hi_a 0 2f
cvt_lo vt_lo_a 0 2f
hsense sense 0 vhold 1

* KLU gives wrong .noise results, and the op goes straight to gmin stepping
.options sparse noopiter
.control
set wr_singlescale
set wr_vecnames
noise v(sense) vhold dec 10 {NOISE_BAND[0]:.3e} {NOISE_BAND[1]:.3e}
setplot noise1
wrdata pump_noise.txt onoise_spectrum
.endc
.end
"""


def read_spectrum(path, name):
    """Frequency and density (unit^2/Hz) from a wrdata table of a noise run."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such noise table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    header = lines[0].split()
    if header[:1] != ["frequency"] or name not in header:
        raise MeasureError(f"{path}: header is not 'frequency ... {name}'")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a row is short or not finite")
    density = table[:, header.index(name)] ** 2
    return table[:, 0], density


# ----------------------------------------------------------------------------
# Oscillator noise
# ----------------------------------------------------------------------------
# Small charge kicks into the I tank, each a little later in the cycle than
# the last, give the phase sensitivity dphi/dq across the period (the impulse
# sensitivity function over q_max). .noise with the tank and gate nodes held
# at points across one cycle gives the differential noise current into the
# tank at each. The Q cell is taken to add as much again.

KICKS = 20
KICK_GAP = 2                    # periods between kicks
KICK_START = 2.0e-9
KICK_CURRENT = 10e-3            # A, over KICK_WIDTH
KICK_WIDTH = 2.5e-12            # flat top, 0.5 ps edges
BIAS_POINTS = 12
HELD_NODES = ["ip", "in", "qp", "qn", "gip", "gin", "gqp", "gqn"]
OSCILLATOR_NOISE_BAND = (1e3, 1e10)


def kick_times(period):
    return KICK_START + np.arange(KICKS) * (KICK_GAP * period + period / KICKS)


def kick_deck(c, band, vtune):
    period = 1 / TARGET
    points = ["0 0"]
    for start in kick_times(period):
        points.append(f"{start:.5e} 0 {start + 0.5e-12:.5e} {KICK_CURRENT} "
                      f"{start + KICK_WIDTH:.5e} {KICK_CURRENT} {start + KICK_WIDTH + 0.5e-12:.5e} 0")
    kicks = "* charge kicks into ip\nikick in ip pwl(" + " ".join(points) + ")"
    run = control(f"tran 2p {kick_stop(period):.4e} {KICK_START - 0.5e-9:.4e}", "kicks.txt",
                  [f"v({node})" for node in HELD_NODES])
    return oscillator_deck(c, f"charge kicks, band {band}", band, f"{vtune:.5f}", kicks, run)


def kick_stop(period):
    return kick_times(period)[-1] + (KICK_GAP + 1) * period


def kick_sensitivity(table, period):
    """Kick phase (share of a period after a rising tank crossing) and dphi/dq of each kick.

    Each crossing is fitted as a + n T plus the time shift of every kick
    before it, leaving out the first crossing after a kick, which the kick's
    own ringing moves.
    """
    t = table["time"]
    crossings = measure.crossings(t, table["v(ip)"] - table["v(in)"], 0.0, "rise")
    crossings = crossings[crossings > KICK_START - 0.4e-9]
    centres = kick_times(period) + 0.5 * (KICK_WIDTH + 0.5e-12)
    if crossings.size < KICKS * KICK_GAP or crossings[-1] < centres[-1] + period:
        raise MeasureError(f"only {crossings.size} tank crossings over the kicks")

    count = np.arange(crossings.size)
    after = crossings[:, None] > centres[None, :]
    ringing = np.any((crossings[:, None] > centres[None, :])
                     & (crossings[:, None] < centres[None, :] + 0.9 * period), axis=1)
    columns = np.column_stack([np.ones(crossings.size), count, after.astype(float)])[~ringing]
    solution, *_ = np.linalg.lstsq(columns, crossings[~ringing], rcond=None)
    local_period, shifts = solution[1], solution[2:]

    phases = []
    for centre in centres:
        before = crossings[crossings < centre]
        if before.size == 0:
            raise MeasureError("a kick comes before the first tank crossing")
        phases.append((centre - before[-1]) / local_period % 1.0)
    sensitivity = -2 * np.pi * shifts / local_period / (KICK_CURRENT * KICK_WIDTH)
    return np.array(phases), sensitivity, local_period


def bias_points(table, period):
    """Node voltages at BIAS_POINTS instants across the last cycle before the kicks."""
    t = table["time"]
    crossings = measure.crossings(t, table["v(ip)"] - table["v(in)"], 0.0, "rise")
    crossings = crossings[crossings < KICK_START]
    if crossings.size < 2:
        raise MeasureError("no whole tank cycle before the kicks")
    start, stop = crossings[-2], crossings[-1]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    instants = start + phases * (stop - start)
    return phases, [{node: float(np.interp(when, t, table[f"v({node})"])) for node in HELD_NODES}
                    for when in instants]


def core_noise_deck(c, band, vtune, point, name):
    """The core with its tank and gate nodes held at one point of the cycle."""
    held = "\n".join(f"vh_{node} {node} 0 dc {value:.6f}" + (" ac 1" if node == "ip" else "")
                     for node, value in point.items())
    return f"""* quelldrift model fit, core noise at one point of the cycle
{includes(c)}
{oscfit.code_sources(c, band, oscfit.FINE_MID)}
vdd     vdd     0 {c['vdd']}
vosc    vosc    0 {c['vosc']}
vbias   bias_en 0 {c['vdd']}
vtune   vtune   0 {vtune:.5f}

{core_with_bias('vtune')}

{held}

* differential current into the I tank, in the kicks' direction
bsense sense 0 v = 0.5 * i(vh_ip) - 0.5 * i(vh_in)

* KLU gives wrong .noise results, and the op goes straight to gmin stepping
.options sparse noopiter
.control
set wr_singlescale
set wr_vecnames
noise v(sense) vh_ip dec 10 {OSCILLATOR_NOISE_BAND[0]:.3e} {OSCILLATOR_NOISE_BAND[1]:.3e}
setplot noise1
wrdata {name}.txt onoise_spectrum
.endc
.end
"""


def oscillator_phase(phases, sensitivity, bias_phases, spectra):
    """Free-running phase noise S_phi from the kicks and the noise at the cycle's points.

    With w the sensitivity dphi/dq at each point's phase and S its current
    density, the noise at the offset f reaches the phase through the mean of
    w sqrt(S(f)), and the noise near the carrier and its harmonics through the
    rest of the mean of w^2 S(f0), so that

      S_phi(f) = 2 [ <w sqrt(S(f))>^2 + <w^2 S(f0)> - <w sqrt(S(f0))>^2 ] / (2 pi f)^2

    (A general theory of phase noise in electrical oscillators, Hajimiri and
    Lee, sections IV and V), the factor 2 for the Q cell's own devices.
    """
    order = np.argsort(phases)
    weight = np.interp(bias_phases, phases[order], sensitivity[order], period=1.0)
    frequency = spectra[0][0]
    if any(not np.array_equal(f, frequency) for f, _ in spectra):
        raise MeasureError("the core noise runs differ in their frequencies")
    density = np.array([d for _, d in spectra])
    carrier = np.array([float(np.interp(TARGET, frequency, d)) for d in density])
    if np.any(carrier <= 0):
        raise MeasureError("a core noise run gives no noise at the tank frequency")

    low = np.mean(weight[:, None] * np.sqrt(density), axis=0) ** 2
    high = np.mean(weight ** 2 * carrier) - np.mean(weight * np.sqrt(carrier)) ** 2
    offsets = frequency[frequency < TARGET / 10]
    phase = 2 * (low[frequency < TARGET / 10] + high) / (2 * math.pi * offsets) ** 2
    mean_carrier = float(np.mean(carrier))
    return Spectrum(offsets, phase), {
        "isf_rms": math.sqrt(np.mean(weight ** 2 * carrier) / mean_carrier),
        "isf_dc": abs(float(np.mean(weight * np.sqrt(carrier)))) / math.sqrt(mean_carrier),
        "white": mean_carrier,
        "at_1mhz": float(np.mean([np.interp(1e6, frequency, d) for d in density])),
    }


# ----------------------------------------------------------------------------
# Window margin
# ----------------------------------------------------------------------------
# A tank offset moves every band alike. The search ends on the band whose
# vmid frequency is nearest the target, so across one band step of tank
# offset the loop locks where that band's curve runs from half a step below
# its vmid frequency to half a step above. Each band that reaches the target
# is taken as the lock band in turn. Beyond the measured levels the curve is
# carried on along its end secant, because the monotone cubic's end slope can
# be zero where the curve bends over.

def vtune_for(curve, frequency):
    """vtune at which a band runs at frequency, beyond its ends along the end secants."""
    vtune, table = curve.vtune, curve.frequency
    if frequency > table[-1]:
        return vtune[-1] + (frequency - table[-1]) * (vtune[-1] - vtune[-2]) / (table[-1] - table[-2])
    if frequency < table[0]:
        return vtune[0] - (table[0] - frequency) * (vtune[1] - vtune[0]) / (table[1] - table[0])
    return curve.vtune_at(frequency)


def window_margin(curves, vmid, window, step):
    """Least distance (V) of the lock vtune from the window's edges."""
    worst = math.inf
    for curve in curves:
        centre = float(curve.frequency_at(vmid))
        low = vtune_for(curve, centre - 0.5 * step)
        high = vtune_for(curve, centre + 0.5 * step)
        worst = min(worst, low - window[0], window[1] - high)
    return worst


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

class Fits:
    """Results of every block run at one corner."""

    def __init__(self):
        self.window = None
        self.cores = {}
        self.pump = None
        self.detector = None
        self.divider = {}
        self.filter = None
        self.pump_noise = None
        self.oscillator_phase = None
        self.oscillator_noise = None
        self.drift = None


def loop_parameters(c, fits):
    """LoopParameters at the corner, from the block runs."""
    window = (fits.window["vref_lo"], fits.window["vref_hi"])
    vmid = fits.window["vmid"]
    curves = {band: TuningCurve(band, result["vtune"], result["frequency"])
              for band, result in sorted(fits.cores.items())}
    step = band_step(fits.cores, vmid)
    lock_band = min(fits.cores, key=lambda band: abs(vmid_frequency(fits.cores[band], vmid) - TARGET))
    lock_vtune = curves[lock_band].vtune_at(TARGET)

    core = fits.cores[lock_band]
    oscillator_capacitance = float(np.interp(lock_vtune, core["capacitance_vtune"], core["capacitance"]))
    vtune_capacitance = oscillator_capacitance + fits.pump["comparator_capacitance"]
    up, down, idle = pump_at(fits.pump, lock_vtune)
    values = fits.filter
    parameters = LoopParameters(
        reference_frequency=FREF, divide_ratio=NDIV,
        pump_up=up, pump_down=down, leakage=idle,
        reset_pulse=fits.detector["min_pulse_ps"] * 1e-12,
        r1=values["r1"], c1=values["c1"], c2=values["c2"], r3=values["r3"],
        c3=values["c3"] + vtune_capacitance, vtune_capacitance=vtune_capacitance,
        tuning=tuple(curves.values()), band=lock_band, window=window,
        divider_delay=divider_delay(fits.divider["phase"], fits.divider["stages"]),
    )
    return parameters, {"step": step, "lock_vtune": lock_vtune,
                        "oscillator_capacitance": oscillator_capacitance}


def noise_sources(c, parameters, fits):
    """The sources fitted so far, and the names of those left out."""
    frequency, density = fits.pump_noise
    pump = Spectrum(frequency, density * parameters.reset_pulse / parameters.period)
    left_out = ["detector_timing", "divider_timing"]
    zero = Spectrum.flat(0.0)
    return NoiseSources(pump_current=pump, detector_timing=zero, divider_timing=zero,
                        oscillator_phase=fits.oscillator_phase, temperature=c["temp"] + 273.15), left_out


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measured_slopes(parameters):
    """Local Kvco between neighbouring levels, in every band that reaches the target.

    The monotone cubic sets its end slope to zero where the curve bends over
    at the window's top, so the slopes are taken between the measured levels.
    """
    reaching = [curve for curve in parameters.tuning
                if curve.reaches(parameters.target_frequency, parameters.window)]
    if not reaching:
        raise ModelError(f"no band reaches {parameters.target_frequency / 1e9:.4f} GHz inside the window")
    return np.concatenate([np.diff(curve.frequency) / np.diff(curve.vtune) for curve in reaching])


def loop_figures(parameters, fits, fitted):
    """Rows of the specification, then the fitted figures for the datasheet."""
    slopes = measured_slopes(parameters)
    bandwidth = bandwidth_extremes(parameters, slopes)
    margin = worst_phase_margin(parameters, slopes)

    # The switching charge is spread over the cycle as a leakage, which puts
    # all of it into the spur, where the real pulse largely cancels itself.
    switching_leakage = fits.pump["switching_charge"] * FREF
    spur = spur_dbc(replace(parameters, leakage=parameters.leakage + switching_leakage))
    spur_without = spur_dbc(parameters)

    budget = jitter_budget(parameters)
    reaching = [curve for curve in parameters.tuning if curve.reaches(TARGET, parameters.window)]
    edge_margin = window_margin(reaching, fits.window["vmid"], parameters.window, fitted["step"])
    kvco = parameters.kvco_at_lock()
    figures = {
        "phase_margin_deg": margin,
        "spur_dbc": spur,
        "jitter_ps": budget["total"] * 1e12,
        "window_margin_mv": edge_margin * 1e3,

        # pump and detector
        "pump_up_ua": parameters.pump_up * 1e6,
        "pump_down_ua": parameters.pump_down * 1e6,
        "pump_mismatch_pct": 100 * (parameters.pump_up - parameters.pump_down) / parameters.pump_current,
        "pump_leakage_na": parameters.leakage * 1e9,
        "pump_switching_fc": fits.pump["switching_charge"] * 1e15,
        "spur_without_switching_dbc": spur_without,
        "icp_trim": 1,
        "reset_pulse_ps": parameters.reset_pulse * 1e12,

        # oscillator
        "band_lock": parameters.band,
        "bands_reaching": len(reaching),
        "vtune_lock_v": fitted["lock_vtune"],
        "kvco_lock_mhz_v": kvco / 1e6,
        "kvco_min_mhz_v": float(np.min(slopes)) / 1e6,
        "kvco_max_mhz_v": float(np.max(slopes)) / 1e6,
        "vtune_cap_osc_ff": fitted["oscillator_capacitance"] * 1e15,
        "vtune_cap_comparator_ff": fits.pump["comparator_capacitance"] * 1e15,
        "band_step_mhz": fitted["step"] / 1e6,
        "window_low_v": parameters.window[0],
        "window_high_v": parameters.window[1],
        "icp_r1_kvco_mhz": parameters.pump_current * parameters.r1 * kvco / 1e6,
        "bandwidth_lock_mhz": bandwidth_hz(parameters, kvco) / 1e6,
        "phase_margin_lock_deg": phase_margin_deg(parameters, kvco),

        # filter and dividers
        "filter_r1_kohm": parameters.r1 / 1e3,
        "filter_c1_pf": parameters.c1 * 1e12,
        "filter_c2_pf": parameters.c2 * 1e12,
        "filter_r3_kohm": parameters.r3 / 1e3,
        "filter_c3_pf": parameters.c3 * 1e12,
        "divider_delay_ps": parameters.divider_delay * 1e12,
    }
    for name in ("pump", "r1", "r3", "oscillator"):
        figures[f"jitter_{name}_fs"] = budget[name] * 1e15
    oscillator = fits.oscillator_noise
    figures["osc_phase_noise_1mhz_dbc_hz"] = 10 * math.log10(0.5 * float(fits.oscillator_phase(1e6)))
    figures["osc_isf_rms_per_pc"] = oscillator["isf_rms"] * 1e-12
    figures["osc_isf_dc_per_pc"] = oscillator["isf_dc"] * 1e-12
    figures["osc_noise_current_pa_rthz"] = math.sqrt(oscillator["white"]) * 1e12
    figures["osc_noise_current_1mhz_pa_rthz"] = math.sqrt(oscillator["at_1mhz"]) * 1e12
    figures["tank_drift_mhz_per_c"] = fits.drift["drift"] / 1e6
    figures["tank_cold_mhz"] = fits.drift["drift_cold"] / 1e6
    figures["tank_hot_mhz"] = fits.drift["drift_hot"] / 1e6
    figures["tank_drift_bow_mhz"] = fits.drift["bow"] / 1e6
    return bandwidth, figures


def print_results(bandwidth, figures, left_out):
    # both bandwidth rows judge every value printed under the one name
    for value in bandwidth:
        measure.print_figures({"bandwidth_mhz": value / 1e6})
    measure.print_figures(figures)
    print("note: jitter_ps leaves out " + ", ".join(left_out) + ", which are not fitted yet")


def print_ramp(ramp):
    figures = ramp["figures"]
    measure.print_figures({"ramp_slips": locked_slips(ramp), "ramp_lol_rises": figures["lol_rises"],
                           "ramp_fine_start": figures["fine_start"], "ramp_fine_end": figures["fine_end"]})
    for name, passed, detail in ramp["checks"]:
        if not passed:
            print(f"note: ramp check {name} failed: {detail}")


# ----------------------------------------------------------------------------
# Runs at one corner
# ----------------------------------------------------------------------------

PUMP_COLUMNS = ["i(vhold_a)", "i(vdd_a)", "i(viref_a)", "i(vtune_src)", "v(vdd_a)", "v(vtune_a)"]
FILTER_COLUMNS = ["i(vdrive_a)", "v(xfa.rz)", "i(vdrive_b)"]


class Scheduler:
    """Runs decks in worker threads, one single-threaded ngspice each."""

    def __init__(self, folder, workers):
        self.folder = folder
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.runs = []

    def submit(self, run, reader):
        self.runs.append(run)
        return self.pool.submit(lambda: (execute(run, self.folder), reader(run))[1])

    def tally(self):
        lines = []
        for run in self.runs:
            if run.seconds is None:
                continue
            rate = f"{run.seconds / (run.simulated * 1e9):7.2f} s/ns" if run.simulated else "".rjust(12)
            lines.append(f"{run.name:<16} {run.simulated * 1e9:7.1f} ns {run.seconds:8.1f} s {rate}")
        total = sum(run.seconds for run in self.runs if run.seconds is not None)
        lines.append(f"{'total':<16} {'':10} {total:8.1f} s of ngspice")
        return "\n".join(lines)


def fit_corner(c, scheduler):
    folder = c["folder"]
    fits = Fits()
    fits.window = scheduler.submit(Run("window", window_deck(c), 0.0),
                                   lambda run: window_figures((folder / "window.log").read_text())).result()
    window = fits.window

    def core(band):
        return scheduler.submit(core_run(c, band, window), lambda run: read_core(folder, band, window))

    searching = {BAND_START: core(BAND_START)}
    others = {
        "pump": scheduler.submit(Run("pump", pump_deck(c), PUMP_STOP),
                                 lambda run: pump_fit(measure.read_wrdata(folder / "cp_tran.txt", PUMP_COLUMNS))),
        "detector": scheduler.submit(Run("detector", detector_deck(c), DETECTOR_STOP),
                                     lambda run: read_detector(folder)),
        "filter": scheduler.submit(Run("filter", filter_deck(c), 0.0),
                                   lambda run: filter_values(measure.read_ac(folder / "filter.txt", FILTER_COLUMNS))),
    }
    for name, (clock, stop) in DIVIDER_RUNS.items():
        others[f"divider_{name}"] = scheduler.submit(
            Run(f"divider_{name}", divider_deck(c, name), stop),
            lambda run, name=name: measure.read_wrdata(folder / f"divider_{name}.txt", DIVIDER_CHAIN))

    # band search, one round of core runs at a time
    while searching:
        for band, future in searching.items():
            fits.cores[band] = future.result()
        _, wanted = bands_wanted(fits.cores, window["vmid"])
        missing = sorted(wanted - set(fits.cores))
        if len(fits.cores) + len(missing) > BAND_LIMIT:
            raise MeasureError(f"the band search wants more than {BAND_LIMIT} core runs")
        searching = {band: core(band) for band in missing}

    fits.pump = others["pump"].result()
    fits.detector = others["detector"].result()
    fits.filter = others["filter"].result()
    fast, slow = others["divider_fast"].result(), others["divider_slow"].result()
    fits.divider = {
        "phase": divider_phase(fast, c["vdd"], 0.5 / TARGET),
        "stages": divider_stages(fast, slow, c["vdd"]),
    }
    parameters, fitted = loop_parameters(c, fits)

    lock = (parameters.band, fitted["lock_vtune"])
    noise = scheduler.submit(Run("pump_noise", pump_noise_deck(c, fitted["lock_vtune"]), 0.0),
                             lambda run: read_spectrum(folder / "pump_noise.txt", "onoise_spectrum"))
    period = 1 / TARGET
    kicks = scheduler.submit(Run("kicks", kick_deck(c, *lock), kick_stop(period)),
                             lambda run: measure.read_wrdata(folder / "kicks.txt",
                                                             [f"v({node})" for node in HELD_NODES]))
    drifts = {name: scheduler.submit(drift_run(c, *lock, name), lambda run, name=name: read_drift(folder, name))
              for name in DRIFT_TEMPERATURES}
    kicks = kicks.result()
    phases, sensitivity, _ = kick_sensitivity(kicks, period)
    bias_phases, points = bias_points(kicks, period)
    spectra = [scheduler.submit(Run(f"core_noise{k}", core_noise_deck(c, *lock, point, f"core_noise{k}"), 0.0),
                                lambda run, k=k: read_spectrum(folder / f"core_noise{k}.txt", "onoise_spectrum"))
               for k, point in enumerate(points)]
    fits.oscillator_phase, fits.oscillator_noise = oscillator_phase(
        phases, sensitivity, bias_phases, [future.result() for future in spectra])
    fits.pump_noise = noise.result()
    fits.drift = drift_fit({name: future.result() for name, future in drifts.items()}, c["temp"],
                           float(parameters.curve.frequency_at(fitted["lock_vtune"])))
    sources, left_out = noise_sources(c, parameters, fits)
    return replace(parameters, noise=sources), fits, fitted, left_out


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model fitted at one corner")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")

    scheduler = None
    try:
        c = spice.corner()
        scheduler = Scheduler(c["folder"], args.workers)
        parameters, fits, fitted, left_out = fit_corner(c, scheduler)
        bandwidth, figures = loop_figures(parameters, fits, fitted)

        print_results(bandwidth, figures, left_out)

        # Cold start and temperature ramp with the logic itself in the loop,
        # through cocotb. A run that cannot finish leaves its own figure
        # unprinted, so that its row fails alone while the rows above stand.
        build = c["folder"] / "cosim_build"
        try:
            measure.print_figures({"lock_time_us": lock_time_us(parameters, c["folder"] / "cosim",
                                                                COSIM_SIMULATOR, build)})
        except (CosimRunError, ModelError, MeasureError) as error:
            print(f"note: lock_time_us not computed: {error}")
        try:
            print_ramp(ramp_run(parameters, fits.drift["drift"], c["folder"] / "ramp",
                                curve_temperature=c["temp"], simulator=COSIM_SIMULATOR, build=build))
        except (CosimRunError, ModelError, MeasureError) as error:
            print(f"note: ramp_slips not computed: {error}")
    except (SpiceError, MeasureError, ModelError, CosimRunError) as error:
        stop(scheduler)
        print(f"model: {error}", file=sys.stderr)
        return 1
    stop(scheduler)
    return 0


def stop(scheduler):
    if scheduler is not None:
        scheduler.pool.shutdown(cancel_futures=True)
        print(scheduler.tally(), file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main())
