# The small-signal runs found no operating point after the detector got its latch

With the starved-stage detector's hysteresis, the psrr runs at tt (benches/psrr.sp through
malgap/settled.py) failed in one to two of their four load cases with "Transient op failed, timestep
too small": the operating point, started from the power-up's nodesets, is found by gmin stepping, and
that stepping, then source stepping and ngspice's own transient fallback, all ended in NaN.

Cause: the hysteresis makes the detector a latch (DET, STARVEDB, XMHYSON). gmin stepping pulls every
node towards VSS; STARVEDB low turns XMHYSON and XMPARKON on, STARVED high pulls VG to VSS, and the
stepping path meets the latch's fold. Cut tests on the extracted netlist: with XMHYSON's gate on VDD
the run converged; with XMPULLVG on DET (the latch's own node) it converged in the four psrr cases of
one layout and failed in one case of the next.

Attempts:
- XMINV1P strong (4u/1u), so STARVEDB reaches VDD first: 1 of 4 psrr cases still failed;
- XMINV2P weak (1u/4u), so STARVED settles at VSS first: 1 of 4 failed;
- a retry with a gmin of 1e-10 S: it found the point in one layout, not in the next;
- XMPULLVG on DET: converged, but VREF overshot to 1.35 V on the 1 ms ramp (notes/detector-chatter-slow-ramp.md).

Fix: malgap/settled.py retries a failed small-signal run once with ngspice's transient operating point
(`optran 1 1 1 20n 60u 10u`, the supply ramped over 10 us as in the power-up), and notes the retry on
stderr. The retried psrr case at tt, 2 pF, no load gave VREF 1.2006 V and 61.0 dB, against 68.6 dB in
the three cases that needed no retry. The retried point differs from the others by 15 uV in VREF and
by tens of mV on nodes that only leakage defines (the extracted rppd bodies, the start-up's drain),
which the transient leaves where they were; that is the likely cause of the 7.6 dB. The circuit keeps
XMINV2P weak; a strong XMINV1P was dropped again, since it raised the trip level on DET and the
detector then missed the start-up on the 10 us ramp (notes/wake-ramp-detector-release.md).
