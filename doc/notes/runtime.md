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

With the accumulation varactor the oscillator benches cost more per step. The runs in the table below were single benches on a shared machine, not a whole run, and each temperature is one single-threaded ngspice process.

| Bench | Run | Simulated | Wall time | Per simulated ns |
|---|---|---|---|---|
| tuning, codes 0 to 31 | slow, both temperatures side by side | 188 ns a temperature | 17 min 16 s | 5.5 s wall |
| tuning, codes 2 to 26 | tt, both temperatures, beside the loop bench | 153 ns a temperature | 13 min 0 s | 5.1 s wall, 3.5 s CPU |
| vco | tt, both temperatures | 9 ns and 7 ns, plus an AC point | 2 min 3 s | |
| blk_varactor | tt | 75 operating and AC points | under 1 s | |

Running only the codes that can reach the rows' range (notes on the oscillator, section 3.3) cuts the tuning bench by about a third of its CPU time, 9 CPU-minutes a corner and temperature against 13 (25 min 36 s of CPU for both temperatures at slow with all codes).

The vco bench runs at −40 and 125 °C at every corner, six runs of one core each. The oscillator with qd_bias and the coils takes 5.5 s per simulated ns at 2 ps steps (10 ns alone in 55 s, with five other ngspice runs on the 8 cores), and 4.3 to 6.7 s per ns inside the bench runs, with eight to eleven ngspice runs on the machine. A run simulates 51.8 ns of band sweep and 3.5 ns plus 7 ns for each band of the gain run that brackets 5 GHz (two at slow, up to six at fast), 70 to 97 ns in all, and 16 AC probe runs of a few seconds. The wall time of each run (`signoff sim`, most of them beside a second run) is given in the table below.

| Run | Gain bands | Simulated | Wall time | Per simulated ns |
|---|---|---|---|---|
| tt, −40 °C | 3 | 76.3 ns | 6 min 30 s | 5.1 s |
| tt, 125 °C | 4 | 83.3 ns | 6 min 32 s | 4.7 s |
| slow, −40 °C | 2 | 69.3 ns | 5 min 0 s | 4.3 s |
| slow, 125 °C | 2 | 69.3 ns | 5 min 30 s | 4.8 s |
| fast, −40 °C | 5 | 90.3 ns | 10 min 4 s | 6.7 s |
| fast, 125 °C | 6 | 97.3 ns | 7 min 15 s | 4.5 s |

The six runs come to about 45 CPU-minutes, against 5 CPU-minutes for the three runs of the bench at one point.

