* ============================================================================
* qd_pfd_beh.sp      Behavioural tri-state PFD and reference halver
* ============================================================================

.subckt qd_pfd_beh ref_in fdiv up upb dn dnb clk_ctrl vdd vss

* inputs to logic
aref  [ref_in fdiv] [dref dfdiv] adc_in
.model adc_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)

* detector flops, reset through 150 ps
aup   dhigh dref dnull drst dup   dupb  dflop
adn   dhigh dfdiv dnull drst ddn  ddnb  dflop
aboth [dup ddn] dboth dand
arst  dboth drst  ddelay
ahigh dhigh dtie
anull dnull dzero
.model dflop  d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
.model dand   d_and(rise_delay=10p fall_delay=10p)
.model ddelay d_buffer(rise_delay=150p fall_delay=150p)
.model dtie   d_pullup
.model dzero  d_pulldown

* clk_ctrl, ref divided by 2
ahalf dctl dref dnull dnull dhalf dctl dflop

* outputs to the pump's levels
aout  [dup dupb ddn ddnb dhalf] [up upb dn dnb clk_ctrl] dac_out
.model dac_out dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends qd_pfd_beh
