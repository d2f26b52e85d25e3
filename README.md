# ermkick

ermkick is a fast-restart Pierce crystal oscillator macro for IHP SG13G2 (sg13_lv devices, 1.14 to
1.26 V, -20 to 85 C), for a battery IoT power-management chip that stops its MHz reference between
radio bursts. A five-stage ring oscillator, trimmed to the running crystal's frequency, drives the
crystal near resonance for a programmed count of cycles (NINJ) at each wake, so the crystal holds
its steady energy when the amplifier takes over: power-down to 90 % of steady amplitude within 300
crystal cycles, for a 10 MHz or a 50 MHz crystal. The method is precisely timed energy injection
(thesis "Low-Energy Clock Generation for Internet-of-Things Applications", chapter 3).

```
 VDD --------------------------------------------------------------------------------+
 XI o--+---------------+-------------------+--------------------+                    |
       |  ek_amp: NMOS Pierce M1, rhigh self-bias, C1/C2 (cap_cmim) with the RANGE   |
 XO o--+  step, sleep damper, RESTORE (XI tied to XO)          <-- IBP (bias) --+    |
       |                                                                          |    |
       |  ek_reg: reference core (IREF), VSET = VDD/k divider, AC-coupled peak   |    |
       |          detector + replica, error amplifier, bias limiter, AMP_OK ------+    |
       +-- ek_drv: tri-state antiphase driver, rail to rail (swing VDD = k*VSET) <-- RINJ
       +-- ek_sq:  AC-coupled self-biased inverter squarer --> CLK (XCLK)            |
 ek_ring: regulated rail, five current-starved stages, coarse + fine trim DAC --> RINJ, RCNT
 ek_ctrl (SystemVerilog, in ngspice through d_cosim): OFF, WAKE, INJECT, RESTORE, RUN, ASLEEP
 VSS --------------------------------------------------------------------------------+
```

## Results

Typical corner (tt: 1.20 V, 27 C), schematic netlists with estimated wire loads, logic through
d_cosim. Made by `signoff sim signoff/ermkick.toml BENCH --corner tt -j 1` (2026-12-23; folders
`build/signoff/ermkick.sim.BENCH/`) and again, to the last digit, by the last sign-off run: CI
(`bash .ci/run`) on a clean clone of commit 37effa8, 2026-12-23, SIGNOFF OPEN, whose table is
`build/signoff/ermkick/spec/table.md`. The other corners and the mismatch draws are in the next
table; what fails there stands in `signoff/pending`.

| figure | 10 MHz, 10 ohm | 10 MHz, 40 ohm | 50 MHz, 10 ohm | 50 MHz, 30 ohm | limit |
|---|---|---|---|---|---|
| start-up, wake to 90 % (cycles) | 65.4 | 214.2 | 77.9 | 205.8 | <= 300 |
| NINJ (ring cycles, 1.3 N_opt) | 50 | 199 | 64 | 192 | |
| release after the wake (cycles) | 65.4 | 214.2 | 77.9 | 205.8 | |
| amplitude at release / steady (first cycle) | 1.24 | 1.11 | 1.21 | 1.17 | |
| amplitude 10 to 12 cycles after release / steady | 1.08 | 0.97 | 1.08 | 1.05 | |
| steady amplitude at XI (Vpp) | 0.392 | 0.382 | 0.391 | 0.382 | 0.3 to 0.6 |
| steady frequency (Hz) | 10,007,028 | 9,999,260 | 50,027,165 | 49,998,217 | |
| steady-state power (uW) | 23.9 | 28.3 | 63.0 | 98.4 | <= 60 (10 MHz); stretch <= 150 (50 MHz) |
| start-up energy (nJ) | 3.18 | 11.90 | 2.95 | 8.60 | <= 30 (10 MHz) |
| lambda (drive fundamental / steady) | 3.74 | 3.76 | 3.73 | 3.77 | |
| XI's DC error 32 cycles after release (mV) | +0.5 | -10.1 | +24.5 | +13.9 | 20 (plan, R3) |
| driver high level, first / last injection cycle (V) | 1.202 / 1.199 | 1.203 / 1.201 | 1.203 / 1.186 | 1.200 / 1.191 | |
| ek_drv supply current in RUN (nA) | 7.1 | 7.0 | 6.8 | 6.7 | |
| trim code found, its error against f_SS (%) | 1590, +0.017 | 1588, +0.008 | 1553, -0.020 | 1552, +0.000 | |
| bench run time: pre-run + steady + trim + wake (s) | 164 + 383 + 103 + 691 | 167 + 383 + 102 + 742 | 0 + 1097 + 99 + 818 | 0 + 1100 + 99 + 853 | 90 min a run |
| ngspice steps a second, steady / wake | 318 / 301 | 319 / 295 | 292 / 251 | 291 / 245 | |

Other rows at tt: phase margin of the regulator's loop, smaller of the lowest- and highest-ESR crystal, 81.6 deg (10 MHz) and 79.5 deg (50 MHz), limit 45 (`signoff sim ... loop_Xm --corner tt -j 1`, 328 s and 627 s wall, 9.8 and 19 CPU-minutes); ring trim coverage 0.026 to 0.027 % (10 and 50 MHz, two mismatch draws each, limit 0.1 %; `signoff sim ... trim_Xm --corner tt --samples 2 -j 1`, 54 to 68 s a run);
crystal ring-down Q error 0.068 % (limit 2 %, design review R10); the logic's bench 22 cases,
failures = 0. The Verilog-A model is not built (its rows are pending). The ek_drv currents and the
amplitudes 10 to 12 cycles after the release are the sign-off run's (the `signoff sim` runs
preceded those two figures' final form).
Start-up equals the release in all four: the crystal lands above 90 % and stays there. `make demo`
(2026-12-23, after these runs) gave the 10 MHz 40 ohm figures again to the last digit (214.164
cycles, 0.38176 Vpp, 28.3075 uW, 11.8959 nJ) and made the plot below.

### At the corners (first full sign-off run)

From the CI runs of commits e179f14 and 37effa8 (`bash .ci/run` on a clean clone, empty HOME,
2026-12-23; both gave the same figures; the second ended SIGNOFF OPEN in 83 minutes on 8 cores,
with one more start-up run on the machine for 40 of them; the first took 77.5 minutes). Start-up
in cycles / steady amplitude in Vpp; "none" is a run that gave no figure, with its cause in
`signoff/pending`.

| corner | 10 MHz, 10 ohm | 10 MHz, 40 ohm | 50 MHz, 10 ohm | 50 MHz, 30 ohm |
|---|---|---|---|---|
| tt | 65.4 / 0.392 | 214.2 / 0.382 | 77.9 / 0.391 | 205.8 / 0.382 |
| ss_cold (1.14 V, -20 C) | 65.5 / 0.346 | 214.5 / 0.271 (under 0.3) | 78.0 / 0.343 | none: the steady run does not settle (regulator on its limit) |
| ss_hot (1.14 V, 85 C) | 65.5 / 0.398 | 214.4 / 0.348 | 78.2 / 0.395 | none: the steady window needs more than 3,200 cycles |
| ff_hot (1.26 V, 85 C) | none: the crystal stops (ek_drv's off-state leakage, 230 nA, lifts XI's DC) | none (the same) | none (the same) | none (the same) |

Loop phase margin: 10 MHz tt 81.6 deg, no figure at ss_cold, ss_hot (the 40 ohm crystal's
regulator on its limit) and ff_hot (bias still drifting); 50 MHz tt 79.5, ss_hot 80.1, ff_hot 79.2, ss_cold
no figure (30 ohm on its limit; 10 ohm 31.9 deg). Trim coverage: 79 of 80 runs 0.022 to 0.035 %;
one (50 MHz ss_cold, sample 6) timed out in its operating point. Ring at the code nearest f_nom:
drift -466 to +588 ppm/C, supply -0.003 to +0.023 %/mV, settling within 0.03 %, error at a wake
after +-30 mV or +-15 C -0.25 to +0.81 % (second review, case 1). The CI run's own table is
`build/signoff/ermkick/spec/table.md`.

![10 MHz 40 ohm wake at typical](doc/startup_10m_r40.png)


## Two commands

On a fresh machine with the tools below on PATH and the kit under `$PDK_ROOT`:

    make demo    # the main job: the 10 MHz, 40 ohm crystal's wake at the typical corner; prints
                 # the figures and writes doc/startup_10m_r40.png
    make test    # the tests: netlist check, the logic's bench and its d_cosim smoke test, the
                 # extractor's pytest cases and the sign-off run (.ci/run calls this)

Both set up what they need first (`make setup`: a Python venv in `.venv` with spicelib, numpy,
scipy, matplotlib and pytest, and the logic compiled for d_cosim).

## Tools

ngspice 45 (with XSPICE d_cosim and its Icarus shim), Icarus Verilog, xschem, Python 3.11, the
IHP SG13G2 kit, and `signoff`, the project's sign-off command: `signoff run signoff/ermkick.toml`
judges every row of the specification at every corner. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, each with its reason.

## Where things are

| folder | what |
|---|---|
| `xschem/` | the five leaf schematics and symbols (sources) |
| `netlist/` | leaf netlists from `make netlist` (generated, committed), the hand-written top `ermkick.spice`, the logic's d_cosim wrapper `ek_ctrl.spice` |
| `rtl/` | `ek_ctrl.sv` and its bench |
| `benches/` | crystal models, ngspice decks and command benches (start-up, loop, trim, ring-down) |
| `python/ekx/` | the extractor: envelope, steady amplitude and frequency, start-up, energy, power |
| `tests/` | pytest of the extractor; `tests/cases/` self-made inputs and their generator |
| `signoff/` | the sign-off configuration, the locked limits (a copy) and the pending list |
| `doc/` | datasheet, block ports, the design review table, design failures, plots |
