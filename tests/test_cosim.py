# ============================================================================
# test_cosim.py      Pieces of the logic bench around the loop model
# ============================================================================

import json
import math
import shutil
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from quelldrift.bench.logic import LogicBenchError, case_lines
from quelldrift.cosim.harness import (LOCKED_SPAN, SETTLED_MOVE, SETTLED_SPAN, SLOTS, STATE_TRACK,
                                      CosimError, Harness, Outputs)
from quelldrift.cosim.loop import RAIL_LOW, SteppedLoop
from quelldrift.cosim.run import (BEYOND_BANK_CASES, CosimRunError, lock_time_us, ramp_slips,
                                  read_results, run_cases, window_margin_mv)
from quelldrift.cosim.tank import (Tank, load_parameters, parameters_from_dict, parameters_to_dict,
                                   save_parameters, typical_parameters)
from quelldrift.model import LoopParameters, ModelError, TuningCurve, simulate

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 6.4e-9


def linear_curve(band, f_mid, kvco=150e6):
    vtune = np.array([0.35, 0.6, 0.85])
    return TuningCurve(band, vtune, f_mid + kvco * (vtune - 0.6))


def two_band_parameters():
    """Bands 15 and 17 only, 60 MHz apart at vmid."""
    return LoopParameters(tuning=(linear_curve(15, 4.97e9), linear_curve(17, 5.03e9)), band=15)


# ----------------------------------------------------------------------------
# Codes to frequency
# ----------------------------------------------------------------------------

def test_band_with_curve_follows_it():
    tank = Tank(two_band_parameters())
    assert tank.frequency(17, 8, 0.7) == pytest.approx(5.03e9 + 15e6, abs=1.0)
    assert tank.frequency(15, 8, 0.5) == pytest.approx(4.97e9 - 15e6, abs=1.0)


def inverse_square(frequency):
    return 1.0 / np.square(frequency)


def test_missing_bands_follow_the_tank_law():
    tank = Tank(two_band_parameters())
    window = np.linspace(0.35, 0.85, 11)
    low, high = 4.97e9 + 150e6 * (window - 0.6), 5.03e9 + 150e6 * (window - 0.6)
    cell = np.mean(inverse_square(low) - inverse_square(high)) / 2
    assert tank.cell_step == pytest.approx(cell, rel=1e-9)

    middle = 0.5 * (inverse_square(4.97e9) + inverse_square(5.03e9))
    assert tank.frequency(16, 8, 0.6) == pytest.approx(middle ** -0.5, abs=1.0)
    assert tank.frequency(20, 8, 0.6) == pytest.approx((inverse_square(5.03e9) - 3 * cell) ** -0.5, abs=1.0)
    assert tank.frequency(0, 8, 0.6) == pytest.approx((inverse_square(4.97e9) + 15 * cell) ** -0.5, abs=1.0)
    top = 5.03e9 + 150e6 * 0.25
    assert tank.frequency(31, 8, 0.85) == pytest.approx((inverse_square(top) - 14 * cell) ** -0.5, abs=1.0)

    # 30 MHz a band at 5 GHz, rising with frequency as f^3
    assert tank.frequency(20, 8, 0.6) - 5.03e9 == pytest.approx(94.2e6, rel=0.01)
    assert tank.frequency(0, 8, 0.6) == pytest.approx(4.579e9, abs=1e6)


def tt_bank():
    """Bands 16 to 18 as the model bench fitted them at tt; band 18 rises slowest at the foot."""
    vtune = np.array([0.3704, 0.4521, 0.5330, 0.6132, 0.6933, 0.7733])
    curves = (
        TuningCurve(16, vtune, 1e6 * np.array([4955.44, 4968.97, 4981.69, 4994.01, 5006.03, 5017.72])),
        TuningCurve(17, vtune, 1e6 * np.array([4978.28, 4992.02, 5004.82, 5017.31, 5029.71, 5041.79])),
        TuningCurve(18, vtune, 1e6 * np.array([5006.22, 5016.76, 5029.02, 5041.47, 5053.80, 5065.79])),
    )
    return LoopParameters(tuning=curves, band=17, window=(0.3746, 0.7742))


def test_whole_bank_rises_with_band_and_vtune():
    p = tt_bank()
    tank = Tank(p)

    # bands 17 and 18 carried on in frequency would fall with vtune by band 24
    foot = np.diff(p.tuning[2].frequency[:2]) - np.diff(p.tuning[1].frequency[:2])
    assert np.diff(p.tuning[2].frequency[:2]) + 6 * foot < 0

    frequency = np.array([tank.band_grid(band)[0] for band in range(32)])
    assert np.all(np.diff(frequency, axis=0) > 0)
    assert np.all(np.array([tank.band_grid(band)[1] for band in range(32)]) > 0)
    step = tank.frequency(24, 8, tank.vmid) - tank.frequency(23, 8, tank.vmid)
    assert step == pytest.approx(27e6, rel=0.1)


def test_bands_out_of_order_are_refused():
    curves = (linear_curve(15, 5.03e9), linear_curve(17, 4.97e9))
    with pytest.raises(ModelError, match="rise in frequency with the band code"):
        Tank(LoopParameters(tuning=curves, band=15))


def test_fine_code_is_a_third_of_a_band_and_raises_frequency():
    tank = Tank(two_band_parameters())
    base = tank.frequency(16, 8, 0.6)
    assert tank.frequency(16, 9, 0.6) - base == pytest.approx(10e6, rel=1e-9)
    assert tank.frequency(16, 15, 0.6) - base == pytest.approx(70e6, rel=1e-9)
    assert tank.frequency(16, 0, 0.6) - base == pytest.approx(-80e6, rel=1e-9)


def test_offset_and_temperature_move_the_tank():
    base = Tank(two_band_parameters()).frequency(16, 8, 0.6)
    tank = Tank(two_band_parameters(), offset=-5e6, drift=0.35e6, temperature=127.0, curve_temperature=27.0)
    assert tank.frequency(16, 8, 0.6) == pytest.approx(base - 5e6 + 35e6, abs=1.0)
    tank.temperature = -73.0
    assert tank.frequency(16, 8, 0.6) == pytest.approx(base - 5e6 - 35e6, abs=1.0)


def test_grid_matches_the_curve():
    tank = Tank(typical_parameters())
    frequency, slope = tank.band_grid(16)
    index = np.searchsorted(tank.grid, 0.6)
    assert frequency[index] == pytest.approx(tank.frequency(16, 8, tank.grid[index]), abs=1.0)
    assert slope[index] == pytest.approx(152.5e6, rel=0.01)


def test_typical_bank():
    tank = Tank(typical_parameters())
    assert tank.frequency(16, 8, 0.6) == pytest.approx(4.988e9, abs=1e3)
    assert tank.frequency(17, 8, 0.6) - tank.frequency(16, 8, 0.6) == pytest.approx(30e6, rel=0.02)
    assert float(tank.band_grid(16)[1][np.searchsorted(tank.grid, 0.35)]) == pytest.approx(190e6, rel=0.01)
    assert float(tank.band_grid(16)[1][np.searchsorted(tank.grid, 0.85)]) == pytest.approx(115e6, rel=0.01)


@pytest.mark.parametrize("band, fine", [(32, 8), (-1, 8), (16, 16), (16, -1)])
def test_codes_out_of_range(band, fine):
    with pytest.raises(ModelError):
        Tank(two_band_parameters()).frequency(band, fine, 0.6)


def test_one_curve_is_not_a_bank():
    with pytest.raises(ModelError, match="two bands"):
        Tank(LoopParameters())


def test_outputs_word():
    word = 0b0101_1010_1_1_0_1_0_0_0111_10110
    out = Outputs.unpack(word)
    assert (out.band, out.fine, out.q_invert, out.preset, out.buf_en, out.bias_en) == (22, 7, 0, 0, 1, 0)
    assert (out.lol, out.lock, out.state, out.cause, out.cal_fail) == (1, 1, 10, 5, 1)
    assert Outputs.unpack(word & ~(0xF << 19)).cal_fail == 0


# ----------------------------------------------------------------------------
# Edges from the model's phase
# ----------------------------------------------------------------------------

def open_loop(frequency_offset=0.0):
    tank = Tank(two_band_parameters(), offset=frequency_offset)
    loop = SteppedLoop(tank)
    loop.advance(0.0, 0.0, 0, 16, 8, True, False)
    return tank, loop


def test_open_loop_edges_every_divided_period():
    tank, loop = open_loop(7e6)
    frequency = tank.frequency(16, 8, tank.vmid)
    edges = []
    for k in range(40):
        found, _ = loop.advance((k + 1) * 2 * PERIOD, k * 2 * PERIOD, 2, 16, 8, True, True)
        edges += [time for time, _ in found]
    assert edges[0] == pytest.approx(32 / frequency, abs=1e-15)
    assert np.diff(edges) == pytest.approx(32 / frequency, abs=1e-15)
    assert found[-1][1] == pytest.approx(frequency, abs=1.0)


def test_closed_loop_follows_the_model():
    p = typical_parameters()
    loop = SteppedLoop(Tank(p))
    frequency = Tank(p).frequency(16, 8, 0.6)
    # first crossing as the model places it, half a period before the first edge
    count = 0.5 * PERIOD * frequency
    loop.advance(-0.5 * PERIOD, 0.0, 0, 16, 8, True, False)
    loop.clock[1] = math.ceil(count / 32) * 32 - count
    rows = []
    for k in range(1000):
        _, found = loop.advance((2 * k + 1.5) * PERIOD, 2 * k * PERIOD, 2, 16, 8, False, True)
        rows.append(found.copy())
    rows = np.concatenate(rows)
    trace = simulate(p, 2000, vtune_start=0.6)
    assert np.max(np.abs(rows[:, 2] - trace.vtune)) < 1e-6
    assert np.max(np.abs(rows[:, 1] - trace.error)) < 1e-13
    assert rows[-1, 3] == pytest.approx(5e9, abs=1e3)


def test_slip_delays_the_next_edge_by_one_divided_period():
    tank, loop = open_loop(7e6)
    frequency = tank.frequency(16, 8, tank.vmid)
    loop.advance(2 * PERIOD, 0.0, 2, 16, 8, True, True)
    before = loop.clock[1]
    loop.slip()
    found, _ = loop.advance(6 * PERIOD, 2 * PERIOD, 4, 16, 8, True, True)
    assert found[0][0] == pytest.approx(2 * PERIOD + (64 - before) / frequency, abs=1e-15)


def test_stopped_reference_pumps_vtune_to_the_rail():
    p = typical_parameters()
    loop = SteppedLoop(Tank(p))
    loop.advance(0.0, 0.0, 0, 16, 8, True, False)
    for k in range(400):
        loop.advance((k + 1) * 2 * PERIOD, k * 2 * PERIOD, 0, 16, 8, False, True)
    assert loop.vcp == pytest.approx(RAIL_LOW, abs=2e-3)
    assert loop.vtune < 0.2


def test_stopped_oscillator_gives_no_edge():
    _, loop = open_loop()
    found, rows = loop.advance(2 * PERIOD, 0.0, 2, 16, 8, True, False)
    assert len(found) == 0 and len(rows) == 0


class Signal:
    def __init__(self):
        self.value = 0


def planning_harness():
    dut = SimpleNamespace(plan_count=Signal(), plan_rise=Signal(), plan_fall=Signal(), plan=Signal())
    harness = Harness.__new__(Harness)
    harness.dut = dut
    harness.p = typical_parameters()
    harness.plan = 0
    return harness, dut


def test_plan_packs_delays_from_the_wake():
    harness, dut = planning_harness()
    edges = np.array([[20.0e-9, 5e9], [26.5e-9, 4e9]])
    harness._plan(edges, 12.0)
    rise = [(dut.plan_rise.value >> (32 * k)) & 0xFFFFFFFF for k in range(2)]
    fall = [(dut.plan_fall.value >> (32 * k)) & 0xFFFFFFFF for k in range(2)]
    assert dut.plan_count.value == 2
    assert rise == [8_000_000, 14_500_000]
    assert fall == [8_000_000 + 3_200_000, 14_500_000 + 4_000_000]
    assert dut.plan.value == 1
    harness._plan(edges[:1], 12.0)
    assert dut.plan.value == 0 and dut.plan_count.value == 1


def test_plan_refuses_past_or_too_many_edges():
    harness, _ = planning_harness()
    with pytest.raises(CosimError, match="cannot be planned"):
        harness._plan(np.array([[11.0e-9, 5e9]]), 12.0)
    with pytest.raises(CosimError, match="fdiv edges in one interval"):
        harness._plan(np.tile([[20e-9, 5e9]], (SLOTS + 1, 1)), 12.0)


def test_slips_count_whole_periods_across_wakes():
    harness, _ = planning_harness()
    harness.counting_slips, harness.slip_base, harness.slips = True, None, 0
    period = harness.p.period
    rows = np.zeros((4, 4))
    rows[:, 1] = np.array([0.1, 0.2, 1.1, 0.9]) * period
    harness._rows(rows, False)
    assert harness.slips == 1
    rows[:, 1] = np.array([-0.1, -1.2, -0.8, -2.1]) * period
    harness._rows(rows, False)
    assert harness.slips == 4
    harness._rows(rows * 5, True)
    assert harness.slips == 4


def span_harness(vtune):
    harness = Harness.__new__(Harness)
    harness.reference_on = True
    harness.locked_span, harness.settled_span = LOCKED_SPAN, SETTLED_SPAN
    harness._span_codes = harness._span_vtune = None
    harness.loop = SimpleNamespace(vtune=vtune)
    return harness


def test_span_grows_only_while_codes_and_vtune_rest():
    locked = Outputs(band=17, fine=8, q_invert=0, preset=0, buf_en=1, bias_en=1, lol=0, lock=1,
                     state=STATE_TRACK, cause=0)
    harness = span_harness(0.5)
    assert harness._span(locked) == LOCKED_SPAN
    assert harness._span(locked) == SETTLED_SPAN
    harness.loop.vtune += 2 * SETTLED_MOVE
    assert harness._span(locked) == LOCKED_SPAN
    assert harness._span(replace(locked, fine=7)) == LOCKED_SPAN
    assert harness._span(replace(locked, fine=7)) == SETTLED_SPAN
    assert harness._span(replace(locked, lock=0)) == 1
    assert harness._span(replace(locked, fine=7)) == LOCKED_SPAN
    harness.settled_span = None
    assert harness._span(locked) == LOCKED_SPAN
    assert harness._span(locked) == LOCKED_SPAN


# ----------------------------------------------------------------------------
# Parameters as JSON
# ----------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    p = typical_parameters()
    path = tmp_path / "loop.json"
    save_parameters(p, path)
    copy = load_parameters(path)
    assert copy.pump_up == p.pump_up and copy.window == p.window and len(copy.tuning) == 32
    assert Tank(copy).frequency(3, 11, 0.41) == pytest.approx(Tank(p).frequency(3, 11, 0.41), abs=1e-3)


def test_parameters_garbled(tmp_path):
    with pytest.raises(ModelError, match="no such parameter file"):
        load_parameters(tmp_path / "absent.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{ pump_up: 1")
    with pytest.raises(ModelError, match="not JSON"):
        load_parameters(bad)
    data = parameters_to_dict(typical_parameters())
    with pytest.raises(ModelError, match="unknown loop parameter"):
        parameters_from_dict({**data, "pump_gain": 1.0})
    with pytest.raises(ModelError):
        parameters_from_dict({**data, "tuning": [{"band": 3, "vtune": [0.3]}]})


# ----------------------------------------------------------------------------
# Results and figures
# ----------------------------------------------------------------------------

def result(*checks):
    return {"checks": [(name, ok, "detail") for name, ok in checks], "figures": {}}


def all_results(**changes):
    results = {case: result((f"{case}_cal_fail", True), (f"{case}_lock_low", True))
               for case in BEYOND_BANK_CASES}
    results["good_start"] = result(("good_start_lock", True), ("good_start_held", True))
    results.update(changes)
    return results, ["good_start", *BEYOND_BANK_CASES]


def test_case_lines_count_failures_and_flag():
    results, cases = all_results()
    lines, failures, flagged = case_lines(results, cases)
    assert (failures, flagged) == (0, 1)
    assert lines[0] == "case good_start: pass"
    assert not any("=" in line for line in lines)

    results, cases = all_results(good_start=result(("a", False), ("b", True), ("c", False)))
    lines, failures, flagged = case_lines(results, cases)
    assert (failures, flagged) == (2, 1)
    assert "case good_start: MISS 2 of 3" in lines

    for case in (BEYOND_BANK_CASES[0], BEYOND_BANK_CASES[-1]):
        results, cases = all_results(**{case: result((f"{case}_cal_fail", False), (f"{case}_lock_low", True))})
        _, failures, flagged = case_lines(results, cases)
        assert (failures, flagged) == (1, 0)


def test_case_lines_refuse_missing_or_empty():
    results, cases = all_results()
    with pytest.raises(LogicBenchError, match="no result"):
        case_lines(results, [*cases, "reference_stop"])
    results, cases = all_results(good_start={"checks": [], "figures": {}})
    with pytest.raises(LogicBenchError, match="made no check"):
        case_lines(results, cases)


def test_read_results(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(json.dumps({"case": "a", "checks": [["x", True, "d"]], "figures": {"lock_us": 30.5}}) + "\n"
                    + json.dumps({"case": "b", "checks": [["y", False, "e"]], "figures": {}}) + "\n")
    results = read_results(path, ["a", "b"])
    assert results["a"]["figures"]["lock_us"] == 30.5
    assert results["b"]["checks"] == [("y", False, "e")]
    with pytest.raises(CosimRunError, match="no result from case"):
        read_results(path, ["a", "c"])
    with pytest.raises(CosimRunError, match="no result from case"):
        read_results(tmp_path / "absent.jsonl", ["a"])
    path.write_text('{"case": "a", "checks": [["x", true]]}\n')
    with pytest.raises(CosimRunError, match="garbled"):
        read_results(path, ["a"])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    with pytest.raises(CosimRunError, match="no simulator 'xcelium'"):
        run_cases(typical_parameters(), ["good_start"], tmp_path, simulator="xcelium")
    monkeypatch.setenv("PATH", str(tmp_path))
    for simulator in ("icarus", "verilator"):
        with pytest.raises(CosimRunError, match="not on PATH"):
            run_cases(typical_parameters(), ["good_start"], tmp_path, simulator=simulator)


# ----------------------------------------------------------------------------
# Figures for the model bench, typed-in tt parameters
# ----------------------------------------------------------------------------

def test_lock_time(tmp_path):
    lock = lock_time_us(typical_parameters(), tmp_path / "icarus")
    assert 20.0 < lock < 40.0

    # the model bench runs the logic in Verilator, which must lock at the same edge
    build = tmp_path / "verilator_build"
    assert lock_time_us(typical_parameters(), tmp_path / "first", "verilator", build) == pytest.approx(lock, abs=1e-3)
    assert lock_time_us(typical_parameters(), tmp_path / "again", "verilator", build) == pytest.approx(lock, abs=1e-3)


def test_window_margin(tmp_path):
    # typed-in tt: band 17 from -15 MHz, vtune 0.58 V; band 16 at the fitted tank, 0.68 V
    assert window_margin_mv(typical_parameters(), points=3, folder=tmp_path) \
        == pytest.approx(1e3 * (0.85 - 0.682), abs=5.0)
    with pytest.raises(ModelError):
        window_margin_mv(typical_parameters(), points=1, folder=tmp_path)


def test_short_ramp(tmp_path):
    assert ramp_slips(typical_parameters(), folder=tmp_path, start=-40.0, stop=-35.0) == 0


def test_bench_misses_a_search_without_its_end_code_check(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    search = rtl / "qd_band_search.sv"
    text = search.read_text()
    checks = ["fail  <= low_count < SLOW_LIMIT;", "fail  <= code == 5'd0 && low_count > FAST_LIMIT;"]
    for line in checks:
        assert text.count(line) == 1
        text = text.replace(line, "fail  <= 1'b0;")
    search.write_text(text)
    results = run_cases(typical_parameters(), ["tank_high_track"], tmp_path / "run", rtl=rtl)
    missed = [name for name, ok, _ in results["tank_high_track"]["checks"] if not ok]
    assert missed == ["tank_high_track_cause"]
