# ermkick: the project's review table

The faults of the plan's design review (R1 to R12, "ermkick design review of the plan") and the
four cases of the second review (C1 to C4, written up in `doc/design_review.rst`): for each, the
run or test that shows what ermkick does about it, its result now, and the run's name. Runs named
`signoff sim ... BENCH --corner tt` were made on 2026-12-23 with the schematic netlists of this
commit's parent cut (estimated wire-load capacitors, no layout); their folders are
`build/signoff/ermkick.sim.BENCH/spec/BENCH/tt/`. Figures at the other corners come from the CI
run (`make test`, `signoff run signoff/ermkick.toml`), whose table is in
`build/signoff/ermkick/spec/table.md`; they were not read for this table unless a row says so.

## Findings of the plan's review

| id | run or test | result now | run |
|---|---|---|---|
| R1 | Extractor tests `test_burst_release_counts_the_later_crossing`, `test_release_above_level_gives_release_time` (a driven burst above 90 %, a release at 80 %, then growth); start-up benches print the release and start-up times. | Pass (pytest, 28 cases). 10 MHz: start-up equals the release (214.2 cycles, 40 ohm; 65.4, 10 ohm): the crystal lands above 90 %, and no sample before the release counts. | `make pytest`; `signoff sim signoff/ermkick.toml startup_10m_r40 --corner tt` (and r10) |
| R2 | Start-up benches print `landing` (first whole cycle after the release over steady) and `landing_c10` (10 to 12 cycles after it, the pins off the rails). NINJ = 1.3 N_opt with p from the specification's C_L. | 10 MHz tt: landing 1.11 (40 ohm), 1.24 (10 ohm); the plot shows about 0.97 and 1.10 once the pins' DC has returned. 50 MHz: R2_50M. Corner landings: CI run. The model's sweep of NINJ and frequency error waits for the model. | startup_10m_r40, startup_10m_r10, startup_50m_r30, startup_50m_r10 at tt |
| R3 | RESTORE ties XI to XO through 25 kOhm for 32 ring cycles; benches print `xi_dc_error_mv` 32 cycles after the release. | 10 MHz tt: -10.1 mV (40 ohm), +0.5 mV (10 ohm), within the plan's 20 mV. 50 MHz: R3_50M. The driver leaves XI at VDD and XO at VSS; the pins return to their bias within about 6 cycles (plot). | as R2 |
| R4 | `drv_run_na`: ek_drv's supply current over the wake record's last 100 cycles (RUN). | 7.0 nA at 10 MHz tt (leakage of the tri-stated driver; printed as -7.04 by the runs before the sign of the probe was corrected). | as R2 |
| R5 | SLEEP falling during CAL. | Waits for CAL (signoff/pending fault_R5). | none |
| R6 | Wake right after ASLEEP. | Waits for DAMP (signoff/pending fault_R6). | none |
| R7 | `lambda` (4/pi times the driver's high level over the steady peak voltage across the crystal) at every corner; VSET = VDD/k from matched resistors, rail-to-rail drive. | tt: 3.76 (10 MHz, 40 ohm), 3.74 (10 ohm); 50 MHz: R7_50M. Other corners: CI run. | as R2 |
| R8 | Ring on its own regulated rail; ring bench (`benches/ring.py`) prints the frequency shift for 10 mV, 30 mV, 2 C and 15 C steps. | Supply: within 0.01 %/mV at tt. Temperature: -50 to -160 ppm/C at tt, up to 624 ppm/C at ss_cold: over the 200 ppm/C budget at the hot and cold corners (signoff/pending fault_R8). The search at a coarse boundary waits for CAL. | RING_RUN |
| R9 | The logic's bench: every transition, SLEEP pulses in every state, NINJ = 0, no valid trim. | Pass, 22 cases, failures = 0. CAL's time-outs wait for CAL (fault_R9). | `make rtl-test` |
| R10 | Crystal ring-down bench with the start-up benches' settings (trap, reltol 1e-3, chgtol 1 pC, step T/100); start-up benches print their run times and steps a second. | Q within 0.068 % of the model's (limit 2 %). Steady run 1,200 cycles (10 MHz, after an 800-cycle pre-run at Q/20 and T/50) and 3,200 cycles (50 MHz; over the plan's 2,500: the regulator's recovery from HOLD, signoff/pending reg_bumpless_hold). 290 to 320 steps a second. | `signoff sim signoff/ermkick.toml ringdown --corner tt`; start-up runs as R2 |
| R11 | startup_50m_r30 power and amplitude at every corner. | tt: R11_50M. Other corners: CI run. | startup_50m_r30 at tt |
| R12 | 50 MHz start-up benches print the driver's high level at the first and the last injection cycle. | The driver switches XI and XO to the rails (no follower, no reservoir): R12_50M. | startup_50m_r30, startup_50m_r10 at tt |

## Cases of the second review

| id | run or test | result now | run |
|---|---|---|---|
| C1 | Ring bench: `wake_error_pct`, the largest ring frequency change over +-30 mV and +-15 C at the code nearest f_nom, every corner. | Still open: the ring moves more than 0.1 % for a 15 C change at most corners (C1_FIG); the bench that calibrates and wakes at different conditions is not built (signoff/pending case1_wake_conditions). | RING_RUN |
| C2 | The logic acts on SLEEP's level; its bench sends SLEEP pulses in WAKE, INJECT, RESTORE, RUN (48 phases) and low glitches in ASLEEP. | Fixed: never powered down with SLEEP low; 22 cases pass. | `make rtl-test` |
| C3 | Rail-to-rail drive with VSET = VDD/k; benches print `drv_high_first_v`, `drv_high_last_v`. | Fixed: 10 MHz tt 1.203/1.201 V (40 ohm), 1.202/1.199 V (10 ohm) at VDD = 1.2 V; 50 MHz: C3_50M. | as R2 |
| C4 | Loop benches linearise at both the lowest- and the highest-ESR crystal and print the smaller margin as `pm_deg`. | Fixed in the bench: tt LOOP_TT. ss_cold: LOOP_SSCOLD. | `signoff sim signoff/ermkick.toml loop_10m --corner tt` (and loop_50m) |

## Review by reading: netlists and waveforms around the wake and the release

What was read: the five leaf netlists and the top (`netlist/*.spice`), and the wake runs of the
four crystals at tt (plots made by `benches/plot_startup.py`: the envelope, XI and XO at the
first injection cycles and around the release, the amplifier's bias node IBP and HOLD; the
10 MHz 40 ohm plot is `doc/startup_10m_r40.png`). Not read: waveforms at any other corner.

READING
