quelldrift tuning bench
* ============================================================================
* tuning.sp      Every band at both ends of the tuning window
* ============================================================================

.include ../circuits/qd_vco_core.sp
.include ../circuits/qd_coils.sp

.param fine   = 8
.param window = 0.291667
.param start  = 6n
.param dwell  = 2.5n
.param edge   = 100p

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

* vtune held at a window end through 100 ohm, with the made-up part of C3
vvcp  vcp  vss {window*vdd}
rr3   vcp  vtune 100
cc3   vtune vss 1.1p

* ----------------------------------------------------------------------------
* Band and fine lines
* ----------------------------------------------------------------------------
* The band code counts up from 0 to 31 in one run, so that each step switches
* one coarse cell out and the oscillator never restarts. Code 0 holds until
* start and each later code for one dwell, and line K falls as code 31 - K
* begins.
vband0  band0_drive  vss pwl(0 {vdd} {start+30*dwell} {vdd} {start+30*dwell+edge} 0)
rband0  band0_drive  band0  200
vband1  band1_drive  vss pwl(0 {vdd} {start+29*dwell} {vdd} {start+29*dwell+edge} 0)
rband1  band1_drive  band1  200
vband2  band2_drive  vss pwl(0 {vdd} {start+28*dwell} {vdd} {start+28*dwell+edge} 0)
rband2  band2_drive  band2  200
vband3  band3_drive  vss pwl(0 {vdd} {start+27*dwell} {vdd} {start+27*dwell+edge} 0)
rband3  band3_drive  band3  200
vband4  band4_drive  vss pwl(0 {vdd} {start+26*dwell} {vdd} {start+26*dwell+edge} 0)
rband4  band4_drive  band4  200
vband5  band5_drive  vss pwl(0 {vdd} {start+25*dwell} {vdd} {start+25*dwell+edge} 0)
rband5  band5_drive  band5  200
vband6  band6_drive  vss pwl(0 {vdd} {start+24*dwell} {vdd} {start+24*dwell+edge} 0)
rband6  band6_drive  band6  200
vband7  band7_drive  vss pwl(0 {vdd} {start+23*dwell} {vdd} {start+23*dwell+edge} 0)
rband7  band7_drive  band7  200
vband8  band8_drive  vss pwl(0 {vdd} {start+22*dwell} {vdd} {start+22*dwell+edge} 0)
rband8  band8_drive  band8  200
vband9  band9_drive  vss pwl(0 {vdd} {start+21*dwell} {vdd} {start+21*dwell+edge} 0)
rband9  band9_drive  band9  200
vband10 band10_drive vss pwl(0 {vdd} {start+20*dwell} {vdd} {start+20*dwell+edge} 0)
rband10 band10_drive band10 200
vband11 band11_drive vss pwl(0 {vdd} {start+19*dwell} {vdd} {start+19*dwell+edge} 0)
rband11 band11_drive band11 200
vband12 band12_drive vss pwl(0 {vdd} {start+18*dwell} {vdd} {start+18*dwell+edge} 0)
rband12 band12_drive band12 200
vband13 band13_drive vss pwl(0 {vdd} {start+17*dwell} {vdd} {start+17*dwell+edge} 0)
rband13 band13_drive band13 200
vband14 band14_drive vss pwl(0 {vdd} {start+16*dwell} {vdd} {start+16*dwell+edge} 0)
rband14 band14_drive band14 200
vband15 band15_drive vss pwl(0 {vdd} {start+15*dwell} {vdd} {start+15*dwell+edge} 0)
rband15 band15_drive band15 200
vband16 band16_drive vss pwl(0 {vdd} {start+14*dwell} {vdd} {start+14*dwell+edge} 0)
rband16 band16_drive band16 200
vband17 band17_drive vss pwl(0 {vdd} {start+13*dwell} {vdd} {start+13*dwell+edge} 0)
rband17 band17_drive band17 200
vband18 band18_drive vss pwl(0 {vdd} {start+12*dwell} {vdd} {start+12*dwell+edge} 0)
rband18 band18_drive band18 200
vband19 band19_drive vss pwl(0 {vdd} {start+11*dwell} {vdd} {start+11*dwell+edge} 0)
rband19 band19_drive band19 200
vband20 band20_drive vss pwl(0 {vdd} {start+10*dwell} {vdd} {start+10*dwell+edge} 0)
rband20 band20_drive band20 200
vband21 band21_drive vss pwl(0 {vdd} {start+9*dwell} {vdd} {start+9*dwell+edge} 0)
rband21 band21_drive band21 200
vband22 band22_drive vss pwl(0 {vdd} {start+8*dwell} {vdd} {start+8*dwell+edge} 0)
rband22 band22_drive band22 200
vband23 band23_drive vss pwl(0 {vdd} {start+7*dwell} {vdd} {start+7*dwell+edge} 0)
rband23 band23_drive band23 200
vband24 band24_drive vss pwl(0 {vdd} {start+6*dwell} {vdd} {start+6*dwell+edge} 0)
rband24 band24_drive band24 200
vband25 band25_drive vss pwl(0 {vdd} {start+5*dwell} {vdd} {start+5*dwell+edge} 0)
rband25 band25_drive band25 200
vband26 band26_drive vss pwl(0 {vdd} {start+4*dwell} {vdd} {start+4*dwell+edge} 0)
rband26 band26_drive band26 200
vband27 band27_drive vss pwl(0 {vdd} {start+3*dwell} {vdd} {start+3*dwell+edge} 0)
rband27 band27_drive band27 200
vband28 band28_drive vss pwl(0 {vdd} {start+2*dwell} {vdd} {start+2*dwell+edge} 0)
rband28 band28_drive band28 200
vband29 band29_drive vss pwl(0 {vdd} {start+1*dwell} {vdd} {start+1*dwell+edge} 0)
rband29 band29_drive band29 200
vband30 band30_drive vss pwl(0 {vdd} {start+0*dwell} {vdd} {start+0*dwell+edge} 0)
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
* Oscillator
* ----------------------------------------------------------------------------
xcore ip in qp qn gip gin gqp gqn vtune vdd vss band0 band1 band2 band3 band4
+ band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15
+ band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26
+ band27 band28 band29 band30 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 fine9 fine10 fine11 fine12 fine13 fine14 qd_vco_core
xcoils ip in qp qn gip gin gqp gqn vg vosc vss qd_coils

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
* quarter period later (cell Q), so the run starts near full amplitude with
* Q lagging I.
ikicki ip in pwl(0 30m 2p 0)
ikickq qp qn pwl(0 30m 50p 30m 52p 0)

.options method=trap

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* One run for each window end, 4 ps steps (50 points a cycle). The post
* measures the last 1.5 ns of each code.
.control
set wr_singlescale
set wr_vecnames
tran 4p 83.5n 4n
wrdata tuning_low.txt v(ip) v(in) v(qp) v(qn) v(vtune)
alterparam window = 0.708333
reset
tran 4p 83.5n 4n
wrdata tuning_high.txt v(ip) v(in) v(qp) v(qn) v(vtune)
.endc

.end
