resistor without a value
* ============================================================================
* invalid_line.sp      Resistor line that ngspice ignores
* ============================================================================

v1 a 0 1
r1 a 0 1k
r2 a 0

.control
op
print v(a)
.endc
.end
