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

RESULTS_TABLE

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
