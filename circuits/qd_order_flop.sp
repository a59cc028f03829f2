* ============================================================================
* qd_order_flop.sp      Phase order sampling flop
* ============================================================================

.subckt qd_order_flop clk0 clk90 clk180 clk270 order vdd vss

* ----------------------------------------------------------------------------
* Sampler
* ----------------------------------------------------------------------------
* Two static master-slave flops in series sample clk90 on the rising edge of
* clk0, the second one resolving a metastable first. The switch clocks come
* from clk0 and clk180 through equal buffers, so they stay complementary at
* 5 GHz, and the data passes the same two stages, so the sampling point stays
* near the clk0 edge, 50 ps from either clk90 edge. Every pin drives two
* equal input inverters (sampler and dummy), each loaded alike.

cw_clk0     clk0     vss  2f   $ wire, 20 um from the slice
cw_clk90    clk90    vss  2f   $ wire, 20 um from the slice
cw_smp_ck   smp_ck   vss  1f   $ wire, 10 um
cw_smp_ck_n smp_ck_n vss  1f   $ wire, 10 um
cw_order    order    vss  5f   $ wire, 50 um to the logic

xmscan smp_ck_a clk0     vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ 3.5 fF on the pin, the same on every pin
xmscap smp_ck_a clk0     vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ twice n
xmscbn smp_ck   smp_ck_a vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ drives 10 fF of switch gates
xmscbp smp_ck   smp_ck_a vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ twice n
xmsnan smp_ckn_a clk180   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as the clock, from the opposite phase
xmsnap smp_ckn_a clk180   vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ twice n
xmsnbn smp_ck_n smp_ckn_a vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ as the clock
xmsnbp smp_ck_n smp_ckn_a vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ twice n
xmsdan smp_d_a  clk90    vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ as the clock input
xmsdap smp_d_a  clk90    vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ twice n
xmsdbn smp_d    smp_d_a  vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as the clock, so data and clock arrive together
xmsdbp smp_d    smp_d_a  vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ twice n
xmsxan smp_x_a  clk270   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ spare input, balances the pins
xmsxap smp_x_a  clk270   vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ twice n
xmsxbn smp_x    smp_x_a  vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ load of the spare input, as on the others
xmsxbp smp_x    smp_x_a  vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ twice n

xmsm1n smp_m1   smp_ck_n smp_d    vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u       $ master, open while the clock is low, overrides the keeper
xmsm1p smp_m1   smp_ck   smp_d    vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ master, open while the clock is low, overrides the keeper
xmsmi1n smp_mb1  smp_m1   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ 3 fF storage node
xmsmi1p smp_mb1  smp_m1   vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ twice n
xmsmf1n smp_mf1  smp_mb1  vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ weak keeper
xmsmf1p smp_mf1  smp_mb1  vdd      vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ weak keeper
xmsmk1n smp_m1   smp_ck   smp_mf1  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ keeper switch
xmsmk1p smp_m1   smp_ck_n smp_mf1  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ keeper switch
xmss1n smp_s1   smp_ck   smp_mb1  vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u       $ slave, open while the clock is high
xmss1p smp_s1   smp_ck_n smp_mb1  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ slave, open while the clock is high
xmssi1n smp_q1   smp_s1   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ 3 fF storage node
xmssi1p smp_q1   smp_s1   vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ twice n
xmssf1n smp_sf1  smp_q1   vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ weak keeper
xmssf1p smp_sf1  smp_q1   vdd      vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ weak keeper
xmssk1n smp_s1   smp_ck_n smp_sf1  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ keeper switch
xmssk1p smp_s1   smp_ck   smp_sf1  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ keeper switch

xmsm2n smp_m2   smp_ck_n smp_q1   vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u       $ master, open while the clock is low, overrides the keeper
xmsm2p smp_m2   smp_ck   smp_q1   vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ master, open while the clock is low, overrides the keeper
xmsmi2n smp_mb2  smp_m2   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ 3 fF storage node
xmsmi2p smp_mb2  smp_m2   vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ twice n
xmsmf2n smp_mf2  smp_mb2  vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ weak keeper
xmsmf2p smp_mf2  smp_mb2  vdd      vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ weak keeper
xmsmk2n smp_m2   smp_ck   smp_mf2  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ keeper switch
xmsmk2p smp_m2   smp_ck_n smp_mf2  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ keeper switch
xmss2n smp_s2   smp_ck   smp_mb2  vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u       $ slave, open while the clock is high
xmss2p smp_s2   smp_ck_n smp_mb2  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ slave, open while the clock is high
xmssi2n smp_q2   smp_s2   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ 3 fF storage node
xmssi2p smp_q2   smp_s2   vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ twice n
xmssf2n smp_sf2  smp_q2   vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ weak keeper
xmssf2p smp_sf2  smp_q2   vdd      vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ weak keeper
xmssk2n smp_s2   smp_ck_n smp_sf2  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ keeper switch
xmssk2p smp_s2   smp_ck   smp_sf2  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ keeper switch

xmson  order    smp_s2   vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ drives the logic input and 50 um of wire
xmsop  order    smp_s2   vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ twice n

* ----------------------------------------------------------------------------
* Dummy
* ----------------------------------------------------------------------------
* A copy of the sampler, clocked by clk180 and sampling clk270, so that all
* four phases carry the same load. Its output is left open.

cw_clk180   clk180   vss  2f   $ wire, 20 um from the slice
cw_clk270   clk270   vss  2f   $ wire, 20 um from the slice
cw_dum_ck   dum_ck   vss  1f   $ wire, 10 um
cw_dum_ck_n dum_ck_n vss  1f   $ wire, 10 um
cw_dum_out  dum_out  vss  0.5f $ wire

xmdcan dum_ck_a clk180   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ as the sampler
xmdcap dum_ck_a clk180   vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as the sampler
xmdcbn dum_ck   dum_ck_a vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as the sampler
xmdcbp dum_ck   dum_ck_a vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as the sampler
xmdnan dum_ckn_a clk0     vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as the sampler
xmdnap dum_ckn_a clk0     vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ as the sampler
xmdnbn dum_ck_n dum_ckn_a vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ as the sampler
xmdnbp dum_ck_n dum_ckn_a vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ as the sampler
xmddan dum_d_a  clk270   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ as the sampler
xmddap dum_d_a  clk270   vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as the sampler
xmddbn dum_d    dum_d_a  vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as the sampler
xmddbp dum_d    dum_d_a  vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as the sampler
xmdxan dum_x_a  clk90    vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ as the sampler
xmdxap dum_x_a  clk90    vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as the sampler
xmdxbn dum_x    dum_x_a  vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as the sampler
xmdxbp dum_x    dum_x_a  vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as the sampler

xmdm1n dum_m1   dum_ck_n dum_d    vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u       $ as the sampler
xmdm1p dum_m1   dum_ck   dum_d    vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as the sampler
xmdmi1n dum_mb1  dum_m1   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as the sampler
xmdmi1p dum_mb1  dum_m1   vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ as the sampler
xmdmf1n dum_mf1  dum_mb1  vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler
xmdmf1p dum_mf1  dum_mb1  vdd      vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler
xmdmk1n dum_m1   dum_ck   dum_mf1  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler
xmdmk1p dum_m1   dum_ck_n dum_mf1  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler
xmds1n dum_s1   dum_ck   dum_mb1  vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u       $ as the sampler
xmds1p dum_s1   dum_ck_n dum_mb1  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as the sampler
xmdsi1n dum_q1   dum_s1   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as the sampler
xmdsi1p dum_q1   dum_s1   vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ as the sampler
xmdsf1n dum_sf1  dum_q1   vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler
xmdsf1p dum_sf1  dum_q1   vdd      vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler
xmdsk1n dum_s1   dum_ck_n dum_sf1  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler
xmdsk1p dum_s1   dum_ck   dum_sf1  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler

xmdm2n dum_m2   dum_ck_n dum_q1   vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u       $ as the sampler
xmdm2p dum_m2   dum_ck   dum_q1   vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as the sampler
xmdmi2n dum_mb2  dum_m2   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as the sampler
xmdmi2p dum_mb2  dum_m2   vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ as the sampler
xmdmf2n dum_mf2  dum_mb2  vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler
xmdmf2p dum_mf2  dum_mb2  vdd      vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler
xmdmk2n dum_m2   dum_ck   dum_mf2  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler
xmdmk2p dum_m2   dum_ck_n dum_mf2  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler
xmds2n dum_s2   dum_ck   dum_mb2  vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u       $ as the sampler
xmds2p dum_s2   dum_ck_n dum_mb2  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as the sampler
xmdsi2n dum_q2   dum_s2   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as the sampler
xmdsi2p dum_q2   dum_s2   vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ as the sampler
xmdsf2n dum_sf2  dum_q2   vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler
xmdsf2p dum_sf2  dum_q2   vdd      vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler
xmdsk2n dum_s2   dum_ck_n dum_sf2  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler
xmdsk2p dum_s2   dum_ck   dum_sf2  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as the sampler

xmdon  dum_out  dum_s2   vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as the sampler
xmdop  dum_out  dum_s2   vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as the sampler

.ends qd_order_flop
