quelldrift outbuf bench
* ============================================================================
* outbuf.sp      Output slices on the oscillator core
* ============================================================================

.include ../circuits/qd_vco_core.sp
.include ../circuits/qd_coils.sp
.include ../circuits/qd_outbuf.sp
.include ../circuits/qd_order_flop.sp
.include ../circuits/qd_div2.sp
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

xbuf0   tap_ip tap_in vss      buf_en clk0   vdd_dut vss qd_outbuf
xbuf180 tap_in tap_ip vss      buf_en clk180 vdd vss qd_outbuf
xbuf90  tap_qp tap_qn q_invert buf_en clk90  vdd vss qd_outbuf
xbuf270 tap_qn tap_qp q_invert buf_en clk270 vdd vss qd_outbuf

cser0   clk0   vss 100f
cser90  clk90  vss 100f
cser180 clk180 vss 100f
cser270 clk270 vss 100f

xorder clk0 clk90 clk180 clk270 order vdd vss qd_order_flop
corder order vss 5f

xdiv2 clk0 clk180 clk90 clk270 vbn div2 vdd vss qd_div2
cdiv2 div2 vss 5f

* On the extracted core the operating point at slow and -40 C ran into
* NaN through gmin and source stepping. A 1 Tohm shunt on every node lets it
* converge and draws under a picoampere a volt.
.options method=trap rshunt=1e12

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* 2 ps steps, 100 a cycle, as in the oscillator benches. One run for each
* setting of q_invert.

.control
set wr_singlescale
set wr_vecnames
tran 2p 6.6n 0.6n
wrdata outbuf_0.txt v(ip) v(in) v(qp) v(qn) i(vtap_ip) i(vtap_in) i(vtap_qp) i(vtap_qn) v(buf_en) v(q_invert) v(clk0) v(clk90) v(clk180) v(clk270) v(div2) i(vvdd_dut) v(xbuf0.rx_a) v(xbuf0.rx_b) v(xbuf0.pick) v(xbuf0.drive) v(vbn) v(xdiv2.mp) v(xdiv2.mn) v(xdiv2.sp) v(xdiv2.sn)

alterparam invert = 1
reset
tran 2p 6.6n 0.6n
wrdata outbuf_1.txt v(ip) v(in) v(qp) v(qn) i(vtap_ip) i(vtap_in) i(vtap_qp) i(vtap_qn) v(buf_en) v(q_invert) v(clk0) v(clk90) v(clk180) v(clk270) v(div2) i(vvdd_dut) v(xbuf0.rx_a) v(xbuf0.rx_b) v(xbuf0.pick) v(xbuf0.drive) v(vbn) v(xdiv2.mp) v(xdiv2.mn) v(xdiv2.sp) v(xdiv2.sn)
.endc

.end
