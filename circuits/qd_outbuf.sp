* ============================================================================
* qd_outbuf.sp      Output slice into the serializer load
* ============================================================================

.subckt qd_outbuf inp inn sel en vbn out vdd vss

* ----------------------------------------------------------------------------
* Select and enable
* ----------------------------------------------------------------------------
* Static only. own closes the own pair's tail switch and opp the opposite
* pair's, from one tail, so vbn never sees a tail gate switch. sel picks one
* pair while en is high. While en is low both pairs share the tail, and their
* swapped inputs cancel, so op and on carry half the tail each, the coupling
* capacitors after the loads stay at their running bias, and the first edge
* after en rises is a whole one. x2p is held high meanwhile, so out is low.

xmseln  sel_n    sel      vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ static
xmselp  sel_n    sel      vdd      vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static

xmowp1  own      en       vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ static, own is not en and sel
xmowp2  own      sel      vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ static
xmown1  own      en       own_m    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static
xmown2  own_m    sel      vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static

xmopp1  opp      en       vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ static, opp is not en and sel_n
xmopp2  opp      sel_n    vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ static
xmopn1  opp      en       opp_m    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static
xmopn2  opp_m    sel_n    vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ static

cw_own   own      vss  2f        $ wire, 20 um to the tail switch
cw_opp   opp      vss  2f        $ wire, 20 um to the tail switch

* ----------------------------------------------------------------------------
* Differential front end
* ----------------------------------------------------------------------------
* inp - inn is a full sine with no common-mode dip, so the pair switches on
* the differential crossing. Each gate sits on vdd through 10 kOhm and carries
* one half sine less its mean, so the common mode dips by about 0.3 V right
* at the crossing. With the gates biased at vdd, the tail device keeps at
* least 0.20 V through the dip at slow and -40 C, where its current is within
* 4 % of that at 0.25 V. Both pairs share the loads, with their inputs
* swapped, and the select steers the tail, so no select device is in the
* signal path.

xccp    inp      gp       cap_cmim w=9u l=9u                         $ 122 fF, about 0.8 of the half sine on the gate
xccn    inn      gn       cap_cmim w=9u l=9u                         $ as xccp
xrbp    gp       vdd      vss  rppd w=0.5u l=19u                     $ 10 k, corner near 130 MHz
xrbn    gn       vdd      vss  rppd w=0.5u l=19u                     $ as xrbp

xmpa1   on       gn       s_own    vss  sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u       $ own pair, 75 uA/um at the crossing; 14 um bought 20 mV of tail for 11 fF more on each tank node
xmpa2   op       gp       s_own    vss  sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u       $ as xmpa1
xmpb1   on       gp       s_opp    vss  sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u       $ opposite pair, inputs swapped
xmpb2   op       gn       s_opp    vss  sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u       $ as xmpb1
xmsown  s_own    own      t        vss  sg13_lv_nmos w=80u l=0.13u ng=32 as=15.95p ad=15.2p ps=97.76u pd=92.16u   $ tail switch, about 15 mV at 1.5 mA
xmsopp  s_opp    opp      t        vss  sg13_lv_nmos w=80u l=0.13u ng=32 as=15.95p ad=15.2p ps=97.76u pd=92.16u   $ as xmsown
xmtail  t        vbn      vss      vss  sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=28.5p ps=172u pd=161.4u        $ 75 units of the vbn diode, 1.5 mA

xrlp    vdd      op       vss  rppd w=2u l=3.85u                       $ 500 ohm, 0.75 V, so the on side takes the whole tail above its triode drop
xrln    vdd      on       vss  rppd w=2u l=3.85u                       $ as xrlp

cw_inp   inp      vss  2f        $ wire, 20 um from the tank
cw_inn   inn      vss  2f        $ wire, 20 um from the tank
cw_gp    gp       vss  1f        $ wire
cw_gn    gn       vss  1f        $ wire
cw_s_own s_own    vss  1f        $ wire
cw_s_opp s_opp    vss  1f        $ wire
cw_t     t        vss  2f        $ wire, 20 um along the switches
cw_op    op       vss  2f        $ wire, 20 um to the inverters
cw_on    on       vss  2f        $ wire, 20 um to the inverters

* ----------------------------------------------------------------------------
* Self-biased inverters
* ----------------------------------------------------------------------------
* Each inverter sits at its own trip point behind its coupling capacitor, so
* its threshold and its mismatch drop out of the duty cycle. The small
* cross-coupled pair holds x1p and x1n complementary. x2n only matches the
* load of x1n to that of x1p.

xc1p    op       g1p      cap_cmim w=11u l=11u                       $ 182 fF, about 0.8 of the pair swing on the gate
xc1n    on       g1n      cap_cmim w=11u l=11u                       $ as xc1p
xrfp    g1p      x1p      vss  rppd w=0.5u l=19u                     $ 10 k
xrfn    g1n      x1n      vss  rppd w=0.5u l=19u                     $ as xrfp

xm1pn   x1p      g1p      vss      vss  sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u      $ fanout near 1, since its input swings only 0.6 V
xm1pp   x1p      g1p      vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=6 as=3.84p ad=3.04p ps=24.21u pd=18.28u     $ twice n
xm1nn   x1n      g1n      vss      vss  sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u      $ as xm1pn
xm1np   x1n      g1n      vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=6 as=3.84p ad=3.04p ps=24.21u pd=18.28u     $ as xm1pp

xml1an  x1n      x1p      vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ latch, a sixteenth of the inverter
xml1ap  x1n      x1p      vdd      vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ latch
xml1bn  x1p      x1n      vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ latch
xml1bp  x1p      x1n      vdd      vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ latch

xm2pn   x2p      x1p      vss      vss  sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u        $ fanout 1.7 into x3
xm2pp   x2p      x1p      vdd      vdd  sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u      $ twice n
xm2nn   x2n      x1n      vss      vss  sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u        $ load copy of xm2pn
xm2np   x2n      x1n      vdd      vdd  sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u      $ load copy of xm2pp
xmhp    x2p      en       vdd      vdd  sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ hold, static, against xm2pn near its trip
xmhn    x2n      en       vdd      vdd  sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ load copy of xmhp

cw_g1p   g1p      vss  0.5f      $ wire
cw_g1n   g1n      vss  0.5f      $ wire
cw_x1p   x1p      vss  1f        $ wire, 10 um
cw_x1n   x1n      vss  1f        $ wire, 10 um
cw_x2p   x2p      vss  1f        $ wire, 10 um
cw_x2n   x2n      vss  1f        $ wire, 10 um

* ----------------------------------------------------------------------------
* Taper and driver
* ----------------------------------------------------------------------------
* The load is 100 fF of serializer plus the order flop, the divider input and
* the own drains, about 160 fF. Stages are near a fanout of 1.6, because at
* slow and -40 C a fanout of 2 already loses the rails at 5 GHz. The devices
* on the path of a falling out (n of x3, p of x4, n of the driver) are about
* a tenth stronger than a ratio of two, because with equal ratios that path
* was the slower one at slow and held the duty cycle near 60 %.

xm3n    x3       x2p      vss      vss  sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u     $ fanout 1.6 into x4, n favoured; 9.5 um stopped the clock after an unmute at slow
xm3p    x3       x2p      vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=6 as=3.84p ad=3.04p ps=24.21u pd=18.28u     $ 1.8 times n
xm4n    x4       x3       vss      vss  sg13_lv_nmos w=13u l=0.13u ng=5 as=2.86p ad=2.86p ps=17.8u pd=17.8u       $ fanout 1.5 into the driver
xm4p    x4       x3       vdd      vdd  sg13_lv_pmos w=28u l=0.13u ng=11 as=5.702p ad=5.702p ps=35.03u pd=35.03u  $ 2.15 times n, p favoured
xmdn    out      x4       vss      vss  sg13_lv_nmos w=22u l=0.13u ng=8 as=5.005p ad=4.18p ps=31.14u pd=25.04u    $ n favoured, also against bcs passives at slow and -40 C
xmdp    out      x4       vdd      vdd  sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u     $ 1.8 times n, about 80 ohm

cw_x3    x3       vss  2f        $ wire, 20 um
cw_x4    x4       vss  2f        $ wire, 20 um across the driver fingers
cw_out   out      vss  3f        $ wire, 30 um to the slice edge

.ends qd_outbuf
