# Loop model

quelldrift.model is a sampled model of the charge-pump loop in Python (numpy, scipy and numba). It takes one step per reference cycle and follows the detector's pulses exactly inside each cycle, and its linear part is the exact z-domain transfer of the same loop. All of its parameters sit in one dataclass (LoopParameters), so that the model bench can fit them from the block benches at each corner. The figures of sections 2 and 3 are from the model alone, made by `python -m quelldrift.model.report` at commit 2db9f95, with the parameter values given beside them. Those of sections 7 and 8 are from the model bench, which fits the model to its own schematic runs at each corner, and each names its run.

## 1. Equations

### 1.1 Filter

The filter state is the voltage on C2 (vcp, where the pump drives), the voltage on C1 and the voltage on C3 (vtune). The pump current i flows into C2, R1 joins vcp to C1, and R3 joins vcp to vtune:

- C2 dvcp/dt = i − (vcp − vc1)/R1 − (vcp − vtune)/R3
- C1 dvc1/dt = (vcp − vc1)/R1
- C3 dvtune/dt = (vcp − vtune)/R3

C3 is the total on vtune, the varactors, comparator and wire included. The transfer from i to vtune of these equations is the impedance of quelldrift.loopdesign, which a unit test holds to 1e-9.

### 1.2 Detector and pump

The tri-state detector turns UP on at the reference edge and DN on at the fdiv edge. Both turn off one reset pulse after the later of the two. The pump puts pump_up into vcp while UP is on, takes pump_down out while DN is on, and leaks a constant current (leakage, positive into vcp) at all times.

### 1.3 Oscillator and dividers

The oscillator runs at f(vtune), read from a table of frequency against vtune for the band in use. A monotone cubic passes through the table's points and its end slopes carry it beyond them. The local Kvco is the slope of that curve. The output phase integrates f, and fdiv rises one divider delay after the count reaches N.

### 1.4 Linear loop

The time advance a of the oscillator (output phase over 2πf) obeys da/dt = Kvco·vtune/(N·fref), with Kvco the local slope. With the loop near lock each cycle delivers a charge ICP·e for a time error e = t(fdiv) − t(ref), with ICP the mean of the two pump currents. With matched currents the reset pulse moves no net charge, so the charge acts as an impulse at the reference edge. The divider reads the oscillator one divider delay d before its edge. With A and b the matrices of the filter and the advance, Ad = exp(AT) and c picking a, the loop gain is exactly

G(z) = ICP · c (zI − Ad)⁻¹ exp(A(T − d)) b

The closed-loop phase transfer from reference to output is G/(1 + G), and the error transfer is 1/(1 + G). Crossover is where |G(e^{jωT})| = 1, the phase margin is 180° plus the angle of G there, and the bandwidth is the −3 dB point of |G/(1 + G)|, searched below fref/2.

The exact form shows no lag of half a reference period. C2 and C3 hold vtune continuous through each charge kick, so the sampled impulse response is smooth and its aliases fall off as the cube of frequency. The e^{−sT/2} form, which suits a detector that holds its output for the whole period, costs about 1° of margin at crossover. quelldrift architecture, section 5, gives the figures of that form, as the comparison below shows with the design values (150 MHz/V, 100 µA, N = 32, R1 13 kΩ, C1 56 pF, C2 1.5 pF, R3 2.7 kΩ, C3 1.5 pF).

| Figure | Sampled model (exact z-domain) | Continuous with e^{−sT/2} | quelldrift architecture, section 5 |
|---|---|---|---|
| crossover (MHz) | 0.923 | 0.923 | 0.92 |
| −3 dB bandwidth (MHz) | 1.403 | 1.434 | 1.44 |
| phase margin (°) | 63.3 | 62.2 | 62 |
| peaking (dB) | 1.48 | | 1.5 |

The model's margin is 1.3° (2%) above the plan's, so the plan's margin is on the safe side. Its bandwidth is 2.6% below the plan's, which takes that much from the room to the specification's lower bandwidth limit.

### 1.5 Time-domain model

The kernel (quelldrift.model.sampled, compiled with numba) advances from event to event: the reference edge, the fdiv edge, the end of the reset pulse and the instant the oscillator count reaches N. The filter runs in its three modes (one at zero, two at the poles), so each interval under a constant pump current is solved in closed form. Inside an interval the oscillator follows the tangent of its tuning curve at the interval's starting vtune. Intervals are held to an eighth of a reference period, so the error of the tangent stays second order. The instant the count reaches N is found by Newton's method on the exact phase, to 1e-19 s.

Each reference edge gives one row: the edge time, the time error e (from the oscillator's phase at that edge), vtune and the oscillator frequency. Each pulse pair, once reset, gives the offsets and widths of its UP and DN pulses against the reference edge of its cycle. The error keeps whole periods, so a cycle slip stays in it as a step of T. The trace's slips and wrapped_error give the rounded count of periods and the error within half a period. With a linear tuning curve a 100 ps phase step follows the linear model within 0.02% of the step, a 1 ns step within 0.2%, and a 100 kHz step of the reference frequency within 0.03% of its peak error.

### 1.6 Figures

**Spur.** The model runs 6000 cycles from lock, and refuses a run whose pulses still move over the last 50 cycles. The UP and DN pulses of the last cycle give the current's Fourier component I₁ at fref, and the ripple is V₁ = 2|I₁|·|Z(fref)|, with Z the filter impedance. The leakage current has no component at fref and acts only through the pulse that balances it. Narrowband FM then gives spur_dbc = 20·log10(Kvco·V₁/(2·fref)), with Kvco the local slope at the settled vtune.

**Jitter.** Every source is carried to the output as timing noise (s²/Hz). The pump noise goes through (T/ICP)² to the detector input, and the detector, reference receiver and divider timing noise are already there. These pass |G/(1 + G)|². The thermal noise of R1 and R3 (4kTR) reaches vtune through the filter's own transfer and the oscillator through Kvco/(N·fref·s), and it passes |1/(1 + G)|², as does the oscillator's own phase noise divided by (2π·5 GHz)². jitter_ps is the root of the sum of the integrals from 10 kHz to 40 MHz. It is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis.

**Agreement.** The largest difference of two phase-step responses over the settling window, as a share of the step. The specification's limit is 20%.

## 2. Figures of the design values

The design values of section 1.4 give the figures in the next table, with a 210 ps reset pulse and no divider delay.

| Figure | Value |
|---|---|
| settling of a 100 ps phase step to 1% | 2.18 µs |
| spur, matched pump, no leakage | −276 dBc (numerical floor) |
| spur, 101.7 µA up and 101.3 µA down, 9.2 nA leakage | −117.3 dBc |
| spur, 100.2 µA up and 96.2 µA down, 18.8 nA leakage | −109.1 dBc |
| jitter of R1 and R3 alone, 300 K | 100 fs (R1 90 fs, R3 43 fs) |

The pump currents and leakage of the two spur rows were typed in from the notes on the charge pump (tt at vcp 0.6 V, and slow at vcp 0.35 V, where the mismatch is worst). The jitter row holds the filter resistors only, because the pump, detector, divider and oscillator noise wait for their .noise runs and charge kicks. The spur is far below the specification's limit because the mismatch only shifts the two pulses of equal charge against each other, by half the static offset. The pump's switching charge (the −0.5 fC per cycle that the pump bench measured with equal pulses) is not in the model, and it can set the real spur.

## 3. Inversion-mode varactor of the first cut

The local Kvco of the first cut's inversion-mode varactor was 107 to 232 MHz/V at mid window over the corners and 40 to 210 MHz/V across the window at tt (notes on the oscillator, section 2.2, and on the loop). With the design values otherwise, the model gives the figures below.

| Kvco (MHz/V) | Crossover (MHz) | Bandwidth (MHz) | Phase margin (°) | Peaking (dB) |
|---|---|---|---|---|
| 40 | 0.302 | 0.453 | 49.7 | 3.44 |
| 107 | 0.680 | 1.010 | 62.2 | 1.84 |
| 150 | 0.923 | 1.403 | 63.3 | 1.48 |
| 210 | 1.251 | 1.978 | 62.2 | 1.19 |
| 232 | 1.367 | 2.188 | 61.4 | 1.13 |

Over the corners at mid window the bandwidth runs from 1.01 to 2.19 MHz, so the fast corner misses the 2.0 MHz limit. Across the window at tt the flat top of the tuning curve (40 MHz/V) gives 0.45 MHz and 49.7°, which misses both the bandwidth and the 55° margin. The notes on the loop found 0.95 and 2.30 MHz with ICP, R and C at their corners as well, which this table leaves at nominal.

## 4. Parameters and their benches

The model bench fits each field of LoopParameters at every corner from its own short runs, listed in this table and described in section 7. The defaults are the design values.

| Field | Unit | Default | Fitted from |
|---|---|---|---|
| reference_frequency, divide_ratio | Hz, – | 156.25e6, 32 | fixed |
| pump_up, pump_down | A | 100e-6, 100e-6 | pump run, currents at the lock point's vcp |
| leakage | A | 0 | pump run, idle current into vcp at the lock point |
| reset_pulse | s | 210e-12 | detector run, minimum pulse in phase |
| r1, c1, c2, r3 | Ω, F | 13e3, 56e-12, 1.5e-12, 2.7e3 | AC run of qd_filter at the corner |
| c3 | F | 1.5e-12 | qd_filter's own part (AC run) plus the oscillator's and comparator's load |
| vtune_capacitance | F | 0.428e-12 | core run of the lock band at the lock vtune, plus the comparator input from the pump run |
| tuning | TuningCurve per band | 150 MHz/V through 5 GHz at 0.6 V, band 16 | core runs, six vtune points across the window per band that reaches 5 GHz |
| band, window | –, V | 16, (0.35, 0.85) | band at lock, vref_lo and vref_hi of qd_bias |
| divider_delay | s | 0 | divider runs at 5 and 1 GHz, clock edge to fdiv edge |
| noise.pump_current | A²/Hz | none | .noise of qd_cp and qd_bias with both sources on at the lock vcp, times reset_pulse/T |
| noise.detector_timing, noise.divider_timing | s²/Hz | none | not fitted yet (.noise of the receiver and dividers, output voltage noise over the edge's slew rate squared) |
| noise.oscillator_phase | rad²/Hz | none | oscillator_phase_from_isf, from 20 charge kicks across the period (the impulse sensitivity function) and .noise of the core at 12 points of the cycle |
| noise.temperature | K | 300.15 | corner temperature |

The model bench must compare the model with the ten-cycle transistor run through the rows of simulate: the time error each cycle, the net pulse (up_width − down_width) and the vtune step.

## 5. Left out

The model leaves out the following, each of which the benches or a later model must cover:

- the pump's compliance and the rails on vtune, so a run far outside the window is not clipped
- the switching charge and the settling of the pump's currents, as the pulses are rectangles
- the detector's dead zone and any change of the reset pulse with the error
- noise in the time-domain kernel, which is noiseless, and the aliasing of continuous noise by the sampled detector
- the pump noise's dependence on the pulse widths, since it enters as a cycle average
- the oscillator's amplitude, supply pushing and quadrature, and band or fine-code changes during a run, which the logic will make
- the parasitics of rppd and cap_cmim

## 6. Interface

The functions below form the interface for the model bench. Times are in seconds and frequencies in hertz.

| Function | Returns |
|---|---|
| open_loop(p, f, kvco), closed_loop(p, f, kvco) | sampled G and G/(1 + G) at f |
| open_loop_delayed(p, f, kvco) | continuous G·e^{−sT/2}, for comparison |
| crossover_hz, bandwidth_hz, phase_margin_deg, peaking_db (p, kvco) | linear figures at one local slope |
| local_slopes(p, points=11) | local Kvco across the window in every band that reaches N·fref |
| bandwidth_extremes(p, slopes), worst_phase_margin(p, slopes) | lowest and highest bandwidth, least margin |
| simulate(p, cycles, reference_shift, initial_error, vtune_start) | Trace, one row a reference cycle (time, error, vtune, frequency, pulse offsets and widths, slips, wrapped_error) |
| phase_step(p, step, cycles, lead), frequency_step(p, step, cycles, lead) | Trace from a reference phase step (s) or frequency step (Hz) on |
| lock_transient(p, frequency_error, cycles) | Trace from a filter at rest at a frequency error |
| phase_shift(step, cycles), frequency_shift(p, step, cycles) | reference delay of each cycle for either step |
| linear_response(p, kvco, shift), linear_phase_step(p, kvco, step, cycles) | time and error of the linear sampled loop |
| spur_dbc(p), jitter_budget(p, kvco), jitter_ps(p, kvco) | reference spur, jitter by source and in total |
| settling_time(time, error, step, tolerance), agreement(first, second, step, window) | settling time, share of the step |
| LoopParameters.with_vtune_capacitance(measured), kvco_at_lock(), lock_vtune() | fitted copy, slope and vtune at lock |

A ModelError is raised for a missing, garbled or out-of-range input (negative capacitance, a value that is not finite, an empty or falling tuning table, an absent band, noise not fitted, a run that has not settled).

## 7. Model bench

The model bench (quelldrift/bench/model.py, bench model) runs short schematic simulations of the blocks at one corner through the corner's header and netlist, fits a LoopParameters to them and prints the model's rows. Independent runs go to worker threads, each of which starts one single-threaded ngspice. The bench shares no result with another bench and keeps nothing between runs.

### 7.1 Runs and fits

The runs and what each fits are given in the next table.

| Run | Circuit | Fits |
|---|---|---|
| window | .op of qd_bias with the pump's reference diode on iref | vref_lo, vmid, vref_hi |
| core_bandN | qd_vco_core, qd_coils and qd_bias, the four qd_outbuf slices into 125 fF, band N and fine code 8. Kicked start as in the vco bench, then vtune through 100 Ω in six levels from vref_lo to vref_hi, 8 ns on the first and 1 ns on each other after a 0.4 ns ramp | frequency at each level (rising tank crossings over the last 0.8 ns), vtune capacitance from the charge over each ramp |
| pump | qd_cp with qd_bias, the detector outputs, trim and vcp sources of the pump block bench up to its trim windows (830 ns), then a 0.1 V vtune step | the pump block bench's own figures (blk_cp.pump_figures), idle current at each vcp level, switching charge, comparator input capacitance |
| detector | the in-phase copy of the detector block bench alone, 29.8 ns (two periods to settle, then three pulses) | reset pulse, the shorter of the mean UP and DN pulses |
| divider_fast, divider_slow | the qd_div2 block bench's deck (qd_div2 into qd_div16) with its clocks at 5 GHz for 9.8 ns and at 1 GHz for 5.3 ns, at up to 2 ps steps | divider delay |
| filter | two copies of qd_filter, AC at 1 MHz, one driven at vcp with vtune held, the other driven at vtune with vcp held | R1, C1, C2, R3 and C3 at the corner's rppd and cap_cmim |
| pump_noise | qd_cp and qd_bias, UP and DN both on, vcp and vtune held at the lock vtune, .noise of the current into vcp | pump current noise |
| kicks | as core_bandN, in the lock band with vtune held at the lock vtune, then 20 kicks of 25 fC into the I tank, 2.05 periods apart | phase sensitivity dφ/dq over the cycle |
| core_noiseK | qd_vco_core, qd_coils and qd_bias with the eight tank and gate nodes held at 12 points of one cycle of the kicks run, .noise of the differential current into the I tank | device noise current at each point |
| drift_cold, drift_hot | as core_bandN, in the lock band with vtune held at the lock vtune, at −40 and 125 °C, 9 ns | frequency over the last 1 ns, tank drift |

The filter's values follow from two admittances and one node. The held copy's vtune admittance is 1/R3 + jωC3. The node between R1 and C1 gives R1·C1, and the driven copy's admittance less 1/R3 then splits into C1 and C2. C3 is the plate and wire of qd_filter. The loop's C3 adds the oscillator's vtune capacitance at the lock vtune and the comparator's input.

The divider delay is longer than half a 5 GHz period, so the 5 GHz run gives it only modulo that half period (100 ps). Only the first stage (clk0 to div2, 157 to 261 ps over the corners) takes longer than half its input period. The ripple stages of qd_div16 take 60 to 223 ps each, and each is shorter than half its input period (200 ps at div2, doubling at each stage after), so the 5 GHz run adds them up back from its fdiv edge to div2. The 1 GHz run gives the clk0 to div2 delay from its last div2 rise, which needs only one div2 period after the 3 ns start. The delay is the 5 GHz phase plus the number of half periods that brings it nearest the sum of the stages. That sum must be right to within 50 ps only, and qd_div2 is 8 to 16 ps faster at 1 GHz than at 5 GHz. The fast run ends 0.4 ns after one whole fdiv period past the start, so it always holds exactly one fdiv rise after 3 ns.

The detector's pulses repeat to within 0.05 ps from the second reference period on, so the bench runs only the in-phase copy of the block bench, for three pulses after the block bench's two periods of settling.

The pump's switching charge is the net charge of the equal pulses less the mismatch over their 100 ps. The model's pulses are rectangles, so the spur row spreads the switching charge over the cycle as an added leakage. That puts all of it into the spur, while the real charge comes at the pulses and largely cancels with them, so the row's figure is on the safe side. spur_without_switching_dbc gives the spur without it.

### 7.2 Band at lock and window margin

The logic counts each band at vmid after the preset and ends on the code that counted nearer the target (design review DR-4). The lock band is therefore the band whose vmid frequency is nearest 5 GHz. A band that has not been run is predicted from the nearest one run, shifted by the band step, and the bench runs the lock band and every band predicted to reach 5 GHz within 5 MHz. At tt three rounds run bands 16, 17 and 18.

A tank offset moves every band alike. Across one band step of tank offset, the search stays on one band while its vmid frequency, offset included, is within half a step of 5 GHz, so the loop locks where the band's fitted curve runs from half a step below its vmid frequency to half a step above. window_margin_mv is the least distance of those two lock points from vref_lo and vref_hi, taken over every band that reaches 5 GHz. Beyond the six levels the curve is carried on along its end secant, because the monotone cubic gives a zero end slope where the curve bends over at the window's top.

### 7.3 Local gain

bandwidth_mhz and phase_margin_deg are taken over the local Kvco between neighbouring levels (0.1 V apart at 1.2 V), five values in every band that reaches 5 GHz. The tuning curve's own end slopes are not used, for the reason above. Both bandwidth rows read the two printed values (lowest and highest). The bench also prints the bandwidth and margin at the lock point alone.

### 7.4 Noise

jitter_ps holds the pump (.noise at the lock vcp, times the reset pulse over the period), the filter resistors R1 and R3 at the corner's temperature, and the oscillator. It leaves out the reference receiver, the detector's timing noise and the dividers, which have no fit yet. The bench prints a note line saying so.

The oscillator's phase noise comes from the kicks and the 12 points of the cycle. With w the sensitivity at a point's phase (interpolated, periodic) and S(f) its current density, the noise at an offset f reaches the phase through the mean of w·√S(f), and the noise near the carrier and its harmonics through the rest of the mean of w²·S(f0):

S_φ(f) = 2·[⟨w√S(f)⟩² + ⟨w²S(f0)⟩ − ⟨w√S(f0)⟩²] / (2πf)²

The factor 2 takes the Q cell's devices as equal to the I cell's. At tt the current density is about 150 pA/√Hz from 100 kHz to 10 MHz and 42 pA/√Hz at 5 GHz, the sensitivity has an rms of 0.47 rad/pC and a mean of 0.12 rad/pC, and the phase noise is −107.4 dBc/Hz at 1 MHz.

### 7.5 Figures per corner

The figures of the bench at R1 13 kΩ, with the settled staircase, are given in section 8.2. The first cut's inversion-mode varactor gave a local Kvco of 230 to 340 MHz/V at the window's foot and 11 to 17 MHz/V at its top, and with it the bandwidth, margin and window rows missed at every corner (design review R3-2). That table is in the history of this note.

The phase noise of each fitted source at tt, from the tt run of section 7.7 (commit e65b6a0, model fitted to schematic runs), is drawn by `python -m quelldrift.plots phase_noise` (doc/plots/phase_noise.png). The pump leads below 1 MHz and the oscillator above it, and the two lie within 1 dB of each other from 0.3 to 1 MHz, around the loop's 1.0 MHz crossover.

### 7.6 Faults met

- oscillator_phase_from_isf returned L, half of S_φ, so the oscillator's noise was 3 dB low. The white term is now isf_rms²·i²/(q_max²·ω²), and its test checks L = −125.0 dBc/Hz for the case worked by hand.
- The kicked start had not settled after 1.5 ns (the tank's amplitude still rang and vtune drew up to 150 µA), which put the first level's frequency 12 MHz high and its vtune capacitance at 1 pF. The first level then held for 3 ns, but the frequency still rings by 3 to 5 MHz until about 6 ns after the kick (held runs of 14 ns, `ngspice` on the model bench's own decks at fast band 16 and slow_bcs bands 9 and 11, schematic), a third of one level's step. The first slope of every band was then off by up to 60% (50 to 210 MHz/V against 140 to 170 MHz/V for the slopes after it), and it set both bandwidth extremes (section 8.1). The first level now holds for 8 ns, and the slopes of every band run smoothly (section 8.2).
- The first .noise of the pump stopped on a singular-matrix warning at its operating point with the Sparse solver (KLU breaks .noise). The noise decks now go straight to gmin stepping (noopiter).
- The monotone cubic set a zero slope at the window's top, where the curve bends over, and the model refused it. The bench takes the slopes between levels, and its window margin follows the end secants.
- The cocotb tank carried each band without a curve of its own along the straight line through the two nearest fitted bands, at every vtune. At tt band 18 rises 10.5 MHz over the window's first 81 mV against 13.7 MHz for band 17, so the line through them fell with vtune (by up to 191 MHz/V) by band 24, the band search's second trial. The tank refused that band and the cold start with the logic stopped, so lock_time gave no figure at tt. The tank now follows the 1/f² law of section 7.7, and pytest checks on the tt bands that every code rises with vtune and with the code.

### 7.7 Tank of the cocotb bench

The cocotb bench (quelldrift.cosim) needs the frequency at every band code, because the band search of qd_ctrl tries codes far from 5 GHz (16, then 24 or 8, and so on), while the model bench runs only the bands near 5 GHz. Each band cell adds the same capacitance to the tank, so with n = 31 − B cells switched in

f = 1 / (2π·√(L·(C0 + n·Cstep + Cvar(vtune))))

and 1/f² moves by the same amount at each band step, whatever vtune is. The tank takes that step by least squares over every fitted curve at 11 points across the window. A band between two fitted bands is interpolated in 1/f², and a band beyond them is the nearest fitted band moved by the fitted step. The frequency therefore rises with the band code and with vtune at every code and over the whole vtune grid of the kernel (−1 to 2.5 V). Fitted bands keep their own curves.

At tt the step is 3.81e-22 s² a code, which is 23.7 MHz at 5 GHz and puts band 0 at 4.648 GHz and band 31 at 5.385 GHz at vmid. The tuning bench's range at tt (4.692 GHz at code 2 and the window's foot, −40 °C, and 5.229 GHz at code 26 and its top, 125 °C) is narrower, as the law gives 4.635 and 5.313 GHz for the same points, because the step near 5 GHz is taken for the whole bank. Only the codes near 5 GHz set the lock, and the far codes need only fall on the right side of the target, which the law keeps.

The drift runs hold the lock band at the lock vtune at −40 and 125 °C, with a .temp line after the corner's header, settle 3 ns as the first level of a core run does, and count the last 1 ns. The tank drifts along the line through the two counts from the corner's temperature, where its curves were fitted. The bow, which is the fitted curve's frequency at the corner's temperature less that line, shows what the line leaves out.

lock_time_us is the worse of two cold starts at the corner's temperature (raw order 0 and 1), from the release of rst_n to the lock flag. For ramp_slips the logic makes a cold start at −40 °C with the tank at its −40 °C frequency, holds for 5 µs, follows the ramp to 125 °C at 10 °C per ms (16.5 ms) with the tracker acting and runs 5 µs more. ramp_slips counts the whole-period steps of the model's time error from 5 µs after the lock to the end. The bench also prints the fine code at the start and end of the ramp and the number of times lol rose, and a note for any check of the case that failed.

The model bench runs both cases in Verilator (with --timing, one build a corner shared by the two), while the logic bench keeps Icarus. qd_ctrl evaluates its thermometer lines in loops at every clk_ctrl edge, which costs Icarus about 12 s of CPU per simulated ms and Verilator about 0.5 s. The clk_ctrl, reference and fdiv edges reach the logic as before, each at its own instant. The harness wakes once every 8 control periods while the logic is locked and tracking, and plans the fdiv edges of that span. In the ramp a wake covers 32 periods (410 ns) once the codes are those of the wake before and vtune has moved less than 1 mV since. A code step then reaches the model within 410 ns, half the tracker's 64-period hold, and the comparator follows vtune every 8 periods while the loop settles after it.

The model bench printed the figures in the next table at each corner (`signoff sim signoff/quelldrift.toml model --corner C -D model_workers=1`, schematic runs, model, tt at commit e65b6a0 and slow and fast at 77513bf, whose bench code is the same).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| lock_time_us | 27.88 | 27.88 | 26.24 | ≤ 40 |
| ramp_slips | 0 | 0 | 0 | ≤ 0 |
| jitter_ps | 0.744 | 1.256 | 0.455 | ≤ 1.5 (tt) |
| spur_dbc | −95.4 | −102.2 | −92.7 | ≤ −40 (slow) |
| bandwidth_mhz, lowest and highest | 1.398, 1.619 | 1.233, 1.336 | 1.557, 2.099 | 1.0 to 2.0 |
| phase_margin_deg, worst | 64.3 | 64.1 | 63.4 | ≥ 55 |
| window_margin_mv | 120.0 | 94.3 | 143.9 | ≥ 0 |
| band at lock | 17 | 17 | 15 | |
| tank drift (MHz/°C) | 0.375 | 0.376 | 0.368 | |
| lock band at −40 and 125 °C (MHz) | 4976.8, 5038.8 | 4938.6, 5000.7 | 5001.2, 5061.9 | |
| bow at the corner's temperature (MHz) | −1.98 | −0.66 | −1.18 | |
| fine code at the ramp's start and end | 8, 2 | 8, 5 | 8, 5 | |
| rises of lol over the ramp | 0 | 0 | 0 | |

With R1 at 13 kΩ every row of the model bench was met at every corner except the highest bandwidth at fast (2.099 MHz against 2.0), which section 8 mends. The tank rises by about 62 MHz over the ramp at every corner. The tracker took three to six fine steps of it, which left two to five codes below the end code at the top of the ramp, and the rest stayed on vtune. The bow is under 2 MHz, less than a third of a fine step, so the straight line is close enough for the ramp.

### 7.8 Short runs

The divider and detector runs were shortened and the cocotb cases moved to Verilator to cut the bench's run time (notes on run time, section 3). The figures that these runs feed are given in the next table, from the whole run at commit 9d875a6 (before, Icarus) and from `signoff sim signoff/quelldrift.toml model --corner C` at commit d712d8e (after, Verilator), both schematic runs and model. The stage sum is counted in 100 ps half periods from the 5 GHz phase, and the delay takes the nearest whole number.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| reset_pulse_ps | 209.951 | 209.946 | 294.344 | 294.346 | 148.902 | 148.900 |
| stage sum less phase (half periods) | 5.91 | 5.92 | 7.85 | 7.86 | 3.95 | 3.96 |
| divider_delay_ps | 618.202 | 618.326 | 847.567 | 847.729 | 463.385 | 463.460 |
| jitter_ps | 0.744385 | 0.744381 | 1.25585 | 1.25585 | 0.454603 | 0.454600 |
| phase_margin_deg | 64.2665 | 64.2664 | 64.133 | 64.1329 | 63.4028 | 63.4028 |
| lock_time_us | 27.8784 | 27.8784 | 27.8784 | 27.8784 | 26.24 | 26.24 |
| ramp_slips, lol rises, fine code at start and end | 0, 0, 8 to 2 | 0, 0, 8 to 2 | 0, 0, 8 to 5 | 0, 0, 8 to 5 | 0, 0, 8 to 5 | 0, 0, 8 to 5 |

The divider delay moves by at most 0.16 ps, which changes the phase margin by less than 0.001°, and the stage sum stays 36 to 46 ps from a rounding boundary. The reset pulse moves by 0.005 ps at most. Every other figure that the bench prints is the same as before, or moves in its sixth digit (jitter_pump_fs, jitter_r1_fs and bandwidth_lock_mhz), and Verilator gives the same lock times, slips, lol rises and fine codes as Icarus.

## 8. Bandwidth over the local gain

The two bandwidth rows judge the closed-loop bandwidth at every local Kvco of section 7.3, so they hold the spread of the loop gain over the corners and across the window at once. Above the zero the open-loop gain goes as ICP·R1·Kvco/N. Both rows can therefore be met only while the highest bandwidth over every corner and slope is less than twice the lowest, and a change of ICP or R1 common to every corner then places the spread between the limits. ICP comes from vref_lo across an rppd of R1's width, so ICP·R1 follows vdd only, and the spread rests on the varactor.

### 8.1 Attempts

The attempts are numbered below. Each figure is from the model bench (model fitted to schematic runs).

1. R1 at 13.0 kΩ (section 7.7). The highest bandwidth at fast was 2.099 MHz, and bandwidth_high missed.
2. R1 lowered to 11.4 kΩ (commit 45f1596). The bandwidth was 1.084 to 1.838 MHz over tt, slow and fast, but 0.935 MHz at ss devices with bcs passives (notes on corner crossings, section 4), with a spread of 1.97 over the corners and that crossing.
3. R1 raised to 12.29 kΩ, and then the window bottom raised from 15/48 to 16/48 of vdd with ICP held by a longer reference resistor (`signoff sim` at fast and slow_bcs, trials on the sources of commit 88b310e, not kept). Neither moved the lowest bandwidth at slow_bcs above 0.98 MHz, and the first moved the highest at fast to 1.980 MHz. The extremes moved with the window's first level rather than with vtune, which pointed at the bench.

Both extremes came from the first step of the staircase, which was read while the kicked tank still rang (section 7.6). With the first level held for 8 ns (commit 8450e13) the local gain is 128 to 170 MHz/V over every corner, crossing and band, against 110 to 206 MHz/V before. That agrees with the tuning bench's staircase (134 to 165 MHz/V, notes on the oscillator, section 3.2). The spread of the bandwidth fell to 1.46 at R1 11.4 kΩ (1.041 MHz at slow to 1.521 MHz at fast), so R1 went back to the plan's 13.0 kΩ (rppd 1u × 50.32u, commit 772e465), which leaves 15% to 18% to the lower limit and 13% to the upper. The window and the pump reference were not changed.

### 8.2 Figures at R1 13 kΩ

The model bench printed the figures in the next table (`signoff sim signoff/quelldrift.toml model --corner tt,slow,fast -D model_workers=1`, and the same bench at slow_bcs and fast_wcs on the crossings configuration now in benches/crossings.toml, on the sources of commit 772e465, model fitted to schematic runs).

| Figure | tt | slow | fast | slow_bcs | fast_wcs | Limit |
|---|---|---|---|---|---|---|
| bandwidth_mhz, lowest and highest | 1.355, 1.489 | 1.181, 1.336 | 1.539, 1.721 | 1.175, 1.329 | 1.555, 1.744 | 1.0 to 2.0 |
| phase_margin_deg, worst | 63.7 | 64.0 | 63.5 | 62.2 | 62.9 | ≥ 55 |
| spur_dbc | −96.3 | −102.5 | −92.7 | −103.4 | −96.3 | ≤ −40 (slow) |
| jitter_ps | 0.741 | 1.203 | 0.455 | 1.059 | 0.501 | ≤ 1.5 (tt) |
| lock_time_us | 27.88 | 27.37 | 26.24 | 26.24 | 27.88 | ≤ 40 |
| window_margin_mv | 121.0 | 94.8 | 144.6 | 112.4 | 130.3 | ≥ 0 |
| ramp_slips | 0 | 0 | 0 | 0 | 0 | ≤ 0 |
| band at lock | 17 | 17 | 15 | 9 | 22 | |
| local Kvco, least and most (MHz/V) | 140.9, 154.7 | 129.8, 146.3 | 151.7, 169.6 | 128.0, 145.9 | 152.1, 169.9 | |
| R1 fitted (kΩ) | 13.00 | 14.58 | 11.60 | | | |
| ICP·R1·Kvco at lock (MHz) | 207.1 | 179.7 | 232.1 | | | |
| jitter of the pump, R1, R3, oscillator (fs) | 542, 90, 43, 495 | 699, 108, 52, 972 | 391, 75, 36, 216 | | | |

The lowest bandwidth at slow is 1.181 MHz and the highest at fast 1.721 MHz, a spread of 1.46. The ramp, lock time and spur moved little, because they depend on the pump and the tuning curve's run, not on its first slope.
