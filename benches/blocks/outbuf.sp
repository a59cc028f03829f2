blk_outbuf: four qd_outbuf slices on quadrature half sines, into their loads
* ============================================================================
* outbuf.sp      Block testbench of the output slice qd_outbuf
* ============================================================================
* The four slices are connected as in the top level, except that clk270 comes
* from the Q pair through the select (sel high), so that clk90 and clk270 show
* the own and the opposite path on the same inputs. The clk0 slice has its
* own supply source.

.options method=trap

.include ../../circuits/qd_outbuf.sp
.include ../../circuits/qd_order_flop.sp
.include ../../circuits/qd_div2.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

.param fosc      = 5e9
.param amplitude = 1
.param peak      = {3.14159265 * vosc * amplitude}
.param rtank     = 80
.param ten       = 3n
.param tedge     = {100p / 0.6}
.param tstop     = 8n

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* en comes from the logic with 100 ps edges (20 to 80 %).

vdd     vdd     0 {vdd}
vdd_dut vdd_dut 0 {vdd}
ven     en      0 pwl(0 0 {ten} 0 {ten + tedge} {vdd})

* ----------------------------------------------------------------------------
* Tank nodes
* ----------------------------------------------------------------------------
* Each drain of a class-D cell is a half sine of peak pi times vosc, seen
* through the 80 ohm of the tank. amplitude scales the peak (0.75 for the
* weakest swing that the oscillator is held to). Q lags I by 90 degrees. A
* zero-volt source in series with ip gives the current that the slices take
* from the tank.

bip ip_src 0 v = max(0,  peak * sin(2 * pi * fosc * time))
bin in_src 0 v = max(0, -peak * sin(2 * pi * fosc * time))
bqp qp_src 0 v = max(0, -peak * cos(2 * pi * fosc * time))
bqn qn_src 0 v = max(0,  peak * cos(2 * pi * fosc * time))

rip ip_src ip_tap {rtank}
vtap_ip ip_tap ip 0
rin in_src in {rtank}
rqp qp_src qp {rtank}
rqn qn_src qn {rtank}

* ----------------------------------------------------------------------------
* Slices
* ----------------------------------------------------------------------------

xbuf0   ip in 0   en vbn clk0   vdd_dut 0 qd_outbuf
xbuf180 in ip 0   en vbn clk180 vdd     0 qd_outbuf
xbuf90  qp qn 0   en vbn clk90  vdd     0 qd_outbuf
xbuf270 qp qn vdd en vbn clk270 vdd     0 qd_outbuf

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Serializer clock input and wire on every phase, then the order flop and the
* divider as in the top level. The divider tail bias is a PMOS mirror into
* the vbn diode, as qd_bias makes it.

cser0   clk0   0 100f
cser90  clk90  0 100f
cser180 clk180 0 100f
cser270 clk270 0 100f

xorder clk0 clk90 clk180 clk270 order vdd 0 qd_order_flop
corder order 0 5f

iref  pbias 0 20u
xmpr  pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpo  vbn   pbias vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdio vbn   vbn   0   0   sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_vbn_route vbn 0 30f

xdiv2 clk0 clk180 clk90 clk270 vbn div2 vdd 0 qd_div2
cdiv2 div2 0 5f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran 0.5p {tstop} 0 1p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata outbuf.txt v(ip) v(in) v(qp) v(qn) v(en) i(vtap_ip) v(clk0) v(clk90) v(clk180) v(clk270) i(vdd_dut) v(xbuf0.x2p)
.endc

.end
