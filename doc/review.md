# ermkick: the project's review table

The faults of the plan's design review (R1 to R12, "ermkick design review of the plan") and the
four cases of the second review (C1 to C4, written up in `doc/design_review.rst`): for each, the
run or test that shows what ermkick does about it, its result now, and the run's name. Runs named
`signoff sim ... BENCH --corner tt` were made on 2026-12-23 with the schematic netlists of the
design as committed (estimated wire-load capacitors, no layout; the cells have not changed since
those runs); their folders are `build/signoff/ermkick.sim.BENCH/spec/BENCH/tt/`. Figures at the
other corners come from the full sign-off run of CI on commit e179f14 (`bash .ci/run` on a clean
clone, 2026-12-23; summary in the README, "At the corners"); only the figures a row quotes were
read from it.

## Findings of the plan's review

| id | run or test | result now | run |
|---|---|---|---|
| R1 | Extractor tests `test_burst_release_counts_the_later_crossing`, `test_release_above_level_gives_release_time` (a driven burst above 90 %, a release at 80 %, then growth); start-up benches print the release and start-up times. | Pass (pytest, 28 cases). 10 MHz: start-up equals the release (214.2 cycles, 40 ohm; 65.4, 10 ohm): the crystal lands above 90 %, and no sample before the release counts. | `make pytest`; `signoff sim signoff/ermkick.toml startup_10m_r40 --corner tt` (and r10) |
| R2 | Start-up benches print `landing` (first whole cycle after the release over steady) and `landing_c10` (10 to 12 cycles after it, the pins off the rails). NINJ = 1.3 N_opt with p from the specification's C_L. | 10 MHz tt: landing 1.11 (40 ohm), 1.24 (10 ohm). 50 MHz: landing 1.21 (10 ohm), 1.17 (30 ohm); 10 to 12 cycles after the release 1.08 and 1.05 (10 MHz: 1.08 and 0.97), as the CI run of 37effa8 printed them. Corner landings: CI run. The model's sweep of NINJ and frequency error waits for the model. | startup_10m_r40, startup_10m_r10, startup_50m_r30, startup_50m_r10 at tt |
| R3 | RESTORE ties XI to XO through 25 kOhm for 32 ring cycles; benches print `xi_dc_error_mv` 32 cycles after the release. | 10 MHz tt: -10.1 mV (40 ohm), +0.5 mV (10 ohm), within the plan's 20 mV. 50 MHz: +24.5 mV (10 ohm, over the plan's 20 mV: RESTORE's 25 kOhm against about 8 pF is 10 cycles at 50 MHz, and the regulator has just left HOLD) and +13.9 mV (30 ohm). The driver leaves XI at VDD and XO at VSS; the pins return to their bias within about 6 cycles (plot). | as R2 |
| R4 | `drv_run_na`: ek_drv's supply current over the wake record's last 100 cycles (RUN). | 7.07 and 7.04 nA at 10 MHz tt, 6.83 and 6.73 nA at 50 MHz (leakage of the tri-stated driver; CI run of 37effa8). At ff_hot the same leakage is 230 nA a pin and stops the crystal (drv_leakage). | as R2 |
| R5 | SLEEP falling during CAL. | Waits for CAL (signoff/pending fault_R5). | none |
| R6 | Wake right after ASLEEP. | Waits for DAMP (signoff/pending fault_R6). | none |
| R7 | `lambda` (4/pi times the driver's high level over the steady peak voltage across the crystal) at every corner; VSET = VDD/k from matched resistors, rail-to-rail drive. | tt: 3.76 (10 MHz, 40 ohm), 3.74 (10 ohm); 50 MHz: 3.73 (10 ohm), 3.77 (30 ohm). CI run: 3.52 to 3.90 at ss_cold and ss_hot, except 3.09 for 10 MHz 40 ohm at ss_cold, whose amplitude is on the limiter (0.271 Vpp); no figure at ff_hot (drv_leakage). | as R2 |
| R8 | Ring on its own regulated rail; ring bench (`benches/ring.py`) prints the frequency shift for 10 mV, 30 mV, 2 C and 15 C steps. | Supply: within 0.01 %/mV at tt. Temperature: -50 to -160 ppm/C at tt, up to 624 ppm/C at ss_cold: over the 200 ppm/C budget at the hot and cold corners (signoff/pending fault_R8). The search at a coarse boundary waits for CAL. | `benches/ring.py --range 10m|50m` by hand with each corner's nominal models, 2026-12-23 (doc/notes/ek_ring.md); CI: ring_10m, ring_50m |
| R9 | The logic's bench: every transition, SLEEP pulses in every state, NINJ = 0, no valid trim. | Pass, 22 cases, failures = 0. CAL's time-outs wait for CAL (fault_R9). | `make rtl-test` |
| R10 | Crystal ring-down bench with the start-up benches' settings (trap, reltol 1e-3, chgtol 1 pC, step T/100); start-up benches print their run times and steps a second. | Q within 0.068 % of the model's (limit 2 %). Steady run 1,200 cycles (10 MHz, after an 800-cycle pre-run at Q/20 and T/50) and 3,200 cycles (50 MHz; over the plan's 2,500: the regulator's recovery from HOLD, signoff/pending reg_bumpless_hold). 290 to 320 steps a second. | `signoff sim signoff/ermkick.toml ringdown --corner tt`; start-up runs as R2 |
| R11 | startup_50m_r30 power and amplitude at every corner. | tt: power 98.4 uW (stretch row: at most 150), amplitude 0.382 Vpp. Other corners: CI run. | startup_50m_r30 at tt |
| R12 | 50 MHz start-up benches print the driver's high level at the first and the last injection cycle. | The driver switches XI and XO to the rails (no follower, no reservoir): first/last injection cycle 1.200/1.191 V (30 ohm), 1.203/1.186 V (10 ohm) at VDD = 1.2 V: 1.5 % of droop at most, within the plan's 3 %. | startup_50m_r30, startup_50m_r10 at tt |

## Cases of the second review

| id | run or test | result now | run |
|---|---|---|---|
| C1 | Ring bench: `wake_error_pct`, the largest ring frequency change over +-30 mV and +-15 C at the code nearest f_nom, every corner. | Still open: the ring moves more than 0.1 % for a 15 C change at most corners (wake_error_pct -0.25 % (10 MHz tt), -0.11 % (50 MHz tt), up to +0.82 % (50 MHz ss_cold)); the bench that calibrates and wakes at different conditions is not built (signoff/pending case1_wake_conditions). | `benches/ring.py --range 10m|50m` by hand with each corner's nominal models, 2026-12-23 (doc/notes/ek_ring.md); CI: ring_10m, ring_50m |
| C2 | The logic acts on SLEEP's level; its bench sends SLEEP pulses in WAKE, INJECT, RESTORE, RUN (48 phases) and low glitches in ASLEEP. | Fixed: never powered down with SLEEP low; 22 cases pass. | `make rtl-test` |
| C3 | Rail-to-rail drive with VSET = VDD/k; benches print `drv_high_first_v`, `drv_high_last_v`. | Fixed: 10 MHz tt 1.203/1.201 V (40 ohm), 1.202/1.199 V (10 ohm) at VDD = 1.2 V; 50 MHz: 1.200/1.191 V (30 ohm), 1.203/1.186 V (10 ohm). | as R2 |
| C4 | Loop benches linearise at both the lowest- and the highest-ESR crystal and print the smaller margin as `pm_deg`. | Fixed in the bench: tt 81.6 deg (10 MHz, set by the 10 ohm crystal; 40 ohm 94.3) and 79.5 deg (50 MHz, 10 ohm; 30 ohm 99.2). ss_cold is still open: 50 MHz 10 ohm has 32 deg (crossover on the direct path above ek_reg's output pole), and the highest-ESR crystals sit on the limiter (no crossover; fix proposed: the start-bias diode's mirror doubled, tested at 10 MHz 40 ohm ss_cold: 81.7 deg); both in signoff/pending. | `signoff sim signoff/ermkick.toml loop_10m --corner tt` (and loop_50m) |

## Review by reading: netlists and waveforms around the wake and the release

What was read: the five leaf netlists and the top (`netlist/*.spice`), and the wake runs of the
four crystals at tt (plots made by `benches/plot_startup.py`: the envelope, XI and XO at the
first injection cycles and around the release, the amplifier's bias node IBP and HOLD; the
10 MHz 40 ohm plot is `doc/startup_10m_r40.png`). Not read: waveforms at any other corner.

Findings, each with what follows from it:

1. **The release leaves the pins at the rails.** The driver's last half-cycle ends with XI at VDD
   and XO at VSS; RESTORE (25 kOhm from XI to XO) brings their DC back in about 6 cycles at
   10 MHz and 10 at 50 MHz, while the crystal's swing carries on. The first cycles' peak-to-peak
   at XI therefore holds the pins' DC return, and `landing` (the first whole cycle) reads high:
   1.11 to 1.24, where the swing 10 to 12 cycles on is 0.97 to 1.08 of steady
   (`landing_c10`, added to the bench). Start-up is not affected: the envelope never falls
   below 90 % after the release in any of the four runs. A designer would end the injection on
   the half-cycle that leaves XI low and XO high, nearer the amplifier's bias (the logic knows
   RINJ's phase): not done in this cut.
2. **XI's DC 32 cycles after the release** is within 20 mV at 10 MHz (-10.1, +0.5 mV) and at
   50 MHz 30 ohm (+13.9 mV) but +24.5 mV at 50 MHz 10 ohm: 32 ring cycles of RESTORE are 0.64 us,
   three time constants of 25 kOhm against the pins' 8 pF, and the regulator is then leaving
   HOLD with the amplifier at 4 to 5 times the 10 ohm crystal's bias. Listed for the corners.
3. **The bias node IBP ripples during injection**: 27 mV peak-to-peak at 10 MHz, about 70 mV at
   50 MHz, with its mean unchanged (0.771 V during, 0.769 V after, 10 MHz 40 ohm): the rail-to-rail
   drive at XO couples into the amplifier's bias through M1. The amplifier's current is not
   used during injection, so the ripple costs only supply current; it settles within a cycle
   of the release.
4. **The regulator leaves HOLD slowly.** HOLD falls 32 cycles after the release, but IBP starts
   to move only about 80 cycles later (10 MHz 10 ohm): the regulator's output returns from its
   upper rail at the loop's pace, and meanwhile the amplifier runs at its start bias. The 10 ohm
   crystals' amplitude therefore rises after the release (to 1.10 at 10 MHz, 1.15 at 50 MHz,
   about 600 cycles on) and returns to steady over about 1,500 cycles. The start-up figures
   are not affected; the steady runs need 3,200 cycles at 50 MHz for it (R10 row), and
   `signoff/pending` lists the fix (a regulator that keeps its output through HOLD).
5. **Before the injection** (WAKE, 16 ring cycles) the amplifier is on at its start bias with
   XI at 0.17 to 0.27 V and XO at 0.7 to 1.17 V: XI's DC follows XO's only through ek_amp's
   11 MOhm rhigh. The driver's first edge takes both pins to the rails at once, so the crystal's
   first drive cycle is a full one; the unequal DC costs nothing.
6. **The driver's high level** is VDD within 1.5 % at the first and the last injection cycle at
   both ranges (R12, C3); the 50 MHz last cycle sits 10 to 17 mV lower than the first (the
   driver's R_out against the pins' charge), as the plan's droop budget allows.
7. **Netlists.** The top connects every leaf as "ermkick blocks and their ports" lists; ek_drv
   and ek_ring sit behind zero-volt probes (VPDRV, VPRING). Every leaf device carries its
   reason; the estimated wire loads (50 fF on XI and XO, 20 fF on IBP and CLK) are in the
   leaves and come out when they are drawn. ek_ring's 50 MHz range capacitors have floating
   lower plates and its second period after EN is a runt (found by the ring bench, listed as
   ring_range_plates and ring_wake_runt). The ring's frequency during the wake runs was not
   measured; their start-up figures (start-up equal to the release, the landing above 90 %)
   show no sign of either, which does not rule them out at other corners.
