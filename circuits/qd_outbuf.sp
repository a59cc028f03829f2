* ============================================================================
* qd_outbuf.sp      Output slice into the serializer load
* ============================================================================

.subckt qd_outbuf inp inn sel en out vdd vss

* ----------------------------------------------------------------------------
* Select and enable
* ----------------------------------------------------------------------------
* Static only. own and opp power one pair of interpolator halves each, and a
* low en powers neither and holds pick low, so out is low.

xmseln  sel_n    sel      vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ static
xmselp  sel_n    sel      vdd      vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static
xmenn   en_n     en       vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ static
xmenp   en_n     en       vdd      vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static

xmowp1  own_n    en       vdd      vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static
xmowp2  own_n    sel_n    vdd      vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static
xmown1  own_n    en       own_m    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static
xmown2  own_m    sel_n    vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static
xmownn  own      own_n    vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static
xmownp  own      own_n    vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ static

xmopp1  opp_n    en       vdd      vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static
xmopp2  opp_n    sel      vdd      vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static
xmopn1  opp_n    en       opp_m    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static
xmopn2  opp_m    sel      vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static
xmoppn  opp      opp_n    vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static
xmoppp  opp      opp_n    vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ static

cw_own   own      vss  1f        $ wire, 10 um
cw_own_n own_n    vss  1f        $ wire, 10 um
cw_opp   opp      vss  1f        $ wire, 10 um
cw_opp_n opp_n    vss  1f        $ wire, 10 um

* ----------------------------------------------------------------------------
* Receivers
* ----------------------------------------------------------------------------
* Each tank node drives a self-biased inverter. On a half sine the inverter
* switches where the node crosses its own mean, about 19 degrees inside the
* half period at either end, and its rising and falling delays differ. The
* interpolator below cancels both, so neither is trimmed here.

xccp    inp      gate_p   cap_cmim w=8.5u l=8.5u                      $ 108 fF, 2.5 times the receiver gate with Miller
xccn    inn      gate_n   cap_cmim w=8.5u l=8.5u                      $ as xccp
xrbp    gate_p   rx_a     vss  rppd w=0.5u l=19u                     $ 10 k, corner near 100 MHz
xrbn    gate_n   rx_b     vss  rppd w=0.5u l=19u                     $ as xrbp

xmrxan  rx_a     gate_p   vss      vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u       $ fanout near 1.3 into inv_a and two halves
xmrxap  rx_a     gate_p   vdd      vdd  sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u     $ twice n
xmrxbn  rx_b     gate_n   vss      vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u       $ as xmrxan
xmrxbp  rx_b     gate_n   vdd      vdd  sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u     $ as xmrxap

xminan  inv_a    rx_a     vss      vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ drives one interpolator half
xminap  inv_a    rx_a     vdd      vdd  sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u       $ twice n
xminbn  inv_b    rx_b     vss      vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ as xminan
xminbp  inv_b    rx_b     vdd      vdd  sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u       $ as xminap

cw_gate_p gate_p  vss  0.5f      $ wire
cw_gate_n gate_n  vss  0.5f      $ wire
cw_rx_a  rx_a     vss  1f        $ wire, 10 um
cw_rx_b  rx_b     vss  1f        $ wire, 10 um
cw_inv_a inv_a    vss  1f        $ wire, 10 um
cw_inv_b inv_b    vss  1f        $ wire, 10 um

* ----------------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------------
* Two equal inverters share pick. For the own phase one takes rx_a and the
* other inv_b, so each edge of pick averages a rising edge of one receiver
* with a falling edge of the other, one stage later. The offset from the
* mean crossing and the rise-fall difference of the receivers cancel in the
* average, and the extra stage only delays both edges alike. The opposite
* phase swaps the roles of rx_a and rx_b.

xmt1n   pick     rx_a     foot_own vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u       $ half of the own pair
xmt1p   pick     rx_a     head_own vdd  sg13_lv_pmos w=14u l=0.13u ng=5 as=3.08p ad=3.08p ps=19u pd=19u           $ 2.3 times n, pick centred on the trip of the predriver
xmt2n   pick     inv_b    foot_own vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u       $ as xmt1n
xmt2p   pick     inv_b    head_own vdd  sg13_lv_pmos w=14u l=0.13u ng=5 as=3.08p ad=3.08p ps=19u pd=19u           $ as xmt1p
xmt3n   pick     rx_b     foot_opp vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u       $ half of the opposite pair
xmt3p   pick     rx_b     head_opp vdd  sg13_lv_pmos w=14u l=0.13u ng=5 as=3.08p ad=3.08p ps=19u pd=19u           $ as xmt1p
xmt4n   pick     inv_a    foot_opp vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u       $ as xmt3n
xmt4p   pick     inv_a    head_opp vdd  sg13_lv_pmos w=14u l=0.13u ng=5 as=3.08p ad=3.08p ps=19u pd=19u           $ as xmt1p

xmfown  foot_own own      vss      vss  sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u     $ twice both halves, small drop
xmhown  head_own own_n    vdd      vdd  sg13_lv_pmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u   $ twice both halves, small drop
xmfopp  foot_opp opp      vss      vss  sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u     $ as xmfown
xmhopp  head_opp opp_n    vdd      vdd  sg13_lv_pmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u   $ as xmhown
xmhold  pick     en_n     vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ holds pick, and out, low while en is low

cw_pick  pick     vss  1f        $ wire, 10 um across the four halves
cw_foot_own foot_own vss 1f      $ wire
cw_head_own head_own vss 1f      $ wire
cw_foot_opp foot_opp vss 1f      $ wire
cw_head_opp head_opp vss 1f      $ wire

* ----------------------------------------------------------------------------
* Predriver and driver
* ----------------------------------------------------------------------------
* The load is 100 fF of serializer plus the order flop, the divider input
* and the own drains, about 150 fF.

xmpren  drive    pick     vss      vss  sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u     $ fanout near 1.3 into the driver
xmprep  drive    pick     vdd      vdd  sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u     $ twice n
xmdrn   out      drive    vss      vss  sg13_lv_nmos w=14u l=0.13u ng=5 as=3.08p ad=3.08p ps=19u pd=19u           $ 130 ohm into 150 fF
xmdrp   out      drive    vdd      vdd  sg13_lv_pmos w=28u l=0.13u ng=9 as=5.787p ad=5.787p ps=34.83u pd=34.83u   $ twice n

cw_inp   inp      vss  2f        $ wire, 20 um from the tank
cw_inn   inn      vss  2f        $ wire, 20 um from the tank
cw_drive drive    vss  1.5f      $ wire, 15 um across the driver fingers
cw_out   out      vss  2f        $ wire, 20 um to the slice edge

.ends qd_outbuf
