# Control logic layout

qd_ctrl is taken from rtl/ to a routed block of SG13G2 standard cells by the stock OpenROAD-flow-scripts flow (ORFS) on its ihp-sg13g2 platform. `flow/run` runs the flow with flow/config.mk in the bench's folder (build/flow when started by hand), then writes the typical power report. The sign-off bench flow runs the script and reads every figure from the flow's own reports.

## 1. Block

The block as it stands is given in the next table (`signoff sim signoff/quelldrift.toml flow --corner tt` on 2026-12-22, work tree at commit 6cb0de0 with the flow files added, 4 cores). Runs of `flow/run` by hand on 4 and on 2 cores gave the same figures.

| Figure | Value |
|---|---|
| Standard cells, fill cells left out | 1757 (303 flops) |
| Cell area | 29,459 µm² |
| Block | 258.5 × 258.5 µm (66,817 µm²), core 48,934 µm² |
| Utilisation of the core | 60.2% |
| Setup slack, slow and fast corner | 1.1375 and 1.4128 ns |
| Hold slack, slow and fast corner | 0.1991 and 0.0568 ns |
| Router DRC violations | 0 |
| Antenna violations | 0 |
| Power at typical | 2899 µW |
| Run time | 2 min 24 s on 4 cores, 2 min 56 s on 2 cores |

Slack covers setup, recovery and the bounded crossings (setup), and hold and removal (hold). The worst setup slack is that of the Gray copy against its 1.6 ns bound (section 3). The worst path of clk_ctrl, a register write from reg_wdata, has 7.52 ns of slack and that of fdiv, the half-cycle path to the Gray copy, 2.47 ns. The router reached zero violations in its fifth iteration. reg_wdata[7:5] drive nothing, because no register is wider than 5 bits.

## 2. Flow

The settings that differ from the platform's defaults are listed in the next table.

| Setting | Value |
|---|---|
| Reader | slang (SYNTH_HDL_FRONTEND), as in `make synth` |
| Corners | slow (sg13g2_stdcell 1.08 V, 125 °C) and fast (1.32 V, −40 °C), both repaired and reported |
| Derate and uncertainty | 0.95 early and 1.05 late on cells and nets, 0.2 ns setup and 0.05 ns hold |
| Floorplan | CORE_UTILIZATION 55, PLACE_DENSITY 0.60 |
| Tracks | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, global routing capacity reduced by 0.3 on Metal2 to Metal5 |
| Clock tree | clusters of 8, buffers every 100 µm, sg13g2_buf_4 and sg13g2_buf_8 only |
| Timing repair | after the tree, once the SDC has been read again on it (SKIP_CTS_REPAIR_TIMING, cts_repair.tcl), hold margin 0.05 ns |
| Fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |
| Seed and threads | OR_SEED 1, NUM_CORES from the environment, 4 by default |

Port delays count from the mean clock arrival at the registers (the signoff tool's at_mean_arrival), so the SDC is read again once the tree is built. Register inputs and every output but the constant trim0 and trim1 get 3.2 ns (a quarter period) at most and 0 at least, with a sg13g2_buf_4 driver and a 10 fF load. The final step also writes 6_corners.rpt, the worst slack of each path group at each corner (report_checks -scenes).

## 3. Crossings

Every crossing keeps a bound on its data delay alone (set_max_delay -ignore_clock_latency), and its hold check is dropped, as the next table gives. A check of the routed block found no other path between the two clocks.

| Path | Bound | Why it is safe |
|---|---|---|
| Gray copy (fdiv falling) to the clk_ctrl synchroniser | 1.6 ns | one bit changes per count, and the bound leaves the rest of the half fdiv period to the insertion delays |
| heartbeat to the watchdog | 6.4 ns | two flops and an edge detector on fdiv, against a 64-cycle count |
| ref_lost to its clk_ctrl synchroniser, and to lock and lol | 6.4 ns | a level held for eight clk_ctrl cycles, and gates without a clock |
| order, vt_hi, vt_lo | 6.4 ns | analog levels, each through a two-flop synchroniser |
| rst_n | 6.4 ns | asserts at once, released by a synchroniser in each domain |

## 4. Power

Power is reported on the final database with its extracted parasitics and the typical Liberty (1.2 V, 25 °C). Inputs toggle 0.1 times per cycle of fdiv with a duty of 0.5 (OpenSTA's default, set in power.tcl), both clocks toggle every cycle, and the flops and gates take the activity propagated from these. Of the 2899 µW, the flops take 1724 µW, the clock tree 698 µW and the other gates 477 µW. On the same database, power.tcl gave 2150 µW with the inputs held still (the clocks alone) and 3055 µW with 0.2 toggles per cycle, so most of the figure is the running clocks.

## 5. Failures met

The failures below were met while the flow was set up.

| Failure | Cause | Fix |
|---|---|---|
| `report_worst_slack -corner` stopped with STA-0562 | this OpenROAD's timer has scenes, and the command has no corner option | 6_corners.rpt holds report_checks -scenes CORNER -format slack_only for each corner and check |
| check_setup listed order, vt_hi, vt_lo and rst_n without input delay, and three synchroniser inputs as unconstrained, although set_max_delay named them | the ports had no clock, so the timer did not count their paths as constrained | the level inputs get a zero input delay on clk_ctrl, which only gives the bounds a start |
| 3231 µW at typical, 1029 µW of it in the clock tree | the tree builder drove every cluster of eight flops with sg13g2_buf_16 (first run by hand, CORE_UTILIZATION 40, 88,248 µm² block) | CTS_BUF_LIST of sg13g2_buf_4 and sg13g2_buf_8, and CORE_UTILIZATION 55, changed together: 2899 µW and a 66,817 µm² block |
| A clean route leaves 5_route_drc.rpt and drt_antennas.log empty | the router and the antenna check write only violations | the bench counts from the router's metrics (5_2_route.json) and fails when the DRC report lists another number |
