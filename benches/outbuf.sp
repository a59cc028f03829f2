quelldrift outbuf bench
* ============================================================================
* outbuf.sp      Output slices on the oscillator core
* ============================================================================

.include ../circuits/qd_vco_core.sp
.include ../circuits/qd_coils.sp
.include ../circuits/qd_outbuf.sp
.include ../circuits/qd_order_flop.sp
.include ../circuits/qd_div2.sp
.include ../circuits/qd_div16.sp
.include lib/codes.sp

.param band    = 16
.param fine    = 8
.param window  = 0.5
.param invert  = 0

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------

* vss reaches ground through a resistor, since a 0 V source there carries
* only the rounding residue of every other current and slows convergence.
rvss  vss  0   1m
vvdd  vdd  vss {vdd}
vvdd_dut vdd_dut vss {vdd}
vvosc vosc vss {vosc}

vbias_en bias_en vss {vdd}
xbias    bias_en vg iref vbn vmid vref_hi vref_lo vdd vss qd_bias
xpdiode  iref iref vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

vvtune vtune_drive vss {window * vdd}
rvtune vtune_drive vtune 2.7k
cvtune vtune vss 1.1p

* logic outputs through 200 ohm, q_invert set for each run
vbuf_en  buf_en_drive   vss {vdd}
vq_inv   q_invert_drive vss {invert * vdd}
rbuf_en  buf_en_drive   buf_en   200
rq_inv   q_invert_drive q_invert 200

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
* The tank nodes reach the slices through zero-volt sources, which give the
* current that the slices take from each node.

xcore ip in qp qn gip gin gqp gqn vtune vdd vss band0 band1 band2
+ band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14
+ band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25
+ band26 band27 band28 band29 band30 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 qd_vco_core
xcoils ip in qp qn gip gin gqp gqn vg vosc vss qd_coils

vtap_ip ip tap_ip 0
vtap_in in tap_in 0
vtap_qp qp tap_qp 0
vtap_qn qn tap_qn 0

* Each primary carries its peak current in the operating point from a source
* released at t = 0 (cell I) and a quarter period later (cell Q), so the
* cells start near full amplitude and 90 degrees apart.
ikicki ip in pwl(0 30m 2p 0)
ikickq qp qn pwl(0 30m 50p 30m 52p 0)

* ----------------------------------------------------------------------------
* Slices and loads, as in the top level
* ----------------------------------------------------------------------------

xbuf0   tap_ip tap_in vss      buf_en vbn clk0   vdd_dut vss qd_outbuf
xbuf180 tap_in tap_ip vss      buf_en vbn clk180 vdd vss qd_outbuf
xbuf90  tap_qp tap_qn q_invert buf_en vbn clk90  vdd vss qd_outbuf
xbuf270 tap_qn tap_qp q_invert buf_en vbn clk270 vdd vss qd_outbuf

cser0   clk0   vss 100f
cser90  clk90  vss 100f
cser180 clk180 vss 100f
cser270 clk270 vss 100f

xorder clk0 clk90 clk180 clk270 order vdd vss qd_order_flop
corder order vss 5f

xdiv2  clk0 clk180 clk90 clk270 vbn div2 vdd vss qd_div2
xdiv16 div2 fdiv vdd vss qd_div16
cfdiv  fdiv vss 5f

* A 50 uA sink on one master output for the first 0.5 ns splits qd_div2 by
* 50 mV, so it starts from a known side but must be carried on by the clocks
* alone. Without it the divider waits in its balanced state, and its count
* would judge the start rather than the division.
isplit xdiv2.mn vss pwl(0 50u 0.5n 50u 0.52n 0)

* qd_div16 has no static state, and without a preset the operating point
* fails gmin and source stepping. Every stage starts with t high and its
* output low, as in the loop decks.
.ic v(xdiv16.t1)={vdd} v(xdiv16.x1)=0 v(xdiv16.y1)={vdd} v(xdiv16.a1)={vdd} v(xdiv16.b1)=0 v(xdiv16.c1)=0
.ic v(xdiv16.t2)={vdd} v(xdiv16.x2)=0 v(xdiv16.y2)={vdd} v(xdiv16.a2)={vdd} v(xdiv16.b2)=0 v(xdiv16.c2)=0
.ic v(xdiv16.t3)={vdd} v(xdiv16.x3)=0 v(xdiv16.y3)={vdd} v(xdiv16.a3)={vdd} v(xdiv16.b3)=0 v(xdiv16.c3)=0
.ic v(xdiv16.t4)={vdd} v(xdiv16.x4)=0 v(xdiv16.y4)={vdd} v(xdiv16.a4)={vdd} v(xdiv16.b4)=0 v(xdiv16.c4)=0
.ic v(xdiv16.d2)=0 v(xdiv16.d4)=0 v(xdiv16.d8)=0 v(xdiv16.q16)=0 v(xdiv16.q16b)={vdd}

* On the extracted core the operating point at slow and -40 C ran into
* NaN through gmin and source stepping. A 1 Tohm shunt on every node lets it
* converge and draws under a picoampere a volt.
.options method=trap rshunt=1e12

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* 2 ps steps, 100 a cycle, as in the oscillator benches. One run for each
* setting of q_invert. The first run also keeps the stage nodes of every
* slice, for the split of the slices' delay spread by stage.

.control
set wr_singlescale
set wr_vecnames
tran 2p 6.6n 0.6n
wrdata outbuf_0.txt v(ip) v(in) v(qp) v(qn) i(vtap_ip) i(vtap_in) i(vtap_qp) i(vtap_qn) v(buf_en) v(q_invert) v(clk0) v(clk90) v(clk180) v(clk270) v(div2) i(vvdd_dut) v(xbuf0.t) v(vbn) v(xdiv2.mp) v(xdiv2.mn) v(xdiv2.sp) v(xdiv2.sn)
+ v(xbuf0.op) v(xbuf0.on) v(xbuf0.x1p) v(xbuf0.x2p) v(xbuf0.x3) v(xbuf0.x4) v(xbuf90.op) v(xbuf90.on) v(xbuf90.x1p) v(xbuf90.x2p) v(xbuf90.x3) v(xbuf90.x4) v(xbuf180.op) v(xbuf180.on) v(xbuf180.x1p) v(xbuf180.x2p) v(xbuf180.x3) v(xbuf180.x4) v(xbuf270.op) v(xbuf270.on) v(xbuf270.x1p) v(xbuf270.x2p) v(xbuf270.x3) v(xbuf270.x4)

alterparam invert = 1
reset
tran 2p 6.6n 0.6n
wrdata outbuf_1.txt v(ip) v(in) v(qp) v(qn) i(vtap_ip) i(vtap_in) i(vtap_qp) i(vtap_qn) v(buf_en) v(q_invert) v(clk0) v(clk90) v(clk180) v(clk270) v(div2) i(vvdd_dut) v(xbuf0.t) v(vbn) v(xdiv2.mp) v(xdiv2.mn) v(xdiv2.sp) v(xdiv2.sn)
.endc

.end
