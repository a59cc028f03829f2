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
     - bias and oscillator off, outputs held low, preset held; the output
       slices stay biased and draw supply current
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
beyond the bank (notes on the integration model). The model's band step
(30 MHz at band 16), window (0.35 and 0.85 V), vmid (0.6 V) and oscillator
start (1 µs after bias_en) are the typed-in values of the logic's bench, not
the circuit's. The circuit has a band step of 21.5 MHz at tt (the model
bench's fit to the extracted core, signoff sim at tt on the work tree of
commit 5ff0c75), a window at 15/48 and 31/48 of vdd (0.375 and 0.775 V at
1.2 V), vmid at 23/48 of vdd (0.575 V) and a start of 83 to 165 ns
(osc_start, section 5). Band codes at
lock and the timing of tracker steps in the model therefore need not match
the circuit's.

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
those netlists, and the logic and flow rows from the RTL. The lock rows and
the agreement row come from the loop bench in its two-run form: a settling
run with the oscillator and dividers behavioural, fitted at the corner, and
ten reference cycles of the whole loop on transistors started in lock, which
must count 32 and correct in the right direction. A row marked
pending stands in the project's pending list with its three recorded
attempts (section 10). The table lists every row of the specification and
the project's own rows.

.. generated rows

.. csv-table::
   :header: "Row", "Limit", "Unit", "Corner", "Figure", "Margin", "Source", "Status"
   :widths: 14 10 6 6 12 9 28 15

   "range_low", "≤ 4.88", "GHz", "tt", "4.718 at 125 °C", "+0.1623", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "range_low", "≤ 4.88", "GHz", "slow", "4.638 at 125 °C", "+0.2424", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "range_low", "≤ 4.88", "GHz", "fast", "4.797 at 125 °C", "+0.0829", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "range_high", "≥ 5.12", "GHz", "tt", "5.217 at -40 °C", "+0.09694", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "range_high", "≥ 5.12", "GHz", "slow", "5.183 at -40 °C", "+0.063", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "range_high", "≥ 5.12", "GHz", "fast", "5.247 at -40 °C", "+0.1272", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "band_overlap", "≥ 5", "MHz", "tt", "28.29 at 125 °C", "+23.29", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "band_overlap", "≥ 5", "MHz", "slow", "21.28 at 125 °C", "+16.28", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "band_overlap", "≥ 5", "MHz", "fast", "36.46 at 125 °C", "+31.46", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "range_div31", "≤ 4.82", "GHz", "tt", "4.718 at 125 °C", "+0.1023", "extracted layout (qd_vco_core), other blocks schematic", "met, stretch"
   "range_div31", "≤ 4.82", "GHz", "slow", "4.638 at 125 °C", "+0.1824", "extracted layout (qd_vco_core), other blocks schematic", "met, stretch"
   "range_div31", "≤ 4.82", "GHz", "fast", "4.797 at 125 °C", "+0.0229", "extracted layout (qd_vco_core), other blocks schematic", "met, stretch"
   "swing", "0.75 to 1.1", "", "tt", "0.779 at 125 °C", "+0.02902", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "swing", "0.75 to 1.1", "", "slow", "0.7626 at 125 °C", "+0.01255", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "swing", "0.75 to 1.1", "", "fast", "0.7901 at 125 °C", "+0.04009", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "cgs_share", "≤ 0.2", "", "tt", "0.3308 at -40 °C", "-0.1308", "extracted layout (qd_vco_core), other blocks schematic", "missed, pending"
   "cgs_share", "≤ 0.2", "", "slow", "0.3195 at -40 °C", "-0.1195", "extracted layout (qd_vco_core), other blocks schematic", "missed, pending"
   "cgs_share", "≤ 0.2", "", "fast", "0.3419 at -40 °C", "-0.1419", "extracted layout (qd_vco_core), other blocks schematic", "missed, pending"
   "oxide_stress", "≤ 1.65", "V", "tt", "1.396 at -40 °C", "+0.2539", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "oxide_stress", "≤ 1.65", "V", "slow", "1.38 at -40 °C", "+0.2702", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "oxide_stress", "≤ 1.65", "V", "fast", "1.408 at -40 °C", "+0.2415", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "iq_error", "≤ 4", "deg", "tt", "9.698, 19 of 30 over 4, 3 unsettled", "", "extracted layout (qd_vco_core), other blocks schematic", "missed, pending"
   "iq_error", "≤ 4", "deg", "slow", "no sample of 30 settles", "", "extracted layout (qd_vco_core), other blocks schematic", "missed, pending"
   "iq_error", "≤ 4", "deg", "fast", "9.816, 16 of 30 over 4", "", "extracted layout (qd_vco_core), other blocks schematic", "missed, pending"
   "phase_order", "≤ 0", "", "tt", "0", "+0", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "phase_order", "≤ 0", "", "slow", "0", "+0", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "phase_order", "≤ 0", "", "fast", "0", "+0", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "order_exercised", "≥ 1", "", "tt", "4", "+3", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "order_exercised", "≥ 1", "", "slow", "4", "+3", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "order_exercised", "≥ 1", "", "fast", "4", "+3", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "jitter", "≤ 1.5", "ps rms", "tt", "0.7424", "+0.7576", "model (fitted to the extracted qd_vco_core)", "met"
   "jitter_stretch", "≤ 1.2", "ps rms", "tt", "0.7424", "+0.4576", "model (fitted to the extracted qd_vco_core)", "met, stretch"
   "spur", "≤ -40", "dBc", "slow", "-102.9", "+62.92", "model (fitted to the extracted qd_vco_core)", "met"
   "spur_stretch", "≤ -45", "dBc", "slow", "-102.9", "+57.92", "model (fitted to the extracted qd_vco_core)", "met, stretch"
   "bandwidth_low", "≥ 1", "MHz", "tt", "1.27", "+0.2698", "model (fitted to the extracted qd_vco_core)", "met"
   "bandwidth_low", "≥ 1", "MHz", "slow", "1.108", "+0.108", "model (fitted to the extracted qd_vco_core)", "met"
   "bandwidth_low", "≥ 1", "MHz", "fast", "1.458", "+0.4579", "model (fitted to the extracted qd_vco_core)", "met"
   "bandwidth_high", "≤ 2", "MHz", "tt", "1.415", "+0.5853", "model (fitted to the extracted qd_vco_core)", "met"
   "bandwidth_high", "≤ 2", "MHz", "slow", "1.222", "+0.7779", "model (fitted to the extracted qd_vco_core)", "met"
   "bandwidth_high", "≤ 2", "MHz", "fast", "1.643", "+0.3575", "model (fitted to the extracted qd_vco_core)", "met"
   "phase_margin", "≥ 55", "deg", "tt", "63.82", "+8.818", "model (fitted to the extracted qd_vco_core)", "met"
   "phase_margin", "≥ 55", "deg", "slow", "64.15", "+9.152", "model (fitted to the extracted qd_vco_core)", "met"
   "phase_margin", "≥ 55", "deg", "fast", "63.14", "+8.142", "model (fitted to the extracted qd_vco_core)", "met"
   "lock_time", "≤ 40", "us", "tt", "26.24", "+13.76", "model (fitted to the extracted qd_vco_core)", "met"
   "lock_time", "≤ 40", "us", "slow", "27.37", "+12.63", "model (fitted to the extracted qd_vco_core)", "met"
   "lock_time", "≤ 40", "us", "fast", "27.88", "+12.12", "model (fitted to the extracted qd_vco_core)", "met"
   "lock_in_window", "≥ 0", "mV", "tt", "122.9", "+122.9", "model (fitted to the extracted qd_vco_core)", "met"
   "lock_in_window", "≥ 0", "mV", "slow", "94.19", "+94.19", "model (fitted to the extracted qd_vco_core)", "met"
   "lock_in_window", "≥ 0", "mV", "fast", "146.1", "+146.1", "model (fitted to the extracted qd_vco_core)", "met"
   "ramp_slips", "≤ 0", "", "tt", "0", "+0", "model (fitted to the extracted qd_vco_core)", "met"
   "ramp_slips", "≤ 0", "", "slow", "0", "+0", "model (fitted to the extracted qd_vco_core)", "met"
   "ramp_slips", "≤ 0", "", "fast", "0", "+0", "model (fitted to the extracted qd_vco_core)", "met"
   "lock_typical", "≥ 1", "", "tt", "1", "+0", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "lock_corners", "≥ 1", "", "tt", "1", "+0", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "lock_corners", "≥ 1", "", "slow", "1", "+0", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "lock_corners", "≥ 1", "", "fast", "1", "+0", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "model_agreement", "≤ 20", "%", "tt", "326.2", "-306.2", "extracted layout (qd_vco_core), other blocks schematic", "missed, pending"
   "model_agreement", "≤ 20", "%", "slow", "189.4", "-169.4", "extracted layout (qd_vco_core), other blocks schematic", "missed, pending"
   "model_agreement", "≤ 20", "%", "fast", "1314", "-1294", "extracted layout (qd_vco_core), other blocks schematic", "missed, pending"
   "power", "≤ 36", "mW", "tt", "34.57", "+1.428", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "logic_bench", "≤ 0", "", "tt", "0", "+0", "RTL", "met"
   "logic_cal_fail", "≥ 1", "", "tt", "1", "+0", "RTL", "met"
   "logic_reset", "≤ 0", "", "tt", "0", "+0", "RTL", "met"
   "flow_setup", "≥ 0", "ns", "tt", "1.006", "+1.006", "RTL", "met"
   "flow_hold", "≥ 0", "ns", "tt", "0.0302", "+0.0302", "RTL", "met"
   "flow_violations", "≤ 0", "", "tt", "0", "+0", "RTL", "met"
   "osc_start", "≤ 2000", "ns", "tt", "117 at -40 °C", "+1883", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "osc_start", "≤ 2000", "ns", "slow", "164.7 at -40 °C", "+1835", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "osc_start", "≤ 2000", "ns", "fast", "83.15 at -40 °C", "+1917", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "varactor_copy", "≤ 0.1", "%", "tt", "0", "+0.1", "schematic", "met"
   "varactor_copy_current", "≤ 0.01", "nA", "tt", "0", "+0.01", "schematic", "met"
   "clock_high", "≥ 0.9", "vdd", "tt", "1.046 at 125 °C", "+0.1461", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "clock_high", "≥ 0.9", "vdd", "slow", "1.03 at 125 °C", "+0.1299", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "clock_high", "≥ 0.9", "vdd", "fast", "1.046 at 125 °C", "+0.146", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "clock_low", "≤ 0.1", "vdd", "tt", "-0.03372 at 125 °C", "+0.1337", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "clock_low", "≤ 0.1", "vdd", "slow", "-0.03479 at 125 °C", "+0.1348", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "clock_low", "≤ 0.1", "vdd", "fast", "-0.02956 at 125 °C", "+0.1296", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "clock_duty_min", "≥ 45", "%", "tt", "48.08 at 125 °C", "+3.075", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "clock_duty_min", "≥ 45", "%", "slow", "48.85 at 125 °C", "+3.853", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "clock_duty_min", "≥ 45", "%", "fast", "48.04 at 125 °C", "+3.044", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "clock_duty_max", "≤ 55", "%", "tt", "48.79 at -40 °C", "+6.209", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "clock_duty_max", "≤ 55", "%", "slow", "51.43 at -40 °C", "+3.575", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "clock_duty_max", "≤ 55", "%", "fast", "48.63 at -40 °C", "+6.367", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "div2_count", "1 to 1", "", "tt", "1 at -40 °C", "+0", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "div2_count", "1 to 1", "", "slow", "1 at -40 °C", "+0", "extracted layout (qd_vco_core), other blocks schematic", "met"
   "div2_count", "1 to 1", "", "fast", "1 at -40 °C", "+0", "extracted layout (qd_vco_core), other blocks schematic", "met"

Generated by ``python3 -m quelldrift.datasheet`` from the whole run of .ci/run at commit 1ffd3f7.

.. end of rows

6. Power
--------

The power row counts the whole macro at tt: both rails of the loop on
transistors with the outputs into their load, and qd_ctrl. The logic's power
comes from the routed block's power report at the typical corner of the
Liberty (1.2 V, 25 °C), with the switching activity of a run of the routed
netlist in lock, and it is an estimate. Most of the logic's flops sit behind
clock gates that open only on the cycles in which they can change, so the
figure holds in lock and not during the band search. The blocks' own benches
give the split below, each block alone with its bench's load, so their sum
differs from the whole loop's figure.

.. generated power

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - Power (mW)
     - Source
   * - qd_vco_core
     - 1
     - 4.299
     - vco bench, vosc rail, mean of -40 and 125 °C
   * - qd_outbuf
     - 4
     - 24.955
     - blk_outbuf bench, make blocks at commit 5ff0c75
   * - qd_div2
     - 1
     - 1.477
     - blk_div2 bench, make blocks at commit 5ff0c75
   * - qd_div16
     - 1
     - 0.107
     - blk_div16 bench, make blocks at commit 5ff0c75
   * - qd_pfd
     - 1
     - 0.050
     - blk_pfd bench, make blocks at commit 5ff0c75
   * - qd_cp
     - 1
     - 0.542
     - blk_cp bench, make blocks at commit 5ff0c75
   * - qd_bias
     - 1
     - 0.438
     - blk_bias bench, make blocks at commit 5ff0c75
   * - Sum of the analog blocks
     -
     - 31.87
     - estimate, blocks alone
   * - Whole loop on transistors
     -
     - 33.69
     - loop bench transistor run, both rails
   * - qd_ctrl
     - 1
     - 0.878
     - flow bench, routed block at typical, activity of its lock run
   * - Macro
     -
     - 34.57
     - whole loop and qd_ctrl (row power)

Generated by ``python3 -m quelldrift.datasheet`` from the whole run of .ci/run at commit 1ffd3f7 and the block benches.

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

.. list-table::
   :header-rows: 1

   * - Source
     - tt (fs rms)
     - slow (fs rms)
     - fast (fs rms)
   * - qd_cp, pump current noise
     - 530
     - 688
     - 385
   * - qd_filter, R1
     - 87
     - 105
     - 73
   * - qd_filter, R3
     - 42
     - 51
     - 35
   * - qd_vco_core with qd_coils
     - 511
     - 1029
     - 260
   * - Total (row jitter)
     - 742
     - 1243
     - 472

Generated by ``python3 -m quelldrift.datasheet`` from the model bench of the whole run of .ci/run at commit 1ffd3f7.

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

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Settled
     - 0 to 1°
     - 1 to 2°
     - 2 to 4°
     - 4 to 8°
     - 8 to 16°
     - over 16°
     - Over 4°
     - Median
     - Worst
   * - tt
     - 30
     - 27
     - 0
     - 1
     - 7
     - 15
     - 4
     - 0
     - 19
     - 4.89°
     - 9.70°
   * - slow
     - 30
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - none
     - none
   * - fast
     - 30
     - 30
     - 0
     - 2
     - 12
     - 15
     - 1
     - 0
     - 16
     - 4.42°
     - 9.82°

Generated by ``python3 -m quelldrift.datasheet`` from the iq bench of the whole run of .ci/run at commit 1ffd3f7.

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

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - Area (µm²)
     - Source
   * - qd_vco_core
     - 1
     - 36,875
     - drawn layout, the tool's lvs figure
   * - qd_outbuf
     - 4
     - 3,386
     - device and capacitor area of the schematic
   * - qd_order_flop
     - 1
     - 81
     - device and capacitor area of the schematic
   * - qd_div2
     - 1
     - 321
     - device and capacitor area of the schematic
   * - qd_div16
     - 1
     - 36
     - device and capacitor area of the schematic
   * - qd_pfd
     - 1
     - 51
     - device and capacitor area of the schematic
   * - qd_cp
     - 1
     - 1,657
     - device and capacitor area of the schematic
   * - qd_filter
     - 1
     - 38,782
     - device and capacitor area of the schematic
   * - qd_bias
     - 1
     - 7,612
     - device and capacitor area of the schematic
   * - qd_ctrl
     - 1
     - 66,848
     - routed block, the flow's report
   * - Total
     -
     - 155,649
     - sum of the lines above, no routing between blocks

Generated by ``python3 -m quelldrift.datasheet`` from circuits/ and the whole run of .ci/run at commit 1ffd3f7.

.. end of area

10. Open rows and estimates
---------------------------

The figures above that are estimates are the jitter and spur rows and every
other model row (the loop model fitted to block runs), the power split by
block and the logic's power (section 6), and the area of the blocks that
are not drawn (section 9). The rows that the design misses stand in the
project's pending list with their reasons and three recorded attempts each.
They are the I/Q error, the share of the switches' gate capacitance, and the
agreement of the model's step response with the transistor run. The sign-off
tool can't read the core's varicap copy, so the core's LVS, extraction and
swing rows stand as tool rows there, with the netgen match of the project's
own extraction and the vco bench's swing on it in their place. A release
allows no open item, so ``signoff run --release`` ends SIGNOFF FAIL on both
configurations. It was last run on a clean clone at commit 018a885, when the
output slice rows were still open, and was not rerun after them.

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

.. image:: plots/tuning.png
   :width: 80%

.. image:: plots/lock.png
   :width: 80%

.. image:: plots/phase_noise.png
   :width: 80%

.. image:: plots/layout.png
   :width: 40%
