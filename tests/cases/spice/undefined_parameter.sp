resistor value from an absent .param
* ============================================================================
* undefined_parameter.sp      Value from a parameter never defined
* ============================================================================

v1 a 0 1
r1 a 0 {rload}

.control
op
print v(a)
.endc
.end
