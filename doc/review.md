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

## Crossings

Each block's short benches (vref, iq, loadreg, wake_pd, wake_ramp, slow_ramp, stability, psrr) were run once
outside CI, with `signoff sim` and `--samples 0` (no mismatch), at the crossings that the specification's
ranges allow: slow MOS at 3.6 V and -40 C, fast MOS at 2.7 V and 150 C, slow and fast MOS at 27 C and both
supplies, and the passives crossed against the transistors (slow MOS with the fast rppd, cmim and npn
corners, fast MOS with the slow ones, at -40 and 150 C and at 2.7 and 3.6 V). The run was made on the tree
at commit d81eec4, with the core and the amplifier extracted (capacitance only) and the other four blocks
schematic.

How it was run: the process crossings use the locked corners' process with `--at vdd=... --at temp=...`
(ss_cold and ff_hot carry the slow and the fast passives), for example `signoff sim CONFIG vref iq loadreg
slow_ramp psrr --corner ss_cold --at vdd=3.6 --at temp=-40 --samples 0 -j 2`. The passive crossings need
corners that the project's configuration lacks, so CONFIG was a scratch copy of that configuration, kept
outside the repository and not committed, which includes the specification's limits file by absolute path
and adds two corners: process ss with res, cap and hbt "bcs", and process ff with res, cap and hbt "wcs".
wake_pd and wake_ramp ran at 2 and 20 pF (`--at cload=2p,20p`), stability at 2 and 20 pF with 0 and 20 uA
(`--at cload=2p,20p --at iload=0,20u`); psrr ran at the four loads of its row, and the other benches at their
defaults. That is 16 simulations a crossing, 224 in all, every one of which printed its figures. The whole
set took 45 minutes on 2 cores (`-j 2`, one thread a ngspice run).

| Crossing | VREF, V | Iq, uA | wake PD, us | wake ramp, us | slow-ramp peak, V | PM main / local, deg | PSRR, dB |
|---|---|---|---|---|---|---|---|
| ss, 3.6 V, -40 C | 1.2036 | 49.4 | 8.8 | 16.3 | 1.279 | 71.7 / 67.3 | 65.5 |
| ff, 2.7 V, 150 C | 1.1934 | 63.1 | 9.0 | 13.9 | 1.219 | 74.8 / 70.4 | 68.3 |
| ss, 2.7 V, 27 C | 1.2068 | 49.7 | 10.1 | 17.8 | 1.294 | 74.1 / 70.3 | 65.2 |
| ss, 3.6 V, 27 C | 1.2068 | 50.6 | 12.1 | 16.3 | 1.278 | 74.2 / 69.9 | 64.6 |
| ff, 2.7 V, 27 C | 1.1968 | 60.8 | 7.4 | 14.2 | 1.255 | 72.0 / 70.2 | 71.9 |
| ff, 3.6 V, 27 C | 1.1968 | 62.1 | 7.8 | 12.8 | 1.254 | 72.1 / 69.8 | 71.2 |
| ss, fast passives, 2.7 V, -40 C | 1.1958 | 59.2 | 7.1 | 15.5 | **1.3004** | 69.7 / 69.4 | 71.3 |
| ss, fast passives, 3.6 V, -40 C | 1.1959 | 60.4 | 6.3 | 13.8 | 1.282 | 69.8 / 69.0 | 70.6 |
| ss, fast passives, 2.7 V, 150 C | 1.1936 | 63.0 | 9.8 | 15.7 | 1.223 | 75.1 / 70.3 | 67.6 |
| ss, fast passives, 3.6 V, 150 C | 1.1936 | 64.2 | 8.8 | 14.3 | 1.228 | 75.1 / 70.7 | 67.9 |
| ff, slow passives, 2.7 V, -40 C | 1.2036 | 48.5 | 9.3 | 17.1 | 1.255 | 71.3 / 65.7 | 67.6 |
| ff, slow passives, 3.6 V, -40 C | 1.2036 | 49.6 | 8.2 | 15.6 | 1.268 | 71.4 / 65.2 | 66.6 |
| ff, slow passives, 2.7 V, 150 C | 1.2078 | 51.7 | 12.2 | 17.3 | 1.238 | 76.5 / 71.0 | 63.4 |
| ff, slow passives, 3.6 V, 150 C | 1.2077 | 52.7 | 12.0 | 16.2 | 1.244 | 76.5 / 71.7 | 62.3 |

Wake-up times are the worse of 2 and 20 pF; the margins and PSRR are the least of 2 and 20 pF with 0 and
20 uA. The other figures that these benches print were held to their rows at every crossing, and met them:
VREF 1.1934 to 1.2078 V (vref_corners), and the same 100 us after the 1 ms ramp (startup_slow_ramp); VG at
least 0.272 V above the amplifier's floor (vg_headroom, 0.15 V; ss, fast passives, 3.6 V, -40 C); the input
pair's source-drain voltage at least 0.348 V (pair_headroom, 0.30 V; ss, fast passives, 3.6 V, 150 C); load
regulation at most 0.06 uV (load_regulation, 1 mV); MS's current at 20 uA at least 7.60 uA (shunt_floor,
5 uA; ff, slow passives, 2.7 V, 150 C); the highest VREF after PD release and after the 10 us ramp equal to
the settled value, at most 1.2078 V (wake_pd_peak, wake_ramp_peak, 1.30 V); the lowest VREF, VA and VB after
PD release at least -0.013 V (wake_pd_lowest_*, -0.1 V); the 10 us ramp at ss, 2.7 V, 27 C within 17.8 us
(wakeup_ramp_ss_27c, 20 us). Main-loop crossover 58 to 127 kHz, local-loop crossover at least 1.1 MHz.

What missed:
- slow_ramp_peak at ss with the fast passives, 2.7 V, -40 C: 1.3004 V against 1.30 V (bench slow_ramp; log
  line `row slow_ramp_peak, missed on the schematic: 1.300404 V (at most 1.3) at ss_fastpass temp=-40.0
  vdd=2.7`, ss_fastpass being the scratch corner). VREF settles at 1.1958 V. A scratch rerun of that
  crossing's deck, with VDD, VREF, VG and the detector's STARVED node written out, shows the peak at 610 us,
  with the supply at 1.65 V: from 598 to 618 us (supply 1.62 to 1.67 V) STARVED sits between 0.6 and 0.95 V,
  VG is pulled down and let go several times, and VREF swings between 0.97 and 1.30 V before it settles.
  The same swings give the 1.294 V at ss, 2.7 V, 27 C (peak at a supply of 1.46 V); every slow-ramp peak
  at -40 C and at 27 C is now 1.25 to 1.30 V, against 1.20 to 1.28 V at -40 C on the older tree. Not mended
  here; 'crossings' stays on the pending list with this miss.
- Supply current above 60 uA at the fast crossings (60.8 to 63.1 uA) and with the fast passives at 3.6 V,
  -40 C and at 150 C (60.4 to 64.2 uA): every branch scales as 1/R of the rppd. The specification's iq row
  holds at typical only (55.3 uA in the CI run); iq_every_corner is a stretch row, printed for the
  datasheet. Not a miss of a gating row.

Against the run on the older tree, VREF moved by at most 0.1 mV, supply current by at most 0.1 uA,
wake-up times by at most 0.2 us, margins by at most 0.2 deg and PSRR by at most 0.6 dB (now the least of
four loads) where both were measured; the slow-ramp peaks at 27 C fell from 1.36 to 1.58 V to
1.25 to 1.29 V (the leg switches' removal, the design failure note "VREF ran to 1.47 V on the 1 ms ramp at
tt after the detector was added"), and stability and PSRR at ss, 27 C now have figures.
