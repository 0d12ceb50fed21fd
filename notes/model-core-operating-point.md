# The model's core run lost its operating point at 150 C and after a second sweep

The model's first core run (the core with its loop closed by an ideal source, benches/model/core.sp)
swept temperature, then altered an offset source to 1 mV and swept again for the noise gain, then ran an
operating point at the run's temperature for the noise. Two things went wrong:

- At tt the second sweep fell into a false state near 0.65 V from -35 to 20 C and came back at 25 C:
  its noise gain read -550 to -690 there instead of -12.6.
- At ff_hot the operating point at 150 C never converged: gmin and source stepping failed with singular
  matrices at the npn's inner nodes, even from nodesets of every node of the converged sweep point at
  150 C. The sweep itself, continued from -40 C, held the working state at every temperature.

Cause: the ideal loop has a false solution, and a plain operating point of it is an unguided search; the
sweep's continuation from a cold start is what keeps it on the working branch.

Fix: the ideal loop is used only in a sweep from -40 C (VBE1 and delta-VBE over temperature, and the
mismatch draws' VREF by a sweep ending at the run's temperature). The noise gain and the core's own noise
come from a second deck, benches/model/core_open.sp, with VREF held by a source at the sweep's VREF for
the run's temperature: there the operating point converges at once at every corner, the noise gain is
the inverse of the feedback factor (VA - VB per volt of VREF; -12.53 at ff_hot, -12.52 at tt, where the
ideal loop's offset step had given -12.56), and the deck checks that VA - VB stays within 1 mV. Every
point of every run is checked against the working range, and a point outside it fails the run.
