# VREF overshoots when the supply returns from a dip to 1.4 V

The dips bench takes the supply down to 2.1, 1.8, 1.6, 1.4, 1.0, 0.5 and 0 V for 5 us each with 1 us
edges. After the dip to 1.4 V, VREF reached 1.48 V at ss_hot and 1.43 V at ff_hot (own limit 1.30 V),
and still 1.36 V at ss_hot with 10 us edges, so the edge was not the cause.

Cause: wind-up in dropout. At 1.4 V MB runs out of headroom and VREF sits near 1.17 V. The main loop,
which cannot reach 1.208 V, drove VG up by 0.11 V (0.543 against 0.429 V at ss_hot), MF fell below
I_F and X collapsed to 0.055 V, so MS was off. The VG clamp, keyed to MF below 1 uA, did not trip.
When the supply returned, MB's fixed 44 uA came back at once while MS was off and VG was wound up,
and VREF ran up until X climbed back. The same return made the dip bench's 1.35 V at ff_hot.

Attempts, each in a scratch run of the dips deck at ff_hot, treated the edge:
1. 1 pF from PB to VDD, so the PB mirrors do not surge on the edge: 1.425 V (kept, for the supply step).
2. 1 pF from PZ to VDD as well: 1.422 V.
3. 54 fF from VDD to X, to kick MS on with the edge: 1.424 V.

Fix (attempt 4, on the cause): the VG clamp is keyed to MS instead of MF. It lifts the amplifier's
HOLD while MS carries less than 2.5 uA, so in dropout X stays near its regulated level and VG at
VREF - Vsg(MF at I_F). MB is class AB, a fixed 16 uA and a servoed part that X drives, so the current
that comes back is what the loop asked for, and MS is already conducting to take the rest. The dips
peak at 1.249 V at ss_hot and 1.243 V at ff_hot (1 us edges, 2 and 20 pF), and the dip bench's peak
is VREF's final value. The highest dips peak is now 1.282 V, in the 1.6 V dip at ss_cold
(dip-16-starved-chatter.md). Row dips_peak_slow_edges holds the dips with 10 us edges.
