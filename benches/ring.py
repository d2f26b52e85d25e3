"""Drift, settling and supply bench of ek_ring (signoff command benches ring_10m and ring_50m).

At the code nearest f_nom, found by the bench itself, at the corner's supply and temperature
(no mismatch sample: these are the ring's design figures, design review R8 and the second
review's case 1):
  1. DC: the DUT's supply current I(code) for all 4,096 codes (as benches/trim.py).
  2. Search: running starts (ringtrim.deck_head_running) of two codes at 35 % and 65 % of the
     current range in ln I, then of the code predicted nearest f_nom by ln f against ln I
     through the measured codes (a line through two, a parabola through three or more), until
     the prediction repeats a measured code (at most SEARCH_ROUNDS more runs); nominal_code is
     the measured code nearest f_nom.
  3. Shifts: running starts of that code at the corner's condition and at each change, in one
     ngspice run, each measured over SHIFT_MEAS = 8 periods after trim.py's skip:
       vdd_pct_per_mv    10 mV step (down where up passes VDD_MAX), % per mV
       drift_ppm_per_c   2 C step (down where up passes T_MAX_C), ppm per C
       shift_30mv_pct    + 30 mV, or - 30 mV where + 30 mV passes VDD_MAX, %
       shift_15c_pct     + 15 C, or - 15 C where + 15 C passes T_MAX_C, %
       wake_error_pct    the largest |change| in % over + 30 mV, - 30 mV, + 15 C and - 15 C,
                         each where it stays within 1.14 to 1.26 V and -20 to 85 C, printed
                         with its sign: the ring's error at a wake after a change of supply
                         or temperature since its trim (second review, case 1, which asks
                         for +-0.1 % in all)
  4. Wake: EN rising at that code (the start-up benches' wake, finer steps):
       settle_pct        periods 17 to 20 after EN against periods 31 to 44 (the logic waits
                         16 periods before it injects), %
       wake_period_max   the longest and the shortest of periods 2 to 21 over the steady
       wake_period_min   period: a stall or a runt while the bias loop settles (the logic
                         counts RCNT's edges)
       i_on_ua           ek_ring's own supply current over periods 31 to 44, the 1 uA that
                         ek_reg sinks through the IREF diode taken out
  5. Sleep: EN low; i_sleep_na (the same 1 uA taken out), RINJ checked low and static.
Settings: those of benches/trim.py (trapezoidal, reltol 1e-4, largest step T_nom/100 at
10 MHz and T_nom/200 at 50 MHz). The bench fails when a simulation or a measure fails.
"""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eklib  # noqa: E402
from eklib import BenchError, emit  # noqa: E402
import ringtrim as rt  # noqa: E402
from trim import SIM_RANGE, SIM_DC, F_LOW_END, GUESS_MARGIN  # noqa: E402

T_MIN_C, T_MAX_C = -20.0, 85.0
VDD_MIN, VDD_MAX = 1.14, 1.26
IREF = 1e-6
SEARCH_ROUNDS = 3
SHIFT_MEAS = 8            # periods measured in each shift run (after RUN_SKIP)
WAKE_PERIODS = 44
WAKE_STALL_S = 0.5e-6     # room for a stall after EN (ff_hot, 50 MHz: one period of 214 ns)


def running(header, netlist, rng, wd, vdd, sim, codes, fguess, name):
    lines = rt.deck_head_running(header, netlist, rng, f"ek_ring running starts, {rng}")
    ctrl = [rt.options(sim)]
    ctrl += rt.tran_running(rng, sim, codes, name, fguess, skip=sim["skip"])
    rt.run_deck(lines, ctrl, name, wd)
    return rt.running_freqs(wd, name, codes, vdd, skip=sim["skip"])


def predict(i_code, measured, target):
    """The code predicted nearest target by ln f against ln I through the measured codes."""
    ks = sorted(measured, key=lambda k: i_code[k])
    x = np.log(i_code[ks])
    y = np.log([measured[k] for k in ks])
    p = np.polyfit(x, y, min(2, len(ks) - 1))
    f = np.exp(np.polyval(p, np.log(i_code)))
    return int(np.argmin(np.abs(f - target))), f


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--range", choices=["10m", "50m"], required=True)
    a = ap.parse_args()
    rng = a.range
    t_start = time.time()
    c, wd, header, netlist = rt.bench_setup("ring", rng)
    f_nom = rt.F_NOM[rng]
    vdd, temp = c["vdd"], c["temp"]
    sim = SIM_RANGE[rng]

    # 1. DC
    i_code = rt.dc_sweep(header, netlist, rng, wd, vdd, SIM_DC)
    li = np.log(i_code)

    # 2. search
    first = [int(np.argmin(np.abs(li - (li.min() + q * np.ptp(li))))) for q in (0.35, 0.65)]
    fg = [F_LOW_END * f_nom * (i_code[k] / i_code.min()) ** 0.9 for k in first]
    measured = dict(zip(first, running(header, netlist, rng, wd, vdd, sim, first, fg, "search0")))
    for rnd in range(1, SEARCH_ROUNDS + 1):
        k, f_pred = predict(i_code, measured, f_nom)
        if k in measured:
            break
        measured[k] = float(running(header, netlist, rng, wd, vdd, sim, [k], [GUESS_MARGIN * f_pred[k]],
                                    f"search{rnd}")[0])
    k0 = min(measured, key=lambda k: abs(measured[k] - f_nom))
    fk = measured[k0]

    # 3. shifts: (name, vdd, temp); supply changes first (alterparam + reset), then temperatures
    up = lambda x, d, hi: x + d if x + d <= hi + 1e-9 else x - d
    runs = [("base", vdd, temp), ("v10", up(vdd, 0.010, VDD_MAX), temp)]
    for d in (0.030, -0.030):
        if VDD_MIN - 1e-9 <= vdd + d <= VDD_MAX + 1e-9:
            runs.append((f"v{d * 1e3:+.0f}", vdd + d, temp))
    runs.append(("t2", vdd, up(temp, 2.0, T_MAX_C)))
    for d in (15.0, -15.0):
        if T_MIN_C <= temp + d <= T_MAX_C:
            runs.append((f"t{d:+.0f}", vdd, temp + d))
    lines = rt.deck_head_running(header, netlist, rng, f"ek_ring shifts at code {k0}, {rng}")
    ctrl = [rt.options(sim)]
    for j, (nm, v, t) in enumerate(runs):
        if v != vdd or (j > 0 and runs[j - 1][1] != vdd):
            ctrl += [f"alterparam vdd={v}", "reset"]
        if t != temp or j == 0:
            ctrl += [f"option temp={t}"]
        # sized for 3 % below the nominal code's frequency (the largest shift seen is 0.9 %)
        ctrl += rt.tran_running(rng, sim, [k0], f"shift{j}", [0.97 * GUESS_MARGIN * fk],
                                skip=sim["skip"], meas=SHIFT_MEAS)
    rt.run_deck(lines, ctrl, "shifts", wd)
    f_sh = {}
    for j, (nm, v, t) in enumerate(runs):
        f_sh[nm] = float(rt.running_freqs(wd, f"shift{j}", [k0], v, skip=sim["skip"], meas=SHIFT_MEAS)[0])
    rel = {nm: (f_sh[nm] / f_sh["base"] - 1) * 100 for nm in f_sh}
    v10, t2 = runs[1][1], [r for r in runs if r[0] == "t2"][0][2]
    case1 = [nm for nm in rel if nm in ("v+30", "v-30", "t+15", "t-15")]
    worst = max(case1, key=lambda nm: abs(rel[nm]))
    s30 = "v+30" if "v+30" in rel else "v-30"
    s15 = "t+15" if "t+15" in rel else "t-15"

    # 4. wake at the corner's condition, 5. sleep
    lines = rt.deck_head(header, netlist, rng, f"ek_ring wake at code {k0}, {rng}")
    tmax = 1.0 / f_nom / sim["steps_per_period"]
    tstop = rt.T_EN + (WAKE_PERIODS + 1.5) / (GUESS_MARGIN * fk) + WAKE_STALL_S
    ctrl = [rt.options(sim), f"alter vcode dc={k0}",
            f"tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e}", "wrdata tran_wake.dat v(rinj) i(vd)"]
    rt.run_deck(lines, ctrl, "wake", wd)
    t, v, i = rt.read_wave(wd / "tran_wake.dat")
    tc = rt.rising_edges(t, v, vdd / 2)
    if len(tc) < WAKE_PERIODS + 1:
        raise BenchError(f"wake run: only {len(tc)} rising edges of RINJ, {WAKE_PERIODS + 1} needed")
    fw = lambda a, b: (b - a) / (tc[b] - tc[a])
    f_1720, f_ref = fw(16, 20), fw(30, WAKE_PERIODS)   # edge 0 ends period 1
    p20 = np.diff(tc[:21]) * f_ref                       # periods 2 to 21 over the steady one
    m = (t >= tc[30]) & (t <= tc[WAKE_PERIODS])
    i_on = -float(np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0])) - IREF
    lines = [l if not l.startswith("VEN ") else "VEN EN 0 0" for l in rt.deck_head(header, netlist, rng,
                                                                                  f"ek_ring asleep, {rng}")]
    ctrl = [rt.options(sim), f"alter vcode dc={k0}",
            f"tran {1 / f_nom / 50:.4e} {10 / f_nom:.4e}", "wrdata tran_sleep.dat v(rinj) i(vd)"]
    rt.run_deck(lines, ctrl, "sleep", wd)
    ts, vs, is_ = rt.read_wave(wd / "tran_sleep.dat")
    ms = ts >= ts[-1] / 2
    if np.ptp(vs[ms]) > 0.01 or np.max(vs[ms]) > 0.05:
        raise BenchError("RINJ is not low and static with EN low")
    i_sleep = -float(np.mean(is_[ms])) - IREF

    emit("nominal_code", k0, "{:d}")
    emit("f_nominal_mhz", fk / 1e6)
    emit("settle_pct", (f_1720 / f_ref - 1) * 100)
    emit("drift_ppm_per_c", (f_sh["t2"] / f_sh["base"] - 1) / (t2 - temp) * 1e6)
    emit("vdd_pct_per_mv", rel["v10"] / ((v10 - vdd) * 1e3))
    emit("shift_30mv_pct", rel[s30])
    emit("shift_15c_pct", rel[s15])
    emit("wake_error_pct", rel[worst])
    emit("wake_period_max", float(p20.max()))
    emit("wake_period_min", float(p20.min()))
    emit("i_on_ua", i_on * 1e6)
    emit("i_sleep_na", i_sleep * 1e9)
    emit("sim_warnings", sum(rt.WARNINGS.values()), "{:d}")
    emit("run_s", time.time() - t_start)
    print(f"  search: " + ", ".join(f"{k} {f / 1e6:.5f}" for k, f in sorted(measured.items(), key=lambda x: x[1]))
          + " MHz")
    print("  shifts: " + ", ".join(f"{nm} ({v:.3f} V, {t:g} C) {rel[nm]:+.4f} %" for nm, v, t in runs)
          + f"; worst of case 1: {worst}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        eklib.fail(str(e))
