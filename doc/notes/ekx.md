# Notes: the extractor (python/ekx), the bench crystals and the crystal ring-down bench

## What is here

- `benches/xtal.sp`: the four crystals of the specification ("Definitions", "Crystal bench
  model") as one parameterised subcircuit `xtal A B VSS` (params fs, rm, q, c0, cpad, im0) and
  four named ones, `xtal_10m_r10`, `xtal_10m_r40`, `xtal_50m_r10`, `xtal_50m_r30` (param im0).
  The motional current at t = 0 is set by `im0` without `uic` (see the file).
- `benches/xtal_ringdown.sp`: each crystal alone with its load, started with a motional current;
  prints the simulated loaded Q against the analytic one (`q_err_pct_*`, `q_err_pct_worst`).
- `python/ekx`: envelope, steady amplitude and frequency, start-up, energy, power; CLI
  `python -m ekx`.
- `tests/cases/make_cases.py` (writes the raw files of `tests/cases/`) and `tests/test_ekx.py`.

## API (PYTHONPATH=python)

    read_raw(path, names) -> Record            first transient plot; .time, .trace(name)
    envelope(t, v, freq=None) -> Envelope      .t0 .t1 .tc .vpp per cycle, .period
    estimate_frequency(t, v) -> float
    steady(env, n=1000, drift=0.01) -> Steady  .vpp .freq .t_start .t_end .first .drift
    edge_time(t, v, edge='fall', after=None, level=None, what='node') -> float
    startup(env, steady_vpp, steady_freq, t_wake, t_release, level=0.9,
            record_cycles=2000) -> Startup     .cycles .t_startup .release_cycles .landing
                                               .end_ratio .above_at_release
    supply_energy(t, vdd, i_supply, t_from, t_to, sign=-1.0) -> J
    mean_power(t, vdd, i_supply, t_from, t_to, sign=-1.0) -> W

Every failure raises `EkxError`; the CLI prints `ekx: error: ...` and exits 1 with no figure.

    python -m ekx steady STEADY.raw --node v(xi) --supply i(vdd) --vdd 1.2
    python -m ekx startup WAKE.raw --node v(xi) --steady STEADY.raw \
        --wake-node v(sleep) --release-node v(xdut.en_drv) --supply i(vdd) --vdd 1.2
    python -m ekx envelope RAW --node v(xi) --csv cycles.csv

`sign=-1` because ngspice's current of a voltage source flows into its + terminal (negative when
it delivers); a negative energy or power is refused as a wrong sign. `mean_power` is the mean of
VDD(t)*I(t), which is VDD times the mean current for a DC supply.

## Method (details in the modules' texts)

Envelope: the period from the spectrum (or the caller), a one-period moving mean m from a
third-order running integral, cycles between rising crossings of v - m (refined through the
local sinusoid), a second pass with the local period (median of 9 cycles), each cycle's
peak-to-peak of v - m with its extremes through the local sinusoid. Start-up: cycles that start
before the release do not count (review R1); the time after the last post-release cycle under
90 %, interpolated to the next cycle; the release itself when none is under. A record shorter
than 2,000 cycles after the wake, an envelope under 90 % at its end, a release before the wake
or never, a window of 1,000 cycles that never drifts under 1 % are errors.

Accuracy of the envelope, pure sinusoid on uneven steps (+-30 %): 1e-9 of the amplitude at 100
points a cycle, 2e-7 at 24, 7e-5 at 8. A waveform with 2nd and 3rd harmonics of 11 % and 6 %:
3e-5 at 100 points a cycle (a three-point interpolation of an asymmetric peak errs by
O((omega*h)^3)).

## Figures (2026-12-22, this machine, ngspice-45, one thread)

Ring-down, `cd /work/main && ngspice -b benches/xtal_ringdown.sp` (no .spiceinit; the deck sets
num_threads=1), trap, T/100, 200 cycles measured: 0.29 to 0.36 s wall.

| crystal | q_model | q_sim | q_err_pct | f_err_ppm |
|---|---|---|---|---|
| 10m_r10 | 100114 | 100180 | 0.066 | -329.4 |
| 10m_r40 | 100028 | 100096 | 0.068 | -328.9 |
| 50m_r10 | 30026.5 | 30046.4 | 0.066 | -329.4 |
| 50m_r30 | 30008.8 | 30028.8 | 0.066 | -329.1 |

All four sit on the trapezoidal rule's own figures at h = T/100: Q high by
(1 - (omega*h)^2/12)*(1 + (omega*h/2)^2) - 1 = 0.066 %, frequency low by (omega*h)^2/12 = 329 ppm.

Same deck with `.option method=gear maxord=2` (scratch copy, step changed by sed; q_sim of the
10 MHz 10 ohm / 50 MHz 10 ohm crystals, and the numerical Q that gives, 1/(1/q_sim - 1/q_model)):

| step | q_sim 10m_r10 | q_sim 50m_r10 | numerical Q | frequency |
|---|---|---|---|---|
| T/50 | 1028 | 1005 | 1,040 | -5,170 ppm |
| T/100 | 7,499 | 6,389 | 8,110 | -1,310 ppm |
| T/200 | 39,208 | 20,495 | 64,400 | -329 ppm |

The kit notes' "about 1,000 at 50 steps a cycle and 8,000 at 100" is confirmed; the numerical
Q grows as the cube of the steps a cycle. Trapezoidal at T/50: q_err 0.26 %, -1,316 ppm; at
T/200: 0.017 %, -82 ppm.

Extractor on a real raw file (scratch `/work/runs/ekx/demo/`: `xtal_10m_r40`, 9 pF a pin, an
ideal tanh transconductor of 125 uS (4 gm_crit) with 2 MOhm feedback and 1 MOhm output
resistance, ideal 100 ohm driver switches; trap, 1 ns maximum step):
- steady run, im0 = 142 uA, 250 us (`ngspice -b steady.sp`, 1.9 s):
  `python -m ekx steady steady.raw --node 'v(xi)' --supply 'i(vdd)' --vdd 1.2` gives
  vpp_gate_v = 0.3224, freq_hz = 9999620.7, steady_drift_pct = 0.13, power_uw = 18 (the 15 uA
  given to the amplifier's supply source), 0.6 s.
- wake from an empty crystal, injection at the measured f_SS for NINJ = 228 cycles after 16
  cycles (`ngspice -b wake.sp`, 212 us, 1.6 s):
  `python -m ekx startup wake.raw --node 'v(xi)' --steady steady.raw --wake-node 'v(sleep)'
  --release-node 'v(en_drv)' --supply 'i(vdd)' --vdd 1.2` gives cycles = 244.75 (= the release:
  landed at 1.40 of steady, above 90 % throughout), landing = 1.40, end_ratio = 1.37,
  energy_nj = 5.37, 0.8 s. The landing agrees with the architecture's injection budget:
  lambda = (4/pi)*0.9/0.3224 = 3.55, p = 284 ppm, N_opt = 158, NINJ/N_opt = 1.45, times the
  sinc 0.993 and the series loss 1 - 228*T*(40 + 2*100)/(4*L_m) = 0.978: 1.40.

Tests: `cd /work/main && PYTHONPATH=python .venv/bin/python -m pytest -q tests`: 27 passed, 4 s.
Start-up answers within 0.015 cycles of the closed forms (20 ln 10 = 46.052 and
75.94 + 20 ln 2 = 89.803), the steady window within half a cycle of its analytic start.

## Failures met

- Ring-down bench, first version: the operating point was singular (pins floating between
  capacitors), ngspice fell back to a "transient op" and started the crystals with 44 uA and
  86 uA instead of 100 uA and with 82 V and 394 V on motional nodes, and said so only on
  stderr. Cause: no DC path at the pins. Fix: 1 TOhm from each pin to VSS (2.5 uohm in series with R_m).
- Ring-down bench: `meas rms` over windows of 20 cycles read Q with 0.02 to 0.35 % of scatter
  that grew with the run's length. Cause: the RMS windows' ends and ngspice's interpolation in
  them (3e-5 of the amplitude). Fix: the loaded crystal's stored energy at two zero crossings
  of the same phase: all four crystals now read the trapezoidal rule's own +0.066 % within
  0.003 %, over 200 cycles instead of 600 (0.35 s).
- An inductor's `ic=` is ignored without `uic` (checked: a 1 mA ic gave 0). Fix: the motional
  current is set through the operating point by a current source across L_m that falls to zero
  at 1 ps.
- ngspice control language: `foreach` reads `10m_r10` as the number 0.01, `$x.x1` takes `x.x1`
  as the variable's name and `$x[` as an index. Fix: quoted names and `{$x}` everywhere.
- spicelib: `RawRead(path)` reads the header only (`traces_to_read` defaults to None), and
  `get_axis()` then fails with "This RAW file does not have an axis". Fix: pass the traces.
- Extractor, first version: 0.3 % of per-cycle amplitude noise at 8 points a cycle, which put
  the steady window 148 cycles early (the 1 % drift criterion moves by 1.25e-5 a cycle there).
  Causes: linear crossings, the trapezoidal moving mean whose window ends fall between samples,
  and a running median of cycle lengths that repeated a distorted first cycle at the record's
  start. Fixes: crossings and extremes through the local sinusoid, a third-order running
  integral, a median window that shrinks at the ends (errors 7e-5 at 8 points a cycle, 1e-9 at
  100).

## Notes for the benches that use the extractor

- `.gitignore` has `*.raw`, which ignores `tests/cases/*.raw`; the tests fail without them
  ("run tests/cases/make_cases.py"). Either add `!tests/cases/*.raw` to `.gitignore`, or let CI
  run `tests/cases/make_cases.py` before pytest (it takes 0.3 s and is deterministic).
- Trapezoidal integration at T/100 puts every crystal 329 ppm under its frequency, a third of
  the +-0.1 % injection error rows, and it moves with the step: 82 ppm at T/200, 1,316 ppm at
  T/50. The ring is trimmed to the simulated f_SS, so the start-up benches stay consistent only
  if the steady run and the wake run use the same maximum step and the steps stay at it (an
  LTE-limited stretch of smaller steps shifts the crystal by up to 329 ppm). The benches should
  print their step statistics, or run at T/200 where budget allows.
- The steady criterion (under 1 % drift over 1,000 cycles) does not bound the distance from the
  true steady state when the envelope settles slowly: with the ideal amplifier above (no
  regulator, envelope time constant about 20,000 cycles), a run started with im0 = 150 uA passed
  it with 0.3403 Vpp (drift 0.31 %), 5.5 % above the 0.3224 Vpp of a run started at 142 uA. With
  ek_reg's loop gain of 50 or more the envelope settles in hundreds of cycles and the criterion
  holds; the start-up benches' initial conditions must be within about 1 % of steady, or they
  must run until the regulator has settled.
- `benches/xtal_ringdown.sp` includes `xtal.sp` by a path relative to itself; if signoff runs
  decks from a copy in its own folder, the include needs the project's path.
