* ============================================================================
* quelldrift.sp      Top level, connecting the blocks
* ============================================================================

.subckt quelldrift vdd vosc vss ref_in clk0 clk90 clk180 clk270 clk_ctrl fdiv order vt_hi vt_lo
+ bias_en buf_en q_invert preset trim0 trim1 band0 band1 band2 band3 band4
+ band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15
+ band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26
+ band27 band28 band29 band30 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 fine9 fine10 fine11 fine12 fine13 fine14

* oscillator
xcore ip in qp qn gip gin gqp gqn vtune vdd vss band0 band1 band2 band3 band4
+ band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15
+ band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26
+ band27 band28 band29 band30 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ qd_vco_core
xcoils ip in qp qn gip gin gqp gqn vg vosc vss qd_coils

* output slices, the Q pair through the polarity select
xbuf0   ip in vss      buf_en vbn clk0   vdd vss qd_outbuf
xbuf180 in ip vss      buf_en vbn clk180 vdd vss qd_outbuf
xbuf90  qp qn q_invert buf_en vbn clk90  vdd vss qd_outbuf
xbuf270 qn qp q_invert buf_en vbn clk270 vdd vss qd_outbuf
xorder  clk0 clk90 clk180 clk270 order vdd vss qd_order_flop

* feedback divider
xdiv2  clk0 clk180 clk90 clk270 vbn div2 vdd vss qd_div2
xdiv16 div2 fdiv vdd vss qd_div16

* detector, pump and filter
xpfd    ref_in fdiv up upb dn dnb clk_ctrl vdd vss qd_pfd
xcp     up upb dn dnb vcp vtune iref vmid vref_hi vref_lo preset trim0 trim1
+ vt_hi vt_lo vdd vss qd_cp
xfilter vcp vtune vss qd_filter

xbias bias_en vg iref vbn vmid vref_hi vref_lo vdd vss qd_bias
.ends quelldrift
