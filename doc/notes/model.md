# Loop model

quelldrift.model is a sampled model of the charge-pump loop in Python (numpy, scipy and numba). It takes one step per reference cycle and follows the detector's pulses exactly inside each cycle, and its linear part is the exact z-domain transfer of the same loop. All of its parameters sit in one dataclass (LoopParameters), so that the model bench can fit them from the block benches at each corner. Every figure in this note is from the model, made by `python -m quelldrift.model.report` at commit 2db9f95, with the parameter values given beside it. No figure here comes from a schematic run.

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

The local Kvco of the first cut's inversion-mode varactor was 107 to 232 MHz/V at mid window over the corners and 40 to 210 MHz/V across the window at tt (notes on the oscillator core, section 2, and on the loop closure, section 4). With the design values otherwise, the model gives the figures below.

| Kvco (MHz/V) | Crossover (MHz) | Bandwidth (MHz) | Phase margin (°) | Peaking (dB) |
|---|---|---|---|---|
| 40 | 0.302 | 0.453 | 49.7 | 3.44 |
| 107 | 0.680 | 1.010 | 62.2 | 1.84 |
| 150 | 0.923 | 1.403 | 63.3 | 1.48 |
| 210 | 1.251 | 1.978 | 62.2 | 1.19 |
| 232 | 1.367 | 2.188 | 61.4 | 1.13 |

Over the corners at mid window the bandwidth runs from 1.01 to 2.19 MHz, so the fast corner misses the 2.0 MHz limit. Across the window at tt the flat top of the tuning curve (40 MHz/V) gives 0.45 MHz and 49.7°, which misses both the bandwidth and the 55° margin. The notes on the loop found 0.95 and 2.30 MHz with ICP, R and C at their corners as well, which this table leaves at nominal.

## 4. Parameters and their benches

The model bench is to fit each field of LoopParameters at every corner from the runs in this table. The defaults are the design values.

| Field | Unit | Default | Fitted from |
|---|---|---|---|
| reference_frequency, divide_ratio | Hz, – | 156.25e6, 32 | fixed |
| pump_up, pump_down | A | 100e-6, 100e-6 | blk_cp, currents at the lock point's vcp |
| leakage | A | 0 | blk_cp, idle current into vcp |
| reset_pulse | s | 210e-12 | blk_pfd, minimum pulse |
| r1, c1, c2, r3 | Ω, F | 13e3, 56e-12, 1.5e-12, 2.7e3 | blk_cp filter fit (zero and poles) |
| c3 | F | 1.5e-12 | cap_cmim part plus the measured vtune capacitance (with_vtune_capacitance) |
| vtune_capacitance | F | 0.428e-12 | vco bench |
| tuning | TuningCurve per band | 150 MHz/V through 5 GHz at 0.6 V, band 16 | vco and tuning benches, five or more vtune points per band that reaches 5 GHz |
| band, window | –, V | 16, (0.35, 0.85) | band at lock, comparator thresholds from blk_cp |
| divider_delay | s | 0 | div2 and div16 benches, clk0 edge to fdiv edge |
| noise.pump_current | A²/Hz | none | .noise of blk_cp with both sources on, times reset_pulse/T |
| noise.detector_timing, noise.divider_timing | s²/Hz | none | .noise of the receiver and dividers, output voltage noise over the edge's slew rate squared |
| noise.oscillator_phase | rad²/Hz | none | oscillator_phase_from_isf, from 20 to 50 charge kicks across the period (the impulse sensitivity function) and the .noise current density of each device |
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
