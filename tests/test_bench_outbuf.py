# ============================================================================
# test_bench_outbuf.py      Known-answer tests of the slice bench figures
# ============================================================================

import numpy as np
import pytest

from quelldrift.bench import outbuf
from quelldrift.measure import MeasureError

PERIOD = 200e-12
STEP = 1e-12


def clock(t, duty=0.6, delay=0.0, vdd=1.2, low=0.0, edge=20e-12, fall=None):
    """Clock of period PERIOD with linear edges and the given duty cycle at half level."""
    phase = (t - delay) % PERIOD
    width = duty * PERIOD
    fall = edge if fall is None else fall
    return np.interp(phase, [0, edge, width, width + fall, PERIOD],
                     [low, vdd, vdd, low, low]) if edge else np.where(phase < width, vdd, low)


def table(path, setting=0, levels=None, stop_divider_at=None, extra_divider_edge=None, divider_from=None,
          edges=None, tail=0.3):
    """A bench table of one run, with buf_en high and q_invert at setting."""
    vdd = 1.2
    t = np.arange(0.0, 6.6e-9, STEP)
    levels = levels or {}
    columns = {"time": t}
    for k, name in enumerate(outbuf.CLOCKS):
        high, low, duty = levels.get(name, (vdd, 0.0, 0.5))
        rise, fall = (edges or {}).get(name, (20e-12, 20e-12))
        columns[f"v({name})"] = clock(t, duty, k * PERIOD / 4, high, low, rise, fall)
    for k, node in enumerate(outbuf.TANK):
        phase = 2 * np.pi * (t / PERIOD - k / 4)
        columns[f"v({node})"] = 0.5 + 0.5 * np.sin(phase)
        # 30 fF on every node: i = C dv/dt into the taps
        columns[f"i(vtap_{node})"] = 30e-15 * 0.5 * np.cos(phase) * 2 * np.pi / PERIOD
    columns["v(buf_en)"] = np.full_like(t, vdd)
    columns["v(q_invert)"] = np.full_like(t, setting * vdd)
    divider = np.interp((t - 20e-12) % (2 * PERIOD), [0, 20e-12, PERIOD, PERIOD + 20e-12, 2 * PERIOD],
                        [0, vdd, vdd, 0, 0])
    if stop_divider_at is not None:
        divider = np.where(t > stop_divider_at, divider[np.searchsorted(t, stop_divider_at)], divider)
    if divider_from is not None:
        divider = np.where(t < divider_from, 0.0, divider)
    if extra_divider_edge is not None:
        glitch = (t > extra_divider_edge) & (t < extra_divider_edge + 60e-12)
        divider = np.where(glitch, vdd - divider, divider)
    columns["v(div2)"] = divider
    columns["i(vvdd_dut)"] = np.full_like(t, -2.5e-3)
    columns["v(xbuf0.t)"] = tail + 0.05 * np.sin(4 * np.pi * t / PERIOD)
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")
    return path


def tables(folder, first=None, second=None):
    """Both runs in folder, with keyword arguments of table for each."""
    table(folder / "outbuf_0.txt", 0, **(first or {}))
    table(folder / "outbuf_1.txt", 1, **(second or {}))
    return folder


# ----------------------------------------------------------------------------
# Cycles and counts
# ----------------------------------------------------------------------------

def test_cycle_levels_of_a_clock():
    t = np.arange(0.0, 2e-9, STEP)
    high, low = outbuf.cycle_levels(t, clock(t, 0.5, 0.0, 1.1, 0.05), 0.6, 0.0, 2e-9)
    assert np.all(high == pytest.approx(1.1)) and np.all(low == pytest.approx(0.05))


def test_clock_figures_of_a_stuck_clock():
    t = np.arange(0.0, 2e-9, STEP)
    high, low, duty = outbuf.clock_figures(t, np.full_like(t, 1.15), 0.6, 0.5e-9, 1.5e-9)
    assert (high, low, duty) == (pytest.approx(1.15), pytest.approx(1.15), pytest.approx(1.0))


def test_clock_figures_duty():
    t = np.arange(0.0, 3e-9, STEP)
    _, _, duty = outbuf.clock_figures(t, clock(t, 0.45, edge=0.0), 0.6, 0.0, 3e-9)
    assert duty == pytest.approx(0.45, abs=0.01)


def test_divider_count_right_and_wrong():
    clocks = np.arange(0.0, 4e-9, PERIOD)
    divider = np.arange(0.0, 4e-9, 2 * PERIOD) + 30e-12
    assert outbuf.divider_count_right(clocks, divider, 0.5e-9, 3.5e-9)
    assert not outbuf.divider_count_right(clocks, np.delete(divider, 4), 0.5e-9, 3.5e-9)
    assert not outbuf.divider_count_right(clocks, np.sort(np.append(divider, 1.7e-9)), 0.5e-9, 3.5e-9)
    assert not outbuf.divider_count_right(clocks, divider[divider < 2e-9], 0.5e-9, 3.5e-9)
    assert not outbuf.divider_count_right(clocks, np.arange(0.0, 4e-9, PERIOD) + 30e-12, 0.5e-9, 3.5e-9)


def test_divider_count_needs_clocks():
    with pytest.raises(MeasureError, match="clock edges"):
        outbuf.divider_count_right(np.array([1e-9, 1.2e-9]), np.array([1e-9]), 0.0, 2e-9)


def test_node_load_of_a_capacitor():
    t = np.arange(0.0, 2e-9, STEP)
    omega = 2 * np.pi / PERIOD
    v = 0.3 + 0.4 * np.sin(omega * t)
    i = 25e-15 * 0.4 * omega * np.cos(omega * t)
    assert outbuf.node_load(t, v, i, 1 / PERIOD, 0.1e-9, 1.9e-9) == pytest.approx(25e-15, rel=0.01)
    assert outbuf.node_load(t, v, -i, 1 / PERIOD, 0.1e-9, 1.9e-9) == pytest.approx(-25e-15, rel=0.01)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_of_clean_clocks(tmp_path):
    result = outbuf.figures(tables(tmp_path))
    assert result["freq_ghz"] == pytest.approx(5.0, rel=1e-3)
    assert result["high_min"] == pytest.approx(1.0)
    assert result["low_max"] == pytest.approx(0.0, abs=1e-9)
    assert result["duty_min_pct"] == pytest.approx(50.0, abs=0.5)
    assert result["div2_count_ok"] == 1
    assert result["power_mw"] == pytest.approx(3.0, rel=1e-3)
    for node in outbuf.TANK:
        assert result[f"load_{node}_ff"] == pytest.approx(30.0, rel=0.02)


@pytest.mark.parametrize("low_clock, high_clock", [("clk0", "clk270"), ("clk270", "clk0")])
def test_figures_pick_the_worst_clock(tmp_path, low_clock, high_clock):
    levels = {low_clock: (1.1, 0.1, 0.44), high_clock: (1.15, 0.05, 0.57)}
    result = outbuf.figures(tables(tmp_path, first={"levels": levels}))
    assert result["high_min"] == pytest.approx(1.1 / 1.2)
    assert result["low_max"] == pytest.approx(0.1 / 1.2)
    assert result["duty_min_pct"] == pytest.approx(44.0, abs=0.5)
    assert result["duty_max_pct"] == pytest.approx(57.0, abs=0.5)


@pytest.mark.parametrize("low_run, high_run", [("first", "second"), ("second", "first")])
def test_figures_pick_the_worst_run(tmp_path, low_run, high_run):
    settings = {low_run: {"levels": {"clk90": (1.0, 0.2, 0.46)}},
                high_run: {"levels": {"clk90": (1.12, 0.08, 0.53)}}}
    result = outbuf.figures(tables(tmp_path, **settings))
    assert result["high_min"] == pytest.approx(1.0 / 1.2)
    assert result["low_max"] == pytest.approx(0.2 / 1.2)
    assert result["duty_min_pct"] == pytest.approx(46.0, abs=0.5)
    assert result["duty_max_pct"] == pytest.approx(53.0, abs=0.5)


def test_figures_stuck_clock_fails_its_rows(tmp_path):
    result = outbuf.figures(tables(tmp_path, second={"levels": {"clk180": (1.2, 1.2, 0.5)}}))
    assert result["low_max"] == pytest.approx(1.0)
    assert result["duty_max_pct"] == pytest.approx(100.0)


def test_figures_divider_stops_in_the_second_run(tmp_path):
    result = outbuf.figures(tables(tmp_path, second={"stop_divider_at": 5e-9}))
    assert result["div2_count_ok"] == 0


def test_figures_divider_extra_edge_in_the_first_run(tmp_path):
    result = outbuf.figures(tables(tmp_path, first={"extra_divider_edge": 4.05e-9}))
    assert result["div2_count_ok"] == 0


def test_edge_times_of_linear_edges():
    t = np.arange(0.0, 3e-9, STEP)
    rise, fall = outbuf.edge_times(t, clock(t, 0.5, 0.0, 1.2, 0.0, 20e-12, 40e-12), 1.2, 0.5e-9, 2.5e-9)
    assert rise == pytest.approx(12e-12, abs=1e-12)
    assert fall == pytest.approx(24e-12, abs=1e-12)


def test_edge_times_of_a_stuck_clock():
    t = np.arange(0.0, 3e-9, STEP)
    assert outbuf.edge_times(t, np.full_like(t, 1.2), 1.2, 0.5e-9, 2.5e-9) == pytest.approx((2e-9, 2e-9))


@pytest.mark.parametrize("slow_run, fast_run", [("first", "second"), ("second", "first")])
def test_figures_pick_the_slowest_edges(tmp_path, slow_run, fast_run):
    settings = {slow_run: {"edges": {"clk180": (50e-12, 30e-12), "clk90": (30e-12, 60e-12)}, "tail": 0.25},
                fast_run: {"edges": {"clk180": (40e-12, 45e-12)}, "tail": 0.35}}
    result = outbuf.figures(tables(tmp_path, **settings))
    assert result["rise_max_ps"] == pytest.approx(30.0, abs=1)
    assert result["fall_max_ps"] == pytest.approx(36.0, abs=1)
    assert result["tail_min_v"] == pytest.approx(0.20, abs=0.002)


def test_figures_divider_counted_after_its_start(tmp_path):
    late = outbuf.figures(tables(tmp_path, first={"divider_from": 3.6e-9, "extra_divider_edge": 3.2e-9}))
    assert late["div2_count_ok"] == 1


def test_figures_divider_starting_in_the_count_window_fails(tmp_path):
    result = outbuf.figures(tables(tmp_path, second={"divider_from": 4.8e-9}))
    assert result["div2_count_ok"] == 0


def test_figures_missing_file(tmp_path):
    table(tmp_path / "outbuf_0.txt", 0)
    with pytest.raises(MeasureError, match="outbuf_1.txt: no such waveform file"):
        outbuf.figures(tmp_path)


def test_figures_wrong_setting(tmp_path):
    table(tmp_path / "outbuf_0.txt", 0)
    table(tmp_path / "outbuf_1.txt", 0)
    with pytest.raises(MeasureError, match="q_invert is not 1"):
        outbuf.figures(tmp_path)


def test_figures_missing_column(tmp_path):
    path = tables(tmp_path) / "outbuf_0.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(div2)", "v(div4)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="no column v\\(div2\\)"):
        outbuf.figures(tmp_path)


def test_figures_garbled_row(tmp_path):
    path = tables(tmp_path) / "outbuf_1.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unparsed row"):
        outbuf.figures(tmp_path)
