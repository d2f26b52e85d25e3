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
compares REP with DET. Its load mirror carries RL (2.2 MOhm) from output to input, which sets the
gain near 4 and, with CVC (1.6 pF), the output pole at about 0.6 Mrad/s. The output reaches VC
through the transmission gate MSWn/MSWp only while EN is high and HOLD low. In WAKE, INJECT and
RESTORE the gate is open and VC keeps its value, so the amplifier keeps the bias it ran at.

**Bias sink and start-bias limiter.** MB (gate VC) sinks the amplifier's bias from IBP through
MLIM. MLIM, four units of the diode MSD, limits the sink to four times MSD's current, which PB2
sets through MPS (10 MHz) and MPSX (added at 50 MHz by MSX). Because the core current is PTAT
over rppd, the start bias rises with temperature as the crystal's need does.

**AMP_OK.** A second PMOS pair (MCA, MCB) compares DET, low-passed by RCF and CCF (0.4 us), with
the replica REP80. REP80's gate is switched between VR80 and VR76 by AMP_OK itself, so AMP_OK
rises above 80 % of the set point and falls below 76 %. AMP_OK is a NOR of CMP and ENB, and
MCPD holds CMP low in sleep, where the tail is off, so nothing draws current asleep.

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

VC at a wake is a design choice: it is held on CVC through the sleep. MVL, an off PMOS from VDD,
leaks more than the junctions at VC, so VC can only drift up, towards the start bias that MLIM
caps. A short sleep (milliseconds at 85 C, seconds at room temperature) therefore wakes at the
last steady bias, and a long one at the start bias, which overshoots the amplitude and never
undershoots it. An operating point with EN low puts VC at VDD, which is the start bias.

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
