# ============================================================================
# loop.py      Closed-loop lock bench, settling and transistor runs
# ============================================================================

import argparse
import math
import resource
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from quelldrift import measure, spice
from quelldrift.bench import loopmodel, oscfit
from quelldrift.measure import MeasureError
from quelldrift.spice import ROOT, SpiceError

FREF = 156.25e6
TREF = 1 / FREF
NDIV = 32
LOCK_CYCLES = 20
LOCK_SHARE = 0.02
FIRST_FDIV = 2e-9           # first fdiv edge of the behavioural divider
REF_LATE = 1e-9             # the reference's first edge after it
REF_HALF_RAMP = 83.5e-12
TAIL = 0.5e-9               # after the last reference edge, for its pump pulse
PRESET_RELEASE = 0.5e-9
SETTLE_FOR_FULL = 6e-6
HOLD_CYCLES = 2 * LOCK_CYCLES   # cycles in the band before the settling run stops
CHECK_POINTS = 4400         # output points between lock checks, about 0.2 us
COMPARE_FROM = 3            # reference edge where the model comparison starts
WORKERS = 2                 # ngspice runs at once
LOAD = "100f"               # serializer clock input and wire

BEHAVIOURAL = ROOT / "benches" / "behavioural"
CTRL_POWER = ROOT / "flow" / "qd_ctrl_power.toml"
TYPICAL = "tt"
BLOCKS = ["pfd", "cp", "filter", "bias"]


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def supplies(c, preset_release=None):
    """Rails, bias enable, icp_trim at its nominal code 01, and the preset."""
    if preset_release is None:
        preset = "0"
    else:
        preset = f"pwl(0 {c['vdd']} {preset_release} {c['vdd']} {preset_release + 0.1e-9} 0)"
    return f"""vdd      vdd      0 {c['vdd']}
vosc     vosc     0 {c['vosc']}
vbias_en bias_en  0 {c['vdd']}
vpreset  preset   0 {preset}
vtrim0   trim0    0 {c['vdd']}
vtrim1   trim1    0 0
"""


def reference(c, first_edge):
    # 100 ps from 20 to 80% is 167 ps from rail to rail
    high = TREF / 2 - 167e-12
    return f"""vref ref_src 0 pulse(0 {c['vdd']} {first_edge:.6e} 167p 167p {high:.6e} {TREF:.6e})
rref ref_src ref_in 50
"""


def loop_blocks(beh):
    """Detector, pump, filter and bias, each as transistors or behavioural."""
    name = {block: f"qd_{block}_beh" if block in beh else f"qd_{block}" for block in BLOCKS}
    return f"""xpfd    ref_in fdiv up upb dn dnb clk_ctrl vdd 0 {name['pfd']}
xcp     up upb dn dnb vcp vtune iref vmid vref_hi vref_lo preset trim0 trim1
+       vt_hi vt_lo vdd 0 {name['cp']}
xfilter vcp vtune 0 {name['filter']}
xbias   bias_en vg iref vbn vmid vref_hi vref_lo vdd 0 {name['bias']}

* logic inputs
cclk_ctrl clk_ctrl 0 5f
cvt_hi    vt_hi    0 2f
cvt_lo    vt_lo    0 2f
"""


def behavioural_includes(beh):
    files = [f"qd_{block}_beh.sp" for block in BLOCKS if block in beh] + ["qd_osc_beh.sp"]
    return "".join(f".include {BEHAVIOURAL / name}\n" for name in files)


# ----------------------------------------------------------------------------
# Settling run, behavioural oscillator and dividers
# ----------------------------------------------------------------------------

def settle_deck(c, fit, stop, beh=()):
    # fdiv's first edge at FIRST_FDIV, the divider's delay after the phase wraps
    f_start = fit["f0"] + fit["kvco"] * (oscfit.MID * c["vdd"] - fit["v0"])
    phase0 = 1 - f_start / NDIV * (FIRST_FDIV - fit["delay"])
    return f"""* quelldrift loop settling, behavioural oscillator and dividers
.include {c['header']}
.include {c['netlist']}
{behavioural_includes(beh)}
{supplies(c, PRESET_RELEASE)}
{reference(c, FIRST_FDIV + REF_LATE)}
{loop_blocks(beh)}
* oscillator and divide-by-32, fitted at this corner
xosc vtune fdiv vdd 0 qd_osc_beh f0={fit['f0']:.6e} kvco={fit['kvco']:.6e} v0={fit['v0']:.6f}
+ cvt={fit['cvt']:.4e} ndiv={NDIV} delay={fit['delay']:.4e}
.ic v(xosc.phase)={phase0:.6f} v(xpfd.yu)={c['vdd']} v(xpfd.yd)={c['vdd']}

* oscillator gate and divider tail loads on the bias, measured in the fit
cvg  vg  0 {fit['cvg']:.4e}
cvbn vbn 0 {fit['ctail']:.4e}

.options method=trap
{lock_stop(c, FIRST_FDIV + REF_LATE, stop)}
if stuck eq 0
  wrdata settle.txt v(ref_in) v(fdiv) v(vtune) v(up) v(dn)
end
.endc
.end
"""


def lock_stop(c, first_ref, stop):
    """Control lines that end the transient once the loop has held its band.

    The run pauses after a count of output points and checks the phase
    error at each of the last HOLD_CYCLES reference edges, latest first. It
    stops once all of them lie within the lock band, and otherwise runs on to
    its full length, so that a loop that never settles still fails in the
    measure. Pauses are by points, never by time, as in the startup deck.
    """
    return f""".control
set wr_singlescale
set wr_vecnames
save v(ref_in) v(fdiv) v(vtune) v(up) v(dn)
let period = {TREF:.6e}
let band   = {LOCK_SHARE * TREF:.6e}
let level  = {c['vdd'] / 2:.4f}
let cycles = {HOLD_CYCLES}
let held   = 0
let stuck  = 0
let points = {CHECK_POINTS}
stop after $&points
tran 10p {stop:.4e} 0 50p
let check = time[length(time) - 1]
while check lt {stop - TREF:.6e}

  * phase error at the last reference edges, latest first
  let inside = 0
  let start = check - (cycles + 1) * period
  if start gt {first_ref:.6e}
    let inside = 1
    let k = cycles
    while k gt 0
      let k = k - 1
      let at = start + k * period
      meas tran tref when v(ref_in)=$&level rise=1 td=$&at
      let early = tref - period / 2
      meas tran tdiv when v(fdiv)=$&level rise=1 td=$&early
      if abs(tdiv - tref) gt band
        let inside = 0
        break
      end
    end
  end
  if inside
    let held = 1
    break
  end

  * on by a count of points, and out if the transient no longer advances
  let points = length(time) + {CHECK_POINTS}
  stop after $&points
  resume
  let last = check
  let check = time[length(time) - 1]
  if check le last
    echo settle: the transient stopped at $&check s
    let stuck = 1
    break
  end
end
print check held stuck"""


def lock_figures(t, ref, fdiv, vdd):
    """Phase error at the detector and the lock decision over the last cycles."""
    level = vdd / 2
    ref_edges = measure.crossings(t, ref, level, "rise")
    if ref_edges.size < LOCK_CYCLES + 1:
        raise MeasureError(f"only {ref_edges.size} reference edges")
    div_edges = measure.crossings(t, fdiv, level, "rise")
    errors = measure.edge_errors(ref_edges, div_edges)

    window = ref_edges[-LOCK_CYCLES - 1:]
    t0, t1 = window[0] - TREF / 2, window[-1] - TREF / 2
    counted_ref = measure.count_edges(t, ref, level, t0, t1)
    counted_div = measure.count_edges(t, fdiv, level, t0, t1)
    last = errors[-LOCK_CYCLES:]
    held = bool(np.all(np.abs(last) <= LOCK_SHARE * TREF)) and counted_ref == counted_div

    # settling time only where the error ends inside the band
    outside = np.nonzero(np.abs(errors) > LOCK_SHARE * TREF)[0]
    if not outside.size:
        settle_us = 0.0
    elif outside[-1] + 1 < ref_edges.size:
        settle_us = (ref_edges[outside[-1] + 1] - ref_edges[0]) * 1e6
    else:
        settle_us = None
    return {
        "locked": held,
        "settle_us": settle_us,
        "error_ps": float(np.mean(last)) * 1e12,
        "error_max_ps": float(np.max(np.abs(last))) * 1e12,
        "ref_edges": counted_ref,
        "fdiv_edges": counted_div,
        "ref_times": ref_edges,
        "errors": errors,
    }


def settle(c, fit, folder, stop, beh=(), run=spice.run):
    run(settle_deck(c, fit, stop, beh), folder, "settle", pauses=True)
    table = measure.read_wrdata(folder / "settle.txt", ["v(ref_in)", "v(fdiv)", "v(vtune)"])
    figures = lock_figures(table["time"], table["v(ref_in)"], table["v(fdiv)"], c["vdd"])
    figures["vtune_v"] = float(table["v(vtune)"][-1])
    figures["vtune_start_v"] = loopmodel.settle_start(table["time"], table["v(vtune)"],
                                                      figures["ref_times"], figures["errors"])
    return figures


# ----------------------------------------------------------------------------
# Transistor run, started in lock
# ----------------------------------------------------------------------------

def transistor_deck(c, fit, first_ref, stop, v_lock=None, preset_release=None, step="2p"):
    """Whole loop on transistors with the dividers set, from a lock voltage or the preset."""
    if v_lock is not None:
        nodes = spice.subckt_nodes(ROOT / "circuits/qd_filter.sp", "qd_filter")
        start = f".ic v(xq.vcp)={v_lock:.5f} v(xq.vtune)={v_lock:.5f} " + " ".join(
            f"v(xq.xfilter.{node})={v_lock:.5f}" for node in nodes)
    else:
        start = "* vtune from the preset, released before the first edge"
    ref = reference(c, first_ref) if first_ref is not None else "vref ref_in 0 0\n"
    return f"""* quelldrift loop on transistors
.include {c['header']}
.include {c['netlist']}
.include {ROOT / 'circuits/quelldrift.sp'}
{oscfit.code_sources(c, fit['band'], fit['fine'])}
{supplies(c, preset_release)}
vbuf_en  buf_en   0 {c['vdd']}
vq_inv   q_invert 0 0
{ref}
xq vdd vosc 0 ref_in clk0 clk90 clk180 clk270 clk_ctrl fdiv order vt_hi vt_lo
+ bias_en buf_en q_invert preset trim0 trim1
+ {' '.join(f'band{k}' for k in range(31))}
+ {' '.join(f'fine{k}' for k in range(15))}
+ quelldrift

* serializer loads and logic inputs
cl0   clk0   0 {LOAD}
cl90  clk90  0 {LOAD}
cl180 clk180 0 {LOAD}
cl270 clk270 0 {LOAD}
cclk_ctrl clk_ctrl 0 5f
corder order 0 2f
cvt_hi vt_hi 0 2f
cvt_lo vt_lo 0 2f

{oscfit.tank_kick('xq.')}
{oscfit.divider_state(c, 'xq.')}
{oscfit.gate_start(fit.get('vg_start'), 'xq.')}
{start}
.ic v(xq.xpfd.yu)={c['vdd']} v(xq.xpfd.yd)={c['vdd']}

* 1 GOhm from every node to ground lets the operating point of the whole
* loop converge at ff and -40 C, where gmin and source stepping both fail.
.options method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.4e} 0 {step}
wrdata loop.txt v(ref_in) v(fdiv) v(clk0) v(xq.vtune) v(xq.up) v(xq.dn) i(vdd) i(vosc)
+ v(xq.vcp) v(xq.xfilter.rz)
.endc
.end
"""


def transistor(c, fit, folder, cycles, run=spice.run):
    # The dividers start set, so fdiv's first edge comes when it did in the
    # hold fit, which starts vg the same way. The reference crosses mid-rail half its ramp after the
    # pulse starts, and comes 1% of its period after fdiv, so the loop must
    # pull the oscillator back.
    late = LOCK_SHARE * TREF / 2
    first_ref = fit["first_fdiv"] + late - REF_HALF_RAMP
    stop = first_ref + cycles * TREF + TAIL
    run(transistor_deck(c, fit, first_ref, stop, v_lock=fit["v_lock"]), folder, "transistor")
    figures = transistor_figures(measure.read_wrdata(folder / "loop.txt"), c, cycles)
    figures["tr_vtune_start_v"] = fit["v_lock"]
    return figures


def phase_step(errors):
    """Least-squares slope of the phase error over the reference cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        raise MeasureError("a phase step needs two cycles or more")
    return float(np.polyfit(np.arange(errors.size), errors, 1)[0])


def pump_window(t, table, ref_edges, level):
    """Net up minus dn pulse and vtune step between the first and the last reference edge.

    Each window end is a quarter period ahead of its edge, where no pulse
    runs. numpy adds booleans as a logical or, so the pulses are made float
    first.
    """
    w0, w1 = ref_edges[0] - TREF / 4, ref_edges[-1] - TREF / 4
    up = measure.integral(t, (table["v(xq.up)"] > level).astype(float), w0, w1)
    dn = measure.integral(t, (table["v(xq.dn)"] > level).astype(float), w0, w1)
    vtune = table["v(xq.vtune)"]
    return up - dn, np.interp(w1, t, vtune) - np.interp(w0, t, vtune)


def late_figures(table, ref_edges, errors, level):
    """The transistor quantities from COMPARE_FROM on, and the filter state half a period ahead."""
    if ref_edges.size < COMPARE_FROM + 2:
        raise MeasureError(f"the comparison from reference edge {COMPARE_FROM} needs "
                           f"{COMPARE_FROM + 2} edges, the run has {ref_edges.size}")
    t = table["time"]
    edges = ref_edges[COMPARE_FROM:]
    net, vtune_step = pump_window(t, table, edges, level)
    start = edges[0] - TREF / 2
    return {
        "tr_late_ref_edges": edges.size,
        "tr_late_first_error_ps": errors[COMPARE_FROM] * 1e12,
        "tr_late_errors": errors[COMPARE_FROM:],
        "tr_late_phase_step_ps": phase_step(errors[COMPARE_FROM:]) * 1e12,
        "tr_late_net_pulse_ps": net * 1e12,
        "tr_late_vtune_step_mv": vtune_step * 1e3,
        "tr_late_vcp_v": float(np.interp(start, t, table["v(xq.vcp)"])),
        "tr_late_r1_node_v": float(np.interp(start, t, table["v(xq.xfilter.rz)"])),
        "tr_late_vtune_v": float(np.interp(start, t, table["v(xq.vtune)"])),
    }


def transistor_figures(table, c, cycles):
    """Count, correction and power of the run started in lock."""
    t = table["time"]
    level = c["vdd"] / 2
    ref_edges = measure.crossings(t, table["v(ref_in)"], level)
    div_edges = measure.crossings(t, table["v(fdiv)"], level)
    if ref_edges.size < 2:
        raise MeasureError("the reference has fewer than two edges")
    t0, t1 = ref_edges[0] - TREF / 2, ref_edges[-1] + TREF / 4
    div_edges = div_edges[(div_edges >= t0) & (div_edges < t1)]
    if div_edges.size < 2:
        raise MeasureError("fdiv has fewer than two edges beside the reference's")
    count_clk = measure.count_edges(t, table["v(clk0)"], level, div_edges[0], div_edges[-1])

    net, vtune_step = pump_window(t, table, ref_edges, level)
    current = c["vdd"] * measure.mean_over(t, table["i(vdd)"], ref_edges[0], ref_edges[-1]) \
        + c["vosc"] * measure.mean_over(t, table["i(vosc)"], ref_edges[0], ref_edges[-1])
    errors = measure.edge_errors(ref_edges, div_edges)
    counted = ref_edges.size == div_edges.size == cycles + 1 and count_clk == NDIV * (div_edges.size - 1)

    # fdiv early asks for dn, which must lower vtune; fdiv late the opposite
    sign = -1 if errors[0] < 0 else 1
    corrected = sign * net > 0 and sign * vtune_step > 0
    return {
        **late_figures(table, ref_edges, errors, level),
        "tr_ref_edges": ref_edges.size,
        "tr_fdiv_edges": div_edges.size,
        "tr_clk0_per_fdiv": count_clk / (div_edges.size - 1),
        "tr_count_ok": int(counted),
        "tr_first_error_ps": errors[0] * 1e12,
        "tr_phase_step_ps": phase_step(errors) * 1e12,
        "tr_net_pulse_ps": net * 1e12,
        "tr_vtune_step_mv": vtune_step * 1e3,
        "tr_correction_ok": int(corrected),
        "tr_error_max_ps": float(np.max(np.abs(errors))) * 1e12,
        "analog_power_mw": -current * 1e3,
    }


def ctrl_power_mw(path=CTRL_POWER):
    """qd_ctrl's power at typical and the activity it assumes, from make flow."""
    try:
        figures = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"qd_ctrl power: {error}") from None
    power, activity = figures.get("power_uw"), figures.get("activity")
    if isinstance(power, bool) or not isinstance(power, (int, float)) or not math.isfinite(power) or power <= 0:
        raise MeasureError(f"{path}: power_uw {power!r} is not a positive number")
    if not isinstance(activity, str) or not activity.strip():
        raise MeasureError(f"{path}: no activity named")
    return power * 1e-3, activity


def macro_power(analog_mw, ctrl):
    """Both rails of the transistor loop with qd_ctrl beside it, which has a figure at typical only."""
    if ctrl is None:
        return {}
    ctrl_mw, activity = ctrl
    print(f"note: qd_ctrl {ctrl_mw:.3f} mW from the routed block at typical, activity: {activity}")
    return {"ctrl_power_mw": ctrl_mw, "power_mw": analog_mw + ctrl_mw}


def full(c, fit, folder, stop, run=spice.run):
    """The whole loop on transistors from the lock voltage, the reference 1 ns late."""
    first_ref = fit["first_fdiv"] + REF_LATE - REF_HALF_RAMP
    run(transistor_deck(c, fit, first_ref, stop, v_lock=fit["v_lock"]), folder, "full")
    table = measure.read_wrdata(folder / "loop.txt", ["v(ref_in)", "v(fdiv)", "v(xq.vtune)"])
    figures = lock_figures(table["time"], table["v(ref_in)"], table["v(fdiv)"], c["vdd"])
    figures["vtune_v"] = float(table["v(xq.vtune)"][-1])
    return figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def sweep_figures(swept):
    return {
        "osc_band": swept["band"],
        "osc_window_low_v": swept["window"][0],
        "osc_window_high_v": swept["window"][1],
        "osc_f_mid_ghz": swept["f_mid"] / 1e9,
        "osc_vg_op_v": swept["vg_op"],
        "osc_vg_settled_v": swept["vg_settled"],
        "osc_vg_start_v": swept["vg_start"],
    }


def hold_figures(held):
    return {
        "osc_vlock_v": held["v_lock"],
        "osc_f0_ghz": held["f0"] / 1e9,
        "osc_v0_v": held["v0"],
        "osc_kvco_mhz_v": held["kvco"] / 1e6,
        "osc_cvt_ff": held["cvt"] * 1e15,
        "osc_vg_drift_mv": held["vg_drift"] * 1e3,
        "osc_cvg_ff": held["cvg"] * 1e15,
        "div_tail_ff": held["ctail"] * 1e15,
        "div2_delay_ps": held["div2_delay"] * 1e12,
        "div16_delay_ps": held["div16_delay"] * 1e12,
        "div_delay_ps": held["delay"] * 1e12,
        "div_first_fdiv_ns": held["first_fdiv"] * 1e9,
    }


def settle_figures(settled, prefix="settle_"):
    figures = {
        f"{prefix}locked": int(settled["locked"]),
        f"{prefix}time_us": settled["settle_us"],
        f"{prefix}error_ps": settled["error_ps"],
        f"{prefix}error_max_ps": settled["error_max_ps"],
        f"{prefix}vtune_v": settled["vtune_v"],
    }
    # a run that ends outside the lock band has no settling time
    return {name: value for name, value in figures.items() if value is not None}


LATE = ["tr_late_ref_edges", "tr_late_first_error_ps", "tr_late_phase_step_ps", "tr_late_net_pulse_ps",
        "tr_late_vtune_step_mv", "tr_late_vcp_v", "tr_late_r1_node_v", "tr_late_vtune_v", "tr_late_errors"]


def model_agreement(fit, fitted_blocks, settled, on_transistors):
    """Step errors of the model against both runs, or none if a comparison cannot be made.

    A comparison that fails leaves every step_error figure unprinted, so
    that model_agreement fails alone while the lock figures still stand.
    """
    try:
        p = loopmodel.loop_parameters(fit, fitted_blocks)
        settle_pct = loopmodel.settle_comparison(p, settled["errors"], settled["vtune_start_v"])
        missing = [name for name in LATE if name not in on_transistors]
        if missing:
            raise MeasureError(f"the transistor run gave no {', '.join(missing)}")
        late = {name: on_transistors[name] for name in LATE}
        filter_start = [late["tr_late_vcp_v"], late["tr_late_r1_node_v"], late["tr_late_vtune_v"]]
        modelled = loopmodel.transistor_model(p, late["tr_late_ref_edges"],
                                              late["tr_late_first_error_ps"] * 1e-12,
                                              late["tr_late_vtune_v"], filter_start)
        measured = {name: late[name.replace("tr_", "tr_late_")] for name in
                    ("tr_phase_step_ps", "tr_net_pulse_ps", "tr_vtune_step_mv")}
        figures = loopmodel.step_errors(settle_pct, modelled, measured)
        figures["step_error_tr_response_pct"] = loopmodel.transistor_response(
            p, late["tr_late_errors"], late["tr_late_vtune_v"], filter_start)
    except MeasureError as error:
        print(f"note: step_error_pct not computed: {error}")
        return {}
    return {
        **figures,
        "model_pump_up_ua": p.pump_up * 1e6,
        "model_pump_down_ua": p.pump_down * 1e6,
        "model_leakage_na": p.leakage * 1e9,
        "model_reset_pulse_ps": p.reset_pulse * 1e12,
        "model_down_extra_ps": p.down_extra * 1e12,
        "model_c3_pf": p.c3 * 1e12,
        "settle_vtune_start_v": settled["vtune_start_v"],
    }


# behavioural first, then one block at a time on transistors
SWAPS = [BLOCKS, ["pfd", "cp", "bias"], ["pfd", "bias"], ["bias"], []]


class Timer:
    """Runs ngspice and keeps the wall time of each run."""

    def __init__(self):
        self.seconds = {}

    def __call__(self, deck, folder, name, pauses=False):
        start = time.monotonic()
        try:
            return spice.run(deck, folder, name, pauses)
        finally:
            self.seconds[f"{folder.name}/{name}"] = time.monotonic() - start

    def report(self, folder):
        lines = [f"{name:24s} {seconds:8.1f} s" for name, seconds in self.seconds.items()]
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        lines.append(f"{'cpu, all runs':24s} {used.ru_utime + used.ru_stime:8.1f} s")
        (folder / "run_times.txt").write_text("\n".join(lines) + "\n")
        for line in lines:
            print(f"loop: {line}", file=sys.stderr)


def fitted(c, folder, run):
    swept = oscfit.sweep(c, folder / "fit", run)
    held = oscfit.hold(c, swept, folder / "fit", run)
    return swept, {**swept, **held}


def bench(c, folder, args, run):
    figures = {}
    if args.full:
        swept, fit = fitted(c, folder, run)
        settled = settle(c, fit, folder / "settle", SETTLE_FOR_FULL, run=run)
        figures.update(settle_figures(settled))
        figures.update(settle_figures(full(c, fit, folder / "full", args.settle_us * 1e-6, run), "full_"))
    elif args.swaps:
        swept, fit = fitted(c, folder, run)
        with ThreadPoolExecutor(WORKERS) as pool:
            runs = [pool.submit(settle, c, fit, folder / f"swap{k}", args.settle_us * 1e-6, beh, run)
                    for k, beh in enumerate(SWAPS)]
            for k, future in enumerate(runs):
                figures.update(settle_figures(future.result(), f"swap{k}_"))
    else:
        # The transistor run starts from the hold fit's lock voltage and
        # first fdiv edge, and runs beside the settling run.
        ctrl = ctrl_power_mw() if c["name"] == TYPICAL else None
        swept, fit = fitted(c, folder, run)
        with ThreadPoolExecutor(WORKERS) as pool:
            on_transistors = pool.submit(transistor, c, fit, folder / "transistor", args.cycles, run)
            settled = settle(c, fit, folder / "settle", args.settle_us * 1e-6, run=run)
            fitted_blocks = loopmodel.block_runs(c, folder / "model", run)
            on_transistors = on_transistors.result()
        figures.update(settle_figures(settled))
        figures.update({name: value for name, value in on_transistors.items() if name != "tr_late_errors"})
        figures.update(macro_power(on_transistors["analog_power_mw"], ctrl))
        figures["locked"] = int(settled["locked"] and on_transistors["tr_count_ok"]
                                and on_transistors["tr_correction_ok"])
        figures.update(model_agreement(fit, fitted_blocks, settled, on_transistors))
    return {**sweep_figures(swept), **hold_figures(fit), **figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop lock bench")
    parser.add_argument("--settle-us", type=float, default=6.0)
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--swaps", action="store_true",
                        help="settling runs with the blocks swapped in one at a time")
    parser.add_argument("--full", action="store_true",
                        help="the whole loop on transistors from the lock voltage")
    args = parser.parse_args(argv)

    timer = Timer()
    try:
        c = spice.corner()
        try:
            figures = bench(c, c["folder"], args, timer)
        finally:
            timer.report(c["folder"])
        measure.print_figures(figures)
    except (SpiceError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
