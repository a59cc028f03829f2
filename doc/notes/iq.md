# Quadrature error and phase order

Two benches hold the specification's I/Q error and phase order rows. Both run the oscillator core and coils at band 16, fine code 8 and vtune at vmid from qd_bias (through R3 and C3), with the four output slices wired as in the top level, 100 fF on every output, the order flop and the qd_div2 clock inputs. The blocks are instantiated by their subcircuit names and ports only, so the benches run unchanged on a new slice or core. Every figure below is from the schematic.

## 1. iq bench

### 1.1 Start and measurement

Every sample starts from the settled state of the nominal circuit at its corner, so that only the change that its mismatch makes has to settle. The state is made by a separate deck (benches/iq_state.sp, bench iq_state, which no row reads). It starts the nominal circuit with the kick described below and runs 8 ns, and its post (quelldrift/bench/iq_state.py) takes the node voltages and the 18 coil currents at the last point. `make iq-state` runs it at tt, slow and fast and writes benches/iq_state/CORNER.txt and the deck lines in benches/lib/iq_state.sp, which pick the corner by its qcoil. It must be rerun after any change to a block in the bench.

The state deck starts near full amplitude with the cells 90° apart. Each primary carries 32 mA in the operating point from a current source across its tank, released at t = 0 for cell I and 50 ps later for cell Q. A source at the centre tap holds the top inductor at 10 mA, close to the running current, in the operating point and lets go within 2 ps, because the 150 mA that the operating point would otherwise put through it rang the amplitude for about 4 ns. The amplitude is then within 2% of its final value after about 1 ns, and the receiver self-bias, which settles last, decays with a time constant near 0.4 ns and a slower tail. The iq deck itself started this way until the settled start, ran 3.8 ns and read the last 0.8 ns. The results of sections 1.2 and 1.3 were made so.

The iq deck holds every node at its state voltage by .ic in the operating point, and a current source across each inductor sets that inductor's state current until 1 fs, when it lets go. An inductor is a short in the operating point, so the deck opens the nine winding resistors of qd_coils (1 TΩ) for the operating point and closes them at the first time point, before the coil sources let go. Otherwise the held tank nodes on either side of a winding would drive amperes through it. Inner device nodes (the PSP gate and source nodes) cannot take a .ic, so the operating point solves them. A first form with uic started them at 0 V, the band lines fell from 1.2 V to 0.02 V at the first step, and the amplitude then rang between 0.92 and 1.10 V for more than 3 ns (tt, no mismatch). Every node also carries 10 aF (cshunt). Without it, all three mismatch samples tried at tt stopped within the first femtoseconds with a time step too small, on nodes that have no capacitor of their own and jump when the hold lets go.

Without mismatch the amplitude and the four pair errors then stay within 0.1° from the first cycle on (tt, 1.6 ns). With mismatch the receiver self-bias moves to the sample's own level with a time constant near 0.6 ns. In a tt sample at 2 ns, a pair still moved by 0.43° over 1 to 2 ns and stood about 0.4° short of its end value. The run therefore lasted 2.8 ns at 2 ps steps, and the post read 2.0 to 2.8 ns (four cycles). It now lasts 2.3 ns and the post reads 1.6 to 2.3 ns (three and a half cycles, section 1.8).

The post takes the rising edges of the four outputs at vdd/2. For each adjacent pair (clk0 to clk90, clk90 to clk180, clk180 to clk270, clk270 to clk0) it averages the lag over the whole cycles in the window and subtracts 90°. error_deg is the largest magnitude of the four. The run fails if any pair's lag moves by more than 0.3° within the window, because that run has not settled, and if an output does not cross vdd/2. core_error_deg is the same deviation between the two differential tank voltages, so that the share of the core can be told from that of the slices.

### 1.2 Results with the first slice

The first slice had one self-biased receiver a slice on the own tank node and a six-stage chain. The iq bench was run on it with `signoff sim` at each corner with two mismatch samples (seeds 1 and 2), and once at tt without mismatch. The figures are listed in the following table.

| Run | error_deg | clk0_clk90 | clk90_clk180 | clk180_clk270 | clk270_clk0 | core_error_deg |
|---|---|---|---|---|---|---|
| tt, no mismatch | 0.83 | +0.69 | −0.83 | +0.33 | −0.16 | +0.11 |
| tt, sample 1 | 16.49 | −5.05 | +16.49 | −7.32 | −4.11 | +1.52 |
| tt, sample 2 | 2.45 | −1.83 | −1.57 | +0.97 | +2.45 | +0.05 |
| fast, sample 1 | 8.23 | −3.13 | +8.23 | −5.61 | +0.53 | +1.72 |
| fast, sample 2 | 0.95 | +0.37 | −0.95 | +0.22 | +0.37 | −0.08 |
| slow, samples 1 and 2 | no output | | | | | +1.26, +0.10 (read from the tank) |

The whole 30-sample run was then made at tt (`signoff sim --samples 30`, two runs at a time). error_deg ranged from 2.09° to 24.27° (median 11.8°), and 27 of the 30 samples exceed 4°. core_error_deg stayed within ±2.9° in every sample (mean +0.32°, standard deviation 1.23°), so the core alone holds the row at tt and the slices do not. The iq_error row (at most 4° in every one of 30 samples at each corner) is therefore missed at tt and fast and cannot be measured at slow. The 30-sample runs at slow and fast were not made.

A tt run without mismatch at 4 ps steps gave error_deg 0.83 (every pair within 0.03° of the 2 ps run) in 50 s against 67 s, but fast sample 1 read 7.99° against 8.23°, so the bench keeps 2 ps.

### 1.3 Results with the slice on the tank pair

The slice was then replaced by the one that drives an edge interpolator from receivers on both tank nodes (notes on the output slice, section 1), and the bench was rerun at tt, unchanged, once without mismatch and with ten samples (seeds 1 to 10). Without mismatch error_deg is 0.52° (clk0_clk90 +0.35°, clk90_clk180 −0.52°, clk180_clk270 +0.26°, clk270_clk0 −0.10°) and core_error_deg +0.11°. The ten samples are listed in the following table.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| error_deg | 4.00 | 4.18 | 2.73 | 2.29 | 3.00 | 5.32 | 5.18 | 2.48 | 1.91 | 8.41 |
| core_error_deg | +1.69 | +0.03 | −0.13 | −0.37 | −1.58 | −1.66 | −0.32 | −0.79 | −0.24 | +1.19 |

Four of the ten samples exceed 4°, so the row is still missed at tt, although the worst error fell from 24.3° to 8.4°. At slow both samples (seeds 1 and 2) failed the settling check of the post. Over the last 0.8 ns the pairs still moved by up to 0.67° and stood 16° to 18° (sample 1) and 18° to 53° (sample 2) from 90°, with the outputs reaching only 0.86 to 1.17 V against 1.14 V, while core_error_deg was +1.62° and +0.13°.

### 1.4 Load of the order flop and the divider

The first slice's tt run without mismatch was repeated from the same deck with the order flop removed, and once with qd_div2 removed. The results are given in the next table.

| Loads on the outputs | error_deg | clk0_clk90 | clk90_clk180 | clk180_clk270 | clk270_clk0 |
|---|---|---|---|---|---|
| flop and divider (the bench) | 0.83 | +0.69 | −0.83 | +0.33 | −0.16 |
| divider, no flop | 0.90 | +0.76 | −0.90 | +0.40 | −0.23 |
| flop, no divider | 0.37 | +0.16 | −0.28 | −0.22 | +0.37 |

The flop with its dummy inputs moves every pair by less than 0.1°, so it loads the four outputs evenly. The divider adds about 0.5° of systematic error, with clk90 late against both neighbours (section 3).

### 1.5 Sources of the slice skew

The skew of the slices was split by stage at tt, with four samples a run (seeds 1 to 4, 2 ns runs read from 1 ns, `signoff sim` on a copy of qd_outbuf that was not kept). In each run only one group of devices in the four slices kept its mismatch (mm_ok=0 on every other device of qd_outbuf), while the core, the order flop and the divider kept theirs. The slice delays were taken from the four pair errors and core_error_deg, and their spread about the mean of the four slices is given in the following table.

| Mismatch in | Samples | Spread of the slice delays (deg, rms) |
|---|---|---|
| every device (the 30 samples of section 1.7) | 30 | 2.60 |
| receivers (rx_a, rx_b, coupling capacitors, bias resistors) | 4 | 1.47 |
| predriver and driver | 4 | 1.33 |
| interpolator, with its headers and footers | 4 | 1.15 |
| inverse stage | 4 | 0.87 |

No stage dominates. The four shares add in squares to 2.45°, and the rest comes from the loads on the outputs and from the few samples. The receiver's input offset is a small part of its share, because a 4 mV offset on a gate slew near 21 mV/ps moves the edge by 0.2 ps (0.35°) and the self-bias takes up part of it. Most of the share is the receiver's delay into the inverse and two interpolator halves (about 75 fF), which carries the mismatch of its drive current. With each receiver split into separate 3 µm devices (two n, four p), which the kit draws one by one, the receivers' share fell to 1.16° over the same seeds. The length mismatch of the kit (2 nm, the same at any width) is therefore a large part of it. This split was not taken as a design change, because the kit gives a device of several fingers a single draw, so splitting it lowers the figure in the model without a known change in silicon.

Each pair error holds the core's error as well, and at tt core_error_deg alone spread by 1.7° rms and reached −3.97° (section 1.7). An error of 4° in every one of 30 samples needs a spread of the pair errors near 1.3°, so the row cannot be met by the slices alone, and the slice delays would have to spread by well under 1° even with a better core. Area would need about 16 times the gate area in every stage for the threshold share and leaves the length share as it is, and the receivers cannot grow without more load on the tank nodes, where cgs_share is already missed.

### 1.6 Attempt 3: receivers at 0.2 µm

The first two attempts are the slices of sections 1.2 and 1.3. The third kept the receivers' gate area, and with it their load on the tank, and traded width for length, n 3.9 µm and p 7.8 µm at 0.2 µm in place of 6 and 12 µm at 0.13 µm. The length mismatch then counts for 1.0% of the length against 1.5%, and the steep threshold roll-off near the minimum length is avoided. It was run at tt from its own settled state (`make iq-state`, then `signoff sim signoff/quelldrift.toml iq --corner tt`, schematic, commit bdf9981), and stopped after four samples, listed in the following table.

| Sample | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| error_deg, attempt 3 | 15.42 | 9.41 | 15.12 | 4.18 |
| error_deg, slice of section 1.3 | 5.32 | 3.28 | 2.16 | 3.57 |

The slice delays spread by 7.3° rms over the first three samples, against 2.6° over the 30 samples of section 1.7, so the attempt failed and was taken back (commit 2cc819b). The receivers at 0.2 µm drive the same 75 fF with about half the current, so their delay and every mismatch in it grow more than the length mismatch falls. The outbuf bench was not run on it.

### 1.7 Results from the settled start

The iq bench was run with its 30 samples at each corner from the settled start on the slice of section 1.3 (`signoff sim signoff/quelldrift.toml iq --corner CORNER`, schematic, commit 2cc819b, tt with two runs at a time and slow and fast beside each other with one each). The figures are given in the following table.

| Corner | Samples with a figure | error_deg, worst | Samples over 4° | core_error_deg | Wall time |
|---|---|---|---|---|---|
| tt | 30 | 10.64 (sample 15) | 23 | −3.97 to +2.95, 1.7 rms | 9 min 7 s |
| slow | 0 | none settles | | −3.44 to +2.68 (read from the waveforms) | 16 min 55 s |
| fast | 30 | 9.70 (sample 15) | 14 | −4.65 to +3.42, 2.0 rms | 16 min 23 s |

At slow every sample failed the settling check. Read from the waveforms over the same window, the worst pair of each sample stood 17° to 265° from 90°, the pairs still moved by up to 2.5°, and in sample 26 clk270 did not switch. As in section 1.3, the slices give no usable clock at slow with mismatch, so the settled start cannot give a figure there.

The row is missed at tt and fast, and at slow it gives no figure. At tt the worst sample (15) had core_error_deg −3.87°, so the core's own error is close to the limit there before the slices add theirs.

### 1.8 Shorter samples

Each sample now runs 2.3 ns instead of 2.8 ns, and the post reads 1.6 to 2.3 ns. The window must hold more than three periods, because at 4.98 GHz a window of 0.6 ns holds only two rising edges of a clock at some phases, and the post needs three. The 90 samples of the whole run at commit 9d875a6 (schematic) were read again over the shorter window from their own waveforms, which are the same up to 2.3 ns in a shorter run because the step is held at 2 ps. The results are given in the following table.

| Corner | Samples with a figure | error_deg, worst, 2.0 to 2.8 ns | error_deg, worst, 1.6 to 2.3 ns | Samples over 4°, both windows | Largest change of error_deg | Largest change of a pair | Largest spread in the window |
|---|---|---|---|---|---|---|---|
| tt | 30 | 10.52 | 10.41 | 23 | −0.11° to +0.07° | 0.15° | 0.14° |
| fast | 30 | 9.66 | 9.54 | 14 | −0.13° to +0.05° | 0.13° | 0.18° |
| slow | 0 | none settles | none settles | | | | |

core_error_deg moved by at most 0.13°. No sample changed sides of the 4° limit. The samples nearest to it read 4.13° and 4.11° (tt, sample 6) and 3.77° and 3.77° (fast, sample 1). At slow every sample still fails the settling check, as before. A change of 0.15° is small against the 4° of the row and against the spread of error_deg between samples (0.7° to 10.5° at tt).

vss now reaches ground through 1 mΩ instead of a 0 V source, as in the oscillator benches. Six tt samples run with both changes (`signoff sim signoff/quelldrift.toml iq --corner tt --samples 6`, schematic) read error_deg 5.415, 3.428, 2.140, 3.784, 9.562 and 4.089 against 5.420, 3.434, 2.206, 3.720, 9.535 and 4.127 for the bench before, within 0.07°, and core_error_deg within 0.05°. Four fast samples of the new deck read 3.773, 2.044, 1.250 and 3.142, within 0.001° of what the waveforms of the whole run give over the same window, so the resistor on vss moves nothing and the change comes from the window alone.

## 2. order bench

### 2.1 Starts

Each start is one ngspice run from rest. The bias is on from the operating point and the tanks are still. A 10 µA, 20 ps current pulse across each tank seeds the start, the chosen cell first and the other after a lead of 1, 5, 20 or 50 ps. Four starts seed cell I first and four seed cell Q first. The runs use 4 ps steps.

A bench sequencer drives buf_en and q_invert through 200 Ω, with 100 ps edges, in the order that qd_sequencer uses. Its states are cut from hundreds of nanoseconds to the few that the oscillator and the slices need. The timeline is given in the following table. The runs of sections 2.2 and 2.4 read order at 5.5 ns and ended at 8.4 ns (section 2.5).

| Time (ns) | Step |
|---|---|
| 0.1 | seed pulses |
| 2.5 | buf_en rises, q_invert low |
| 7.5 | order is read |
| 7.6 | buf_en falls, if order read 1 |
| 8.0 | q_invert rises, if order read 1 |
| 8.4 | buf_en rises again |
| 10.4 | order read again, end of run |

The raw order is the sign of the lag of cell Q behind cell I over the nanosecond before the first read. A start is right when every adjacent pair of outputs lags by 45° to 135° over the last nanosecond, which is I leading Q at the outputs, read from the output waveforms. The post prints the figures in the following table.

| Figure | Counts the starts |
|---|---|
| wrong_starts | after which I does not lead Q at the outputs |
| reversed_starts | whose raw order came up reversed and which set q_invert, so that the select was exercised |
| raw_reversed_starts | whose raw order came up reversed |
| misread_starts | whose first read differs from the raw order |
| check_fails | whose second read is not 0 |

### 2.2 Results

The order bench figures from `signoff sim` are given in the next table. The first three columns are with the first slice, the last two with the slice on the tank pair.

| Figure | tt | slow | fast | tt, new slice | slow, new slice |
|---|---|---|---|---|---|
| wrong_starts | 0 | 8 | 0 | 0 | 4 |
| reversed_starts | 4 | 0 | 4 | 4 | 0 |
| raw_reversed_starts | 4 | 4 | 4 | 4 | 4 |
| misread_starts | 0 | 4 | 0 | 0 | 4 |
| check_fails | 0 | 0 | 0 | 0 | 3 |

At every corner every start came up in the order of the cell seeded first, also with a lead of 1 ps. With the first slice the phase_order and order_exercised rows are met at tt and fast and missed at slow. At slow no output switches, so the flop reads 0 in every start, the select is never exercised and no start has I leading Q at the outputs. The slow figures of reversed_starts and raw_reversed_starts were read from the same waveforms after the post was changed to count only starts that set q_invert (the run itself printed 4).

With the slice on the tank pair every start at tt came up right, and at slow the four starts seeded I first did. The four starts seeded Q first came up reversed, but the flop still read 0 at 5.5 ns, so q_invert was never set and I did not lead Q. In the start with a 5 ps lead, clk90 led clk0 by 49.9 to 51.3 ps from 4.7 ns on, and order rose only at 6.94 ns. Three of these starts read 1 at the end (check_fails), which the sequencer would flag as order_fail. With 1 ps at tt the amplitude is full at 1.3 ns and the lag passes 45° at about 3.5 ns and 89° at 5.3 ns. At slow the lag grows at about the same rate (87° at 5.3 ns).

### 2.3 Sampling window of the static flop

The static flop was swept in its block testbench at tt, slow and fast. Ideal pulse sources drove the four pins through the 150 Ω and 100 fF of a slice, and the delay of clk90 and clk270 was searched by bisection to 0.8 ps, with each point run for 1.2 ns from the operating point (ngspice outside signoff, schematic, commit a8c9ac8). An ideal flop reads Q leading for every Q lead between 0° and 180°. The leads at which the static flop changed its reading are given in the following table.

| Corner | Reads Q leading from | Reads Q leading up to | Margin at 90° of lead |
|---|---|---|---|
| tt | 76.6° | 214.5° | 13.4° (7.4 ps) |
| fast | 41.5° | 228.5° | 41.5° (23.1 ps) |
| slow | no change within 1.2 ns | | |

The window is narrower than a half period and lies early. At tt the clock reaches the pass gates 73.5 ps after the clk0 and clk180 pins (smp_ck rising, smp_ck_n falling), and the data reaches the master 59.6 ps (rising) and 63.6 ps (falling) after clk90. The unequal loads of the two buffers (10 fF of switch gates against pass-gate diffusion) thus put the data 10 to 14 ps ahead, which on its own would move the sampling point after the clk0 edge. The flips instead put the data edge 56 ps (rising) and 29 ps (falling) ahead of the gates closing. The threshold is therefore set by the setup time of the static master, which for rising data is longer than the 50 ps that a quarter period leaves. Sharper source edges (10 ps from 20 to 80% instead of 30 ps) moved the rising flip by 0.8 ps, so the slope of the pin edges does not set it. The sources are equal and ideal, so the skew of the slices is not part of it either, and the 77° found here agrees with the 80° of the order bench at tt (section 3).

At slow the static flop does not make one decision a cycle. In the block run at slow with I leading by 90°, its output took 1.75 ns (nine cycles) to fall from its initial level, so a lead that changes during a start is read late or not at all.

### 2.4 Hold switches and a sense amplifier

The flop was redrawn to compare held levels of clk90 and clk270 (schematic, commit 4e568e8). Every pin drives one inverter of 1 / 2 µm, which keeps the 7 fF of the two input inverters of the static flop. The inverters on clk270 and clk90 make smp_d and smp_db. Those on clk0 and clk180 drive a second inverter of 2 / 4 µm each, which give hold and track. Pass gates (1 / 2 µm) between the data lines and the hold nodes open as clk0 rises, one gate delay after the data lines settle from the same edge. A StrongARM latch clocked by hold (tail 4 µm, input pair and cross-coupled n pair 2 µm) compares the two hold nodes, and a NAND latch keeps its decision while it precharges. Because clk90 is compared with clk270, a duty error of the Q slices does not move the decision.

The block testbench now searches the flips. Each search point first runs 0.8 ns at the 90° order that sets the output to the other value, because the flop keeps its last decision near a flip, then 1.0 ns at the searched delay, and order is read over the last 0.2 ns. Five halvings give each flip to 1.6 ps (2.8°). The lower flip is the Q lead above which the flop reads Q leading (ideal 0°), and the upper flip the Q lead above which it reads I leading again (ideal 180°). The figures are listed in the following table (blk_order_flop with `signoff sim`, commit 4e568e8, schematic).

| Figure | tt | slow | fast |
|---|---|---|---|
| order, I leading Q | 0 | 0 | 0 |
| order, Q leading I | 1 | 1 | 1 |
| toggles of order | 0 | 0 | 0 |
| lower flip, started at 0 (flip_0_from_0_deg) | 2.8° | 2.8° | 2.8° |
| lower flip, started at 1 (flip_0_from_1_deg) | −64.7° | −75.9° | −59.1° |
| upper flip, started at 0 (flip_180_from_0_deg) | 115.3° | 109.7° | 120.9° |
| upper flip, started at 1 (flip_180_from_1_deg) | 182.8° | 188.4° | 182.8° |
| margin at 90° of lead (margin_deg) | 25.3° | 14.1° | 30.9° |
| input capacitance, clk0 and clk180 (fF) | 7.10 to 7.11 | 6.48 | 7.73 to 7.76 |
| input capacitance, clk90 and clk270 (fF) | 7.65 to 7.92 | 6.65 to 7.10 | 8.29 to 8.32 |
| largest difference (fF) | 0.82 | 0.62 | 0.59 |
| wall time of the bench run | 1 min 23 s | 1 min 14 s | 1 min 2 s |

A clk90 edge that comes before the clk0 edge is read correctly from either state. An edge that comes up to 36 ps after it at tt (42 ps at slow, 33 ps at fast) leaves the old reading in place, so the flop keeps its last decision across a band of about 37 ps, and both 90° points lie 14 ps from its far end at tt. The likely cause is that the sense amplifier fires from the same edge that opens the pass gates, while the hold nodes still follow the data, so it decides slowly on a small difference and precharges before the NAND latch has flipped. At slow the output settles over several cycles near each flip (points read between 0.2 and 0.8 of vdd after 1.0 ns). The margin at 90° is 25.3° (14 ps) at tt against 13.4° (7.4 ps) for the static flop. The data pins now carry up to 0.8 fF more than the clock pins because their inverters drive the pass gates rather than a copy of the clock load.

The order bench was then run with `signoff sim signoff/quelldrift.toml order` at each corner (commit 4e568e8, schematic, slice on the tank pair). Its figures are given in the following table.

| Figure | tt | slow | fast |
|---|---|---|---|
| wrong_starts | 1 | 4 | 0 |
| reversed_starts | 4 | 4 | 4 |
| raw_reversed_starts | 4 | 4 | 4 |
| misread_starts | 1 | 4 | 0 |
| check_fails | 1 | 4 | 0 |
| wall time | 6 min 26 s | 5 min 51 s | 6 min 42 s |

At fast every start now comes up right. At tt the start seeded I first by 1 ps reads 1 at 5.5 ns, because clk90 then follows clk0 by only 41 ps (74°) and the flop still holds the 1 that it took while the lead was small. At slow the flop reads 1 in every start. The four starts seeded Q first set q_invert as they should, which exercises the select, but their check reads 1 again, and the four seeded I first set q_invert wrongly. At slow the clocks at the flop reach 1.05 to 1.14 V, and the flop does not leave its first reading in the 3 ns between buf_en rising and the first read.

Three changes of the clock timing were tried in the block testbench and not kept. The figures are given in the next table (ngspice outside signoff, schematic, the same testbench).

| Change | margin_deg, tt | slow | fast |
|---|---|---|---|
| data inverters of 0.5 / 1 µm with a dummy of the same size on the pin, to delay the data | 25.3° | 2.8° | 42.2° |
| pass gates driven from the first clock inverters, one stage before the sense amplifier fires | 25.3° | 2.8° | 59.1° |
| the same with clock inverters of 0.5 / 1 µm and a dummy on the pin, to delay the opening | 2.8° (stuck at 1) | 2.8° (stuck at 0) | 2.8° |

Driving the pass gates one stage before the sense amplifier fires narrowed the band to about 25 ps at tt but moved the window 39° early, and the slower clock inverter that was to move it back could not drive its load at 5 GHz. Two drafts before the hold switches also failed. A sense amplifier on the buffered lines decided about one gate delay after its clock and kept its old reading unless the data had been stable for 20 to 30 ps after the clock. A third clock inverter to fire the sense amplifier after the switches opened swung only 0.47 to 1.21 V at slow, and the latch never flipped.

### 2.5 Attempt 3: sense amplifier on delayed data lines

The order bench was first rerun on the flop of section 2.4 (`signoff sim`, commit 5843538, schematic) and gave the figures of section 2.4 again at tt and slow (6 min 0 s and 5 min 41 s). The waveforms of those runs show two separate causes.

At tt the start seeded I first by 1 ps had not reached quadrature when it was read. The lag of cell Q behind cell I and of clk90 behind clk0 in that start, averaged over the 0.4 ns from each time, are given in the following table. The outputs are muted from 5.6 ns.

| Time (ns) | 4.4 | 4.8 | 5.2 | 5.6 | 6.4 | 7.2 |
|---|---|---|---|---|---|---|
| lag of the cells (ps) | 27.3 | 36.5 | 43.0 | 46.4 | 49.1 | 49.9 |
| lag of the outputs (ps) | 20.9 | 30.7 | 39.7 | | | |

The cells still lagged by only 46 ps (83°) at the read at 5.5 ns, and the outputs by 41 to 44 ps. The bench thus read this start before it had settled, which the sequencer, with its oscillator state of about 2 µs, does not do. The bench timeline of section 2.1 assumed 5.3 ns from a run with the first core. At slow the 1 ps starts reach 49.4 ps at 6.4 ns and 50.1 ps at 7.2 ns.

The flop itself also took several cycles to take a new reading in the bench. In the tt start seeded Q first by 50 ps, the outputs lagged by 50.1 to 50.3 ps from 7.2 ns after the select had been set, but order fell only at 7.6 ns. At slow, in the start seeded I first by 50 ps, the outputs were within 1 ps of quadrature from 4.4 ns, yet the flop kept the 1 that it had taken at power-up until about 5.4 ns. Probes of the inner nodes in the block testbench (ngspice outside signoff, the slice driver and load of blk_order_flop) gave three reasons:

- The data passed one inverter and the clock two, so the sampling point lay one stage after the clk0 edge. hold rose 72 ps after the clk0 pin at tt and 96 ps at slow, where one stage takes about 40 ps.
- The kickback of the sense amplifier moved the hold nodes, which carry only the input gate and the switch junctions, by about 0.3 V. With the first change below at tt, a held 1.12 V fell to 0.78 V as the amplifier fired, and its falling output reached only 0.41 V in the 100 ps evaluation phase. In the flop of section 2.4 at slow the hold nodes rose 0.1 V above vdd.
- A partial decision moved the NAND latch only part of the way, so a change of reading took two to five cycles.

Four changes were tried in the block testbench, each with `signoff sim signoff/quelldrift.toml blk_order_flop --out` on an uncommitted copy of the flop (schematic). Their margins at 90° of lead are given in the following table.

| Change | margin_deg, tt | slow | fast |
|---|---|---|---|
| flop of section 2.4 | 25.3° | 14.1° | 30.9° |
| data through two stages like the clock, hold switches kept | 19.7° | 19.7° | 75.9° |
| no hold switches, data through three stages straight into the amplifier inputs, amplifier p pair of 2 µm, latch of 1.5 / 1.2 µm | 25.3° | 2.8° | 36.6° |
| the same with four data stages (kept) | 59.1° | 25.3° | 75.9° |
| the same with an inverter on each amplifier output and a NOR latch | 59.1° | 14.1° | not run |

With two data stages the hold nodes still lagged the data lines by about 20 ps through the switches, and the kickback stayed. Without the switches the data lines drive the amplifier inputs directly and take the kickback, and no reading stuck for a whole 1 ns point. The amplifier, however, follows its inputs until it has regenerated, 30 to 50 ps after hold rises, so with three data stages the window still lay 40° to 65° early. A fourth stage centred it at tt and fast. The NOR latch removed the difference between the two starting states at slow but moved both flips there by 60° to 90°, so that the flop read 1 over 290° of lead.

The kept flop compares clk90 and clk270 after four stages each (1 / 2 µm at the pin, then three of 2 / 4 µm), in a StrongARM latch clocked by hold, two stages after clk0. track is made the same way from clk180 and carries a copy of the amplifier's clock load. The amplifier's cross-coupled p pair is 2 µm, so that the losing output stays near vdd at slow, and the NAND latch has set devices of 1.5 µm (p) and 1.2 µm (n) to flip on a short low pulse. Its block figures are given in the following table (blk_order_flop with `signoff sim`, commit 2f9b081, schematic).

| Figure | tt | slow | fast |
|---|---|---|---|
| order, I leading Q | 0 | 0 | 0 |
| order, Q leading I | 1 | 1 | 1 |
| toggles of order | 0 | 0 | 0 |
| lower flip, started at 0 (flip_0_from_0_deg) | 25.3° | 19.7° | −14.1° |
| lower flip, started at 1 (flip_0_from_1_deg) | −14.1° | −64.7° | −14.1° |
| upper flip, started at 0 (flip_180_from_0_deg) | 171.6° | 154.7° | 171.6° |
| upper flip, started at 1 (flip_180_from_1_deg) | 210.9° | 222.2° | 165.9° |
| margin at 90° of lead (margin_deg) | 59.1° | 25.3° | 75.9° |
| input capacitance, clk0 and clk180 (fF) | 7.06 to 7.09 | 6.47 to 6.50 | 7.71 |
| input capacitance, clk90 and clk270 (fF) | 7.03 | 6.46 | 7.66 |
| largest difference (fF) | 0.06 | 0.04 | 0.05 |
| wall time of the bench run | 1 min 16 s | 1 min 20 s | 1 min 19 s |

Every pin now drives one 1 / 2 µm inverter into a 2 / 4 µm inverter, so the pins differ by at most 0.06 fF against 0.82 fF before, and the load on each slice is unchanged at about 7 fF. The flop still favours the reading that it holds. Near 0° it keeps a 1 down to 14° (tt) and 65° (slow) of I lead, so the margin at slow rests on a start that begins at 1.

On the old timeline (first read at 5.5 ns, commit 2f9b081) the order bench at slow gave wrong_starts 2, reversed_starts 4, raw_reversed_starts 4, misread_starts 4 and check_fails 3 (6 min 40 s). The starts seeded I first by 1 and 5 ps were read before they had settled, and in the start seeded Q first by 5 ps the flop kept its 1 for more than 1 ns after the outputs had returned in quadrature, so its check read 1 again.

The bench was then corrected so that it reads each start after it has settled (commit 515fb9a). The first read moved from 5.5 to 7.5 ns and the rest of the timeline with it (section 2.1), which is still far shorter than the sequencer's own states. The order bench figures on the kept flop are given in the following table (`signoff sim signoff/quelldrift.toml order`, commit 515fb9a, schematic).

| Figure | tt | slow | fast |
|---|---|---|---|
| wrong_starts | 0 | 0 | 0 |
| reversed_starts | 4 | 4 | 4 |
| raw_reversed_starts | 4 | 4 | 4 |
| misread_starts | 0 | 0 | 0 |
| check_fails | 0 | 3 | 0 |
| wall time | 6 min 35 s | 10 min 42 s | 7 min 54 s |

The phase_order and order_exercised rows are met at every corner. Every start is read right at the first read, and at tt and fast every check reads 0. At slow the checks of the starts seeded Q first by 5, 20 and 50 ps still read 1 at 10.4 ns. In the start seeded by 20 ps the outputs are back at 47.7 to 49.9 ps of lag, I leading, from 9.4 ns, but order stays at 1 to the end of the run. The same start was rerun from its deck to 16 ns (ngspice outside signoff, 1 min 42 s). order fell at about 10.9 ns, 1.5 ns (eight cycles) after the outputs had returned in quadrature, and stayed at 0 to the end. The check state of qd_sequencer lasts 0.31 µs (notes on the control logic), so these starts would pass its check, but the flop needs several cycles at slow to leave a reading that it has held.

### 2.6 Crossings of the ranges

The kept flop was run at the crossings of the ranges with `signoff sim signoff/quelldrift.toml blk_order_flop`, on the slow models at −40 °C and 1.14 V (`--corner slow --at temp=-40`) and on the fast models at 125 °C and 1.14 V (`--corner fast --at temp=125 --at vdd=1.14`), at commit 2f9b081 (schematic). The flop and its testbench hold no resistor or capacitor of the kit, so the res and cap settings of the corners do not reach them, and no crossing of passives against transistors was run. The figures are given in the following table.

| Figure | slow, −40 °C | fast, 125 °C, 1.14 V |
|---|---|---|
| order, I leading Q | 0 | 0 |
| order, Q leading I | 1 | 1 |
| toggles of order | 0 | 0 |
| lower flip, started at 0 (flip_0_from_0_deg) | 19.7° | −25.3° |
| lower flip, started at 1 (flip_0_from_1_deg) | −81.6° | −25.3° |
| upper flip, started at 0 (flip_180_from_0_deg) | 149.1° | 160.3° |
| upper flip, started at 1 (flip_180_from_1_deg) | 222.2° | 154.7° |
| margin at 90° of lead (margin_deg) | 8.4° | 64.7° |
| input capacitance, clk0 and clk180 (fF) | 6.51 to 6.55 | 7.33 to 7.36 |
| input capacitance, clk90 and clk270 (fF) | 6.51 | 7.30 |
| largest difference (fF) | 0.04 | 0.06 |
| wall time of the bench run | 1 min 30 s | 1 min 22 s |

The flop reads the order both ways at both crossings, and its output does not toggle in the second half of either run. On the slow models when cold it keeps a 1 down to 81.6° of I lead, so the margin of a start that begins at 1 is only 8.4° there, against 25.3° at slow and 125 °C. The band near 0° in which the flop keeps its last reading is 39° wide at tt, 84° at slow and 101° at slow and −40 °C, and it is absent at fast and at fast, 125 °C. This band is the weakness left in this flop.

## 3. Design failures

**Slice mismatch.** The first slices turn the mismatch of their receivers and chains into up to 16.5° of output error at tt (sample 1), while the core contributes 1.5°. In that sample clk0 and clk90 run at 57% and 58% duty against 53% and 54% on clk180 and clk270. The slice's pseudo-differential receiver switches off the zero crossing of a half sine, and its fanout-2 chain turns every rise-fall difference into duty and delay error (notes on the output slice, section 3), so a threshold shift in one slice moves its edge by several picoseconds. Fix: the slice redesign of the quelldrift architecture, section 3, a receiver on the differential tank signal and a chain whose edges stay near 30 ps. The slice on the tank pair brought the worst of ten samples at tt to 8.4°, still over 4° in four of them (section 1.3). A further fix must lower the mismatch sensitivity of the receivers and the interpolator (larger receiver devices, or a receiver that compares the two tank nodes directly). The 30 samples at each corner have since been run from the settled start (section 1.7).

**Receivers at 0.2 µm.** Trading receiver width for length at the same gate area, against the kit's 2 nm length mismatch, tripled the spread of the slice delays at tt (15.4° in two of four samples, section 1.6), because the receivers then drive their 75 fF with about half the current. Fix: taken back. The skew comes from every stage in about equal shares (section 1.5), and a fix that keeps the tank load must change the slice's structure rather than its sizes, for example fewer stages after the receivers, and the core's own share must shrink too.

**No output at slow.** With the first slice, every output sits at vdd at ss, 125 °C and 1.14 V (iq, both samples), as found before for the slice alone. With the slice on the tank pair the outputs switch at slow, but with mismatch they stay 16° to 53° from quadrature and do not reach the rails (section 1.3). The fix of the slice mismatch above applies.

**Divider dummy inputs.** The qd_div2 dummies on clk90 and clk270 are transistors with drain and source on the tail node. They match the charge of a clock switch but not its timing, because a real clock switch steers the tail current and its drain moves during the edge. clk90 lands about 0.5° late at tt without mismatch. Fix: a dummy that switches like the clock pair, for example a copy of the clocked pair on a dummy tail with the same drain loads.

**Order flop sampling window.** In the reversed 1 ps start at tt, order first read 1 after the clk0 edge at which clk90 led by 45 ps. At the edge before, with a lead of 42 ps, it still read 0. The flop thus needs clk90 to lead by about 80° before it reads Q leading, so at 90° the margin is about 5 ps, and the output skew of a mismatched slice (up to 9 ps in sample 1) is larger than that. The order bench has no mismatch, so it cannot see this at tt. At slow with the slice on the tank pair the flop reads a Q lead of about 50 ps only after more than 2 ns, or not at all, so four of eight starts are wrong there (section 2.2). The real sequencer reads after about 2 µs, which may let the flop settle, but a flop that decides at 90° has no margin. Fix: move the sampling point to the middle of the clk90 half period, or sample a slower copy of the order (for example clk90 against a delayed clk0) so that the margin is a quarter period either side. The block testbench traced the 80° to the setup time of the static master, and the flop was replaced by hold switches and a sense amplifier (sections 2.3 and 2.4). That flop decides a clk90 edge before the clk0 edge correctly, but it keeps its old reading for about 36 ps after the edge, so its margin at 90° is 25° at tt and 14° at slow, and at slow it does not leave its first reading in the order bench. Attempt 3 (section 2.5) traced the remaining band to data that reached the sampler one stage before the clock, to kickback on the small hold nodes and to partial decisions that the NAND latch took over several cycles. Fix: the hold switches were dropped, the sense amplifier compares the data lines after four stages against its clock after two, and its p pair and the latch were made stronger, which gives margins of 59° at tt, 25° at slow and 76° at fast. The order bench had also read the 1 ps starts before they settled, and now reads at 7.5 ns. At slow the flop still keeps a 1 for about 1.5 ns of correct order after the select has been set, and on the slow models at −40 °C its margin falls to 8.4° (sections 2.5 and 2.6). A further fix must make each decision complete within one cycle at slow, for example with a stronger amplifier clock or a latch that takes every decision.
