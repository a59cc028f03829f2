# Run time

The project holds `.ci/run` within 75 minutes on 8 cores, the whole `signoff run` within 7 CPU-hours and each bench within 30 minutes. Every ngspice run is single-threaded, with fixed seeds, and every run ends by count, never by a time limit. The time of a run is read from its run folder (from its command file to its last output file), and the CPU time of a whole run is the user and system time of `.ci/run` from /usr/bin/time.

## 1. Whole run at commit 1ffd3f7

The whole `.ci/run` on a clean clone (empty HOME, CI set) at commit 1ffd3f7 took 30 min 43 s from install to verdict, and its processes used 146.5 CPU-minutes of user time and 1.9 of system time (2.5 CPU-hours, including 76 s of unit tests, 724 passed). Nothing else ran on the machine. Before the sign-off, `make routed` takes qd_ctrl through the flow in build/flow (about 2.5 minutes on 4 cores), whose power file the rebuilt check compares with the committed one. The run took the core's configuration first (SIGNOFF OPEN with its layout fault caught) and then the PLL's, which ended SIGNOFF OPEN with spec 32 of 35 items passed and every failure on the pending list, and faults 3 of 3 caught. The spec check took 1148 s and the faults check 443 s. The table below gives each bench's runs, from the first to the last file of each run folder.

| Bench | Runs | Wall time, all runs | Longest run | Note |
|---|---|---|---|---|
| loop | 3 corners | 14.6 min | 11.3 min | |
| model | 3 corners | 4.9 min | 4.9 min | two workers |
| order | 3 corners | 4.8 min | 4.8 min | eight starts a corner |
| flow | 1 | 3.3 min | | ORFS on 4 cores, the lock run and both power reports |
| vco | 6 | 3.2 min | 1.6 min | |
| iq | 90 samples | 3.0 min | 0.3 min | 2.3 ns a sample from the settled state |
| startup | 6 | 2.8 min | 1.5 min | |
| outbuf | 6 | 2.7 min | 1.6 min | |
| tuning | 6 | 1.6 min | 1.6 min | |
| logic | 1 | 0.3 min | | |

Every bench ran in less wall time than in the whole run at commit 0046c1f (36 min 2 s, 2.8 CPU-hours), where a `make slice-split` run of 42 outbuf runs shared the machine and the longest loop run took 14.0 minutes. The benches' circuits did not change between the two runs, and the difference was not traced beyond that other load. The integration model's test runs in the unit tests, in about 17 s.

## 2. Cost of each bench

Every ngspice run is single-threaded, and signoff runs up to eight at once. The table below gives what each bench simulates and its rate in CPU seconds per simulated nanosecond, from the latest timed runs of that bench with `signoff sim` (schematic), which is how a new bench is tallied before it is added.

| Bench | Runs in a whole run | Simulated a run | Rate | Timed at |
|---|---|---|---|---|
| tuning | 3 corners at −40 and 125 °C | 90.6 ns (1.2 ns a band code, 21 ns staircase) | 1.8 to 2.4 s/ns | commit 9d875a6 and after |
| vco | 3 corners at −40 and 125 °C | 54.3 ns sweep, gain run of 6 ns and 7 ns for each band at 5 GHz, 16 AC probes, 4 ps steps | 1.8 to 2.1 s/ns | after commit 9d875a6 |
| startup | 3 corners at −40 and 125 °C | 112 to 199 ns from rest at 8 ps steps, stopped once settled | 0.77 to 0.89 s/ns | after commit 9d875a6 |
| outbuf | 3 corners at −40 and 125 °C | two transients of 6.6 ns | about 10 s/ns with five to eight runs side by side | commit c30883c |
| iq | 30 samples at each of 3 corners | 2.3 ns from the settled state, with 909 .ic lines | 11 s/ns, about 5 s of it the operating point | after commit 9d875a6 |
| order | 8 starts at each of 3 corners | 10.4 ns from rest at 4 ps steps | 4.7 to 7.7 s/ns | commit 515fb9a |
| loop | 3 corners | still runs of 4.4 ns in two or three bands, a 12 ns sweep, an 11.2 ns hold fit, the settling run (1.2 to 1.6 µs), pump, detector and filter runs, the 68.5 ns transistor run | 10 to 11 s/ns for the oscillator runs, 0.22 s/ns for the settling run, 12.4 to 13.4 s/ns for the transistor run (10.1 to 11.0 in section 1) | commit 0c70b06 |
| model | 3 corners, two workers | core runs of 15 ns in two to six bands, 10.4 ns of kicks, two 9 ns drift runs, 9.8 and 5.3 ns of dividers, 29.8 ns of detector, noise runs, then the two cocotb cases in Verilator (16.54 ms ramp) | 4.2 to 7.8 s/ns for the core runs (section 1), 4.2 to 4.7 s per simulated ms for the ramp | commit d712d8e and section 1 |
| logic | 1 | Icarus reset test and twelve cocotb cases | about 1 minute | |
| flow | 1 | qd_ctrl through ORFS (1873 cells), a lock run of the routed netlist in Icarus (about 2 s), then both typical power reports | 3 min 4 s on 4 cores | `signoff sim` on the work tree of commit 5ff0c75 |

The loop bench's transistor runs, the iq samples and the order starts are the largest costs. The faults add a second run of the benches that their rows name: the coil fault runs the vco bench at all six points and the pump fault the model bench at every corner.

## 3. Cuts made

The cuts below brought the whole run from 7.2 CPU-hours (commit 9d875a6) to 5.2 (commit 54a527e). Each kept every figure that a row reads, within the scatter given in the notes of its bench. A saving is measured where the table says so, and otherwise scaled from the timed runs of that bench.

| Bench | Change | Saving in a whole run |
|---|---|---|
| iq | every sample starts from the settled state of its corner (`make iq-state`) and runs 2.3 ns instead of 3.8 ns from a kick | about 115 CPU-minutes, measured on 90 samples (50 against 165) |
| loop | band from short still runs, one sweep, the settling run stopped once the lock has held for 40 reference cycles, the transistor run started with vg at its running level | 52 CPU-minutes, measured at three corners |
| vco and coil fault | 3 ps and then 4 ps steps instead of 2 ps, vss through 1 mΩ (ngspice's own count at tt, −40 °C: 15779 Newton iterations against 39727) | about 60 CPU-minutes for 3 ps and the 1 mΩ path, scaled from tt; about 17 more for 4 ps |
| tuning | 1.2 ns a band code instead of 2.5 ns, only the codes that can reach the range rows, vss through 1 mΩ | 26 CPU-minutes for the dwell, measured at three corners; about 13 more for the 1 mΩ path |
| startup | pauses by output points instead of timed stops, stop once the amplitude has settled, 8 ps steps | about half the CPU of a run for the 8 ps steps, measured at four points |
| model and pump fault | shorter divider and detector runs, cocotb cases in Verilator instead of Icarus (ramp 4.7 s per simulated ms against 24) | 48.6 to 29 CPU-minutes at three corners, measured, and the pump fault's three runs alike |

## 4. Cuts tried and not kept

- Loop bench at 3 ps steps. A 6 ns deck took 20% less CPU, but the hold fit's f0 fell by 2.53 MHz (the trapezoidal rule's phase lag) and its lock voltage rose by 15.5 mV, and `make loop-full` and the loop notes compare runs at 2 ps. About 5 CPU-minutes a corner.
- Saving only the written vectors of the transistor run. No gain (98.6 s against 96.0 s of CPU).
- A 1.2 ns staircase in the tuning bench. It saved about 1 CPU-minute a corner but moved the local gain by up to 6%.
- A vco gain run cut to one code edge. It kept every row's figure but printed no Kvco.
- Every other charge kick of the model bench. The oscillator's phase noise at 1 MHz moved by up to 2.7 dB.
