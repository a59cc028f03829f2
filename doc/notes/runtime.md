# Run time

## 1. Whole runs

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

### 1.1 Output slice bench

The outbuf bench runs the four output slices on the oscillator core with the order flop and qd_div2, two transients of 6.6 ns at 2 ps steps (one for each q_invert setting), from a start near full amplitude. Its runs on this machine took 2 min 13 s to 3 min 40 s each, 11 to 18 s per simulated ns on one core, with the spread coming from the load of the machine. Its rows hold at −40 and 125 °C, so it adds six runs, about 15 to 20 CPU-minutes, to a whole sign-off run, and no single run comes near the 30-minute limit.

The runs of the third slice attempt at commit 5843538 (notes on the output slice, section 3) took 1 min 32 s to 3 min 20 s each for one temperature, 7 to 15 s per simulated ns over the 13.2 ns of its two transients, with about seven other ngspice processes on the machine. The scratch deck that replayed the core's tank waveforms into two slices took 22 to 45 s for 3 to 6.6 ns, about 7 s per simulated ns, and is not part of the project.

## 2. Loop and startup after the run-time changes

The loop bench now runs the transistor run beside the hold fit and the settling run, with the dividers started from a set state instead of a first-edge run (notes on the loop, section 3). The startup deck stops once both cells have held their swing within 1% over three 10 ns windows in quadrature, and otherwise runs on to the 2000 ns of the osc_start row. The runs below were made with `signoff sim` in this worktree on the same 8-core machine, with six to ten other single-threaded ngspice runs beside them (load average 7 to 8 for the tt runs and 9 to 11 for the fast loop run), so they are at least as loaded as a whole CI run.

The table below gives the startup runs at tt.

| Run | Stopped at (ns) | start_ns | Wall time | s per simulated ns |
|---|---|---|---|---|
| startup, tt, −40 °C | 150 | 118.3 | 5 min 1 s | 2.0 |
| startup, tt, 125 °C | 140 | 108.2 | 4 min 57 s | 2.1 |

The 400 ns runs of the first whole runs took 12 to 17 minutes each, 84 CPU-minutes for the six. At the same 2.0 to 2.1 s per ns and a stop about 35 ns after the start, the six runs now come to about 30 CPU-minutes, or 40 if slow at −40 °C (165 ns start) stops near 200 ns. In both runs the swing changed by less than 0.3% between the last two windows, so a later stop would move the 90% threshold, and with it start_ns, by well under one cycle.

The deck now pauses after a count of output points instead of at set times (notes on the oscillator, section 8), which left the waveform of the tt run at 125 °C unchanged. All six points were run again at commit b19dfcd with `signoff sim`, two at a time, on the same machine with a load average of 7 to 8. The following table gives each run, with the rate in wall time per simulated ns up to the stop.

| Run | Stopped at (ns) | start_ns | Wall time | CPU time | s per simulated ns |
|---|---|---|---|---|---|
| startup, tt, −40 °C | 157.6 | 117.6 | 6 min 12 s | 5 min 30 s | 2.4 |
| startup, tt, 125 °C | 146.9 | 108.5 | 4 min 47 s | 4 min 29 s | 2.0 |
| startup, slow, −40 °C | 206.0 | 165.5 | 7 min 38 s | 6 min 52 s | 2.2 |
| startup, slow, 125 °C | 186.8 | 147.5 | 8 min 6 s | 7 min 3 s | 2.6 |
| startup, fast, −40 °C | 117.5 | 83.3 | 5 min 9 s | 4 min 58 s | 2.6 |
| startup, fast, 125 °C | 108.1 | 78.2 | 4 min 27 s | 4 min 17 s | 2.5 |

The six runs took 33 CPU-minutes and 36 minutes of wall time in all, within the 30 to 40 CPU-minutes estimated above, and the longest took 8 min 6 s. The deck at commit 1614a3e, which differs only in writing no waveform after a resume that does not advance, gave the same figures at fast and 125 °C in 3 min 43 s.

The table below gives each run inside the loop bench, read from the run_times.txt that the bench writes into its run folder. The first tt run swept one band, before the band search swept two bands at once. The last column is the bench as it now stands, at tt, which used 45.8 CPU-minutes (user and system time of its ngspice runs) in 27 min 45 s.

| Run | Simulated | tt wall time | tt s per ns | fast wall time | fast s per ns | tt, present bench | s per ns |
|---|---|---|---|---|---|---|---|
| sweep (per band) | 12 ns | 3 min 52 s | 19.3 | 5 min 54 s, two at once | 29.5 | 3 min 2 s, two at once | 15.2 |
| hold fit | 10.6 ns, 11.2 ns in the present bench | 3 min 18 s | 18.7 | 4 min 10 s | 23.6 | 3 min 22 s | 18.0 |
| settling run | 6 µs | 20 min 1 s | 0.20 | 23 min 23 s | 0.23 | 16 min 51 s | 0.17 |
| transistor run | 69.3 ns at tt, 68.0 ns at fast | 26 min 59 s | 23.4 | 31 min 35 s | 27.9 | 24 min 41 s | 21.7 |
| whole bench, `signoff sim` | | 30 min 53 s | | 37 min 34 s | | 27 min 45 s | |

The critical path is the sweep and then the transistor run, which needs only the sweep's band, lock voltage and first fdiv edge. The hold fit and the settling run ended about four minutes before it. Against the 38 min 31 s of the first loop bench at tt (fit, settling run, first-edge run and transistor run in series), the bench is now about 8 minutes shorter, and the first-edge run (5 min 16 s) is gone. The transistor run itself took 27 minutes here against 22 minutes in the first whole run, 23.4 against 19.7 s per ns, with 8 ngspice runs on the 8 cores.

The loop bench now also runs the model's block decks (pump, detector and filter) after the settling run, beside the transistor run, so they add CPU time but no wall time. The table below gives its runs at tt and fast (commit 316f74a) and at slow (commit a8c9ac8, before the block runs were added), read from run_times.txt, with load averages of 7 to 8 on the 8 cores. The rate is wall time per simulated nanosecond (per microsecond for the settling run).

| Run | Simulated | tt | fast | slow |
|---|---|---|---|---|
| sweep, two bands at once, then a third at tt and slow | 12 ns each | 149 s each, 12.4 s/ns | 125 and 138 s, 10.9 s/ns | 99 to 101 s, 8.3 s/ns |
| hold fit | 11.2 ns | 153 s, 13.6 s/ns | 136 s, 12.1 s/ns | 123 s, 10.9 s/ns |
| settling run | 6 µs | 927 s, 155 s/µs | 1188 s, 198 s/µs | 833 s, 139 s/µs |
| pump, detector, filter | 830 ns, 66 ns, AC | 8.9, 70.3, 0.4 s | 8.7, 105.0, 0.6 s | not run |
| transistor run | 68.2 to 68.6 ns | 1090 s, 15.9 s/ns | 1220 s, 17.9 s/ns | 915 s, 13.3 s/ns |
| ngspice CPU, all runs | | 2454 s | 2529 s | 2011 s |
| whole bench, `signoff sim` | | 24 min 23 s | 26 min 21 s | 19 min 20 s |

The block runs for the model cost 80 to 115 s of CPU a corner, and the critical path is still the sweep and then the transistor run.

With the divider hold released over 0.4 ns and the later model comparison (commit 9eaeecb), the loop bench was run at tt and slow side by side in two worktrees, with a load average of 8.6 to 9.0 on the 8 cores. The table below gives its runs, read from run_times.txt. The transistor run is about 0.8 ns longer at slow than before, because fdiv's first edge now comes at 4.91 ns instead of 4.08 ns.

| Run | Simulated | tt | slow |
|---|---|---|---|
| sweep, bands 15 and 16 at once, then 17 | 12 ns each | 225, 232 and 139 s, up to 19.3 s/ns | 229, 232 and 138 s, up to 19.4 s/ns |
| hold fit | 11.2 ns | 186 s, 16.6 s/ns | 181 s, 16.2 s/ns |
| settling run | 6 µs | 1017 s, 170 s/µs | 1008 s, 168 s/µs |
| pump, detector, filter | 830 ns, 66 ns, AC | 8.2, 64.5, 0.4 s | 8.4, 77.0, 0.3 s |
| transistor run | 68.5 and 69.4 ns | 1142 s, 16.7 s/ns | 1150 s, 16.6 s/ns |
| ngspice CPU, all runs | | 2526 s | 2526 s |
| whole bench, `signoff sim` | | 27 min 42 s | 27 min 31 s |

The fast run followed on the same commit with one other loop run fewer on the machine. Its sweeps took 165 and 167 s, the hold fit 139 s, the settling run 924 s, the block runs 60 s and the transistor run 1036 s, with 2483 s of ngspice CPU and 21 min 34 s for the whole bench.


## 3. CPU tally

The table below adds up the CPU time of a whole sign-off run as the benches now stand, one core a run. The vco, tuning and fault figures are from the second whole run, the startup and loop figures from the runs above.

| Bench | Runs | CPU-minutes | Source |
|---|---|---|---|
| vco | 3 corners | 5 | second whole run |
| tuning | 3 corners at −40 and 125 °C | 44 | second whole run |
| startup | 3 corners at −40 and 125 °C | 33 | six runs at commit b19dfcd, measured CPU time |
| loop, tt | 1 | 41 | present bench with the model's block runs, measured CPU time |
| loop, fast | 1 | 42 | present bench with the model's block runs, measured CPU time |
| loop, slow | 1 | 35 | bench without the block runs (34 minutes), plus about 1.5 for them |
| fault coil_loss_at_dc | 3 vco runs | 1 | second whole run |
| total | | about 203, 3.4 CPU-hours | |

The wall times above were taken with more runs than cores, so they overstate the CPU time. During the fast loop run its ngspice processes had 65 to 77% of a core (ps). The startup change saves about 50 CPU-minutes. The loop bench costs about 35 CPU-minutes more than before over its three corners, because its settling run is twice as long, its band search sweeps two bands at once, and the loaded machine slowed every run. That leaves about 1.4 CPU-hours within the 5 CPU-hours for the iq, order, outbuf, model, logic and flow benches.

The loop bench stays close to the 30-minute limit. At tt it took 30 min 53 s and then 27 min 45 s, and at fast, with more load on the machine, 37 min 34 s, nearly all of it the sweep and then the transistor run. At the 19.7 s per ns of the first whole run, the transistor run takes 22 to 23 minutes and the bench about 27 minutes. The settling run ran with time to spare at both corners (it settled in 3.10 µs at tt and 0.58 µs at fast), so 4 µs would save about 7 CPU-minutes a corner, with less margin at the corner where the local Kvco is lowest.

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

With the accumulation varactor the oscillator benches cost more per step. The runs in the table below were single benches on a shared machine, not a whole run, and each temperature is one single-threaded ngspice process.

| Bench | Run | Simulated | Wall time | Per simulated ns |
|---|---|---|---|---|
| tuning, codes 0 to 31 | slow, both temperatures side by side | 188 ns a temperature | 17 min 16 s | 5.5 s wall |
| tuning, codes 2 to 26 | tt, both temperatures, beside the loop bench | 153 ns a temperature | 13 min 0 s | 5.1 s wall, 3.5 s CPU |
| vco | tt, both temperatures | 9 ns and 7 ns, plus an AC point | 2 min 3 s | |
| blk_varactor | tt | 75 operating and AC points | under 1 s | |

Running only the codes that can reach the rows' range (notes on the oscillator, section 3.3) cuts the tuning bench by about a third of its CPU time, 9 CPU-minutes a corner and temperature against 13 (25 min 36 s of CPU for both temperatures at slow with all codes).

The loop bench at tt on the accumulation varactor (commit aa259ba) took 49 min 26 s beside the tuning and startup benches: fit 2 min, settling run about 10 min, first-edge run 5 min, and the transistor run (70.7 ns at 2 ps steps) 33 min, about 28 s per simulated ns. It printed locked = 1 (settle 0.40 µs, static error 9.1 ps, vtune 0.522 V, fit 5.0076 GHz, 145.6 MHz/V, 723 fF on vtune). The startup bench at tt, −40 °C took about 34 min for its 400 ns (about 5 s per ns), against 12 to 17 min with the first cut's varactor, and started in 117.6 ns.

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

The iq and order benches were timed with `signoff sim` on one core (`-j 1`), at commits 4162a59 and before, and at 218f964 for the slice on the tank pair. Each iq run is one mismatch sample of 3.8 ns at 2 ps steps. A 2 ns run of its deck at tt spent 40.6 s in the transient (1024 points, 3.2 iterations a point, 32 s of it loading the PSP devices), and a 4 ns run 72.9 s, so the deck costs 18 to 20 s per simulated ns, and each run about 5 s more to read the models. Each order start runs 8.4 ns from rest at 4 ps steps, about 8.9 s per simulated ns (a 14 ns start at tt took 124 s in the transient). The wall times are given in the following table.

| Bench | Runs | Wall time | A run |
|---|---|---|---|
| iq | tt, no mismatch | 1 min 23 s | 1 min 23 s |
| iq | tt, 2 samples | 2 min 31 s | 1 min 16 s |
| iq | slow, 2 samples | 2 min 39 s | 1 min 20 s |
| iq | fast, 2 samples | 3 min 1 s | 1 min 31 s |
| order | tt, 8 starts | 12 min 24 s | 1 min 33 s a start |
| order | slow, 8 starts | 11 min 53 s | 1 min 29 s a start |
| order | fast, 8 starts | 10 min 27 s | 1 min 18 s a start |
| iq | tt, 30 samples, two at a time | 23 min 3 s | 1 min 13 s of CPU |
| iq, slice on the tank pair | tt, no mismatch | 46 s | 46 s |
| iq, slice on the tank pair | tt, 10 samples | 8 min 44 s | 52 s |
| order, slice on the tank pair | tt, 8 starts | 7 min 32 s | 56 s a start |

With the first slice the 90 iq runs of a whole sign-off run would take about 2.1 CPU-hours (30 samples of 76 to 91 s at each of the three corners) and the three order runs about 35 CPU-minutes, which together with the 3.5 CPU-hours of the first whole run is over the 5 CPU-hour limit. The slice on the tank pair has fewer devices, and at tt an iq sample then takes 52 s and an order run 7.5 minutes, so the 90 iq runs come to about 1.3 CPU-hours and the three order runs to about 23 CPU-minutes, if slow and fast scale as they did with the first slice. The order bench takes a `--workers` option that runs its starts side by side, which shortens its wall time but not its CPU time.

The outbuf bench at slow, with its two temperatures side by side, took 2 min 37 s to 2 min 46 s of wall time for both (about 13 s per simulated ns on each of two cores). The block bench blk_outbuf at slow and −40 °C took 1 min 34 s for 8 ns, about 12 s per simulated ns. A shortened form of it (5.6 ns at 1 ps steps) took 1 min 4 s to 1 min 18 s, 11 to 14 s per simulated ns.

### 3.1 iq bench from the settled state

Each iq sample now starts from the settled nominal state of its corner (notes on quadrature error, section 1.1) and simulates 2.8 ns at 2 ps steps in place of 3.8 ns from a kick, of which 2.0 to 2.8 ns is read. The runs below were made with `signoff sim` in this worktree beside other single-threaded runs (load average 7 to 10 on 8 cores). CPU time is the user and system time of the whole `signoff sim` call, divided by the runs in it.

| Run | Simulated | CPU time a run | Per simulated ns |
|---|---|---|---|
| kick start, tt, no mismatch, quiet machine | 3.8 ns | 50.5 s | 13.3 s |
| settled start, tt, no mismatch | 1.6 ns | 27.9 s | 17.4 s |
| settled start, tt, 2 samples | 1.6 ns | 20.4 s | 12.8 s |
| settled start, tt, 20 samples of the stage split | 2.0 ns | 25.9 s | 12.9 s |
| settled start, tt, 30 samples, two at a time (9 min 7 s) | 2.8 ns | 34.8 s | 12.4 s |
| settled start, slow, 30 samples, one at a time (16 min 55 s) | 2.8 ns | 32.8 s | 11.7 s |
| settled start, fast, 30 samples, one at a time (16 min 23 s) | 2.8 ns | 31.6 s | 11.3 s |

The settled state itself costs one 8 ns run a corner, about 110 s of CPU on a quiet machine and up to 9 minutes of wall time with the machine loaded, and it is made once after a change to a block in the bench (`make iq-state`), not in a sign-off run. A whole sign-off run thus spends about 50 CPU-minutes on the 90 iq samples (2977 s in the three runs above), against about 165 CPU-minutes from the kick, and each corner takes 16 to 17 CPU-minutes. The slow samples cost as much as the others although none of them gives a figure (notes on quadrature error, section 1.7).

### 3.2 Divider block bench

blk_div2 now takes its bias from qd_bias and its clocks from the recorded slice waveform, and simulates 12 ns at up to 1 ps steps. Its runs at commit 88c26d4 took 46 to 70 s of wall time each with `signoff sim` on one core (eight runs over the corners, the crossings and 4.6 to 5.4 GHz), 4 to 6 s per simulated ns, beside one loop bench run on the same machine. At the same commit the outbuf bench took 2 min 29 s to 2 min 41 s for one temperature at tt and fast, and 3 min 33 s for both temperatures side by side at slow.

### 3.3 Whole run on the accumulation-varactor design

The whole `.ci/run` at commit 06e370b, on a clean clone with an empty HOME and 8 cores, spent 4715 s (78.6 minutes) in signoff's spec group, with up to six single-threaded runs of other benches beside it for much of that time, then ran the two planted faults. The longest runs were the loop bench's transistor runs (about 25 to 35 minutes each), the iq bench's 90 samples, the tuning and vco benches at six points each, and the start from rest at slow and −40 °C, which crawled until signoff's 30-minute time-out. Added up from the per-bench figures above, the run comes to about 8 to 9 CPU-hours, over the 5-hour aim. The CPU total of this run was not tallied from its run folders. The iq samples, the oscillator benches and the coil fault, which reruns the vco bench at all six points, are the first places to cut.

### 3.4 Model bench with the logic in the loop

The model bench now adds two 4 ns drift runs of the lock band (at −40 and 125 °C), then runs the cold starts of lock_time and the −40 to 125 °C ramp of ramp_slips through cocotb on the fitted parameters. The runs in the next table were made with `signoff sim signoff/quelldrift.toml model --corner C -D model_workers=1` (tt at commit e65b6a0, slow and fast at 77513bf, with the same bench code), one corner at a time beside five to seven single-threaded ngspice runs of other benches on the 8-core machine. The CPU time is the user and system time of every process that the bench started, read from /proc of the signoff process when it ended.

| Run | tt | slow | fast |
|---|---|---|---|
| ngspice, all runs of the fit | 528 s | 699 s | 807 s |
| drift_cold and drift_hot, 4 ns each | 29 s and 29 s (7.1 to 7.2 s/ns) | 34 s and 30 s (7.6 to 8.5 s/ns) | 27 s and 29 s (6.8 to 7.3 s/ns) |
| lock_time, two cold starts (52 to 56 µs) | 2.3 s | 10.5 s | 3.6 s |
| ramp, 16.54 ms | 377 s (22.8 ms/µs) | 477 s (28.9 ms/µs) | 286 s (17.3 ms/µs) |
| whole bench, wall time | 15 min 15 s | 20 min 4 s | 18 min 25 s |
| whole bench, CPU time | 14.8 min | 17.4 min | 16.4 min |

The three corners come to 48.6 CPU-minutes. The ramps take 19 of them and the drift runs 3, so a whole run spends about 22 CPU-minutes more on the model bench than it did without them. The ramp is now the longest single step of the bench (5 to 8 minutes). With one worker the slowest corner took 20 minutes against the 30-minute limit, and the configuration runs the bench with two workers (model_workers in signoff/quelldrift.toml), which shortens the fit but not the ramp.

### 3.5 Oscillator bench with narrower switches

The vco bench was run at slow, 125 °C and at fast, −40 °C with 84 µm and with 92.4 µm core switches (notes on the oscillator, section 9), two runs side by side in two worktrees with `signoff sim`, on the 8-core machine at a load average of 7.5 to 9. A run simulates the 54.3 ns sweep and a gain run of 6 ns plus 7 ns for each band that brackets 5 GHz, with 16 AC probe runs. The wall time of each run is given in the following table.

| Run | Gain bands | Simulated | Wall time | Per simulated ns |
|---|---|---|---|---|
| 84 µm, slow, 125 °C | 3 | 81.3 ns | 11 min 0 s | 8.1 s |
| 84 µm, fast, −40 °C | 4 | 88.3 ns | 12 min 55 s | 8.8 s |
| 92.4 µm, slow, 125 °C | 3 | 81.3 ns | 8 min 53 s | 6.6 s |
| 92.4 µm, fast, −40 °C | 5, stopped at 18.2 ns of the gain run | 65.5 ns | 8 min 22 s | 7.7 s |

These rates are above the 4.3 to 6.7 s per ns of the earlier vco runs, and the cause was not traced. No run came near the 30-minute limit.

### 3.6 Order flop benches

The block bench blk_order_flop now runs its two 6 ns transients and then 20 search points of 1.8 ns, 48 ns in all at up to 1 ps steps. The order bench runs eight starts of 8.4 ns at 4 ps steps. The runs with `signoff sim` on one core at commit 4e568e8 (sense-amplifier flop, slice on the tank pair) are given in the following table, with other helpers' single-threaded runs on the same machine.

| Bench | Corner | Wall time | s per simulated ns |
|---|---|---|---|
| blk_order_flop | tt | 1 min 23 s | 1.7 |
| blk_order_flop | slow | 1 min 14 s | 1.5 |
| blk_order_flop | fast | 1 min 2 s | 1.3 |
| order | tt | 6 min 26 s | 5.7 |
| order | slow | 5 min 51 s | 5.2 |
| order | fast | 6 min 42 s | 6.0 |

The search points of the block bench, run outside signoff for the trials in the notes on quadrature error and phase order (section 2.4), took 54 to 88 s for the whole bench.

### 3.7 Model bench at R1 11.4 kΩ

The model bench was run once at each corner with `signoff sim signoff/quelldrift.toml model --corner C -D model_workers=1` at commit 45f1596 (notes on the loop model, section 8), one corner at a time beside five to seven single-threaded runs of other benches on the 8-core machine (load average about 6.5). The CPU time is the user and system time of the signoff process and every process it started, from /usr/bin/time. The results are given in the next table.

| Run | tt | slow | fast |
|---|---|---|---|
| core runs, 10 ns each | 3 bands, 5.4 to 7.1 s/ns | 3 bands, 7.6 to 8.5 s/ns | 4 bands, 6.6 to 8.1 s/ns |
| kicks, 10.4 ns | 66 s (6.4 s/ns) | 97 s (9.3 s/ns) | 74 s (7.2 s/ns) |
| ngspice, all runs of the fit | 557 s | 714 s | 669 s |
| whole bench, wall time | 14 min 30 s | 18 min 54 s | 18 min 20 s |
| whole bench, CPU time | 14.5 min | 18.6 min | 18.3 min |

The three corners come to 51.3 CPU-minutes, within 3 CPU-minutes of section 3.4, since the filter change moves no run's length.

The loop bench at tt at commit 45f1596, run the same way with its two ngspice runs side by side, took 22 min 18 s of wall time and 39.7 CPU-minutes. The model bench at slow with the planted pump fault took 16 min 59 s and 16.9 CPU-minutes.

The flop of the third attempt (notes on quadrature error and phase order, section 2.5) has eight more inverters, and the order bench now runs each start to 10.4 ns instead of 8.4 ns. The runs with `signoff sim` on one core are given in the following table (blk_order_flop at commit 2f9b081, order at commit 515fb9a), with other helpers' single-threaded runs on the same machine.

| Bench | Corner | Wall time | s per simulated ns |
|---|---|---|---|
| blk_order_flop | tt | 1 min 16 s | 1.6 |
| blk_order_flop | slow | 1 min 20 s | 1.7 |
| blk_order_flop | fast | 1 min 19 s | 1.6 |
| order | tt | 6 min 35 s | 4.7 |
| order | slow | 10 min 42 s | 7.7 |
| order | fast | 7 min 54 s | 5.7 |

The slow order run used 8 min 31 s of CPU time (6.1 s per simulated ns), so most of its extra wall time came from the load of the machine. The three order runs come to about 25 CPU-minutes, against about 19 for the 8.4 ns starts of section 3.6 above and 30 in the whole run of section 5.

### 3.8 Oscillator bench on gate-drive trials

The vco bench was run at slow, 125 °C and at fast, −40 °C on two gate-drive trials of the core (notes on the oscillator, sections 9.3 and 9.4), one run at a time with `signoff sim`, on the 8-core machine at a load average of 4 to 7. A run simulates the 54.3 ns sweep and a gain run of 6 ns plus 7 ns for each band that brackets 5 GHz, with 16 AC probe runs. The wall time of each run is given in the following table.

| Run | Gain bands | Simulated | Wall time | Per simulated ns |
|---|---|---|---|---|
| vg at 120 µA/µm, slow, 125 °C | 2 | 74.3 ns | 2 min 51 s | 2.3 s |
| vg at 120 µA/µm, fast, −40 °C | 4 | 88.3 ns | 4 min 41 s | 3.2 s |
| 1:1.25 transformer, slow, 125 °C | 2 | 74.3 ns | 3 min 46 s | 3.0 s |
| 1:1.25 transformer, fast, −40 °C | 4 | 88.3 ns | 4 min 6 s | 2.8 s |

The rates are the whole wall time of a run over its simulated time. They are close to the 2.5 to 3.9 s per ns of the transients at commit 678c270 (section 4).

## 4. Oscillator bench at 3 ps steps

The vco bench stored a point at its 2 ps step cap for 94% of its steps, so its cost followed the cap. At commit 63231db its two transients run at 3 ps, and at commit 678c270 vss reaches ground through a resistor instead of a 0 V source (notes on the oscillator, section 10). The first 14 ns of the sweep (tt, −40 °C, unfaulted) were run as standalone ngspice processes to compare the changes by ngspice's own counts, which do not depend on the machine's load. The results are given in the table below. The first two rows ran side by side, the third alone with a load average near 8.

| Deck | Accepted points | Rejected points | Newton iterations | CPU time | Per simulated ns |
|---|---|---|---|---|---|
| 2 ps, 0 V source on vss | 7265 | 90 | 39727 | 80.3 s | 5.7 s |
| 3 ps, 0 V source on vss | 4948 | 99 | 31516 | 59.0 s | 4.2 s |
| 3 ps, 1 mΩ on vss | 4737 | 0 | 15779 | 49.4 s | 3.5 s |

The whole bench at tt with both temperatures side by side (`signoff sim signoff/quelldrift.toml vco --corner tt -j 2`) was timed before and after the changes in the following table, at similar loads (load average 7 to 8).

| Run | Stored points, −40 and 125 °C | Wall time | CPU time, both runs | Sweep, s per simulated ns | Gain run, s per simulated ns |
|---|---|---|---|---|---|
| commit a8c9ac8 | 42376 and 45970 | 7 min 33 s | 818 s | 4.9 and 4.8 | 5.1 and 5.4 |
| commit 678c270 | 27529 and 29874 | 5 min 7 s | 535 s | 3.9 and 3.9 | 2.7 and 2.5 |

The rates are wall time per simulated ns of each transient, read from the times of its output files. The bench takes 35% less CPU time at tt. Its six runs took about 86 CPU-minutes in the loaded whole run at commit 06e370b, and the coil fault reruns all six, so the two come to about 112 CPU-minutes against 172.

### 4.1 Tuning bench on short code dwells

The tuning bench now holds each band code for 1.2 ns instead of 2.5 ns (notes on the oscillator, section 3.3), so a band run simulates 34.8 ns instead of 66 ns. The staircase keeps its 21 ns, and a temperature simulates 90.6 ns instead of 153 ns. The runs in the table below were made with `signoff sim signoff/quelldrift.toml tuning --corner C -j 1`, one ngspice process at a time, beside six to eight single-threaded runs of other work on the 8-core machine. The CPU time is the user and system time of the whole command (/usr/bin/time), and the rate is the wall time of each temperature's three transients over its simulated time.

| Run | Simulated a temperature | −40 °C | 125 °C | CPU time, both temperatures |
|---|---|---|---|---|
| tt, 2.5 ns codes (commit f248e57) | 153 ns | 9 min 40 s, 3.8 s/ns | 10 min 34 s, 4.1 s/ns | 1212 s |
| tt, 1.2 ns codes and levels (trial) | 82.8 ns | 5 min 27 s, 3.9 s/ns | 4 min 54 s, 3.6 s/ns | 620 s |
| slow, 1.2 ns codes | 90.6 ns | 5 min 7 s, 3.4 s/ns | 5 min 40 s, 3.8 s/ns | 628 s |
| fast, 1.2 ns codes | 90.6 ns | 4 min 47 s, 3.2 s/ns | 6 min 27 s, 4.3 s/ns | 675 s |
| tt, 1.2 ns codes | 90.6 ns | 6 min 13 s, 4.1 s/ns | 6 min 36 s, 4.4 s/ns | 769 s |

The bench as it now stands took 2072 s of CPU at the three corners, about 35 CPU-minutes, against about 61 CPU-minutes for three corners at the 1212 s of the tt run before, so a whole sign-off run spends about 26 CPU-minutes (about 40%) less on it. The machine was more loaded during the last tt run, so its rate per simulated ns was higher than in the trial. The 1.2 ns staircase of the trial saved another 8 ns a temperature (about 1 CPU-minute a corner), but it moved the local gain by up to 6%, so it was not kept.

## 5. Whole run at commit 9d875a6

The whole `.ci/run` on a clean clone (empty HOME, CI set, nothing else running on the 8 cores) at commit 9d875a6 took 74 min 58 s from install to verdict, and its processes used 431 CPU-minutes (7.2 CPU-hours, user time of the whole run, including 1.4 minutes of unit tests). It ended SIGNOFF OPEN. The spec check took 3087 s and the faults check 1288 s. The table below gives each bench's runs, read from the run folders (the time from each run's command file to its last output file). The load average stayed between 8 and 11, so the wall time of a single-threaded run is at least its CPU time.

| Bench | Runs | Wall time, all runs | Longest run | Note |
|---|---|---|---|---|
| loop | 3 corners | 92.7 min | 33 min 5 s (tt) | ngspice CPU 2612 s at tt, 2565 s at slow, 2427 s at fast; settling and transistor runs about 1300 s each |
| model | 3 corners | 61.8 min | 21 min 29 s | two workers |
| iq | 90 samples | 49.7 min | 38 s | settled start, 2.8 ns a sample |
| tuning | 6 | 39.5 min | 7 min 33 s | |
| startup | 6 | 35.7 min | 7 min 16 s | |
| vco | 6 | 30.2 min | 5 min 27 s | |
| order | 3 corners | 29.9 min | 10 min 29 s | eight starts a corner |
| outbuf | 6 | 19.1 min | 3 min 22 s | |
| logic | 1 | 1.1 min | | |
| fault pump_up_width | model bench at 3 corners | 32.4 min | | |
| fault coil_loss_at_dc | vco bench at 6 points | 21.5 min | | |
| fault q_invert_unreset | logic bench | 0.6 min | | |

The whole run is still over the 5 CPU-hours by about 2.2 CPU-hours, and the loop bench at tt took 33 minutes, over the 30 minutes of one bench. The loop bench holds 127 CPU-minutes over its three corners, of which the 6 µs settling run and the ten-cycle transistor run take about 21 minutes each a corner. The settling run locked in 0.4 to 3.1 µs in the runs recorded in the notes on the loop, so a settling run cut at 4 µs would save about 7 CPU-minutes a corner. The pump fault runs the model bench at every corner because bandwidth_low holds at every corner, 32 CPU-minutes for one catch. These are the next cuts to make, with the model bench's core runs (three to five a corner).

## 6. Model bench on short runs and Verilator

The model bench now runs the dividers and the detector for less simulated time, runs its two cocotb cases in Verilator from one build a corner, and lets the ramp's harness wake every 32 control periods while the loop rests (notes on the loop model, sections 7.1, 7.7 and 7.8). The runs below were made with `signoff sim signoff/quelldrift.toml model --corner C` and two workers, one corner at a time, beside single-threaded runs of other work on the 8-core machine (load average 5 to 9). The ngspice times are the bench's own tally (wall time of each run, so a loaded machine inflates them). The cocotb times are the real time that cocotb reports for each case. The CPU time is the user and system time of the whole `signoff sim` call (/usr/bin/time), which holds every process of the bench.

The next table compares the runs at tt before the change (commit 5843538) and after it (commit d712d8e).

| Run | Before | After |
|---|---|---|
| core_band16, 17 and 18, 10 ns each | 68.0, 84.7 and 84.8 s | 71.8, 68.3 and 72.9 s |
| pump, 830 ns | 6.7 s | 8.1 s |
| detector | 64.2 s for 66 ns, four copies | 4.8 s for 29.8 ns, the in-phase copy alone |
| divider_fast, 5 GHz | 54.0 s for 12 ns at 1 ps steps (4.50 s/ns) | 40.8 s for 9.8 ns at 2 ps steps (4.16 s/ns) |
| divider_slow, 1 GHz | 130.4 s for 36 ns at 1 ps steps (3.62 s/ns) | 13.9 s for 5.3 ns at 2 ps steps (2.62 s/ns) |
| kicks, 10.4 ns | 96.7 s | 84.6 s |
| drift_cold and drift_hot, 4 ns each | 37.2 and 42.9 s | 32.5 and 30.2 s |
| noise runs, 13 | 10.5 s | 14.2 s |
| ngspice in all | 680.6 s | 443.3 s |
| lock_time, two cold starts (55.7 µs) | 11.7 s in Icarus | 2.0 s in Verilator, after its build |
| ramp, 16.54 ms | 398.9 s in Icarus (24.1 s per simulated ms) | 78.0 s in Verilator (4.72 s per simulated ms) |
| whole bench, wall time | 13 min 40 s | 6 min 54 s |
| whole bench, CPU time | 1026 s (17.1 min) | 566 s (9.4 min) |

The slow and fast corners after the change are given in the next table. The planted pump fault (tests/faults/pump_up_width.patch) was applied to a copy of the tree and the bench run at slow, where bandwidth_low failed at 0.764 MHz against its 1 MHz limit (1.233 MHz without the fault).

| Run | slow | fast | slow with the pump fault |
|---|---|---|---|
| ngspice in all | 504.9 s | 494.2 s | 398.6 s |
| lock_time | 1.8 s | 2.0 s | |
| ramp, 16.54 ms | 72.1 s (4.36 s per simulated ms) | 68.8 s (4.16 s per simulated ms) | |
| whole bench, wall time | 7 min 24 s | 6 min 25 s | 5 min 51 s |
| whole bench, CPU time | 602 s (10.0 min) | 578 s (9.6 min) | 484 s (8.1 min) |

In the whole run at commit 9d875a6, with the CI machine fully loaded, the bench spent 1111 to 1268 s in ngspice and 513 to 555 s on the ramp at each corner, 86 minutes over the three corners for those two alone, and the pump fault ran the bench at every corner again. The three corners now take 29 CPU-minutes on this machine.

The ramp costs 4.2 to 4.7 s per simulated ms in Verilator, against 24 s in Icarus. Of Icarus's time about 12 s per ms goes to qd_ctrl itself, because Icarus interprets the loops that set the thermometer lines at every clk_ctrl edge. An Icarus run of qd_ctrl outside the tree, with the lines set by a shift instead, took half as long. The rest was Python at every wake, which the numpy packing of the plan and the 32-period wakes cut by about three. In Verilator the ramp's time is mostly the loop model's own kernel (about 7.6 µs a reference cycle) and cocotb's work at each wake. A Verilator build takes about 40 s of CPU (four compiler processes for about 15 s), once a corner.

The core runs, the kicks and the drift runs were left as they were. In the core runs of the whole run the frequency over the last 0.4 ns of a hold differs from that over its first 0.4 ns by 3 to 4 MHz on the second level and by 10 to 15 MHz on the first, so a shorter hold or settling would move the tuning curves. Taking every other kick of that run's kick data moved the oscillator's phase noise at 1 MHz by up to 2.7 dB, so the 20 kicks stay.

## 7. Loop bench with the stopped settling run

The loop bench now finds its band from short still runs, sweeps only the chosen band across the window, and stops the settling run once the phase error has held the lock band for 40 reference cycles (notes on the loop, section 3). The transistor run now waits for the hold fit, because it starts from the hold fit's lock voltage and first fdiv edge (notes on the loop, section 3.5). The runs below were made with `signoff sim signoff/quelldrift.toml loop --corner CORNER` in this worktree, one corner at a time, with other single-threaded runs on the 8-core machine (load average about 6). The per-run figures are wall times from run_times.txt. The bench's ngspice runs used 96% of the summed wall time as CPU time at tt, so on this load a run's wall time is close to its CPU time. The first column is the tt run of the whole run at commit 9d875a6 (load average 8 to 11).

| Run | Simulated | tt, commit 9d875a6 | tt, commit eee32c0 | tt, commit 0c70b06 | s per simulated ns, 0c70b06 |
|---|---|---|---|---|---|
| band search | 12 ns a band, now 4.4 ns a band | bands 15, 16 and 17, 230, 230 and 172 s | still runs of bands 15, 16 and 17, 54, 54 and 58 s | 46, 49 and 45 s | 10.3 to 11.2 |
| sweep of the chosen band | 12 ns | (in the band search) | 135 s | 112 s | 9.4 |
| hold fit | 11.2 ns | 197 s | 120 s | 120 s | 10.7 |
| settling run | 6 µs, now 1.61 µs | 1298 s | 292 s | 349 s | 0.22 |
| pump, detector, filter | 830 ns, 66 ns, AC | 7, 76 and 0.4 s | 7, 69 and 0.4 s | 7, 68 and 0.4 s | |
| transistor run | 68.5 ns | 1323 s | 1077 s | 907 s | 13.2 |
| ngspice CPU, all runs | | 2612 s | 1799 s | 1572 s | |
| whole bench, `signoff sim` | | 33 min 5 s | 24 min 9 s | 20 min 38 s | |

The two runs at tt gave the same figures, and their times differ by the load of the machine. At tt the bench used 31 to 40% less CPU, and most of the saving is the settling run, which locked at 1.27 µs and stopped at 1.61 µs. The chain from the first still run to the end of the transistor run took 20 to 24 minutes and 21 to 25 CPU-minutes, 15 to 18 of them in the transistor run. A bench of about 1300 s a corner, with 15 CPU-minutes from the first still run to the end of the transistor run, would need the transistor run at about 5 s per simulated ns.

The slow and fast corners followed at commit 0c70b06, which adds only a figure computed in Python. The table below gives their runs and the whole run's runs at commit 9d875a6 for comparison, in seconds of wall time from run_times.txt.

| Run | slow, 9d875a6 | slow, 0c70b06 | fast, 9d875a6 | fast, 0c70b06 |
|---|---|---|---|---|
| band search | sweeps of bands 15, 16 and 17, 232, 231 and 177 | still runs of bands 15, 16 and 17, 36, 37 and 36 | sweeps of bands 15 and 16, 208 and 210 | still runs of bands 15 and 16, 57 and 56 |
| sweep of the chosen band | (in the band search) | 97 (band 17) | (in the band search) | 142 (band 15) |
| hold fit | 181 | 94 | 172 | 102 |
| settling run | 1266 (6 µs) | 167 (1.21 µs) | 1200 (6 µs) | 199 (1.39 µs) |
| pump, detector, filter | 78 | 80 | 56 | 66 |
| transistor run | 1290 | 931 (13.4 s/ns) | 1217 | 844 (12.4 s/ns) |
| ngspice CPU, all runs | 2565 | 1453 | 2427 | 1456 |
| whole bench, `signoff sim` | | 19 min 58 s | | 19 min 9 s |

Over the three corners at commit 0c70b06 the loop bench now takes 4481 s of CPU (74.7 CPU-minutes, 1450 to 1570 s a corner) against 7604 s (127 CPU-minutes) in the whole run at commit 9d875a6, which saves about 52 CPU-minutes of the run's 7.2 CPU-hours. The lower load on the machine accounts for part of the shorter transistor runs, whose decks did not change in cost.

Two changes to the transistor run were timed outside signoff on a 6 ns deck at tt, with one other run of the bench on the machine. The results are given in the following table.

| Deck | Output points | CPU time |
|---|---|---|
| as in the bench, 2 ps steps | 3032 | 96.0 s |
| `save` of only the written vectors | 3032 | 98.6 s |
| 3 ps steps | 2035 | 77.2 s |

Saving fewer vectors gains nothing. Steps of 3 ps cut the CPU time by 20%, and a hold run at 3 ps (96.1 s of CPU for 11.2 ns) gave the same Kvco within 0.2%, vtune capacitance within 0.2%, gate load within 0.7%, divider delay within 0.4 ps and first fdiv edge within 1.5 ps as the bench's hold run at 2 ps. Its f0 was 2.53 MHz lower, the trapezoidal rule's phase lag at the longer step, which moved the fitted lock voltage up by 15.5 mV. The bench keeps 2 ps steps, because the loop_full bench and the notes on the loop compare runs at 2 ps. A change to 3 ps in every deck of the loop bench would save about 5 CPU-minutes a corner.

## 8. iq, tuning, startup and vco benches cut

In the whole run at commit 9d875a6 the runs of the iq, tuning, startup and vco benches and of the coil fault took 176.6 minutes of wall time between them, one core each (section 5). Each was cut where a run simulated more than its rows read, or where a step control cost time without changing the waveform that is measured. The changes are listed in the following table, and the notes on each bench give the figures.

| Bench | Change | Notes |
|---|---|---|
| iq | 2.3 ns a sample instead of 2.8 ns, read from 1.6 ns instead of 2.0 ns, and vss to ground through 1 mΩ | quadrature error and phase order, section 1.8 |
| tuning | vss to ground through 1 mΩ instead of a 0 V source | oscillator core and coils, section 3.5 |
| startup | 8 ps steps instead of 4 ps, with the checks still every 10 ns | oscillator core and coils, section 8.1 |
| vco | both transients run at 4 ps steps instead of 3 ps; a gain run cut to one code edge after its 7 ns start was tried and taken back, because the bench must print Kvco across the window | oscillator core and coils, sections 7.4 and 7.5 |

The runs below were made with `signoff sim` on the 8-core machine beside single-threaded runs of other work (load average 5 to 9), before and after each change at the same point, side by side or one after the other. The CPU time is the user time of the whole `signoff sim` call (/usr/bin/time), and the rate is that time over the simulated time of the run. The next table gives the results.

| Run | Simulated, before | CPU, before | s per ns, before | Simulated, after | CPU, after | s per ns, after |
|---|---|---|---|---|---|---|
| tuning, tt, −40 °C | 90.6 ns | 296 s | 3.3 | 90.6 ns | 197 s | 2.2 |
| tuning, fast, 125 °C | | | | 90.6 ns | 164 s | 1.8 |
| tuning, slow, −40 °C | | | | 90.6 ns | 219 s | 2.4 |
| startup, tt, −40 °C | 149.9 ns | 266 s | 1.8 | 153.8 ns | 136 s | 0.89 |
| startup, slow, −40 °C | | | | 199.4 ns | 153 s | 0.77 |
| startup, tt, 125 °C | | | | 144.3 ns | 117 s | 0.81 |
| startup, fast, 125 °C | | | | 112.4 ns | 97 s | 0.86 |
| vco, tt, −40 °C, gain run cut | 81.3 ns | 248 s | 3.0 | 61.4 ns | 186 s | 3.0 |
| vco, tt, −40 °C, 4 ps | 61.4 ns | 186 s | 3.0 | 61.4 ns | 128 s | 2.1 |
| vco, slow, 125 °C, 4 ps | | | | 61.4 ns | 112 s | 1.8 |
| vco, fast, 125 °C, 4 ps | | | | 61.4 ns | 130 s | 2.1 |
| vco with the coil fault, fast, −40 °C | | | | 61.4 ns | 201 s at 3 ps, 121 s at 4 ps | 3.3, 2.0 |
| vco with the coil fault, fast, 125 °C, 3 ps | | | | 61.4 ns | 150 s | 2.4 |
| iq, tt, six samples | 2.8 ns each | 162 s | 9.6 | 2.3 ns each | 151 s | 10.9 |

The iq samples cost more per simulated ns than the rest, because the operating point with its 909 .ic lines and the first steps take about 5 s of each sample. To compare the iq deck without the load of the machine, sample 1 at tt of each run was run again with ngspice alone, one after the other, with `rusage` at the end. The deck before took 1423 time points, 4472 Newton iterations and 33.1 s of CPU, and the deck after took 1173 points, 3692 iterations and 29.6 s. The 0 V source on vss cost nothing measurable in the iq deck (3.1 iterations a point both times), while in the tuning deck the 1 mΩ path cut the time by a third, as it did in the vco deck (section 4). The startup bench at 8 ps and the vco bench at 4 ps take about half and two thirds of the CPU time of their former steps.

The coil fault stays caught. With the patch applied to a copy of the tree and the gain run cut, the vco bench at fast gave swing_ratio 0.7255 at −40 °C and 0.6365 at 125 °C at 3 ps, the same figures as in the whole run at commit 9d875a6, and 0.7251 at −40 °C at 4 ps, all below the 0.75 of the swing row. Every run went through.

The expected saving in a whole sign-off run is given in the next table. It scales the per-bench times of the whole run at commit 9d875a6 by the cuts measured above. For the vco bench and the coil fault the CPU time of a run fell from 248 s to 128 s at tt, and from the 251 s of wall time of the faulted run at fast and −40 °C in the whole run to 121 s, so both are taken to about half.

| Bench | Minutes of its runs at commit 9d875a6 | Expected saving (CPU-minutes) |
|---|---|---|
| iq | 49.7 | 5 to 9 |
| tuning | 39.5 | 13 |
| startup | 35.7 | 17 |
| vco | 30.2 | 10 |
| fault coil_loss_at_dc | 21.5 | 7 |
| total | 176.6 | 52 to 56 |

The iq range comes from the CPU time of the sample run alone (11%) and from its Newton iterations (17%). The vco and coil fault savings are those of the 4 ps steps alone (about a third of a run), because the gain run stays whole.

## 9. Whole run at commit 54a527e

The whole `.ci/run` on a clean clone (empty HOME, CI set) at commit 54a527e took 59 min 16 s from install to verdict, and its processes used 310.8 CPU-minutes of user time and 2.6 of system time (5.2 CPU-hours, including 2.2 minutes of unit tests). It ended SIGNOFF OPEN, with spec 25 of 35 items passed and every failure on the pending list, and faults 3 of 3 caught. The spec check took 2565 s and the faults check 806 s. Nothing else ran on the 8 cores. The table below gives each bench's runs, read from the run folders as in section 5.

| Bench | Runs | Wall time, all runs | Longest run | Note |
|---|---|---|---|---|
| loop | 3 corners | 71.6 min | 24 min 36 s (tt) | ngspice CPU 1597 s at tt, 1579 s at slow, 1629 s at fast |
| iq | 90 samples | 42.7 min | 36 s | 2.3 ns a sample |
| order | 3 corners | 33.2 min | 11 min 54 s (fast) | eight starts a corner, first read at 7.5 ns |
| model | 3 corners | 26.4 min | 8 min 54 s (tt) | two workers, cocotb cases on Verilator |
| tuning | 6 | 25.5 min | 4 min 18 s | |
| vco | 6 | 23.9 min | 4 min 18 s | 4 ps steps, gain run over every band at 5 GHz |
| startup | 6 | 17.0 min | 3 min 24 s | 8 ps steps |
| outbuf | 6 | 14.4 min | 2 min 30 s | |
| logic | 1 | 1.2 min | | |
| fault coil_loss_at_dc | vco bench at 6 points | 20.7 min | 3 min 42 s | |
| fault pump_up_width | model bench at 3 corners | 20.4 min | 7 min 6 s | |
| fault q_invert_unreset | logic bench | 1.1 min | | |

The run used 120 CPU-minutes less than the run at commit 9d875a6 (section 5), and no bench took more than 25 minutes, but it is still about 13 CPU-minutes over the 5 CPU-hours. The loop bench's transistor runs (about 15 CPU-minutes a corner at 13 s per simulated ns), the iq samples and the order starts are the largest costs left. An earlier whole run at commit bdfa3fd gave the same figures and 310.6 CPU-minutes of user time, and failed in its faults check on a race that commit 54a527e mends: two runs of the model bench rewrote .spiceinit in their shared folder at the same moment, so one ngspice at slow read it half written and ran without the PSP models.
