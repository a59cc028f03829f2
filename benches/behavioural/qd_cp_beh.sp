* ============================================================================
* qd_cp_beh.sp      Behavioural charge pump and window comparator
* ============================================================================

.subckt qd_cp_beh up upb dn dnb vcp vtune iref vmid vref_hi vref_lo preset trim0 trim1
+ vt_hi vt_lo vdd vss

* pump, soft switches so the solver sees no step
bpump vss vcp i = 100u * (1 - v(preset) / v(vdd))
+ * (0.5 + 0.5 * tanh(40 * (v(up) - 0.5 * v(vdd))) - 0.5 - 0.5 * tanh(40 * (v(dn) - 0.5 * v(vdd))))

* preset to vmid through 2 kOhm
bpreset vcp vss i = (v(vcp) - v(vmid)) / 2k * (0.5 + 0.5 * tanh(40 * (v(preset) - 0.5 * v(vdd))))

* window comparator
bhi vt_hi vss v = v(vdd) * (0.5 + 0.5 * tanh(200 * (v(vtune) - v(vref_hi))))
blo vt_lo vss v = v(vdd) * (0.5 + 0.5 * tanh(200 * (v(vref_lo) - v(vtune))))

* reference load
riref iref vss 1meg
.ends qd_cp_beh
