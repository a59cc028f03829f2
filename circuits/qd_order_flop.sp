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
* Every pin drives one equal inverter into a 2 / 4 um gate load, so the four
* pins carry the same charge. smp_d follows clk90 and smp_db follows clk270.

xmicn    hold_a   clk0     vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ about 7 fF on the pin, as the slices were sized for
xmicp    hold_a   clk0     vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ twice n
xmixn    track_a  clk180   vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as clk0
xmixp    track_a  clk180   vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ twice n
xmidn    smp_d_a  clk90    vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as clk0
xmidp    smp_d_a  clk90    vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ twice n
xmibn    smp_db_a clk270   vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as clk0
xmibp    smp_db_a clk270   vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ twice n

* ----------------------------------------------------------------------------
* Clock and data stages
* ----------------------------------------------------------------------------

xmcbn    hold     hold_a   vss      vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ drives 7 um of sense amplifier clock gates
xmcbp    hold     hold_a   vdd      vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ twice n
xmxbn    track    track_a  vss      vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as on hold, so that clk180 sees the clk0 load
xmxbp    track    track_a  vdd      vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ twice n
xmcxn    track_x  track    vss      vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ load of track, as the sense amplifier clock on hold
xmcxp    track_x  track    vdd      vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u            $ as the precharge gates

* The sense amplifier follows its inputs until it has regenerated, 30 to 50 ps
* after hold rises, so the data lines carry two stages more than the clock.
* With one stage more the window lay 40 to 65 deg early.
xmdmn    smp_d_m  smp_d_a  vss      vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as hold, so that clk90 sees the clk0 load
xmdmp    smp_d_m  smp_d_a  vdd      vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ twice n
xmbmn    smp_db_m smp_db_a vss      vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as the other line
xmbmp    smp_db_m smp_db_a vdd      vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ twice n
xmdqn    smp_d_q  smp_d_m  vss      vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ delay stage at fanout 1, tracks the clock stages
xmdqp    smp_d_q  smp_d_m  vdd      vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ twice n
xmbqn    smp_db_q smp_db_m vss      vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as the other line
xmbqp    smp_db_q smp_db_m vdd      vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ twice n
xmdbn    smp_d    smp_d_q  vss      vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ drives an input gate and takes its kickback
xmdbp    smp_d    smp_d_q  vdd      vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ twice n
xmbbn    smp_db   smp_db_q vss      vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as the other line
xmbbp    smp_db   smp_db_q vdd      vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ twice n

* ----------------------------------------------------------------------------
* Sense amplifier
* ----------------------------------------------------------------------------
* The inputs come straight from the data lines, whose drivers absorb the
* kickback. Comparing clk90 with clk270 puts the decision at their crossing, so
* a duty error of the Q slices does not move it.

xmsat    sa_tail  hold     vss      vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ tail, twice the input pair
xmsidn   sa_xn    smp_d    sa_tail  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ input pair
xmsibn   sa_xp    smp_db   sa_tail  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as the other input
xmsln    sa_n     sa_p     sa_xn    vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ cross-coupled pair, as the input
xmslp    sa_p     sa_n     sa_xp    vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as the other half
xmsun    sa_n     sa_p     vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ cross-coupled pair, keeps the losing side near vdd at slow
xmsup    sa_p     sa_n     vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as the other half
xmspn    sa_n     hold     vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ precharge, within the 100 ps low phase
xmspp    sa_p     hold     vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ precharge
xmspxn   sa_xn    hold     vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ precharge of the inner node, clears the last decision
xmspxp   sa_xp    hold     vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ precharge of the inner node

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* A NAND latch holds the last decision while the sense amplifier precharges.

xmlqpa   lat_q    sa_n     vdd      vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ set side, sa_n falls when clk90 is high, sized to flip on a short pulse
xmlqpb   lat_q    lat_qb   vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ feedback
xmlqna   lat_q    sa_n     lat_qm   vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u        $ series pair, as strong as the set side
xmlqnb   lat_qm   lat_qb   vss      vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u        $ series pair
xmlbpa   lat_qb   sa_p     vdd      vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ reset side, as the set side
xmlbpb   lat_qb   lat_q    vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ feedback
xmlbna   lat_qb   sa_p     lat_qbm  vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u        $ series pair, light on sa_p
xmlbnb   lat_qbm  lat_q    vss      vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u        $ series pair

xmobn    lat_qb_x lat_qb   vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ load of lat_qb, as on lat_q
xmobp    lat_qb_x lat_qb   vdd      vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        $ twice n
xmoan    out_a    lat_q    vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ light load on the latch, so that a short decision flips it
xmoap    out_a    lat_q    vdd      vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        $ twice n
xmon     order    out_a    vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ drives the logic input and 50 um of wire
xmop     order    out_a    vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ twice n

.ends qd_order_flop
