# ============================================================================
# test_bench_loopmodel.py      Model agreement figures of the loop bench
# ============================================================================

import numpy as np
import pytest

from quelldrift.bench import loop, loopmodel
from quelldrift.measure import MeasureError
from quelldrift.model import LoopParameters, simulate, vtune_between

VLOCK = 0.6


def fit(offset=0.0, kvco=150e6):
    """Hold fit whose oscillator runs offset (Hz) above 5 GHz at VLOCK."""
    return {"band": 16, "window": (0.35, 0.85), "f0": 5e9 + offset, "kvco": kvco, "v0": VLOCK,
            "cvt": 300e-15, "delay": 500e-12, "v_lock": VLOCK}


def fitted_blocks(pump=100e-6, r1=13e3, r3=2.7e3):
    return {
        "pump": {"vcp": np.array([0.35, 0.6, 0.85]), "up": np.array([90e-6, pump, 110e-6]),
                 "down": np.full(3, pump), "idle": np.zeros(3), "comparator_capacitance": 8e-15},
        "reset_pulse": 210e-12,
        "down_extra": 0.0,
        "filter": {"r1": r1, "c1": 56e-12, "c2": 1.5e-12, "r3": r3, "c3": 1.07e-12},
    }


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_parameters_from_fit_and_blocks():
    p = loopmodel.loop_parameters(fit(), fitted_blocks())
    assert p.pump_up == pytest.approx(100e-6)
    assert p.vtune_capacitance == pytest.approx(308e-15)
    assert p.c3 == pytest.approx(1.378e-12)
    assert p.divider_delay == pytest.approx(500e-12)
    assert p.curve.frequency_at(0.7) == pytest.approx(5e9 + 15e6)
    assert p.lock_vtune() == pytest.approx(VLOCK)


def test_parameters_with_falling_kvco_fail():
    with pytest.raises(MeasureError, match="does not rise"):
        loopmodel.loop_parameters(fit(kvco=-10e6), fitted_blocks())


def test_parameters_without_filter_value_fail():
    blocks = fitted_blocks()
    del blocks["filter"]["r3"]
    with pytest.raises(KeyError):
        loopmodel.loop_parameters(fit(), blocks)


# ----------------------------------------------------------------------------
# Percentages and the largest part
# ----------------------------------------------------------------------------

def test_percent_known_answers():
    assert loopmodel.percent_of(3.0, 2.0, "x") == pytest.approx(50)
    assert loopmodel.percent_of(1.0, 2.0, "x") == pytest.approx(50)
    assert loopmodel.percent_of(4.0, 2.0, "x") == pytest.approx(100)
    assert loopmodel.percent_of(-2.0, 2.0, "x") == pytest.approx(200)
    assert loopmodel.percent_of(-2.0, -2.2, "x") == pytest.approx(100 * 0.2 / 2.2)


@pytest.mark.parametrize("model, measured", [(1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf")),
                                             ("1.0", 1.0), (True, 1.0), (None, 1.0)])
def test_percent_of_bad_values_fails(model, measured):
    with pytest.raises(MeasureError, match="tr_x"):
        loopmodel.percent_of(model, measured, "tr_x")


MEASURED = {"tr_phase_step_ps": 2.0, "tr_net_pulse_ps": -800.0, "tr_vtune_step_mv": -10.0}


def modelled(phase=2.0, pulse=-800.0, vtune=-10.0):
    return {"model_phase_step_ps": phase, "model_net_pulse_ps": pulse, "model_vtune_step_mv": vtune}


def test_step_errors_parts_and_largest():
    figures = loopmodel.step_errors(3.0, modelled(phase=2.2, pulse=-600.0, vtune=-11.0), MEASURED)
    assert figures["step_error_tr_phase_step_pct"] == pytest.approx(10)
    assert figures["step_error_tr_net_pulse_pct"] == pytest.approx(25)
    assert figures["step_error_tr_vtune_step_pct"] == pytest.approx(10)
    assert figures["step_error_transistor_pct"] == pytest.approx(25)
    assert figures["step_error_settle_pct"] == pytest.approx(3)
    assert figures["step_error_pct"] == pytest.approx(25)
    assert figures["model_net_pulse_ps"] == -600.0


@pytest.mark.parametrize("part, values", [
    ("step_error_tr_phase_step_pct", modelled(phase=3.0, pulse=-880.0, vtune=-10.5)),
    ("step_error_tr_net_pulse_pct", modelled(phase=2.1, pulse=-1200.0, vtune=-10.5)),
    ("step_error_tr_vtune_step_pct", modelled(phase=2.1, pulse=-880.0, vtune=-5.0)),
])
def test_step_errors_largest_part_in_each_place(part, values):
    figures = loopmodel.step_errors(1.0, values, MEASURED)
    assert figures["step_error_transistor_pct"] == figures[part] >= 50


def test_step_errors_largest_run_in_both_orders():
    transistor_larger = loopmodel.step_errors(12.0, modelled(phase=3.0), MEASURED)
    assert transistor_larger["step_error_pct"] == pytest.approx(50)
    settle_larger = loopmodel.step_errors(70.0, modelled(phase=3.0), MEASURED)
    assert settle_larger["step_error_pct"] == pytest.approx(70)


def test_step_errors_swapped_sign_is_large():
    figures = loopmodel.step_errors(1.0, modelled(vtune=10.0), MEASURED)
    assert figures["step_error_pct"] == pytest.approx(200)


def test_step_errors_missing_figure_fails():
    values = modelled()
    del values["model_net_pulse_ps"]
    with pytest.raises(MeasureError, match="model_net_pulse_ps"):
        loopmodel.step_errors(1.0, values, MEASURED)
    with pytest.raises(MeasureError, match="tr_vtune_step_mv"):
        loopmodel.step_errors(1.0, modelled(), {"tr_phase_step_ps": 2.0, "tr_net_pulse_ps": -800.0})
    with pytest.raises(MeasureError, match="step_error_settle_pct"):
        loopmodel.step_errors(float("nan"), modelled(), MEASURED)


# ----------------------------------------------------------------------------
# Model against the transistor run
# ----------------------------------------------------------------------------

def test_transistor_model_open_loop_known_answer():
    # Kvco of 1 Hz/V leaves the oscillator 1 MHz fast, so fdiv gains 32 * 1 MHz / (5 GHz)^2
    # = 1.28 ps a cycle. Fast filter poles settle within the quarter period, so vtune moves
    # by the net charge over C1 + C2 + C3.
    p = loopmodel.loop_parameters(fit(offset=1e6, kvco=1.0), fitted_blocks(r1=10.0, r3=10.0))
    figures = loopmodel.transistor_model(p, 11, -50e-12, VLOCK)
    assert figures["model_phase_step_ps"] == pytest.approx(-1.28, rel=2e-3)
    net = 10 * -50.0 - 1.28 * 45
    assert figures["model_net_pulse_ps"] == pytest.approx(net, rel=2e-3)
    capacitance = 56e-12 + 1.5e-12 + 1.378e-12
    assert figures["model_vtune_step_mv"] == pytest.approx(100e-6 * net * 1e-12 / capacitance * 1e3, rel=5e-3)


def test_transistor_model_early_and_late_are_signed():
    p = loopmodel.loop_parameters(fit(), fitted_blocks())
    early = loopmodel.transistor_model(p, 11, -60e-12, VLOCK)
    late = loopmodel.transistor_model(p, 11, 60e-12, VLOCK)
    assert early["model_net_pulse_ps"] < -400 and late["model_net_pulse_ps"] > 400
    assert early["model_vtune_step_mv"] < 0 < late["model_vtune_step_mv"]
    assert early["model_phase_step_ps"] > 0 > late["model_phase_step_ps"]


def test_transistor_model_bad_input_fails():
    p = loopmodel.loop_parameters(fit(), fitted_blocks())
    with pytest.raises(MeasureError, match="two reference edges"):
        loopmodel.transistor_model(p, 1, -60e-12, VLOCK)
    with pytest.raises(MeasureError, match="two reference edges"):
        loopmodel.transistor_model(p, 11.0, -60e-12, VLOCK)
    with pytest.raises(MeasureError, match="initial_error"):
        loopmodel.transistor_model(p, 11, 4e-9, VLOCK)


def test_vtune_between_matches_the_kernel():
    p = LoopParameters(leakage=2e-9)
    trace = simulate(p, 30, initial_error=-300e-12, vtune_start=0.62)
    values = vtune_between(p, trace, 0.62, trace.time[:-1])
    assert np.max(np.abs(values - trace.vtune[:-1])) < 1e-9


# ----------------------------------------------------------------------------
# Model against the settling run
# ----------------------------------------------------------------------------

def settled_errors(p, cycles=200, first=-1e-9, vtune=0.55):
    return simulate(p, cycles, initial_error=first, vtune_start=vtune).wrapped_error


def test_settle_comparison_known_answers():
    p = loopmodel.loop_parameters(fit(), fitted_blocks())
    errors = settled_errors(p)

    # the first dn pulse moves vtune before the first error is sampled, 0.3 ps here
    assert loopmodel.settle_comparison(p, errors, 0.55) == pytest.approx(0, abs=0.05)

    bumped = errors.copy()
    bumped[40] += 10e-12
    assert loopmodel.settle_comparison(p, bumped, 0.55) == pytest.approx(1.0, abs=0.05)

    doubled = errors.copy()
    doubled[1:] *= 2
    assert loopmodel.settle_comparison(p, doubled, 0.55) > 80


def test_settle_comparison_other_start_differs():
    p = loopmodel.loop_parameters(fit(), fitted_blocks())
    assert loopmodel.settle_comparison(p, settled_errors(p), 0.60) > 20


def test_settle_comparison_bad_input_fails():
    p = loopmodel.loop_parameters(fit(), fitted_blocks())
    errors = settled_errors(p)
    with pytest.raises(MeasureError, match="two or more"):
        loopmodel.settle_comparison(p, errors[:1], 0.55)
    garbled = errors.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        loopmodel.settle_comparison(p, garbled, 0.55)
    with pytest.raises(MeasureError, match="settling comparison"):
        loopmodel.settle_comparison(p, errors, float("nan"))


def test_transistor_response_known_answers():
    p = loopmodel.loop_parameters(fit(), fitted_blocks())
    start = [VLOCK + 0.02, VLOCK + 0.01, VLOCK]
    errors = simulate(p, 8, initial_error=-60e-12, vtune_start=VLOCK, filter_start=start).wrapped_error

    # the model's first sampled error lies 0.4 ps from its start, as in the settling comparison
    assert loopmodel.transistor_response(p, errors, VLOCK, start) == pytest.approx(0, abs=1)
    bumped = errors.copy()
    bumped[5] += 6e-12
    assert loopmodel.transistor_response(p, bumped, VLOCK, start) == pytest.approx(10, abs=1)
    drifting = errors + 1.5e-12 * np.arange(8)
    assert loopmodel.transistor_response(p, drifting, VLOCK, start) == pytest.approx(17.5, abs=1)


def test_transistor_response_bad_input_fails():
    p = loopmodel.loop_parameters(fit(), fitted_blocks())
    with pytest.raises(MeasureError, match="two or more"):
        loopmodel.transistor_response(p, [-60e-12], VLOCK)
    with pytest.raises(MeasureError, match="finite"):
        loopmodel.transistor_response(p, [-60e-12, np.nan, -50e-12], VLOCK)
    with pytest.raises(MeasureError, match="zero error"):
        loopmodel.transistor_response(p, [0.0, -1e-12], VLOCK)


def test_settle_start_before_first_pulse():
    t = np.linspace(0, 10e-9, 1001)
    vtune = 0.5 + 0.01 * t / 1e-9
    assert loopmodel.settle_start(t, vtune, [3e-9], [-1e-9]) == pytest.approx(0.518)
    assert loopmodel.settle_start(t, vtune, [3e-9], [0.4e-9]) == pytest.approx(0.528)
    with pytest.raises(MeasureError, match="inside its first pump pulse"):
        loopmodel.settle_start(t, vtune, [0.5e-9], [-0.4e-9])


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def bench_inputs():
    p = loopmodel.loop_parameters(fit(), fitted_blocks())
    settled = {"errors": settled_errors(p), "vtune_start_v": 0.55}
    start = [VLOCK + 0.02, VLOCK + 0.01, VLOCK]
    late = loopmodel.transistor_model(p, 8, -60e-12, VLOCK, start)
    errors = simulate(p, 8, initial_error=-60e-12, vtune_start=VLOCK, filter_start=start).wrapped_error
    on_transistors = {"tr_late_ref_edges": 8, "tr_late_first_error_ps": -60.0, "tr_late_errors": errors,
                      "tr_late_vcp_v": start[0],
                      "tr_late_r1_node_v": start[1], "tr_late_vtune_v": start[2],
                      **{name.replace("model_", "tr_late_"): value for name, value in late.items()}}
    return settled, on_transistors


def test_bench_figures_name_their_runs():
    settled, on_transistors = bench_inputs()
    on_transistors["tr_late_net_pulse_ps"] *= 1.3
    figures = loop.model_agreement(fit(), fitted_blocks(), settled, on_transistors)
    assert figures["step_error_settle_pct"] == pytest.approx(0, abs=0.05)
    assert figures["step_error_tr_phase_step_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["step_error_tr_vtune_step_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["step_error_tr_net_pulse_pct"] == pytest.approx(100 * 0.3 / 1.3)
    assert figures["step_error_pct"] == figures["step_error_transistor_pct"] \
        == figures["step_error_tr_net_pulse_pct"]
    assert figures["model_pump_up_ua"] == pytest.approx(100)
    assert figures["step_error_tr_response_pct"] == pytest.approx(0, abs=1)


def test_bench_figures_left_out_when_a_comparison_fails(capsys):
    settled, on_transistors = bench_inputs()
    on_transistors["tr_late_vtune_step_mv"] = 0.0
    assert loop.model_agreement(fit(), fitted_blocks(), settled, on_transistors) == {}
    assert "step_error_pct not computed" in capsys.readouterr().out


def test_bench_figures_compare_from_the_late_state():
    # the same measured window against a model started from rest at vtune differs
    settled, on_transistors = bench_inputs()
    on_transistors["tr_late_vcp_v"] = on_transistors["tr_late_r1_node_v"] = VLOCK
    figures = loop.model_agreement(fit(), fitted_blocks(), settled, on_transistors)
    assert figures["step_error_tr_vtune_step_pct"] > 20


def test_bench_figures_without_late_window_fail(capsys):
    settled, on_transistors = bench_inputs()
    del on_transistors["tr_late_r1_node_v"]
    assert loop.model_agreement(fit(), fitted_blocks(), settled, on_transistors) == {}
    assert "gave no tr_late_r1_node_v" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Separate dn width
# ----------------------------------------------------------------------------

def test_down_extra_from_the_detector_run():
    assert loopmodel.down_extra({"phase_up_ps": 210.0, "phase_dn_ps": 228.0}) == pytest.approx(18e-12)
    assert loopmodel.down_extra({"phase_up_ps": 228.0, "phase_dn_ps": 210.0}) == pytest.approx(-18e-12)


@pytest.mark.parametrize("detector", [{"phase_up_ps": 210.0}, {"phase_dn_ps": 228.0},
                                      {"phase_up_ps": 210.0, "phase_dn_ps": float("nan")}])
def test_down_extra_bad_detector_run_fails(detector):
    with pytest.raises(MeasureError, match="phase_"):
        loopmodel.down_extra(detector)


def test_parameters_carry_down_extra():
    blocks = fitted_blocks()
    blocks["down_extra"] = 18e-12
    assert loopmodel.loop_parameters(fit(), blocks).down_extra == pytest.approx(18e-12)
    del blocks["down_extra"]
    with pytest.raises(KeyError):
        loopmodel.loop_parameters(fit(), blocks)


def test_transistor_model_down_extra_widens_dn():
    # Open loop, so every cycle's dn gains exactly down_extra on up.
    blocks = fitted_blocks(r1=10.0, r3=10.0)
    p = loopmodel.loop_parameters(fit(offset=1e6, kvco=1.0), blocks)
    base = loopmodel.transistor_model(p, 11, -50e-12, VLOCK)["model_net_pulse_ps"]
    for extra in (30e-12, 60e-12, -30e-12):
        blocks["down_extra"] = extra
        p = loopmodel.loop_parameters(fit(offset=1e6, kvco=1.0), blocks)
        net = loopmodel.transistor_model(p, 11, -50e-12, VLOCK)["model_net_pulse_ps"]
        assert net - base == pytest.approx(-10 * extra * 1e12, rel=1e-3)
