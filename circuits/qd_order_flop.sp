* ============================================================================
* qd_order_flop.sp      Phase order sense-amplifier flop
* ============================================================================

.subckt qd_order_flop clk0 clk90 clk180 clk270 order vdd vss

* ----------------------------------------------------------------------------
* Wires
* ----------------------------------------------------------------------------

cw_clk0    clk0     vss  2f   $ wire, 20 um from the slice
cw_clk90   clk90    vss  2f   $ wire, 20 um from the slice
cw_clk180  clk180   vss  2f   $ wire, 20 um from the slice
cw_clk270  clk270   vss  2f   $ wire, 20 um from the slice
cw_hold    hold     vss  1f   $ wire, 10 um
cw_track   track    vss  1f   $ wire, 10 um
cw_smp_d   smp_d    vss  1f   $ wire, 10 um
cw_smp_db  smp_db   vss  1f   $ wire, 10 um
cw_order   order    vss  5f   $ wire, 50 um to the logic

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
* Every pin drives one equal inverter. The inversion swaps the data lines, so
* smp_d comes from clk270 and is high while clk90 is high.

xmicn    hold_a   clk0     vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ about 7 fF on the pin, as the slices were sized for
xmicp    hold_a   clk0     vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ twice n
xmixn    track_a  clk180   vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as clk0
xmixp    track_a  clk180   vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ twice n
xmidn    smp_d    clk270   vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as clk0
xmidp    smp_d    clk270   vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ twice n
xmibn    smp_db   clk90    vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as clk0
xmibp    smp_db   clk90    vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ twice n

* ----------------------------------------------------------------------------
* Hold switches
* ----------------------------------------------------------------------------
* The switches track the data while clk0 is low and open one gate delay after
* its rising edge, which makes up for the data inverter and for a pass gate
* opening before its gate crosses mid supply. The sense amplifier fires on the
* same edge, before the hold nodes settle. A clk90 edge up to about 36 ps after
* the clk0 edge (42 ps at slow) therefore leaves the last reading in place.

xmcbn    hold     hold_a   vss      vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ drives the p switches and 7 um of sense amplifier clock gates
xmcbp    hold     hold_a   vdd      vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ twice n
xmxbn    track    track_a  vss      vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as on hold
xmxbp    track    track_a  vdd      vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ twice n

xmhdn    hld_d    track    smp_d    vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ opens as clk180 falls
xmhdp    hld_d    hold     smp_d    vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ opens as clk0 rises, together with the n half
xmhbn    hld_db   track    smp_db   vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as the other line
xmhbp    hld_db   hold     smp_db   vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as the other line

xmcxn    track_x  track    vss      vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ load of track, as the sense amplifier clock on hold
xmcxp    track_x  track    vdd      vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ twice n

* ----------------------------------------------------------------------------
* Sense amplifier
* ----------------------------------------------------------------------------
* Comparing clk90 with clk270 puts the decision at their crossing, so a duty
* error of the Q slices does not move it.

xmsat    sa_tail  hold     vss      vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ tail, twice the input pair
xmsidn   sa_xn    hld_d    sa_tail  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ input pair
xmsibn   sa_xp    hld_db   sa_tail  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as the other input
xmsln    sa_n     sa_p     sa_xn    vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ cross-coupled pair, as the input
xmslp    sa_p     sa_n     sa_xp    vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as the other half
xmsun    sa_n     sa_p     vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ cross-coupled pair, holds the result high
xmsup    sa_p     sa_n     vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as the other half
xmspn    sa_n     hold     vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ precharge, within the 100 ps low phase
xmspp    sa_p     hold     vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ precharge
xmspxn   sa_xn    hold     vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ precharge of the inner node, clears the last decision
xmspxp   sa_xp    hold     vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ precharge of the inner node

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* A NAND latch holds the last decision while the sense amplifier precharges.

xmlqpa   lat_q    sa_n     vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ set side, sa_n falls when clk90 is high
xmlqpb   lat_q    lat_qb   vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ feedback
xmlqna   lat_q    sa_n     lat_qm   vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        $ series pair, light on sa_n
xmlqnb   lat_qm   lat_qb   vss      vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        $ series pair
xmlbpa   lat_qb   sa_p     vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ reset side, as the set side
xmlbpb   lat_qb   lat_q    vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ feedback
xmlbna   lat_qb   sa_p     lat_qbm  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        $ series pair, light on sa_p
xmlbnb   lat_qbm  lat_q    vss      vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        $ series pair

xmobn    lat_qb_x lat_qb   vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ load of lat_qb, as on lat_q
xmobp    lat_qb_x lat_qb   vdd      vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        $ twice n
xmoan    out_a    lat_q    vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ light load on the latch, so that a short decision flips it
xmoap    out_a    lat_q    vdd      vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        $ twice n
xmon     order    out_a    vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ drives the logic input and 50 um of wire
xmop     order    out_a    vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ twice n

.ends qd_order_flop
