"""Start-up bench of ermkick (signoff command bench startup_<range>_r<esr>).

Three runs, as the project's architecture plans them ("Benches and definitions"):
  1. steady: the whole macro from the crystal's computed initial condition (its steady motional
     current) through the logic's wake with no injection, for STEADY_CYCLES crystal cycles; the
     extractor finds the steady amplitude (first 1,000 cycles whose envelope changes by under 1 %),
     the steady frequency f_SS and the steady power over that window;
  2. trim: the ring alone, searched for the code nearest f_SS (benches/ringtrim.py);
  3. wake: the whole macro from power-down with an empty crystal, the trim loaded through
     TRIM_WE, NINJ programmed, SLEEP falling at T_WAKE, recorded for 2,000 cycles after the wake.
Figures (name = number): cycles, vpp_gate_v, power_uw, energy_nj (the locked rows), and for the
design review: release and start-up times, landing (amplitude at release over steady), lambda,
XI's DC error 32 cycles after release, ek_drv's current in RUN, the driver's high level at the
first and last injection cycle, the run times and ngspice steps a second.
"""
import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
import eklib  # noqa: E402
from eklib import BenchError, emit  # noqa: E402
import ekx  # noqa: E402

# Programmed count NINJ, one per crystal, the same at every corner (specification,
# "Programmed count"). NINJ = 1.3 * N_opt, N_opt = 1/(2 pi lambda p) (thesis, section 3.3.2),
# p = C_m/(2 (C_0 + C_L)), lambda = (4/pi) VDD / V_m,SS: rail-to-rail antiphase drive over the
# steady peak voltage across the crystal. lambda = 3.65 from the typical 10 MHz steady run (the
# datasheet lists the runs).
LAMBDA_DESIGN = 3.65
C_L = {"10m": 5e-12, "50m": 4e-12}


def n_opt(rng, esr):
    x = eklib.CRYSTALS[(rng, esr)]
    ws = 2 * math.pi * x["fs"]
    lm = x["q"] * x["rm"] / ws
    cm = 1 / (ws * ws * lm)
    p = cm / (2 * (eklib.C0 + C_L[rng]))
    return 1 / (2 * math.pi * LAMBDA_DESIGN * p), p


def ninj_for(rng, esr):
    n, _ = n_opt(rng, esr)
    return int(round(1.3 * n))


# Steady run length, crystal cycles. The logic wakes the macro at the run's start (WAKE and RESTORE,
# HOLD high: the amplifier at its start bias for about 50 cycles at 10 MHz, 100 at 50 MHz), and
# the regulator's output then returns from its upper rail at the loop's pace: the amplitude
# overshoots (at 50 MHz, 10 ohm, by 14 %, with the regulator at its lower limit while the crystal
# loses the excess at its own rate, omega/2Q) and settles after about 2,000 cycles at 50 MHz
# (design failures, benches). The 1,000-cycle window follows.
STEADY_CYCLES = {"10m": 1200, "50m": 3200}
# Steps: T/100 throughout the steady run, the ring search and the wake (trapezoidal integration
# puts an LC T/100 = 329 ppm low, the same in all three). The pre-run gives only an amplitude and a
# motional current and takes T/50: trapezoidal integration keeps an LC's energy at any step (the
# ring-down bench's Q error is 0.26 % at T/50).
# The pre-run (10 MHz only): the same macro with the crystal's Q divided by QDIV (same R_m, so the
# same gm_crit and steady bias; the pulling p grows QDIV times, which moves gm_crit by under 2 %),
# whose envelope settles QDIV times faster. Its motional current is the steady run's initial
# condition: the 10 MHz crystal's envelope moves at most omega/2Q a second (0.003 % a cycle), so
# its run must start within a fraction of a percent of steady. At 50 MHz the crystal's own rate
# (0.01 % a cycle) and the longer steady run take the computed current (within 1 % of the
# settled one at typical) without a pre-run.
QDIV = {"10m": 20}
PRERUN_CYCLES = {"10m": 800}
PRERUN_MEAN = {"10m": 100}   # last cycles over which the pre-run's motional current is taken
RECORD_CYCLES = 2000       # wake record after the wake (specification: 2,000)
T_WAKE_CYCLES = 10         # power-down before the wake, crystal cycles
# Steady peak motional current per volt of XI's peak: omega * (C_pin + 2 C_0), C_pin being a
# pin's whole load to VSS (crystal bench models, "Initial state"); the first steady run of each
# crystal sets the design amplitude it aims at.
C_PIN = {"10m": 10e-12, "50m": 8e-12}
VPP_DESIGN = 0.40          # V at 1.2 V, typical steady amplitude (scales with VDD)


# Simulator tolerances of every run here and of the trim search (and of the ring-down bench, R10).
# chgtol 1 pC instead of 10 fC: the charge tolerance of the local truncation error governs the step
# only at CLK's and the ring's edges; the crystal's step is the T/100 limit. Measured on 150 cycles
# of the 10 MHz steady run (tt): 134 steps a cycle -> 101, run time -46 %, amplitude -0.02 %,
# frequency -20 ppm (design failures, benches).
RELTOL = "1e-3"
CHGTOL = "1e-12"


def bits(value, n):
    return [(value >> i) & 1 for i in range(n - 1, -1, -1)]


def deck(kind, rng, esr, c, files, tstop, tmax, im0, trim_code=None, ninj=0, t_wake=0.0, qdiv=1):
    """One run's deck; tmax is the largest step."""
    x = eklib.CRYSTALS[(rng, esr)]
    vdd = c["vdd"]
    lines = [f"ermkick {kind} run, {rng} range, {esr} ohm crystal",
             f".include {files['header']}",
             f".include {files['cells']}",
             f".include {files['ctrl']}",
             f".include {eklib.ROOT / 'netlist' / 'ermkick.spice'}",
             f".include {eklib.ROOT / 'benches' / 'xtal.sp'}",
             # the crystal: starts with im0 of motional current; tic 0.1 ns keeps the first steps sane
             f"xx xi xo 0 xtal fs={x['fs']} rm={x['rm']} q={x['q'] / qdiv} im0={im0} tic=0.1n",
             "ccl clk 0 50f",
             f"vdd vdd 0 {vdd}",
             f"vrange range 0 {vdd if rng == '50m' else 0}"]
    ninj_b = bits(ninj, 9)
    for i, b in zip(range(8, -1, -1), ninj_b):
        lines.append(f"vninj{i} ninj[{i}] 0 {vdd * b}")
    code = trim_code if trim_code is not None else 0
    for i, b in zip(range(11, -1, -1), bits(code, 12)):
        lines.append(f"vtrim{i} trim_in[{i}] 0 {vdd * b}")
    # RSTN low for 20 ns (the logic starts in OFF), high after
    lines.append(f"vrstn rstn 0 pwl(0 0 20n 0 20.1n {vdd})")
    if kind in ("prerun", "steady"):
        # SLEEP low throughout: the macro wakes when RSTN rises, with no valid trim (no injection)
        lines.append("vsleep sleep 0 0")
        lines.append("vtrimwe trim_we 0 0")
    else:
        # power-down until t_wake; the trim is loaded by a TRIM_WE pulse while asleep
        lines.append(f"vsleep sleep 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake + 0.1e-9} 0)")
        lines.append(f"vtrimwe trim_we 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)")
    ninj_nodes = " ".join(f"ninj[{i}]" for i in range(8, -1, -1))
    trim_nodes = " ".join(f"trim_in[{i}]" for i in range(11, -1, -1))
    lines.append(f"xtop vdd 0 xi xo clk ready asleep trim_ok sleep rstn range {ninj_nodes} trim_we {trim_nodes} ermkick")
    lines += [
        # trapezoidal integration, step at most T/100 (design review R10; ring-down bench)
        f".option method=trap reltol={RELTOL} chgtol={CHGTOL}",
        ".save v(xi) v(xo) i(vdd) v(sleep) v(clk) v(ready) v(xtop.en_drv) v(xtop.hold) v(xtop.restore) i(l.xx.lm)"
        " v(xtop.xcore.rinj) v(xtop.amp_ok) i(v.xtop.xcore.vpdrv) i(v.xtop.xcore.vpring) v(xtop.xcore.ibp) v(xtop.xcore.xreg.vc)",
        f".tran {tmax} {tstop} 0 {tmax}",
        ".control",
        "run",
        f"write {kind}.raw",
        "rusage trantime traniter tranpoints",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


def prerun(rng, esr, c, files, wd, tmax, im0):
    """The reduced-Q pre-run; returns the motional current (A, peak) it settles at."""
    f_nom = eklib.CRYSTALS[(rng, esr)]["fs"]
    t0 = time.time()
    eklib.run(deck("prerun", rng, esr, c, files, PRERUN_CYCLES[rng] / f_nom, 2 * tmax, im0, qdiv=QDIV[rng]),
              "prerun", wd)
    rec = ekx.read_raw(wd / "prerun.raw", ["v(xi)", "i(l.xx.lm)"])
    t = rec.time
    env = ekx.envelope(t, rec.trace("v(xi)"))
    if len(env) < 200:
        raise BenchError(f"pre-run: only {len(env)} cycles at XI")
    nm = PRERUN_MEAN[rng]
    last = env.vpp[-nm:]
    half = nm // 2
    move = abs(np.mean(last[half:]) / np.mean(last[:half]) - 1)
    if move > 0.01:
        raise BenchError(f"pre-run: the reduced-Q envelope's mean still moves {move * 100:.2f} % "
                         f"between the two halves of its last {nm} cycles")
    m = t >= env.t0[-nm]
    im0 = 0.5 * (rec.trace("i(l.xx.lm)")[m].max() - rec.trace("i(l.xx.lm)")[m].min())
    emit("prerun_vpp_v", float(np.mean(last)))
    emit("prerun_im_ua", im0 * 1e6)
    emit("prerun_s", time.time() - t0)
    return im0


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--range", choices=["10m", "50m"], required=True)
    ap.add_argument("--esr", type=int, required=True)
    ap.add_argument("--ninj", type=int, help="override the programmed count (design work only)")
    a = ap.parse_args()
    rng, esr = a.range, a.esr
    if (rng, esr) not in eklib.CRYSTALS:
        raise BenchError(f"no crystal {rng} {esr} ohm in the specification")
    c = eklib.corner()
    wd = eklib.workdir(f"startup_{rng}_r{esr}_{c['name']}")
    files = dict(header=eklib.header(wd), cells=eklib.cells(wd), ctrl=eklib.ctrl_wrapper(wd))
    x = eklib.CRYSTALS[(rng, esr)]
    f_nom = x["fs"]
    tmax = 1.0 / f_nom / 100.0
    vdd = c["vdd"]
    ninj = a.ninj if a.ninj is not None else ninj_for(rng, esr)
    emit("ninj", ninj, "{:d}")

    # 0. pre-run with the reduced-Q crystal (10 MHz), from the design amplitude
    vpk = VPP_DESIGN * vdd / 1.2 / 2
    im0 = 2 * math.pi * f_nom * (C_PIN[rng] + 2 * eklib.C0) * vpk
    if rng in QDIV:
        im0 = prerun(rng, esr, c, files, wd, tmax, im0)
    else:
        emit("im0_computed_ua", im0 * 1e6)

    # 1. steady run from the pre-run's motional current
    t0 = time.time()
    log = eklib.run(deck("steady", rng, esr, c, files, STEADY_CYCLES[rng] / f_nom, tmax, im0), "steady", wd)
    ru = eklib.rusage(log)
    t_steady = time.time() - t0
    rec = ekx.read_raw(wd / "steady.raw", ["v(xi)", "v(xo)", "i(vdd)"])
    t = rec.time
    env = ekx.envelope(t, rec.trace("v(xi)"))
    st = ekx.steady(env)
    f_ss = st.freq
    w = (t >= st.t_start) & (t <= st.t_end)
    power = ekx.mean_power(t, vdd, rec.trace("i(vdd)"), st.t_start, st.t_end)
    vdiff = rec.trace("v(xi)") - rec.trace("v(xo)")
    vm_ss = 0.5 * (vdiff[w].max() - vdiff[w].min())
    xi_dc_ss = float(np.mean(rec.trace("v(xi)")[w]))
    emit("vpp_gate_v", st.vpp)
    emit("f_ss_hz", f_ss, "{:.9g}")
    emit("power_uw", power * 1e6)
    emit("vm_ss_v", vm_ss)
    emit("steady_first_cycle", st.first, "{:d}")
    emit("steady_run_s", t_steady)
    if ru.get("points"):
        emit("steady_steps_per_s", ru["points"] / ru["seconds"])

    # 2. trim search on the ring alone
    import ringtrim
    t0 = time.time()
    tr = ringtrim.find_code(f_ss, rng, files["header"], files["cells"], wd / "trim",
                            sim=dict(method="trap", reltol=RELTOL, options=f"chgtol={CHGTOL}"))
    emit("trim_code", tr["code"], "{:d}")
    emit("trim_error_pct", tr["err_pct"])
    emit("trim_run_s", time.time() - t0)

    # 3. wake from an empty crystal
    t_wake = T_WAKE_CYCLES / f_nom
    tstop = t_wake + (RECORD_CYCLES + 20) / f_ss
    t0 = time.time()
    log = eklib.run(deck("wake", rng, esr, c, files, tstop, tmax, 0.0, tr["code"], ninj, t_wake), "wake", wd)
    ru = eklib.rusage(log)
    t_wake_run = time.time() - t0
    rec = ekx.read_raw(wd / "wake.raw", ["v(xi)", "v(xo)", "i(vdd)", "v(sleep)", "v(xtop.en_drv)",
                                         "i(v.xtop.xcore.vpdrv)", "v(xtop.restore)"])
    t = rec.time
    env = ekx.envelope(t, rec.trace("v(xi)"), freq=f_ss)
    tw = ekx.edge_time(t, rec.trace("v(sleep)"), edge="fall", what="SLEEP")
    en = rec.trace("v(xtop.en_drv)")
    if ninj > 0:
        tr_rel = ekx.edge_time(t, en, edge="fall", after=tw, what="EN_DRV")
        t_on = ekx.edge_time(t, en, edge="rise", after=tw, what="EN_DRV")
    else:
        tr_rel = ekx.edge_time(t, rec.trace("v(xtop.restore)"), edge="rise", after=tw, what="RESTORE")
        t_on = None
    su = ekx.startup(env, st.vpp, f_ss, tw, tr_rel)
    energy = ekx.supply_energy(t, vdd, rec.trace("i(vdd)"), tw, su.t_startup)
    emit("cycles", su.cycles)
    emit("energy_nj", energy * 1e9)
    emit("t_release_us", (tr_rel - tw) * 1e6)
    emit("t_startup_us", (su.t_startup - tw) * 1e6)
    emit("release_cycles", (tr_rel - tw) * f_ss)
    emit("landing", su.landing)
    # the same 10 to 12 cycles after the release, when the pins have left the rails the driver
    # left them at (the first cycles' peak-to-peak carries the pins' DC return)
    k = (env.tc >= tr_rel + 10 / f_ss) & (env.tc < tr_rel + 12 / f_ss)
    if not np.any(k):
        raise BenchError("no cycle of XI 10 to 12 cycles after the release")
    emit("landing_c10", float(np.mean(env.vpp[k])) / st.vpp)
    # XI's DC 32 cycles after release against the steady run's
    m = (t >= tr_rel + 32 / f_ss) & (t < tr_rel + 33 / f_ss)
    emit("xi_dc_error_mv", (float(np.mean(rec.trace("v(xi)")[m])) - xi_dc_ss) * 1e3)
    # ek_drv's supply current in RUN: the last 100 cycles of the record
    m = t >= t[-1] - 100 / f_ss
    # (VPDRV runs from VDD to ek_drv's supply: its current is positive into ek_drv)
    emit("drv_run_na", float(np.mean(rec.trace("i(v.xtop.xcore.vpdrv)")[m])) * 1e9)
    if t_on is not None:
        xo = rec.trace("v(xo)")
        m1 = (t >= t_on) & (t < t_on + 1 / f_ss)
        m2 = (t >= tr_rel - 1 / f_ss) & (t < tr_rel)
        vh1, vh2 = float(xo[m1].max()), float(xo[m2].max())
        emit("drv_high_first_v", vh1)
        emit("drv_high_last_v", vh2)
        emit("lambda", 4 / math.pi * min(vh1, vh2) / vm_ss)
    for run_name, (n_rev, worst) in eklib.REVERSALS.items():
        emit(f"cosim_reversals_{run_name}", n_rev, "{:d}")
        emit(f"cosim_reversal_max_{run_name}_ps", worst * 1e12)
    emit("wake_run_s", t_wake_run)
    if ru.get("points"):
        emit("wake_steps_per_s", ru["points"] / ru["seconds"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ekx.EkxError) as e:
        eklib.fail(str(e))
