# ============================================================================
# report.py      Loop figures of the design values and varactor
# ============================================================================

import dataclasses

from quelldrift.measure import print_figures
from quelldrift.model import figures, linear, sampled
from quelldrift.model.parameters import LoopParameters, NoiseSources, Spectrum

# Local Kvco of the inversion-mode varactor of the first cut (MHz/V), typed in
# from the notes on the loop and the oscillator
INVERSION_MID_WINDOW = (107e6, 232e6)       # over the corners
INVERSION_ACROSS_WINDOW = (40e6, 210e6)     # tt

STEP = 100e-12                              # s


def extremes(p, slopes):
    """Bandwidth and margin extremes over a set of local slopes."""
    low, high = linear.bandwidth_extremes(p, slopes)
    return {
        "bandwidth_low_mhz":     low / 1e6,
        "bandwidth_high_mhz":    high / 1e6,
        "phase_margin_deg":      linear.worst_phase_margin(p, slopes),
    }


def linear_figures(p, kvco):
    return {
        "kvco_mhz_v":            kvco / 1e6,
        "crossover_mhz":         linear.crossover_hz(p, kvco) / 1e6,
        "bandwidth_mhz":         linear.bandwidth_hz(p, kvco) / 1e6,
        "phase_margin_deg":      linear.phase_margin_deg(p, kvco),
        "peaking_db":            linear.peaking_db(p, kvco),
    }


def delayed_figures(p, kvco):
    gain = linear.open_loop_delayed
    return {
        "delayed_crossover_mhz":     linear.crossover_hz(p, kvco, gain) / 1e6,
        "delayed_bandwidth_mhz":     linear.bandwidth_hz(p, kvco, gain) / 1e6,
        "delayed_phase_margin_deg":  linear.phase_margin_deg(p, kvco, gain),
    }


def design_figures(p):
    step = sampled.phase_step(p, STEP, cycles=1200)
    resistors_only = NoiseSources(*[Spectrum.flat(0.0)] * 4)
    budget = figures.jitter_budget(dataclasses.replace(p, noise=resistors_only))
    return {
        **linear_figures(p, p.kvco_at_lock()),
        **delayed_figures(p, p.kvco_at_lock()),
        "settling_1pct_us":      figures.settling_time(step.time, step.error, STEP) / 1e-6,
        "spur_dbc":              figures.spur_dbc(p),
        "jitter_r1_fs":          budget["r1"] / 1e-15,
        "jitter_r3_fs":          budget["r3"] / 1e-15,
        "jitter_resistors_fs":   budget["total"] / 1e-15,
    }


def main():
    design = LoopParameters()
    print("# design values, matched pump, no leakage")
    print_figures(design_figures(design))

    print("# first-cut pump at tt: 101.7 and 101.3 uA at vcp 0.6 V, 9.2 nA idle")
    print_figures({"spur_dbc": figures.spur_dbc(
        dataclasses.replace(design, pump_up=101.7e-6, pump_down=101.3e-6, leakage=9.2e-9))})

    print("# first-cut pump at slow: 4.1% mismatch at vcp 0.35 V, 18.8 nA idle")
    print_figures({"spur_dbc": figures.spur_dbc(
        dataclasses.replace(design, pump_up=100.2e-6, pump_down=96.2e-6, leakage=18.8e-9))})

    print("# inversion-mode varactor, mid window over the corners")
    print_figures(extremes(design, INVERSION_MID_WINDOW))
    print("# inversion-mode varactor, across the window at tt")
    print_figures(extremes(design, INVERSION_ACROSS_WINDOW))
    for kvco in sorted(INVERSION_MID_WINDOW + INVERSION_ACROSS_WINDOW):
        print(f"# inversion-mode varactor at {kvco / 1e6:.0f} MHz/V")
        print_figures(linear_figures(design, kvco))


if __name__ == "__main__":
    main()
