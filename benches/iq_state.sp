quelldrift iq settled state
* ============================================================================
* iq_state.sp      Settled state of the iq bench, nominal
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
vvss  vss  0   0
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
* Each primary carries its peak current in the operating point and is
* released at t = 0 (cell I) and a quarter period later (cell Q), because a
* .ic on the tank nodes would force amperes through the coils.
ikicki ip in pwl(0 32m 2p 0)
ikickq qp qn pwl(0 32m 50p 32m 52p 0)

* With every switch on, the operating point puts about 150 mA through the
* top inductor, and its decay to the running current rings the amplitude for
* 4 ns. This source holds the top inductor at the running current (10 mA)
* in the operating point, and lets go within 2 ps.
bctr vss xcoils.ctr i = max(0, 1 - time / 2p) * 1000 * (-i(vvosc) - 10m)

.options method=trap

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set filetype=ascii
tran 2p 8n 7.98n
write iq_state.raw
.endc

.end
