# ============================================================================
# test_bench_blk_cp.py      Known-answer tests of the pump bench figures
# ============================================================================

import numpy as np
import pytest

from quelldrift import measure

from quelldrift.bench import blk_cp
from quelldrift.measure import MeasureError


# ----------------------------------------------------------------------------
# Window measurements
# ----------------------------------------------------------------------------

def ramp():
    t = np.array([0.0, 0.1, 0.15, 0.4, 0.45, 0.8, 1.0])
    return t, 2.0 * t


def test_window_integral_of_a_ramp():
    t, v = ramp()
    assert measure.integral(t, v, 0.25, 0.75) == pytest.approx(0.5, rel=1e-12)
    assert measure.mean_over(t, v, 0.25, 0.75) == pytest.approx(1.0, rel=1e-12)


def test_window_integral_keeps_the_sign():
    t, v = ramp()
    assert measure.integral(t, -v, 0.0, 1.0) == pytest.approx(-1.0, rel=1e-12)


def test_window_outside_the_waveform():
    t, v = ramp()
    with pytest.raises(MeasureError, match="outside"):
        measure.mean_over(t, v, 0.5, 1.5)
    with pytest.raises(MeasureError, match="empty"):
        measure.mean_over(t, v, 0.6, 0.6)


def test_value_at_interpolates():
    t, v = ramp()
    assert blk_cp.value_at(t, v, 0.3) == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        blk_cp.value_at(t, v, -0.1)


def test_first_crossing_picks_the_edge():
    t = np.linspace(0.0, 4.0, 401)
    v = np.where((t > 1.0) & (t < 3.0), 1.0, 0.0)
    assert blk_cp.first_crossing(t, v, 0.5, "rise", 0.0, 4.0) == pytest.approx(1.005, abs=0.01)
    assert blk_cp.first_crossing(t, v, 0.5, "fall", 0.0, 4.0) == pytest.approx(3.005, abs=0.01)
    with pytest.raises(MeasureError, match="no rise"):
        blk_cp.first_crossing(t, v, 0.5, "rise", 2.0, 4.0)


# ----------------------------------------------------------------------------
# AC table
# ----------------------------------------------------------------------------

def test_read_ac_table(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(
        " frequency v(a) v(a) v(b) v(b)\n"
        " 1e3 1.0 -2.0 3.0 4.0\n"
        " 1e4 0.5 -1.0 3.0 5.0\n"
    )
    table = measure.read_ac(path, ["v(a)", "v(b)"])
    assert table["frequency"][1] == pytest.approx(1e4)
    assert table["v(a)"][0] == pytest.approx(1.0 - 2.0j)
    assert table["v(b)"][1] == pytest.approx(3.0 + 5.0j)


def test_read_ac_table_faults(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        measure.read_ac(tmp_path / "none.txt", ["v(a)"])

    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a)\n 1e3 1.0 -2.0\n 1e4 0.5 -1.0\n")
    with pytest.raises(MeasureError, match="v\\(b\\)"):
        measure.read_ac(path, ["v(b)"])

    path.write_text(" frequency v(a) v(a)\n 1e3 1.0 x\n 1e4 0.5 -1.0\n")
    with pytest.raises(MeasureError, match="unparsed"):
        measure.read_ac(path, ["v(a)"])

    path.write_text(" time v(a)\n 0 1.0\n 1 0.5\n")
    with pytest.raises(MeasureError, match="frequency"):
        measure.read_ac(path, ["v(a)"])


# ----------------------------------------------------------------------------
# Filter fit
# ----------------------------------------------------------------------------

def filter_response(frequency, r1, c1, c2, r3, c3):
    s = 2j * np.pi * frequency
    bracket = c2 * (1 + s * r1 * c1) * (1 + s * r3 * c3) + c1 * (1 + s * r3 * c3) + c3 * (1 + s * r1 * c1)
    return (1 + s * r1 * c1) / (s * bracket)


def test_fit_filter_known_network():
    r1, c1, c2, r3, c3 = 13e3, 56e-12, 1.5e-12, 2.7e3, 1.5e-12
    frequency = np.logspace(4, 9, 101)
    zero, poles, capacitance = blk_cp.fit_filter(frequency, filter_response(frequency, r1, c1, c2, r3, c3))

    a0 = c1 + c2 + c3
    a1 = c2 * (r1 * c1 + r3 * c3) + c1 * r3 * c3 + c3 * r1 * c1
    a2 = c2 * r1 * c1 * r3 * c3
    expected = np.sort(np.abs(np.roots([a2, a1, a0]))) / (2 * np.pi)

    assert zero == pytest.approx(1 / (2 * np.pi * r1 * c1), rel=1e-3)
    assert poles == pytest.approx(expected, rel=1e-3)
    assert capacitance == pytest.approx(a0, rel=1e-3)


def test_fit_filter_too_few_points():
    frequency = np.logspace(4, 9, 5)
    with pytest.raises(MeasureError):
        blk_cp.fit_filter(frequency, filter_response(frequency, 13e3, 56e-12, 1.5e-12, 2.7e3, 1.5e-12))


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def test_main_fails_without_waveforms(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="cp_tran.txt"):
        blk_cp.main()
