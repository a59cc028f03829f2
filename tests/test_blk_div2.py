# ============================================================================
# test_blk_div2.py      Known-answer tests of the divider measurements
# ============================================================================

import numpy as np
import pytest

from quelldrift.bench import blk_div2
from quelldrift.measure import MeasureError


def square(freq, duty, cycles=10, steps=1000, delay=0.0):
    t = np.linspace(0.0, cycles / freq, cycles * steps + 1)
    phase = ((t - delay) * freq) % 1.0
    return t, np.where(phase < duty, 1.0, 0.0)


def rising_edges(freq, count, start=0.0):
    return start + np.arange(count) / freq


# ----------------------------------------------------------------------------
# Averages
# ----------------------------------------------------------------------------

def test_integral_of_a_ramp():
    t = np.linspace(0.0, 1.0, 11)
    assert blk_div2.integral(t, 2 * t, 0.25, 0.75) == pytest.approx(0.5)


def test_mean_over_a_step():
    t = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0])
    y = np.array([1.0, 1.0, 4.0, 4.0])
    assert blk_div2.mean_over(t, y, 0.0, 2.0) == pytest.approx(2.5, rel=1e-6)


def test_window_outside_the_run():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="outside"):
        blk_div2.integral(t, t, 0.5, 1.5)


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle(duty):
    t, v = square(1e9, duty)
    assert blk_div2.duty_cycle(t, v, 0.5) == pytest.approx(duty, abs=2e-3)


def test_duty_cycle_needs_whole_periods():
    t, v = square(1e9, 0.5, cycles=1)
    with pytest.raises(MeasureError, match="whole periods"):
        blk_div2.duty_cycle(t, v, 0.5)


# ----------------------------------------------------------------------------
# Edge counts
# ----------------------------------------------------------------------------

def test_edges_between_counts_each_period():
    fast = rising_edges(16e9, 64, start=0.01e-9)
    slow = rising_edges(1e9, 4)
    assert list(blk_div2.edges_between(fast, slow)) == [16, 16, 16]


def test_edges_between_in_either_order():
    fast = rising_edges(2e9, 10, start=0.1e-9)
    slow = np.array([3e-9, 0.0, 1e-9])
    assert list(blk_div2.edges_between(fast, slow)) == [2, 4]


def test_steady_from_skips_a_bad_start():
    fast = rising_edges(2e9, 40, start=0.1e-9)
    slow = np.concatenate(([0.2e-9], rising_edges(1e9, 15, start=1e-9)))
    assert blk_div2.steady_from(fast, slow, 2) == pytest.approx(1e-9)


def test_steady_from_fails_when_the_end_is_wrong():
    fast = rising_edges(3e9, 30)
    slow = rising_edges(1e9, 8)
    with pytest.raises(MeasureError, match="not steady"):
        blk_div2.steady_from(fast, slow, 2)


# ----------------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------------

def test_input_capacitance_of_a_capacitor():
    cap = 20e-15
    t, v = square(5e9, 0.5, cycles=8, steps=2000, delay=0.05e-9)
    kernel = np.ones(50) / 50
    v = 1.2 * np.convolve(v, kernel, mode="same")
    current = cap * np.gradient(v, t)
    result = blk_div2.input_capacitance(t, v, current, 0.6, 50e-12)
    assert result == pytest.approx(cap, rel=1e-3)


def test_input_capacitance_sign():
    cap = 20e-15
    t, v = square(5e9, 0.5, cycles=8, steps=2000, delay=0.05e-9)
    v = 1.2 * np.convolve(v, np.ones(50) / 50, mode="same")
    current = -cap * np.gradient(v, t)
    result = blk_div2.input_capacitance(t, v, current, 0.6, 50e-12)
    assert result == pytest.approx(-cap, rel=1e-3)


# ----------------------------------------------------------------------------
# Missing input
# ----------------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        blk_div2.figures(tmp_path)


def test_missing_column(tmp_path):
    (tmp_path / "div2.txt").write_text(" time v(clk0)\n 0 0\n 1e-12 1.2\n")
    with pytest.raises(MeasureError, match="no column"):
        blk_div2.figures(tmp_path)


def test_no_output_edges(tmp_path):
    t, clock = square(5e9, 0.5, cycles=20, steps=100)
    columns = {"time": t}
    for name in blk_div2.CLOCKS:
        columns[f"v({name})"] = 1.2 * clock
        columns[f"i(v{name})"] = 0 * t
    columns["v(div2)"] = 0 * t
    columns["i(vdd)"] = 0 * t - 1e-3
    header = " ".join(columns)
    rows = np.column_stack(list(columns.values()))
    body = "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows)
    (tmp_path / "div2.txt").write_text(f" {header}\n{body}\n")
    with pytest.raises(MeasureError):
        blk_div2.figures(tmp_path)
