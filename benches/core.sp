quelldrift core bench
* ============================================================================
* core.sp      Band sweep of the oscillator core alone
* ============================================================================

.include ../circuits/qd_vco_core.sp
.include ../circuits/qd_coils.sp
.include ../circuits/qd_bias.sp

* The post reads the sweep with the timing of quelldrift/bench/vco.py, so
* start, dwell and move must stay equal to those of vco.sp.
.param fine   = 8
.param cslice = 55f
.param start  = 7n
.param dwell  = 0.7n
.param move   = 2.5n
.param hold   = 1n
.param edge   = 100p

.csparam start = {start}
.csparam dwell = {dwell}
.csparam move  = {move}

* ----------------------------------------------------------------------------
* Supplies and gate bias
* ----------------------------------------------------------------------------
* vss is tied to ground through 1 mohm rather than a 0 V source, whose
* current is only the residue of all the others and stalls convergence.
rvss  vss  0   1m
vvdd  vdd  vss {vdd}
vvosc vosc vss {vosc}

* bias block as in the product, pump reference diode on iref
vbias_en bias_en vss {vdd}
xbias    bias_en vg iref vbn vmid vref_hi vref_lo vdd vss qd_bias
xpdiode  iref iref vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ----------------------------------------------------------------------------
* Band sweep
* ----------------------------------------------------------------------------
* Codes 0 to 31 at the window bottom, a ramp of vtune to the top, then 31
* back to 0. vtune never steps, because a step rings the amplitude for
* about 5 ns. select is 0 at vref_lo and 1 at vref_hi.
vcode code vss pwl(
+ 0 0 {start+1*dwell} 0 {start+1*dwell+edge} 1 {start+2*dwell} 1
+ {start+2*dwell+edge} 2 {start+3*dwell} 2 {start+3*dwell+edge} 3 {start+4*dwell} 3
+ {start+4*dwell+edge} 4 {start+5*dwell} 4 {start+5*dwell+edge} 5 {start+6*dwell} 5
+ {start+6*dwell+edge} 6 {start+7*dwell} 6 {start+7*dwell+edge} 7 {start+8*dwell} 7
+ {start+8*dwell+edge} 8 {start+9*dwell} 8 {start+9*dwell+edge} 9 {start+10*dwell} 9
+ {start+10*dwell+edge} 10 {start+11*dwell} 10 {start+11*dwell+edge} 11 {start+12*dwell} 11
+ {start+12*dwell+edge} 12 {start+13*dwell} 12 {start+13*dwell+edge} 13 {start+14*dwell} 13
+ {start+14*dwell+edge} 14 {start+15*dwell} 14 {start+15*dwell+edge} 15 {start+16*dwell} 15
+ {start+16*dwell+edge} 16 {start+17*dwell} 16 {start+17*dwell+edge} 17 {start+18*dwell} 17
+ {start+18*dwell+edge} 18 {start+19*dwell} 18 {start+19*dwell+edge} 19 {start+20*dwell} 19
+ {start+20*dwell+edge} 20 {start+21*dwell} 20 {start+21*dwell+edge} 21 {start+22*dwell} 21
+ {start+22*dwell+edge} 22 {start+23*dwell} 22 {start+23*dwell+edge} 23 {start+24*dwell} 23
+ {start+24*dwell+edge} 24 {start+25*dwell} 24 {start+25*dwell+edge} 25 {start+26*dwell} 25
+ {start+26*dwell+edge} 26 {start+27*dwell} 26 {start+27*dwell+edge} 27 {start+28*dwell} 27
+ {start+28*dwell+edge} 28 {start+29*dwell} 28 {start+29*dwell+edge} 29 {start+30*dwell} 29
+ {start+30*dwell+edge} 30 {start+31*dwell} 30 {start+31*dwell+edge} 31 {start+33*dwell+move} 31
+ {start+33*dwell+move+edge} 30 {start+34*dwell+move} 30 {start+34*dwell+move+edge} 29 {start+35*dwell+move} 29
+ {start+35*dwell+move+edge} 28 {start+36*dwell+move} 28 {start+36*dwell+move+edge} 27 {start+37*dwell+move} 27
+ {start+37*dwell+move+edge} 26 {start+38*dwell+move} 26 {start+38*dwell+move+edge} 25 {start+39*dwell+move} 25
+ {start+39*dwell+move+edge} 24 {start+40*dwell+move} 24 {start+40*dwell+move+edge} 23 {start+41*dwell+move} 23
+ {start+41*dwell+move+edge} 22 {start+42*dwell+move} 22 {start+42*dwell+move+edge} 21 {start+43*dwell+move} 21
+ {start+43*dwell+move+edge} 20 {start+44*dwell+move} 20 {start+44*dwell+move+edge} 19 {start+45*dwell+move} 19
+ {start+45*dwell+move+edge} 18 {start+46*dwell+move} 18 {start+46*dwell+move+edge} 17 {start+47*dwell+move} 17
+ {start+47*dwell+move+edge} 16 {start+48*dwell+move} 16 {start+48*dwell+move+edge} 15 {start+49*dwell+move} 15
+ {start+49*dwell+move+edge} 14 {start+50*dwell+move} 14 {start+50*dwell+move+edge} 13 {start+51*dwell+move} 13
+ {start+51*dwell+move+edge} 12 {start+52*dwell+move} 12 {start+52*dwell+move+edge} 11 {start+53*dwell+move} 11
+ {start+53*dwell+move+edge} 10 {start+54*dwell+move} 10 {start+54*dwell+move+edge} 9 {start+55*dwell+move} 9
+ {start+55*dwell+move+edge} 8 {start+56*dwell+move} 8 {start+56*dwell+move+edge} 7 {start+57*dwell+move} 7
+ {start+57*dwell+move+edge} 6 {start+58*dwell+move} 6 {start+58*dwell+move+edge} 5 {start+59*dwell+move} 5
+ {start+59*dwell+move+edge} 4 {start+60*dwell+move} 4 {start+60*dwell+move+edge} 3 {start+61*dwell+move} 3
+ {start+61*dwell+move+edge} 2 {start+62*dwell+move} 2 {start+62*dwell+move+edge} 1 {start+63*dwell+move} 1
+ {start+63*dwell+move+edge} 0)
vselect select vss pwl(0 0 {start+32*dwell} 0 {start+32*dwell+move-hold} 1)

* ----------------------------------------------------------------------------
* Band and fine lines
* ----------------------------------------------------------------------------
* Line K is high while the code is below 31 - K, driven through the
* logic's 200 ohm.
bband0  band0_drive  vss v = {vdd}*max(0, min(1, 31 - v(code)))
rband0  band0_drive  band0  200
bband1  band1_drive  vss v = {vdd}*max(0, min(1, 30 - v(code)))
rband1  band1_drive  band1  200
bband2  band2_drive  vss v = {vdd}*max(0, min(1, 29 - v(code)))
rband2  band2_drive  band2  200
bband3  band3_drive  vss v = {vdd}*max(0, min(1, 28 - v(code)))
rband3  band3_drive  band3  200
bband4  band4_drive  vss v = {vdd}*max(0, min(1, 27 - v(code)))
rband4  band4_drive  band4  200
bband5  band5_drive  vss v = {vdd}*max(0, min(1, 26 - v(code)))
rband5  band5_drive  band5  200
bband6  band6_drive  vss v = {vdd}*max(0, min(1, 25 - v(code)))
rband6  band6_drive  band6  200
bband7  band7_drive  vss v = {vdd}*max(0, min(1, 24 - v(code)))
rband7  band7_drive  band7  200
bband8  band8_drive  vss v = {vdd}*max(0, min(1, 23 - v(code)))
rband8  band8_drive  band8  200
bband9  band9_drive  vss v = {vdd}*max(0, min(1, 22 - v(code)))
rband9  band9_drive  band9  200
bband10 band10_drive vss v = {vdd}*max(0, min(1, 21 - v(code)))
rband10 band10_drive band10 200
bband11 band11_drive vss v = {vdd}*max(0, min(1, 20 - v(code)))
rband11 band11_drive band11 200
bband12 band12_drive vss v = {vdd}*max(0, min(1, 19 - v(code)))
rband12 band12_drive band12 200
bband13 band13_drive vss v = {vdd}*max(0, min(1, 18 - v(code)))
rband13 band13_drive band13 200
bband14 band14_drive vss v = {vdd}*max(0, min(1, 17 - v(code)))
rband14 band14_drive band14 200
bband15 band15_drive vss v = {vdd}*max(0, min(1, 16 - v(code)))
rband15 band15_drive band15 200
bband16 band16_drive vss v = {vdd}*max(0, min(1, 15 - v(code)))
rband16 band16_drive band16 200
bband17 band17_drive vss v = {vdd}*max(0, min(1, 14 - v(code)))
rband17 band17_drive band17 200
bband18 band18_drive vss v = {vdd}*max(0, min(1, 13 - v(code)))
rband18 band18_drive band18 200
bband19 band19_drive vss v = {vdd}*max(0, min(1, 12 - v(code)))
rband19 band19_drive band19 200
bband20 band20_drive vss v = {vdd}*max(0, min(1, 11 - v(code)))
rband20 band20_drive band20 200
bband21 band21_drive vss v = {vdd}*max(0, min(1, 10 - v(code)))
rband21 band21_drive band21 200
bband22 band22_drive vss v = {vdd}*max(0, min(1,  9 - v(code)))
rband22 band22_drive band22 200
bband23 band23_drive vss v = {vdd}*max(0, min(1,  8 - v(code)))
rband23 band23_drive band23 200
bband24 band24_drive vss v = {vdd}*max(0, min(1,  7 - v(code)))
rband24 band24_drive band24 200
bband25 band25_drive vss v = {vdd}*max(0, min(1,  6 - v(code)))
rband25 band25_drive band25 200
bband26 band26_drive vss v = {vdd}*max(0, min(1,  5 - v(code)))
rband26 band26_drive band26 200
bband27 band27_drive vss v = {vdd}*max(0, min(1,  4 - v(code)))
rband27 band27_drive band27 200
bband28 band28_drive vss v = {vdd}*max(0, min(1,  3 - v(code)))
rband28 band28_drive band28 200
bband29 band29_drive vss v = {vdd}*max(0, min(1,  2 - v(code)))
rband29 band29_drive band29 200
bband30 band30_drive vss v = {vdd}*max(0, min(1,  1 - v(code)))
rband30 band30_drive band30 200

vfine0  fine0_drive  vss {(0 < 15-fine) ? vdd : 0}
rfine0  fine0_drive  fine0  200
vfine1  fine1_drive  vss {(1 < 15-fine) ? vdd : 0}
rfine1  fine1_drive  fine1  200
vfine2  fine2_drive  vss {(2 < 15-fine) ? vdd : 0}
rfine2  fine2_drive  fine2  200
vfine3  fine3_drive  vss {(3 < 15-fine) ? vdd : 0}
rfine3  fine3_drive  fine3  200
vfine4  fine4_drive  vss {(4 < 15-fine) ? vdd : 0}
rfine4  fine4_drive  fine4  200
vfine5  fine5_drive  vss {(5 < 15-fine) ? vdd : 0}
rfine5  fine5_drive  fine5  200
vfine6  fine6_drive  vss {(6 < 15-fine) ? vdd : 0}
rfine6  fine6_drive  fine6  200
vfine7  fine7_drive  vss {(7 < 15-fine) ? vdd : 0}
rfine7  fine7_drive  fine7  200
vfine8  fine8_drive  vss {(8 < 15-fine) ? vdd : 0}
rfine8  fine8_drive  fine8  200
vfine9  fine9_drive  vss {(9 < 15-fine) ? vdd : 0}
rfine9  fine9_drive  fine9  200
vfine10 fine10_drive vss {(10 < 15-fine) ? vdd : 0}
rfine10 fine10_drive fine10 200
vfine11 fine11_drive vss {(11 < 15-fine) ? vdd : 0}
rfine11 fine11_drive fine11 200
vfine12 fine12_drive vss {(12 < 15-fine) ? vdd : 0}
rfine12 fine12_drive fine12 200
vfine13 fine13_drive vss {(13 < 15-fine) ? vdd : 0}
rfine13 fine13_drive fine13 200
vfine14 fine14_drive vss {(14 < 15-fine) ? vdd : 0}
rfine14 fine14_drive fine14 200

* ----------------------------------------------------------------------------
* Tuning voltage
* ----------------------------------------------------------------------------
bvcp vcp   vss v = v(vref_lo) + v(select)*(v(vref_hi) - v(vref_lo))
rr3  vcp   vtune 20
cc3  vtune vss   1.1p

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
xcore ip in qp qn gip gin gqp gqn vtune vdd vss band0 band1 band2
+ band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14
+ band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25
+ band26 band27 band28 band29 band30 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 qd_vco_core
xcoils ip in qp qn gip gin gqp gqn vg vosc vss qd_coils

* output slice load
cslice_ip ip vss {cslice}
cslice_in in vss {cslice}
cslice_qp qp vss {cslice}
cslice_qn qn vss {cslice}

* ----------------------------------------------------------------------------
* Start
* ----------------------------------------------------------------------------
* The coils short the tank at DC, so the cells start from a current in each
* primary, released at t = 0 (cell I) and a quarter period later (cell Q).
ikicki ip in pwl(0 20m 2p 0)
ikickq qp qn pwl(0 20m 50p 20m 52p 0)

.options method=trap

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

let stop = start + 64*dwell + move
tran 4p $&stop
wrdata core_sweep.txt v(ip) v(in) v(qp) v(qn) v(vtune) v(vosc) v(code) v(select)
.endc

.end
