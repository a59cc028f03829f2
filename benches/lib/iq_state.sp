* ============================================================================
* iq_state.sp      Settled receiver bias of the iq bench
* ============================================================================
* Written by quelldrift/bench/iq_state.py from benches/iq_state.sp and
* benches/iq_state/*.txt (make iq-state).

.csparam iq_state_found = {(qcoil == 10) + (qcoil == 11) + (qcoil == 12)}

.ic v(xbuf0.gate_p) = {qcoil == 10 ? 0.603673 : qcoil == 12 ? 0.735973 : 0.663260}
.ic v(xbuf0.gate_n) = {qcoil == 10 ? 0.553617 : qcoil == 12 ? 0.639325 : 0.588981}
.ic v(xbuf180.gate_p) = {qcoil == 10 ? 0.559491 : qcoil == 12 ? 0.639390 : 0.596147}
.ic v(xbuf180.gate_n) = {qcoil == 10 ? 0.606533 : qcoil == 12 ? 0.749920 : 0.674490}
.ic v(xbuf90.gate_p) = {qcoil == 10 ? 0.603233 : qcoil == 12 ? 0.735604 : 0.662940}
.ic v(xbuf90.gate_n) = {qcoil == 10 ? 0.552881 : qcoil == 12 ? 0.638451 : 0.588218}
.ic v(xbuf270.gate_p) = {qcoil == 10 ? 0.558740 : qcoil == 12 ? 0.638514 : 0.595356}
.ic v(xbuf270.gate_n) = {qcoil == 10 ? 0.606078 : qcoil == 12 ? 0.749561 : 0.674169}
