# The small-signal operating point fell to another solution

The psrr, noise and stability benches find their operating point from the power-up's node voltages as
nodesets (malgap/settled.py). With the class AB output stage, nodesets on the VG clamp's nodes, which sit at
a rail, sent the loop gain's operating point to NaN at tt, so every node within 50 mV of a rail was left
without one. In the first CI run after the starved-stage detector got its hysteresis, psrr at tt with 20 uA
of load then found VREF at -0.44 V: the detector's and the PD buffer's rail nodes, left free, let the
operating point fall to the zero-current state.

Fix: only the output stage's rail nodes go without nodesets; every other block keeps them. psrr and
stability at tt with 2, 6 and 20 pF and 0 and 20 uA then found VREF at 1.2006 V. Not mended: in the final CI
run two of pm_main_mismatch's 20 samples at ss_hot (4 and 14), and some psrr and stability runs at four
crossings, still find the detector's latched state or the zero-current state; the detector's hysteresis gives
the DC equations a second solution. They are on the pending list.

Later the logs showed that at tt none of these operating points came from the nodesets: every `op`, `ac`
and `noise` fell back to ngspice's transient operating point. The nodesets are gone; each small-signal
analysis now takes a transient operating point checked against a power-up run
(notes/small-signal-transient-op.md).
