* ============================================================================
* qd_outbuf.sp      Output slice into the serializer load
* ============================================================================

.subckt qd_outbuf inp inn sel en out vdd vss

* ----------------------------------------------------------------------------
* Tank taps and AC coupling
* ----------------------------------------------------------------------------

cw_inp  inp    vss  2f     $ wire, 20 um from the tank
cw_inn  inn    vss  2f     $ wire, 20 um from the tank
xccp    inp    gate_p cap_cmim w=8u l=8u   $ 97 fF, twice the receiver gate node, so 0.7 of the swing reaches it
xccn    inn    gate_n cap_cmim w=8u l=8u   $ as xccp

* ----------------------------------------------------------------------------
* Pseudo-differential receiver
* ----------------------------------------------------------------------------
* A self-biased inverter on one half sine switches about 10 ps off the
* differential zero crossing, late on one side and early on the other,
* because a half sine is not symmetric about its mean. The weak cross-coupled
* pair pulls rx_p and rx_n together so that they cross at the differential
* zero. Each rx node falls fast, pulled by the steep start of its half sine,
* and rises slowly, so every later stage has a fanout near 2.

xrbp    gate_p rx_n vss  rppd w=0.5u l=19u   $ 10 k self-bias, corner 110 MHz with the 140 fF gate node
xrbn    gate_n rx_p vss  rppd w=0.5u l=19u   $ as xrbp
cw_gate_p gate_p vss  0.5f   $ wire
cw_gate_n gate_n vss  0.5f   $ wire

xmrxpn rx_n     gate_p   vss      vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ 28 fF of gate on the tank side, drives 40 fF
xmrxpp rx_n     gate_p   vdd      vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u           $ 2.5 times n, for the rising edge, which the half sine drives weakly
xmrxnn rx_p     gate_n   vss      vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ as the p side
xmrxnp rx_p     gate_n   vdd      vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u           $ as the p side

xmxrpn rx_p     rx_n     vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ quarter strength, DC loop gain 1/16
xmxrpp rx_p     rx_n     vdd      vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u          $ quarter strength
xmxrnn rx_n     rx_p     vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ quarter strength
xmxrnp rx_n     rx_p     vdd      vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u          $ quarter strength

cw_rx_p rx_p vss  1f     $ wire, 10 um
cw_rx_n rx_n vss  1f     $ wire, 10 um

* ----------------------------------------------------------------------------
* Enable flops
* ----------------------------------------------------------------------------
* Flop a enables the own phase (rx_p) and flop b the opposite one (rx_n). Each
* is a master latch, open while its phase is high, and a slave latch, open
* while it is low, so hold changes only at the start of a low half period
* with a settled value, and a rising en never cuts a pulse. A low en, or the
* select of the other phase, clears both latches at once through their
* parallel pull-ups, and the same inputs in the keeper stacks stop the
* keepers from fighting the clear, so out goes low even with the oscillator
* stopped. sel changes only while en is low.

xmsln  sel_n    sel      vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ static
xmslp  sel_n    sel      vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ static

* two inverters square up the 100 ps edges of en
xmen1n en_n     en       vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ static
xmen1p en_n     en       vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ static
xmen2n en_b     en_n     vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ drives 12 fF of latch gates
xmen2p en_b     en_n     vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ twice n

xmacp1 mid_an   en_b     vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ clear on en low
xmacp2 mid_an   sel_n    vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ clear on sel high
xmasn1 mid_an   en_b     a_m1     vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ stack of three
xmasn2 a_m1     sel_n    a_m2     vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ stack of three
xmasn3 a_m2     rx_p     vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ master, open while rx_p is high
xmamqn mid_a    mid_an   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ 5 fF load
xmamqp mid_a    mid_an   vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ twice n
xmakp1 a_m3     mid_a    vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper
xmakp2 mid_an   rx_p     a_m3     vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper
xmakn1 mid_an   en_b     a_m4     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ opens the keeper on a clear
xmakn2 a_m4     sel_n    a_m5     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ opens the keeper on a clear
xmakn3 a_m5     mid_a    a_m6     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper
xmakn4 a_m6     rx_n     vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper

xmacp3 hold_an  en_b     vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ clear on en low
xmacp4 hold_an  sel_n    vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ clear on sel high
xmatp1 a_s1     mid_a    vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ slave input, clocked inverter
xmatp2 hold_an  rx_p     a_s1     vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ slave, open while rx_p is low
xmatn1 hold_an  mid_a    a_s2     vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ stack of two, sets in 30 ps
xmatn2 a_s2     rx_n     vss      vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ stack of two
xmaqn  hold_a   hold_an  vss      vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ drives 12 fF of gate in 30 ps
xmaqp  hold_a   hold_an  vdd      vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u            $ twice n
xmakp3 a_s3     hold_a   vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper
xmakp4 hold_an  rx_n     a_s3     vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper
xmakn5 hold_an  en_b     a_s4     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ opens the keeper on a clear
xmakn6 a_s4     sel_n    a_s5     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ opens the keeper on a clear
xmakn7 a_s5     hold_a   a_s6     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper
xmakn8 a_s6     rx_p     vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper

xmbcp1 mid_bn   en_b     vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ clear on en low
xmbcp2 mid_bn   sel      vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ clear on sel low
xmbsn1 mid_bn   en_b     b_m1     vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ stack of three
xmbsn2 b_m1     sel      b_m2     vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ stack of three
xmbsn3 b_m2     rx_n     vss      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ master, open while rx_n is high
xmbmqn mid_b    mid_bn   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ 5 fF load
xmbmqp mid_b    mid_bn   vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ twice n
xmbkp1 b_m3     mid_b    vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper
xmbkp2 mid_bn   rx_n     b_m3     vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper
xmbkn1 mid_bn   en_b     b_m4     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ opens the keeper on a clear
xmbkn2 b_m4     sel      b_m5     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ opens the keeper on a clear
xmbkn3 b_m5     mid_b    b_m6     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper
xmbkn4 b_m6     rx_p     vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper

xmbcp3 hold_bn  en_b     vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ clear on en low
xmbcp4 hold_bn  sel      vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ clear on sel low
xmbtp1 b_s1     mid_b    vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ slave input, clocked inverter
xmbtp2 hold_bn  rx_n     b_s1     vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ slave, open while rx_n is low
xmbtn1 hold_bn  mid_b    b_s2     vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ stack of two, sets in 30 ps
xmbtn2 b_s2     rx_p     vss      vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ stack of two
xmbqn  hold_b   hold_bn  vss      vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ drives 12 fF of gate in 30 ps
xmbqp  hold_b   hold_bn  vdd      vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u            $ twice n
xmbkp3 b_s3     hold_b   vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper
xmbkp4 hold_bn  rx_p     b_s3     vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper
xmbkn5 hold_bn  en_b     b_s4     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ opens the keeper on a clear
xmbkn6 b_s4     sel      b_s5     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ opens the keeper on a clear
xmbkn7 b_s5     hold_b   b_s6     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper
xmbkn8 b_s6     rx_n     vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ keeper

cw_sel_n  sel_n  vss  1f     $ wire, 10 um
cw_hold_a hold_a vss  1f     $ wire, 10 um
cw_hold_b hold_b vss  1f     $ wire, 10 um
cw_en_b   en_b   vss  1f     $ wire, 10 um

* ----------------------------------------------------------------------------
* Select gates and driver
* ----------------------------------------------------------------------------
* The load is 100 fF of serializer plus the order flop, the divider input and
* 25 fF of own drain, 140 fF in all. Edges near 30 ps (20 to 80%) need about
* 150 ohm, so the driver takes 12 um of n, and each stage ahead of it a
* fanout near 2, because slower inner edges turn into duty-cycle error.

xmgan  pick_a   hold_a   gate_a   vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u           $ hold on the output side, so the stack node stays low while disabled
xmgbn  gate_a   rx_p     vss      vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u           $ stack of two, 3.5 um alone
xmgap  pick_a   rx_p     vdd      vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u           $ drives 16 fF, width sets 51 % duty at tt against the stack
xmgbp  pick_a   hold_a   vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ static

xmhan  pick_b   hold_b   gate_b   vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u           $ as xmgan, also balances rx_p and rx_n
xmhbn  gate_b   rx_n     vss      vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u           $ as xmgbn
xmhap  pick_b   rx_n     vdd      vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u           $ as xmgap
xmhbp  pick_b   hold_b   vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ as xmgbp

xmman1 drive    pick_a   gate_m1  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ two stacks with the inputs in both orders, so own and opposite match
xmmbn1 gate_m1  pick_b   vss      vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ 3 um stacked in all
xmman2 drive    pick_b   gate_m2  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ as xmman1
xmmbn2 gate_m2  pick_a   vss      vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ as xmmbn1
xmmap  drive    pick_a   vdd      vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u            $ small, so pick_a sees 12 fF
xmmbp  drive    pick_b   vdd      vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u            $ as xmmap

xmb0n  drive_1  drive    vss      vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ taper of fanout 2
xmb0p  drive_1  drive    vdd      vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u            $ twice n
xmb1n  drive_2  drive_1  vss      vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u            $ taper of fanout 2
xmb1p  drive_2  drive_1  vdd      vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u          $ twice n
xmb2n  drive_n  drive_2  vss      vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u           $ fanout 2 into the driver
xmb2p  drive_n  drive_2  vdd      vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u         $ twice n

xmdrn  out      drive_n  vss      vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u         $ 150 ohm into 140 fF
xmdrp  out      drive_n  vdd      vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u         $ twice n, rise near fall

cw_pick_a  pick_a  vss  0.5f   $ wire
cw_pick_b  pick_b  vss  0.5f   $ wire
cw_drive   drive   vss  0.5f   $ wire
cw_drive_1 drive_1 vss  0.5f   $ wire
cw_drive_2 drive_2 vss  0.8f   $ wire, 8 um
cw_drive_n drive_n vss  1.5f   $ wire, 15 um across the driver fingers
cw_out     out     vss  2f     $ wire, 20 um to the slice edge

.ends qd_outbuf
