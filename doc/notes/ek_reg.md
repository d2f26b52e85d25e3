# ek_reg: amplitude regulator and reference

## 1. Design

ek_reg holds the macro's reference, sets the sustaining amplifier's bias from the amplitude at
XI, and tells the logic when the amplitude has arrived (AMP_OK).

**Reference core.** A beta multiplier of 2u/4u NMOS units, one diode (MN1) against eight units
(MN2_1 to MN2_8, a 3x3 common centroid with MN1 in the middle), puts nVt ln 8 plus MN2's body
effect across RREF, 1.15 MOhm of rppd. The core current is therefore PTAT over rppd, 0.1 uA at
tt. It is biased in sleep, so a wake needs no reference start-up. A long PMOS pull-up pair
(MSU1A, MSU1B) holds SU high while the core is dead, and MSU3 then pulls current out of PB into
NB. Once the core runs, MSU2 pulls SU low and only the pull-up's 25 nA remains.

**IREF.** Seven MN1 units (MNI) sink IREF for ek_ring through MIS, which is open while EN_RING
is low. The ring sees about 1 uA only while it runs.

**Awake bias.** With EN high, MPG copies the core current into the NMOS line NB2 and, through
MNP, the PMOS line PB2. In sleep NB2 is held at VSS and PB2 at VDD, so every tail, sink and the
limiter are off, and the VSET divider is disconnected by MPDV.

**Set point.** A 4 MOhm rhigh divider, on only with EN, gives VR = 0.54 VDD (the followers' gate
level), VRS = VR + VSET with VSET = 0.108 VDD, and the AMP_OK taps VR80 = VR + 0.8 VSET and
VR76 = VR + 0.76 VSET. Because the injection driver swings rail to rail, VSET tracks the drive.

**Detector and replicas.** XI is coupled by CC (1 pF) onto DG, which RBD (2 MOhm) biases at VR.
The follower MD (two 4u/2u units) charges DET on XI's positive peaks against a 0.2 uA sink. DET
holds CD (0.15 pF), and at 10 MHz also CDX (0.6 pF), so the droop is the same share of a cycle
in both ranges and the detector's pole lies well above the regulator's crossover. The replica
MRS, of the same units and sink, sits at VRS, so REP is DET's level at the set amplitude with
the same V_GS. During RESTORE the transmission gate MDRn/MDRp holds DG at VR, so the pins'
return from the driver's rails leaves no charge on CC.

**Error amplifier and hold.** A PMOS pair (MOA, MOB, two 4u/2u units each) with a 0.4 uA tail
compares REP with DET. Its load mirror carries RL (6.6 MOhm) from output to input, which sets the
gain near 12 and, with CVC (0.55 pF), the output pole at about 0.5 to 0.8 Mrad/s. The output reaches VC
through the transmission gate MSWn/MSWp only while EN is high and HOLD low. In WAKE, INJECT and
RESTORE the gate is open and VC keeps its value, so the amplifier keeps the bias it ran at.

**Bias sink and start-bias limiter.** MB (gate VC) sinks the amplifier's bias from IBP through
MLIM. MLIM, four units of the diode MSD, limits the sink to four times MSD's current, which the
core's own mirror sets through MPS (10 MHz) and MPSX (added at 50 MHz by MSX), switched on by
MPSS with EN. Because the core current is PTAT
over rppd, the start bias rises with temperature as the crystal's need does.

**AMP_OK.** A second PMOS pair (MCA, MCB) compares DET, low-passed by RCF and CCF (0.4 us), with
the replica REP80. REP80's gate is switched between VR80 and VR76 by AMP_OK itself, so AMP_OK
rises above 80 % of the set point and falls below 76 %. AMP_OK is a NOR of CMP, ENB and HOLD, so it
is low asleep and through RESTORE, whose droop of DET would otherwise chatter, and MCPD holds
CMP low in sleep, where the tail is off, so nothing draws current asleep.

## 2. Ports

The ports are listed in subcircuit order.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| XI | in | amplifier gate, sensed through CC |
| EN | in | EN_AMP: awake bias, divider, error amplifier, limiter |
| HOLD | in | opens the error amplifier's output, VC is kept |
| RESTORE | in | holds the detector's coupling node DG at VR |
| EN_RING | in | connects the IREF sink |
| RANGE | in | 0: 10 MHz, 1: 50 MHz (start bias, detector capacitor) |
| IBP | inout | sinks the amplifier's bias current from ek_amp's diode |
| IREF | inout | sinks about 1 uA from ek_ring's diode while EN_RING is high |
| AMP_OK | out | detector above 80 % of its set point, released below 76 % |

## 3. Operation

In sleep only the reference core and its start-up pull-up draw current. EN raises the bias
lines, the divider and both amplifiers within a few microseconds. HOLD is high from the wake to
the end of RESTORE, and the bias during injection is whatever VC held. When HOLD falls, the
error amplifier takes over from the value it left.

VC at a wake is a design choice: MVL pulls VC to VDD while EN is low, so every wake, after a
sleep of any length, starts at the start bias that MLIM sets, and HOLD keeps it there through
the injection. A held value would not survive a long sleep at 85 C, and it would buy little:
the error amplifier is proportional with a 1 to 2 us output pole, so once HOLD falls VC reaches
the value that the amplitude at the release calls for within about 5 us (50 cycles at 10 MHz,
250 at 50 MHz). The bias 300 cycles after the release then follows the landed amplitude, not
the wake value: it is within 10 % of steady only where the landing is within about 1 % of
steady, and an overshoot of the landing lowers it. An operating point with EN low puts VC at
VDD.

The nodes that hold the regulator's state, for a steady run started from initial conditions,
are listed in the next table.

| node | what it holds |
|---|---|
| xreg.vc | the bias (the error amplifier's output, CVC) |
| xreg.det | the detector's hold capacitor (CD, and CDX at 10 MHz) |
| xreg.dx | CDX's plate (equal to DET at 10 MHz, 0 V at 50 MHz) |
| xreg.dg | the coupling node (VR plus XI's AC swing; its mean is VR) |
| xreg.detf | AMP_OK's filtered detector (equal to DET's mean) |

## 4. Matching

Every matched device is made of separate unit instances, each 4u/2u for followers and the
pairs and 2u/4u for the sinks. They are placed as follows:
- MD1, MRS1, MRS2, MD2 (ABBA), with MR81 and MR82 at the ends as dummies that carry current;
- MID1, MIR1, MIR2, MID2 (ABBA) beside them, in the same orientation, with MIR81, MIR82 at the ends;
- MOA1, MOB1, MOB2, MOA2 (ABBA); MOL1 and MOL2 side by side;
- MN1 in the middle of a 3x3 array of MN2_1 to MN2_8;
- RD1 to RD4 and RBD as counts of one rhigh segment, interdigitated.

## 5. Figures

Every figure below is from the schematic netlists with estimated wire loads, made on 2026-12-23
by `signoff sim signoff/ermkick.toml BENCH --corner C -j 1` (`--samples 10` for reg_match);
their folders are `build/signoff/ermkick.sim.BENCH/spec/`.

The reference and the sleep power are given at the four corners in the next table.

| figure | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|
| iref_ratio (limit 0.9 to 1.1) | 1.000 | 1.000 | 1.000 | 1.000 | bias_start |
| core voltage on RREF after the ramp (mV) | 107.7 | 85.0 | 124.4 | 135.3 | bias_start |
| core voltage on RREF from the zero state (mV) | 107.7 | 85.0 | 124.4 | 135.3 | bias_zero |
| ek_reg asleep (uW) | 0.271 | 0.187 | 0.257 | 0.487 | reg_sleep |
| analog core asleep (uW) | 0.290 | 0.188 | 0.281 | 1.549 | reg_sleep |
| IREF (uA, EN_RING high, ek_reg alone, operating point) | 0.94 | 0.65 | 0.94 | 1.35 | scratch |

The regulated amplitude over ten mismatch draws at tt (reg_match) spans 401.5 to 421.6 mVpp
with sigma/mean 1.41 %, so 3 sigma is 4.2 % against the 5 % budget.

The loop benches give the following at the corners run so far.
Each bench exited non-zero on one of its own checks (the last rows), so the locked rows took no
figure from these runs; the figures are those the bench printed before it failed.

| figure | 10 MHz tt | 10 MHz ss_cold | 50 MHz tt | 50 MHz ss_cold |
|---|---|---|---|---|
| margin, highest-ESR crystal (deg) | 81.9 | 99.2 | 112.6 | 128.5 |
| margin, 10 ohm crystal (deg) | 73.1 | 103.2 | 122.1 | 54.0 |
| crossover of the smaller margin (krad/s) | 48.0 | 5.2 | 53.5 | 3,884 |
| steady amplitude, highest ESR / 10 ohm (Vpp) | 0.392 / 0.402 | 0.352 / 0.362 | 0.388 / 0.403 | 0.342 / 0.366 |
| amplitude spread (%, own limit 5) | 2.4 | 2.6 | 3.8 | 7.0 |
| steady bias (sink) of the highest-ESR crystal (uA) | 0.699 | 0.547 | 1.834 | 1.750 |
| start bias over that need (own limit 1.5 to 2.5) | 2.03 | 1.75 | 1.96 | 1.44 |
| ek_reg's supply power (uW; budget 4 and 8 at tt) | 3.09 | 2.01 | 3.79 | 2.49 |
| step model's error (%, limit 5) | 19.5 | 6.4 | 5.4 | 6.3 |
| other check that failed | 10 ohm bias drift 6.1 % | 10 ohm not settled (12.6 %) | none | 10 ohm not settled (6.6 %) |
| CPU time (s) | 1,599 | 2,204 | 2,541 | 2,669 |

The 50 MHz start bias was 1.44 times the 30 ohm crystal's need at ss_cold; MPSX was widened
from 13.5u to 15u after that run, which gives 3.78 uA at tt (2.06 times the need) and 2.66 uA at
ss_cold (1.52 times), by the operating point of ek_reg alone; the loop bench was not run again.
The start bias at the four corners, from that operating point (10 MHz / 50 MHz, uA): tt 1.42 /
3.78, ss_cold 0.96 / 2.66, ss_hot 1.39 / 3.62, ff_hot 2.02 / 5.14.

At ff_hot the 10 MHz bench stopped before its figures: the 40 ohm crystal's amplitude grew at a
fixed bias (self-limiting pole -3,000 1/s). The ek_drv in this tree still leaks about 230 nA into
each pin at ff_hot (design review R14), which moves XI's DC through ek_amp's 11 MOhm self-bias;
the run does not show whether that or ek_reg is the cause.

The crossings were run with bias_start and bias_zero only, through hand-made corner headers
(scratch, not committed); every one starts and gives iref_ratio = 1.000. The voltage on RREF
after the ramp (mV): ss, 1.26 V, -20 C 86.9; ff, 1.14 V, 85 C 133.2; ss with best-case passives,
1.14 V, -20 C 85.7; ff with worst-case passives, 1.26 V, 85 C 134.3; ss with best-case
passives, 85 C 125.6; ff with worst-case passives, -20 C 93.3. No loop bench was run at a
crossing.

At ff_hot the 50 MHz bench ran to its end with both crystals dying: XI's DC sat at 0.53 V,
0.51 V above XO's, the amplitudes fell to 0.141 Vpp (30 ohm) and 0.039 Vpp (10 ohm) and the
regulator sat on its limiter (5.13 uA) with no crossover (`signoff sim ... loop_50m --corner
ff_hot -j 1`, 2,374 CPU-seconds). This is the first cut's ff_hot failure of ek_drv's off-state
leakage (design review R14), which this tree still holds; ek_reg's own figures there cannot be
judged until the driver's leakage is fixed.
