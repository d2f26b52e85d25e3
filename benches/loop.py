"""Regulator loop bench of ermkick (signoff command bench loop_<range>): the phase margin of the
amplitude loop, linearised at the steady state.

Every block that loads XI, XO and IREF in RUN is in the runs with the crystal: ek_amp, ek_reg,
ek_sq (CLK on 50 fF), ek_drv tri-stated (EN low) and ek_ring disabled (EN low, its IREF input on
ek_reg's IREF), all on the bench supply (benches/supply.sp: 1 ohm, 1 nH, 100 pF). ek_reg's own
supply current is read through a probe on its VDD pin.

Specification, "Definitions", "Phase margin": of the amplitude loop (envelope, peak detector,
differential pair, amplifier bias, envelope), linearised at the steady state of the range's
highest-ESR crystal. The project's second review of the plan (case 4) notes that the loop gain
moves with the crystal (another bias point), so the bench also takes the lowest-ESR crystal of
the range and prints the smaller of the two margins as pm_deg: the stricter reading.

The loop is broken at IBP, ek_amp's bias input. ek_reg's IBP sinks its current from a bench PMOS
diode equal to ek_amp's MPD (w=2u l=1u), so it sees the node it sees in the macro; ek_amp's IBP
is fed by a behavioural sink. With the sink copying ek_reg's current the loop is closed (the
macro's connection, to within ek_reg's output conductance against a diode); with the sink at a
fixed value it is open at IBP with both sides at their operating point.

Method, for each crystal (lowest and highest ESR of the range):

1. Steady state. A closed-loop run: HOLD high for the operating point (start bias), then free.
   The bias settles in 1,000 to 10,000 crystal cycles unaided (XI's DC follows XO's only through
   ek_amp's 11 MOhm rhigh, and a regulator near its limiter leaves the envelope's own
   self-limiting pole, a few hundred microseconds, to finish). Two bench aids shorten it, and
   neither moves the steady state:
   - a twin of the bench crystal with Q/KQ (C_m*KQ, L_m/KQ): the steady state of a high-Q
     crystal depends on R_m and the frequency, not on how C_m and L_m share the resonance (the
     motional current at a gate amplitude is omega*(C_pin + 2*C_0)*V_XI,peak, the loss is R_m),
     whereas the envelope's rates scale with omega/2Q; its series resonance is moved by the
     extra pulling, f_s*(1 + p)/(1 + KQ*p), p = C_m/(2*(C_0 + C_L)), so that it oscillates where
     the bench crystal does. The twin's loop crosses over at KQ times the bench crystal's, so KQ
     is set per crystal (SETTLE) to keep it a few times under ek_reg's output pole: a twin whose
     loop rings never settles (the 10 MHz 10 ohm crystal at ss_cold with KQ = 8; at 50 MHz the
     10 ohm crystal's twin at KQ = 4 still does at ss_cold, and KQ = 1 is too slow: open, see
     doc/notes/loop.md);
   - a DC servo on XI (bench behavioural source on XI's and XO's one-microsecond means, gain
     SERVO_G) that holds XI's DC on XO's, released n_free cycles before the state is taken (the
     natural offset at steady state is a few mV, so the release moves little; released while
     the bias still moves, it leaves XI up to 0.2 V off XO for a hundred microseconds).
   Step 1 runs at STEPS_SETTLE steps a cycle: the trapezoidal rule warps the frequency by about
   (2 pi/STEPS_SETTLE)^2/12 but does not damp, and the equilibrium (A0, I0, DET0) is T/100's
   within 0.1 % (tt, 10 MHz); the runs below use STEPS (at T/50 DET's per-cycle mean carries
   about 10 uV of sampling ripple, which spoils P; doc/notes/loop.md). The steady frequency
   (f_ss_hz) is read from the first open-loop run, at STEPS.
   The state of every node is taken at a peak of the motional current (where the C_m and L_m
   voltages carry no AC) and restarts every run below with the bench crystal itself (".ic" on
   every node, the motional current by the crystal model's im0). The last NWIN cycles give A0
   (peak-to-peak at XI), I0 (ek_reg's current), VC0, DET0, XI's DC and the bias drift; the
   eps pair below gives the amplitude drift at fixed bias (open_amp_drift), which is zero at the
   steady state.
2. Envelope and detector path, open loop at IBP: ek_amp's IBP fed by I0*(1 + delta) and by
   I0*(1 - delta), ek_reg at its operating point on the bench diode, from the steady state. The
   antisymmetric half of the two runs, (y+ - y-)/2, cancels what is left of the settling drift
   and the even-order terms. Its late slope gives K_i = dA'/d ln IB (V/s); the node DET's
   response gives P(s) = DET(s)/ln IB(s): the envelope through the detector, and the direct
   path by which a bias step moves XO's and XI's DC and, through the detector's coupling
   capacitor, DET (see looplin.py for the transform of a step response whose tail is the
   envelope's ramp and one slower settling).
   Two runs from A0*(1 + eps) and A0*(1 - eps) at I0 give the self-limiting pole
   p_e = -d A'/dA (1/s). Each pair's mean slope is the other pair's baseline: K_i from the +delta
   and from the -delta run alone, and p_e from each eps run alone, must agree (printed as
   mismatches, in %).
3. Detector alone: ek_reg with an ideal sine at XI (A0, f_ss, XI's steady DC), an amplitude step
   of +eps_d, then -eps_d: gain DET/A' and its time constant (single pole fitted per cycle).
4. The rest, DET to the sink current: .ac of ek_reg alone with DET forced by a source on the node
   xreg.det (ngspice connects a top-level element to a subcircuit's node by its flattened
   name), at the DC level where the sink current is I0 (found by a DC sweep), IBP on the bench
   diode. G(s) = I_sink(s)/DET(s), A/V.
5. Loop gain, negative-feedback convention (L > 0 at DC):
       L(j w) = - G(j w) * P(j w) / I0,
   P from the open-loop transient (step 2), G from .ac (step 4). Crossover w_c where |L| = 1,
   pm = 180 + arg L(j w_c), arg L unwrapped from low frequency (where a lead takes arg L above
   0, the margin is 180 - arg L); with several crossovers (the direct path can lift |L| above 1
   again at high frequency) the smallest margin. dc_loop_gain = L(0) = -G(0) * P(0) / I0,
   P(0) = K_i*H_det/p_e plus the direct path's offset. L below about 1/T (T the open-loop
   record) rests on the ramp's extrapolation: record_x_lowest_crossover = T*w_c(lowest) says
   how far the record reaches.
   The envelope-only product -G * H_det * K_i/(s + p_e) / I0 (H_det the detector's single pole)
   is printed too (pm_env_deg): the architecture's decomposition without the direct path. So is
   the margin of the open-loop transient's own sink current (pm_tran_deg: G taken from the
   transient, with DET's ripple, instead of .ac).
6. Cross-check, highest-ESR crystal: a closed-loop step of +-STEP_FRAC*I0 extra sink at IBP
   from the steady state, antisymmetric half. y(t) = -dI_sink(t)/dI_step rises from the direct
   path's share to L(0)/(1 + L(0)); L predicts it as the step response of L/(1 + L) (looplin).
   step_model_error_pct is the largest difference over the run, in % of the step.
   step_overshoot_pct is the measured overshoot of y beyond its last value (0 when monotone);
   for a loop dominated by one integrator and one further pole, 45 degrees of margin give
   about 23 % overshoot, 60 degrees about 9 %, 76 degrees and more none. The run lasts
   N_STEP cycles, step_record_x_crossover times 1/w_c(lowest): an overshoot slower than that is
   not seen in it, so the model's overshoot over the whole response (step_overshoot_model_pct)
   stands beside it.

7. Start bias: ek_reg alone with DET forced to VSS, so that VC sits at its rail and the
   limiter sets the sink: start_over_need = I_limit / I0 of the highest-ESR crystal (the one
   that needs the most bias). Static error: amp_spread_pct = 100*(larger A0 / smaller A0 - 1)
   over the two crystals. Power: reg_power_uw = VDD * ek_reg's supply current over step 1's
   window.
8. With --long-step (make loop-check), the cross-check lasts at least 3/w_c of the lowest
   crossover, and step_overshoot_pm_deg gives the margin that a loop of one integrator and one
   further pole needs for the overshoot seen:
       zeta = -ln(OS)/sqrt(pi^2 + ln(OS)^2),
       pm = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).

Validity (the bench prints every figure, then exits non-zero when one is not met): the
step model's error against the simulated closed-loop step within MAX_STEP_ERROR; the
amplitude's distance from its equilibrium at I0, op_amp_error_pct = b/(p_e*A0) (b the amplitude's
slope at fixed bias, the mean of the eps pair; zero at the steady state) within MAX_OP_ERROR; the
bias's drift at the end of step 1 over the length of an open-loop record within MAX_BIAS_DRIFT;
the drift of DET's fast part over the fitted tail within MAX_TAIL_MISFIT of DET's largest
response (the fitted tail, looplin.step_transfer, holds the envelope's ramp and one slower
settling).

Run time: the two crystals run side by side (JOBS, one ngspice process of one thread each);
sim_cpu_s is the CPU time of all ngspice runs, run_s the wall time.

Figures (name = number): pm_deg (the locked row: the smaller of pm_high_esr_deg and
pm_low_esr_deg), crossover_krad_s and dc_loop_gain (of the crystal that gives pm_deg), and
for each crystal (suffix _rNN): A0, I0, VC0, K_i, p_e, detector gain and pole, G(0) and its pole,
crossover, margins, the steady-state checks and the cross-check; run times and steps a second.
"""
import argparse
import math
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
import eklib  # noqa: E402
from eklib import BenchError, emit  # noqa: E402
import ekx  # noqa: E402
import looplin  # noqa: E402
from looplin import LoopError  # noqa: E402

# Pin load to VSS (pad included) of each range, for the motional current at a gate amplitude
# (crystal bench models, "Initial state"), and the typical steady amplitude it starts from.
C_PIN = {"10m": 10e-12, "50m": 8e-12}
C_LOAD = {"10m": 5e-12, "50m": 4e-12}   # C_L of each range (specification)
VPP_START = 0.39            # V at 1.2 V, scaled with VDD: starts 8 % under the set amplitude (10 MHz tt)
# Highest and lowest ESR of each range (specification: 40 and 10 ohm, 30 and 10 ohm).
ESR = {"10m": (40, 10), "50m": (30, 10)}

# Settling aids (module text, step 1), per crystal. The twin's Q divider kq keeps the twin's loop
# well damped: its crossover is kq times the bench crystal's (the envelope's rates scale with
# omega/2Q) and must stay a few times under ek_reg's output pole (0.3 to 1 Mrad/s); the 10 ohm
# crystals' loops are already fast (50 to 400 krad/s), the 40 ohm crystal's at 10 MHz slow
# (5 krad/s). n: length of step 1 in crystal cycles; the servo is released n_free cycles before
# its end. At 50 MHz the first cut's settling stays (KQ = 4, 55 us, servo released at 25 us):
# the 10 ohm crystal's twin rings there at ss_cold, and with KQ = 1 it does not settle in 1,400
# cycles even at tt (doc/notes/loop.md).
SETTLE = {
    ("10m", 40): dict(kq=16.0, n=1600, n_free=100),
    ("10m", 10): dict(kq=3.0, n=1600, n_free=100),
    ("50m", 30): dict(kq=4.0, n=2750, n_free=1500),
    ("50m", 10): dict(kq=4.0, n=2750, n_free=1500),
}
T_HOLD = 0.2e-6             # s, start bias for the operating point only (HOLD high)
SERVO_G = 5e-6              # S, servo gain: XI's DC follows in about C_XI/G = 2 us
NWIN = 30                   # cycles of the steady window at the end of step 1

DELTA = 0.05                # relative bias step, open loop
EPS = 0.02                  # relative amplitude offset, open loop
EPS_DET = 0.03              # relative amplitude step at the detector
STEP_FRAC = 0.03            # closed-loop cross-check: extra sink, fraction of I0
# run lengths in crystal cycles
N_OPEN = {"10m": 400, "50m": 500}
N_EPS = {"10m": 150, "50m": 200}
N_DET = {"10m": 60, "50m": 150}      # per segment of the detector run (three segments)
N_STEP = {"10m": 250, "50m": 300}
TAIL_FROM = 0.4             # fraction of an open-loop run after which its ramp is fitted
# Validity checks (the bench prints the figures, then fails when one is not met):
MAX_OP_ERROR = 5.0          # %, amplitude's distance from its equilibrium at I0, b/(p_e*A0)
MAX_BIAS_DRIFT = 5.0        # %, the bias's drift at the end of step 1 over an open-loop record
MAX_TAIL_MISFIT = 10.0      # %, drift of DET's fast part over the fitted tail, of DET's largest response
MAX_STEP_ERROR = 5.0        # %, the loop model's closed-loop step against the simulated one, of the step

KEEP_RAW = False            # design work only: keep the raw files
JOBS = 2                    # crystals simulated side by side (wall time; CPU time is the sum)

STEPS = 100                 # steps a crystal cycle (largest step T/STEPS, trapezoidal), steps 2 to 6
STEPS_SETTLE = 50           # steps a cycle in step 1 (module text: its equilibrium is T/100's)

# frequency grid of L, rad/s
W_MIN = 10.0


def tran_line(f, tstop, tstart=0.0, steps=None):
    tmax = 1.0 / f / (steps or STEPS)
    return f".tran {tmax:.6g} {tstop:.9g} {tstart:.9g} {tmax:.6g}"


class Bench:
    def __init__(self, rng):
        self.rng = rng
        self.c = eklib.corner()
        self.vdd = self.c["vdd"]
        self.wd = eklib.workdir(f"loop_{rng}_{self.c['name']}")
        self.header = eklib.header(self.wd)
        self.cells = eklib.cells(self.wd, ["ek_amp", "ek_reg", "ek_sq", "ek_ring", "ek_drv"])
        self.f_nom = eklib.F_NOM[rng]
        self.sim_s = 0.0
        self.points = 0.0
        self.tran_s = 0.0
        self.lock = threading.Lock()
        eklib.spiceinit(self.wd)

    # ---------------------------------------------------------------- decks
    def head(self, title, loads=True):
        """Deck header. Runs with the crystal get the bench supply and every block that loads
        XI, XO and IREF in RUN (ek_ring and ek_drv disabled); ek_reg's own runs get neither."""
        L = [title,
             f".include {self.header}",
             f".include {self.cells}",
             f".include {eklib.ROOT / 'benches' / 'xtal.sp'}",
             f".include {eklib.ROOT / 'benches' / 'supply.sp'}",
             f"vrng rng 0 {self.vdd if self.rng == '50m' else 0}",
             ".option method=trap reltol=1e-3 chgtol=1e-12"]
        if loads:
            L += [f"vsup vsrc 0 {self.vdd}",
                  "xsup vsrc vdd 0 ek_vdd",
                  "xring vdd 0 0 rng iref " + " ".join(["0"] * 38) + " rinj rcnt ek_ring",
                  "xdrv vdd 0 0 vdd rinj xi xo ek_drv"]
        else:
            L += [f"vdd vdd 0 {self.vdd}"]
        return L

    def core(self, esr, im0, q_div=1.0, hold="0"):
        x = eklib.CRYSTALS[(self.rng, esr)]
        fs = x["fs"]
        if q_div != 1.0:
            # the settling twin: Q/q_div (C_m*q_div, L_m/q_div), its series resonance moved so
            # that it oscillates where the bench crystal does: f_osc = f_s*(1 + p), with the
            # pulling p = C_m/(2*(C_0 + C_L)) growing with C_m
            ws = 2 * math.pi * fs
            cm = 1 / (ws * ws * x["q"] * x["rm"] / ws)
            p = cm / (2 * (eklib.C0 + C_LOAD[self.rng]))
            fs = fs * (1 + p) / (1 + q_div * p)
        return [
            f"xx xi xo 0 xtal fs={fs:.10g} rm={x['rm']} q={x['q'] / q_div:.9g} im0={im0:.9g} tic=0.1n",
            "xamp xi xo vdd 0 iba vdd 0 0 rng ek_amp",
            "vma iba ibn 0",                      # i(vma): ek_amp's bias (out of its IBP)
            f"xreg vddr 0 xi vdd {hold} 0 0 rng ibr iref ampok ek_reg",
            "vpreg vdd vddr 0",                   # i(vpreg): ek_reg's supply current
            # ek_reg's IBP sinks from a diode equal to ek_amp's MPD
            "xpd ibd ibd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1",
            "vmr ibd ibr 0",                      # i(vmr): ek_reg's sink current
            "xsq vdd 0 vdd xi xclk clk vdd ek_sq",
            "cclk clk 0 50f"]                     # CLK drives 50 fF

    def run(self, text, name):
        """One ngspice run in the run folder (eklib.run's checks; the .spiceinit is written once
        by the caller, as two crystals run side by side)."""
        t0 = time.time()
        deck = self.wd / f"{name}.sp"
        deck.write_text(text)
        log = self.wd / f"{name}.log"
        with open(log, "w") as fh:
            rc = subprocess.run(["ngspice", "-b", deck.name], cwd=self.wd, stdout=fh,
                                stderr=subprocess.STDOUT).returncode
        out = log.read_text(errors="replace")
        lines = out.splitlines()
        bad = [ln for i, ln in enumerate(lines) if eklib.error_line(lines, i)]
        if rc != 0 or bad:
            raise BenchError(f"ngspice run {name} failed (exit {rc}): " + "; ".join(bad[:3]) + f" (see {log})")
        ru = eklib.rusage(out)
        with self.lock:
            self.sim_s += time.time() - t0
            self.points += ru.get("points", 0.0)
            self.tran_s += ru.get("seconds", 0.0)
        return out

    # ------------------------------------------------------ 1. steady state
    def settle(self, esr):
        s = SETTLE[(self.rng, esr)]
        f = self.f_nom
        vpk = VPP_START * self.vdd / 1.2 / 2
        im0 = 2 * math.pi * f * (C_PIN[self.rng] + 2 * eklib.C0) * vpk
        t_end = s["n"] / f
        t_rel = t_end - s["n_free"] / f
        L = self.head(f"ermkick loop {self.rng}: closed-loop settling, {esr} ohm crystal at Q/{s['kq']:g}")
        L += self.core(esr, im0, q_div=s["kq"], hold="hold")
        L += [
            "bamp ibn 0 i = i(vmr)",             # closed loop: ek_amp's sink copies ek_reg's
            f"vhold hold 0 pwl(0 {self.vdd} {T_HOLD} {self.vdd} {T_HOLD + 10e-9} 0)",
            # DC servo on XI (module text, step 1), on XI's and XO's one-microsecond means
            "exi sxi 0 xi 0 1", "rfi1 sxi fi1 500k", "cfi1 fi1 0 1p", "rfi2 fi1 fi2 500k", "cfi2 fi2 0 1p",
            "exo sxo 0 xo 0 1", "rfo1 sxo fo1 500k", "cfo1 fo1 0 1p", "rfo2 fo1 fo2 500k", "cfo2 fo2 0 1p",
            f"vson son 0 pwl(0 1 {t_rel:.9g} 1 {t_rel + 10 / f:.9g} 0)",
            f"bsv 0 xi i = {SERVO_G}*(v(fo2)-v(fi2))*v(son)",
            ".save all",
            tran_line(f, t_end, t_end - NWIN / f, STEPS_SETTLE),
            ".control", "run", f"write settle_r{esr}.raw", "rusage trantime traniter tranpoints", ".endc", ".end"]
        self.run("\n".join(L) + "\n", f"settle_r{esr}")
        raw = self.wd / f"settle_r{esr}.raw"
        from spicelib import RawRead
        names = [n for n in RawRead(raw, traces_to_read=None, verbose=False).get_trace_names()
                 if n.lower() != "time"]
        rec = ekx.read_raw(raw, names)
        t = rec.time
        env = ekx.envelope(t, rec.trace("v(xi)"), freq=f)
        if len(env) < NWIN // 2:
            raise BenchError(f"settling run {esr} ohm: only {len(env)} cycles in the window")
        cm = lambda n: looplin.cycle_means(t, rec.trace(n), env.t0, env.t1)  # noqa: E731
        op = dict(A0=float(np.mean(env.vpp)), f=float(len(env) / (env.t1[-1] - env.t0[0])),
                  I0=float(np.mean(cm("i(vmr)"))), VC0=float(np.mean(cm("v(xreg.vc)"))),
                  DET0=float(np.mean(cm("v(xreg.det)"))), XI0=float(np.mean(cm("v(xi)"))),
                  XO0=float(np.mean(cm("v(xo)"))), IREG=float(np.mean(cm("i(vpreg)"))))
        ir = cm("i(vmr)")
        op["I_drift"] = looplin.line_fit(env.tc, ir)[0] / op["I0"] * (1000 / op["f"])  # per 1,000 cycles
        # the state at the last positive peak of the motional current
        il = rec.trace("i(l.xx.lm)")
        m = np.nonzero(t >= t[-1] - 1.5 / f)[0]
        m = m[(m > 0) & (m < t.size - 1)]
        peaks = m[(il[m] > il[m - 1]) & (il[m] >= il[m + 1]) & (il[m] > 0)]
        if peaks.size == 0:
            raise BenchError("no motional-current peak inside the last cycle of the settling run")
        j = int(peaks[-1])
        c = np.polyfit(t[j - 1:j + 2] - t[j], il[j - 1:j + 2], 2)
        if c[0] >= 0:
            raise BenchError("motional current: no peak at the state's instant")
        dt = -c[1] / (2 * c[0])
        ts = t[j] + dt
        ipk = float(np.polyval(c, dt))
        skip = {"vdd", "vddr", "vsrc", "xsup.n1", "rng", "iref", "hold", "son", "xx.m1", "ibr", "ibn"}
        ics = []
        for n in names:
            nl = n.lower()
            if not (nl.startswith("v(") and nl.endswith(")")):
                continue
            node = nl[2:-1]
            if node.startswith("n.") or node in skip or node.startswith(("sx", "fi", "fo")):
                continue
            ics.append(f"v({node})={float(np.interp(ts, t, rec.trace(n))):.10g}")
        op["ic"] = ics
        op["ipk"] = ipk
        if not KEEP_RAW:
            raw.unlink()             # every node over the window: large, not kept
        return op

    def restart(self, esr, op, title, name, im0_scale=1.0, sink=None, save="", ncyc=100):
        """A run from the steady state (step 1's node voltages and motional current)."""
        f = op["f"]
        L = self.head(f"ermkick loop {self.rng}: {title}, {esr} ohm crystal")
        L += self.core(esr, op["ipk"] * im0_scale)
        L += [sink]
        # .ic lines, a few nodes each
        for k in range(0, len(op["ic"]), 6):
            L.append(".ic " + " ".join(op["ic"][k:k + 6]))
        L += [f".save v(xi) v(xreg.det) v(xreg.vc) i(vmr) i(vma) {save}",
              tran_line(f, ncyc / f),
              ".control", "run", f"write {name}.raw", "rusage trantime traniter tranpoints", ".endc",
              ".end"]
        self.run("\n".join(L) + "\n", name)
        rec = ekx.read_raw(self.wd / f"{name}.raw", ["v(xi)", "v(xreg.det)", "v(xreg.vc)", "i(vmr)", "i(vma)"])
        t = rec.time
        env = ekx.envelope(t, rec.trace("v(xi)"), freq=f)
        out = dict(t=env.tc, A=env.vpp)
        for key, n in [("det", "v(xreg.det)"), ("vc", "v(xreg.vc)"), ("ireg", "i(vmr)"), ("iamp", "i(vma)")]:
            out[key] = looplin.cycle_means(t, rec.trace(n), env.t0, env.t1)
        if not KEEP_RAW:
            (self.wd / f"{name}.raw").unlink()
        return out

    # ------------------------------------------------ 3. detector alone
    def detector(self, esr, op):
        f = op["f"]
        T = 1.0 / f
        n = N_DET[self.rng]
        t1, t2, t3 = n * T, 2 * n * T, 3 * n * T
        a = op["A0"] / 2
        L = self.head(f"ermkick loop {self.rng}: peak detector, ideal sine at XI ({esr} ohm operating point)", loads=False)
        L += [
            # XI: a sine of amplitude a*(1 + eps_d*m(t)) about XI's steady DC; the steps fall on
            # zero crossings (whole periods), so XI stays continuous
            f"vam am 0 pwl(0 0 {t1} 0 {t1 + 1e-12} 1 {t2} 1 {t2 + 1e-12} -1)",
            f"bxi xi 0 v = {op['XI0']:.9g} + {a:.9g}*(1 + {EPS_DET}*v(am))*sin({2 * math.pi * f:.9g}*time)",
            "xreg vdd 0 xi vdd 0 0 0 rng ibr iref ampok ek_reg",
            "xpd ibd ibd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1",
            "vmr ibd ibr 0",
            ".save v(xi) v(xreg.det)",
            tran_line(f, t3),
            ".control", "run", f"write det_r{esr}.raw", "rusage trantime traniter tranpoints", ".endc", ".end"]
        self.run("\n".join(L) + "\n", f"det_r{esr}")
        rec = ekx.read_raw(self.wd / f"det_r{esr}.raw", ["v(xi)", "v(xreg.det)"])
        t = rec.time
        t0 = np.arange(0, 3 * n) * T
        t1c = t0 + T
        det = looplin.cycle_means(t, rec.trace("v(xreg.det)"), t0, t1c)
        tc = t0 + T / 2
        (self.wd / f"det_r{esr}.raw").unlink()
        res = {}
        dA = EPS_DET * op["A0"]
        for sign, lo, hi in [(+1, n, 2 * n), (-1, 2 * n, 3 * n)]:
            seg = slice(lo, hi)
            base = float(np.mean(det[lo - 5:lo]))
            y = (det[seg] - base) * sign
            yi, tau, rms = looplin.fit_first_order(tc[seg], y, t_from=lo * T)
            # the second step is -2 eps_d
            res[sign] = (yi / (dA * (1 if sign > 0 else 2)), tau, rms / abs(yi))
        # settling before the first step: DET's drift over the last 10 cycles of segment 1
        res["pre_drift"] = float(det[n - 1] - det[n - 10]) / dA
        return res

    # ------------------------------------------------ 4. the rest by .ac
    def ac(self, esr, op):
        base = [f"bxi xi 0 v = {op['XI0']:.9g}",
                "xreg vdd 0 xi vdd 0 0 0 rng ibr iref ampok ek_reg",
                "xpd ibd ibd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1",
                "vmr ibd ibr 0"]
        lo, hi, step = op["DET0"] - 0.05, op["DET0"] + 0.05, 0.05e-3
        L = self.head(f"ermkick loop {self.rng}: regulator DC sweep of DET ({esr} ohm operating point)", loads=False)
        L += base + [f"vdet xreg.det 0 dc {op['DET0']:.9g}",
                     ".control", f"dc vdet {lo:.9g} {hi:.9g} {step:.9g}",
                     f"wrdata dcsweep_r{esr}.txt i(vmr)", ".endc", ".end"]
        self.run("\n".join(L) + "\n", f"acdc_r{esr}")
        d = np.loadtxt(self.wd / f"dcsweep_r{esr}.txt")
        v, i = d[:, 0], d[:, 1]
        k = np.nonzero(np.sign(i[:-1] - op["I0"]) != np.sign(i[1:] - op["I0"]))[0]
        if k.size != 1:
            raise BenchError(f"DET sweep {lo:.4f} to {hi:.4f} V: sink current crosses I0 "
                             f"{k.size} times (want once)")
        k = int(k[0])
        vs = v[k] + (op["I0"] - i[k]) * (v[k + 1] - v[k]) / (i[k + 1] - i[k])
        L = self.head(f"ermkick loop {self.rng}: regulator .ac from DET ({esr} ohm operating point)", loads=False)
        L += base + [f"vdet xreg.det 0 dc {vs:.9g} ac 1",
                     ".control", "op", "print i(vmr)", "ac dec 40 0.1 1e9",
                     f"wrdata acsweep_r{esr}.txt real(i(vmr)) imag(i(vmr))",
                     # the start bias: DET at VSS drives VC to its rail, and the limiter sets the sink
                     "alter @vdet[dc] = 0", "op", "let i_limit = i(vmr)", "print i_limit",
                     ".endc", ".end"]
        log = self.run("\n".join(L) + "\n", f"ac_r{esr}")
        m = re.search(r"i\(vmr\)\s*=\s*([-0-9.eE+]+)", log)
        if not m:
            raise BenchError("ac run: no operating-point sink current printed")
        i_op = float(m.group(1))
        m = re.search(r"i_limit\s*=\s*([-0-9.eE+]+)", log)
        if not m:
            raise BenchError("ac run: no start-bias (limiter) current printed")
        i_limit = float(m.group(1))
        if abs(i_op / op["I0"] - 1) > 0.01:
            raise BenchError(f"ac run: sink current {i_op:.4g} A at the DET found, not I0 {op['I0']:.4g} A")
        a = np.loadtxt(self.wd / f"acsweep_r{esr}.txt")
        w = 2 * math.pi * a[:, 0]
        G = a[:, 1] + 1j * a[:, 3]
        return dict(w=w, G=G, vdet=vs, i_limit=i_limit)


def antisym(rp, rm, key):
    """(y+ - y-)/2 on the + run's cycles, and the two runs' own values there."""
    ym = np.interp(rp["t"], rm["t"], rm[key])
    return 0.5 * (rp[key] - ym), rp[key], ym


def crystal(b, esr, cross_check, long_step=False):
    """Steps 1 to 6 of the module text for one crystal; returns the figures' values."""
    rng = b.rng
    op = b.settle(esr)
    f = op["f"]
    I0 = op["I0"]
    sink = lambda x: f"bamp ibn 0 i = {I0 * x:.9g}"  # noqa: E731
    n_open, n_eps = N_OPEN[rng], N_EPS[rng]
    # 2. open loop at IBP: bias steps +-delta, amplitude offsets +-eps
    rp = b.restart(esr, op, f"open loop, bias +{DELTA:g}", f"dp_r{esr}", sink=sink(1 + DELTA), ncyc=n_open)
    # the steady frequency at STEPS a cycle (step 1's, at STEPS_SETTLE, is lower by the
    # trapezoidal rule's warping, about (2 pi/STEPS_SETTLE)^2/12): from this run's cycles
    op["f"] = f = float((rp["t"].size - 1) / (rp["t"][-1] - rp["t"][0]))
    rm = b.restart(esr, op, f"open loop, bias -{DELTA:g}", f"dm_r{esr}", sink=sink(1 - DELTA), ncyc=n_open)
    ep = b.restart(esr, op, f"open loop, amplitude +{EPS:g}", f"ep_r{esr}", im0_scale=1 + EPS,
                   sink=sink(1.0), ncyc=n_eps)
    em = b.restart(esr, op, f"open loop, amplitude -{EPS:g}", f"em_r{esr}", im0_scale=1 - EPS,
                   sink=sink(1.0), ncyc=n_eps)
    t_del = TAIL_FROM * n_open / f          # the ramp is fitted after the direct path settles
    t_eps = TAIL_FROM * n_eps / f
    s = {}
    for k, r, t0 in [("dp", rp, t_del), ("dm", rm, t_del), ("ep", ep, t_eps), ("em", em, t_eps)]:
        s[k] = looplin.line_fit(r["t"], r["A"], t0)[0]
    late = ep["t"] >= t_eps
    dA_eps = float(np.mean(antisym(ep, em, "A")[0][late]))   # the offset over the fitted part
    if not dA_eps > 0:
        raise BenchError(f"{esr} ohm: the +eps run's amplitude is not above the -eps run's")
    p_e = (s["em"] - s["ep"]) / (2 * dA_eps)
    if not p_e > 0:
        raise BenchError(f"{esr} ohm: self-limiting pole p_e = {p_e:.4g} 1/s is not positive "
                         "(the envelope does not limit at a fixed bias)")
    # each pair's mean slope is the other pair's baseline
    b_eps = 0.5 * (s["ep"] + s["em"])
    b_del = 0.5 * (s["dp"] + s["dm"])
    k_plus, k_minus = (s["dp"] - b_eps) / DELTA, (b_eps - s["dm"]) / DELTA
    p_plus, p_minus = (b_del - s["ep"]) / dA_eps, (s["em"] - b_del) / dA_eps
    w = np.geomspace(W_MIN, 2 * math.pi * f / 20, 1500)
    _, ia = looplin.step_transfer(rp["t"], antisym(rp, rm, "A")[0], DELTA, p_e, t_del, w)
    K_i = ia["r"] / DELTA
    P, ip = looplin.step_transfer(rp["t"], antisym(rp, rm, "det")[0], DELTA, p_e, t_del, w)
    Pi, _ = looplin.step_transfer(rp["t"], antisym(rp, rm, "ireg")[0], DELTA, p_e, t_del, w)
    # 3. detector alone, 4. the rest by .ac
    det = b.detector(esr, op)
    acr = b.ac(esr, op)
    G = looplin.interp_complex(acr["w"], acr["G"], w)
    # 5. loop gain
    L = -G * P / I0
    h_det = 0.5 * (det[1][0] + det[-1][0])
    tau_det = 0.5 * (det[1][1] + det[-1][1])
    Lenv = -G * (h_det / (1 + 1j * w * tau_det)) * K_i / (1j * w + p_e) / I0
    Ltr = -Pi / I0
    # validity: the amplitude's distance from its equilibrium at I0 (zero at the steady state,
    # where the closed loop's amplitude is the open loop's at the same bias), and how far DET's
    # fast part still moves over the fitted tail, against DET's largest response
    op_err = b_eps / (p_e * op["A0"]) * 100
    misfit = ip["e_drift"] / ip["y_max"] * 100 if ip["y_max"] > 0 else float("inf")
    out = dict(op_err=op_err, misfit=misfit)
    out.update(op=op, K_i=K_i, p_e=p_e, h_det=h_det, tau_det=tau_det, det=det,
               k_mis=abs(k_plus - k_minus) / abs(K_i) * 100,
               p_mis=abs(p_plus - p_minus) / p_e * 100,
               h_insitu=ip["r"] / ia["r"], b_eps=b_eps, ia=ia, ip=ip, vdet_ac=acr["vdet"],
               i_limit=acr["i_limit"],
               T_open=float(rp["t"][-1]))
    out["problems"] = []
    for key, LL in [("", L), ("_env", Lenv), ("_tran", Ltr)]:
        mg = looplin.margins(w, LL)
        out["l_max" + key] = float(np.abs(LL).max())
        out["n" + key] = len(mg)
        if not mg:
            # no crossover: the loop gain stays under 1 (a regulator pinned at its limiter);
            # the margin is not defined and the bench fails after printing what it has
            out["pm" + key] = out["wc" + key] = out["wc_low" + key] = None
            if key == "":
                out["problems"].append(f"{esr} ohm: |L| never crosses 1 between {w[0]:.3g} and "
                                       f"{w[-1]:.3g} rad/s (largest {out['l_max']:.3g}): no "
                                       "crossover, the regulator does not regulate")
            continue
        wc, pm = looplin.worst_crossover(w, LL)
        out["pm" + key], out["wc" + key] = pm, wc
        out["wc_low" + key] = mg[0][0]
    out["L0"] = float(np.real(L[0]))
    out["L0_env"] = float(np.real(Lenv[0]))
    g0 = acr["G"][0]
    kk = np.nonzero(np.abs(acr["G"]) < abs(g0) / math.sqrt(2))[0]
    out["g0"] = float(np.real(g0))
    out["g_pole"] = float(acr["w"][kk[0]]) if kk.size else float("nan")
    if cross_check and out["wc_low"] is not None:
        # 6. closed-loop step +-STEP_FRAC*I0 of extra sink, antisymmetric half
        n = N_STEP[rng]
        if long_step:
            # make loop-check: the record covers at least 3/w_c of the lowest crossover
            n = max(n, int(math.ceil(3.0 / out["wc_low"] * f)))
        inj = STEP_FRAC * I0
        sp = b.restart(esr, op, "closed loop, extra sink +", f"sp_r{esr}",
                       sink=f"bamp ibn 0 i = i(vmr) + {inj:.9g}", ncyc=n)
        sm = b.restart(esr, op, "closed loop, extra sink -", f"sm_r{esr}",
                       sink=f"bamp ibn 0 i = i(vmr) - {inj:.9g}", ncyc=n)
        y = -antisym(sp, sm, "ireg")[0] / inj
        wf = np.geomspace(W_MIN, 2 * math.pi * f / 20, 4000)
        Lf = -looplin.interp_complex(w, G * P, wf) / I0
        H = Lf / (1 + Lf)
        yp = looplin.closed_loop_step(wf, H, sp["t"])
        y_end = float(np.mean(y[-10:]))
        out["step_err"] = float(np.max(np.abs(y - yp))) * 100
        out["step_os"] = max(0.0, (float(np.max(y)) - y_end) / abs(y_end) * 100)
        tl = np.geomspace(0.01 / out["wc_low"], 40 / out["wc_low"], 600)
        ylong = looplin.closed_loop_step(wf, H, tl)
        yfin = out["L0"] / (1 + out["L0"])
        out["step_os_model"] = max(0.0, (float(np.max(ylong)) - yfin) / abs(yfin) * 100)
        out["step_wc"] = out["wc_low"] * float(sp["t"][-1])
        out["step_y_end"] = y_end
        out["step_y_pred_end"] = float(yp[-1])
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--range", choices=["10m", "50m"], required=True)
    ap.add_argument("--long-step", action="store_true",
                    help="closed-loop step of at least 3/w_c (make loop-check)")
    a = ap.parse_args()
    t_start = time.time()
    b = Bench(a.range)
    hi, lo = ESR[a.range]
    # the two crystals run side by side, one ngspice process (one thread) each; JOBS = 1 runs
    # them one after the other
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        fut = {esr: ex.submit(crystal, b, esr, esr == hi, a.long_step) for esr in (hi, lo)}
        res = {esr: fu.result() for esr, fu in fut.items()}
    bad = []
    for esr in (hi, lo):
        r = res[esr]
        op = r["op"]
        sfx = f"_r{esr}"
        emit("vpp_gate_v" + sfx, op["A0"])
        emit("f_ss_hz" + sfx, op["f"], "{:.9g}")
        emit("i0_ua" + sfx, op["I0"] * 1e6)            # ek_reg's sink; ek_amp's bias is 8 times
        emit("vc0_v" + sfx, op["VC0"])
        emit("reg_power_uw" + sfx, op["IREG"] * b.vdd * 1e6)       # ek_reg's own supply
        emit("start_bias_ua" + sfx, r["i_limit"] * 1e6)           # the limiter, ek_reg's sink
        emit("start_over_need" + sfx, r["i_limit"] / op["I0"])
        emit("det0_v" + sfx, op["DET0"])
        emit("xi_dc_v" + sfx, op["XI0"])
        emit("xi_minus_xo_mv" + sfx, (op["XI0"] - op["XO0"]) * 1e3)
        emit("settle_bias_drift_pct_per_kcyc" + sfx, op["I_drift"] * 100)
        emit("open_amp_drift_pct_per_kcyc" + sfx, r["b_eps"] / op["A0"] * (1000 / op["f"]) * 100)
        emit("op_amp_error_pct" + sfx, r["op_err"])
        drift_rec = op["I_drift"] * 100 * N_OPEN[a.range] / 1000
        emit("bias_drift_over_record_pct" + sfx, drift_rec)
        if abs(drift_rec) > MAX_BIAS_DRIFT:
            bad.append(f"{esr} ohm: not at the steady state: the bias drifts by {drift_rec:.3g} % over "
                       f"an open-loop record (limit {MAX_BIAS_DRIFT:g} %)")
        emit("det_tail_misfit_pct" + sfx, r["misfit"])
        if abs(r["op_err"]) > MAX_OP_ERROR:
            bad.append(f"{esr} ohm: not at the steady state: the amplitude is {r['op_err']:.3g} % "
                       f"from its equilibrium at the bias found (limit {MAX_OP_ERROR:g} %)")
        if not r["misfit"] <= MAX_TAIL_MISFIT:
            bad.append(f"{esr} ohm: open-loop record too short: DET's fast part still moves by "
                       f"{r['misfit']:.3g} % of its largest response over the fitted tail "
                       f"(limit {MAX_TAIL_MISFIT:g} %)")
        emit("k_i_v_per_s" + sfx, r["K_i"])
        emit("k_i_sign_mismatch_pct" + sfx, r["k_mis"])
        emit("p_e_rad_s" + sfx, r["p_e"])
        emit("p_e_sign_mismatch_pct" + sfx, r["p_mis"])
        emit("ramp_fit_rms_uv" + sfx, r["ia"]["rms"] * 1e6)
        emit("det_fast_part_drift_uv" + sfx, r["ip"]["e_drift"] * 1e6)
        emit("det_gain" + sfx, r["h_det"])
        emit("det_gain_insitu" + sfx, r["h_insitu"])
        emit("det_pole_krad_s" + sfx, 1e-3 / r["tau_det"])
        emit("det_sign_mismatch_pct" + sfx, abs(r["det"][1][0] - r["det"][-1][0]) / r["h_det"] * 100)
        emit("det_settle_pct" + sfx, r["det"]["pre_drift"] * 100)   # DET's drift before its first step
        emit("ota_g0_ua_per_v" + sfx, -r["g0"] * 1e6)
        emit("ota_pole_krad_s" + sfx, r["g_pole"] * 1e-3)
        emit("dc_loop_gain" + sfx, r["L0"])
        emit("dc_loop_gain_env" + sfx, r["L0_env"])
        emit("loop_gain_max" + sfx, r["l_max"])
        emit("n_crossovers" + sfx, r["n"], "{:d}")
        if r["wc"] is not None:
            emit("crossover_krad_s" + sfx, r["wc"] * 1e-3)
            emit("crossover_lowest_krad_s" + sfx, r["wc_low"] * 1e-3)
            emit("record_x_lowest_crossover" + sfx, r["T_open"] * r["wc_low"])
        for key, name in [("_env", "env"), ("_tran", "tran")]:
            if r["pm" + key] is not None:
                emit(f"pm_{name}_deg" + sfx, r["pm" + key])
                emit(f"crossover_{name}_krad_s" + sfx, r["wc" + key] * 1e-3)
        if r["pm"] is not None:
            emit("pm_high_esr_deg" if esr == hi else "pm_low_esr_deg", r["pm"])
        bad += r["problems"]
        if "step_err" in r:
            emit("step_overshoot_pct", r["step_os"])
            emit("step_overshoot_model_pct", r["step_os_model"])
            emit("step_model_error_pct", r["step_err"])
            if not r["step_err"] <= MAX_STEP_ERROR:
                bad.append(f"{esr} ohm: the loop model's closed-loop step is {r['step_err']:.3g} % off "
                           f"the simulated step (limit {MAX_STEP_ERROR:g} %)")
            emit("step_record_x_crossover", r["step_wc"])
            # the margin a loop of one integrator and one further pole needs for that overshoot
            os_ = r["step_os"] / 100
            if os_ > 0:
                z = -math.log(os_) / math.sqrt(math.pi ** 2 + math.log(os_) ** 2)
                pm_os = math.degrees(math.atan(2 * z / math.sqrt(math.sqrt(1 + 4 * z ** 4) - 2 * z * z)))
            else:
                pm_os = 76.3        # no overshoot: 76 degrees or more
            emit("step_overshoot_pm_deg", pm_os)
            emit("step_final_share", r["step_y_end"])
            emit("step_final_share_model", r["step_y_pred_end"])
    # the stricter reading: the smaller margin of the range's lowest- and highest-ESR crystals
    if all(res[e]["pm"] is not None for e in (hi, lo)):
        worst, pm = looplin.smaller_margin({e: res[e]["pm"] for e in (hi, lo)})
        emit("pm_deg", pm)
        emit("crossover_krad_s", res[worst]["wc"] * 1e-3)
        emit("dc_loop_gain", res[worst]["L0"])
        emit("pm_esr_ohm", worst, "{:d}")
    # static error: the two crystals need biases 3 to 4 times apart
    amps = [res[e]["op"]["A0"] for e in (hi, lo)]
    emit("amp_spread_pct", (max(amps) / min(amps) - 1) * 100)
    # start bias over the need of the range's highest-ESR crystal, the one that needs the most
    emit("start_over_need", res[hi]["i_limit"] / res[hi]["op"]["I0"])
    emit("sim_cpu_s", b.sim_s)                        # ngspice runs, summed over both crystals
    if b.tran_s > 0:
        emit("steps_per_s", b.points / b.tran_s)      # transient steps a second, one thread
    emit("run_s", time.time() - t_start)
    if bad:
        raise BenchError("; ".join(bad))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ekx.EkxError, LoopError) as e:
        eklib.fail(str(e))
