# -------------------------------------------------------------------------------------------------
# servo.py  ek_amp DC servo: hold against 10 nA, loop phase margin
# -------------------------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eklib  # noqa: E402
from eklib import BenchError, emit  # noqa: E402

# Crystals with a steady bias each (the sink ek_reg holds at IBP): the lowest and the highest
# ESR of each range. The servo's loop depends on M1's gm, so both ends are linearised.
CASES = [
    ("10m_r10", dict(fs=10e6, rm=10.0, q=100e3, ibp=0.14e-6, rng=0)),
    ("10m_r40", dict(fs=10e6, rm=40.0, q=100e3, ibp=0.5e-6, rng=0)),
    ("50m_r10", dict(fs=50e6, rm=10.0, q=30e3, ibp=0.5e-6, rng=1)),
    ("50m_r30", dict(fs=50e6, rm=30.0, q=30e3, ibp=1.25e-6, rng=1)),
]
FORCE = 10e-9               # A forced into XI, both signs
# Transient hold: 10 MHz, 40 ohm, started at 0.38 Vpp at XI. RESTORE holds the pins for
# RESTORE_S, then the servo alone; the force flips sign at FLIP_S. Each sign is read over the
# READ_S before its end. Steps of T/40: only DC is read here, and trapezoidal integration keeps
# the crystal's energy at any step.
HOLD_CASE = "10m_r40"
VPP_START = 0.38
C_PIN = 10e-12
RESTORE_S = 3e-6
FLIP_S = 40e-6
STOP_S = 77e-6
READ_S = 5e-6
READ_CYCLES = 40
STEPS_PER_CYCLE = 40


def head(files, title):
    return [title,
            f".include {files['header']}",
            f".include {files['cells']}",
            f".include {eklib.ROOT / 'benches' / 'supply.sp'}",
            f".include {eklib.ROOT / 'benches' / 'xtal.sp'}",
            "vsrc src 0 {vdd}",
            "xvdd src vdd 0 ek_vdd",
            "vena ena_s 0 {vdd}",
            "xena ena_s ena ek_in"]


def loads(x, im0=0.0, tic="1p"):
    """ek_drv off, ek_sq and the crystal on the pins; the bias sink on IBP."""
    return [f"vrng rng_s 0 {{vdd*{x['rng']}}}",
            "xrng rng_s rng ek_in",
            "xdrv vdd 0 0 ena 0 xi xo ek_drv",
            "xsq vdd 0 ena xi xclk clk 0 ek_sq",
            "cclk clk 0 50f",
            f"xx xi xo 0 xtal fs={x['fs']} rm={x['rm']} q={x['q']} im0={im0} tic={tic}",
            f"iibp ibp 0 {x['ibp']}"]


def hold_dc_deck(files, x):
    lines = head(files, "ek_amp servo, DC hold") + loads(x) + [
        "xamp xi xo vdd 0 ibp ena 0 0 rng ek_amp",
        "ifrc 0 xi dc 0",
        ".control",
        "set num_threads=1",
        f"foreach f -{FORCE} {FORCE}",
        "  alter ifrc dc = $f",
        "  op",
        "  let d = 1e3*(v(xi) - v(xo))",
        "  echo RESULT hold_$f $&d",
        "end",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


def hold_tran_deck(files, x, vdd):
    f = x["fs"]
    im0 = 2 * math.pi * f * (C_PIN + 2 * eklib.C0) * VPP_START * vdd / 1.2 / 2
    step = 1 / f / STEPS_PER_CYCLE
    lines = head(files, "ek_amp servo, hold with the crystal running") + loads(x, im0, "0.1n") + [
        f"vrs rs_s 0 pwl(0 {{vdd}} {RESTORE_S:.6e} {{vdd}} {RESTORE_S + 1e-9:.6e} 0)",
        "xrs rs_s rs ek_in",
        "xamp xi xo vdd 0 ibp ena rs 0 rng ek_amp",
        f"ifrc 0 xi pwl(0 {FORCE} {FLIP_S:.6e} {FORCE} {FLIP_S + 1e-9:.6e} {-FORCE})",
        ".option method=trap reltol=1e-3 chgtol=1e-12",
        f".tran {step:.6e} {STOP_S:.6e} 0 {step:.6e}",
        ".control",
        "set num_threads=1",
        "run",
        "let d = v(xi) - v(xo)",
        # whole cycles only: from a rising zero crossing of XI - XO to the READ_CYCLES-th after it
        f"meas tran ta1 when d=0 rise=1 td={FLIP_S - READ_S:.6e}",
        f"meas tran tb1 when d=0 rise={READ_CYCLES + 1} td={FLIP_S - READ_S:.6e}",
        f"meas tran ta2 when d=0 rise=1 td={STOP_S - READ_S:.6e}",
        f"meas tran tb2 when d=0 rise={READ_CYCLES + 1} td={STOP_S - READ_S:.6e}",
        "meas tran dp avg d from=$&ta1 to=$&tb1",
        "meas tran dm avg d from=$&ta2 to=$&tb2",
        "meas tran vpp pp v(xi) from=$&ta2 to=$&tb2",
        "meas tran xidc avg v(xi) from=$&ta2 to=$&tb2",
        "let dpm = 1e3*dp",
        "let dmm = 1e3*dm",
        "echo RESULT hold_plus $&dpm",
        "echo RESULT hold_minus $&dmm",
        "echo RESULT vpp $&vpp",
        "echo RESULT xi_dc $&xidc",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


def broken_amp(cells_text):
    """ek_amp with its servo loop broken at the sense node M: the elements that read M (the two
    pairs' gates and RLP) read MG instead; a copy of RLP to an AC ground loads M as before."""
    m = re.search(r"^\.subckt ek_amp (.*?)^\.ends", cells_text, re.S | re.M | re.I)
    if not m:
        raise BenchError("no ek_amp subcircuit in the cells")
    body = m.group(1).splitlines()
    out, done = [], set()
    for line in body[1:]:
        t = line.split()
        name = t[0].upper() if t else ""
        if name in ("XMAI", "XMAO") and t[2] == "M":
            out.append(" ".join([t[0], t[1], "MG"] + t[3:]))
            done.add(name)
        elif name == "XRLP" and t[1] == "M":
            out.append(" ".join([t[0], "MG"] + t[2:]))
            out.append(" ".join([t[0] + "D", "M", "MLPD"] + t[3:]))
            done.add(name)
        else:
            out.append(line)
    if done != {"XMAI", "XMAO", "XRLP"}:
        raise BenchError(f"loop break: found {sorted(done)} of XMAI, XMAO and XRLP reading M")
    return "\n".join([f".subckt ek_amp_lb {body[0].strip()} M MG MLPD"] + out + [".ends ek_amp_lb"]) + "\n"


def pm_deck(files, lb, x):
    lines = head(files, "ek_amp servo, loop gain") + [f".include {lb}"] + loads(x) + [
        "xamp xi xo vdd 0 ibp ena 0 0 rng m mg mlpd ek_amp_lb",
        "cmlpd mlpd 0 1",
        "rmlpd mlpd 0 1e15",
        "cgm m 0 100f",
        "lbrk m mg 1e9",
        "cbrk mg vt 1",
        "vt vt 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        # the break moves the pairs' gates off M: their capacitance at this operating point goes back
        "op",
        "let cg = @n.xamp.xmai.nsg13_lv_pmos[cgg] + @n.xamp.xmao.nsg13_lv_pmos[cgg]",
        "echo RESULT cg_m $&cg",
        "alter cgm = $&cg",
        "ac dec 40 100 100meg",
        "let t = -v(m)/v(mg)",
        "let tm = abs(t)",
        "let tp = 180/pi*cph(t)",
        "meas ac fc when tm=1 fall=1",
        "let pm = 180 + tp",
        "meas ac pmv find pm at=fc",
        "let low = tm[0]",
        "echo RESULT fc $&fc",
        "echo RESULT pm $&pmv",
        "echo RESULT t_low $&low",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


def results(log, keys):
    out = {}
    for line in log.splitlines():
        m = re.match(r"^RESULT (\S+) (\S+)$", line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    missing = [k for k in keys if k not in out or not math.isfinite(out[k])]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return out


def main():
    c = eklib.corner()
    wd = eklib.workdir(f"servo_{c['name']}")
    cells = eklib.cells(wd, ["ek_amp", "ek_drv", "ek_sq"])
    files = dict(header=eklib.header(wd), cells=cells)
    lb = wd / "ek_amp_lb.spice"
    lb.write_text(broken_amp(Path(cells).read_text()))

    # phase margin at each crystal's steady bias
    pms = []
    for name, x in CASES:
        r = results(eklib.run(pm_deck(files, lb, x), f"pm_{name}", wd), ["fc", "pm", "t_low", "cg_m"])
        if not 10e-15 < r["cg_m"] < 1e-12:
            raise BenchError(f"{name}: the pairs' gate capacitance reads {r['cg_m']:.3g} F")
        emit(f"pm_{name}_deg", r["pm"])
        emit(f"fc_{name}_khz", r["fc"] / 1e3)
        emit(f"t_low_{name}", r["t_low"])
        pms.append(r["pm"])
    emit("servo_pm_deg", min(pms))

    # DC hold, both signs, each crystal's bias
    worst = 0.0
    for name, x in CASES:
        keys = [f"hold_-{FORCE}", f"hold_{FORCE}"]
        r = results(eklib.run(hold_dc_deck(files, x), f"hold_{name}", wd), keys)
        emit(f"hold_dc_{name}_plus_mv", r[keys[1]])
        emit(f"hold_dc_{name}_minus_mv", r[keys[0]])
        worst = max(worst, abs(r[keys[0]]), abs(r[keys[1]]))
    emit("servo_hold_dc_mv", worst)

    # hold with the crystal running
    x = dict(CASES)[HOLD_CASE]
    r = results(eklib.run(hold_tran_deck(files, x, c["vdd"]), "hold_tran", wd),
                ["hold_plus", "hold_minus", "vpp", "xi_dc"])
    emit("hold_plus_mv", r["hold_plus"])
    emit("hold_minus_mv", r["hold_minus"])
    emit("hold_vpp_v", r["vpp"])
    emit("hold_xi_dc_v", r["xi_dc"])
    emit("servo_hold_mv", max(abs(r["hold_plus"]), abs(r["hold_minus"])))


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        eklib.fail(str(e))
