# ============================================================================
# test_bench_blk_outbuf.py      Known-answer tests of the output slice figures
# ============================================================================

import numpy as np
import pytest

from quelldrift.bench import blk_outbuf
from quelldrift.measure import MeasureError


def trapezoid(period, high, rise, fall, cycles=6, steps=2000, delay=0.0):
    """Clock of 0 to 1 with linear edges; high is the time at full level."""
    t = np.linspace(0.0, cycles * period, cycles * steps + 1)
    phase = (t - delay) % period
    v = np.interp(phase, [0.0, rise, rise + high, rise + high + fall, period], [0.0, 1.0, 1.0, 0.0, 0.0])
    return t, v


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_transition_times_of_unequal_edges():
    t, v = trapezoid(200e-12, 80e-12, 50e-12, 25e-12)
    rise = blk_outbuf.transition_times(t, v, 0.2, 0.8, "rise")
    fall = blk_outbuf.transition_times(t, v, 0.2, 0.8, "fall")
    assert np.mean(rise) == pytest.approx(30e-12, rel=1e-3)
    assert np.mean(fall) == pytest.approx(15e-12, rel=1e-3)


def test_transition_times_levels_in_wrong_order():
    t, v = trapezoid(200e-12, 80e-12, 50e-12, 25e-12)
    with pytest.raises(MeasureError, match="not below"):
        blk_outbuf.transition_times(t, v, 0.8, 0.2)


def test_transition_times_of_a_flat_line():
    t = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(MeasureError, match="no whole rise"):
        blk_outbuf.transition_times(t, np.zeros_like(t), 0.2, 0.8)


def test_pulse_widths_at_half_level():
    t, v = trapezoid(200e-12, 60e-12, 20e-12, 40e-12)
    widths = blk_outbuf.pulse_widths(t, v, 0.5)
    assert np.all(widths == pytest.approx(60e-12 + 10e-12 + 20e-12, rel=1e-3))


def test_pulse_widths_without_pulse():
    t = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(MeasureError, match="no whole pulse"):
        blk_outbuf.pulse_widths(t, np.ones_like(t), 0.5)


def test_runts_counts_a_short_high_and_a_short_low():
    t = np.linspace(0.0, 10.0, 10001)
    v = np.interp(t, [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10],
                  [0, 1, 1, 0, 0.5, 0, 1, 0.6, 1, 1, 0])
    # full pulse, a high runt to 0.5, a full rise, a dip to 0.6, a full fall
    assert blk_outbuf.runts(t, v, 0.2, 0.8) == 2


def test_runts_none_in_a_clean_clock():
    t, v = trapezoid(200e-12, 80e-12, 20e-12, 20e-12)
    assert blk_outbuf.runts(t, v, 0.2, 0.8) == 0


# ----------------------------------------------------------------------------
# Delay and angles
# ----------------------------------------------------------------------------

def test_delay_through_a_chain_longer_than_one_period():
    period = 200e-12
    t, a = trapezoid(period, 80e-12, 20e-12, 20e-12, cycles=8)
    _, b = trapezoid(period, 80e-12, 20e-12, 20e-12, cycles=8, delay=120e-12)
    _, c = trapezoid(period, 80e-12, 20e-12, 20e-12, cycles=8, delay=270e-12)
    delay = blk_outbuf.delay_through(t, [a, b, c], [0.5, 0.5, 0.5], t_from=300e-12)
    assert delay == pytest.approx(270e-12, rel=1e-3)


def test_delay_through_needs_two_nodes():
    t, a = trapezoid(200e-12, 80e-12, 20e-12, 20e-12)
    with pytest.raises(MeasureError, match="two or more"):
        blk_outbuf.delay_through(t, [a], [0.5])


def test_phasor_of_a_sine_and_a_cosine():
    freq = 5e9
    t = np.linspace(0.0, 4 / freq, 4001)
    v = 0.3 + 2.0 * np.sin(2 * np.pi * freq * t)
    i = 0.5 * np.cos(2 * np.pi * freq * t)
    assert blk_outbuf.phasor(t, v, freq, 0.0, t[-1]) == pytest.approx(-2.0j, abs=1e-4)
    assert blk_outbuf.phasor(t, i, freq, 0.0, t[-1]) == pytest.approx(0.5, abs=1e-4)


def test_phasor_of_a_capacitor_current():
    freq, cap = 5e9, 40e-15
    t = np.linspace(0.0, 4 / freq, 4001)
    v = np.sin(2 * np.pi * freq * t)
    i = cap * 2 * np.pi * freq * np.cos(2 * np.pi * freq * t)
    ratio = blk_outbuf.phasor(t, i, freq, 0.0, t[-1]) / blk_outbuf.phasor(t, v, freq, 0.0, t[-1])
    assert ratio.imag / (2 * np.pi * freq) == pytest.approx(cap, rel=1e-3)
    assert ratio.real == pytest.approx(0.0, abs=1e-6)


def test_phasor_with_too_few_samples():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError, match="too few"):
        blk_outbuf.phasor(t, np.sin(t), 5e9, 0.0, t[-1])


@pytest.mark.parametrize("angle, wrapped", [(190.0, -170.0), (-190.0, 170.0), (180.0, 180.0), (-180.0, 180.0), (3.0, 3.0)])
def test_wrap_deg(angle, wrapped):
    assert blk_outbuf.wrap_deg(angle) == pytest.approx(wrapped)


# ----------------------------------------------------------------------------
# Figures from a run folder
# ----------------------------------------------------------------------------

def test_figures_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        blk_outbuf.figures(tmp_path)


def test_figures_missing_column(tmp_path):
    (tmp_path / "outbuf.txt").write_text(" time v(ip) v(in)\n 0 0 0\n 1e-12 0 0\n")
    with pytest.raises(MeasureError, match="no column"):
        blk_outbuf.figures(tmp_path)
