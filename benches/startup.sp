quelldrift startup bench
* ============================================================================
* startup.sp      Oscillator start from rest as the bias powers up
* ============================================================================

.include ../circuits/qd_vco_core.sp
.include ../circuits/qd_coils.sp
.include ../circuits/qd_bias.sp
.include lib/codes.sp

.param band = 16
.param fine = 8

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* vss reaches ground through a resistor, since a 0 V source there carries
* only the rounding residue of every other current and slows convergence.
rvss  vss  0   1m
vvdd  vdd  vss {vdd}
vvosc vosc vss {vosc}

* bias enable rises 1 ns after the rails, from the logic through 200 Ohm
vbias_en bias_drive vss pwl(0 0 1n 0 1.1n {vdd})
rbias_en bias_drive bias_en 200
xbias    bias_en vg iref vbn vmid vref_hi vref_lo vdd vss qd_bias
xpdiode  iref iref vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* vtune held at mid window through R3 and C3
vvcp  vcp  vss {23/48*vdd}
rr3   vcp  vtune 2.7k
cc3   vtune vss 0.6p

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
xcore ip in qp qn gip gin gqp gqn vtune vdd vss band0 band1 band2
+ band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14
+ band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25
+ band26 band27 band28 band29 band30 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 qd_vco_core
xcoils ip in qp qn gip gin gqp gqn vg vosc vss qd_coils

* input of the output slices on each tank node
cbuf_ip ip vss 36f
cbuf_in in vss 36f
cbuf_qp qp vss 36f
cbuf_qn qn vss 36f

* ----------------------------------------------------------------------------
* Seed
* ----------------------------------------------------------------------------
* A tiny imbalance, 0.2 fC across each tank, stands for the noise that starts
* a real oscillator. The tanks are otherwise at rest in the operating point.
iseedi ip in pwl(0 0 2n 0 2.01n 10u 2.03n 10u 2.04n 0)
iseedq qp qn pwl(0 0 2.05n 0 2.06n 10u 2.08n 10u 2.09n 0)

.options method=trap

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* 8 ps steps keep 25 points a cycle, enough for the swing and the lag. The run
* stops once both cells have held their amplitude within 1% over three 10 ns
* windows in quadrature, and otherwise goes on to the 2000 ns of the row, so a
* start that never settles still fails in the measure.
*
* Pause by output points (stop after), never by time. A 'stop when time'
* pause sets a breakpoint, and resuming from it stopped or crawled on the
* resting tank at some corners. A resume that does not advance writes no
* waveform, so the script fails.
.control
set wr_singlescale
set wr_vecnames
let settled = 0
let stuck   = 0
let points  = 5000
stop after $&points
tran 8p 2000n 0 8p
let check = time[length(time) - 1]

* half the swing of a started core, peak to peak
let floor = pi * mean(v(vosc))
while check lt 2000n
  let w0 = check - 30n
  let w1 = check - 20n
  let w2 = check - 10n
  let cell_i = v(ip) - v(in)
  let cell_q = v(qp) - v(qn)

  * amplitude in three windows
  meas tran ia pp cell_i from=$&w0 to=$&w1
  meas tran ib pp cell_i from=$&w1 to=$&w2
  meas tran ic pp cell_i from=$&w2 to=$&check
  meas tran qa pp cell_q from=$&w0 to=$&w1
  meas tran qb pp cell_q from=$&w1 to=$&w2
  meas tran qc pp cell_q from=$&w2 to=$&check
  let steady_i = abs(ic - ib) lt 0.01 * ic and abs(ib - ia) lt 0.01 * ic and ic gt floor
  let steady_q = abs(qc - qb) lt 0.01 * qc and abs(qb - qa) lt 0.01 * qc and qc gt floor

  * Q against I over one cycle, once both swings hold
  if steady_i and steady_q
    meas tran ti1 when cell_i=0 rise=1 td=$&w2
    meas tran ti2 when cell_i=0 rise=2 td=$&w2
    meas tran tq  when cell_q=0 rise=1 td=$&ti1
    let lag = 360 * (tq - ti1) / (ti2 - ti1)
    if abs(lag - 90) le 10 or abs(lag - 270) le 10
      let settled = 1
      break
    end
  end

  * about 10 ns more, and out if the transient no longer advances
  let points = length(time) + 1250
  stop after $&points
  resume
  let last = check
  let check = time[length(time) - 1]
  if check le last
    echo startup: the transient stopped at $&check s
    let stuck = 1
    break
  end
end
print check settled stuck
if stuck eq 0
  wrdata startup.txt v(ip) v(in) v(qp) v(qn) v(vg)
end
.endc

.end
