.. ===========================================================================
.. design_review.rst      Faults found in the plan and their cover
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed by reading and arithmetic before any circuit was
written (DR-1 to DR-10), and a second reading added two cases (R2-1 and
R2-2). Each fault below was shown with a failing case, and the plan was
changed for it. The table gives the case, its severity, the fix, and the
bench or run that covers it. Where that bench belongs to work not yet built,
the row says so, and the bench stands in signoff/pending.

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
     - Logic bench, not built yet (pending).
   * - DR-3
     - A window of 256 with one count of tolerance shows lock at a 10 MHz
       error and misses a single slip.
     - major
     - Count sampled half a reference period from the fdiv edge, lock at
       exactly 256, lol on any window off by one.
     - Logic bench, not built yet (pending).
   * - DR-4
     - The search can end one band away, so vtune settles outside its window.
     - major
     - End on the nearer of the two bracketing codes.
     - Model and logic benches (lock_in_window), not built yet (pending).
   * - DR-5
     - Power-down then frozen bank restarts the oscillator with a stale
       q_invert.
     - major
     - Every oscillator start runs the phase-order step.
     - Logic bench, not built yet (pending).
   * - DR-6
     - A stopped reference leaves lock asserted.
     - major
     - An fdiv-domain watchdog clears lock and sets lol.
     - Logic bench and Icarus reset test, not built yet (pending).
   * - DR-7
     - The varactors' 0.5 to 0.9 pF on vtune, left out of C3, costs the
       margin down to 54 degrees at slow.
     - major
     - C3 is 1.5 pF in total with the measured vtune capacitance, R3 2.7 kOhm,
       C2 1.5 pF. The behavioural oscillator carries the measured capacitance.
     - vco bench prints vtune_cap_ff; the loop bench fits it at each corner.
       The phase_margin row waits for the model (pending).
   * - DR-8
     - A band-keyed icp_trim reads the band shift of a corner as a gain change
       and cuts the bandwidth.
     - major
     - icp_trim held at its nominal code; ICP times R1 held by the vdd over
       rppd reference.
     - Loop bench runs at the nominal code; the bandwidth rows wait for the
       model (pending).
   * - DR-9
     - The order flop loads clk0 and clk90 only, about 0.8 degrees of I/Q
       error.
     - major
     - Dummy clock and data inputs on clk180 and clk270, and a dummy divider
       input on clk90 and clk270.
     - Block benches of the flop and divider print each pin's capacitance;
       the iq bench is not built yet (pending).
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
       0 after correction. The rule stands in the logic's pending row.
     - Logic bench with both raw orders after a restart at q_invert = 1, not
       built yet (pending).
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
