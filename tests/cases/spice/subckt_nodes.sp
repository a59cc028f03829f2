subcircuit instance with an extra node
* ============================================================================
* subckt_nodes.sp      Subcircuit instance with an extra node
* ============================================================================

.subckt halve in out
r1 in out 1k
r2 out 0 1k
.ends halve

v1 a 0 1
x1 a b c halve

.control
op
print v(b)
.endc
.end
