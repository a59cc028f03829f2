# ============================================================================
# test_bench_vco.py      Known-answer tests of the vco bench post
# ============================================================================

import math

import numpy as np
import pytest

from quelldrift.bench import vco
from quelldrift.measure import MeasureError

FREQ = 5.0e9


def write_table(path, columns):
    names = list(columns)
    rows = [" " + " ".join(names)]
    for k in range(len(columns[names[0]])):
        rows.append(" " + " ".join(f"{columns[name][k]:.12e}" for name in names))
    path.write_text("\n".join(rows) + "\n")


def half_sines(t, amp, phase, freq=FREQ):
    wave = amp * np.sin(2 * np.pi * freq * t - phase)
    return np.maximum(wave, 0.0), np.maximum(-wave, 0.0)


def running_tables(amp=1.2, amp_q=None, vosc=0.4, current=10e-3, drop=0.012, gate_peak=1.4):
    amp_q = amp if amp_q is None else amp_q
    t = np.linspace(0.0, 20 / FREQ, 20 * 200 + 1)
    ip, in_ = half_sines(t, amp, 0.0)
    qp, qn = half_sines(t, amp_q, np.pi / 2)
    gate = 0.7 + (gate_peak - 0.7) * np.cos(2 * np.pi * FREQ * t + np.pi / 2)
    wave = {
        "time": t, "v(ip)": ip, "v(in)": in_, "v(qp)": qp, "v(qn)": qn,
        "v(gip)": gate, "v(gin)": 1.4 - gate, "v(gqp)": gate, "v(gqn)": 1.4 - gate,
        "v(vtune)": np.full_like(t, 0.6), "v(vosc)": np.full_like(t, vosc),
        "v(xcoils.ctr)": np.full_like(t, vosc - drop),
        "i(vvosc)": -current * (1 + 0.5 * np.sin(4 * np.pi * FREQ * t)),
    }
    bank = {"time": t}
    for line, cell in vco.BANK_CELLS:
        bank[f"v({line})"] = np.full_like(t, 1.2 if line in ("band0", "fine0") else 0.0)
        bank[f"v(xcore.{cell}.a)"] = 0.1 * np.sin(2 * np.pi * FREQ * t)
        bank[f"v(xcore.{cell}.b)"] = -0.1 * np.sin(2 * np.pi * FREQ * t)
    return wave, bank


def step_table(gain=150e6, cap=0.6e-12, leak=2e-9, drift=1e15):
    """vcp up from 0.55 to 0.65 V and back, with cap drawing charge.

    The frequency drifts by drift Hz/s and a constant leak flows as well.
    """
    t = np.arange(0.0, 9.0e-9, 1e-12)
    vtune = np.interp(t, [0, 4e-9, 5e-9, 6.5e-9, 7.5e-9, 1], [0.55, 0.55, 0.65, 0.65, 0.55, 0.55])
    freq = 5.0e9 + gain * (vtune - 0.6) + drift * t
    phase = 2 * np.pi * np.cumsum(freq) * 1e-12
    ripple = 2e-3 * np.sin(2 * phase)
    current = cap * np.gradient(vtune, t) + leak + ripple
    ip, in_ = np.maximum(np.sin(phase), 0), np.maximum(-np.sin(phase), 0)
    return {"time": t, "v(ip)": ip, "v(in)": in_, "v(vtune)": vtune, "i(vmtune)": current}


# ----------------------------------------------------------------------------
# AC table
# ----------------------------------------------------------------------------

def test_read_ac_pairs(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(cp) v(cp) i(vgsw) i(vgsw)\n 5e9 1.5 40 0 -0.004\n")
    table = vco.read_ac(path, ["v(cp)", "i(vgsw)"])
    assert table["v(cp)"][0] == pytest.approx(1.5 + 40j)
    assert table["i(vgsw)"][0] == pytest.approx(-0.004j)


@pytest.mark.parametrize("text", [
    " time v(cp) v(cp)\n 0 1 2\n",
    " frequency v(cp) v(cn)\n 5e9 1 2\n",
    " frequency v(cp) v(cp)\n 5e9 1 x\n",
    "",
])
def test_read_ac_rejects_garbled(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        vco.read_ac(path, ["v(cp)"])


def test_read_ac_rejects_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        vco.read_ac(tmp_path / "ac.txt", [])
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(cp) v(cp)\n 5e9 1 2\n")
    with pytest.raises(MeasureError, match="i\\(vgsw\\)"):
        vco.read_ac(path, ["i(vgsw)"])


def test_coil_known_answer():
    omega = 2 * np.pi * FREQ
    ac = {"frequency": np.array([FREQ]),
          "v(cp)": np.array([1.8 + 20j]), "v(cn)": np.array([-1.8 - 20j]),
          "i(vgsw)": np.array([omega * 140e-15 * 1j])}
    coil = vco.coil_figures(ac)
    assert coil["coil_q"] == pytest.approx(40 / 3.6)
    assert coil["inductance"] == pytest.approx(40 / omega)
    assert coil["cgs"] == pytest.approx(140e-15)


# ----------------------------------------------------------------------------
# Running oscillator
# ----------------------------------------------------------------------------

def test_running_known_answer():
    wave, bank = running_tables()
    figures = vco.running_figures(wave, bank)
    assert figures["frequency"] == pytest.approx(FREQ, rel=1e-4)
    assert figures["swing_ratio"] == pytest.approx(1.2 / (math.pi * 0.4), rel=1e-3)
    assert figures["power"] == pytest.approx(4e-3, rel=1e-3)
    assert figures["drop"] == pytest.approx(0.012, rel=1e-6)
    assert figures["stress"] == pytest.approx(1.4, rel=1e-3)


def test_stress_finds_a_bank_cell():
    wave, bank = running_tables()
    bank["v(xcore.xfq14.b)"] = bank["v(xcore.xfq14.b)"] * 18
    assert vco.stress(wave, bank) == pytest.approx(1.8, rel=1e-3)


def test_stress_finds_a_varactor():
    wave, bank = running_tables()
    wave["v(vtune)"] = np.full_like(wave["time"], -0.8)
    assert vco.stress(wave, bank) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("amp_q", [1.0, 1.4])
def test_running_rejects_unequal_cells(amp_q):
    wave, bank = running_tables(amp=1.2, amp_q=amp_q)
    with pytest.raises(MeasureError, match="amplitudes"):
        vco.running_figures(wave, bank)


# ----------------------------------------------------------------------------
# vcp step
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [150e6, -80e6])
def test_step_known_answer(gain):
    figures = vco.step_figures(step_table(gain=gain))
    assert figures["gain"] == pytest.approx(gain, rel=0.02)
    assert figures["vtune_cap"] == pytest.approx(0.6e-12, rel=0.02)


@pytest.mark.parametrize("leak", [-40e-6, 40e-6])
def test_step_cancels_drift_and_leak(leak):
    figures = vco.step_figures(step_table(leak=leak, drift=-3e15))
    assert figures["gain"] == pytest.approx(150e6, rel=0.02)
    assert figures["vtune_cap"] == pytest.approx(0.6e-12, rel=0.02)


def test_step_rejects_a_stuck_vtune():
    step = step_table()
    step["v(vtune)"] = np.full_like(step["time"], 0.6)
    with pytest.raises(MeasureError, match="vtune"):
        vco.step_figures(step)


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="vco_ac"):
        vco.main()


def test_figures_from_files(tmp_path, monkeypatch, capsys):
    omega = 2 * np.pi * FREQ
    (tmp_path / "vco_ac.txt").write_text(
        f" frequency v(cp) v(cp) v(cn) v(cn) i(vgsw) i(vgsw)\n"
        f" {FREQ:e} 1.8 20 -1.8 -20 0 {omega * 140e-15:e}\n")
    wave, bank = running_tables()
    write_table(tmp_path / "vco_wave.txt", wave)
    write_table(tmp_path / "vco_bank.txt", bank)
    write_table(tmp_path / "vco_step.txt", step_table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    vco.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    tank = 1 / (omega ** 2 * 40 / omega)
    assert float(printed["cgs_ratio"]) == pytest.approx(140e-15 / tank, rel=1e-3)
    assert float(printed["kvco_mhz_v"]) == pytest.approx(150, rel=0.02)
    assert float(printed["coil_q"]) == pytest.approx(40 / 3.6, rel=1e-4)
