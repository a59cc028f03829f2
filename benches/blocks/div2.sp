quelldrift qd_div2 block testbench

* ============================================================================
* div2.sp      qd_div2 block testbench
* ============================================================================

.param fclk  = 5e9
.param tclk  = {1/fclk}
.param rsrc  = 100
.param tstop = 12n

.include ../../circuits/qd_div2.sp
.include ../../circuits/qd_div16.sp
.include ../../circuits/qd_bias.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The load divider and the bias have their own supplies, so vdd carries the
* divider alone.

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}

* ----------------------------------------------------------------------------
* Quadrature clocks from the output slices
* ----------------------------------------------------------------------------

.include ../lib/slice_clock.sp

rsrc0   src0   clk0   {rsrc}
rsrc90  src90  clk90  {rsrc}
rsrc180 src180 clk180 {rsrc}
rsrc270 src270 clk270 {rsrc}

* ----------------------------------------------------------------------------
* Tail bias from qd_bias
* ----------------------------------------------------------------------------
* The pump's diode loads iref and the oscillator gates load vg, as in the top
* level.

vbias_en bias_en 0 {vdd}
xbias    bias_en vg iref vbn vmid vref_hi vref_lo vddb 0 qd_bias
xpdiode  iref iref vddb vddb sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
cvg      vg 0 2p
cw_vbn_route vbn 0 30f

* ----------------------------------------------------------------------------
* Divider and its load
* ----------------------------------------------------------------------------

xdut  clk0 clk180 clk90 clk270 vbn div2 vdd 0 qd_div2
xload div2 fdiv vddl 0 qd_div16
cpfd  fdiv 0 5f
cw_fdiv fdiv 0 5f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.options method=trap
.tran 0.5p {tstop} 0 1p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata div2.txt v(vdd) v(clk0) v(clk90) v(clk180) v(clk270) v(div2) i(vclk0) i(vclk90) i(vclk180) i(vclk270) i(vdd) v(xdut.sp) v(xdut.sn) v(xdut.mp) v(xdut.mn)
.endc

.end
