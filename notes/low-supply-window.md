# VREF pinned near VDD while the supply crosses 1.4 to 1.7 V

On the 1 ms ramp VREF reached 1.62 V at ss_cold. The bias, MB and the follower run from a supply of about
1.43 V, but the first stage needs about 1.68 V there (its tail sits at VA plus the pair's Vsg, near
1.55 V, and MTAIL then gives only 0.07 to 0.2 uA). In between, the second stage ran open, VG drifted up
as MSOURCE slightly beat MGAIN, MF starved, X fell, MS turned off and MB lifted VREF to 45 mV below VDD.
The VG clamp trips below I_F in MF and did not catch it. The same window made the 1.29 V bump after the
dip at ff_hot.

Fix: a starved-stage detector in the amplifier. A quarter-size copy of the mirror diode (XMDETN) sinks
from node STARVED against a replica of the tail from PZ (XMDETP) sized for 70% of the first stage's
current. While STARVED is high, XMPULLVG holds VG at VSS, so VREF sits at Vsg(MF), near 0.95 V, and XMPARK
ties N1 to N0, so the VG clamp cannot wind N1 up. The plan and its review are in the design review.

A first cut with the reference from PB tripped at a third of the current and released at 1.62 V at
ss_cold, before the first stage could regulate, and VREF bumped to 1.12 V; pulling N1 to VSS instead of
parking it on N0 made that bump 1.43 V, because N1 then had to climb through the Miller capacitor.

Holding N1 near its regulated level also took the clamp's wind-up out of the wake-up: the 10 us ramp at
ss, 27 C, 20 pF went from 20.7 to 15.6 us, and the dip's bump at ff_hot from 1.29 V to none.
