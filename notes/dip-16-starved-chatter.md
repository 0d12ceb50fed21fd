# VREF rose to 1.32 V in the 1.6 V dip at ss_cold

With the VG clamp keyed to MS alone, the dips bench at ss_cold, 2 pF, peaked at 1.323 V during the
dip to 1.6 V (1.271 V with the old output stage), against the project's 1.30 V.

Cause: at 1.6 V and -40 C the starved-stage detector sits near its trip point, and STARVED wanders
between 0.05 and 1 V (it has no hysteresis, design review finding F1). Each time it lets go, the second
stage drives VG up to 0.38 to 0.50 V, and VREF follows at VG + Vsg(MF). The old clamp, keyed to MF
below 1 uA, caught that, because MF is what VG winding up starves first. The clamp keyed to MS did not
see it while X stayed alive, and it is held off while STARVED is high. With the servo parked by a
half-high STARVED, X also collapsed once (VREF down to 0.67 V) and the servo's return carried VREF to
1.32 V.

Fix: both trips pull the clamp's RELAY down, MS below 2.5 uA and MF below 1 uA (as before). Each is
held off while STARVED is high (clamp-wake-windup.md), which leaves the MF trip free to act whenever
STARVED lets go. The dips peak at 1.282 V at ss_cold (2 pF, 1 us edges; 1.266 V before the trips were
held off while STARVED) and at most 1.249 V at the other corners, with 2 and 20 pF. Not parking the
servo while STARVED gave the same peak with a shallower droop (0.92 against 0.65 V). The parking is
kept, since the servo then cannot add to MB while the first stage cannot regulate.
