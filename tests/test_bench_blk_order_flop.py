# ============================================================================
# test_bench_blk_order_flop.py      Known-answer tests of the order flop sweep
# ============================================================================

import pytest

from quelldrift.bench import blk_order_flop
from quelldrift.measure import MeasureError

SUPPLY = 1.2


def bisect(start, start_bit, stop, flip, steps=5):
    """Points of a search over a flop that flips exactly at flip (ps), as the deck makes them."""
    low, high = start, stop
    points = []
    for _ in range(steps):
        middle = 0.5 * (low + high)
        # the bit of start holds on the start side of the flip
        bit = start_bit if (middle - flip) * (stop - start) < 0 else 1 - start_bit
        points.append((middle, bit))
        if bit == start_bit:
            low = middle
        else:
            high = middle
    return points


def sweep_file(path, flips):
    lines = []
    for name, flip in flips.items():
        for delay, bit in bisect(*blk_order_flop.SEARCHES[name], flip):
            lines.append(f"{name} {delay:g} {bit * SUPPLY:g} {SUPPLY:g}")
    path.write_text("\n".join(lines) + "\n")
    return path


IDEAL = {"rise_from_0": 0.0, "rise_from_1": 0.0, "fall_from_0": -100.0, "fall_from_1": -100.0}


# ----------------------------------------------------------------------------
# Flip search
# ----------------------------------------------------------------------------

def test_flip_delay_of_a_rise_search():
    points = bisect(-50.0, 1, 50.0, 12.0)
    assert blk_order_flop.flip_delay(points, -50.0, 1, 50.0) == pytest.approx(12.0, abs=1.6)


def test_flip_delay_of_a_fall_search():
    points = bisect(-150.0, 0, -50.0, -120.0)
    assert blk_order_flop.flip_delay(points, -150.0, 0, -50.0) == pytest.approx(-120.0, abs=1.6)


def test_flip_delay_of_a_flop_that_never_flips():
    points = [(0.0, 1), (25.0, 1), (37.5, 1)]
    assert blk_order_flop.flip_delay(points, -50.0, 1, 50.0) == pytest.approx(43.75)


def test_flip_delay_back_and_forth():
    points = [(0.0, 0), (25.0, 1)]
    with pytest.raises(MeasureError, match="back and forth"):
        blk_order_flop.flip_delay(points, -50.0, 1, 50.0)


def test_flip_delay_point_outside_the_search():
    with pytest.raises(MeasureError, match="outside"):
        blk_order_flop.flip_delay([(60.0, 0)], -50.0, 1, 50.0)


# ----------------------------------------------------------------------------
# Lead figures
# ----------------------------------------------------------------------------

def test_ideal_flop_has_a_quarter_period_either_side(tmp_path):
    figures = blk_order_flop.lead_figures(blk_order_flop.read_sweep(sweep_file(tmp_path / "s.txt", IDEAL)))
    assert figures["flip_0_from_0_deg"] == pytest.approx(0.0, abs=3.0)
    assert figures["flip_180_from_1_deg"] == pytest.approx(180.0, abs=3.0)
    assert figures["margin_deg"] == pytest.approx(90.0, abs=3.0)


def test_late_flip_from_one_limits_the_i_margin(tmp_path):
    flips = dict(IDEAL, rise_from_1=20.0)
    figures = blk_order_flop.lead_figures(blk_order_flop.read_sweep(sweep_file(tmp_path / "s.txt", flips)))
    assert figures["flip_0_from_1_deg"] == pytest.approx(-36.0, abs=3.0)
    assert figures["margin_i_deg"] == pytest.approx(54.0, abs=3.0)
    assert figures["margin_q_deg"] == pytest.approx(90.0, abs=3.0)
    assert figures["margin_deg"] == pytest.approx(54.0, abs=3.0)


def test_early_flip_from_zero_limits_the_q_margin(tmp_path):
    flips = dict(IDEAL, rise_from_0=-30.0, fall_from_0=-90.0)
    figures = blk_order_flop.lead_figures(blk_order_flop.read_sweep(sweep_file(tmp_path / "s.txt", flips)))
    assert figures["flip_0_from_0_deg"] == pytest.approx(54.0, abs=3.0)
    assert figures["margin_q_deg"] == pytest.approx(36.0, abs=3.0)
    assert figures["margin_i_deg"] == pytest.approx(90.0, abs=3.0)
    assert figures["margin_deg"] == pytest.approx(36.0, abs=3.0)


def test_far_flip_limits_the_margin(tmp_path):
    flips = dict(IDEAL, fall_from_1=-130.0)
    figures = blk_order_flop.lead_figures(blk_order_flop.read_sweep(sweep_file(tmp_path / "s.txt", flips)))
    assert figures["flip_180_from_1_deg"] == pytest.approx(234.0, abs=3.0)
    assert figures["margin_i_deg"] == pytest.approx(36.0, abs=3.0)


# ----------------------------------------------------------------------------
# Sweep file
# ----------------------------------------------------------------------------

def test_missing_sweep(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        blk_order_flop.read_sweep(tmp_path / "order_sweep.txt")


def test_garbled_sweep_line(tmp_path):
    path = sweep_file(tmp_path / "s.txt", IDEAL)
    path.write_text(path.read_text() + "rise_from_0 12.5 high 1.2\n")
    with pytest.raises(MeasureError, match="not a sweep point"):
        blk_order_flop.read_sweep(path)


def test_unknown_search(tmp_path):
    path = sweep_file(tmp_path / "s.txt", IDEAL)
    path.write_text(path.read_text() + "rise_from_2 12.5 0 1.2\n")
    with pytest.raises(MeasureError, match="not a sweep point"):
        blk_order_flop.read_sweep(path)


def test_order_between_levels_splits_at_half_supply(tmp_path):
    path = sweep_file(tmp_path / "s.txt", IDEAL)
    path.write_text(path.read_text() + "rise_from_0 -45 0.7 1.2\nrise_from_0 45 0.5 1.2\n")
    points = blk_order_flop.read_sweep(path)["rise_from_0"]
    assert points[-2:] == [(-45.0, 1), (45.0, 0)]


def test_search_without_points(tmp_path):
    path = sweep_file(tmp_path / "s.txt", IDEAL)
    kept = [line for line in path.read_text().splitlines() if not line.startswith("fall_from_1")]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match="no point of fall_from_1"):
        blk_order_flop.read_sweep(path)
