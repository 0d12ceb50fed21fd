Malgap model block run: the core with an ideal loop closure, over temperature
* HEADER and NETLIST are replaced by the run's models and cells (malgap/model.py)
.include HEADER
.include NETLIST

XCORE VREF VA VB 0 malgap_core

* IDEAL LOOP CLOSURE
* test fixture only: drives VREF until VA equals VB; the clamp keeps the operating point off
* the reversed-npn solution
BLOOP VREF MIDDLE V=max(-0.7, min(0.8, 1e5*(V(VA)-V(VB))))
VMIDDLE MIDDLE 0 1.2

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* VBE1 is VA, the diode voltage of Q1 at its branch current; E2 is Q2's emitter, so that
* the delta-VBE is VA - E2, the drop across R3. A sweep, since a plain operating point of
* this loop can fail at 150 C (fast corner) where the sweep's continuation holds
dc temp -40 150 5
wrdata core.dat v(va) v(xcore.e2) v(vref)
.endc
.end
