# ============================================================================
# test_bench_iq.py      Known-answer tests of the quadrature error
# ============================================================================

import numpy as np
import pytest

from quelldrift.bench import iq
from quelldrift.measure import MeasureError

VDD = 1.2
F = 5e9


def trapezoid(t, delay):
    """50% clock with 20 ps edges, rising through mid-rail at delay."""
    x = (F * (t - delay) + 0.25) % 1.0 - 0.25
    return VDD * np.clip(0.5 + np.minimum(x, 0.5 - x) / (F * 20e-12), 0.0, 1.0)


def clocks(delays_ps, t_stop=2.3e-9, step=0.5e-12):
    t = np.arange(0.0, t_stop, step)
    return t, {name: trapezoid(t, delay * 1e-12) for name, delay in zip(iq.CLOCKS, delays_ps)}


def tank(t, q_lag_deg):
    """Half sines of both cells, Q lagging I by q_lag_deg."""
    i = np.sin(2 * np.pi * F * t)
    q = np.sin(2 * np.pi * F * t - np.radians(q_lag_deg))
    return {"ip": np.maximum(i, 0), "in": np.maximum(-i, 0), "qp": np.maximum(q, 0), "qn": np.maximum(-q, 0)}


def write(folder, t, waves, q_lag_deg=90.0):
    waves = dict(waves, **tank(t, q_lag_deg))
    names = list(iq.CLOCKS) + ["ip", "in", "qp", "qn"]
    lines = ["time " + " ".join(f"v({name})" for name in names)]
    for k in range(t.size):
        lines.append(f"{t[k]:.6e} " + " ".join(f"{waves[name][k]:.6e}" for name in names))
    (folder / "iq.txt").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_exact_quadrature_reads_zero():
    t, waves = clocks([0.0, 50.0, 100.0, 150.0])
    errors = iq.quadrature_errors(t, waves, VDD / 2)
    for _, error, spread in errors:
        assert error == pytest.approx(0.0, abs=0.02)
        assert spread < 0.02


def test_known_skew_of_one_output():
    # clk90 late by 2 ps is 3.6 degrees at 5 GHz, taken from the pair before it
    # and given back to the pair after it
    t, waves = clocks([0.0, 52.0, 100.0, 150.0])
    errors = dict((name, error) for name, error, _ in iq.quadrature_errors(t, waves, VDD / 2))
    assert errors["clk0_clk90_deg"] == pytest.approx(3.6, abs=0.05)
    assert errors["clk90_clk180_deg"] == pytest.approx(-3.6, abs=0.05)
    assert errors["clk180_clk270_deg"] == pytest.approx(0.0, abs=0.05)
    assert errors["clk270_clk0_deg"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("delays, worst", [
    ([0.0, 51.0, 100.0, 148.0], "clk180_clk270_deg"),
    ([0.0, 52.0, 100.0, 149.0], "clk0_clk90_deg"),
])
def test_worst_pair_in_either_order(tmp_path, delays, worst):
    t, waves = clocks(delays)
    write(tmp_path, t, waves)
    figures = iq.figures(tmp_path, VDD)
    assert figures["error_deg"] == pytest.approx(abs(figures[worst]), abs=1e-9)
    assert figures["error_deg"] == pytest.approx(3.6, abs=0.05)
    assert figures["freq_ghz"] == pytest.approx(5.0, rel=1e-4)


@pytest.mark.parametrize("q_lag", [93.0, 85.0])
def test_core_error_keeps_its_sign(tmp_path, q_lag):
    t, waves = clocks([0.0, 50.0, 100.0, 150.0])
    write(tmp_path, t, waves, q_lag)
    figures = iq.figures(tmp_path, VDD)
    assert figures["core_error_deg"] == pytest.approx(q_lag - 90.0, abs=0.05)
    assert figures["error_deg"] == pytest.approx(0.0, abs=0.05)


def test_swapped_quadrature_is_caught(tmp_path):
    # Q ahead of I puts clk90 a quarter period before clk0
    t, waves = clocks([0.0, -50.0, 100.0, 50.0])
    write(tmp_path, t, waves)
    assert iq.figures(tmp_path, VDD)["error_deg"] == pytest.approx(180.0, abs=0.05)


def test_swapped_opposite_output_is_caught(tmp_path):
    t, waves = clocks([100.0, 50.0, 0.0, 150.0])
    write(tmp_path, t, waves)
    assert iq.figures(tmp_path, VDD)["error_deg"] == pytest.approx(180.0, abs=0.05)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_unsettled_run_fails(tmp_path):
    t, waves = clocks([0.0, 50.0, 100.0, 150.0])
    waves["clk90"] = trapezoid(t, 50e-12 + 2e-12 * t / t[-1])
    write(tmp_path, t, waves)
    with pytest.raises(MeasureError, match="not settled"):
        iq.figures(tmp_path, VDD)


def test_stuck_output_fails(tmp_path):
    t, waves = clocks([0.0, 50.0, 100.0, 150.0])
    waves["clk180"] = np.full_like(t, VDD)
    write(tmp_path, t, waves)
    with pytest.raises(MeasureError, match="clk180 stays"):
        iq.figures(tmp_path, VDD)


def test_too_short_run_fails(tmp_path):
    t, waves = clocks([0.0, 50.0, 100.0, 150.0], t_stop=1.8e-9)
    write(tmp_path, t, waves)
    with pytest.raises(MeasureError, match="rising edges|whole cycles"):
        iq.figures(tmp_path, VDD)


def test_run_ending_before_the_window_fails(tmp_path):
    t, waves = clocks([0.0, 50.0, 100.0, 150.0], t_stop=1.5e-9)
    write(tmp_path, t, waves)
    with pytest.raises(MeasureError, match="before the window"):
        iq.figures(tmp_path, VDD)


def test_start_before_the_window_is_left_out(tmp_path):
    # clk90 is 10 ps late until 1.5 ns, then on time
    t, waves = clocks([0.0, 50.0, 100.0, 150.0])
    late = clocks([0.0, 60.0, 100.0, 150.0])[1]["clk90"]
    waves["clk90"] = np.where(t < 1.5e-9, late, waves["clk90"])
    write(tmp_path, t, waves)
    assert iq.figures(tmp_path, VDD)["error_deg"] == pytest.approx(0.0, abs=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        iq.figures(tmp_path, VDD)


def test_missing_column_fails(tmp_path):
    t, waves = clocks([0.0, 50.0, 100.0, 150.0])
    write(tmp_path, t, waves)
    text = (tmp_path / "iq.txt").read_text().replace("v(clk270)", "v(clk27)")
    (tmp_path / "iq.txt").write_text(text)
    with pytest.raises(MeasureError, match="no column v\\(clk270\\)"):
        iq.figures(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    t, waves = clocks([0.0, 50.0, 100.0, 150.0])
    write(tmp_path, t, waves)
    text = (tmp_path / "iq.txt").read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    (tmp_path / "iq.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="unparsed"):
        iq.figures(tmp_path, VDD)


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert iq.main() == 2
