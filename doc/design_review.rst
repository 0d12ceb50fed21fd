Design review
=============

The plan was reviewed twice before circuit work, by reading and hand calculation only. Each finding
below names the case that breaks the plan, how serious it is, what was changed, and the bench or test
that now covers it. The results of those runs are kept in review.md.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - MF's well tied to VDD: body effect puts VG at or below VSS at tt and ss_cold, the amplifier
       saturates and VREF, load regulation and PSRR fail.
     - serious
     - MF sits in its own n-well tied to VREF.
     - vref bench prints VG and MF's source-drain voltage at every corner; row vg_headroom (VG at
       least 0.15 V).
   * - R2
     - Local loop at 20 pF with the capacitor from X to VSS: 23 to 29 deg of phase margin.
     - serious
     - Cc with a nulling resistor from X to VREF, MS not degenerated, MS floor of 5 uA, main loop
       crossover near 90 kHz.
     - stability bench (loop breaking at VG and at MS's gate) prints both margins and both
       crossovers; rows pm_main and pm_local at 2, 6 and 20 pF, 0 and 20 uA.
   * - R3
     - Output source without margin at ss_cold and 20 uA: MS cuts off and VREF drops.
     - serious
     - MB fed from a current flat over temperature, 44 uA at tt, at least 38 uA at every corner.
     - loadreg bench prints MS's current at 20 uA; row shunt_floor at every corner.
   * - R4
     - VREF runs towards VDD when the amplifier winds up (wake, dip, ramp) while the wake rows time
       only the entry into the 1% band.
     - serious
     - VG held at VSS in sleep, N1 parked at VDD, and a clamp that lifts the amplifier's second-stage
       gate when MF nears cut-off, so the Miller capacitor keeps its charge.
     - peak_v of the wake_pd, wake_ramp and dip benches; rows wake_pd_peak, wake_ramp_peak and
       dip_peak (at most 1.30 V).
   * - R5
     - Start-up re-arms slowly after a short PD pulse or a brown-out.
     - serious
     - The start-up's sense node is preset to VDD in sleep and coupled to VDD by a cmim.
     - pd_pulse (0.5 us) and dip (3.3 to 1.2 to 3.3 V) benches; rows pd_pulse_settle and dip_settle.
   * - R6
     - The settling figure passes a circuit that never starts (a flat 0 V trace).
     - serious
     - The final value comes from the last 10 us of a run of 60 us or more and must lie within 1.164
       to 1.236 V and be flat.
     - tests/test_measure.py: flat 0 V trace, late step, short run, trace already in band.
   * - R7
     - A floating PD draws crowbar current and leaves VREF undefined.
     - serious
     - Schmitt input with an always-on pull-down of about 50 nA.
     - pd_open bench; rows pd_open_vref and pd_open_iq.
   * - R8
     - Gate oxide above the kit's 3.3 V rating at 3.6 V.
     - serious
     - Power-down by shunt devices, long gates on rail-to-rail nodes; the PD input's exposure is a
       stated deviation.
     - stress bench prints the largest VGS and VGD, awake and asleep, at 3.6 V (stretch rows
       gate_stress_awake and gate_stress_sleep).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A PD keeper gated by PDBI holds only a PD that is already low: PD driven high and then left
       floating, or lifted by coupling on a fast ramp, keeps the macro asleep.
     - serious
     - No gated keeper: the pull-down is always on (ten series long-channel NMOS with their gates at
       VDD).
     - pd_release (PD driven high, then released) and pd_open_high (open PD charged high at a 2 us
       ramp); rows pd_release_vref and pd_open_high_vref.
   * - S2
     - Mismatch in MB's current at ss_hot and 20 uA uses up the shunt's 5 uA floor, and no row has
       mismatch away from tt.
     - serious
     - MB raised from 21 to 22 units of the flat reference.
     - rows shunt_floor_mismatch (mean less 3 sigma), load_regulation_mismatch, pm_main_mismatch and
       pm_local_mismatch, 20 samples at ss_hot, 20 pF, 20 uA.

Plan for the low-supply window
------------------------------

Between a supply of about 1.43 V, where the bias, MB and the follower already run, and about 1.68 V at
ss_cold, where the first stage's tail leaves triode, the second stage runs open and VREF is pinned about
45 mV below VDD (1.62 V on the 1 ms ramp at ss_cold). We keep VG low until the first stage carries its
current, rather than holding the whole macro asleep with a supply monitor, so the wake-up from the 10 us
ramp is not delayed by a release voltage.

- A starved-stage detector in the amplifier compares a copy of the first stage's mirror current with a
  replica of the tail. XMDETN (a quarter of the mirror diode, gate N0) sinks from node STARVED, XMDETP
  (from the flat PZ, like the tail) sources into it. STARVED rises when N0's current falls below about
  70% of its nominal 1.25 uA.
- While STARVED is high, XMPULLVG holds OUT (VG) at VSS, so VREF sits at Vsg(MF) at I_F, 0.9 to 1.0 V,
  and XMPARK ties N1 to N0, so N1 waits near its regulated level instead of being wound up by the VG
  clamp. At release the Miller capacitor holds its regulated charge and OUT comes up at the loop's pace.
- The detector also trips when VB is well above VA (VREF too high), since the pair then steers the
  tail away from N0. It then pulls VG down, which is the loop's own direction.
- Budget: 0.3 uA more supply current (XMDETP, 1u/9u from PZ). Release: N0's current above 70% of
  nominal, reached at a supply of 1.65 to 1.7 V at ss_cold; the 10 us ramp passes 1.7 V at 6.3 us at
  2.7 V. Trip margin in regulation: 30% of the first stage's current, against mismatch of the 6u/24u
  copy and the 1u/9u replica of a few percent.

The same change moves the input pair's sleep shunt: TAIL and N1 are parked at VSS in sleep instead of
VDD, so the pair is off in sleep and the wake-up's first edge cannot drag VA and VB below ground
through 640 um2 of gate. (The tail's shunt was dropped later, see L1 below.)

Third review
------------

The plan above was reviewed by reading before it was built. The reviewer found no serious fault and
cleared it to be built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - STARVED has no hysteresis: a supply that falls slowly through the trip level, or rests there with
       ripple, leaves it at an intermediate voltage, where XMPULLVG forms an uncompensated second path
       from VA and VB to VG.
     - minor
     - Not built: the trip lies below 1.8 V, outside the specification's supply range, and the 1 ms
       ramp and the dips rest near it without ringing. A Schmitt stage on STARVED is left for the next
       revision.
     - dips bench (5 us at 1.6 and 1.4 V), slow_ramp; no slow-fall bench yet.
   * - F2
     - The release budget was stated from the wrong figures: release near 1.75 V at ss_cold, the 10 us
       ramp's bias starting near 2.0 V at ss, 27 C.
     - minor
     - Budget restated from the runs; the leg switches, which held the pair in triode past release,
       were removed.
     - wakeup_ramp_ss_27c, slow_ramp_peak.
   * - F3
     - Netlist slips in the prototype: XMDETN's junction sizes, no wire load and no sleep state on
       STARVED, stale comments.
     - minor
     - Fixed before the change landed: XMSLEEPSTARVED, sizes and comments.
     - LVS of the drawn amplifier.
   * - F4
     - Gate stress: STARVED reaches VDD during every wake-up, so XMPULLVG and XMPARK see 3.6 V, and the
       stress bench samples only settled instants.
     - minor
     - Stated with the other devices above 3.3 V; the stress bench is unchanged.
     - stretch rows gate_stress_awake and gate_stress_sleep.

Review of the landed circuit
----------------------------

The waveforms of the CI run were read between the instants that the rows time, and the corners'
crossings were run. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - VREF below ground after every PD release (-0.42 V at tt, 2 pF), VB to -1.5 V: the pair, strongly
       inverted in sleep with its tail at VDD, dragged VA and VB down at release.
     - serious
     - N1 parked at VSS in sleep, no shunt on the tail (it follows the gates down through the pair),
       the leg switches removed.
     - rows wake_pd_lowest_*, pd_pulse_lowest_*, dip_lowest_* (at least -0.1 V), wake_pd_lowest_mismatch.
   * - L2
     - VREF pinned near VDD while the supply crosses 1.4 to 1.7 V (1.62 V on the 1 ms ramp at ss_cold).
     - serious
     - Starved-stage detector (plan above); later the leg switches, which kept the pair in triode past
       the detector's release, were removed.
     - slow_ramp_peak; dips_peak (still missed after a dip to 1.4 V, a separate cause, on the pending list).
   * - L3
     - VREF rising by 4 mV from 130 to 150 C: Q2's collector-substrate leakage, eight times Q1's.
     - serious
     - 86 leakage-balance units on VA; R3 and the string retuned to centre the curve.
     - tc, tc_to_125, tc_mismatch.
   * - L4
     - Wake-up from the 10 us ramp at ss, 27 C, 20 pF: 20.5 us.
     - serious
     - The detector parks N1 on N0, so the VG clamp no longer winds N1 up during start-up. The aim of
       10 us is not reached: the bias starts near 2.0 V and the main loop then needs about 6 us.
     - wakeup_ramp_ss_27c, wakeup_ramp_mismatch.
   * - L5
     - No row for load and supply steps.
     - serious
     - load_step and supply_step benches with their own extractor; PB bypassed to VDD for the supply
       step. The load step's excursion misses its own 36 mV limit and is on the pending list.
     - load_step_*, supply_step_* rows; tests/test_recover.py.
   * - L6
     - The input pair's drains 75 mV above saturation at ff_hot.
     - minor
     - Mirror 24u/24u (W/L 1): 0.35 V of VSD at ff_hot.
     - pair_headroom (at least 0.30 V).
   * - L7
     - Supply current above 60 uA at the fast corners and VREF sigma 11 mV at ss_hot, without rows.
     - minor
     - Printed for the datasheet.
     - stretch rows iq_every_corner and vref_sigma_ss_hot.
   * - L8
     - Scratch files in the root; the noise's split not printed.
     - minor
     - Files removed; the noise bench prints each block's share at 10 kHz and the noise above 100 kHz.
     - noise bench; tests/test_noisesplit.py.


Review of the second landing
----------------------------

The second landing (the core and the amplifier drawn, the model and the datasheet) was reviewed by a
clean-clone CI run, by reading its netlists and the waveforms of its dips, by supply dips and ramps beyond
the benches at the five corners, and by reading the datasheet. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - After 5 us at a 1.4 V supply VREF peaked at 1.48 V (ss_hot) and 1.43 V (ff_hot), also with 10 us
       edges. In dropout the main loop wound VG up by 0.11 V and X collapsed to 0.055 V with MS off;
       the clamp, keyed to MF below 1 uA, did not trip, and MB's current came back before MS.
     - serious
     - Class AB source (plan below); the VG clamp also trips on MS below its floor, so X and VG stay
       near their regulated levels in dropout.
     - dips_peak, dips_peak_slow_edges, dip_peak.
   * - M2
     - A 0 to 20 uA load step in 100 ns moved VREF by 76 mV with 2 pF at ss_hot: X slews on I_F through
       the local capacitor while MS gives up its reserve.
     - serious
     - The servoed part of MB follows X inside the local loop, so the step's current comes from MB
       within the edge (plan below). Met without mismatch; under mismatch at ss_hot, 2 pF, some
       samples pass 36 mV (Q1 below, pending).
     - load_step_up_excursion, load_step_down_excursion at 2 and 20 pF.
   * - M3
     - Supply current 55.3 uA at tt and up to 64.3 uA at ff_hot: MB's fixed 44 uA, burnt by MS at no
       load.
     - serious
     - MB split into a fixed part for the core, the string and I_F, and a servoed part capped near
       40 uA.
     - iq_every_corner, now gating at 60 uA; mb_peak (printed).
   * - M4
     - The starved-stage detector has no hysteresis (F1 above) and chattered on the 1 ms ramp at the
       fast-passive crossing (1.3004 V) and on the 10 ms ramp at tt (1.314 V).
     - serious
     - Hysteresis in the detector (trip near 49%, release near 76% of the first stage's current), its
       release below the first stage's current by more than the detector's 3 sigma of mismatch. The
       1 ms ramp's chatter is gone; the 10 ms ramp still peaks above 1.30 V at ss_cold (pending).
     - detector rows in malgap_amp.toml; slow_ramp_peak, slow_ramp_10ms_peak; the crossings.
   * - M5
     - The four mismatch rows at ss_hot gave no figure: one sample settles at 1.2398 V, outside the
       specification's 1.164 to 1.236 V, which the extractors took as the only settled band.
     - serious
     - A settled point may lie within 6 sigma of its corner's mismatch around the corner's nominal
       VREF (1.132 to 1.284 V at ss_hot); the detector's hold near 0.95 V, a 1.30 V plateau and a dead
       circuit still fail at every corner. Two loop-gain samples now find their operating point in
       another solution of the DC equations and give no figure (pending).
     - pm_main_mismatch, pm_local_mismatch, wakeup_pd_mismatch, wakeup_ramp_mismatch;
       tests/test_settled_band.py.
   * - M6
     - On the 10 us ramp VREF waited near 0.9 V on the detector for 3 to 5 us after the ramp's top at
       the ss corners; wakeup_ramp was 19.1 us at ss_hot, 20 pF.
     - serious
     - N1 parks on a diode of its own, so the clamp's current no longer releases the detector early
       (notes/wake-ramp-detector-release.md). The aim of 17 us for every sample is not reached, and
       with the class AB source the ramp at ss, 27 C, 20 pF takes 21.5 us (pending).
     - wakeup_ramp, wakeup_ramp_mismatch, wakeup_ramp_ss_27c.
   * - M7
     - 10 ms ramps and PD pulses under 0.5 us stopped the simulator ('timestep too small'); longer
       steps met the same stall in every supply ramp.
     - serious
     - The PD buffer's pull-down chain had inner nodes with no DC path below threshold, which the
       kit's quasi-static model charged to 10 V: 100 fF on each (notes/pd-pulldown-chain-stall.md).
     - startup_slow_ramp_10ms, slow_ramp_10ms_peak, pd_pulse_100ns_settle,
       pd_pulse_100ns_lowest_vref.
   * - M8
     - CI took 238 CPU-minutes, more than a 2-core machine can run in CI's 120 minutes.
     - serious
     - Not reached: 217 CPU-minutes (pending, ci_cpu). Step bounds of 50 to 100 ns in the runs that only
       wait for a final value or a slow wake-up (a
       DC temperature sweep was tried and dropped, notes/temperature-sweep-other-solution.md); ten
       points a decade in the loop-gain runs; a virtual environment for Python.
     - tests/test_shortening.py (every figure of the old and new benches, with its tolerance); the
       CI run's CPU time.


Plan for the class AB output source
-----------------------------------

MB carried a fixed 44 uA, sized for 20 uA of load at ss_hot, which MS burnt at no load (55.3 uA at
tt, 64.3 uA at ff_hot). After a supply dip to 1.4 V, MB came back at full current while X sat at
0.055 V and VG was wound up by 0.11 V, and VREF overshot to 1.48 V. We split MB into a fixed part
and a part that follows the local loop, and key the VG clamp to MS instead of MF.

- Fixed part MB: 8 units of the flat PZ (16 uA at tt), enough for the core, the string and I_F at
  every corner.
- Servoed part MBS = 25 (I_CAP - I_MS/8.3). I_CAP is one PZ unit (2.03 uA) sunk by an NMOS diode M,
  from which a replica of MS (gate X, 1/8.3) steals. M is mirrored to a PMOS diode SG and 25 times
  into MBS, on the cascode's source YB. When X rises, MS sinks more and MBS sources less, so the
  step's current comes from X within the local loop. The servo's error reaches MS divided by 1 + 3,
  so its devices are short (PMOS L = 0.5 um) and SG's pole stays far above the local crossover.
- Bounds: MBS is at most 25 I_CAP = 51 uA (X at VSS) and nothing once MS carries 17 uA. It is at
  zero in sleep (PZ at VDD, M and SG shunted) and while STARVED (M to VSS).
- The VG clamp now trips at MS below 2.5 uA instead of MF below 1 uA. In dropout it lifts the
  amplifier's HOLD until MS carries 2.5 uA, so X stays near its regulated level and VG equals
  VREF - Vsg(MF at I_F). VG then cannot wind up. When the supply returns, the servo reads a bounded
  error and MS is already conducting.
- The servo is not parked while the clamp acts. At 20 uA of load the fixed part is below the load,
  so a servo parked by the clamp would hold VREF low for good. The clamp keeps X in regulation
  instead, and the cap bounds MB where X starts from VSS (PD release, ramps).
- The local loop is broken at X at every gate that X drives (MS, the servo's replica, the clamp's
  comparator), so the push-pull path lies inside the measured loop. The main loop is still broken at
  VG, the only net from the amplifier into the output stage.

.. list-table:: Budget (hand estimates, tt unless named)
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Estimate
     - Limit or aim
   * - Supply current: bias 4, amplifier 5.3, cascode and clamp 1.8, I_CAP and SG 2.3,
       MB 24 (MS 13.7 at no load)
     - 37 uA at tt, at most 45 uA at ff_hot
     - 60 uA at every corner, aim 40 at tt
   * - MB's peak: 16 + 51 uA with X at VSS, 59 uA with MS held at 2.5 uA
     - 67 uA
     - printed (mb_peak_ua)
   * - MS at no load and at 20 uA, ss_hot: (I_MB,fixed + 25 I_CAP - need - load) / 4
     - 12.3 and 7.3 uA
     - at least 5 uA at 20 uA
   * - MS at 20 uA under mismatch, ss_hot: sigma of 61 uA of mirrors (3%) divided by 4
     - 0.45 uA sigma, 5.9 uA at mean minus 3 sigma
     - at least 5 uA
   * - Main loop: the follower's gain is unchanged
     - crossover 80 to 150 kHz, margin above 65 deg at 2 and 20 pF
     - 50 deg
   * - Local loop: output transconductance gm_MS times 4 below SG's pole (10 MHz with 0.3 uA in SG,
       at no load) and M's (80 MHz)
     - crossover 2 to 5 MHz, margin above 55 deg at 2 and 20 pF
     - 50 deg
   * - Headroom at 2.7 V, -40 C: MBS (W/L 20 at 0.5 um) needs 0.15 V of VSD beside MB's 0.5 V;
       MBCAS at up to 60 uA loses about 60 mV of it
     - 0.3 V left on MB, 0.2 V on MBS
     - saturation
   * - Up-step from no load, 2 pF, ss_hot: MS 12.3 to 7.3 uA moves X by n VT ln(12.3/7.3) = 27 mV;
       X slews at I_F/Cc = 0.6 V/us, 45 ns of the 100 ns edge
     - 30 mV
     - 36 mV

Class AB source as built
------------------------

The build departed from the plan where a run showed the plan's case failing. Each departure is
listed below with its note in notes/.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The planned servo, 25 (I_CAP - I_MS/8.3) from one PZ unit, put SG's pole (0.3 uA in its diode)
       near the local crossover: pm_local 11 deg at tt, 2 pF, no load.
     - serious
     - Servo 10 (I_CAP - I_MS/5) from two PZ units, about 1 uA in SG at no load, MBS 16u/0.5u, and
       10 pF of cmim on VREF inside the macro (class-ab-local-margin.md).
     - pm_local and pm_main at 2, 6 and 20 pF, 0 and 20 uA.
   * - B2
     - The clamp keyed to MS trips at wake while VREF is below Vsg of MF, and winds N1 up: the 10 us
       ramp's wake-up at ss_cold, 20 pF, took 21.5 us.
     - serious
     - The MS trip is held off while STARVED is high (clamp-wake-windup.md).
     - wakeup_ramp, wakeup_ramp_ss_27c.
   * - B3
     - The clamp keyed to MS alone misses VG winding up while the starved-stage detector is undecided
       near 1.6 V: the dips peaked at 1.32 V at ss_cold.
     - serious
     - The MF trip is kept beside the MS trip, both on RELAY (dip-16-starved-chatter.md).
     - dips_peak, dips_peak_slow_edges.
   * - B4
     - With a servo of gain 1 the up-step still moved VREF by 46.8 mV at ss_hot, 2 pF.
     - serious
     - Servo gain 2 (B1's servo): MS moves from 13.8 to 7.2 uA and X by half as much
       (load-step-excursion.md).
     - load_step_up_excursion, load_step_down_excursion.
   * - B5
     - Nodesets on the clamp's nodes, at the rails, sent the loop gain's operating point to NaN at tt.
     - minor
     - Nodes within 50 mV of a rail get no nodeset (malgap/settled.py, with its test).
     - stability at every corner; tests/test_settled.py.

As built, in `signoff sim` runs at the five corners on the schematic: supply current 36.1 to 54.0 uA
(43.4 uA at tt), MS at 13.5 to 18.3 uA at no load and 6.9 to 12.4 uA at 20 uA (11.8 and 5.25 uA at
mean minus 3 sigma of 20 samples at ss_hot), pm_local at least
56.9 deg (ff_cold, 2 pF, no load), pm_main at least 69.7 deg, the load step's excursion at most
35.2 mV, the dips' peak at most 1.282 V with 1 and 10 us edges, the 10 us ramp's wake-up at most
19.0 us, and MB's peak up to 93 uA at PD release (ff_cold, 20 pF). The aim of 40 uA at tt is not
reached: the servo's two PZ units and SG's diode cost about 5 uA, which B1 needed.

Review of the class AB source by reading
----------------------------------------

The plan and the circuit as built were reviewed by reading and hand calculation only, with no
simulation, against the specification and the second landing's findings. The reviewer worked
headroom, the servo's bound in dropout, at PD release, on the 10 us ramp and in the starved window,
the load step, both loops' breaks, the floor under mismatch, start-up with the servo at zero, sleep and
the supply current at the fast corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - Load step at ss_hot, 2 pF, under mismatch: the servo's 1u/1u mirrors (XMMD, XMMN) give about
       1.9 uA of sigma in MBS, 0.65 uA in MS, so the excursion (35.2 mV without mismatch) moves by
       about 2.7 mV a sigma against 0.8 mV of margin; MS's floor at 20 uA is 5.25 uA at mean less
       3 sigma, not the budget's 5.9 uA.
     - serious
     - Not built: more PZ units in the fixed part and 2u/2u servo mirrors, with pm_local checked
       again at ff_cold, 2 pF.
     - load_step_mismatch (20 samples at ss_hot, 2 pF), on the pending list until it is met.
   * - Q2
     - While STARVED parks the servo, MB is its fixed 16 uA, below the circuit's need plus 20 uA of
       load: with the dips' 60 kohm VREF droops to about 0.7 V near a 1.6 V supply.
     - minor
     - Not changed: the droop lies below the specification's supply range, and the dips' rows hold
       the peak and the lowest VREF.
     - dips_peak, dips_lowest, dip_lowest_*.
   * - Q3
     - The budget's numbers differ from the circuit as built: about 43 uA at tt (not 37), up to
       55 uA at ff_hot, MB's peak about 57 uA in regulation.
     - minor
     - The figures as built are given above, from the runs.
     - iq_every_corner, mb_peak_*.
   * - Q4
     - STARVED and HOLD also cross from the amplifier into the output stage; the path VREF, VB, N0,
       STARVED, MBS is never inside a loop break.
     - minor
     - In regulation STARVED sits near VSS and the clamp's HOLD device is off, so that path has no
       gain; the detector's hysteresis keeps it from resting near its trip.
     - detector rows of malgap_amp; stability at every corner.

Checked and sound: MB's headroom at ss, 2.7 V, -40 C (about 0.40 V against 0.23 V of saturation); the
servo's bound (at most 10 I_CAP, about 41 uA, parked in sleep and while STARVED, with no integrator to
wind up); PD release and dropout at 1.4 V with VG held near its regulated level; the breaks of the local
loop at every gate that X drives; start-up with the servo at zero (the fixed 16.2 uA exceeds the
circuit's need at ss_hot); every branch off in sleep; the supply current at or below about 55 uA.

Review of the third landing
---------------------------

The third landing (the class AB source, the detector's hysteresis, the 10 ms ramp and 100 ns PD pulse
rows) was reviewed by a clean-clone CI run, by reading the output stage's and the amplifier's netlists and
the waveforms of the 10 us ramp at ss, 27 C and of a 10 ms ramp, and by supply, load and PD cases outside
the benches. Findings N1, N3, N4 and N5 concern the output stage, the ramp wake-up and CI's cost, and are
taken up here; a sixth, C1, was found while cutting CI's time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - CI took 242 CPU-minutes: dips 37, tc 36, stability 29, vref 19, the 10 ms ramp 17, the model 16,
       dip 13, wake_pd 10.5, the detector 9, load_step 8, pd_pulse 8. A 2-core machine cannot run it
       within CI's 120 minutes.
     - serious
     - VREF over temperature by temperature steps from a settled state, checked against power-ups at
       both ends (temperature-chain.md); the small-signal runs' transient operating point started from
       the power-up's end (small-signal-transient-op.md); coarser steps on the dips' 10 us edges, the
       detector's ramp and the model's core sweeps; runs trimmed to 10 us of flat end; no base runs
       beside load variants (ci-cost-trims.md). CPU time of the final run: see the README.
     - tests/cases/shortened_runs_2.csv and settled_seeded_runs.csv (every figure, old against new);
       ci_cpu on the pending list while above 150.
   * - N3
     - The 10 us ramp's wake-up at ss, 2.7 V, 27 C, 20 pF took 21.5 us. The review read it as the
       detector's hold of VG; in the waveforms the detector did not trip at all, so the VG clamp lifted
       HOLD (the amplifier's N1) to 1.35 V against its regulated 0.76 V while VREF was below Vsg of MF,
       and the first stage took 6 us to bring N1 back before the main loop's linear settling.
     - serious
     - A limit on N1 in the amplifier: a quarter copy of MGAIN against 1 uA from PB sinks only its
       excess, so N1 stops about 0.2 V above its regulated level; the Miller capacitor at 2.0 pF
       (wake-ramp-n1-windup.md). Main-loop margin 65.3 deg at worst (69.7 before).
     - wakeup_ramp_ss_27c, wakeup_ramp, wakeup_ramp_mismatch (aim 17 us), pm_main.
   * - N4
     - The class AB servo's 1u/1u mirror, copied ten times into MBS, spread MS's current: the shunt's
       floor at 20 uA was 4.78 uA at mean less 3 sigma at ss_hot, and the load step under mismatch
       moved VREF by up to 40.7 mV.
     - serious
     - The servo at a ratio of 7.6 from three PZ units, its replica 5.5u/1u and its mirror 1u/1.5u, so
       the mirrors carry 1.4 to 3.5 uA; the fixed part stays at eight units (ten charged VREF when the
       servo let go, and dips_peak rose to 1.324 V at ss_cold) (shunt-floor-mismatch.md,
       load-step-excursion.md). MB's peak at wake grows by 4 to 5 uA (printed rows).
     - shunt_floor_mismatch, shunt_floor_no_load_mismatch, load_step_*_excursion_mismatch,
       iq_every_corner, dips_peak.
   * - N5
     - Two of twenty loop-gain samples at ss_hot and runs at four crossings gave no figure, and a retried
       point moved PSRR by 7.6 dB at tt: at tt direct Newton never converges (the kit's npn13G2 flips
       between two iterates at zero bias, in the core's 26 dummies and 86 balance units), and ngspice
       fell back to a transient operating point from wherever its stepping had left the circuit.
     - serious
     - Every analysis takes ngspice's transient operating point alone, started from the power-up's end;
       the power-up must end flat with STARVED low, and each analysis's point must hold VREF within
       20 uV of it, or there is no figure. At ss_hot two starts reach two states with the same VREF
       whose main-loop crossover differs by up to 11% (sample 4); the power-up's is kept.
     - pm_main_mismatch, pm_local_mismatch (all 20 samples); tests/test_settled.py,
       tests/test_settled_runs.py.
   * - C1
     - In a brown-out near a 1 V supply at ss_hot and ff_hot the output stage is in dropout and VREF
       oscillates by 25 to 50 mV at about 270 kHz: the MS-keyed trip of the VG clamp acts through HOLD,
       where the Miller capacitor integrates it, around a path that lags in dropout. The 10 ms ramp
       spends about 85% of its run there.
     - minor
     - Not mended: seven attempts (brownout-clamp-limit-cycle.md). A proportional path onto VG settles
       it but raises the dips' peak above 1.30 V at tt or ss_cold; the supply lies far below the
       specification's 2.7 V, and the rows through that window are met.
     - dips_peak, dips_lowest, slow_ramp_10ms_peak, startup_slow_ramp_10ms; the 10 ms ramp's run time.
   * - W1
     - Found later: wake-up rows run without load current; 20 uA drawn while VREF rises slows wake-up.
     - minor
     - Datasheet and README say the wake-up figures are for no load current.
     - No run: benches/wake_pd.sp and wake_ramp.sp set iload=0.
