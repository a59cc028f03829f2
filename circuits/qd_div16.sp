* ============================================================================
* qd_div16.sp      TSPC divide-by-16
* ============================================================================

.subckt qd_div16 in fdiv vdd vss

* Every stage is a positive-edge TSPC flip-flop whose inverting third stage
* t feeds its own input. The chain has no reset and no static state, so any
* start resolves within a few input edges. t floats while the stage clock is
* low, so the chain needs a running clock.

* ----------------------------------------------------------------------------
* Stage 1, in to d2
* ----------------------------------------------------------------------------

xm1pa   a1 t1 vdd vdd       sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pulls x up within a half cycle at 2.7 GHz
xm1pb   x1 in a1 vdd        sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ in series with the one above
xm1nx   x1 t1 vss vss       sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ pulls x down, also while the clock is high
xm1py   y1 in vdd vdd       sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ precharges y within a half cycle
xm1ny   y1 x1 b1 vss        sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stacked pull-down, twice the single width
xm1nb   b1 in vss vss       sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stacked pull-down, twice the single width
xm1pt   t1 y1 vdd vdd       sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives the feedback and the output inverter
xm1nt   t1 in c1 vss        sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stacked pull-down, twice the single width
xm1nc   c1 y1 vss vss       sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stacked pull-down, twice the single width
xm1po   d2 t1 vdd vdd       sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives the next clock input
xm1no   d2 t1 vss vss       sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ threshold near mid-rail

cw_x1   x1   vss 0.3f  $ wire
cw_y1   y1   vss 0.3f  $ wire
cw_t1   t1   vss 0.5f  $ wire, feedback and output inverter
cw_d2   d2   vss 0.5f  $ wire, to the next stage

* ----------------------------------------------------------------------------
* Stage 2, d2 to d4
* ----------------------------------------------------------------------------

xm2pa   a2 t2 vdd vdd       sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm2pb   x2 d2 a2 vdd        sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm2nx   x2 t2 vss vss       sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as stage 1
xm2py   y2 d2 vdd vdd       sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm2ny   y2 x2 b2 vss        sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm2nb   b2 d2 vss vss       sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm2pt   t2 y2 vdd vdd       sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm2nt   t2 d2 c2 vss        sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm2nc   c2 y2 vss vss       sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm2po   d4 t2 vdd vdd       sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm2no   d4 t2 vss vss       sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as stage 1

cw_x2   x2   vss 0.3f  $ wire
cw_y2   y2   vss 0.3f  $ wire
cw_t2   t2   vss 0.5f  $ wire, feedback and output inverter
cw_d4   d4   vss 0.5f  $ wire, to the next stage

* ----------------------------------------------------------------------------
* Stage 3, d4 to d8
* ----------------------------------------------------------------------------

xm3pa   a3 t3 vdd vdd       sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm3pb   x3 d4 a3 vdd        sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm3nx   x3 t3 vss vss       sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as stage 1
xm3py   y3 d4 vdd vdd       sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm3ny   y3 x3 b3 vss        sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm3nb   b3 d4 vss vss       sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm3pt   t3 y3 vdd vdd       sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm3nt   t3 d4 c3 vss        sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm3nc   c3 y3 vss vss       sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm3po   d8 t3 vdd vdd       sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm3no   d8 t3 vss vss       sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as stage 1

cw_x3   x3   vss 0.3f  $ wire
cw_y3   y3   vss 0.3f  $ wire
cw_t3   t3   vss 0.5f  $ wire, feedback and output inverter
cw_d8   d8   vss 0.5f  $ wire, to the next stage

* ----------------------------------------------------------------------------
* Stage 4, d8 to q16
* ----------------------------------------------------------------------------

xm4pa   a4 t4 vdd vdd       sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm4pb   x4 d8 a4 vdd        sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm4nx   x4 t4 vss vss       sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as stage 1
xm4py   y4 d8 vdd vdd       sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm4ny   y4 x4 b4 vss        sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm4nb   b4 d8 vss vss       sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm4pt   t4 y4 vdd vdd       sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm4nt   t4 d8 c4 vss        sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm4nc   c4 y4 vss vss       sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm4po   q16 t4 vdd vdd      sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as stage 1
xm4no   q16 t4 vss vss      sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as stage 1

cw_x4   x4   vss 0.3f  $ wire
cw_y4   y4   vss 0.3f  $ wire
cw_t4   t4   vss 0.5f  $ wire, feedback and output inverter
cw_q16  q16  vss 0.5f  $ wire, to the next stage

* ----------------------------------------------------------------------------
* Output buffer to the PFD
* ----------------------------------------------------------------------------

xmbn1   q16b q16  vss vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small load on the last stage
xmbp1   q16b q16  vdd vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small load on the last stage
xmbn2   fdiv q16b vss vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 30 ps edge into 5 fF and 50 um of wire
xmbp2   fdiv q16b vdd vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 30 ps edge into 5 fF and 50 um of wire

cw_in   in   vss 1f    $ wire, 10 um across the first stage
cw_q16b q16b vss 0.3f  $ wire

.ends qd_div16
