# Control logic layout

qd_ctrl is taken from rtl/ to a routed block of SG13G2 standard cells by the stock OpenROAD-flow-scripts flow (ORFS) on its ihp-sg13g2 platform. `flow/run` runs the flow with flow/config.mk in the bench's folder (build/flow when started by hand), runs the routed netlist in lock in Icarus and then writes the typical power reports. The behavioural clock gate of rtl/ is replaced in the flow by flow/qd_clock_gate.v, the kit's sg13g2_lgcp_1. The sign-off bench flow runs the script and reads every figure from the flow's own reports.

## 1. Block

The block as it stands is given in the next table (`signoff sim signoff/quelldrift.toml flow` on the work tree of the commit that gated the clocks, 4 cores).

| Figure | Value |
|---|---|
| Standard cells, fill cells left out | 1873 (278 flops, 6 clock gates) |
| Cell area | 28,896 µm² |
| Block | 258.6 × 258.6 µm (66,848 µm²), core 48,934 µm² |
| Utilisation of the core | 59.1% |
| Setup slack, slow and fast corner | 1.0063 and 1.3651 ns |
| Hold slack, slow and fast corner | 0.1668 and 0.0302 ns |
| Router DRC violations | 0 |
| Antenna violations | 0 |
| Power at typical, lock run activity | 877.7 µW |
| Power at typical, default activity | 2539.7 µW |
| Run time | 3 min 4 s on 4 cores |

Slack covers setup, recovery and the bounded crossings (setup), and hold and removal (hold). The worst setup slack is that of the Gray count against its 1.6 ns bound (section 3). The worst path of clk_ctrl has 7.45 ns of slack and that of fdiv 3.22 ns. reg_wdata[7:5] drive nothing, because no register is wider than 5 bits.

## 2. Flow

The settings that differ from the platform's defaults are listed in the next table.

| Setting | Value |
|---|---|
| Reader | slang (SYNTH_HDL_FRONTEND), as in `make synth` |
| Corners | slow (sg13g2_stdcell 1.08 V, 125 °C) and fast (1.32 V, −40 °C), both repaired and reported |
| Derate and uncertainty | 0.95 early and 1.05 late on cells and nets, 0.2 ns setup and 0.05 ns hold |
| Floorplan | CORE_UTILIZATION 55, PLACE_DENSITY 0.60 |
| Tracks | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, global routing capacity reduced by 0.3 on Metal2 to Metal5 |
| Clock tree | clusters of 8, buffers every 100 µm, sg13g2_buf_2 only |
| Timing repair | after the tree, once the SDC has been read again on it (SKIP_CTS_REPAIR_TIMING, cts_repair.tcl), hold margin 0.05 ns |
| Fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |
| Seed and threads | OR_SEED 1, NUM_CORES from the environment, 4 by default |

Port delays count from the mean clock arrival at the registers (the signoff tool's at_mean_arrival), so the SDC is read again once the tree is built. Register inputs and every output but the constant trim0 and trim1 get 3.2 ns (a quarter period) at most and 0 at least, with a sg13g2_buf_4 driver and a 10 fF load. The final step also writes 6_corners.rpt, the worst slack of each path group at each corner (report_checks -scenes).

## 3. Crossings

Every crossing keeps a bound on its data delay alone (set_max_delay -ignore_clock_latency), and its hold check is dropped, as the next table gives. A check of the routed block found no other path between the two clocks.

| Path | Bound | Why it is safe |
|---|---|---|
| Gray count (fdiv falling) to the clk_ctrl synchroniser | 1.6 ns | one bit changes per count, and the bound leaves the rest of the half fdiv period to the insertion delays |
| heartbeat to the watchdog | 6.4 ns | two flops and an edge detector on fdiv, against a 64-cycle count |
| ref_lost to its clk_ctrl synchroniser, and to lock and lol | 6.4 ns | a level held for eight clk_ctrl cycles, and gates without a clock |
| order, vt_hi, vt_lo | 6.4 ns | analog levels, each through a two-flop synchroniser |
| rst_n | 6.4 ns | asserts at once, released by a synchroniser in each domain |

## 4. Power

Power is reported on the final database with its extracted parasitics and the typical Liberty (1.2 V, 25 °C), twice. The report that the power row takes (6_power_typ.rpt) uses the switching activity of the lock run: flow/lock_tb.sv runs the routed netlist in Icarus, with cell models that Yosys writes from the typical Liberty and the flow's own model of sg13g2_lgcp_1, whose Liberty entry is a state table. fdiv runs at 156.25 MHz and clk_ctrl at half of it, rising 0.3 ns after every other fdiv edge, with order, vt_hi and vt_lo low and the register port idle. The run starts from reset, searches, locks (29.1 µs after reset) and dumps 1024 clk_ctrl cycles in lock, whose activity read_vcd puts on every pin of the block. The second report (6_power_typ_default.rpt) uses OpenSTA's default guess, inputs toggling 0.1 times per fdiv cycle at a duty of 0.5 and the flops and gates taking the activity propagated from these. Each report names its activity on its first line. The flow bench writes the first report's total and activity to qd_ctrl_power.toml, which `make flow` copies into flow/ for the loop bench. `make test` runs the flow in build/flow before the sign-off (`make routed`), and the sign-off's rebuilt check holds the committed copy equal to that one.

The figures before and after the clocks were gated are given in the next table. The block before the gating is the routed block of commit bb146a1 (`make flow`), taken through the lock run and power.tcl of the gating commit by hand. The block after it is the one of section 1.

| Block | Lock run activity | Default activity | Macro with the transistor loop's 33.69 mW, lock run |
|---|---|---|---|
| before, 303 flops, clock tree of sg13g2_buf_8 | 2383 µW | 2899 µW | 36.08 mW |
| gated, 278 flops, clock tree of sg13g2_buf_2 | 877.7 µW | 2539.7 µW | 34.57 mW |

In the lock run the gated block takes 625 µW in its flops and clock gates, 216 µW in its clock tree and 37 µW in its other gates. The default guess credits the gating with little, because it gives each enable the propagated duty of flops taken as toggling at random, which is near 1 for the wide enables here.

## 5. Failures met

The failures below were met while the flow was set up and while its power was cut.

| Failure | Cause | Fix |
|---|---|---|
| `report_worst_slack -corner` stopped with STA-0562 | this OpenROAD's timer has scenes, and the command has no corner option | 6_corners.rpt holds report_checks -scenes CORNER -format slack_only for each corner and check |
| check_setup listed order, vt_hi, vt_lo and rst_n without input delay, and three synchroniser inputs as unconstrained, although set_max_delay named them | the ports had no clock, so the timer did not count their paths as constrained | the level inputs get a zero input delay on clk_ctrl, which only gives the bounds a start |
| 3231 µW at typical, 1029 µW of it in the clock tree | the tree builder drove every cluster of eight flops with sg13g2_buf_16 (first run by hand, CORE_UTILIZATION 40, 88,248 µm² block) | CTS_BUF_LIST of sg13g2_buf_4 and sg13g2_buf_8, and CORE_UTILIZATION 55, changed together: 2899 µW and a 66,817 µm² block |
| A clean route leaves 5_route_drc.rpt and drt_antennas.log empty | the router and the antenna check write only violations | the bench counts from the router's metrics (5_2_route.json) and fails when the DRC report lists another number |
| The power row, once it counted qd_ctrl, read 36.59 mW at tt against 36 (the transistor loop 33.69 mW, qd_ctrl 2.90 mW at the default activity) | every flop took every clock edge, 1.72 mW in the flops and 0.70 mW in a tree of sg13g2_buf_8 | clock gates on six groups of flops (notes on the control logic, section 1), one Gray register in place of a binary count, a Gray register and a copy, and a tree of sg13g2_buf_2; the row takes the lock run's activity, 877.7 µW |
| The first gated block had no gating cell and its power fell only by the Gray counter's share | the platform's OPENROAD_CLKGATE passes the clock straight through unless OPENROAD_CLKGATE is defined | flow/qd_clock_gate.v instantiates sg13g2_lgcp_1 itself |
