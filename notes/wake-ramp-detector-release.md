# VREF waited near 0.9 V for 3 to 5 us on the 10 us ramp at the ss corners

wakeup_ramp was the binding row with the least margin: 19.16 us at ss_hot, 20 pF (limit 20 us),
17.8 to 17.9 us at ss_hot and ss_cold with 2 pF. The aim was 17 us for every mismatch sample at the
worst corner.

Cause, from the waveforms at ss_hot, 20 pF: the bias starts near 8 us with VREF near 0. While VREF is
below Vsg of MF the VG clamp pushes 5 uA into N1 (HOLD). The detector's XMPARK sent that current into
N0, so the mirror diode and the detector's copy of it saw three times the first stage's current, and
the detector let go at 8.3 us with VREF at 0.23 V. The clamp then wound N1 up to 1.05 V, 0.35 V above
its regulated level, and the first stage, with 25 mV across the pair, took 3 to 5 us to bring it back
through the Miller capacitor before VG could rise. After that the main loop settles with a time
constant of about 2 us.

Fix: N1 parks on a diode of its own (XMPARKD, W/L 4, fed 0.25 uA by XMPARKB while starved), so the
clamp's current no longer reaches N0 and the detector holds VG until the first stage itself carries
75% of its current. The diode runs at a twentieth of the mirror's density, so N1 waits 0.15 to 0.3 V
below its regulated level and VG steps up at release.

Figures of the 10 us ramp, extracted layout, `signoff sim signoff/malgap.toml wake_pd wake_ramp
--samples 0` (before: the same command on commit cf061f2):

| corner | 2 pF before | 2 pF now | 20 pF before | 20 pF now |
|---|---|---|---|---|
| tt | 14.97 | 14.46 | 13.38 | 14.57 |
| ss_cold | 17.89 | 16.80 | 17.46 | 16.99 |
| ss_hot | 17.80 | 17.11 | 19.16 | 16.31 |
| ff_cold | 13.04 | 12.57 | 12.64 | 12.62 |
| ff_hot | 12.69 | 12.69 | 13.12 | 12.45 |
| ss, 27 C (row wakeup_ramp_ss_27c) | 17.82 | - | 16.23 | 17.26 |

The 17 us aim is missed: 17.11 us at ss_hot, 2 pF, and 17.26 us at ss, 2.7 V, 27 C, 20 pF. Over 20
mismatch samples at ss_hot (row wakeup_ramp_mismatch, `--samples 20`): 14.77 to 17.38 us with 2 pF
(sigma 0.56 us, 11 samples above 17 us) and 14.42 to 19.28 us with 20 pF (sigma 1.36 us, 8 above
17 us, 4 above 18.7 us). The slowest 20 pF samples are those in which the detector does not catch
the start-up, so the clamp winds N1 up as before. The rest of the time is the main loop's own settling after
the release (about 2 us time constant at ss_hot) and the mirror diode N0 charging to its level
(1.5 to 2 us), which the detector waits for.

Attempts, on scratch runs with the amplifier's schematic in the extracted macro (ss_hot 20 pF and
2 pF, or ss_cold 20 pF and ss_hot 2 pF where marked):
1. Hysteresis and a full-swing STARVED, N1 still parked on N0: 19.75 and 19.06 us; the clamp's
   current through XMPARK released the detector early, as above.
2. N1 on an unbiased diode (12u/12u): 16.22 and 15.90 us, but on the 1 ms ramp N1 sank to 0.05 V
   during the long starved phase and VREF overshot to 1.327 V at release.
3. Diode 6u/24u fed 0.25 uA (80% of the mirror's density): 19.48 us; the clamp wound the small diode
   up to 1.0 V.
4. Diode 12u/12u fed 1 uA (80%): 18.14 us. At 20%: 16.95 us. Diode 24u/6u fed 0.5 uA (10%): 16.48 us.
5. Trip and release lowered to 52 and 70%: no gain (15.87 and 15.45 us, ss_cold 20 pF and ss_hot 2 pF,
   against 15.81 and 15.20).
6. Diode 24u/6u fed 0.25 uA (5%, the design): 15.41 and 14.29 us; at 2.5% VREF overshot to 1.318 V on
   the 1 ms ramp.
7. A strong XMINV1P (for the operating point, notes/amp-detector-operating-point.md) raised the trip
   level on DET; on the extracted layout the detector then missed the start-up at ss_hot, 20 pF, and
   the wake-up took 19.66 us. XMINV1P is 1u/2u again.

The extracted layout is about 1 us slower than these scratch runs at the ss corners, and whether the
detector catches the start-up at all is a race between its replica, which follows PZ at once, and
the mirror diode, which charges slowly. The PD wake-up moved with it (before: the run of the tree
at commit 6a216f2): 13.77 us at ss_hot, 2 pF (12.85), 10.47 us at tt, 20 pF (9.74), 8.94 us at
ff_cold, 20 pF (5.20), and shorter at ss_cold and tt, 2 pF; all within the 20 us limit.
