# VREF over temperature by temperature steps from a settled state

The tc bench powered the macro up at each of twelve temperatures, 40 us each. Most of a power-up's
time steps go into the start-up itself: at tt, 27 C, 100 ns bound, 526 of its 1081 points fall between
7 and 9 us of the ramp, where the detector trips and releases once and the loop captures, and only ten
a microsecond after 10 us.

A DC sweep of temperature from the power-up's point was tried before and found another solution under
mismatch (notes/temperature-sweep-other-solution.md). Newton, started from a neighbour's point, may settle
on any solution of the DC equations; a transient from a settled state can only follow the circuit.

So the bench (malgap/temperature.py) now powers the macro up once, at 27 C, and reaches each next
temperature by a 30 us transient that starts from the last temperature's settled state, the way the part
follows a slow change of temperature: 20, 0, -20 and -40 C downwards, 40 to 150 C upwards. The state is
the last run's node voltages, held at t = 0 by .ic lines, with the supply at its full level. Power-ups at
-40 and 150 C must agree with the chain within 50 uV, and no point may lie more than 1 mV off the line
through its two neighbours, or every temperature is powered up as before. A limit on the jump between
neighbours would not do: at 20 C steps a sample with a steep curve moves by up to 1.86 mV between two of
them, while no point of the 25 runs below lies more than 0.19 mV off its neighbours' line. The last 10 us
of every step must be flat within 10 uV.

Two things did not work on the way, both in `ngspice` runs of one step (27 to 40 C, then 40 to 60 C and
60 to 80 C) at tt:
- With every node of the state held, including the kit devices' inner nodes, direct Newton failed in 5 of
  12 steps and each of those fell back to gmin stepping, 6 to 7 s a step. With `itl1=1000` it still
  failed. Held nodes are now only the bench's and the blocks' own nodes more than 50 mV from either rail
  (75 of 722); gmin stepping still runs in most steps, but the step takes about 2 s.
- With `uic` and every node given, no operating point is solved, but VREF jumped by 43 mV within the
  first nanosecond: wrnodev writes the circuit's nodes, not the nodes inside the transistor models, and
  those start from zero.

Result, `signoff sim signoff/malgap.toml tc` at the five corners with `--samples 0`, old bench on
eb5837d and new bench on the same circuit, on a loaded machine: 64 s against 47 s a run; tc_ppm
8.160/8.165 (tt), 19.729/19.699 (ss), 15.062/15.062 (ff); the chain within 0.2 to 6.3 uV of the anchors.
tests/cases/shortened_runs_2.csv holds every figure of both, with the 20 mismatch samples of tc_mismatch
at tt: the chain stays within 5.6 to 9.6 uV of the anchors in each sample, and tc_ppm moves by at most
0.05 ppm/C (tc_mismatch 57.799 against 57.797 ppm/C).
