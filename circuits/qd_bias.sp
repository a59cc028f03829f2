* ============================================================================
* qd_bias.sp      Gate bias, pump reference and thresholds
* ============================================================================

.subckt qd_bias bias_en vg iref vbn vmid vref_hi vref_lo vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

xmen_n  enb bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u
+ as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6           $ minimum inverter
xmen_p  enb bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6           $ twice the NMOS for mobility

* ----------------------------------------------------------------------------
* Window thresholds
* ----------------------------------------------------------------------------
* 48 equal units, taps at 15/48 and 31/48 of vdd (0.375 and 0.775 V at
* 1.2 V), so that the bottom stays above 0.35 V at 1.14 V. vref_lo also sets
* the pump reference below.

xmlad   ltop enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2
+ as=6.8e-12 ad=3.8e-12 ps=41.36e-6 pd=20.76e-6           $ 100 ohm, 0.1% of the ladder

xrl1  vss     l1      vss rppd w=1u l=7.84u              $ 2.08 kohm unit
xrl2  l1      l2      vss rppd w=1u l=7.84u
xrl3  l2      l3      vss rppd w=1u l=7.84u
xrl4  l3      l4      vss rppd w=1u l=7.84u
xrl5  l4      l5      vss rppd w=1u l=7.84u
xrl6  l5      l6      vss rppd w=1u l=7.84u
xrl7  l6      l7      vss rppd w=1u l=7.84u
xrl8  l7      l8      vss rppd w=1u l=7.84u
xrl9  l8      l9      vss rppd w=1u l=7.84u
xrl10 l9      l10     vss rppd w=1u l=7.84u
xrl11 l10     l11     vss rppd w=1u l=7.84u
xrl12 l11     l12     vss rppd w=1u l=7.84u
xrl13 l12     l13     vss rppd w=1u l=7.84u
xrl14 l13     l14     vss rppd w=1u l=7.84u
xrl15 l14     vref_lo vss rppd w=1u l=7.84u
xrl16 vref_lo l16     vss rppd w=1u l=7.84u
xrl17 l16     l17     vss rppd w=1u l=7.84u
xrl18 l17     l18     vss rppd w=1u l=7.84u
xrl19 l18     l19     vss rppd w=1u l=7.84u
xrl20 l19     l20     vss rppd w=1u l=7.84u
xrl21 l20     l21     vss rppd w=1u l=7.84u
xrl22 l21     l22     vss rppd w=1u l=7.84u
xrl23 l22     l23     vss rppd w=1u l=7.84u
xrl24 l23     l24     vss rppd w=1u l=7.84u
xrl25 l24     l25     vss rppd w=1u l=7.84u
xrl26 l25     l26     vss rppd w=1u l=7.84u
xrl27 l26     l27     vss rppd w=1u l=7.84u
xrl28 l27     l28     vss rppd w=1u l=7.84u
xrl29 l28     l29     vss rppd w=1u l=7.84u
xrl30 l29     l30     vss rppd w=1u l=7.84u
xrl31 l30     vref_hi vss rppd w=1u l=7.84u
xrl32 vref_hi l32     vss rppd w=1u l=7.84u
xrl33 l32     l33     vss rppd w=1u l=7.84u
xrl34 l33     l34     vss rppd w=1u l=7.84u
xrl35 l34     l35     vss rppd w=1u l=7.84u
xrl36 l35     l36     vss rppd w=1u l=7.84u
xrl37 l36     l37     vss rppd w=1u l=7.84u
xrl38 l37     l38     vss rppd w=1u l=7.84u
xrl39 l38     l39     vss rppd w=1u l=7.84u
xrl40 l39     l40     vss rppd w=1u l=7.84u
xrl41 l40     l41     vss rppd w=1u l=7.84u
xrl42 l41     l42     vss rppd w=1u l=7.84u
xrl43 l42     l43     vss rppd w=1u l=7.84u
xrl44 l43     l44     vss rppd w=1u l=7.84u
xrl45 l44     l45     vss rppd w=1u l=7.84u
xrl46 l45     l46     vss rppd w=1u l=7.84u
xrl47 l46     l47     vss rppd w=1u l=7.84u
xrl48 l47     ltop    vss rppd w=1u l=7.84u

xchi    vref_hi vss cap_cmim w=25.8u l=25.8u               $ 1 pF against comparator kickback
xclo    vref_lo vss cap_cmim w=25.8u l=25.8u               $ 1 pF, also filters the current reference

* ----------------------------------------------------------------------------
* Preset level
* ----------------------------------------------------------------------------
* vmid has its own 8 kohm divider because it must charge the discharged
* 60 pF filter through the preset gate within 1 us. On the threshold ladder
* that load would also pull vref_lo and with it iref and vg.

xmmid_p mtop enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2
+ as=6.8e-12 ad=3.8e-12 ps=41.36e-6 pd=20.76e-6           $ 100 ohm
xmmid_n mbot vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=2
+ as=2.04e-12 ad=1.14e-12 ps=13.36e-6 pd=6.76e-6          $ always on, matches the top switch so vmid stays at 23/48 of vdd
xrmid_t mtop vmid vss rppd w=2u l=31.00u                   $ 4.06 kohm, 25 of 48
xrmid_b vmid mbot vss rppd w=2u l=28.50u                   $ 3.74 kohm, 23 of 48, 1.95 kohm source
xcmid   vmid vss cap_cmim w=36.5u l=36.5u                  $ 2 pF, absorbs the preset gate's charge kick

* ----------------------------------------------------------------------------
* Current reference, vref_lo across rppd
* ----------------------------------------------------------------------------
* The amplifier holds sense at vref_lo, so (15/48) vdd / 18.3 kohm flows in
* xmref. The resistor is 2% short of 18.75 kohm because xmref runs at 0.25 V
* more Vds than the diode, and the copies then carry 20 uA. The amplifier's
* tail comes from a resistor, not from the mirror, so the loop has no
* zero-current state and needs no start-up circuit.

xmamp_s otsw enb vdd vdd sg13_lv_pmos w=1u l=0.13u
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6           $ tail switch, 4 uA
xramp_t otsw tail vss rppd w=0.5u l=197u                   $ 100 kohm, 0.4 V drop gives 4 uA

xmamp_a da    vref_lo tail vdd sg13_lv_pmos w=4u l=1u
+ as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6           $ PMOS pair for the 0.375 V input, weak inversion
xmamp_b drive sense   tail vdd sg13_lv_pmos w=4u l=1u
+ as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xmamp_la da    da vss vss sg13_lv_nmos w=1u l=2u
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6           $ near the driver's current per square, low offset
xmamp_lb drive da vss vss sg13_lv_nmos w=1u l=2u
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xccomp  drive vss cap_cmim w=25.8u l=25.8u                 $ 1 pF dominant pole
xmamp_off drive enb vss vss sg13_lv_nmos w=0.5u l=0.13u
+ as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6           $ holds the driver off when disabled

xmdrv   pgate drive vss vss sg13_lv_nmos w=4u l=1u
+ as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6           $ 20 uA at about 0.47 V gate
xmsink  iref  drive vss vss sg13_lv_nmos w=4u l=1u
+ as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6           $ copy of xmdrv, both drains under diodes of equal W/L

xmmir   pgate pgate vdd vdd sg13_lv_pmos w=8u l=1u
+ as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6         $ same W/L as the pump's iref diode
xmref   sense pgate vdd vdd sg13_lv_pmos w=8u l=1u
+ as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6         $ 1:1, long for low Vds error
xmir_off pgate bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
+ as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6           $ shuts the mirror when disabled

xrref   sense vss vss rppd w=1u l=71.16u                   $ 18.3 kohm, same width as the filter's R1

* ----------------------------------------------------------------------------
* CML tail bias
* ----------------------------------------------------------------------------

xmvbn_p vbn pgate vdd vdd sg13_lv_pmos w=8u l=1u
+ as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6         $ 20 uA copy
xmvbn   vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u
+ as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6           $ tail unit, N of these carry N x 20 uA
xmvbn_off vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u
+ as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
xcvbn   vbn vss cap_cmim w=25.8u l=25.8u                   $ 1 pF against the divider's tail kick

* ----------------------------------------------------------------------------
* Oscillator gate bias
* ----------------------------------------------------------------------------
* A 2 um finger of the switch at 60 uA/um holds vg about 0.3 V above
* threshold, where the core starts and settles in one amplitude state. Near
* threshold (0.45 V) the oscillation dies. The density still tracks the
* switch over process and temperature.

xmvg_p  vg pgate vdd vdd sg13_lv_pmos w=48u l=1u ng=4
+ as=12.72e-12 ad=9.12e-12 ps=74.12e-6 pd=49.52e-6        $ 120 uA, six copies of 20 uA
xmrep   vg vg vss vss sg13_lv_nmos w=2u l=0.13u
+ as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6           $ switch replica at minimum length
xmvg_off vg enb vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6           $ discharges the 4 pF to 0 when disabled
xcvg1   vg vss cap_cmim w=36.5u l=36.5u                    $ 2 pF, the centre taps see 4 pF
xcvg2   vg vss cap_cmim w=36.5u l=36.5u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_vg      vg      vss 30f                                  $ wire, 300 um to the core
cw_vbn     vbn     vss 20f                                  $ wire, 200 um to the divider
cw_iref    iref    vss 15f                                  $ wire, 150 um to the pump
cw_vmid    vmid    vss 20f                                  $ wire, 200 um to the pump
cw_vref_hi vref_hi vss 15f                                  $ wire, 150 um to the comparator
cw_vref_lo vref_lo vss 15f                                  $ wire, 150 um to the comparator
cw_pgate   pgate   vss 4f                                   $ wire, 40 um across four mirror gates
cw_drive   drive   vss 2f                                   $ wire
cw_sense   sense   vss 2f                                   $ wire

.ends qd_bias
