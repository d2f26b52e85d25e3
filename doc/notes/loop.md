# Regulator loop bench (benches/loop.py): failures met

Design notes of the loop bench, merged into `doc/failures.md`. Each: what failed, its cause,
its fix. Runs at tt (1.2 V, 27 C) unless said, outside signoff unless said (scratch decks).

1. **Restart from a saved state stopped at the first step ("timestep too small", 1.2e7 A in the
   crystal's inductor).** Cause: the `.ic` list forced both ends of L_m (XI and the crystal's
   inner node m1) to values that differ by the interpolation error; in the operating point an
   inductor is a short, so the forcing drove an absurd current through it. Fix: no `.ic` on the
   crystal's inner node m1 (L_m's short sets it), nor on the far side of a zero-volt source; the
   state is taken at a peak of the motional current, where L_m carries no voltage anyway.

2. **The same deck gave two different operating points (sink current 0.86 and 0.89 uA, XI's DC
   1.3 mV apart) for two stop times.** Cause: not found; the transient's operating point of
   ngspice-45 (after gmin stepping) put MB's drain at 3.7 mV in one run and 1.9 mV in the other
   (MB in deep triode), every other node equal; a plain `.op` gives the second at any reltol.
   Fix: none needed in the bench (the settling run forgets its start), but runs are compared by
   their settled state, never by their first microseconds.

3. **"Steady state" after a 200-cycle settling was not steady.** The envelope was within
   1 % after 200 cycles at 10 MHz, but the bias still moved by 20 % over the next 500 us (tt,
   40 ohm). Cause: XI's DC follows XO's only through ek_amp's rhigh (11 MOhm) in 40 to 100 us,
   and the loop settles with 1/w_c, or, with the regulator near its limiter (40 ohm at 10 MHz
   since VSET was raised), with the envelope's self-limiting pole p_e (660 1/s): a millisecond.
   Fix: the bench settles on a twin crystal with Q/8 (10 MHz) or Q/4 (50 MHz), its series
   resonance moved to cancel the extra pulling (the steady state does not depend on Q), with a
   DC servo holding XI's DC on XO's until t_rel; it prints the amplitude's distance from its
   equilibrium at the bias found (op_amp_error_pct, from the open-loop eps pair) and fails
   above 5 %. The open-loop and closed-loop runs come in +/- pairs whose antisymmetric half
   cancels what drift is left.

4. **A first twin crystal at Q/4 seemed to settle elsewhere (bias stuck near the limiter,
   amplitude rising).** Cause: ek_reg's set point had been raised (netlist of 23:29) between the
   reference runs and the twin runs; with it the 40 ohm crystal at 10 MHz really needs a bias
   near the limiter. Fix: compare settling methods on the same netlist only.

5. **A servo with an adaptive target (to keep XI's natural offset from XO) gave no speed-up.**
   Cause: a servo that sees only node voltages cannot find the natural equilibrium faster than
   the node's own R*C (for servo plus node the product of the two rates is the target's rate
   over R*C); it only followed XI. Fix: plain servo to XI = XO (the natural offset at steady
   state is a few mV at typical), released well before the state is taken.

6. **DET's ramp in the open loop ran against the amplitude's at 50 MHz (30 ohm) over an 8 us
   record, giving a negative DC loop gain; at 20 us it was flat.** Cause: besides the envelope's
   ramp, DET carries a slower settling of the direct path (a bias step moves XO's DC at once and
   XI's slowly, and the detector sees XI's DC through its 1 pF / 2 MOhm coupling); a ramp-only
   tail read it as part of the ramp. Fix: the tail fitted is the ramp plus one exponential
   (looplin.step_transfer), transformed exactly; L then agrees from a 10 us to a 60 us record
   (L(0) 21.5 to 20.4, margins within 1.5 degrees), and the bench fails when DET's remaining
   fast part still moves by more than 10 % of its response over the fitted tail.

7. **The budget of 5 minutes a run is not met (first cut).** Cause: the steady state alone takes 1,500
   (10 MHz) to 2,000 (50 MHz) crystal cycles even with the twin crystal and the servo, and each
   crystal needs four open-loop runs of 150 to 750 cycles. Measured at tt: 10 MHz 7 min wall,
   12 min CPU; 50 MHz 11 min wall, 20 min CPU (two crystals side by side). Fix: none within the
   method; the configuration's `minutes = 20` holds.

8. **Open-loop runs at T/50 spoilt the loop gain (10 MHz, tt).** With every run at 50 steps a
   cycle the bench ran in 416 s instead of 825 s, but the ramp fit's residual rose from 0.8 to
   11 uV, DET's fast part still moved by 20 % of its response over the fitted tail (limit 10 %),
   and the 40 ohm margin came out as -99 degrees. Cause: the peak detector charges DET in a
   short conduction angle at XI's peak, and at T/50 the few steps inside it fall at a phase
   that beats with the oscillation, so DET's per-cycle mean carries about 10 uV of sampling
   ripple against a response of about 100 uV. Fix: only the settling run (step 1) uses T/50;
   its equilibrium is T/100's (A0 0.384574 against 0.384564 V, I0 0.6809 against 0.6804 uA,
   DET0 equal to 10 uV); the trapezoidal rule warps its frequency by -940 ppm, so the steady
   frequency is now read from the first open-loop run at T/100. Runs: scratch, tt, 10 MHz.

9. **At ss_cold the 10 ohm crystals never settled (bias drift 258 % over a record at 10 MHz,
   -71 % at 50 MHz; XI 108 mV off XO).** Cause: the bench's settling twin, not the circuit.
   (Figures: the settling run alone with its trajectory saved, ss_cold, scratch.) The
   twin's loop crosses over at KQ times the bench crystal's; the 10 ohm crystals' loops are
   already fast (crossover 49 krad/s at 10 MHz tt; at 50 MHz the envelope part alone crosses
   at 387 krad/s at tt and 273 krad/s at ss_cold), so with KQ = 8 (10 MHz) and 4 (50 MHz) the twin's crossover sat at or above
   ek_reg's output pole (333 to 630 krad/s) and the twin's loop rang as a limit cycle: at 10 MHz
   ss_cold the sink current swung from 0.0003 to 0.42 uA and XI from +62 to -149 mV off XO
   between 50 and 130 us, settling only after 200 us; at 50 MHz ss_cold, after the servo's
   release at 25 us, a 35 us oscillation with XI up to 214 mV off XO and the amplitude from
   0.31 to 0.356 V went on to the end of the run. Fix at 10 MHz: KQ per crystal (SETTLE), 8 for
   the 40 ohm crystal, 3 for the 10 ohm one (with KQ = 2 the 10 ohm twin at ss_cold settled
   smoothly: sink current 0.159 uA, XI 25 mV off XO at 150 us). But 1,200 cycles are too few
   at ss_cold: `signoff sim signoff/ermkick.toml loop_10m --corner ss_cold -j 1` (2026-12-23)
   still gives, for the 10 ohm crystal, XI 97 mV off XO, a bias drift of -145 % over a record
   and an op error of 77 % (the servo is released while the bias still moves, item 10); the
   40 ohm crystal sits at the limiter (item 13). With 1,800 cycles (KQ = 3, scratch) it is no
   better: XI 67 mV off XO, sink 0.29 uA (0.16 to 0.17 uA in the runs that did settle), op
   error 71 %. Open: whether the 10 ohm crystal's loop at ss_cold carries a slow oscillation
   of its own (bias against XI's DC through rhigh), which a run of the bench crystal without
   twin and servo over a few milliseconds would show. Not fixed at 50 MHz: with KQ = 3
   (30 ohm) and 1 (10 ohm) over 1,200 and 1,400 cycles neither crystal settled even at tt (bias
   drift -20 % and -146 % over a record, amplitude 24 % from its equilibrium), so the first
   cut's KQ = 4 over 2,750 cycles stays, and the 10 ohm crystal at ss_cold still fails to settle.
   The settling at 50 MHz is bound by ek_reg's slew from its rail (item 11), not by the envelope.

10. **The servo released while the bias still moved left XI 0.1 to 0.2 V off XO.** (50 MHz
    10 ohm, ss_cold, release at 20 us: 114 mV, relaxing over XI's 100 us RC.) Cause: XO's DC
    moves at once with the bias, XI's only through rhigh. Fix: the servo holds XI on XO until
    n_free = 100 cycles (10 MHz) before the state is taken; the natural offset is a few mV (-0.005 to
    +0.06 mV at tt now).

11. **Neither a higher start amplitude nor initial conditions on VC and DET shortened the
    settling at 50 MHz.** With VPP_START = 0.39 (the old 0.36 started 13 to 15 % under the set
    amplitude: 0.2975 against 0.3456 V at 10 MHz ss_cold, 0.335 against 0.394 V at tt) and
    `.ic` VC = 0.30 V, DET = REP (the pair's balance, 0.4128 V at ss_cold: the steady DET is
    within 2 mV of REP at tt and ss_cold), DET still dips by 14 mV in the first microsecond (the
    detector's coupling capacitor starts from the operating point) and drives VC back towards
    the rail; the amplitude then overshoots by 7 % and decays at the envelope's own pole
    (5,000 1/s at 50 MHz): 200 us with KQ = 1. Kept: VPP_START = 0.39 (starts 8 % under the set
    amplitude at 10 MHz tt, 1 % over at 50 MHz ss_cold; about 7 % under at 10 MHz ss_cold,
    scaled from the 0.36 start); dropped: the `.ic` on VC and DET. Not fixed: the 50 MHz 10 ohm crystal
    needs more than 1,400 cycles to settle at ss_cold.

12. **Shorter open-loop and cross-check records moved the margin by 8 degrees.** With the
    10 MHz records cut from 400 to 350 cycles (eps runs 150 to 120, the closed-loop step 250 to
    150), pm_low_esr went from 81.6 to 89.9 degrees at tt (pm_env unchanged at 86.0) and the
    step's measured overshoot read 54 % over a record of 0.1/w_c. Cause: the 10 ohm crystal's
    L crosses over at 1.9/T (T the record), where the fitted tail (XI's DC through rhigh, seen
    by the detector) still weighs; the cross-check's last ten cycles are not its final value.
    Fix: the records stay at 400, 150 and 250 cycles at 10 MHz; the cost cut comes from step 1
    only.

13. **ss_cold, highest-ESR crystals: the regulator sits on its limiter (circuit, not bench).**
    10 MHz 40 ohm: VC0 = 0.815 V (the pair's output at its rail), ek_reg's sink 0.453 uA, G(0)
    0.13 uA/V (62 uA/V at tt), L(0) = 0.030, and the amplitude stops at 0.295 Vpp, under the
    set point (the 10 ohm crystal settles at 0.3456 Vpp) and under the 0.3 V window; 50 MHz
    30 ohm: VC0 = 0.798 V, sink 1.46 uA, L(0) = 0.17, 0.3005 Vpp. The limiter (MLIM on MSD,
    fed by MPS and, at 50 MHz, MPSX) gives, with HOLD high (operating point of ek_reg alone):
    0.895 uA (10 MHz) and 2.78 uA (50 MHz) at tt, 0.454 and 1.47 uA at ss_cold: it falls by
    half from tt to ss_cold (rhigh at its high corner in a beta multiplier, I ~ 1/R^2, and the
    cold mobility), whereas the 40 ohm crystal's steady bias falls only from 0.675 uA (tt) to
    about 0.53 uA (ss_cold, from K_i/p_e = 0.33 V per e-fold of bias at the limiter and 0.05 V
    missing). The architecture asks for a limiter (start bias) of 1.5 to 2 times the worst
    crystal's steady bias at every corner; at tt it is 1.33 (10 MHz) and 1.57 (50 MHz), at
    ss_cold under 1. Proposed fix (ek_reg is not this bench's to edit): XMPS 3u -> 6u and
    XMPSX 9u -> 18u (l = 1u): limiter 1.55 / 4.43 uA at tt, 0.81 / 2.30 uA at ss_cold, 1.45 /
    4.20 uA at ss_hot, 2.95 / 8.49 uA at ff_hot (10 / 50 MHz; 50 MHz gains only 1.6 times, MPSX
    and its switch XMSX run out of headroom). On a scratch copy of the cells, 10 MHz 40 ohm at
    ss_cold (steps 1 to 5 of this bench): VC0 = 0.369 V, sink 0.532 uA, 0.340 Vpp, L(0) = 30,
    pm 81.7 degrees (envelope part 90.1), op error 1.3 %, bias drift 2.2 % over a record; 50 MHz
    30 ohm at ss_cold: off the limiter too (VC0 = 0.470 V, sink 1.84 uA against 2.30, 0.329 Vpp,
    L(0) = 11.4), but its op error is 14.8 % (XI 79 mV off XO: step 1 not settled), so no margin
    is established there. The
    start bias under HOLD rises by the same factor (50 MHz tt: 32 x 4.43 = 142 uA against the
    architecture's 70 to 95 uA), so the spread of the limiter over corners (x 0.5 from tt to
    ss_cold) is the real fault: a limiter current with less spread would serve both.

14. **ss_cold, 50 MHz 10 ohm: a real margin of 32 degrees.** Settled for longer (op error
    0.37 %, bias drift 2.9 % over a record), the loop crosses over at 3.2 Mrad/s with 32 degrees
    (pm_tran 30, the envelope-only product 45 degrees at 273 krad/s); at tt the same crystal
    gives 79 degrees at 2.4 Mrad/s (env 54 degrees at 387 krad/s). The crossover lies far above
    ek_reg's output pole (333 krad/s at ss_cold) on the direct path (a bias change moves XO's
    DC, XO moves XI's through C_0, the peak detector reads XI's DC as amplitude), and at
    ss_cold the detector's own pole (3.6 Mrad/s against 6.0 at tt) adds 40 degrees of lag there.
    The envelope part alone is short too: L(0) = 77 with ek_reg's pole under the crossover.

15. **The cost target of 7 CPU-minutes a run is not met.** Cause: of the first cut's cost, step 1
    was 45 to 50 %; the open-loop and cross-check records cannot be shortened without moving
    the figure (item 12), nor run at T/50 (item 8), and at 50 MHz the settling is bound by
    ek_reg's slew from its rail (items 9, 11). What was cut: step 1 at T/50 and, at 10 MHz,
    1,200 cycles a crystal instead of 1,500 (KQ per crystal, servo released 100 cycles before
    the end). Measured by `signoff sim signoff/ermkick.toml loop_Xm --corner tt -j 1`
    (2026-12-23), the two crystals as two processes:

    | bench, tt | transient points, all runs | sim_cpu_s | wall | pm_deg (first cut) |
    |---|---|---|---|---|
    | loop_10m, first cut | about 668,000 (from its run lengths) | 825 s | 467 s | 81.66 |
    | loop_10m, now | 466,000 | 586 s | 328 s | 81.56 (pm_high_esr 94.3, was 95.7) |
    | loop_50m, first cut | about 1,144,000 (from its run lengths) | 1,138 s | 599 s | 79.43 |
    | loop_50m, now | 881,000 | 1,150 s | 627 s | 79.48 (pm_high_esr 99.2, was 104.0) |

    sim_cpu_s is the summed wall time of the ngspice runs and follows the machine's load: the
    50 MHz run now took 1.30 ms a point against 0.99 ms in the first cut's run (load average
    about 5 on 8 cores), so its 23 % fewer points did not show. Fix proposed, not made: the
    open-loop records on the twin crystal too (K_i and p_e scale with KQ exactly, the direct
    path does not), which needs the fitted tail split into its envelope and direct parts and
    its own check against the bench crystal.

16. **The settling run stopped with "no motional-current peak inside the last cycle" although the
    10 ohm crystal oscillated at 0.41 Vpp** (`signoff sim signoff/ermkick.toml loop_10m --corner
    tt -j 1`, 2026-12-23). Cause: the largest sample over the last 1.5 cycles at T/50 fell on
    the window's first sample. Fix: the state is taken at the last interior local maximum of
    the motional current.

17. **With ek_ring and ek_drv in the runs, the settling run took 157,000 time points for 1,200
    cycles at T/50, 2.6 times its step** (scratch run of step 1, tt, 10 MHz 40 ohm). Cause: no
    chgtol, so the truncation error of the charges at the disabled blocks' nodes cut the step.
    Fix: chgtol = 1 pC, as in the start-up benches: 61,000 points.

18. **10 MHz 40 ohm at tt: the bias still drifted by 8 % over an open-loop record, and the step
    model missed the simulated step by 14.6 %** (same run). Cause: this crystal's loop crossed
    over at 3 krad/s (its amplitude hardly moved with the bias, L(0) = 2, with the regulator's
    gain of that run), so the Q/8 twin settled for about one loop time constant. Fix: Q/16
    for the 40 ohm twin, the error amplifier's gain raised (L(0) = 28 now), and 1,600 cycles.

19. **The step model still misses the 40 ohm crystal's simulated closed-loop step by 19.5 %
    (limit 5 %), with 16 % overshoot in the simulation and none in the model** (`signoff sim
    ... loop_10m --corner tt -j 1`, 2026-12-23, record 0.44/w_c). Not fixed: see the table of
    runs in the ek_reg notes. The margins themselves (73.1 and 81.9 degrees) come from the
    open-loop records, whose checks pass except the 10 ohm crystal's bias drift (6.1 % over a
    record, limit 5 %).

20. **Cost.** With ek_ring (disabled) in every crystal run the transient runs at about 290 points
    a second against 1,060 for ek_reg alone, and a 10 MHz run costs 1,600 CPU-seconds, a 50 MHz
    run about 1,850: the 5 CPU-minute budget is not met. The ring is open from IREF in RUN
    (EN_RING low opens ek_reg's IREF sink), so it loads nothing the loop sees, but it stays in
    the runs as the block that loads IREF.
