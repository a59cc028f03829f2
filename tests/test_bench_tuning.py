# ============================================================================
# test_bench_tuning.py      Known-answer tests of the tuning bench post
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from quelldrift.bench import tuning
from quelldrift.measure import MeasureError

DECK = Path(__file__).resolve().parents[1] / "benches" / "tuning.sp"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def write_sweep(path, freqs, vtune=0.35, steps=40, freq_q=None, amp_q=1.0, stop=None,
                dwell=tuning.DWELL):
    """A run whose band code or vtune level steps through freqs, one a dwell."""
    stop = tuning.START + (len(freqs) - 1) * dwell if stop is None else stop
    t = np.arange(0.0, stop, 1.0 / (max(freqs) * steps))
    code = np.clip(np.ceil((t - tuning.START) / dwell), 0, len(freqs) - 1).astype(int)
    freq = np.asarray(freqs)[code]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(freq[:-1] * np.diff(t))))
    phase_q = phase - np.pi / 2
    if freq_q is not None:
        phase_q = phase_q + 2 * np.pi * (freq_q - freq) * t
    cell_i = np.sin(phase + 0.3)
    cell_q = amp_q * np.sin(phase_q + 0.3)
    level = np.broadcast_to(np.asarray(vtune, dtype=float), (len(freqs),))[code]
    rows = [" time v(ip) v(in) v(qp) v(qn) v(vtune)"]
    for k in range(t.size):
        ip, qp = max(cell_i[k], 0.0), max(cell_q[k], 0.0)
        rows.append(f" {t[k]:.10e} {ip:.8e} {ip - cell_i[k]:.8e} {qp:.8e} "
                    f"{qp - cell_q[k]:.8e} {level[k]:.6e}")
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

RUN_BANDS = tuning.LAST - tuning.FIRST + 1
LOCAL_VTUNE = 0.375 + 0.4 * np.arange(tuning.LEVELS) / (tuning.LEVELS - 1)


def plan_frequencies(span=0.0, start=4.7e9):
    return [start + 30e6 * k + span for k in range(RUN_BANDS)]


def local_frequencies(gains, f_mid=5.0e9):
    """Levels whose slopes are gains (Hz/V), with the middle level at f_mid."""
    freqs = np.concatenate(([0.0], np.cumsum(np.asarray(gains) * np.diff(LOCAL_VTUNE))))
    return freqs - freqs[tuning.LEVELS // 2] + f_mid


def at_lock(gains, freqs):
    """gains referred to 5 GHz from the mean frequency of each step."""
    return np.asarray(gains) * (5e9 / (0.5 * (freqs[1:] + freqs[:-1]))) ** 3


def test_sweep_known_answer(tmp_path):
    path = tmp_path / "tuning_low.txt"
    write_sweep(path, plan_frequencies(), vtune=0.36)
    points = tuning.sweep(path)
    assert len(points) == RUN_BANDS
    for k in (0, 11, RUN_BANDS - 1):
        assert points[k][0] == pytest.approx(4.7e9 + 30e6 * k, rel=1e-5)
        assert points[k][1] == pytest.approx(0.36)


@pytest.mark.parametrize("fault", ["stopped", "unlocked", "short"])
def test_sweep_rejects_a_bad_run(tmp_path, fault):
    path = tmp_path / "tuning_low.txt"
    if fault == "stopped":
        write_sweep(path, plan_frequencies(), amp_q=0.1)
    elif fault == "unlocked":
        write_sweep(path, plan_frequencies(), freq_q=4.95e9)
    else:
        write_sweep(path, plan_frequencies(), stop=tuning.START + (RUN_BANDS - 3) * tuning.DWELL)
    with pytest.raises(MeasureError):
        tuning.sweep(path)


def test_sweep_rejects_a_missing_column(tmp_path):
    path = tmp_path / "tuning_low.txt"
    path.write_text(" time v(ip) v(in)\n 0 0 0\n 1e-12 0 0\n")
    with pytest.raises(MeasureError, match="v\\(qp\\)"):
        tuning.sweep(path)


# ----------------------------------------------------------------------------
# Reach of the run bands
# ----------------------------------------------------------------------------

def test_reach_accepts_bands_past_both_row_ends():
    tuning.check_reach(plan_frequencies(), plan_frequencies(60e6))


@pytest.mark.parametrize("start, match", [
    (4.83e9, "lower codes"),
    (5.11e9 - 60e6 - 30e6 * (RUN_BANDS - 1), "higher codes"),
])
def test_reach_rejects_bands_short_of_a_row_end(start, match):
    with pytest.raises(MeasureError, match=match):
        tuning.check_reach(plan_frequencies(start=start), plan_frequencies(60e6, start=start))


# ----------------------------------------------------------------------------
# Local gain
# ----------------------------------------------------------------------------

def test_local_gain_known_answer():
    gains = [120e6, 140e6, 150e6, 150e6, 140e6, 110e6]
    freqs = 1e9 + np.concatenate(([0.0], np.cumsum(np.asarray(gains) * np.diff(LOCAL_VTUNE))))
    vtunes, local = tuning.local_gain(freqs, LOCAL_VTUNE, centre=1e9 * (1 + 1e-12))
    assert vtunes == pytest.approx(0.5 * (LOCAL_VTUNE[1:] + LOCAL_VTUNE[:-1]))
    # near 1 GHz the f^3 scale is set by each step's own mean frequency
    scale = (1e9 / (0.5 * (freqs[1:] + freqs[:-1]))) ** 3
    assert local == pytest.approx(np.asarray(gains) * scale, rel=1e-9)


def test_local_gain_scales_as_frequency_cubed():
    gains = np.full(tuning.LEVELS - 1, 150e6)
    _, at_centre = tuning.local_gain(local_frequencies(gains), LOCAL_VTUNE)
    _, low_band = tuning.local_gain(local_frequencies(gains, 4.9e9), LOCAL_VTUNE)
    assert at_centre == pytest.approx(150e6, rel=0.02)
    assert low_band / at_centre == pytest.approx((5.0 / 4.9) ** 3, rel=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_local_gain_extremes_in_either_order(order):
    gains = [100e6, 130e6, 150e6, 160e6, 170e6, 200e6][::order]
    freqs = local_frequencies(gains)
    _, local = tuning.local_gain(freqs, LOCAL_VTUNE)
    expected = at_lock(gains, freqs)
    assert local.min() == pytest.approx(expected.min(), rel=1e-9)
    assert local.max() == pytest.approx(expected.max(), rel=1e-9)
    assert np.argmax(local) == (5 if order == 1 else 0)


@pytest.mark.parametrize("fault", ["falling", "vtune", "short"])
def test_local_gain_rejects_bad_input(fault):
    freqs = local_frequencies(np.full(tuning.LEVELS - 1, 150e6))
    vtunes = LOCAL_VTUNE.copy()
    if fault == "falling":
        freqs[3] = freqs[2] - 1e6
    elif fault == "vtune":
        vtunes[4] = vtunes[3]
    else:
        freqs = freqs[:1]
        vtunes = vtunes[:1]
    with pytest.raises(MeasureError):
        tuning.local_gain(freqs, vtunes)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def write_runs(folder):
    write_sweep(folder / "tuning_low.txt", plan_frequencies(), vtune=0.375)
    write_sweep(folder / "tuning_high.txt", plan_frequencies(60e6), vtune=0.775)
    gains = [130e6, 145e6, 150e6, 155e6, 150e6, 140e6]
    write_sweep(folder / "tuning_local.txt", local_frequencies(gains), vtune=LOCAL_VTUNE,
                dwell=tuning.LEVEL_DWELL)


def test_main_fails_on_a_missing_run(tmp_path, monkeypatch):
    write_sweep(tmp_path / "tuning_low.txt", plan_frequencies())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="tuning_high"):
        tuning.main()


def test_main_fails_on_a_missing_staircase(tmp_path, monkeypatch):
    write_runs(tmp_path)
    (tmp_path / "tuning_local.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="tuning_local"):
        tuning.main()


def test_main_prints_the_plan(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tuning.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f_low_ghz"]) == pytest.approx(4.7, rel=1e-5)
    assert float(printed["f_high_ghz"]) == pytest.approx(4.7 + 0.03 * (RUN_BANDS - 1) + 0.06, rel=1e-5)
    assert float(printed["overlap_min_mhz"]) == pytest.approx(30, abs=0.2)
    assert float(printed["kvco_max_mhz_v"]) == pytest.approx(150, rel=1e-3)
    gains = [130e6, 145e6, 150e6, 155e6, 150e6, 140e6]
    expected = at_lock(gains, local_frequencies(gains)) / 1e6
    assert float(printed["kvco_local_min_mhz_v"]) == pytest.approx(expected.min(), rel=0.01)
    assert float(printed["kvco_local_max_mhz_v"]) == pytest.approx(expected.max(), rel=0.01)
    assert float(printed["local3_kvco_mhz_v"]) == pytest.approx(expected[3], rel=0.01)
    assert expected[3] == pytest.approx(155, rel=0.02)
    assert float(printed["local0_vtune_v"]) == pytest.approx(0.375 + 0.4 / 12, rel=1e-4)
    assert float(printed["local_band_ghz"]) == pytest.approx(5.0, rel=1e-5)


# ----------------------------------------------------------------------------
# Deck timing
# ----------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def deck_timing():
    text = DECK.read_text()
    params = {name: value for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M)}
    runs = [(spice_number(stop), spice_number(begin))
            for stop, begin in re.findall(r"^tran\s+\S+\s+(\S+)\s+(\S+)", text, re.M)]
    return params, runs


def test_spice_number_rejects_garbage():
    assert spice_number("1.2n") == pytest.approx(1.2e-9)
    with pytest.raises(ValueError):
        spice_number("{dwell}")


def test_deck_timing_matches_the_post():
    params, runs = deck_timing()
    assert int(params["first"]) == tuning.FIRST
    assert spice_number(params["start"]) == pytest.approx(tuning.START)
    assert spice_number(params["dwell"]) == pytest.approx(tuning.DWELL)
    band_stop = tuning.START + (tuning.LAST - tuning.FIRST) * tuning.DWELL
    assert spice_number(params["level_dwell"]) == pytest.approx(tuning.LEVEL_DWELL)
    stair_stop = tuning.START + (tuning.LEVELS - 1) * tuning.LEVEL_DWELL
    assert [stop for stop, _ in runs] == pytest.approx([band_stop, band_stop, stair_stop])
    assert all(begin < tuning.START - tuning.MEASURED for _, begin in runs)


def test_window_clears_the_code_edge_and_holds_three_periods():
    params, _ = deck_timing()
    edge = spice_number(params["edge"])
    # the code edge is a tanh centred one edge time into the dwell
    assert tuning.DWELL - tuning.MEASURED >= 2 * edge
    assert tuning.LEVEL_DWELL - tuning.LEVEL_MEASURED >= 2 * edge
    # lowest band run at any corner is above 4.4 GHz
    assert tuning.MEASURED * 4.4e9 >= 3


def test_staircase_read_on_its_own_timing(tmp_path):
    path = tmp_path / "tuning_local.txt"
    freqs = local_frequencies([150e6] * (tuning.LEVELS - 1))
    write_sweep(path, freqs, vtune=LOCAL_VTUNE, dwell=tuning.LEVEL_DWELL)
    levels = tuning.steps(path, tuning.LEVELS, "level", tuning.LEVEL_DWELL, tuning.LEVEL_MEASURED)
    assert [f for f, _ in levels] == pytest.approx(freqs, rel=1e-5)
    assert [v for _, v in levels] == pytest.approx(LOCAL_VTUNE)


def test_staircase_on_band_timing_fails(tmp_path):
    path = tmp_path / "tuning_local.txt"
    write_sweep(path, local_frequencies([150e6] * (tuning.LEVELS - 1)), vtune=LOCAL_VTUNE)
    with pytest.raises(MeasureError, match="before the last level"):
        tuning.steps(path, tuning.LEVELS, "level", tuning.LEVEL_DWELL, tuning.LEVEL_MEASURED)
