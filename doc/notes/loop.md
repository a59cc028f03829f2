# Loop closure

The loop is a charge-pump PLL with a third-order passive filter, closed here with every analog block as first-cut transistors. Every figure in this note is from the schematic, and each names the run that made it.

## 1. Design from the measured oscillator

The plan's loop assumed Kvco = 150 MHz/V and 0.5 to 0.9 pF on vtune. The oscillator benches measured the values in the table below (vco bench at mid band, fine code 8, vtune at vdd/2, tuning bench over all bands at both window ends).

| Corner | Kvco at mid window, vco bench (MHz/V) | Kvco over bands, tuning bench (MHz/V) | vtune capacitance (fF) |
|---|---|---|---|
| tt | 164 (158 with qd_bias on vg) | 134 to 190 | 397 (394 with qd_bias) |
| slow | 107 | 82 to 149 | 371 |
| fast | 232 | 179 to 233 | 430 |

The vtune capacitance is smaller than the plan's estimate, so the cap_cmim part of C3 in qd_filter was raised from 0.78 pF to 1.07 pF. C3 is then 1.5 pF in total with the oscillator's 0.40 pF, the comparator's 8 fF and 20 fF of wire. R1, C1, C2 and R3 stay at 13 kΩ, 56 pF, 1.5 pF and 2.7 kΩ.

The continuous-time loop (quelldrift.loopdesign, with ICP scaled by vdd over rppd and the filter's R and C at their corners) gives these figures with the measured Kvco at mid window.

| Corner | Crossover (MHz) | Phase margin (°) | −3 dB bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|
| tt | 1.00 | 63.2 | 1.54 | 1.4 |
| slow | 0.64 | 63.5 | 0.95 | 1.7 |
| fast | 1.45 | 61.6 | 2.30 | 1.3 |

The margin holds, but Kvco moves from 107 to 232 MHz/V between the slow and fast corners, against the ±25% that the plan allows for ICP·R1·Kvco. The inversion-mode varactor only inverts near the crest of the half sine, so its slope follows threshold and amplitude. The bandwidth rows (1.0 to 2.0 MHz) are judged by the model, which is not built yet; on this estimate they would miss at slow and fast. A varactor bias that tracks threshold, or a pump current that follows the varactor, is the fix to study before the corners are brought up.

## 2. Closing the loop

The loop was first closed on behavioural blocks (benches/behavioural/: an XSPICE detector, a B-source pump and bias, an ideal filter, and a phase-integrating oscillator with divide-by-32), then each block was swapped for its transistors with the loop held locked. The runs below are the loop_swaps bench at tt (`make swaps`), each 3 µs from the preset (vtune at vmid, band 16, fine code 8, the reference's first edge 1 ns after fdiv's). The oscillator and dividers stay behavioural, fitted to the transistor oscillator at tt: 4.9911 GHz at 0.600 V, 131.9 MHz/V, 358 fF on vtune.

| Run | Transistor blocks | Locked | Settling to 2% (µs) | Static error (ps) | Run time |
|---|---|---|---|---|---|
| swap0 | none | 1 | 1.37 | 32.8 | 6 s |
| swap1 | filter | 1 | 1.42 | 32.9 | 7 s |
| swap2 | filter, pump | 1 | 1.47 | 32.7 | 4 min 31 s |
| swap3 | filter, pump, detector | 1 | 1.36 | 17.1 | 8 min 12 s |
| swap4 | filter, pump, detector, bias | 1 | 1.33 | 16.9 | 9 min 37 s |

The settling is set by the frequency error at the preset: at vmid the oscillator runs 9 MHz low, so vtune has to move to 0.667 V.

The last two swaps, the dividers and the oscillator with its coils and output slices, are the whole loop on transistors. A first run of it (find_edge of the loop bench, 14 ns of the whole loop at tt) took 6 min 49 s, 29 s per ns, so one 20 ns window takes about 10 minutes. The full run from the preset needs about 1.5 µs (swap4 above), which comes to 10 to 12 hours a corner, and even from the lock voltage with a 1 ns phase error it needs about 0.6 µs, 4 to 5 hours. The loop bench therefore uses the two runs that the specification allows.

## 3. Loop bench

The loop bench (quelldrift.bench.loop) runs at each corner:

1. The oscillator fit: the transistor core, coils, qd_bias and the four output slices into 100 fF each, with vtune stepped 50 mV either side of vdd/2. It finds the band nearest 5 GHz at mid window and returns f0, Kvco and the vtune capacitance there.
2. The settling run: qd_pfd, qd_cp, qd_filter and qd_bias on transistors, the oscillator and dividers behavioural and fitted in step 1 (vtune capacitance included), from the preset (vtune at vmid) with the reference 1 ns late, for 3 µs. It prints settle_locked, settle_time_us and the static error.
3. The transistor run: circuits/quelldrift.sp whole, started in lock (the filter at the settling run's final vtune, the tanks kicked to full amplitude in quadrature), with the reference 1% of its period after fdiv, for ten reference cycles. A shorter run without the reference first finds fdiv's first edge, because the divider starts from an unknown state. It prints the edge counts, the clk0 edges in each fdiv period, the net up minus dn pulse, the vtune step and power_mw over whole reference cycles.

`locked` is 1 only when the settling run holds the phase error within 2% of a reference period over its last 20 cycles with equal edge counts, and the transistor run counts 11 reference and 11 fdiv edges with exactly 32 clk0 edges in every fdiv period and corrects in the right direction (fdiv early gives more dn and a falling vtune).

Every deck of the bench runs through quelldrift.spice, which fails the bench when ngspice exits non-zero or is killed, and on any log line of these kinds: an error, an aborted analysis, a timestep too small, a singular matrix, a device line reported as not valid and ignored, an include or input file that cannot be opened, an undefined parameter, a subcircuit instance with the wrong number of nodes or parameters, and a failed measure. Note that ngspice 45 prints nothing for an instance that passes a parameter under a name its subcircuit does not declare, when the subcircuit declares others, so the runner cannot catch that slip. The fit, settling and first-edge runs of the loop bench at tt (commit 93da051) showed none of these lines.

The loop bench gave these figures in the whole run of `.ci/run` at commit 97267a5.

| Figure | tt | fast | slow | Run |
|---|---|---|---|---|
| osc_band, osc_f0_ghz | 16, 4.9911 | 15, 5.0007 | not printed | fit |
| osc_kvco_mhz_v, osc_cvt_ff | 131.9, 358.5 | 199.9, 376.3 | | fit |
| settle_locked, settle_time_us | 1, 1.33 | 1, 0.52 | 1, 1.79 | settling run |
| settle_error_ps (mean of the last 20 cycles) | 16.9 | 9.6 | 9.0 | settling run |
| settle_vtune_v | 0.667 | 0.626 | 0.636 | settling run |
| tr_ref_edges, tr_fdiv_edges, tr_clk0_per_fdiv | 11, 11, 32 | 11, 11, 32 | no fdiv edge | transistor run |
| tr_first_error_ps | −64.4 | −64.4 | | transistor run |
| tr_net_pulse_ps, tr_vtune_step_mv | −896, −13.0 | −960, −21.8 | | transistor run |
| power_mw | 21.4 | 25.5 | | transistor run, both rails, outputs into 100 fF |
| locked | 1 | 1 | error | both runs |

The bench stops at the first failure and prints no figure, so the slow values above were read from its settling run's waveforms with the bench's own lock measure. At slow the output slices give no clock (notes on the output slice, section 3), so fdiv never toggles. In the first whole run (commit a21e59a) the fast corner's transistor run also stopped, at its operating point (section 5).

In the transistor run at tt the oscillator ran at 4.997 to 5.001 GHz from the settling run's final vtune, within 0.1% of the fit, and slowed as the pump lowered vtune.

## 4. Full loop on transistors

`make loop-full` runs the loop_full bench at tt: the fit and the settling run as in section 3, then circuits/quelldrift.sp whole from the settling run's final vtune, with the reference 1 ns after fdiv, for 0.6 µs.

The first run (commit a8d299b, 4 ps steps) took 2 h 5 min for the 0.6 µs and did not lock. The phase error went from −998 ps through zero at about 210 ns and then grew again, to +553 ps at 580 ns, while vtune rose from 0.53 V to 0.76 V and was still rising. The bench then stopped on an index error in its lock measure, which has been mended (section 5), so the figures below were read from its waveforms.

| Time (ns) | fdiv − ref (ps) | vtune (V) | Oscillator (GHz) |
|---|---|---|---|
| 4 | −998 | 0.665 | 4.989 |
| 118 | −393 | 0.541 | 4.973 |
| 234 | 59 | 0.621 | 4.988 |
| 426 | 384 | 0.707 | 4.994 |
| 580 | 553 | 0.757 | 4.995 |

Two causes were found. First, the 4 ps step reads the oscillator about 7 MHz slow against the 2 ps step of the loop bench's transistor run (4.991 GHz against 4.998 GHz near 0.66 V), which the oscillator notes also found (5 MHz at 4.8 GHz). Second, the oscillator's gain falls steeply above mid window: about 210 MHz/V between 0.53 and 0.60 V but only 39 MHz/V between 0.66 and 0.76 V in this run. With the step's 7 MHz error on that flat part, the lock point moved far up the window, and the loop walked vtune towards it at about 0.3 V/µs. Fix: the full run now uses 2 ps steps, which doubles its run time to about 4 hours. It has not been run again.

The flat upper window matters beyond this run. The tuning bench takes Kvco from the window ends (134 to 190 MHz/V at tt), and the fit at mid window gives 132 MHz/V, but the local gain ranges from about 40 to 210 MHz/V over the window at tt. The bandwidth of the loop follows it, so the model must take Kvco at the lock point, and a varactor with a flatter C(V) is the first change to study for the bandwidth rows.

## 5. Design failures

- **Reference late by more than meant.** The reference source's delay is the start of its ramp, so its mid-rail crossing came 84 ps later than placed, and the transistor run started 148 ps from lock instead of 64 ps. Fix: the placement subtracts half the ramp.
- **Pulse widths halved.** numpy adds booleans as a logical or, so a trapezoid over a boolean pulse wave gave half its width. The unit test on a known pulse train caught it. Fix: the pulse wave is made float first.
- **Lock measure at the end of a run outside the band.** The lock measure took the settling time from the edge after the last one outside the band, which does not exist when the run ends outside it, and the first full run stopped there. Fix: no settling time is printed for such a run, and a unit test holds the case.
- **Count of the first transistor run.** The first loop run at tt counted 11 edges against ten cycles and printed `locked = 0`, although it counted 11 reference and 11 fdiv edges with 32 clk0 edges in each fdiv period. Fix: ten cycles hold eleven edges, and the count compares with cycles + 1.
- **Whole-loop operating point at fast.** At ff and −40 °C the operating point of the whole loop failed in gmin stepping, source stepping and the transient start, so the transistor run stopped at time zero. The blocks' own benches converge at fast. Fix: `.options rshunt=1e9` in the transistor decks, 1 GΩ from every node to ground (1.3 nA at vdd), with which the operating point converged in a trial run of the same deck.
- **Detector's first comparison.** Without .ic, the DC solution leaves the detector's reset loop at a metastable point that swallows the first reference edge. Fix: both flop nodes start at vdd in every loop deck.
