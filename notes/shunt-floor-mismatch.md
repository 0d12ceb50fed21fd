# Shunt floor lost to mismatch at ss_hot

With MB at 21 units of the PZ reference (42 uA at tt), the shunt MS kept 5.7 uA at 20 uA load at ss_hot, and a 20-sample mismatch run there gave a mean of 5.6 uA with a sigma of 0.33 uA: 4.6 uA at minus 3 sigma, below the 5 uA floor that keeps the local loop's output pole above its crossover.

Fix: MB at 22 units (44 uA at tt), as eleven 2-finger instances. MS keeps 7.5 uA at ss_hot, and the active supply current at tt rose from 52.8 to 54.8 uA.

## Shunt floor lost to the class AB servo's mirrors at ss_hot

With the class AB servo MBS = 10 (I_CAP - I_MS/5), a 20-sample run at ss_hot, 20 pF (`signoff sim
signoff/malgap.toml loadreg --corner ss_hot --samples 20 -j 2`, core and amplifier extracted, the other
blocks schematic) gave MS at 20 uA a mean of 7.0 uA and a sigma of 0.74 uA: 4.78 uA at mean less 3
sigma, below 5 uA.

Cause: M and SG carried 1.0 uA at no load and 2.3 uA at 20 uA, in the 1u/1u mirror XMMD/XMMN and the
1.6u/0.5u diode XMSD, and that current is copied ten times into MBS. Each device's share of MS's sigma
at 20 uA, from the ss_hot loadreg deck rerun in ngspice with a 5 mV source in series with the device's
gate, times the kit's threshold mismatch (7 mV um NMOS, 4.5 mV um PMOS): XMMD 0.36 uA, XMMN 0.37, XMSD
0.27, the replica XMREP 0.20, MS 0.09, MBS 0.09; 0.63 uA together.

Attempts, each with that command, `signoff sim signoff/malgap.toml stability --corner ff_cold --at
cload=2p --at iload=0 --samples 0` (pm_local, 56.8 deg before) and `signoff sim signoff/malgap.toml
load_step --corner ss_hot --at cload=2p --samples 0` (34.8 and 35.1 mV before); supply currents from the
loadreg deck at each corner without mismatch. "Fixed" counts the PZ units of MB's fixed part (8 before).
1. Ratio 5 from four PZ units, replica 8u/1u, mirror 1u/1.5u, fixed 8: 59.5 uA of supply at ff_hot,
   too close to 60 uA. Not simulated further.
2. Ratio 6.67 from three PZ units, replica 7.5u/1u (servo gain 2.5), mirror 1u/1.5u, fixed 10: floor
   5.75 uA (sigma 0.37), load step 32.2 and 32.5 mV, but pm_local 50.2 deg; with the mirror at 1u/1u,
   48.7 deg. Not kept: a gain above 2 costs the local margin.
3. Ratio 6.67, three PZ units, replica 6u/1u (gain 2), mirror 1u/1u, fixed 8: pm_local 59.5 deg, but MS's
   level is unchanged: floor 5.20 uA (sigma 0.62), load step 34.9 and 35.0 mV.
4. As 3, fixed 10, mirror 1u/1.5u: floor 6.66 uA (sigma 0.43), load step 33.3 and 33.5 mV and -35.5 and
   35.8 mV at the worst of 20 samples, pm_local 56.8 deg. The longer mirror has less channel-length
   modulation and copies less into MBS, so MS sat 0.3 uA lower than in 7.
5. As 4 with 11 fixed units: load step 32.3 and 32.4 mV, floor 6.99 uA, pm_local 54.6 deg.
6. As 3, fixed 10, mirror 2u/1u: floor 6.94 uA, pm_local 55.0 deg; the wider mirror runs nearer weak
   inversion, and its share of sigma fell only from 0.29 to 0.27 uA.
7. As 3, fixed 10: floor 6.76 uA (mean 8.22, sigma 0.49), load step 32.4 and 32.5 mV, -35.1 and 35.3 mV
   at the worst of 20 samples, pm_local 56.1 deg, supply 47.1 uA at tt and 58.0 at ff_hot. Not kept:
   the dips peaked at 1.32 V at ss_cold, 2 pF (load-step-excursion.md, attempt 2).
8. Fixed 8 and the servo carrying the level: ratio 7.27 (XMSD 2.2u), replica 5.5u/1u (gain 2), mirror
   1u/1u: pm_local 59.0 deg, load step 32.6 mV, dip 1.247 V at ss_cold, 2 pF (`signoff sim
   signoff/malgap.toml dip --corner ss_cold --at cload=2p --samples 0`), but floor 6.16 uA (sigma
   0.67) and -36.7 and 36.8 mV at sample 7, beyond 36 mV: the larger MBS carries the mirror's error.
9. As 8 with the mirror at 1u/1.5u and XMSD 2.1u (ratio 7.6, gain 2.1): floor 6.63 uA (mean 8.24,
   sigma 0.54; 13.10 uA at no load), load step 32.2 mV, -34.9 and 35.0 mV at the worst of 20 samples,
   pm_local 58.3 deg. Kept.

Fix: attempt 9. M and SG carry 1.5 times their former current, the replica is 1.4 times wider, the
mirror 1.5 um long and SG's diode 2.1u/0.5u; the servo's gain stays near 2, and its cap, 46 uA at tt
instead of 41, raises MS to 14.7 and 8.2 uA at ss_hot while the fixed part stays at 8 units.

Checked on the kept circuit with `signoff sim signoff/malgap.toml dips dip stability load_step loadreg iq
vref wake_pd wake_ramp --samples 0 -j 2` (each row's corners and loads; core and amplifier extracted,
the other blocks schematic): pm_local at least 58.3 deg (ff_cold, 2 pF, no load) and pm_main at least
69.7 deg in 29 of the 30 cases; the load step at most 32.2 mV at 2 and 20 pF; MS at least 8.15 uA at
20 uA and 14.69 uA at no load; supply current 47.2 uA at tt and at most 58.1 uA (ff_hot); the dip's
peak at most 1.242 V, the dips' 1.277 V (1 us edges) and 1.275 V (10 us edges). MB's peak grew with the
servo's cap: 104.7 uA at PD release, 72.9 on the 10 us ramp, 84.0 through the dip and 88.8 through the
dips, all at ff_cold (100.2, 68.6, 80.4 and 83.9 uA in the CI run of 8a356b2). The case at tt, 6 pF,
20 uA gave no loop gain: its operating point, found from the power-up's nodesets (VREF 1.2006 V there),
fell to the zero-current state (VREF -0.444 V), as two mismatch samples did before. `signoff sim
signoff/malgap.toml stability --corner ss_hot --at cload=20p --at iload=20u --samples 20 -j 2` lost 4 of
20 samples the same way (VREF near -0.36 V); the other 16 gave 73.4 to 74.4 deg local and 76.9 to
77.2 deg main.
