level that the ramp never reaches
* ============================================================================
* failed_measure.sp      Measure whose event never occurs
* ============================================================================

v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k

.meas tran t_high when v(a)=2 rise=1

.control
tran 10p 2n
.endc
.end
