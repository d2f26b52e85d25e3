# ek_ctrl notes (first cut: OFF, WAKE, INJECT, RESTORE, RUN, ASLEEP)

Files: `rtl/ek_ctrl.sv` (the logic), `rtl/tb/ek_ctrl_tb.sv` (Icarus bench), `netlist/ek_ctrl.spice`
(d_cosim wrapper), `benches/ctrl_cosim.sp` (smoke test of the wrapper), Makefile targets `rtl`,
`rtl-test`, `rtl-cosim`.

## Structure

| domain | clock | holds |
|---|---|---|
| power | none | `woken_l` (latch with reset, gate = SLEEP low, data 1: 0 only in OFF); `down_q` (flop, set in RUN by a served sleep request, reset asynchronously by SLEEP low or by OFF) |
| ring | falling edge of RCNT | WAKE/INJECT/RESTORE/RUN one-hot flops, a 9-bit count, TRIM_OK through two flops |
| crystal | XCLK | RUN (run_q through two flops: the only ring-to-crystal crossing), SLEEP and AMP_OK through two flops each, the READY count |
| trim | rising edge of TRIM_WE | TRIM[11:0], TRIM_OK |

`awake = woken_l AND NOT down_q` is EN_AMP and the asynchronous reset of the ring and crystal
domains. The wake is asynchronous and acts on the level: a powered-down macro with SLEEP low and
RSTN high is impossible (the latch is transparent, or down_q is held in reset). A sleep request in
WAKE to RESTORE is SLEEP's level itself, sampled in RUN through the crystal synchroniser: a
separate flag would equal SLEEP whenever it could be served. CAL and DAMP go between `sleep_go`
and `down_q` (marked "Extension point" in the source); RANGE is unused until DAMP's count.

Synthesis check (scratch, not the flow): Yosys `synth`, `dfflegalize`, `dfflibmap`, `abc` on
sg13g2_stdcell_typ_1p20V_25C with `-DSYNTHESIS`: 40 sg13g2_dfrbpq_1, 1 sg13g2_dlhrq_1,
3364 um^2 of cells, `check -assert` clean (2026-12-22). Verilator `--lint-only -Wall` is clean.

## Bench cases (make rtl-test, 2026-12-22: 22 cases, failures = 0)

Monitors over every case: EN_DRV changes only at a falling RCNT edge with RINJ low; never OFF or
ASLEEP with SLEEP low and RSTN high; outputs fit the state; no output changes twice in one time
step. Cases: reset (OFF outputs, TRIM_OK low, trim at the reset code 0x840, no wake while RSTN is
low, stays OFF when released with SLEEP high, wakes at once when released with SLEEP low); reset
during INJECT; TRIM_WE load; trim decode over all 4096 codes; full wakes NINJ = 229 and 57 at
10 MHz and 220 at 50 MHz (16 + NINJ + 32 ring cycles, NINJ RINJ pulses, ring stopped in RUN, READY
19 XCLK cycles into RUN, ASLEEP 3 XCLK cycles after SLEEP); NINJ = 0 and TRIM_OK low (no
injection); SLEEP rising held in WAKE, INJECT, RESTORE (wake runs in full, served 3 XCLK cycles
into RUN, READY never high); 3-ring-cycle SLEEP pulses in WAKE, INJECT, RESTORE (dropped); a 1 ns
low pulse in OFF (full wake, back to ASLEEP); 48 SLEEP pulses in RUN of 0.2 to 4.9 XCLK cycles at
fixed phases (32 served and woken again, 16 not served, all end in RUN with READY); SLEEP low
glitches of 10 ps, 1 ns and 30 ns in ASLEEP; READY only with AMP_OK.

A mutation run (scratch `/work/runs/ek_ctrl/mutate.sh`, 14 mutants: counts 15/31, EN_DRV on the
rising edge, TRIM_OK ignored, sleep served outside RUN, READY without AMP_OK or after 8 cycles,
NINJ off by one, TC off by one, down_q not reset by SLEEP, HOLD in RUN, the old ASLEEP hazard, an
edge-triggered wake) fails every mutant.

Defined behaviour of a SLEEP low glitch in ASLEEP: the glitch reaches down_q's asynchronous reset,
not the ring-clocked logic. Any glitch that resets down_q starts a complete wake: the ring runs
16 + NINJ + 32 cycles and stops in RUN, and since SLEEP is high again the request is served 3 XCLK
cycles into RUN (ASLEEP). A glitch shorter than the flop's minimum reset pulse leaves it asleep
(or, at gate level, may leave it metastable). The ring never runs longer than one wake.

## Smoke test through d_cosim (make rtl-cosim = ngspice -b benches/ctrl_cosim.sp, 2026-12-22)

10 MHz ring and crystal clock as pulse sources, NINJ = 229, trim 0x840, vdd 1.2 V (and 1.14 V):
ninj_seen = 229 (area of RINJ times EN_DRV: exactly 229 whole pulses), drv_cycles = 229,
restore_cycles = 32, drv_lag_ns = 0.225 (EN_DRV after RCNT's falling edge), wake_lag_ns = 0.225
(EN_RING after SLEEP falls), READY at 30.51 us, ASLEEP, DAMP, TRIM_OK high and EN_AMP low at the
end, trim lines coarse 16 and fine 64 (bus order). 2.6 s of CPU.

## Design failures met

| what failed | cause | fix |
|---|---|---|
| First plan: one `awake` flop with an asynchronous set (SLEEP low) and reset (RSTN). | The kit's only flop with set and reset, sg13g2_sdfbbp_1, is dont_use. | A latch with reset (woken_l, 0 only in OFF) and a flop with one reset (down_q, ASLEEP). |
| Yosys turned the behavioural wake latch (`if !RSTN q=0 else if !SLEEP q=1`) into a plain latch with gate `!RSTN or !SLEEP` and data `RSTN`. | That latch captures 1 when RSTN rises with SLEEP high: its data changes with its gate closing, and arrives first. A spurious wake. | The latch is the kit's sg13g2_dlhrq_1 (data tied high, reset RSTN) instantiated under `SYNTHESIS`; behavioural latch for simulation. |
| Bench: "went to ASLEEP on a dropped request" at a wake from OFF. | ASLEEP = woken_l AND down_q: a down_q left at 1 from an earlier sleep fell as woken_l rose, a zero-width ASLEEP pulse (a real hazard in gates). | down_q is also reset while OFF (reset = SLEEP AND woken_l), so it is 0 whenever woken_l rises; RSTN reaches it only through woken_l, after woken_l fell, so awake cannot pulse either. A glitch monitor now runs in every case. |
| Wrapper: "Arrays of arrays not allowed" with the caller's node `in[3]`. | ngspice puts the caller's node names into the subcircuit's XSPICE lines; a bracketed name reads as a vector inside a vector. | Every port meets the bridges through a 1 ohm resistor on a node of its own; no port node is on an XSPICE line. |
| d_cosim loaded nothing: "mismatched XSPICE/co-simulator input counts: 28/0", all outputs low, no error. | ngspice lowers the case of the sim_args path (and does not expand environment variables there, only in `.include`). | The wrapper names `$ROOT/build/rtl/ek_ctrl.vvp`; signoff replaces $ROOT and links the file; `make rtl` writes build/rtl/ek_ctrl.spice with the root in it (warns if the root has upper case); the smoke test fails on it (ninj_seen = 0, exit 1). |
| Smoke test reported a cut pulse (0.053 of a pulse) that was not there. | The area of the thresholded product `(v > VDD/2) * (v > VDD/2)`, a step function sampled at time points, is off by up to half a step per edge. | The area of the product of the piecewise-linear waveforms themselves, exact under trapezoidal integration. |

## Open

- No XCLK in RUN (dead crystal, or NINJ = 0 and a slow start) leaves a sleep request unserved and
  the amplifier on. The ring-clocked window time-outs of CAL (design review R9) should cover RUN's
  exit too.
- A sleep served and undone at once (SLEEP pulse of 2 to 5 XCLK cycles in RUN) re-wakes with an
  injection into a crystal still swinging: DAMP's wait (R6) will fix it; until then it is defined
  and tested, not harmless.
- Gate level: ek_ring's first falling edge of RCNT must come after awake's release reaches the
  ring-domain flops (about 1 ns), and its stop must not give a runt edge to flops whose data
  differs from their state (none in RUN).
