.. ===========================================================================
.. design_review.rst      Faults found in the plan and their cover
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed by reading and arithmetic before any circuit was
written (DR-1 to DR-10), and a second reading added six cases (R2-1 to
R2-6). The first loop on transistors was then reviewed from its netlists,
benches, notes and runs (R3-1 to R3-11), and the plan as changed for it was
read once more (P4-1 to P4-5). The design at a later stage was then read for
the logic, the model and the corners (R5-1 to R5-13), and the changed plan
once more (P6-1 to P6-5). Each fault below was shown with a failing case, and
the plan was changed for it. The table gives the case, its severity, the fix,
and the bench or run that covers it. Where the covering row is still missed, it
stands in signoff/pending with its reason, and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Switches at twice minimum length and a coil loss that also sits at DC
       hold the swing at 0.66 of pi times vosc at tt and 0.55 at slow.
     - blocker
     - Switches at 0.13 um with the widest Cgs under a fifth of the tank, and
       coil pi models with a skin-effect branch (1 to 2 Ohm at DC, Q = qcoil
       at 5 GHz).
     - vco bench: swing, coil Q and DC drop at every corner.
   * - DR-2
     - A tank beyond its bank ends the band search at code 0 or 31 and never
       raises cal_fail.
     - blocker
     - cal_fail from the search's end codes and from no lock within eight
       windows.
     - Logic bench: tank_high_track, tank_low_track, tank_high_search and
       tank_low_search put the tank 300 MHz beyond each end of the bank and
       expect cal_fail within 60 us with lock low (row logic_cal_fail).
   * - DR-3
     - A window of 256 with one count of tolerance shows lock at a 10 MHz
       error and misses a single slip.
     - major
     - Count sampled half a reference period from the fdiv edge, lock at
       exactly 256, lol on any window off by one.
     - Logic bench: residual_error (10 MHz, lock stays low) and single_slip
       (lol rises) (row logic_bench).
   * - DR-4
     - The search can end one band away, so vtune settles outside its window.
     - major
     - End on the nearer of the two bracketing codes.
     - Model bench: window_margin_mv over tank offsets across one band step,
       with the logic in the loop (row lock_in_window, met at every corner).
   * - DR-5
     - Power-down then frozen bank restarts the oscillator with a stale
       q_invert.
     - major
     - Every oscillator start runs the phase-order step.
     - Logic bench: power_down_frozen restarts through power-down into frozen
       bank in both raw orders (row logic_bench).
   * - DR-6
     - A stopped reference leaves lock asserted.
     - major
     - An fdiv-domain watchdog clears lock and sets lol.
     - Logic bench: reference_stop (lock falls within 1 us, lol set, lock back
       after four good windows); the Icarus reset test counts unknown outputs
       after reset (row logic_reset).
   * - DR-7
     - The varactors' 0.5 to 0.9 pF on vtune, left out of C3, costs the
       margin down to 54 degrees at slow.
     - major
     - C3 is 1.5 pF in total with the measured vtune capacitance, R3 2.7 kOhm,
       C2 1.5 pF. The behavioural oscillator carries the measured capacitance.
     - vco bench prints vtune_cap_ff; the loop and model benches fit it at
       each corner; model bench row phase_margin, met at every corner.
   * - DR-8
     - A band-keyed icp_trim reads the band shift of a corner as a gain change
       and cuts the bandwidth.
     - major
     - icp_trim held at its nominal code; ICP times R1 held by the vdd over
       rppd reference.
     - Loop and model benches run at the nominal code; model bench rows
       bandwidth_low and bandwidth_high, met at every corner and at both
       passives crossings with R1 at 13 kOhm.
   * - DR-9
     - The order flop loads clk0 and clk90 only, about 0.8 degrees of I/Q
       error.
     - major
     - Dummy clock and data inputs on clk180 and clk270, and a dummy divider
       input on clk90 and clk270.
     - Block benches of the flop and divider print each pin's capacitance, and
       the iq bench runs the core with the four slices, the order flop and the
       divider input (row iq_error, pending).
   * - DR-10
     - Benches on PSP devices at 5 GHz run over the 30-minute aim.
     - major
     - Oscillator runs start near full amplitude from a current kick across
       each tank (a .ic on the tank nodes forces amperes through the coils),
       Kvco from window ends, the two-run loop in CI, the full loop as a make
       target.
     - The first whole run of CI took 42 minutes, the loop bench at tt 39 of
       them; each bench's time is in the notes on run time.
   * - R2-1
     - A restart with q_invert already set can end in the wrong order,
       because the flop sits after the polarity mux and reads the corrected
       order.
     - major
     - The sequencer clears q_invert before each order read and requires a
       0 after correction. The logic bench holds the rule.
     - Logic bench: restart_inverted restarts with q_invert at 1 in both raw
       orders (row logic_bench).
   * - R2-2
     - Every oscillator run started near full amplitude, so a gate bias too
       low to start the core would pass every bench. It held: with vg from a
       replica near threshold (0.50 V at tt) the core does not sustain.
     - major
     - The replica runs at 60 uA/um, which puts vg about 0.3 V above
       threshold (0.717 V at tt). A start from rest is a row of its own.
     - startup bench, row osc_start: qd_bias enabled after the rails and a
       0.2 fC seed, to full amplitude in quadrature within the sequencer's
       2 us, at every corner at -40 and 125 C.
   * - R2-3
     - Kvco fitted from the window ends hides the local slope at the lock
       point, so the bandwidth can fall under 1.0 MHz near a window edge.
     - major
     - Kvco at five or more vtune points across the window for the bands
       that reach 5 GHz, and the bandwidth and margin rows from the local
       slope extremes.
     - vco bench: local Kvco at six points across the window for every band
       that reaches 5 GHz; model bench: bandwidth and margin from the
       extremes of the local slope.
   * - R2-4
     - No bench measures output high, low or duty cycle, so reduced clocks
       into the serializer would pass every row.
     - major
     - Own rows for output high, low and duty cycle on the four slices
       running on the core, at every corner, both temperatures and both
       select settings.
     - outbuf bench: rows clock_high, clock_low, clock_duty_min,
       clock_duty_max and div2_count at -40 and 125 C at every corner, in
       both select settings. The slow corner stands in pending.
   * - R2-5
     - A timeout of eight windows after loop closure (13.1 us) is shorter
       than 8 us of settling and four exact windows, so a good start can
       raise cal_fail.
     - major
     - No lock within ten windows raises cal_fail, and a good start never
       raises it.
     - Logic bench: no lock within ten windows raises cal_fail, and the case
       with 8 us of settling locks with cal_fail low throughout.
   * - R2-6
     - The planned varactor (sg13_lv_nmos) works in depletion and inversion
       only, not in accumulation.
     - major
     - The kit's n-well accumulation varactor (sg13_hv_svaricap) in the core.
     - qd_varactor, a copy of the kit's sg13_hv_svaricap that differs only in
       its well diode, in qd_vco_core; rows varactor_copy and
       varactor_copy_current hold the copy to the kit's cell at 27 C.
   * - R3-1
     - At ss, 125 C, 1.14 V the slice's receiver on one AC-coupled half sine
       sits 0.67 V above its trip point but 0.35 V below, and six stages
       shrink the pulse to a runt, so clk0 sticks high and fdiv never
       toggles.
     - blocker
     - A receiver on a symmetric waveform, four stages or fewer at a fanout
       near 1.5, select and enable out of the chain.
     - outbuf bench rows and the loop bench at slow. The new slice gives
       clocks at tt, fast and slow at 125 C, but not at slow and -40 C
       (pending); the loop locks at slow (lock_corners).
   * - R3-2
     - The inversion-mode varactor gives 107 to 232 MHz/V at mid window over
       the corners, which puts the bandwidth at about 0.95 MHz at slow and
       2.30 MHz at fast.
     - major
     - The accumulation varactor through a wrapper that changes only its
       well diode, a window of about 0.35 to 0.77 V scaled with vdd, local
       Kvco across the window, icp_trim at its nominal code.
     - tuning bench: local Kvco of 134 to 165 MHz/V over the corners and
       temperatures; model bench: bandwidth_low, bandwidth_high and
       phase_margin.
   * - R3-3
     - swing was judged at band 16, mid window, at each corner's own
       temperature, while 125 C at the low window end gave 0.73.
     - major
     - swing, cgs_share and oxide_stress at -40 and 125 C at every corner,
       swing the worst over the bands and both window ends.
     - vco bench: swing worst over every band at both window ends, at -40 and
       125 C at every corner.
   * - R3-4
     - cgs_share was measured on a copy of the switch in the deck, in deep
       triode, so a wider core switch would not move it.
     - major
     - The capacitance of the core's own gate node over the cycle, counting
       everything tapped there and wire.
     - vco bench: cgs_ratio from AC probes of the running core's gip node at
       16 instants of the cycle. It reads 0.32 to 0.36, because Cgd counts
       too; narrower switches met it but missed swing at slow, 125 C (notes on
       the oscillator, section 9), so the row stands in pending.
   * - R3-5
     - The settling run's dividers carried no fitted delay, the oscillator
       was fitted 50 mV around vdd/2 while the loop locks elsewhere, and a
       comparison with the settling run alone cannot see a Kvco error.
     - major
     - Divider delay from short divider runs, Kvco around the lock point,
       the transistor run from the fit's lock voltage, the model compared
       with the ten-cycle transistor run as well.
     - loop bench: sweep and hold fit with the dividers on transistors, the
       transistor run from the sweep's lock voltage, and step_error_pct
       against the settling run and the ten-cycle transistor run (row
       model_agreement, pending on the phase step).
   * - R3-6
     - The whole run took 47 minutes and 3.5 CPU-hours before the iq,
       order, model, logic and flow benches.
     - major
     - The whole run within 5 CPU-hours and 30 minutes of critical path,
       every bench tallied from seconds per simulated ns, independent runs
       side by side, start-up runs ended once settled.
     - Per-bench times and the CPU tally of the last whole run in the notes on
       run time. The iq samples start from a settled state, the startup runs
       stop once settled, the tuning bench dwells 1.2 ns a code, the loop
       bench runs its independent runs side by side and stops its settling
       run once the lock has held for 40 cycles, and the model bench runs
       short divider and detector runs and its cocotb cases on Verilator.
   * - R3-7
     - The loop bench's runner missed ngspice lines such as an ignored
       invalid line, a missing include or an undefined parameter, so a deck
       that lost a line could still print locked = 1.
     - major
     - The runner fails on each of them.
     - tests/test_spice.py: one deck and one test for each kind of ngspice
       line that voids a run.
   * - R3-8
     - The oscillator benches put 30 fF on each tank node, where the slices
       put 36 to 40 fF.
     - major
     - The slices' measured load in every oscillator bench.
     - tuning and vco benches load each tank node with 55 fF, the slices'
       measured load at tt, at every corner (the slices measure 51.0 fF at
       slow and 54.4 fF at fast). The outbuf, iq, order and loop benches
       run the slices themselves on the tank.
   * - R3-9
     - The replica current follows rppd, 51 uA/um at slow and 70 uA/um at
       fast, against a working window of 60 to 70 uA/um.
     - margin
     - Swing at slow and the start from rest at fast and hot run with
       qd_bias in place.
     - vco and startup benches run with qd_bias in place at every corner and
       both temperatures.
   * - R3-10
     - qd_div2 was only clocked by ideal 50% clocks, while the slices gave
       61.9% duty at fast, 125 C, 1.14 V.
     - margin
     - qd_div2 counts the slices' own clocks in the outbuf bench.
     - outbuf bench: qd_div2 counts the slices' own clocks (div2_count), met
       at every corner and both temperatures.
   * - R3-11
     - The power row left out qd_ctrl, 2.90 mW at the default activity, so
       the macro took 36.59 mW.
     - major
     - Clock gates, one Gray register and a buf_2 tree, 0.88 mW in lock.
     - loop bench: power_mw with the flow bench's figure, held by rebuilt.
   * - P4-1
     - The plan had the tuning gain follow the half sine's time density, so
       it predicted the most gain at the crest, where a step moves the
       fundamental least.
     - major
     - Gain share as the square root of 1 - v^2/A^2, window top well under
       the crest.
     - tuning bench: local Kvco of 134 to 165 MHz/V over the corners and
       temperatures; model bench: bandwidth_low, bandwidth_high and
       phase_margin.
   * - P4-2
     - Receivers on the secondary gate nodes add 30 to 37 fF to the 143 fF
       switch at fast, 0.22 to 0.23 of the tank.
     - major
     - cgs_share counts everything on the gate node; a tank-pair receiver
       rejects the common-mode dip.
     - vco bench: cgs_ratio from AC probes of the running core's gip node at
       16 instants of the cycle; the slices receive on the tank pair and add
       nothing there. The row stands in pending (see R3-4).
   * - P4-3
     - A gain measured by counting on the start path costs 61 to 79 us of
       lock time.
     - major
     - No gain measurement on the start path; icp_trim stays at its nominal
       code.
     - Held by the logic (icp_trim at 01); model bench row lock_time, 26 to 28
       us at every corner with the logic in the loop.
   * - P4-4
     - Loop, startup, tuning, vco and iq alone need about 241 CPU-minutes
       as they ran.
     - major
     - 5 CPU-hours with each bench tallied; iq samples and order starts from
       a settled state.
     - Per-bench times and the CPU tally of the last whole run in the notes on
       run time; the iq samples start from a settled state of their corner.
   * - P4-5
     - An agreement check against the settling run alone shares the model's
       fitted Kvco, so a 3.4-fold error would pass.
     - major
     - The model is compared with the ten-cycle transistor run too.
     - loop bench: step_error_pct compares the model with the settling run and
       with the ten-cycle transistor run from its fourth reference edge (row
       model_agreement, pending on the phase step).
   * - R5-1
     - At ss, 1.14 V, -40 C the interpolator's fighting inverters swing only
       0.12 to 0.89 V, so clk0 peaks at 0.70 V and is high for 16% of the
       cycle.
     - blocker
     - A differential front end on inp - inn (AC-coupled NMOS pair, rppd
       loads, select by two pairs sharing them), then self-biased inverters
       and a taper.
     - outbuf bench: clock_high, clock_low, clock_duty_min, clock_duty_max
       and div2_count, met at every corner and both temperatures (duty
       48.0 to 51.4 %, lowest high 1.030 of vdd). The order bench runs the
       select and the enable.
   * - R5-2
     - The loop decks preset qd_div2 and run slow at 125 C only, so no loop
       run sees the slice at slow and cold, and the outbuf bench's miss at
       slow, 125 C is a start artefact.
     - major
     - qd_div2 is judged in the outbuf bench once its start has settled, on
       its real load.
     - outbuf bench: div2_count, counted from 4 ns after a 50 mV split of the
       master, with qd_div16 as the load (met at every corner); unit tests
       of the count window in tests/test_bench_outbuf.py.
   * - R5-3
     - The slices spread 2.6 deg rms and the core alone reaches 4.65 deg at
       fast, where 4 deg in all 30 samples needs about 1.3 deg rms in all.
     - major
     - A shorter slice chain with more area in its first stages, a larger top
       inductor for stronger coupling, and matched slice input capacitance.
     - Later work. The new slice of R5-1 is not in place yet, and the top
       inductor is still twice the primary (2.256 nH). iq_error stands in
       pending.
   * - R5-4
     - With Cgd counted the 168 um switch gives 0.33 to 0.36, and no switch
       of three attempts met that and the swing. Cgs alone is 0.166 to 0.182.
     - ruling
     - The 0.20 limit stays on Cgs to source and ground, as the specification
       names it, with Cgd and the whole gate node printed beside it.
     - Later work. The row's text counts Cgs only, but the vco bench's
       cgs_ratio still counts the whole gate node, with Cgd
       (gate_drain_cap_ff) beside it. cgs_share stands in pending.
   * - R5-5
     - The transistor run starts while vg, tank, filter and dividers still
       settle, so its phase step (+0.06 ps a cycle) sums the loop's correction
       (+1.75 ps) and a drift of the same size.
     - blocker
     - The ±N differenced step: runs stepped by +N and -N are compared on
       their difference, which cancels the start's drift but follows Kvco.
     - Later work. The loop bench still compares the phase step per cycle of
       one transistor run from its fourth reference edge. model_agreement
       stands in pending.
   * - R5-6
     - dn runs 28 to 30 ps a cycle wider than up and every run starts with
       fdiv early, so the sign check passes on a constant error. At slow a run
       that moved away from zero printed locked = 1.
     - major
     - The half-difference of the ±N pair must shrink toward zero by at least
       half the model's correction, with a unit test that fails on a dead
       loop.
     - Later work. lock_typical and lock_corners still take the sign of one
       run (tr_correction_ok), whose unit test passes a constant -50 ps error.
       Neither row stands in pending.
   * - R5-7
     - Over the eight compared edges the largest difference scores 7.0% at
       half Kvco, 13.5% at twice and 14.1% with no loop, and the net pulse
       moves 3.5% for a dead loop.
     - major
     - The differenced correction replaces these figures, and the documents
       stop quoting them as agreement.
     - Later work. The README and the notes on the loop (section 3.3) still
       quote the settling-run, net-pulse and vtune-step figures as agreement.
       model_agreement stands in pending.
   * - R5-8
     - spur_dbc comes from the model with the net switching charge (0.33 fC)
       spread as a leakage, so a zero-net doublet over the 294 ps overlap is
       never measured.
     - major
     - A detector, pump and filter transistor run at slow at lock, with the
       fref line of vtune by FFT times the local Kvco.
     - Later work. spur still comes from the model with the switching charge
       as a leakage (-102.9 dBc at slow). The row is met on that figure and
       does not stand in pending.
   * - R5-9
     - A tank 676 MHz low in search mode ends the search with cal_fail, yet
       lock rises 34 us after release, because a loop 1 MHz off slips only
       once every 19 windows.
     - high
     - A window counts toward lock only with qd_pfd's phase_ok high
       throughout, the count alone judges once locked, and a failed search
       keeps lock low.
     - Later work. qd_ctrl has no phase_ok input, and the logic bench puts the
       tank only 300 MHz beyond each end of the bank. No row stands in
       pending.
   * - R5-10
     - Power-down written 2 us into SEARCH leaves the search running with
       fdiv stopped, so it ends at code 31 with cal_fail set. order_fail has
       the same path from ORDER_CHECK.
     - medium
     - A restart aborts the search, and each cause is latched only in its own
       state.
     - Later work. A mode write sends qd_sequencer to OFF, but qd_band_search
       has no abort and no logic bench case writes the mode during a search.
       No row stands in pending.
   * - R5-11
     - The README claimed lock on transistors at every corner where lock
       comes from the two-run form, and the pending text gave the oscillator
       offset as 0.25 MHz where the notes give 0.25 to 0.80 MHz.
     - major
     - Every sentence takes its figures from one named run, and the lock is
       stated in its two-run form.
     - Later work. The README and the datasheet now give the lock in its
       two-run form, but the model_agreement entry in signoff/pending still
       gives the 0.25 MHz offset.
   * - R5-12
     - The iq samples start from benches/lib/iq_state.sp, another bench's
       settled state that goes stale silently, and are read from 1.6 ns while
       the quadrature still settles.
     - major
     - Each sample settles in its own run, reads about two time constants
       and extrapolates the exponential. The crossings configuration moves
       beside the benches (benches/crossings.toml).
     - Later work. The iq bench still starts every sample from the committed
       state and reads from 1.6 ns. iq_error stands in pending.
   * - R5-13
     - The coils' baseband noise (about 150 pA/sqrt(Hz) at 1 MHz) enters the
       held node as tank current and sets the printed -102.2 dBc/Hz at 1 MHz,
       though in the circuit the coil carries it to the supply.
     - major
     - Noise near the carrier through the sensitivity, noise at the offset
       through the measured pushing of vosc, vg and vtune, and the phase noise
       at 1 and 3 MHz with its figure of merit.
     - Later work. The model bench still takes the offset noise through the
       sensitivity (osc_phase_noise_1mhz_dbc_hz), with no pushing term. jitter
       is met on it and does not stand in pending.
   * - P6-1
     - The slice's 2.60 deg rms splits over every stage, so tripling the area
       of the front stages leaves 1.78 deg, against about 0.7 deg allowed to
       the slice.
     - major
     - The I/Q budget split stage by stage, a taper near fanout 2 with edges
       of 40 ps or less at slow, and a tail that stays saturated through the
       common-mode dip.
     - make slice-split: twelve mismatch samples of the outbuf bench a corner,
       each slice timed stage by stage from its own tank crossing (notes on
       the output slice, section 1.4). The slice spreads 2.57 deg rms at tt
       and 5.27 deg at slow against 0.7 deg, about 1 deg a stage, so
       iq_error stays pending. Edges are 31.6 ps or less at slow and the tail
       keeps 0.20 V through the dip.
   * - P6-2
     - For a 1:1 transformer at k = 0.9 the two modes lie at least 4.36 times
       apart, so a second-resonance row at four times f0 passes at any width.
     - major
     - No such row. cgs_share counts Cgs as named, with Cgd and the whole gate
       node printed beside it.
     - The limits hold no second-resonance row. The rest is later work with
       R5-4, and cgs_share stands in pending.
   * - P6-3
     - At slow a search one count off leaves up to 32 MHz, 0.24 V from vmid,
       beyond the comparator's 0.19 V, so a window veto would turn a good
       start into cal_fail.
     - major
     - Lock qualified by the detector's phase_ok flag instead (R5-9).
     - Later work with R5-9. qd_lock_detect judges the count alone, with
       neither phase_ok nor a window veto. No row stands in pending.
   * - P6-4
     - The start's drift (1.69 ps a cycle) is as large as the correction
       (1.75 ps a cycle), so one run of the ±N pair can move away from zero
       in a working loop.
     - major
     - The sign is judged on the half-difference, which must shrink by at
       least half the model's correction.
     - Later work with R5-6. The ±N pair is not built, and the loop bench
       still judges the sign on one run.
   * - P6-5
     - Settling every iq sample to 0.1 deg takes 2.7 to 4.0 CPU-hours for 90
       samples and brings the whole run to 8.4 to 9.6 CPU-hours.
     - major
     - The time constant measured per corner, each sample read over about
       two of them and extrapolated, a corner's samples in several workers,
       and a budget of 7 CPU-hours and 75 minutes.
     - Later work. The notes on run time set the 7 CPU-hour and 75-minute
       budget, and the last whole run took 2.2 CPU-hours. The settled samples
       of R5-12 are not built.
