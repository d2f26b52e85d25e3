# ermkick datasheet (first cut, typical corner)

Fast-restart Pierce crystal oscillator macro for IHP SG13G2, sg13_lv devices, one supply. At each
wake a trimmed ring oscillator drives the crystal near resonance for NINJ cycles, so the crystal
lands near its steady energy when the amplifier takes over.

Status: first cut. The figures of the wake tables below are simulations of the first cut's
schematic netlists at the typical corner, made on 2026-12-23 by `signoff sim
signoff/ermkick.toml BENCH --corner tt -j 1`, before the amplifier's servo, the driver's off
state and the regulator were repaired for the corners. The figures of the present circuits, at
every corner, are in the README ("Results", one sign-off run of commit 58f2b19); open items are
in `signoff/pending`. The datasheet is rewritten with the model and the layout.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.14 to 1.26 V (sg13_lv) |
| temperature | -20 to 85 C |
| crystals | 10 MHz range: 10 to 40 ohm ESR, Q 100,000, C_L 5 pF; 50 MHz range: 10 to 30 ohm, Q 30,000, C_L 4 pF; C_0 2 pF, 1 pF pad per pin |
| CLK load | 50 fF |

## Pins

| pin | dir | function |
|---|---|---|
| XI, XO | analog | crystal; XI is the amplifier's gate, XO its drain |
| CLK | out | squared crystal clock (also the logic's XCLK) |
| SLEEP | in | high: power down; low: wake (acted on as a level) |
| RSTN | in | asynchronous reset, active low (OFF, TRIM_OK low) |
| RANGE | in | 0: 10 MHz, 1: 50 MHz; change only while powered down |
| NINJ[8:0] | in | injection length in ring cycles, programmed once per crystal; 0 skips the injection |
| TRIM_WE, TRIM_IN[11:0] | in | loads the ring trim (until the trim search is built) and sets TRIM_OK |
| READY | out | clock ready: 16 crystal cycles into RUN with the amplitude above 80 % of its set point (AMP_OK); in the 50 MHz range much later (Wake) |
| ASLEEP | out | powered down |
| TRIM_OK | out | a valid trim is loaded; without it the wake skips the injection |

## Wake (typical)

| figure | 10 MHz 10 ohm | 10 MHz 40 ohm | 50 MHz 10 ohm | 50 MHz 30 ohm |
|---|---|---|---|---|
| NINJ (1.3 N_opt) | 50 | 199 | 64 | 192 |
| start-up, SLEEP falling to 90 % of steady amplitude (cycles) | 65.4 | 214.2 | 77.9 | 205.8 |
| start-up (us) | 6.53 | 21.42 | 1.56 | 4.12 |
| start-up energy from VDD (nJ), logic not included | 3.18 | 11.90 | 2.95 | 8.60 |

Sequence: SLEEP falls; the ring runs 16 cycles (WAKE), the driver injects NINJ ring cycles
(INJECT, rail-to-rail antiphase on XI and XO), XI is tied to XO for 32 ring cycles (RESTORE,
amplifier at its start bias), then RUN: HOLD falls, the regulator takes over, and READY rises
once 16 crystal cycles of RUN have passed and AMP_OK shows the amplitude above 80 % of its set
point. CLK stays low until READY.

READY's latency depends on the range. In the 10 MHz range READY rises 73 to 77 crystal cycles
after the release (142.7 and 287.7 cycles after SLEEP falls, 10 and 40 ohm; `signoff run
signoff/ermkick.toml` on commit 58f2b19, tt, 2026-12-23). In the 50 MHz range it rises much
later: the regulator's reference VR is off in sleep and settles only after the wake, and until
it has, the detector reads the amplitude low and AMP_OK stays low. The 10 MHz wake (16 + NINJ +
32 ring cycles) lasts four to five times longer in time, so there VR has nearly settled by the
release. No sign-off run of the present circuits has reached a 50 MHz wake (README, "Results"),
so the 50 MHz latency has no figure here.

NINJ = 1.3 N_opt, N_opt = 1/(2 pi lambda p), p = C_m/(2 (C_0 + C_L)), lambda = 3.65 (the drive's
fundamental over the steady peak voltage across the crystal): thesis "Low-Energy Clock Generation
for Internet-of-Things Applications", section 3.3.2.

## Steady state (typical)

| figure | 10 MHz 10 ohm | 10 MHz 40 ohm | 50 MHz 10 ohm | 50 MHz 30 ohm |
|---|---|---|---|---|
| amplitude at XI (Vpp) | 0.392 | 0.382 | 0.391 | 0.382 |
| frequency (Hz) | 10,007,028 | 9,999,260 | 50,027,165 | 49,998,217 |
| power from VDD (uW), ring and driver off, CLK driving 50 fF | 23.9 | 28.3 | 63.0 | 98.4 |

The steady amplitude follows VDD (the set point is VDD/k from matched resistors). The logic's
power is not included (its flow is not built).

## Known limits of this cut

- Not yet built: the trim search (CAL), the damper state (DAMP), the logic's flow, the layout of
  ek_amp, ek_reg and ek_drv, the Verilog-A model. Until CAL exists the trim is loaded through
  TRIM_WE.
- The ring's frequency moves with temperature by more than the 0.1 % that the injection tolerates
  over a 15 C change at most corners: the trim must be taken close to the wake's conditions
  (second review, case 1; `signoff/pending`).
- After a wake in the 50 MHz range the 10 ohm crystal overshoots its steady amplitude: until VR
  has settled (Wake) the amplifier stays near its start bias, well above this crystal's need;
  then the regulator turns the bias almost off, and the amplitude returns to steady only at the
  crystal's own decay rate (envelope time constant Q/pi crystal cycles, about 9,500 at Q 30,000,
  computed). No sign-off run of the present circuits gives the overshoot a figure yet.
- Minimum sleep (DAMP) is not defined until DAMP exists.
