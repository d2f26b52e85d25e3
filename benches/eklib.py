"""Plumbing shared by ermkick's command benches: the corner's header and cells, the logic's
d_cosim wrapper, ngspice runs in the run folder, and figures printed as "name = number".

A command bench runs under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set) or by
hand, where it builds the typical corner's header and the cells from netlist/ itself.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
LEAVES = ["ek_amp", "ek_reg", "ek_ring", "ek_drv", "ek_sq"]

# The crystals of the specification ("Definitions", "Crystal bench model").
CRYSTALS = {
    ("10m", 10): dict(fs=10.0e6, q=100e3, rm=10.0),
    ("10m", 40): dict(fs=10.0e6, q=100e3, rm=40.0),
    ("50m", 10): dict(fs=50.0e6, q=30e3, rm=10.0),
    ("50m", 30): dict(fs=50.0e6, q=30e3, rm=30.0),
}
F_NOM = {"10m": 10.0e6, "50m": 50.0e6}
C0 = 2e-12


class BenchError(RuntimeError):
    """A simulation or a measurement failed: the bench prints why and exits non-zero."""


def fail(msg):
    print(f"bench error: {msg}", file=sys.stderr)
    print(f"bench error: {msg}")
    sys.exit(1)


def emit(name, value, fmt="{:.6g}"):
    """Prints one figure as signoff reads it."""
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        raise BenchError(f"figure {name} has no finite value")
    print(f"{name} = {fmt.format(value)}", flush=True)


def corner():
    """The corner's name, supply and temperature, from signoff's environment or typical."""
    return dict(name=os.environ.get("SIGNOFF_CORNER", "tt"),
                vdd=float(os.environ.get("SIGNOFF_VDD", "1.2")),
                temp=float(os.environ.get("SIGNOFF_TEMP", "27")))


def workdir(default_name):
    d = os.environ.get("SIGNOFF_DIR")
    p = Path(d) if d else ROOT / "build" / "bench" / default_name
    p.mkdir(parents=True, exist_ok=True)
    return p


def header(wd):
    """The corner's model header: signoff's, or the typical one for a run by hand."""
    h = os.environ.get("SIGNOFF_HEADER")
    if h:
        if not Path(h).is_file():
            raise BenchError(f"SIGNOFF_HEADER {h} is missing")
        return Path(h)
    p = wd / "header_tt.spice"
    p.write_text("* typical corner (run by hand, outside signoff)\n"
                 f".lib {MODELS}/cornerMOSlv.lib mos_tt\n"
                 f".lib {MODELS}/cornerRES.lib res_typ\n"
                 f".lib {MODELS}/cornerCAP.lib cap_typ\n"
                 ".temp 27\n.param vdd=1.2\n")
    return p


def cells(wd, names=LEAVES):
    """The leaf netlists: signoff's (the corner's views of the listed cells) or netlist/."""
    n = os.environ.get("SIGNOFF_NETLIST")
    if n:
        if not Path(n).is_file():
            raise BenchError(f"SIGNOFF_NETLIST {n} is missing")
        return Path(n)
    p = wd / "cells.spice"
    parts = []
    for c in names:
        f = ROOT / "netlist" / f"{c}.spice"
        if not f.is_file():
            raise BenchError(f"{f} is missing (make netlist)")
        parts.append(f.read_text())
    p.write_text("\n".join(parts))
    return p


# The wrapper's name for the compiled logic; a run links the file into its folder and names it
# there by its bare name, because ngspice lowers the case of a sim_args path.
VVP_TOKEN = "$ROOT/build/rtl/ek_ctrl.vvp"


def ctrl_wrapper(wd):
    """The logic's d_cosim wrapper for ngspice runs in wd (their working folder): the compiled logic
    is linked into wd as ek_ctrl.vvp, so the project may lie under a path of any case."""
    vvp = ROOT / "build" / "rtl" / "ek_ctrl.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing (make rtl)")
    text = (ROOT / "netlist" / "ek_ctrl.spice").read_text()
    if VVP_TOKEN not in text:
        raise BenchError(f"netlist/ek_ctrl.spice does not name {VVP_TOKEN}")
    link = wd / "ek_ctrl.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    p = wd / "ek_ctrl_cosim.spice"
    p.write_text(text.replace(VVP_TOKEN, link.name))
    return p


def spiceinit(wd):
    """The .spiceinit of every run: the kit's OSDI models, one thread."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for m in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]:
        lines.append(f"osdi {OSDI / m}")
    (wd / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, name, wd):
    """Runs one deck with ngspice in the run folder; returns its log, fails on any error."""
    spiceinit(wd)
    deck = wd / f"{name}.sp"
    deck.write_text(deck_text)
    log = wd / f"{name}.log"
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=wd, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace").replace("\r", "\n")
    lines = text.splitlines()
    # d_cosim with Icarus cannot step back: when ngspice rejects a time step after the logic has
    # advanced, the shim prints "Error: time reversal (t_logic->t_analog) in Icarus Shim VPI!"
    # and the logic keeps its (later) time. The logic's inputs then take effect up to one
    # rejected step late. That is accepted while the step is under REVERSAL_MAX; a larger one,
    # or any other error, fails the run.
    #
    # A singular matrix in the operating point's first Newton attempt is the one warning that
    # stands when ngspice's gmin or source stepping, started right after it, completes: the
    # operating point is then converged (the first-cut ring's DAC nodes, all at 0 V in sleep,
    # give it; doc/failures.md). Anywhere else, or with no completed stepping, it fails the run.
    reversals = []
    bad = []
    op_singular = 0
    for i, l in enumerate(lines):
        m = re.search(r"time reversal \(([0-9.eE+-]+)->([0-9.eE+-]+)\) in Icarus Shim VPI", l)
        if m:
            reversals.append(float(m.group(1)) - float(m.group(2)))
        elif error_line(lines, i):
            bad.append(l.strip())
        elif "singular matrix" in l.lower():
            op_singular += 1
    if reversals and max(reversals) > REVERSAL_MAX:
        bad.append(f"d_cosim time reversal of {max(reversals) * 1e12:.0f} ps (limit "
                   f"{REVERSAL_MAX * 1e12:.0f} ps)")
    if rc != 0 or bad:
        raise BenchError(f"ngspice run {name} failed (exit {rc}): " + "; ".join(bad[:3]) + f" (see {log})")
    REVERSALS[name] = (len(reversals), max(reversals) if reversals else 0.0)
    OP_SINGULAR[name] = op_singular
    return text


def error_line(lines, i):
    """True when line i of an ngspice log reports an error, a too small time step, an aborted
    analysis, or a singular matrix that no completed operating-point stepping follows."""
    low = lines[i].lower()
    if not re.search(r"\berror\b|timestep too small|aborted|singular matrix", low) or "no error" in low:
        return False
    return not ("singular matrix" in low and op_stepping_completes(lines[i + 1:i + 6]))


def op_stepping_completes(following):
    """True when the lines after a singular-matrix warning start gmin or source stepping and
    report it completed, with nothing else in between."""
    text = [l.strip() for l in following if l.strip()]
    return (len(text) >= 2 and re.fullmatch(r"Note: Starting (dynamic gmin|true gmin|source) stepping", text[0])
            is not None and re.fullmatch(r"Note: (Dynamic gmin|True gmin|Source) stepping completed",
                                         text[1]) is not None)


REVERSAL_MAX = 1e-9   # s: a fifth of the driver's margin to RINJ's edge at 50 MHz (50 ps delays)
REVERSALS = {}        # run name -> (count, largest), printed by the benches
OP_SINGULAR = {}      # run name -> singular-matrix warnings resolved by operating-point stepping


def rusage(log_text):
    """Transient time points, iterations and seconds from a run's rusage lines."""
    out = {}
    for key, pat in [("points", r"Transient timepoints\s*=\s*(\d+)"),
                     ("iterations", r"Transient iterations\s*=\s*(\d+)"),
                     ("seconds", r"Transient analysis time\s*=\s*([0-9.eE+-]+)")]:
        m = re.search(pat, log_text)
        if m:
            out[key] = float(m.group(1))
    return out

