quelldrift qd_div16 block testbench

* ============================================================================
* div16.sp      qd_div16 block testbench
* ============================================================================

.param fin   = 2.5e9
.param tin   = {1/fin}
.param tedge = 30p
.param rsrc  = 1k
.param tstop = 80n

.include ../../circuits/qd_div16.sp

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Input from the qd_div2 output inverter
* ----------------------------------------------------------------------------

vin src 0 pulse(0 {vdd} {0.5*tin} {tedge} {tedge} {tin/2-tedge} {tin})
rsrc src in {rsrc}

* ----------------------------------------------------------------------------
* Divider and the PFD input
* ----------------------------------------------------------------------------

xdut    in fdiv vdd 0 qd_div16
cpfd    fdiv 0 5f
cw_fdiv fdiv 0 5f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.options method=trap
.tran 1p {tstop} 0 2p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata div16.txt v(in) v(fdiv) i(vdd) v(xdut.d2) v(xdut.d4) v(xdut.d8)
.endc

.end
