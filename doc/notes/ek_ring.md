# ek_ring: design notes and failures

The ring of ermkick (architecture "ek_ring", review finding R8, second review case 1). Files:
`xschem/ek_ring.sch` and `.sym` (source), `netlist/ek_ring.spice` (`make netlist`),
`benches/trim.py` (signoff benches trim_10m, trim_50m: trim coverage), `benches/ring.py`
(benches ring_10m, ring_50m: drift, settling, supply, case 1), `benches/ringtrim.py` (trim
search of the start-up benches, and the deck helpers of both).

## How it works

- Frequency from a voltage over resistors. A Vgs/R loop (M1, M2, P0, P1) holds node X at the
  gate-source voltage of M1, an NMOS that replicates the trip of the ring's NMOS switches, and
  drives the DAC resistors from X. The DAC current I = Vgs(M1)/R(code) flows through the PMOS
  diode P0; the ring's PMOS current sources PC1..5 mirror it (0.45). Each stage is a starved
  PMOS side (PC + PS) and an unstarved NMOS (NS): the slow edge is a ramp from VSS to the NMOS
  trip, so the period goes as C * Vtrip / I = C * R * Vtrip/Vgs(M1): process and temperature of
  the thresholds cancel to first order, and IREF does not enter (it only starts the loop: PST,
  IREF/20 into D, sourced from EN).
- Temperature: the remaining slope of the loop and ring (-230 ppm/K with rppd alone) is trimmed
  by 20 % rhigh (-2300 ppm/K) in series in every DAC resistor and by the ring NMOS length
  (0.16 um against M1's 0.13 um).
- Supply: no separate rail. The ring's own supply sensitivity (the fast edge falls from VDD
  to the trip, -0.024 %/mV with 1 um sources) is balanced by the channel-length modulation of
  the PMOS sources: P0 and PC at L = 0.6 um give +0.001 %/mV at tt (see failure 6).
- DAC: R0 (offset, 14 units), 31 coarse units (each its own rppd+rhigh pair and NMOS switch at
  VSS), 7 fine bits on a divider node T (V(T) = 0.3 V(X)), so the fine resistors are 11 times
  smaller than at X; fine span 1.5 coarse units, compressed by up to 30 % at the top of the fine
  range (monotonic). Coarse unit 650 kOhm (0.6 uA).
- Sleep (EN low): NEN2 opens the loop, PPRE holds D at VDD (fast wake), NEN opens stage 1 and
  PF1/PF3/PF5 hold n1, n3, n5 high, n2 and n4 low: RINJ (from n2) and RCNT (from n4) low.
- 80 PSP transistors: ring 15 + RANGE 5 + RANGEB inverter 2 + stop 4, buffers 8, loop 7 (P0,
  P1, M1, M2, NEN2, PPRE, PST), IREF diode 1, coarse switches 31, fine switches 7.

## Failures met (what failed, its cause, its fix)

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

## Simulator facts for whoever uses the ring

- The ring's simulated frequency depends on the time step. At 50 MHz, code 1550, trapezoidal:
  400 steps a period (reltol 1e-4) 50.1375 MHz; 300 (reltol 1e-3) -0.016 %; 200 (1e-4)
  -0.045 %; 100 steps a period with reltol 1e-3 (the start-up benches' wake run) 49.9794 MHz,
  -0.32 %. At 100 steps and reltol 1e-3 neighbouring codes also scatter by about 0.01 %, and the
  f(I) calibration by up to 0.2 % (trim.py uses reltol 1e-4).
- Steps are set by the truncation error, not the largest step: about 220 points a period at
  reltol 1e-4 whether the largest step is T/80 or T/240 (10 MHz: 9.8974 MHz at T/80, 9.8940 at
  T/240; gaps between neighbouring codes agree within 0.002 %). One PSP iteration of the cell
  costs about 0.5 ms (80 PSP and 76 resistor instances), 3.5 iterations a point: 0.5 to 0.7 s a
  ring period. The 4,096-point DC sweep costs 11 to 13 s (5 iterations a point; reltol 1e-3
  gives I(code) within 6e-6 of reltol 1e-4 and saves 15 %).
- trtol 15 saves 20 % and doubles the step noise (spot error 0.027 % against 0.014 % at
  10 MHz ss_cold); reltol 3e-4 makes neighbouring codes non-monotonic. Neither is used.
- ringtrim.find_code therefore runs the ring with the wake run's settings (trap, reltol 1e-3,
  step <= T_nom/100) by default, so that its code is the nearest in that simulation; a bench
  that runs the wake with other settings passes them as `sim=`. The macro's wake run steps on
  the crystal too, so its ring may not reproduce ringtrim's step pattern: a finer wake step
  during injection (about T/300) would remove the question.

## Figures (2026-12-23, schematic netlist)

trim_Xm at tt: `signoff sim signoff/ermkick.toml trim_Xm --corner tt --samples 2 -j 1` (mismatch,
2 draws). Other corners: `SIGNOFF_HEADER=<corner's nominal header> SIGNOFF_CORNER=... SIGNOFF_VDD=...
SIGNOFF_TEMP=... .venv/bin/python benches/trim.py --range Xm` (no mismatch), and the same for
`benches/ring.py` at every corner; headers `.lib cornerMOSlv.lib mos_ss|mos_ff`, `cornerRES.lib
res_wcs|res_bcs`, `cornerCAP.lib cap_wcs|cap_bcs`, as signoff/ermkick.limits.toml names them.
CPU s is user time of the bench and its ngspice runs, on the shared 8-core machine with a load
of 4 to 6 (two of these runs at once).

Trim coverage (benches/trim.py):

| range, corner | error_pct | f_min..f_max MHz | max_step_pct | spot_error_pct | fine span | CPU s |
|---|---|---|---|---|---|---|
| 10m tt (2 draws) | 0.0262-0.0267 | 5.38-5.52..16.87-17.21 | 0.052-0.053 | 0.010-0.011 | 1.11-1.15 | 63 |
| 10m ss_cold | 0.0222 | 4.49..14.00 | 0.044 | 0.014 | 1.15 | 55 |
| 10m ss_hot | 0.0222 | 4.49..14.12 | 0.044 | 0.0035 | 1.15 | 68 |
| 10m ff_hot | 0.0335 | 6.67..20.60 | 0.067 | 0.013 | 1.15 | 57 |
| 50m tt (2 draws) | 0.0264-0.0269 | 27.5-28.2..85.3-86.8 | 0.053-0.054 | 0.0024-0.0033 | 1.11-1.15 | 62-64 |
| 50m ss_cold | 0.0227 | 23.61..71.78 | 0.045 | 0.023 | 1.15 | 62 |
| 50m ss_hot | 0.0229 | 23.96..74.43 | 0.046 | 0.0029 | 1.15 | 59 |
| 50m ff_hot | 0.0320 | 32.53..98.99 | 0.064 | 0.011 | 1.15 | 58 |

The spot bound (0.04 %) holds at every corner; no run needed a rerun. Run time: 54 to 68 s,
over the 45 s target and, on this loaded machine, at times over 60 s (DC sweep 12 s, ends
12 s of which code 0's conservative length wastes 3 s, 8 codes 38 s).

Ring at the code nearest f_nom (benches/ring.py, nominal models):

| range, corner | code | f MHz | settle_pct | ppm/C | %/mV | 30 mV % | 15 C % | wake_error_pct | wake period max, min | I on uA | sleep nA | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 10m tt | 1577 | 9.9987 | +0.0001 | -148 | +0.0009 | +0.047 | -0.245 | -0.245 | 1.00, 0.86 | 45.2 | 68 | 137 |
| 10m ss_cold | 2328 | 9.9991 | -0.0015 | +298 | +0.0048 | +0.100 | +0.389 | +0.389 | 1.00, 0.83 | 44.3 | 59 | 104 |
| 10m ss_hot | 2317 | 10.0005 | +0.0006 | -187 | -0.0031 | -0.091 | +0.258 | +0.258 | 1.00, 0.88 | 45.7 | 60 | 99 |
| 10m ff_hot | 923 | 10.0012 | +0.0058 | -426 | +0.0063 | -0.212 | +0.529 | +0.529 | 2.70, 0.78 | 49.8 | 207 | 94.7 |
| 50m tt | 1523 | 49.9983 | -0.0173 | -47 | +0.0020 | +0.068 | -0.109 | -0.109 | 1.00, 0.12 | 51.7 | 67 | 116 |
| 50m ss_cold | 2159 | 50.0001 | -0.0172 | +588 | +0.0228 | +0.602 | +0.815 | +0.815 | 1.00, 0.25 | 49.0 | 59 | 121 |
| 50m ss_hot | 2070 | 49.9946 | -0.0253 | -125 | -0.0007 | -0.034 | +0.115 | +0.115 | 1.00, 0.20 | 50.3 | 60 | 88 |
| 50m ff_hot | 998 | 49.9942 | +0.0057 | -466 | +0.0047 | -0.146 | +0.640 | +0.640 | 10.66, 0.07 | 56.8 | 199 | 106 |

wake period max, min: wake_period_max and wake_period_min (failure 14). Case 1 (second review)
asks +-0.1 % at the wake: wake_error_pct misses it at every corner, by a little at 50 MHz tt
and ss_hot (-0.11 %, +0.12 %), by 2.5 to 8 times elsewhere; the 15 C step is the larger part
everywhere, and at 50 MHz ss_cold the 30 mV step is nearly as large (+0.6 %). The
architecture's budgets: drift <= 200 ppm/C misses at 10 MHz ss_cold and ff_hot and at 50 MHz ss_cold and ff_hot;
<= 0.01 %/mV misses at 50 MHz ss_cold (+0.023 %/mV, the headroom corner, failure 5); settle
within 0.05 % holds everywhere. ring.py runs 88 to 137 s of one core (limit 180 s).

ringtrim at tt (previous, unchanged): 50.01 MHz -> code 1551, 50.00135 MHz (-0.017 %),
12 transients, 97 s; 10.0025 MHz -> code 1583, 9.99842 MHz (-0.041 %), 12 transients, 112 s.

## A second ring, designed in scratch and not in the schematic (2026-12-23)

For the architecture's ring (design review R20, R22, R32, R33) a second design was simulated in
scratch runs at tt, with the first cut's ports (VDD VSS EN RANGE IREF TC[30:0] TF[6:0] RINJ
RCNT). It is not in `xschem/ek_ring.sch`; the first cut stands, and signoff/pending keeps
ring_v2 open. What it was, and where it stood:

- Reference current I_X = beta*VDD/R0: a divider of rppd (RD1, RD2, on through a PMOS in
  EN's phase) sets VREF; a PMOS-pair OTA (tail from IREF's diode, NMOS mirror load, output D
  with CD, pulled low in sleep) drives an NMOS follower that holds X at VREF across R0 (rppd
  with 20 % rhigh in series, to VSS). Since the ring's swing also scales with VDD, the
  frequency's VDD term cancels to first order.
- DAC of MOS units, no resistor nodes: the follower's current mirrored into an NMOS diode;
  20 base units and 31 coarse units (0.5u/2u NMOS, each its own instance, each with a
  0.5u/0.13u switch on TC[k]); the fine bits from a second diode of 8 LSB units, binary fingers
  with switches on TF[k]; the sum into a PMOS diode that replicates the stages' PMOS sources,
  and from it an NMOS diode for the stages' NMOS sources.
- Five stages starved on both sides (PMOS and NMOS sources of 4u, 2u/0.5u, two fingers), so
  the duty at a tap is (3 t_f + 2 t_r)/(5 (t_r + t_f)), 50 % when the two currents match;
  range capacitors switched on their lower plate with the plate tied to VSS through an NMOS in
  RANGE's complement, so no plate floats; odd nodes pulled high and even nodes low in sleep.
  RINJ buffers stage 2, RCNT stage 4.
- tt, code 2048: 10 MHz range 20.88 MHz at RINJ, duty 45.3 %, RCNT 0.193 of a period behind,
  43 uA; 50 MHz range 74.46 MHz, duty 49.7 %, period spread 0.056 %, 46 uA, bias settling over
  about 20 periods (20.6 to 13.6 ns). It still needed its capacitors or R0 scaled by about 2.1
  (10 MHz) and 1.5 (50 MHz), faster bias settling (smaller CD or a larger OTA tail), the duty at
  10 MHz checked, and its trim coverage, drift and settling at the corners run. The ring alone
  ran 200 to 270 steps a second in a 12 us transient.
- A divide-by-two after a ring at twice the frequency, for a 50 % duty, failed at the benches'
  time step (doc/failures.md, ring item 16).
