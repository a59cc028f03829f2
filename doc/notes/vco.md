# Oscillator core and coils

qd_vco_core holds two class-D cells on the 0.4 V rail (vosc). Each cell has two 168/0.13 µm sg13_lv_nmos switches whose gates hang on the secondary of a 1:1 transformer, centred at vg. The floating tank of each cell holds a 31-cell coarse bank, a 15-cell fine bank, one accumulation varactor (qd_varactor, n-well on vtune) and a 15 fF cap_cmim. qd_coils holds the two transformers and the top inductor, which joins both primary centre taps to vosc and pulls the cells into quadrature.

The core is drawn by layout/qd_vco_core.py, and the main configuration simulates its own extraction (Magic, capacitance only, with the varicaps put back). The schematic no longer holds estimated wire capacitors. The core's figures on the extraction are in the notes on the drawn core. The measured tables below are schematic runs of the earlier core (rppd bank resistors, 1.2 nH primary, estimated wire loads) at the commits they name.

## 1. Design

### 1.1 Sizing

The sizes were set from the estimates below, for the first plan's 1.2 nH primary and Q = 11.

| Quantity | Estimate | Size it set |
|---|---|---|
| tank capacitance | 1/(ω²L) = 0.80 pF | bank and fixed capacitance |
| parallel loss | Q·ωL = 440 Ω differential | 4.5 mA a cell at 0.4 V |
| gate load | C/5 = 160 fF at 0.8 fF/µm of Cgs | switch width 168 µm |
| oxide stress | gate peak vg + Â/2 ≈ 1.3 V | vg under about 0.8 V |

Each switch carries the whole tank current, which the swing estimate of the quelldrift architecture, section 4, leaves out. Its on-resistance then costs ωC·Ron of the swing, and only the gate load bounds the width (section 9). vg must sit about 0.3 V above threshold (0.717 V at tt).

### 1.2 Coils and bank resistors

The inductances are 0.94 of the first plan, which puts band 16 back at about 5.0 GHz at tt on the extraction. The DC resistances and the Q at 5 GHz (qcoil) were kept. The coil values are listed below.

| Winding | Inductance | DC resistance |
|---|---|---|
| primary half | 0.564 nH | 0.4 Ω |
| secondary half (k = 0.9) | 0.564 nH | 0.5 Ω |
| top inductor | 2.256 nH | 1.2 Ω |

A trial with the coils at 0.93 of the plan gave the figures below, with a local gain of 114 to 158 MHz/V (vco bench at tt on the extraction, `signoff sim` on the sources of commit f402eab with only the two inductances changed).

| Figure | −40 °C | 125 °C |
|---|---|---|
| codes 0 to 31 (GHz) | 4.666 to 5.398 | 4.721 to 5.466 |
| swing_ratio | 0.816 to 0.826 | 0.780 to 0.792 |

The inner nodes of an off bank cell sit at vss through 50 kΩ, so that the coupled tank swing (about −0.25 to +0.4 V) cannot turn its switch on. The resistors are rhigh, 0.5 × 15.4 µm (50.2 kΩ at tt and 27 °C in ngspice), because the 96 µm rppd bars put about 5.9 fF of body capacitance on each inner node in the extraction.

## 2. Varactor and tuning window

### 2.1 The varactor cell

In a transient the kit's sg13_hv_svaricap stops above about 50 °C ('Timestep too small ... xv:dsubw'), because ngspice scales the 0.1 V junction potential of its well diode to zero. qd_varactor is a copy that raises only that diode's area junction potential to 0.457 V, the value of its sidewall, and the area term carries under 1e-25 F. Its model card is renamed, because signoff reads an instance that names a kit model as a subcircuit call. The blk_varactor bench compares it with the kit's cell at 27 °C and gave the rows in the following table (whole run at commit f2a68d9, schematic).

| Row | Result | Limit |
|---|---|---|
| varactor_copy | 0% | 0.1% |
| varactor_copy_current | 0 nA | 0.01 nA |

### 2.2 Size and window

Each tank node is a half sine of peak A (about 1.0 V at tt) and rests at 0 V for the other half. A capacitance step at level v moves the frequency by a share that goes as √(1 − v²/A²). Weighted this way, the smooth C-V curve of the accumulation varactor (nx = 8, 8.9/0.8 µm) gives a gain that is nearly flat from 0.35 to 0.8 V without AC-coupled gates. The first cut's inversion-mode varactor inverts only near the crest, and its gain at mid window moved from 107 MHz/V at slow to 232 MHz/V at fast (vco bench, schematic of the first cut).

The window runs from 15/48 to 31/48 of vdd (0.375 to 0.775 V at 1.2 V), with vmid at 23/48. Its bottom stays above 0.35 V at every supply, and its top stays 0.2 V below the crest of the half sine, where the gain falls. Coarse steps of 20 to 32 MHz (27 fF, 16 µm switch) sit inside a window span of 45 to 60 MHz.

## 3. Measured figures

### 3.1 Rows

The oscillator rows gave the figures in the following table, each the worst of −40 and 125 °C (whole run at commit f2a68d9, schematic of the earlier core).

| Row | tt | slow | fast |
|---|---|---|---|
| range_low (GHz) | 4.691 | 4.607 | 4.775 |
| range_high (GHz) | 5.226 | 5.19 | 5.256 |
| band_overlap (MHz) | 29.55 | 21.7 | 39.14 |
| swing, lowest | 0.7823 | 0.7671 | 0.7864 |
| cgs_share | 0.3448 | 0.3365 | 0.3566 |
| oxide_stress (V) | 1.397 | 1.377 | 1.409 |
| osc_start (ns) | 116.5 | 167.6 | 82.85 |

All rows but cgs_share (section 9) are met.

### 3.2 Local gain at lock

The tuning bench steps vtune across the window in band 16 in six equal steps and refers each slope to 5 GHz by (5 GHz/f)³. The extremes are given in the following table (schematic of the earlier core, slow and fast at commit e406aec, tt at commit aa259ba).

| Corner | −40 °C (MHz/V) | 125 °C (MHz/V) |
|---|---|---|
| tt | 151.3 to 158.4 | 136.6 to 147.2 |
| slow | 145.0 to 158.0 | 134.0 to 140.6 |
| fast | 155.8 to 165.1 | 142.3 to 150.7 |

The local gain stays within 134 to 165 MHz/V, which gives a loop bandwidth of 1.25 to 1.51 MHz in quelldrift.loopdesign (ICP 100 µA, C3 1.5 pF) with icp_trim at its nominal code.

### 3.3 Load on vtune

The vco bench at band 16 and mid window put 898 fF on vtune at −40 °C and 817 fF at 125 °C (tt, commit e406aec, schematic of the earlier core), about 0.86 pF. The cap_cmim part of C3 in qd_filter was cut to 0.60 pF for it.

## 4. Start-up and phase order

Seeded starts from rest (schematic) came up in the order of the cell that started first, even 1 ps apart. A symmetric start held the unstable in-phase state for 25 ns. In the startup bench vg passes the 0.45 V that the cells need only after about 100 ns, when the seed has decayed. The order then follows numerical detail. The startup row reads only the magnitude of the lag, and qd_ctrl corrects the order through q_invert from the order flop's reading.

## 5. Benches

The tuning bench runs band codes 2 to 26, one beyond those that reach 4.82 to 5.12 GHz at any corner, at both window ends with fine code 8 and 40 fF on each tank node. Each code is held for 1.2 ns and read over its last 0.8 ns. The inner nodes of the cell that has just switched off are still charging through 50 kΩ, and a reading is up to about 10 MHz below the settled band. The shift is nearly equal at neighbouring codes, so it cancels in the overlaps and lowers f_high, the stricter side. The staircase keeps 2.5 ns levels read over 1.5 ns, because a 0.8 ns window moved its slopes by up to 6%.

The vco bench runs the core with qd_bias, the coils and 40 fF on each tank node at 4 ps steps. It sweeps every code at both window ends for swing_ratio (cell amplitude over π·vosc) and stress_v, ramps vtune in each band that brackets 5 GHz for the gain, and probes gip for cgs_ratio. A sweep point counts only when each half of its last 0.6 ns gives the same amplitude within 1% and the two cells agree within 5%. At 4 ps the trapezoidal rule reads the frequency about 5 MHz low against 2 ps at 4.8 GHz, nearly equally in every band.

The startup bench runs at 8 ps steps, and its start is the first cycle after which both cells hold 90% of their final amplitude in quadrature.

## 6. Design failures

- **Gate bias at threshold.** At vg = 0.45 V the oscillation decayed. Fix: vg near 0.7 V.
- **Swing 0.70 with 80 µm switches.** The on switch's drain rose to 0.24 V under the whole tank current. Fix: 168 µm.
- **Squegging at high bias.** At slow, 125 °C a replica at 80 to 100 µA/µm let the amplitude ring, jump to a second state or collapse. Fix: 60 to 70 µA/µm.
- **Varactor too large.** nx = 9 put band 16 at 4.73 GHz with up to 197 MHz/V. Fix: nx = 8 with smaller bank cells.
- **Bank too short.** 25 fF cells gave a bank of about 640 MHz, too little beside 240 MHz of corner spread and the 300 MHz of the range rows. Fix: 27 fF cells.

## 7. Bench failures

- **.ic on the tank nodes.** The coils short them at DC. Fix: a current source across each tank, released at t = 0 for I and a quarter period later for Q.
- **Breakpoints.** PWL edges and `stop when time` pauses stopped runs with 'Timestep too small'. Fix: tanh edges and pauses by point count.
- **Braces in B sources.** ngspice pastes {start+edge} without parentheses. Fix: parentheses around every brace.

## 8. Planted coil fault

The planted coil fault puts the top inductor's whole 5 GHz loss in series at DC. It first aborted the vco bench at a breakpoint, where two 0 V sources (the vtune ammeter and vss to ground) could not converge on their tiny currents. The bench now ties vss to ground through 1 mΩ, puts the ammeter in series with R3 and delays the sources of the idle sequence by 1 µs (commits 63231db and 678c270). The swing row refuses all six points, with the lowest swing given below (copy of commit 678c270 with the fault, schematic of the earlier core).

| Corner | −40 °C | 125 °C |
|---|---|---|
| tt | 0.6951 | 0.6042 |
| slow | 0.6615 | 0.5645 |
| fast | 0.7255 | 0.6365 |

## 9. Gate-node share and switch width

The cgs_share row holds the capacitance from the gate node of a switch (gip) to its source and ground (Cgs, with the receivers and wire on that node) to a fifth of the tank capacitance. The row stays pending because the vco bench's cgs_ratio still counts the whole node, Cgd included. With 168 µm switches the whole node reads 0.325 (slow, 125 °C) to 0.357 (fast, −40 °C) in the whole run at commit f2a68d9, about half of it Cgd. The attempts below were judged on the whole node.

### 9.1 Swing against width

The lowest swing at slow, 125 °C follows k/(1 + a/W), with k = 0.891 and a = 27.0 µm from the 168 µm and 92.4 µm runs. The swing row needs W ≥ 144 µm, while the whole node at fast, −40 °C stays under 0.20 only for W ≤ 92 µm. Resizing the tank does not help, because the gate share goes as W/C and the swing loss as C/W. Their product is 0.052 to 0.053 at all three widths, against the 0.038 that both rows need.

### 9.2 Attempt 1 on cgs_share

The three attempts gave the figures in the following table (vco bench, `signoff sim`, schematic of the earlier core, with the 168 µm core from the whole run at commit 06e370b).

| Figure | 168 µm | Attempt 1, 84 µm | Attempt 1, 92.4 µm | Attempt 2 | Attempt 3 |
|---|---|---|---|---|---|
| commit | 06e370b | ffd23ae | c5e9646 | 73547da | 0a39b61 |
| swing_ratio (lowest), slow, 125 °C | 0.767 | 0.676 | 0.689 | 0.687 | 0.710 |
| cgs_ratio, slow, 125 °C to fast, −40 °C | 0.326 to 0.357 | 0.165 to 0.183 | 0.182 to 0.199 | 0.185 to 0.201 | 0.186 to 0.203 |

Attempt 1 cut the switches to 84 µm and then to 92.4 µm, the widest that meets 0.20 at fast, −40 °C, with the fixed capacitor raised to 75 fF and 143 fF to hold the bands. cgs_ratio was met, but the swing at slow, 125 °C missed by 0.074 and 0.061. The 92.4 µm run at fast, −40 °C stopped in its gain run, and its column was read from the run's files, not signed off.

### 9.3 Attempt 2 on cgs_share

Attempt 2 kept 92.4 µm and doubled the vg mirror of qd_bias to 240 µA, which raised vg by about 0.14 V. The swing at slow, 125 °C did not move, while stress_v rose by 0.14 V. The likely cause, not traced in the waveforms, is that a higher bias keeps both switches of a cell on together around each zero crossing (Guha Roy et al., "350 mV, 5 GHz Class-D Enhanced Swing Differential and Quadrature VCOs in 65 nm CMOS", section II-A). At fast, −40 °C the amplitude rang for 8 ns and failed the settle check, and that column was also read from the run's files. The thick-oxide sg13_hv_nmos is several times worse per unit conductance and was not run.

### 9.4 Attempt 3 on cgs_share

Attempt 3 raised the gate swing instead, with 1:1.25 transformers on 92.4 µm and vg back at 60 µA/µm. The swing at slow, 125 °C gained 0.021 over attempt 1, and cgs_ratio missed by 0.003. In the two-mode equation of the reference (section II-C, Eq. (3)) the gate node counts n² times against the tank, which makes the protected share 1.56 × 0.186 = 0.29. Held to 0.20 in those terms the switch must narrow to 59 µm, where the fit of section 9.1 gives a swing near 0.61.

No width, gate bias or turns ratio tried meets both rows with sg13_lv_nmos. The core keeps its 168 µm switches, and the trials were reverted (commits 38b9559 and ebd9840).
