# ermkick: design failures met

Each failure met while designing, its cause and its fix. Scratch runs are named by what they held
(typical corner, 2026-12-22 unless stated).

## Amplifier and regulator (ek_amp, ek_reg, ek_sq)

| what failed | cause | fix |
|---|---|---|
| The regulator's VC swung 0.05 to 0.72 V at the crystal frequency; the supply current pulsed to 250 uA and the loop did not regulate (reduced-Q crystal run, 10 MHz). | The detector's gate network (AC coupling into a resistor to VR) put the 10 MHz swing onto the unbypassed divider taps VR, VR + VSET, so the replica rippled too; VC had no capacitance, so the OTA passed the ripple to MB's gate. | 2 pF on VR (CVR) and 1 pF on VC (CVC): the OTA's output pole, about 1 Mrad/s, sits above the 50 MHz loop crossover and 60 times under 10 MHz. |
| The OTA's output sat at its floor (0.1 V) with the amplitude 40 % above the set point. | MB (20/0.5 um) was so wide that 0.1 V of gate still sank microamperes: the sg13_lv NMOS conducts a microampere at 0.18 V at W/L = 20. | MB 2/1 um: 0.1 to 3 uA for VC = 0.17 to 0.35 V, inside the OTA's output range. |
| The reference core ran at 1.5 uA in MN1 but 0.18 uA in MN2, IREF 8 uA instead of 1 uA. | The start-up transistor MSU3 stayed on: its pull-down MSU2 (4/0.13 um) barely conducts at NB = 0.22 V, short channels having the higher threshold. | MSU2 4/1 um, MSU1 0.15/100 um (about 50 nA); RREF 500 kOhm (MN2's body effect adds to nVt ln 8). |
| With a 0.2 pF detector coupling capacitor and a 5 MOhm bias resistor, the detector saw 0.62 of XI's swing; the regulated amplitude rose until XO clipped and the loop lost control. | The 5 MOhm rhigh carries about 160 fF of its own capacitance, of the order of the coupling capacitor. | 1 pF coupling, 2 MOhm bias resistor: 0.9 of the swing; its loss on XI is 3 % of the 10 MHz 40 ohm crystal's. |
| After HOLD fell, VC ran to its upper rail and the bias to 0.5 mA; the amplitude overshot 20 % and then fell at the crystal's own rate, milliseconds (steady run with a stand-in ring). | A DC glitch at the detector's gate when HOLD released it, and an error amplifier with no limit on the bias it can ask for: above the set point only the crystal's own loss brings the amplitude down. | The series limiter MLIM (gate at the start-bias diode): the bias can never exceed the start bias; HOLD now pulls VC up and MLIM sets the start bias, and the detector stays on XI (no glitch). |
| At 50 MHz the start bias was 10 uA, not 80 uA, and the amplitude decayed. | MB (W/L = 1) in triode at the OTA's highest output dropped 95 mV, which took MLIM's gate drive away. | A mirror of 32 at 50 MHz (MPX switched in by RANGE), so the sink spans 0.1 to 3 uA over both ranges; MB 2/1 um. |
| RESTORE cost 3 % of the amplitude at 10 MHz. | Its switch was 8 kOhm, not the 15 kOhm of the plan: across the pins it adds Re{1/(G + j omega C_L)}, about 1.1 kOhm, to R_m. | MR 0.3/1.6 um, 25 kOhm: about 1 % over the 32 cycles. |
| ff_hot (1.26 V, 85 C, fast): the 10 MHz crystals stopped; with the regulator at its limit the amplitude decayed to nothing, XI's DC at 0.6 V and XO's at 0 (CI run, start-up benches' pre-run). | The tri-stated ek_drv sources 230 nA into each pin at ff_hot (2.3 nA at tt; DC operating point of ek_drv alone, EN low, pins at 0.2 V): its 96 um pull-ups at 85 C against ek_amp's 11 MOhm self-bias lift XI's DC by volts, M1 saturates and XO sits at VSS. | Not fixed in this cut (signoff/pending drv_leakage): the pull-ups' off-state needs a leakage under about 2 nA at 85 C fast (longer or stacked pull-ups, or a pin bias that a leak cannot move). |
| ss_cold (1.14 V, -20 C, slow): the 10 MHz 40 ohm crystal's steady amplitude is 0.271 Vpp, under the 0.3 V window (CI run). | The start-bias limiter halves from tt to ss_cold (the reference's rhigh at its high corner, cold mobility) and the 40 ohm crystal needs nearly the same bias: the regulator sits on its limit. | Not fixed in this cut (signoff/pending reg_limiter_spread). |
| ek_drv: the off-state fix by reverse gate drive alone, rails 0.25 V inside VDD and VSS (first try, ff_hot). | A raised pull-down rail is the source of its device for a pin below it: a pin at 0.1 V took 3.9 nA from a 0.25 V rail. A floating header rail does not sit inside VDD, the header's leakage lifts it to VDD. | The rails are joined when off and held by a diode (MCL) on the header's own leakage: 0.1 V at ff_hot, lower where leakage is small. The pull-up's rail then sits below every pin, and its gate is 1.1 V past it. 2.0 nA at most for a pin held at 0.1 to 0.5 V, 1.0 nA at the amplifier's DC (ff_hot). |
| ek_drv: the pin duty read 48.9 % at XO and 50.8 % at XI (50 MHz, ff_hot). | The bench's RINJ itself had 49.3 %: 1 ns source edges into the ring's output inverter, whose threshold is not VDD/2. | Bench: the ring's output stage is fed with sharp edges (the divide-by-two's) and RINJ's own duty is printed. The driver adds under 0.6 %. |
| ek_amp: the first servo (one transconductor into XI, reference XF through 54 MOhm) pushed XO 150 mV away from XI within 30 us of RESTORE's end (10 MHz, tt). | XF lagged XI's DC by 50 us; the servo holds M, the pins' mean, on XF, so XO moved against every change of XI; XO's trough reached VSS, M1's current fell and XI rose further. | XF through 10 MOhm to its own 0.2 pF (2.5 us), preset at RESTORE. |
| ek_amp: with the K path (the current into XO that cancels M1's pole) referred to XF, the hold rang for 100 us with 50 mV (10 MHz, tt). | At DC that path moved M1's current by 6 times the servo's, a loop through XF and M1's bias. | Its reference is M low-passed (RLP, CLP): the path has no gain at DC. RLP short (5 MOhm), because the end capacitance of a 20 MOhm rhigh on M cost 10 degrees. |
| ek_amp: the servo held 10 nA to 15 mV at ff_hot with the crystal running, 2 mV without it. | XI's DC (0.16 V) sat under its 0.19 V amplitude: XI and XO swung below VSS, the servo's output mirror at XI rectified, and the driver's off pull-down conducted into the pins at the trough (10 nA). | M1 at minimum length (20u/0.13u): its halo raises V_GS 0.1 V for gm/I within 7 %, so the troughs stay above VSS. The servo's output is a 45 nA mirror behind a gain stage, so rectification at XI costs a few nA. |
| ek_amp: the servo's DC hold had up to 10 mV of offset (ff_hot, 50 MHz). | In weak inversion at 85 C a 1u/4u mirror whose output sits 0.23 V above its diode copies 18 % high; the output sits on XI, 0.25 to 0.45 V, the diode near 0.1 V. | The output mirror (MV, MO) at L=16u (7 %); the pair's load diode sized so its drain sits at V1, the other mirror's drain. |
| ek_amp: at RESTORE's end the servo pushed XI up and XO down by 8 to 18 mV (10 MHz, tt). | The tie of two MOS switches rectified the pins' swing: its midpoint T sat 10 mV under the pins' mean, and the servo's references, preset to T, started off balance. M itself, the servo's sense node, still lagged the pins' return from the rails (2.75 MOhm). | The tie is rhigh (12.6 kOhm a side) with a small switch behind it, where the swing is small; RESTORE presets M to T as well. A transient of up to 15 mV remains: the pins' DC balance under the swing differs with and without the tie, and the servo takes about 100 cycles (10 MHz) to move from one to the other. |
| ek_amp (servo bench): XI - XO read in 2 us windows wobbled by 5 mV with a 20 us period. | The windows held no whole number of cycles: trapezoidal integration at T/25 runs the crystal 0.5 % slow, and a fraction of a 0.35 V swing stayed in each mean. | Means over whole cycles, from one rising zero crossing of XI - XO to another. |
| ek_amp and ek_drv (benches): figures printed as a vector of thousands of values, or scaled by a waveform. | In an ngspice control block, `vdd` names the node's vector, not the deck's parameter. | The supply's value is written into the deck by the bench. |
| ek_amp (servo and restore benches): a transient stopped on a time step too small at ss_hot and at 1.26 V, -20 C. | Not isolated: ngspice named the supply node behind the bench's 1 nH, with largest steps of T/25 and T/30. | Largest step T/40, which ran at those corners. |
| ek_reg: the second cut's mirrors ran 1.4 to 1.7 times their ratio: IREF 1.57 uA for 1 uA at tt, 1.97 uA at ff_hot, the awake lines twice their current and ek_reg 4.8 uA awake (operating point of ek_reg alone, tt, 2026-12-23). | Drain-induced barrier lowering of the 4u/2u NMOS units at 0.1 uA: their diode sat at 0.155 V (0.067 V at ff_hot, not even saturated) against outputs at 0.4 to 0.8 V. | NMOS mirror and sink units of 2u/4u (diode at 0.21 V, 1.2 times at 0.6 V), one unit for each awake line, IREF from seven units: 0.94 uA, and ek_reg 2.75 uA awake at tt. |
| ek_reg: with its output opened by HOLD, the error amplifier first had a gain of 582/V (sink current per volt of DET, over the sink current) and its output pole at 50 krad/s; the 10 MHz 40 ohm crystal's closed-loop settling still drifted by -269 % per 1,000 cycles at its end (loop bench step 1, tt). | A 0.4 uA tail with long loads and a 4 pF hold capacitor put the output pole under the envelope's crossover, with six times the first cut's gain. | RL (2.2 MOhm) across the load mirror and CVC 1.6 pF: 100/V and 0.63 Mrad/s, the first cut's transfer, with the hold kept. |
| ek_reg: ss_cold steady amplitudes 0.307 Vpp (50 MHz, 30 ohm) and 0.331 Vpp (10 MHz, 40 ohm) with VSET = 0.100 VDD, 2 % over the window's floor (loop bench step 1, ss_cold). | The detector's peak offset shrinks in the cold, and VDD is 5 % low there. | VSET = 0.108 VDD. |
| ek_reg: the 40 ohm (10 MHz) and 30 ohm (50 MHz) crystals had a loop gain of 2 to 3 where the 10 ohm ones had 13 to 19, and the 50 MHz amplitudes lay 9.3 % apart (loop benches, tt). | The sink's relative slope fell at the larger currents: MB left weak inversion, and MLIM in series leaves MB only nVt ln(I_limit/I) of drain voltage near the limit. The 40 ohm crystal at 10 MHz also runs with XO's trough near VSS (XI's DC is M1's V_GS, about 0.2 V), where its amplitude hardly follows the bias. | RL 6.6 MOhm (gain near 12) with CVC 0.55 pF, and the limiter's reference taken from the core's own mirror: loop gain 10 to 50, spreads 2.4 to 3.8 % at tt. |
| ek_reg: 50 MHz, ss_cold: start bias 1.44 times the 30 ohm crystal's need (loop_50m, ss_cold). | The limiter falls to 0.70 of its tt value at ss_cold while this crystal's need falls only to 0.95. | MPSX 13.5u to 15u: 2.06 times at tt, 1.52 at ss_cold (operating point of ek_reg alone); not rerun in the loop bench. |
| The datasheet gave READY 16 crystal cycles after the release and a 14 % overshoot for about 1,500 cycles (50 MHz, 10 ohm); in the 50 MHz range READY comes much later after a wake and the 10 ohm crystal overshoots further and for longer (wake runs of the whole macro at tt, outside the sign-off benches). | ek_reg's VSET divider is off in sleep (MPDV), so VR and CVR restart from VSS at every wake and settle through the divider's megohms; RESTORE's tie of DG to VR adds CC's charge to VR. Until VR settles the detector reads low: AMP_OK stays low and VC near the start bias; then the bias drops almost off and the crystal sheds the excess at its own rate. The 10 MHz wake is four to five times longer, so there VR has nearly settled at the release; the 50 MHz start-up benches stop in their pre-run, so no sign-off run of the present circuits reached this. | The datasheet states READY's rule, its latency by range and the overshoot in words, with no 50 MHz figure until a run of the present circuits gives one. The circuit is not changed: a VR settled by the release is the circuit's next step. |

## Benches and extractor

| what failed | cause | fix |
|---|---|---|
| The steady window was found on the rise of an overshoot (0.39 Vpp at its first and last cycle, 0.43 between). | The extractor compared the window's first and last cycles only. | The window is read over all its cycles: every cycle within 1 % of its first (the stricter reading); a test case (overshoot.raw) holds it. |
| "Timestep too small" at 2e-14 s on the damper's middle node. | The crystal's initial-current source fell in 1 ps, and the node between the two damper switches floats. | The source falls in 0.1 ns (tic). |
| ngspice printed "Error: time reversal ... in Icarus Shim VPI" in a steady run. | d_cosim's Icarus cannot step back when ngspice rejects a time step; the logic keeps its later time, so its inputs take effect up to one rejected step late (24 ps here). | Accepted and counted while under 1 ns (a fifth of the driver's margin to RINJ's edge at 50 MHz); any larger reversal fails the run; the benches print the count and the largest. |
| A start-up bench (10 MHz, 40 ohm, tt) had not finished after 40 minutes. | 134 time steps a crystal cycle where T/100 asks for 100, and 3.6 Newton iterations each at about 1 ms (190 PSP devices): the extra steps sat at CLK's and the ring's edges, where the local truncation error of the charges, bounded by chgtol = 10 fC, cut the step (neither trtol nor itl4 changed the count). | chgtol = 1 pC in every start-up run, in the trim search they use and in the ring-down bench: 101 steps a cycle, run time -46 % (150 cycles, 10 MHz steady run, tt: amplitude -0.02 %, frequency -20 ppm; ring-down Q error unchanged, 0.068 %). |
| The 50 MHz pre-run (crystal Q/4) never settled: its envelope swung +-3.5 % with a period of about 1,000 cycles. | With the crystal's envelope four times faster the regulator's loop crossed over near its OTA pole and rang. | At 50 MHz no pre-run: the computed motional current lies within 1 % of the settled one (typical). |
| The 50 MHz steady runs (1,200 cycles) never held 1 % over 1,000 cycles: 10 ohm drifted 9.9 %, 30 ohm 1.5 %. | The run starts with the logic's wake: HOLD puts the amplifier at its start bias (4 to 5 times the 10 ohm crystal's need) and the regulator's output at its upper rail; after RUN the amplitude overshoots by 14 % (10 ohm), the regulator sits at its lower limit, and the crystal sheds the excess at its own rate. | Steady run of 3,200 cycles at 50 MHz; the designer's fix, a regulator that keeps its last output through HOLD (bumpless hand-over), is listed in signoff/pending. |
| A trim run (50 MHz, ss_cold, mismatch sample 6) had not finished after its 10 minutes (CI run). | The operating point of one calibration code failed (dynamic and true gmin stepping and source stepping, singular matrix on the DAC resistors' inner nodes), and ngspice's fallback transient operating point did not end. | Not fixed in this cut: listed in signoff/pending (trim_50m); the other 39 runs of the row give 0.022 to 0.035 %. |
| `landing` (amplitude at release over steady) read 1.11 to 1.24 where the plots showed about 1.0 a few cycles later (tt start-up runs). | The driver leaves XI at VDD and XO at VSS; the first cycles' peak-to-peak at XI carries the pins' DC return through RESTORE (6 cycles at 10 MHz, 10 at 50 MHz). | A second figure, `landing_c10`, 10 to 12 cycles after the release (0.97 to 1.08 at tt); `landing` kept as the specification's first whole cycle. |
| `drv_run_na` printed -7 nA for ek_drv's current in RUN. | VPDRV runs from VDD to the driver's supply, so its current is positive into the driver; the bench negated it. | The sign dropped; the CI run prints 6.7 to 7.1 nA at tt. |
| The trim search of the start-up benches first got chgtol by writing it into the reltol string. | ringtrim built its option line from method and reltol only. | ringtrim.options() joins method, reltol and any further options; every ring bench builds its line with it. |
| The full-Q 10 MHz crystal in the macro lost 0.7 % of its amplitude in 600 steady cycles while the bias climbed 15 % (steady run at T/50, 40 ohm, tt). | Trapezoidal integration at 50 steps a period damps and warps the crystal (-1,300 ppm in frequency) and samples the amplifier's short conduction angle too coarsely. | Every full-Q run at T/100 (T/100 and T/200 then agree within 0.01 % in amplitude and 1 % in bias); only the Q/20 twin's pre-run runs at T/50. |
| CLK passed pulses before READY in the wake runs with chgtol 1 pC (10 MHz, tt). | The clock gate's latch (ek_sq) rang over one coarse time step: with 1 pC of charge tolerance the step control let a latch node jump through its threshold and back. | chgtol 0.1 pC in the start-up benches and the ring-down bench; the gate then holds CLK low until READY (zero pulses). |
| The supply node rang at about 500 MHz at every driver edge (start-up runs with a 1 nH supply lead). | The lead's inductance against the 100 pF on-chip decoupling, with little damping, at a step the bench did not need to resolve. | The bench supply (benches/supply.sp) is 1 ohm and 100 pF, no inductance: a power-management chip's regulator output as the specification states it. |
| Every wake run (start-up benches, CI run of 2026-12-23) stopped with "singular matrix: check node xtop.xcore.xring.rc2_m" although ngspice went on and finished. | In sleep every node of the first-cut ring's DAC sits at 0 V, and the operating point's first Newton attempt meets a singular matrix there; ngspice's dynamic gmin stepping then converges. The bench treated the warning as a failed run wherever it stood. | The benches accept that warning only when gmin or source stepping starts on the next line and completes (counted as `wake_op_singular_warnings`); anywhere else it still fails the run (tests/test_eklib_log.py). The ring's DAC of MOS unit sources (design review R22) removes the resistor nodes. |
| bias_start and reg_sleep failed with "Too few parameters for subcircuit type ek_drv" (CI run of 2026-12-23). | ek_drv gained the EN_AMP port (reverse gate drive in sleep) and the two decks kept the old port list. | Both decks wire EN_AMP. |
| The 50 MHz start-up benches gave no figure at tt, ss_cold and ss_hot (sign-off run of 58f2b19 and CI of 7afe543, 2026-12-23). | The pre-run's Q/10 twin still moved at -0.18 to -0.31 of its free decay rate after 800 cycles (limit 0.1): the regulator had not finished settling the twin. | 1,600 cycles settle it at tt (slope -0.03 at Q/10, -0.0004 at Q/4; scratch runs, 700 s each). Not taken into CI: the 50 MHz benches would then run their wakes at every corner and the run would pass CI's 120 minutes (signoff/pending, prerun_50m). |
| The loop benches gave no figure in the sign-off run of 58f2b19: tt and every 50 MHz corner stopped at their 40-minute time-out. | Each runs its two crystals as two ngspice processes, so eight of them put 16 processes on 8 cores beside the start-up benches; a corner needs 27 to 45 CPU-minutes (the disabled first-cut ring in every step). | Not fixed: CI stops them at 15 minutes (they give no figure either way) so the whole run finishes within 120 minutes; the fix is the ring's cheaper DAC and shorter records (signoff/pending, loop_bench_cost). |
| The 10 MHz start-up benches took 53 to 55 minutes with eight side by side, against their 60-minute time-out (sign-off run of 58f2b19). | The wake's 2,000 cycles at T/100 ran at 130 to 140 steps a second with eight ngspice runs at once, against about 300 alone. | Time-out 80 minutes; in CI they took 38 to 48. |
| After every 10 MHz landing the amplifier's bias fell to about 2 % of steady and stayed there for more than 1,000 cycles (10 MHz 40 ohm, tt: 0.013 uA against 0.571 uA from cycle 500 to 1,000, 0.074 uA at cycle 1,900; bias_settle rows -98 %). | The crystal lands at 1.08 to 1.17 of steady and the regulator, leaving HOLD at the start bias, has no floor: above the set point it turns the bias off until the crystal's own loss (a time constant of about Q/pi cycles) brings the amplitude down. | Not fixed (design review R18, signoff/pending bias_settle rows): a bias floor in ek_reg, or a landing nearer 1.0. |
| At ff_hot the 10 MHz crystals started in 566.9 cycles (10 ohm) or not at all (40 ohm, 67.7 % of steady at the record's end). | The first-cut ring's duty at the pins is 0.22 there (lambda 2.26 against the 3.65 NINJ assumes), and it runs +0.16 to +0.24 % fast while the driver switches. | Not fixed: the second ring (both sides starved, 50 % duty) is not in the schematic (signoff/pending ring_v2). |

## Ring (ek_ring) and its benches

From the ring's design notes (doc/notes/ek_ring.md, which keeps the runs behind each).

1. **Mirror ratios 5 times off.** A PMOS of w = 40 um in one finger (ng = 1) carried 20 uA where
   a 4 um one carried 10.6 uA at the same bias (the kit's model does not scale a single wide
   finger). Fix: every device has fingers of at most 5 um (ng = ceil(w / 5 um)).
2. **Fine DAC 16 times too strong.** Fine bits as long PMOS mirrors of P0 (L = 8.7 um against
   0.55 um) to reach a 1/1,000 ratio: in weak inversion the threshold's length dependence
   multiplied their current. Fix: no mirror for the fine bits; switched resistors on a divider.
3. **Fine reference settling 1 us.** A matched NMOS mirror for the fine bits needs large units,
   whose gate capacitance (about 13 pF) on a 0.4 uA diode settles in about 1 us. Fix as 2.
4. **Bias loop oscillates (relaxation).** The Vgs/R loop has a second, dead state and a positive
   path through the mirror P1; after the wake's overshoot it fell into the dead state and out
   again every 90 ns. Fix: D held at VDD in sleep (PPRE), a start-up current from IREF (PST),
   and a 600 fF dominant pole at D (CD). Settles to 0.02 % at cycles 17 to 20.
5. **Headroom at 1.14 V, -20 C (ss).** The stack P0 (diode) + M2 + X and the node D = X +
   Vgs(M2) (M2's source at 0.5 V raises its threshold) left P1 in triode: +0.025 %/mV and
   +420 ppm/K at ss_cold. Fix: M2 80 um / 0.13 um and P0 40 um (weak inversion), M1 at a lower
   density (4 um), which moves the slope negative; restored by the rhigh share and the ring
   NMOS length. P1 keeps about 0.11 V at ss_cold, -20 C: still the tightest point (figures below).
   A PMOS pass device for X (no stack) was tried and oscillated: X is then a high-impedance
   node with 1 pF of resistor capacitance inside the loop, and needs tens of pF of compensation.
6. **Supply sensitivity -0.024 %/mV.** With 1 um PMOS sources the fast edge of each stage, driven
   by the previous stage's slow ramp, falls from VDD to the trip in a third of the stage delay,
   so the period grows with VDD. Fix: sources and P0 at L = 0.6 um; their channel-length
   modulation raises the starving current with VDD by as much (0.5 um: +0.0023 %/mV,
   0.3 um: +0.0125 %/mV, 1 um: -0.024 %/mV, at tt).
7. **Codes in pairs (fine LSB missing for 1 us after the wake).** With the fine switches at VSS,
   an open bit's 5 MOhm resistor charged its own far-end capacitance (0.24 pF) through itself
   after the wake: 1.2 us during which the open LSB conducted. Fix: the fine switches sit at T,
   the resistors' far ends at VSS.
8. **RANGE inverted.** The range capacitors were switched in by RANGE high, while RANGE = 1 is
   the 50 MHz range (doc/blocks.md). Fix: RANGEB inverter.
9. **signoff sim ran 16 benches at once.** `signoff sim` uses every core and the locked trim rows
   have samples = 10: two benches started together ran 16 ngspice processes on 8 shared cores.
   Use `-j 1` (or 2) and `--samples 2` while designing.

10. **trim.py took 3 to 4 minutes a run** (80 runs in CI). Cause: every frequency came from a
    wake (EN rising) with 23 periods simulated and a run length sized for 40 % below the
    frequency; the drift, supply and sleep runs were in the same bench. Fix: running starts
    (EN high from the operating point, stage 1's output held low there, released at t = 0:
    the bias starts settled), 6 to 7 periods a code, run lengths from the measured ends
    (codes 0 and 4095) and the currents, calibration codes only in and around the window, and
    the ring's own figures moved to `benches/ring.py`. 54 to 63 s of one core on the shared
    machine (DC 12 s, ends 12 s, 8 window and spot codes 38 s): the 45 s target is not met.
11. **Spot check failed at ss_cold (0.056 % at 50 MHz, 0.100 % at 10 MHz).** Cause: not the
    interpolation. The calibration took periods 11 to 17 after the wake, where the bias loop
    is still settling at ss_cold, and by a different amount at each code. From running starts,
    ln f against ln I is smooth: 32 codes c*128 and 31 codes c*128+127 at 10 MHz, ss_cold, lie
    within 0.006 % of one spline (no structure error between coarse and fine codes). Fix:
    running starts; 0.014 % and 0.023 %.
12. **50 MHz frequencies scattered by up to 0.1 % from code to code** (running starts, trap,
    reltol 1e-4, step T_nom/80). Cause: with RANGE high the range capacitors' lower plates
    (r1..r5) float behind off switches and clamp each period on the switch's junction (r2 to
    r5 at -0.3 V), a stiff node where trap took large steps and rejected 30 to 40 % of them.
    Gear at reltol 3e-4 scattered as much; trap with the step at T_nom/300 or reltol 1e-5 did
    not (under 0.01 %). Fix: T_nom/200 at 50 MHz.
13. **Open, circuit: the 50 MHz ring remembers its range plates' charge.** From a running start
    at tt the frequency rises 0.06 % over 300 periods and is still rising (the plates' mean
    level falls, 0.367 V to 0.365 V over 5 us); the same start with the plates at the stage
    outputs' levels (.ic) runs 0.18 % faster over its 30 periods. In the macro the plates charge during
    CAL (the ring runs for ms) and leak towards VSS in sleep, so the ring woken at 50 MHz does
    not run at the frequency that was trimmed: an error of the order of 0.1 % that no bench
    measures yet (a start-up bench wakes from its operating point). Proposal: no floating
    swinging node: put the switch between the stage output and the capacitor's upper plate
    and tie the lower plate to VSS (the open switch then isolates a static plate), or keep the
    lower-plate switch and hold the plate with a second switch in RANGE's phase.
14. **Open, circuit: runts and a stall at the wake.** The second period of RINJ after EN is a
    runt at 50 MHz (0.12 of the steady period at tt, 0.25 at ss_cold, 0.07 at ff_hot; 0.86 at
    10 MHz tt), and at ff_hot, 50 MHz, the next period lasts 214 ns (10.7 steady periods, the
    bias loop's dead state of failure 4, briefly; 2.7 periods at 10 MHz ff_hot) before the ring
    settles. The logic counts
    RCNT's edges: a runt may count twice, the stall delays injection. ring.py prints
    wake_period_max and wake_period_min (RINJ); RCNT is not measured yet. Found when the
    wake run of ring.py, sized for 45 periods, held only 39 rising edges at ff_hot (fix of
    the bench: 0.5 us more in that run).
15. **Supply shifts changed sign against the previous bench** (10 MHz tt: -0.04 % for 30 mV
    before, +0.047 % now). Cause: the previous bench stepped the supply source alone, so EN
    and the code bits stayed at the old VDD while the ring's supply moved; in the macro they
    come from ek_ctrl on the same VDD. ring.py moves them together (alterparam vdd).
16. **A divide-by-two for a 50 % duty failed at the benches' time step** (a second ring design,
    scratch, 10 MHz and 50 MHz, tt). For the drive's 50 % duty (design review R33) the ring ran
    at twice the frequency into a divide-by-two of static transmission-gate flops, with and
    without non-overlapping two-phase clocks. At T/100 of the crystal the flops' bistable nodes
    jumped within one step and the divider missed or doubled edges; at 10 ps steps it worked,
    and chgtol 1e-15 gave "timestep too small". Fix: no divider; a ring starved on both sides
    by mirrored currents, whose duty is 50 % by construction, (3 t_f + 2 t_r)/(5 (t_r + t_f))
    at its output tap. That design is not in this cut's schematic yet (R22, R33 open).

## Logic (ek_ctrl)

| what failed | cause | fix |
|---|---|---|
| First plan: one `awake` flop with an asynchronous set (SLEEP low) and reset (RSTN). | The kit's only flop with set and reset, sg13g2_sdfbbp_1, is dont_use. | A latch with reset (woken_l, 0 only in OFF) and a flop with one reset (down_q, ASLEEP). |
| Yosys turned the behavioural wake latch (`if !RSTN q=0 else if !SLEEP q=1`) into a plain latch with gate `!RSTN or !SLEEP` and data `RSTN`. | That latch captures 1 when RSTN rises with SLEEP high: its data changes with its gate closing, and arrives first. A spurious wake. | The latch is the kit's sg13g2_dlhrq_1 (data tied high, reset RSTN) instantiated under `SYNTHESIS`; behavioural latch for simulation. |
| Bench: "went to ASLEEP on a dropped request" at a wake from OFF. | ASLEEP = woken_l AND down_q: a down_q left at 1 from an earlier sleep fell as woken_l rose, a zero-width ASLEEP pulse (a real hazard in gates). | down_q is also reset while OFF (reset = SLEEP AND woken_l), so it is 0 whenever woken_l rises; RSTN reaches it only through woken_l, after woken_l fell, so awake cannot pulse either. A glitch monitor now runs in every case. |
| Wrapper: "Arrays of arrays not allowed" with the caller's node `in[3]`. | ngspice puts the caller's node names into the subcircuit's XSPICE lines; a bracketed name reads as a vector inside a vector. | Every port meets the bridges through a 1 ohm resistor on a node of its own; no port node is on an XSPICE line. |
| d_cosim loaded nothing: "mismatched XSPICE/co-simulator input counts: 28/0", all outputs low, no error. | ngspice lowers the case of the sim_args path (and does not expand environment variables there, only in `.include`). | The wrapper names `$ROOT/build/rtl/ek_ctrl.vvp`; signoff replaces $ROOT and links the file; `make rtl` writes build/rtl/ek_ctrl.spice with the root in it (warns if the root has upper case); the smoke test fails on it (ninj_seen = 0, exit 1). |
| CI on a clean clone under a path with upper case (`mktemp -d`, 2026-12-24) stopped in `make rtl-cosim`: "Unable to open input file", ninj_seen 0; the start-up benches refused such a path too (eklib.ctrl_wrapper). | Both wrappers named the compiled logic by its absolute path, and ngspice lowers the case of a sim_args path. | Every run names it ek_ctrl.vvp in its working folder: the benches link it into their run folders, and `make rtl-cosim` runs from build/rtl. Under a mixed-case copy of the tree the smoke test and a run through eklib.ctrl_wrapper give ninj_seen 229, failures 0. |
| Smoke test reported a cut pulse (0.053 of a pulse) that was not there. | The area of the thresholded product `(v > VDD/2) * (v > VDD/2)`, a step function sampled at time points, is off by up to half a step per edge. | The area of the product of the piecewise-linear waveforms themselves, exact under trapezoidal integration. |

## Extractor and crystal ring-down bench

- Ring-down bench, first version: the operating point was singular (pins floating between
  capacitors), ngspice fell back to a "transient op" and started the crystals with 44 uA and
  86 uA instead of 100 uA and with 82 V and 394 V on motional nodes, and said so only on
  stderr. Cause: no DC path at the pins. Fix: 1 TOhm from each pin to VSS (2.5 uohm in series with R_m).
- Ring-down bench: `meas rms` over windows of 20 cycles read Q with 0.02 to 0.35 % of scatter
  that grew with the run's length. Cause: the RMS windows' ends and ngspice's interpolation in
  them (3e-5 of the amplitude). Fix: the loaded crystal's stored energy at two zero crossings
  of the same phase: all four crystals now read the trapezoidal rule's own +0.066 % within
  0.003 %, over 200 cycles instead of 600 (0.35 s).
- An inductor's `ic=` is ignored without `uic` (checked: a 1 mA ic gave 0). Fix: the motional
  current is set through the operating point by a current source across L_m that falls to zero
  at 1 ps.
- ngspice control language: `foreach` reads `10m_r10` as the number 0.01, `$x.x1` takes `x.x1`
  as the variable's name and `$x[` as an index. Fix: quoted names and `{$x}` everywhere.
- spicelib: `RawRead(path)` reads the header only (`traces_to_read` defaults to None), and
  `get_axis()` then fails with "This RAW file does not have an axis". Fix: pass the traces.
- Extractor, first version: 0.3 % of per-cycle amplitude noise at 8 points a cycle, which put
  the steady window 148 cycles early (the 1 % drift criterion moves by 1.25e-5 a cycle there).
  Causes: linear crossings, the trapezoidal moving mean whose window ends fall between samples,
  and a running median of cycle lengths that repeated a distorted first cycle at the record's
  start. Fixes: crossings and extremes through the local sinusoid, a third-order running
  integral, a median window that shrinks at the ends (errors 7e-5 at 8 points a cycle, 1e-9 at
  100).

## Regulator loop bench (benches/loop.py)

From the loop bench's notes (doc/notes/loop.md, which keeps the runs behind each).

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

16. **The settling run found "no motional-current peak" in its last cycle while the crystal ran
    at 0.41 Vpp** (loop_10m, tt). Cause: the largest of the last 1.5 cycles' samples at T/50
    fell on the window's edge. Fix: the last interior local maximum.

17. **157,000 time points for a 1,200-cycle settling run at T/50 once ek_ring and ek_drv were in
    it** (scratch, tt). Cause: no chgtol. Fix: chgtol = 1 pC, 61,000 points.

18. **40 ohm at 10 MHz, tt: bias drift 8 % over a record and the step model 14.6 % off.** Cause:
    a loop gain of 2 (crossover 3 krad/s), so the Q/8 twin had not settled. Fix: Q/16, 1,600
    cycles, and the regulator's gain raised (L(0) 28).

19. **The step model misses the 40 ohm crystal's simulated closed-loop step by 19.5 % (limit 5 %)
    at 10 MHz, tt.** Not fixed: the bench fails on it, so phase_margin_10m has no figure
    (doc/notes/loop.md, item 19).

20. **Cost: 1,600 CPU-seconds (10 MHz) and about 1,850 (50 MHz) a corner against 5 CPU-minutes.**
    Cause: ek_ring in every crystal run (290 points a second against 1,060 without it) and
    records at T/100 on the full-Q crystal. Not fixed: the records on the Q-scaled twin need the
    fitted tail split into its envelope and direct parts (item 15).
