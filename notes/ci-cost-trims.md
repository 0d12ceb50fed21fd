# CI time spent on waiting and on runs that repeat

CI took 242 CPU-minutes on the tree of eb5837d against the 150 that a 2-core machine allows. Where the
runs' time goes, read from a run's time points: a power-up's start-up and each event (a dip, a PD pulse,
a step) take most of the points, but at a step bound of 10 to 20 ns the flat stretches between events
still need two to three Newton iterations a point. In one pd_pulse run at tt, about 4,700 of its 6,682 points
lay on flat stretches.

What changed, each on the same circuit:
- The temperature sweep: one power-up and temperature steps from the settled state
  (notes/temperature-chain.md).
- dips: the step bound is a fiftieth of the edge, 20 ns on 1 us edges as before and 200 ns on 10 us edges,
  where the 20 ns bound cost about seven times the time for the same peaks. dips_lowest reads the 2 and
  20 pF runs instead of a third run at 2 pF.
- dip_settle and pd_pulse_settle read the load variants that other rows of their benches already run
  (2 pF; 2 and 20 pF), instead of a base run of their own.
- The detector's slow supply ramp steps at 1 us instead of 200 ns: 2 mV of supply a step at 2 mV/us,
  and its trip and release currents moved by less than 0.02% of the first stage's current.
- The model's mismatch runs of the core sweep temperature from -40 C to the corner's temperature in
  steps of at most 15 C instead of 5 C; the sweep only carries the solution there.
- Runs end sooner after their last event, each keeping at least 10 us of flat final window after its
  slowest settling at the five corners: dip and pd_pulse at 80 us (were 110), wake_pd at 70 (90), vref at
  50 (70), iq at 70 (120). load_step and supply_step step at 40 and 80 us (were 60 and 100) and end at
  120 us (150).
- loadreg, pd, pd_open, pd_open_high and pd_release, which read only levels and currents at the end of
  their runs, step at 100 ns instead of 50 ns. vref and iq stay at 50 ns: at 100 ns they took no less.

tests/cases/shortened_runs_2.csv holds every figure of the old and new benches, made by
`python3 -m malgap.shortening` from `signoff sim` runs of each at the five corners, with tc_mismatch's
20 samples at tt, vref's and loadreg's first 10 samples at ss_hot and the detector's 20 samples at each
corner: 2,390 figures, each within the tolerance of its unit. The old benches ran on a worktree of eb5837d, the new
ones on the same circuit.

After the clean-clone run of 170db3a (153 CPU-minutes), runs trimmed again the same way: pd_pulse_100ns at
80 us (was 110), wake_ramp at 60 us (70), the gate stress run at 80 us with its awake instant at 75 us (120
and 110); and the model's temperature steps without the anchors' power-ups, which the tc bench keeps at the
same corner (a chain on another solution would show in the model as a gap). Each at the five corners
against that run's own folders: tests/cases/shortened_runs_3.csv, 199 figures, each within its tolerance.
wake_pd was cut to 60 us as well and went back to 70 us: in the clean-clone run of 17b99e4 the planted
fault that makes the bias ten times slower to start no longer failed wakeup_pd with a figure, since two
of its runs at ss_hot had not settled 10 us before their end and gave none.

Not changed, with the reason:
- The small-signal benches: their operating point now comes from a transient operating point for each
  analysis (notes/small-signal-transient-op.md), which costs about as much as the old fallback did.
- The 10 ms ramp: at the hot corners most of its time goes into an oscillation of the VG clamp near a
  1 V supply (notes/brownout-clamp-limit-cycle.md), a circuit matter.
