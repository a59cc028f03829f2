# ============================================================================
# constraint.sdc      Timing constraints of the qd_ctrl logic block
# ============================================================================

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name clk_ctrl -period 12.8 [get_ports clk_ctrl]
create_clock -name fdiv     -period 6.4  [get_ports fdiv]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_wr}]
set level_inputs    [get_ports {order vt_hi vt_lo rst_n}]
set clocked_outputs [get_ports {reg_rdata[*] bias_en buf_en preset q_invert lock lol band* fine*}]

# Port delays count from the mean clock arrival at the registers, so they
# move with the tree once it is built.
set outside [at_mean_arrival clk_ctrl]
set_input_delay  {*}$outside -max 3.2 $register_inputs
set_input_delay  {*}$outside -min 0.0 $register_inputs
set_output_delay {*}$outside -max 3.2 $clocked_outputs
set_output_delay {*}$outside -min 0.0 $clocked_outputs

# The level inputs have no clock of their own. clk_ctrl at zero delay only
# gives the bounds below a start.
set_input_delay  0.0 -clock clk_ctrl $level_inputs

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Every crossing below keeps a bound on its data delay alone, and its hold
# check is dropped because each one ends on a synchroniser or leaves the
# block without a clock.

# The Gray copy moves on the falling edge of fdiv, half an fdiv period ahead
# of the rising edge on which a locked loop samples it. Only one bit changes
# per count, so the two-flop synchroniser reads either the old or the new
# count. The bound of a quarter fdiv period keeps the bits' skew well under
# one count, and leaves the rest of the half period to the difference of
# the two clock insertion delays.
set_max_delay 1.6 -ignore_clock_latency \
    -from [get_cells {counter.gray*}] -to [get_pins {gray_sync.meta*/D}]
set_false_path -hold -from [get_cells {counter.gray*}] -to [get_pins {gray_sync.meta*/D}]

# The heartbeat flop toggles every clk_ctrl cycle. The watchdog reads it
# through two flops on fdiv and finds its edges with a third, so a bit that
# arrives late moves an edge by one fdiv cycle against a 64-cycle count.
set_max_delay 6.4 -ignore_clock_latency \
    -from [get_cells {heartbeat*}] -to [get_pins {watchdog.beat*[0]*/D}]
set_false_path -hold -from [get_cells {heartbeat*}] -to [get_pins {watchdog.beat*[0]*/D}]

# ref_lost is a level held for at least eight clk_ctrl cycles, read through
# the two-flop synchroniser in clk_ctrl. It also gates lock and lol outside
# any clock, since a stopped reference stops clk_ctrl as well.
set_max_delay 6.4 -ignore_clock_latency \
    -from [get_cells {watchdog.ref_lost*}] -to [get_pins {input_sync.meta*[3]*/D}]
set_false_path -hold -from [get_cells {watchdog.ref_lost*}] -to [get_pins {input_sync.meta*[3]*/D}]
set_max_delay 6.4 -ignore_clock_latency \
    -from [get_cells {watchdog.ref_lost*}] -to [get_ports {lock lol}]
set_false_path -hold -from [get_cells {watchdog.ref_lost*}] -to [get_ports {lock lol}]

# order, vt_hi and vt_lo are comparator levels from the analog, each read
# through a two-flop synchroniser.
set_max_delay 6.4 -ignore_clock_latency -from [get_ports {order vt_hi vt_lo}]
set_false_path -hold -from [get_ports {order vt_hi vt_lo}]

# rst_n asserts every flop at once through the two reset synchronisers, and
# each synchroniser releases its domain on its own clock. A release close to
# a clock edge can upset only the first stage. The second stage loads the
# first stage's old 0 on that edge, so the release is at worst one cycle late.
set_max_delay 6.4 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
