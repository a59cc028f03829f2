# ============================================================================
# test_bench_order.py      Known-answer tests of the phase order figures
# ============================================================================

import numpy as np
import pytest

from quelldrift.bench import order
from quelldrift.bench.iq import CLOCKS
from quelldrift.measure import MeasureError

VDD = 1.2
F = 5e9
STEP = 2e-12


def clock(t, delay):
    """50% clock with 20 ps edges, rising through mid-rail at delay."""
    x = (F * (t - delay) + 0.25) % 1.0 - 0.25
    return VDD * np.clip(0.5 + np.minimum(x, 0.5 - x) / (F * 20e-12), 0.0, 1.0)


def start(raw_q_lag=90.0, final_q_lag=None, first_read=0, last_read=0, inverted=False,
          outputs=True, swap_180=False):
    """One start: the cells with Q lagging by raw_q_lag, the outputs after the select."""
    t = np.arange(0.0, order.CHECK_AT + STEP / 2, STEP)
    cell_i = np.sin(2 * np.pi * F * t)
    cell_q = np.sin(2 * np.pi * F * t - np.radians(raw_q_lag))
    table = {"time": t, "v(ip)": np.maximum(cell_i, 0), "v(in)": np.maximum(-cell_i, 0),
             "v(qp)": np.maximum(cell_q, 0), "v(qn)": np.maximum(-cell_q, 0)}

    lag = raw_q_lag if final_q_lag is None else final_q_lag
    quarter = lag / 360.0 / F
    delays = [0.0, quarter, 0.5 / F, 0.5 / F + quarter]
    if swap_180:
        delays[0], delays[2] = delays[2], delays[0]
    for name, delay in zip(CLOCKS, delays):
        table[f"v({name})"] = clock(t, delay) if outputs else np.zeros_like(t)

    read = np.where(t < order.UNMUTE_AT, first_read, last_read) * VDD
    table["v(order)"] = read.astype(float)
    table["v(q_invert)"] = np.where(t > order.INVERT_AT, VDD * inverted, 0.0)
    return table


# ----------------------------------------------------------------------------
# One start
# ----------------------------------------------------------------------------

def test_i_leading_start():
    figures = order.start_figures(start(90.0), VDD)
    assert figures == {"reversed": False, "first_read": 0, "last_read": 0,
                       "inverted": False, "right": True}


def test_reversed_start_corrected_by_the_select():
    figures = order.start_figures(start(-90.0, 90.0, first_read=1, inverted=True), VDD)
    assert figures["reversed"] and figures["inverted"] and figures["right"]
    assert (figures["first_read"], figures["last_read"]) == (1, 0)


def test_reversed_start_left_uncorrected_is_wrong():
    figures = order.start_figures(start(-90.0, first_read=1, last_read=1), VDD)
    assert figures["reversed"] and not figures["right"]


def test_opposite_outputs_swapped_is_wrong():
    # clk0 and clk90 right, but clk180 and clk0 exchanged
    assert not order.start_figures(start(90.0, swap_180=True), VDD)["right"]


def test_far_from_quadrature_is_wrong():
    assert not order.start_figures(start(90.0, 30.0), VDD)["right"]


def test_stuck_outputs_are_wrong():
    assert not order.start_figures(start(90.0, outputs=False), VDD)["right"]


def test_flop_between_levels_reads_as_unknown():
    table = start(90.0)
    table["v(order)"] = np.full_like(table["time"], 0.5 * VDD)
    figures = order.start_figures(table, VDD)
    assert figures["first_read"] is None and figures["last_read"] is None


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def test_counts_over_starts():
    starts = [
        order.start_figures(start(90.0), VDD),
        order.start_figures(start(-90.0, 90.0, first_read=1, inverted=True), VDD),
        order.start_figures(start(-90.0, first_read=0), VDD),
        order.start_figures(start(-90.0, 90.0, first_read=1, last_read=1, inverted=True), VDD),
    ]
    assert order.totals(starts) == {"wrong_starts": 1, "reversed_starts": 2, "raw_reversed_starts": 3,
                                    "misread_starts": 1, "check_fails": 1, "starts": 4}


def test_counts_in_the_other_order():
    starts = [
        order.start_figures(start(-90.0, first_read=0), VDD),
        order.start_figures(start(90.0), VDD),
    ]
    assert order.totals(starts) == {"wrong_starts": 1, "reversed_starts": 0, "raw_reversed_starts": 1,
                                    "misread_starts": 1, "check_fails": 0, "starts": 2}


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_still_oscillator_fails():
    table = start(90.0)
    for name in ("v(ip)", "v(in)", "v(qp)", "v(qn)"):
        table[name] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="does not run"):
        order.start_figures(table, VDD)


def test_short_run_fails():
    table = start(90.0)
    keep = table["time"] < order.READ_AT
    with pytest.raises(MeasureError, match="before the check"):
        order.start_figures({name: v[keep] for name, v in table.items()}, VDD)


def write(folder, table, skip=()):
    names = [name for name in table if name != "time" and name not in skip]
    lines = ["time " + " ".join(names)]
    for k in range(0, table["time"].size, 5):
        lines.append(" ".join(f"{table[name][k]:.6e}" for name in ["time"] + names))
    (folder / "order.txt").write_text("\n".join(lines) + "\n")


def test_start_read_from_file(tmp_path):
    write(tmp_path, start(-90.0, 90.0, first_read=1, inverted=True))
    figures = order.start_figures(order.read_start(tmp_path), VDD)
    assert figures["reversed"] and figures["right"] and figures["first_read"] == 1


def test_missing_column_fails(tmp_path):
    write(tmp_path, start(90.0), skip=("v(order)",))
    with pytest.raises(MeasureError, match="no column v\\(order\\)"):
        order.read_start(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        order.read_start(tmp_path)


def test_deck_seeds_the_named_cell_first():
    corner = {"vdd": 1.2, "vosc": 0.4, "header": "h.sp", "netlist": "n.sp"}
    text = order.deck(corner, "q", 20e-12)
    seed_i = next(line for line in text.splitlines() if line.startswith("iseedi"))
    seed_q = next(line for line in text.splitlines() if line.startswith("iseedq"))
    assert float(seed_i.split()[5]) - float(seed_q.split()[5]) == pytest.approx(20e-12)


def test_main_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert order.main([]) == 1
