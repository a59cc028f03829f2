# ============================================================================
# vco.py      Swing, stress, gain and loads of the oscillator
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from quelldrift import measure
from quelldrift.measure import MeasureError, integral, mean_over, read_ac

# Settled windows of the step run, which holds vcp low, ramps it up, holds it
# high and ramps it back down (the deck's pwl). Each window ends where a ramp
# starts.
HOLD_WINDOWS = ((2.5e-9, 4.0e-9), (5.2e-9, 6.5e-9), (7.7e-9, 9.0e-9))

# the two cells must agree this closely in amplitude
CELL_MATCH = 0.05

SWITCHES = (("gip", "ip"), ("gin", "in"), ("gqp", "qp"), ("gqn", "qn"))
TANK = ("ip", "in", "qp", "qn")
BANK_CELLS = (("band0", "xbi0"), ("band30", "xbi30"), ("fine0", "xfi0"), ("fine14", "xfi14"),
              ("band0", "xbq0"), ("band30", "xbq30"), ("fine0", "xfq0"), ("fine14", "xfq14"))


# ----------------------------------------------------------------------------
# Tables and cycle averages
# ----------------------------------------------------------------------------

def cycle_span(t, wave, t_from=0.0, t_to=math.inf):
    """First and last rising zero crossing of wave within [t_from, t_to]."""
    edges = measure.crossings(t, wave, 0.0, "rise")
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} cycles between {t_from:.3g} and {t_to:.3g} s")
    return edges[0], edges[-1]


def window_frequency(t, wave, t0, t1):
    """Frequency from the whole cycles between rising crossings t0 and t1."""
    return measure.count_edges(t, wave, 0.0, t0, t1) / (t1 - t0)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def coil_figures(ac):
    """Q and inductance of the primary, and Cgs of the switch, at the AC point."""
    omega = 2 * math.pi * ac["frequency"][0]
    impedance = (ac["v(cp)"] - ac["v(cn)"])[0]
    if impedance.real <= 0 or impedance.imag <= 0:
        raise MeasureError(f"primary impedance {impedance:.4g} is not inductive with loss")
    return {
        "coil_q": impedance.imag / impedance.real,
        "inductance": impedance.imag / omega,
        "cgs": abs(ac["i(vgsw)"][0].imag) / omega,
    }


def stress(wave, bank):
    """Largest gate-oxide voltage over the switches, varactors and bank cells."""
    worst = 0.0
    for gate, drain in SWITCHES:
        worst = max(worst, np.max(np.abs(wave[f"v({gate})"] - wave[f"v({drain})"])),
                    np.max(np.abs(wave[f"v({gate})"])))
    for node in TANK:
        worst = max(worst, np.max(np.abs(wave[f"v({node})"] - wave["v(vtune)"])),
                    np.max(np.abs(wave[f"v({node})"])))
    for line, cell in BANK_CELLS:
        for side in ("a", "b"):
            inner = bank[f"v(xcore.{cell}.{side})"]
            worst = max(worst, np.max(np.abs(bank[f"v({line})"] - inner)))
        worst = max(worst, np.max(np.abs(bank[f"v({line})"])))
    return worst


def running_figures(wave, bank):
    t = wave["time"]
    cell_i = wave["v(ip)"] - wave["v(in)"]
    cell_q = wave["v(qp)"] - wave["v(qn)"]
    t0, t1 = cycle_span(t, cell_i)

    amplitude_i = measure.amplitude(t, cell_i, t0)
    amplitude_q = measure.amplitude(t, cell_q, t0)
    if abs(amplitude_q - amplitude_i) > CELL_MATCH * amplitude_i:
        raise MeasureError(f"cell amplitudes differ: I {amplitude_i:.4g} V, Q {amplitude_q:.4g} V")

    vosc = mean_over(t, wave["v(vosc)"], t0, t1)
    power = mean_over(t, -wave["i(vvosc)"] * wave["v(vosc)"], t0, t1)
    drop = mean_over(t, wave["v(vosc)"] - wave["v(xcoils.ctr)"], t0, t1)
    return {
        "frequency": measure.frequency(t, cell_i, 0.0, t0),
        "swing_ratio": 0.5 * (amplitude_i + amplitude_q) / (math.pi * vosc),
        "stress": stress(wave, bank),
        "power": power,
        "drop": drop,
    }


def step_figures(step):
    """Gain and vtune capacitance from the vcp step up and back down.

    The oscillator is still settling slowly, so each figure is solved together
    with a constant drift: frequency drifting with time, and a constant current
    into vtune. The drift drops out because the step goes both ways.
    """
    t = step["time"]
    cell_i = step["v(ip)"] - step["v(in)"]
    spans = [cycle_span(t, cell_i, *window) for window in HOLD_WINDOWS]
    freq = np.array([window_frequency(t, cell_i, *span) for span in spans])
    vtune = np.array([mean_over(t, step["v(vtune)"], *span) for span in spans])
    middle = np.array([0.5 * (a + b) for a, b in spans])
    if min(vtune[1] - vtune[0], vtune[1] - vtune[2]) < 0.01:
        raise MeasureError(f"vtune moved only to {vtune[1]:.4g} V from {vtune[0]:.4g} and {vtune[2]:.4g} V")

    # f = f0 + gain * vtune + drift * t
    gain = np.linalg.solve(np.column_stack((np.ones(3), vtune, middle)), freq)[1]

    # charge = capacitance * change of vtune + leak * time, up and down
    ends = [span[1] for span in spans]
    charge = [integral(t, step["i(vmtune)"], ends[k], ends[k + 1]) for k in range(2)]
    system = [[vtune[k + 1] - vtune[k], ends[k + 1] - ends[k]] for k in range(2)]
    capacitance = np.linalg.solve(np.array(system), np.array(charge))[0]
    return {"gain": gain, "vtune_cap": capacitance}


def figures(folder):
    folder = Path(folder)
    ac = read_ac(folder / "vco_ac.txt", ["v(cp)", "v(cn)", "i(vgsw)"])
    wave = measure.read_wrdata(folder / "vco_wave.txt",
                               [f"v({node})" for pair in SWITCHES for node in pair]
                               + ["v(vtune)", "v(vosc)", "v(xcoils.ctr)", "i(vvosc)"])
    bank = measure.read_wrdata(folder / "vco_bank.txt",
                               [f"v({line})" for line, _ in BANK_CELLS]
                               + [f"v(xcore.{cell}.{side})" for _, cell in BANK_CELLS
                                  for side in ("a", "b")])
    step = measure.read_wrdata(folder / "vco_step.txt", ["v(ip)", "v(in)", "v(vtune)", "i(vmtune)"])

    coil = coil_figures(ac)
    running = running_figures(wave, bank)
    tuning = step_figures(step)
    tank = 1.0 / ((2 * math.pi * running["frequency"]) ** 2 * coil["inductance"])
    return {
        "f_ghz": running["frequency"] / 1e9,
        "swing_ratio": running["swing_ratio"],
        "cgs_ratio": coil["cgs"] / tank,
        "stress_v": running["stress"],
        "coil_q": coil["coil_q"],
        "coil_dc_drop_mv": running["drop"] * 1e3,
        "vtune_cap_ff": tuning["vtune_cap"] * 1e15,
        "kvco_mhz_v": tuning["gain"] / 1e6,
        "power_mw": running["power"] * 1e3,
        "tank_cap_ff": tank * 1e15,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("vco: SIGNOFF_DIR is not set")
    try:
        measure.print_figures(figures(folder))
    except MeasureError as error:
        sys.exit(f"vco: {error}")


if __name__ == "__main__":
    main()
