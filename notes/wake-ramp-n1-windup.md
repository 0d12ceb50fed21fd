# The 10 us ramp's wake-up at ss, 2.7 V, 27 C, 20 pF: N1 wound up by the VG clamp

Row wakeup_ramp_ss_27c gave 21.49 us against its 20 us (`signoff sim signoff/malgap.toml wake_ramp
--corner ss_cold --at temp=27 --at cload=20p`, extracted amplifier and core, commit eb5837d). The
ramp's wake-up at the locked corners was at most 18.06 us (ss_hot, 2 pF) and 18.87 us at the worst
of 20 mismatch samples (row wakeup_ramp_mismatch, design review). The aim was 17 us for both.

Cause, from the waveforms of that run (VDD, VREF, VG, HOLD, STARVED, VA, VB, N0, DET and X, written
by a copy of its run folder's deck): the starved-stage detector did not trip at all. DET rose to
1.19 V only, below the inverter's threshold, while the mirror diode N0 charged, so STARVED stayed low
and the VG clamp in the output stage was not held off. While VREF was below Vsg of MF, MS was off,
and the clamp lifted HOLD (the amplifier's N1) to 1.35 V against its regulated 0.76 V. VREF rose on
MB's current to 0.89 V (VG at VSS plus Vsg of MF) at 11 us and waited there while the first stage,
with 22 mV across the pair, brought N1 back at about 0.1 V/us (11 to 17 us). The last 0.3 V came on
the main loop's linear settling, time constant 1.4 us at 27 C (2.1 us at 150 C): 1% at 21.5 us.
At tt, 20 pF, and ss_hot, 2 pF, the detector did not trip either, and N1 went to 1.32 and 1.03 V.
Where it does trip, the clamp lifts N1 right after the release if VREF has not yet reached Vsg of MF,
to the same effect. Whether the detector catches the start-up is a race between its replica and the
mirror diode (wake-ramp-detector-release.md), and it went both ways in the runs below.

Fix, in the amplifier:
- A limit on N1 (XMLCOPY to XMLIM). A quarter copy of MGAIN weighs N1 against 1 uA from PB, at
  MSOURCE's density, and only its excess is mirrored four times back onto N1 as a sink. N1 now stops
  about 0.2 V above its regulated level under the clamp's 5 uA, where MGAIN still pulls VG to VSS,
  and the first stage has little to bring back once the clamp lets go. XMLOFF (0.5 uA from NB) holds
  LB at VSS until the excess passes it, so in regulation XMLIM is off and adds no offset.
- The Miller capacitor at 2.0 pF instead of 2.5 pF, for the linear settling that the limit leaves
  (from VREF near Vsg of MF, 5 to 9 us at ss_hot). On the drawing of 044e86a the main loop's phase
  margin is 65.3 deg at ff_cold (69.7 in the CI run of 8a356b2), 67.9 at ss_cold, 69.8 at tt, 71.7 at
  ff_hot and 74.1 at ss_hot, crossing over at 70.5 kHz (ss_hot) to 164 kHz (ff_cold); the local loop's
  least is 56.9 deg (ff_cold, 2 pF, no load; 56.8 in that run) (`signoff sim signoff/malgap.toml
  stability --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`, 2, 6 and 20 pF, 0 and 20 uA).

Figures, extracted amplifier and core (`signoff sim signoff/malgap.toml wake_ramp --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at cload=2p --samples 0 -j 2`, and the same with `--at
cload=20p`; `--corner ss_hot --at cload=2p --samples 20 -j 2` for the mismatch row). "Before" is
the same commands on eb5837d (its mismatch figure from the design review), "limit only" the limit
drawn at the rows' ends with 2.5 pF, and the last column the design as drawn in 044e86a (2.0 pF, the
limit's PMOS ahead of the Miller capacitor, amp-miller-plate-over-well.md):

| run | before (eb5837d) | limit only | 044e86a |
|---|---|---|---|
| wakeup_ramp_ss_27c, ss, 2.7 V, 27 C, 20 pF | 21.49 us | 17.23 us | 16.20 us |
| same at 2 pF | 13.15 us | 16.96 us | 16.05 us |
| wakeup_ramp, tt, 2 / 20 pF | 11.75 / 17.20 us | 14.40 / 14.46 us | 13.49 / 13.44 us |
| wakeup_ramp, ss_cold, 2 / 20 pF | 16.30 / 16.57 us | 16.79 / 17.06 us | 16.14 / 16.39 us |
| wakeup_ramp, ss_hot, 2 / 20 pF | 18.06 / 17.66 us | 13.58 / 17.42 us | 13.42 / 14.94 us |
| wakeup_ramp, ff_cold, 2 / 20 pF | 12.22 / 12.06 us | 12.59 / 12.68 us | 11.98 / 12.06 us |
| wakeup_ramp, ff_hot, 2 / 20 pF | 12.51 / 12.12 us | 11.68 / 12.51 us | 11.31 / 9.95 us |
| wakeup_ramp_mismatch, ss_hot, 2 pF, 20 samples | worst 18.87 us | 12.02 to 17.95 us | 11.92 to 15.63 us |

The 17 us aim is met at every corner and in every mismatch sample. VREF's peak on the ramp is at most
1.2085 V without mismatch (ss_hot, 2 pF, 0.4 mV over its settled value) and 1.2197 V over the mismatch
samples. The runs at tt, 2 pF, and at ss, 27 C, 2 pF, are slower than before (13.5 and 16.1 us against
11.8 and 13.2 us): there the detector's race went the other way. At tt, 2 pF (drawing of d87a9a4), it
trips at 8.2 us and holds VG at VSS, VREF at 0.84 V, until 10.7 us, since DET falls slowly once N0 is
up; at the release VG steps to 0.30 V, the clamp takes back 0.1 V of it while VREF catches up, and
the main loop settles the last 0.18 V.

Other rows (extracted amplifier and core, `signoff sim signoff/malgap.toml BENCH --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`, with `--at cload=2p` and `--at cload=20p` where
the rows use them), all on the drawing of 044e86a:
- detector (`--samples 20`): release at most 80.0% (ss_cold, mean plus 3 sigma), hysteresis at
  least 24.3% (ff_hot, sample 2);
- dips: at most 1.2887 V with 1 us edges (ss_cold, 20 pF, the 1.6 V dip) and 1.2774 V with 10 us
  edges (ss_cold, 20 pF), against 1.2727 and 1.2665 V in the CI run of 8a356b2: met with 11 mV to
  spare, 11 to 16 mV higher than before (1.272 V with the limit alone and 2.5 pF, ss_cold, 2 pF, so
  most likely the faster main loop);
- slow_ramp_10ms: peak 1.2961 V at ss_cold, 1.2379 V at ff_cold and 1.2156 V at tt, below 1.30 V
  (1.318 V at ss_cold in the CI run of 8e005c0, and 1.353 and 1.376 V at tt and ff_cold in scratch
  runs of that tree; 1.2867 V at ss_cold on d87a9a4): met, with 4 mV to spare, and that peak has
  moved with small changes of the run before;
- slow_ramp: peak at most 1.2106 V (ss_cold); 1.2068 V at ss, 27 C (row slow_ramp_peak_ss_27c);
- wake_pd: wakeup_pd at most 8.81 us (ss_hot, 2 pF), peak at most 1.2081 V;
- psrr: psrr_10k at least 64.96 dB (ss_hot, 2 pF, 20 uA; 62.06 dB in the CI run of 8a356b2);
- vref: the settled VREF as before at every corner (1.2006 V at tt, 1.1934 to 1.2081 V); pd_pulse:
  settling at most 8.18 us (ss_hot, 20 pF);
- iq: 43.99 uA at tt and 54.90 uA at ff_hot (43.36 and 53.93 uA in the CI run of 8a356b2): the
  limit's copy and reference draw 0.6 to 1 uA;
- dip: peak at most 1.2427 V (ff_cold, 2 pF; 1.2374 V in the CI run of 8a356b2);
- wake_pd at ss_hot, 20 pF, 20 mismatch samples: 8.01 to 8.40 us (11.17 to 11.59 us in the CI run
  of 8a356b2);
- supply_step and load_step at ss_hot and tt: the largest excursions 27.2 and -29.4 mV (supply,
  ss_hot, 20 pF, 20 uA; 26.9 and -29.1 mV in the CI run) and -34.8 and 35.1 mV (load, ss_hot,
  2 pF; the same in the CI run), recovery at most 1.68 us (supply down-step, ss_hot, 20 pF);
- MB's peak (stretch rows, missed before as well): 70.3 uA on the ramp, 100.9 uA at PD release,
  85.1 uA in the dips and 80.4 uA in the dip, all at ff_cold (68.6, 100.2, 83.9 and 80.4 uA in the
  CI run of 8a356b2).

Attempts, on scratch runs: the run folder of the corner's `signoff sim` (deck and netlists) run by
ngspice directly, with the amplifier's schematic variant in place of its extraction, or with the
extracted amplifier edited where marked. Figures are ss, 27 C, 20 pF / ss_hot, 2 pF / tt, 20 pF /
ss_hot, 20 pF; the schematic amplifier as it was gave 19.29 / 19.05 / 14.15 / 18.18 us.
1. A tail boost after wake: 5 uA more from PZ into TAIL, switched on while STARVED is low and a node
   of 0.5 pF, charged by 0.25 uA from PZ once the bias runs and reset in sleep and while starved,
   is below the switch's threshold (about 4 us). 20.34 / 20.34 / 18.66 / 20.32 us, and VREF
   overshot to 1.33 to 1.36 V; with 10 uA, 19.9 to 20.9 us and 1.41 to 1.44 V. Cause: as the boost
   fades, the mirror diode N0 (1150 um2 of gate) follows the tail current down, and its discharge
   current, copied by MLOADB onto N1, acts as an input offset: VREF kept rising past 1.2 V for 2 us
   while the pair read it 6 to 12 mV high. Not kept.
2. The N1 limit without XMLOFF: 17.95 / 13.91 / 13.47 / 19.10 us, but VREF settled 1.4 mV high at
   ss_hot (1.2095 against 1.2081 V): XMLREF leaves XMLPD at a Vsg of 0.06 to 0.14 V, and its
   subthreshold current, mirrored onto N1, is an offset. With XMLREF at 2 uA: 18.66 / 14.70 / 13.46 /
   19.40 us, 0.6 mV high.
3. The N1 limit with XMLOFF: 18.13 / 14.01 / 14.15 / 19.33 us with the schematic amplifier, and
   16.86 / 14.38 / 14.12 / 17.54 us appended to the extracted one; VREF settles as before. Drawn and
   extracted: the column "limit only" above; 17.23 us at ss, 27 C, 20 pF and 17.95 us in the worst
   mismatch sample, the aim missed. In that sample the detector did not trip and VREF climbed from
   0.76 V at 8.5 us on the main loop's settling alone.
4. On the drawn limit, the detector's three currents doubled (XMDETN, XMDETP and XMHYS at half their
   length), so that DET, with about 55 fF of wiring, falls faster at release: 17.25 / 15.88 / 10.91 /
   19.25 us. At ss_hot, 20 pF, the detector now let go at 9.9 us with VREF at 0.6 V, below Vsg of MF,
   the clamp lifted N1 at once and the main loop settled from 0.86 V. Not kept.
5. The limit's reference at 0.75 and 0.62 uA (XMLREF 3u and 2.5u wide), closer to N1's regulated
   level: 17.26 / 14.22 / 14.36 / 17.58 us and 17.06 / 15.07 / 14.19 / 17.37 us. No gain: what is
   left is the linear settling, not the wind-up. Not kept.
6. The Miller capacitor at 2.0 pF on the drawn limit (the design): 16.29 / 12.46 / 13.52 / 15.00 us,
   and 15.62 and 15.52 us in the two slowest mismatch samples of attempt 3.

Left open:
- Whether the detector trips at wake is still a race; the wake-up is now within 17 us either way, but
  its figure moves by 2 to 4 us with small changes that decide the race (the tt and 27 C, 2 pF rows
  above). Where it trips, its release waits for DET, about 55 fF of wiring moved by a few tenths of
  a uA, to fall: 1.5 to 2.5 us after N0 is up.
- slow_ramp_10ms_peak is met with 4 mV to spare at ss_cold (1.2961 V); that figure has moved by tens
  of mV with small changes of the circuit or the run before, so it may fail again in CI.
- The limit's devices make the drawn amplifier 144.2 x 158.5 um against 132.0 x 160.0 um
  (amp-miller-plate-over-well.md).
