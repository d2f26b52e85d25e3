# -------------------------------------------------------------------------------------------------
# restore.py  XI's DC after an injection and RESTORE, against steady
# -------------------------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
import eklib  # noqa: E402
from eklib import BenchError, emit  # noqa: E402
import ekx  # noqa: E402

# The highest-ESR crystal of each range, started at its steady motional current for 0.38 Vpp
# at XI, IB held by a bench sink (IBP, the amplifier's mirror input). The driver injects a short
# burst at the loaded frequency, releases with RINJ low, and RESTORE follows for 32 ring cycles,
# as the logic sequences them. XI's DC over cycle 32 to 33 after the release is compared with
# its DC over READ_CYCLES whole cycles ending `settle` cycles after RESTORE: the servo takes
# about 100 cycles at 10 MHz to settle from the tie, with XO swinging up to 30 mV on the way.
# Steps of T/40: only DC and the swing are read, and trapezoidal integration keeps the
# crystal's energy at any step.
RANGES = {
    "10m": dict(fs=10e6, rm=40.0, q=100e3, cl=5e-12, ibp=0.5e-6, rng=0, cpin=10e-12,
                settle=300),
    "50m": dict(fs=50e6, rm=30.0, q=30e3, cl=4e-12, ibp=1.25e-6, rng=1, cpin=8e-12,
                settle=800),
}
VPP_START = 0.38
LEAD_CYCLES = 5
BURST_CYCLES = 10
RESTORE_CYCLES = 32
READ_CYCLES = 100
STEPS_PER_CYCLE = 40
HELD_DEFAULT = 1.0          # IB through the burst and RESTORE over the steady one


def deck(rng, files, vdd, held):
    r = RANGES[rng]
    ws = 2 * math.pi * r["fs"]
    lm = r["q"] * r["rm"] / ws
    cm = 1 / (ws * ws * lm)
    finj = r["fs"] * (1 + cm / (2 * (eklib.C0 + r["cl"])))
    t = 1 / finj
    im0 = ws * (r["cpin"] + 2 * eklib.C0) * VPP_START * vdd / 1.2 / 2
    tdel = LEAD_CYCLES * t
    t_on = tdel - 0.3 * t
    t_rel = tdel + (BURST_CYCLES - 1) * t + 0.7 * t
    t_end = t_rel + RESTORE_CYCLES * t
    tstop = t_end + (r["settle"] + 2) * t
    step = t / STEPS_PER_CYCLE
    ib = r["ibp"]
    ibp = (f"pwl(0 {ib * held} {t_end:.6e} {ib * held} {t_end + 10e-9:.6e} {ib})"
           if held != 1.0 else f"{ib}")
    lines = [
        f"ek_amp RESTORE after an injection, {rng} range",
        f".include {files['header']}",
        f".include {files['cells']}",
        f".include {eklib.ROOT / 'benches' / 'supply.sp'}",
        f".include {eklib.ROOT / 'benches' / 'xtal.sp'}",
        "",
        "* ek_ring's output stage, fed with the sharp edges of the ring's divide-by-two",
        ".subckt ringbuf in out vdd vss",
        "xp1 b in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
        "xn1 b in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1",
        "xp2 out b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
        "xn2 out b vss vss sg13_lv_nmos w=1u l=0.13u ng=1",
        ".ends ringbuf",
        "",
        "vsrc src 0 {vdd}",
        "xvdd src vdd 0 ek_vdd",
        f"ven en_s 0 pwl(0 0 {t_on:.6e} 0 {t_on + 1e-9:.6e} {{vdd}} {t_rel:.6e} {{vdd}} {t_rel + 1e-9:.6e} 0)",
        "xen en_s en ek_in",
        f"vrs rs_s 0 pwl(0 0 {t_rel:.6e} 0 {t_rel + 1e-9:.6e} {{vdd}} {t_end:.6e} {{vdd}} {t_end + 1e-9:.6e} 0)",
        "xrs rs_s rs ek_in",
        "vena ena_s 0 {vdd}",
        "xena ena_s ena ek_in",
        f"vrng rng_s 0 {{vdd*{r['rng']}}}",
        "xrng rng_s rng ek_in",
        f"vp p 0 pulse(0 {{vdd}} {tdel - 0.05e-9:.6e} 0.1n 0.1n {t / 2 - 0.1e-9:.6e} {t:.6e})",
        "xbuf p rinj vdd 0 ringbuf",
        "",
        "xdrv vdd 0 en ena rinj xi xo ek_drv",
        "xamp xi xo vdd 0 ibp ena rs 0 rng ek_amp",
        f"iibp ibp 0 {ibp}",
        "xsq vdd 0 ena xi xclk clk 0 ek_sq",
        "cclk clk 0 50f",
        f"xx xi xo 0 xtal fs={r['fs']} rm={r['rm']} q={r['q']} im0={im0:.6e} tic=0.1n",
        "",
        ".option method=trap reltol=1e-3 chgtol=1e-12",
        f".tran {step:.6e} {tstop:.6e} 0 {step:.6e}",
        ".control",
        "set num_threads=1",
        "run",
        "write restore.raw v(xi) v(xo) v(en) v(rs)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", finj


def whole_cycle_mean(t, v, d, t0, n):
    """Mean of v over n whole cycles of d (rising zero crossings) from the first after t0."""
    i = np.where((d[:-1] < 0) & (d[1:] >= 0))[0]
    tc = t[i] + (t[i + 1] - t[i]) * (-d[i]) / (d[i + 1] - d[i])
    tc = tc[tc >= t0]
    if len(tc) < n + 1:
        raise BenchError(f"only {len(tc)} cycles after {t0 * 1e6:.3f} us")
    m = (t >= tc[0]) & (t <= tc[n])
    return float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))


def main():
    import argparse
    ap = argparse.ArgumentParser(description="XI's DC after an injection and RESTORE")
    ap.add_argument("--held", type=float, default=HELD_DEFAULT,
                    help="IB through the burst and RESTORE over the steady IB (ek_reg holds its "
                         "output until RESTORE ends)")
    held = ap.parse_args().held
    c = eklib.corner()
    wd = eklib.workdir(f"restore_{c['name']}")
    files = dict(header=eklib.header(wd), cells=eklib.cells(wd, ["ek_amp", "ek_drv", "ek_sq"]))
    worst = 0.0
    for rng in RANGES:
        name = f"restore_{rng}" + (f"_ib{held:g}" if held != 1.0 else "")
        text, finj = deck(rng, files, c["vdd"], held)
        run_dir = wd / name
        run_dir.mkdir(exist_ok=True)
        eklib.run(text, name, run_dir)
        rec = ekx.read_raw(run_dir / "restore.raw", ["v(xi)", "v(xo)", "v(en)", "v(rs)"])
        t = rec.time
        xi, xo = rec.trace("v(xi)"), rec.trace("v(xo)")
        t_rel = ekx.edge_time(t, rec.trace("v(en)"), edge="fall", what="EN_DRV")
        t_end = ekx.edge_time(t, rec.trace("v(rs)"), edge="fall", what="RESTORE")
        tp = 1 / finj

        # XI's DC over cycle 32 to 33 after the release, the start-up bench's reading
        m = (t >= t_rel + 32 * tp) & (t < t_rel + 33 * tp)
        if not np.any(m):
            raise BenchError(f"{name}: no samples 32 cycles after the release")
        dc_rel = float(np.trapezoid(xi[m], t[m]) / (t[m][-1] - t[m][0]))

        # the tie's loss: the swing across the pins over cycle 31 against cycle 10, inside RESTORE
        # (the first cycles carry the pins' DC return from the rails)
        v10, v31 = [float(np.ptp((xi - xo)[(t >= t_rel + k * tp) & (t < t_rel + (k + 1) * tp)]))
                    for k in (10, 31)]
        emit(f"{name}_loss_pct", 100 * (1 - v31 / v10))

        settle = RANGES[rng]["settle"]
        dc_ss = whole_cycle_mean(t, xi, xi - xo, t_end + (settle - READ_CYCLES - 1) * tp, READ_CYCLES)
        vpp = float(np.ptp(xi[t >= t[-1] - READ_CYCLES * tp]))
        err = (dc_rel - dc_ss) * 1e3
        emit(f"{name}_xi_dc_v", dc_ss)
        emit(f"{name}_vpp_v", vpp)
        emit(f"{name}_err_mv", err)
        worst = max(worst, abs(err))
    emit("restore_xi_dc_mv", worst)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ekx.EkxError) as e:
        eklib.fail(str(e))
