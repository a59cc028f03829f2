# ============================================================================
# test_core_bench.py      Known-answer tests of the core bench post
# ============================================================================

import math

import numpy as np
import pytest

from quelldrift.bench import core, vco

STEP = 2e-12
VOSC = 0.38
POINTS = 2 * vco.BANDS


def sweep_table(amplitude=lambda band, end: 1.0, settle=None):
    """Rectified sines on the tank nodes with the deck's code and select steps.

    settle(band, end) is a relative amplitude error that decays over the point.
    """
    ends = [vco.point_end(j) for j in range(POINTS)]
    t = np.arange(0.0, ends[-1] + 10 * STEP, STEP)
    point = np.minimum(np.searchsorted(ends, t), POINTS - 1)
    places = [vco.point_place(j) for j in range(POINTS)]
    band = np.array([places[j][0] for j in point], dtype=float)
    high = np.array([places[j][1] == "high" for j in point], dtype=float)
    size = np.array([amplitude(*places[j]) for j in point])
    if settle is not None:
        since = t - np.array([ends[j] - vco.DWELL for j in point])
        size = size * (1 + np.array([settle(*places[j]) for j in point]) * np.exp(-since / 0.3e-9))

    frequency = 4.55e9 + 30e6 * band + 50e6 * high
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(t))))
    cell_i = size * np.sin(phase)
    cell_q = size * np.sin(phase - np.pi / 2)
    return {
        "time": t,
        "v(ip)": np.maximum(cell_i, 0), "v(in)": np.maximum(-cell_i, 0),
        "v(qp)": np.maximum(cell_q, 0), "v(qn)": np.maximum(-cell_q, 0),
        "v(vtune)": 0.375 + 0.4 * high,
        "v(vosc)": np.full_like(t, VOSC),
        "v(code)": band,
        "v(select)": high,
    }


def write_table(folder, table):
    names = list(table)
    np.savetxt(folder / "core_sweep.txt", np.column_stack([table[name] for name in names]),
               fmt="%.12e", header=" ".join(names), comments="")


def printed_swing(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    core.main()
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["swing_ratio", "swing_ratio"]
    return [float(line.split(" = ")[1]) for line in lines]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_amplitude(tmp_path, monkeypatch, capsys):
    write_table(tmp_path, sweep_table(amplitude=lambda band, end: 0.95))
    expected = 0.95 / (math.pi * VOSC)
    assert printed_swing(tmp_path, monkeypatch, capsys) == [pytest.approx(expected, rel=2e-3)] * 2


@pytest.mark.parametrize("weak, strong", [((3, "low"), (28, "high")), ((28, "high"), (3, "low"))])
def test_lowest_then_highest_in_either_order(tmp_path, monkeypatch, capsys, weak, strong):
    def amplitude(band, end):
        return {weak: 0.85, strong: 1.15}.get((band, end), 1.0)
    write_table(tmp_path, sweep_table(amplitude=amplitude))
    assert printed_swing(tmp_path, monkeypatch, capsys) == [
        pytest.approx(0.85 / (math.pi * VOSC), rel=2e-3),
        pytest.approx(1.15 / (math.pi * VOSC), rel=2e-3),
    ]


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="core_sweep.txt: no such waveform file"):
        core.main()


def test_missing_column_fails(tmp_path, monkeypatch):
    table = sweep_table()
    del table["v(vosc)"]
    write_table(tmp_path, table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match=r"no column v\(vosc\)"):
        core.main()


def test_garbled_row_fails(tmp_path, monkeypatch):
    write_table(tmp_path, sweep_table())
    path = tmp_path / "core_sweep.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="unparsed row"):
        core.main()


def test_short_run_fails(tmp_path, monkeypatch):
    table = sweep_table()
    keep = table["time"] < vco.point_end(POINTS - 1) - 1e-10
    write_table(tmp_path, {name: column[keep] for name, column in table.items()})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="band 0 at the window high: the sweep ends"):
        core.main()


def test_unsettled_point_fails(tmp_path, monkeypatch):
    write_table(tmp_path, sweep_table(settle=lambda band, end: 0.2 if (band, end) == (12, "low") else 0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="band 12 at the window low: cell I amplitude not settled"):
        core.main()


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        core.main()
