quelldrift vco bench
* ============================================================================
* vco.sp      Oscillator swing, gate load, stress and gain
* ============================================================================

.include ../circuits/qd_vco_core.sp
.include ../circuits/qd_coils.sp

.param fine    = 8
.param cslice  = 55f
.param start   = 7n
.param dwell   = 0.7n
.param move    = 2.5n
.param ramp    = 3n
.param hold    = 1n
.param edge    = 100p
.param sweep   = 1
.param kvfirst = 16
.param late    = 1u

.param sweep_late = {(1-sweep)*late}
.param kvco_late  = {sweep*late}

.csparam start = {start}
.csparam dwell = {dwell}
.csparam move  = {move}
.csparam ramp  = {ramp}
.csparam hold  = {hold}

* ----------------------------------------------------------------------------
* Supplies and gate bias
* ----------------------------------------------------------------------------
* vss reaches ground through a resistor, not a 0 V source. Nothing else
* touches ground, so the source's current was only the rounding residue of
* all the others, and its convergence test near 1 pA stopped a faulted run.
rvss  vss  0   1m
vvdd  vdd  vss {vdd}
vvosc vosc vss {vosc}

* gate bias from the bias block, on from the operating point, with the
* pump's reference diode on iref
vbias_en bias_en vss {vdd}
xbias    bias_en vg iref vbn vmid vref_hi vref_lo vdd vss qd_bias
xpdiode  iref iref vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ----------------------------------------------------------------------------
* Code sequences
* ----------------------------------------------------------------------------
* The sweep steps the band code up from 0 to 31 at the window bottom, one
* code a dwell, moves vtune to the top and steps back down, so that the
* oscillator never restarts. The gain run ramps vtune across the window and
* back for each of up to six bands from kvfirst. select is 0 at vref_lo and
* 1 at vref_hi. A step of vtune across the window rings the amplitude for
* about 5 ns (ltop against the cells' stored energy, near 0.8 GHz), so vtune
* only ever moves by slow ramps. The gain run starts from code 0 and moves to
* kvfirst within one edge, because its operating point with part of the bank
* off did not converge at slow, -40 C. The sources of the idle sequence move
* past the stop, so that their corners set no breakpoints in the other run.

vcode_sweep code_sweep vss pwl(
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
+ {start+63*dwell+move+edge} 0) td={sweep_late}
vselect_sweep select_sweep vss pwl(0 0 {start+32*dwell} 0 {start+32*dwell+move-hold} 1) td={sweep_late}
vcode_kvco code_kvco vss pwl(0 0 {edge} {kvfirst} {start+2*ramp} {kvfirst} {start+2*ramp+edge} {kvfirst+1}
+ {start+4*ramp+hold} {kvfirst+1} {start+4*ramp+hold+edge} {kvfirst+2}
+ {start+6*ramp+2*hold} {kvfirst+2} {start+6*ramp+2*hold+edge} {kvfirst+3}
+ {start+8*ramp+3*hold} {kvfirst+3} {start+8*ramp+3*hold+edge} {kvfirst+4}
+ {start+10*ramp+4*hold} {kvfirst+4} {start+10*ramp+4*hold+edge} {kvfirst+5}) td={kvco_late}
vselect_kvco select_kvco vss pwl(0 0 {start} 0 {start+ramp} 1 {start+2*ramp} 0
+ {start+2*ramp+hold} 0 {start+3*ramp+hold} 1 {start+4*ramp+hold} 0
+ {start+4*ramp+2*hold} 0 {start+5*ramp+2*hold} 1 {start+6*ramp+2*hold} 0
+ {start+6*ramp+3*hold} 0 {start+7*ramp+3*hold} 1 {start+8*ramp+3*hold} 0
+ {start+8*ramp+4*hold} 0 {start+9*ramp+4*hold} 1 {start+10*ramp+4*hold} 0
+ {start+10*ramp+5*hold} 0 {start+11*ramp+5*hold} 1 {start+12*ramp+5*hold} 0) td={kvco_late}

bcode   code   vss v = ({sweep})*v(code_sweep) + ({1-sweep})*v(code_kvco)
bselect select vss v = ({sweep})*v(select_sweep) + ({1-sweep})*v(select_kvco)

* ----------------------------------------------------------------------------
* Band and fine lines
* ----------------------------------------------------------------------------
* Line K is high while the code is below 31 - K and falls within one edge as
* the code ramps past it, driven through the logic's 200 ohm.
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
* The window ends are the comparator thresholds of the bias block. R3 is
* 20 ohm, so vtune trails the ramps by a few mV. vmtune reads the charge into
* vtune, the core's and that of cc3, which the post takes off. The ammeter
* sits in series with R3 because, straight across the capacitive vtune node,
* its current failed to converge at a breakpoint and the transient stopped.
bvcp   vcp       vss v = v(vref_lo) + v(select)*(v(vref_hi) - v(vref_lo))
vmtune vcp       vcp_sense 0
rr3    vcp_sense vtune     20
cc3    vtune     vss       1.1p

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
xcore ip in qp qn gip gin gqp gqn vtune vdd vss band0 band1 band2
+ band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14
+ band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25
+ band26 band27 band28 band29 band30 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 qd_vco_core
xcoils coil_ip coil_in coil_qp coil_qn coil_gip coil_gin coil_gqp coil_gqn vg
+ vosc vss qd_coils

* output slices, measured input load
cslice_ip ip vss {cslice}
cslice_in in vss {cslice}
cslice_qp qp vss {cslice}
cslice_qn qn vss {cslice}

* differential probes, no load
bcelli celli vss v = v(ip) - v(in)
bcellq cellq vss v = v(qp) - v(qn)

* ----------------------------------------------------------------------------
* Gate node probe
* ----------------------------------------------------------------------------
* Each coil port reaches the core through rlink, and each core port has a
* source behind rforce. The transient runs with the links closed (1 mohm)
* and the sources off (1 Tohm). For the gate probe the control section opens
* the links, forces every core port to its value at one instant of the
* cycle, and reads the admittance at gip with all other ports held.
* The gate charge follows the instant's voltages (quasi-static), so a frozen
* operating point gives the capacitance of that instant without the coil's
* resonance. Holding ip counts Cgd once, as it acts while the switch is on
* and holds its own drain near vss. Anything tapped on gip inside the core,
* or on its core side here, counts too.
rlink_ip  coil_ip  ip  1m
rlink_in  coil_in  in  1m
rlink_qp  coil_qp  qp  1m
rlink_qn  coil_qn  qn  1m
rlink_gip coil_gip gip 1m
rlink_gin coil_gin gin 1m
rlink_gqp coil_gqp gqp 1m
rlink_gqn coil_gqn gqn 1m

vforce_ip    force_ip    vss 0
vforce_in    force_in    vss 0
vforce_qp    force_qp    vss 0
vforce_qn    force_qn    vss 0
vforce_gip   force_gip   vss dc 0 ac 1
vforce_gin   force_gin   vss 0
vforce_gqp   force_gqp   vss 0
vforce_gqn   force_gqn   vss 0
vforce_vtune force_vtune vss 0
rforce_ip    force_ip    ip         1e12
rforce_in    force_in    in         1e12
rforce_qp    force_qp    qp         1e12
rforce_qn    force_qn    qn         1e12
rforce_gip   force_gip   gip        1e12
rforce_gin   force_gin   gin        1e12
rforce_gqp   force_gqp   gqp        1e12
rforce_gqn   force_gqn   gqn        1e12
rforce_vtune force_vtune vtune      1e12

* ----------------------------------------------------------------------------
* Start
* ----------------------------------------------------------------------------
* The coils short the tank nodes at DC, so a .ic on them would force amperes
* through the primaries. Each primary instead carries its peak current in the
* operating point from a source that is released at t = 0 (cell I) and a
* quarter period later (cell Q).
ikicki ip in pwl(0 20m 2p 0)
ikickq qp qn pwl(0 20m 50p 20m 52p 0)

* ----------------------------------------------------------------------------
* Coil alone, for the AC run
* ----------------------------------------------------------------------------
* A differential current into a spare primary gives its impedance.
xcoilac cp cn cqp cqn cgp cgn cgqp cgqn vss vss vss qd_coils
icoilac cn cp dc 0 ac 1

.options method=trap

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* 4 ps steps (50 a cycle) read the frequency about 8 MHz low, the error of
* the trapezoidal rule. Swing, gate load and stress move by under 0.2%
* against 3 ps steps and under 0.3% against 2 ps, at half the CPU time.
.control
set wr_singlescale
set wr_vecnames

* coil alone at 5 GHz
ac lin 1 5e9 5e9
wrdata vco_ac.txt v(cp) v(cn)

* every band at both window ends
let stop = start + 64*dwell + move
tran 4p $&stop
wrdata vco_sweep.txt v(ip) v(in) v(qp) v(qn) v(gip) v(gin) v(gqp) v(gqn) v(vtune)
+ v(vosc) v(code) v(select) v(band0) v(band30) v(fine0) v(fine14)
+ v(xcore.xbi0.a) v(xcore.xbi0.b) v(xcore.xbi30.a) v(xcore.xbi30.b)
+ v(xcore.xfi0.a) v(xcore.xfi0.b) v(xcore.xfi14.a) v(xcore.xfi14.b)
+ v(xcore.xbq0.a) v(xcore.xbq0.b) v(xcore.xbq30.a) v(xcore.xbq30.b)
+ v(xcore.xfq0.a) v(xcore.xfq0.b) v(xcore.xfq14.a) v(xcore.xfq14.b)

* bands that reach 5 GHz
* signoff takes every "name = value" line of the log for a figure, so the
* measures of this section go to vco_meas.log.
* One period at the end of each point decides, with 2 MHz to spare, so that
* every band that the post finds bracketing 5 GHz has had its gain run.
let first = -1
let count = 0
let band = 0
while band < 32
  let from = start + (band + 1)*dwell - 0.5n
  meas tran span_low trig v(celli) val=0 rise=1 td=$&from targ v(celli) val=0 rise=2 td=$&from >> vco_meas.log
  let from = start + (64 - band)*dwell + move - 0.5n
  meas tran span_high trig v(celli) val=0 rise=1 td=$&from targ v(celli) val=0 rise=2 td=$&from >> vco_meas.log
  if 1/span_low < 5.002e9
    if 1/span_high > 4.998e9
      if first < 0
        let first = band
      end
      let count = count + 1
    end
  end
  let band = band + 1
end

* A run with no band at 5 GHz still goes on, and the post refuses it.
if first < 0
  let first = 15
  let count = 1
end
if count > 6
  let count = 6
end
set kvfirst_code = $&first
let stop = start + count*(2*ramp + hold) - hold
set kvco_stop = $&stop

* gain across the window
alterparam sweep = 0
alterparam kvfirst = $kvfirst_code
reset
tran 4p $kvco_stop
wrdata vco_kvco.txt v(ip) v(in) v(qp) v(qn) v(vtune) v(code) v(select) i(vmtune)
+ v(vosc) v(xcoils.ctr) i(vvosc) v(vref_lo) v(vref_hi)

* gate node over the last cycle before the first ramp
set kvco_plot = $curplot
let from = start - 0.5n
meas tran cycle_start when v(celli)=0 rise=1 td=$&from >> vco_meas.log
meas tran cycle_end when v(celli)=0 rise=2 td=$&from >> vco_meas.log

alter rlink_ip  = 1e12
alter rlink_in  = 1e12
alter rlink_qp  = 1e12
alter rlink_qn  = 1e12
alter rlink_gip = 1e12
alter rlink_gin = 1e12
alter rlink_gqp = 1e12
alter rlink_gqn = 1e12
alter rforce_ip    = 1m
alter rforce_in    = 1m
alter rforce_qp    = 1m
alter rforce_qn    = 1m
alter rforce_gip   = 1m
alter rforce_gin   = 1m
alter rforce_gqp   = 1m
alter rforce_gqn   = 1m
alter rforce_vtune = 1m

set appendwrite
let sample = 0
while sample < 16
  let at = cycle_start + sample*(cycle_end - cycle_start)/16
  meas tran at_ip    find v(ip)         at=$&at >> vco_meas.log
  meas tran at_in    find v(in)         at=$&at >> vco_meas.log
  meas tran at_qp    find v(qp)         at=$&at >> vco_meas.log
  meas tran at_qn    find v(qn)         at=$&at >> vco_meas.log
  meas tran at_gip   find v(gip)        at=$&at >> vco_meas.log
  meas tran at_gin   find v(gin)        at=$&at >> vco_meas.log
  meas tran at_gqp   find v(gqp)        at=$&at >> vco_meas.log
  meas tran at_gqn   find v(gqn)        at=$&at >> vco_meas.log
  meas tran at_vtune find v(vtune) at=$&at >> vco_meas.log
  alter vforce_ip    = $&at_ip
  alter vforce_in    = $&at_in
  alter vforce_qp    = $&at_qp
  alter vforce_qn    = $&at_qn
  alter vforce_gip   = $&at_gip
  alter vforce_gin   = $&at_gin
  alter vforce_gqp   = $&at_gqp
  alter vforce_gqn   = $&at_gqn
  alter vforce_vtune = $&at_vtune
  ac lin 1 5e9 5e9
  wrdata vco_gate.txt i(vforce_gip) i(vforce_ip)
  setplot $kvco_plot
  let sample = sample + 1
end
.endc

.end
