# Longer time steps stalled the simulator in the supply ramp

To bring CI within two cores, the runs that only wait for a final value were given a larger step bound
(vref, iq, loadreg, pd, the small-signal power-up, the temperature sweep's power-ups) and the timed runs a
smaller one than before (wake_pd, wake_ramp, dip, dips, pd_pulse, load_step, supply_step). In the full run
of the tree at 62375a3 with 200 ns and 100 ns bounds, 50 of the 589 runs stopped with 'timestep too small'
between 3.3 and 4.8 us, while the supply ramp passed 1.1 to 1.6 V: on node PD at ff_hot (the PD buffer's
pull-down chain) and on the bias's npn XQ1 elsewhere. These are the stalls that the 10 ms ramp and the
short PD pulse show (M7): the longer step only reached them more often.

Fix: every such run now takes at most 50 ns (the dips, the dip and the PD pulse keep their old 10 and
20 ns, because their peaks moved by up to 15 mV with 100 ns), and the pull-down chain and the bias were
mended in their blocks (notes/pd-pulldown-chain-stall.md). A scratch rerun of two of the stalled runs
(wake_pd at ff_hot, sample 2; pd_pulse at ff_hot) with the mended PD buffer finished at both 50 and
100 ns.
