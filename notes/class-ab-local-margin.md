# The class AB servo lowered the local loop's margin at 2 pF

The servoed part of MB adds a second path from X to VREF, through the replica of MS, the diode M and
the PMOS diode SG, beside MS itself. With 2 pF outside, the local loop crosses over at 15 to 30 MHz,
and that path's poles at M and SG sat close to it.

| Servo | VREF capacitor | pm_local at 2 pF, no load |
|---|---|---|
| 25 (I_CAP - I_MS/8.3), one PZ unit, MBS 50u/0.5u | none | 11 deg at tt |
| 16 (I_CAP - I_MS/16), one PZ unit, MBS 32u/0.5u | none | 31 deg at tt |
| the same | 4 pF | 50 deg at tt, 36.5 deg at ff_cold |
| 8 (I_CAP - I_MS/8), two PZ units, MBS 32u/0.5u | 4 pF | 60 deg at tt, 54 deg at ff_cold |
| the same | 6 pF | 59.5 deg at ff_cold |
| 10 (I_CAP - I_MS/5), two PZ units, MBS 32u/0.5u | 6 pF | 44 deg at ff_cold |
| 10 (I_CAP - I_MS/5), two PZ units, MBS 16u/0.5u | 6 pF | 47 deg at ff_cold |
| the same | 10 pF | 56 deg at ff_cold, 62 deg at tt |

Cause: SG's diode carried 0.3 uA at no load, so its conductance was small against the gates of MBS,
and the servo's path, three times MS's transconductance at low frequency, still had gain at the
crossover. Cold corners are worst, since gm per current is highest there.

Fix: SG's chain runs on two PZ units (I_CAP 4.06 uA, about 1 uA in SG at no load), MBS is 16u/0.5u,
and 10 pF of cmim sits on VREF inside the macro, which also sets the crossover with 2 pF outside.
The stronger servo (MS/5) is kept for the load step (notes/load-step-excursion.md).
