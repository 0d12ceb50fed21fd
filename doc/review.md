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
| L2, VREF pinned near VDD from 1.4 to 1.7 V | slow_ramp peak; dips bench (2.1 to 0 V) | slow ramp met at the five corners, missed by 0.4 mV at one crossing (see Crossings); dips missed after the dip to 1.4 V (pending) |
| L3, TC hook above 130 C | tc bench, -40 to 150 C and to 125 C; tc_mismatch (20 samples, printed) | see the README's table |
| L4, ramp wake-up at ss, 27 C | row wakeup_ramp_ss_27c | see the README's table; the 10 us aim is not reached |
| L5, load and supply steps | load_step and supply_step benches, recovery extractor in malgap/measure.py | supply step met; load step's excursion missed (pending) |
| L6, pair drain room | row pair_headroom | see the README's table |
| L7, datasheet figures | stretch rows iq_every_corner, vref_sigma_ss_hot | printed |
| L8, housekeeping, noise split | noise bench prints noise_above_100k_uvrms and noise_BLOCK_pct at 10 kHz | printed |
| M1, overshoot after a supply dip | dips bench with 1 us and 10 us edges at 2 and 20 pF, dip bench; rows dips_peak, dips_peak_slow_edges, dip_peak | see the README's table and the datasheet |
| M2, load step | load_step bench at 2 and 20 pF; rows load_step_*_excursion, and 20 mismatch samples at ss_hot, 2 pF | met without mismatch; under mismatch 4 and 5 of 20 samples beyond 36 mV (pending) |
| M3, supply current | iq at every corner, row iq_every_corner (gating at 60 uA); MB's peak, stretch rows mb_peak_* | see the datasheet |
| M4, detector chatter | detector block bench (trip, release, hysteresis, 20 samples at each corner); slow_ramp_peak, slow_ramp_peak_ss_27c; the crossings | chatter gone on the 1 ms ramp; the 10 ms ramp still peaks above 1.30 V (pending) |
| M5, mismatch rows without a figure | pm_main_mismatch, pm_local_mismatch, wakeup_pd_mismatch, wakeup_ramp_mismatch at ss_hot; tests/test_settled_band.py | figures at ss_hot, see the datasheet |
| M6, ramp wake-up waits near 0.9 V | wakeup_ramp, wakeup_ramp_mismatch, wakeup_ramp_ss_27c | within 20 us; the aim of 17 us for every sample is missed (notes/wake-ramp-detector-release.md) |
| M7, slow ramps and short PD pulses | slow_ramp_10ms and pd_pulse_100ns benches; rows startup_slow_ramp_10ms, pd_pulse_100ns_* | the simulator no longer stops; see the datasheet |
| M8, CI cost | CPU time of `.ci/run` on a clean clone; tests/test_shortening.py (every figure of the shortened benches against the old ones) | see the closing figures in the README |
| N1, CI cost of 242 CPU-minutes | CPU time of `.ci/run` on a clean clone; tests/test_shortening.py (tests/cases/shortened_runs_2.csv) and tests/test_settled_runs.py (settled_seeded_runs.csv): every figure of the changed benches against the old ones | not met with margin: 148 CPU-minutes (user 146.7, sys 1.4, 19.5 minutes on 8 cores) in the clean-clone run of f912887 and 153 (user 151.4, sys 1.5, 20.2 minutes) at db8dd42 and 299 (user 296.8, sys 2.6, 39.4 minutes, every bench about twice as long, cause not found) at 7f6ca88, all with the same simulations, against 242 before and 150 (pending, ci_cpu); the largest benches now tc 21, dips 19, the 10 ms ramp 15 (mostly C1) and stability 14 CPU-minutes |
| N3, ramp wake-up at ss, 2.7 V, 27 C, 20 pF | wake_ramp at the five corners, 2 and 20 pF; rows wakeup_ramp, wakeup_ramp_ss_27c, wakeup_ramp_mismatch | met in the clean-clone run of 170db3a: wakeup_ramp_ss_27c 16.12 us; wakeup_ramp at most 16.33 us (ss_cold, 20 pF); wakeup_ramp_mismatch 12.44 to 15.73 us, so the 17 us aim holds; pm_main at least 65.1 deg (ff_cold, 6 pF) |
| N4, shunt floor and load step under mismatch | loadreg and load_step with 20 samples at ss_hot; rows shunt_floor_mismatch, shunt_floor_no_load_mismatch, load_step_*_excursion_mismatch | met in the clean-clone run of 170db3a: shunt_floor_mismatch 6.65 uA and shunt_floor_no_load_mismatch 13.23 uA (mean less 3 sigma, ss_hot); the load step under mismatch -35.27 and +35.31 mV against 36 mV; iq_every_corner 59.1 uA at ff_hot against 60 |
| N5, small-signal operating points | stability, psrr and noise at the power-up's state, checked (malgap/settled.py); rows pm_main_mismatch, pm_local_mismatch; tests/test_settled.py | met in the clean-clone run of 170db3a: every sample gives a figure, pm_main_mismatch 72.30 to 74.51 deg and pm_local_mismatch 73.51 to 74.61 deg; see Crossings for the runs that gave none before |
| C1, clamp oscillation in a brown-out near 1 V | notes/brownout-clamp-limit-cycle.md (scratch runs at fixed supplies); the 10 ms ramp's run time at ss_hot and ff_hot | not mended; seven attempts recorded |

## Crossings

Each block's short benches (vref, iq, loadreg, wake_pd, wake_ramp, slow_ramp, stability, psrr) were run again
outside CI, with `signoff sim` and `--samples 0` (no mismatch), at the crossings that the specification's
ranges allow: slow MOS at 3.6 V and -40 C, fast MOS at 2.7 V and 150 C, slow and fast MOS at 27 C and both
supplies, and the passives crossed against the transistors (slow MOS with the fast rppd, cmim and npn
corners, fast MOS with the slow ones, at -40 and 150 C and at 2.7 and 3.6 V). The run was made on the tree
at commit 170db3a, the circuit of this landing (the N1 limit, the re-sized servo and the small-signal runs
at the power-up's state); the core and the amplifier were extracted (capacitance only) and the other four
blocks schematic.

How it was run: the process crossings use the locked corners' process with `--at vdd=... --at temp=...`,
and the passive crossings a scratch copy of the configuration, kept outside the repository and not
committed, which includes the specification's limits file by absolute path and adds two corners (process
ss with res, cap and hbt "bcs", process ff with "wcs"). wake_pd and wake_ramp ran at 2 and 20 pF, stability
and psrr at 2 and 20 pF with 0 and 20 uA. Four crossings ran side by side, one a thread a ngspice run.

| Crossing | VREF, V | Iq, uA | wake PD, us | wake ramp, us | slow-ramp peak, V | PM main / local, deg | PSRR, dB | MS at 20 uA, uA |
|---|---|---|---|---|---|---|---|---|
| ss, 3.6 V, -40 C | 1.2036 | 41.1 | 6.7 | 14.6 | 1.204 | 68.3 / 62.7 | 67.4 | 9.67 |
| ff, 2.7 V, 150 C | 1.1935 | 57.9 | 5.8 | 11.7 | 1.194 | 71.9 / 65.6 | 70.8 | 11.56 |
| ss, 2.7 V, 27 C | 1.2068 | 42.7 | 8.3 | 16.1 | 1.207 | 71.3 / 65.8 | 67.5 | 8.76 |
| ss, 3.6 V, 27 C | 1.2068 | 43.7 | 7.8 | 14.4 | 1.207 | 71.2 / 64.9 | 66.7 | 9.37 |
| ff, 2.7 V, 27 C | 1.1968 | 52.5 | 5.6 | 13.2 | 1.200 | 68.6 / 62.0 | 74.8 | 12.36 |
| ff, 3.6 V, 27 C | 1.1968 | 53.8 | 5.3 | 11.7 | 1.197 | 68.6 / 60.9 | 73.9 | 13.10 |
| ss, fast passives, 2.7 V, -40 C | 1.1958 | 48.9 | 6.1 | 14.6 | 1.226 | 65.8 / 61.7 | 73.8 | 12.34 |
| ss, fast passives, 3.6 V, -40 C | 1.1959 | 50.1 | 5.1 | 13.0 | 1.209 | 66.0 / 60.5 | 72.6 | 13.09 |
| ss, fast passives, 2.7 V, 150 C | 1.1937 | 57.6 | 5.8 | 13.4 | 1.194 | 72.3 / 66.6 | 70.4 | 11.28 |
| ss, fast passives, 3.6 V, 150 C | 1.1936 | 58.8 | 5.3 | 12.2 | 1.194 | 72.4 / 66.4 | 70.9 | 11.92 |
| ff, slow passives, 2.7 V, -40 C | 1.2036 | 40.4 | 7.5 | 15.4 | 1.204 | 67.9 / 61.9 | 69.8 | 9.36 |
| ff, slow passives, 3.6 V, -40 C | 1.2036 | 41.5 | 6.4 | 13.8 | 1.204 | 68.2 / 60.6 | 68.5 | 10.05 |
| ff, slow passives, 2.7 V, 150 C | 1.2079 | 47.4 | 8.7 | 14.1 | 1.208 | 74.0 / 67.8 | 65.8 | 8.40 |
| ff, slow passives, 3.6 V, 150 C | 1.2078 | 48.5 | 8.0 | 13.6 | 1.208 | 74.0 / 67.1 | 64.8 | 8.99 |

Wake-up times are the worse of 2 and 20 pF; the margins and PSRR the least of the four loads; MS at 20 uA
is row shunt_floor's figure.

Every run gave its figures and every row is met at every crossing. The ramp wake-up at ss, 2.7 V, 27 C,
20 pF, which missed before (21.49 us), takes 16.1 us; the psrr and stability runs that gave no figure at
four crossings give one. Only the printed rows of MB's peak current (mb_peak_wake_pd, mb_peak_wake_ramp,
against 60 uA) pass their mark, as at the locked corners: up to 98.8 uA at PD release (ss with the fast
passives, 3.6 V, -40 C, 20 pF).
