blk_pfd: qd_pfd with fdiv late, early and in phase
* ============================================================================
* pfd.sp      Block testbench of the detector qd_pfd
* ============================================================================
* Copies of the detector run side by side, each with its own supply source,
* so that one transient covers every phase case.

.options method=trap

* ----------------------------------------------------------------------------
* Stimulus timing
* ----------------------------------------------------------------------------
* The source edges are 0 to 100 %, so 20 to 80 % takes 0.6 of them. Each
* fdiv delay puts its 50 % point on that of the reference, plus the offset.

.param period = 6.4n
.param tref   = {100p / 0.6}
.param tdiv   = {50p / 0.6}
.param start  = 1n
.param align  = {start + tref / 2 - tdiv / 2}
.param offset = 1n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsup_late  vdd_late  0 {vdd}
vsup_early vdd_early 0 {vdd}
vsup_phase vdd_phase 0 {vdd}
vsup_equal vdd_equal 0 {vdd}

* ----------------------------------------------------------------------------
* fdiv 1 ns late
* ----------------------------------------------------------------------------

vref_late  ref_src_late  0 pulse(0 {vdd} {start} {tref} {tref} {period/2 - tref} {period})
rref_late  ref_src_late  ref_late  50
vdiv_late  div_src_late  0 pulse(0 {vdd} {align + offset} {tdiv} {tdiv} {period/2 - tdiv} {period})
rdiv_late  div_src_late  fdiv_late 200
xlate ref_late fdiv_late up_late upb_late dn_late dnb_late clk_late vdd_late 0 qd_pfd

* ----------------------------------------------------------------------------
* fdiv 1 ns early
* ----------------------------------------------------------------------------

vref_early ref_src_early 0 pulse(0 {vdd} {start + offset} {tref} {tref} {period/2 - tref} {period})
rref_early ref_src_early ref_early 50
vdiv_early div_src_early 0 pulse(0 {vdd} {align} {tdiv} {tdiv} {period/2 - tdiv} {period})
rdiv_early div_src_early fdiv_early 200
xearly ref_early fdiv_early up_early upb_early dn_early dnb_early clk_early vdd_early 0 qd_pfd

* ----------------------------------------------------------------------------
* fdiv in phase
* ----------------------------------------------------------------------------

vref_phase ref_src_phase 0 pulse(0 {vdd} {start} {tref} {tref} {period/2 - tref} {period})
rref_phase ref_src_phase ref_phase 50
vdiv_phase div_src_phase 0 pulse(0 {vdd} {align} {tdiv} {tdiv} {period/2 - tdiv} {period})
rdiv_phase div_src_phase fdiv_phase 200
xphase ref_phase fdiv_phase up_phase upb_phase dn_phase dnb_phase clk_phase vdd_phase 0 qd_pfd

* ----------------------------------------------------------------------------
* fdiv in phase, with the reference's edges
* ----------------------------------------------------------------------------
* Equal edges separate the detector's own path mismatch from the offset that
* the faster fdiv edge gives in the receiver.

vref_equal ref_src_equal 0 pulse(0 {vdd} {start} {tref} {tref} {period/2 - tref} {period})
rref_equal ref_src_equal ref_equal 50
vdiv_equal div_src_equal 0 pulse(0 {vdd} {start} {tref} {tref} {period/2 - tref} {period})
rdiv_equal div_src_equal fdiv_equal 200
xequal ref_equal fdiv_equal up_equal upb_equal dn_equal dnb_equal clk_equal vdd_equal 0 qd_pfd

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Each output drives one pump switch gate (5 fF). clk_ctrl drives the root
* buffer of the logic's clock tree and its route (20 fF), and fdiv also
* reaches the Gray counter's clock input (5 fF).

cup_late    up_late    0 5f
cupb_late   upb_late   0 5f
cdn_late    dn_late    0 5f
cdnb_late   dnb_late   0 5f
cclk_late   clk_late   0 20f
cdiv_late   fdiv_late  0 5f

cup_early   up_early   0 5f
cupb_early  upb_early  0 5f
cdn_early   dn_early   0 5f
cdnb_early  dnb_early  0 5f
cclk_early  clk_early  0 20f
cdiv_early  fdiv_early 0 5f

cup_phase   up_phase   0 5f
cupb_phase  upb_phase  0 5f
cdn_phase   dn_phase   0 5f
cdnb_phase  dnb_phase  0 5f
cclk_phase  clk_phase  0 20f
cdiv_phase  fdiv_phase 0 5f

cup_equal   up_equal   0 5f
cupb_equal  upb_equal  0 5f
cdn_equal   dn_equal   0 5f
cdnb_equal  dnb_equal  0 5f
cclk_equal  clk_equal  0 20f
cdiv_equal  fdiv_equal 0 5f

* ----------------------------------------------------------------------------
* Start
* ----------------------------------------------------------------------------
* The operating point otherwise lands on the metastable middle of the reset
* loop, which takes about 1 ns to resolve and swallows the first reference
* edge. A detector that misses it reads a 1 ns lag as a 5.4 ns lead and keeps
* that reading, since both inputs have the same frequency. Both flops start
* cleared instead.

.ic v(xlate.yu)={vdd}  v(xlate.yd)={vdd}
.ic v(xearly.yu)={vdd} v(xearly.yd)={vdd}
.ic v(xphase.yu)={vdd} v(xphase.yd)={vdd}
.ic v(xequal.yu)={vdd} v(xequal.yd)={vdd}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Ten reference periods, of which the post script skips the first two.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 66n 0 10p
wrdata pfd.txt v(vdd_phase) i(vsup_phase) v(ref_phase) v(fdiv_phase)
+ v(up_late) v(upb_late) v(dn_late) v(dnb_late) v(clk_late)
+ v(up_early) v(upb_early) v(dn_early) v(dnb_early) v(clk_early)
+ v(up_phase) v(upb_phase) v(dn_phase) v(dnb_phase) v(clk_phase)
+ v(ref_equal) v(fdiv_equal) v(up_equal) v(dn_equal)
.endc

.end
