blk_order_flop: qd_order_flop on four 5 GHz phases, I leading Q and then Q leading I
* ============================================================================
* order_flop.sp      Block testbench of the phase order flop qd_order_flop
* ============================================================================
* Each phase comes from a source through the driver resistance of a slice,
* with the serializer load on the slice side and a zero-volt source in series
* with the pin, so that the pin current gives its input capacitance. The run
* is repeated with clk90 and clk270 half a period later, so that Q leads I.

.options method=trap

.include ../../circuits/qd_order_flop.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The source edges are 0 to 100 %, so 30 ps from 20 to 80 % takes 50 ps.
* qdelay is the delay of clk90 in periods, 0.25 with I leading Q.

.param fosc   = 5e9
.param tclk   = {1 / fosc}
.param tedge  = {30p / 0.6}
.param thigh  = {tclk / 2 - tedge}
.param rslice = 150
.param qdelay = 0.25

* ----------------------------------------------------------------------------
* Supply and phases
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}

vclk0   src0   0 pulse(0 {vdd} {0}                    {tedge} {tedge} {thigh} {tclk})
vclk90  src90  0 pulse(0 {vdd} {qdelay * tclk}        {tedge} {tedge} {thigh} {tclk})
vclk180 src180 0 pulse(0 {vdd} {0.5 * tclk}           {tedge} {tedge} {thigh} {tclk})
vclk270 src270 0 pulse(0 {vdd} {(qdelay + 0.5) * tclk} {tedge} {tedge} {thigh} {tclk})

rslice0   src0   out0   {rslice}
rslice90  src90  out90  {rslice}
rslice180 src180 out180 {rslice}
rslice270 src270 out270 {rslice}

cser0   out0   0 100f
cser90  out90  0 100f
cser180 out180 0 100f
cser270 out270 0 100f

vpin0   out0   clk0   0
vpin90  out90  clk90  0
vpin180 out180 clk180 0
vpin270 out270 clk270 0

* ----------------------------------------------------------------------------
* Flop and its load
* ----------------------------------------------------------------------------
* order drives one logic input, about 2 fF, beside its own wire.

xdut clk0 clk90 clk180 clk270 order vdd 0 qd_order_flop
clogic order 0 2f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 6n 0 1p
wrdata order_i_leads.txt v(clk0) v(clk90) v(clk180) v(clk270) v(order) i(vpin0) i(vpin90) i(vpin180) i(vpin270)
alterparam qdelay = 0.75
reset
tran 0.5p 6n 0 1p
wrdata order_q_leads.txt v(clk0) v(clk90) v(clk180) v(clk270) v(order) i(vpin0) i(vpin90) i(vpin180) i(vpin270)
.endc

.end
