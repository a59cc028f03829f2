# Output slice and phase order flop

qd_outbuf turns the two half-sine drains of one oscillator cell into a 1.2 V CMOS clock into the serializer load. Four identical slices make clk0, clk90, clk180 and clk270. qd_order_flop samples clk90 on the rising edge of clk0, so that the sequencer can read the phase order. Both are schematics with junction areas and estimated wire loads.

## 1. qd_outbuf

### 1.1 Signal path

Each tank node of the slice drives its own receiver, a self-biased inverter behind a 108 fF cap_cmim with a 10 kΩ rppd from its output to its gate. rx_a sits on inp and rx_b on inn. A receiver on one half sine switches where the node crosses its own mean, which lies about 19° inside the half period at either end, and its rising and falling delays differ. Neither is trimmed. Both cancel in the interpolator that follows.

The interpolator is two equal inverters that share the node pick. For the own phase one takes rx_a and the other takes inv_b, the inverse of rx_b one stage later. Each edge of pick is then the average of a falling edge of one receiver and a rising edge of the other, each taken at the same point of its own half sine, so the mean-crossing offset and the rise-fall difference of the receivers drop out, and the extra inverter only delays both edges alike. pick then passes a predriver and the driver, both DC-coupled inverters.

The stages are listed in the following table. There are four stages from the receiver to the pad (inverse, interpolator, predriver, driver), and the interpolator only adds to the receiver load, so the path from rx_a to out has three.

| Stage | Devices (n / p, µm) | Load and function |
|---|---|---|
| receiver | 6 / 12 | rx_a on inp and rx_b on inn, through 108 fF, 10 kΩ self-bias |
| inverse | 3 / 6 | inv_a and inv_b, each into one interpolator half |
| interpolator | 6 / 14 a half | four halves, two powered by the select |
| predriver | 12 / 24 | into the driver |
| driver | 14 / 28 | about 150 fF: 100 fF serializer, order flop, divider input, own drains |

### 1.2 Polarity select and enable

The interpolator has four halves. The own pair (rx_a and inv_b) is powered through a header and a footer driven by own, which is en and not sel. The opposite pair (rx_b and inv_a) is powered by opp, which is en and sel. Headers and footers are twice the width of the two halves they power, so the stack costs little speed, and they and the gates that drive them are static. sel high therefore moves the output by half a period without a device in the signal path. While en is low no half is powered and a 1 µm NMOS holds pick low, so out is low. sel must change only while en is low, as the sequencer does. The enable is static, so a rising en can cut the first pulse into a runt (one runt and a first pulse of 0.38 of a steady one in the block bench at tt). Both receivers carry the same load in either setting. The I slices tie sel low.

### 1.3 Load on the tank

Each tank node feeds two slices, as the own node of one and the opposite node of the other. The capacitance that each node sees at the fundamental is given below (outbuf bench, schematic, phasor of the current into the node's taps over whole periods). It is the load that the oscillator benches must put on each tank node in place of the slices. Half of it is one slice.

| Corner | load per tank node, both slices (fF) | one slice (fF) |
|---|---|---|
| tt, −40 °C | 46.1 to 46.3 | 23.1 |
| tt, 125 °C | 46.8 to 47.0 | 23.4 |
| slow, 125 °C | 41.5 to 41.7 | 20.8 |
| fast, −40 °C | 51.5 to 51.8 | 25.8 |
| fast, 125 °C | 51.7 to 51.8 | 25.9 |
| fast, 125 °C, 1.14 V | 49.1 | 24.6 |

At slow and −40 °C the outputs do not switch fully (section 3), so no load is given there. The figures run from 41.5 to 51.8 fF per node against the 30 fF that the tuning and vco benches put on each tank node.

### 1.4 Sizing

An inverter switches about 2 fF of gate charge per µm of n plus p, Miller included. At the slow corner a stage at fanout 2 has 20 to 80 % edges near 50 ps, half of the half period, so the stages here are held near fanout 1.3 and the coupling capacitor is about 2.5 times the receiver gate, which then sees about 0.7 of the half sine. The interpolator halves have a p to n ratio of 2.3, which centres pick on the predriver trip at slow and 125 °C. The driver of 14 / 28 µm gives about 130 Ω into 150 fF.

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

**First slice, no clock at slow.** The first slice took one half sine per receiver through AC coupling, so the receiver gate sat at the mean of the half sine, 1/π of its peak. It rose about 0.67 V above the trip point but fell only about 0.35 V below it, so the receiver rose in 74 ps and fell in 29 ps at ss, 125 °C, 1.14 V. Six stages of 50 to 58 ps edges after it, with the select and enable flops in the path, shrank the pulse stage by stage (46 % at the select gate, 37 % at the first taper stage, a runt at the second) until clk0 stuck at vdd. Fix: the design in section 1.

**PMOS pair on the tank nodes.** A DC-coupled PMOS pair rejects the common mode well, because a class-D drain rests near vss for half of every cycle and the common source follows the lower node. At slow its source sat at 1.0 V of the 1.14 V supply, so the tail had 0.1 V and the pair gave 0.36 to 0.7 V at its outputs. AC-coupled gates biased at vss gave 0.3 V more headroom but held the outputs under the source level. A self-biased inverter after the pair then saw ±0.2 V and gave 0.3 to 0.6 V, not a clock. DC-coupled inverters after it depend on the pair level against their trip, and the single-ended pair outputs had 55 to 60 % duty cycle because of the common-mode step at the crossings. A mirror to a transimpedance stage and a cross-coupled load latched or stayed short of the rails. Fix: the pair was dropped for the receivers and interpolator of section 1.

**Select gate in the signal path.** An OAI gate holding the select and the enable had stacks of two in both networks and could not drive the predriver at slow (pick 0.02 to 0.54 V). The same stacks in tri-state interpolator halves gave pick 0.08 to 0.70 V. Fix: the halves are plain inverters, powered through static headers and footers.

**NAND gates of the select crossed.** In one version the pull-up of the own-select NAND took sel while its pull-down took sel_n, so own_n sat between the rails and the headers half conducted. Fix: both networks of each NAND take the same inputs.

**No clock at slow and −40 °C.** pick is centred near 0.5 V and the predriver trip moves with threshold. At slow and −40 °C the predriver output spent 61 % of the period above vdd/2 and clk0 reached only 0.72 V. An AC-coupled predriver biased at its own trip point (182 fF, 10 kΩ) brought the duty cycle there to 42.9 to 44.7 %, and a driver pull-up of 2.4 times n then to 50.5 to 53.2 %, but some cycles still reached only 0.70 of vdd, and at slow and 125 °C that version lost the levels too (lowest high 0.74, highest low 0.20 of vdd). It was taken back. The causes found next, and the versions built on them, are given in the following entries. None of them holds both slow temperatures on the core, so the slice stands as in section 1.

**Receiver pull-up too weak at slow and −40 °C.** The block bench at slow and −40 °C stops on the slice of section 1 with no whole rising edge of clk0 after en (1 min 34 s). The receiver gate there swings from about 0.25 V to 1.19 V, so at its low it sits only about 0.3 V under the trip, and with a pull-up of twice n rx_a rose in about 80 ps. inv_b and pick followed as slowly, and pick swung only from 0.09 to 0.89 V (block bench, shortened to 5.6 ns with en at 0.3 ns, clk0 from 3.6 ns, schematic). Receivers of 4 / 16 µm alone gave full clocks at slow and −40 °C (57.1 to 58.3 %, lowest high 1.033, highest low 0.078), but clk0 stuck high at slow and 125 °C and the duty cycle at fast, 125 °C and 1.14 V rose to 56.0 % (same shortened bench). They were tried further only together with the trim below and were taken back with it.

**One fixed ratio cannot hold both slow temperatures.** With the faster receivers, pick spends much of each edge at the fight level of the two powered halves, and the duty cycle follows that level against the predriver trip so steeply that no single ratio served both ends of the range. With n halves of 6 µm the slow −40 °C clock was good and the slow 125 °C clock stuck high. With 7 µm (footer 28 µm) slow and 125 °C gave 50.5 to 52.0 % but slow and −40 °C fell to 9.9 to 14.7 % and 0.53 of vdd. With 9 µm (footer 36 µm) every clock stuck low at both temperatures. The AC-coupled predriver put back on the faster receivers wandered from cycle to cycle (45 to 65 %, highest low 0.25 of vdd at slow and −40 °C). Tried next: halves of 6.5 µm, between the two, and a trim inverter (3 / 6 µm) from out, averaged through 10 kΩ and 121 fF (time constant near 1.4 ns), onto pick, with a header on en on its pull-up so that pick stays held low while en is low. A long high time raises the average and the trim pulls the fight level down. On the shortened block bench this version gave 47.3 to 48.1 % at slow and −40 °C (lowest high 0.964, highest low −0.005), 53.1 to 53.9 % at slow and 125 °C (0.973, 0.062), 52.7 to 53.0 % at fast, 125 °C and 1.14 V, and 50.1 to 50.7 % at tt and 125 °C, but it failed on the core (next entries).

**The block bench overstates the slow swing.** The block bench drives the slices with half sines of π·vosc, 1.19 V at slow. On the core at slow the tank nodes peak at 0.92 to 0.97 V (outbuf bench, slow, both temperatures, schematic), so sizes tuned on the block bench at slow were tuned on 23 to 30 % too much swing. Fix for the bench: its amplitude parameter (0.77 to 0.82 at slow) should be set from the core's own swing before the block bench is used to size the slice again.

**Trim loop cycled on the core.** With the 3 / 6 µm trim of commit dca3ff7 the outbuf bench at slow gave clk0 runs of full pulses broken by stuck stretches, repeating about every 1.2 ns, so it counted 2.29 GHz at −40 °C and 3.96 GHz at 125 °C, with lowest high 0.51 and 0.52 and highest low 0.42 and 0.49 of vdd (schematic, 2 min 46 s for both temperatures). The duty cycle moves with the fight level so steeply that a trim strong enough to cover both temperatures gives the loop its crossover near the clock rate, and each overshoot stops the clock for a few cycles. A 1 / 2 µm trim could not move the fight level far enough, and the clock stopped at both temperatures (only 5 and 2 edges after 3 ns, same bench, 2 min 39 s). A 2 / 4 µm trim gave 67.2 to 70.4 % at 125 °C with lowest high 0.84 and highest low 0.49 of vdd, and at −40 °C its first run (q_invert low) gave 2.6 GHz of clk0 edges, duty cycles of 21 to 96 %, and highest lows of 0.29 to 0.46 of vdd (same bench, 2 min 37 s; the second run at −40 °C ended without figures). Not fixed: the slice was taken back to section 1. A fight level that sets the duty cycle this steeply needs either an edge combiner without a fight, so that the duty cycle no longer hangs on a level against a trip, or a corrector whose gain is shaped for a sampled loop and which is sized on the core bench rather than on the block bench.

**Attempt 3, a cross-coupled pair in place of the interpolator.** The third attempt combines the receivers in a latch rather than a fight. Each receiver drives two halves, which write two nodes, pick and pair_b. The own select powers rx_a into pick and rx_b into pair_b, and the opposite select swaps them, through static headers and footers as before. Small cross-coupled inverters between pick and pair_b hold the two nodes complementary. Both nodes are built alike and carry the same load, with a copy of the predriver on pair_b, so the pair crosses at the same point of each half period whatever the ratio of the devices, and a fight level against a trip no longer sets the duty cycle. The predriver output drive and its copy are coupled in the same way, and drive feeds the driver. While en is low a 2 µm NMOS holds pick low and a 2 µm PMOS holds pair_b high, so out is low. There are three stages from the receiver to the pad. The devices are listed in the following table.

| Stage | Devices (n / p, µm) | Load and function |
|---|---|---|
| receiver | 8 / 16 | rx_a on inp and rx_b on inn, through 135 fF (cap_cmim 9.5 × 9.5 µm), 5 kΩ self-bias (rppd 0.5 × 9.5 µm) |
| pair halves | 7 / 14, four | two powered by the select, headers 56 µm and footers 28 µm |
| pair latch | 2 / 4, two | pick to pair_b and back |
| predriver | 12 / 23, two | drive from pick, and a copy from pair_b into 45 fF |
| predriver latch | 3 / 6, two | drive to its copy and back |
| driver | 14 / 28 | as in section 1 |

The sizes were screened on a scratch deck that replayed one settled period of the core's tank waveforms, taken from the outbuf bench at slow, into two slices (not kept), and were then run on the outbuf bench. Before the pair, DC-coupled receivers were tried on the same deck as a differential cascode voltage switch (NMOS gates on the tank nodes, cross-coupled PMOS loads). At slow and −40 °C they latched without series PMOS on the tank nodes, and with them their outputs rose only to 0.71 to 0.76 V before the next half period began, because each rising edge waits for the other side to fall. No clock reached the outputs in either form.

The pair was run on the outbuf bench with a copy of qd_outbuf that was not committed, on commit 5843538 (`signoff sim signoff/quelldrift.toml outbuf --corner CORNER --at temp=T`, one temperature a run, schematic). Its figures are given in the following table, with the same definitions as in section 4.

| Figure | slow, −40 °C | slow, 125 °C | tt, −40 °C | tt, 125 °C | fast, 125 °C | fast, 125 °C, 1.14 V |
|---|---|---|---|---|---|---|
| lowest high level (of vdd) | 0.988 | 0.872 | 1.043 | 1.009 | 1.023 | 1.019 |
| highest low level (of vdd) | 0.120 | 0.079 | −0.035 | −0.019 | −0.020 | −0.020 |
| duty cycle, lowest (%) | 52.5 | 47.6 | 51.5 | 50.8 | 50.4 | 50.9 |
| duty cycle, highest (%) | 55.3 | 48.0 | 51.6 | 50.8 | 50.5 | 51.0 |
| qd_div2 divides by 2 | yes | no | yes | yes | yes | yes |
| power of one slice (mW) | 4.10 | 4.13 | 5.63 | 5.73 | 7.16 | 5.58 |
| load per tank node, both slices (fF) | 46.1 to 46.3 | 47.0 to 47.2 | 54.1 to 54.4 | 55.3 to 55.5 | 62.8 to 63.0 | 59.1 to 59.2 |
| wall time of the run | 2 min 7 s | 2 min 29 s | 2 min 4 s | 3 min 20 s | 2 min 21 s | 2 min 30 s |

On the same commit the slice of section 1 gave a lowest high of 0.520 of vdd and 15.0 to 16.2 % at slow and −40 °C (1 min 57 s), and 0.841 and a highest low of 0.126 at slow and 125 °C (2 min 12 s), with qd_div2 missed at both. Two neighbours of the pair were run at slow as well. With the 10 kΩ bias of section 1 and a predriver pull-up of 22 µm, −40 °C gave 54.0 to 55.9 % with a highest low of 0.127 and 125 °C gave 50.7 to 50.9 % with a lowest high of 0.895 and a highest low of 0.138, and qd_div2 divided at both (1 min 57 s and 2 min 5 s). With a driver of 17 / 34 µm, 125 °C reached a lowest high of 0.901 and a highest low of 0.061 at 48.0 to 48.6 %, but −40 °C rose to 53.9 to 57.3 % with a highest low of 0.141, and qd_div2 missed at 125 °C (2 min 3 s and 2 min 13 s).

A predriver of 15 / 29 µm (with its copy) met every row at slow and −40 °C, with a lowest high of 0.980, a highest low of 0.084, 51.1 to 53.9 % and qd_div2 dividing (2 min 6 s), but at 125 °C it gave a lowest high of 0.862 at 45.9 to 46.1 %, and qd_div2 missed its count (1 min 51 s). Without the predriver latch the two temperatures moved further apart (53.6 to 55.0 % and 43.9 to 45.0 %, 1 min 41 s and 1 min 33 s). A driver of 16 / 32 µm on that predriver gave 50.9 to 54.0 % and 45.4 to 45.7 % with a lowest high of 0.871 at 125 °C, and a driver pull-up of 36 µm gave 52.1 to 52.4 % and a lowest high of 0.929 at 125 °C but 57.1 to 61.0 % and a highest low of 0.211 at −40 °C (2 min 17 s to 2 min 33 s each). From 4.5 ns on, the share of time that pick spends above vdd/2 differs by only 0.8 % between the two slow temperatures, while drive and the driver together take 9.6 % more off the output at 125 °C than at −40 °C, mostly through the slow rise of out at 125 °C (predriver of 15 / 29 µm, first run).

The pair removes the steep dependence. It meets every row at tt and at fast and 125 °C, at 1.26 V and at 1.14 V, where the slice of section 1 gave 55.2 % at 1.14 V, and fast and −40 °C was not run. The duty cycle stays within 47.6 to 55.3 % over the runs in the table, and at slow and −40 °C, where the slice of section 1 gave no clock, every output switches fully. Three causes keep it from the rows at slow. The highest lows (0.10 to 0.14 of vdd) all fall in the first cycles after 3 ns, from 3.0 to 3.4 ns, while qd_div2 starts to toggle. There the duty cycle is 56 to 59 % and the low phase is too short for the driver to reach vss, and from 3.8 ns on the lows are 0.01 to 0.06 of vdd and the duty cycle 51 to 56 % cycle by cycle (slow, −40 °C, the four outputs of the first run). At slow and 125 °C the high level is 0.92 to 0.97 of vdd for most cycles but dips to 0.87 to 0.89 near 4.1 ns, because the driver pull-up is short of current at that corner, and a larger driver loads the predriver enough to push the −40 °C duty cycle over 55 %. qd_div2 at slow and 125 °C gave its first edge at 4.20 ns, 0.7 ns later than the row allows, with the 5 kΩ bias, but in time with 10 kΩ, so its start still hangs on small differences in the first clock cycles (next entry). The pair also costs more than the slice of section 1. Each tank node sees 46 to 63 fF from its two slices against 42 to 52 fF, and one slice takes 5.6 mW at tt and −40 °C against 4.15 mW. Not taken: the slice stands as in section 1. Before the pair can replace the interpolator, the output stages after it must hold the duty cycle across temperature as the pair does, for example as a coupled pair up to the driver, and the start must settle before 3 ns.

**qd_div2 does not divide on the slice clocks at slow.** With clocks of 0.06 to 1.12 V at slow and 125 °C the master latch outputs of qd_div2 move together at the clock rate (0.92 to 1.07 V, equal on both sides) and its output stays at 0 V. An initial condition that set the latches apart did not start it. At tt and 125 °C the divider resumed only about 2 ns after its clocks had been held low, and at tt and fast it divides. The whole loop at slow stopped for the same reason (section 4). This is open and belongs to qd_div2.

**Order flop read 1 in both orders.** The first flop made its inverted clock from clk0 with one inverter less than the clock, so the two overlapped by about 30 ps, and 0.5 µm pass gates could not overwrite the storage nodes in the remaining window. Its data input (0.5 / 1 µm) also loaded clk90 2.1 fF less than clk0. Fix: the clocks from clk0 and clk180 through equal buffers, stronger pass gates against 0.3 µm keepers, and equal input inverters on every pin.

## 4. Results

The figures below are schematic and come from the outbuf bench (benches/outbuf.sp): the four slices on qd_vco_core and qd_coils at band 16, fine code 8 and vtune at mid window, started near full amplitude with the cells 90° apart, qd_bias for the gate bias and the divider bias, and the order flop, qd_div2 and 100 fF on the outputs as in the top level. Two runs of 6.6 ns at 2 ps steps, one for each setting of q_invert, are measured from 3 ns on. High and low are the lowest high and highest low level of any cycle of any output in either run, over vdd. Power is the clk0 slice alone.

The results of the slice as it stands are given below, one bench run for each column, at each corner's own supply unless stated.

| Figure | tt, −40 °C | tt, 125 °C | slow, −40 °C | slow, 125 °C | fast, −40 °C | fast, 125 °C | fast, 125 °C, 1.14 V |
|---|---|---|---|---|---|---|---|
| frequency (GHz) | 4.953 | 5.012 | no full clock | 4.944 | 5.007 | 5.067 | 5.066 |
| lowest high level (of vdd) | 1.053 | 1.029 | 0.504 | 0.925 | 1.049 | 1.032 | 1.033 |
| highest low level (of vdd) | −0.040 | −0.023 | −0.039 | 0.099 | −0.034 | −0.024 | −0.023 |
| duty cycle, lowest (%) | 52.5 | 53.8 | 18.6 | 53.4 | 52.9 | 54.0 | 55.1 |
| duty cycle, highest (%) | 52.5 | 53.9 | 19.7 | 53.5 | 52.9 | 54.1 | 55.2 |
| qd_div2 divides by 2 | yes | yes | no | no | yes | yes | yes |
| power of one slice (mW) | 4.15 | 4.18 | 2.68 | 3.03 | 4.92 | 5.14 | 4.04 |
| wall time of the run | 2 min 41 s | 2 min 41 s | 3 min 3 s | 3 min 3 s | 2 min 34 s | 2 min 27 s | 2 min 32 s |

A first form of the bench changed q_invert in one transient while buf_en was low. Its tt and 125 °C run showed that qd_div2 needs about 2 ns to divide again after both of its clocks have been held low, so the bench now runs once for each setting. Runs that share a wall time ran side by side as the two temperatures of one `signoff sim` call.

Against the rows, the slice meets every level and duty row at tt, at slow and 125 °C and at fast and −40 °C. It misses all of them at slow and −40 °C, and at fast, 125 °C and 1.14 V its duty cycle is 0.2 % over 55 %. div2_count is missed at slow at both temperatures, on qd_div2 (section 3).

The block bench (blk_outbuf, schematic, ideal half sines of π·vosc through 80 Ω, 1 min 17 s) gives at tt a duty cycle of 52.9 % on both paths, rise and fall times of 28.2 and 24.7 ps (20 to 80 %), 136 ps from the differential zero crossing to clk0, 4.20 mW, 0.01° between sel high and half a period, 0.23° of quadrature error from the slices and loads, 23.7 fF on a tank node from one slice, and no edge while en is low.

A whole loop at slow (loop bench, schematic, commit 99c2767, the same slice, 15 min 33 s) ran its fit, settling run and transistor run. clk0 swung from −0.03 to 1.17 V on the transistors, but fdiv gave no rising edge in the first 10 ns, so the bench stopped without printing locked. No loop run was made at tt.

Each run of the bench simulates 12 ns in two transients and took 2 min 13 s to 3 min 40 s of wall time on this machine (about 11 to 18 s per simulated ns, one core, with the spread coming from the load of the machine), so the bench at one corner and both temperatures costs about 6 to 7 CPU-minutes.

The order flop reads the order at every corner (blk_order_flop, schematic), and its output does not toggle in the second half of either run.

| Figure | tt | slow | fast |
|---|---|---|---|
| order, I leading Q | 0 | 0 | 0 |
| order, Q leading I | 1 | 1 | 1 |
| toggles of order | 0 | 0 | 0 |

The following remain open. The slice gives no full clock at slow and −40 °C (section 3), and at slow and 125 °C it meets the level rows by 0.025 and 0.001 of vdd. qd_div2 does not divide on the slice clocks at slow, so div2_count is missed there and the whole loop at slow stops before fdiv toggles. The slice takes about 4.2 mW at tt against 3.4 mW for the first cut, 16.7 mW for four slices, which still leaves the power row below 36 mW but is over the plan's 10 mW for the slices. The block bench was run at tt only.
