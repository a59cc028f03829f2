deck that stops its own simulator
* ============================================================================
* killed.sp      Run ended by a kill signal
* ============================================================================

v1 a 0 1
r1 a 0 1k

.control
op
shell sh {script}
print v(a)
.endc
.end
