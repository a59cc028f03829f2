.. ===========================================================================
.. datasheet.rst      quelldrift 5 GHz quadrature clock PLL
.. ===========================================================================

quelldrift datasheet
====================

1. Function
-----------

quelldrift is a 5 GHz quadrature clock PLL on IHP SG13G2. It multiplies a
156.25 MHz reference by 32 and drives four phases (clk0, clk90, clk180 and
clk270) at 1.2 V CMOS levels into a quarter-rate 20 Gb/s serializer. The
oscillator is an enhanced-swing class-D quadrature VCO on a 0.4 V rail: two
transformer-coupled class-D cells with their gate bias set apart from the
drain supply, pulled into quadrature by one top inductor. Its band is set by
a 31-cell thermometer bank of cap_cmim and a 15-cell fine bank, and it is
tuned within the band by an accumulation varactor. The divide ratio of 32 is
a CML divide-by-2 followed by a TSPC divide-by-16. A tri-state detector, a
current-steering pump with a window comparator on vtune and a third-order
passive filter close the loop. The control logic qd_ctrl runs on the
reference divided by 2 (78.125 MHz). It starts the oscillator, sets its
phase order, searches the band by counting, detects lock and loss of lock,
and tracks slow drift with the fine bank.

The macro is shown in the block diagram below. The coils are pi models
outside the drawn core, with a quality factor of 10 to 12.

.. code-block:: text

    ref_in ──► qd_pfd ──► qd_cp ──► qd_filter ── vtune ──► qd_vco_core ◄──► qd_coils
    (50 Ω)      │  ▲        │ window comparator                │ I±, Q± half sines
                │  │        ▼                                  ▼
                │  │     vt_hi, vt_lo                     qd_outbuf ×4 ──► clk0 clk90 clk180 clk270
                │  │                                         │ qd_order_flop
                │  └── fdiv ◄── qd_div16 ◄── qd_div2 ◄──────┘
                ▼
             clk_ctrl (ref_in / 2) ──► qd_ctrl ──► band, fine, q_invert, enables, preset
                                          ▲ ▼
             rst_n, register port ────────┘ └──► lock, lol
    qd_bias ──► vg, pump reference, vmid, window thresholds, divider tail bias

2. Ports
--------

The macro has the ports in the following table. The analog top level
(circuits/quelldrift.sp) also brings out the pins between it and qd_ctrl,
which the macro joins inside.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V ±5%
   * - vosc
     - supply
     - oscillator rail, 0.4 V ±5%
   * - ref_in
     - input
     - 156.25 MHz CMOS reference, through 50 Ω with 100 ps edges
   * - rst_n
     - input
     - asynchronous reset, active low, released through a two-flop
       synchroniser in each clock domain
   * - reg_addr[3:0], reg_wdata[7:0], reg_wr
     - input
     - register port, synchronous to clk_ctrl (ref_in divided by 2)
   * - reg_rdata[7:0]
     - output
     - register read data, registered
   * - clk0, clk90, clk180, clk270
     - output
     - 5 GHz phases, clk0 (I) leading clk90 (Q) by 90°, each into 100 fF
   * - lock
     - output
     - high after four consecutive lock windows of exactly 256 fdiv edges
   * - lol
     - output
     - loss of lock, sticky until written clear in status

3. Register map
---------------

The register port is synchronous to clk_ctrl. A register is written on the
clk_ctrl edge where reg_wr is high, and reg_rdata shows the register
addressed on the previous cycle. Writes in the first two cycles after rst_n
rises are ignored. The registers are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 12 16 50 12

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0x0
     - mode
     - read, write
     - [1:0] 0 power-down, 1 search, 2 track, 3 frozen bank; every write
       restarts the sequencer
     - 2
   * - 0x1
     - band_set
     - read, write
     - [4:0] band code of frozen bank
     - 16
   * - 0x2
     - fine_set
     - read, write
     - [3:0] fine code of frozen bank
     - 8
   * - 0x3
     - status
     - read, bit 1 write-1-to-clear
     - [0] lock, [1] lol, [2] cal_fail, [3] order_swapped
     - 0
   * - 0x4
     - band
     - read
     - [4:0] band code in use
     - 16
   * - 0x5
     - fine
     - read
     - [3:0] fine code in use
     - 8
   * - 0x6
     - state
     - read
     - [3:0] sequencer state (section 4)
     - 0
   * - 0x7
     - fail_cause
     - read, write-1-to-clear
     - [0] search ended off an end code, [1] no lock in ten windows,
       [2] tracker at the end of the fine range, [3] order flop read 1 after
       correction
     - 0
   * - 0x8
     - icp_trim
     - read
     - [1:0] pump current code, fixed at 01 (100 µA)
     - 1
   * - 0x9 to 0xF
     -
     - read
     - 0
     - 0

4. Start-up sequence and modes
------------------------------

4.1 Start-up
~~~~~~~~~~~~

Every start of the oscillator, from reset, out of power-down or after any
write to the mode register, runs the steps of the next table in order.
Frozen bank skips only the band search. The three steps that correct the
phase order run only when the first read of the order flop gives 1, because
super-harmonic coupling settles in either order. q_invert is cleared before
the first read, and after correction the flop must read 0, or cal_fail is
raised with fail_cause bit 3. q_invert changes only while buf_en is low, so
no output glitches.

.. list-table::
   :header-rows: 1

   * - Step
     - State (code)
     - bias_en
     - buf_en
     - q_invert
     - preset
     - Wait (clk_ctrl cycles)
     - Wait
   * - rest
     - OFF (0)
     - 0
     - 0
     - 0
     - 1
     - 8, held in power-down
     - 0.10 µs
   * - bias
     - BIAS (1)
     - 1
     - 0
     - 0
     - 1
     - 32
     - 0.41 µs
   * - oscillator start
     - OSCILLATOR (2)
     - 1
     - 0
     - 0
     - 1
     - 128
     - 1.64 µs
   * - order read
     - ORDER_READ (3)
     - 1
     - 1
     - 0
     - 1
     - 24
     - 0.31 µs
   * - outputs held low
     - ORDER_MUTE (4)
     - 1
     - 0
     - 0
     - 1
     - 8
     - 0.10 µs
   * - select inverted
     - ORDER_INVERT (5)
     - 1
     - 0
     - 1
     - 1
     - 8
     - 0.10 µs
   * - order check
     - ORDER_CHECK (6)
     - 1
     - 1
     - 1
     - 1
     - 24
     - 0.31 µs
   * - band search
     - SEARCH (7)
     - 1
     - 1
     - order_swapped
     - 1
     - 1303, or 1564 when code 0 needs its count
     - 16.7 or 20.0 µs
   * - loop closure
     - CLOSE (8)
     - 1
     - 1
     - order_swapped
     - 0
     - 1
     - 0.01 µs
   * - lock wait
     - LOCK_WAIT (9)
     - 1
     - 1
     - order_swapped
     - 0
     - until lock; cal_fail after 10 windows (1280)
     - up to 16.4 µs
   * - tracking (track mode)
     - TRACK (10)
     - 1
     - 1
     - order_swapped
     - 0
     - none
     -
   * - hold (search, frozen bank)
     - HOLD (11)
     - 1
     - 1
     - order_swapped
     - 0
     - none
     -

The band search is a binary search from code 16 with preset asserted, so
vtune sits at vmid. Each trial counts fdiv edges over 256 clk_ctrl cycles
against a target of 512, and the search ends on whichever of the two
bracketing codes counted nearer the target. A search that ends at code 0 or
31 more than 3 counts (29 MHz) on the wrong side raises cal_fail with
fail_cause bit 0. Lock is asserted after four consecutive windows of 128
clk_ctrl cycles with exactly 256 fdiv edges. Any window off by one count or
more clears lock and sets lol. A loop that has not locked by the tenth
window after closure raises cal_fail with fail_cause bit 1.

4.2 Modes
~~~~~~~~~

The mode register selects one of four modes, given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 16 76

   * - Code
     - Mode
     - Operation
   * - 0
     - power-down
     - bias, oscillator and slices off, outputs low, preset held
   * - 1
     - search
     - band search at every start, then codes held after lock
   * - 2
     - track (reset)
     - band search at every start, then the fine code steps by one when
       vt_hi or vt_lo has held for 64 clk_ctrl cycles; a step beyond code 0
       or 15 raises cal_fail with fail_cause bit 2
   * - 3
     - frozen bank
     - band_set and fine_set are used with no search, then held

A stopped reference also stops clk_ctrl. A watchdog in the fdiv domain
flags it after 64 fdiv cycles, takes lock low and lol high at once, and
restarts the lock windows when the reference returns, so lock returns only
after four good windows. rst_n recovers from any state.

4.3 Integration model
~~~~~~~~~~~~~~~~~~~~~

integration/quelldrift.sv models the whole macro for simulations of the
SerDes tile. It carries the ports of section 2 and instantiates qd_ctrl from
rtl/ unchanged, around a behavioural oscillator, dividers and loop with the
lock timing of the loop model at tt. Its own Icarus testbench runs a cold
start in each phase order, a mode change, a stopped reference and a tank
beyond the bank (notes on the integration model).

5. Electrical characteristics
-----------------------------

Every row below is held by the sign-off command at every corner it names:
tt (1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C, resistors, capacitors and
bipolars at their worst case) and fast (ff, 1.26 V, −40 °C, best case), with
the oscillator rail at 0.40, 0.38 and 0.42 V and coil Q of 11, 10 and 12.
Rows with a temperature range run at −40 and 125 °C at every corner, and the
figure is the worst of both. The margin is the distance of that figure from
its limit (negative where the row is missed). The source column says what
was simulated. The oscillator core runs as its own extraction from the drawn
layout wherever a bench holds it, and every other block is its schematic
(hand-written SPICE with junction areas and estimated wire loads). Model rows
come from the sampled loop model fitted at each corner to block runs on
those netlists, and the logic and flow rows from the RTL. A row marked
pending stands in the project's pending list with its three recorded
attempts (section 10). The table lists every row of the specification and
the project's own rows.

.. generated rows

.. end of rows

6. Power
--------

The whole loop on transistors at tt takes the power of the row power, on
both rails with the outputs into their load. The blocks' own benches give
the split below, each block alone with its bench's load, so the sum differs
from the whole loop's figure. The logic's power comes from the flow's power
report at the typical corner of the Liberty (1.2 V, 25 °C) with the flow's
default switching activity, and it is an estimate.

.. generated power

.. end of power

7. Jitter and phase noise
-------------------------

Integrated jitter from 10 kHz to 40 MHz is a model estimate. The oscillator's
phase noise comes from .noise at twelve bias points of its cycle, weighted by
its impulse sensitivity function from charge kicks, and the pump and filter
resistors' noise from .noise of the blocks. Each source is shaped by the
fitted loop at its corner. The reference receiver, the detector and the
dividers are not in the estimate. The oscillator's share counts the coils'
baseband noise as if it charged the tank, which overstates it (design
review, R5-13). The following table gives the share of each source.

.. generated noise

.. end of noise

The phase noise by source at tt is plotted in doc/plots/phase_noise.png.

8. I/Q error
------------

The untrimmed I/Q error is measured on 30 fixed-seed mismatch samples at
each corner, each started from the settled nominal state of its corner, on
the extracted core with the slices, the order flop and qd_div2 as schematics.
The error of a sample is the largest deviation from 90° between adjacent
outputs. The distribution by corner is given below. A sample that did not
settle within its run gives no figure.

.. generated iq

.. end of iq

9. Area
-------

The oscillator core is drawn (119.3 × 309.2 µm) and its area is the
sign-off tool's figure. The logic's is the routed block's from the flow.
The other blocks are not drawn, so their area is the sum of their devices'
drawn areas from the schematics: gate and diffusion of each transistor, the
plates of each MIM capacitor and the bodies of each resistor with 1 µm heads.
It holds no spacing, wells or wiring, and a drawn block is typically two to
four times larger. The coils, as pi models, have no area here. The table
gives each block.

.. generated area

.. end of area

10. Open rows and estimates
---------------------------

The figures above that are estimates are the jitter and spur rows and every
other model row (the loop model fitted to block runs), the power split by
block and the logic's power (section 6), and the area of the blocks that
are not drawn (section 9). The rows that the design misses stand in the
project's pending list with their reasons and three recorded attempts each.
They are the output slices at the slow corner (clock_high, clock_low,
clock_duty_min, div2_count), the I/Q error, the share of the switches' gate
capacitance, and the agreement of the model's step response with the
transistor run. The sign-off tool can't read the core's varicap copy, so the
core's LVS, extraction and swing rows stand as tool rows there, with the
netgen match of the project's own extraction and the vco bench's swing on it
in their place.

11. Plots
---------

The plots below are in doc/plots, drawn by quelldrift.plots from a whole
run and by layout/plot.py from the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Plot
     - Contents
   * - tuning.png
     - tuning curves of every band at tt, extracted core (tuning bench)
   * - lock.png
     - lock transient of the loop bench's settling run at tt
   * - phase_noise.png
     - phase noise by source at tt, from the model bench
   * - layout.png
     - the drawn oscillator core
