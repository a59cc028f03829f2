* ============================================================================
* qd_vco_core.sp      Class-D quadrature oscillator core and tank
* ============================================================================

.subckt qd_vco_core ip in qp qn gip gin gqp gqn vtune vdd vss band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* 168/0.13 um: minimum length, and the width that keeps Cgs (about 135 fF)
* under a fifth of the 0.8 pF tank, with margin at the fast corner.
xmip ip gip vss vss sg13_lv_nmos w=168u l=0.13u ng=20 as=34.44p ad=31.92p ps=193u pd=175.6u
xmin in gin vss vss sg13_lv_nmos w=168u l=0.13u ng=20 as=34.44p ad=31.92p ps=193u pd=175.6u
xmqp qp gqp vss vss sg13_lv_nmos w=168u l=0.13u ng=20 as=34.44p ad=31.92p ps=193u pd=175.6u
xmqn qn gqn vss vss sg13_lv_nmos w=168u l=0.13u ng=20 as=34.44p ad=31.92p ps=193u pd=175.6u

* ----------------------------------------------------------------------------
* Varactors
* ----------------------------------------------------------------------------
* Accumulation mode, both gates on the tank and the n-well on vtune. The
* capacitance of a gate steps where its tank node crosses vtune, low on the
* half sine, so the gain stays flat across the window. 8.9/0.8 um, nx = 8:
* about 48 fF/V of differential tank capacitance, 150 MHz/V at mid window.
xvari ip vtune in vss qd_varactor l=0.8u w=8.9u nx=8
xvarq qp vtune qn vss qd_varactor l=0.8u w=8.9u nx=8

* ----------------------------------------------------------------------------
* Fixed tank capacitance
* ----------------------------------------------------------------------------
* 15 fF: puts band 16 at 5.0 GHz at tt, mid window
xcfi ip in cap_cmim w=3.0u l=3.0u
xcfq qp qn cap_cmim w=3.0u l=3.0u

* ----------------------------------------------------------------------------
* Coarse bank, cell I
* ----------------------------------------------------------------------------
xbi0  ip in band0  vss qd_vco_coarse
xbi1  ip in band1  vss qd_vco_coarse
xbi2  ip in band2  vss qd_vco_coarse
xbi3  ip in band3  vss qd_vco_coarse
xbi4  ip in band4  vss qd_vco_coarse
xbi5  ip in band5  vss qd_vco_coarse
xbi6  ip in band6  vss qd_vco_coarse
xbi7  ip in band7  vss qd_vco_coarse
xbi8  ip in band8  vss qd_vco_coarse
xbi9  ip in band9  vss qd_vco_coarse
xbi10 ip in band10 vss qd_vco_coarse
xbi11 ip in band11 vss qd_vco_coarse
xbi12 ip in band12 vss qd_vco_coarse
xbi13 ip in band13 vss qd_vco_coarse
xbi14 ip in band14 vss qd_vco_coarse
xbi15 ip in band15 vss qd_vco_coarse
xbi16 ip in band16 vss qd_vco_coarse
xbi17 ip in band17 vss qd_vco_coarse
xbi18 ip in band18 vss qd_vco_coarse
xbi19 ip in band19 vss qd_vco_coarse
xbi20 ip in band20 vss qd_vco_coarse
xbi21 ip in band21 vss qd_vco_coarse
xbi22 ip in band22 vss qd_vco_coarse
xbi23 ip in band23 vss qd_vco_coarse
xbi24 ip in band24 vss qd_vco_coarse
xbi25 ip in band25 vss qd_vco_coarse
xbi26 ip in band26 vss qd_vco_coarse
xbi27 ip in band27 vss qd_vco_coarse
xbi28 ip in band28 vss qd_vco_coarse
xbi29 ip in band29 vss qd_vco_coarse
xbi30 ip in band30 vss qd_vco_coarse

* ----------------------------------------------------------------------------
* Coarse bank, cell Q
* ----------------------------------------------------------------------------
xbq0  qp qn band0  vss qd_vco_coarse
xbq1  qp qn band1  vss qd_vco_coarse
xbq2  qp qn band2  vss qd_vco_coarse
xbq3  qp qn band3  vss qd_vco_coarse
xbq4  qp qn band4  vss qd_vco_coarse
xbq5  qp qn band5  vss qd_vco_coarse
xbq6  qp qn band6  vss qd_vco_coarse
xbq7  qp qn band7  vss qd_vco_coarse
xbq8  qp qn band8  vss qd_vco_coarse
xbq9  qp qn band9  vss qd_vco_coarse
xbq10 qp qn band10 vss qd_vco_coarse
xbq11 qp qn band11 vss qd_vco_coarse
xbq12 qp qn band12 vss qd_vco_coarse
xbq13 qp qn band13 vss qd_vco_coarse
xbq14 qp qn band14 vss qd_vco_coarse
xbq15 qp qn band15 vss qd_vco_coarse
xbq16 qp qn band16 vss qd_vco_coarse
xbq17 qp qn band17 vss qd_vco_coarse
xbq18 qp qn band18 vss qd_vco_coarse
xbq19 qp qn band19 vss qd_vco_coarse
xbq20 qp qn band20 vss qd_vco_coarse
xbq21 qp qn band21 vss qd_vco_coarse
xbq22 qp qn band22 vss qd_vco_coarse
xbq23 qp qn band23 vss qd_vco_coarse
xbq24 qp qn band24 vss qd_vco_coarse
xbq25 qp qn band25 vss qd_vco_coarse
xbq26 qp qn band26 vss qd_vco_coarse
xbq27 qp qn band27 vss qd_vco_coarse
xbq28 qp qn band28 vss qd_vco_coarse
xbq29 qp qn band29 vss qd_vco_coarse
xbq30 qp qn band30 vss qd_vco_coarse

* ----------------------------------------------------------------------------
* Fine bank, both cells
* ----------------------------------------------------------------------------
xfi0  ip in fine0  vss qd_vco_fine
xfi1  ip in fine1  vss qd_vco_fine
xfi2  ip in fine2  vss qd_vco_fine
xfi3  ip in fine3  vss qd_vco_fine
xfi4  ip in fine4  vss qd_vco_fine
xfi5  ip in fine5  vss qd_vco_fine
xfi6  ip in fine6  vss qd_vco_fine
xfi7  ip in fine7  vss qd_vco_fine
xfi8  ip in fine8  vss qd_vco_fine
xfi9  ip in fine9  vss qd_vco_fine
xfi10 ip in fine10 vss qd_vco_fine
xfi11 ip in fine11 vss qd_vco_fine
xfi12 ip in fine12 vss qd_vco_fine
xfi13 ip in fine13 vss qd_vco_fine
xfi14 ip in fine14 vss qd_vco_fine

xfq0  qp qn fine0  vss qd_vco_fine
xfq1  qp qn fine1  vss qd_vco_fine
xfq2  qp qn fine2  vss qd_vco_fine
xfq3  qp qn fine3  vss qd_vco_fine
xfq4  qp qn fine4  vss qd_vco_fine
xfq5  qp qn fine5  vss qd_vco_fine
xfq6  qp qn fine6  vss qd_vco_fine
xfq7  qp qn fine7  vss qd_vco_fine
xfq8  qp qn fine8  vss qd_vco_fine
xfq9  qp qn fine9  vss qd_vco_fine
xfq10 qp qn fine10 vss qd_vco_fine
xfq11 qp qn fine11 vss qd_vco_fine
xfq12 qp qn fine12 vss qd_vco_fine
xfq13 qp qn fine13 vss qd_vco_fine
xfq14 qp qn fine14 vss qd_vco_fine

* ----------------------------------------------------------------------------
* Bank cells
* ----------------------------------------------------------------------------
* The inner nodes sit at vss through rhigh when the cell is off, so that the
* coupled tank swing (about -0.25 to +0.4 V) never turns the switch on. When
* the cell is on, the inner nodes are the cell's differential midpoint and the
* resistors carry no tank current.

.subckt qd_vco_coarse p n sw vss
* 27 fF each, about 24 MHz a cell at 5 GHz, bottom plates on the tank
xcp a p cap_cmim w=4.2u l=4.2u
xcn b n cap_cmim w=4.2u l=4.2u
* 16 um: about 40 ohm on, a cell Q near 50
xms a sw b vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* 50 kohm, about 40 times the capacitor's 1.2 kohm at 5 GHz. The body is
* rhigh at minimum width and 15.4 um long, because a 96 um rppd bar of the
* same value put about 6 fF on the inner node.
xra a vss vss rhigh w=0.5u l=15.4u
xrb b vss vss rhigh w=0.5u l=15.4u
.ends qd_vco_coarse

.subckt qd_vco_fine p n sw vss
* one third of a coarse cell: 9.3 fF and 5.4 um
xcp a p cap_cmim w=2.4u l=2.4u
xcn b n cap_cmim w=2.4u l=2.4u
xms a sw b vss sg13_lv_nmos w=5.4u l=0.13u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
* same 50 kohm rhigh as the coarse cell
xra a vss vss rhigh w=0.5u l=15.4u
xrb b vss vss rhigh w=0.5u l=15.4u
.ends qd_vco_fine

.ends qd_vco_core
