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

## Second round: a proportional part for the clamp (not mended)

Runs in this round, unless named otherwise, are a scratch copy of the ss_hot or ff_hot slow_ramp_10ms
deck (the amplifier and the core extracted, the output stage from its schematic), the supply ramped to a
fixed level in 10 us and held, 20 pF, no load, 130 us at steps of at most 0.1 us; a swing is VREF's
over the last 40 us. On this tree's circuit at 0.95 V, ss_hot, VREF swings from 0.817 to 0.874 V with
a period of 4.07 us. With XMHOLD's drain moved to VDD (no clamp on HOLD) it settles: VREF 0.903 V, VG
wound up to the supply and X at 0 V. The cycle is the clamp's own loop, not the main loop's.

Cause: the MS trip acts only through HOLD, where the Miller capacitor integrates its current, and the
path from VG to MS in dropout lags (X, and VREF while MB is out of headroom). An integral action around
a lagging plant cycles at any gain; lower gain only made the cycle smaller (attempts 1, 3 and 4), and a
pole on TRIP or RELAY added lag (attempt 2).

5. Proportional and integral: a new NMOS, XMPROP, with its gate on TRIP sinks a multiple of the trip
   current from VG, where the second stage's transconductance makes it a proportional step; the HOLD
   path stays as the integral part. At 0.95 V, ss_hot, with the HOLD path as built: XMPROP x1, 41 mV;
   x3, 17 mV; x6, 4.3 mV; x8, 2.6 mV (1.9 mV at ff_hot, 3.1 mV at ff_hot and 0.75 V); x16 settles at
   0.95 V (ss_hot and ff_hot) and at 0.75 V (ff_hot; at ss_hot the trip is off there). With a smaller
   integral part, the loop settles once XMPROP's multiple is about that of the trip current into HOLD
   or more: x4 with XMHOLD at x2 settles at 0.95 V
   but cycles by 2.3 to 3.0 mV at 0.7 to 0.75 V, ff_hot; x4 with XMHOLD at x1 settles at every level
   tried where the trip acts (0.7 to 2.0 V at 20 pF, 0.7 to 1.4 V at 2 pF with 60 kohm, ss_hot and
   ff_hot; at 0.7 and 0.8 V, ss_hot, 20 pF, the trip is off and VREF still drifts by 0.3 mV).
   The integral part cut this way also cut the MF trip's gain into HOLD, and the 10 ms ramp at ss_cold
   peaked at 1.469 V (`signoff sim signoff/malgap.toml dips dip wake_pd wake_ramp slow_ramp
   slow_ramp_10ms pd_pulse vref --samples 0 -j 2`, XMPROP x4, XMHOLD x2, XMTURNF x3); with XMTURNF at
   x7.5, so the MF trip keeps its gain of 15 into HOLD, 1.277 V at ss_cold and 1.211 V at ss_hot
   (`signoff sim signoff/malgap.toml slow_ramp_10ms --corner ss_cold,ss_hot -j 2`); the ss_hot run took
   30.7 s of analysis, against 218.9 s at ss_hot and 293.4 s at ff_hot for the clamp as built on the
   same machine (`signoff sim signoff/malgap.toml slow_ramp_10ms --corner ss_hot,ff_hot -j 2`).
   Failed on the dips (`signoff sim signoff/malgap.toml dips --corner ss_cold,tt --at cload=2p`, the
   second row from the run of all corners below; 1 us edges, the amplifier and core extracted; highest
   VREF, in the dip to 1.4 V at tt and to 1.4 or 1.0 V at ss_cold):

   | Clamp | tt | ss_cold |
   |---|---|---|
   | as built (no XMPROP, XMHOLD x5) | 1.270 V | 1.324 V |
   | XMPROP x4, XMHOLD x1, XMTURNF x15 | 1.289 V | 1.330 V |
   | XMPROP x8, XMHOLD x3, XMTURNF x5 | 1.301 V | 1.312 V |
   | XMPROP x16, XMHOLD x5 | 1.322 V | 1.290 V |

   The dip to 1.4 V at tt rises with XMPROP's size, and the dips at ss_cold rise as the integral part
   falls. The stronger integral part needs the stronger proportional one, which then sinks more from VG
   than MSOURCE's 2.5 uA; most likely it drags N1 through the Miller capacitor at the dip's edges, the
   wind-up that clamp-windup.md removed. With x4 and XMHOLD x1 the other corners peaked at 1.252 V
   (ss_hot), 1.254 V (ff_hot) and 1.265 V (ff_cold), at 1.292 V at tt and 1.300 V at ss_cold with
   20 pF (`signoff sim signoff/malgap.toml dips --samples 0 -j 2`, 1 us edges, 2 and 20 pF).
   XMPROP x16 with a matching PMOS source into VG fed from a copy of the trip current through a 3 us
   low-pass (ideal 1 Mohm and 3 pF, so the proportional part fades in a steady dropout) settled as
   well, and gave the same dips (1.322 V at tt, 1.292 V at ss_cold): the overshoot does not come from
   the proportional part's steady share.
6. A lead capacitor from TRIP to HOLD, so the Miller capacitor turns a step of TRIP into a step of VG:
   cmim 18u x 18u and 26u x 26u gave 130 to 190 mV of swing at 0.95 V, ss_hot and ff_hot; the
   capacitor loads TRIP's diode and adds the lag of attempt 2.
7. A proportional part on X instead of VG: a PMOS copy of the trip current, four times, into X, the
   HOLD path as built. 4.2 to 5.8 mV of swing at 0.95 V (ss_hot and ff_hot) and 0.75 V (ff_hot).

Three attempts of this round failed; the clamp is left as built. No one point of action tried gives
the proportional part without a cost: on VG it winds N1 up in the dips, on HOLD through a capacitor it
lags, on X it is not enough. Left to try: a proportional part into HOLD that is a current, not a
capacitor (a current that follows the rate at which MS's current falls), or acting on the first stage.

The circuit as built already misses dips_peak at ss_cold with 2 pF, 1 us edges (1.324 V, table above), and
mb_peak_dips at tt (67.2 uA against 60 uA, printed row), before any change to the clamp.

Near 0.5 and 0.6 V there is a second cycle, which is not the clamp's: STARVED toggles every 75 to
120 us. At 0.6 V, ss_hot, it does so with the clamp as built (130 us run), with XMHOLD's drain at VDD
(400 us, VREF 0.24 to 0.40 V) and with attempt 5's XMPROP x4 and XMHOLD x2 (400 us); at 0.5 V, ff_hot,
with the latter, VREF 0.21 to 0.34 V. VREF rises while STARVED is low and falls while it is high: most
likely the released servo lifts VREF, which starves the first stage again (amplifier and servo, not
the clamp).
