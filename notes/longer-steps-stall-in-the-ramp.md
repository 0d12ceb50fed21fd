# Longer time steps stalled the simulator in the supply ramp

To bring CI within two cores, the runs that wait for a final value or a slow wake-up were given a larger
step bound. In the full run of the tree at 62375a3 (the circuit of 6a216f2) with 200 ns and 100 ns
bounds, 50 of the 416 runs stopped with 'timestep too small' between 3.3 and 4.8 us, while the supply
ramp passed 1.1 to 1.6 V; with 50 ns bounds, 30 still did. ngspice named node PD or the bias's npn XQ1.
The cause is the PD buffer's pull-down chain: its inner nodes have no DC path below threshold, and the
kit's quasi-static model charged them to 10 V before the channels turned on (notes/pd-pulldown-chain-stall.md).
The longer steps only met that stall more often than the old 10 and 20 ns steps did.

Fix: 100 fF on each inner node of the chain, in the PD buffer. Two of the stalled runs (wake_pd at ff_hot,
sample 2, and pd_pulse at ff_hot) were run again from their own decks with the mended buffer and finished
at 50 and 100 ns. The bounds now: 50 ns for vref, iq, loadreg, pd, pd_open, the small-signal power-up,
stress, wake_pd, wake_ramp, load_step and supply_step; 100 ns for the tc bench's power-ups; 20 ns for the
PD pulse (was 10 ns). The dip keeps 10 ns and the dips 20 ns: with 20 ns the dip's overshoot peak moved by
up to 13 mV on the old circuit.

The comparison that tests/test_shortening.py holds, written by malgap/shortening.py:
- tests/cases/shortened_runs.csv: every figure of every run of the shortened benches except tc and
  model. Old: `signoff run signoff/malgap.toml` on a clone of 6a216f2 with the old benches. New: the
  same on the tree of 62375a3 (the same circuit, the amplifier's STARVED brought out as a port) with
  50 ns bounds, and `signoff sim` of pd_pulse at 20 ns and of stability with ten points a decade on that
  tree. 2305 figures within their tolerances; 20 runs stalled in the ramp on the old PD buffer (listed
  with their error). The dips and the 1 ms ramp, whose decks did not change, moved their peaks in the
  starved window by up to 8 mV between those two runs: the STARVED pin's extracted wiring alone
  moves them, and they are not in the table.
- tests/cases/shortened_tc.csv: tc and model at the five corners with the old 20 ns and the new 100 ns
  power-ups, both on the tree with the mended PD buffer (on the older one the 100 ns power-ups stalled):
  every figure equal to its printed digits.
