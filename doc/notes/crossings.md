# Corner crossings

The sign-off corners pair slow devices with the high-resistance, high-capacitance passives (wcs) and fast devices with the low ones (bcs), at one temperature and supply each. The blocks were also run where these settings cross. The temperature and supply crossings (slow devices at −40 °C and 1.14 V, fast devices at 125 °C and 1.14 V) of qd_bias, qd_pfd, the dividers, qd_outbuf, qd_cp and the order flops are given in the notes of each block. This note gives the oscillator at low supply and the passives against the transistors.

## 1. Runs

The passives crossings use two extra corners in benches/crossings.toml, which includes the sign-off configuration and adds slow_bcs (ss devices, bcs passives, 1.14 V, 125 °C, vosc 0.38 V, qcoil 10) and fast_wcs (ff devices, wcs passives, 1.26 V, −40 °C, vosc 0.42 V, qcoil 12). The configuration is kept out of signoff/ because CI runs every configuration there whole. Each bench was run on it at commit 1f960f1 (schematic), when it still stood in signoff/, partly beside the last runs of a whole run. The same runs are now made with `signoff sim benches/crossings.toml BENCH --corner slow_bcs,fast_wcs`. The vco bench runs both temperatures at each of the two corners. The oscillator at low supply was run with `signoff sim signoff/quelldrift.toml vco --corner fast --at temp=125 --at vdd=1.14` at the same commit.

| Bench | Corner | Wall time |
|---|---|---|
| vco | slow_bcs, −40 °C | 3 min 26 s |
| vco | slow_bcs, 125 °C | 3 min 3 s |
| vco | fast_wcs, −40 °C | 4 min 25 s |
| vco | fast_wcs, 125 °C | 4 min 36 s |
| vco | fast, 125 °C, 1.14 V | 4 min 43 s |
| blk_cp | slow_bcs, fast_wcs | 1 min 25 s, 1 min 28 s |
| blk_outbuf | slow_bcs, fast_wcs | 1 min 19 s, 1 min 17 s |
| outbuf, commit c30883c | slow_bcs and fast_wcs at −40 and 125 °C, fast at 125 °C and 1.14 V | 70 to 82 s each |
| blk_bias | slow_bcs, fast_wcs | 5 s each |
| blk_div2 | slow_bcs, fast_wcs | 1 min 40 s for both, side by side |
| model | slow_bcs, fast_wcs | 9 min 55 s for both, side by side, two workers each |

## 2. Oscillator

The core starts, holds its swing and reaches 5 GHz at every crossing run. The figures of the vco bench are given in the following table.

| Figure | slow_bcs, −40 °C | slow_bcs, 125 °C | fast_wcs, −40 °C | fast_wcs, 125 °C | fast, 125 °C, 1.14 V |
|---|---|---|---|---|---|
| swing_ratio, lowest | 0.820 | 0.778 | 0.815 | 0.765 | 0.785 |
| cgs_ratio | 0.337 | 0.326 | 0.358 | 0.347 | 0.349 |
| stress_v (V) | 1.421 | 1.333 | 1.363 | 1.343 | 1.276 |
| f_ghz at the gate probe | 4.960 | 4.952 | 4.947 | 4.945 | 4.958 |
| Kvco over the window (MHz/V) | 136 to 163 | 114 to 147 | 146 to 189 | 124 to 181 | 132 to 181 |
| vtune_cap_ff | 929 | 916 | 974 | 954 | 979 |
| power_mw | 3.71 | 4.59 | 3.80 | 5.05 | 4.77 |

swing and oxide_stress hold at every crossing, with the lowest swing at fast_wcs and 125 °C (0.765 against 0.75). cgs_share misses at every crossing by the same amount as at the sign-off corners, as the notes on the oscillator (section 9) explain. The local gain at slow_bcs and 125 °C reaches down to 114 MHz/V, against 120 MHz/V at slow and 125 °C in the whole run at commit bdfa3fd, about 5% less. The model bench at that crossing finds a lower figure still (section 4).

## 3. Pump, bias and slice

The pump's current mismatch stays within 3.97% at slow_bcs and 2.55% at fast_wcs, under the 6.1% and 6.8% of the temperature crossings (notes on the charge pump). Its reference current is 19.9 µA and 20.3 µA. qd_bias holds ICP times R1 within 0.6% (icp_r1_norm 1.004 and 0.994), because the reference and the filter's R1 are the same rppd, and vmid settles in 826 ns and 739 ns. The block bench of the slice before the differential front end gave a duty cycle of 48.5% at slow_bcs and 53.0% at fast_wcs, with five runts after enable at slow_bcs. The present slice was run at the crossings on the core itself, in the outbuf bench at commit c30883c, and holds every clock row there, with duty cycles of 47.9 to 55.0 %, the highest at slow_bcs and −40 °C by 0.02 % (notes on the output slice, section 1.5).

The divider bench divides at both crossings, with a duty cycle of 50.9% at slow_bcs and 57.4% at fast_wcs and 21.2 to 22.9 fF on each clock pin.

## 4. Loop model

The model bench was run at both passives crossings on the crossings configuration (now `signoff sim benches/crossings.toml model --corner slow_bcs,fast_wcs`, model fitted to schematic runs). The cap_cmim and rppd parts move the band plan, so the loop locks in band 9 at slow_bcs and band 22 at fast_wcs, against bands 17 and 15 at the sign-off corners. The rows are given in the following table, first at commit 1f960f1 (R1 11.4 kΩ, first staircase level read 3 ns after the kick), then on the sources of commit 772e465 (R1 13 kΩ, first level read after 8 ns), and last at commit 0aec53b, with the model fitted to runs of the drawn core's extraction and the coils re-centred (lock in band 8 at slow_bcs and band 21 at fast_wcs).

| Row | slow_bcs, 1f960f1 | fast_wcs, 1f960f1 | slow_bcs, 772e465 | fast_wcs, 772e465 | slow_bcs, 0aec53b | fast_wcs, 0aec53b |
|---|---|---|---|---|---|---|
| bandwidth_low and bandwidth_high (MHz) | 0.935, 1.280 | 1.396, 1.719 | 1.175, 1.329 | 1.555, 1.744 | 1.127, 1.216 | 1.467, 1.656 |
| phase_margin (°) | 58.6 | 63.6 | 62.2 | 62.9 | 61.8 | 63.2 |
| spur (dBc) | −101.5 | −96.2 | −103.4 | −96.3 | −103.7 | −96.9 |
| jitter (ps rms) | 0.946 | 0.503 | 1.059 | 0.501 | 0.759 | 0.491 |
| lock_time (µs) | 27.37 | 27.37 | 26.24 | 27.88 | 27.88 | 27.88 |
| window_margin (mV) | 115.3 | 128.9 | 112.4 | 130.3 | 113.2 | 130.3 |
| ramp_slips | 0 | 0 | 0 | 0 | 0 | 0 |

With the output slices on the differential front end (sources of commit 4f9fd0e, model fitted to runs of the extracted core, 9 min at one worker a corner, side by side) every row holds again: bandwidth 1.118 to 1.242 MHz at slow_bcs and 1.454 to 1.634 MHz at fast_wcs, phase margin 61.7° and 63.4°, spur −103.8 and −96.8 dBc, lock time 27.88 µs, window margin 113.4 and 130.3 mV and no slip. The jitter estimate at slow_bcs rose from 0.759 to 1.248 ps rms, under the 1.5 ps row (which holds at tt) but over the 1.2 ps stretch; its source split was not read.

At commit 1f960f1 bandwidth_low missed at slow_bcs, 0.935 MHz against 1.0, on a local gain of 110 MHz/V in band 9. That slope was the first step of the model bench's staircase, read while the kicked tank still rang by 3 to 5 MHz. Read after 8 ns, band 9 gives 128 to 140 MHz/V across the window, and with R1 back at 13 kΩ every row holds at both crossings (notes on the loop model, section 8).
