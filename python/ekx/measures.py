"""Figures of the specification ("Definitions") taken from an envelope and a record.

- steady(): "Steady amplitude" and the steady frequency over the same cycles.
- edge_time(): the wake (SLEEP's falling edge) and the release (the driver enable's falling edge).
- startup(): "Start-up time", with the release rule of the design review's finding R1.
- supply_energy(), mean_power(): "Energy" and "Steady-state power".
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .envelope import Envelope
from .errors import EkxError

STEADY_CYCLES = 1000   # specification: 1,000 consecutive cycles
STEADY_DRIFT = 0.01    # specification: envelope changes by less than 1 % from first to last
STARTUP_LEVEL = 0.9    # specification: 90 % of the steady amplitude
RECORD_CYCLES = 2000   # specification: the record lasts 2,000 crystal cycles after the wake


@dataclass
class Steady:
    """The steady window: cycles first .. first+n-1 of the envelope.

    vpp: mean peak-to-peak over the window, V. freq: n / (window length), Hz.
    t_start, t_end: the window's first and last crossing, s. first: index of its first cycle.
    drift: the largest |vpp[k]/vpp[first] - 1| over the window.
    """

    vpp: float
    freq: float
    t_start: float
    t_end: float
    first: int
    n: int
    drift: float


def steady(env: Envelope, n: int = STEADY_CYCLES, drift: float = STEADY_DRIFT) -> Steady:
    """Steady amplitude and frequency: the first n consecutive cycles whose envelope changes by
    less than ``drift`` (relative) from the first to the last; their mean amplitude, and n over
    their length in time.

    "Changes from the first to the last" is read over the whole window: every cycle of it lies
    within ``drift`` of the window's first cycle. Comparing the two end cycles alone would accept
    a window that starts on the rise of an overshoot and ends on its decay (the same amplitude at
    both ends, far from steady between them); this reading is the stricter one.

    Raises EkxError when the envelope has fewer than n cycles or no such window (the message
    gives the smallest drift found and where).
    """
    a = env.vpp
    if a.size < n:
        raise EkxError(f"steady amplitude: the record has {a.size} cycles, the definition "
                       f"needs {n} consecutive ones")
    from scipy.ndimage import maximum_filter1d, minimum_filter1d
    m = a.size - n + 1
    # window k spans a[k : k+n]; its largest and smallest cycle
    hi = maximum_filter1d(a, size=n, origin=-(n // 2))[:m]
    lo = minimum_filter1d(a, size=n, origin=-(n // 2))[:m]
    first = a[:m]
    with np.errstate(divide="ignore", invalid="ignore"):
        rel = np.where(first > 0, np.maximum(np.abs(hi / first - 1.0), np.abs(lo / first - 1.0)),
                       np.inf)
    ok = np.nonzero(rel < drift)[0]
    if ok.size == 0:
        k = int(np.argmin(rel))
        raise EkxError(f"steady amplitude: the envelope never settles: every window of {n} "
                       f"cycles drifts by {drift * 100:g} % or more from its first cycle "
                       f"(least {rel[k] * 100:.3g} % from cycle {k}, t = {env.t0[k]:.6g} s)")
    i = int(ok[0])
    t_start = float(env.t0[i])
    t_end = float(env.t1[i + n - 1])
    return Steady(vpp=float(np.mean(a[i:i + n])), freq=n / (t_end - t_start), t_start=t_start,
                  t_end=t_end, first=i, n=n, drift=float(rel[i]))


def edge_time(t: np.ndarray, v: np.ndarray, edge: str = "fall", after: float | None = None,
              level: float | None = None, what: str = "node") -> float:
    """Time of the first ``edge`` ('fall' or 'rise') of v through ``level`` after ``after``.

    level defaults to the middle of v's range over the record. Interpolated linearly.
    Raises EkxError if the node never switches, or has no such edge after ``after``.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    vmin, vmax = float(np.min(v)), float(np.max(v))
    if level is None:
        if vmax - vmin < 1e-3 * max(1.0, abs(vmax), abs(vmin)):
            raise EkxError(f"{what}: never switches (stays within {vmin:.4g} to {vmax:.4g} V)")
        level = 0.5 * (vmin + vmax)
    if edge == "fall":
        idx = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    elif edge == "rise":
        idx = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        raise ValueError(f"edge must be 'fall' or 'rise', not {edge!r}")
    tx = t[idx] + (t[idx + 1] - t[idx]) * (level - v[idx]) / (v[idx + 1] - v[idx])
    if after is not None:
        tx = tx[tx > after]
    if tx.size == 0:
        where = f" after t = {after:.6g} s" if after is not None else ""
        raise EkxError(f"{what}: no {edge}ing edge through {level:.4g} V{where}")
    return float(tx[0])


@dataclass
class Startup:
    """Start-up figures of one wake.

    cycles: (t_startup - t_wake) * steady frequency. t_wake, t_release, t_startup: s.
    release_cycles: (t_release - t_wake) * steady frequency.
    landing: the first whole cycle after the release over the steady amplitude.
    end_ratio: the last cycle over the steady amplitude.
    above_at_release: True when no cycle after the release falls below the level, so the
    start-up time is the release itself.
    """

    cycles: float
    t_wake: float
    t_release: float
    t_startup: float
    release_cycles: float
    landing: float
    end_ratio: float
    above_at_release: bool


def startup(env: Envelope, steady_vpp: float, steady_freq: float, t_wake: float,
            t_release: float, level: float = STARTUP_LEVEL,
            record_cycles: float = RECORD_CYCLES) -> Startup:
    """Start-up time (specification "Start-up time", design review R1).

    The first time t, not before the release, from which the envelope stays at or above
    level * steady_vpp to the end of the record: after the last cycle that starts at or after
    the release and lies below the level, interpolated linearly between that cycle's time and
    the next one's. Cycles that start before the release (the driver holds the pins) do not
    count. When no cycle after the release lies below, t is the release itself. Counted in
    cycles of steady_freq from the wake.

    Raises EkxError when: steady_vpp or steady_freq is not positive; the release comes before
    the wake; the record lasts fewer than record_cycles cycles after the wake; no whole cycle
    follows the release; the envelope's last cycle is below the level.
    """
    if not steady_vpp > 0 or not steady_freq > 0:
        raise EkxError(f"start-up: steady amplitude ({steady_vpp}) and frequency "
                       f"({steady_freq}) must be positive")
    if t_release < t_wake:
        raise EkxError(f"start-up: release (t = {t_release:.6g} s) before the wake "
                       f"(t = {t_wake:.6g} s)")
    after_wake = (env.t_last - t_wake) * steady_freq
    if after_wake < record_cycles:
        raise EkxError(f"start-up: the record lasts {after_wake:.1f} cycles after the wake, the "
                       f"definition needs {record_cycles:g}")
    post = np.nonzero(env.t0 >= t_release)[0]
    if post.size == 0:
        raise EkxError(f"start-up: no whole cycle after the release (t = {t_release:.6g} s)")
    a = env.vpp[post]
    tc = env.tc[post]
    thr = level * steady_vpp
    end_ratio = float(a[-1] / steady_vpp)
    if a[-1] < thr:
        raise EkxError(f"start-up: the envelope ends at {end_ratio * 100:.1f} % of the steady "
                       f"amplitude, under {level * 100:g} % (t = {env.t1[post[-1]]:.6g} s)")
    below = np.nonzero(a < thr)[0]
    if below.size == 0:
        t_su = float(t_release)
        above = True
    else:
        j = int(below[-1])
        frac = (thr - a[j]) / (a[j + 1] - a[j])
        t_su = float(tc[j] + frac * (tc[j + 1] - tc[j]))
        above = False
    return Startup(cycles=(t_su - t_wake) * steady_freq, t_wake=float(t_wake),
                   t_release=float(t_release), t_startup=t_su,
                   release_cycles=(t_release - t_wake) * steady_freq,
                   landing=float(a[0] / steady_vpp), end_ratio=end_ratio,
                   above_at_release=above)


def _integral(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Trapezoid integral of the linear interpolant of y(t) from a to b."""
    if not (t[0] <= a <= b <= t[-1]):
        raise EkxError(f"integral from {a:.6g} s to {b:.6g} s outside the record "
                       f"({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > a) & (t < b)
    ts = np.concatenate(([a], t[inside], [b]))
    ys = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)))


def _supply_power(t, vdd, i_supply, sign):
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), np.shape(t))
    return sign * vdd * np.asarray(i_supply, dtype=float)


def supply_energy(t: np.ndarray, vdd, i_supply: np.ndarray, t_from: float, t_to: float,
                  sign: float = -1.0) -> float:
    """Energy drawn from the supply between t_from and t_to, J: integral of sign*VDD*I.

    vdd: a number or an array on t. i_supply: the supply's current; ngspice gives a voltage
    source's current flowing into its + terminal, negative when the source delivers, so the
    default sign is -1. Raises EkxError when the energy comes out negative (a wrong sign).
    """
    e = _integral(np.asarray(t, dtype=float), _supply_power(t, vdd, i_supply, sign), t_from, t_to)
    if e < 0:
        raise EkxError(f"supply energy {e:.4g} J is negative: the current's sign is wrong "
                       "for a supply (give the sign)")
    return e


def mean_power(t: np.ndarray, vdd, i_supply: np.ndarray, t_from: float, t_to: float,
               sign: float = -1.0) -> float:
    """Mean of sign*VDD*I over [t_from, t_to], W (the steady window for the steady power)."""
    if not t_to > t_from:
        raise EkxError("mean power over an empty window")
    p = _integral(np.asarray(t, dtype=float), _supply_power(t, vdd, i_supply, sign), t_from,
                  t_to) / (t_to - t_from)
    if p < 0:
        raise EkxError(f"supply power {p:.4g} W is negative: the current's sign is wrong "
                       "for a supply (give the sign)")
    return p
