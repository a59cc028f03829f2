# ============================================================================
# test_bench_tuning.py      Known-answer tests of the tuning bench post
# ============================================================================

import numpy as np
import pytest

from quelldrift.bench import tuning
from quelldrift.measure import MeasureError


def write_sweep(path, freqs, vtune=0.35, steps=40, freq_q=None, amp_q=1.0, stop=None):
    """A run whose band code steps through freqs, one code a dwell."""
    stop = tuning.START + (len(freqs) - 1) * tuning.DWELL if stop is None else stop
    t = np.arange(0.0, stop, 1.0 / (max(freqs) * steps))
    code = np.clip(np.ceil((t - tuning.START) / tuning.DWELL), 0, len(freqs) - 1).astype(int)
    freq = np.asarray(freqs)[code]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(freq[:-1] * np.diff(t))))
    phase_q = phase - np.pi / 2
    if freq_q is not None:
        phase_q = phase_q + 2 * np.pi * (freq_q - freq) * t
    cell_i = np.sin(phase + 0.3)
    cell_q = amp_q * np.sin(phase_q + 0.3)
    rows = [" time v(ip) v(in) v(qp) v(qn) v(vtune)"]
    for k in range(t.size):
        ip, qp = max(cell_i[k], 0.0), max(cell_q[k], 0.0)
        rows.append(f" {t[k]:.10e} {ip:.8e} {ip - cell_i[k]:.8e} {qp:.8e} "
                    f"{qp - cell_q[k]:.8e} {vtune:.6e}")
    path.write_text("\n".join(rows) + "\n")


def even_plan(bands=32, start=4.6e9, step=30e6, span=60e6):
    low = start + step * np.arange(bands)
    return low, low + span, np.full(bands, 0.35), np.full(bands, 0.85)


# ----------------------------------------------------------------------------
# Band plan
# ----------------------------------------------------------------------------

def test_plan_known_answer():
    plan = tuning.band_plan(*even_plan())
    assert plan["f_low"] == pytest.approx(4.6e9)
    assert plan["f_high"] == pytest.approx(4.6e9 + 31 * 30e6 + 60e6)
    assert plan["overlap_min"] == pytest.approx(30e6)
    assert plan["gain_min"] == pytest.approx(120e6)
    assert plan["gain_max"] == pytest.approx(120e6)
    assert plan["step_max"] == pytest.approx(30e6)


@pytest.mark.parametrize("pair", [0, 30])
def test_plan_finds_smallest_overlap_at_either_end(pair):
    low, high, vlow, vhigh = even_plan()
    high[pair] -= 20e6
    plan = tuning.band_plan(low, high, vlow, vhigh)
    assert plan["overlap_min"] == pytest.approx(10e6)


@pytest.mark.parametrize("band", [0, 31])
def test_plan_gain_extremes_at_either_end(band):
    low, high, vlow, vhigh = even_plan()
    vhigh[band] = 0.6
    plan = tuning.band_plan(low, high, vlow, vhigh)
    assert plan["gain_max"] == pytest.approx(240e6)
    assert plan["gain_min"] == pytest.approx(120e6)


def test_plan_gap_limits_range_to_the_centre_run():
    low, high, vlow, vhigh = even_plan()
    low[20:] += 100e6
    high[20:] += 100e6
    plan = tuning.band_plan(low, high, vlow, vhigh)
    assert plan["overlap_min"] == pytest.approx(-70e6)
    assert plan["f_low"] == pytest.approx(4.6e9)
    assert plan["f_high"] == pytest.approx(high[19])


@pytest.mark.parametrize("fault", ["short", "vtune", "falling", "reversed"])
def test_plan_rejects_bad_input(fault):
    low, high, vlow, vhigh = even_plan()
    if fault == "short":
        low = low[:-1]
    elif fault == "vtune":
        vhigh[3] = 0.3
    elif fault == "falling":
        high[3] = low[3] - 1e6
    else:
        low, high = low[::-1], high[::-1]
    with pytest.raises(MeasureError):
        tuning.band_plan(low, high, vlow, vhigh)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def plan_frequencies(span=0.0):
    return [4.6e9 + 30e6 * code + span for code in range(tuning.BANDS)]


def test_sweep_known_answer(tmp_path):
    path = tmp_path / "tuning_low.txt"
    write_sweep(path, plan_frequencies(), vtune=0.36)
    points = tuning.sweep(path)
    assert len(points) == tuning.BANDS
    for code in (0, 17, 31):
        assert points[code][0] == pytest.approx(4.6e9 + 30e6 * code, rel=1e-5)
        assert points[code][1] == pytest.approx(0.36)


@pytest.mark.parametrize("fault", ["stopped", "unlocked", "short"])
def test_sweep_rejects_a_bad_run(tmp_path, fault):
    path = tmp_path / "tuning_low.txt"
    if fault == "stopped":
        write_sweep(path, plan_frequencies(), amp_q=0.1)
    elif fault == "unlocked":
        write_sweep(path, plan_frequencies(), freq_q=4.95e9)
    else:
        write_sweep(path, plan_frequencies(), stop=40e-9)
    with pytest.raises(MeasureError):
        tuning.sweep(path)


def test_sweep_rejects_a_missing_column(tmp_path):
    path = tmp_path / "tuning_low.txt"
    path.write_text(" time v(ip) v(in)\n 0 0 0\n 1e-12 0 0\n")
    with pytest.raises(MeasureError, match="v\\(qp\\)"):
        tuning.sweep(path)


def test_main_fails_on_a_missing_run(tmp_path, monkeypatch):
    write_sweep(tmp_path / "tuning_low.txt", plan_frequencies())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="tuning_high"):
        tuning.main()


def test_main_prints_the_plan(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "tuning_low.txt", plan_frequencies(), vtune=0.35)
    write_sweep(tmp_path / "tuning_high.txt", plan_frequencies(60e6), vtune=0.85)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tuning.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f_low_ghz"]) == pytest.approx(4.6, rel=1e-5)
    assert float(printed["f_high_ghz"]) == pytest.approx(5.59, rel=1e-5)
    assert float(printed["overlap_min_mhz"]) == pytest.approx(30, rel=1e-3)
    assert float(printed["kvco_max_mhz_v"]) == pytest.approx(120, rel=1e-3)
