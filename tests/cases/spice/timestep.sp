switch that closes on its own voltage
* ============================================================================
* timestep.sp      Transient that stops on a timestep too small
* ============================================================================
* The switch has no hysteresis and shorts the node that drives it, so the
* transient cannot step past the first closing.

i1 0 a 1m
c1 a 0 1p
s1 a 0 a 0 short
.model short sw(vt=1 vh=0 ron=1m roff=1g)

.control
tran 1p 10n uic
print v(a)
.endc
.end
