# Charge pump and loop filter

qd_cp is a current-steering charge pump of 100 µA with a preset switch and a window comparator on vtune. qd_filter is the third-order passive filter of rppd and cap_cmim. Both are schematics with junction areas and estimated wire loads.

## 1. Design

### 1.1 Pump currents

The pump copies the 20 µA that qd_bias sinks from iref. A PMOS diode of five units holds iref, and every current in the block is a whole number of 4 µA units. A PMOS unit is one finger of 5u/1u and an NMOS unit one finger of 1.5u/1u, which puts each near 0.1 V of overdrive. L = 1u (almost eight times the minimum) keeps flicker noise down, as the jitter budget of the pump needs.

The units are counted as follows.

| Segment | Units | Current at trim code 01 |
|---|---|---|
| base, UP and DN | 22 | 88 µA |
| trim0 (asserted at code 01) | 3 | 12 µA |
| trim1 | 6 | 24 µA |
| total at codes 00, 01, 10, 11 | 22, 25, 28, 31 | 88, 100, 112, 124 µA |

Headroom sets the rest. At vdd 1.14 V and vcp 0.9 V the UP side has 0.24 V for its source and switch, so the PMOS switch is 6u/0.13u (about 60 mV at 124 µA) and the UP sources have no cascode. The NMOS sinks lose about 4.5% of current per 0.1 V of drain voltage at this bias, so the DN path has a cascode (24u/0.5u, gate vcn) that holds the sinks near 0.2 V for any vcp above 0.35 V. The NMOS reference is a wide-swing cascode with a replica of a fifth of that cascode, so that the reference and the sinks see the same drain voltage. The NMOS switch is 3u/0.13u (about 50 mV at 124 µA from vcp 0.3 V).

### 1.2 Dummy node

Each idle current is steered to vdum, which two followers in parallel hold at vcp. The NMOS-input follower covers vcp above about 0.45 V and the PMOS-input follower below about 0.55 V. Each tail carries 128 µA, so that either follower alone can take the whole one-sided current at trim code 11 during acquisition. The tails have their own bias lines so that their drains, which swing with vcp, do not disturb iref and nref. A 1 pF cap_cmim on vdum sets the follower pole and absorbs the switch kicks.

### 1.3 Preset and trim

Preset and trim switch the gates of the pump sources and never their drains. Each segment gate takes its bias line through a transmission gate, or is clamped to its rail when the segment is off. Preset also turns every segment off, and it connects vcp to vmid through a transmission gate of about 5 kΩ. With a threshold ladder of 30 kΩ Thevenin resistance on vmid, vcp settles within 2 mV of vmid in 10 µs with UP held asserted.

### 1.4 Window comparator

Each side is a 5-transistor stage of 4 µA, a PMOS gain stage and an inverter. The output-side mirror gains a fifth of its current when the output is asserted, which gives about 13 mV of hysteresis inside the window. The low side lifts vtune and vref_lo by one VSG through matched PMOS followers, so that the same NMOS stage works at 0.35 V. The input capacitance on vtune is 6 to 10 fF (section 3), which is part of the 0.7 pF estimate that C3 allows for.

### 1.5 Loop filter

At w = 1u, rppd measures 257 Ω per µm of length plus 70 Ω for its heads (tt). The elements are sized as follows.

| Element | Value | Devices |
|---|---|---|
| R1 | 13.0 kΩ | rppd 1u × 50.32u |
| C1 | 56.1 pF | eight cap_cmim of 68.3 µm square (4665 µm², under the 5625 µm² of MIM.g) |
| C2 | 1.50 pF | cap_cmim 31.6 µm square |
| R3 | 2.70 kΩ | rppd 1u × 10.23u |
| C3 | 0.78 pF | cap_cmim 22.8 µm square, plus 20 fF of wire |

C3 makes up 1.5 pF with 0.7 pF estimated for the varactors, the comparator and the wire, and it must shrink by whatever the measured varactor capacitance exceeds that. The plates come to about 0.039 mm². PLUS is on the signal side throughout.

## 2. Design failures

**DN current rose with vcp.** Without a cascode, the DN current was 97 µA at vcp 0.3 V and 108 µA at 0.9 V against an UP current of 100 to 97 µA. The DN cascode and the wide-swing reference fixed it (mismatch at vcp 0.6 V went from −6.6% to 0.5%).

**Switches ate the headroom.** With 2u PMOS and 1u NMOS switches the drop was 0.14 V into vcp 0.9 V and 0.11 V from vcp 0.3 V, and the UP current fell 5% at 0.9 V. The switches went to 6u and 3u.

**Bias lines recovered slowly after one-sided current.** With 48 µA follower tails, vdum ran to a rail whenever one side pumped alone. The idle drains then swung by 0.5 V and kicked iref (about 4 pF, 1/gm about 4 kΩ) and vcn through gate capacitance, so the static currents drifted by up to 5% over 20 ns and trim code 10 read about 4% low. The tails went to 128 µA on their own bias lines, vcn got 8 µA, and the testbench windows grew to 39 ns.

**The testbench reference was 10% high.** A plain NMOS mirror for the 20 µA sink delivered 22 µA because its drain sits at 0.72 V against 0.35 V on its diode, and a cascode on the output side alone gave 16 µA. Both sides of the testbench mirror now sit under a cascode on vmid (20.2 to 20.5 µA).

## 3. Measured figures

These figures come from the blk_cp testbench on the schematics, with the sequence and loads of the deck. Currents are read with vcp held by a source, at trim code 01 unless a code is given. The net charge is the mean over six reference cycles of equal 100 ps pulses on UP and DN at vcp 0.6 V, and the offset is that charge over the nominal current. Power is that of qd_cp alone during those cycles.

| Figure | tt | slow | fast |
|---|---|---|---|
| iref from the testbench sink (µA) | 20.48 | 20.16 | 20.23 |
| UP / DN at vcp 0.35 V (µA) | 102.4 / 100.5 | 100.2 / 96.2 | 102.5 / 101.4 |
| UP / DN at vcp 0.6 V (µA) | 101.7 / 101.3 | 99.3 / 98.8 | 101.9 / 102.0 |
| UP / DN at vcp 0.85 V (µA) | 98.8 / 101.1 | 95.2 / 98.4 | 99.5 / 102.1 |
| mismatch at 0.35, 0.6, 0.85 V (%) | 1.9, 0.5, −2.3 | 4.1, 0.5, −3.3 | 1.1, −0.1, −2.6 |
| idle current into vcp, worst level (nA) | 9.2 | 18.8 | 7.2 |
| UP at trim codes 00, 10, 11 (µA) | 89.9, 113.5, 125.9 | 87.9, 110.3, 122.7 | 89.9, 114.1, 126.2 |
| trim step (%) | 11.6 | 11.5 | 11.7 |
| net charge per cycle (fC) | −0.50 | −0.20 | −0.62 |
| offset (ps) | −4.9 | −2.0 | −6.1 |
| vt_hi, vt_lo at vtune 0.3 V | 0, 1 | 0, 1 | 0, 1 |
| vt_hi, vt_lo at vtune 0.6 V | 0, 0 | 0, 0 | 0, 0 |
| vt_hi, vt_lo at vtune 0.9 V | 1, 0 | 1, 0 | 1, 0 |
| vt_hi asserts, releases, from vref_hi (mV) | −1.3, −14.7 | −4.5, −17.1 | −0.8, −14.8 |
| vt_lo asserts, releases, from vref_lo (mV) | 1.4, 15.0 | 7.6, 19.5 | 0.8, 15.1 |
| input capacitance on vtune (fF) | 7.9 | 8.8 | 5.9 |
| vcp under preset, error from vmid (mV) | −0.9 | −2.0 | −0.3 |
| qd_cp power at vdd (µW) | 540 | 453 | 625 |

Levels of 0 and 1 are within 11 µV of the rails. The filter alone, with 0.7 pF standing in for the varactors on vtune, was fitted from an AC run of the same deck.

| Figure | tt | slow | fast |
|---|---|---|---|
| zero (kHz) | 218.2 | 176.9 | 271.7 |
| second pole (MHz) | 4.06 | 3.37 | 4.91 |
| third pole (MHz) | 82.9 | 68.8 | 100.6 |
| total capacitance (pF) | 59.1 | 64.9 | 53.2 |

The crossings of the ranges were run on the same deck and schematics with `signoff sim signoff/quelldrift.toml blk_cp`, once on the slow models at −40 °C (`--corner slow --at temp=-40`, vdd 1.14 V) and once on the fast models at 125 °C and 1.14 V (`--corner fast --at temp=125 --at vdd=1.14`), at commit ff1cf10. Each run took 1 min 42 s to 1 min 44 s of wall time on one core. Their figures are given in the following table.

| Figure | slow, −40 °C | fast, 125 °C, 1.14 V |
|---|---|---|
| iref from the testbench sink (µA) | 19.74 | 20.71 |
| UP / DN at vcp 0.35 V (µA) | 96.5 / 90.8 | 104.7 / 104.9 |
| UP / DN at vcp 0.6 V (µA) | 94.8 / 91.1 | 103.8 / 107.8 |
| UP / DN at vcp 0.85 V (µA) | 87.4 / 90.9 | 100.7 / 107.7 |
| mismatch at 0.35, 0.6, 0.85 V (%) | 6.1, 4.1, −3.9 | −0.1, −3.8, −6.8 |
| idle current into vcp, worst level (nA) | 6.3 | 10.4 |
| UP at trim codes 00, 10, 11 (µA) | 86.6, 102.5, 116.1 | 91.6, 116.2, 128.6 |
| trim step (%) | 10.9 | 11.6 |
| net charge per cycle (fC) | 0.28 | −1.15 |
| offset (ps) | 3.0 | −10.9 |
| vt_hi, vt_lo at vtune 0.3, 0.6, 0.9 V | 0 1, 0 0, 1 0 | 0 1, 0 0, 1 0 |
| vt_hi asserts, releases, from vref_hi (mV) | −0.3, −10.9 | −9.6, −21.3 |
| vt_lo asserts, releases, from vref_lo (mV) | 0.9, 11.3 | 6.7, 21.0 |
| input capacitance on vtune (fF) | 9.7 | 7.5 |
| vcp under preset, error from vmid (mV) | −14.4 | 0.0 |
| qd_cp power at vdd (µW) | 386 | 549 |
| filter zero (kHz) | 182.2 | 263.8 |
| filter second and third pole (MHz) | 3.14, 65.2 | 4.34, 91.5 |
| filter total capacitance (pF) | 65.2 | 53.5 |

The pump, the comparators and the preset work at both crossings, with comparator levels within 0.2 mV of the rails. The current mismatch grows to 6.1% at the bottom of the window on the slow models when cold, where DN sits near 91 µA at every level while UP falls from 96.5 to 87.4 µA across the window. On the fast models when hot at 1.14 V it reaches −6.8% at the top of the window, where the UP side runs short of headroom. The preset error of −14.4 mV at slow and −40 °C is seven times that at the slow corner and has not been traced.

## 4. Open points

The net charge of −0.5 fC per cycle has not been traced to its source. DN alone delivers more charge per 100 ps pulse than UP alone, although the static currents at vcp 0.6 V agree within 0.5%. The slow-corner mismatch of 4.1% at vcp 0.35 V comes from the DN cascode running short of headroom near the low end of the window. The pump takes 0.54 mW at tt, mostly in the two follower tails, which is a third of the power line shared with qd_pfd and qd_bias.

## 5. Planted pump fault

The planted pump fault narrows the base UP source (xmp_up_b) from 110u to 11u, as a dropped zero would, so that UP carries about a fifth of its current while DN keeps its own. It is listed against the bandwidth_low row, because the loop gain follows the mean of the two currents, which falls to about 60%.

The spur row cannot catch a pump mismatch of any size. At −40 dBc and a local gain of 150 MHz/V the ripple at fref must be about 21 mV, and through the filter's transimpedance at fref (126 Ω with the slow values) that needs about 80 µA of net current in the pulses. A mismatch moves no net charge at lock, because the loop widens the weaker pulse, so it reaches the spur only through the shape of the pulses.

The model bench was run at slow without the fault at commit 678c270 and with it on a copy of commit a8c9ac8 (`signoff sim signoff/quelldrift.toml model --corner slow`, schematic). Nothing that the model bench reads changed between the two commits. The figures are given in the following table.

| Figure | Without the fault | With the fault | Row |
|---|---|---|---|
| bandwidth_mhz, lowest | 1.233 | 0.764 | ≥ 1.0 (bandwidth_low) |
| bandwidth_mhz, highest | 1.336 | 0.820 | ≤ 2.0 (bandwidth_high) |
| phase_margin_deg | 64.1 | 62.6 | ≥ 55 |
| spur_dbc | −102.2 | −71.3 | ≤ −40 |
| pump up / down at lock (µA) | 87.48 / 86.93 | 19.46 / 87.05 | |
| pump mismatch (%) | 0.63 | −126.9 | |
| bandwidth and margin at lock (MHz, °) | 1.315, 64.2 | 0.808, 63.0 | |

The lowest bandwidth falls to 0.76 of the row's 1.0 MHz, so the fault is caught, and the spur stays 31 dB inside its limit. Each run took 6 min 17 s to 6 min 44 s of wall time on one core.

In the whole run at commit f2a68d9 (R1 13 kΩ, the model bench's first level read after 8 ns, model fitted to schematic runs) the faults check ran the model bench with the fault at every corner. The lowest bandwidth fell to 0.852 MHz at tt, 0.735 MHz at slow and 0.990 MHz at fast, against 1.355, 1.181 and 1.539 MHz without the fault, with UP at 19 to 29 µA against DN at 87 to 122 µA and the spur at −71.6 to −75.1 dBc. The fault is caught by bandwidth_low at every corner.
