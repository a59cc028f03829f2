* ============================================================================
* qd_div2.sp      CML divide-by-2 with CMOS conversion
* ============================================================================

.subckt qd_div2 clk0 clk180 clk90 clk270 vbn out vdd vss

* ----------------------------------------------------------------------------
* Master latch, tracks while clk0 is high
* ----------------------------------------------------------------------------

xrmp  vdd mp vss rppd w=2u l=7.4u                 $ 1 kohm, 0.5 V swing at 500 uA
xrmn  vdd mn vss rppd w=2u l=7.4u                 $ 1 kohm, 0.5 V swing at 500 uA

xmsm1 mn sn trackm vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ track gain 2.2 at slow and 125 C, 8 um gave 1.5
xmsm2 mp sp trackm vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ track gain 2.2 at slow and 125 C, 8 um gave 1.5
xmlm1 mn mp holdm  vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ hold gain 2.2 at slow and 125 C, 6 um gave 1.35
xmlm2 mp mn holdm  vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ hold gain 2.2 at slow and 125 C, 6 um gave 1.35
xmcm1 trackm clk0   tailm vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ 0.1 V drop at 500 uA
xmcm2 holdm  clk180 tailm vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ 0.1 V drop at 500 uA
xmtm  tailm vbn vss vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  $ 25 units of the vbn diode, 500 uA

* ----------------------------------------------------------------------------
* Slave latch, tracks while clk180 is high
* ----------------------------------------------------------------------------

xrsp  vdd sp vss rppd w=2u l=7.4u                 $ as master
xrsn  vdd sn vss rppd w=2u l=7.4u                 $ as master

xmss1 sn mp tracks vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ as master
xmss2 sp mn tracks vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ as master
xmls1 sn sp holds  vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ as master
xmls2 sp sn holds  vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ as master
xmcs1 tracks clk180 tails vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ as master
xmcs2 holds  clk0   tails vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ as master
xmts  tails vbn vss vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  $ as master

* ----------------------------------------------------------------------------
* Dummy clock inputs on clk90 and clk270
* ----------------------------------------------------------------------------
* Each dummy stands for one clock switch, with its channel on the tail node of
* that switch, so it sees the same bias. clk90 and clk270 move in opposite
* directions, so their channel charges cancel on each tail. The dummies are
* 7% wider than the switches because a switch also takes charge through its
* drain, which moves with the clock. On the slices' clock waveform the dummy
* pins read 0.5 fF low at 6.25 um and match within 0.2 fF at 6.4 um.

xmd90a  tailm clk90  tailm vss sg13_lv_nmos w=6.4u l=0.13u as=2.176p ad=2.176p ps=13.48u pd=13.48u  $ stands for xmcm1
xmd270a tailm clk270 tailm vss sg13_lv_nmos w=6.4u l=0.13u as=2.176p ad=2.176p ps=13.48u pd=13.48u  $ stands for xmcm2
xmd90b  tails clk90  tails vss sg13_lv_nmos w=6.4u l=0.13u as=2.176p ad=2.176p ps=13.48u pd=13.48u  $ stands for xmcs2
xmd270b tails clk270 tails vss sg13_lv_nmos w=6.4u l=0.13u as=2.176p ad=2.176p ps=13.48u pd=13.48u  $ stands for xmcs1

* ----------------------------------------------------------------------------
* CML to CMOS conversion
* ----------------------------------------------------------------------------
* The mirror-loaded pair swings ca from near its own tail (about 0.3 V) to
* vdd, so the inverter after it has its threshold raised to 0.65 V.

xmca  ma  sn ctail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ steers 160 uA with 0.3 V
xmcb  ca  sp ctail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ steers 160 uA with 0.3 V
xmct  ctail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ 8 units, 160 uA
xmpa  ma  ma  vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ vsg 0.7 V at 160 uA leaves room for xmca
xmpb  ca  ma  vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ 1:1 mirror

xmzn  za  ca  vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ threshold 0.65 V, above the low level of ca
xmzp  za  ca  vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ threshold 0.65 V, above the low level of ca

xmon  out za  vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 20 ps into the div16 clock input
xmop  out za  vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 20 ps into the div16 clock input

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_mp     mp     vss 1.5f                          $ wire, 15 um to the slave
cw_mn     mn     vss 1.5f                          $ wire, 15 um to the slave
cw_sp     sp     vss 2f                            $ wire, 20 um to master and converter
cw_sn     sn     vss 2f                            $ wire, 20 um to master and converter
cw_clk0   clk0   vss 2f                            $ wire, 20 um across both latches
cw_clk180 clk180 vss 2f                            $ wire, 20 um across both latches
cw_clk90  clk90  vss 2f                            $ wire, as clk0
cw_clk270 clk270 vss 2f                            $ wire, as clk180
cw_vbn    vbn    vss 3f                            $ wire, 30 um along the tails
cw_ca     ca     vss 0.5f                          $ wire
cw_za     za     vss 0.5f                          $ wire
cw_out    out    vss 1f                            $ wire, 10 um to the div16 input

.ends qd_div2
