# Review findings and their runs

Each finding of the design review (design_review.rst) has a bench or a test. The figures in the R and S
rows are from the earlier CI run on the schematic; the L rows are from the CI run of `signoff run
signoff/malgap.toml` with the core and the amplifier extracted and the other blocks schematic, worst case
over the five corners unless a corner is named.

| Finding | Run | Result today |
|---|---|---|
| R1, MF's well at VDD | vref bench: VG and MF's source-drain voltage; row vg_headroom | met: VG at least 0.30 V (ss_cold) against 0.15 V |
| R2, local loop margin at 20 pF | stability bench, loop broken at VG and at MS's gate; rows pm_main, pm_local | met: main loop 70.2 deg, crossover 57 to 134 kHz; local loop 66.3 deg, crossover 1.0 to 35 MHz, at least seven times the main loop's |
| R3, output source margin | loadreg bench prints MS's current at 20 uA; row shunt_floor | met: MS keeps 7.5 uA at ss_hot against 5 uA |
| R4, VREF runs up after wind-up | peak_v of wake_pd, wake_ramp, dip and slow_ramp; rows wake_pd_peak, wake_ramp_peak, dip_peak, slow_ramp_peak | met after PD release, the 10 us ramp and the dip (at most 1.29 V, after the dip at ff_hot); open on the 1 ms ramp (1.62 V at ss_cold), on the pending list |
| R5, slow re-arming | pd_pulse (0.5 us) and dip benches; rows pd_pulse_settle, dip_settle | met: back within 1% in 8.7 us after the dip and 11.5 us after the PD pulse |
| R6, settling of a dead circuit | tests/test_measure.py (flat 0 V trace, late step, short run, trace in band at release) | passes |
| R7, floating PD | pd_open bench; rows pd_open_vref, pd_open_iq | met: VREF 1.193 to 1.209 V, 55.1 uA at tt with PD open |
| R8, gate oxide at 3.6 V | stress bench, stretch rows gate_stress_awake and gate_stress_sleep | printed, above 3.3 V: awake, the start-up's preset PMOS sees 3.6 V gate to drain; asleep, the amplifier's second-stage NMOS sees 3.6 V on its parked gate; the PD input sees VDD by design |
| S1, PD released from high | pd_release and pd_open_high benches; rows pd_release_vref, pd_open_high_vref | met: the macro wakes at every corner |
| S2, MB mismatch at ss_hot | 20 samples at ss_hot, 20 pF, 20 uA; rows shunt_floor_mismatch, load_regulation_mismatch, pm_main_mismatch, pm_local_mismatch | met: MS mean less 3 sigma 6.5 uA, load regulation below 0.1 uV, margins 76.8 and 70.2 deg |
| L1, VREF below ground at release | wake_pd, pd_pulse and dip benches print the lowest VREF, VA and VB; rows *_lowest_*, wake_pd_lowest_mismatch | see the README's table |
| L2, VREF pinned near VDD from 1.4 to 1.7 V | slow_ramp peak; dips bench (2.1 to 0 V) | slow ramp met; dips missed after the dip to 1.4 V (pending) |
| L3, TC hook above 130 C | tc bench, -40 to 150 C and to 125 C; tc_mismatch (20 samples, printed) | see the README's table |
| L4, ramp wake-up at ss, 27 C | row wakeup_ramp_ss_27c | see the README's table; the 10 us aim is not reached |
| L5, load and supply steps | load_step and supply_step benches, recovery extractor in malgap/measure.py | supply step met; load step's excursion missed (pending) |
| L6, pair drain room | row pair_headroom | see the README's table |
| L7, datasheet figures | stretch rows iq_every_corner, vref_sigma_ss_hot | printed |
| L8, housekeeping, noise split | noise bench prints noise_above_100k_uvrms and noise_BLOCK_pct at 10 kHz | printed |

## Crossings

Each block's short benches (vref, iq, loadreg, wake_pd, wake_ramp, slow_ramp, stability, psrr) were run once
outside CI, with `signoff sim`, at the crossings that the specification's ranges allow: slow MOS at 3.6 V
and -40 C, fast MOS at 2.7 V and 150 C, slow and fast MOS at 27 C and both supplies, and the passives
crossed against the transistors (slow MOS with the fast rppd, cmim and npn corners, fast MOS with the
slow ones, at both temperatures and supplies). The run was made on the tree before the amplifier's leg
switches were removed, with the amplifier extracted and the other blocks schematic, and took 46 minutes
on 3 cores.

| Crossing | VREF, V | Iq, uA | wake PD, us | wake ramp, us | slow-ramp peak, V | PM main / local, deg | PSRR, dB |
|---|---|---|---|---|---|---|---|
| ss, 3.6 V, -40 C | 1.2036 | 49.4 | 8.8 | 16.3 | 1.211 | 71.5 / 67.2 | 65.7 |
| ff, 2.7 V, 150 C | 1.1935 | 63.1 | 9.0 | 13.9 | 1.226 | 74.7 / 70.4 | 68.9 |
| ss, 2.7 V, 27 C | 1.2068 | 49.7 | 10.2 | 17.8 | 1.573 | not measured | not measured |
| ss, 3.6 V, 27 C | 1.2068 | 50.6 | 12.3 | 16.3 | 1.575 | not measured | not measured |
| ff, 2.7 V, 27 C | 1.1968 | 60.8 | 7.4 | 14.2 | 1.360 | 72.1 / 70.1 | 72.3 |
| ff, 3.6 V, 27 C | 1.1968 | 62.1 | 7.8 | 12.8 | 1.361 | 72.2 / 69.7 | 71.4 |
| ss, fast passives, 2.7 V, -40 C | 1.1959 | 59.2 | 7.1 | 15.5 | 1.199 | 69.5 / 69.4 | 71.6 |
| ss, fast passives, 3.6 V, -40 C | 1.1959 | 60.4 | 6.3 | 13.8 | 1.210 | 69.6 / 69.0 | 70.8 |
| ss, fast passives, 2.7 V, 150 C | 1.1937 | 63.0 | 9.8 | 15.7 | 1.446 | 75.0 / 70.3 | 68.0 |
| ss, fast passives, 3.6 V, 150 C | 1.1937 | 64.2 | 8.8 | 14.3 | 1.447 | 75.0 / 70.7 | 68.3 |
| ff, slow passives, 2.7 V, -40 C | 1.2036 | 48.5 | 9.3 | 17.1 | 1.264 | 71.1 / 65.6 | 67.9 |
| ff, slow passives, 3.6 V, -40 C | 1.2036 | 49.6 | 8.1 | 15.6 | 1.279 | 71.3 / 65.1 | 66.7 |
| ff, slow passives, 2.7 V, 150 C | 1.2079 | 51.7 | 12.2 | 17.2 | 1.239 | 76.4 / 71.0 | 63.8 |
| ff, slow passives, 3.6 V, 150 C | 1.2078 | 52.7 | 12.0 | 16.2 | 1.244 | 76.4 / 71.7 | 62.6 |

Wake-up times are the worse of 2 and 20 pF; the margins are the least of 2 and 20 pF with 0 and 20 uA.
Everything else (VG headroom, pair headroom, load regulation, shunt floor, peaks and lowest VREF at wake)
was met at every crossing.

What broke, and what was done:
- The slow-ramp peak, at mid temperature and at tt (1.47 V) as well: the leg switches held the pair in
  triode past the detector's release. The switches were removed (notes/amp-leg-switches.md); scratch runs
  of the 1 ms ramp now peak at 1.211 to 1.242 V at tt, ss_hot, ss 27 C and ss_cold. The crossings have not
  been run again on the final tree, so 'crossings' stays on the pending list.
- Stability and PSRR at ss, 27 C: the small-signal operating point did not converge. The cause was the
  nodesets on the kit devices' inner nodes (notes/op-device-nodesets.md), now left out.
- Supply current above 60 uA with the fast rppd corner (up to 64.2 uA): every branch scales as 1/R of the
  rppd. The specification's row holds at typical only (55 uA); the figure is printed for the datasheet.
