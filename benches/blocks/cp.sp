blk_cp: charge pump, window comparator and loop filter

* ============================================================================
* cp.sp      Testbench of the charge pump and loop filter
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/qd_cp.sp
.include ../../circuits/qd_filter.sp

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* Every pump has its own vdd source so that its power can be read alone.

vdd_a   vdd_a   0 {vdd}
vdd_b   vdd_b   0 {vdd}
vdd_ref vdd_ref 0 {vdd}

* threshold ladder as in qd_bias (15, 23 and 31 of 48), 10 uA at 1.2 V
rlad1 vdd_ref vref_hi 42.5k
rlad2 vref_hi vmid    20k
rlad3 vmid    vref_lo 20k
rlad4 vref_lo 0       37.5k

* own ladder for the preset pump, which loads vmid while it settles
rlad1b vdd_ref vref_hi_b 42.5k
rlad2b vref_hi_b vmid_b  20k
rlad3b vmid_b  vref_lo_b 20k
rlad4b vref_lo_b 0       37.5k

* 20 uA sinks as in qd_bias, an NMOS mirror fed from an ideal current. Both
* sides sit under a cascode on vmid, so that the pump sees 20 uA within
* about 1% whatever the voltage on iref.
ibias_a vdd_ref nb_a 20u
xmbc_a  nb_a vmid db_a 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb_a   db_a nb_a 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms_a   ds_a nb_a 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc_a   is_a vmid ds_a 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
viref_a iref_a is_a 0
ibias_b vdd_ref nb_b 20u
xmbc_b  nb_b vmid db_b 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb_b   db_b nb_b 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms_b   ds_b nb_b 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc_b   iref_b vmid ds_b 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Detector outputs
* ----------------------------------------------------------------------------
* Static UP, DN and idle windows at vcp 0.35, 0.6 and 0.85 V from 0, 100 and
* 200 ns, eight cycles of equal 100 ps pulses on both from 310 ns, then the
* UP and DN windows of trim codes 00, 10 and 11 from 420, 540 and 660 ns,
* each 30 ns after its code changes.

vup up_src 0 pwl(
+ 0p 0  1000p 0  1020p {vdd}  40000p {vdd}  40020p 0  101000p 0  101020p {vdd}
+ 140000p {vdd}  140020p 0  201000p 0  201020p {vdd}  240000p {vdd}  240020p 0  312000p 0
+ 312020p {vdd}  312100p {vdd}  312120p 0  318400p 0  318420p {vdd}  318500p {vdd}
+ 318520p 0  324800p 0  324820p {vdd}  324900p {vdd}  324920p 0  331200p 0  331220p {vdd}
+ 331300p {vdd}  331320p 0  337600p 0  337620p {vdd}  337700p {vdd}  337720p 0  344000p 0
+ 344020p {vdd}  344100p {vdd}  344120p 0  350400p 0  350420p {vdd}  350500p {vdd}
+ 350520p 0  356800p 0  356820p {vdd}  356900p {vdd}  356920p 0  421000p 0  421020p {vdd}
+ 460000p {vdd}  460020p 0  541000p 0  541020p {vdd}  580000p {vdd}  580020p 0  661000p 0
+ 661020p {vdd}  700000p {vdd}  700020p 0)
vupb upb_src 0 pwl(
+ 0p {vdd}  1000p {vdd}  1020p 0  40000p 0  40020p {vdd}  101000p {vdd}  101020p 0
+ 140000p 0  140020p {vdd}  201000p {vdd}  201020p 0  240000p 0  240020p {vdd}
+ 312000p {vdd}  312020p 0  312100p 0  312120p {vdd}  318400p {vdd}  318420p 0  318500p 0
+ 318520p {vdd}  324800p {vdd}  324820p 0  324900p 0  324920p {vdd}  331200p {vdd}
+ 331220p 0  331300p 0  331320p {vdd}  337600p {vdd}  337620p 0  337700p 0  337720p {vdd}
+ 344000p {vdd}  344020p 0  344100p 0  344120p {vdd}  350400p {vdd}  350420p 0  350500p 0
+ 350520p {vdd}  356800p {vdd}  356820p 0  356900p 0  356920p {vdd}  421000p {vdd}
+ 421020p 0  460000p 0  460020p {vdd}  541000p {vdd}  541020p 0  580000p 0  580020p {vdd}
+ 661000p {vdd}  661020p 0  700000p 0  700020p {vdd})
vdn dn_src 0 pwl(
+ 0p 0  41000p 0  41020p {vdd}  80000p {vdd}  80020p 0  141000p 0  141020p {vdd}
+ 180000p {vdd}  180020p 0  241000p 0  241020p {vdd}  280000p {vdd}  280020p 0  312000p 0
+ 312020p {vdd}  312100p {vdd}  312120p 0  318400p 0  318420p {vdd}  318500p {vdd}
+ 318520p 0  324800p 0  324820p {vdd}  324900p {vdd}  324920p 0  331200p 0  331220p {vdd}
+ 331300p {vdd}  331320p 0  337600p 0  337620p {vdd}  337700p {vdd}  337720p 0  344000p 0
+ 344020p {vdd}  344100p {vdd}  344120p 0  350400p 0  350420p {vdd}  350500p {vdd}
+ 350520p 0  356800p 0  356820p {vdd}  356900p {vdd}  356920p 0  461000p 0  461020p {vdd}
+ 500000p {vdd}  500020p 0  581000p 0  581020p {vdd}  620000p {vdd}  620020p 0  701000p 0
+ 701020p {vdd}  740000p {vdd}  740020p 0)
vdnb dnb_src 0 pwl(
+ 0p {vdd}  41000p {vdd}  41020p 0  80000p 0  80020p {vdd}  141000p {vdd}  141020p 0
+ 180000p 0  180020p {vdd}  241000p {vdd}  241020p 0  280000p 0  280020p {vdd}
+ 312000p {vdd}  312020p 0  312100p 0  312120p {vdd}  318400p {vdd}  318420p 0  318500p 0
+ 318520p {vdd}  324800p {vdd}  324820p 0  324900p 0  324920p {vdd}  331200p {vdd}
+ 331220p 0  331300p 0  331320p {vdd}  337600p {vdd}  337620p 0  337700p 0  337720p {vdd}
+ 344000p {vdd}  344020p 0  344100p 0  344120p {vdd}  350400p {vdd}  350420p 0  350500p 0
+ 350520p {vdd}  356800p {vdd}  356820p 0  356900p 0  356920p {vdd}  461000p {vdd}
+ 461020p 0  500000p 0  500020p {vdd}  581000p {vdd}  581020p 0  620000p 0  620020p {vdd}
+ 701000p {vdd}  701020p 0  740000p 0  740020p {vdd})

rup   up_src  up_a  300    ; detector output stage
rupb  upb_src upb_a 300
rdn   dn_src  dn_a  300
rdnb  dnb_src dnb_a 300

vtrim0 trim0_a 0 pwl(0 {vdd} 390n {vdd} 390.1n 0 630n 0 630.1n {vdd})
vtrim1 trim1_a 0 pwl(0 0 510n 0 510.1n {vdd} 750n {vdd} 750.1n 0)
vpre_a preset_a 0 0

* ----------------------------------------------------------------------------
* Pump under test
* ----------------------------------------------------------------------------
* vcp is held by a source and vtune is driven through 100 Ohm. The vtune
* steps of 0.1 V at 1.0 and 1.3 us measure the comparator input capacitance,
* and the slow ramps (0.05 V/us) cross each threshold in both directions.

vhold_a vcp_a 0 pwl(0 0.35 100n 0.35 101n 0.6 200n 0.6 201n 0.85 300n 0.85 301n 0.6)

vtune_src vts 0 pwl(0 0.6 1u 0.6 1.002u 0.7 1.3u 0.7 1.302u 0.6 1.5u 0.6
+ 1.7u {0.3125*vdd+0.06} 4.1u {0.3125*vdd-0.06} 4.3u 0.3 5.0u 0.3
+ 5.2u {0.3125*vdd-0.06} 7.6u {0.3125*vdd+0.06} 7.9u {0.6458*vdd-0.06}
+ 10.3u {0.6458*vdd+0.06} 10.5u 0.9 11.2u 0.9
+ 11.4u {0.6458*vdd+0.06} 13.8u {0.6458*vdd-0.06} 14u 0.6)
rtune vts vtune_a 100

xa up_a upb_a dn_a dnb_a vcp_a vtune_a iref_a vmid vref_hi vref_lo preset_a
+ trim0_a trim1_a vt_hi_a vt_lo_a vdd_a 0 qd_cp

* logic inputs of qd_ctrl
xmlh_n 0 vt_hi_a 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlh_p vdd_ref vt_hi_a vdd_ref vdd_ref sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmll_n 0 vt_lo_a 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmll_p vdd_ref vt_lo_a vdd_ref vdd_ref sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Preset into the loop filter
* ----------------------------------------------------------------------------
* UP is held asserted throughout. The preset must hold vcp at vmid against
* it and release the pump at 10 us.

vup_b   up_b   0 {vdd}
vupb_b  upb_b  0 0
vdn_b   dn_b   0 0
vdnb_b  dnb_b  0 {vdd}
vpre_b  preset_b 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
vtrim_b trim0_b 0 {vdd}

xb up_b upb_b dn_b dnb_b vcp_b vtune_b iref_b vmid_b vref_hi_b vref_lo_b preset_b
+ trim0_b 0 vt_hi_b vt_lo_b vdd_b 0 qd_cp
xfb vcp_b vtune_b 0 qd_filter
cvco_b vtune_b 0 0.7p    ; varactors of qd_vco_core, estimate

.ic v(vcp_b)=0.3 v(xfb.rz)=0.3 v(vtune_b)=0.3

* ----------------------------------------------------------------------------
* Loop filter alone
* ----------------------------------------------------------------------------

iac_f  0 vcp_f dc 0 ac 1
rdc_f  vcp_f 0 1g    ; DC path only
xff    vcp_f vtune_f 0 qd_filter
cvco_f vtune_f 0 0.7p    ; varactors of qd_vco_core, estimate

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 2p 14.5u 0 1n
set wr_singlescale
set wr_vecnames
wrdata cp_tran.txt i(vhold_a) i(vdd_a) i(vtune_src) i(viref_a) v(vcp_a) v(vtune_a)
+ v(vt_hi_a) v(vt_lo_a) v(vref_hi) v(vref_lo) v(vdd_a) v(vcp_b) v(vmid_b) v(preset_b)
ac dec 20 10k 1g
wrdata cp_filter.txt v(vtune_f) v(vcp_f)
.endc

.end
