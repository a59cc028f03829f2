* ============================================================================
* qd_cp.sp      Charge pump and window comparator
* ============================================================================

.subckt qd_cp up upb dn dnb vcp vtune iref vmid vref_hi vref_lo preset trim0 trim1 vt_hi vt_lo vdd vss

* ----------------------------------------------------------------------------
* Reference mirrors
* ----------------------------------------------------------------------------
* A unit is one finger of 5u/1u (PMOS) or 1.5u/1u (NMOS) carrying 4 uA at
* about 0.1 V overdrive, so that every current below is a whole number of
* units. L = 1u keeps flicker noise and channel-length modulation down.

xmp_ref   iref iref vdd vdd sg13_lv_pmos w=25u l=1u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u     ; 5 units take the 20 uA from qd_bias
xmp_copy  ncopy iref vdd vdd sg13_lv_pmos w=25u l=1u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u    ; 20 uA copy for the NMOS line

* The diode drops the copy's drain to about that of xmp_ref, which removes
* a 2% error from channel-length modulation.
xmp_drop  nref nref ncopy ncopy sg13_lv_pmos w=25u l=1u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u ; own well, VSG of xmp_ref

* NMOS line as a wide-swing cascode, so that the reference sees the same
* drain voltage as the DN sinks behind their cascode
xmn_ref     nrs  nref vss vss sg13_lv_nmos w=7.5u l=1u ng=5 as=1.65p ad=1.65p ps=11.2u pd=11.2u  ; 5 NMOS units at 20 uA
xmn_ref_cas nref vcn  nrs vss sg13_lv_nmos w=4.8u l=0.5u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; a fifth of the DN cascode
xmp_vcn     vcn  iref vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    ; 2 units, 8 uA, against kicks from dn_casc
xmn_vcn     vcn  vcn  vss vss sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; weak diode, 0.2 V across the sinks

cw_iref iref vss 10f    ; wire, 100 um from qd_bias
cw_nref nref vss 3f     ; wire

* ----------------------------------------------------------------------------
* Enables of the pump segments
* ----------------------------------------------------------------------------
* Preset and trim switch the gates of the pump sources, never their drains,
* so that no switch eats into the headroom above vcp at 0.9 V.

xmp_inv_pr presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; logic, minimum
xmn_inv_pr presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_inv_t0 trim0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_inv_t0 trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_inv_t1 trim1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_inv_t1 trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* en0 = trim0 and not preset
xmp_nor0a nor0 preset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; series pair, twice the inverter
xmp_nor0b en0 trim0b nor0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_nor0a en0 preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nor0b en0 trim0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_inv_e0 en0b en0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_inv_e0 en0b en0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* en1 = trim1 and not preset
xmp_nor1a nor1 preset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_nor1b en1 trim1b nor1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_nor1a en1 preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nor1b en1 trim1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_inv_e1 en1b en1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_inv_e1 en1b en1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Gate switches of the pump sources
* ----------------------------------------------------------------------------
* Each segment gate passes its bias line through a transmission gate, or is
* clamped to its rail when the segment is off. They carry no DC current.

xmn_tgp_b  pg_base  presetb iref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; no DC current, minimum
xmp_tgp_b  pg_base  preset  iref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_clp_b  pg_base  presetb vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_tgp_0  pg_trim0 en0     iref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_tgp_0  pg_trim0 en0b    iref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_clp_0  pg_trim0 en0     vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_tgp_1  pg_trim1 en1     iref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_tgp_1  pg_trim1 en1b    iref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_clp_1  pg_trim1 en1     vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xmn_tgn_b  ng_base  presetb nref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_tgn_b  ng_base  preset  nref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_cln_b  ng_base  preset  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_tgn_0  ng_trim0 en0     nref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_tgn_0  ng_trim0 en0b    nref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_cln_0  ng_trim0 en0b    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_tgn_1  ng_trim1 en1     nref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_tgn_1  ng_trim1 en1b    nref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_cln_1  ng_trim1 en1b    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Pump sources
* ----------------------------------------------------------------------------
* 22 + 3 + 6 units give 88, 100, 112 and 124 uA for trim codes 00 to 11.

xmp_up_b  src_up pg_base  vdd vdd sg13_lv_pmos w=110u l=1u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u  ; 22 units, 88 uA
xmp_up_0  src_up pg_trim0 vdd vdd sg13_lv_pmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u     ; 3 units, 12 uA
xmp_up_1  src_up pg_trim1 vdd vdd sg13_lv_pmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u     ; 6 units, 24 uA
xmn_dn_b  dn_casc ng_base  vss vss sg13_lv_nmos w=33u l=1u ng=22 as=6.72p ad=6.27p ps=44.96u pd=41.36u  ; 22 units, 88 uA
xmn_dn_0  dn_casc ng_trim0 vss vss sg13_lv_nmos w=4.5u l=1u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u    ; 3 units, 12 uA
xmn_dn_1  dn_casc ng_trim1 vss vss sg13_lv_nmos w=9u l=1u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u    ; 6 units, 24 uA
xmn_dn_cas src_dn vcn dn_casc vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; holds the sinks near 0.2 V over vcp

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* The idle current goes to vdum, which the buffer holds at vcp, so the
* source drains do not move when a switch changes over.

xmp_sw_up  vcp  upb src_up vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; about 60 mV at 124 uA into vcp 0.9 V
xmp_sw_upd vdum up  src_up vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; copy of the vcp switch
xmn_sw_dn  vcp  dn  src_dn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; about 50 mV at 124 uA from vcp 0.3 V
xmn_sw_dnd vdum dnb src_dn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; copy of the vcp switch

cw_src_up src_up vss 2f    ; wire
cw_src_dn src_dn vss 2f    ; wire
cw_vcp    vcp    vss 5f    ; wire, 50 um to qd_filter

* ----------------------------------------------------------------------------
* Dummy node buffer
* ----------------------------------------------------------------------------
* Two followers in parallel, NMOS input for vcp above about 0.45 V and PMOS
* input below about 0.55 V. Each tail carries 128 uA, so that either one
* alone can hold vdum while all of a one-sided pump current (124 uA at trim
* code 11) flows into it during acquisition.

* Own bias lines for the tails, because their drains swing with vcp and
* would kick iref and nref, which set the pump currents.
xmp_nota    nota iref vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u     ; 2 units, 8 uA
xmn_nota    nota nota vss vss sg13_lv_nmos w=3u l=1u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u       ; 2 units
xmn_pota    pota nref vss vss sg13_lv_nmos w=3u l=1u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u       ; 2 units, 8 uA
xmp_pota    pota pota vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u     ; 2 units

xmn_bn_tail tn nota vss vss sg13_lv_nmos w=48u l=1u ng=32 as=9.57p ad=9.12p ps=63.76u pd=60.16u        ; 32 units, 128 uA
xmn_bn_in   an vcp  tn vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u           ; 64 uA at about 0.1 V overdrive
xmn_bn_fb   vdum vdum tn vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmp_bn_ld   an an vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u             ; mirror load
xmp_bn_out  vdum an vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

xmp_bp_tail tp pota vdd vdd sg13_lv_pmos w=160u l=1u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u      ; 32 units, 128 uA
xmp_bp_in   ap vcp  tp tp sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u          ; own well, 64 uA near threshold
xmp_bp_fb   vdum vdum tp tp sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xmn_bp_ld   ap ap vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u              ; mirror load
xmn_bp_out  vdum ap vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

xcdum vdum vss cap_cmim w=25.8u l=25.8u    ; 1 pF, sets the buffer pole and soaks up switch kicks
cw_vdum vdum vss 3f    ; wire

* ----------------------------------------------------------------------------
* Preset switch
* ----------------------------------------------------------------------------

xmn_pre vcp preset  vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; about 5 kOhm, small beside R1
xmp_pre vcp presetb vmid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Window comparator, high side
* ----------------------------------------------------------------------------
* A 5-transistor stage, a PMOS gain stage and an inverter. The mirror gains
* a fifth when the output is high, which gives about 13 mV of hysteresis.

xmn_hi_tail thi  nref    vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; 1 unit, 4 uA
xmn_hi_in   ahi  vtune   thi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; small, about 4 fF on vtune
xmn_hi_ref  ohi  vref_hi thi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_hi_ld   ahi  ahi     vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; 2 uA each side
xmp_hi_out  ohi  ahi     vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_hi_hys  hhi  ahi     vdd vdd sg13_lv_pmos w=0.2u l=1u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; a fifth of the load
xmp_hi_sw   ohi  shi     hhi vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_hi_cs   shi  ohi     vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; density of the load, 4 uA
xmn_hi_cs   shi  nref    vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    ; 1 unit
xmp_hi_inv  vt_hi shi    vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_hi_inv  vt_hi shi    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Window comparator, low side
* ----------------------------------------------------------------------------
* PMOS followers lift vtune and vref_lo by one VSG so that the same NMOS
* stage works at 0.35 V.

xmp_lo_ft   ftu  iref    vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u     ; 1 unit, 4 uA
xmp_lo_fin  vss  vtune   ftu ftu sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; own well, gate about 3 fF
xmp_lo_fr   fre  iref    vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmp_lo_frin vss  vref_lo fre fre sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xmn_lo_tail tlo  nref    vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_lo_in   alo  fre     tlo vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_lo_ref  olo  ftu     tlo vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_lo_ld   alo  alo     vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_lo_out  olo  alo     vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_lo_hys  hlo  alo     vdd vdd sg13_lv_pmos w=0.2u l=1u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmp_lo_sw   olo  slo     hlo vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_lo_cs   slo  olo     vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_lo_cs   slo  nref    vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp_lo_inv  vt_lo slo    vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_lo_inv  vt_lo slo    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

cw_vtune vtune vss 3f    ; wire, local to both inputs
cw_vt_hi vt_hi vss 5f    ; wire, 50 um to the logic
cw_vt_lo vt_lo vss 5f    ; wire, 50 um to the logic

.ends qd_cp
