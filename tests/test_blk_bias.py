# ============================================================================
# test_blk_bias.py      Known-answer tests of the qd_bias figures
# ============================================================================

import math

import numpy as np
import pytest

from quelldrift.bench import blk_bias
from quelldrift.measure import MeasureError

TAU = 100e-9
T_START = 200e-9


def step(rising=True, tau=TAU, final=0.5, t_end=2e-6, points=20001):
    t = np.linspace(0.0, t_end, points)
    shape = np.where(t < T_START, 0.0, 1.0 - np.exp(-(t - T_START) / tau))
    v = final * shape if rising else final * (2.0 - shape)
    return t, v


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
def test_settling_time_of_exponential(rising):
    t, v = step(rising)
    settle = blk_bias.settling_time(t, v, T_START, 0.01 * 0.5, 0.5)
    assert settle == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settling_time_scales_with_tau():
    slow = blk_bias.settling_time(*step(tau=2 * TAU), T_START, 0.005, 0.5)
    fast = blk_bias.settling_time(*step(tau=TAU), T_START, 0.005, 0.5)
    assert slow / fast == pytest.approx(2.0, rel=1e-3)


def test_settling_time_already_settled():
    t = np.linspace(0.0, 1e-6, 101)
    assert blk_bias.settling_time(t, np.full_like(t, 0.5), 1e-7, 0.005, 0.5) == 0.0


def test_settling_time_unsettled_raises():
    t, v = step(tau=10 * TAU)
    with pytest.raises(MeasureError, match="still outside"):
        blk_bias.settling_time(t, v, T_START, 0.005, 0.5)


def test_settling_time_start_outside_run_raises():
    t, v = step()
    with pytest.raises(MeasureError, match="outside the run"):
        blk_bias.settling_time(t, v, 5e-6, 0.005, 0.5)


def test_final_value_uses_last_window():
    t = np.linspace(0.0, 1e-6, 1001)
    v = np.where(t < 0.8e-6, 0.0, 1.0)
    assert blk_bias.final_value(t, v, 0.1e-6) == pytest.approx(1.0)
    assert blk_bias.window_mean(t, v, 0.0, 0.5e-6) == pytest.approx(0.0)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_main_without_waveforms_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blk_bias.main() == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_main_with_missing_column_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / blk_bias.WAVES).write_text(" time v(vdd)\n 0 1.2\n 1e-9 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blk_bias.main() == 1
    assert "no column" in capsys.readouterr().err


def test_main_without_enable_edge_fails(tmp_path, monkeypatch, capsys):
    t = np.linspace(0.0, 1e-6, 201)
    table = np.column_stack([t] + [np.full_like(t, 1e-6)] * len(blk_bias.COLUMNS))
    lines = [" ".join(["time"] + blk_bias.COLUMNS)]
    lines += [" ".join(f"{x:.6e}" for x in row) for row in table]
    (tmp_path / blk_bias.WAVES).write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blk_bias.main() == 1
    assert "bias_en rises 0 times" in capsys.readouterr().err
