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

## Findings of the first cut's review (R13 to R38)

The findings of the review of the first cut, of the revised plan and of the first cut's
waveforms ("ermkick design review", sections "Review of the first cut", "The revised plan,
reviewed again" and "The first cut's waveforms, read cycle by cycle"). Unless a row says
otherwise, its figures come from one sign-off run, `signoff run signoff/ermkick.toml` on commit
58f2b19 in a clean worktree (2026-12-23, schematic netlists, every corner; folders
`build/signoff/ermkick/spec/BENCH/CORNER/`), whose circuits and benches are those of this
commit.

| id | run or test | result now | run |
|---|---|---|---|
| R13 | Bench `sleep` (the whole macro, every enable low, transient, rows `sleep_power_tt` and `sleep_power`); `reg_sleep` and `sleep_amp_drv` for the blocks. ek_reg's reference core is biased in sleep and IREF is gated by EN_RING; AMP_OK's comparator and its enable gate have no pull-up fighting the pair. | Met: the macro asleep 0.287 uW at tt (limit 0.5) and 0.19 to 1.31 uW at the corners (ff_hot the most, limit 5); ek_reg alone 0.27 uW at tt (0.19 to 0.49 uW); ek_amp and ek_drv 0.4 to 459 nW. | sleep, reg_sleep, sleep_amp_drv at every corner |
| R14, R28 | ek_amp's DC servo (rows `servo_hold_mv`, `servo_hold_dc_mv`, `servo_pm_deg`); ek_drv's off state with reverse gate drive and joined, diode-held rails (rows `drv_leak_na`, `drv_leak_dc_na`, `drv_rout_ohm`, `drv_droop_pct`); no gate above VDD. | Met at every corner: servo hold 3.2 to 7.8 mV with the crystal running and 3.0 to 5.5 mV at the four crystals' bias (limit 10 mV), servo margin 50.3 to 62.2 deg; ek_drv off 0.016 to 1.92 nA with the pins at 0.1 to 0.5 V (1.04 nA at most at the amplifier's DC), R_out 20.2 to 26.7 ohm, droop 1.4 to 1.7 %. The 10 MHz crystals now run at ff_hot (steady 0.444 to 0.455 Vpp). | servo, drv_leak, drv at every corner; startup_10m_* at ff_hot |
| R15, R29 | PTAT start-bias limiter in ek_reg; rows `start_bias_10m`, `start_bias_50m` (start bias over the worst crystal's steady bias) on the loop benches. | No figure in CI: the loop benches stop at CI's 15-minute time-out (loop_bench_cost). Before that time-out existed the limiter printed 2.03 (tt) and 1.75 (ss_cold) at 10 MHz (ek_reg design notes). The 10 MHz 40 ohm crystal regulates at 0.349 Vpp at ss_cold (first cut 0.271). | loop_10m, loop_50m; startup_10m_r40 at ss_cold |
| R16, R17, C4 | Loop benches with every block that loads XI, XO and IREF; the step model's error against a simulated closed-loop step gated at 5 %; `make loop-check`. | Open: no figure in CI (time-out, as R15). The last complete runs missed the 5 % step-model gate (19.5 % at 10 MHz tt); margins of the loop gain there 73 to 122 deg (ek_reg design notes and the loop bench notes). `make loop-check` was not run on this commit. | loop_10m, loop_50m |
| R18 | HOLD keeps the error amplifier's output (the transmission gate opens, VC holds); row `bias_settle_*` (bias 300 cycles after the release against steady, +-10 %). | Open: the bias is far from steady 300 cycles after the release: -97.6 % (10 MHz 10 ohm, tt) and -98.1 % (40 ohm, tt), +12.9 to +286 % at ss_hot and ff_hot. The crystal lands above steady (1.13 to 1.29 at the first cycle) and the regulator turns the bias almost off until the envelope comes down. | startup_10m_r10, startup_10m_r40 at every corner |
| R19, R3 | RESTORE ties XI to XO through rhigh and presets the servo's nodes (row `restore_xi_dc_mv`); rows `xi_dc_*` in the wake. | Open at the macro: XI's DC 32 cycles after the release is 20.1 mV (10 MHz 40 ohm, tt), 52.1 mV (10 ohm, tt), 60.4 mV (10 ohm, ss_hot), -9.5 mV (40 ohm, ss_cold); limit 20 mV. The block bench (`restore`), whose bias stays steady, leaves 7.3 to 11.0 mV at every corner; the macro's regulator does not keep the bias steady (R18). | restore; startup_10m_* |
| R20, R32, C1 | Ring rows `ring_drift_*`, `ring_supply_*`, `ring_settle_*`, `ring_wake_*` (benches ring_10m, ring_50m). | Open: the ring is the first cut's (no regulated rail from a flat reference, resistor DAC); drift -426 to +298 ppm/C (10 MHz) and -466 to +588 ppm/C (50 MHz) against the rows' 200 (the architecture now asks 33); supply within 0.01 %/mV except 50 MHz ss_cold (+0.023); settling within 0.03 %; at a wake after 15 C or 30 mV -0.25 to +0.53 % (10 MHz) and -0.11 to +0.81 % (50 MHz) against 0.1 %. The ring the architecture now asks is signoff/pending ring_v2. | ring_10m, ring_50m |
| R21, R34 | Start-up benches: the trim from the ring's DC unit currents with ek_reg's IREF and the ring's real loads, confirmed by a transient with ek_drv switching into the pins (`confirm_error_pct`); RINJ's mean frequency over INJECT against f_SS (`inj_error_pct`, own rows +-0.1 %). | tt: inj_error +0.004 % (10 ohm) and -0.011 % (40 ohm); ss_cold -0.054 %, ss_hot +0.023 to +0.080 %; ff_hot +0.235 % (10 ohm) and no figure for 40 ohm (its confirmation read +0.160 %: the ring runs fast while the driver switches, and that crystal ends its record at 67.7 % of steady). | startup_10m_* at every corner |
| R22, R31 | The README's bench table (CPU-minutes and steps a second from this run). | Open (ci_time): 829 CPU-minutes (user time) in 109 minutes on 8 cores, against the aim of 240; the 10 MHz start-up benches take 38 to 55 minutes a run with eight side by side, 130 to 140 steps a second in the wake. The loop benches, which need 27 to 45 CPU-minutes a corner, are stopped at 15 minutes. | this run |
| R23 | Steady runs start from the pre-run twin's end state, static RUN levels, no logic, no HOLD (1,100 cycles at T/100); they print `env_slope_frac` and `bias_drift_pct`. | 10 MHz: the steady window holds from its first cycle at every corner that ran; envelope slope -0.015 to +0.11 of the free decay rate, bias drift -1.3 to +4.7 % over the window. 50 MHz: the pre-run (Q/10 twin, 800 cycles) has not settled at tt, ss_cold and ss_hot (slope -0.18 to -0.31 against the bench's 0.1); 1,600 cycles settle it at tt (slope -0.03 at Q/10, -0.0004 at Q/4; scratch, 2026-12-23), not taken into CI for its time (see R22). | startup_* at every corner |
| R24, R25 | The logic's repairs and CAL. | Waits for the logic's issue (ctrl_cal, ctrl_damp, fault_R5, fault_R6, fault_R9). | none |
| R26 | Bench `reg_match`, ten mismatch draws at tt (row `reg_amplitude_match`, samples). | Met: sigma/mean 1.41 % over ten draws (limit 1.67 %, so 3 sigma within 5 %). | reg_match at tt, 10 samples |
| R27, R37 | Trim coverage benches from simulated frequencies; the start-up benches' own trim search and its confirmation. | Open for R27: the coverage still rests on a spline through simulated codes, and the codes that bound the worst gap are not simulated. Coverage now: 10 MHz 0.022 to 0.036 % in all 40 runs; 50 MHz 39 of 40 (one operating point does not finish in the resistor DAC, trim_50m). R37: the search's code lies within 0.094 % of f_SS at tt (10 ohm; 0.085 % for 40 ohm), and the confirming transient with the driver switching reads +0.021 and +0.032 %. | trim_10m, trim_50m; startup_10m_* |
| R30, R38 | `make tolerance` (the worst crystal of each range woken at f_SS*(1 +- 0.001), tt). | Not run on this commit. | none |
| R33 | Drive duty at the pins (`drive_duty_xo`) and lambda from the drive's fundamental (`lambda`). | Open: the ring's output duty is still the first cut's, 0.337 at tt (0.219 at ff_hot), so lambda is 3.25 to 3.34 at tt and 2.26 at ff_hot against the 3.65 that NINJ assumes. ek_drv alone keeps a 50 % RINJ at 50.2 to 50.3 % (row `drv_duty_pct`). A ring starved on both sides, 50 % by construction, is designed but not in this cut (doc/failures.md, ring item 16). | startup_10m_*; drv |
| R35 | ek_sq's glitch-free gate holds CLK low until READY (rows `clk_before_ready_*`). | Met wherever a wake ran: 0 CLK pulses before READY at every 10 MHz corner. | startup_10m_* |
| R36 | AMP_OK with hysteresis (80 % up, 76 % down taps). | READY 142.7 cycles (10 ohm) and 287.7 cycles (40 ohm) after the wake at tt, 73 to 77 cycles after the release; the chattering is not read separately. | startup_10m_* at tt |
| R36, 50 MHz | ek_reg read: VSET's divider is off in sleep; VR restarts from VSS each wake. | Open: READY late, 10 ohm overshoot; the datasheet states both. No figure (pre-run). | `netlist/ek_reg.spice` read |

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

## The wake of the present circuits, read cycle by cycle

What was read: the 10 MHz 40 ohm wake at tt of CI (`bash .ci/run` on a clean clone of 7afe543,
2026-12-23; `build/signoff/ermkick/spec/startup_10m_r40/tt/wake_record.npz`), XI, XO, EN_DRV and
the amplifier's bias sampled over the record, and its plot `doc/startup_10m_r40.png`. Not read:
the other crystals' records and the other corners' waveforms; the netlists were not read again in
this pass.

1. **Before the injection** (cycles 0 to 15 after the wake) the amplifier runs at its start bias,
   1.57 uA (2.75 times the 40 ohm crystal's steady 0.571 uA), XI at 0.09 to 0.28 V and XO at
   0.09 to 1.15 V.
2. **During the injection** both pins swing rail to rail; XI's mean is 0.730 V and XO's 0.466 V:
   the ring's duty of 0.34 at RINJ (XO high a third of the period) puts 0.26 V of difference
   into the pins' means and costs the drive's fundamental (lambda 3.34 against 3.65, R33).
3. **At the release** (cycle 214.4) XO sits at VSS for about a cycle while XI swings about 0.78 V;
   the pins' DC converge within about 6 cycles (XI 0.331 V, XO 0.224 V at cycles 220 to 222),
   within 28 mV by cycle 250 and 16 mV by cycle 300.
4. **The bias after the release** stays at the start bias (1.33 to 1.45 uA) through RESTORE and
   HOLD up to about cycle 300, then the regulator drops it to 0.013 uA (2 % of steady) by cycle
   500 and holds it there past cycle 1,000; at cycle 1,900 it is 0.074 uA. The envelope meanwhile
   stays at 1.05 to 1.09 of steady, decaying at the crystal's own rate. The start-up figure is not
   affected, but the bias is far from steady for thousands of cycles (bias_settle rows), and with
   M1 almost off XI's DC falls to about 0.2 V, under its 0.21 V peak, so XI's trough reaches 7 mV
   below VSS at cycle 1,000. A bias floor in the regulator, or a landing nearer 1.0, is the
   designer's next step (doc/failures.md).

