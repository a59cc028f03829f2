# ============================================================================
# test_bench_vco.py      Known-answer tests of the vco bench post
# ============================================================================

import math

import numpy as np
import pytest

from quelldrift.bench import vco
from quelldrift.measure import MeasureError

STEP = 2e-12
VOSC = 0.4
LOW, HIGH = 0.35, 0.85


def write_table(path, columns):
    names = list(columns)
    rows = [" " + " ".join(names)]
    for k in range(len(columns[names[0]])):
        rows.append(" " + " ".join(f"{columns[name][k]:.12e}" for name in names))
    path.write_text("\n".join(rows) + "\n")


def phase_of(t, frequency):
    return 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))))


def band_frequency(band, end):
    """A band plan of 30 MHz steps with 50 MHz across the window."""
    return 4.55e9 + 30e6 * band + (50e6 if end == "high" else 0.0)


# ----------------------------------------------------------------------------
# Sweep tables
# ----------------------------------------------------------------------------

def sweep_table(amplitude=lambda band, end: 1.0, amplitude_q=None, settle=None,
                frequency=band_frequency, gate_peak=1.45, bank_swing=0.1):
    """Half sines on the tank nodes, one band setting a point as the deck steps them.

    settle(band, end) gives a relative amplitude error that decays over the
    point, for the settle check.
    """
    amplitude_q = amplitude if amplitude_q is None else amplitude_q
    stop = vco.point_end(2 * vco.BANDS - 1)
    t = np.arange(0.0, stop + 10 * STEP, STEP)
    point = np.searchsorted([vco.point_end(j) for j in range(2 * vco.BANDS)], t)
    point = np.minimum(point, 2 * vco.BANDS - 1)
    places = [vco.point_place(j) for j in range(2 * vco.BANDS)]
    f = np.array([frequency(*places[j]) for j in point])
    amp_i = np.array([amplitude(*places[j]) for j in point])
    amp_q = np.array([amplitude_q(*places[j]) for j in point])
    if settle is not None:
        since = t - np.array([vco.point_end(j) - vco.DWELL for j in point])
        amp_i = amp_i * (1 + np.array([settle(*places[j]) for j in point]) * np.exp(-since / 0.3e-9))
    phase = phase_of(t, f)
    cell_i = amp_i * np.sin(phase)
    cell_q = amp_q * np.sin(phase - np.pi / 2)
    gate = 0.7 + (gate_peak - 0.7) * np.cos(phase + np.pi)
    table = {
        "time": t,
        "v(ip)": np.maximum(cell_i, 0), "v(in)": np.maximum(-cell_i, 0),
        "v(qp)": np.maximum(cell_q, 0), "v(qn)": np.maximum(-cell_q, 0),
        "v(gip)": gate, "v(gin)": 1.4 - gate, "v(gqp)": gate, "v(gqn)": 1.4 - gate,
        "v(vtune)": np.array([HIGH if places[j][1] == "high" else LOW for j in point]),
        "v(vosc)": np.full_like(t, VOSC),
        "v(code)": np.array([float(places[j][0]) for j in point]),
        "v(select)": np.array([1.0 if places[j][1] == "high" else 0.0 for j in point]),
    }
    for line, cell in vco.BANK_CELLS:
        table[f"v({line})"] = np.full_like(t, 1.2 if line in ("band0", "fine0") else 0.0)
        table[f"v(xcore.{cell}.a)"] = bank_swing * np.sin(phase)
        table[f"v(xcore.{cell}.b)"] = -bank_swing * np.sin(phase)
    return table


def test_sweep_point_known_answer():
    table = sweep_table(amplitude=lambda band, end: 1.1 if (band, end) == (7, "high") else 1.0)
    point = vco.sweep_point(table, 2 * vco.BANDS - 1 - 7)
    assert point["band"] == 7 and point["end"] == "high"
    assert point["amplitude_i"] == pytest.approx(1.1, rel=2e-3)
    assert point["amplitude_q"] == pytest.approx(1.1, rel=2e-3)
    assert point["frequency"] == pytest.approx(band_frequency(7, "high"), rel=1e-4)
    assert point["vtune"] == pytest.approx(HIGH)
    assert point["vosc"] == pytest.approx(VOSC)


@pytest.mark.parametrize("low_at, high_at", [((3, "low"), (28, "high")), ((28, "high"), (3, "low"))])
def test_swing_extremes_in_both_orders(low_at, high_at):
    def amplitude(band, end):
        return {low_at: 0.9, high_at: 1.3}.get((band, end), 1.1)
    table = sweep_table(amplitude=amplitude)
    points = [vco.sweep_point(table, j) for j in range(2 * vco.BANDS)]
    low, high = vco.swing_extremes(points)
    assert low == pytest.approx(0.9 / (math.pi * VOSC), rel=2e-3)
    assert high == pytest.approx(1.3 / (math.pi * VOSC), rel=2e-3)


def test_swing_takes_the_weaker_cell():
    points = [{"amplitude_i": 1.0, "amplitude_q": 0.96, "vosc": 0.4},
              {"amplitude_i": 0.97, "amplitude_q": 1.02, "vosc": 0.4}]
    low, high = vco.swing_extremes(points)
    assert low == pytest.approx(0.96 / (math.pi * 0.4))
    assert high == pytest.approx(1.02 / (math.pi * 0.4))


def test_sweep_point_refuses_an_unsettled_amplitude():
    table = sweep_table(settle=lambda band, end: 0.2 if (band, end) == (12, "low") else 0.0)
    vco.sweep_point(table, 11)
    with pytest.raises(MeasureError, match="band 12 at the window low: cell I amplitude not settled"):
        vco.sweep_point(table, 12)


@pytest.mark.parametrize("amp_q", [0.9, 1.1])
def test_sweep_point_refuses_unequal_cells(amp_q):
    table = sweep_table(amplitude_q=lambda band, end: amp_q)
    with pytest.raises(MeasureError, match="amplitudes differ"):
        vco.sweep_point(table, 0)


def test_sweep_point_refuses_a_deck_out_of_step():
    table = sweep_table()
    table["v(code)"] = table["v(code)"] + 1
    with pytest.raises(MeasureError, match="holds code"):
        vco.sweep_point(table, 5)


def test_sweep_point_refuses_a_short_run():
    table = sweep_table()
    keep = table["time"] < vco.point_end(40) - 1e-10
    table = {name: column[keep] for name, column in table.items()}
    with pytest.raises(MeasureError, match="sweep ends"):
        vco.sweep_point(table, 40)


def test_bracketing_bands():
    points = [{"band": band, "end": end, "frequency": band_frequency(band, end)}
              for band in range(vco.BANDS) for end in ("low", "high")]
    # 5.0 GHz lies between 4.55 + 0.03 B and that plus 0.05 for B = 14, 15
    assert vco.bracketing_bands(points) == [14, 15]
    assert vco.bracketing_bands(points, target=4.0e9) == []
    with pytest.raises(MeasureError, match="lacks"):
        vco.bracketing_bands(points[:-1])


# ----------------------------------------------------------------------------
# Oxide stress
# ----------------------------------------------------------------------------

def test_stress_known_answer():
    assert vco.stress(sweep_table(gate_peak=1.45)) == pytest.approx(1.45, rel=2e-3)


def test_stress_finds_the_switch_gate():
    table = sweep_table(amplitude=lambda band, end: 0.2, gate_peak=1.6)
    assert vco.stress(table) == pytest.approx(1.6, rel=2e-3)


def test_stress_finds_a_bank_switch():
    table = sweep_table(amplitude=lambda band, end: 0.2, gate_peak=0.8)
    table["v(xcore.xfq14.b)"] = table["v(xcore.xfq14.b)"] * 18
    assert vco.stress(table) == pytest.approx(1.8, rel=2e-3)


def test_stress_finds_a_varactor():
    table = sweep_table(amplitude=lambda band, end: 0.5, gate_peak=0.8)
    table["v(vtune)"] = np.full_like(table["time"], -1.2)
    assert vco.stress(table) == pytest.approx(1.7, rel=2e-3)


def test_stress_leaves_out_the_start():
    table = sweep_table(gate_peak=1.0)
    table["v(gip)"][table["time"] < vco.START - 1e-10] = 3.0
    assert vco.stress(table) == pytest.approx(vco.stress(sweep_table(gate_peak=1.0)))
    assert vco.stress(table) < 1.5


# ----------------------------------------------------------------------------
# Gain run
# ----------------------------------------------------------------------------

def select_of(t, bands):
    select = np.zeros_like(t)
    for k in range(bands):
        s = vco.segment_start(k)
        up = (t >= s) & (t < s + vco.RAMP)
        down = (t >= s + vco.RAMP) & (t < s + 2 * vco.RAMP)
        select[up] = (t[up] - s) / vco.RAMP
        select[down] = 1 - (t[down] - s - vco.RAMP) / vco.RAMP
    return select


def kvco_table(gain=lambda v: 150e6 + 0 * v, capacitance=lambda v: 0.4e-12 + 0 * v, bands=2,
               first=14, drift=2e14, lag=1e6, leak=3e-6, centre_hz=5.0e9):
    """vtune ramps as in the deck. The frequency integrates gain over vtune
    and drifts with time, and each ramp direction reads lag Hz behind."""
    stop = vco.segment_start(bands - 1) + 2 * vco.RAMP
    t = np.arange(0.0, stop + 10 * STEP, STEP)
    select = select_of(t, bands)
    vtune = LOW + select * (HIGH - LOW)
    grid = np.linspace(LOW, HIGH, 2001)
    curve = np.concatenate(([0.0], np.cumsum(0.5 * (gain(grid[1:]) + gain(grid[:-1])) * np.diff(grid))))
    slope = np.gradient(vtune, t)
    frequency = centre_hz + np.interp(vtune, grid, curve) + drift * t - lag * np.sign(slope)
    code = first + np.clip(np.floor((t - vco.START + vco.HOLD) / (2 * vco.RAMP + vco.HOLD)), 0, bands - 1)
    phase = phase_of(t, frequency)
    cell = np.sin(phase)
    power_current = 10e-3 * (1 + 0.5 * np.sin(2 * phase))
    return {
        "time": t, "v(ip)": np.maximum(cell, 0), "v(in)": np.maximum(-cell, 0),
        "v(qp)": np.maximum(-np.cos(phase), 0), "v(qn)": np.maximum(np.cos(phase), 0),
        "v(vtune)": vtune, "v(code)": code, "v(select)": select,
        "i(vmtune)": (capacitance(vtune) + vco.VTUNE_BENCH_CAP) * slope + leak + 5e-4 * np.sin(2 * phase),
        "v(vosc)": np.full_like(t, VOSC), "v(xcoils.ctr)": np.full_like(t, VOSC - 0.012),
        "i(vvosc)": -power_current,
        "v(vref_lo)": np.full_like(t, LOW), "v(vref_hi)": np.full_like(t, HIGH),
    }


def test_kvco_points_known_answer():
    points, low, high = vco.kvco_points(kvco_table())
    assert (low, high) == (pytest.approx(LOW), pytest.approx(HIGH))
    assert [point["band"] for point in points] == [14] * 6 + [15] * 6
    centres = [LOW + fraction * (HIGH - LOW) for fraction in vco.KVCO_POINTS]
    assert [point["vtune"] for point in points[:6]] == pytest.approx(centres)
    for point in points:
        assert point["gain"] == pytest.approx(150e6, rel=0.02)
        assert point["capacitance"] == pytest.approx(0.4e-12, rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_kvco_points_follow_a_sloped_gain_both_ways(sign):
    def gain(v):
        return 150e6 + sign * 200e6 * (v - 0.6)

    def capacitance(v):
        return 0.4e-12 + sign * 0.4e-12 * (v - 0.6)
    points, _, _ = vco.kvco_points(kvco_table(gain=gain, capacitance=capacitance, bands=1))
    for point in points:
        assert point["gain"] == pytest.approx(gain(point["vtune"]), rel=0.05)
        assert point["capacitance"] == pytest.approx(capacitance(point["vtune"]), rel=0.05)
    gains = [point["gain"] for point in points]
    assert (gains[-1] - gains[0]) * sign > 70e6


def test_kvco_band_count():
    assert vco.kvco_band_count(kvco_table(bands=3)) == 3
    table = kvco_table(bands=2)
    keep = table["time"] < vco.segment_start(1) + vco.RAMP
    with pytest.raises(MeasureError, match="inside a ramp"):
        vco.kvco_band_count({name: column[keep] for name, column in table.items()})


def test_kvco_band_count_refuses_a_run_cut_early_in_the_first_ramp():
    table = kvco_table(bands=1)
    keep = table["time"] < vco.START + 0.5e-9
    with pytest.raises(MeasureError, match="inside a ramp"):
        vco.kvco_band_count({name: column[keep] for name, column in table.items()})


def test_kvco_refuses_a_stuck_vtune():
    table = kvco_table()
    table["v(vtune)"] = np.full_like(table["time"], 0.6)
    with pytest.raises(MeasureError, match="cycles near"):
        vco.kvco_points(table)


def test_reference_point_refuses_an_unsettled_start():
    table = kvco_table(drift=0)
    t = table["time"]
    grow = 1 + 0.05 * (t - vco.START) / 1e-9
    for node in ("v(ip)", "v(in)"):
        table[node] = table[node] * grow
    with pytest.raises(MeasureError, match="gain run start: cell I amplitude not settled"):
        vco.reference_point(table)


def test_reference_point_known_answer():
    reference = vco.reference_point(kvco_table(drift=0))
    assert reference["frequency"] == pytest.approx(5.0e9, rel=1e-4)
    assert reference["drop"] == pytest.approx(0.012, rel=1e-6)
    assert reference["power"] == pytest.approx(4e-3, rel=2e-3)


# ----------------------------------------------------------------------------
# Gate probe and coil
# ----------------------------------------------------------------------------

def write_gate(path, capacitances, drain=None, frequency=5e9):
    drain = [0.3 * value for value in capacitances] if drain is None else drain
    omega = 2 * math.pi * frequency
    rows = []
    for capacitance, part in zip(capacitances, drain):
        rows.append(" frequency         i(vforce_gip)     i(vforce_gip)     i(vforce_ip)      i(vforce_ip)")
        rows.append(f" {frequency:.10e} {-2e-5:.10e} {-omega * capacitance:.10e} {1e-6:.10e} {omega * part:.10e}")
    path.write_text("\n".join(rows) + "\n")


def test_read_gate_known_answer(tmp_path):
    values = np.linspace(150e-15, 210e-15, vco.GATE_SAMPLES)
    write_gate(tmp_path / "gate.txt", values)
    gate = vco.read_gate(tmp_path / "gate.txt")
    assert gate[:, 0] == pytest.approx(values, rel=1e-9)
    assert gate[:, 1] == pytest.approx(0.3 * values, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_read_gate_keeps_each_sample_for_the_worst(tmp_path, order):
    values = np.full(vco.GATE_SAMPLES, 150e-15)
    values[3] = 200e-15
    write_gate(tmp_path / "gate.txt", values[::order])
    assert vco.read_gate(tmp_path / "gate.txt")[:, 0].max() == pytest.approx(200e-15)


def test_read_gate_refuses_bad_tables(tmp_path):
    path = tmp_path / "gate.txt"
    with pytest.raises(MeasureError, match="no such"):
        vco.read_gate(path)
    write_gate(path, [150e-15] * (vco.GATE_SAMPLES - 1))
    with pytest.raises(MeasureError, match="probe runs"):
        vco.read_gate(path)
    write_gate(path, [-150e-15] * vco.GATE_SAMPLES)
    with pytest.raises(MeasureError, match="not capacitive"):
        vco.read_gate(path)
    header = " frequency i(vforce_gip) i(vforce_gip) i(vforce_ip) i(vforce_ip)\n"
    path.write_text(header + " 5e9 x 1 0 0\n")
    with pytest.raises(MeasureError, match="unparsed"):
        vco.read_gate(path)
    path.write_text(header + " 5e9 1 1\n")
    with pytest.raises(MeasureError, match="columns"):
        vco.read_gate(path)
    path.write_text(" frequency v(gip) v(gip)\n 5e9 1 1\n")
    with pytest.raises(MeasureError, match="header"):
        vco.read_gate(path)


def test_coil_known_answer():
    omega = 2 * np.pi * 5e9
    ac = {"frequency": np.array([5e9]), "v(cp)": np.array([1.8 + 20j]), "v(cn)": np.array([-1.8 - 20j])}
    coil = vco.coil_figures(ac)
    assert coil["coil_q"] == pytest.approx(40 / 3.6)
    assert coil["inductance"] == pytest.approx(40 / omega)
    ac["v(cp)"] = np.array([-1.8 + 20j])
    ac["v(cn)"] = np.array([1.8 - 20j])
    with pytest.raises(MeasureError, match="not inductive"):
        vco.coil_figures(ac)


# ----------------------------------------------------------------------------
# Whole post
# ----------------------------------------------------------------------------

def write_run(folder, gate_values):
    omega = 2 * np.pi * 5e9
    (folder / "vco_ac.txt").write_text(
        " frequency v(cp) v(cp) v(cn) v(cn)\n"
        f" 5e9 1.8 20 -1.8 -20\n")
    write_table(folder / "vco_sweep.txt", sweep_table(
        amplitude=lambda band, end: 1.05 if end == "low" else 1.2))
    write_table(folder / "vco_kvco.txt", kvco_table(first=14, bands=2, drift=0))
    write_gate(folder / "vco_gate.txt", gate_values)
    return omega


def printed_figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    vco.main()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    return printed


def test_main_from_files(tmp_path, monkeypatch, capsys):
    gate_values = np.full(vco.GATE_SAMPLES, 150e-15)
    gate_values[5] = 180e-15
    omega = write_run(tmp_path, gate_values)
    printed = printed_figures(tmp_path, monkeypatch, capsys)

    # tank of a 5.0 GHz cycle on the primary's 40/omega henry
    tank = 1 / (omega ** 2 * 40 / omega)
    assert printed["cgs_ratio"] == [pytest.approx(180e-15 / tank, rel=1e-3)]
    assert printed["gate_cap_ff"] == [pytest.approx(180, rel=1e-6)]
    assert printed["gate_drain_cap_ff"] == [pytest.approx(54, rel=1e-6)]
    assert printed["swing_ratio"] == [pytest.approx(1.05 / (math.pi * VOSC), rel=2e-3),
                                      pytest.approx(1.2 / (math.pi * VOSC), rel=2e-3)]
    assert printed["kvco_min_mhz_v"] == [pytest.approx(150, rel=0.02)]
    assert printed["kvco_max_mhz_v"] == [pytest.approx(150, rel=0.02)]
    assert printed["vtune_cap_ff"] == [pytest.approx(400, rel=0.02)]
    assert printed["coil_q"] == [pytest.approx(40 / 3.6, rel=1e-4)]
    assert printed["coil_dc_drop_mv"] == [pytest.approx(12, rel=1e-4)]
    assert printed["stress_v"] == [pytest.approx(1.45, rel=2e-3)]

    # bands 14 and 15 bracket 5.0 GHz in band_frequency
    rows = (tmp_path / "vco_kvco_points.txt").read_text().splitlines()
    assert rows[0].split() == ["band", "vtune_v", "kvco_mhz_v", "vtune_cap_ff"]
    assert {int(row.split()[0]) for row in rows[1:]} == {14, 15}


def test_main_refuses_a_gain_run_without_every_band(tmp_path, monkeypatch):
    write_run(tmp_path, np.full(vco.GATE_SAMPLES, 150e-15))
    write_table(tmp_path / "vco_kvco.txt", kvco_table(first=14, bands=1, drift=0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match=r"bands \[15\] reach"):
        vco.main()


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="vco_ac"):
        vco.main()


def test_main_fails_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        vco.main()
