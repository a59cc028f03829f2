include of an absent file
* ============================================================================
* missing_include.sp      Include of a file that is not there
* ============================================================================

.include absent_block.sp

v1 a 0 1
r1 a 0 1k

.control
op
print v(a)
.endc
.end
