* ============================================================================
* qd_filter.sp      Third-order passive loop filter
* ============================================================================

.subckt qd_filter vcp vtune vss

* ----------------------------------------------------------------------------
* Zero resistor and integrating capacitor
* ----------------------------------------------------------------------------
* rppd measures 257 Ohm per um of length at w = 1u, plus 70 Ohm of heads.

xr1 vcp rz vss rppd w=1u l=50.32u    ; R1 13 kOhm, bandwidth 1.18 to 1.72 MHz over the corners

* C1 56 pF in eight plates, each under the 5625 um2 MIM.g limit
xc1a rz vss cap_cmim w=68.3u l=68.3u    ; 7.0 pF each
xc1b rz vss cap_cmim w=68.3u l=68.3u
xc1c rz vss cap_cmim w=68.3u l=68.3u
xc1d rz vss cap_cmim w=68.3u l=68.3u
xc1e rz vss cap_cmim w=68.3u l=68.3u
xc1f rz vss cap_cmim w=68.3u l=68.3u
xc1g rz vss cap_cmim w=68.3u l=68.3u
xc1h rz vss cap_cmim w=68.3u l=68.3u

xc2 vcp vss cap_cmim w=31.6u l=31.6u    ; C2 1.5 pF

* ----------------------------------------------------------------------------
* Third pole
* ----------------------------------------------------------------------------

xr3 vcp vtune vss rppd w=1u l=10.23u    ; R3 2.7 kOhm

* C3 is 1.5 pF in total on vtune. The plate makes up the rest after the
* oscillator's 0.86 pF (vco bench, tt, 817 fF at 125 C and 898 fF at -40 C),
* the comparator's 8 fF and the wire below, so it shrinks when the measured
* vtune capacitance goes up.
xc3 vtune vss cap_cmim w=20.0u l=20.0u    ; 0.60 pF

cw_vtune vtune vss 20f    ; wire, 200 um to the oscillator

.ends qd_filter
