# Load step: VREF moved by 76 mV at ss_hot

A 0 to 20 uA step in 100 ns moved VREF by 76 mV with 2 pF at ss_hot (own limit 36 mV). With MB fixed
at 44 uA, MS carried 27.5 uA at no load and the step took it to 7.5 uA. X had to fall by
n VT ln(27.5/7.5), about 66 mV at 150 C, and X is tied to VREF through the local capacitor, so X
can move away from VREF only at I_F/Cc. VREF followed X down nearly all the way.

Attempts, each with the load step deck at ss_hot, 2 pF (up-step, largest excursion):
1. MB class AB, servoed part 8 (I_CAP - I_MS/8), 6 pF on VREF: MS goes from 17 to 7 uA and the servo
   supplies the other 10 uA: 46.8 mV (33.5 mV at ff_hot).
2. The same with the local capacitor halved to 2 pF, so that X slews twice as fast: 42.5 mV. Not kept:
   X's slew is not what limits the step once the servo carries half of it.
3. A stronger servo, 10 (I_CAP - I_MS/5), so MS moves only from 13.8 to 7.2 uA and X by half as
   much: 35.3 mV with 6 pF on VREF, 34.9 mV with 10 pF (down-step 34.9 mV).

Attempt 3 is kept. With the VG clamp's second trip added later, the load_step bench gives at most
35.2 mV at the five corners with 2 and 20 pF (ss_hot, 2 pF, down-step; 34.8 mV up). The margin is
under 1 mV at ss_hot: the excursion is still set by how far X must move, n VT times the log of MS's
current ratio between no load and 20 uA, and n VT is largest hot.

Under mismatch the margin does not hold. The rows load_step_up_excursion_mismatch and
load_step_down_excursion_mismatch (20 samples at ss_hot, 2 pF, `signoff sim signoff/malgap.toml
load_step --corner ss_hot --at cload=2p --samples 20`) gave -32.2 to -39.3 mV up and 32.3 to 39.9 mV
down, with 4 and 5 samples beyond 36 mV (sample 10 the worst). The servo's 1u/1u mirror XMMD/XMMN and
the short XMSD against MBS carry most of that spread.

Attempts under mismatch, same command:
1. XMMD and XMMN at 2u/2u, a quarter of the mismatch in area: worse, 36.4 and 36.9 mV without
   mismatch and up to 40.2 mV with it (12 samples beyond 36 mV), because M's pole fell with the larger
   gates and the servo answered later within the edge; one stability run at tt, 2 pF, 20 uA also found a
   false operating point near 0.99 V. Not kept.
2. The servo re-sized for matching (shunt-floor-mismatch.md): a mirror ratio of 6.67 instead of 10 from
   three PZ units, a replica of MS/3.33 (6u/1u), the same servo gain of 2, and the fixed part at 10
   units. MS runs between 14.8 and 8.2 uA at ss_hot, so X moves less, and its spread is 0.49 uA instead
   of 0.74: -32.4 and 32.5 mV without mismatch, -30.4 to -35.1 mV up and 30.4 to 35.3 mV down with it
   (sample 1 the worst, the lowest MS at 20 uA and the highest VREF). Kept.

Cause: the excursion follows MS's current at 20 uA, about 3 mV per uA at ss_hot, so both the mirrors'
spread and MS's level set it. Fix: attempt 2. The margin is 0.7 mV at the worst of 20 samples.
