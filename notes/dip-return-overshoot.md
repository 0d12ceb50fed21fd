# VREF overshoots when the supply returns from a dip to 1.4 V

The dips bench takes the supply down to 2.1, 1.8, 1.6, 1.4, 1.0, 0.5 and 0 V for 5 us each with 1 us
edges. After the dip to 1.4 V, VREF reached 1.46 V at ff_hot (own limit 1.30 V). At ff_hot the whole
macro still regulates at 1.4 V, but MB runs in triode and supplies only the load, so MS carries nothing
and X sits near 0.14 V. When the supply returns at 2.2 V/us, MB's current comes back within 0.1 us,
while X must climb 0.4 V through the 4 pF local capacitor before MS sinks the excess, and VREF rises
about 0.2 V meanwhile. Below about 1.3 V the bias stops and the return is slow enough.

Attempts, each in a scratch run of the dips deck at ff_hot:
1. 1 pF from PB to VDD, so the PB mirrors do not surge on the edge: 1.425 V (kept, for the supply step).
2. 1 pF from PZ to VDD as well: 1.422 V.
3. 54 fF from VDD to X, to kick MS on with the edge: 1.424 V.

None is enough: the overshoot is the time that X needs to leave cut-off. The row stays on the pending
list with its figure (1.43 V at ff_hot, 1.48 V at ss_hot after the leg switches were removed), and so
does the dip bench's peak (1.35 V at ff_hot after the dip to 1.2 V), which has the same cause. While the
amplifier's tail still had its sleep shunt, the ss_hot run of the dips bench stopped with 'timestep too
small' on the bias block's npn13G2 as the supply returned from 0 V; it runs through now.
