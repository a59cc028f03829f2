quelldrift vco bench
* ============================================================================
* vco.sp      Oscillator at mid band, mid window
* ============================================================================

.include ../circuits/qd_vco_core.sp
.include ../circuits/qd_coils.sp
.include lib/codes.sp

.param band    = 16
.param fine    = 8
.param window  = 0.5
.param step    = 0
.param rfilter = 2.7k

* ----------------------------------------------------------------------------
* Supplies and gate bias
* ----------------------------------------------------------------------------
vvss  vss  0   0
vvdd  vdd  vss {vdd}
vvosc vosc vss {vosc}

* gate bias from the bias block, on from the operating point, with the
* pump's reference diode on iref
vbias_en bias_en vss {vdd}
xbias    bias_en vg iref vbn vmid vref_hi vref_lo vdd vss qd_bias
xpdiode  iref iref vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* loop filter seen from vtune, R3 from the stiff vcp and the made-up part of
* C3. The step run lowers R3 and moves vcp from 50 mV (at 1.2 V) below mid to
* 50 mV above and back, holding each level for the post's windows.
vvcp  vcp  vss pwl(0 {(window-step)*vdd} 4n {(window-step)*vdd} 5n {(window+step)*vdd}
+ 6.5n {(window+step)*vdd} 7.5n {(window-step)*vdd})
rr3   vcp  vtune {rfilter}
cc3   vtune vss 1.1p

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
* vmtune is an ammeter for the charge that the core draws on vtune.
xcore ip in qp qn gip gin gqp gqn vtune_core vdd vss band0 band1 band2
+ band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14
+ band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25
+ band26 band27 band28 band29 band30 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 qd_vco_core
xcoils ip in qp qn gip gin gqp gqn vg vosc vss qd_coils
vmtune vtune vtune_core 0

* input of one output slice on each tank node
cbuf_ip ip vss 30f
cbuf_in in vss 30f
cbuf_qp qp vss 30f
cbuf_qn qn vss 30f

* ----------------------------------------------------------------------------
* Start
* ----------------------------------------------------------------------------
* The coils short the tank nodes at DC, so a .ic on them would force amperes
* through the primaries. Each primary instead carries its peak current in the
* operating point from a source that is released at t = 0 (cell I) and a
* quarter period later (cell Q).
ikicki ip in pwl(0 30m 2p 0)
ikickq qp qn pwl(0 30m 50p 30m 52p 0)

* ----------------------------------------------------------------------------
* Coil and switch alone, for the AC run
* ----------------------------------------------------------------------------
* A differential current into a spare primary gives its impedance. The
* replica is xmip of qd_vco_core, fully on with its source driven.
xcoilac cp cn cqp cqn cgp cgn cgqp cgqn vss vss vss qd_coils
icoilac cn cp dc 0 ac 1

vgsw  gsw vss {vdd}
vssw  ssw vss dc 0 ac 1
xmsw  vss gsw ssw vss sg13_lv_nmos w=168u l=0.13u ng=20 as=34.44p ad=31.92p ps=193u pd=175.6u

.options method=trap

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* 2 ps steps (100 a cycle) keep the trapezoidal frequency error near 1 MHz.
.control
set wr_singlescale
set wr_vecnames

ac lin 1 5e9 5e9
wrdata vco_ac.txt v(cp) v(cn) i(vgsw)

tran 2p 9n 4n
wrdata vco_wave.txt v(ip) v(in) v(qp) v(qn) v(gip) v(gin) v(gqp) v(gqn) v(vtune) v(vosc) v(xcoils.ctr) i(vvosc)
wrdata vco_bank.txt v(band0) v(band30) v(fine0) v(fine14) v(xcore.xbi0.a) v(xcore.xbi0.b) v(xcore.xbi30.a) v(xcore.xbi30.b) v(xcore.xfi0.a) v(xcore.xfi0.b) v(xcore.xfi14.a) v(xcore.xfi14.b) v(xcore.xbq0.a) v(xcore.xbq0.b) v(xcore.xbq30.a) v(xcore.xbq30.b) v(xcore.xfq0.a) v(xcore.xfq0.b) v(xcore.xfq14.a) v(xcore.xfq14.b)

alterparam step = 0.041667
alterparam rfilter = 100
reset
tran 2p 9n 2n
wrdata vco_step.txt v(ip) v(in) v(vtune) i(vmtune)
.endc

.end
