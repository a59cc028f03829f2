# ============================================================================
# test_loopdesign.py      Loop design against the plan's hand figures
# ============================================================================

import pytest

from quelldrift.loopdesign import Loop


def test_plan_values():
    loop = Loop()
    assert loop.zero_hz() == pytest.approx(220e3, rel=0.01)
    assert loop.poles_hz() == pytest.approx([4.1e6, 83e6], rel=0.01)
    assert loop.crossover_hz() == pytest.approx(0.92e6, rel=0.02)
    assert loop.phase_margin_deg() == pytest.approx(62.0, abs=1.5)
    assert loop.bandwidth_hz() == pytest.approx(1.44e6, rel=0.04)
    assert loop.peaking_db() == pytest.approx(1.5, abs=0.1)


def test_gain_moves_crossover():
    slow = Loop(kvco=75e6)
    fast = Loop(icp=200e-6)
    base = Loop().crossover_hz()
    assert slow.crossover_hz() < 0.75 * base
    assert fast.crossover_hz() > 1.3 * base


def test_larger_c3_costs_margin():
    assert Loop(c3=2.4e-12).phase_margin_deg() < Loop().phase_margin_deg() - 2
