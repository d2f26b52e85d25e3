# ------------------------------------------------------------------------------------------
# startup.py: ermkick start-up, amplitude, power and energy bench
# ------------------------------------------------------------------------------------------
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
import ringtrim  # noqa: E402

# ------------------------------------------------------------------------------------------
# Programmed count
# ------------------------------------------------------------------------------------------
# NINJ = 1.3 N_opt, N_opt = 1/(2 pi lambda p) (thesis, section 3.3.2), p = C_m/(2 (C_0 + C_L)),
# lambda the drive's fundamental across the crystal over the steady peak across it. One count
# a crystal, the same at every corner.
LAMBDA_DESIGN = 3.65
NINJ_MARGIN = 1.3
C_L = {"10m": 5e-12, "50m": 4e-12}


def pulling(rng, esr):
    x = eklib.CRYSTALS[(rng, esr)]
    ws = 2 * math.pi * x["fs"]
    cm = 1 / (ws * x["q"] * x["rm"])
    return cm / (2 * (eklib.C0 + C_L[rng]))


def ninj_for(rng, esr):
    return int(round(NINJ_MARGIN / (2 * math.pi * LAMBDA_DESIGN * pulling(rng, esr))))


# ------------------------------------------------------------------------------------------
# Run lengths and steps
# ------------------------------------------------------------------------------------------
# Crystal cycles. The pre-run settles the regulator on a twin crystal of Q/QDIV (the same R_m
# and frequency, so the same steady state), whose envelope moves QDIV times faster. Its end
# state starts the steady run (amplitude, power) and the f_SS run (frequency).
QDIV = {"10m": 20, "50m": 10}
PRERUN_CYCLES = {"10m": 800, "50m": 800}
PRERUN_SAVED = 150            # last cycles of the pre-run saved with every node
PRERUN_SLOPE = 0.1            # its envelope's slope over them, in free decay rates
STEADY_CYCLES = 1100
RECORD_CYCLES = 2000          # wake record after the wake
T_WAKE_CYCLES = 10            # power-down before the wake
CONFIRM_CYCLES = 48           # ring cycles of the trim's confirming transient
CONFIRM_SKIP = 16

# Trapezoidal integration warps the crystal's frequency by -(omega h)^2/12 (-330 ppm at T/100,
# -1,300 ppm at T/50). The full-Q crystal needs T/100 in the macro: at T/50 the steady run loses
# 0.7 % of amplitude in 600 cycles while the bias climbs 15 %, where T/100 and T/200 hold both
# within 0.01 % and 1 % (10 MHz, 40 ohm, tt). Only the pre-run, whose twin has Q/20, runs at T/50.
STEPS = 100
STEPS_TWIN = 50
RELTOL = "1e-3"
CHGTOL = "1e-13"
OPTIONS = f".option method=trap reltol={RELTOL} chgtol={CHGTOL}"

VPP_DESIGN = 0.40             # starting amplitude of the pre-run at 1.2 V
C_PIN = {"10m": 10e-12, "50m": 8e-12}
NODE_SKIP = ("src", "vsrc")    # bench nodes left out of the state
# Forced values across an inductor or a zero-volt probe would fight in the operating point:
# the crystal's and the supply's inner nodes, and the far side of each probe, are left free.
STATE_FREE = ("xx.", "xsup.", "n.", "xcore.ibp_amp", "xcore.vdd_ring", "xcore.vdd_drv")


# ------------------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------------------
def tc_tf_nodes():
    return ([f"tc[{i}]" for i in range(30, -1, -1)], [f"tf[{i}]" for i in range(6, -1, -1)])


def crystal_line(rng, esr, im0, qdiv=1):
    """The bench crystal, or its twin of Q/qdiv tuned to oscillate where the bench crystal does
    (series resonance f_s (1 + p)/(1 + qdiv p), p growing with C_m)."""
    x = eklib.CRYSTALS[(rng, esr)]
    fs = x["fs"]
    if qdiv != 1:
        p = pulling(rng, esr)
        fs = fs * (1 + p) / (1 + qdiv * p)
    return (f"xx xi xo 0 xtal fs={fs:.10g} rm={x['rm']} q={x['q'] / qdiv:.9g} "
            f"im0={im0:.9g} tic=0.1n")


def head(title, files, vdd):
    return [title,
            f".include {files['header']}",
            f".include {files['cells']}",
            *([f".include {files['ctrl']}"] if "ctrl" in files else []),
            f".include {eklib.ROOT / 'netlist' / 'ermkick.spice'}",
            f".include {eklib.ROOT / 'benches' / 'xtal.sp'}",
            f".include {eklib.ROOT / 'benches' / 'supply.sp'}",
            f"vsrc src 0 {vdd}",
            "xsup src vdd 0 ek_vdd",
            "ccl clk 0 50f"]


def level(name, node, value):
    """A static logic level through the bench's 1 kohm source."""
    return [f"v{name} {name}_src 0 {value}", f"x{name} {name}_src {node} ek_in"]


def core_lines(rng, vdd, levels, code=0):
    """ermkick_core with its logic inputs held by bench sources (no logic)."""
    tc, tf = tc_tf_nodes()
    coarse, fine = code >> 7, code & 127
    out = []
    for name, v in levels.items():
        out += level(name, name, v)
    out += level("range", "range", vdd if rng == "50m" else 0)
    for i in range(31):
        out += level(f"tcs{i}", f"tc[{i}]", vdd if coarse > i else 0)
    for k in range(7):
        out += level(f"tfs{k}", f"tf[{k}]", vdd * ((fine >> k) & 1))
    out.append("xcore vdd 0 xi xo clk xclk ready range rcnt amp_ok en_ring en_drv en_amp hold "
               "restore damp " + " ".join(tc) + " " + " ".join(tf) + " ermkick_core")
    return out


RUN_LEVELS = lambda vdd: dict(en_amp=vdd, hold=0, restore=0, damp=0, en_ring=0, en_drv=0,  # noqa: E731
                              ready=vdd)
INJECT_LEVELS = lambda vdd: dict(en_amp=vdd, hold=vdd, restore=0, damp=0, en_ring=vdd,  # noqa: E731
                                 en_drv=vdd, ready=0)


def tran(f, ncycles, steps, tstart=0.0):
    h = 1.0 / f / steps
    return f".tran {h:.6e} {ncycles / f:.9e} {tstart:.9e} {h:.6e}"


def control(name, extra=()):
    return [".control", "run", f"write {name}.raw", *extra,
            "rusage trantime traniter tranpoints", ".endc", ".end"]


def run(text, name, wd, costs):
    t0 = time.process_time()
    log = eklib.run(text, name, wd)
    ru = eklib.rusage(log)
    costs[name] = dict(s=ru.get("seconds", 0.0), points=ru.get("points", 0.0))
    return log


# ------------------------------------------------------------------------------------------
# State at a peak of the motional current
# ------------------------------------------------------------------------------------------
def state_at_peak(raw, skip_prefix=()):
    """Node voltages at the last positive peak of the motional current, as .ic entries, and
    that peak current. At the peak the C_m and L_m voltages carry no AC, which is where the
    crystal model's im0 restarts the crystal (benches/xtal.sp)."""
    from spicelib import RawRead
    names = [n for n in RawRead(raw, traces_to_read=None, verbose=False).get_trace_names()
             if n.lower() != "time"]
    rec = ekx.read_raw(raw, names)
    t = rec.time
    il = rec.trace("i(l.xx.lm)")
    f = ekx.estimate_frequency(t, il)
    m = np.nonzero(t >= t[-1] - 1.5 / f)[0]
    j = int(m[np.argmax(il[m])])
    if j <= m[0] or j >= t.size - 1:
        raise BenchError(f"{raw.name}: no motional-current peak within its last cycle")
    c = np.polyfit(t[j - 1:j + 2] - t[j], il[j - 1:j + 2], 2)
    if c[0] >= 0:
        raise BenchError(f"{raw.name}: the motional current has no peak at the state's instant")
    dt = -c[1] / (2 * c[0])
    ts = t[j] + dt
    ics = []
    for n in names:
        nl = n.lower()
        if not (nl.startswith("v(") and nl.endswith(")")):
            continue
        node = nl[2:-1]
        if (node.startswith(STATE_FREE) or node in ("vdd", "0") or "#" in node
                or node.endswith(NODE_SKIP) or node.startswith(skip_prefix)):
            continue
        ics.append(f"v({node})={float(np.interp(ts, t, rec.trace(n))):.10g}")
    return ics, float(np.polyval(c, dt)), rec


def ic_lines(ics):
    return [".ic " + " ".join(ics[k:k + 6]) for k in range(0, len(ics), 6)]


# ------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------
def prerun(rng, esr, c, files, wd, costs):
    f = eklib.F_NOM[rng]
    vdd = c["vdd"]
    im0 = 2 * math.pi * f * (C_PIN[rng] + 2 * eklib.C0) * VPP_DESIGN * vdd / 1.2 / 2
    n = PRERUN_CYCLES[rng]
    lines = head(f"ermkick pre-run, {rng} {esr} ohm, Q/{QDIV[rng]} twin", files, vdd)
    lines += [crystal_line(rng, esr, im0, QDIV[rng])]
    lines += core_lines(rng, vdd, RUN_LEVELS(vdd))
    lines += [OPTIONS, ".save all", tran(f, n, STEPS_TWIN, (n - PRERUN_SAVED) / f)]
    lines += control("prerun")
    run("\n".join(lines) + "\n", "prerun", wd, costs)
    ics, ipk, rec = state_at_peak(wd / "prerun.raw", skip_prefix=(
        "range", "tc[", "tf[", "en_", "hold", "restore", "damp", "ready", "tcs", "tfs"))
    env = ekx.envelope(rec.time, rec.trace("v(xi)"))
    x = eklib.CRYSTALS[(rng, esr)]
    slope = np.polyfit(env.tc, np.log(env.vpp), 1)[0]
    frac = slope / (2 * math.pi * x["fs"] * QDIV[rng] / (2 * x["q"]))
    emit("prerun_slope_frac", frac)
    # the bench crystal leaves the twin's state at the same fraction of its own free decay rate
    if abs(frac) > PRERUN_SLOPE:
        raise BenchError(f"pre-run: the twin's envelope still moves at {frac:+.3f} of its free "
                         f"decay rate over its last {len(env)} cycles (limit {PRERUN_SLOPE})")
    emit("prerun_vpp_v", float(np.mean(env.vpp)))
    emit("prerun_im_ua", ipk * 1e6)
    (wd / "prerun.raw").unlink()
    return ics, ipk


def steady_run(rng, esr, c, files, wd, costs, ics, ipk):
    f = eklib.F_NOM[rng]
    vdd = c["vdd"]
    x = eklib.CRYSTALS[(rng, esr)]
    lines = head(f"ermkick steady run, {rng} {esr} ohm", files, vdd)
    lines += [crystal_line(rng, esr, ipk)]
    lines += core_lines(rng, vdd, RUN_LEVELS(vdd))
    lines += ic_lines(ics)
    lines += [OPTIONS, ".save v(xi) v(xo) i(vsrc) i(v.xcore.vpib) v(xcore.ibp)",
              tran(f, STEADY_CYCLES, STEPS)]
    lines += control("steady")
    run("\n".join(lines) + "\n", "steady", wd, costs)
    rec = ekx.read_raw(wd / "steady.raw", ["v(xi)", "v(xo)", "i(vsrc)", "i(v.xcore.vpib)"])
    t = rec.time
    env = ekx.envelope(t, rec.trace("v(xi)"))
    st = ekx.steady(env)
    w = (t >= st.t_start) & (t <= st.t_end)
    power = ekx.mean_power(t, vdd, rec.trace("i(vsrc)"), st.t_start, st.t_end)
    vdiff = rec.trace("v(xi)") - rec.trace("v(xo)")
    k = (env.t0 >= st.t_start) & (env.t1 <= st.t_end)
    slope = np.polyfit(env.tc[k], np.log(env.vpp[k]), 1)[0]
    decay = 2 * math.pi * x["fs"] / (2 * x["q"])
    bias = -rec.trace("i(v.xcore.vpib)")
    ib = np.array([np.mean(bias[(t >= a) & (t < b)]) for a, b in zip(env.t0[k], env.t1[k])])
    nb = max(len(ib) // 10, 1)
    out = dict(vpp=st.vpp, f_ss=st.freq, power=power, vm=0.5 * (vdiff[w].max() - vdiff[w].min()),
               xi_dc=float(np.mean(rec.trace("v(xi)")[w])), bias=float(np.mean(ib)))
    emit("vpp_gate_v", st.vpp)
    emit("f_ss_hz", st.freq, "{:.9g}")
    emit("power_uw", power * 1e6)
    emit("vm_ss_v", out["vm"])
    emit("steady_first_cycle", st.first, "{:d}")
    emit("env_slope_frac", slope / decay)
    emit("bias_ua", out["bias"] * 1e6)
    emit("bias_drift_pct", (np.mean(ib[-nb:]) / np.mean(ib[:nb]) - 1) * 100)
    return out


def confirm_run(rng, esr, c, files, wd, costs, code, f_ss):
    """The ring at the trimmed code, driving the pins through ek_drv with the crystal on them."""
    vdd = c["vdd"]
    lines = head(f"ermkick trim confirmation, {rng} {esr} ohm, code {code}", files, vdd)
    lines += [crystal_line(rng, esr, 0.0)]
    lines += core_lines(rng, vdd, INJECT_LEVELS(vdd), code)
    lines += [OPTIONS, ".save v(xcore.rinj) v(xo)", tran(f_ss, CONFIRM_CYCLES + 4, STEPS)]
    lines += control("confirm")
    run("\n".join(lines) + "\n", "confirm", wd, costs)
    rec = ekx.read_raw(wd / "confirm.raw", ["v(xcore.rinj)"])
    tc = ringtrim.rising_edges(rec.time, rec.trace("v(xcore.rinj)"), vdd / 2)
    if tc.size < CONFIRM_CYCLES:
        raise BenchError(f"trim confirmation: only {tc.size} rising edges of RINJ")
    tc = tc[CONFIRM_SKIP:]
    return (tc.size - 1) / (tc[-1] - tc[0])


def wake_deck(rng, esr, c, files, tstop, code, ninj, t_wake):
    f = eklib.F_NOM[rng]
    vdd = c["vdd"]
    lines = head(f"ermkick wake, {rng} {esr} ohm, NINJ {ninj}, code {code}", files, vdd)
    lines += [crystal_line(rng, esr, 0.0)]
    ninj_nodes = [f"ninj[{i}]" for i in range(8, -1, -1)]
    trim_nodes = [f"trim_in[{i}]" for i in range(11, -1, -1)]
    for i, node in zip(range(8, -1, -1), ninj_nodes):
        lines += level(f"ninj{i}", node, vdd * ((ninj >> i) & 1))
    for i, node in zip(range(11, -1, -1), trim_nodes):
        lines += level(f"trim{i}", node, vdd * ((code >> i) & 1))
    lines += level("range", "range", vdd if rng == "50m" else 0)
    # RSTN low for the first 20 ns; the trim loaded by a TRIM_WE pulse while asleep; SLEEP
    # falls at t_wake: 1 ns edges through the bench's 1 kohm
    lines += [f"vrstn rstn_src 0 pwl(0 0 20n 0 21n {vdd})", "xrstn rstn_src rstn ek_in",
              f"vtrimwe trim_we_src 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0)",
              "xtrimwe trim_we_src trim_we ek_in",
              f"vsleep sleep_src 0 pwl(0 {vdd} {t_wake:.9e} {vdd} {t_wake + 1e-9:.9e} 0)",
              "xsleep sleep_src sleep ek_in"]
    lines.append("xtop vdd 0 xi xo clk ready asleep trim_ok sleep rstn range "
                 + " ".join(ninj_nodes) + " trim_we " + " ".join(trim_nodes) + " ermkick")
    lines += [OPTIONS,
              ".save v(xi) v(xo) i(vsrc) v(sleep) v(clk) v(ready) v(xtop.en_drv) v(xtop.en_ring) "
              "v(xtop.hold) v(xtop.restore) v(xtop.rcnt) v(xtop.xcore.rinj) v(xtop.amp_ok) "
              "i(v.xtop.xcore.vpdrv) i(v.xtop.xcore.vpring) i(v.xtop.xcore.vpib) v(xtop.xcore.ibp)",
              tran(f, tstop * f, STEPS)]
    lines += control("wake")
    return "\n".join(lines) + "\n"


WAKE_TRACES = ["v(xi)", "v(xo)", "i(vsrc)", "v(sleep)", "v(clk)", "v(ready)", "v(xtop.en_drv)",
               "v(xtop.en_ring)", "v(xtop.restore)", "v(xtop.xcore.rinj)",
               "i(v.xtop.xcore.vpdrv)", "i(v.xtop.xcore.vpring)", "i(v.xtop.xcore.vpib)"]


def fundamental(t, v, f, a, b):
    """Peak amplitude of v's component at f over [a, b] (whole cycles, trapezoid rule)."""
    m = (t >= a) & (t <= b)
    tt, vv = t[m], v[m]
    ph = 2 * math.pi * f * tt
    span = tt[-1] - tt[0]
    re = np.trapezoid(vv * np.cos(ph), tt) * 2 / span
    im = np.trapezoid(vv * np.sin(ph), tt) * 2 / span
    return math.hypot(re, im)


def duty(t, v, level_v, a, b):
    """Share of [a, b] with v above level_v."""
    m = (t >= a) & (t <= b)
    tt, hi = t[m], (v[m] > level_v).astype(float)
    return float(np.trapezoid(hi, tt) / (tt[-1] - tt[0]))


# The driver's output resistance in the landing budget (ek_drv's bench gives 20 to 27 ohm).
R_OUT = 25.0


def landing_budget(rng, esr, ninj, lam, f_ss, f_inj):
    """Amplitude at the release over steady, from the injection budget (thesis, section 3.3.2):
    (NINJ/N_opt) |sinc(pi NINJ d)| (1 - T_inj (R_m + 2 R_out)/(4 L_m)), N_opt = 1/(2 pi lambda p),
    p = f_SS/f_s - 1 and d = f_inj/f_s - 1 against the series resonance that the driven crystal
    follows, f_s taken with the step's warp so that all three frequencies are simulated ones."""
    x = eklib.CRYSTALS[(rng, esr)]
    fs = x["fs"] * (1 - (2 * math.pi / STEPS) ** 2 / 12)
    p = f_ss / fs - 1
    d = f_inj / fs - 1
    lm = x["q"] * x["rm"] / (2 * math.pi * x["fs"])
    arg = math.pi * ninj * d
    sinc = abs(math.sin(arg) / arg) if arg else 1.0
    loss = 1 - ninj / f_inj * (x["rm"] + 2 * R_OUT) / (4 * lm)
    return ninj * 2 * math.pi * lam * p * sinc * loss


def wake_figures(rec, c, st, f_ss, ninj, rng, esr):
    vdd = c["vdd"]
    t = rec.time
    env = ekx.envelope(t, rec.trace("v(xi)"), freq=f_ss)
    tw = ekx.edge_time(t, rec.trace("v(sleep)"), edge="fall", what="SLEEP")
    en = rec.trace("v(xtop.en_drv)")
    if ninj > 0:
        t_rel = ekx.edge_time(t, en, edge="fall", after=tw, what="EN_DRV", level=vdd / 2)
        t_on = ekx.edge_time(t, en, edge="rise", after=tw, what="EN_DRV", level=vdd / 2)
    else:
        t_rel = ekx.edge_time(t, rec.trace("v(xtop.restore)"), edge="rise", after=tw,
                              what="RESTORE", level=vdd / 2)
        t_on = None
    su = ekx.startup(env, st["vpp"], f_ss, tw, t_rel)
    emit("cycles", su.cycles)
    emit("energy_nj", ekx.supply_energy(t, vdd, rec.trace("i(vsrc)"), tw, su.t_startup) * 1e9)
    emit("t_release_us", (t_rel - tw) * 1e6)
    emit("release_cycles", su.release_cycles)
    emit("landing", su.landing)
    k = (env.tc >= t_rel + 10 / f_ss) & (env.tc < t_rel + 12 / f_ss)
    if not np.any(k):
        raise BenchError("no cycle of XI 10 to 12 cycles after the release")
    emit("landing_c10", float(np.mean(env.vpp[k])) / st["vpp"])

    # injection: RINJ's mean frequency, the drive's duty and fundamental
    if t_on is not None:
        tc = ringtrim.rising_edges(t, rec.trace("v(xtop.xcore.rinj)"), vdd / 2)
        tc = tc[(tc > t_on) & (tc < t_rel)]
        if tc.size < 3:
            raise BenchError(f"only {tc.size} rising edges of RINJ during INJECT")
        f_inj = (tc.size - 1) / (tc[-1] - tc[0])
        emit("inj_error_pct", (f_inj / f_ss - 1) * 100)
        a, b = tc[0], tc[-1]
        xo, xi = rec.trace("v(xo)"), rec.trace("v(xi)")
        emit("drive_duty_xo", duty(t, xo, vdd / 2, a, b))
        emit("drive_duty_xi", duty(t, xi, vdd / 2, a, b))
        lam = fundamental(t, xo - xi, f_inj, a, b) / st["vm"]
        emit("lambda", lam)
        emit("landing_budget", landing_budget(rng, esr, ninj, lam, f_ss, f_inj))
        m1 = (t >= t_on) & (t < t_on + 1 / f_ss)
        m2 = (t >= t_rel - 1 / f_ss) & (t < t_rel)
        emit("drv_high_first_v", float(xo[m1].max()))
        emit("drv_high_last_v", float(xo[m2].max()))

    # after the release: XI's DC, the bias, READY and CLK
    m = (t >= t_rel + 32 / f_ss) & (t < t_rel + 33 / f_ss)
    emit("xi_dc_error_mv", (float(np.mean(rec.trace("v(xi)")[m])) - st["xi_dc"]) * 1e3)
    bias = -rec.trace("i(v.xtop.xcore.vpib)")
    m = (t >= t_rel + 300 / f_ss) & (t < t_rel + 301 / f_ss)
    emit("bias_300_pct", (float(np.mean(bias[m])) / st["bias"] - 1) * 100)
    t_ready = ekx.edge_time(t, rec.trace("v(ready)"), edge="rise", after=tw, what="READY",
                            level=vdd / 2)
    emit("ready_cycles", (t_ready - tw) * f_ss)
    clk_up = ringtrim.rising_edges(t, rec.trace("v(clk)"), vdd / 2)
    emit("clk_pulses_before_ready", int(np.sum((clk_up > tw) & (clk_up < t_ready))), "{:d}")
    after = clk_up[clk_up > t_ready][:6]
    if after.size < 6:
        raise BenchError("fewer than six CLK periods after READY")
    emit("clk_first_period_ratio", float(np.min(np.diff(after))) * f_ss)
    t_ring_off = ekx.edge_time(t, rec.trace("v(xtop.en_ring)"), edge="fall", after=tw,
                               what="EN_RING", level=vdd / 2)
    m = t >= t[-1] - 100 / f_ss
    if t[-1] - 100 / f_ss < t_ring_off:
        raise BenchError("the record ends before 100 cycles of RUN")
    emit("drv_run_na", float(np.mean(rec.trace("i(v.xtop.xcore.vpdrv)")[m])) * 1e9)
    emit("ring_run_na", float(np.mean(rec.trace("i(v.xtop.xcore.vpring)")[m])) * 1e9)
    t_from = max(t_ring_off, t[-1] - 1000 / f_ss)
    emit("wake_run_power_uw", ekx.mean_power(t, vdd, rec.trace("i(vsrc)"), t_from, t[-1]) * 1e6)
    return su


# ------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser(description="ermkick start-up bench")
    ap.add_argument("--range", choices=["10m", "50m"], required=True)
    ap.add_argument("--esr", type=int, required=True)
    ap.add_argument("--ninj", type=int, help="another programmed count (design sweeps)")
    ap.add_argument("--target-offset", type=float, default=0.0,
                    help="trim target f_SS*(1 + offset) (tolerance runs)")
    a = ap.parse_args()
    rng, esr = a.range, a.esr
    if (rng, esr) not in eklib.CRYSTALS:
        raise BenchError(f"no crystal {rng} {esr} ohm in the specification")
    c = eklib.corner()
    tag = (f"startup_{rng}_r{esr}_{c['name']}" + (f"_off{a.target_offset:+g}" if a.target_offset else "")
)
    wd = eklib.workdir(tag)
    files = dict(header=eklib.header(wd), cells=eklib.cells(wd))
    costs = {}
    ninj = a.ninj if a.ninj is not None else ninj_for(rng, esr)
    emit("ninj", ninj, "{:d}")

    # steady state: pre-run, steady run
    ics, ipk = prerun(rng, esr, c, files, wd, costs)
    st = steady_run(rng, esr, c, files, wd, costs, ics, ipk)
    f_ss = st["f_ss"]

    # trim: the code nearest the target, then the ring driving the pins at that code
    target = f_ss * (1 + a.target_offset)
    t0 = time.time()
    tr = ringtrim.find_code(target, rng, files["header"], files["cells"], wd / "trim",
                            sim=dict(method="trap", reltol=RELTOL, options=f"chgtol={CHGTOL}"))
    costs["trim"] = dict(s=time.time() - t0, points=0.0)
    f_conf = confirm_run(rng, esr, c, files, wd, costs, tr["code"], f_ss)
    emit("trim_code", tr["code"], "{:d}")
    emit("trim_error_pct", (tr["f_hz"] / target - 1) * 100)
    emit("confirm_error_pct", (f_conf / target - 1) * 100)

    # wake from an empty crystal, with the logic
    files["ctrl"] = eklib.ctrl_wrapper(wd)
    t_wake = T_WAKE_CYCLES / eklib.F_NOM[rng]
    t_end = t_wake + (RECORD_CYCLES + 20) / f_ss
    run(wake_deck(rng, esr, c, files, t_end, tr["code"], ninj, t_wake), "wake", wd, costs)
    rec = ekx.read_raw(wd / "wake.raw", WAKE_TRACES)
    wake_figures(rec, c, st, f_ss, ninj, rng, esr)
    np.savez_compressed(wd / "wake_record.npz", time=rec.time, xi=rec.trace("v(xi)"),
                        xo=rec.trace("v(xo)"), sleep=rec.trace("v(sleep)"),
                        en_drv=rec.trace("v(xtop.en_drv)"), ready=rec.trace("v(ready)"),
                        bias=-rec.trace("i(v.xtop.xcore.vpib)"), vpp_ss=st["vpp"], f_ss=f_ss,
                        bias_ss=st["bias"])

    # costs
    for name, k in costs.items():
        emit(f"{name}_run_s", k["s"])
        if k["points"] and k["s"]:
            emit(f"{name}_steps_per_s", k["points"] / k["s"])
    for run_name, n in eklib.OP_SINGULAR.items():
        emit(f"{run_name}_op_singular_warnings", n, "{:d}")
    for run_name, (n_rev, worst) in eklib.REVERSALS.items():
        if run_name == "wake":
            emit("cosim_reversals", n_rev, "{:d}")
            emit("cosim_reversal_max_ps", worst * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ekx.EkxError) as e:
        eklib.fail(str(e))
