# Run time

The plan estimated 4 to 7 CPU-hours for the benches, over the 30-minute aim of CI on 8 cores. The first whole run of `.ci/run` on a clean clone (commit a21e59a, 8 cores, one single-threaded ngspice a run, with one `make loop-full` run beside it) took 42 min 12 s from install to verdict, of which `signoff run` took 40 minutes. The table below gives the wall time of each bench run in it, read from the run folders.

| Bench | Runs | Wall time a run | Note |
|---|---|---|---|
| vco | 3 corners | 1 min 34 s to 1 min 42 s | |
| tuning | 3 corners at −40 and 125 °C | 7 min 3 s to 7 min 30 s | 64 band settings a run, stepped in two transients |
| startup | 3 corners at −40 and 125 °C | 12 min 4 s to 16 min 39 s | 400 ns from rest at 4 ps steps |
| loop | tt | 38 min 31 s | fit 1 min 57 s, settling run 9 min 18 s, first-edge run 5 min 16 s, transistor run 21 min 58 s |
| loop | slow, fast | 17 min 48 s, 15 min 43 s | both stopped at the first-edge run |
| fault coil_loss_at_dc | vco at 3 corners | 64 s in all | |

The loop bench at tt sets the length of CI. Its transistor run covers ten reference cycles (64 ns) of the whole loop at 2 ps steps, about 20 s per simulated ns. The first timed window of the whole loop, the first-edge run of the first loop bench at tt (14 ns, before CI), took 6 min 49 s, 29 s per ns, so a 20 ns window takes about 10 minutes and a full settling run of 1.5 µs from the preset would take 10 to 12 hours a corner. The loop bench therefore uses the two runs that the specification allows, and the full run is `make loop-full` (notes on the loop, section 4).

A second whole run (commit 97267a5), in which the fast corner's transistor run no longer stops at its operating point, took 47 min 9 s. Its loop bench took 36 min 10 s at tt, 38 min 34 s at fast and 15 min 43 s at slow, where it still stops at the first-edge run (lock_corners in signoff/pending).

Each bench run above uses one core, so the whole run is about 3.5 CPU-hours, within the plan's estimate, and the critical path is the tt loop bench.

The logic bench runs no ngspice. Its Icarus reset test simulates 5.3 µs in 0.3 s. With the twelve cocotb cases around the loop model (notes on the control logic, section 10) the whole command took 43.4 and 45.9 s of wall time in two runs under `signoff sim` at tt on one core (commits df2e709 and 89d1ee0), of which the cases took 35.4 and 38.7 s for 773 µs of simulated time (46 to 50 ms per simulated µs, 1.6 to 6.1 s a case). The directed cases of the logic in pytest take about 22 ms of wall time per simulated µs, 1.0 to 7.5 s a case and 22 s for all of them with their builds, and Yosys synthesis of the logic takes about 4 s.

The block benches of qd_cp and qd_order_flop were timed at the crossings of the ranges (slow models at −40 °C, fast models at 125 °C and 1.14 V) with `signoff sim` on one core, at commit ff1cf10. The wall time of each run, including the start of signoff and the script, is given in the following table.

| Bench | Simulated | slow, −40 °C | fast, 125 °C, 1.14 V | Rate |
|---|---|---|---|---|
| blk_cp | 14.5 µs transient at up to 1 ns steps, and the filter's AC run | 1 min 42 s | 1 min 44 s | about 7 s per simulated µs |
| blk_order_flop | two 6 ns transients at up to 1 ps steps | 53 s | 56 s | about 4.5 s per simulated ns |

The loop model (quelldrift.model) runs no ngspice. Its numba kernel compiles in about 9 s on first use and is then cached beside the source. After that a phase step of 800 reference cycles takes about 6 ms and the 6000-cycle spur run about 25 ms. `python -m quelldrift.model.report` took 12.2 s from a clean tree and 2.3 s with the cache, and tests/test_model.py took 12.0 s and 3.5 s, so the whole unit suite took 21 to 25 s from a clean tree.

The cocotb runs spend most of their time in Icarus, which takes about 13 ms of wall time per simulated µs for qd_ctrl with its clocks alone, and the rest in the model and cocotb at each wake. The functions that the model bench is to call at each corner were timed on the typed-in tt parameters, one simulator process each, in the next table.

| Function | Simulated | Wall time |
|---|---|---|
| lock_time_us | two cold starts, about 60 µs | 6 to 10 s |
| window_margin_mv | seven cold starts, about 230 µs | 13 to 16 s |
| ramp_slips | cold start, then −40 to 125 °C at 10 °C per ms, 16.54 ms | 6 min 19 s and 7 min 21 s (23 to 26 ms per simulated µs, eight clk_ctrl periods a wake once locked) |

At three corners these add about 20 to 23 minutes of CPU time to the model bench, and the ramp alone holds a model bench run above 6 minutes. tests/test_cosim.py takes 48 s (a 0.5 ms ramp, the lock time, the window margin at three offsets and a copy of the logic without its end-code check), and the whole unit suite took 105 s with the 1 ms ramp it first had and 92 s with the 0.5 ms ramp (commit 38e5759).

## Output slice bench

The outbuf bench runs the four output slices on the oscillator core with the order flop and qd_div2, two transients of 6.6 ns at 2 ps steps (one for each q_invert setting), from a start near full amplitude. Its runs on this machine took 2 min 13 s to 3 min 40 s each, 11 to 18 s per simulated ns on one core, with the spread coming from the load of the machine. Its rows hold at −40 and 125 °C, so it adds six runs, about 15 to 20 CPU-minutes, to a whole sign-off run, and no single run comes near the 30-minute limit.

## Divider block bench

blk_div2 now takes its bias from qd_bias and its clocks from the recorded slice waveform, and simulates 12 ns at up to 1 ps steps. Its runs at commit 88c26d4 took 46 to 70 s of wall time each with `signoff sim` on one core (eight runs over the corners, the crossings and 4.6 to 5.4 GHz), 4 to 6 s per simulated ns, beside one loop bench run on the same machine. At the same commit the outbuf bench took 2 min 29 s to 2 min 41 s for one temperature at tt and fast, and 3 min 33 s for both temperatures side by side at slow.
