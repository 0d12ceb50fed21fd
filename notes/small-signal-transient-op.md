# The small-signal operating point came from ngspice's last fallback

The psrr, noise and stability benches found their operating point from the power-up's node voltages as
nodesets (notes/small-signal-rail-nodesets.md). Their logs showed that at tt, in every run, direct Newton,
dynamic and true gmin stepping and source stepping all failed for each `op`, `ac` and `noise`, and ngspice
fell back to its transient operating point: 10 us with the sources stepped on, from whatever the failed
stepping had left. The figures at tt came from that point, not from the power-up's. It was often near it,
but not always: in the run of eb5837d at tt the stability runs' VREF was 1.19145 V at 20 pF with no load
and 1.19844 V at 2 pF with no load, and the noise run's 1.19145 V, against 1.20055 V after the power-up. At
ss_hot, 20 pF, 20 uA two of twenty mismatch samples gave no figure: sample 4 ran at its own VREF, 1.17927
V, with a loop gain of 7e-7 at 0.1 Hz, so another node lay elsewhere (the pending list took it for the
detector's latched state); sample 14 at -0.355 V, the zero-current state. So did psrr and stability runs at
four crossings (doc/review.md, Crossings). At tt each analysis cost 9 to 10 s, mostly in the failed
stepping.

Cause: at tt direct Newton cannot converge on this macro, from any start. The kit's npn13G2 (VBIC) at
zero or reverse bias flips between two iterates from its junction initialisation: a deck of one npn13G2 with its
collector at 0.617 V and base, emitter and substrate at 0 V (a balance unit of the core, VA at tt) stops
with "Too many iterations without convergence", the source's current alternating between 1.76e-9 and
-5.27e-8 A; with self-heating on it goes to NaN instead. Neither abstol 1e-12 or 1e-13, reltol 1e-3,
gmin 1e-10 or 0, itl1 1000, bypass off, rshunt 1e9 nor KLU changes that, and one with all four terminals
at 0 V (a dummy) does the same. The same device converges forward biased, and with its intrinsic
collector resistance rci set to 0 in a copy of the model card, so the quasi-saturation part of the model
is what oscillates. The core holds 26 dummies and 86 balance units; its extracted netlist alone, and its
schematic, with VREF, VA and VB held by sources, fail the same way. Nodesets cannot mend it: with every one
of the 720 circuit nodes set from the power-up at 17 digits (less the three tied to a source, whose branch
currents the nodesets' 1e10 S otherwise drown in rounding), Newton never leaves the nodeset phase, even
with itl1 2000, or vntol 1e-3, reltol 1e-2 and abstol 1e-9; the 1769 nodes inside the PSP and VBIC
devices take no nodeset at all ("Nodeset on non-existent node"). Gmin stepping converges a lone device,
but it starts from zero, and on the macro at tt it fails, from full-precision nodesets too. It depends on
the corner: the one-device deck converges at -40 C and flips at 27, 100 and 150 C with the typical HBT
model, and in the run of eb5837d direct Newton from the nodesets converged at ss_cold, ss_hot and ff_cold,
dynamic gmin stepping at ff_hot, true gmin stepping for the mismatch samples at ss_hot, and nothing at tt.
So the same bench reached its point by four different routes, one of them the fallback's.

Fix (malgap/settled.py): the operating point of every small-signal analysis is ngspice's transient
operating point and nothing else (`optran 0 0 0 100n 50u 0`: no direct Newton, gmin or source stepping,
50 us from zero with every source at its DC value, steps of at most 100 ns), and each one is checked
against a separate power-up run of the same circuit, its supply ramped over 10 us: the power-up must end
with VREF in the corner's settled band, flat within 10 uV over its last 10 us, and STARVED below 0.1 V;
each analysis's own operating point (kept by `option keepopinfo` and written as op_NAME.dat) must hold
VREF within 20 uV of the power-up's last VREF, with STARVED below 0.1 V. A point that fails stops the
run with an error and no figure; there is no retry. The two start-ups, a ramp and a step, reach the same
state: at tt, 2 pF, no load the power-up ends at 1.2005525 V and each of the four ac runs' points at
1.2005524 V; at ss_hot, 20 pF, 20 uA at 1.2080758 and 1.2080760 V.

The power-up is 50 us at a 200 ns step bound (was 60 us at 50 ns): at ss_hot with 20 pF and 20 uA its
VREF was still 34 uV from its end 30 us in and within 2.6 uV at 35 us, so 40 us failed the flat window
there and 50 us leaves 15 us of flat end. The transient operating point at a 500 ns or 1 us step bound
stopped at ff_cold, 2 pF, no load (NaN, then timestep too small); at 100 and 200 ns it reached
1.1958539 V, the power-up's 1.1958539 V. ngspice's own supply ramp for the transient operating point
(the sixth optran argument) stopped with timestep too small at tt, and a PWL supply does not help, since
the transient operating point holds every source at its value at time zero.

Over the 75 new runs below, the power-up's VREF came within 10 uV of its end by 33.6 us at the latest
(ss_hot, 20 pF, 20 uA, sample 20) and moved 2.8 uV at most over its last 10 us; the 235 operating points
lay within 1.3 uV of their power-up's VREF, with STARVED at most 0.14 uV.

Runs, old and new (core and amplifier extracted, other blocks schematic): `signoff sim signoff/malgap.toml
BENCH -j 1 --out build/scratch/old-BENCH` for psrr, noise and stability on a checkout of eb5837d, and the
same with new-BENCH on the tree of 021d9d3; every corner and load of the rows and the 20 mismatch samples.
`python3 -m malgap.settledruns OLD/spec NEW/spec` wrote tests/cases/settled_runs.csv, which
tests/test_settled_runs.py holds to: 0.5 deg for the margins, 2% for the crossover frequencies, 0.5 dB for
PSRR, 1% for the integrated noise and 1 percentage point for each block's share of the noise at 10 kHz,
wherever the old point's VREF lay within 1 mV of the new one.

- pm_main_mismatch and pm_local_mismatch at ss_hot, 20 pF, 20 uA: all 20 samples give a figure, 76.91 to
  77.34 deg and 71.79 to 74.24 deg (sample 4: 77.34 and 73.79 deg at VREF 1.17927 V, STARVED 84 nV;
  sample 14: 77.05 and 73.93 deg at 1.19017 V).
- psrr at tt, 20 pF, no load: 68.52 dB, where the old point, 9.1 mV low, gave 73.90 dB. The other 19 runs
  moved by 0.16 dB at most; the row's worst is 61.98 dB at ss_hot, 20 pF, 20 uA (62.06 before).
- stability: pm_main moved by 0.45 deg at most (ss_cold, 6 pF, no load, 72.40 against 71.95 deg), pm_local
  by 0.09 deg, f_main by 1.6%, f_local by 0.08%, the two runs at tt whose old point was 2.1 and 9.1 mV low
  included. Worst: pm_main 69.79 deg at ff_cold, 20 pF, 20 uA (69.66), pm_local 56.83 deg at ff_cold, 2 pF,
  no load (56.84).
- noise: the totals moved by 0.33% at most (noise at tt 301.0 against 302.0 uVrms, the old point 9.1 mV
  low); the amplifier's and the core's shares at 10 kHz by up to 0.61 percentage points (ss_hot, core 9.90
  against 10.51%), where the old point came from direct Newton with VREF 3.3 uV higher.
- The crossings that gave no figure (doc/review.md, Crossings), run with `--samples 0`, now give one:
  ff, 2.7 V, 150 C, 20 pF, 20 uA: 75.27 / 71.58 deg, 64.55 dB; ss, 2.7 V, 27 C, 20 pF, no load: 74.73 /
  73.27 deg, 65.16 dB; ff, 2.7 V, 27 C, 20 uA: 68.25 dB at 2 pF and 68.24 dB at 20 pF; ss with the fast
  passives, 3.6 V, 150 C, 2 pF, 20 uA: 67.26 dB (a scratch configuration adding that corner).

How far a figure depends on the point beyond VREF, at tt, 2 pF, no load (small_signal.sp of a stability
run by hand): a 500 ns step bound gave 73.59 deg and 90.78 kHz for the main loop, 100 ns 73.74 deg and
90.16 kHz, and 100 ns over 300 us instead of 50 us the same 73.74 deg and 90.16 kHz, though the PD
buffer's pull-down chain fell from 10 mV to 0 and the amplifier's park node from 0.272 to 0.207 V, nodes
that only leakage sets and that are still moving after 50 us. The figures are reproducible to about
0.2 deg, then, and do not depend on those nodes.

Cost, one ngspice thread a run, on a machine shared with three other workers (load average 10 to 12):
stability at tt, 2 pF, no load, `signoff sim signoff/malgap.toml stability --corner tt --at cload=2p --at
iload=0 --samples 0 -j 1`, took 38.7 s (34.2 s user) against 96.5 s (82.3 s user) for eb5837d run just
after it; 22 s on a lighter load with a 500 ns step bound. The power-up is about 5 s of it and each of the
four transient operating points 4 to 5 s. The whole benches, from the runs' file times: stability 1178 s
against 1268 s (50 runs), psrr 209 s against 507 s (20 runs; the old run shared the machine with more
load), noise 111 s against 93 s (5 runs). At tt the old runs spent their time in the failed stepping; at
ss_cold, ss_hot and ff_cold, where old direct Newton converged, the old runs took 6 to 9 s and the new 20
to 30 s, so the bench as a whole costs about what it did. Not reached: the aim of 15 s a run at tt.

Later, to cut the cost: the transient operating point now starts from the power-up's end. The power-up
writes its node voltages (wrnodev), and the small-signal deck holds the bench's and the blocks' own nodes
more than 50 mV from either rail at those voltages at t = 0 (.ic lines, the same selection as the
temperature steps of malgap.temperature); the transient operating point then runs 30 us instead of 50.
At tt, 2 pF, no load one analysis took 2.3 s against 4.1 s from zero (`ngspice` on the run's own deck with
one `ac`), and the stability run 17 s against 38.7 s (`signoff sim ... stability --corner tt --at cload=2p
--at iload=0`); over the whole bench at a load average of about 7, 15 s a run against 47 s.

Comparison, every corner and load of psrr, stability and noise and the 20 samples at ss_hot, 20 pF,
20 uA, start from zero (the runs above, on 021d9d3) against start from the power-up's end (this tree,
same circuit): tests/cases/settled_seeded_runs.csv, written by `python3 -m malgap.settledruns --what ...`.
Every operating point's VREF lies within 5.5 uV of the other's, and 259 of 265 figures within their
tolerance. Six are not, all at ss_hot: sample 4's pm_main 76.20 against 77.34 deg and f_main 62.2 against
56.1 kHz, f_main at 6 pF, 20 uA 56.0 against 57.4 kHz, and the noise run's total (343.8 against
347.5 uVrms) and the amplifier's and the core's shares (91.2/8.5 against 89.9/9.9%). There the two starts
reach two states with the same VREF: a rerun of sample 4 holds each over 150 and 200 us of transient
operating point (pm_main 76.197 and 77.338 deg both times). What differs beyond 0.1 mV among the blocks'
own nodes is set by leakage alone: the PD buffer's pull-down chain (0.37 against 0.12 V at its middle)
and its LOWER node (2.27 against 2.08 V), the amplifier's PARK (29 against 35 mV), the start-up's drain
and the core's substrate nets (up to 12 mV). Which of them moves the main loop's crossover was not found.
The state that the power-up reaches is the one a part reaches when its supply ramps, so it is kept;
tests/test_settled_runs.py lists the six figures.
