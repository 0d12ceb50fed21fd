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
