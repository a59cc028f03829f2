quelldrift iq bench
* ============================================================================
* iq.sp      Quadrature error at the four clock outputs
* ============================================================================

.include ../circuits/qd_vco_core.sp
.include ../circuits/qd_coils.sp
.include ../circuits/qd_bias.sp
.include ../circuits/qd_outbuf.sp
.include ../circuits/qd_order_flop.sp
.include ../circuits/qd_div2.sp
.include lib/codes.sp

.param band  = 16
.param fine  = 8

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* vss reaches ground through a resistor, since a 0 V source there carries
* only the rounding residue of every other current and slows convergence.
rvss  vss  0   1m
vvdd  vdd  vss {vdd}
vvosc vosc vss {vosc}

vbias_en bias_en vss {vdd}
xbias    bias_en vg iref vbn vmid vref_hi vref_lo vdd vss qd_bias
xpdiode  iref iref vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* vtune at vmid through R3 and C3
rr3 vmid  vtune 2.7k
cc3 vtune vss   1.1p

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
xcore ip in qp qn gip gin gqp gqn vtune vdd vss band0 band1 band2
+ band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14
+ band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25
+ band26 band27 band28 band29 band30 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 qd_vco_core
xcoils ip in qp qn gip gin gqp gqn vg vosc vss qd_coils

* ----------------------------------------------------------------------------
* Output slices and their loads
* ----------------------------------------------------------------------------
vbuf_en buf_en   vss {vdd}
vq_inv  q_invert vss 0

xbuf0   ip in vss      buf_en vbn clk0   vdd vss qd_outbuf
xbuf180 in ip vss      buf_en vbn clk180 vdd vss qd_outbuf
xbuf90  qp qn q_invert buf_en vbn clk90  vdd vss qd_outbuf
xbuf270 qn qp q_invert buf_en vbn clk270 vdd vss qd_outbuf

cser0   clk0   vss 100f
cser90  clk90  vss 100f
cser180 clk180 vss 100f
cser270 clk270 vss 100f

xorder clk0 clk90 clk180 clk270 order vdd vss qd_order_flop
corder order vss 2f

xdiv2 clk0 clk180 clk90 clk270 vbn div2 vdd vss qd_div2
cdiv2 div2 vss 5f

* ----------------------------------------------------------------------------
* Start
* ----------------------------------------------------------------------------
* Every sample starts from the settled nominal state of its corner. The
* operating point holds each node at its settled voltage, and a source across
* each inductor sets its settled current until 1 fs.
.include lib/iq_state.sp

* Every node gets 10 aF. Without it a node with no capacitor of its own can
* jump when the hold lets go on a mismatch sample, and ngspice stops there
* with a time step too small.
.options method=trap cshunt=1e-17

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The winding resistors are opened for the operating point only. An inductor
* is a short there, so held tank nodes on either side of a winding would
* otherwise drive amperes through it. They are closed at the first time point,
* before the coil sources let go.
.control
if iq_state_found = 0
  echo Error: benches/lib/iq_state.sp has no settled state for this qcoil
else
  let winding_rpia = @r.xcoils.rpia[resistance]
  let winding_rpib = @r.xcoils.rpib[resistance]
  let winding_rpqa = @r.xcoils.rpqa[resistance]
  let winding_rpqb = @r.xcoils.rpqb[resistance]
  let winding_rsia = @r.xcoils.rsia[resistance]
  let winding_rsib = @r.xcoils.rsib[resistance]
  let winding_rsqa = @r.xcoils.rsqa[resistance]
  let winding_rsqb = @r.xcoils.rsqb[resistance]
  let winding_rtp  = @r.xcoils.rtp[resistance]
  alter @r.xcoils.rpia[resistance] = 1e12
  alter @r.xcoils.rpib[resistance] = 1e12
  alter @r.xcoils.rpqa[resistance] = 1e12
  alter @r.xcoils.rpqb[resistance] = 1e12
  alter @r.xcoils.rsia[resistance] = 1e12
  alter @r.xcoils.rsib[resistance] = 1e12
  alter @r.xcoils.rsqa[resistance] = 1e12
  alter @r.xcoils.rsqb[resistance] = 1e12
  alter @r.xcoils.rtp[resistance]  = 1e12

  stop when time > 0
  tran 2p 2.3n 0
  alter @r.xcoils.rpia[resistance] = $&winding_rpia
  alter @r.xcoils.rpib[resistance] = $&winding_rpib
  alter @r.xcoils.rpqa[resistance] = $&winding_rpqa
  alter @r.xcoils.rpqb[resistance] = $&winding_rpqb
  alter @r.xcoils.rsia[resistance] = $&winding_rsia
  alter @r.xcoils.rsib[resistance] = $&winding_rsib
  alter @r.xcoils.rsqa[resistance] = $&winding_rsqa
  alter @r.xcoils.rsqb[resistance] = $&winding_rsqb
  alter @r.xcoils.rtp[resistance]  = $&winding_rtp
  delete all
  resume

  set wr_singlescale
  set wr_vecnames
  wrdata iq.txt v(clk0) v(clk90) v(clk180) v(clk270) v(ip) v(in) v(qp) v(qn) v(order)
end
.endc

.end
