# Drawn oscillator core

qd_vco_core is drawn by layout/qd_vco_core.py (`make layout`), which places the kit's PCells (nmos, cmim, rhigh, SVaricap, ptap1 and via_stack from SG13_dev) and draws every wire as a rectangle at written coordinates. The cell is 119.3 × 309.2 µm (36,875 µm², the figure qd_vco_core.area_um2 of the core's sign-off run). The coils stay pi models outside it. The main configuration simulates the core as its own extraction in every bench that holds it, so the tuning, vco, startup, iq, order, outbuf, model and loop benches all run on the drawn core.

## 1. Floorplan

The I half is one subcell left of x = 0, and the Q half is the same subcell placed mirrored, so the two cells are exact mirror images. The parts of a half are listed below from the outer edge to the centre.

| Part | Layer and place | Size and reason |
|---|---|---|
| tank buses p, n | Metal5, vertical, over the cap columns | 5.4 µm wide, 8 µm apart, so that their coupling stays near 2 fF |
| bank capacitors | cmim in two columns, bottom plates in the buses | 46 rows at a 6.0 µm pitch (cap plus TopMetal1 space, 5.42 µm), 31 coarse rows below 15 fine rows |
| top plates | p side on TopMetal2 across the n column, n side on TopMetal1, each down a via stack to its landing | node a on the p side, node b on the n side |
| bank switch | nmos turned 90°, strips along the row | 16 µm in two fingers (coarse), 5.4 µm (fine) |
| bias resistors | rhigh 0.5 × 15.4 µm bars, tails on the vss rail | 50 kΩ, with about 0.8 fF of body capacitance at each end in the kit's model |
| band and fine lines | Metal2 across the centre from the I gate to the mirrored Q gate | labelled at x = 0 |
| main devices | below the banks: fixed cap on the n bus, varactor, then the two 168 µm switches with the gate wires out at the bottom | the four switches are one drawing placed four times |

Every port of the subcircuit is labelled on metal in the top cell, vdd on a Metal2 stub with no device, since the core draws nothing from it. The bank's inner nodes carry their schematic names (xbi0_a, xfq14_b and so on), so that the benches probe the same nets in the extraction.

## 2. Checks and the own extraction

The core has its own configuration, signoff/qd_vco_core.toml (kind analog), with the locked core_swing row and the core bench (the vco bench's band sweep on the core, the coils and the slices' load). The tool's checks stand as follows in the whole run at commit 9dd4082.

| Check | Result | Note |
|---|---|---|
| drc | passes, no error in the kit's KLayout deck | density and antenna rules are not run |
| lvs | open, tool row | the tool flattens qd_varactor and refuses its model's diode, resistors and capacitors as ideal elements |
| pex | open, tool row | the tool reads an own extraction only as kit devices, resistors and capacitors |
| spec | open, tool row | core_swing runs on the pex netlist, so no run gives a value |
| faults | bank_via_left_out caught | by the netgen match below |

The schematic must call qd_varactor and not the kit's sg13_hv_svaricap, because the kit cell's transient stops above about 50 °C (notes on the oscillator). In place of the tool's LVS, `make lvs-core` runs layout/lvs.py, which matches the own extraction against the schematic in netgen with the kit's setup file, keeps qd_varactor as a black box on both sides and compares the varactors' nets and sizes by text. It matches 468 devices and 240 nets uniquely. The swing of the extracted core is printed by the vco bench of the main configuration, which computes exactly the core bench's ratio over the same sweep.

The own extraction, build/layout/qd_vco_core.ext.spice, is made by layout/extract.py (`make extract`) in four steps.

1. Each SVaricap instance is read with its PCell sizes and its three Metal1 pins (G1, W, G2), and is then replaced in a copy of the layout by a cell of its Metal1 alone. Magic would otherwise read the fingers as four small pmos and the poly over the well as wiring.
2. KLayout traces each pin through the metal stack to the port label on its net. A pin that reaches no port, or two, stops the extraction.
3. Magic extracts the flat copy with capacitance only (cthresh 0). The substrate is vss. Magic gives each resistor body a node of its own, reached only by capacitors: its capacitance to the substrate is dropped, since the kit's resistor model carries it, and its coupling to other nets is split between the resistor's ends. The fingers of one transistor are merged into one device with ng, as the kit's model takes them.
4. A qd_varactor with the PCell's sizes goes back on the traced nets, and the copy of circuits/qd_varactor.sp is appended, so that the netlist runs as it is.

At commit 9dd4082 the netlist holds 1,265 fF of wiring against the 1,622 fF in Magic's own netlist of the same copy (78%). The difference is resistor-body capacitance to the substrate and to the resistors' own ends. The metal of the varicap's gate fingers is counted both by Magic (about 6 fF between ip and in) and by the coupling term of the kit's model (11.6 fF), so the extraction holds some 6 fF too much across each tank.

## 3. Extracted wiring

The table below gives the wire capacitance of the main nets in the own extraction at commit 9dd4082, with the schematic's former estimates.

| Net | Extracted | To vss | Largest coupling | Former estimate |
|---|---|---|---|---|
| ip, qp | 86.4 fF | 55.3 fF | 6.3 fF to in, qn | 12 fF |
| in, qn | 94.3 fF | 53.5 fF | 6.3 fF to ip, qp | 12 fF |
| gip, gin, gqp, gqn | 9.4 fF | 6.7 fF | 2.7 fF to its own drain | 4 fF |
| vtune | 6.4 fF | 6.2 fF | 0.1 fF | 15 fF |
| coarse inner node a (xbi15_a) | 6.9 fF | 1.1 fF | 2.5 fF to node b | 1 fF |
| coarse inner node b (xbi15_b) | 6.1 fF | 2.0 fF | 2.5 fF to node a | 1 fF |
| fine inner node a (xfi3_a) | 5.7 fF | 1.5 fF | 1.3 fF to node b | 0.5 fF |

The rest of each tank node's wiring is the kit nmos's own drain and source strips in the main switch (about 17 fF), the MIM cells' top plates over their own bottom plates (about 25 fF over 46 cells) and the band lines.

## 4. Extracted against schematic

The table below sets the main figures of the whole run on the extracted core (`.ci/run` on a clean clone at commit 9dd4082, coils at 0.94 of plan) beside the whole run on the schematic (commit f2a68d9, rppd bank resistors, estimated wire loads, coils as planned). Each cell holds the worst figure at tt, slow and fast, and both runs cover −40 and 125 °C wherever the row does.

| Figure | Extracted, tt / slow / fast | Schematic, tt / slow / fast |
|---|---|---|
| range_low, highest f_low (GHz) | 4.731 / 4.650 / 4.811 | 4.691 / 4.607 / 4.775 |
| range_high, lowest f_high (GHz) | 5.235 / 5.201 / 5.266 | 5.226 / 5.190 / 5.256 |
| band_overlap (MHz) | 29.0 / 21.3 / 36.4 | 29.6 / 21.7 / 39.1 |
| swing ratio | 0.780 to 0.827 / 0.763 to 0.819 / 0.791 to 0.835 | 0.782 to 0.825 / 0.767 to 0.816 / 0.786 to 0.835 |
| gate node share (cgs_ratio, whole node) | 0.330 / 0.322 / 0.341 | 0.345 / 0.337 / 0.357 |
| Kvco at lock, model bench (MHz/V) | 144.4 / 134.5 / 157.4 | |
| Kvco over the lock bands, model bench (MHz/V) | 132.9 to 146.9 / 123.2 to 141.0 / 143.7 to 159.5 | 130 to 170 over all three |
| bandwidth (MHz) | 1.272 to 1.407 / 1.121 to 1.286 / 1.463 to 1.621 | 1.355 to 1.489 / 1.181 to 1.336 / 1.539 to 1.721 |
| I/Q error, samples over 4° (worst) | 20 of 30 (11.19°) / none settles / 15 of 30 (7.92°) | 23 of 30 (10.43°) / none settles / 14 of 30 (9.57°) |
| core's own I/Q error, largest | 2.21° / no figure / 2.59° | 3.87° / no figure / 4.54° |
| loop locked, power at tt | every corner, 25.4 mW | every corner, 25.3 mW |

With the coils re-centred, the band plan on the extraction lies within 1% of the schematic's, so the range rows keep their margins. Kvco falls by about 5%, because the extraction adds some 100 fF that the coils' lower inductance must resonate, and the bandwidth falls with it, to 1.121 MHz at slow against the 1 MHz of bandwidth_low. The swing moves by under 0.01. The gate node's share falls because the tank capacitance that it is referred to grew. The I/Q error still misses its row, set by the slices' delay spread, while the core's own part shrank.

## 5. Design failures

**Band plan 8% low on the first extraction.** The first drawing put 109 to 120 fF on each tank node, 33 fF of it between ip and in (p and n buses 0.6 µm apart for 280 µm), and 13 fF on each bank inner node, half of it the body of the 96 µm rppd bias resistor. At tt all 32 codes lay between 4.396 and 4.907 GHz at −40 °C (vco bench, signoff sim on the first drawing, which was never committed), against 4.64 to 5.24 GHz for codes 2 to 26 on the schematic. The buses were moved 8 µm apart, the drain plates of the main switches were thinned, and the fine bus narrowed, which cut ip to 86 fF and ip to in to 6.3 fF. The bias resistors became 15.4 µm rhigh bars, which cut the inner nodes to about 6 fF and the core's width from 280 to 119 µm. The bank's span grew from 4.444 to 4.984 GHz to 4.666 to 5.398 GHz (codes 0 to 31, tt, −40 °C, the second figure with the coils at 0.93 of their plan, both signoff sim on working copies before commit f402eab). The rest of the shift was taken up in the coils, whose inductances are now 0.94 of the plan (1.128 nH primary, 2.256 nH top), which puts band 16 back at 5 GHz at tt.

**Floating resistor bodies.** Magic's netlist gave 184 nodes reached only by capacitors, one for each resistor body, and ngspice needs a DC path from every node. They are now folded into the resistors' ends (section 2).

**A slow extraction.** Magic writes each finger as its own transistor, 234 PSP instances against the schematic's 96, and the vco bench at tt ran for over 15 minutes without ending. Merged fingers brought it to 1.3 minutes for both temperatures at once.

**Substrate label under a bus.** The kit's ptap1 carries a sub! text at its centre. With the main switches centred under the buses, Magic moved that text onto the Metal5 bus and shorted ip and in to vss. The switches sit 3.5 µm outward of the bus centres.

**Bent resistors.** With bends, the kit's rppd PCell draws l for every segment, so b = 3 gave about four times the resistance. The bars are straight.

**Operating point of the slice bench.** On the extraction the outbuf bench's operating point at slow and −40 °C ran into NaN through gmin and source stepping (whole run at commit a85908d), while the schematic converged. A 1 TΩ shunt on every node (rshunt) lets it converge, and the figures at tt stayed the same to five digits.

**Held start of the iq bench.** The settled state held every node of the core, among them the inner nodes of the kit's MIM and resistor cells and of the varactor copy, and the tool renames the path above them in a flat extraction, so ngspice refused the .ic lines. These nodes are now left to the operating point.

**DRC.** Via2 to Via4 arrays larger than 3 × 3 need the wider space of V2.b1, and the gate contacts of the end fingers stuck out of the gate bar (Cnt.g). Both were mended in the script.

## 6. Run time

`make extract` takes about 3 s (the layout script 0.8 s, Magic 2 s), `make lvs-core` 1 s more, and the core's sign-off run 18 s with its fault. Once the fingers are merged, the benches run faster on the extraction than they did on the schematic (a whole run on the extraction takes 2.1 CPU-hours against 3.5 on the schematic, notes on run time).
