# ============================================================================
# test_model.py      Sampled loop model against hand figures
# ============================================================================

import dataclasses
import math

import numpy as np
import pytest

from quelldrift.loopdesign import Loop
from quelldrift.model import (LoopParameters, ModelError, NoiseSources, Spectrum, TuningCurve,
                              agreement, bandwidth_extremes, bandwidth_hz, crossover_hz,
                              frequency_shift, frequency_step, integrated_rms, jitter_ps,
                              linear_phase_step, linear_response, local_slopes, lock_transient,
                              open_loop, open_loop_delayed, oscillator_phase_from_isf, vtune_between,
                              output_timing_densities, phase_margin_deg, phase_noise_dbc, phase_step,
                              settling_time, simulate, spur_dbc, worst_phase_margin)
from quelldrift.model.linear import filter_state_space

DESIGN = LoopParameters()
KVCO = 150e6
STEP = 100e-12


def quadratic_curve(band, f_mid, slope_mid=150e6, curvature=-150e6):
    """f = f_mid + slope (v - 0.6) + curvature (v - 0.6)^2, on 11 points."""
    vtune = np.linspace(0.3, 0.9, 11)
    x = vtune - 0.6
    return TuningCurve(band, vtune, f_mid + slope_mid * x + curvature * x ** 2)


def replace(**changes):
    return dataclasses.replace(DESIGN, **changes)


# ----------------------------------------------------------------------------
# Linear loop
# ----------------------------------------------------------------------------

def test_design_values():
    assert crossover_hz(DESIGN, KVCO) == pytest.approx(0.92e6, rel=0.02)
    assert bandwidth_hz(DESIGN, KVCO) == pytest.approx(1.44e6, rel=0.03)
    assert phase_margin_deg(DESIGN, KVCO) == pytest.approx(62.0, rel=0.03)


def test_plan_figures_carry_half_period_delay():
    gain = open_loop_delayed
    assert crossover_hz(DESIGN, KVCO, gain) == pytest.approx(0.92e6, rel=0.005)
    assert bandwidth_hz(DESIGN, KVCO, gain) == pytest.approx(1.44e6, rel=0.005)
    assert phase_margin_deg(DESIGN, KVCO, gain) == pytest.approx(62.0, abs=0.4)
    assert phase_margin_deg(DESIGN, KVCO) - phase_margin_deg(DESIGN, KVCO, gain) \
        == pytest.approx(180 * crossover_hz(DESIGN, KVCO) * DESIGN.period, rel=0.1)


def test_state_space_matches_filter_impedance():
    a, inputs = filter_state_space(DESIGN)
    frequency = np.array([1e4, 3e5, 4e6, 80e6])
    loop = Loop()
    for f, expected in zip(frequency, loop.impedance(frequency)):
        response = np.linalg.solve(2j * np.pi * f * np.eye(3) - a, inputs[:, 0])[2]
        assert response == pytest.approx(expected, rel=1e-9)


def test_sampled_gain_follows_continuous_below_fref():
    frequency = np.array([1e5, 1e6, 5e6])
    assert open_loop(DESIGN, frequency, KVCO) == pytest.approx(Loop().open_loop(frequency), rel=0.01)


def test_divider_delay_costs_its_phase():
    delay = 1e-9
    crossover = crossover_hz(DESIGN, KVCO)
    lost = phase_margin_deg(DESIGN, KVCO) - phase_margin_deg(replace(divider_delay=delay), KVCO)
    assert lost == pytest.approx(360 * crossover * delay, rel=0.05)


def test_gain_doubles_crossover_moves():
    assert crossover_hz(replace(pump_up=200e-6, pump_down=200e-6), KVCO) \
        == pytest.approx(crossover_hz(DESIGN, 2 * KVCO), rel=1e-6)
    assert crossover_hz(DESIGN, 2 * KVCO) > 1.6 * crossover_hz(DESIGN, KVCO)


def test_measured_vtune_capacitance_joins_c3():
    fitted = DESIGN.with_vtune_capacitance(0.9e-12)
    assert fitted.c3 == pytest.approx(1.5e-12 - 0.428e-12 + 0.9e-12)
    assert phase_margin_deg(fitted, KVCO) < phase_margin_deg(DESIGN, KVCO) - 1


# ----------------------------------------------------------------------------
# Extremes over the local slope
# ----------------------------------------------------------------------------

def test_bandwidth_extremes_in_both_orders():
    slow, fast = bandwidth_hz(DESIGN, 100e6), bandwidth_hz(DESIGN, 200e6)
    assert slow < fast
    assert bandwidth_extremes(DESIGN, [100e6, 200e6]) == (slow, fast)
    assert bandwidth_extremes(DESIGN, [200e6, 100e6]) == (slow, fast)


def test_worst_margin_in_both_orders():
    low_gain = phase_margin_deg(DESIGN, 40e6)
    assert low_gain < phase_margin_deg(DESIGN, 150e6) - 5
    assert worst_phase_margin(DESIGN, [40e6, 150e6]) == low_gain
    assert worst_phase_margin(DESIGN, [150e6, 40e6]) == low_gain


def test_local_slopes_only_bands_reaching_target():
    reaching = quadratic_curve(16, 5.0e9)
    beyond = quadratic_curve(17, 5.3e9, slope_mid=400e6)
    p = replace(tuning=(beyond, reaching), window=(0.35, 0.85))
    slopes = local_slopes(p)
    assert slopes.min() == pytest.approx(150e6 - 2 * 150e6 * 0.25, rel=0.01)
    assert slopes.max() == pytest.approx(150e6 + 2 * 150e6 * 0.25, rel=0.01)


# ----------------------------------------------------------------------------
# Sampled time-domain loop
# ----------------------------------------------------------------------------

def test_phase_step_settles_in_plan_time():
    step = phase_step(DESIGN, STEP, cycles=800)
    assert step.error[0] == pytest.approx(-STEP, rel=1e-3)
    assert step.vtune[1] < step.vtune[0]
    assert settling_time(step.time, step.error, STEP) == pytest.approx(2.2e-6, rel=0.05)


@pytest.mark.parametrize("curved, size, limit", [
    (False, STEP, 0.001),
    (False, 1e-9, 0.005),
    (True, 10e-12, 0.002),
])
def test_time_domain_follows_linear(curved, size, limit):
    # On the curved table a large step moves vtune far enough to change Kvco, so
    # only a small step follows the linear loop at the local slope.
    tuning = (quadratic_curve(16, 5e9),) if curved else DESIGN.tuning
    p = replace(divider_delay=300e-12, tuning=tuning)
    step = phase_step(p, size, cycles=800)
    time, error = linear_phase_step(p, p.kvco_at_lock(), size, cycles=800)
    share = agreement((step.time, step.error), (time, error), size, (0.0, 4e-6))
    assert share < limit


def test_frequency_step_tracks_reference():
    # A faster reference brings its edges early, so fdiv lags and UP leads.
    step = 100e3
    trace = frequency_step(DESIGN, step, cycles=1600)
    assert trace.error.max() > 50e-12
    assert trace.error.min() > -1e-15
    assert trace.frequency[-1] == pytest.approx(32 * (DESIGN.reference_frequency + step), abs=1.0)

    time, error = linear_response(DESIGN, KVCO, frequency_shift(DESIGN, step, trace.time.size))
    assert agreement((trace.time, trace.error), (time, error), error.max(), (0.0, 8e-6)) < 0.001


def test_lock_transient_from_frequency_error():
    p = replace(tuning=(quadratic_curve(16, 5e9),))
    trace = lock_transient(p, -9e6, cycles=1500)
    assert trace.frequency[0] == pytest.approx(5e9 - 9e6, abs=1e3)
    assert trace.vtune[20] > trace.vtune[0]
    assert abs(trace.error[-1]) < 1e-14
    assert trace.vtune[-1] == pytest.approx(p.lock_vtune(), abs=1e-5)


def test_fast_start_slips_then_locks():
    # A tenth of the pump current cannot pull 60 MHz in before fdiv gains whole periods.
    p = replace(pump_up=10e-6, pump_down=10e-6)
    trace = lock_transient(p, 60e6, cycles=6000)
    assert trace.slips[-1] < 0
    assert np.all(trace.slips[:40] == 0)
    assert abs(trace.wrapped_error[-1]) < 1e-12
    assert trace.frequency[-1] == pytest.approx(5e9, abs=1e4)


def test_initial_error_is_first_sample():
    trace = simulate(DESIGN, 4, initial_error=-250e-12)
    assert trace.error[0] == pytest.approx(-250e-12, rel=1e-6)
    assert trace.down_offset[0] == pytest.approx(-250e-12, rel=1e-6)
    assert trace.down_width[0] == pytest.approx(250e-12 + DESIGN.reset_pulse, rel=1e-6)


# ----------------------------------------------------------------------------
# Spur
# ----------------------------------------------------------------------------

def impedance_at_fref():
    return abs(Loop().impedance(DESIGN.reference_frequency))


def test_matched_pump_gives_no_spur():
    assert spur_dbc(DESIGN) < -200


def test_mismatch_spur_by_hand():
    # Both pulses carry the same charge Q, and their centres sit e/2 apart, so the
    # ripple current at fref is 2 Q w (e/2) / T.
    up, down, reset = 100e-6, 105e-6, DESIGN.reset_pulse
    offset = (down - up) * reset / up
    charge = up * (reset + offset)
    omega = 2 * math.pi * DESIGN.reference_frequency
    current = 2 * charge * omega * (offset / 2) / DESIGN.period
    expected = 20 * math.log10(KVCO * current * impedance_at_fref() / (2 * DESIGN.reference_frequency))

    p = replace(pump_up=up, pump_down=down)
    assert simulate(p, 3000).down_offset[-1] == pytest.approx(offset, rel=1e-3)
    assert spur_dbc(p) == pytest.approx(expected, abs=0.1)


def test_leakage_spur_by_hand():
    # The pulse that cancels the leakage charge is short, so the ripple current at
    # fref is twice the leakage.
    leakage = 20e-9
    expected = 20 * math.log10(KVCO * 2 * leakage * impedance_at_fref()
                               / (2 * DESIGN.reference_frequency))
    assert spur_dbc(replace(leakage=leakage)) == pytest.approx(expected, abs=0.1)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def silent_sources(**sources):
    zero = Spectrum.flat(0.0)
    fields = dict(pump_current=zero, detector_timing=zero, divider_timing=zero, oscillator_phase=zero)
    fields.update(sources)
    return NoiseSources(**fields)


def test_flat_density_integrates_to_known_rms():
    density = 4e-30
    assert integrated_rms(Spectrum.flat(density)) == pytest.approx(math.sqrt(density * (40e6 - 10e3)),
                                                                  rel=1e-9)


def test_sources_shaped_by_loop():
    p = replace(noise=silent_sources(detector_timing=Spectrum.flat(1e-30),
                                     oscillator_phase=Spectrum.flat(1e-12)))
    low, high = output_timing_densities(p, [10e3, 40e6])["detector"]
    assert low == pytest.approx(1e-30, rel=0.01)
    assert high < 1e-3 * 1e-30

    low, high = output_timing_densities(p, [10e3, 40e6])["oscillator"]
    assert high == pytest.approx(1e-12 / (2 * math.pi * 5e9) ** 2, rel=0.02)
    assert low < 1e-3 * high


def test_phase_noise_by_source_known_answers():
    # 1 pA/sqrt(Hz) on the pump inside the loop: (6.4 ns / 100 uA)^2 of timing, -130.9 dBc/Hz
    p = replace(noise=silent_sources(pump_current=Spectrum.flat(1e-24),
                                     oscillator_phase=Spectrum.flat(1e-12)))
    inside, outside = 10e3, 40e6
    noise = phase_noise_dbc(p, np.array([inside, outside]))
    pump = 0.5 * (2 * math.pi * 5e9 * 6.4e-9 / 100e-6) ** 2 * 1e-24
    assert noise["pump"][0] == pytest.approx(10 * math.log10(pump), abs=0.1)
    assert noise["oscillator"][1] == pytest.approx(10 * math.log10(0.5e-12), abs=0.2)
    assert noise["oscillator"][0] < noise["oscillator"][1] - 30
    assert noise["detector"][0] == -math.inf
    total = 10 * np.log10(sum(10 ** (noise[name] / 10) for name in ("pump", "r1", "r3", "oscillator")))
    assert noise["total"] == pytest.approx(total, abs=1e-9)


def test_oscillator_phase_from_isf_by_hand():
    # L = 0.25 x 1e-22 / (2 x 1e-24 x (2 pi 1e6)^2) = 3.17e-13 /Hz, -125.0 dBc/Hz at 1 MHz
    white = oscillator_phase_from_isf(0.5, 0.0, 1e-22, 1e6, 1e-12)
    assert 10 * math.log10(white(1e6) / 2) == pytest.approx(-125.0, abs=0.05)

    # isf_dc of 0.1 puts the 1/f^3 corner at 1 MHz x 0.04
    spectrum = oscillator_phase_from_isf(0.5, 0.1, 1e-22, 1e6, 1e-12)
    assert spectrum(10e3) / white(10e3) == pytest.approx(1 + 40e3 / 10e3, rel=1e-3)
    with pytest.raises(ModelError, match="charge_max must be positive"):
        oscillator_phase_from_isf(0.5, 0.1, 1e-22, 1e6, 0.0)


def test_resistor_noise_scales_with_temperature():
    cold = jitter_ps(replace(noise=silent_sources(temperature=150.0)))
    hot = jitter_ps(replace(noise=silent_sources(temperature=600.0)))
    assert hot == pytest.approx(2 * cold, rel=1e-6)
    assert 0.05 < jitter_ps(replace(noise=silent_sources())) < 0.15


# ----------------------------------------------------------------------------
# Agreement and settling
# ----------------------------------------------------------------------------

def test_agreement_of_two_decays_in_both_orders():
    time = np.linspace(0, 5e-6, 2001)
    fast, slow = np.exp(-time / 0.5e-6), np.exp(-time / 1e-6)
    peak = math.log(2) * 1e-6
    expected = math.exp(-peak / 1e-6) - math.exp(-peak / 0.5e-6)
    assert agreement((time, fast), (time, slow), 1.0, (0, 5e-6)) == pytest.approx(expected, rel=1e-4)
    assert agreement((time, slow), (time, fast), -1.0, (0, 5e-6)) == pytest.approx(expected, rel=1e-4)


def test_settling_time_of_known_decay():
    time = np.linspace(0, 10e-6, 100001)
    assert settling_time(time, np.exp(-time / 1e-6), 1.0) == pytest.approx(math.log(100) * 1e-6, rel=1e-4)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    (dict(c1=-56e-12), "c1 must be positive"),
    (dict(r1=math.nan), "r1 is not finite"),
    (dict(pump_up=None), "pump_up must be a number"),
    (dict(tuning=()), "no tuning curve"),
    (dict(band=3), "no tuning curve for band 3"),
    (dict(vtune_capacitance=2e-12), "cannot exceed"),
    (dict(reset_pulse=4e-9), "half a reference period"),
    (dict(divide_ratio=32.5), "divide_ratio"),
    (dict(window=(0.85, 0.35)), "window must be"),
    (dict(leakage=math.inf), "leakage is not finite"),
])
def test_garbled_parameters_fail(changes, message):
    with pytest.raises(ModelError, match=message):
        replace(**changes)


@pytest.mark.parametrize("vtune, frequency, message", [
    ([], [], "empty table"),
    ([0.3, 0.6], [5e9], "abscissae against"),
    ([0.3, math.nan], [4.9e9, 5e9], "not finite"),
    ([0.3, "0.6 V"], [4.9e9, 5e9], "not a number"),
    ([0.6, 0.3], [4.9e9, 5e9], "rise strictly"),
    ([0.3, 0.6], [5e9, 4.9e9], "frequency must rise"),
])
def test_garbled_tuning_curve_fails(vtune, frequency, message):
    with pytest.raises(ModelError, match=message):
        TuningCurve(16, vtune, frequency)


def test_spur_refuses_unsettled_run():
    with pytest.raises(ModelError, match="still moving"):
        spur_dbc(replace(pump_down=105e-6), cycles=200)


def test_missing_inputs_fail():
    with pytest.raises(ModelError, match="no noise sources"):
        jitter_ps(DESIGN)
    with pytest.raises(ModelError, match="cannot reach"):
        replace(tuning=(quadratic_curve(16, 6e9),)).lock_vtune()
    with pytest.raises(ModelError, match="no band reaches"):
        local_slopes(replace(tuning=(quadratic_curve(16, 6e9),)))
    with pytest.raises(ModelError, match="no local slope"):
        bandwidth_extremes(DESIGN, [])
    with pytest.raises(ModelError, match="positive and finite"):
        worst_phase_margin(DESIGN, [150e6, math.nan])
    with pytest.raises(ModelError, match="abscissae against"):
        agreement(([0, 1], [0, 1, 2]), ([0, 1], [0, 1]), 1.0, (0, 1))
    with pytest.raises(ModelError, match="does not cover"):
        agreement(([0, 1], [0, 1]), ([0, 2], [0, 1]), 1.0, (0, 1.5))
    with pytest.raises(ModelError, match="in order"):
        simulate(DESIGN, 3, reference_shift=[0.0, -7e-9, -7e-9])
    with pytest.raises(ModelError, match="not settled"):
        settling_time([0, 1, 2], [1, 1, 1], 1.0)


# ----------------------------------------------------------------------------
# Separate dn width and a filter started off rest
# ----------------------------------------------------------------------------

def test_down_extra_default_leaves_the_run_alone():
    plain = simulate(LoopParameters(), 40, initial_error=-200e-12, vtune_start=0.6)
    zero = simulate(LoopParameters(down_extra=0.0), 40, initial_error=-200e-12, vtune_start=0.6)
    assert np.array_equal(plain.error, zero.error)
    assert np.array_equal(plain.down_width, zero.down_width)


def test_down_extra_widens_one_output():
    for extra in (25e-12, 50e-12, -25e-12):
        trace = simulate(LoopParameters(down_extra=extra), 3, initial_error=-100e-12, vtune_start=0.6)
        up, down = trace.up_width[0], trace.down_width[0]
        # fdiv 100 ps early, so dn leads by that and then outlasts up by the extra
        assert down - up == pytest.approx(100e-12 + extra, abs=0.5e-12)
        assert up == pytest.approx(210e-12 + max(-extra, 0.0), abs=0.5e-12)


@pytest.mark.parametrize("extra", [float("nan"), 3.1e-9, "30p"])
def test_down_extra_bad_values_fail(extra):
    with pytest.raises(ModelError, match="down_extra"):
        LoopParameters(down_extra=extra)


def test_filter_start_at_rest_matches_vtune_start():
    p = LoopParameters()
    rest = simulate(p, 30, initial_error=-300e-12, vtune_start=0.62)
    nodes = simulate(p, 30, initial_error=-300e-12, vtune_start=0.62, filter_start=[0.62, 0.62, 0.62])
    assert np.allclose(rest.error, nodes.error, rtol=0, atol=1e-15)


def test_filter_start_off_rest_moves_vtune():
    # vcp and the R1 node above vtune charge C3 through R3, so vtune rises with the pump off
    p = LoopParameters()
    trace = simulate(p, 3, initial_error=-1e-12, vtune_start=0.6, filter_start=[0.62, 0.62, 0.6])
    values = vtune_between(p, trace, 0.6, [trace.time[0]], filter_start=[0.62, 0.62, 0.6])
    assert 0.606 < values[0] < 0.610
    lower = vtune_between(p, trace, 0.6, [trace.time[0]], filter_start=[0.58, 0.58, 0.6])
    assert 0.590 < lower[0] < 0.594


@pytest.mark.parametrize("nodes", [[0.6, 0.6], [0.6, float("nan"), 0.6], "0.6"])
def test_filter_start_bad_values_fail(nodes):
    with pytest.raises(ModelError, match="filter_start"):
        simulate(LoopParameters(), 3, vtune_start=0.6, filter_start=nodes)
