# qd_bias design notes

qd_bias makes the oscillator gate bias, the charge pump's reference current, the CML tail bias and the three vdd-ratiometric levels. It uses no bandgap. Every current is a copy of (15/48)·vdd over an rppd resistor, so ICP·R1 follows vdd only. vg comes from a diode-connected slice of the oscillator switch and follows its threshold.

## 1. Ports

The ports are listed below in the order of the subcircuit.

| Port | Direction | Description |
|---|---|---|
| bias_en | input | 1.2 V logic, high enables |
| vg | output | oscillator gate bias, gate load only, 4 pF on chip |
| iref | input (sink) | 20 µA into qd_bias, held by the pump's PMOS diode |
| vbn | output | gate of the CML tails, 20 µA per W=2 µm L=0.5 µm unit |
| vmid | output | (23/48)·vdd, 0.575 V at 1.2 V, preset level of vtune and centre of the window |
| vref_hi | output | (31/48)·vdd, 0.775 V at 1.2 V |
| vref_lo | output | (15/48)·vdd, 0.375 V at 1.2 V and 0.356 V at 1.14 V |
| vdd, vss | supply | 1.2 V ±5% |

## 2. Design

### 2.1 Current reference

A PMOS-input amplifier holds the top of an 18.3 kΩ rppd (xrref) at vref_lo. The amplifier drives a common-source NMOS (xmdrv) into a PMOS diode, and a 1:1 PMOS copy (xmref) feeds xrref, which closes the loop. A second NMOS on the amplifier output (xmsink) sinks iref from the pump. Both NMOS drains sit under PMOS diodes of equal W/L (W/L = 8), so they see the same Vds. Further PMOS copies feed the vbn unit and the vg replica.

A source follower onto the resistor was ruled out by hand analysis. Its gate would need vref_lo plus Vgs with body effect, about 0.8 V, which is above what a PMOS-input stage at 0.35 V can deliver (about 0.7 V at the tail). The common-source driver needs only about 0.47 V.

The amplifier tail is 4 µA from a 100 kΩ rppd, not from the mirror. The loop therefore has no zero-current state, and no start-up circuit is needed. Power-up with bias_en already high was run by hand at the slow corner, at 125 °C and −40 °C, and came up to the same currents as the bench.

The opened loop has about 40 dB of gain. An exploratory AC run outside the bench gave a crossover of 7 to 23 MHz and a phase margin of 68° (fast) to 81° (slow) with the 1 pF compensation capacitor.

### 2.2 Gate bias

The replica is one 2 µm finger at L = 0.13 µm carrying 120 µA (60 µA/µm, six copies of 20 µA), which puts vg at 0.717 V at typical, about 0.3 V above threshold. The oscillator needs this: with the first cut's replica (3 µm at 6.7 µA/µm, vg 0.50 V) the core does not sustain its swing (section 3). The oscillator's own benches found the working window between about 60 and 70 µA/µm on a full 8.4 µm finger, since a higher density lets the amplitude ring or settle in a second state. At 70 µA/µm the 2 µm replica gave 0.737 V at tt, 27 mV above the benches' 8.4 µm finger (0.71 V), so it runs at 60 µA/µm, which gives 0.717 V. Decoupling is 4 pF of cap_cmim.

### 2.3 Levels

vref_hi and vref_lo come from a ladder of 48 equal 2.08 kΩ units (100 kΩ, 12 µA), tapped at 15 and 31 units. The window is 0.375 to 0.775 V at 1.2 V, so its bottom stays at 0.356 V at 1.14 V and its top stays below the crest of the tank's half sine, where the varactor's gain falls (notes on the oscillator, section 2). A 20 µm PMOS switch at the top adds 0.1%. vmid has its own 7.8 kΩ divider of 25 over 23 units between a 20 µm PMOS switch and an always-on 6 µm NMOS of equal resistance, so vmid sits at 23/48 of vdd, the centre of the window. It must charge the discharged 60 pF filter through the preset gate, and its 2 kΩ source with 62 pF gives 124 ns before the gate's own resistance.

### 2.4 Disable

With bias_en low, the ladder and divider switches open, the amplifier tail opens, the amplifier output is pulled to vss and the mirror gate to vdd. vg and vbn are pulled to vss.

## 3. Design failures

The first cut failed in the ways listed below. Each was fixed as described.

| Failure | Cause | Fix |
|---|---|---|
| vref_lo 5.5 mV high (+1.6%) | One 10 kΩ ladder for all levels, with about 110 Ω in each end switch | Thresholds moved to a 100 kΩ ladder, where the switch is 0.1% |
| vg and iref settled only with vmid, in about 1 µs | The 60 pF preset load on the shared ladder also pulled vref_lo | vmid on its own divider |
| iref 19.58 µA at typical (−2.1%) | xmref runs at about 0.25 V more Vds than the diode it copies | xrref shortened from 17.5 kΩ to 17.1 kΩ (18.3 kΩ since the window moved to 15/48 of vdd) |
| vmid settling 1122 ns at slow | 10 kΩ divider with 5 kΩ halves | Divider cut to 8 kΩ |
| The oscillator does not sustain on vg = 0.50 V | A replica near threshold gives the switches too little drive for the whole tank current they carry | Replica at 60 µA/µm on a 2 µm finger, vg 0.717 V at typical |

## 4. Measured figures

These figures are from the blk_bias testbench on the schematic. The testbench loads iref with a W=4 µm L=0.5 µm PMOS diode, vg with 2 pF and two 100 µm switches, vbn with one tail unit at 0.4 V drain, and vmid with an NMOS 4 µm and PMOS 8 µm transmission gate into 60 pF that starts discharged. icp_r1_norm is iref·R1/vdd over 20 µA·13 kΩ/1.2 V, with R1 a 13 kΩ rppd of the same width measured at the same corner. Settling is to 1% of the final value, counted from the bias_en edge. Supply power includes the 20 µA iref branch.

| Figure | tt | slow | fast | tt, −40 °C | tt, 125 °C |
|---|---|---|---|---|---|
| vg_v | 0.717 | 0.717 | 0.709 | 0.744 | 0.681 |
| switch_gm_us_per_um | 414.9 | 314.7 | 500.1 | 446.6 | 351.9 |
| iref_ua | 20.00 | 16.99 | 23.43 | 20.14 | 19.63 |
| icp_r1_norm | 1.000 | 1.003 | 0.995 | 0.998 | 1.001 |
| vbn_v | 0.457 | 0.463 | 0.440 | 0.475 | 0.429 |
| tail_ua | 19.73 | 16.66 | 23.46 | 19.67 | 19.65 |
| vmid_v | 0.600 | 0.571 | 0.632 | 0.600 | 0.601 |
| vref_hi_v | 0.849 | 0.807 | 0.892 | 0.849 | 0.849 |
| vref_lo_v | 0.350 | 0.332 | 0.367 | 0.350 | 0.350 |
| vg_settle_ns | 147 | 196 | 111 | 147 | 150 |
| vmid_settle_ns | 780 | 966 | 635 | 847 | 745 |
| power_uw | 438 | 351 | 542 | 441 | 430 |
| power_off_nw | 8.8 | 84 | 5.5 | 2.8 | 302 |

## 5. Crossings and open points

The same testbench was run at two crossings of the corner settings, with the first cut's replica (vg near 0.5 V). These figures are also from the schematic, and the vg rows have not been run again since the replica changed.

| Figure | slow, −40 °C | fast, 125 °C, vdd 1.14 V |
|---|---|---|
| vg_v | 0.583 | 0.393 |
| switch_gm_us_per_um | 100.0 | 99.0 |
| iref_ua | 17.45 | 20.69 |
| icp_r1_norm | 1.001 | 1.000 |
| vbn_v | 0.513 | 0.386 |
| vg_settle_ns | 386 | 228 |
| vmid_settle_ns | 1573 | 659 |
| power_uw | 265 | 315 |

At slow and −40 °C, vmid settling misses 1 µs. vmid itself is within 1% by 1.5 µs, but the transmission gate has only about 0.57 V of gate drive at mid-rail against a high threshold, and it still drops 16 mV at 1.5 µs. The pump's preset gate must be sized for this crossing, or the sequencer must allow about 2 µs of preset. The testbench gate size is an assumption, not the pump's own.
