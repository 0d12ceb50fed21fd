# VREF oscillates in a brown-out near 1 V at 150 C

The 10 ms supply ramp costs most of its run at the hot corners: 45,695 time points at ss_hot and 60,512 at
ff_hot against 7,599 at tt and 7,430 at ss_cold (`signoff sim signoff/malgap.toml slow_ramp_10ms` on
eb5837d; 349 and 569 s of analysis on a loaded machine against 35 s at tt). In a rerun at ss_hot that
printed its progress, the time points crowd into the stretches near a supply of 0.6 V and from
0.84 V to at least 1.09 V, as far as that log was read.

Held at a fixed supply in a scratch copy of the ss_hot run (10 us ramp to the level, then 110 us), the
macro does not settle:

| Supply | VREF | VG | Period |
|---|---|---|---|
| 0.85 V | 0.717 to 0.758 V | 0.084 to 0.169 V | |
| 0.95 V | 0.817 to 0.868 V | 0.129 to 0.244 V | 3.73 us |
| 1.05 V | 0.922 to 0.972 V | 0.187 to 0.307 V | |

The bias is steady (PB, NB and PZ move by less than 1 mV) and STARVED stays low: the first stage still
carries its current at 0.95 V. The output stage is in dropout, so the main loop winds VG up and MS
starves; the VG clamp's trip on MS (TRIP rises to 0.5 V) pulls RELAY down and lifts HOLD, VG falls, MS
conducts again, the trip releases and the main loop winds VG up once more. The trip current, 0.5 uA less a
fifth of MS's, reaches HOLD multiplied by 15 (XMTURN 3, XMHOLD 5), and the Miller capacitor integrates it.

Tried at 0.95 V, ss_hot, each a change of one device in the scratch copy:
1. XMTURN at 1u instead of 3u (gain 5): VREF 0.856 to 0.880 V, still oscillating.
2. 1 pF on TRIP, or 1 pF on RELAY: VREF 0.703 to 0.887 V; the extra pole makes the cycle slower and larger.
3. XMHOLD at 0.15u (the MS trip nearly off): VREF 0.877 to 0.883 V. What is left is the main loop's own
   settling in dropout, or a smaller cycle of it.
4. XMTURN at 1u and XMHOLD at l = 3u: VREF 0.872 to 0.884 V.

Not mended. The supply is far below the specification's 2.7 V, VREF stays between 0.7 and 1.0 V, and the
rows that cross this window (dips_peak, dips_lowest, slow_ramp_10ms_peak, startup_slow_ramp_10ms) are met at
the hot corners. The clamp's loop needs a designed bandwidth, below the main loop's crossover, while keeping
the authority that the dips' rows need; until then the 10 ms ramp at the hot corners costs about 85% of that
bench's time.
