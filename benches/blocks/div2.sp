quelldrift qd_div2 block testbench

* ============================================================================
* div2.sp      qd_div2 block testbench
* ============================================================================

.param fclk  = 5e9
.param tclk  = {1/fclk}
.param tedge = 25p
.param rsrc  = 100
.param tstop = 12n

.include ../../circuits/qd_div2.sp
.include ../../circuits/qd_div16.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The load divider and the bias have their own supplies, so vdd carries the
* divider alone.

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}

* ----------------------------------------------------------------------------
* Quadrature clocks from the output buffers
* ----------------------------------------------------------------------------
* clk0 and clk270 start high, as in a running oscillator, so the operating
* point has the latch currents flowing.

vclk0   src0   0 pulse({vdd} 0 {0.50*tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclk90  src90  0 pulse(0 {vdd} {0.25*tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclk180 src180 0 pulse(0 {vdd} {0.50*tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclk270 src270 0 pulse({vdd} 0 {0.25*tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})

rsrc0   src0   clk0   {rsrc}
rsrc90  src90  clk90  {rsrc}
rsrc180 src180 clk180 {rsrc}
rsrc270 src270 clk270 {rsrc}

* ----------------------------------------------------------------------------
* Tail bias as made in qd_bias
* ----------------------------------------------------------------------------
* A PMOS mirror feeds 20 uA into the diode, and the vbn route carries its
* wire capacitance.

iref  pbias 0 20u
xmpr  pbias pbias vddb vddb sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpo  vbn   pbias vddb vddb sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdio vbn   vbn   0   0   sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
wrdata div2.txt v(clk0) v(clk90) v(clk180) v(clk270) v(div2) i(vclk0) i(vclk90) i(vclk180) i(vclk270) i(vdd) v(xdut.sp) v(xdut.sn) v(xdut.mp) v(xdut.mn)
.endc

.end
