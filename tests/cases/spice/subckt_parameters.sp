subcircuit instance with an extra parameter
* ============================================================================
* subckt_parameters.sp      Subcircuit instance with an extra parameter
* ============================================================================

.subckt halve in out
r1 in out 1k
r2 out 0 1k
.ends halve

v1 a 0 1
x1 a b halve r=2k

.control
op
print v(b)
.endc
.end
