# Oscillator core and coils

qd_vco_core holds two class-D cells on a 0.4 V rail, each with two 168/0.13 µm switches whose gates hang on the secondary of a 1:1 transformer. The floating tank of each cell is a 31-cell coarse bank, a 15-cell fine bank, one accumulation varactor (qd_varactor, both gates on the tank and the n-well on vtune) and a small fixed cap_cmim. qd_coils models the two transformers and the 2.4 nH top inductor that joins both primary centre taps and pulls the cells into quadrature. Every figure below is from the schematic.

## 1. Hand analysis

The sizes were set from the numbers in this table, for a 1.2 nH primary (1.27 nH at 5 GHz with its winding capacitance) and Q = 11.

| Quantity | Estimate | Size it set |
|---|---|---|
| tank capacitance at 5 GHz | 1/(ω²L) = 0.80 pF | bank and fixed capacitance |
| parallel loss Rp | Q·ωL = 440 Ω differential | 2Rp/π² = 89 Ω per cell, 4.5 mA a cell at 0.4 V |
| switch Cgs limit | C/5 = 160 fF | Cgs is 0.8 fF/µm at Vgs = vdd, so W ≤ 200 µm. 168 µm keeps about 9% margin at the fast corner, where the tank is 780 fF |
| switch current | peak ωCÂ ≈ 25 mA, the whole tank current | see below |
| swing | Â ≈ π·V(centre tap)/(1 + ωC·Reff) | Reff is about three times the 3.6 Ω of a fully driven switch, because the gate drive is a sine, so the ratio is near 0.8 |
| varactor slope | 2C·Kvco/f = 48 fF/V differential for 150 MHz/V | one qd_varactor a cell, 8.9/0.8 µm with nx = 8 (section 2) |
| coarse cell | C1/2 less the off capacitance | 27 fF capacitors and a 16 µm switch (40 Ω, cell Q near 50), 20 to 32 MHz a cell |
| fine cell | one third of a coarse cell | 9.3 fF and 5.4 µm |
| bank inner nodes | at vss through 50 kΩ rppd | the off cell swings −0.25 to +0.4 V, under threshold and inside the junction's forward voltage |
| coil loss | ωL/Q at 5 GHz in the series branch | 1.7 Ω per primary half at 5 GHz and 0.4 Ω at DC. The top inductor has 6.9 Ω and 1.2 Ω. The skin branch corner is at 1.7 GHz |
| self-resonance | winding capacitance 40 fF per primary end, 30 fF per secondary end, 20 fF per top end | 26 GHz for the primary |
| oxide stress | gate peak ≈ vg + k·Â/2 ≈ 1.3 V against a drain at 0 V | vg must stay under about 0.8 V |

Note that the swing estimate of the quelldrift architecture, section 4 (A ≈ π(vosc − I·Ron − 2I·Rtop) with I the DC current of a cell) leaves out that each switch carries the whole circulating tank current. Ron is then worth ωC·Ron of the swing, and only the Cgs rule bounds the width.

The gate bias must sit about 0.3 V above threshold. The first-cut figures of section 3 were taken with vg from one diode-connected finger of the switch (8.4/0.13 µm) at 70 µA/µm (588 µA) in the benches, which gives 0.71 V at tt, 0.73 V at slow and 0.68 V at fast. The vco, tuning and startup benches now take vg from qd_bias, whose replica gives 0.717 V at tt. With it and the first cut's inversion varactor the vco bench at tt gave swing_ratio 0.807, Kvco 158 MHz/V and 394 fF on vtune, and the tuning bench at tt gave the same coverage (4.514 to 5.451 GHz at −40 °C, 46.7 MHz least overlap). The cgs_ratio figure is Cgs of a copy of the switch in the vco bench, from an AC run at 5 GHz with the gate at vdd, drain at 0 V and the source driven, over the tank capacitance 1/(ω²Lp). Here ω is the oscillation frequency and Lp the primary inductance from the AC run of qd_coils at 5 GHz, so the tank includes the reflected gate load. The total gate load (Cgg with the drain swinging against it) is about twice Cgs.

## 2. Varactor and tuning window

### 2.1 The varactor cell

The fine control is the kit's accumulation varactor, sg13_hv_svaricap. In a transient the kit's cell stops above about 50 °C ('Timestep too small ... xv:dsubw'), because the junction potential of its well-to-substrate diode (vj = 0.1 V) reaches zero when ngspice scales it with temperature. qd_varactor is a copy of the kit's cell that keeps its two mosvar gates, its well and coupling parasitics and its model card, and raises only that diode's area junction potential to 0.457 V, the value of its own sidewall. The area term carries under 1e-25 F, so the change moves no capacitance that counts. The model card is renamed, because signoff reads an instance that names a kit cell as a subcircuit call.

The blk_varactor bench holds the copy to the kit's cell at 27 °C. Both take the same DC levels, gate 1 carries a 1 V AC drive at 5 GHz and gate 2 sits at the same level, and the tank level is swept from 0 to 1.4 V in 0.1 V steps at well (vtune) levels of 0.3, 0.45, 0.6, 0.75 and 0.9 V, 75 points in all (nx = 4, 9.74/0.8 µm). The results at tt are in the table below, and the rows varactor_copy and varactor_copy_current hold them.

| Figure | Result (tt, schematic) |
|---|---|
| largest gate capacitance difference | 0% (0.1% allowed) |
| largest gate current difference | 0 nA (0.01 nA allowed) |
| largest well current difference | 0.7 pA |
| gate capacitance over the sweep | 72.1 to 128.6 fF |

The well current differs by under a picoampere because the diode's reverse current follows its junction potential. The gate capacitance depends on the gate-to-well voltage alone and rises smoothly over about 2 V, from 72 fF at −0.9 V to 129 fF at +1.1 V for this size, with its steepest part near −0.04 V.

### 2.2 Size and window

Each tank node is a half sine of peak A (about 1.0 V at tt, 0.93 V at slow) and sits at 0 V for the other half period, when it carries no varactor current. The frequency follows the varactor's capacitance weighted at the fundamental, so a capacitance step at level v moves it by a share that goes as √(1 − v²/A²). Weighted this way over the smooth C-V curve of section 2.1, the gain is nearly flat from 0.35 to 0.8 V and falls on either side, so the window needs no AC-coupled gate bias. The effective slope is about 22 fF/V of differential tank capacitance for nx = 4 at 9.74/0.8 µm, against the 48 fF/V that 150 MHz/V needs, so the first try was one cell of nx = 9 on each tank. At band 16 it gave 148 to 166 MHz/V at 4.73 GHz at tt, which is 176 to 197 MHz/V at 5 GHz because the gain at a fixed coil goes as f³. The cell was cut to nx = 8 at 8.9/0.8 µm (0.81 of the area).

The window is 15/48 to 31/48 of vdd from the ladder of qd_bias (0.375 to 0.775 V at 1.2 V, 0.356 to 0.736 V at 1.14 V), with vmid at its centre (23/48). Its bottom stays above 0.35 V at every supply, and its top stays 0.2 V below the crest, where the gain falls.

### 2.3 Bank

The coarse cells were cut from 31 fF to 27 fF and the fine cells to 9.3 fF, and the fixed capacitor to 15 fF, so that band 16 runs at 5.0 GHz at mid window at tt with the larger varactor. A coarse step is then 20 MHz at the bottom of the bank and 32 MHz at the top, against a window span of 45 to 60 MHz, which leaves 21 MHz or more of overlap at every corner. The tuning bench loads each tank node with 40 fF, the measured input load of the output slices.

## 3. Measured figures

### 3.1 Band plan

The tuning bench runs the bands at both window ends with fine code 8, vtune from the thresholds of qd_bias at that corner and 40 fF of slice load on each tank node. The slow and fast runs below covered all 32 codes (commit e406aec, schematic). The tt run (the bench as committed) covered codes 2 to 26, the codes that matter for the rows (section 3.3), so its f_low and f_high are the ends of those codes.

| Run | Codes | f_low_ghz | f_high_ghz | overlap_min_mhz | kvco_min_mhz_v | kvco_max_mhz_v | step_max_mhz |
|---|---|---|---|---|---|---|---|
| tt, −40 °C | 2 to 26 | 4.6433 | 5.2413 | 33.4 | 129.6 | 179.6 | 26.2 |
| tt, 125 °C | 2 to 26 | 4.7009 | 5.3083 | 30.4 | 121.9 | 170.7 | 27.1 |
| slow, −40 °C | 0 to 31 | 4.5205 | 5.3597 | 25.0 | 117.0 | 187.1 | 31.7 |
| slow, 125 °C | 0 to 31 | 4.5746 | 5.4322 | 21.3 | 108.8 | 175.9 | 32.6 |
| fast, −40 °C | 0 to 31 | 4.6910 | 5.3985 | 41.9 | 137.6 | 201.8 | 24.4 |
| fast, 125 °C | 0 to 31 | 4.7511 | 5.4619 | 37.7 | 129.7 | 192.6 | 25.3 |

Every run covers 4.82 to 5.12 GHz with at least 21 MHz of overlap. The kvco columns are the window-end slopes of every band, which follow the band's own frequency as f³. They are not the gain at lock.

### 3.2 Local gain at lock

The gain that sets the loop is the local slope at the lock point, where the output is exactly 5 GHz in whatever band. The tuning bench holds band 16 and steps vtune from vref_lo to vref_hi in six equal steps. Each slope between two levels is referred to 5 GHz by (5 GHz / f)³, because at a fixed coil the gain goes as f³ times the varactor's capacitance slope. The table lists the local gain (MHz/V) at the middle of each step, with the band's frequency at mid window (schematic, same runs as section 3.1).

| Run | band 16 at mid (GHz) | step 1 | step 2 | step 3 | step 4 | step 5 | step 6 | min | max |
|---|---|---|---|---|---|---|---|---|---|
| tt, −40 °C | 4.938 | 151.3 | 155.4 | 158.4 | 158.0 | 155.4 | 152.6 | 151.3 | 158.4 |
| tt, 125 °C | 5.002 | 141.7 | 141.4 | 144.3 | 147.2 | 144.2 | 136.6 | 136.6 | 147.2 |
| slow, −40 °C | 4.876 | 145.0 | 147.2 | 158.0 | 151.2 | 150.8 | 151.6 | 145.0 | 158.0 |
| slow, 125 °C | 4.938 | 134.0 | 136.3 | 138.0 | 140.6 | 139.8 | 136.2 | 134.0 | 140.6 |
| fast, −40 °C | 4.999 | 155.8 | 163.2 | 164.3 | 165.1 | 161.4 | 155.9 | 155.8 | 165.1 |
| fast, 125 °C | 5.062 | 149.7 | 147.3 | 149.3 | 150.7 | 148.9 | 142.3 | 142.3 | 150.7 |

The step midpoints are 0.388 to 0.704 V at slow (vdd 1.14 V), 0.408 to 0.741 V at tt and 0.428 to 0.778 V at fast (vdd 1.26 V). Over every corner, both temperatures and the whole window the local gain stays within 134 to 165 MHz/V. The continuous-time loop of quelldrift.loopdesign (ICP 100 µA, filter at nominal, C3 1.5 pF) gives a bandwidth of 1.25 MHz at 134 MHz/V and 1.51 MHz at 165 MHz/V, inside 1.0 to 2.0 MHz with room for R, C and ICP at their corners, so the varactor gates need no AC coupling and icp_trim stays at its nominal code.

### 3.3 Codes that matter

Frequency rises with the band code at every corner, so a code matters for the rows only if its band can reach 4.82 to 5.12 GHz at some corner. The extreme runs above are fast at 125 °C, whose code 4 starts at 4.82 GHz, and slow at −40 °C, whose code 24 ends at 5.14 GHz. The bench therefore runs codes 2 to 26, one code to spare at each end, and its post fails when the lowest band run starts above 4.82 GHz or the highest ends below 5.12 GHz. Applied to codes 2 to 26 of the fast runs, the post gives f_low 4.7227 and 4.7803 GHz and overlap_min 42.1 and 37.7 MHz at −40 and 125 °C.

The bench holds each code for 1.2 ns and reads the frequency over its last 0.8 ns, which holds at least three periods at every code. It held each code for 2.5 ns and read the last 1.5 ns before. Over so few periods the count resolves the frequency to about 0.1 MHz, but the band has not settled. After every code step the frequency keeps rising for several nanoseconds, because the inner nodes of the coarse cell that has just switched off charge to their rectified level through the cell's 50 kΩ rppd (a time constant near 1.7 ns). In the tt run at 125 °C with the 2.5 ns dwell the frequency of a band still rose by about 3 MHz across the measured window. A reading is therefore below the settled band. With the 1.2 ns dwell, which leaves the previous codes less time to settle as well, the readings at tt fall a further 1 to 3 MHz at −40 °C and 5 to 7 MHz at 125 °C from the fourth code on, and less at the second and third codes. The first code is read after the 6 ns start, as before, and moved by 0.5 MHz.

Because the shift is nearly the same at neighbouring codes, it cancels in the overlaps and steps, and it makes f_high lower, which is the stricter side of range_high. The pair overlaps scatter by about ±1.5 MHz between the two dwells. The first two pairs of a run read 1 to 2.5 MHz more than they did, because their lower code has settled for longer, as the first pair already did with the 2.5 ns dwell. These pairs lie below 4.8 GHz at tt and slow. At fast and 125 °C codes 2 and 3 reach into the range, and their pair reads 47.4 MHz against 38.9 MHz for the least overlap of that run, so no figure rests on it. At slow and 125 °C the least overlap is the second pair (codes 3 and 4, near 4.65 GHz), and the pairs from the fourth code on keep 22.4 MHz or more. Every run still reaches past 4.82 and 5.12 GHz and keeps 20 MHz or more of overlap, far above the 5 MHz of band_overlap. The staircase of section 3.2 keeps its 2.5 ns levels and 1.5 ns windows, because its slopes come from level steps of about 10 MHz, and a 0.8 ns window moved them by up to 6% in a trial at tt.

The table below compares the row figures of the two dwells (`signoff sim`, schematic, 46 fF a tank node). The 2.5 ns rows are the bench at commit f248e57, which was run at tt only. At tt the bench wrote the same band waveforms, byte for byte, as the trial with 1.2 ns levels and the same staircase waveforms as commit f248e57, so its local gain figures did not move.

| Run | Dwell | f_low_ghz | f_high_ghz | overlap_min_mhz |
|---|---|---|---|---|
| tt, −40 °C | 2.5 ns | 4.6341 | 5.2287 | 33.48 |
| tt, −40 °C | 1.2 ns | 4.6337 | 5.2265 | 33.44 |
| tt, 125 °C | 2.5 ns | 4.6920 | 5.2953 | 30.11 |
| tt, 125 °C | 1.2 ns | 4.6916 | 5.2888 | 29.75 |
| slow, −40 °C | 1.2 ns | 4.5521 | 5.1908 | 25.60 |
| slow, 125 °C | 1.2 ns | 4.6071 | 5.2574 | 21.92 |
| fast, −40 °C | 1.2 ns | 4.7149 | 5.2564 | 42.59 |
| fast, 125 °C | 1.2 ns | 4.7751 | 5.3110 | 38.93 |

### 3.4 Oscillator at mid band

The vco bench (band 16, fine code 8, vtune at vdd/2, 30 fF a node) at tt with the accumulation varactor gave the figures below (commit e406aec, schematic). The slow and fast columns of the first cut (inversion varactor, 31 fF cells) were not run again.

| Figure | tt, −40 °C | tt, 125 °C |
|---|---|---|
| f_ghz | 4.9917 | 5.0547 |
| swing_ratio | 0.832 | 0.813 |
| cgs_ratio | 0.172 | 0.171 |
| stress_v | 1.388 | 1.297 |
| vtune_cap_ff | 898 | 817 |
| kvco_mhz_v (mid window) | 151.4 | 146.7 |
| power_mw (vosc rail) | 3.71 | 4.51 |
| tank_cap_ff | 796 | 777 |

The vtune capacitance is the two varactors' gates seen from the well, averaged over the cycle, and their well diodes. It is about twice the first cut's, so the cap_cmim part of C3 in qd_filter went from 1.07 pF to 0.60 pF. C3 is then 1.5 pF in total with the oscillator's 0.86 pF, the comparator's 8 fF and 20 fF of wire.

### 3.5 vss of the tuning bench

The tuning bench now ties vss to ground through 1 mΩ instead of a 0 V source, as the vco bench does (section 10). The source carried only the rounding residue of every other current, and its convergence test cost Newton iterations at every step. The bench was run before (commit a9bb89c) and after the change with `signoff sim`, and the figures are given in the following table (schematic).

| Point | Run | f_low_ghz | f_high_ghz | overlap_min_mhz | kvco_local_min_mhz_v | kvco_local_max_mhz_v | CPU time |
|---|---|---|---|---|---|---|---|
| tt, −40 °C | before | 4.63369 | 5.22650 | 33.44 | 149.1 | 160.5 | 296 s |
| tt, −40 °C | after | 4.63377 | 5.22595 | 33.35 | 149.2 | 159.7 | 197 s |
| fast, 125 °C | before, commit 9d875a6 | 4.77507 | 5.31095 | 38.93 | 142.6 | 154.9 | |
| fast, 125 °C | after | 4.77498 | 5.31088 | 39.14 | 142.8 | 150.3 | 164 s |
| slow, −40 °C | before, commit 9d875a6 | 4.55206 | 5.19076 | 25.60 | 139.3 | 156.6 | |
| slow, −40 °C | after | 4.55189 | 5.19034 | 25.65 | 141.8 | 155.5 | 219 s |

The row figures moved by under 0.6 MHz. The local gain of the staircase moved by up to 4.5 MHz/V (3%), within the scatter of its slopes from level steps of about 10 MHz (section 3.3).

## 4. Start-up and phase order

Starts from rest were run at slow and at fast (−40 °C), band 16, with vosc up, vtune through R3 and C3, a 2 pF bias decoupling capacitor and vg ramping from 0 V within 0.5 ns. A 10 µA, 20 ps pulse across each tank seeds the start. The results are in this table.

| Start | Oscillation visible | Within 1% of final amplitude | Order |
|---|---|---|---|
| slow, I seeded 50 ps before Q | 3 ns (1.19 V overshoot at 4 ns) | 8 ns, 0.918 V | I leads Q, 90.2° from 7 ns |
| fast, I seeded 50 ps before Q | 3 ns (1.35 V overshoot at 4 ns) | 6 ns, 1.074 V | I leads Q, 90.2° from 6 ns |
| fast, Q seeded 50 ps before I | 3 ns | 6 ns | Q leads I, 90.2° from 6 ns |
| slow, I seeded 1 ps before Q | 3 ns | 10 ns | I leads Q, 89.9° from 11 ns |
| slow, Q seeded 1 ps before I | 3 ns | 10 ns | Q leads I, 90.0° from 11 ns |
| slow, both seeded at once | 3 ns | 7 ns, in phase | in phase at 4.81 GHz until 25 ns, then Q leads I |

The order follows whichever cell starts first. The in-phase state is unstable, but an exactly symmetric start takes 25 ns to leave it. Both benches start with Q a quarter period behind I, and every bench run came up with I leading Q (90.2° in the vco bench at slow).

## 5. Run times

The tuning bench runs both temperatures of a corner side by side, one single-threaded ngspice process each, on a shared machine. With all 32 codes (two runs of 83.5 ns and the 21 ns staircase, 188 ns a temperature) it took 17 min 16 s at slow and about 19 min at fast, about 5.5 s of wall time per simulated ns. With codes 2 to 26 (two runs of 66 ns and the staircase, 153 ns) it took 13 min 0 s at tt beside the loop bench, 5.1 s per ns of wall time and 3.5 s per ns of CPU time (17 min 46 s of CPU for both temperatures). With 1.2 ns a code (two runs of 34.8 ns and the staircase, 90.6 ns) a temperature took 4 min 47 s to 6 min 27 s on one core (notes on run time). The accumulation varactor's OSDI model costs more per step than the first cut's inversion varactor, whose bench ran 167 ns in about 6 min (2.2 s per ns). The vco bench took 2 min 3 s at tt.

## 6. Design failures

- **.ic on the tank nodes.** The coils short the tank nodes at DC, so the operating point that holds a .ic forced about 6e9 A through a 1 nH test coil. Fix: each primary carries its peak current in the operating point from a current source across the tank, released at t = 0 for cell I and a quarter period later for cell Q.
- **Gate bias at threshold.** With vg = 0.45 V and 80 µm switches, the kicked oscillation decayed from 0.58 V to 0.39 V in 5 ns. Fix: vg near 0.7 V and 168 µm switches.
- **Swing 0.70 with 80 µm switches** (vg 0.65 V). Each switch carries the whole tank current, and its drain rose to 0.24 V during its on half. Fix: width up to the Cgs limit, with Cgs taken as the model's gate-source capacitance.
- **Squegging at high bias.** At slow, 125 °C, a replica density of 80 µA/µm left the amplitude ringing for more than 10 ns, 90 µA/µm settled in a second state at 1.43 times π·vosc, and 100 µA/µm let the amplitude collapse and rebuild every few ns. A 4 nH top inductor made it worse. Fix: 70 µA/µm. Note that the bias window is narrow, because 60 µA/µm already cuts the slow swing to 0.74 at the low window end.
- **Narrow-width replica.** A 1 µm replica sat 50 mV above an 8.4 µm finger at the same density. Fix: the replica is one finger of the switch.
- **Slow bench settling.** A 2 pF bias capacitor on a weak replica and a restart for every band left 5 to 10 MHz of drift in a 1.5 ns window. Fix: a stiffer bias stand-in, and one run for each window end that steps the band code every 2.5 ns, so that one cell switches at a time.
- **vtune capacitance from one ramp.** The slow settling current made the charge depend on the window (−68 to 1085 fF). Fix: vcp steps up and back down and the post solves for a constant drift.
- **Trapezoidal frequency error.** A 4 ps step reads 5 MHz low against a 2 ps step at 4.8 GHz. The tuning bench keeps 4 ps, because the error is common to all bands, and the vco bench uses 2 ps.
- **Bank cells at file level.** signoff placed the bank cell subcircuits both in its cell file and in the deck, and ngspice warned of redefinitions. Fix: the cells are defined inside qd_vco_core.
- **Varactor copy read as a subcircuit call.** With the kit's model name kept, signoff turned the copy's mosvar instances into subcircuit calls and ngspice stopped with 'unknown subckt'. Fix: the copied model card has its own name.
- **Accumulation varactor too large.** One cell of nx = 9 at 9.74/0.8 µm put band 16 at 4.73 GHz and the gain at 176 to 197 MHz/V referred to 5 GHz. Fix: nx = 8 at 8.9/0.8 µm, coarse cells from 31 fF to 27 fF, fine cells to 9.3 fF and the fixed capacitor from 41 fF to 15 fF.
- **Bank too short with 25 fF cells.** Coarse cells of 25 fF gave steps of 16 to 22 MHz, a bank of about 640 MHz at 125 °C, against about 240 MHz of corner spread plus the 300 MHz of the range rows. Fix: 27 fF cells (20 to 32 MHz a step).
- **Timestep too small at code edges.** With PWL band lines the tuning runs stopped at a code edge with a 5e-24 s step and 'trouble with node vvdd#branch', at 13.5 ns at −40 °C and at 48.5 ns at 125 °C, while shorter runs of the same deck passed the same edge. Fix: the band lines and the staircase are tanh edges, which set no breakpoints.
- **Braces pasted unbracketed into B sources.** ngspice writes {start+edge} into a B-source expression as start + edge without parentheses, so time − {start+edge} became time − start + edge and the staircase came out wrong. Fix: every brace in a B-source expression sits in parentheses.

## 7. Oscillator bench over the bands

The vco bench runs the core with qd_bias, the coils and 40 fF on each tank node (`.param cslice`, the measured input of one output slice), at −40 and 125 °C at every corner. It takes the window ends from the comparator thresholds of qd_bias (vref_lo and vref_hi), probes the core at its ports and its switches by instance name, and does not name the varactors. Each run holds two transients at 4 ps steps (section 7.5) and a set of AC probes, described in the table below.

| Part | Run | Figures |
|---|---|---|
| sweep | 4.5 ns from the kick at band 0, band code 0 to 31 at vref_lo, one code every 0.7 ns, vtune ramped to vref_hi in 1.5 ns, then 31 back to 0 | swing_ratio (lowest and highest cell amplitude over π·vosc), stress_v |
| gain | each band whose window ends bracket 5.0 GHz (up to six), chosen in the control section from the sweep, with vtune ramped across the window and back in 3 ns each way (section 7.4) | f_ghz, coil_dc_drop_mv and power_mw over the settled cycles before the first ramp, kvco_min_mhz_v, kvco_max_mhz_v, vtune_cap_ff (largest local value) and the points in vco_kvco_points.txt |
| gate probe | 16 instants of the last settled cycle before the first ramp, coils detached, every core port forced to its value, AC at gip at 5 GHz with the other ports held | cgs_ratio, gate_cap_ff, gate_drain_cap_ff |
| coil | AC run of a spare primary at 5 GHz | coil_q, and Lp for the tank 1/(ω²Lp) |

A sweep point counts only when its amplitude is settled. Each half of the last 0.6 ns of the point must give the same half peak-to-peak value within 1%, and the two cells must agree within 5%, or the run fails. The amplitude is the mean over the whole cycles of the last 0.5 ns. The local gain at each of six points from 0.1 to 0.9 of the window is fitted over the cycles within 0.1 of the window on either side, with its own offset for the up and the down ramp, so that drift and lag drop out. The vtune capacitance is fitted over the same cycles from the current into vtune against the slope of vtune, less the 1.1 pF of the bench's own cc3, which the ammeter also feeds. The post refuses a gain run that misses a band that it finds bracketing 5.0 GHz.

The gate figure is the capacitance of the node gip of the running core, worst over the cycle: the switch's whole gate capacitance, the wire and anything else tapped there. With the drain held, Cgd counts once, which is how it acts while the switch is on and holds its own drain near vss. stress_v is the largest of |vg − vd| and |vg| of the four switches, tank node against vtune and vss (the varactor terminals, which the accumulation varactor's thick oxide does not need but which never set the peak), and line against each inner node and vss for the first and last cell of every bank, which are on and off between them at every code, over the sweep after the start.

### 7.1 Figures

The next table gives the figures of the vco bench runs (`signoff sim`, schematic) at each corner and temperature. They were taken on the core with the inversion-mode varactors, before the accumulation varactor of section 2.

| Figure | tt, −40 °C | tt, 125 °C | slow, −40 °C | slow, 125 °C | fast, −40 °C | fast, 125 °C |
|---|---|---|---|---|---|---|
| f_ghz | 4.937 | 4.917 | 4.955 | 4.953 | 4.904 | 4.896 |
| swing_ratio, lowest | 0.7873 | 0.7334 | 0.7845 | 0.733 | 0.7854 | 0.725 |
| swing_ratio, highest | 0.8193 | 0.781 | 0.8067 | 0.7702 | 0.8315 | 0.7938 |
| cgs_ratio | 0.3436 | 0.3302 | 0.3349 | 0.3242 | 0.3515 | 0.3394 |
| gate_cap_ff | 279.8 | 271 | 269.9 | 261.5 | 290.7 | 281.7 |
| gate_drain_cap_ff | 137.7 | 133.3 | 132.9 | 128.6 | 143 | 138.6 |
| tank_cap_ff | 814.2 | 820.7 | 805.8 | 806.5 | 827.1 | 829.9 |
| stress_v | 1.394 | 1.284 | 1.378 | 1.277 | 1.404 | 1.349 |
| kvco_min_mhz_v | 11.82 | 19.05 | 8.477 | 12.95 | 16.73 | 44.22 |
| kvco_max_mhz_v | 347 | 299.9 | 306.7 | 253.7 | 373.1 | 334.3 |
| vtune_cap_ff | 495.7 | 510.9 | 472.2 | 481.9 | 514.4 | 535.7 |
| coil_q | 11.13 | 11.13 | 10.15 | 10.15 | 12.11 | 12.11 |
| coil_dc_drop_mv | 13.74 | 17.68 | 12.82 | 15.84 | 14.94 | 20.07 |
| power_mw | 4.459 | 5.811 | 3.935 | 4.949 | 5.08 | 6.777 |
| window_low_v | 0.3497 | 0.3496 | 0.3321 | 0.3321 | 0.3672 | 0.3672 |
| window_high_v | 0.8492 | 0.8491 | 0.8066 | 0.8065 | 0.8918 | 0.8917 |
| gain bands | 18 to 20 | 15 to 18 | 20 to 21 | 18 to 19 | 15 to 19 | 12 to 17 |

One tt run on the core with the accumulation varactor (`signoff sim`, schematic) gave these figures at −40 °C: swing_ratio 0.819 to 0.827, cgs_ratio 0.347 (280 fF on gip, 138 fF of it Cgd, against 807 fF), stress_v 1.399 V, kvco_min_mhz_v 149.5 and kvco_max_mhz_v 168.4 over a window of 0.375 to 0.774 V, vtune_cap_ff 968, coil_dc_drop_mv 14.3 and power_mw 3.74. At 125 °C the run failed its settle check at bands 0 and 1 at the window bottom (0.9875 then 1.001 V), so the 4.5 ns start is too short for this core at 125 °C. The other points of that run give swing_ratio 0.782 to 0.792 and stress_v 1.293 V, which no row takes.

### 7.2 Rows missed

Two rows are missed on the present core. cgs_share is missed in every run. The gate node of the running core holds 262 to 291 fF at the top of the gate swing, against a tank of 806 to 830 fF, which gives 0.324 to 0.352. About half of it (129 to 143 fF) is Cgd, which the first-cut sizing from Cgs at 0.8 fF/µm left out. A switch of about 92 µm meets 0.20 at the present tank, but it misses the swing row at slow, 125 °C (section 9).

swing is missed at 125 °C in every corner. The lowest cell amplitude, at the window bottom, is 0.733 of π·vosc at tt and at slow and 0.725 at fast, with 40 fF of slice load on each tank node. At −40 °C the lowest is 0.785.

The local gain of the inversion varactor falls from 250 to 370 MHz/V at the window bottom to 8 to 44 MHz/V at the top in every run, so kvco_max_mhz_v is 7 to 36 times kvco_min_mhz_v. No row holds these figures yet. They are meant for the bandwidth and phase-margin rows of the loop model.

### 7.3 Bench faults met

- **vtune steps ring the amplitude.** A step across the window, or the kick at the start, left the amplitude ringing at about 0.8 GHz for 5 ns (ltop against the energy stored in both tanks, π² times the tank capacitance, at a Q near 3.4), ±1.5% after 0.8 ns. Fix: vtune moves only by ramps, the sweep steps the band code alone at each end, and the kick is 20 mA.
- **Parameter arithmetic in a B source.** `{1-sweep}*v(x)` was substituted as `1-1*v(x)`. Fix: parentheses around each substituted parameter.
- **Measure past the end of the run.** Two periods measured from 0.5 ns before the last point's end ran past the stop time at 4.5 GHz and voided the run. Fix: one period.
- **Gain run operating point.** With part of the bank off at t = 0, the operating point did not converge at slow, −40 °C (gmin and source stepping failed). Fix: the gain run starts at code 0, as the sweep does, and moves to its first band within one edge.
- **Start at fast.** At fast, 125 °C, band 0 still moved by 1.2% in the last 0.6 ns of a 3.5 ns start. Fix: 4.5 ns.
- **Bands at 5 GHz.** With the inversion varactor, up to six bands bracket 5 GHz at fast (125 °C), so the gain run takes up to six (section 7.4).
- **0 V sources on vtune and vss.** The vtune ammeter straight across vtune, and the source from vss to ground, stopped runs of the faulted coil at breakpoints (section 10). Fix: the ammeter is in series with R3, the post subtracts cc3, and vss reaches ground through 1 mΩ.

### 7.4 Gain run and the settled start

No row reads the local gain or the vtune capacitance of the gain run, but the vco bench prints Kvco at its points across the comparator window for every band at 5 GHz at each corner and temperature, and the cap_cmim part of C3 in qd_filter is sized from vtune_cap_ff (section 3.4). The gain run therefore ramps every band that brackets 5 GHz, up to six. A cut that stopped the gain run one code edge (100 ps) after the 7 ns start, in the first such band, kept cgs_ratio, f_ghz, coil_dc_drop_mv and power_mw, which come from the settled cycles before the first ramp, but printed no Kvco, so it was taken back.

The bench was run at tt and −40 °C before (commit a9bb89c) and after the cut (`signoff sim signoff/quelldrift.toml vco --corner tt --at temp=-40`, schematic), side by side in two worktrees. The results are given in the next table.

| Figure or time | Before | After |
|---|---|---|
| swing_ratio, lowest and highest | 0.818581, 0.825637 | 0.818581, 0.825637 |
| cgs_ratio | 0.345388 | 0.345388 |
| stress_v | 1.39697 | 1.39697 |
| f_ghz, coil_dc_drop_mv, power_mw | 4.94497, 11.3366, 3.73207 | 4.94497, 11.3366, 3.73207 |
| gain run, simulated | 27.0 ns (bands 17 to 19) | 7.1 ns |
| gain run, wall time | 84 s | 26 s |
| whole run, CPU time | 248 s | 186 s |

Every figure that both runs print is the same to six digits, except window_low_v, which is now averaged over 0.1 ns instead of 20 ns and moved by 1 µV.

### 7.5 4 ps steps

Both transients now run at 4 ps steps (50 points a cycle) instead of 3 ps. The next table compares the bench with the cut gain run at both steps (`signoff sim`, schematic). The 3 ps figures at slow and 125 °C are from the whole run at commit 9d875a6, whose sweep and gate probe are the same as those of the cut bench at 3 ps. The coil fault columns are runs of the cut bench with the patch applied to a copy of the tree.

| Figure | tt, −40 °C, 3 ps | tt, −40 °C, 4 ps | slow, 125 °C, 3 ps | slow, 125 °C, 4 ps | fast, −40 °C, coil fault, 3 ps | fast, −40 °C, coil fault, 4 ps |
|---|---|---|---|---|---|---|
| swing_ratio, lowest | 0.818581 | 0.818495 | 0.767186 | 0.767068 | 0.725512 | 0.725101 |
| swing_ratio, highest | 0.825637 | 0.825227 | 0.784349 | 0.783864 | 0.740197 | 0.740213 |
| cgs_ratio | 0.345388 | 0.344827 | 0.325641 | 0.325062 | 0.356256 | 0.355821 |
| stress_v | 1.39697 | 1.39675 | 1.28657 | 1.28568 | 1.34087 | 1.34059 |
| f_ghz | 4.94497 | 4.94134 | 4.95530 | 4.95143 | 4.93927 | 4.93651 |
| CPU time of the run | 186 s | 128 s | | 112 s | 201 s | 121 s |

The row figures move by under 0.2%. cgs_ratio moves most, because the tank is taken from the frequency, which reads 2.8 to 3.9 MHz lower at 4 ps. The swing at slow and 125 °C, the closest to its limit, moved by 0.0001, and the faulted coil still fails the swing row by the same margin. A run at fast and 125 °C at 4 ps gave swing_ratio 0.7864 to 0.8034, cgs_ratio 0.3472 and stress_v 1.3434, against 0.7875 to 0.8034, 0.3478 and 1.3441 in the whole run at commit 9d875a6, in 130 s of CPU. The gate probe stayed in the same band at every point.

## 8. Start from rest on the accumulation varactor

In the whole run at commit 06e370b the startup bench gave no start time at three of its six points: tt at 125 °C, fast at −40 °C and slow at −40 °C. The tt and fast runs stopped at the first check (40 ns) with 'Timestep too small' on vvdd#branch, and the slow run advanced in ever smaller steps until signoff's time-out. The other three points started in 78 to 150 ns.

The fault was in the bench, not in qd_bias or the core. The deck paused at each check with a `stop when time` condition, and ngspice sets a breakpoint at that time. At tt and 125 °C a deck with only the pause at 40 ns and one resume stopped with the same message at 40 ns, while a plain 250 ns transient of the same point without pauses ran through and started in 108.5 ns. At slow and −40 °C a single pause at 40 ns resumed without trouble, but the old deck resumed from its second pause at 50 ns and then did not reach 60 ns in 9 minutes, where the run without pauses covers 10 ns of the resting tank in under 30 s. Why the resume fails at some points and pauses and not at others was not traced further.

qd_bias starts at every point, but slowly. vref_lo follows the threshold ladder (100 kΩ with 1 pF on each tap), and the amplifier pulls the mirror gate down only as vref_lo nears its level. In the run without pauses at tt and 125 °C, vg was 2 mV at 60 ns, 0.10 V at 80 ns, 0.42 V at 100 ns and 0.64 V at 120 ns, and the cells grew from what was left of the seed once vg passed about 0.45 V. The cells are therefore still at rest at 40 ns at every point, also in the runs that started. Because the seed has decayed by then, it does not set the order, and the runs below came up in either order.

The deck now pauses after a count of output points (`stop after`), which sets no breakpoint, and takes each check time from the last point. The first pause comes after 10000 points (about 39 ns) and each later one 2500 points on (about 10 ns). If a resume does not advance the transient, the loop ends with a message, so the run fails in the script at once instead of running on to the time-out. At tt and 125 °C the paused run gave the same start time as the run without pauses (108.54 ns). The six points gave the figures in the following table (startup bench, schematic, commit b19dfcd).

| Point | start_ns | Swing ratio, I | Q behind I (°) | Stopped at (ns) | Wall time |
|---|---|---|---|---|---|
| tt, −40 °C | 117.6 | 0.825 | −89.9 | 157.6 | 6 min 12 s |
| tt, 125 °C | 108.5 | 0.792 | 89.9 | 146.9 | 4 min 47 s |
| slow, −40 °C | 165.5 | 0.812 | 89.9 | 206.0 | 7 min 38 s |
| slow, 125 °C | 147.5 | 0.778 | −89.9 | 186.8 | 8 min 6 s |
| fast, −40 °C | 83.3 | 0.836 | −89.9 | 117.5 | 5 min 9 s |
| fast, 125 °C | 78.2 | 0.799 | −89.9 | 108.1 | 4 min 27 s |

The osc_start row is met at all six points, in 165.5 ns at worst against 2000 ns.

The planted coil fault aborted the vco bench at one point of the same whole run. Section 10 gives the cause and the fix.

### 8.1 8 ps steps

The deck now runs at 8 ps steps (25 points a cycle) instead of 4 ps. The first pause comes after 5000 points and each later one 1250 points on, so the checks still fall about 40 ns and then every 10 ns into the run. The start is read as the first cycle after which both cells hold 90% of their final amplitude in quadrature, so the step has to keep the growth of the amplitude and the final swing, not the shape of each cycle. The runs in the next table compare the two steps (`signoff sim signoff/quelldrift.toml startup`, schematic). The 4 ps figures at slow and at 125 °C are from the whole run at commit 9d875a6.

| Point | Step | start_ns | swing_i_ratio | Q behind I (°) | Stopped at (ns) | CPU time |
|---|---|---|---|---|---|---|
| tt, −40 °C | 4 ps | 116.29 | 0.8246 | 90.3 | 149.9 | 266 s |
| tt, −40 °C | 8 ps | 116.53 | 0.8219 | −90.3 | 153.8 | 136 s |
| slow, −40 °C | 4 ps | 167.14 | 0.8106 | −89.9 | 189.9 | |
| slow, −40 °C | 8 ps | 167.55 | 0.8100 | 89.9 | 199.4 | 153 s |
| tt, 125 °C | 4 ps | 107.41 | 0.7894 | 89.7 | 129.9 | |
| tt, 125 °C | 8 ps | 106.32 | 0.7896 | −89.9 | 144.3 | 117 s |
| fast, 125 °C | 4 ps | 76.81 | 0.7995 | −89.9 | 109.9 | |
| fast, 125 °C | 8 ps | 77.88 | 0.7971 | 89.9 | 112.4 | 97 s |

start_ns moved by 0.2% and 0.25% at −40 °C and by 1.0% and 1.4% (1.1 ns) at 125 °C, a few cycles of the 5 GHz output for a row whose limit is 2000 ns. The swing reads up to 0.3% low, because the peak of a cycle falls between points more often at 25 points a cycle. The order in which the cells came up changed at every point. As found above, the seed has decayed before qd_bias lets the cells grow, so the order follows numerical detail, and the startup row reads only the magnitude of the lag. The order is held by the order bench.

## 9. Gate-node share and switch width

The cgs_share row holds the capacitance of the switch gate node (gip) to a fifth of the tank capacitance. The 168 µm switches were sized from Cgs alone at 0.8 fF/µm (section 1), but the node that the vco bench probes also holds Cgd, the gate-to-bulk capacitance and 4 fF of wire. At the top of the cycle this comes to 1.54 fF/µm at slow, 125 °C and 1.71 fF/µm at fast, −40 °C, and Cgd is about half of it. The second resonance of a capacitively loaded transformer (Guha Roy et al., "350 mV, 5 GHz Class-D Enhanced Swing Differential and Quadrature VCOs in 65 nm CMOS", section II-C) is set by everything across the secondary, so the whole node counts as switch load. The secondary's own winding capacitance (30 fF an end in qd_coils) is not part of the figure, because the probe detaches the coils, and it belongs to the transformer's self-resonance in the same way as the primary's. The secondary carries no fixed capacitor in this design, so nothing on the gate side has to follow the width. The primary tank does, because a narrower switch also drops its drain capacitance and the reflected gate load, and the fixed floating capacitor must take that back to keep the band plan of section 3.

### 9.1 Swing against width

Each switch carries the whole circulating tank current, so its effective resistance goes as 1/W, and the lowest swing at slow, 125 °C follows k/(1 + a/W). The 168 µm and 92.4 µm runs of the table in section 9.2 give k = 0.891 and a = 27.0 µm, which predicts 0.674 at 84 µm against the 0.676 that was measured. The swing row then needs W ≥ 144 µm, while cgs_share at fast, −40 °C needs W ≤ 92 µm, so no width of this switch meets both rows.

Resizing the tank does not help either. The gate share goes as W/C and the swing loss a/W as C/W, so their product (ω times the gate capacitance times the effective resistance) depends on the device and its gate drive alone. It is 0.052 to 0.053 at slow, 125 °C at all three widths, and meeting both rows needs 0.038 or less. Only a lower effective resistance for the same gate capacitance, for example more gate overdrive, could close the gap of about 30%. Note that the squegging limit of section 6 bounds vg at slow, 125 °C.

### 9.2 Attempt 1 on cgs_share

The switches were cut to 84 µm (ten 8.4 µm fingers), which the gate capacitance per µm puts at 0.18 of the tank at fast, −40 °C, and then to 92.4 µm (eleven fingers), the widest that meets 0.20 at that point. The fixed capacitor went to 75 fF for the first width. That left every band 3.8 to 4.9% high at slow, 125 °C and 5.4 to 6.4% high at fast, −40 °C, so it went to 143 fF for the second width. The figures of the vco bench at the two points are given in the following table (`signoff sim`, schematic). The 168 µm columns are from the whole run at commit 06e370b.

| Figure | 168 µm, slow, 125 °C | 168 µm, fast, −40 °C | 84 µm, slow, 125 °C | 84 µm, fast, −40 °C | 92.4 µm, slow, 125 °C | 92.4 µm, fast, −40 °C |
|---|---|---|---|---|---|---|
| commit | 06e370b | 06e370b | ffd23ae | ffd23ae | c5e9646 | c5e9646 |
| fixed capacitor (fF) | 15 | 15 | 75 | 75 | 143 | 143 |
| swing_ratio, lowest | 0.767 | 0.831 | 0.676 | 0.773 | 0.689 | 0.784 |
| swing_ratio, highest | 0.785 | 0.836 | 0.712 | 0.780 | 0.722 | 0.791 |
| cgs_ratio | 0.326 | 0.357 | 0.165 | 0.183 | 0.182 | 0.199 |
| gate_cap_ff | 262.4 | 291.4 | 133.9 | 149.0 | 146.8 | 163.2 |
| gate_drain_cap_ff | 128.9 | 143.3 | 65.1 | 72.5 | 71.5 | 79.6 |
| tank_cap_ff | 804.9 | 815.2 | 809.5 | 815.3 | 808.0 | 819.2 |
| stress_v | 1.287 | 1.409 | 1.197 | 1.337 | 1.212 | 1.353 |
| band 16, window bottom (GHz) | 4.926 | 4.966 | 5.165 | 5.284 | 4.893 | 5.040 |

The run at 92.4 µm and fast, −40 °C stopped in the gain run at 18.2 ns with 'Timestep too small' on vvdd#branch, while band 11 ramped down the window, so signoff gave it no figure. Its sweep had run through, and its gate probe comes from the cycle before the first ramp, so the figures in its column were read from the run's own files with the bench's post functions. They are not sign-off figures.

The cgs_share row is met at both widths and both points, and oxide_stress stays at 1.35 V or less. The swing row is missed at slow, 125 °C by 0.074 at 84 µm and by 0.061 at 92.4 µm, so the tuning bench was not run and the core keeps its 168 µm switches and 15 fF fixed capacitor.

At 92.4 µm with 143 fF, band 16 sits 0.7% below the 168 µm core at slow, 125 °C and 1.5% above it at fast, −40 °C. The fast corner loses more capacitance with the width, so the corner spread grows by about 2.2% (about 110 MHz) of the 175 MHz that the whole run leaves between range_low (4.776 GHz at fast, 125 °C) and range_high (5.191 GHz at slow, −40 °C). Scaled by those shifts, range_low would be near 4.85 GHz and range_high near 5.16 GHz. This is an estimate from the vco sweep, not a tuning run.

### 9.3 Attempt 2 on cgs_share

Attempt 2 kept the 92.4 µm switches and the 143 fF fixed capacitor of attempt 1 and raised the gate bias. The vg mirror of qd_bias was doubled to 240 µA (xmvg_p as twelve copies of 20 µA), so the 2 µm replica runs at 120 µA/µm instead of 60 µA/µm. A DC run of the replica alone, fed from a current source (ngspice, schematic), gives 0.883 V instead of 0.746 V at slow, 125 °C and 0.793 V instead of 0.690 V at fast, −40 °C. The figures of the vco bench are given in the following table (`signoff sim`, schematic, commit 73547da).

| Figure | slow, 125 °C | fast, −40 °C |
|---|---|---|
| swing_ratio, lowest | 0.687 | 0.790 |
| swing_ratio, highest | 0.725 | 0.811 |
| cgs_ratio | 0.185 | 0.201 |
| gate_cap_ff | 148.2 | 164.1 |
| gate_drain_cap_ff | 72.3 | 80.0 |
| tank_cap_ff | 802.7 | 817.8 |
| stress_v | 1.356 | 1.496 |
| power_mw | 6.07 | 5.44 |
| band 16, window bottom (GHz) | 4.885 | 5.024 |

The swing at slow, 125 °C did not move (0.687 against 0.689 at 60 µA/µm), while stress_v rose by 0.14 V. The likely cause is the on-time. The higher bias lowers the on-resistance but keeps each switch on for longer, so both switches of a cell conduct together around each zero crossing of the tank. The reference paper describes this effect of the gate bias on the on-time (Guha Roy et al., section II-A). The cause was not traced in the waveforms. The remedy that section 9.1 proposes, more gate overdrive for the same gate capacitance, therefore does not hold for this core.

At fast, −40 °C the run failed its settle check at band 0 at the window bottom (1.077 then 1.042 V in the last 0.6 ns of the 4.5 ns start). After the kick the amplitude rang at about 0.6 GHz and needed about 8 ns to come within 1%, which is the slow ringing that section 6 found at high bias with the 168 µm switches. The figures in its column were read from the run's own files with the bench's post functions and the settle check left out, so they are not sign-off figures. cgs_ratio is 0.201 there, because the gate node gains about 1 fF at the higher bias.

The kit's ngspice models hold one other NMOS device, the thick-oxide sg13_hv_nmos, with a 7.4 nm oxide against 2.2 nm and a default length of 0.34 µm against 0.13 µm. The product of gate capacitance and on-resistance goes as the square of the length over the mobility and the overdrive, so it is several times worse on that device, and no run was made with it.

Attempt 2 misses swing by 0.063 at slow, 125 °C and cgs_share by 0.001 at fast, −40 °C, and it brings back the ringing of the high-bias state.

### 9.4 Attempt 3 on cgs_share

Attempt 3 raised the gate swing instead of the bias. The secondary halves of both transformers in qd_coils went from 0.6 nH to 0.9375 nH, a 1:1.25 turns ratio with the same coupling factor (0.9) and winding resistance, on the 92.4 µm switches and the 143 fF fixed capacitor, with vg back at 60 µA/µm. The figures of the vco bench are given in the following table (`signoff sim`, schematic, commit 0a39b61).

| Figure | slow, 125 °C | fast, −40 °C |
|---|---|---|
| swing_ratio, lowest | 0.710 | 0.782 |
| swing_ratio, highest | 0.739 | 0.794 |
| cgs_ratio | 0.186 | 0.203 |
| gate_cap_ff | 148.2 | 164.1 |
| gate_drain_cap_ff | 72.1 | 79.9 |
| tank_cap_ff | 798.9 | 806.6 |
| stress_v | 1.345 | 1.503 |
| power_mw | 3.14 | 3.36 |
| band 16, window bottom (GHz) | 4.732 | 4.855 |

The larger gate swing gained 0.021 of swing at slow, 125 °C over attempt 1 and halved the vosc power of attempt 2. cgs_ratio misses at fast, −40 °C by 0.003, because the tank reads 807 fF against 819 fF in attempt 1 with the same gate node. Band 16 moved down by 3.3% at slow, 125 °C and by 3.7% at fast, −40 °C against attempt 1, because the gate load reflects into the primary n² = 1.56 times as large. The fixed capacitor would have to drop to about 90 fF to put the bands back, which was not run.

The step-up does not meet the purpose of the row, even where cgs_ratio reads under 0.20. In the two-mode equation of the reference (Guha Roy et al., section II-C, Eq. (3)) the second resonance depends on L2·Cgs/(L·C), so with a 1:n transformer the gate node counts n² times against the tank. The bench's figure assumes a 1:1 transformer. At 1:1.25 the share that the rule protects is 1.56 × 0.186 = 0.29 at slow, 125 °C. Held to 0.20 in those terms, the switch must narrow as 1/n², to 59 µm at 1:1.25. There the fit of section 9.1 gives a swing near 0.61, a loss of about 0.08 against the 0.021 that the larger gate swing gains.

No width, gate bias or turns ratio tried so far meets both rows with sg13_lv_nmos. The best trial against both rows is attempt 1 at 92.4 µm (cgs_ratio 0.199, swing_ratio 0.689). The core keeps its 168 µm switches, the 15 fF fixed capacitor, the 1:1 transformers and vg at 60 µA/µm, and the trial commits were reverted at commits 38b9559 and ebd9840. Because the core is shared by every bench, a trial that met both rows in the vco bench would still need the tuning, startup, iq and loop benches before it could replace the core.

## 10. Planted coil fault

The planted coil fault puts the top inductor's whole 5 GHz loss in series at DC, which the swing row must refuse. In the whole run at commit 06e370b it dropped the swing to 0.56 to 0.72 at five of the vco bench's six points, against the 0.75 limit. At fast and −40 °C the faulted run aborted instead, with 'Timestep too small' at 22.4 ns on the branch of the vtune ammeter vmtune, and a run that aborts is no catch.

### 10.1 Cause

The abort was repeated with `signoff sim` at fast and −40 °C on a copy of commit a8c9ac8 with the fault applied, and then in 130 s with ngspice alone on the generated deck, cut to the gain run. It comes in the gain run, not in the sweep. The sweep had found bands 14 to 17 bracketing 5 GHz, and at 22.4 ns vtune was ramping up through 0.58 V in band 16, with no corner in the gain run's own sources. 22.4 ns is a corner of the sweep's code source (code 21 to 22), which stayed in the deck during the gain run and set a breakpoint there. After a breakpoint ngspice takes a step of a tenth of the last one and restarts its integration. The ammeter was a 0 V source straight between vtune, which carries cc3, and the wells of the varactors, so its current was the charging current of a capacitive node and had to converge within reltol of its own value. The step was cut from 2 ps down to 2.5e-24 s without convergence. Moving the ammeter in series with R3, with every breakpoint left in place, took the same cut-down run through 23.5 ns.

With that change and 3 ps steps the faulted bench ran through four of its six points, but stopped in the same way at slow, 125 °C (30.9 ns in the sweep, on the branch of vvss) and at fast, 125 °C (31.0 ns in the gain run, on the branch of vvdd). Both times came at a corner of the vtune ramp. vvss was a 0 V source from vss to ground, and nothing else touches ground, so its current is only the rounding residue of every other current. That residue was 0.2 to 0.8 pA in the operating point, against the 1 pA that the convergence test allows. Tying vss to ground through 1 mΩ took both cut-down runs through the time where they had stopped, and it halved the Newton iterations of every step (notes on run time, section 3), so the residue had held back convergence all along. The aborts depend on where a breakpoint falls in the cycle, which any design can meet, and the unfaulted core had not met one.

### 10.2 Fix

The bench was changed as follows at commits 63231db and 678c270. No row, limit or circuit was changed.

- vss reaches ground through 1 mΩ instead of a 0 V source.
- vmtune sits between the vcp source and R3, so it is in series with 20 Ω, and reads the charge into cc3 as well as into the core. The post subtracts cc3 (1.1 pF) from the fitted vtune capacitance, which is exact for the per-cycle means of the fit.
- The code and select sources of the sequence that is not running are delayed by 1 µs (td), so that their corners set no breakpoints in the other run.
- Both transients run at 3 ps steps instead of 2 ps (notes on run time, section 3).

The next table compares the unfaulted bench at tt before and after the change (`signoff sim signoff/quelldrift.toml vco --corner tt`, schematic, commits a8c9ac8 and 678c270).

| Figure | −40 °C, before | −40 °C, after | 125 °C, before | 125 °C, after |
|---|---|---|---|---|
| swing_ratio, lowest | 0.81875 | 0.81858 | 0.78252 | 0.78216 |
| swing_ratio, highest | 0.82607 | 0.82564 | 0.79167 | 0.79091 |
| cgs_ratio | 0.34580 | 0.34539 | 0.33551 | 0.33514 |
| stress_v | 1.3971 | 1.3970 | 1.2924 | 1.2921 |
| gate_cap_ff | 280.30 | 280.26 | 272.26 | 272.23 |
| tank_cap_ff | 810.6 | 811.4 | 811.5 | 812.3 |
| vtune_cap_ff | 952.0 | 952.0 | 935.2 | 935.0 |
| kvco_min_mhz_v | 141.2 | 136.0 | 130.7 | 127.5 |
| kvco_max_mhz_v | 170.5 | 168.9 | 158.2 | 161.8 |
| f_ghz | 4.9476 | 4.9450 | 4.9449 | 4.9424 |
| gain bands in the post | 17 to 19 | 17 to 19 | 14 to 17 | 15 to 17 |

The row figures move by under 0.15%. The frequency reads 2.5 to 2.6 MHz lower, the added error of the trapezoidal rule at 3 ps, and at 125 °C that moved band 14 (its top end within 3 MHz of 5 GHz) out of the bands that the post finds bracketing 5 GHz. The local gain of one point differs by 3.8 to 5.3 MHz/V rms between the two runs, while neighbouring bands at the same point scatter by 3.9 to 5.7 MHz/V within one run, so kvco_min_mhz_v and kvco_max_mhz_v, which take the extreme of 18 such points, move within that scatter. vtune_cap_ff agrees within 0.3 fF, which shows that the subtraction of cc3 is right.

### 10.3 Figures under the fault

The faulted bench was run at all six points on a copy of commit 678c270 with the fault applied (`signoff sim signoff/quelldrift.toml vco --corner tt,slow,fast`, schematic). Every run went through, and the swing row refuses every point, as the following table gives.

| Figure | tt, −40 °C | tt, 125 °C | slow, −40 °C | slow, 125 °C | fast, −40 °C | fast, 125 °C |
|---|---|---|---|---|---|---|
| swing_ratio, lowest | 0.6951 | 0.6042 | 0.6615 | 0.5645 | 0.7255 | 0.6365 |
| swing_ratio, highest | 0.7191 | 0.6464 | 0.6967 | 0.6235 | 0.7402 | 0.6596 |
| coil_dc_drop_mv | 65.7 | 89.1 | 70.0 | 93.4 | 61.4 | 85.9 |
| cgs_ratio | 0.3446 | 0.3321 | 0.3328 | 0.3223 | 0.3563 | 0.3454 |
| stress_v | 1.313 | 1.268 | 1.293 | 1.204 | 1.341 | 1.330 |

At tt the drop across the faulted coil is 5.8 and 6.6 times that of the good one (11.3 and 13.5 mV), and the lowest swing falls from 0.819 and 0.782 to 0.695 and 0.604. The six runs took 1515 s of CPU time in all, about 4.5 minutes of wall time each, one at a time in each of two copies.
