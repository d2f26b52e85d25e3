# -------------------------------------------------------------------------------------------------
# drv.py  ek_drv driving the crystal: duty, fundamental, droop, R_out
# -------------------------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eklib  # noqa: E402
from eklib import BenchError, emit  # noqa: E402

# Crystal, injection and steady bias of each range. The injection runs at the loaded
# frequency f_s*(1 + p), p = C_m/(2*(C_0 + C_L)), for the architecture's NINJ of the
# highest-ESR crystal; IBP is the sink ek_reg would hold at steady state.
RANGES = {
    "10m": dict(fs=10e6, rm=40.0, q=100e3, cl=5e-12, ninj=60, ibp=0.5e-6, rng=0),
    "50m": dict(fs=50e6, rm=30.0, q=30e3, cl=4e-12, ninj=220, ibp=1.25e-6, rng=1),
}
STEPS_PER_CYCLE = 50        # the drive's edges, not the crystal's frequency, are measured here
LEAD_CYCLES = 2             # idle cycles before the first RINJ edge
DUTY_CYCLES = 10            # cycles averaged for duty and fundamental, ending 2 before release
TEST_CURRENT = 1e-3         # A, for the static output resistance


def deck(rng, files, vdd):
    r = RANGES[rng]
    ws = 2 * math.pi * r["fs"]
    lm = r["q"] * r["rm"] / ws
    cm = 1 / (ws * ws * lm)
    finj = r["fs"] * (1 + cm / (2 * (eklib.C0 + r["cl"])))
    t = 1 / finj
    n = r["ninj"]
    tdel = LEAD_CYCLES * t
    t_on = tdel - 0.3 * t
    t_off = tdel + (n - 1) * t + 0.7 * t
    tstop = t_off + 2 * t
    step = t / STEPS_PER_CYCLE
    m = n - DUTY_CYCLES - 1          # first cycle of the averaging window (1 = first drive cycle)
    lines = [
        f"ek_drv injection, {rng} range",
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
        f"ven en_s 0 pwl(0 0 {t_on:.6e} 0 {t_on + 1e-9:.6e} {{vdd}} {t_off:.6e} {{vdd}} {t_off + 1e-9:.6e} 0)",
        "xen en_s en ek_in",
        "vena ena_s 0 {vdd}",
        "xena ena_s ena ek_in",
        f"vrng rng_s 0 {{vdd*{r['rng']}}}",
        "xrng rng_s rng ek_in",
        f"vp p 0 pulse(0 {{vdd}} {tdel - 0.05e-9:.6e} 0.1n 0.1n {t / 2 - 0.1e-9:.6e} {t:.6e})",
        "xbuf p rinj vdd 0 ringbuf",
        "",
        "xdrv vdd 0 en ena rinj xi xo ek_drv",
        f"xamp xi xo vdd 0 ibp ena 0 0 rng ek_amp",
        f"iibp ibp 0 {r['ibp']}",
        "xsq vdd 0 ena xi xclk clk 0 ek_sq",
        "cclk clk 0 50f",
        f"xx xi xo 0 xtal fs={r['fs']} rm={r['rm']} q={r['q']} im0=0",
        "",
        ".option method=trap reltol=1e-3 chgtol=1e-12",
        f".tran {step:.6e} {tstop:.6e} 0 {step:.6e}",
        ".control",
        "set num_threads=1",
        "run",
        f"let half = {vdd / 2}",
        f"let tp = {t:.9e}",
        f"let finj = {finj:.9e}",
    ]
    # duty: high time averaged over DUTY_CYCLES cycles from the m-th drive cycle. XO's m-th
    # rise is RINJ's m-th rise; XI's first rise is the enable, so its m-th drive rise is rise m+1.
    for pin, k in (("rinj", m), ("xo", m), ("xi", m + 1)):
        lines += [
            f"meas tran {pin}_r0 when v({pin})=half rise={k}",
            f"meas tran {pin}_rn when v({pin})=half rise={k + DUTY_CYCLES}",
            f"meas tran {pin}_fl when v({pin})=half fall={k + DUTY_CYCLES - 1}",
            f"let {pin}_per = ({pin}_rn - {pin}_r0)/{DUTY_CYCLES}",
            f"let {pin}_duty = 100*({pin}_fl - {pin}_r0 - {DUTY_CYCLES - 1}*{pin}_per)/{pin}_per",
            f"echo RESULT duty_{pin} $&{pin}_duty",
        ]
    # fundamental of XO - XI over the same cycles against (4/pi)*VDD
    lines += [
        "let vd = v(xo) - v(xi)",
        "let vc = vd*cos(2*pi*finj*time)",
        "let vs = vd*sin(2*pi*finj*time)",
        "let t1 = xo_r0",
        f"let t2 = xo_r0 + {DUTY_CYCLES}*tp",
        "meas tran ac1 integ vc from=$&t1 to=$&t2",
        "meas tran as1 integ vs from=$&t1 to=$&t2",
        "let fund = 2*sqrt(ac1^2 + as1^2)/(t2 - t1)",
        f"let ratio = fund/(4/pi*{vdd})",
        "echo RESULT fund_ratio $&ratio",
        # droop: XO's swing (plateau means) in the first and the last drive cycle
        "meas tran a_r1 when v(xo)=half rise=2",
        "meas tran a_f1 when v(xo)=half fall=2",
        f"meas tran a_rn when v(xo)=half rise={RANGES[rng]['ninj'] - 1}",
        f"meas tran a_fn when v(xo)=half fall={RANGES[rng]['ninj'] - 1}",
    ]
    for tag in ("r1", "f1", "rn", "fn"):
        lines += [f"let b1 = a_{tag} + 0.15*tp", f"let b2 = a_{tag} + 0.4*tp",
                  f"meas tran p_{tag} avg v(xo) from=$&b1 to=$&b2"]
    lines += [
        "let sw1 = p_r1 - p_f1",
        "let swn = p_rn - p_fn",
        "let droop = 100*(1 - swn/sw1)",
        "echo RESULT swing_first_v $&sw1",
        "echo RESULT swing_last_v $&swn",
        "echo RESULT droop_pct $&droop",
        "rusage totcputime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rout_deck(files):
    """Static output resistance: the pins pulled 1 mA off each rail."""
    return "\n".join([
        "ek_drv output resistance",
        f".include {files['header']}",
        f".include {files['cells']}",
        f".include {eklib.ROOT / 'benches' / 'supply.sp'}",
        "vsrc src 0 {vdd}",
        "xvdd src vdd 0 ek_vdd",
        "xdr1 vdd 0 vdd vdd vdd ri1 ro1 ek_drv",
        "xdr2 vdd 0 vdd vdd 0 ri2 ro2 ek_drv",
        f"iro1 ro1 0 {TEST_CURRENT}",
        f"iri1 vdd ri1 {TEST_CURRENT}",
        f"iro2 vdd ro2 {TEST_CURRENT}",
        f"iri2 ri2 0 {TEST_CURRENT}",
        ".control",
        "set num_threads=1",
        "op",
        f"let rpu_xo = (v(vdd) - v(ro1))/{TEST_CURRENT}",
        f"let rpd_xi = v(ri1)/{TEST_CURRENT}",
        f"let rpd_xo = v(ro2)/{TEST_CURRENT}",
        f"let rpu_xi = (v(vdd) - v(ri2))/{TEST_CURRENT}",
        "echo RESULT rpu_xo $&rpu_xo",
        "echo RESULT rpd_xo $&rpd_xo",
        "echo RESULT rpu_xi $&rpu_xi",
        "echo RESULT rpd_xi $&rpd_xi",
        ".endc",
        ".end"]) + "\n"


def results(log):
    out = {}
    for line in log.splitlines():
        m = re.match(r"^RESULT (\S+) (\S+)$", line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def main():
    c = eklib.corner()
    wd = eklib.workdir(f"drv_{c['name']}")
    files = dict(header=eklib.header(wd), cells=eklib.cells(wd, ["ek_amp", "ek_drv", "ek_sq"]))
    res = results(eklib.run(rout_deck(files), "drv_rout", wd))
    rout = []
    for k in ("rpu_xo", "rpd_xo", "rpu_xi", "rpd_xi"):
        if k not in res or not math.isfinite(res[k]):
            raise BenchError(f"output resistance: no value for {k}")
        emit(f"{k}_ohm", res[k])
        rout.append(res[k])
    want = ["duty_rinj", "duty_xo", "duty_xi", "fund_ratio", "swing_first_v", "swing_last_v", "droop_pct"]
    duties, fund, droop = [], [], []
    for rng in RANGES:
        log = eklib.run(deck(rng, files, c["vdd"]), f"drv_{rng}", wd)
        res = results(log)
        missing = [k for k in want if k not in res or not math.isfinite(res[k])]
        if missing:
            raise BenchError(f"{rng}: no value for {', '.join(missing)}")
        for k in want:
            emit(f"{k}_{rng}", res[k])
        duties += [res["duty_xo"], res["duty_xi"]]
        fund.append(res["fund_ratio"])
        droop.append(res["droop_pct"])
    emit("drv_duty_pct", max(duties, key=lambda d: abs(d - 50)))
    emit("drv_rout_ohm", max(rout))
    emit("drv_fund_ratio", min(fund))
    emit("drv_droop_pct", max(droop))


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        eklib.fail(str(e))
