# ============================================================================
# test_bench_slice_split.py      Known-answer tests of the stage split
# ============================================================================

import numpy as np
import pytest

from quelldrift.bench import slice_split
from quelldrift.measure import MeasureError

PERIOD = 200e-12
STEP = 0.5e-12
VDD = 1.2


def table(path, delays_ps=None, q_invert=0.0):
    """One run with every slice's stage nodes delayed from its input by the given ps."""
    t = np.arange(0.0, 5e-9, STEP)
    delays_ps = delays_ps or {}
    columns = {"time": t, "v(buf_en)": np.full_like(t, VDD), "v(q_invert)": np.full_like(t, q_invert)}
    phase = {"ip": 0.0, "qp": 0.25, "in": 0.5, "qn": 0.75}
    for node, shift in phase.items():
        columns[f"v({node})"] = np.maximum(0.0, np.sin(2 * np.pi * (t / PERIOD - shift)))
    for instance, output, plus, _ in slice_split.SLICES:
        stage = delays_ps.get(output, [20, 40, 60, 80, 95, 120])
        start = phase[plus]

        def square(delay, edge="rise", low=0.0, high=VDD):
            # a square whose given edge comes delay ps after the input's rising crossing
            if edge == "fall":
                delay -= 0.5 * PERIOD * 1e12
            return np.where(np.sin(2 * np.pi * ((t - delay * 1e-12) / PERIOD - start)) > 0, high, low)

        columns[f"v({instance}.op)"] = square(stage[0], "fall", 0.3, 1.1)
        columns[f"v({instance}.on)"] = square(stage[0], "rise", 0.3, 1.1)
        columns[f"v({instance}.x1p)"] = square(stage[1], "rise", 0.2, 0.9)
        columns[f"v({instance}.x2p)"] = square(stage[2], "fall")
        columns[f"v({instance}.x3)"] = square(stage[3], "rise")
        columns[f"v({instance}.x4)"] = square(stage[4], "fall")
        columns[f"v({output})"] = square(stage[5], "rise")
    names = list(columns)
    np.savetxt(path / "outbuf_0.txt", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="", fmt="%.9e")
    return path


def test_stage_lags_of_known_delays(tmp_path):
    lags = slice_split.read_run(table(tmp_path, {"clk90": [10, 30, 50, 75, 90, 130]}))
    assert lags["clk90"] == pytest.approx([18.0, 54.0, 90.0, 135.0, 162.0, -126.0], abs=1.0)
    assert lags["clk0"] == pytest.approx([36.0, 72.0, 108.0, 144.0, 171.0, -144.0], abs=1.0)


def test_stage_lags_follow_one_edge(tmp_path):
    folder = table(tmp_path, {"clk0": [20, 40, 60, 80, 95, 120]})
    text = (folder / "outbuf_0.txt").read_text().splitlines()
    names = text[0].split()
    data = np.loadtxt(folder / "outbuf_0.txt", skiprows=1)
    # widen the high phase of x3 by 10 ps: its falling edge moves, its rising edge does not
    column = names.index("v(xbuf0.x3)")
    t = data[:, 0]
    high = data[:, column] > 0.5 * VDD
    later = np.interp(t - 10e-12, t, high.astype(float)) > 0.5
    data[:, column] = np.where(high | later, VDD, 0.0)
    np.savetxt(folder / "outbuf_0.txt", data, header=" ".join(names), comments="", fmt="%.9e")
    lags = slice_split.read_run(folder)
    assert lags["clk0"][3] == pytest.approx(144.0, abs=1.0)


def test_stage_lags_need_q_invert_low(tmp_path):
    with pytest.raises(MeasureError):
        slice_split.read_run(table(tmp_path, q_invert=VDD))


def test_stage_lags_missing_column(tmp_path):
    table(tmp_path)
    text = (tmp_path / "outbuf_0.txt").read_text().replace("v(xbuf90.x3)", "v(xbuf90.x9)")
    (tmp_path / "outbuf_0.txt").write_text(text)
    with pytest.raises(MeasureError):
        slice_split.read_run(tmp_path)


def runs_with(spreads, samples=40, seed=3):
    """Runs whose stage k of every slice moves by spreads[k] degrees times a unit normal."""
    generator = np.random.default_rng(seed)
    runs = []
    for _ in range(samples):
        run = {}
        for _, output, _, _ in slice_split.SLICES:
            steps = np.array(spreads) * generator.standard_normal(len(spreads))
            run[output] = list(100.0 + np.cumsum(steps))
        runs.append(run)
    return runs


@pytest.mark.parametrize("spreads", [[0.4, 0.1, 0.1, 0.1, 0.1, 0.2], [0.1, 0.1, 0.1, 0.1, 0.1, 0.6]])
def test_split_of_known_spreads(spreads):
    result = slice_split.split(runs_with(spreads, samples=400))
    for stage, spread in zip(slice_split.STAGES, spreads):
        assert result[stage] == pytest.approx(spread, rel=0.1)
    total = float(np.sqrt(np.sum(np.square(spreads))))
    assert result["slice"] == pytest.approx(total, rel=0.1)
    assert result["stages_rss"] == pytest.approx(total, rel=0.1)
    assert result["iq_pair"] == pytest.approx(np.sqrt(2) * total, rel=0.15)


def test_split_keeps_each_position_mean():
    runs = runs_with([0.2] * 6, samples=200)
    for run in runs:
        run["clk270"] = [lag + 7.0 for lag in run["clk270"]]
    assert slice_split.split(runs)["slice"] == pytest.approx(0.2 * np.sqrt(6), rel=0.1)


def test_split_across_the_wrap():
    runs = runs_with([0.3] * 6, samples=200)
    for run in runs:
        run["clk0"] = [((lag + 80.0 + 180.0) % 360.0) - 180.0 for lag in run["clk0"]]
    assert slice_split.split(runs)["slice"] == pytest.approx(0.3 * np.sqrt(6), rel=0.1)


def test_split_needs_samples():
    with pytest.raises(MeasureError):
        slice_split.split(runs_with([0.2] * 6, samples=2))


def test_split_needs_every_stage():
    runs = runs_with([0.2] * 6, samples=5)
    runs[0]["clk0"] = runs[0]["clk0"][:5]
    with pytest.raises((MeasureError, ValueError)):
        slice_split.split(runs)


def test_main_fails_without_samples(tmp_path, capsys):
    assert slice_split.main([str(tmp_path), "--corner", "tt"]) == 1
    assert "no sample folder" in capsys.readouterr().err
