deck that quits with 3
* ============================================================================
* exit_code.sp      Run that ends with a non-zero exit code
* ============================================================================

v1 a 0 1
r1 a 0 1k

.control
op
print v(a)
quit 3
.endc
.end
