# quelldrift

quelldrift is a 5 GHz quadrature clock PLL on IHP SG13G2. It multiplies a 156.25 MHz reference by 32 and drives four phases at 1.2 V CMOS levels into a quarter-rate 20 Gb/s serializer. The oscillator is an enhanced-swing class-D quadrature VCO on a 0.4 V rail: two transformer-coupled class-D cells whose gate bias is set apart from the drain supply, joined by one top inductor whose second-harmonic current pulls them into quadrature. Everything else runs from 1.2 V.

This release holds the whole loop on first-cut transistors, hand-written in SPICE with junction areas and estimated wire loads, locked at the typical corner. The control logic, the loop model and the drawn oscillator core are not built yet, and their rows stand in signoff/pending.

## 1. Block diagram

```
 ref_in ──► qd_pfd ──► qd_cp ──► qd_filter ── vtune ──► qd_vco_core ◄──► qd_coils
 (50 Ω)      │  ▲        │ window comparator                │ I±, Q± half sines
             │  │        ▼                                  ▼
             │  │     vt_hi, vt_lo                     qd_outbuf ×4 ──► clk0 clk90 clk180 clk270
             │  │                                         │ qd_order_flop     (serializer load)
             │  └── fdiv ◄── qd_div16 ◄── qd_div2 ◄──────┘ clk0, clk180
             ▼
          clk_ctrl (ref/2) ──► control logic (later) ──► band, fine, q_invert, icp_trim, enables
 qd_bias ──► vg, pump reference, vmid, window thresholds, CML tail bias
```

Each block is one SPICE subcircuit in circuits/, and circuits/quelldrift.sp only connects them. The logic's control pins (band and fine thermometer lines, q_invert, buf_en, bias_en, preset, icp_trim) are ports of the top level until the logic exists.

## 2. Results

Every figure below is from the schematic (SPICE netlists with junction areas and estimated wire loads, no layout) and comes from the whole `signoff run` of `.ci/run` at commit 97267a5, unless the row says otherwise. The worst value over the corners that were run is given, with where it occurs. The corners are tt (1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C, resistors and capacitors at their worst case) and fast (ff, 1.26 V, −40 °C, best case), with the oscillator rail at 0.40, 0.38 and 0.42 V and coil Q of 11, 10 and 12.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| range_low | ≤ 4.88 GHz | 4.655 GHz | fast, 125 °C | tuning | met |
| range_high | ≥ 5.12 GHz | 5.421 GHz | slow, −40 °C | tuning | met |
| band_overlap | ≥ 5 MHz | 19.7 MHz | slow, −40 °C | tuning | met |
| range_div31 (stretch) | ≤ 4.82 GHz | 4.655 GHz | fast, 125 °C | tuning | met |
| swing | 0.75 to 1.10 | 0.768 | slow | vco | met |
| cgs_share | ≤ 0.20 | 0.182 | fast | vco | met |
| oxide_stress | ≤ 1.65 V | 1.386 V | fast | vco | met |
| lock_typical | locked = 1 | 1 | tt | loop (settling run and transistor run) | met |
| lock_corners | locked = 1 | 1 at tt and fast; no value at slow | slow | loop | pending |
| power | ≤ 36 mW | 21.4 mW | tt | loop (transistor run, both rails, outputs into 100 fF) | met |
| osc_start (own row) | ≤ 2000 ns | 165 ns | slow, −40 °C | startup | met |
| iq_error, phase_order, order_exercised | | | | iq, order | not built yet |
| jitter, spur, bandwidth, phase_margin, lock_time, lock_in_window, ramp_slips | | | | model | not built yet |
| model_agreement | ≤ 20% | | | loop with the model | not built yet |
| logic and flow rows | | | | logic, flow | not built yet |

At tt the loop bench fitted the oscillator at band 16 to 4.991 GHz at mid window with 132 MHz/V and 359 fF on vtune. Its settling run (detector, pump, filter and bias on transistors, oscillator and dividers behavioural) locked 1.33 µs after the preset with a static error of 17 ps. Its transistor run, the whole of circuits/quelldrift.sp started in lock with fdiv 64 ps early, counted 11 reference and 11 fdiv edges with 32 clk0 edges in every fdiv period, and corrected in the right direction (net dn of 896 ps, vtune down 13 mV). At fast the same two runs locked too (band 15, 200 MHz/V, 25.5 mW). No figure here is a jitter figure: the runs are noiseless.

At slow the output slice gives no clock, so fdiv never toggles in the transistor run, although the settling run locked (1.79 µs). The reasons stand in signoff/pending, and the design notes in doc/notes give each block's figures.

The tuning curves and the lock transient of the tt runs are in doc/plots (tuning.png and lock.png), drawn by quelldrift.plots from the same run. `make plots` draws them from fresh runs.

## 3. Ports

The top level has the ports below. The band code B drives band0 to band30 with bandK high for K < 31 − B, and the fine code F drives fine0 to fine14 with fineK high for K < 15 − F, so the frequency rises with either code.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V ±5% |
| vosc | supply | oscillator rail, 0.4 V ±5% |
| ref_in | input | 156.25 MHz CMOS reference, through 50 Ω with 100 ps edges |
| clk0, clk90, clk180, clk270 | output | 5 GHz phases, clk0 (I) leading clk90 (Q) by 90°, each into 100 fF |
| clk_ctrl | output | ref_in divided by 2 |
| fdiv | output | the divided oscillator, for the logic's counters |
| order | output | 0 when I leads Q at the outputs |
| vt_hi, vt_lo | output | vtune above 0.7083·vdd, below 0.2917·vdd |
| bias_en | input | enables qd_bias |
| buf_en | input | output slices on; low holds the clocks low |
| q_invert | input | swaps Q+ and Q− in the Q slices |
| preset | input | holds the filter at vmid and stops the pump |
| trim1, trim0 | input | icp_trim, held at its nominal code 01 (100 µA) |
| band0 to band30, fine0 to fine14 | input | bank thermometer lines |

## 4. Use

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (its PSP models compiled for ngspice), Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt), and the sign-off command `signoff`, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN.

Two commands do all the set-up and checking:

| Command | What it runs |
|---|---|
| `make` | the loop bench at the typical corner, which prints `locked` |
| `make test` | the unit tests, then `signoff run signoff/quelldrift.toml` whole, and prints signoff/pending |

Longer runs are make targets whose results are recorded in doc/notes: `make loop-full` (the whole loop on transistors from the preset), `make swaps` (the loop closed on behavioural blocks, then each block swapped in), and `make plots` (doc/plots/tuning.png and doc/plots/lock.png, from fresh runs at tt).

The specification names numba for the loop model and cocotb for the logic bench. Neither part is built yet, so neither package is used.

## 5. Contents

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level |
| benches/ | ngspice decks of the tuning and vco benches, block benches, behavioural blocks |
| quelldrift/ | measurement code, post scripts and the loop bench |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test cases and the planted faults |
| doc/ | design review, design notes and plots |
