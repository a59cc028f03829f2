# ============================================================================
# test_bench_blk_pfd.py      Known-answer tests of the detector figures
# ============================================================================

import numpy as np
import pytest

from quelldrift.bench import blk_pfd
from quelldrift.measure import MeasureError


def pulses(starts, width, stop=20e-9, step=1e-12, high=1.2):
    """A train of 10 ps trapezoid pulses, width measured at half height."""
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for start in starts:
        rise = np.clip((t - start + 5e-12) / 10e-12, 0.0, 1.0)
        fall = np.clip((t - start - width + 5e-12) / 10e-12, 0.0, 1.0)
        v += high * (rise - fall)
    return t, v


# ----------------------------------------------------------------------------
# Pulse widths
# ----------------------------------------------------------------------------

def test_pulse_widths_known():
    t, v = pulses([2e-9, 8e-9, 14e-9], 1e-9)
    widths = blk_pfd.pulse_widths(t, v, 0.6)
    assert widths == pytest.approx([1e-9] * 3, abs=1e-13)


def test_pulse_widths_after_t_from():
    t, v = pulses([2e-9, 8e-9], 300e-12)
    t2, v2 = pulses([4e-9], 1e-9)
    widths = blk_pfd.pulse_widths(t, v + v2, 0.6, t_from=3e-9)
    assert widths == pytest.approx([1e-9, 300e-12], abs=1e-13)


def test_pulse_widths_low_pulses_are_not_high_pulses():
    t, v = pulses([2e-9, 8e-9], 5e-9)
    widths = blk_pfd.pulse_widths(t, 1.2 - v, 0.6)
    assert widths[0] == pytest.approx(1e-9, abs=1e-13)


def test_pulse_widths_stuck_high():
    t = np.linspace(0.0, 10e-9, 101)
    v = np.where(t > 1e-9, 1.2, 0.0)
    with pytest.raises(MeasureError, match="no whole pulse"):
        blk_pfd.pulse_widths(t, v, 0.6)


# ----------------------------------------------------------------------------
# Delays and pair skew
# ----------------------------------------------------------------------------

def test_delays_known():
    t, source = pulses([2e-9, 8e-9], 3e-9)
    _, output = pulses([2.2e-9, 8.2e-9], 1e-9)
    assert blk_pfd.delays(t, source, output, 0.6, 0.0) == pytest.approx([200e-12] * 2, abs=1e-13)


def test_delays_no_output():
    t, source = pulses([2e-9], 3e-9)
    with pytest.raises(MeasureError, match="no output edge"):
        blk_pfd.delays(t, source, np.zeros_like(t), 0.6, 0.0)


@pytest.mark.parametrize("rise_offset, fall_offset", [(3e-12, -7e-12), (-7e-12, 3e-12)])
def test_worst_pair_skew_picks_largest(rise_offset, fall_offset):
    t, true = pulses([2e-9, 8e-9], 1e-9)
    _, shifted = pulses([2e-9 + rise_offset, 8e-9 + rise_offset], 1e-9 + fall_offset - rise_offset)
    skew = blk_pfd.worst_pair_skew(t, true, 1.2 - shifted, 0.6)
    assert skew == pytest.approx(7e-12, abs=2e-13)


# ----------------------------------------------------------------------------
# Whole post script
# ----------------------------------------------------------------------------

def test_main_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blk_pfd.main() == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_main_missing_column(tmp_path, monkeypatch, capsys):
    (tmp_path / "pfd.txt").write_text(" time v(vdd_phase)\n 0 1.2\n 1e-9 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blk_pfd.main() == 1
    assert "no column" in capsys.readouterr().err
