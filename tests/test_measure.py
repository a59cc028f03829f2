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


def test_edge_errors_sign():
    ref = np.array([0.0, 6.4e-9, 12.8e-9])
    late = ref + 1e-9
    early = ref - 0.3e-9
    assert measure.edge_errors(ref, late) == pytest.approx([1e-9] * 3)
    assert measure.edge_errors(ref, early) == pytest.approx([-0.3e-9] * 3)
    with pytest.raises(MeasureError):
        measure.edge_errors(ref, [])


def test_print_figures_refuses_nan(capsys):
    measure.print_figures({"f_ghz": 5.0})
    assert capsys.readouterr().out.strip() == "f_ghz = 5"
    with pytest.raises(MeasureError):
        measure.print_figures({"f_ghz": float("nan")})
