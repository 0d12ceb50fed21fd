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
