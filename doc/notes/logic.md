# Control logic

qd_ctrl is the control logic of quelldrift, written as synthesisable SystemVerilog in rtl/, one module a file. It runs on clk_ctrl (ref_in divided by 2, 78.125 MHz). The fdiv domain (156.25 MHz when locked) holds only the Gray counter of fdiv edges and the reference watchdog. rst_n asserts every flop asynchronously and is released through a two-flop synchroniser in each domain, so the logic leaves reset two clock edges after rst_n rises.

## 1. Units

The logic is built from the units in this table.

| Module | Domain | Function |
|---|---|---|
| qd_ctrl | both | top level, synchronisers, Gray to binary, registered thermometer outputs |
| qd_sequencer | clk_ctrl | start-up steps, phase order, mode changes |
| qd_band_search | clk_ctrl | binary search of the band code by counting fdiv |
| qd_lock_detect | clk_ctrl | lock, slip and lock timeout from 128-cycle windows |
| qd_tracker | clk_ctrl | fine code steps from vt_hi and vt_lo |
| qd_regs | clk_ctrl | mode, frozen codes, status and failure cause |
| qd_gray_counter | fdiv | 12-bit Gray count on the falling edge |
| qd_clock_gate | either | latch-based clock gate, the kit's sg13g2_lgcp_1 in the flow |
| qd_ref_watchdog | fdiv | flags a clk_ctrl that has stopped for 64 fdiv cycles |
| qd_sync, qd_reset_sync | either | two-flop synchronisers of data and reset |

The analog pins follow the top netlist (quelldrift top level). Band code B drives bandK high for K < 31 − B, and fine code F drives fineK high for K < 15 − F, so the frequency rises with either code. Both sets of lines are registered, so that a code step switches only the lines that change. icp_trim is held at its nominal code 01 (trim1 low, trim0 high).

Six groups of flops sit behind clock gates, because in lock almost none of them moves and the clock pins are most of the block's power (notes on the control logic layout, section 4). Each gate opens only on the cycles in which its group can change, so every flop takes exactly the values it would take on the free clock. The groups and their enables are the band search (searching, loading, or a done or fail pulse to clear), the thermometer lines (decoded code differs from the lines), the lock detector's window registers (loop open, reference lost, window end, or a slip or timeout pulse to clear), the sticky flags (start, slip, ref_lost, a failure cause or a register write), the tracker (loading, a pulse to clear, a count under way or the comparator outside the window) and the sequencer (all but a run-out timer in TRACK, HOLD or power-down with no restart). The writable registers stay on the free clock, because with them gated the lock case in Verilator did not lock in one of its two orders, while Icarus locked in both, and the cause was not traced.

## 2. Start-up sequence

Every start of the oscillator, from reset or out of power-down and in every mode, runs the steps of the next table in order. A write to the mode register, even of the same mode, returns the sequencer to its rest state, so a mode change always passes through the full start. Frozen bank skips only the band search. The ORDER_MUTE, ORDER_INVERT and ORDER_CHECK steps run only when the first read of the order flop gives 1.

| Step | State (code) | bias_en | buf_en | q_invert | preset | Wait in clk_ctrl cycles | Wait |
|---|---|---|---|---|---|---|---|
| rest | OFF (0) | 0 | 0 | 0 | 1 | 8, held in power-down | 0.10 µs |
| bias | BIAS (1) | 1 | 0 | 0 | 1 | 32 | 0.41 µs |
| oscillator start | OSCILLATOR (2) | 1 | 0 | 0 | 1 | 128 | 1.64 µs |
| order read | ORDER_READ (3) | 1 | 1 | 0 | 1 | 24 | 0.31 µs |
| outputs held low | ORDER_MUTE (4) | 1 | 0 | 0 | 1 | 8 | 0.10 µs |
| select inverted | ORDER_INVERT (5) | 1 | 0 | 1 | 1 | 8 | 0.10 µs |
| order check | ORDER_CHECK (6) | 1 | 1 | 1 | 1 | 24 | 0.31 µs |
| band search | SEARCH (7) | 1 | 1 | order_swapped | 1 | 1303, or 1564 when code 0 needs its count | 16.7 or 20.0 µs |
| loop closure | CLOSE (8) | 1 | 1 | order_swapped | 0 | 1 | 0.01 µs |
| lock wait | LOCK_WAIT (9) | 1 | 1 | order_swapped | 0 | until lock, cal_fail after 10 windows (1280) | up to 16.4 µs |
| tracking (track mode) | TRACK (10) | 1 | 1 | order_swapped | 0 | none | |
| hold (search, frozen bank) | HOLD (11) | 1 | 1 | order_swapped | 0 | none | |

Bias and oscillator start take 160 cycles (2.05 µs) against the oscillator's start-from-rest row (osc_start, at most 2000 ns). The 24 cycles of each order read cover the two-flop synchroniser on the order input with a wide margin, and the 8-cycle guards keep the outputs low on both sides of a change of q_invert. q_invert is a register that may change only on a cycle in which buf_en is already low and stays low, so a restart from a running state first drops buf_en and clears q_invert one cycle later.

The order flop sits after the Q polarity select, so it reads the corrected order. The sequencer clears q_invert before the first read, and a start that reads 1 sets q_invert and requires a 0 on the second read. A 1 on the second read sets bit 3 of fail_cause and so raises cal_fail, and the start goes on with q_invert set. order_swapped (status bit 3) gives the result of the last start.

## 3. Band search

The search runs with preset asserted, so vtune sits at vmid and the fine code at 8. It is a binary search from code 16 down to bit 0. Each step switches the trial code, waits 4 cycles, and counts fdiv edges over 256 clk_ctrl cycles (512 reference cycles), whose target is 512 counts because fdiv equals the reference at lock. One count is 1/512 of the frequency, 9.8 MHz at the oscillator. A trial that counts under 512 keeps its bit.

The last kept trial is the lower code around the target and the last cleared trial is the upper one, so both are counted during the search whenever at least one bit was kept and one cleared. Only a search that clears every bit needs one more count, of code 0. The search then ends on whichever of the two codes counted nearer 512, taking the lower code on a tie. A search that ends at code 0 or 31 raises cal_fail (fail_cause bit 0) when that code counts more than 3 counts (29 MHz) on the wrong side, which is more than the residual of any inner result (half a coarse step and one count). Within that margin the loop can lock from an end code as from any other.

Every step uses the full 512-cycle window. A window of N reference cycles cannot separate codes within 5 GHz/N of the target, 39 MHz for 128 cycles and 19.5 MHz for 256, which is one coarse step or half of one. A wrong early decision leaves a code counted on the short window at the edge of the final pair, which then needs a full recount, so the worst case grows by a step rather than shrinking.

## 4. Lock detection and watchdog

The Gray counter is a single 12-bit register that counts falling edges of fdiv. clk_ctrl samples it through a two-flop synchroniser, half a reference period away from the locked fdiv edge, so a locked loop reads the count without a sampling error. This relies on clk_ctrl rising shortly after a rising edge of ref_in, as the divider in qd_pfd does (its slave latches on the rising edge), and on the clock insertion delays of the two domains differing by well under the 3 ns between the two edges. Lock detection runs from loop closure in windows of 128 clk_ctrl cycles (256 reference cycles) whose target is 256. Lock is set after four consecutive windows of exactly 256. Any window off by one count or more clears lock and, if lock was set, sets lol. A loop that has not locked by the end of the tenth window after closure raises cal_fail (fail_cause bit 1).

The watchdog counts fdiv cycles since the last edge of a clk_ctrl heartbeat (a flop that toggles every clk_ctrl cycle). After 64 silent fdiv cycles (410 ns at 156.25 MHz) it sets ref_lost, which takes the lock output low and the lol output high through gates outside clk_ctrl, because a stopped reference also stops the clock of the lock register. ref_lost stays set until the heartbeat has toggled 8 times, so the clk_ctrl domain sees it through its synchroniser. It then sets lol, clears lock and restarts the windows, so lock returns only after four good windows. Register writes need the reference, and rst_n recovers from any state.

## 5. Tracker

In track mode, after lock, the tracker steps the fine code by one when vt_hi or vt_lo (each through a two-flop synchroniser) has held for 64 clk_ctrl cycles. vt_hi raises the fine code and vt_lo lowers it. A step asked for beyond code 0 or 15 raises cal_fail (fail_cause bit 2) and stops the tracker until the next start. Search mode and frozen bank hold their codes after lock.

## 6. Registers

The register port is synchronous to clk_ctrl. A write takes effect on the clk_ctrl edge at which reg_wr is high, and reg_rdata is registered, so it shows the register addressed on the previous cycle. Writes in the first two cycles after rst_n rises are ignored by the reset synchroniser. The registers are given in this table.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | mode | read, write | [1:0] mode: 0 power-down, 1 search, 2 track, 3 frozen bank; every write restarts the sequencer | 2 |
| 0x1 | band_set | read, write | [4:0] band code of frozen bank | 16 |
| 0x2 | fine_set | read, write | [3:0] fine code of frozen bank | 8 |
| 0x3 | status | read, bit 1 write-1-to-clear | [0] lock, [1] lol, [2] cal_fail, [3] order_swapped | 0 |
| 0x4 | band | read | [4:0] band code in use | 16 |
| 0x5 | fine | read | [3:0] fine code in use | 8 |
| 0x6 | state | read | [3:0] sequencer state (section 2) | 0 |
| 0x7 | fail_cause | read, write-1-to-clear | [0] search ended off an end code, [1] no lock in ten windows, [2] tracker at the end of the fine range, [3] order flop read 1 after correction | 0 |
| 0x8 | icp_trim | read | [1:0] icp_trim, fixed at 01 | 1 |
| 0x9 to 0xF | | read | 0 | 0 |

cal_fail is the OR of the fail_cause bits. lol is sticky. It is cleared by writing 1 to status bit 1, and both lol and fail_cause are cleared at every start (entry to BIAS). A flag raised in the same cycle as its clear stays set. band_set and fine_set are loaded when the oscillator starts, so new frozen codes take effect at the next write of the mode register.

## 7. Lock time

The lock time from the release of rst_n to the lock flag is counted in the next table for the worst case: an order correction, a search that needs the count of code 0, and a loop that settles within 8 µs, which leaves the fifth window after closure unsettled.

| Step | clk_ctrl cycles | Time |
|---|---|---|
| reset synchroniser and rest | 10 | 0.13 µs |
| bias and oscillator start | 160 | 2.05 µs |
| phase order with correction | 64 | 0.82 µs |
| band search, six counts | 1564 | 20.02 µs |
| loop closure | 1 | 0.01 µs |
| settling, five windows | 640 | 8.19 µs |
| lock detection, four windows | 512 | 6.55 µs |
| total | 2951 | 37.77 µs |

This holds the specification's 40 µs with 2.2 µs to spare. Without the order correction and with five counts the total is 2650 cycles (33.9 µs). A loop that needs between 8.2 and 9.8 µs to settle locks at the end of the tenth window (39.4 µs). One that settles later raises cal_fail at that point, so the timeout and the lock-time limit agree.

## 8. Clock domains and timing exceptions

The flow must know the paths in this table, which are not single-cycle paths of one clock.

| Path | Reason |
|---|---|
| Gray register (fdiv falling) to the clk_ctrl synchroniser | asynchronous, Gray coded, one bit changes at a time |
| heartbeat (clk_ctrl) to the watchdog synchroniser | asynchronous |
| ref_lost (fdiv) to the lock and lol outputs, and to the clk_ctrl synchroniser | asynchronous, output gates without a clock |
| order, vt_hi, vt_lo to their synchronisers | asynchronous analog inputs |
| rst_n to both reset synchronisers | asynchronous assertion |

## 9. Verification

Synthesis with Yosys (`make synth`, read_slang with -Wextra and -Wconversion, `synth -top qd_ctrl`, `check -assert`) gives 1535 generic cells, of which 278 are flops and 6 are the latches of the clock gates, with no warning. The pytest test tests/test_rtl.py runs it and fails on any warning line except ABC's note that the network handed to its scorr step is combinational, which Yosys prints for every design.

The sign-off bench logic runs the reset testbench in Icarus (benches/logic, because it is a bench of the sign-off configuration). The testbench drives rst_n low with clk_ctrl and fdiv running, releases it after 16 cycles, reads every register address, and counts every output bit of qd_ctrl that is x or z at any falling edge of clk_ctrl from the first cycle of reset to 400 cycles after release. The last run printed reset_unknowns = 0 (Icarus 13, no analog corner). With the reset of q_invert removed from a copy of the logic, it counts exactly one unknown bit, which pytest checks.

The directed cases in tests/cases/logic_tb.sv close the logic around a toy loop. The tank runs at 5 GHz plus an offset, plus 40 MHz a band code and 13.3 MHz a fine code from codes 16 and 8, plus 150 MHz/V from vtune at 0.6 V. After closure vtune relaxes with a 1.2 µs time constant towards the voltage that puts the tank at 5 GHz, clamped at 0.1 and 1.1 V, and fdiv follows the reference edges once vtune is within 2 mV of it. The window comparator trips at 0.35 and 0.85 V with 15 mV of hysteresis. The oscillator starts 1 µs after bias_en in a raw order chosen for each start, and the order flop gives the raw order XOR q_invert, held while buf_en is low. The toy has no phase dynamics, so it checks the sequences and flags, never the loop. Each case runs in pytest, and the cases are listed in the next table with what each one checks.

| Case | Checks |
|---|---|
| good_start | offset +13 MHz: lock within 40 µs of release, cal_fail low for 60 µs, vtune in the window, status reads lock only |
| start_sweep | the same at −20, −7, +6, +19, −585, +585, −610 and +650 MHz, which end on both codes of a pair and on codes 0 and 31 (code 0 by its extra count) |
| tank_high, tank_low | offset ±1020 MHz in track mode, 305 and 345 MHz beyond the reach of codes 0 and 31 with vtune at a rail: cal_fail within 60 µs, lock low, fail_cause bit 0 |
| tank_high_search | the same in search mode |
| end_code_margin | +690 and −650 MHz, 4 to 5 counts off at codes 0 and 31: fail_cause bit 0 |
| order_restart | a start in raw order 1, then restarts through power-down into frozen bank, track, frozen bank and search with raw orders 0, 1, 1, 0: each ends locked with the order flop at 0 and order_swapped equal to the raw order, whatever q_invert was before; q_invert never moves while buf_en is high |
| order_failure | an order flop stuck at 1: fail_cause bit 3 and cal_fail |
| frozen_codes | frozen bank at codes 15 and 5: lock on those codes, no search state entered |
| reference_stop | reference stopped 5 µs while locked: lock low within 1 µs (424 ns measured), lol high, lock back no sooner than four windows after the reference returns (14.9 µs), lol sticky until written |
| reset_while_stopped | rst_n asserted while the reference is stopped: lock, lol and bias_en low at once, then a normal start |
| single_slip | one fdiv edge removed after lock: lol set, lock back after four windows |
| residual_error | loop settling 10 MHz off the target: lock never set, fail_cause bit 1 |
| search_hold | search mode, tank drifting −60 MHz after lock: vt_hi asserted, fine code held at 8, lock held |
| drift | tank drifting −120 MHz after lock: the fine code follows to 14 with lock held and no cal_fail, then a further −120 MHz ends the fine range and sets fail_cause bit 2 |

Every case passed in the last run (Icarus 13, about 22 ms of wall time per simulated µs, 60 to 360 µs a case). The logic_bench and logic_cal_fail rows come from the bench around the loop model in section 10.

## 10. Bench around the loop model

After the reset test, the sign-off bench logic runs twelve cocotb cases (cocotb 2.1 on Icarus 13) in which qd_ctrl closes its loops around the sampled loop model of quelldrift.model. The top level benches/logic/cosim_top.sv holds qd_ctrl (through benches/logic/qd_ctrl_lines.sv, which gathers the 31 band and 15 fine lines into two buses for the reset testbench, the directed cases and the cosimulation alike), a reference whose rising edges fall on multiples of 6.4 ns and clk_ctrl 0.1 ns after every second one. The Python side is quelldrift.cosim, and it takes a LoopParameters object or its JSON (`python3 -m quelldrift.bench.logic --parameters FILE`), so the model bench can hand it the parameters it fits at each corner.

### 10.1 Harness

The model is stepped between reference edges by a resumable copy of the model's own event kernel. Python wakes 5.4 ns before each interval of two reference periods, reads the logic's outputs, runs the model over the interval with them and plans the interval's fdiv edges into the simulator as delays from the wake. Once lock is set in the tracking or holding state, an interval is eight clk_ctrl periods long, so a fine-code step then reaches the model up to 108 ns late, against the 64-cycle (0.82 µs) filter of the tracker. The stepped model follows quelldrift.model.simulate within 1e-13 s of time error and 1 µV of vtune over 2000 cycles from the same start, which pytest checks. The inputs of qd_ctrl come from the model as the next table gives.

| Input | Source |
|---|---|
| clk_ctrl | reference divided by 2, 0.1 ns after a rising reference edge |
| fdiv | rises one divider delay after the model's oscillator counts 32 cycles and falls 16 cycles later. No edge comes while the oscillator is stopped or buf_en is low |
| order | raw order of the start XOR q_invert, held while buf_en is low |
| vt_hi, vt_lo | the model's vtune against a typed-in window (0.35 and 0.85 V) with 13 mV of hysteresis; the circuit's comparator trips at 15/48 and 31/48 of vdd, 0.375 and 0.775 V at 1.2 V (notes on the bias) |
| reg_addr, reg_wdata, reg_wr | driven at a wake, half a clk_ctrl period before the edge that takes them |

The model runs with the band and fine codes of the logic. While preset is asserted the pump is off and the filter rests at vmid, typed in as 0.6 V, the middle of the typed-in window (the circuit's vmid is 23/48 of vdd, 0.575 V). The oscillator starts 1 µs after bias_en rises, with its divider at zero, a typed-in wait against the startup bench's 83 to 165 ns (osc_start in the datasheet). The pump stops at 0.1 and 1.1 V on vcp, because the model has no compliance and a stopped reference would otherwise pump vtune without bound. An injected slip makes the divider miss one count of 32. A counter in the top level counts every change of q_invert while buf_en is high outside reset, and every case checks that it stays at zero.

The oscillator frequency is the tuning curve of the band in use at fine code 8, plus a third of the band's coarse step at vmid for each step of the fine code from 8, plus a tank offset, plus a drift in MHz per degree from the temperature of the curves. A band without a curve of its own follows the tank's law, in which 1/f² moves by the same amount at every band step (notes on the loop model, section 7.7). The bench runs on typed-in tt parameters, which the next table lists. They predate the extracted core and the present window, so several differ from the circuit, as the source column says. The pump, filter and detector are at their design values (notes on the loop model, section 4).

| Value | Typed in | Source |
|---|---|---|
| band 16 at vmid, fine code 8 | 4.988 GHz | vco bench, tt, schematic |
| coarse step at band 16 | 30 MHz, equal capacitance a band (4.568 to 5.510 GHz at vmid from band 0 to 31) | typed in; the circuit's step is 21.5 MHz at tt (band_step_mhz of the model bench, fitted to the extracted core, `signoff sim` at tt on the work tree of commit 5ff0c75) |
| slope across the window | 190 to 115 MHz/V, scaled as f³ with the band | the 0.6 ratio of the accumulation varactor, quelldrift architecture, section 4 |
| fine step | a third of the coarse step, 10 MHz at band 16 | typed in; the circuit's fine cell is a third of a coarse cell in capacitance (quelldrift architecture, section 3) |
| temperature drift | +0.35 MHz per degree | tuning bench, tt, band ends at −40 and 125 °C |

### 10.2 Cases

The cases are listed in the next table with what each checks. A tank beyond its bank is offset so that band 0 at the window bottom runs 300 MHz above the target, or band 31 at the window top 300 MHz below it. cal_fail_flagged is 1 when all four of these cases raise cal_fail within 60 µs with lock low, and failures counts every failed check of every case.

| Case | Set-up | Checks |
|---|---|---|
| good_start | cold start in track mode, raw order 1 | lock within 40 µs of release, vtune at lock in the window, cal_fail low to 80 µs, lock held with no slip in the model, status 0x09 with the order flop at 0 |
| slow_settle | the same with the pump at 1.5% of its current, so that the first exact window comes 8.2 µs after closure (the settling of the count in section 7) | lock, cal_fail low to 80 µs, lock held |
| tank_high_track, tank_low_track | tank 300 MHz beyond band 0 or band 31, track mode | cal_fail within 60 µs, lock never set, fail_cause bit 0 |
| tank_high_search, tank_low_search | the same in search mode | the same |
| drift_beyond_fine | lock, then the tank falls at 2 MHz/µs | fine code follows to 15 with lock held and lol low, then fail_cause bit 2 |
| single_slip | lock, then one missed count of the divider | lol within two windows, lock back, exactly one slip in the model |
| residual_error | frozen bank at codes 16 and 8, tank set so that vtune at its 1.1 V limit leaves the oscillator 10 MHz low | the oscillator ends 9 to 11 MHz low, lock never set in 60 µs, fail_cause bit 1 |
| reference_stop | lock, then the reference stopped for 5 µs | lock low within 1 µs, lol high, lock low 200 ns after the return, lock back no sooner than four windows, lol sticky until written |
| power_down_frozen | lock in track mode (raw order 0), band_set and fine_set from the codes found, then power-down and frozen bank with raw order 1, then again with raw order 0 | each start locks with the order flop at 0, q_invert and order_swapped equal to the raw order, no search state |
| restart_inverted | lock with raw order 1, then restarts of track mode with raw orders 0, 1 and 1, so that two of them start with q_invert at 1 | the same as power_down_frozen |

### 10.3 Results

The last run (`signoff sim signoff/quelldrift.toml logic --corner tt` at commit 89d1ee0, typed-in tt parameters, Icarus 13, model) printed reset_unknowns = 0, failures = 0 and cal_fail_flagged = 1. Every check of every case passed, so the bench lists no miss. The next table gives the main times of that run, from the release of rst_n unless stated.

| Case | Result |
|---|---|
| good_start | lock at 27.88 µs on band 16, fine 8, vtune 0.682 V |
| slow_settle | first exact window 8.20 µs after closure, lock at 34.43 µs, no cal_fail |
| tank_high_track, tank_high_search | search ends at band 0, cal_fail at 22.50 and 22.55 µs, fail_cause 0x03 |
| tank_low_track, tank_low_search | search ends at band 31, cal_fail at 19.16 and 19.21 µs, fail_cause 0x03 |
| drift_beyond_fine | lock held while the fine code stepped from 8 to 15, fail_cause bit 2 46.8 µs into the drift |
| single_slip | lol 0.12 µs after the slip, lock back after 6.75 µs, one slip |
| residual_error | oscillator 9.3 MHz low, no lock, fail_cause 0x02 |
| reference_stop | lock low 0.46 µs after the stop, vtune at 0.09 V, lock back 6.80 µs after the return (four windows are 6.55 µs) |
| power_down_frozen | locks 11.17 and 9.02 µs after the mode writes, no search |
| restart_inverted | locks 25.70, 27.85 and 27.85 µs after the mode writes |

Both fail_cause bits of the tanks beyond their bank are set, because the loop closed on the end code also found no lock in ten windows. With the end-code check of the band search removed from a copy of the logic, tank_high_track misses exactly its fail_cause check, which pytest checks, while the lock timeout still raises cal_fail.

### 10.4 Figures for the model bench

quelldrift.cosim.run gives three functions of a LoopParameters object, which the model bench can call at each corner with the parameters it fits. lock_time_us runs a cold start in track mode in each raw order and returns the later lock, from the release of rst_n (inf when there is no lock within 60 µs). window_margin_mv runs cold starts with the tank offset in seven equal steps across one coarse step of the fitted band, and returns the least distance of vtune at lock from the window edges (−inf when a start does not lock). ramp_slips starts cold at −40 °C, waits 5 µs after lock and ramps the tank to 125 °C at 10 °C per ms with the tracker acting. It returns the whole-period steps of the model's time error during the ramp. The drift (in Hz per degree, 0.35 MHz per degree unless given) and the temperature of the tuning curves are its inputs. The typed-in tt parameters give the figures in the next table (model, at commit 89d1ee0).

| Figure | Value | Run |
|---|---|---|
| lock_time_us | 27.88 (25.73 in raw order 0) | band 16, no count of code 0 needed |
| window_margin_mv | 131.7 | offsets −15 to +15 MHz, locks on band 17 (vtune 0.548 and 0.579 V) and band 16 (0.581 to 0.718 V) |
| ramp_slips | 0 | lock on band 17 at −40 °C, the fine code stepped once (8 to 7), no lol and no cal_fail over 16.5 ms |

The lock time lies under the worst case of section 7 (37.8 µs), because the typed-in loop settles within the first window after closure and the search needs no count of code 0. The ramp moves the tank by 58 MHz, less than the reach of the fine bank, so it exercises one tracker step.

## 11. Failures met

The failures below were met while the logic and its testbenches were built.

| Failure | Cause | Fix |
|---|---|---|
| Icarus stopped on the sequencer's output decode | Icarus 13 does not support `inside` expressions | the decode is a case statement |
| The first directed run searched to code 31 and never locked | the testbench began with rst_n already low, so no falling edge reached the asynchronous resets, and fdiv was stopped during reset, so the fdiv-domain flops stayed unknown | testbenches start rst_n high and drive it low, so that the asynchronous resets see an edge |
| A band_set write right after reset was lost | it came within the two cycles that the reset synchroniser holds after rst_n rises | the testbench waits four cycles, and section 6 gives the rule |
| drift_beyond_fine stepped the fine code down and lost lock when run after the tank cases | the harness drove vt_hi, vt_lo and order only on a change, so a new case inherited the comparator outputs of the last one | every case drives all inputs of the top level at its start |
| The q_invert check of the harness flagged resets and legal restarts | it compared samples taken at the wakes, up to eight clk_ctrl periods apart, and the asynchronous reset clears q_invert and buf_en together | the check is a counter in the top level that watches q_invert itself, outside reset |
| Each cocotb run spent about 5 s before its first case | cocotb rewrote the assertions of every module imported after it started (72 of them) | the runner sets COCOTB_REWRITE_ASSERTION_FILES empty |
