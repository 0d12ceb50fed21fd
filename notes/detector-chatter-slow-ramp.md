# The starved-stage detector chatters on the slow ramp at one passive crossing

The crossings run of doc/review.md (tree of commit d81eec4, outside CI) met every row except the slow-ramp
peak at ss with the fast passives (rppd, cmim and npn13G2 at their "bcs" corners), 2.7 V, -40 C: VREF
peaked at 1.3004 V against the project's 1.30 V. A rerun that wrote VDD, VREF, VG and STARVED showed
STARVED between 0.6 and 0.95 V from 598 to 618 us, while the 1 ms ramp took the supply from 1.62 to
1.67 V: VG was pulled down and let go several times, and VREF swung between 0.97 and 1.30 V.

Cause: the detector had no hysteresis (design review finding F1). Near its release current the first
stage's current and the replica's crossed slowly, and each release let the loop pull VREF up, which
lifted VA and VB, took headroom from the tail and tripped the detector again. STARVED, the comparator's
own node, sat between the rails, so XMPULLVG and XMPARK were half on.

Fix: the comparator node is DET, and XMHYS (1u/36u from PZ, switched in by STARVEDB) adds 0.08 uA to
the tail replica while the stage is starved; two inverters give STARVED full swing. On the detector's
block bench (benches/blocks/detector.sp, a 2 mV/us supply fall and rise, extracted layout, commit
c70ec80, 20 mismatch samples at each corner) it trips at 46 to 51% of the first stage's 1.24 to 1.30 uA
and releases at 73 to 79%. The release's sigma is 0.59 to 0.90% of that current, so its mean plus
3 sigma, at most 80.2% (ss_cold), lies about 20% below the stage's full current; the hysteresis is
24.6 to 30.1% in every sample. Rows detector_release and detector_hysteresis hold this.

Attempts on the way, each on the same crossing (scratch configuration with the corner ss, fast passives,
2.7 V, -40 C, outside CI):
- hysteresis of 18% (trip 60%, release 78 to 80%): peak 1.196 V, but the detector tripped once more
  2.5 us after its release, since VREF's rise takes about 20% from the tail near the threshold;
- XMPULLVG on DET rather than on the inverters' output: DET hovered near 0.85 V for 8 us, VG was held
  half on and VREF overshot to 1.351 V (extracted layout);
- with 25% of hysteresis and XMPULLVG on STARVED (the design): STARVED rises once, at 1.53 V when the
  bias starts, and falls once, at 1.588 V; VREF peaks at 1.2037 V against the settled 1.1958 V
  (extracted layout, commit c70ec80).

Row slow_ramp_peak_ss_27c holds the one chattering crossing that the locked corners can express
(ss_cold's process and passives at 27 C, 1.294 V before); the fast-passive crossing stays outside CI.
