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

The logic bench runs no ngspice. Its Icarus reset test simulates 5.3 µs in 0.3 s, and the whole command (build and run) took 2.0 s of wall time under `signoff sim` at tt, on one core. The directed cases of the logic in pytest take about 22 ms of wall time per simulated µs, 1.0 to 7.5 s a case and 22 s for all of them with their builds, and Yosys synthesis of the logic takes about 4 s.

The block benches of qd_cp and qd_order_flop were timed at the crossings of the ranges (slow models at −40 °C, fast models at 125 °C and 1.14 V) with `signoff sim` on one core, at commit ff1cf10. The wall time of each run, including the start of signoff and the script, is given in the following table.

| Bench | Simulated | slow, −40 °C | fast, 125 °C, 1.14 V | Rate |
|---|---|---|---|---|
| blk_cp | 14.5 µs transient at up to 1 ns steps, and the filter's AC run | 1 min 42 s | 1 min 44 s | about 7 s per simulated µs |
| blk_order_flop | two 6 ns transients at up to 1 ps steps | 53 s | 56 s | about 4.5 s per simulated ns |

The loop model (quelldrift.model) runs no ngspice. Its numba kernel compiles in about 9 s on first use and is then cached beside the source. After that a phase step of 800 reference cycles takes about 6 ms and the 6000-cycle spur run about 25 ms. `python -m quelldrift.model.report` took 12.2 s from a clean tree and 2.3 s with the cache, and tests/test_model.py took 12.0 s and 3.5 s, so the whole unit suite took 21 to 25 s from a clean tree.

The model bench was timed with `signoff sim signoff/quelldrift.toml model` at each corner. Each run's wall time is logged by the script, and the table below gives its rate, from the slow corner's run with one worker (seconds of ngspice per simulated nanosecond, or per run where nothing is simulated in time).

| Run | Simulated | Wall time | Rate |
|---|---|---|---|
| core_bandN, one a band (three at tt and slow, five at fast) | 10.0 ns | 109 to 125 s | 10.9 to 12.4 s/ns |
| kicks | 10.4 ns | 134 s | 12.9 s/ns |
| divider_slow | 36 ns | 83 s | 2.3 s/ns |
| divider_fast | 12 ns | 32 s | 2.7 s/ns |
| detector | 66 ns | 71 s | 1.08 s/ns |
| pump | 830 ns | 5.9 s | 7 ms/ns |
| core_noise, 12 points | .noise | 1.0 to 1.2 s each | |
| window, filter, pump_noise | .op, AC, .noise | 0.3 to 1.1 s each | |

The core runs set the cost, because the four output slices on the tank take about as long as the core itself. A corner came to 687 s of ngspice at slow (three core runs), 741 s at tt (three) and 980 s at fast (five, four of which reach 5 GHz), 11 to 16 CPU-minutes with the script's own time. One worker took 11 min 31 s at slow, 12 min 25 s at tt and 16 min 26 s at fast. CI runs three corners, so the bench adds about 40 CPU-minutes to the whole run, which stays within 5 CPU-hours (about 3.5 CPU-hours before it). With two workers the tt run took 10 min 57 s of wall time (958 s of ngspice, as the two runs at a time slowed each other), against the 30-minute limit of one bench. Two workers gain little, because the band search runs its core runs in up to three rounds, one after the other, and the charge kicks wait for the lock band.
