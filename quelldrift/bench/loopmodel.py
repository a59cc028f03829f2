# ============================================================================
# loopmodel.py      Sampled model against the loop bench runs
# ============================================================================

import math

import numpy as np

from quelldrift import measure, spice
from quelldrift.bench import model as blocks
from quelldrift.measure import MeasureError
from quelldrift.model import (LoopParameters, ModelError, TuningCurve, agreement, simulate,
                              vtune_between)

CURVE_SPAN = (-1.0, 2.5)        # V, the behavioural oscillator is linear everywhere
BEFORE_PULSE = 0.2e-9           # vtune read this far ahead of the first pump pulse


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def block_runs(c, folder, run=spice.run):
    """Pump currents, comparator load, reset pulse and filter values at the corner."""
    run(blocks.pump_deck(c), folder, "pump")
    pump = blocks.pump_fit(measure.read_wrdata(folder / "cp_tran.txt", blocks.PUMP_COLUMNS))
    run(blocks.detector_deck(c), folder, "detector")
    detector = blocks.read_detector(folder)
    run(blocks.filter_deck(c), folder, "filter")
    values = blocks.filter_values(measure.read_ac(folder / "filter.txt", blocks.FILTER_COLUMNS))
    return {"pump": pump, "reset_pulse": detector["min_pulse_ps"] * 1e-12,
            "down_extra": down_extra(detector), "filter": values}


def down_extra(detector):
    """dn's width over up's with the detector's inputs in phase, in seconds."""
    for name in ("phase_up_ps", "phase_dn_ps"):
        if name not in detector:
            raise MeasureError(f"the detector run gave no {name}")
        finite(name, detector[name])
    return (detector["phase_dn_ps"] - detector["phase_up_ps"]) * 1e-12


def loop_parameters(fit, fitted_blocks):
    """Model parameters from the hold fit's oscillator and the block runs."""
    if fit["kvco"] <= 0:
        raise MeasureError(f"the fitted Kvco of {fit['kvco'] / 1e6:.1f} MHz/V does not rise")
    vtune = np.array(CURVE_SPAN)
    curve = TuningCurve(fit["band"], vtune, fit["f0"] + fit["kvco"] * (vtune - fit["v0"]))
    up, down, idle = blocks.pump_at(fitted_blocks["pump"], fit["v_lock"])
    vtune_capacitance = fit["cvt"] + fitted_blocks["pump"]["comparator_capacitance"]
    values = fitted_blocks["filter"]
    return LoopParameters(
        reference_frequency=blocks.FREF, divide_ratio=blocks.NDIV,
        pump_up=up, pump_down=down, leakage=idle, reset_pulse=fitted_blocks["reset_pulse"],
        down_extra=fitted_blocks["down_extra"],
        r1=values["r1"], c1=values["c1"], c2=values["c2"], r3=values["r3"],
        c3=values["c3"] + vtune_capacitance, vtune_capacitance=vtune_capacitance,
        tuning=(curve,), band=fit["band"], window=tuple(fit["window"]),
        divider_delay=fit["delay"])


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value):
        raise MeasureError(f"{name}: {value!r} is not a finite number")
    return float(value)


def percent_of(model, measured, name):
    """Difference of model and measured value in percent of the measured one."""
    model, measured = finite(name, model), finite(name, measured)
    if measured == 0:
        raise MeasureError(f"{name}: the measured value is zero, so no percentage exists")
    return 100 * abs(model - measured) / abs(measured)


def settle_start(t, vtune, ref_edges, errors):
    """vtune just before the first pump pulse of the settling run."""
    first_pulse = ref_edges[0] + min(errors[0], 0.0)
    when = first_pulse - BEFORE_PULSE
    if when < t[0]:
        raise MeasureError("the settling run starts inside its first pump pulse")
    return float(np.interp(when, t, vtune))


def settle_comparison(p, errors, vtune_start):
    """Model and settling run from the same start, largest error difference in percent of the step.

    The step is the run's first phase error, and the error of every
    reference cycle is compared, wrapped as the detector sees it.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("the settling run needs two or more finite phase errors")
    try:
        trace = simulate(p, errors.size, initial_error=float(errors[0]), vtune_start=vtune_start)
        cycles = p.period * np.arange(errors.size)
        share = agreement((cycles, trace.wrapped_error), (cycles, errors), float(errors[0]),
                          (0.0, cycles[-1]))
    except ModelError as error:
        raise MeasureError(f"settling comparison: {error}") from None
    return 100 * share


def transistor_model(p, cycles, first_error, vtune_start, filter_start=None):
    """The model's phase step, net pulse and vtune step over the transistor run's cycles.

    cycles counts the reference edges compared. The pulses of the first
    cycles - 1 edges count, and vtune is read a quarter period ahead of the
    first and the last edge, as the transistor run does. filter_start holds
    the run's vcp, R1 node and vtune half a period ahead of the first edge.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 2:
        raise MeasureError(f"the transistor run needs two reference edges or more, not {cycles!r}")
    try:
        trace = simulate(p, int(cycles), initial_error=first_error, vtune_start=vtune_start,
                         filter_start=filter_start)
        pulses = slice(0, cycles - 1)
        net = np.sum(trace.up_width[pulses] - trace.down_width[pulses])
        ends = trace.time[[0, cycles - 1]] - p.period / 4
        vtune = vtune_between(p, trace, vtune_start, ends, filter_start=filter_start)
    except ModelError as error:
        raise MeasureError(f"transistor comparison: {error}") from None
    if not math.isfinite(net):
        raise MeasureError("transistor comparison: the model left a pulse pair open")
    slope = np.polyfit(np.arange(cycles), trace.wrapped_error, 1)[0]
    return {
        "model_phase_step_ps": float(slope) * 1e12,
        "model_net_pulse_ps": float(net) * 1e12,
        "model_vtune_step_mv": float(vtune[1] - vtune[0]) * 1e3,
    }


def transistor_response(p, errors, vtune_start, filter_start=None):
    """Model and transistor run from the same late state, largest error difference in percent of the first.

    This is the settling comparison's measure on the transistor run's
    compared edges, the first of which is the step.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("the transistor response needs two or more finite phase errors")
    if errors[0] == 0:
        raise MeasureError("the transistor response starts at zero error, so no percentage exists")
    try:
        trace = simulate(p, errors.size, initial_error=float(errors[0]), vtune_start=vtune_start,
                         filter_start=filter_start)
    except ModelError as error:
        raise MeasureError(f"transistor response: {error}") from None
    return 100 * float(np.max(np.abs(trace.wrapped_error - errors))) / abs(errors[0])


TRANSISTOR_PARTS = {
    "step_error_tr_phase_step_pct": ("model_phase_step_ps", "tr_phase_step_ps"),
    "step_error_tr_net_pulse_pct": ("model_net_pulse_ps", "tr_net_pulse_ps"),
    "step_error_tr_vtune_step_pct": ("model_vtune_step_mv", "tr_vtune_step_mv"),
}


def step_errors(settle_pct, modelled, measured):
    """Each part in percent, the largest of each run, and the largest of all."""
    figures = dict(modelled)
    for name, (model_name, measured_name) in TRANSISTOR_PARTS.items():
        if model_name not in modelled or measured_name not in measured:
            raise MeasureError(f"{name}: no {model_name if model_name not in modelled else measured_name}")
        figures[name] = percent_of(modelled[model_name], measured[measured_name], name)
    settle_pct = finite("step_error_settle_pct", settle_pct)
    figures["step_error_settle_pct"] = settle_pct
    figures["step_error_transistor_pct"] = max(figures[name] for name in TRANSISTOR_PARTS)
    figures["step_error_pct"] = max(settle_pct, figures["step_error_transistor_pct"])
    return figures
