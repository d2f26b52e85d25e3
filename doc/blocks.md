# ermkick blocks and their ports

The leaf cells and the logic, as the hand-written top `netlist/ermkick.spice` connects them. The
plan these follow is the project's architecture ("ermkick architecture", sections "Blocks" and
"Injection budget"); where this page differs from it, the reason is given here.

## Conventions

- One supply domain: VDD (1.14 to 1.26 V) and VSS. NMOS bulks on VSS, PMOS bulks on VDD, rhigh
  and rppd bodies on VSS.
- Every control between the logic and a leaf is a CMOS level (0 or VDD), active high. A leaf makes
  the complements it needs itself.
- Bus bits are separate ports, most significant first: `TC[30] ... TC[0]` in xschem, written
  out as `TC[30] TC[29] ... TC[0]` on subcircuit lines.

## Port lists (subcircuit order)

| cell | ports |
|---|---|
| ek_amp | `XI XO VDD VSS IBP EN RESTORE DAMP RANGE` |
| ek_reg | `VDD VSS XI EN HOLD RESTORE EN_RING RANGE IBP IREF AMP_OK` |
| ek_ring | `VDD VSS EN RANGE IREF TC[30:0] TF[6:0] RINJ RCNT` |
| ek_drv | `VDD VSS EN EN_AMP RINJ XI XO` |
| ek_sq | `VDD VSS EN XI CLK` |
| ek_ctrl (logic, d_cosim wrapper) | `VDD VSS SLEEP RSTN RANGE NINJ[8:0] TRIM_WE TRIM_IN[11:0] RCNT XCLK AMP_OK READY ASLEEP TRIM_OK EN_RING EN_DRV EN_AMP HOLD RESTORE DAMP TC[30:0] TF[6:0]` |
| ermkick (top) | `VDD VSS XI XO CLK READY ASLEEP TRIM_OK SLEEP RSTN RANGE NINJ[8:0] TRIM_WE TRIM_IN[11:0]` |

## Signals between blocks

| net | from | to | meaning |
|---|---|---|---|
| IBP | ek_amp (PMOS diode to VDD) | ek_reg (sinks the bias current) | the amplifier's bias, mirrored up inside ek_amp |
| IREF | ek_ring (PMOS diode to VDD) | ek_reg (sinks 1 uA) | reference current, PTAT over rppd, sunk only while EN_RING is high: 0.94 uA at tt, 0.65 (ss_cold), 0.94 (ss_hot), 1.35 uA (ff_hot), with the sink's drain at VDD - 0.4 V |
| RINJ | ek_ring | ek_drv | the injection clock; the driver puts RINJ on XO and its inverse on XI |
| RCNT | ek_ring | ek_ctrl | the ring two stages after RINJ (same polarity, 0.2 of a period later), the logic's clock from WAKE to RESTORE |
| CLK | ek_sq | port CLK and ek_ctrl's XCLK | the squared crystal clock |
| TC[30:0] | ek_ctrl | ek_ring | coarse trim, thermometer: TC[i] = 1 when the coarse code TRIM[11:7] is above i |
| TF[6:0] | ek_ctrl | ek_ring | fine trim, binary: TRIM[6:0] |
| EN_RING | ek_ctrl | ek_ring EN, ek_reg (IREF on) | ring on in WAKE, INJECT, RESTORE; raised asynchronously while the macro is powered down and SLEEP is low (the level, not the edge) |
| EN_DRV | ek_ctrl | ek_drv EN | driver on in INJECT only; it changes on falling edges of RCNT, while RINJ is low, so the driver passes whole RINJ cycles: exactly NINJ rising edges of RINJ while EN_DRV is high |
| EN_AMP | ek_ctrl | ek_amp, ek_reg, ek_sq EN; ek_drv EN_AMP | analog on from the wake to the power-down; raised asynchronously with EN_RING. In ek_drv it holds the off driver's rails inside VDD and VSS while the amplifier runs |
| HOLD | ek_ctrl | ek_reg | WAKE, INJECT, RESTORE: the error amplifier's output is opened and VC keeps its value (the start bias after a sleep, when VC is pulled to VDD), never above the start bias that the limiter sets |
| RESTORE | ek_ctrl | ek_amp, ek_reg | RESTORE state: XI tied to XO through 26 kOhm of rhigh behind small switches for 32 ring cycles, the DC servo's references preset to the tie's midpoint; the detector's coupling node DG held at VR in ek_reg |
| DAMP | ek_ctrl | ek_amp | damper across XI-XO while powered down |
| AMP_OK | ek_reg | ek_ctrl | detector above 80 % of its set point, released below 76 %; low whenever EN is low |

## Trim code

TRIM[11:0] is the 12-bit register of ek_ctrl (loaded by TRIM_WE, later by the search). TRIM[11:7]
is the coarse code (0 to 31), TRIM[6:0] the fine code (0 to 127). The ring frequency rises with
the code. The logic decodes the coarse code to the thermometer lines TC[30:0].

## Injection swing (differs from the architecture)

The architecture's preferred pull-up is an NMOS source follower on a gate rail at k*VSET plus a
replica V_GS. At VDD = 1.14 V and VINJ = 0.9 V that gate rail would have to lie above VDD (second
review of the plan, case 3), and the rail reservoir that the plan names as the alternative needs
about 300 pF (review finding R12). ermkick instead sets the regulator's set point from the supply,
VSET = VDD/k with a ratio of matched resistors, and drives XI and XO rail to rail. The swing is
then k*VSET exactly, as the plan asks, with no regulator between it and VDD, and the pull-ups are
plain switches whose gates never need more than VDD. The steady amplitude follows VDD (plus and
minus 5 % over the supply range), which keeps lambda, the ratio of the drive's fundamental to the
steady amplitude, and so the landing of a fixed NINJ, independent of the supply.

## Other departures from the architecture, and why

- **RESTORE ties XI to XO** through 26 kOhm of rhigh instead of tying both to VB, a replica of M1's
  gate voltage. The steady DC of XI is not M1's gate voltage without signal: under the crystal's
  swing M1 conducts in pulses, and its gate sits 40 to 90 mV lower at the same bias (10 MHz,
  0.31 to 0.39 Vpp). A replica without the swing misses it by that much; M1 itself, tied
  through the pins, lands on it. What no RESTORE can know is the steady bias: if ek_reg holds IB
  at k times the steady need until RESTORE ends, XI's DC at that moment is about n*V_T*ln(k)
  high (41 mV at 10 MHz and 47 mV at 50 MHz for k = 2.5, tt).
- **A DC servo holds XI's DC on XO's.** It senses M, the midpoint of the self-bias resistor (the
  pins' mean, with no swing), against XF, XI's DC through 10 MOhm, and returns the difference as a
  current into XI. A second path puts 6 times that current into XO near the loop's crossover,
  which cancels the pole of M1 at its drain. RESTORE presets the servo's references.
- **HOLD holds the regulator's output, not the detector.** A series limiter (MLIM, a copy of the
  start-bias diode) caps the bias at the start bias whatever the error amplifier asks; HOLD pulls
  the amplifier's output up, so the limiter sets the start bias. The detector stays on XI: a
  detector cut off and reconnected left a DC step at its gate that drove the bias to its rail
  (doc/failures.md). After HOLD the regulator can only lower the bias, so no glitch can run the
  amplitude away.
- **No RANGE fingers in ek_drv.** Its output devices are sized for 30 ohm, the 50 MHz bound, and
  serve both ranges (the 10 MHz bound is 100 ohm). Switching fingers would need about 20 more
  transistors in every simulated cycle; the cost of the larger gates at 10 MHz is about 1.4 pJ a
  cycle, 3 % of the injection's energy. Off, the output devices sit on rails behind a header
  and a footer, joined and held one diode above VSS (0.1 V at ff_hot), so the pull-ups have
  1.1 V of reverse gate drive and the pull-downs see a pin at most a few tens of mV below their
  source; 2.0 nA at most into a pin held at 0.1 to 0.5 V (ff_hot).
- **RANGE in ek_amp also sets the bias mirror** (8 at 10 MHz, 32 at 50 MHz), so that the
  regulator's sink spans 0.1 to 3 uA over both ranges.
- **ek_sq has no RANGE pin**: its first stage is sized for 50 MHz and its current (about 6 uA at
  10 MHz) fits the 10 MHz power budget.
- **Trim register after reset**: 0x840 (coarse 16, fine 64), the middle of the ring's range.
- **NINJ and RANGE** change only while the macro is powered down.
