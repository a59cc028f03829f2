* ============================================================================
* qd_pfd.sp      Reference receiver and tri-state PFD
* ============================================================================

.subckt qd_pfd ref_in fdiv up upb dn dnb clk_ctrl vdd vss

* ----------------------------------------------------------------------------
* Receivers
* ----------------------------------------------------------------------------
* fdiv gets the same pair as ref_in, with a dummy second stage in place of
* the divider's clock inverter, so that both flops see equal edges.

* reference
xn_rr1  ref_a    ref_in   vss      vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ Wp/Wn = 2 puts the threshold near vdd/2
xp_rr1  ref_a    ref_in   vdd      vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ PMOS gives half the NMOS current per um
xn_rr2  ref_p    ref_a    vss      vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ drives 2 um of flop clock gate
xp_rr2  ref_p    ref_a    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xn_rr3  ref_d    ref_a    vss      vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ divider clock, same size as the flop branch
xp_rr3  ref_d    ref_a    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* feedback
xn_fr1  div_a    fdiv     vss      vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ copy of the reference receiver
xp_fr1  div_a    fdiv     vdd      vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xn_fr2  div_p    div_a    vss      vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xp_fr2  div_p    div_a    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xn_fr3  div_x    div_a    vss      vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ dummy, matches the load of ref_d on ref_a
xp_fr3  div_x    div_a    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Up flop
* ----------------------------------------------------------------------------
* Dynamic single-phase flop with D tied high. xu precharges while ref_p is
* low, yu falls on the rising edge, and rst pulls xu low, which lifts yu.
* A weak keeper holds yu low when fdiv stops, so up cannot droop.

xp_ua   xu_s     rst      vdd      vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ stack of two, precharges xu within the low half period
xp_ub   xu       ref_p    xu_s     vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xn_uc   xu       rst      vss      vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ pulls 5 fF of xu gate load low within 30 ps
xp_ud   yu       xu       vdd      vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ lifts the 13 fF on yu in about 40 ps, ending the pulse
xn_ue   yu       ref_p    yu_s     vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ stack of two, acts as 0.5 um on the 13 fF of yu
xn_uf   yu_s     xu       vss      vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xn_uk   yu       up_i     vss      vss  sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ keeper, under a tenth of the stack current
xp_uk   yu       up_i     vdd      vdd  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Down flop
* ----------------------------------------------------------------------------

xp_da   xd_s     rst      vdd      vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ copy of the up flop
xp_db   xd       div_p    xd_s     vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xn_dc   xd       rst      vss      vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xp_dd   yd       xd       vdd      vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xn_de   yd       div_p    yd_s     vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xn_df   yd_s     xd       vss      vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xn_dk   yd       dn_i     vss      vss  sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_dk   yd       dn_i     vdd      vdd  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
* The NOR of yu and yd is up AND dn. Two inverters follow it, for about
* 150 ps from the later of yu and yd to rst.

xp_ra   r0_s     yu       vdd      vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ series pair, rises like a 0.5 um PMOS
xp_rb   r0       yd       r0_s     vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xn_ra   r0       yu       vss      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_rb   r0       yd       vss      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_r1   r1       r0       vss      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum inverter, about 45 ps with its slow input
xp_r1   r1       r0       vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_r2   rst      r1       vss      vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 4 um of gate and the wire
xp_r2   rst      r1       vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ----------------------------------------------------------------------------
* Up outputs
* ----------------------------------------------------------------------------
* upb takes two inverters from yu and up takes an always-on transmission gate
* and one inverter, so both see about the same delay. The weak cross-coupled
* pair then pulls the two crossings together.

xn_u1   up_i     yu       vss      vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ drives 3 um of upb driver gate and the keeper
xp_u1   up_i     yu       vdd      vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xn_u2   upb      up_i     vss      vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ 5 fF of pump gate and 3 fF of wire in 20 ps
xp_u2   upb      up_i     vdd      vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xn_u3   yu       vdd      up_t     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ under inverter size, since a TG as large as xn_u1 runs ahead of it
xp_u3   yu       vss      up_t     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_u4   up       up_t     vss      vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ same driver as upb
xp_u4   up       up_t     vdd      vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xn_u5   upb      up       vss      vss  sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u  $ a fifth of the driver, aligns the crossings
xp_u5   upb      up       vdd      vdd  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn_u6   up       upb      vss      vss  sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xp_u6   up       upb      vdd      vdd  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ----------------------------------------------------------------------------
* Down outputs
* ----------------------------------------------------------------------------

xn_d1   dn_i     yd       vss      vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ copy of the up outputs
xp_d1   dn_i     yd       vdd      vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xn_d2   dnb      dn_i     vss      vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xp_d2   dnb      dn_i     vdd      vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xn_d3   yd       vdd      dn_t     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_d3   yd       vss      dn_t     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_d4   dn       dn_t     vss      vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xp_d4   dn       dn_t     vdd      vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xn_d5   dnb      dn       vss      vss  sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xp_d5   dnb      dn       vdd      vdd  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn_d6   dn       dnb      vss      vss  sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xp_d6   dn       dnb      vdd      vdd  sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ----------------------------------------------------------------------------
* Divide by 2
* ----------------------------------------------------------------------------
* Static master-slave flop with transmission-gate latches, its inverted
* output fed back to its input. The master is transparent while ref_d is low.

xn_c1   ckb      ref_d    vss      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ four gate pairs at 78 MHz, minimum size
xp_c1   ckb      ref_d    vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* master
xn_m1   sa       ckb      ma       vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum transmission gates, no ratioed fight
xp_m1   sa       ref_d    ma       vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_m2   mb       ma       vss      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_m2   mb       ma       vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_m3   mf       mb       vss      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_m3   mf       mb       vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_m4   mf       ref_d    ma       vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_m4   mf       ckb      ma       vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* slave
xn_s1   mb       ref_d    sa       vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_s1   mb       ckb      sa       vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_s2   sb       sa       vss      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_s2   sb       sa       vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_s3   sf       sb       vss      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_s3   sf       sb       vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_s4   sf       ckb      sa       vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_s4   sf       ref_d    sa       vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output
xn_o1   clk_ctrl sb       vss      vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ 20 fF of clock tree root and wire in about 50 ps
xp_o1   clk_ctrl sb       vdd      vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_ref_in   ref_in   vss  2f    $ wire, 20 um from the pin
cw_fdiv     fdiv     vss  2f    $ wire, 20 um from the pin
cw_ref_p    ref_p    vss  0.5f  $ wire, 5 um
cw_div_p    div_p    vss  0.5f  $ wire, 5 um
cw_ref_d    ref_d    vss  1f    $ wire, 10 um across the divider
cw_rst      rst      vss  1.5f  $ wire, 15 um across both flops
cw_yu       yu       vss  0.5f  $ wire, 5 um
cw_yd       yd       vss  0.5f  $ wire, 5 um
cw_up       up       vss  3f    $ wire, 30 um to the pump switch
cw_upb      upb      vss  3f    $ wire, 30 um to the pump switch
cw_dn       dn       vss  3f    $ wire, 30 um to the pump switch
cw_dnb      dnb      vss  3f    $ wire, 30 um to the pump switch
cw_clk_ctrl clk_ctrl vss  3f    $ wire, 30 um to the block edge

.ends qd_pfd
