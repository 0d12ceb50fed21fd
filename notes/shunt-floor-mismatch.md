# Shunt floor lost to mismatch at ss_hot

With MB at 21 units of the PZ reference (42 uA at tt), the shunt MS kept 5.7 uA at 20 uA load at ss_hot, and a 20-sample mismatch run there gave a mean of 5.6 uA with a sigma of 0.33 uA: 4.6 uA at minus 3 sigma, below the 5 uA floor that keeps the local loop's output pole above its crossover.

Fix: MB at 22 units (44 uA at tt), as eleven 2-finger instances. MS keeps 7.5 uA at ss_hot, and the active supply current at tt rose from 52.8 to 54.8 uA.

## Shunt floor lost to the class AB servo's mirrors at ss_hot

With the class AB servo MBS = 10 (I_CAP - I_MS/5), a 20-sample run at ss_hot, 20 pF (`signoff sim
signoff/malgap.toml loadreg --corner ss_hot --samples 20 -j 2`, schematic output stage) gave MS at 20 uA a
mean of 7.0 uA and a sigma of 0.74 uA: 4.78 uA at mean less 3 sigma, below 5 uA.

Cause: M and SG carried only 1.0 uA at no load and 2.3 uA at 20 uA, in the 1u/1u mirror XMMD/XMMN and
the 1.6u/0.5u diode XMSD, and that current is copied ten times into MBS. Each device's share of MS's
sigma at 20 uA, from the ss_hot loadreg deck rerun in ngspice with a 5 mV source in series with the
device's gate, times the kit's threshold mismatch (7 mV um NMOS, 4.5 mV um PMOS): XMMD 0.36 uA, XMMN
0.37, XMSD 0.27, the replica XMREP 0.20, MS 0.09, MBS 0.09; 0.63 uA together.

Attempts, each with that command and with `signoff sim signoff/malgap.toml stability --corner ff_cold
--at cload=2p --at iload=0 --samples 0` (pm_local, 56.8 deg before) and `signoff sim signoff/malgap.toml
load_step --corner ss_hot --at cload=2p --samples 0` (34.8 and 35.1 mV before); supply currents from the
loadreg deck at each corner without mismatch:
1. Ratio 5 from four PZ units, replica 8u/1u, mirror 1u/1.5u: 59.5 uA of supply at ff_hot, too close
   to 60 uA. Not simulated further.
2. Ratio 6.67 from three PZ units, replica 7.5u/1u (servo gain 2.5), mirror 1u/1.5u, fixed part 10
   units: floor 5.75 uA at mean less 3 sigma (sigma 0.37), load step 32.2 and 32.5 mV, but pm_local
   50.2 deg. With the mirror at 1u/1u: 48.7 deg. Not kept: the servo's gain, not its poles alone, sets
   the local margin.
3. Ratio 6.67, three PZ units, replica 6u/1u (gain 2), mirror 1u/1u, fixed part 8 units: pm_local
   59.5 deg, but MS's level is unchanged, floor 5.20 uA (sigma 0.62) and load step 34.9 and 35.0 mV.
4. As 3 with the fixed part at 10 units and the mirror at 1u/1.5u: floor 6.66 uA (sigma 0.43), load
   step 33.3 and 33.5 mV, -35.5 and 35.8 mV at the worst of 20 samples, pm_local 56.8 deg. The longer
   mirror matches better but, with less channel-length modulation, copies less into MBS, so MS sat
   0.3 uA lower and the load step kept 0.2 mV of margin.
5. As 4 with 11 units in the fixed part: load step 32.3 and 32.4 mV, floor 6.99 uA, pm_local 54.6 deg.
6. As 3 with the fixed part at 10 units and the mirror at 2u/1u: floor 6.94 uA, pm_local 55.0 deg; the
   wider mirror runs nearer weak inversion and its share of sigma fell only from 0.29 to 0.27 uA.
7. As 3 with the fixed part at 10 units (mirror 1u/1u): floor 6.76 uA at mean less 3 sigma (mean 8.22,
   sigma 0.49; 13.49 uA at no load), load step 32.4 and 32.5 mV, -35.1 and 35.3 mV at the worst of 20
   samples, pm_local 56.1 deg. Kept.

Fix: attempt 7. The ratio of 6.67 puts 1.5 times the current in M and SG (1.2 and 3.1 uA at ss_hot),
the replica is 1.5 times wider, and SG's diode 2.4u/0.5u; the servo's gain stays 2. Ten PZ units in the
fixed part raise MS to 14.8 and 8.2 uA at ss_hot. The servo's share of MS's sigma at 20 uA fell from
0.63 to 0.51 uA by the same gate-source method, mostly in the mirror (0.29 uA each) and XMSD (0.21).
The cost is 3.7 uA of supply at tt and 4.1 uA at ff_hot (47.1 and 58.0 uA, loadreg deck at each corner).

Checked on the kept circuit with `signoff sim signoff/malgap.toml stability load_step loadreg -j 2` (each
row's corners, loads and samples; core and amplifier extracted, the output stage schematic): pm_local at
least 56.1 deg (ff_cold, 2 pF, no load) and pm_main at least 69.7 deg over the five corners, 2, 6 and
20 pF, 0 and 20 uA; the load step at most 32.5 mV at 2 and 20 pF (ss_hot, 2 pF); MS at least 8.18 uA at
20 uA and 14.81 uA at no load without mismatch. In the same run 6 of the 20 loop-gain samples at ss_hot,
20 pF, 20 uA found no operating point (VREF near -0.24 V after gmin stepping, the zero-current state);
the other 14 gave 73.6 to 74.5 deg local and 76.9 to 77.2 deg main.
