"""Command line of the extractor: python -m ekx {envelope,steady,startup} RAW [options].

Figures are printed one a line as 'name = number' (SI units unless the name says otherwise).
A file, node or record from which a figure cannot be taken prints 'ekx: error: ...' on stderr
and exits with status 1, printing no figure; a wrong command line exits with status 2.

  python -m ekx steady STEADY.raw --node v(xi) [--freq HZ]
        [--supply i(vdd) --vdd 1.2|v(vdd) --current-sign -1]
      vpp_gate_v, freq_hz, steady_t_start_s, steady_t_end_s, steady_first_cycle,
      steady_drift_pct, power_uw (with --supply)

  python -m ekx startup WAKE.raw --node v(xi)
        (--steady STEADY.raw | --steady-vpp V --steady-freq HZ)
        (--wake-node v(sleep) | --wake S) (--release-node v(xdut.en_drv) | --release S)
        [--freq HZ] [--supply i(vdd) --vdd 1.2|v(vdd) --current-sign -1]
      cycles, t_wake_s, t_release_s, t_startup_s, release_cycles, landing, end_ratio,
      energy_nj (with --supply), and the steady figures when --steady is given

  python -m ekx envelope RAW --node v(xi) [--freq HZ] [--csv OUT.csv]
      cycles_found, period_s, vpp_first_v, vpp_last_v, vpp_max_v (and the cycles to OUT.csv)
"""

from __future__ import annotations

import argparse
import sys

import numpy as np

from .envelope import envelope
from .errors import EkxError
from .measures import (RECORD_CYCLES, STEADY_CYCLES, STEADY_DRIFT, edge_time,
                       mean_power, startup, steady, supply_energy)
from .raw import read_raw


def _number(text: str):
    try:
        return float(text)
    except ValueError:
        return None


def _vdd_names(args) -> list[str]:
    if args.supply is None:
        return []
    if args.vdd is None:
        raise EkxError("--supply needs --vdd (a number in V or a node)")
    return [args.supply] + ([] if _number(args.vdd) is not None else [args.vdd])


def _vdd_value(rec, args):
    x = _number(args.vdd)
    return x if x is not None else rec.trace(args.vdd)


def _emit(figures: list[tuple[str, float]]) -> None:
    for name, value in figures:
        if isinstance(value, (bool, np.bool_)):
            value = int(value)
        print(f"{name} = {value:.9g}")


def _steady_figures(path, args):
    rec = read_raw(path, [args.node] + _vdd_names(args))
    env = envelope(rec.time, rec.trace(args.node), freq=args.freq)
    st = steady(env, n=args.steady_cycles, drift=args.steady_drift)
    out = [("vpp_gate_v", st.vpp), ("freq_hz", st.freq), ("steady_t_start_s", st.t_start),
           ("steady_t_end_s", st.t_end), ("steady_first_cycle", st.first),
           ("steady_drift_pct", 100 * st.drift)]
    if args.supply is not None:
        p = mean_power(rec.time, _vdd_value(rec, args), rec.trace(args.supply), st.t_start,
                       st.t_end, sign=args.current_sign)
        out.append(("power_uw", p * 1e6))
    return st, out


def cmd_steady(args) -> list[tuple[str, float]]:
    _, out = _steady_figures(args.raw, args)
    return out


def cmd_startup(args) -> list[tuple[str, float]]:
    out: list[tuple[str, float]] = []
    if args.steady is not None:
        st, out = _steady_figures(args.steady, args)
        vpp_ss, f_ss = st.vpp, st.freq
    else:
        if args.steady_vpp is None or args.steady_freq is None:
            raise EkxError("give --steady RAW, or both --steady-vpp and --steady-freq")
        vpp_ss, f_ss = args.steady_vpp, args.steady_freq
    if (args.wake is None) == (args.wake_node is None):
        raise EkxError("give one of --wake S or --wake-node NODE")
    if (args.release is None) == (args.release_node is None):
        raise EkxError("give one of --release S or --release-node NODE")
    names = [args.node] + _vdd_names(args)
    names += [n for n in (args.wake_node, args.release_node) if n is not None]
    rec = read_raw(args.raw, names)
    if args.wake_node is not None:
        t_wake = edge_time(rec.time, rec.trace(args.wake_node), "fall",
                           what=f"wake ({args.wake_node} falling)")
    else:
        t_wake = args.wake
    if args.release_node is not None:
        t_rel = edge_time(rec.time, rec.trace(args.release_node), "fall", after=t_wake,
                          what=f"release never comes ({args.release_node} falling)")
    else:
        t_rel = args.release
    env = envelope(rec.time, rec.trace(args.node), freq=args.freq or f_ss)
    su = startup(env, vpp_ss, f_ss, t_wake, t_rel, record_cycles=args.record_cycles)
    out += [("cycles", su.cycles), ("t_wake_s", su.t_wake), ("t_release_s", su.t_release),
            ("t_startup_s", su.t_startup), ("release_cycles", su.release_cycles),
            ("landing", su.landing), ("end_ratio", su.end_ratio)]
    if args.supply is not None:
        e = supply_energy(rec.time, _vdd_value(rec, args), rec.trace(args.supply), su.t_wake,
                          su.t_startup, sign=args.current_sign)
        out.append(("energy_nj", e * 1e9))
    return out


def cmd_envelope(args) -> list[tuple[str, float]]:
    rec = read_raw(args.raw, [args.node])
    env = envelope(rec.time, rec.trace(args.node), freq=args.freq)
    if args.csv:
        np.savetxt(args.csv, np.column_stack((env.t0, env.t1, env.tc, env.vpp)), delimiter=",",
                   header="t_start_s,t_end_s,t_cycle_s,vpp_v", comments="")
    return [("cycles_found", len(env)), ("period_s", env.period), ("vpp_first_v", env.vpp[0]),
            ("vpp_last_v", env.vpp[-1]), ("vpp_max_v", float(np.max(env.vpp)))]


def _parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="python -m ekx", description=__doc__.split("\n")[0],
                                formatter_class=argparse.RawDescriptionHelpFormatter,
                                epilog="\n".join(__doc__.split("\n")[1:]))
    sub = p.add_subparsers(dest="cmd", required=True)

    def common(sp):
        sp.add_argument("raw", help="ngspice raw file (binary or ascii)")
        sp.add_argument("--node", default="v(xi)", help="node of the envelope (default v(xi))")
        sp.add_argument("--freq", type=float, default=None,
                        help="oscillation frequency hint, Hz (default: from the spectrum)")

    def supply(sp):
        sp.add_argument("--supply", default=None,
                        help="supply current trace, e.g. i(vdd) (the VDD source's current)")
        sp.add_argument("--vdd", default=None, help="VDD: a number (V) or a node")
        sp.add_argument("--current-sign", type=float, default=-1.0,
                        help="sign that makes the supply's power positive (default -1, "
                             "ngspice's voltage-source convention)")
        sp.add_argument("--steady-cycles", type=int, default=STEADY_CYCLES,
                        help=argparse.SUPPRESS)
        sp.add_argument("--steady-drift", type=float, default=STEADY_DRIFT,
                        help=argparse.SUPPRESS)

    sp = sub.add_parser("steady", help="steady amplitude, frequency and power")
    common(sp)
    supply(sp)
    sp.set_defaults(func=cmd_steady)

    sp = sub.add_parser("startup", help="start-up cycles and energy of a wake")
    common(sp)
    supply(sp)
    sp.add_argument("--steady", default=None, help="raw file of the run started near steady "
                                                   "state (same --node and --supply)")
    sp.add_argument("--steady-vpp", type=float, default=None, help="steady amplitude, V")
    sp.add_argument("--steady-freq", type=float, default=None, help="steady frequency, Hz")
    sp.add_argument("--wake", type=float, default=None, help="wake time, s")
    sp.add_argument("--wake-node", default=None, help="SLEEP node: the wake is its falling edge")
    sp.add_argument("--release", type=float, default=None, help="release time, s")
    sp.add_argument("--release-node", default=None,
                    help="driver enable node: the release is its first falling edge after the "
                         "wake")
    sp.add_argument("--record-cycles", type=float, default=RECORD_CYCLES,
                    help=argparse.SUPPRESS)
    sp.set_defaults(func=cmd_startup)

    sp = sub.add_parser("envelope", help="the per-cycle peak-to-peak of a node")
    common(sp)
    sp.add_argument("--csv", default=None, help="write the cycles to this CSV file")
    sp.set_defaults(func=cmd_envelope)
    return p


def main(argv: list[str] | None = None) -> int:
    args = _parser().parse_args(argv)
    try:
        figures = args.func(args)
    except EkxError as err:
        print(f"ekx: error: {err}", file=sys.stderr)
        return 1
    _emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
