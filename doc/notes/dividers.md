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

The latch stack must fit in 1.14 V at slow. The load drop is 0.4 V (800 Ω at 500 µA), so the low output is 0.74 V. The sense device (8 µm) needs about 0.8 V of VGS at the full tail current, so its source is near 0.34 V. The clock switch (6 µm, VGS near 0.95 V) drops 0.1 V in triode, which leaves about 0.2 V across the tail. The cross-coupled pair (6 µm) steers 500 µA with 0.3 V.

Each latch output carries about 30 fF (next sense gate, own cross-coupled gate, drains, load and wire). With 800 Ω that is a time constant of 24 ps against a half period of 93 ps at 5.4 GHz.

The converter mirror PMOS is 6 µm wide, so that its diode sits near 0.5 V at 160 µA and leaves room above the pair's tail. The output inverter (1 µm and 2 µm) drives the first TSPC clock input of about 8 fF with its wire.

The TSPC devices are 1 µm (0.5 µm for the single pull-downs). A half period at 2.7 GHz is 185 ps, against about 20 ps to move a node of 3 fF through a stack of two 1 µm NMOS.

Power at tt was estimated at 1.4 mW for qd_div2 (1.16 mA of tail current plus the CMOS stages) and near 0.1 mW for qd_div16.

## 3. Design failures

The first cut of qd_div2 used 3 µm devices at 400 µA with 1 kΩ loads. The short-channel threshold put the tail node at 0.13 V and the swing at 0.31 V instead of 0.4 V. A second cut at 300 µA with 1.15 kΩ and wider devices swung only 0.21 V, because neither pair steered fully, and an output edge took 90 ps of the 100 ps half period. The pairs were widened again and the load cut to 800 Ω at 500 µA.

The first converter coupled sp through 25 to 38 fF of cap_cmim into an inverter held at its threshold by a transmission gate. At threshold a 1 µm NMOS carries only about 20 µA, so the first stage slewed over 150 ps with a swing of 0.45 V at slow, and the coupling needed several ns to settle after start. It was replaced by the mirror-loaded pair of section 1.1.

The first testbench started all four clocks low, so the operating point had no latch current and the converter started far from its bias. The testbench now starts clk0 and clk270 high, as a running oscillator does.

With the dummy channels on vbn the dummy pins read 2.6 fF below the clock pins. On the tail nodes at equal width they read 0.8 fF low, and at 6.25 µm (4% wider) they match within 0.2 fF at every corner.

qd_div16 was first written with its stage as a second subcircuit in the same file. signoff drops the listed cell from a testbench include but keeps the other subcircuit, and ngspice then warned of a redefinition. The chain is now written flat in one subcircuit.

## 4. Measured figures

### 4.1 qd_div2

The table below gives the runs of blk_div2 (`signoff sim signoff/quelldrift.toml blk_div2 --corner CORNER`, with `--at fclk=4.6e9` or `5.4e9` off nominal). Every run divides by exactly 2 in every output period. The start time is the first output edge after which every period holds two clock edges, counted from an operating point with both latches balanced. fout is read from crossings on a 1 ps grid, so its last digit carries the interpolation error, while the edge count is exact.

| Corner | fclk (GHz) | fout (GHz) | Duty (%) | Power (mW) | Start (ns) |
|---|---|---|---|---|---|
| tt | 4.6 | 2.300 | 56.9 | 1.54 | 1.38 |
| tt | 5.0 | 2.500 | 57.2 | 1.54 | 1.34 |
| tt | 5.4 | 2.700 | 57.4 | 1.54 | 1.57 |
| slow | 4.6 | 2.300 | 53.6 | 1.28 | 2.32 |
| slow | 5.0 | 2.500 | 53.3 | 1.28 | 2.54 |
| slow | 5.4 | 2.700 | 52.8 | 1.28 | 2.38 |
| fast | 4.6 | 2.300 | 58.9 | 1.73 | 0.28 |
| fast | 5.0 | 2.500 | 59.6 | 1.73 | 0.27 |
| fast | 5.4 | 2.701 | 60.1 | 1.74 | 0.26 |

The input capacitance of each clock pin is the charge that the pin takes over a rising edge, through 100 Ω with 25 ps edges, divided by the step. The table gives it at 5 GHz from the same runs.

| Corner | clk0 (fF) | clk90 (fF) | clk180 (fF) | clk270 (fF) |
|---|---|---|---|---|
| tt | 21.56 | 21.54 | 21.48 | 21.41 |
| slow | 21.07 | 20.91 | 21.05 | 20.85 |
| fast | 22.09 | 22.19 | 22.00 | 22.07 |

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

Both testbenches were also run at the crossings of the corners and beyond the band. The table below lists those runs. Each divided exactly in every period.

| Testbench | Run | Result |
|---|---|---|
| blk_div2 | slow at −40 °C, 5.0 and 5.4 GHz | duty 52.4 and 52.1%, 1.35 mW |
| blk_div2 | fast at 125 °C and 1.14 V, 5.4 GHz | duty 61.0%, 1.45 mW, start 3.2 ns |
| blk_div2 | slow, 6.5 GHz | duty 46.3% |
| blk_div16 | slow at −40 °C, 2.7 GHz | duty 51.5% |
| blk_div16 | fast at 125 °C and 1.14 V, 2.7 GHz | duty 51.0% |
| blk_div16 | slow, 4.0 GHz | duty 52.2% |
