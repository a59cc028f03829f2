# Output slice and phase order flop

qd_outbuf turns the two half-sine drains of one oscillator cell into a 1.2 V CMOS clock into the serializer load. Four identical slices make clk0, clk90, clk180 and clk270. qd_order_flop samples clk90 on the rising edge of clk0, so that the sequencer can read the phase order. Both are schematics with junction areas and estimated wire loads.

## 1. qd_outbuf

### 1.1 Signal path

Each tank node reaches the gate of a self-biased inverter through a 97 fF cap_cmim (8 × 8 µm). A 10 kΩ rppd from the inverter output to its gate sets the bias at the trip point, with a corner near 110 MHz on the 140 fF gate node. The gate node takes about 0.7 of the half sine, so the receiver gate swings from about 0.25 V to 1.3 V at tt (the thin-oxide limit is 1.65 V).

A self-biased inverter on one half sine switches about 10 ps off the differential zero crossing, early on one side and late on the other. A pair of quarter-strength cross-coupled inverters between rx_p and rx_n pulls the two together, so that they cross at the differential zero. The same pair keeps the DC loop gain at 1/16, so the bias point stays put.

The stages after the receiver are listed in the following table. Every stage has a fanout near 2, because an edge slower than about a third of the half period turns into duty-cycle error (section 3).

| Stage | Devices (n / p, µm) | Function |
|---|---|---|
| receiver | 4 / 10 | self-biased inverters on gate_p and gate_n, cross-coupled 1 / 2.5 |
| select gates | 7 stacked / 6 | NAND of rx_p with hold_a, and of rx_n with hold_b |
| mux | 1.5 in two stacks / 3 | NAND of both, the two stacks with their inputs in both orders |
| taper | 1.5 / 3, 3 / 6 | two inverters |
| predriver | 6 / 12 | |
| driver | 12 / 24 | about 150 Ω into 140 fF |

### 1.2 Polarity select and enable

sel low passes the own phase (rx_p) and sel high the opposite one (rx_n). Each phase has its own enable flop (a and b). The flop samples en on its phase and changes hold only at the start of a low half period, so a rising en never cuts a pulse. A low en, or the select of the other phase, clears the flop at once through parallel pull-ups, so out goes low even when the oscillator is stopped. en passes two inverters first, because its 100 ps edges would otherwise leave a latch half set. sel must change only while en is low, as the sequencer does.

Both paths have the same devices and both rx nodes carry the same load, so sel moves the output by exactly half a period.

### 1.3 Load on the tank

The slice puts 18.2 fF on each tank node it taps at tt and 20.2 fF at fast (blk_outbuf, schematic, from the fundamental current into ip). Each node feeds an own and an opposite slice, so the tank sees about 36 fF per node from the buffers.

### 1.4 Hand analysis

The device figures below were read from single-device operating points (W/L = 1/0.13 µm, drain at vdd) and used for the sizes.

| Quantity | tt, 1.20 V, 27 °C | slow, 1.14 V, 125 °C | slow, 1.14 V, −40 °C | fast, 1.26 V, −40 °C |
|---|---|---|---|---|
| NMOS saturation current, gate at vdd (µA) | 400 | 253 | 280 | 587 |
| NMOS current, gate at 0.9 V (µA) | 162 | 124 | 110 | 205 |
| PMOS saturation current, gate at 0 (µA) | 211 | 143 | 153 | 325 |

The 0.9 V gate is the peak of a tank node at 0.75 of π·vosc at slow. Two further figures from tt runs were used: an inverter switches about 2 fF of gate charge per µm of n plus p (Miller included), and an inverter of 10 / 20 µm into 100 fF has a fall of 24 ps and a rise of 39 ps (20 to 80 %).

The load of 100 fF, the order flop (7 fF), the divider clock input and about 25 fF of own drain make 140 fF. Edges near 30 ps need about 150 Ω, which is 12 µm of n at 1.8 kΩ·µm. The driver then has about 75 fF of gate, and the chain ahead of it tapers at fanout 2 down to the mux.

## 2. qd_order_flop

Two static master-slave flops in series sample clk90 on the rising edge of clk0. The second flop resolves a metastable first. order is 0 when I leads Q. The switch clocks come from clk0 and clk180 through equal two-inverter buffers, so they stay complementary at 5 GHz, and clk90 passes the same two stages, so the sampling point stays near the clk0 edge, 50 ps from either clk90 edge. The pass gates (0.75 / 1 µm) override 0.3 µm keepers.

A copy of the sampler, clocked by clk180 and sampling clk270 with clk0 as its inverted clock, is the dummy. Each pin therefore drives two equal input inverters (0.5 / 1 µm), each loaded by one 1 / 2 µm inverter. The dummy output is left open.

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

**Slow first chain.** The first cut put a transmission-gate mux and a NOR gate behind one inverter stage, sized from an assumed gate capacitance of 1 fF/µm. The output never switched, and inner nodes swung only from 0.1 to 1.1 V with edges of 50 to 100 ps. The switched gate charge is about 2 fF/µm, so the fanouts were 3 to 5. Fix: fanout near 2 at every stage, with a taper of two more inverters.

**Select ahead of the receiver.** Moving the select to pass gates on the coupled tank taps removed it from the logic path, but the junctions of the eight gates cut the receiver swing to 0.72 V peak to peak. Fix: the select is made in logic, by one select NAND per phase and a mux NAND.

**Own and opposite paths apart.** With one stack order in the mux NAND, the own and opposite outputs differed by 2.6 % in duty cycle. Fix: the mux NAND has two stacks with the inputs in both orders. The swap is now within 0.03° of 180°.

**Duty cycle.** With inner edges of 30 to 40 ps, about a third of the half period, a short half period shrinks at each stage and a long one grows. Small width changes moved the duty cycle from 41 % to 63 %, and the error grew stage by stage from a 1 to 2 % start. Fix at tt: the select NAND was set to 7 / 6 µm, which gives 51.2 %. The sensitivity remains (section 4).

**Enable cut the first pulse.** A single latch per path, open while its phase was low, was partly set by the slow en ramp and gave a first pulse of 0.85 V. Fix: en through two inverters, and a master-slave flop per path. The first pulse is now whole but about 23 % narrower than the rest at tt, because the chain starts from settled nodes.

**Slow corner.** At ss, 125 °C and 1.14 V the output does not switch, and it does not switch at −40 °C on the slow models either (blk_outbuf, schematic). The receiver rising edge is about 2.5 times slower than its falling edge, the duty cycle drifts to 46 % at the select NAND, and the first taper stage reaches only 0.92 V. A larger receiver (4 / 10 µm, from 3 / 6) and select NAND (7 / 6 µm, from 5 / 4) moved the failure from the select NAND to the taper. Wider mux and taper stages loaded the select NAND and made it worse.

The cause is in the receiver and in the length of the chain. The AC coupling centres the gate on the mean of a half sine, which lies at 1/π of its peak. The gate therefore rises about 0.57 V above the trip point during the pulse but falls only about 0.27 V below it during the flat half, so the PMOS that makes the rising edge has less than half the overdrive of the NMOS. The slow devices give about 0.65 of their tt current (section 1.4), so a fanout-2 stage has 20 to 80 % edges near 50 ps, half of the half period. At that edge rate each stage turns its rise-fall delay difference into several percent of duty cycle, and six stages from the receiver to the output add this error until one stage no longer reaches the rails.

The following receivers and chains were simulated on one slice at slow and did not fix it:

| Variant | Result |
|---|---|
| DC-coupled differential cascode voltage switch (NMOS on the tank nodes, cross-coupled PMOS loads) | The NMOS at a 0.9 V gate must overpower a fully-on PMOS, so the PMOS is a third of the NMOS. Within the tank-load limit the nodes reach only 0.8 V. NMOS source followers from the opposite tank node did not recover the swing. |
| cross-coupled NOR latch, set and reset by the tank nodes | Switches at the same point on both halves, so the duty cycle is symmetric by construction, but every rising edge passes a two-high PMOS stack and is too slow. |
| self-biased complementary differential pair, shared NMOS and PMOS tails | Low gain. The output swing is about half the supply and the cross-coupled pair after it latches. |
| stronger cross-coupled pair on the existing receiver (1/2 up to the receiver size) | Latches, or moves the duty cycle further from 50 %. |
| transmission-gate crossbar after the receiver for the select | The switch resistance and junctions cut the receiver swing below the rails. |
| receiver 5 / 14 µm, then complementary rails with cross-coupled inverters, enable as a NAND and a NOR | Receiver edges improve, but the inner stages still have edges near 50 ps and the duty cycle moves by several percent at every stage. |

Not fixed. A fix needs a receiver that works on the differential signal, whose zero crossing has a slope on both edges, and a chain in which every stage keeps 20 to 80 % edges near 30 ps at slow. The latter needs a stage fanout of about 1.3, which is about seven stages from a 20 fF receiver to the 140 fF load and an estimated 5 to 6 mW at tt. The AC-coupled NMOS pair in front of the self-biased inverters was tried next and did not switch at tt (below).

**Differential-pair receiver.** The receiver was replaced by an NMOS pair (10 µm at 0.13 µm) on the tank nodes through 20 fF cap_cmim (3.6 × 3.6 µm), with its gates held at 0.9 vdd through 21 kΩ rppd, rppd loads near 600 Ω and a 40 µm tail at 0.26 µm mirrored from an rppd reference. Each pair output reached a self-biased inverter through 55 fF. The chain after it ran on complementary rails with cross-coupled inverters: a first rail stage, a transmission-gate swap for the select, a second rail stage, a NAND with the output of one enable flop clocked by the rails, two inverters and a 16 / 36 µm driver. Both slices (sel low and sel high) were run on the same tank nodes into 130 fF each, at tt, schematic.

The tank load fell to 13.2 fF per slice, but the output did not switch. The sizes and results of the runs are given in the following table.

| Tail, load | Receiver inverter (n / p, µm) | Pair output (V) | Receiver output (V), rise and fall (ps) | Rails, duty (%) | Result |
|---|---|---|---|---|---|
| 1.1 mA, 600 Ω | 2 / 4.5 | 0.53 to 1.16 | 0.26 to 0.96 | 56 | rails and NAND below the rails |
| 1.1 mA, 600 Ω | 4 / 9, wider chain | 0.54 to 1.15 | 0.26 to 0.94 | 59 | NAND reaches 0.89 V |
| 1.4 mA, 750 Ω | 3 / 6.75 | 0.36 to 0.99 | 0.23 to 1.01, 76 and 84 | 58 | pair high level falls to 0.99 V, NAND reaches 0.73 V |
| 1.4 mA, 600 Ω | 3 / 6.75, 2 µm pass gates | 0.43 to 1.07 | 0.17 to 1.07, 56 and 65 | 59 | NAND reaches 0.69 V |
| 1.4 mA, 600 Ω | 4 / 9, 6 µm pass gates | 0.44 to 1.07 | 0.16 to 1.08, 53 and 60 | 58 | NAND reaches 0.90 V |
| as above, cross-coupled inverters at half strength | 4 / 9 | 0.44 to 1.07 | 0.14 to 1.06, 58 and 70 | static | second rail stage latches |

Three causes were found. First, the gate common mode of the pair is the rectified sine of the tank, so it is lowest at every zero crossing, and the tail node moved from 0.18 to 0.36 V at twice the clock frequency. The tail current therefore dips when the pair switches, and each single-ended pair output is not symmetric (55 % duty at its mid level), although the differential output is. Second, a self-biased inverter fed with about 0.5 V peak to peak at 5 GHz works as a linear amplifier, not as a switch, so its output neither reaches the rails nor has fast edges, and the first rail stage starts from a partial swing. Third, cross-coupled inverters at a quarter of the main size did not hold the rails complementary (both rails near 58 % duty), and at half size they latched. A 2 µm transmission gate in front of the second rail stage also added an estimated time constant of 26 ps.

The power was 3.1 to 4.9 mW per slice without a switching output. A further attempt needs a differential swing of 0.8 V or more at the first CMOS stage, for example a second gain stage with a PMOS mirror load, a tail that stays in saturation at the lowest gate common mode, and a receiver inverter at a fanout near 1. The slice in section 1 is kept until then.

**Order flop read 1 in both orders.** The first flop made its inverted clock from clk0 with one inverter less than the clock, so the two overlapped by about 30 ps, and 0.5 µm pass gates could not overwrite the storage nodes in the remaining window. Its data input (0.5 / 1 µm) also loaded clk90 2.1 fF less than clk0. Fix: the clocks from clk0 and clk180 through equal buffers, stronger pass gates against 0.3 µm keepers, and equal input inverters on every pin.

## 4. Results

The figures below are schematic and come from blk_outbuf. The rise and fall times are 20 to 80 % on clk0, and the delay runs from the differential zero crossing at the slice pins to clk0 at vdd/2. Power is the clk0 slice alone, from its own supply. The two added columns were run on the slow and fast models with only the temperature, and for the hot fast case the supply, changed.

| Figure | tt | slow | slow, −40 °C | fast | fast, 125 °C, 1.14 V |
|---|---|---|---|---|---|
| frequency (GHz) | 5.000 | no output | no output | 5.000 | 5.000 |
| duty cycle, own path (%) | 51.2 | no output | no output | 54.4 | 61.9 |
| duty cycle, opposite path (%) | 51.2 | no output | no output | 54.4 | 61.7 |
| rise time (ps) | 33.5 | no output | no output | 24.0 | 32.3 |
| fall time (ps) | 30.0 | no output | no output | 22.6 | 30.8 |
| delay (ps) | 244 | no output | no output | 183 | 210 |
| power (mW) | 3.42 | no output | no output | 4.10 | 3.20 |
| sel 1 against sel 0, from 180° (deg) | −0.01 | no output | no output | −0.02 | −0.02 |
| clk0 to clk90, from 90° (deg) | 0.22 | no output | no output | 0.31 | 0.51 |
| load on a tank node (fF) | 18.2 | no output | no output | 20.2 | 19.3 |
| edges while en is low | 0 | no output | no output | 0 | 0 |
| runts after en rises | 0 | no output | no output | 0 | 0 |
| first pulse over a steady pulse | 0.77 | no output | no output | 1.00 | 0.86 |

The order flop reads the order at every corner (blk_order_flop, schematic), and its output does not toggle in the second half of either run.

| Figure | tt | slow | fast |
|---|---|---|---|
| order, I leading Q | 0 | 0 | 0 |
| order, Q leading I | 1 | 1 | 1 |
| toggles of order | 0 | 0 | 0 |

The following remain open. The slice fails at the slow corner, hot and cold, and at the fast corner with 125 °C and 1.14 V its duty cycle of 61.9 % is outside 45 to 55 %. At tt it takes 3.42 mW against the 2.5 mW planned for each of the four slices (13.7 mW against 10 mW), and its rise time of 33.5 ps is above the 20 to 30 ps aimed at. The duty cycle depends on the select NAND width within a few percent, so mismatch and the process corners not run here can move it further.
