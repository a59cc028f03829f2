# ============================================================================
# test_bench_startup.py      Start-time measurement of the oscillator
# ============================================================================

import math

import numpy as np
import pytest

from quelldrift.bench import startup
from quelldrift.measure import MeasureError

VOSC = 0.4
F = 5e9


def cells(envelope, q_lag_deg):
    t = np.arange(0, 100e-9, 2e-12)
    amp = envelope(t)
    lag = q_lag_deg(t) if callable(q_lag_deg) else np.full_like(t, q_lag_deg)
    cell_i = amp * np.sin(2 * np.pi * F * t)
    cell_q = amp * np.sin(2 * np.pi * F * t - np.radians(lag))
    return t, cell_i, cell_q


def ramp_to(full, t_full):
    return lambda t: full * np.clip(t / t_full, 1e-3, 1.0)


def test_start_at_amplitude():
    t, cell_i, cell_q = cells(ramp_to(1.0, 40e-9), 90.0)
    start, final_i, final_q, lag = startup.start_time(t, cell_i, cell_q, VOSC)
    # 90% of the final amplitude is reached at 36 ns
    assert start == pytest.approx(36e-9, abs=0.3e-9)
    assert final_i == pytest.approx(1.0, rel=1e-3)
    assert lag == pytest.approx(90.0, abs=0.5)


def test_start_waits_for_quadrature():
    phase = lambda t: np.where(t < 60e-9, 0.0, 90.0)
    t, cell_i, cell_q = cells(ramp_to(1.0, 10e-9), phase)
    start, _, _, _ = startup.start_time(t, cell_i, cell_q, VOSC)
    assert start == pytest.approx(60e-9, abs=0.3e-9)


def test_either_order_counts():
    t, cell_i, cell_q = cells(ramp_to(1.0, 10e-9), -90.0)
    _, _, _, lag = startup.start_time(t, cell_i, cell_q, VOSC)
    assert lag == pytest.approx(-90.0, abs=0.5)


def test_no_start_fails():
    t, cell_i, cell_q = cells(lambda t: np.full_like(t, 0.1), 90.0)
    with pytest.raises(MeasureError, match="never started"):
        startup.start_time(t, cell_i, cell_q, VOSC)


def test_late_start_fails():
    phase = lambda t: np.where(t < 99e-9, 0.0, 90.0)
    t, cell_i, cell_q = cells(ramp_to(1.0, 10e-9), phase)
    with pytest.raises(MeasureError, match="not settled"):
        startup.start_time(t, cell_i, cell_q, VOSC)


def test_run_stopped_once_settled_gives_the_same_start():
    # the deck stops 30 ns after the swing holds, instead of running on
    t, cell_i, cell_q = cells(ramp_to(1.0, 40e-9), 90.0)
    short = t < 70e-9
    start_long, _, _, _ = startup.start_time(t, cell_i, cell_q, VOSC)
    start_short, _, _, _ = startup.start_time(t[short], cell_i[short], cell_q[short], VOSC)
    assert start_short == pytest.approx(start_long, abs=1e-12)
