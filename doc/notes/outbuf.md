# Output slice and phase order flop

qd_outbuf turns the two half-sine drains of one oscillator cell into a 1.2 V CMOS clock into the serializer load. Four identical slices make clk0, clk90, clk180 and clk270. qd_order_flop samples clk90 on the rising edge of clk0, so that the sequencer can read the phase order. Both are schematics with junction areas and estimated wire loads, and every figure below was simulated with the oscillator core as its own extraction.

## 1. qd_outbuf

### 1.1 Signal path

The difference of the two tank nodes is a clean sine of amplitude A, while each node alone is a half sine whose mean sits at A/π. The slice therefore decides on the difference. Each node is AC-coupled (122 fF) onto the gate of an NMOS pair biased at vdd through 10 kΩ, so the pair sees the half sine less its mean, and it switches where inp − inn crosses zero. The common mode of the two gates dips by about 0.8·A/π (0.24 V at slow) exactly at that crossing, and the tail must stay out of triode through the dip. With the gates at vdd the tail device keeps at least 0.20 V there at slow and −40 °C, where its current is within 4 % of its value at 0.25 V.

The pair's 500 Ω loads swing about 0.65 V. Each load is AC-coupled (182 fF) into an inverter that is self-biased at its own trip point through 10 kΩ, so its threshold and threshold mismatch drop out of the duty cycle. A small cross-coupled pair (a sixteenth of the inverter) holds the two inverter outputs complementary. One side then drives the second inverter, the taper and the driver. The other side drives an equal inverter that only matches the load.

The stages are listed in the following table.

| Stage | Devices (n / p, µm) | Load and function |
|---|---|---|
| pair | 10, two pairs | 500 Ω rppd loads, one tail of 150 / 0.5 µm from vbn (1.5 mA), 80 µm tail switches |
| first inverter | 8 / 16 | self-biased behind 182 fF, fanout near 1 because its input swings only 0.6 V |
| latch | 0.5 / 1 | between x1p and x1n |
| second inverter | 5 / 10 | fanout 1.7, held high while en is low (3 µm PMOS) |
| taper | 9 / 16 | fanout 1.6 |
| predriver | 13 / 28 | fanout 1.5 |
| driver | 22 / 40 | about 160 fF: 100 fF serializer, order flop, divider input, own drains |

The taper runs near a fanout of 1.6 rather than 2, because at slow and −40 °C a chain at fanout 2 loses the rails at 5 GHz. The devices on the path of a falling out (n of the taper, p of the predriver, n of the driver) are about a tenth stronger than a ratio of two. With equal ratios that path was the slower one at slow and held the duty cycle near 60 %.

### 1.2 Polarity select and enable

The select is two pairs with swapped inputs on the same loads, and one tail. Each pair reaches the tail through its own switch, own (not en and sel) and opp (not en and not sel), so sel steers the whole tail into one pair and no select device is in the signal path. The tail gate stays on vbn, so switching the slices never disturbs the divider's bias. While en is low both switches are closed, the swapped pairs cancel, op and on carry half the tail each, and a 3 µm PMOS holds the second inverter's output high, so out is low. The coupling capacitors after the loads keep their running bias through a mute, so the first edge after en rises is a whole one. The I slices tie sel low.

### 1.3 Results

The outbuf bench runs the four slices on the extracted core with qd_coils and qd_bias, band 16, fine code 8 and vtune at mid window, with 100 fF, the order flop, qd_div2 and qd_div16 on the outputs as in the top level. It makes two runs of 6.6 ns at 2 ps steps, one for each setting of q_invert, and reads levels, duty cycles and edges from 3 ns. qd_div2 starts from a 50 mV split of its master (a 50 µA sink for 0.5 ns) and is counted from 4 ns. High and low are the lowest high and highest low level of any cycle of any output in either run, over vdd. Edges are 20 to 80 %, the worst mean edge of any output. The tail figure is the lowest voltage on the tail device's drain in the clk0 slice. Power and load are of the clk0 slice in the first run.

The figures below are from `signoff sim signoff/quelldrift.toml outbuf --corner tt,slow,fast` at commit c30883c (extracted core, other blocks schematic), one column for each run, at each corner's own supply.

| Figure | tt, −40 °C | tt, 125 °C | slow, −40 °C | slow, 125 °C | fast, −40 °C | fast, 125 °C |
|---|---|---|---|---|---|---|
| frequency (GHz) | 4.979 | 5.038 | 4.922 | 4.981 | 5.032 | 5.092 |
| lowest high level (of vdd) | 1.072 | 1.046 | 1.067 | 1.030 | 1.062 | 1.046 |
| highest low level (of vdd) | −0.046 | −0.034 | −0.057 | −0.035 | −0.040 | −0.030 |
| duty cycle (%) | 48.7 to 48.8 | 48.1 to 48.2 | 50.6 to 51.4 | 48.9 to 49.2 | 48.6 to 48.6 | 48.0 to 48.1 |
| qd_div2 divides by 2 | yes | yes | yes | yes | yes | yes |
| slowest rise / fall (ps) | 21.4 / 18.4 | 24.6 / 21.5 | 28.0 / 24.2 | 31.6 / 27.5 | 16.5 / 14.4 | 19.2 / 17.5 |
| tail headroom (V) | 0.253 | 0.296 | 0.202 | 0.245 | 0.304 | 0.343 |
| power of one slice (mW) | 6.38 | 6.40 | 5.07 | 4.96 | 7.70 | 8.04 |
| load per tank node, both slices (fF) | 52.9 to 53.1 | 52.3 to 52.5 | 51.7 to 51.9 | 51.0 to 51.0 | 54.2 to 54.4 | 53.7 to 53.9 |

Every clock row holds at every corner and both temperatures, with the duty cycle within 48.0 to 51.4 %. Each run took 72 to 121 s of wall time with five to eight runs side by side, about 10 s per simulated ns. The oscillator benches (tuning, vco and the core's own bench) load each tank node with 55 fF, the figure at tt. Four slices take 25.6 mW at tt against 16.8 mW for the interpolator slice, which the power row must absorb.

The order bench (`signoff sim signoff/quelldrift.toml order --corner tt,slow,fast` at commit c30883c) reads every start right at every corner, reversed starts included (phase_order 0, order_exercised 4), with a mute, a select change and an unmute of 0.8 ns in each reversed start.

The block bench (`signoff sim signoff/quelldrift.toml blk_outbuf --corner tt,slow,fast` at commit c30883c, ideal half sines of π·vosc through 80 Ω, en at 3 ns) gives at tt a duty cycle of 48.1 %, edges of 22.8 and 19.1 ps, 361 ps from the differential crossing to clk0, 6.24 mW, 26.6 fF on a tank node from one slice, no edge while en is low and no runt after it. Its own and opposite paths on the same pair differ by 2.7° at tt and 0.9° at fast. At slow its half sines peak at 1.19 V, where the core reaches only 0.98 V (swing 0.82 of π·vosc). There the deeper common-mode dip starves the tail, the opposite path moves by 17.6° and eleven runts follow en. The slice is therefore held to the core's own swing at slow, and the block bench's slow figures are not the slice's.

### 1.4 Share of the I/Q error by stage

4° in all 30 iq samples allows about 1.3° rms of I/Q error, of which about 0.7° rms for the delay of one slice. `make slice-split` runs the outbuf bench with twelve mismatch samples at each corner (seeds 1 to 12, mismatch on every device, the core's included) and times every stage of every slice from that slice's own tank crossing, on the edge that the crossing carries through the chain (falling at op − on, rising at the first inverter, and so on). The core's mismatch therefore changes only the waveform that a slice receives, not its delay. Each slice position keeps its own mean, and the standard deviation of each stage's own increment over the 48 slices of a corner is given below, in degrees at the clock (1° is 0.56 ps), from the runs at commit c30883c (12 samples a corner, 3 to 4 runs side by side, about 100 s a run).

| Stage | tt (°) | slow (°) | fast (°) |
|---|---|---|---|
| pair | 0.54 | 0.46 | 0.70 |
| first inverter | 1.02 | 0.82 | 1.01 |
| second inverter | 1.04 | 1.60 | 0.88 |
| taper | 0.95 | 1.62 | 0.80 |
| predriver | 0.54 | 2.02 | 0.42 |
| driver | 0.92 | 1.01 | 0.73 |
| whole slice | 2.57 | 5.27 | 2.18 |
| clk90 against clk0 | 2.32 | 6.59 | 1.90 |

The slice misses its share by 3.7 times at tt and 7.5 times at slow. The pair, with 0.5° from 10 µm devices on a 25 mV/ps differential slope, is within its part. Every inverter stage adds about 1° at tt, although the first one sits at its own trip point, because the threshold and current-factor mismatch of a stage of 5 to 22 µm devices moves its edge by about 0.5 ps rms at edges of 20 to 30 ps. The stage deviations add with a positive correlation (the whole slice is 2.57° against 2.11° for the root sum of the stages), and at slow the slower edges double the taper's and predriver's share. Meeting 0.7° needs each of the five inverter stages near 0.3°, about ten times the present area of the chain at the same edges, or a shorter chain in which the differential signal stays differential to the driver. Neither was built here, so iq_error stays in signoff/pending with these figures. The same samples spread the duty cycle to 42.9 to 56.6 % at slow (0.58 % rms at tt), which the clock rows, judged without mismatch, do not see.

### 1.5 Corner crossings

The outbuf bench was run once at the crossings of the ranges at commit c30883c: fast devices at 125 °C and 1.14 V (`--corner fast --at temp=125 --at vdd=1.14`), and slow devices with bcs passives and fast devices with wcs passives at both temperatures (`signoff sim benches/crossings.toml outbuf --corner slow_bcs,fast_wcs`). Slow devices at −40 °C and 1.14 V are the slow sign-off corner itself (section 1.3). Every clock row holds there, as the following table gives.

| Figure | fast, 125 °C, 1.14 V | slow_bcs, −40 °C | slow_bcs, 125 °C | fast_wcs, −40 °C | fast_wcs, 125 °C |
|---|---|---|---|---|---|
| lowest high level (of vdd) | 1.047 | 1.065 | 1.013 | 1.062 | 1.046 |
| highest low level (of vdd) | −0.032 | −0.035 | 0.028 | −0.040 | −0.030 |
| duty cycle (%) | 47.9 to 48.0 | 54.0 to 55.0 | 51.0 to 51.6 | 48.6 to 48.7 | 48.1 to 48.2 |
| qd_div2 divides by 2 | yes | yes | yes | yes | yes |
| tail headroom (V) | 0.278 | 0.173 | 0.213 | 0.331 | 0.374 |
| power of one slice (mW) | 6.26 | 5.39 | 5.25 | 7.14 | 7.51 |
| wall time of the run | 77 s | 82 s | 74 s | 78 s | 70 s |

The bcs passives lower the loads and the coupling capacitors by a tenth, so the front end swings less, and at slow devices and −40 °C the duty cycle reaches 54.98 %, which meets the 55 % row by 0.02 %. That is the thinnest margin of the slice, and a slice resized for it must be run through the order bench's unmute at slow again (section 3). With 0.17 V the tail drain is at the knee of its curve there, a few percent under its saturated current.

## 2. qd_order_flop

qd_order_flop compares clk90 with clk270 on the rising edge of clk0, so that the sequencer can read the phase order. order is 0 when I leads Q. A StrongARM latch clocked two stages after clk0 compares the two data lines, which pass four stages each, and a NAND latch keeps the decision. Every pin drives one inverter of 1 / 2 µm into a 2 / 4 µm inverter. The design, its sampling window, its results and its runs at the crossings of the ranges are given in the notes on quadrature error and phase order, sections 2.5 and 2.6.

The static master-slave flop that came before the sense-amplifier flops is described here, because the figures below are of that flop. Two static master-slave flops in series sampled clk90 on the rising edge of clk0, with the switch clocks from clk0 and clk180 through equal two-inverter buffers and clk90 through the same two stages. A copy of the sampler, clocked by clk180 and sampling clk270, was the dummy, so each pin drove two input inverters (0.5 / 1 µm).

The input capacitance of each pin is given below (blk_order_flop, schematic, charge over each rising edge of the I-leads run).

| Pin | tt (fF) | slow (fF) | fast (fF) |
|---|---|---|---|
| clk0 | 7.07 | 6.50 | 7.72 |
| clk90 | 6.83 | 6.41 | 7.43 |
| clk180 | 7.07 | 6.50 | 7.72 |
| clk270 | 6.83 | 6.41 | 7.43 |
| largest difference | 0.24 | 0.09 | 0.30 |

The flop was also run at the crossings of the ranges with `signoff sim signoff/quelldrift.toml blk_order_flop`, on the slow models at −40 °C and 1.14 V (`--corner slow --at temp=-40`) and on the fast models at 125 °C and 1.14 V (`--corner fast --at temp=125 --at vdd=1.14`), at commit ff1cf10 (schematic). It reads the order in both runs, and its output does not toggle in the second half of either. The figures are given in the following table.

| Figure | slow, −40 °C | fast, 125 °C, 1.14 V |
|---|---|---|
| order, I leading Q | 0 | 0 |
| order, Q leading I | 1 | 1 |
| toggles of order | 0 | 0 |
| input capacitance, clk0 and clk180 (fF) | 6.53 | 7.35 |
| input capacitance, clk90 and clk270 (fF) | 6.48 | 7.10 |
| largest difference (fF) | 0.04 | 0.26 |
| wall time of the bench run | 53 s | 56 s |


## 3. Design failures

**First slices, no clock at slow and cold.** The slices before this one received each half sine alone, on a self-biased inverter, and combined the two receivers in a fighting interpolator, then a cross-coupled pair. A receiver on one half sine switches against its own mean and threshold, so its duty cycle and delay follow the trip point. At ss, 1.14 V and −40 °C the interpolator gave 0.12 to 0.89 V, clk0 peaked at 0.70 V and was high for 16 % of the cycle, and qd_div2 missed its count at slow. Three attempts on that topology (faster receivers with a duty trim loop, an AC-coupled predriver, a cross-coupled pair in place of the interpolator) each held one slow temperature and lost the other. Fix: the differential front end of section 1.

**Chain at fanout 2 loses the rails at slow and cold.** The first form of the new slice had first inverters of 2 / 4 µm behind 54 fF and a taper of 4 / 8, 8 / 16 and 16 / 32 µm. The first inverter input swings only ±0.3 V about its trip, and at ss and −40 °C x1p reached 0.36 to 0.79 V and clk0 stayed at 0 V (outbuf bench, slow, −40 °C). A chain of unit inverters driven from an ideal 5 GHz clock at ss, −40 °C gave 25 ps edges at fanout 1.5 and lost the rails at fanout 2.5. Fix: first inverter at fanout near 1 (8 / 16 µm behind 182 fF) and the rest near 1.6.

**Duty cycle near 60 % at slow.** With every stage at a p to n ratio of two, the duty cycle was 49 to 51 % at tt and fast but 60 % at slow at both temperatures, and x2p still read 49.8 %. The taper, predriver and driver each delayed the edges that end in a falling out (the taper's fall, the predriver's rise, the driver's fall) by 4 to 8 ps more than the others. A second latch and larger first stages brought it to 54 to 57 %. Fix: the devices on that path a tenth stronger (section 1.1). A first set gave 48.5 to 52.0 % over the corners but 55.6 % at slow devices with bcs passives and −40 °C (section 1.5). Raising the taper's pull-down from 9 to 9.5 µm and the driver's from 21 to 22 µm brought that to 53.1 %, but the taper then stopped the clock for good after the 0.8 ns mute of a reversed start at slow (order bench, four of eight starts wrong), so only the driver's step was kept, which leaves 55.0 % there.

**Switched tail gates pulled vbn down.** The first enable switched each pair's tail gate between vbn and vss. Each tail gate holds about 0.6 pF, so when en rose in the block bench vbn fell from 0.46 to 0.17 V and was still at 0.22 V 5 ns later, recharged only by the 20 µA reference, with no clock meanwhile. qd_div2 shares vbn. Fix: the tail gate stays on vbn and the pairs are steered by switches in series with it, 80 µm each, which cost about 15 mV of headroom.

**Held gates recovered too slowly.** Holding the first inverters' gates at a rail while en was low left them 2 ns to return to their trip points through 10 kΩ and 182 fF. In the order bench the reversed starts then failed their check after the unmute at every corner. Header and footer switches on the second inverter instead stopped the clock at slow at twice its width, and gave 55 to 65 % there at four and six times. Steering the tail into a separate pair of 4 µm devices that split it into both loads starved the tail (0.09 to 0.13 V on its drain through the mute), so the coupling capacitors lost their bias and the clocks stopped after the unmute at slow, and at 10 µm the pair's drain capacitance put the slow and −40 °C duty cycle at 57 %. Fix: both pairs share the tail while en is low (section 1.2).

**Tail in triode through the crossing.** With 650 Ω loads the on side could not take the whole 1.5 mA above the pair's triode drop, so the off side kept conducting and op reached only 0.95 V at slow. With the block bench's stronger vbn both sides carried current and no clock came out. Fix: 500 Ω loads.

**qd_div2 start and a preset in the operating point.** The outbuf bench at first counted qd_div2 from 3 ns, while at slow the divider leaves its balanced start only at 2.6 to 2.8 ns, so the count judged the start. With qd_div16 added as the real load, the operating point failed gmin stepping, and at fast and −40 °C it hung with the master split either preset by .ic or made by a current sink. Fix: a 50 µA sink on one master node for 0.5 ns, qd_div16 preset as in the loop decks, and the count from 4 ns.
