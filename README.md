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

Made by one sign-off run, `signoff run signoff/ermkick.toml` on commit 58f2b19 in a clean worktree
(2026-12-23; schematic netlists with estimated wire loads, the logic through d_cosim; every
corner of the specification), and again to the last digit by CI's sign-off runs (`bash .ci/run`
on clean clones of 7afe543, 2026-12-23, and of a508427, 2026-12-24, both SIGNOFF OPEN; CI's table
is `build/signoff/ermkick/spec/table.md`). Their circuits are this commit's; what fails stands in
`signoff/pending` with its reason. Typical corner (tt: 1.20 V, 27 C):

| figure | 10 MHz, 10 ohm | 10 MHz, 40 ohm | 50 MHz, 10 ohm | 50 MHz, 30 ohm | limit |
|---|---|---|---|---|---|
| start-up, wake to 90 % (cycles) | 65.4 | 214.4 | none (pre-run) | none (pre-run) | <= 300 |
| steady amplitude at XI (Vpp) | 0.406 | 0.396 | none | none | 0.3 to 0.6 |
| steady-state power (uW) | 19.9 | 24.0 | none | none | <= 60 (10 MHz) |
| start-up energy (nJ) | 3.20 | 12.31 | none | none | <= 30 (10 MHz) |
| NINJ (ring cycles, 1.3 N_opt) | 50 | 199 | 64 | 192 | |
| RINJ over INJECT against f_SS (%) | +0.004 | -0.011 | none | none | +-0.1 (own row) |
| drive duty at XO; lambda | 0.337; 3.25 | 0.337; 3.34 | | | 0.5; 3.65 assumed |
| amplitude at release / 10 to 12 cycles later (of steady) | 1.13 / 1.02 | 1.17 / 1.04 | | | |
| XI's DC 32 cycles after the release (mV) | +52.1 | +20.1 | | | 20 (own row) |
| bias 300 cycles after the release against steady (%) | -97.6 | -98.1 | | | +-10 (own row) |
| READY after the wake (cycles); CLK pulses before it | 142.7; 0 | 287.7; 0 | | | 0 pulses |
| trim code; search and confirmation against f_SS (%) | 1587; +0.094, +0.021 | 1585; +0.085, +0.032 | | | |

"none (pre-run)": the 50 MHz benches' pre-run on a Q/10 twin crystal has not settled after 800
cycles, so no steady state, trim or wake follows (signoff/pending, prerun_50m).

![10 MHz 40 ohm wake at typical](doc/startup_10m_r40.png)

The plot was made by `benches/plot_startup.py` from that run's 10 MHz 40 ohm record at tt;
`make demo` makes it again from a run of its own.

### At the corners

Start-up in cycles / steady amplitude in Vpp, same run; "none" is a run that gave no figure.

| corner | 10 MHz, 10 ohm | 10 MHz, 40 ohm | 50 MHz, 10 ohm | 50 MHz, 30 ohm |
|---|---|---|---|---|
| tt | 65.4 / 0.406 | 214.4 / 0.396 | none: pre-run unsettled | none: pre-run unsettled |
| ss_cold (1.14 V, -20 C) | none: pre-run unsettled | 214.6 / 0.349 | none: singular matrix in the ring's DAC | none: pre-run unsettled |
| ss_hot (1.14 V, 85 C) | 65.4 / 0.409 | 214.4 / 0.393 | none: pre-run unsettled | none: pre-run unsettled |
| ff_hot (1.26 V, 85 C) | 566.9 (over 300) / 0.455 | none: 67.7 % of steady at the record's end / 0.444 | fails (no figure: steady run unsettled) | none: 61.8 % at the end / 0.448 |

At ff_hot the first-cut ring drives the pins with a duty of 0.22 (lambda 2.26) and runs 0.16 to
0.24 % fast while the driver switches, so the start-up fails there for all four crystals: each
lands under 90 % of steady at the release. For the 50 MHz 10 ohm crystal the sign-off run gives
no figure, because its steady run never holds 1 % over 1,000 cycles.

The block rows hold at every corner: ek_drv off 0.02 to 1.92 nA into a pin (limit 3), R_out 20.2 to
26.7 ohm, duty from a 50 % RINJ 50.29 to 50.37 %, droop 1.4 to 1.7 %; ek_amp's servo 3.2 to 7.8 mV
against 10 nA (limit 10), margin 50.3 to 62.2 deg; RESTORE leaves XI 7.3 to 11.0 mV off its DC
(block bench); the macro asleep 0.287 uW at tt (limit 0.5) and at most 1.31 uW (ff_hot, limit 5);
the reference starts from a VDD ramp (ratio 1.00 at every corner); regulated amplitude over ten
mismatch draws sigma/mean 1.41 % (limit 1.67 %); trim coverage 0.022 to 0.036 % (10 MHz, 40 runs)
and 39 of 40 runs at 50 MHz; crystal ring-down Q error 0.068 %; the logic's bench 0 failures. The
ring's drift (-466 to +588 ppm/C), its change at a wake after 15 C or 30 mV (-0.25 to +0.81 %) and
the 50 MHz supply figure at ss_cold miss their rows; the loop benches give no figure (stopped at
15 minutes); the model and the logic's flow are not built.

### Sign-off run time

CI, `bash .ci/run` on a clean clone of commit 7afe543 with an empty HOME (2026-12-23, 8 cores):
SIGNOFF OPEN in 79 minutes, 528 CPU-minutes of user time, every row with the same verdict as in
the run above. Minutes are each bench's runs summed over corners and samples (one ngspice process
a run; the loop benches run two and stop at their 15-minute time-out); steps a second are
ngspice's own count with eight runs side by side.

| bench | runs | minutes | steps a second |
|---|---|---|---|
| startup_10m_r40 | 4 | 174 | pre-run 165 to 167, steady 210 to 217, wake 151 to 168 |
| startup_10m_r10 | 4 | 136 (ss_cold stops in the pre-run) | pre-run 169 to 181, steady 212 to 218, wake 157 to 169 |
| loop_10m, loop_50m | 4 each | 15 a run (time-out) | |
| startup_50m_r30 | 4 | 53 (three stop in the pre-run) | |
| trim_10m | 40 | 41 | |
| trim_50m | 40 | 39 | |
| startup_50m_r10 | 4 | 25 (all stop early) | |
| restore, reg_match, ring_10m, ring_50m, servo, drv | 4 to 10 each | 4 to 10 each | |
| the other benches | | under 1 each | |
| total (user time) | | 528 | |

CI on a clean clone of a508427 under a path with upper case (2026-12-24, 8 cores) took
91.5 minutes: 32 of 76 spec items passed, as before, and the figures under "Results" are the same;
its run folders' times sum to 194 minutes for startup_10m_r40 and 148 for startup_10m_r10 (wall
time of each run, nine ngspice processes side by side; user time was not measured).

The aim is 240 CPU-minutes (signoff/pending, ci_time): the 10 MHz start-up benches alone take 38
to 48 minutes a run, most of it in the 2,000-cycle wake at T/100 with the disabled first-cut
ring in every step. A 2-core machine would not finish within CI's 120 minutes.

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
