"""Trim search on ek_ring alone: the code whose ring frequency is nearest a target.

Used by the start-up benches (benches/startup.py calls find_code with the steady crystal
frequency it measured) and, for its deck and waveform helpers, by benches/trim.py and
benches/ring.py.

The ring is simulated as in the macro's view of it: the corner's header ($SIGNOFF_HEADER),
ek_ring from $SIGNOFF_NETLIST, VDD at the corner's supply, an ideal 1 uA sink on IREF (ek_reg's
share), RINJ loaded by 30 fF (ek_drv's input) and RCNT by 10 fF (the logic's input bridge), EN
rising at T_EN with the code already applied.

Method (find_code):
  1. DC: all 4,096 codes in one sweep of a code voltage that behavioural sources decode into
     TC[30:0] (thermometer) and TF[6:0] (binary). The DUT's supply current I(code) with EN high
     (the ring then rests at its DC point) is a monotonic function of the starving current, so it
     orders the codes and carries every unit's own mismatch.
  2. f(I): full transients at N_CAL codes spread over the current range, the steady frequency
     taken from the rising edges of RINJ after SKIP_CYCLES; ln f is interpolated against ln I
     (cubic spline) for all 4,096 codes.
  3. The codes predicted nearest the target, below and above it (N_CONFIRM of them), are
     simulated in full; the code whose measured frequency is nearest wins. A winner that is
     the highest or lowest confirmed code in frequency would leave a nearer code unconfirmed, so
     the search then confirms the next codes on that side (at most MORE_ROUNDS times).

Simulator settings: trapezoidal integration, reltol 1e-3 and a largest step of one hundredth
of the nominal crystal period: those of the start-up benches' wake run (benches/startup.py), so
that the code found is the nearest one in the simulation that uses it. The ring's simulated
frequency depends on the step: at 50 MHz it reads 0.1 to 0.2 % lower at 100 steps a period than
at 400 (doc/notes/ek_ring.md); a bench that runs the ring with other settings must pass its own
(`sim=`).

CLI: .venv/bin/python benches/ringtrim.py --range 10m --target 10.0025e6
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eklib  # noqa: E402
from eklib import BenchError, emit  # noqa: E402

F_NOM = {"10m": 10.0e6, "50m": 50.0e6}
T_EN = 5e-9            # EN rises here (s)
SKIP_CYCLES = 20       # rising edges of RINJ skipped before the steady frequency is taken
MEAS_CYCLES = 12       # rising edges over which it is taken
CAL_SKIP, CAL_MEAS = 10, 7   # calibration of f(I): shorter (its bias is common to nearby codes)
N_CAL = 8              # calibration codes of f(I)
N_CONFIRM = 4          # codes confirmed by full transients (2 below, 2 above the target)
MORE_ROUNDS = 3

# start-up benches' wake run: trap, reltol 1e-3, step <= T_nom/100
SIM_STARTUP = dict(method="trap", reltol="1e-3", steps_per_period=100)


def ports():
    tc = " ".join(f"TC[{i}]" for i in range(30, -1, -1))
    tf = " ".join(f"TF[{i}]" for i in range(6, -1, -1))
    return f"VDD 0 EN RANGE IREF {tc} {tf} RINJ RCNT"


def decoder_lines():
    """TC[i] = VDD when the coarse code (code div 128) is above i; TF[k] = bit k of code mod 128.
    The code is the voltage of node CODE (an integer; 1e-3 guards floor against rounding)."""
    lines = ["* code decoder: behavioural, bench only"]
    lines.append("Bcoarse cq 0 V = floor(v(code)/128 + 1e-3)")
    lines.append("Bfine fq 0 V = v(code) - 128*floor(v(code)/128 + 1e-3)")
    for i in range(31):
        lines.append(f"Btc{i} TC[{i}] 0 V = {{vdd}} * u(v(cq) - {i} - 0.5)")
    for k in range(7):
        lines.append(f"Btf{k} TF[{k}] 0 V = {{vdd}} * (floor(v(fq)/{2**k} + 1e-3) - 2*floor(v(fq)/{2**(k+1)} + 1e-3))")
    return lines


def deck_head(header, netlist, rng, title):
    vdd = "{vdd}"
    return [f"* {title}",
            f".include {header}",
            f".include {netlist}",
            f"VD VDD 0 {vdd}",
            f"VEN EN 0 PWL(0 0 {T_EN} 0 {T_EN + 0.1e-9} {vdd})",
            f"VRG RANGE 0 {vdd if rng == '50m' else 0}",
            "Iref IREF 0 1u",
            "Vcode code 0 DC 0",
            *decoder_lines(),
            f"XDUT {ports()} ek_ring",
            "CL1 RINJ 0 30f",
            "CL2 RCNT 0 10f"]


def options(sim):
    """The .option line of a simulation setting: method, reltol and any further options
    (sim["options"], e.g. the start-up benches' chgtol)."""
    return " ".join([f"method={sim['method']}", f"reltol={sim['reltol']}"]
                    + ([sim["options"]] if sim.get("options") else []))


def bench_setup(kind, rng):
    """A ring command bench's start: its corner, run folder, model header and ek_ring netlist."""
    c = eklib.corner()
    wd = eklib.workdir(f"{kind}_{rng}_{c['name']}")
    return c, wd, eklib.header(wd), eklib.cells(wd, ["ek_ring"])


def tran_lines(rng, sim, ncycles, tag, fguess=None):
    """Control lines of one transient from EN low; RINJ written to tran_<tag>.dat."""
    f_nom = F_NOM[rng]
    f_lo = fguess or 0.5 * f_nom
    # the same largest step for every code (a step that followed the code's frequency would move
    # its simulated frequency by a different amount from code to code)
    tmax = 1.0 / f_nom / sim["steps_per_period"]
    tstop = T_EN + ncycles / f_lo
    return [f"tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e}",
            f"wrdata tran_{tag}.dat v(rinj) i(vd)"]


def rising_edges(t, v, level):
    s = v - level
    i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def read_wave(path):
    if not Path(path).is_file():
        raise BenchError(f"{path} was not written")
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[0] < 100:
        raise BenchError(f"{path} holds no transient")
    return a[:, 0], a[:, 1], a[:, 3]


def steady_freq(path, vdd, skip=SKIP_CYCLES, n=MEAS_CYCLES, what=""):
    t, v, _ = read_wave(path)
    tc = rising_edges(t, v, vdd / 2)
    if len(tc) < skip + n + 1:
        raise BenchError(f"{what}: only {len(tc)} rising edges of RINJ in {path}, {skip + n + 1} needed")
    tc = tc[skip:skip + n + 1]
    return n / (tc[-1] - tc[0])


WARNINGS = {}   # run name -> number of "singular matrix" warnings that ngspice recovered from


def run_deck(lines, control, name, wd):
    """Runs one deck in wd. Fails on a non-zero exit, any error, a too small time step or an
    aborted analysis. A "singular matrix" warning that ngspice recovers from (seen once at
    ss, -20 C, on a DAC resistor's inner node during a supply step) is counted, not fatal: every
    analysis must still have written its data, which the readers check."""
    text = "\n".join(lines + [".option " + control[0], ".save v(rinj) i(vd) v(xdut.p)", ".control"]
                     + control[1:] + [".endc", ".end"]) + "\n"
    eklib.spiceinit(wd)
    (wd / f"{name}.sp").write_text(text)
    log = wd / f"{name}.log"
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=wd, stdout=f, stderr=subprocess.STDOUT).returncode
    out = log.read_text(errors="replace")
    bad = [l.strip() for l in out.splitlines()
           if re.search(r"(?i)\berror\b|timestep too small|aborted", l) and "no error" not in l.lower()]
    if rc != 0 or bad:
        raise BenchError(f"ngspice run {name} failed (exit {rc}): " + "; ".join(bad[:3]) + f" (see {log})")
    WARNINGS[name] = len(re.findall(r"singular matrix", out))
    return out


def dc_sweep(header, netlist, rng, wd, vdd, sim):
    """I(code) for all 4,096 codes (A, positive into the DUT)."""
    lines = deck_head(header, netlist, rng, f"ek_ring DC code sweep, {rng}")
    # EN high from the start for the DC analysis
    lines = [l if not l.startswith("VEN ") else f"VEN EN 0 {{vdd}}" for l in lines]
    ctrl = [options(sim),
            "dc vcode 0 4095 1",
            "wrdata dc.dat i(vd) v(xdut.p)"]
    run_deck(lines, ctrl, "ring_dc", wd)
    a = np.loadtxt(wd / "dc.dat")
    if a.shape[0] != 4096:
        raise BenchError(f"DC sweep gave {a.shape[0]} points, 4096 expected")
    code = np.rint(a[:, 0]).astype(int)
    if not np.array_equal(code, np.arange(4096)):
        raise BenchError("DC sweep codes are not 0..4095")
    i = -a[:, 1]
    if np.any(~np.isfinite(i)) or np.any(i <= 0):
        raise BenchError("DC supply current is not positive at every code")
    return i


def tran_codes(header, netlist, rng, wd, vdd, sim, codes, name, fguess=None, ncycles=None,
               skip=SKIP_CYCLES, meas=MEAS_CYCLES):
    """Steady frequency of each code by a full transient from EN rising (one ngspice run)."""
    lines = deck_head(header, netlist, rng, f"ek_ring transients, {rng}")
    ncyc = ncycles or (skip + meas + 6)
    ctrl = [options(sim)]
    for j, c in enumerate(codes):
        ctrl.append(f"alter vcode dc={int(c)}")
        fg = None if fguess is None else fguess[j]
        ctrl += tran_lines(rng, sim, ncyc, f"{name}_{j}", fguess=(0.85 * fg) if fg else None)
    run_deck(lines, ctrl, name, wd)
    return np.array([steady_freq(wd / f"tran_{name}_{j}.dat", vdd, skip=skip, n=meas, what=f"code {int(c)}")
                     for j, c in enumerate(codes)])


# --- running start: the ring from its operating point with EN high (benches/trim.py, ring.py)
RUN_SKIP, RUN_MEAS = 3, 4     # periods skipped, periods measured after a running start
RUN_SPARE = 1.2               # periods more in each run: the first rising edge of RINJ comes up to 0.8 of a period late


def deck_head_running(header, netlist, rng, title):
    """The deck with EN high throughout and stage 1's output held low for the operating point
    (.ic, released at t = 0): the ring starts at once from its bias's DC point, so no wake
    settling is simulated. The first two periods run about 0.4 % long at 50 MHz (the range
    capacitors' floating plates take their charge), the third 0.05 %: RUN_SKIP = 3. Periods 4
    to 7 scatter by about 0.002 % (step noise at T_nom/200)."""
    lines = [l if not l.startswith("VEN ") else "VEN EN 0 {vdd}" for l in deck_head(header, netlist, rng, title)]
    return lines + [".ic v(xdut.n1)=0"]


def tran_running(rng, sim, codes, tag, fguess, skip=RUN_SKIP, meas=RUN_MEAS, spare=RUN_SPARE):
    """Control lines: one transient per code from a running start, each long enough for
    skip + meas periods at fguess (Hz, a frequency at or below the code's), RINJ written to
    tran_<tag>_<j>.dat."""
    tmax = 1.0 / F_NOM[rng] / sim["steps_per_period"]
    out = []
    for j, (c, fg) in enumerate(zip(codes, fguess)):
        out += [f"alter vcode dc={int(c)}",
                f"tran {tmax:.4e} {(skip + meas + spare) / fg:.4e} 0 {tmax:.4e}",
                f"wrdata tran_{tag}_{j}.dat v(rinj) i(vd)"]
    return out


def running_freqs(wd, tag, codes, vdd, skip=RUN_SKIP, meas=RUN_MEAS, strict=True):
    """The frequency of each code over periods skip+1 to skip+meas of its running start; a run
    with too few rising edges fails, or (strict=False) gives nan for its caller to rerun."""
    out = []
    for j, c in enumerate(codes):
        t, v, _ = read_wave(wd / f"tran_{tag}_{j}.dat")
        tc = rising_edges(t, v, vdd / 2)
        if len(tc) < skip + meas + 1:
            if strict:
                raise BenchError(f"code {int(c)}: only {len(tc)} rising edges of RINJ in tran_{tag}_{j}.dat, "
                                 f"{skip + meas + 1} needed")
            out.append(np.nan)
            continue
        out.append(meas / (tc[skip + meas] - tc[skip]))
    return np.array(out)


class FofI:
    """ln f against ln I through the calibration codes (cubic spline, I ascending)."""

    def __init__(self, i_cal, f_cal):
        o = np.argsort(i_cal)
        x, y = np.log(np.asarray(i_cal)[o]), np.log(np.asarray(f_cal)[o])
        if np.any(np.diff(x) <= 0):
            raise BenchError("calibration codes do not have distinct currents")
        if np.any(np.diff(y) <= 0):
            raise BenchError("the ring's frequency does not rise with its current over the calibration codes")
        self.s = CubicSpline(x, y, bc_type="natural")
        self.lo, self.hi = x[0], x[-1]

    def __call__(self, i):
        """Spline inside the calibration range, its end tangents outside (a few codes at most)."""
        x = np.log(i)
        xc = np.clip(x, self.lo, self.hi)
        return np.exp(self.s(xc) + (x - xc) * self.s(xc, 1))


def guess(i_code, codes, rng):
    """A frequency below each code's (Hz), from its current: only sizes the transients' length."""
    return [0.4 * F_NOM[rng] * (i_code[c] / i_code.min()) ** 0.8 for c in codes]


def cal_codes(i_code, n):
    """n codes whose currents are spread evenly (in ln I) from the smallest to the largest."""
    li = np.log(i_code)
    targets = np.linspace(li.min(), li.max(), n)
    out = []
    for t in targets:
        c = int(np.argmin(np.abs(li - t)))
        if c not in out:
            out.append(c)
    return out


def find_code(target_hz, rng, header, netlist, workdir, sim=None, vdd=None):
    """The code whose ring frequency is nearest target_hz at the header's corner.
    Returns dict(code, f_hz, err_pct, runs): runs lists (code, measured f) of every transient."""
    sim = dict(SIM_STARTUP, **(sim or {}))
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    vdd = vdd if vdd is not None else float(os.environ.get("SIGNOFF_VDD", "1.2"))
    header, netlist = Path(header), Path(netlist)
    i_code = dc_sweep(header, netlist, rng, wd, vdd, sim)
    cal = cal_codes(i_code, N_CAL)
    f_cal = tran_codes(header, netlist, rng, wd, vdd, sim, cal, "cal", skip=CAL_SKIP, meas=CAL_MEAS,
                       fguess=guess(i_code, cal, rng))
    runs = list(zip(cal, f_cal))
    fofi = FofI(i_code[cal], f_cal)
    f_pred = fofi(i_code)
    if not (f_pred.min() <= target_hz <= f_pred.max()):
        raise BenchError(f"target {target_hz:.6g} Hz is outside the ring's range "
                         f"{f_pred.min():.6g} to {f_pred.max():.6g} Hz")
    measured = {int(c): float(f) for c, f in runs}
    below = [int(c) for c in np.argsort(-np.where(f_pred <= target_hz, f_pred, -np.inf))[:N_CONFIRM // 2]]
    above = [int(c) for c in np.argsort(np.where(f_pred > target_hz, f_pred, np.inf))[:N_CONFIRM // 2]]
    todo = [c for c in below + above if c not in measured]
    for rnd in range(MORE_ROUNDS + 1):
        if todo:
            f_new = tran_codes(header, netlist, rng, wd, vdd, sim, todo, f"confirm{rnd}",
                               fguess=[f_pred[c] for c in todo])
            for c, f in zip(todo, f_new):
                measured[c] = float(f)
                runs.append((c, float(f)))
        conf = sorted(measured, key=lambda c: measured[c])
        best = min(conf, key=lambda c: abs(measured[c] - target_hz))
        # the winner must have confirmed codes on both sides of the target
        lo_ok = any(measured[c] <= target_hz for c in conf)
        hi_ok = any(measured[c] > target_hz for c in conf)
        if lo_ok and hi_ok:
            # any unconfirmed code predicted nearer than the best's measured distance?
            d_best = abs(measured[best] - target_hz)
            nearer = [int(c) for c in np.where(np.abs(f_pred - target_hz) < d_best)[0] if int(c) not in measured]
            if not nearer:
                break
            todo = sorted(nearer, key=lambda c: abs(f_pred[c] - target_hz))[:N_CONFIRM]
        else:
            side = f_pred > target_hz if not hi_ok else f_pred <= target_hz
            cand = [int(c) for c in np.argsort(np.abs(f_pred - target_hz)) if side[c] and int(c) not in measured]
            todo = cand[:N_CONFIRM // 2]
    else:
        raise BenchError("the search did not confirm the nearest code within its rounds")
    return dict(code=int(best), f_hz=measured[best], err_pct=(measured[best] / target_hz - 1) * 100,
                runs=[(int(c), float(f)) for c, f in runs])


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--range", choices=["10m", "50m"], required=True)
    ap.add_argument("--target", type=float, required=True, help="target frequency, Hz")
    a = ap.parse_args()
    c = eklib.corner()
    wd = eklib.workdir(f"ringtrim_{a.range}_{c['name']}")
    t0 = time.time()
    r = find_code(a.target, a.range, eklib.header(wd), eklib.cells(wd, ["ek_ring"]), wd, vdd=c["vdd"])
    emit("code", r["code"], "{:d}")
    emit("f_hz", r["f_hz"], "{:.9g}")
    emit("err_pct", r["err_pct"])
    emit("transients", len(r["runs"]), "{:d}")
    emit("run_s", time.time() - t0)
    for code, f in sorted(r["runs"], key=lambda x: x[1]):
        print(f"  code {code:4d} (coarse {code >> 7:2d} fine {code & 127:3d}): {f:.9g} Hz")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        eklib.fail(str(e))
