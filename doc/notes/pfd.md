# qd_pfd design notes

qd_pfd receives the reference, divides it by 2 for the logic (clk_ctrl) and compares it with fdiv in a tri-state phase-frequency detector. Each input passes through a pair of inverters with the same sizes, so that both flops see equal edges. The two flops are dynamic single-phase flops with D tied high and a weak keeper on the output node, reset by the NOR of their output nodes through two inverters. Each flop drives a complementary pair (up/upb, dn/dnb) through two balanced paths, an inverter pair for the inverted output and a transmission gate and inverter for the true output, with a weak cross-coupled pair between the outputs. The divider is a static transmission-gate master-slave flop with its inverted output fed back.

## 1. Hand analysis

The sizes start from two measurements at tt, 1.2 V. An sg13_lv_nmos at L = 0.13 µm carries 400 µA per µm at VGS = VDS = 1.2 V, and an sg13_lv_pmos carries 211 µA per µm. A chain of minimum inverters (0.3/0.6 µm) loaded by its next stage takes 26 ps a stage at L = 0.13 µm and 54 ps at L = 0.26 µm.

| Choice | Reason |
|---|---|
| Wp = 2 Wn in every inverter | PMOS current is about half the NMOS current, so the threshold sits near vdd/2 (0.618 V at tt, 0.585 V at slow, 0.655 V at fast, from a DC sweep of the receiver) |
| receiver 1/2 µm, then two 0.5/1 µm branches | input load of about 5 fF, which the 50 Ω source charges in well under 1 ps |
| dummy branch on the fdiv receiver | gives the fdiv first stage the load that the divider branch puts on the reference first stage |
| flop stacks of two 1 µm devices | act as a 0.5 µm device on the 13 fF of the output node, about 45 ps from clock to output node |
| pull-up of the output node 2 µm | ends the pulse in about 40 ps after rst |
| keeper 0.15/0.5 µm | carries under a tenth of the stack current, so the stack and the reset pull-up overpower it at every corner |
| NOR and two inverters in the reset | 46 + 45 + 47 ps, so 137 ps from the later output node to rst |
| output drivers 1/2 µm | 5 fF of pump gate, 3 fF of wire and 4 fF of own drain in about 20 ps |
| transmission gate 0.3/0.6 µm, cross-coupled pair 0.2/0.4 µm | equal delay with the inverter path, see section 2 |
| divider at minimum size | 78 MHz leaves a wide margin, and the latches have no ratioed fight |

The minimum pulse is the reset delay (137 ps) plus rst to the output node rising (68 ps), since the output path delays of the rising and falling edges nearly cancel. That gives about 205 ps at tt, and 210 ps was measured. Power is mostly switched capacitance, about 250 fF at 156.25 MHz and 1.2 V, or about 56 µW.

## 2. Design failures

The following faults were met during design, each with its cause and fix.

| Fault | Cause | Fix |
|---|---|---|
| With fdiv 1 ns late, dn pulses of 5.8 ns and up pulses of 390 ps | The operating point landed on the metastable middle of the reset loop (output nodes at 0.57 V). It took about 1 ns to resolve and swallowed the first reference edge. At equal input frequencies the detector then keeps reading the 1 ns lag as a 5.4 ns lead. | The testbench clears both flops with .ic on yu and yd. A loop deck that needs a known first comparison must do the same. |
| Minimum pulse 390 ps | The first reset chain had four inverters after the NOR, two of them at L = 0.26 µm, for 250 ps from the later output node to rst. | NOR and two minimum inverters, 137 ps. |
| 12 ps between up and upb crossings | A transmission gate as large as the 0.5/1 µm inverter of the upb path ran ahead of it, and the 0.3/0.6 µm cross-coupled pair also slowed both drivers. | Transmission gate 0.3/0.6 µm, cross-coupled pair 0.2/0.4 µm, for under 1 ps at tt. |

## 3. Measured figures

The block testbench blk_pfd drives ref_in through 50 Ω with 100 ps edges and fdiv through 200 Ω with 50 ps edges, both at 156.25 MHz. Each output is loaded with 5 fF for the pump switch gate, clk_ctrl with 20 fF and fdiv with 5 fF for the logic. Four copies of the detector run in one transient with fdiv 1 ns late, 1 ns early, in phase, and in phase with the reference's 100 ps edges. The table below gives the schematic figures of blk_pfd at each corner.

| Figure | tt | slow | fast | unit |
|---|---|---|---|---|
| late_up_ps (fdiv late) | 1185.3 | 1264.0 | 1130.2 | ps |
| late_dn_ps | 198.6 | 276.5 | 139.9 | ps |
| early_up_ps (fdiv early) | 205.9 | 287.8 | 145.4 | ps |
| early_dn_ps | 1230.1 | 1315.3 | 1164.5 | ps |
| phase_up_ps (in phase) | 210.0 | 294.3 | 148.9 | ps |
| phase_dn_ps | 228.3 | 313.4 | 163.2 | ps |
| min_pulse_ps | 210.0 | 294.3 | 148.9 | ps |
| skew_ps (dn delay less up delay, in phase) | −18.2 | −18.3 | −14.7 | ps |
| path_skew_ps (same, equal input edges) | 2.6 | 3.5 | 2.6 | ps |
| pair_skew_ps (worst complement crossing) | 0.9 | 3.2 | 0.8 | ps |
| clk_ctrl_mhz | 78.125 | 78.125 | 78.125 | MHz |
| power_uw (one detector, in phase) | 50.2 | 44.3 | 57.0 | µW |

The skew in phase comes from the inputs and not from the detector. The first receiver stage switches later on the reference's 100 ps edge than on fdiv's 50 ps edge, so dn starts about 18 ps ahead of up. With equal edges the two paths differ by 3.7 ps at most in every run below. Because both flops are cleared by the same rst, the loop settles where the two pulses are equal, and the 18 ps only shifts the static phase of the loop. The power is a tenth of the 0.5 mW budget.

Two crossings of the corners were also run with blk_pfd. These are schematic figures as well.

| Figure | slow at −40 °C | fast at 125 °C and 1.14 V | unit |
|---|---|---|---|
| min_pulse_ps | 287.0 | 185.9 | ps |
| skew_ps | −22.1 | −14.5 | ps |
| path_skew_ps | 3.7 | 3.0 | ps |
| pair_skew_ps | 5.4 | 2.1 | ps |
| clk_ctrl_mhz | 78.125 | 78.125 | MHz |
| power_uw | 44.1 | 47.6 | µW |

The testbench steps at most 10 ps. At tt a run at 2 ps gave every figure within 1.1 ps of it.

## 4. Open points

The keeper holds yu and yd when the other input stops, but a flop whose own clock stops high leaves its precharge node floating low after a reset, and leakage could then fire it again. No testbench covers an input that stops high.
