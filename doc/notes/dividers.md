# Feedback dividers

The feedback path divides the 5 GHz clk0/clk180 pair by 32 in two blocks. qd_div2 is a CML master-slave divide-by-2 with a CMOS output at 2.5 GHz, and qd_div16 is a chain of four TSPC toggle stages that ends in fdiv at 156.25 MHz. All figures in this note are schematic.

## 1. Design

### 1.1 qd_div2

Each latch is a sense pair and a cross-coupled pair on rppd loads, steered by a clock switch pair on a tail of 25 vbn units (500 µA). The master tracks while clk0 is high and the slave while clk180 is high. The slave output is crossed back into the master, so each latch toggles once per clock period. The clocks are full CMOS levels, so the clock pairs work as switches and the tail sets the current.

clk90 and clk270 carry four dummy switches whose channels sit on the two tail nodes. A clock pin of either pair therefore drives the same gate area at the same bias, and the charge of clk90 and clk270 cancels on each tail.

The CML to CMOS converter is an NMOS pair on the slave outputs with a PMOS mirror load and a tail of 8 units (160 µA). Its output swings from about 0.3 V to vdd and drives an inverter with its threshold raised to 0.65 V, then an output inverter into the qd_div16 clock input. Both slave outputs see one converter gate each.

### 1.2 qd_div16

Each stage is a positive-edge TSPC flip-flop (p-latch, precharged n-stage, n-latch) whose inverting third stage feeds its own input, followed by an inverter that keeps the next stage off the dynamic node. A two-inverter buffer drives fdiv. There is no reset and no static state, so the chain needs a running clock and settles within one fdiv period from any state.

## 2. Hand analysis

Thin-oxide NMOS at L = 0.13 µm has a threshold near 0.5 V. A 3 µm device carries 260 µA at VGS = 0.8 V and VDS = 0.3 V, and the PMOS carries about 0.45 of the NMOS current for the same width. These two facts set every size below.

The latch stack must fit in 1.14 V at slow. The load drop is 0.5 V at tt (1 kΩ at 500 µA), so the low output is 0.7 V. The sense device (12 µm) needs about 0.6 V of VGS at half the tail current, so its source is near 0.35 V. The clock switch (6 µm) drops about 0.15 V in triode, which leaves about 0.19 V across the tail. That is a little under the tail's saturation voltage (0.24 V in the operating point), and at slow and 125 °C each tail carries 412 µA.

The latch gain is gm·R of each pair at half the tail current. In an ngspice operating point with qd_bias, clk0 high and the latches balanced, at slow and 125 °C the loads read 1.11 kΩ, and the 12 µm pairs have gm = 2.0 mS at 206 µA, a gain of 2.2 in both the track and the hold phase. At tt the same figures are 0.99 kΩ, 2.6 mS at 255 µA and a gain of 2.6.

The wider pairs raise the load of each latch output from about 30 fF to about 45 fF, estimated from the gate areas, a time constant of about 45 ps with 1 kΩ against a half period of 93 ps at 5.4 GHz.

The converter mirror PMOS is 6 µm wide, so that its diode sits near 0.5 V at 160 µA and leaves room above the pair's tail. The output inverter (1 µm and 2 µm) drives the first TSPC clock input of about 8 fF with its wire.

The TSPC devices are 1 µm (0.5 µm for the single pull-downs). A half period at 2.7 GHz is 185 ps, against about 20 ps to move a node of 3 fF through a stack of two 1 µm NMOS.

Power at tt was estimated at 1.4 mW for qd_div2 (1.16 mA of tail current plus the CMOS stages) and near 0.1 mW for qd_div16.

## 3. Design failures

The first cut of qd_div2 used 3 µm devices at 400 µA with 1 kΩ loads. The short-channel threshold put the tail node at 0.13 V and the swing at 0.31 V instead of 0.4 V. A second cut at 300 µA with 1.15 kΩ and wider devices swung only 0.21 V, because neither pair steered fully, and an output edge took 90 ps of the 100 ps half period. The pairs were widened again and the load cut to 800 Ω at 500 µA.

The third cut (800 Ω loads, 8 µm sense pairs, 6 µm cross-coupled pairs) did not divide on the slice clocks at slow in the outbuf bench at either temperature. Its master outputs moved together at the clock rate (0.92 to 1.07 V) and its output stayed at 0 V. At slow and 125 °C the slice clocks are close to sine waves (44 ps from 20 to 80 %, 0.06 to 0.99 of vdd, duty cycle 53.4 %), and qd_bias gives each tail 412 µA instead of 500 µA. The operating point there (schematic, clk0 high, latches balanced) gave a hold gain of 1.35 (gm 1.52 mS at 200 µA against 888 Ω) and a track gain of 1.54. In an ngspice run of the divider alone with qd_bias and the recorded slice waveform (schematic), the difference of the master outputs grew by only 1.57 a clock cycle from the balanced start, so the divider took 4 ns to divide. In the outbuf bench the slices give a running clock only from about 2.4 ns, before which clk0 and clk180 sit high together and then low together, and the latches lose their state. The divider then did not start before the run ended at 6.6 ns. The loads were lengthened to 1 kΩ and both pairs widened to 12 µm, which gives the gains of section 2 and a growth of 4.6 a cycle in the same kind of run, at the same power within 3 %. The first testbench, with an ideal 20 µA bias and 25 ps clock edges, had not shown this, so blk_div2 now takes its bias from qd_bias and its clocks from the recorded slice waveform (section 4.1).

The first converter coupled sp through 25 to 38 fF of cap_cmim into an inverter held at its threshold by a transmission gate. At threshold a 1 µm NMOS carries only about 20 µA, so the first stage slewed over 150 ps with a swing of 0.45 V at slow, and the coupling needed several ns to settle after start. It was replaced by the mirror-loaded pair of section 1.1.

The first testbench started all four clocks low, so the operating point had no latch current and the converter started far from its bias. The testbench now starts clk0 and clk270 high, as a running oscillator does.

With the dummy channels on vbn the dummy pins read 2.6 fF below the clock pins. On the tail nodes at equal width they read 0.8 fF low, and at 6.25 µm (4% wider) they matched within 0.2 fF at every corner on 25 ps edges. On the slices' own waveform they read up to 0.65 fF low, and they are now 6.4 µm (section 4.1).

qd_div16 was first written with its stage as a second subcircuit in the same file. signoff drops the listed cell from a testbench include but keeps the other subcircuit, and ngspice then warned of a redefinition. The chain is now written flat in one subcircuit.

## 4. Measured figures

### 4.1 qd_div2

The table below gives the runs of blk_div2 at commit 88c26d4 (`signoff sim signoff/quelldrift.toml blk_div2 --corner CORNER`, with `--at fclk=4.6e9` or `5.4e9` off nominal). The clocks are one period of clk0 recorded in the outbuf bench at slow and 125 °C, repeated and scaled to the corner's vdd and to fclk, through 100 Ω, and the tails take vbn from qd_bias. Every run divides by exactly 2 in every output period after the start. The start time is the first output edge after which every period holds two clock edges, counted from an operating point with both latches balanced. fout is read from crossings on a 1 ps grid, so its last digit carries the interpolation error, while the edge count is exact.

| Corner | fclk (GHz) | fout (GHz) | Duty (%) | Power (mW) | Start (ns) |
|---|---|---|---|---|---|
| tt | 5.0 | 2.500 | 55.2 | 1.48 | 0.86 |
| slow | 5.0 | 2.500 | 52.0 | 1.09 | 1.73 |
| fast | 5.0 | 2.500 | 56.1 | 1.90 | 0.80 |
| slow | 4.6 | 2.301 | 53.3 | 1.09 | 1.42 |
| slow | 5.4 | 2.700 | 48.6 | 1.10 | 1.62 |

The power at slow is lower than before because qd_bias gives less than 20 µA there and the tails sit just under saturation (section 2). The largest figure, 1.90 mW at fast, is within the 3.0 mW that the plan gives qd_div2 with its conversion.

The input capacitance of each clock pin is the charge that the pin takes over a rising edge, within a quarter period either side of the crossing, divided by the step. The table gives it at 5 GHz, with the dummies at 6.4 µm (commit 5855201, runs of 58 to 64 s).

| Corner | clk0 (fF) | clk90 (fF) | clk180 (fF) | clk270 (fF) |
|---|---|---|---|---|
| tt | 22.11 | 22.13 | 22.21 | 22.02 |
| slow | 21.05 | 21.23 | 21.15 | 21.22 |
| fast | 23.00 | 23.11 | 23.00 | 22.94 |

On the recorded clock waveform the dummies of 6.25 µm read 0.27 to 0.65 fF below the clock pins in the runs of the first table, against 0.2 fF on the 25 ps edges of the earlier testbench. At 6.4 µm they match within 0.18 fF at every corner. The other figures of those runs did not move beyond the last digit.

vbn drives the gates of 58 units (2 × 25 in the latch tails and 8 in the converter), about 58 µm² of gate. It carries no DC load.

### 4.2 qd_div16

The table below gives the runs of blk_div16 (`--at fin=2.3e9` or `2.7e9` off nominal). The input comes through 1 kΩ with 30 ps edges, and fdiv drives 10 fF. Every fdiv period after the start holds exactly 16 input edges, over 11 to 13 fdiv periods a run (176 to 208 input edges).

| Corner | fin (GHz) | fdiv (MHz) | Duty (%) | Power (mW) | Start (ns) |
|---|---|---|---|---|---|
| tt | 2.3 | 143.75 | 50.9 | 0.099 | 0.58 |
| tt | 2.5 | 156.25 | 51.0 | 0.107 | 7.03 |
| tt | 2.7 | 168.75 | 51.1 | 0.116 | 6.54 |
| slow | 2.3 | 143.75 | 51.3 | 0.087 | 0.76 |
| slow | 2.5 | 156.25 | 51.4 | 0.094 | 0.74 |
| slow | 2.7 | 168.75 | 51.5 | 0.102 | 0.73 |
| fast | 2.3 | 143.75 | 50.7 | 0.112 | 0.48 |
| fast | 2.5 | 156.25 | 50.7 | 0.122 | 0.47 |
| fast | 2.7 | 168.75 | 50.8 | 0.132 | 0.45 |

A start near 7 ns means that the first fdiv period after the operating point held 17 input edges, and every later one 16.

### 4.3 Crossed corners and margin

Both testbenches were also run at the crossings of the corners, and blk_div16 beyond the band. The table below lists those runs. The blk_div2 runs at slow and −40 °C use the same recorded clock, which has the 125 °C shape, because the slices give no full clock at slow and −40 °C. Each divided exactly in every period.

| Testbench | Run | Result |
|---|---|---|
| blk_div2 | slow at −40 °C, 5.0 GHz, commit 88c26d4 | duty 50.1%, 1.13 mW, start 0.91 ns |
| blk_div2 | fast at 125 °C and 1.14 V, 5.4 GHz, commit 88c26d4 | duty 58.6%, 1.44 mW, start 1.32 ns |
| blk_div16 | slow at −40 °C, 2.7 GHz | duty 51.5% |
| blk_div16 | fast at 125 °C and 1.14 V, 2.7 GHz | duty 51.0% |
| blk_div16 | slow, 4.0 GHz | duty 52.2% |

### 4.4 On the slice clocks

The outbuf bench runs qd_div2 on the four slices and the oscillator core, and its div2_count row needs a divider edge within 2.5 clock periods of 3 ns and then one every two clk0 rises to the end of the run at 6.6 ns. The table below gives its runs at commit 88c26d4 (`signoff sim signoff/quelldrift.toml outbuf --corner CORNER`, with `--at temp=T` for a single temperature) and its wall time, schematic.

| Corner | Temperature (°C) | div2_count | First divider edge (ns) | Wall time |
|---|---|---|---|---|
| tt | −40 | met | not read | 2 min 31 s |
| tt | 125 | met | not read | 2 min 29 s |
| fast | −40 | met | not read | 2 min 41 s |
| fast | 125 | met | not read | 2 min 29 s |
| slow | −40 | missed, no full clock from the slices | none | 3 min 33 s |
| slow | 125 | missed | 4.01 | 3 min 33 s |

The first divider edge was read from the run's tables only at slow, where both temperatures ran side by side in one call. At slow and 125 °C the divider divides by exactly 2 from 4.01 ns to the end of both runs, six output periods each. Before about 2.4 ns the slice outputs there are no clock (clk0 and clk180 sit high together from 1.0 to 1.6 ns and low together from 1.8 to 2.2 ns), so both latches lose their state, and from the balanced start the master difference grows by 5 to 9 a cycle from 0.03 mV to full swing in about 1.2 ns, and the converter follows 0.3 ns later. The row is therefore missed by about 0.5 ns of start, on the slices' late start, not on the division. The third cut of qd_div2 gave no edge at all in the same bench.

The outbuf bench now starts qd_div2 from a 50 mV split of its master (a 50 µA sink for the first 0.5 ns), loads it with qd_div16's input, and counts its division from 4 ns, so div2_count judges the division and not the start. On the differential slice it divides by exactly 2 at every corner and both temperatures, and at the corner crossings (notes on the output slice, sections 1.3 and 1.5, commit c30883c).


A loop bench run at slow (`signoff sim signoff/quelldrift.toml loop --corner slow`, commit 88c26d4, dummies still at 6.25 µm) found the first fdiv edge at 6.54 ns in its first-edge run, where the third cut gave none in 10 ns. Its fit and settling run took 11 min and the first-edge run 2 min. The transistor run of 72 ns then stopped at 10.5 ns when the command ended after 16 min 34 s with no output and no figure, so that run gave no lock result.
