blk_order_flop: qd_order_flop on four 5 GHz phases, I leading Q and then Q leading I
* ============================================================================
* order_flop.sp      Block testbench of the phase order flop qd_order_flop
* ============================================================================
* Each phase comes from a source through the driver resistance of a slice,
* with the serializer load on the slice side and a zero-volt source in series
* with the pin, so that the pin current gives its input capacitance. The run
* is repeated with clk90 and clk270 half a period later, so that Q leads I.
* The sweep then looks for the leads at which the decision flips.

.options method=trap

.include ../../circuits/qd_order_flop.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The source edges are 0 to 100 %, so 30 ps from 20 to 80 % takes 50 ps.
* qpre and qtest are the delays of clk90 in periods before and after tswitch,
* 0.25 with I leading Q.

.param fosc   = 5e9
.param tclk   = {1 / fosc}
.param tedge  = {30p / 0.6}
.param thigh  = {tclk / 2 - tedge}
.param rslice = 150
.param qpre   = 0.25
.param qtest  = 0.25
.param tswitch = 0.8n

* ----------------------------------------------------------------------------
* Supply and phases
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}

vclk0   src0   0 pulse(0 {vdd} {0}                    {tedge} {tedge} {thigh} {tclk})
vclk180 src180 0 pulse(0 {vdd} {0.5 * tclk}           {tedge} {tedge} {thigh} {tclk})

* The sweep sets the flop into the opposite state before tswitch, because the
* flop holds its last decision when the lead is near a flip. The step from
* one source to the other passes through the slice resistance and load.
vpre90   pre90   0 pulse(0 {vdd} {qpre * tclk}          {tedge} {tedge} {thigh} {tclk})
vpre270  pre270  0 pulse(0 {vdd} {(qpre + 0.5) * tclk}  {tedge} {tedge} {thigh} {tclk})
vtest90  test90  0 pulse(0 {vdd} {qtest * tclk}         {tedge} {tedge} {thigh} {tclk})
vtest270 test270 0 pulse(0 {vdd} {(qtest + 0.5) * tclk} {tedge} {tedge} {thigh} {tclk})
bclk90   src90   0 v = v(pre90) + (v(test90) - v(pre90)) * u(time - {tswitch})
bclk270  src270  0 v = v(pre270) + (v(test270) - v(pre270)) * u(time - {tswitch})

rslice0   src0   out0   {rslice}
rslice90  src90  out90  {rslice}
rslice180 src180 out180 {rslice}
rslice270 src270 out270 {rslice}

cser0   out0   0 100f
cser90  out90  0 100f
cser180 out180 0 100f
cser270 out270 0 100f

vpin0   out0   clk0   0
vpin90  out90  clk90  0
vpin180 out180 clk180 0
vpin270 out270 clk270 0

* ----------------------------------------------------------------------------
* Flop and its load
* ----------------------------------------------------------------------------
* order drives one logic input, about 2 fF, beside its own wire.

xdut clk0 clk90 clk180 clk270 order vdd 0 qd_order_flop
clogic order 0 2f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 6n 0 1p
wrdata order_i_leads.txt v(clk0) v(clk90) v(clk180) v(clk270) v(order) i(vpin0) i(vpin90) i(vpin180) i(vpin270)
alterparam qpre = 0.75
alterparam qtest = 0.75
reset
tran 0.5p 6n 0 1p
wrdata order_q_leads.txt v(clk0) v(clk90) v(clk180) v(clk270) v(order) i(vpin0) i(vpin90) i(vpin180) i(vpin270)

* Lead sweep
* Each line of order_sweep.txt gives the search, the delay of clk90 behind
* clk0 in ps, the mean of order and of vdd at the end. rise searches between
* 50 ps of Q lead and 50 ps of I lead, fall between 50 ps of Q lead and
* 150 ps, and each starts from the state named. The search variables live in
* the const plot, because every tran opens a plot of its own.
setplot const

* rise, started at 0
let lo = -50
let hi = 50
let k = 0
while k < 5
  let mid = (lo + hi) / 2
  let qd = mid / 200 + 1
  let qp = 50 / 200 + 1
  alterparam qtest = $&qd
  alterparam qpre = $&qp
  reset
  tran 0.5p 1.8n 0 1p
  meas tran vend avg v(order) from=1.6n to=1.8n
  meas tran vsup avg v(vdd) from=1.6n to=1.8n
  echo rise_from_0 $&mid $&vend $&vsup >> order_sweep.txt
  if vend > vsup / 2
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end

* rise, started at 1
let lo = -50
let hi = 50
let k = 0
while k < 5
  let mid = (lo + hi) / 2
  let qd = mid / 200 + 1
  let qp = -50 / 200 + 1
  alterparam qtest = $&qd
  alterparam qpre = $&qp
  reset
  tran 0.5p 1.8n 0 1p
  meas tran vend avg v(order) from=1.6n to=1.8n
  meas tran vsup avg v(vdd) from=1.6n to=1.8n
  echo rise_from_1 $&mid $&vend $&vsup >> order_sweep.txt
  if vend > vsup / 2
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end

* fall, started at 0
let lo = -150
let hi = -50
let k = 0
while k < 5
  let mid = (lo + hi) / 2
  let qd = mid / 200 + 1
  let qp = 50 / 200 + 1
  alterparam qtest = $&qd
  alterparam qpre = $&qp
  reset
  tran 0.5p 1.8n 0 1p
  meas tran vend avg v(order) from=1.6n to=1.8n
  meas tran vsup avg v(vdd) from=1.6n to=1.8n
  echo fall_from_0 $&mid $&vend $&vsup >> order_sweep.txt
  if vend < vsup / 2
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end

* fall, started at 1
let lo = -150
let hi = -50
let k = 0
while k < 5
  let mid = (lo + hi) / 2
  let qd = mid / 200 + 1
  let qp = -50 / 200 + 1
  alterparam qtest = $&qd
  alterparam qpre = $&qp
  reset
  tran 0.5p 1.8n 0 1p
  meas tran vend avg v(order) from=1.6n to=1.8n
  meas tran vsup avg v(vdd) from=1.6n to=1.8n
  echo fall_from_1 $&mid $&vend $&vsup >> order_sweep.txt
  if vend < vsup / 2
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end

.endc

.end
