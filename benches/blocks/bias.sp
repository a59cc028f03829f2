qd_bias block testbench
* ============================================================================
* bias.sp      Block testbench of qd_bias
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/qd_bias.sp

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
* vdd ramps up with bias_en held low, and bias_en rises at 500 ns with a
* logic edge through the driver's output resistance.

vsup vdd 0 pwl(0 0 200n {vdd})
ven  en_drv 0 pwl(0 0 500n 0 500.1n {vdd})
ren  en_drv bias_en 1k

xdut bias_en vg iref vbn vmid vref_hi vref_lo vdd 0 qd_bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* pump's iref diode, 20 uA mirrored to 100 uA in qd_cp
viref vdd cp_src 0
xmcp  iref iref cp_src cp_src sg13_lv_pmos w=4u l=0.5u
+ as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6

* oscillator switch gates and secondaries
cvg vg 0 2p

* two switches at vg -+5 mV and Vds = vosc give the start-up gm
vglo vg g_lo 5m
vghi g_hi vg 5m
vsw_lo d_lo 0 {vosc}
vsw_hi d_hi 0 {vosc}
xsw_lo d_lo g_lo 0 0 sg13_lv_nmos w=100u l=0.13u ng=20
+ as=20.5e-12 ad=19e-12 ps=118.2e-6 pd=107.6e-6
xsw_hi d_hi g_hi 0 0 sg13_lv_nmos w=100u l=0.13u ng=20
+ as=20.5e-12 ad=19e-12 ps=118.2e-6 pd=107.6e-6

* one CML tail unit, its drain held at the pair's source level
vtail tail_d 0 0.4
xtail tail_d vbn 0 0 sg13_lv_nmos w=2u l=0.5u
+ as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

* preset gate into the discharged loop filter
xtg_n vmid vdd vfilt 0   sg13_lv_nmos w=4u l=0.13u
+ as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xtg_p vmid 0   vfilt vdd sg13_lv_pmos w=8u l=0.13u
+ as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6
cfilt vfilt 0 60p

* comparator inputs
chi vref_hi 0 10f
clo vref_lo 0 10f

* filter R1, for ICP R1 at this corner
vr1 r1_top 0 0.5
xr1 r1_top 0 0 rppd w=1u l=50.32u

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.options method=trap
.tran 0.1n 3u 0 1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata bias.txt v(vdd) v(bias_en) v(vg) v(vbn) v(vmid) v(vref_hi) v(vref_lo)
+ v(vfilt) i(vsup) i(viref) i(vsw_lo) i(vsw_hi) i(vtail) i(vr1)
.endc

.end
