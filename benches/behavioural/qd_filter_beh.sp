* ============================================================================
* qd_filter_beh.sp      Ideal third-order passive loop filter
* ============================================================================

.subckt qd_filter_beh vcp vtune vss params: c3=0.8p
r1 vcp n1  13k
c1 n1  vss 56p
c2 vcp vss 1.5p
r3 vcp vtune 2.7k
c3 vtune vss {c3}
.ends qd_filter_beh
