# Macro model

The module quelldrift (integration/quelldrift.sv) models the whole macro for chip-level simulation in Icarus 13. It holds qd_ctrl from rtl/ unchanged and closes the loop around it as the loop model does, so that lock comes at the loop model's time.

## 1. Ports and parameters

The ports are those of the macro's layout. The supplies (vdd, vosc, vss) are inout, and the outputs are x unless vdd and vosc are 1 and vss is 0. The register port is synchronous to clk_ctrl, which rises 0.1 ns after every second rising edge of ref_in, so an input changed on a falling edge of ref_in and held for two reference periods makes exactly one write. The instance parameters are given in the next table.

| Parameter | Default | Function |
|---|---|---|
| RAW_ORDERS | 0 | raw phase order of each start, lowest bit first, repeating after 32 starts (1: Q leads I) |
| TANK_OFFSET_HZ | 0 | offset of the whole tank |
| CLOCK_DIVIDE | 1 | the four phases at the oscillator frequency divided by 1, 2, 4, 8 or 16 |

The tank is the typed-in tt bank of the bench around the loop model (notes on the control logic, section 10.1), in closed form within 5 kHz of that bank's curves. The pump and filter take their design values (notes on the loop model, section 4). The comparator thresholds, the pump's stops on vcp and the oscillator's start 1 µs after bias_en are those of the same bench. The band step (30 MHz at band 16), window (0.35 and 0.85 V), vmid (0.6 V) and start time (1 µs) are therefore that bench's typed-in values and not the circuit's, which has a step of 21.5 MHz at tt (band_step_mhz of the model bench, fitted to the extracted core, `signoff sim` at tt on the work tree of commit 5ff0c75), a window at 15/48 and 31/48 of vdd, vmid at 23/48 of vdd (notes on the bias) and a start of 83 to 165 ns (osc_start in the datasheet). Band codes at lock and the timing of tracker steps in the model need not match the circuit's.

## 2. Model

The oscillator phase is integrated in 0.4 ns steps, and the four phases are placed as real edges within each step. A tri-state detector on ref_in and fdiv pumps the lead, and each step's charge drives the filter through its exact transition. preset holds the filter at vmid and clears the detector. q_invert swaps the Q pair, the dividers count rising edges of clk0 (so they hold while buf_en is low), and the order flop samples clk90 on clk0. Lock times were the same at steps of 0.2, 0.4 and 0.8 ns.

Noise, the spur, the divider delay, pump mismatch, icp_trim codes other than 01, temperature drift and the amplitude start-up are left out. With CLOCK_DIVIDE above 1 the dividers count divided edges, which can move lock by one window (26.22 against 27.86 µs in raw order 1 at a 0.8 ns step). A cold start run to 58 µs took 5.2 s with 5 GHz edges and 1.6 s with CLOCK_DIVIDE 16.

## 3. Test

The testbench (benches/integration/quelldrift_tb.sv) runs the three macros of the next table at once.

| Macro | Cases and checks |
|---|---|
| order0, raw orders 0, 1, 0 | cold start: lock within 40 µs of release, status 0x01, clk90, clk180 and clk270 a quarter, half and three quarters of 200 ps behind clk0. Writes of frozen bank and then track mode: lock drops, full start (no search when frozen), lock, status and phases. Reference stopped 5 µs: lock low within 1 µs, lol, lock back no sooner than four windows, lol sticky |
| order1, raw order 1 | cold start as above with status 0x09, then power-down with no output change for 1 µs |
| beyond, tank 765.1 MHz high | band 0 at the window's foot 300 MHz above the target: cal_fail with fail_cause bit 0 within 60 µs, no lock |

Every macro also checks that q_invert never moved while buf_en was high. `python3 -m quelldrift.bench.integration` reads the output strictly and compares the later cold start with lock_time_us of the bench around the loop model on the same bank. It allows 1.664 µs: one 128-cycle window of clk_ctrl, since lock is decided at window ends, and two clk_ctrl periods, since that bench reads lock and releases rst_n at wakes 12.8 ns apart.

The last run (`python3 -m quelldrift.bench.integration` at commit 6cb0de0 with these files in the work tree, Icarus 13, model) printed failures = 0, lock_us = 27.863, model_lock_us = 27.878 and lock_error_us = −0.015. It took 13.7 s for 78.3 µs of the three macros and 2.3 s for the loop model (16.8 s in all). Its other figures are compared in the next table with the bench around the loop model (notes on the control logic, section 10.3, at commit 89d1ee0).

| Figure | Macro model | Loop model |
|---|---|---|
| cold start lock, raw order 0 and 1 | 25.71, 27.86 µs | 25.73, 27.88 µs |
| lock after the write of frozen bank | 11.17 µs | 11.17 µs |
| tank beyond band 0: cal_fail, fail_cause | 22.53 µs, 0x03 | 22.50 µs, 0x03 |
| reference stop: lock low, lock back after return | 0.43, 6.68 µs | 0.46, 6.80 µs |

No fault of qd_ctrl was found.

## 4. Failures met

The failures below were met while the model and its testbench were built.

| Failure | Cause | Fix |
|---|---|---|
| Lock in raw order 0 moved by a window with the step | the dividers counted at the step after buf_en rose | they count rising edges of clk0 |
| The check after the write of track mode passed at once | the previous lock was still high | the wait takes only a lock that rises after it began |
| A swapped Q pair read as a 600 ps period | the phases were awaited in turn | each lag is taken from the last rising edge of clk0 |
