# The starved-stage detector chatters on the slow ramp at one passive crossing

The crossings run of doc/review.md (tree of commit d81eec4, outside CI) met every row except the slow-ramp
peak at ss with the fast passives (rppd, cmim and npn13G2 at their "bcs" corners), 2.7 V, -40 C: VREF
peaked at 1.3004 V against the project's 1.30 V. A rerun that wrote VDD, VREF, VG and STARVED showed
STARVED between 0.6 and 0.95 V from 598 to 618 us, while the 1 ms ramp took the supply from 1.62 to
1.67 V: VG was pulled down and let go several times, and VREF swung between 0.97 and 1.30 V.

Cause: the detector has no hysteresis (design review finding F1, not built). Near its release current the
first stage's current and the replica's cross slowly, and each release lets the loop pull VREF up before
the detector trips again.

Fix: not made yet. The planned one is F1's: a small positive feedback on STARVED, so that it releases
some percent of the first stage's current above where it trips. The case stays on signoff/pending
under 'crossings' with its figure.
