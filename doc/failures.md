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

## Benches and extractor

| what failed | cause | fix |
|---|---|---|
| The steady window was found on the rise of an overshoot (0.39 Vpp at its first and last cycle, 0.43 between). | The extractor compared the window's first and last cycles only. | The window is read over all its cycles: every cycle within 1 % of its first (the stricter reading); a test case (overshoot.raw) holds it. |
| "Timestep too small" at 2e-14 s on the damper's middle node. | The crystal's initial-current source fell in 1 ps, and the node between the two damper switches floats. | The source falls in 0.1 ns (tic). |
| ngspice printed "Error: time reversal ... in Icarus Shim VPI" in a steady run. | d_cosim's Icarus cannot step back when ngspice rejects a time step; the logic keeps its later time, so its inputs take effect up to one rejected step late (24 ps here). | Accepted and counted while under 1 ns (a fifth of the driver's margin to RINJ's edge at 50 MHz); any larger reversal fails the run; the benches print the count and the largest. |
| A start-up bench (10 MHz, 40 ohm, tt) had not finished after 40 minutes. | 134 time steps a crystal cycle where T/100 asks for 100, and 3.6 Newton iterations each at about 1 ms (190 PSP devices): the extra steps sat at CLK's and the ring's edges, where the local truncation error of the charges, bounded by chgtol = 10 fC, cut the step (neither trtol nor itl4 changed the count). | chgtol = 1 pC in every start-up run, in the trim search they use and in the ring-down bench: 101 steps a cycle, run time -46 % (150 cycles, 10 MHz steady run, tt: amplitude -0.02 %, frequency -20 ppm; ring-down Q error unchanged, 0.068 %). |
| The 50 MHz pre-run (crystal Q/4) never settled: its envelope swung +-3.5 % with a period of about 1,000 cycles. | With the crystal's envelope four times faster the regulator's loop crossed over near its OTA pole and rang. | At 50 MHz no pre-run: the computed motional current lies within 1 % of the settled one (typical). |
| The 50 MHz steady runs (1,200 cycles) never held 1 % over 1,000 cycles: 10 ohm drifted 9.9 %, 30 ohm 1.5 %. | The run starts with the logic's wake: HOLD puts the amplifier at its start bias (4 to 5 times the 10 ohm crystal's need) and the regulator's output at its upper rail; after RUN the amplitude overshoots by 14 % (10 ohm), the regulator sits at its lower limit, and the crystal sheds the excess at its own rate. | Steady run of 3,200 cycles at 50 MHz; the designer's fix, a regulator that keeps its last output through HOLD (bumpless hand-over), is listed in signoff/pending. |
