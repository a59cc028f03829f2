blk_varactor: qd_varactor against the kit's sg13_hv_svaricap
* ============================================================================
* varactor.sp      Block testbench of qd_varactor against the kit cell
* ============================================================================

.param lgate = 0.8u
.param wgate = 9.74u
.param nx    = 4

* ----------------------------------------------------------------------------
* Two copies on common sources
* ----------------------------------------------------------------------------
* Gate 1 of each carries the AC drive and gate 2 sits at the same DC level,
* so the current in gate 1 gives its capacitance through the well.

vgate gate 0 dc 0
vwell well 0 dc 0.5

vkit_g1  kit_g1  gate dc 0 ac 1
vkit_g2  kit_g2  gate dc 0
vkit_w   kit_w   well dc 0
xkit     kit_g1 kit_w kit_g2 0 sg13_hv_svaricap l={lgate} w={wgate} Nx={nx}

vwrap_g1 wrap_g1 gate dc 0 ac 1
vwrap_g2 wrap_g2 gate dc 0
vwrap_w  wrap_w  well dc 0
xwrap    wrap_g1 wrap_w wrap_g2 0 qd_varactor l={lgate} w={wgate} nx={nx}

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
* Tank levels 0 to 1.4 V against well (vtune) levels across the window, one
* operating point and one 5 GHz point each, appended to two tables.
.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f varactor_op.txt varactor_ac.txt
foreach level 0.3 0.45 0.6 0.75 0.9
  alter vwell dc = $level
  foreach tank 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
    alter vgate dc = $tank
    op
    wrdata varactor_op.txt v(well) v(gate) i(vkit_g1) i(vkit_g2) i(vkit_w) i(vwrap_g1) i(vwrap_g2) i(vwrap_w)
    ac lin 1 5e9 5e9
    wrdata varactor_ac.txt i(vkit_g1) i(vwrap_g1)
    destroy all
  end
end
.endc

.end
