"""Trim coverage bench of ek_ring (signoff command benches trim_10m and trim_50m).

Specification, "Definitions", "Trim coverage error": for each target f in 0.75*f_nom to
1.25*f_nom, the distance |f_code - f|/f to the nearest code's ring frequency; the figure is its
largest value, in %, at one corner and one mismatch draw, with the trim as the DAC gives it.

Method (architecture, "Benches"). Every analysis sees the same mismatch draw (signoff's
SIGNOFF_SEED and the header's mismatch sections):
  1. DC: the DUT's supply current I(code) for all 4,096 codes (EN high, the ring at its DC
     point): it carries every DAC unit's own current, mismatch included (each coarse unit and
     each fine bit is its own instance), and orders the codes by starving current.
  2. Ends: codes 0 and 4,095 by transients (f_min, f_max). Their line ln f against ln I places
     the window's calibration codes (within about 2 % of their targets).
  3. Window and spot codes in one run: N_WIN codes predicted at 0.70 to 1.30 f_nom, evenly in
     ln f, and the spot codes: a last fine code (c*128 + 127) of a coarse code predicted near
     0.8 and near 1.2 f_nom, and a code predicted within 0.5 % of f_nom, each the one of its
     candidates farthest in ln I from the nodes (a spot beside a node checks nothing).
  4. f(I): ln f against ln I through the ends and the window codes by a natural cubic spline
     (ringtrim.FofI) gives all 4,096 frequencies. spot_error_pct is the largest
     |f_interpolated/f_simulated - 1| at the spot codes, which are no nodes of the spline.
     Bound SPOT_BOUND_PCT = 0.04 %: the coverage figure rests on the gaps between codes of
     nearly equal current, whose interpolation errors are nearly equal; where two
     frequency-adjacent codes differ in structure (the last fine code of one coarse code beside
     a low fine code of the next, where the spot codes sit), an error of at most 0.04 % moves
     their gap by at most that much and the coverage figure (half a gap) by at most 0.02 %.

Every transient is a running start (ringtrim.deck_head_running): EN high from the operating
point, stage 1's output held low there and released at t = 0, so the bias starts at its DC
point and no wake settling is simulated; the frequency is taken over 4 periods after 2 (10 MHz)
or 3 (50 MHz) skipped ones. Wake settling differs from code to code (it is slow at ss_cold,
where it moved the spot codes of a wake-run calibration by 0.06 to 0.1 %: ek_ring's
design notes, failure 11); a running start measures the steady ring, and is three times
shorter. A run too short for its periods (a frequency below its guess) is run again, 20 %
longer, and counted in `reruns`. Settings: trapezoidal, reltol 1e-4, the same largest step
for every code of a range: T_nom/100 at 10 MHz; T_nom/200 at 50 MHz, where T_nom/80
scattered the frequency by up to 0.1 % from code to code at ss_cold (the range capacitors'
floating plates clamp, and large rejected steps there made the noise), and T_nom/200 or
/300 scatter it by about 0.01 %.

Figures (name = number): error_pct (locked row), f_min_mhz, f_max_mhz, max_step_pct (largest
step between frequency-adjacent codes overlapping the window), spot_error_pct,
fine_span_min_coarse (smallest fine span over coarse steps), sim_warnings, reruns and run_s.
The ring's drift, settling and supply figures are benches/ring.py's.
The bench fails when a simulation or a measure fails, or spot_error_pct exceeds its bound.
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

N_WIN = 5                 # calibration codes in and around the window
WIN_LO, WIN_HI = 0.70, 1.30   # their predicted span, f/f_nom (the window is 0.75 to 1.25)
SPOT_BOUND_PCT = 0.04
# skip: periods skipped after a running start (ringtrim.deck_head_running): at 10 MHz the
# first period is already within 0.003 %; at 50 MHz the first two run 0.4 % long
SIM_RANGE = {"10m": dict(method="trap", reltol="1e-4", steps_per_period=100, skip=2),
             "50m": dict(method="trap", reltol="1e-4", steps_per_period=200, skip=3)}
SIM_DC = dict(method="trap", reltol="1e-3")   # I(code) within 6e-6 of reltol 1e-4 (ss_cold)
F_LOW_END = 0.40          # f(code 0) / f_nom is above this at every corner (0.45 at ss_cold)
GUESS_MARGIN = 0.975      # transients sized for 2.5 % below the predicted frequency (the line
                          # through the ends lies up to 2 % above the ring in mid-range)


def coverage(f, lo, hi):
    """Largest distance (relative) from any f in [lo, hi] to the nearest of f; largest step."""
    s = np.sort(f)
    cand = [lo, hi]
    mids = 0.5 * (s[:-1] + s[1:])
    cand += list(mids[(mids > lo) & (mids < hi)])
    cand = np.array(cand)
    j = np.searchsorted(s, cand)
    d = np.full(len(cand), np.inf)
    for k in (j - 1, j):
        ok = (k >= 0) & (k < len(s))
        d[ok] = np.minimum(d[ok], np.abs(s[k[ok]] - cand[ok]))
    err = float(np.max(d / cand))
    inwin = (s[1:] >= lo) & (s[:-1] <= hi)
    step = float(np.max((s[1:] / s[:-1] - 1)[inwin])) if np.any(inwin) else np.inf
    return err, step


def transients(header, netlist, rng, wd, vdd, sim, codes, fguess, name):
    """Each code's frequency from a running start (one ngspice run); a code whose run was too
    short for its periods (its frequency below the guess) runs again, sized 20 % lower."""
    skip = sim["skip"]
    lines = rt.deck_head_running(header, netlist, rng, f"ek_ring running starts, {rng}")
    ctrl = [rt.options(sim)]
    ctrl += rt.tran_running(rng, sim, codes, name, fguess, skip=skip)
    rt.run_deck(lines, ctrl, name, wd)
    f = rt.running_freqs(wd, name, codes, vdd, skip=skip, strict=False)
    short = [j for j in range(len(codes)) if not np.isfinite(f[j])]
    if short:
        RERUNS.extend(int(codes[j]) for j in short)
        ctrl = [rt.options(sim)]
        ctrl += rt.tran_running(rng, sim, [codes[j] for j in short], name + "_rerun",
                                [0.8 * fguess[j] for j in short], skip=skip)
        rt.run_deck(lines, ctrl, name + "_rerun", wd)
        f[short] = rt.running_freqs(wd, name + "_rerun", [codes[j] for j in short], vdd, skip=skip)
    return f


RERUNS = []   # codes whose first run was too short


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--range", choices=["10m", "50m"], required=True)
    a = ap.parse_args()
    rng = a.range
    t_start = time.time()
    c, wd, header, netlist = rt.bench_setup("trim", rng)
    f_nom = rt.F_NOM[rng]
    vdd = c["vdd"]
    sim = SIM_RANGE[rng]

    # 1. DC
    i_code = rt.dc_sweep(header, netlist, rng, wd, vdd, SIM_DC)
    li = np.log(i_code)

    # 2. ends: code 0 sized for F_LOW_END; code 4095 sized in the same run from code 0's
    # measured period (ngspice meas) and the currents, for f rising at least as I^0.8 (ff_hot:
    # I^0.83; ss_cold: I^0.99), and run again if it was too short
    ends = [0, 4095]
    lines = rt.deck_head_running(header, netlist, rng, f"ek_ring running starts, ends, {rng}")
    ctrl = [rt.options(sim)]
    ctrl += rt.tran_running(rng, sim, [0], "ends", [F_LOW_END * f_nom], skip=sim["skip"])
    n_per = sim["skip"] + rt.RUN_MEAS
    tmax = 1.0 / f_nom / sim["steps_per_period"]
    ratio = (i_code[0] / i_code[4095]) ** 0.8 / GUESS_MARGIN
    ctrl += [f"meas tran tq0 TRIG v(rinj) VAL={vdd / 2} RISE=2 TARG v(rinj) VAL={vdd / 2} RISE={n_per + 1}",
             f"let ts1 = tq0 / {n_per - 1} * {n_per + rt.RUN_SPARE} * {ratio:.6f}",
             "alter vcode dc=4095", f"tran {tmax:.4e} $&ts1 0 {tmax:.4e}", "wrdata tran_ends_1.dat v(rinj) i(vd)"]
    rt.run_deck(lines, ctrl, "ends", wd)
    f_end = rt.running_freqs(wd, "ends", ends, vdd, skip=sim["skip"], strict=False)
    if not np.isfinite(f_end[0]):
        raise BenchError(f"code 0 runs below {F_LOW_END} f_nom")
    if not np.isfinite(f_end[1]):
        RERUNS.append(4095)
        f_end[1] = transients(header, netlist, rng, wd, vdd, sim, [4095],
                              [0.8 * f_end[0] * (i_code[4095] / i_code[0]) ** 0.8], "ends_rerun")[0]
    if not f_end[1] > f_end[0]:
        raise BenchError("code 4095 does not run faster than code 0")
    slope = np.log(f_end[1] / f_end[0]) / (li[4095] - li[0])
    f_line = np.exp(np.log(f_end[0]) + slope * (li - li[0]))   # placement only

    # 3. window codes and spot codes, one run
    win = []
    for x in np.exp(np.linspace(np.log(WIN_LO), np.log(WIN_HI), N_WIN)):
        k = int(np.argmin(np.abs(f_line - x * f_nom)))
        if k not in ends and k not in win:
            win.append(k)
    # spots: the last fine code of a coarse code (c*128 + 127) near 0.8 and 1.2 f_nom, and a code
    # within 0.5 % of f_nom; of the candidates, the one farthest in ln I from every node
    nodes = ends + win
    far = lambda k: float(np.min(np.abs(li[nodes] - li[k])))
    spots = []
    for x in (0.8, 1.0, 1.2):
        k = int(np.argmin(np.abs(f_line - x * f_nom)))
        if x == 1.0:
            cand = [int(j) for j in np.where(np.abs(f_line / f_nom - 1) < 0.005)[0]] or [k]
        else:
            cand = [cc * 128 + 127 for cc in ((k >> 7) - 1, k >> 7, (k >> 7) + 1) if 0 <= cc <= 30]
        cand = [j for j in cand if j not in nodes and j not in spots]
        if not cand:
            raise BenchError(f"no spot code near {x} f_nom")
        spots.append(max(cand, key=far))
    todo = win + spots
    f_todo = transients(header, netlist, rng, wd, vdd, sim, todo, [GUESS_MARGIN * f_line[k] for k in todo], "cal")
    f_win, f_spot = f_todo[:len(win)], f_todo[len(win):]

    # 4. f(I) through the ends and the window codes
    fofi = rt.FofI(i_code[nodes], np.concatenate([f_end, f_win]))
    f_code = fofi(i_code)
    spot_err = float(np.max(np.abs(f_code[spots] / f_spot - 1))) * 100

    err, step = coverage(f_code, 0.75 * f_nom, 1.25 * f_nom)
    # fine span over the coarse step, in ln f: log(f(c,127)/f(c,0)) / log(f(c+1,0)/f(c,0))
    spans = [np.log(f_code[cc * 128 + 127] / f_code[cc * 128]) / np.log(f_code[(cc + 1) * 128] / f_code[cc * 128])
             for cc in range(31)]

    emit("error_pct", err * 100)
    emit("f_min_mhz", float(f_code.min()) / 1e6)
    emit("f_max_mhz", float(f_code.max()) / 1e6)
    emit("max_step_pct", step * 100)
    emit("spot_error_pct", spot_err)
    emit("fine_span_min_coarse", float(min(spans)))
    emit("sim_warnings", sum(rt.WARNINGS.values()), "{:d}")
    emit("reruns", len(RERUNS), "{:d}")
    emit("run_s", time.time() - t_start)
    print(f"  calibration codes {nodes}: " + " ".join(f"{f / 1e6:.5f}" for f in np.concatenate([f_end, f_win]))
          + " MHz")
    print(f"  spot codes {spots}: simulated " + " ".join(f"{f / 1e6:.5f}" for f in f_spot)
          + " MHz, interpolated " + " ".join(f"{f_code[s] / 1e6:.5f}" for s in spots) + " MHz")
    if spot_err > SPOT_BOUND_PCT:
        raise BenchError(f"spot error {spot_err:.4f} % exceeds the bound {SPOT_BOUND_PCT} %")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        eklib.fail(str(e))
