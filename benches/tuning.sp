quelldrift tuning bench
* ============================================================================
* tuning.sp      Band coverage and local tuning gain
* ============================================================================

.include ../circuits/qd_vco_core.sp
.include ../circuits/qd_coils.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* Frequency rises with the code at every corner, so only the codes whose
* bands can reach the rows' range (4.82 to 5.12 GHz) matter. The extremes
* are fast at 125 C, whose code 4 starts at 4.82 GHz, and slow at -40 C,
* whose code 24 ends at 5.14 GHz, so codes 2 to 26 hold every such band
* with one code to spare. The post fails when the run bands do not span the
* range.
* After each code step the frequency keeps rising for several ns, because the
* inner nodes of the cell that switched off charge through its 50 kohm rhigh.
* A reading with a 1.2 ns dwell is therefore up to about 10 MHz below the
* settled band, nearly the same at every code after the first few, so it
* cancels in the overlaps and lowers f_high. The staircase keeps 2.5 ns a
* level, because its slopes come from steps of about 10 MHz.

.param fine        = 8
.param first       = 2
.param start       = 6n
.param dwell       = 1.2n
.param level_dwell = 2.5n
.param edge        = 100p
.param load        = 55f

* Band lines and the staircase are tanh edges centred one edge time after
* each code or level ends, with no breakpoints.
* PWL corners at the code edges stopped runs at -40 C and at 125 C with
* 'Timestep too small' and a 5e-24 s step.

* window end (0 low, 1 high), and the staircase run at one band
.param end         = 0
.param local       = 0
.param hold        = 16

* ----------------------------------------------------------------------------
* Supplies and gate bias
* ----------------------------------------------------------------------------
* vss reaches ground through a resistor, since a 0 V source there carries
* only the rounding residue of every other current and slows convergence.
rvss  vss  0   1m
vvdd  vdd  vss {vdd}
vvosc vosc vss {vosc}

* gate bias and window thresholds from the bias block, on from the operating
* point, with the pump's reference diode on iref
vbias_en bias_en vss {vdd}
xbias    bias_en vg iref vbn vmid vref_hi vref_lo vdd vss qd_bias
xpdiode  iref iref vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ----------------------------------------------------------------------------
* vtune
* ----------------------------------------------------------------------------
* vtune follows the bias block's thresholds through 100 ohm and the made-up
* part of C3. The staircase run steps it from vref_lo to vref_hi in sixths,
* one level every level_dwell. Every brace is in parentheses because ngspice
* pastes its expression into a B source unbracketed.
bstep0 step0 vss v = (1 + tanh((time - ({start+edge})) / ({edge/4}))) / 12
bstep1 step1 vss v = (1 + tanh((time - ({start+level_dwell+edge})) / ({edge/4}))) / 12
bstep2 step2 vss v = (1 + tanh((time - ({start+2*level_dwell+edge})) / ({edge/4}))) / 12
bstep3 step3 vss v = (1 + tanh((time - ({start+3*level_dwell+edge})) / ({edge/4}))) / 12
bstep4 step4 vss v = (1 + tanh((time - ({start+4*level_dwell+edge})) / ({edge/4}))) / 12
bstep5 step5 vss v = (1 + tanh((time - ({start+5*level_dwell+edge})) / ({edge/4}))) / 12
bstair stair vss v = v(step0) + v(step1) + v(step2) + v(step3) + v(step4) + v(step5)
bvcp  vcp  vss v = v(vref_lo) + (v(vref_hi) - v(vref_lo)) * ({end} + {local} * v(stair))
rr3   vcp  vtune 100
cc3   vtune vss 0.5p

* ----------------------------------------------------------------------------
* Band and fine lines
* ----------------------------------------------------------------------------
* The band code counts up from first to last in one run, so that each step
* switches one coarse cell out and the oscillator never restarts. Code first
* holds until start and each later code for one dwell, and line K falls as
* code 31 - K begins. The staircase run holds code hold throughout.
.func bandon(k)   {local ? (k < 31 - hold ? vdd : 0) : (k < 31 - first ? vdd : 0)}
.func bandfall(k) {local ? 1 : max(start + (30 - k - first) * dwell, -1n)}

bband0  band0_drive  vss v = {bandon(0)/2} * (1 - tanh((time - ({bandfall(0)+edge})) / ({edge/4})))
rband0  band0_drive  band0  200
bband1  band1_drive  vss v = {bandon(1)/2} * (1 - tanh((time - ({bandfall(1)+edge})) / ({edge/4})))
rband1  band1_drive  band1  200
bband2  band2_drive  vss v = {bandon(2)/2} * (1 - tanh((time - ({bandfall(2)+edge})) / ({edge/4})))
rband2  band2_drive  band2  200
bband3  band3_drive  vss v = {bandon(3)/2} * (1 - tanh((time - ({bandfall(3)+edge})) / ({edge/4})))
rband3  band3_drive  band3  200
bband4  band4_drive  vss v = {bandon(4)/2} * (1 - tanh((time - ({bandfall(4)+edge})) / ({edge/4})))
rband4  band4_drive  band4  200
bband5  band5_drive  vss v = {bandon(5)/2} * (1 - tanh((time - ({bandfall(5)+edge})) / ({edge/4})))
rband5  band5_drive  band5  200
bband6  band6_drive  vss v = {bandon(6)/2} * (1 - tanh((time - ({bandfall(6)+edge})) / ({edge/4})))
rband6  band6_drive  band6  200
bband7  band7_drive  vss v = {bandon(7)/2} * (1 - tanh((time - ({bandfall(7)+edge})) / ({edge/4})))
rband7  band7_drive  band7  200
bband8  band8_drive  vss v = {bandon(8)/2} * (1 - tanh((time - ({bandfall(8)+edge})) / ({edge/4})))
rband8  band8_drive  band8  200
bband9  band9_drive  vss v = {bandon(9)/2} * (1 - tanh((time - ({bandfall(9)+edge})) / ({edge/4})))
rband9  band9_drive  band9  200
bband10 band10_drive vss v = {bandon(10)/2} * (1 - tanh((time - ({bandfall(10)+edge})) / ({edge/4})))
rband10 band10_drive band10 200
bband11 band11_drive vss v = {bandon(11)/2} * (1 - tanh((time - ({bandfall(11)+edge})) / ({edge/4})))
rband11 band11_drive band11 200
bband12 band12_drive vss v = {bandon(12)/2} * (1 - tanh((time - ({bandfall(12)+edge})) / ({edge/4})))
rband12 band12_drive band12 200
bband13 band13_drive vss v = {bandon(13)/2} * (1 - tanh((time - ({bandfall(13)+edge})) / ({edge/4})))
rband13 band13_drive band13 200
bband14 band14_drive vss v = {bandon(14)/2} * (1 - tanh((time - ({bandfall(14)+edge})) / ({edge/4})))
rband14 band14_drive band14 200
bband15 band15_drive vss v = {bandon(15)/2} * (1 - tanh((time - ({bandfall(15)+edge})) / ({edge/4})))
rband15 band15_drive band15 200
bband16 band16_drive vss v = {bandon(16)/2} * (1 - tanh((time - ({bandfall(16)+edge})) / ({edge/4})))
rband16 band16_drive band16 200
bband17 band17_drive vss v = {bandon(17)/2} * (1 - tanh((time - ({bandfall(17)+edge})) / ({edge/4})))
rband17 band17_drive band17 200
bband18 band18_drive vss v = {bandon(18)/2} * (1 - tanh((time - ({bandfall(18)+edge})) / ({edge/4})))
rband18 band18_drive band18 200
bband19 band19_drive vss v = {bandon(19)/2} * (1 - tanh((time - ({bandfall(19)+edge})) / ({edge/4})))
rband19 band19_drive band19 200
bband20 band20_drive vss v = {bandon(20)/2} * (1 - tanh((time - ({bandfall(20)+edge})) / ({edge/4})))
rband20 band20_drive band20 200
bband21 band21_drive vss v = {bandon(21)/2} * (1 - tanh((time - ({bandfall(21)+edge})) / ({edge/4})))
rband21 band21_drive band21 200
bband22 band22_drive vss v = {bandon(22)/2} * (1 - tanh((time - ({bandfall(22)+edge})) / ({edge/4})))
rband22 band22_drive band22 200
bband23 band23_drive vss v = {bandon(23)/2} * (1 - tanh((time - ({bandfall(23)+edge})) / ({edge/4})))
rband23 band23_drive band23 200
bband24 band24_drive vss v = {bandon(24)/2} * (1 - tanh((time - ({bandfall(24)+edge})) / ({edge/4})))
rband24 band24_drive band24 200
bband25 band25_drive vss v = {bandon(25)/2} * (1 - tanh((time - ({bandfall(25)+edge})) / ({edge/4})))
rband25 band25_drive band25 200
bband26 band26_drive vss v = {bandon(26)/2} * (1 - tanh((time - ({bandfall(26)+edge})) / ({edge/4})))
rband26 band26_drive band26 200
bband27 band27_drive vss v = {bandon(27)/2} * (1 - tanh((time - ({bandfall(27)+edge})) / ({edge/4})))
rband27 band27_drive band27 200
bband28 band28_drive vss v = {bandon(28)/2} * (1 - tanh((time - ({bandfall(28)+edge})) / ({edge/4})))
rband28 band28_drive band28 200
bband29 band29_drive vss v = {bandon(29)/2} * (1 - tanh((time - ({bandfall(29)+edge})) / ({edge/4})))
rband29 band29_drive band29 200
bband30 band30_drive vss v = {bandon(30)/2} * (1 - tanh((time - ({bandfall(30)+edge})) / ({edge/4})))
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

* output slices, their measured input load on each tank node
cbuf_ip ip vss {load}
cbuf_in in vss {load}
cbuf_qp qp vss {load}
cbuf_qn qn vss {load}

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
* One band run for each window end and one staircase run, 4 ps steps (50
* points a cycle). The stop times are start plus 24 dwells (codes 2 to 26) and
* start plus six levels. The post measures the last 0.8 ns of each code and
* the last 1.5 ns of each level.
.control
set wr_singlescale
set wr_vecnames
tran 4p 34.8n 4n
wrdata tuning_low.txt v(ip) v(in) v(qp) v(qn) v(vtune)
alterparam end = 1
reset
tran 4p 34.8n 4n
wrdata tuning_high.txt v(ip) v(in) v(qp) v(qn) v(vtune)
alterparam end = 0
alterparam local = 1
reset
tran 4p 21n 4n
wrdata tuning_local.txt v(ip) v(in) v(qp) v(qn) v(vtune)
.endc

.end
