# ============================================================================
# test_measure.py      Known-answer tests of the waveform measurements
# ============================================================================

import numpy as np
import pytest

from quelldrift import measure
from quelldrift.measure import MeasureError


def sine(freq, phase_deg=0.0, amp=1.0, offset=0.0, cycles=20, steps=200):
    t = np.linspace(0.0, cycles / freq, cycles * steps + 1)
    return t, offset + amp * np.sin(2 * np.pi * freq * t - np.radians(phase_deg))


def square(freq, duty, cycles=10, steps=1000, delay=0.0):
    t = np.linspace(0.0, cycles / freq, cycles * steps + 1)
    phase = ((t - delay) * freq) % 1.0
    return t, np.where(phase < duty, 1.0, 0.0)


def clock(freq=5e9, cycles=8, steps=2000, vdd=1.2, smooth=50):
    """Square wave with finite edges, starting low, first rise a little after zero."""
    t, v = square(freq, 0.5, cycles=cycles, steps=steps, delay=0.05 / freq)
    return t, vdd * np.convolve(v, np.ones(smooth) / smooth, mode="same")


def rising_edges(freq, count, start=0.0):
    return start + np.arange(count) / freq


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    table = measure.read_wrdata(path, ["v(a)", "v(b)"])
    assert table["time"][1] == pytest.approx(1e-9)
    assert list(table["v(b)"]) == [2.0, 4.0]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_missing_column(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1 2\n")
    with pytest.raises(MeasureError, match="no column v\\(b\\)"):
        measure.read_wrdata(path, ["v(b)"])


@pytest.mark.parametrize("body", [
    " time v(a)\n 0 1\n 1 x\n",
    " time v(a)\n 0 1\n 1\n",
    " v(a) time\n 0 1\n 1 2\n",
    " time v(a)\n 0 nan\n 1 2\n",
    "",
])
def test_read_wrdata_garbled(tmp_path, body):
    path = tmp_path / "wave.txt"
    path.write_text(body)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_crossings_rise_and_fall():
    t, v = sine(1e9, phase_deg=45.0, cycles=3)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    assert rises[:2] == pytest.approx([0.125e-9, 1.125e-9], abs=1e-14)
    assert falls[0] == pytest.approx(0.625e-9, abs=1e-14)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.0, "both")


def test_frequency_known_and_short():
    t, v = sine(5e9, offset=0.6)
    assert measure.frequency(t, v, 0.6) == pytest.approx(5e9, rel=1e-6)
    t, v = sine(5e9, cycles=2)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0)


def test_lag_sign_and_size():
    t, i = sine(5e9)
    _, q = sine(5e9, phase_deg=90.0)
    assert measure.lag_deg(t, i, q, 0.0, 0.0) == pytest.approx(90.0, abs=0.01)
    assert measure.lag_deg(t, q, i, 0.0, 0.0) == pytest.approx(-90.0, abs=0.01)
    _, late = sine(5e9, phase_deg=30.0)
    assert measure.lag_deg(t, i, late, 0.0, 0.0) == pytest.approx(30.0, abs=0.01)


def test_lag_to_a_falling_edge():
    t, i = sine(5e9)
    _, late = sine(5e9, phase_deg=30.0)
    # the falling zero crossing of late comes half a turn after its rising one
    assert measure.lag_deg(t, i, late, 0.0, 0.0, edge_b="fall") == pytest.approx(-150.0, abs=0.01)
    assert measure.lag_deg(t, i, late, 0.0, 0.0, edge_b="rise") == pytest.approx(30.0, abs=0.01)


def test_lag_near_half_turn():
    t, i = sine(5e9)
    _, opposite = sine(5e9, phase_deg=180.0)
    assert abs(measure.lag_deg(t, i, opposite, 0.0, 0.0)) == pytest.approx(180.0, abs=0.01)


def test_amplitude_window():
    t, v = sine(1e9, amp=0.63, offset=0.4)
    assert measure.amplitude(t, v) == pytest.approx(0.63, rel=1e-3)
    v = np.where(t < 5e-9, 2 * v, v)
    assert measure.amplitude(t, v, t_from=5e-9) == pytest.approx(0.63, rel=1e-3)


def test_cycle_amplitudes_follow_growth():
    t = np.linspace(0, 10e-9, 20001)
    envelope = np.where(t < 5e-9, 0.2, 0.6)
    starts, amplitudes = measure.cycle_amplitudes(t, envelope * np.sin(2 * np.pi * 1e9 * t - 0.3), 0.0)
    assert starts.size == amplitudes.size == 9
    assert amplitudes[0] == pytest.approx(0.2, rel=1e-3)
    assert amplitudes[-1] == pytest.approx(0.6, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.cycle_amplitudes(t, np.zeros_like(t), 0.0)


def test_count_edges_window():
    t, v = sine(1e9, cycles=10)
    assert measure.count_edges(t, v, 0.0, 2.5e-9, 6.5e-9) == 4
    assert measure.count_edges(t, v, 0.0, 2.5e-9, 6.5e-9, "fall") == 4


def test_next_edge_delays():
    starts = np.array([1e-9, 2e-9, 3e-9, 4e-9])
    ends = np.array([3.5e-9, 1.2e-9, 3e-9, 2.4e-9])
    assert measure.next_edge_delays(starts, ends) == pytest.approx([0.2e-9, 0.4e-9, 0.0])
    assert measure.next_edge_delays(starts, ends[::-1]) == pytest.approx([0.2e-9, 0.4e-9, 0.0])
    assert measure.next_edge_delays(starts, []).size == 0


def test_pulse_widths_of_a_square():
    t, v = square(1e9, 0.3)
    assert measure.pulse_widths(t, v, 0.5) == pytest.approx([0.3e-9] * 9, abs=2e-12)
    assert measure.pulse_widths(t, v, 0.5, t_from=4.5e-9).size == 5
    with pytest.raises(MeasureError, match="no whole pulse"):
        measure.pulse_widths(t, np.zeros_like(t), 0.5)


def test_edge_errors_sign():
    ref = np.array([0.0, 6.4e-9, 12.8e-9])
    late = ref + 1e-9
    early = ref - 0.3e-9
    assert measure.edge_errors(ref, late) == pytest.approx([1e-9] * 3)
    assert measure.edge_errors(ref, early) == pytest.approx([-0.3e-9] * 3)
    with pytest.raises(MeasureError):
        measure.edge_errors(ref, [])


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle(duty):
    t, v = square(1e9, duty)
    assert measure.duty_cycle(t, v, 0.5) == pytest.approx(duty, abs=2e-3)


@pytest.mark.parametrize("level, duty", [(0.25, 0.75), (0.75, 0.25)])
def test_duty_cycle_follows_the_level(level, duty):
    t = np.linspace(0.0, 10e-9, 10001)
    triangle = 1.0 - np.abs(((t * 1e9 + 0.5) % 1.0) * 2.0 - 1.0)
    assert measure.duty_cycle(t, triangle, level) == pytest.approx(duty, abs=1e-3)


def test_duty_cycle_from_t_from():
    t, v = square(1e9, 0.3)
    v[t < 4e-9] = np.where(((t[t < 4e-9] * 1e9) % 1.0) < 0.6, 1.0, 0.0)
    assert measure.duty_cycle(t, v, 0.5) == pytest.approx(0.4, abs=2e-3)
    assert measure.duty_cycle(t, v, 0.5, t_from=4e-9) == pytest.approx(0.3, abs=2e-3)


def test_duty_cycle_needs_whole_periods():
    t, v = square(1e9, 0.5, cycles=1)
    with pytest.raises(MeasureError, match="whole periods"):
        measure.duty_cycle(t, v, 0.5)
    with pytest.raises(MeasureError, match="whole periods"):
        measure.duty_cycle(t, np.zeros_like(t), 0.5)


def test_duty_cycle_refuses_unequal_lengths():
    t, v = square(1e9, 0.5)
    with pytest.raises(MeasureError, match="differ in length"):
        measure.duty_cycle(t, v[:-1], 0.5)


# ----------------------------------------------------------------------------
# Edge counts
# ----------------------------------------------------------------------------

def test_edges_between_counts_each_period():
    fast = rising_edges(16e9, 64, start=0.01e-9)
    slow = rising_edges(1e9, 4)
    assert list(measure.edges_between(fast, slow)) == [16, 16, 16]


def test_edges_between_in_either_order():
    fast = rising_edges(2e9, 10, start=0.1e-9)
    slow = np.array([3e-9, 0.0, 1e-9])
    assert list(measure.edges_between(fast, slow)) == [2, 4]
    assert list(measure.edges_between(fast[::-1], slow[::-1])) == [2, 4]


def test_edges_between_counts_the_opening_edge():
    slow = rising_edges(1e9, 4)
    fast = rising_edges(2e9, 6)
    assert list(measure.edges_between(fast, slow)) == [2, 2, 2]


def test_edges_between_needs_two_slow_edges():
    with pytest.raises(MeasureError, match="only 1 edges"):
        measure.edges_between(rising_edges(2e9, 10), [1e-9])


def test_steady_from_skips_a_bad_start():
    fast = rising_edges(2e9, 40, start=0.1e-9)
    slow = np.concatenate(([0.2e-9], rising_edges(1e9, 15, start=1e-9)))
    assert measure.steady_from(fast, slow, 2) == pytest.approx(1e-9)


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_steady_from_takes_the_last_bad_period(first, second):
    lengths = [first, 2, second, 2, 2, 2, 2, 2]
    slow = np.concatenate(([0.0], np.cumsum(lengths) * 0.5e-9))
    fast = np.arange(0.1e-9, slow[-1], 0.5e-9)
    assert list(measure.edges_between(fast, slow)) == lengths
    assert measure.steady_from(fast, slow, 2) == pytest.approx(slow[3])


def test_steady_from_fails_when_the_end_is_wrong():
    fast = rising_edges(3e9, 30)
    slow = rising_edges(1e9, 8)
    with pytest.raises(MeasureError, match="not steady"):
        measure.steady_from(fast, slow, 2)


# ----------------------------------------------------------------------------
# Averages
# ----------------------------------------------------------------------------

def test_integral_of_a_ramp():
    t = np.linspace(0.0, 1.0, 11)
    assert measure.integral(t, 2 * t, 0.25, 0.75) == pytest.approx(0.5)


def test_mean_over_a_step():
    t = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0])
    y = np.array([1.0, 1.0, 4.0, 4.0])
    assert measure.mean_over(t, y, 0.0, 2.0) == pytest.approx(2.5, rel=1e-6)


def test_mean_over_uneven_steps():
    t = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 10e-9])
    assert measure.mean_over(t, 2.0 * t / 1e-9, 2e-9, 6e-9) == pytest.approx(8.0)


@pytest.mark.parametrize("t0, t1", [(0.5, 1.5), (-0.5, 0.5), (0.6, 0.4)])
def test_window_outside_the_run(t0, t1):
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="outside|empty"):
        measure.integral(t, t, t0, t1)


def test_integral_refuses_unequal_lengths():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="differ in length"):
        measure.mean_over(t, t[:-1], 0.2, 0.8)


# ----------------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cap", [20e-15, -20e-15, 6e-15])
def test_input_capacitance_of_a_capacitor(cap):
    t, v = clock()
    current = cap * np.gradient(v, t)
    assert measure.input_capacitance(t, v, current, 0.6, 50e-12) == pytest.approx(cap, rel=1e-3)


def test_input_capacitance_leaves_out_falling_edges():
    t, v = clock()
    slope = np.gradient(v, t)
    current = 20e-15 * np.maximum(slope, 0.0) + 50e-15 * np.minimum(slope, 0.0)
    assert measure.input_capacitance(t, v, current, 0.6, 50e-12) == pytest.approx(20e-15, rel=1e-3)


def test_input_capacitance_from_t_from():
    t, v = clock()
    current = np.where(t < 0.8e-9, 40e-15, 20e-15) * np.gradient(v, t)
    assert measure.input_capacitance(t, v, current, 0.6, 50e-12, 0.8e-9) == pytest.approx(20e-15, rel=1e-3)


def test_input_capacitance_needs_two_edges():
    t, v = clock(cycles=1)
    with pytest.raises(MeasureError, match="whole rising edges"):
        measure.input_capacitance(t, v, 0 * t, 0.6, 50e-12)


def test_input_capacitance_window_wider_than_the_pulse():
    t, v = clock()
    with pytest.raises(MeasureError, match="no step"):
        measure.input_capacitance(t, v, np.gradient(v, t), 0.6, 120e-12)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_print_figures_refuses_nan(capsys):
    measure.print_figures({"f_ghz": 5.0})
    assert capsys.readouterr().out.strip() == "f_ghz = 5"
    with pytest.raises(MeasureError):
        measure.print_figures({"f_ghz": float("nan")})


def test_flat_name_of_inner_probe():
    assert measure.flat_name("v(xcore.xbi0.a)") == "v(xcore.xbi0_a)"
    assert measure.flat_name("v(xcore.ip)") == "v(xcore.ip)"
    assert measure.flat_name("v(ip)") == "v(ip)"
    assert measure.flat_name("i(vvdd)") == "i(vvdd)"


def test_wrdata_reads_flat_column_for_inner_probe(tmp_path):
    path = tmp_path / "flat.txt"
    path.write_text("time v(xcore.xbi0_a) v(ip)\n0 1 2\n1e-9 3 4\n")
    table = measure.read_wrdata(path, ["v(xcore.xbi0.a)", "v(ip)"])
    assert list(table["v(xcore.xbi0.a)"]) == [1.0, 3.0]
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(xcore.xbi1.a)"])
