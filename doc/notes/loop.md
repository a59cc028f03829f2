# Loop closure

The loop is a charge-pump PLL with a third-order passive filter, closed here with every analog block as first-cut transistors. Every figure in this note is from the schematic, and each names the run that made it.

## 1. Design from the measured oscillator

The plan's loop assumed Kvco = 150 MHz/V and 0.5 to 0.9 pF on vtune. The oscillator benches measured the values in the table below (vco bench at mid band, fine code 8, vtune at vdd/2, tuning bench over all bands at both window ends).

| Corner | Kvco at mid window, vco bench (MHz/V) | Kvco over bands, tuning bench (MHz/V) | vtune capacitance (fF) |
|---|---|---|---|
| tt | 164 (158 with qd_bias on vg) | 134 to 190 | 397 (394 with qd_bias) |
| slow | 107 | 82 to 149 | 371 |
| fast | 232 | 179 to 233 | 430 |

The vtune capacitance is smaller than the plan's estimate, so the cap_cmim part of C3 in qd_filter was raised from 0.78 pF to 1.07 pF. C3 is then 1.5 pF in total with the oscillator's 0.40 pF, the comparator's 8 fF and 20 fF of wire. C1, C2 and R3 stay at 56 pF, 1.5 pF and 2.7 kΩ. R1 was lowered to 11.4 kΩ for a highest bandwidth at fast that came from an unsettled slope of the model bench, and went back to 13 kΩ once that slope was read after the tank settled (notes on the loop model, section 8). The accumulation varactor that replaced the first cut's puts 0.86 pF on vtune at tt and holds the local gain at 134 to 165 MHz/V over the corners, both temperatures and the window (notes on the oscillator, section 3), so the plate is now 0.60 pF and the estimated bandwidth 1.25 to 1.51 MHz.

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

The loop bench (quelldrift.bench.loop) fits the oscillator and the dividers on transistors at its corner, then makes the two runs that the specification allows side by side, each in its own single-threaded ngspice.

1. The sweep: the transistor core, coils, qd_bias, the four output slices into 100 fF each, qd_order_flop, qd_div2 and qd_div16, as they are joined in circuits/quelldrift.sp, with vtune forced through 100 Ω. vtune sits at mid window while the dividers make their first fdiv edge, then ramps from 10% below the window to 10% above it. The window is read from the comparator thresholds (vref_lo, vref_hi) that qd_bias makes in the same run, so it follows the varactor. Each cycle gives one point of the tuning curve. The varactors follow vtune about 0.35 ns late, so the ramped curve lies 20 to 25 mV high, and it is moved onto the static point that the still part at mid window gives. The band search reads only the still part. It runs bands 16 and 15 at once for 4.4 ns, then any band that the step between them points to, and keeps the band nearest 5 GHz at mid window. Only that band is then swept across the window, and its curve gives the lock voltage where it meets 5 GHz. A band that meets 5 GHz only outside the window fails the bench. The sweep also gives the start level of vg for the later runs (section 3.5).
2. The hold fit: the same deck at that band, with vg started at the level that the sweep gives (section 3.5) and vtune held 20 mV below and then above the sweep's lock voltage. It gives f0, the local Kvco, the vtune capacitance and the fitted lock voltage. After the frequency windows, a series source steps the oscillator's gate port (vg) and the dividers' tail port (vbn) by 20 mV, and the charge that each port takes over the step gives its load. The run also gives the dividers' delay, from the clk0 or clk180 edge that turns the qd_div2 slave to the fdiv edge that follows, traced back stage by stage through qd_div16, and fdiv's first edge from the set state.
3. The settling run: qd_pfd, qd_cp, qd_filter and qd_bias on transistors, the oscillator and dividers behavioural with the hold fit's f0, Kvco, vtune capacitance and divider delay, and the measured gate and tail loads on vg and vbn. It starts from the preset (vtune at vmid) with the reference 1 ns after fdiv. The run pauses about every 0.2 µs (4400 output points) and stops once the phase error at each of the last 40 reference edges lies within 2% of a period, which is twice the 20 cycles that the lock decision reads. A loop that never holds the band runs on to 6 µs and fails in the measure. Note that the run then ends while the error is still falling inside the band, so settle_error_ps is the mean of the last 20 cycles at the stop and not a static error.
4. The transistor run: circuits/quelldrift.sp whole, with the filter at the hold fit's lock voltage, vg started as in the hold fit, the tanks kicked to full amplitude in quadrature and the dividers set, for ten reference cycles. The reference comes 1% of its period after fdiv's first edge as the hold fit measured it. The run prints the edge counts, the clk0 edges in each fdiv period, the first phase error, the phase step per cycle (least-squares slope of fdiv − ref over the cycles), the net up minus dn pulse, the vtune step and analog_power_mw, both rails over whole reference cycles. At tt it also prints ctrl_power_mw, qd_ctrl's typical power from flow/qd_ctrl_power.toml (notes on the control logic layout, section 4), and power_mw, their sum, which the power row takes. The logic has a power figure at typical only, so power_mw is printed at tt alone.
5. The block runs for the model: the pump, detector and filter decks of the model bench (quelldrift.bench.model), about 80 s in all after the settling run. They give the pump currents and leakage at the lock voltage, the comparator's load on vtune, the detector's reset pulse and the filter's R and C at the corner.

The transistor run needs only the sweep and the hold fit, so it starts as soon as the hold fit ends and runs beside the settling run and the block runs. At most two ngspice runs are active at once.

`locked` is 1 only when the settling run holds the phase error within 2% of a reference period over its last 20 cycles with equal edge counts, and the transistor run counts 11 reference and 11 fdiv edges with exactly 32 clk0 edges in every fdiv period and corrects in the right direction (fdiv early gives more dn and a falling vtune).

Every deck of the bench runs through quelldrift.spice, which fails the bench when ngspice exits non-zero or is killed, and on any log line of these kinds: an error, an aborted analysis, a timestep too small, a singular matrix, a device line reported as not valid and ignored, an include or input file that cannot be opened, an undefined parameter, a subcircuit instance with the wrong number of nodes or parameters, and a failed measure. Note that ngspice 45 prints nothing for an instance that passes a parameter under a name its subcircuit does not declare, when the subcircuit declares others, so the runner cannot catch that slip. The fit, settling and first-edge runs of the loop bench at tt (commit 93da051) showed none of these lines.

### 3.1 Divider start

qd_div16 has no reset and qd_div2 starts wherever the operating point leaves it, so the first loop bench spent a 10 ns run of the whole loop (5 min 16 s at tt) to find fdiv's first edge. Both dividers now start from a set state (.ic with every output low and the qd_div2 master equal to its slave), so fdiv rises on the first div2 edge. Setting the state at t = 0 was not enough. The output slices' AC coupling settles over the first 2 ns after the kick, and clk0 stopped for 0.6 ns near 1 ns in both the sweep and a trial transistor run, so the divider's count moved by whole clock periods in one run and not the other. Bench current sinks of 1 mA on the qd_div2 master and slave low nodes now hold the set state until 3 ns and release it over 0.4 ns (section 3.4). With the first release over 50 ps, a 5 ns trial of the transistor run at tt gave fdiv's first edge at 3.724 ns, 6 ps before the sweep's 3.730 ns.

### 3.2 Results

The loop bench gave the figures below (`signoff sim signoff/quelldrift.toml loop --corner CORNER`, schematic). The tt run was made before the pump pulse and vtune step were taken over the ten cycles between reference edges, and before the band search swept two bands at once, so its two figures in that row were read from its own waveforms with the bench's present measure, which also gave the same count, first error, phase step and power as the bench printed. The fast run is the bench as it now stands, except for the lag of the sweep and the later hold windows described below, and the third column is the present bench at tt.

| Figure | tt | fast | tt, present bench | Run |
|---|---|---|---|---|
| osc_band, osc_f_mid_ghz | 16, 4.9899 | 15, 4.9969 | 16, 4.9931 | sweep |
| osc_window_low_v, osc_window_high_v | 0.350, 0.849 | 0.367, 0.892 | 0.350, 0.849 | sweep |
| div_first_fdiv_ns | 3.730 | 3.524 | 3.730 | sweep |
| osc_vlock_v, osc_f0_ghz at osc_v0_v | 0.673, 5.0007 at 0.698 | 0.612, 5.0045 at 0.640 | 0.686, 4.9997 at 0.678 | hold fit |
| osc_kvco_mhz_v, osc_cvt_ff | 28.9, 261 | 161.2, 332 | 32.8, 305 | hold fit |
| osc_cvg_ff, div_tail_ff | 1080, 606 | 1037, 632 | 1078, 606 | hold fit |
| div2_delay_ps, div16_delay_ps, div_delay_ps | 181, 391, 572 | 144, 287, 430 | 181, 391, 572 | hold fit |
| settle_locked, settle_time_us | 1, 3.10 | 1, 0.58 | 1, 2.87 | settling run |
| settle_error_ps (mean of the last 20 cycles), settle_error_max_ps | −19.8, 23.5 | 8.6, 8.6 | 10.1, 13.1 | settling run |
| settle_vtune_v | 0.661 | 0.612 | 0.677 | settling run |
| tr_vtune_start_v | 0.698 | 0.641 | 0.678 | transistor run |
| tr_ref_edges, tr_fdiv_edges, tr_clk0_per_fdiv | 11, 11, 32 | 11, 11, 32 | 11, 11, 32 | transistor run |
| tr_first_error_ps, tr_phase_step_ps | −70.6, +1.40 | −67.0, −0.23 | −69.6, +2.78 | transistor run |
| tr_net_pulse_ps, tr_vtune_step_mv | −900, −10.9 | −1020, −26.6 | −824, −12.1 | transistor run |
| power_mw | 21.4 | 25.5 | 21.4 | transistor run, both rails, outputs into 100 fF |
| locked | 1 | 1 | 1 | both runs |

At tt the local gain at the lock voltage is 28.9 MHz/V, against 131.9 MHz/V from the earlier fit at mid window, and the measured gate and tail loads (1.08 pF and 0.61 pF) replace the assumed 0.7 pF and 50 fF. With the lower gain the settling run took 3.10 µs to settle, against 1.33 µs with the mid-window fit, which is why it now runs for 6 µs. The vtune capacitance at the lock voltage is 261 fF, against 358 fF at mid window, because the inversion-mode varactor is near the end of its swing there.

With the gain and the vtune capacitance at the lock voltage, the continuous-time loop (quelldrift.loopdesign, C3 of 1.07 pF with the oscillator's 261 fF and 28 fF of comparator and wire) crosses over at 0.24 MHz with 44° of margin and a −3 dB bandwidth of 0.36 MHz at tt, against 0.82 MHz, 63° and 1.23 MHz with the mid-window fit. The bandwidth rows (1.0 to 2.0 MHz) therefore miss at tt too with the inversion-mode varactor, which is the case for the flatter C(V) of section 4.

The tt and fast runs above were made before the sweep took out the varactors' lag, so their transistor runs started at a lock voltage 25 mV high (0.698 V at tt, 0.641 V at fast). On the same sweep tables the present measure gives 0.678 V at tt and 0.616 V at fast, within 5 mV of the hold fits (0.673 V and 0.612 V).

The transistor run at tt started 70.6 ps early, 6 ps from the 64 ps that was placed, because fdiv's first edge was taken from the sweep, where vtune starts at mid window. Its phase error then shrank by 1.40 ps a cycle. The pump's net pulse over ten cycles (−900 ps at 100 µA) moved vtune by −10.9 mV, which at the fitted gain would move the error by less than 0.4 ps a cycle. Most of the step comes from the oscillator itself. clk0 ran at 4.99993 GHz over 4 to 20 ns of the run, 0.8 MHz below the hold fit at the same vtune, and at 4.99888 GHz over 40 to 68 ns, while vtune fell by only 11 mV. Every oscillator run starts from the kick with the 4 pF on vg away from its settled value, and the frequency follows vg steeply (12 MHz for the 20 mV step on the gate port in the fast hold run). On the flat part of the curve that drift is as large as the step that the hold fit measures. At fast the transistor run started where the hold fit gives 4.5 MHz above 5 GHz, so fdiv gained on the reference and the pump held the error between −67 and −75 ps (−0.23 ps a cycle).

The present bench at tt (third column) takes out the sweep's lag and uses the later hold windows described below. It started the transistor run at 0.678 V, where the hold fit gives 4.9997 GHz, and locked with 32.8 MHz/V in the settling run (2.87 µs). Its phase step per cycle (+2.78 ps) is again mostly the oscillator's own drift.

The hold windows now start 3.4 ns after the kick instead of 2 ns. A hold run at tt with them, made through quelldrift.bench.oscfit outside signoff at band 16 around 0.678 V, gave 32.8 MHz/V and 305 fF, and the same gate and tail loads and divider delay. A model compared with the transistor run must start from the run's own frequency offset, read from its phase step, and not from 5 GHz, and the comparison of Kvco within 20% needs vg settled first (a start of vg at its running value, or a longer hold).

### 3.3 Model agreement

The loop bench compares the sampled model (quelldrift.model) with both of its runs at the same corner. The model is built from the same bench run: the hold fit's f0 and Kvco as a straight tuning line through v0, its vtune capacitance with the comparator's load added to C3, its divider delay, and the pump currents, leakage, reset pulse and filter values of the block runs. From the run it is compared with, the model takes only that run's start.

The settling run shares the model's oscillator, so it checks the model's detector, pump and filter but cannot see an error in the fitted oscillator. The model starts from the settling run's vtune 0.2 ns ahead of its first pump pulse and from its first phase error, and runs as many reference cycles as the settling run holds. The two phase errors (fdiv − ref, wrapped as the detector sees them) are compared cycle by cycle, and the largest difference over the run is given in percent of the first phase error, which is the step (about 1.08 ns).

The transistor run has the oscillator and dividers on transistors, so it checks the fitted oscillator as well. The tank kick moves vtune and vg over the first cycles, so the comparison starts at the fourth reference edge (COMPARE_FROM = 3 in the bench) and runs to the last, eight edges in all. The model starts from the run's own filter state half a period ahead of that edge (vcp, the R1 node and vtune, tr_late_vcp_v, tr_late_r1_node_v and tr_late_vtune_v) and from the run's phase error at that edge. Three quantities are taken from the model exactly as the bench takes them from the transistor run over the same edges: the least-squares slope of the phase error, the net up minus dn pulse, and the vtune step from a quarter period ahead of the first edge to a quarter period ahead of the last. Each difference is given in percent of the transistor run's value. A transistor value of zero has no percentage and fails the comparison. The figures of the whole run (tr_phase_step_ps and the rest) are still printed, and `locked` still uses them.

The model's detector holds dn on after up resets by the detector deck's phase_dn − phase_up (model_down_extra_ps), so up and dn have their own widths. The parameter is down_extra in quelldrift.model, negative when up is the wider. It defaults to zero, so the model bench's figures do not change.

The bench prints the figures in the table below. When a comparison cannot be made, every step_error figure is left out, so model_agreement fails alone and the lock figures still stand.

| Figure | Run | Definition |
|---|---|---|
| step_error_settle_pct | settling run | largest difference of the phase error over the run, in percent of the first phase error |
| step_error_tr_phase_step_pct | transistor run | difference of the phase step per cycle, in percent of tr_phase_step_ps |
| step_error_tr_net_pulse_pct | transistor run | difference of the net pump pulse, in percent of tr_net_pulse_ps |
| step_error_tr_vtune_step_pct | transistor run | difference of the vtune step, in percent of tr_vtune_step_mv |
| step_error_transistor_pct | transistor run | largest of the three transistor parts |
| step_error_pct | both runs | larger of step_error_settle_pct and step_error_transistor_pct, the figure of model_agreement |
| model_phase_step_ps, model_net_pulse_ps, model_vtune_step_mv | model from the transistor run's state at the fourth edge | the model's values of the three transistor quantities |
| tr_late_phase_step_ps, tr_late_net_pulse_ps, tr_late_vtune_step_mv | transistor run from the fourth edge | the measured values that the model is compared with |
| model_down_extra_ps | detector deck | dn width over up width with the inputs in phase |
| step_error_tr_response_pct | transistor run | largest difference of the phase error over the compared edges, in percent of the error at the fourth edge, as for the settling run (printed, not part of step_error_pct) |

Note that a phase step per cycle near zero gives a large percentage for a small difference in picoseconds, because the phase step is compared in percent of its own value.

The attempts at model_agreement are numbered below.

1. The comparison over all eleven edges from the lock voltage at rest, with one reset pulse for up and dn (commit 316f74a). It missed at every corner (table below).
2. The comparison from the fourth edge, from the run's own filter state, with the separate dn width (commit 9eaeecb). The net pulse and the vtune step agree within 8%, and the phase step misses (second table below).
3. The hold fit and the transistor run with vg started at its running level (section 3.5), and the transistor run from the hold fit's lock voltage (commit 0c70b06). The oscillator no longer drifts, and the phase step of the transistor run is now close to zero, so its percentage misses by more than before (third table below).

The figures of attempt 1 are from `signoff sim signoff/quelldrift.toml loop --corner CORNER` at commit 316f74a (schematic). The slow run was made before the comparison was added (section 3.4, attempt 3), so its column was computed afterwards from that run's own tables and the hold fit figures it printed, with the pump, detector and filter decks run outside signoff on the same header and cells. Its transistor run holds the lost divider cycle of section 3.4, so its transistor parts do not measure the model.

| Figure | tt | fast | slow, after the run |
|---|---|---|---|
| step_error_settle_pct | 7.58 | 8.20 | 7.88 |
| step_error_tr_phase_step_pct | 48.4 | 51.1 | 95.6 |
| step_error_tr_net_pulse_pct | 36.4 | 40.3 | 116.3 |
| step_error_tr_vtune_step_pct | 41.1 | 74.7 | 113.7 |
| step_error_transistor_pct | 48.4 | 74.7 | 116.3 |
| step_error_pct | 48.4 | 74.7 | 116.3 |
| model_phase_step_ps against tr_phase_step_ps | +1.36, +0.91 | +2.41, +1.60 | +0.62, +14.0 |
| model_net_pulse_ps against tr_net_pulse_ps | −666, −1046 | −627, −1051 | −503, +3090 |
| model_vtune_step_mv against tr_vtune_step_mv | −11.0, −18.7 | −11.5, −45.6 | −7.0, +51.3 |
| model_pump_up_ua, model_pump_down_ua | 102.7, 102.8 | 121.6, 121.9 | 87.5, 86.9 |
| model_reset_pulse_ps, model_leakage_na | 210, −8.2 | 149, −8.2 | 294, −7.3 |
| model_c3_pf | 1.467 | 1.431 | 1.535 |
| locked, power_mw | 1, 24.47 | 1, 28.55 | 0, 19.26 |

The settling comparison agrees within 8.2% at every corner. Its largest difference (82 ps at tt, 85 ps at slow) comes 0.11 to 0.15 µs after the start, where the run's error falls more slowly than the model's (−566 ps against −484 ps at tt). At the end the model holds a static error within 1.4 ps of zero, while the settling run holds +14.0 ps at tt and −16.3 ps at slow.

The transistor comparison misses at every corner, for three reasons found in the runs' waveforms.

1. The loop's detector makes dn 28 to 30 ps a cycle wider than up, against the phase error between ref_in and fdiv at tt. Over ten cycles that gives about −290 ps of the −380 ps gap in the net pulse. The detector deck at the same corner measured 18 ps (phase_dn 228 ps against phase_up 210 ps), and the model has one reset pulse for both outputs.
2. vtune is not at rest at the first sample. The tank kick moves vtune through the varactors from 0.648 V to 0.593 V and then 0.695 V within 2 ns at tt, and it is still relaxing a quarter period ahead of the first reference edge. At tt vtune then rose 10.4 mV in the first cycle against a net dn pulse, and at fast it fell 13.1 mV in the first cycle and 7.9 mV in the second, against about 1.1 mV a cycle from the pump.
3. The phase error first grows for three cycles (−71 to −80 ps at tt, −68 to −77 ps at fast) and then falls, because the oscillator runs fast while vtune and vg settle after the kick (section 3.2). The model starts at rest and its error falls from the first cycle.

The figures of attempt 2 are from `signoff sim signoff/quelldrift.toml loop --corner CORNER` at commit 9eaeecb (schematic), tt and slow side by side and then fast. All three printed `locked = 1`.

| Figure | tt | slow | fast |
|---|---|---|---|
| step_error_settle_pct | 8.31 | 8.75 | 8.76 |
| step_error_tr_phase_step_pct | 65.6 | 102.9 | 41.8 |
| step_error_tr_net_pulse_pct | 6.13 | 3.88 | 12.3 |
| step_error_tr_vtune_step_pct | 1.41 | 7.22 | 18.7 |
| step_error_transistor_pct, step_error_pct | 65.6 | 102.9 | 41.8 |
| model_phase_step_ps against tr_late_phase_step_ps | +0.77, +2.23 | −0.02, +0.64 | +1.84, +3.15 |
| model_net_pulse_ps against tr_late_net_pulse_ps | −717, −764 | −481, −500 | −660, −752 |
| model_vtune_step_mv against tr_late_vtune_step_mv | −19.7, −20.0 | −11.0, −10.2 | −20.4, −17.2 |
| tr_late_first_error_ps | −84.5 | −48.4 | −83.2 |
| tr_late_vcp_v, tr_late_r1_node_v, tr_late_vtune_v | 0.654, 0.649, 0.658 | 0.552, 0.546, 0.551 | 0.652, 0.645, 0.653 |
| model_reset_pulse_ps, model_down_extra_ps | 210.0, 18.3 | 294.3, 19.0 | 148.9, 14.3 |
| model_pump_up_ua, model_pump_down_ua | 102.7, 102.8 | 87.5, 86.9 | 121.6, 121.9 |
| locked, power_mw | 1, 24.47 | 1, 19.28 | 1, 28.55 |

With the separate dn width and the start from the run's filter state, the pump's charge and the filter now follow the transistor run within 8% at tt and slow and within 19% at fast. The detector deck's 18 to 19 ps of extra dn width is smaller than the 28 to 30 ps seen in the loop, which leaves a net pulse gap of 47 ps at tt and 19 ps at slow over the seven cycles.

The phase step still misses. The model's oscillator follows the hold fit's tuning line at the run's vtune, while the transistor run's error rises by 1.5 ps (tt) and 0.7 ps (slow) a cycle more than the model's. That is the oscillator running 1.1 MHz (tt) and 0.5 MHz (slow) below the hold fit at the same vtune, the drift of vg and the tank after the kick that section 3.2 describes, which is not settled by the fourth edge. Because the phase step is compared in percent of its own small value, 0.7 ps a cycle is 103% at slow. The comparison needs the oscillator settled (vg started at its running value, or a transistor run long enough to start the comparison after the drift), and not a model of the drift.

The figures of attempt 3 are from `signoff sim signoff/quelldrift.toml loop --corner CORNER` at commit 0c70b06, one corner at a time (schematic). An earlier tt run at commit eee32c0, which lacks only step_error_tr_response_pct, printed the same figures. All three printed `locked = 1`. The oscillator offset row compares clk0 over 8 ns windows from 14 ns to the end of the run with the hold fit's line at the run's vtune.

| Figure | tt | slow | fast |
|---|---|---|---|
| osc_vg_op_v, osc_vg_start_v | 0.7169, 0.7248 | 0.7169, 0.7230 | 0.7094, 0.7187 |
| osc_vg_drift_mv | −0.05 | +0.01 | −0.09 |
| osc_vlock_v, osc_kvco_mhz_v | 0.6594, 162.3 | 0.5533, 150.4 | 0.6582, 175.8 |
| settle_time_us, end of the settling run (µs) | 1.27, 1.61 | 0.83, 1.21 | 0.95, 1.39 |
| step_error_settle_pct | 9.28 | 9.30 | 9.74 |
| step_error_tr_phase_step_pct | 1294 | 131.5 | 240.7 |
| step_error_tr_net_pulse_pct | 10.9 | 9.58 | 16.4 |
| step_error_tr_vtune_step_pct | 7.43 | 21.9 | 10.3 |
| step_error_transistor_pct, step_error_pct | 1294 | 131.5 | 240.7 |
| step_error_tr_response_pct | 6.25 | 9.46 | 8.05 |
| model_phase_step_ps against tr_late_phase_step_ps | +0.81, +0.06 | +0.18, −0.56 | +1.46, +0.43 |
| model_net_pulse_ps against tr_late_net_pulse_ps | −720, −808 | −524, −580 | −712, −852 |
| model_vtune_step_mv against tr_late_vtune_step_mv | −20.1, −18.7 | −12.4, −10.2 | −21.0, −23.4 |
| tr_late_first_error_ps | −84.6 | −55.0 | −89.0 |
| transistor oscillator above the hold fit's line (MHz) | +0.48 to +0.66 | +0.25 to +0.36 | +0.56 to +0.80 |
| locked, power_mw | 1, 24.44 | 1, 19.22 | 1, 28.48 |

With vg started at its running level, vg moved by less than 0.1 mV between the hold fit's windows at every corner, and the fitted Kvco at tt rose from 137.4 to 162.3 MHz/V. The transistor oscillator's offset from the fit now changes by 0.1 to 0.25 MHz over the run from 14 ns, against about 1.5 MHz before (section 3.5). It runs 0.3 (slow) to 0.8 MHz (fast) above the hold fit's line at the same vtune, which is 60 to 160 ppm. The cause of this offset was not traced. One difference is that the hold deck forces vtune through 100 Ω, where the loop has its filter.

The model now differs from the transistor run's phase step by 0.74 ps a cycle at tt and slow and 1.03 ps at fast, against 1.46 ps at tt in attempt 2. Because the transistor run starts at the lock voltage of a fit this close, its own phase step from the fourth edge is small (+0.06 ps a cycle at tt), so the same difference in percent of that step is larger than before, 131 to 1294%. Measured as for the settling run, the largest difference of the phase error over the compared edges is 6.3 to 9.5% of the error at the fourth edge. The net pulse agrees within 9.6 to 16.4%, and the vtune step within 7.4 to 10.3% at tt and fast but 21.9% at slow, where it agreed within 7.2% in attempt 2. The cause of that change was not traced. The phase step in percent of its own value cannot meet while the transistor run starts within a megahertz of lock, so model_agreement stays pending on it.

### 3.4 Slow corner

The slow corner runs at 125 °C and vdd of 1.14 V. Its attempts at lock_corners are numbered below.

1. With the first-cut qd_div2, fdiv never toggled, so no loop run was made.
2. With the present qd_div2 (commit 88c26d4), a loop bench with a first-edge run found fdiv's first edge at 6.54 ns, and its transistor run stopped at 10.5 of 72 ns with no output when the command that ran the bench ended after 16 min 34 s.
3. The present bench (`signoff sim signoff/quelldrift.toml loop --corner slow`, commit a8c9ac8) ran to the end in 19 min 20 s. Its transistor run simulated 68.6 ns in 914.9 s, and its log holds no problem line. The stop of attempt 2 was therefore the end of the calling command, and neither ngspice nor the bench. This run printed `locked = 0` for the reason below.

The figures of attempt 3 are given in the following table (schematic).

| Figure | Value | Run |
|---|---|---|
| osc_band, osc_f_mid_ghz | 17, 4.9997 | sweep |
| osc_window_low_v, osc_window_high_v | 0.356, 0.735 | sweep |
| div_first_fdiv_ns | 4.078 | sweep |
| osc_vlock_v, osc_f0_ghz at osc_v0_v | 0.545, 5.0001 at 0.546 | hold fit |
| osc_kvco_mhz_v, osc_cvt_ff | 136.9, 843 | hold fit |
| div_delay_ps | 798 | hold fit |
| settle_locked, settle_time_us, settle_error_ps | 1, 0.80, −16.3 | settling run |
| tr_ref_edges, tr_fdiv_edges, tr_clk0_per_fdiv | 11, 11, 32.2 | transistor run |
| tr_first_error_ps, tr_error_max_ps | −52.0, 384.1 | transistor run |
| tr_phase_step_ps, tr_net_pulse_ps, tr_vtune_step_mv | +14.0, +3090, +51.3 | transistor run |
| power_mw | 19.26 | transistor run |
| locked | 0 | both runs |

The first fdiv period of the transistor run holds 34 clk0 edges and every later one 32, so fdiv's second edge came two clock periods (about 400 ps) late. The phase error went from −52.0 ps at the first reference edge to +384.1 ps at the second, and the loop then pumped up, correctly for that error, and brought it down to +328.0 ps at the eleventh edge (−6.3 ps a cycle from the second edge on). The count check and the direction check, which takes its sign from the first edge, both failed on that first period.

The cycle is lost in qd_div2 just after the bench releases its set state at 3.0 to 3.05 ns. The sweeps at bands 16 and 17 and the hold fit at band 17 show the same 34 clk0 edges in the first fdiv period. At band 15 div2 first rose only at 4.225 ns, so the lost toggles came before the first fdiv edge (4.771 ns) and the first period held 32. In the sweep at band 17, div2 rose at 3.532 ns and next at 4.367 ns, four clk0 edges later instead of two, and sat between 0.35 and 0.50 V from 3.9 to 4.1 ns. The held set state puts 1.12 V across the qd_div2 slave, while the slave swings only ±0.25 V once it divides at slow, so after the release the slave difference falls to 0.1 to 0.3 V and its output stage misses one toggle while the latch, with its gain of 2.2 at slow, regrows. In the transistor run clk0 also stopped from 2.58 to 3.17 ns, the slices' late start at slow, so the release fell in a gap of the clock.

Two trial decks, the band 17 sweep of this run with only the hold changed, were run outside signoff. The results are given in the following table.

| Hold on the qd_div2 low nodes | First div2 rise (ns) | First fdiv edge (ns) | clk0 edges in the first fdiv period | Wall time |
|---|---|---|---|---|
| 1 mA, released over 50 ps (the bench) | 3.532 | 4.078 | 34 | 101 s |
| 1 mA, released over 0.4 ns | 4.362 | 4.907 | 32 | 182 s |
| 0.2 mA, released over 50 ps | 3.348 | 3.893 | 36 | 127 s |

The slower release moved the lost toggles ahead of the first fdiv edge in this deck, and a weaker hold made them worse.

4. The bench now releases the hold over 0.4 ns in every deck that starts the dividers from the set state (the sweeps, the hold fit and the transistor run). The loop bench at slow (commit 9eaeecb, 27 min 31 s) printed `locked = 1`, and the tt run beside it stayed locked (section 3.3, attempt 2).

The set state stands for the dividers' reset state, and the hold is the bench's forcing that puts them there. A release over 50 ps pulls 1 mA out of the latch nodes faster than the latch can regrow at slow, so the kick that cost the toggle came from the bench's source and not from the circuit. With the slower release the set state is handed over to the latch, which then divides from its own state. The figures of attempt 4 are given in the following table (schematic).

| Figure | Value | Run |
|---|---|---|
| osc_band, osc_f_mid_ghz | 17, 4.9997 | sweep |
| div_first_fdiv_ns | 4.907 | sweep |
| clk0 edges in the first fdiv period | 32 in the sweeps at bands 15, 16 and 17 | sweep, read from its table |
| osc_vlock_v, osc_f0_ghz, osc_kvco_mhz_v | 0.545, 5.0001, 136.8 | hold fit |
| div2_delay_ps, div16_delay_ps, div_delay_ps | 82, 545, 627 | hold fit |
| settle_locked, settle_time_us, settle_error_ps | 1, 0.80, −16.3 | settling run |
| tr_ref_edges, tr_fdiv_edges, tr_clk0_per_fdiv | 11, 11, 32 | transistor run |
| tr_first_error_ps, tr_error_max_ps | −70.1, 70.1 | transistor run |
| tr_phase_step_ps, tr_net_pulse_ps, tr_vtune_step_mv | +1.22, −734, −24.7 | transistor run |
| tr_count_ok, tr_correction_ok | 1, 1 | transistor run |
| power_mw | 19.28 | transistor run |
| locked | 1 | both runs |

The first phase error (−70.1 ps) is 18 ps further from zero than in attempt 3 because fdiv's first edge was taken from the sweep, where vtune starts at mid window. The error then stayed between −44 and −49 ps over the other ten edges. A qd_div2 with more latch gain at slow would still give more margin against a disturbance of its state.

### 3.5 Gate bias at the start

The tank kick starts the oscillator at full amplitude, and the starting tank takes charge from vg through the coils' centre taps. vg falls by about 10 mV within 0.3 ns and then returns to its operating point with a time constant of about 6 ns through the 4 pF on the taps, and the oscillator slows by about 0.5 MHz for each millivolt. A run of the fit deck outside signoff (tt, band 16, vtune held at 0.648 V, vg from the operating point, 40 ns) gave the figures in the following table, each over the 3 ns from the time given.

| Time after the kick (ns) | Oscillator (MHz) | vg (V) |
|---|---|---|
| 2 | 5000.672 | 0.71241 |
| 5 | 4999.865 | 0.71421 |
| 8 | 4999.308 | 0.71526 |
| 14 | 4998.782 | 0.71628 |
| 20 | 4998.582 | 0.71668 |
| 29 | 4998.459 | 0.71688 |
| 38 | 4998.432 | 0.71692 |

The operating point puts vg at 0.71688 V, so vg ends where it started. The hold fit reads its windows at 3.4 to 8.6 ns, in the middle of this drift, which made f0 about 1.5 MHz high and Kvco low by the drift between its two windows (vg rose 1.7 mV, about 0.9 MHz). The transistor run reads its phase step over 20 to 68 ns, after most of the drift, and this is the drift that section 3.3 found in the phase step.

vg is therefore started above its operating point by the charge that the start takes. The sweep's vg over three windows of 2.8 ns (3.58 to 11.98 ns) is taken as a first-order decay, which gives its running level and its shortfall traced back to t = 0. The hold fit and the transistor run start vg by .ic at the operating point plus that shortfall (osc_vg_start_v), and the hold fit prints the drift of vg between its two frequency windows (osc_vg_drift_mv). Three hold runs at tt (band 16, around 0.648 V) are compared in the following table. The first is the hold run of the whole run at commit 9d875a6, the second a run of the same deck outside signoff with vg started 10 mV up, and the third the hold run of the loop bench at commit eee32c0, which starts vg at the operating point plus the 7.8 mV shortfall of its sweep.

| Hold run | vg at t = 0 (V) | vg drift over the windows (mV) | f0 at v0 (MHz) | Kvco (MHz/V) |
|---|---|---|---|---|
| vg from the operating point | 0.7169 | +1.69 | 4999.95 at 0.6480 V | 137.4 |
| vg started 10 mV up | 0.7271 | −0.55 | 4997.66 at 0.6479 V | 169.1 |
| vg started at the shortfall | 0.7248 | −0.05 | 4998.15 at 0.6479 V | 162.3 |

The third f0 lies 0.2 MHz below the settled frequency of the 40 ns run at the same vtune. Note that .ic on vg alone, at its running level of 0.7167 V, changed nothing, because the starting tank still takes the same charge.

## 4. Full loop on transistors

`make loop-full` runs the loop_full bench at tt: the sweep, the hold fit and a 6 µs settling run as in section 3, then circuits/quelldrift.sp whole from the hold fit's lock voltage with the dividers set, with the reference 1 ns after fdiv, for 0.6 µs.

### 4.1 Run on the accumulation-varactor design

The bench was run once at commit 5843538 (accumulation varactor, R1 at 13 kΩ, the first sense-amplifier order flop, 2 ps steps, schematic), beside other work on the 8 cores. It took 2 h 37 min of CPU for its runs, of which the full run took 8224 s (13.7 s per simulated ns), the settling run 967 s and the fit 514 s. The hold fit put the lock at 0.648 V, and the settling run locked in 1.31 µs. The full run printed full_locked = 0, with the error at 197 ps over its last cycles, because 0.6 µs is shorter than the loop's own settling time. Read from its waveforms, the phase error of the whole loop on transistors follows the settling run of the same bench in shape, with less overshoot, as the next table gives.

| Time (ns) | Full run, fdiv − ref (ps) | Full run, vtune (V) | Full run, oscillator (GHz) | Settling run, fdiv − ref (ps) | Settling run, vtune (V) |
|---|---|---|---|---|---|
| 5 | −1007 | 0.664 | 5.003 | −1082 | 0.576 |
| 120 | −566 | 0.493 | 4.975 | −526 | 0.436 |
| 236 | −101 | 0.563 | 4.986 | 27 | 0.520 |
| 312 | 69 | 0.606 | 4.992 | 241 | 0.573 |
| 427 | 178 | 0.641 | 4.998 | 387 | 0.623 |
| 543 | 199 | 0.655 | 5.000 | 419 | 0.648 |
| 581 | 198 | 0.657 | 5.000 | 413 | 0.653 |

The error crosses zero at about 274 ns in the full run and 233 ns in the settling run, and peaks near 540 ns at 199 ps against 419 ps, so the transistor loop is better damped than the fitted one, and it ends at 5.000 GHz with vtune 9 mV above the hold fit's lock voltage. Lock on the whole transistor loop is therefore not shown by this run. A run of about 2 µs, some 8 hours at this rate, would be needed for the lock decision's 20 cycles. The run had R1 at 13 kΩ, as the design has again, but the order flop before attempt 3, and it has not been repeated since.

### 4.2 Earlier runs

The runs below were made before the fit moved to the lock voltage, from the settling run's final vtune.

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
- **Divider count moved by the output slices' start.** The dividers set by .ic at t = 0 gave fdiv's first edge at 1.31 ns in the sweep and none within 2 ns in a trial transistor run, because the output slices stop for about 0.6 ns while their AC coupling settles and the two runs counted different numbers of clock edges through it. Fix: bench current sinks hold qd_div2 in its set state until 3 ns (section 3.1).
- **Detector's first comparison.** Without .ic, the DC solution leaves the detector's reset loop at a metastable point that swallows the first reference edge. Fix: both flop nodes start at vdd in every loop deck.
- **Divider toggle lost at the hold's release.** At slow, the bench's 1 mA hold on the qd_div2 low nodes, released over 50 ps at 3 ns, left the slave latch with too little difference to regrow before the next clock, so the first fdiv period held 34 clk0 edges and the transistor run failed its count and direction checks. Fix: the hold is released over 0.4 ns (section 3.4, attempt 4).
- **Oscillator fitted while vg recovered from the start.** The starting tank pulls vg about 10 mV below its operating point, and vg returns over about 30 ns, which slowed the oscillator by 2.2 MHz at tt after the hold fit had read it. The hold fit's f0 was 1.5 MHz high and its Kvco low, and the phase step of the transistor run missed the model by 40 to 100%. Fix: vg starts above its operating point by the shortfall traced from the sweep (section 3.5).
