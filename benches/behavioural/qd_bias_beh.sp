* ============================================================================
* qd_bias_beh.sp      Behavioural bias voltages and pump reference
* ============================================================================

.subckt qd_bias_beh bias_en vg iref vbn vmid vref_hi vref_lo vdd vss
bvg    vg      vss v = 0.5 * v(bias_en) / v(vdd)
biref  iref    vss i = 20u * v(bias_en) / v(vdd)
bvbn   vbn     vss v = 0.55 * v(bias_en) / v(vdd)
bvmid  vmid    vss v = 23 / 48 * v(vdd)
bvhi   vref_hi vss v = 31 / 48 * v(vdd)
bvlo   vref_lo vss v = 15 / 48 * v(vdd)
.ends qd_bias_beh
