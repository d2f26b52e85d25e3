# ek_amp and ek_drv: sustaining amplifier and injection driver

## 1. Design

ek_amp is the NMOS Pierce amplifier: M1 (gate XI, drain XO) biased by MP from the IBP mirror,
self-biased through RB (11 MOhm of rhigh, split at its midpoint M), with C1 and C2 and their
RANGE step, the sleep damper and RESTORE. M1 is a minimum-length device (20u/0.13u): its halo
puts V_GS 0.1 V above that of a 0.3u device at equal gm/I, so the pins sit at 0.19 to 0.35 V
under the crystal's swing at 10 MHz and XO's trough stays off VSS at ff_hot.

A DC servo holds XI's DC on XO's. It compares M, which carries the pins' mean with no swing,
with XF, XI's DC through RS (10 MOhm, 2.5 us). A PMOS pair (bias from its own EN-gated rhigh
branch, not from IB) feeds a 45 nA mirror whose output is a current into XI, so only a small
standing current sits on XI's swing. A second pair of six times the gain puts current into XO
near the loop's crossover, where M1's own pole at XO would otherwise take the phase margin; its
reference is M low-passed (RLP, CLP), so it has no gain at DC and cannot move M1's bias.

RESTORE ties XI to XO through 26 kOhm of rhigh with small switches behind it, so M1 settles at
its own bias point with the crystal's swing, and presets M and the servo's references to the
tie's midpoint T. RESTORE does not use a replica of M1's gate: under the swing M1 conducts in
pulses and its gate sits 40 to 90 mV under its DC value at the same bias (section 4).

ek_drv drives RINJ on XO and its inverse on XI, rail to rail. Its output devices sit on rails
VPR and VNR behind a header (MPH) and a footer (MNF). Off, while the amplifier runs, the two
rails are joined and held by a diode (MCL) on the header's own leakage, about 0.1 V above VSS at
ff_hot: the pull-ups then have 1.1 V of reverse gate drive, and a pin held above VNR sees the
pull-downs with their gates below their sources. In sleep (EN_AMP low) nothing holds the rails
and no current flows.

## 2. Ports

Both blocks keep the project's port order; ek_drv gains EN_AMP.

| cell | ports |
|---|---|
| ek_amp | `XI XO VDD VSS IBP EN RESTORE DAMP RANGE` |
| ek_drv | `VDD VSS EN EN_AMP RINJ XI XO` |

The top connects them as `xamp XI XO VDD VSS IBP EN_AMP RESTORE DAMP RANGE ek_amp` and
`xdrv VDD_DRV VSS EN_DRV EN_AMP RINJ XI XO ek_drv`.

## 3. Figures at the corners

Each figure below was made by `signoff sim signoff/ermkick.toml BENCH --corner C -j 1`
(2026-12-23) on the schematic netlists with estimated wire loads. The benches are those of the
rows in `signoff/rows/ek_amp_drv.toml`.

| row | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| drv_leak_na: pin current, pins held at 0.1 to 0.5 V (nA) | 0.10 | 0.02 | 0.71 | 1.92 | <= 3 |
| drv_leak_dc_na: pins at the amplifier's DC (nA) | 0.03 | 0.01 | 0.51 | 1.04 | <= 2 |
| drv_rout_ohm: output resistance, 1 mA off a rail (ohm) | 20.3 | 23.5 | 26.7 | 20.2 | <= 30 |
| drv_duty_pct: duty at XO and XI farthest from 50 % (%) | 50.24 | 50.29 | 50.29 | 50.30 | 49 to 51 |
| drv_fund_ratio: fundamental of XO - XI over (4/pi)*VDD | 0.976 | 0.972 | 0.969 | 0.978 | >= 0.95 |
| drv_droop_pct: swing drop over an injection (%) | 2.03 | 2.07 | 2.32 | 2.04 | <= 3 |
| servo_hold_mv: 10 nA both signs, crystal running (mV) | 3.2 | 5.0 | 5.1 | 7.8 | <= 10 |
| servo_hold_dc_mv: 10 nA both signs, four crystals' bias (mV) | 4.0 | 5.0 | 5.5 | 3.0 | <= 10 |
| servo_pm_deg: servo loop phase margin (deg) | 54.7 | 50.3 | 62.2 | 59.6 | >= 45 |
| restore_xi_dc_mv: XI's DC 32 cycles after the release (mV) | see 4 | see 4 | see 4 | see 4 | <= 20 |
| sleep_amp_drv_nw: both blocks in sleep (nW) | 7.9 | 0.4 | 13.9 | 459 | <= 1000 |

The duty and the fundamental are read over the last 10 cycles of an injection (220 cycles at
50 MHz, 60 at 10 MHz) from a RINJ of 50.00 to 50.05 % through ek_ring's output stage; the 10 MHz
duties lie within 0.13 % of 50 %. The phase margin is that of the loop broken at M, the pairs'
gate capacitance put back there, at the operating point of each crystal's steady bias. In weak
inversion the average transconductance of M1 under the swing equals its DC value, so this
operating point stands for the running crystal.

The crystal's load is unchanged: the capacitance between the pins at the steady bias is
5.527 pF at 10 MHz and 4.051 pF at 50 MHz (tt, .ac), against 5.524 pF and 4.047 pF for the
first cut, with C1, C2 and the range steps trimmed for M1's smaller gate and the servo's
resistors. The servo's own loss is that of RS, 0.6 % of the 10 MHz 40 ohm crystal's resistance;
its output devices add output resistance above 100 MOhm. The amplifier's negative conductance
across the pins at 10 MHz is 23.9 uS against 26.0 uS for the first cut (tt), mostly M1's gm/I
(7 % lower at minimum length), so the 10 MHz crystals need about 8 % more bias.

## 4. RESTORE and the held bias

XI's DC over cycle 32 to 33 after the release, with IB held at the crystal's steady bias,
against its settled DC 300 (10 MHz) or 800 (50 MHz) cycles later, is given in the next table
(`signoff sim ... restore`, 2026-12-23), with the drop of the swing across the pins from cycle
10 to cycle 31 inside RESTORE. That drop also carries the amplifier's own gain at the bench's
fixed bias, which is not each corner's steady need, and the last of the pins' return from the
rails. The tie's own loss follows from its 13 kOhm a pin: 0.9 % of the 10 MHz 40 ohm crystal's
amplitude over 32 cycles and 0.3 % for the 50 MHz 30 ohm crystal, 1.4 times that with rhigh at
its low corner.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| XI's DC error, 10 MHz 40 ohm (mV) | +3.6 | +0.9 | +2.5 | +8.0 |
| XI's DC error, 50 MHz 30 ohm (mV) | -7.6 | -11.3 | -7.7 | -2.0 |
| swing drop, cycles 10 to 31, 10 MHz (%) | 0.9 | 2.2 | 1.4 | 0.6 |
| swing drop, cycles 10 to 31, 50 MHz (%) | 1.6 | -0.7 | 1.8 | 0.8 |

Most of the error is a transient: when the tie opens, the pins' DC balance under the swing
shifts, and the servo moves from one state to the other over about 100 cycles at 10 MHz, XO
swinging by up to 30 mV on the way.

RESTORE cannot know the steady bias. If ek_reg holds IB at k times the crystal's need until
RESTORE ends, XI's DC at that moment lies about n*V_T*ln(k) high: with k = 2.5 the error is
+40.7 mV at 10 MHz and +46.5 mV at 50 MHz (`.venv/bin/python benches/restore.py --held 2.5`,
tt, 2026-12-23). The 20 mV of the requirement then holds for k up to about 1.5.

In the whole macro's wake (`signoff sim signoff/ermkick.toml startup_10m_r40 --corner tt -j 1`,
2026-12-23, with the first cut's ek_reg) XI's DC 32 cycles after the release reads +29.8 mV.
Through RESTORE IBP sits at 0.769 V against 0.805 V in steady state: the held bias is about 2.7
times the steady one, and XI's DC in RESTORE (270 mV against 240 mV) is M1's balance at that
bias. The same run gives 214.2 cycles of start-up, 0.391 Vpp, 33.3 uW and 12.0 nJ.

## 5. Benches

The benches and their cost on one core are listed below (the `user` time of each `signoff sim`
run above).

| bench | what it runs | CPU time a corner |
|---|---|---|
| drv_leak (`benches/drv_leak.sp`) | ek_drv off, pins swept 0.1 to 0.5 V and held at the amplifier's DC | 2 s |
| sleep (`benches/sleep.sp`) | ek_amp and ek_drv with every enable low, 3 us transient | 2 s |
| drv (`benches/drv.py`) | output resistance; injections of 60 cycles (10 MHz) and 220 cycles (50 MHz) from an empty crystal | 58 to 71 s |
| servo (`benches/servo.py`) | loop gain at four crystals' bias; DC hold; 77 us hold with the crystal running | 61 to 74 s |
| restore (`benches/restore.py`) | a 10-cycle burst, release, RESTORE, settling, both ranges | 142 to 169 s |

## 6. At the crossings of the corners

The shortest benches (drv_leak, sleep) and servo were run once at the corners that the
specification's ranges allow besides its own, from a scratch configuration (not committed),
`signoff sim build/crossings.toml BENCH --corner C -j 1`, 2026-12-23.

The table gives each figure at the four crossings: ss at 1.26 V and -20 C with worst-case
passives, ff at 1.14 V and 85 C with best-case passives, ss at 1.14 V and 85 C with best-case
passives, and ff at 1.26 V and 85 C with worst-case passives.

| figure | ss, 1.26 V, -20 C, wcs | ff, 1.14 V, 85 C, bcs | ss, 1.14 V, 85 C, bcs | ff, 1.26 V, 85 C, wcs | limit |
|---|---|---|---|---|---|
| drv_leak_na (nA) | 0.02 | 2.13 | 0.71 | 1.92 | <= 3 |
| drv_leak_dc_na (nA) | 0.01 | 1.25 | 0.51 | 1.04 | <= 2 |
| sleep_amp_drv_nw (nW) | 0.7 | 391 | 13.9 | 459 | <= 1000 |
| servo_hold_mv (mV) | 4.5 | 7.0 | 2.9 | 7.3 | <= 10 |
| servo_hold_dc_mv (mV) | 4.6 | 3.4 | 4.1 | 4.4 | <= 10 |
| servo_pm_deg (deg) | 46.7 | 62.9 | 62.8 | 59.1 | >= 45 |

Every figure holds. The servo's phase margin is smallest at the slow, cold, high-supply
crossing, 1.7 degrees above the limit, so that crossing is the first to check after any change
of the servo.
