* ============================================================================
* qd_osc_beh.sp      Behavioural oscillator and divide-by-32
* ============================================================================
* Fitted per corner by the loop bench: f = f0 + kvco*(vtune - v0) around the
* lock voltage, the vtune capacitance cvt of the varactors, and the delay of
* qd_div2 and qd_div16 from the clock edge to fdiv.

.subckt qd_osc_beh vtune fdiv vdd vss params: f0=5e9 kvco=150e6 v0=0.6 cvt=0.7p
+ ndiv=32 delay=0 phase0=0

* vtune load of the varactors
cvt vtune vss {cvt}

* phase in output cycles of fdiv, integrated on a 1 F capacitor
bphase vss phase i = (f0 + kvco * (v(vtune) - v0)) / ndiv
cphase phase vss 1 ic={phase0}

* divider output, edges about 30 ps, delayed as a phase at the present frequency
bout fdiv_int vss v = v(vdd) * (0.5 + 0.5 * tanh(30 * sin(2 * pi
+ * (v(phase) - (f0 + kvco * (v(vtune) - v0)) * delay / ndiv))))
rout fdiv_int fdiv 200
.ends qd_osc_beh
