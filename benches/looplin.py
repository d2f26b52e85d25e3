"""Linear-system arithmetic of the regulator loop bench (benches/loop.py): per-cycle means, the
transfer function of a measured step response, the loop's crossover and phase margin, and the
closed-loop step response that a loop gain predicts.

Every function works on per-cycle samples (one value a crystal cycle, at the cycle's midpoint),
which is what the loop sees: the envelope and the regulator's slow nodes.

Step response to transfer function (used for the envelope and for the detector node):
a response y(t) to a step of size u at t = 0 (y(0) = 0), whose late part follows the envelope's
integrator with its self-limiting pole p and one slower settling (XI's DC through ek_amp's
rhigh, seen by the detector through its coupling capacitor),

    y(t) = e(t) + m(t),   m(t) = a + r g(t) + c exp(-t/tau),   g(t) = (1 - exp(-p t))/p,

with e(t) a fast part that has died out by the end of the record (time T), has the transfer
function

    H(s) = Y(s) / (u/s) = [ a + r/(s + p) + c s/(s + 1/tau)
                            + s * integral_0^T e(t) exp(-s t) dt ] / u .

a, r, c and tau come from a least-squares fit of m(t) over the late part of the record (tau on a
grid, c = 0 allowed); e(t) = y(t) - m(t) is integrated by the trapezoid rule from t = 0 (where
e = -m(0)) through the per-cycle samples. The fit's residual and the drift of e(t) over the
fitted part say whether the record was long enough (the bench prints both).
"""
from __future__ import annotations

import math

import numpy as np


class LoopError(RuntimeError):
    """A measured response cannot give the quantity asked for."""


def cycle_means(t, y, t0, t1):
    """Time-weighted mean of y(t) over each cycle [t0[k], t1[k]] (trapezoid rule)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    a = np.interp(t0, t, cum)
    b = np.interp(t1, t, cum)
    return (b - a) / (np.asarray(t1) - np.asarray(t0))


def ramp_basis(t, p):
    """g(t) = (1 - exp(-p t))/p, the envelope's response to a unit step of its input rate."""
    t = np.asarray(t, float)
    if p <= 0 or p * float(np.max(t)) < 1e-9:
        return t.copy()
    return -np.expm1(-p * t) / p


def fit_tail(t, y, p, t_from):
    """Least squares y = a + r g(t) over t >= t_from; returns a, r, rms residual, n points."""
    m = t >= t_from
    if np.count_nonzero(m) < 8:
        raise LoopError(f"only {np.count_nonzero(m)} cycles after t = {t_from:.3g} s to fit the ramp")
    g = ramp_basis(t[m], p)
    M = np.column_stack((np.ones(g.size), g))
    coef, *_ = np.linalg.lstsq(M, y[m], rcond=None)
    res = y[m] - M @ coef
    return float(coef[0]), float(coef[1]), float(np.sqrt(np.mean(res ** 2))), int(m.sum())


def line_fit(t, y, t_from=None):
    """Slope and intercept of y(t) over t >= t_from (least squares)."""
    m = np.ones(t.size, bool) if t_from is None else (t >= t_from)
    if np.count_nonzero(m) < 4:
        raise LoopError("too few cycles for a slope")
    c = np.polyfit(t[m], y[m], 1)
    return float(c[0]), float(c[1])


def fit_tail_exp(t, y, p, t_from):
    """Least squares y = a + r g(t) + c exp(-t/tau) over t >= t_from, tau on a grid from a
    twentieth to a half of the fitted span (or no exponential, c = 0); the best fit.
    Returns a, r, c, tau (inf when c = 0), rms residual."""
    m = t >= t_from
    if np.count_nonzero(m) < 12:
        raise LoopError(f"only {np.count_nonzero(m)} cycles after t = {t_from:.3g} s to fit the tail")
    tt, yy = t[m], y[m]
    g = ramp_basis(tt, p)
    best = None
    span = float(tt[-1] - t_from)
    for tau in [math.inf] + list(np.geomspace(span / 20, span / 2, 40)):
        cols = [np.ones(tt.size), g] + ([] if math.isinf(tau) else [np.exp(-(tt - t_from) / tau)])
        M = np.column_stack(cols)
        coef, *_ = np.linalg.lstsq(M, yy, rcond=None)
        rms = float(np.sqrt(np.mean((yy - M @ coef) ** 2)))
        if best is None or rms < best[4] * (1 - 1e-9):
            c = 0.0 if math.isinf(tau) else float(coef[2]) * math.exp(t_from / tau)  # c at t = 0
            best = (float(coef[0]), float(coef[1]), c, tau, rms)
    return best


def step_transfer(t, y, u, p, t_from, w):
    """Transfer function H(j w) of the step response y(t) to a step u at t = 0 (module text).

    t, y: per-cycle samples (t > 0); p: the integrator's self-limiting pole (rad/s); t_from:
    start of the late part used for the tail fit; w: angular frequencies (rad/s).
    The tail m(t) = a + r g(t) + c exp(-t/tau) (the envelope's ramp and one slow exponential,
    fitted by fit_tail_exp) is transformed exactly; the rest, e(t) = y(t) - m(t), by the
    trapezoid rule over the record, taken as zero after it:
        H(s) = [a + r/(s + p) + c s/(s + 1/tau) + s * integral_0^T e(t) exp(-s t) dt] / u.
    Returns H (complex array) and a dict with a, r, c, tau, the fit's rms residual, and the
    drift of e(t) over the fitted part (largest minus smallest value).
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    a, r, c, tau, rms = fit_tail_exp(t, y, p, t_from)
    m = a + r * ramp_basis(t, p) + (0.0 if math.isinf(tau) else c * np.exp(-t / tau))
    e = y - m
    late = t >= t_from
    m0 = a + (0.0 if math.isinf(tau) else c)
    tt = np.concatenate(([0.0], t))
    ee = np.concatenate(([-m0], e))            # y(0) = 0
    s = 1j * np.asarray(w, float)
    f = ee[None, :] * np.exp(-s[:, None] * tt[None, :])
    integral = np.sum(0.5 * (f[:, 1:] + f[:, :-1]) * np.diff(tt)[None, :], axis=1)
    H = a + r / (s + p) + s * integral
    if not math.isinf(tau):
        H = H + c * s / (s + 1.0 / tau)
    H = H / u
    info = dict(r=r, e_inf=a, c=c, tau=tau, rms=rms, n=int(late.sum()),
                e_drift=float(np.ptp(e[late])), T=float(t[-1]), y_max=float(np.max(np.abs(y))))
    return H, info


def interp_complex(w_from, h_from, w):
    """Interpolates a complex frequency response in log frequency (log magnitude, unwrapped phase)."""
    lw = np.log(w_from)
    mag = np.interp(np.log(w), lw, np.log(np.abs(h_from)))
    ph = np.interp(np.log(w), lw, np.unwrap(np.angle(h_from)))
    return np.exp(mag + 1j * ph)


def margins(w, L):
    """Crossovers of |L| = 1 and their phase margins (degrees).

    The margin is 180 + arg L, arg L unwrapped from the lowest frequency, where a negative
    feedback loop has arg L near 0. A crossover where the phase leads (arg L > 0, from a path
    that adds lead) is as far from -1 as its mirror image: there the margin is 180 - arg L.
    Returns a list of (w_c, pm_deg), lowest frequency first; empty when |L| never crosses 1.
    """
    mag = np.abs(L)
    ph = np.degrees(np.unwrap(np.angle(L)))
    # a negative-feedback loop starts near 0 degrees; shift whole turns so that it does
    ph = ph - 360.0 * np.round(ph[0] / 360.0)
    out = []
    lm = np.log(mag)
    for k in np.nonzero(np.sign(lm[:-1]) != np.sign(lm[1:]))[0]:
        # interpolate in log w
        x = lm[k] / (lm[k] - lm[k + 1])
        lw = math.log(w[k]) + x * (math.log(w[k + 1]) - math.log(w[k]))
        pk = ph[k] + x * (ph[k + 1] - ph[k])
        pm = 180.0 + pk
        out.append((math.exp(lw), 360.0 - pm if pm > 180.0 else pm))
    return out


def worst_crossover(w, L):
    """The crossover with the smallest phase margin, as (w_c, pm_deg); LoopError when |L| never
    crosses 1 (no crossover gives no figure)."""
    mg = margins(w, L)
    if not mg:
        raise LoopError(f"|L| never crosses 1 between {w[0]:.3g} and {w[-1]:.3g} rad/s "
                        f"(largest {float(np.max(np.abs(L))):.3g})")
    return min(mg, key=lambda x: x[1])


def smaller_margin(pm_by_crystal):
    """The crystal whose loop has the smaller margin, and that margin, from a dict of margins
    (degrees, None where a loop has no crossover). A crystal without a margin gives no figure."""
    missing = [k for k, v in pm_by_crystal.items() if v is None or not math.isfinite(v)]
    if missing or not pm_by_crystal:
        raise LoopError(f"no phase margin for {missing or 'any crystal'}")
    key = min(pm_by_crystal, key=lambda k: pm_by_crystal[k])
    return key, float(pm_by_crystal[key])


def closed_loop_step(w, H, t):
    """Step response of a causal stable transfer function known at the frequencies w (rad/s,
    increasing): y(t) = (2/pi) * integral_0^inf Re H(j w) sin(w t)/w dw. Re H is taken linear in w
    between the given points (each piece integrates exactly through the sine integral Si), held
    at Re H(w[0]) below w[0], and zero above w[-1] (the loop has no gain there)."""
    from scipy.special import sici
    t = np.atleast_1d(np.asarray(t, float))[:, None]
    w = np.asarray(w, float)
    re = np.real(H)
    si = sici(w[None, :] * t)[0]                       # Si(w t), (nt, nw)
    cs = np.cos(w[None, :] * t)
    b = np.diff(re) / np.diff(w)                       # slope of each piece
    a = re[:-1] - b * w[:-1]                           # intercept of each piece
    pieces = a[None, :] * (si[:, 1:] - si[:, :-1]) + b[None, :] * (cs[:, :-1] - cs[:, 1:]) / t
    return (2.0 / math.pi) * (re[0] * si[:, 0] + np.sum(pieces, axis=1))


def fit_first_order(t, y, t_from=0.0, taus=None):
    """Fits y(t) = y_inf (1 - exp(-(t - t_from)/tau)) for t >= t_from by a grid over tau and
    linear least squares for y_inf; returns y_inf, tau, rms residual."""
    m = t >= t_from
    x = t[m] - t_from
    yy = y[m]
    if x.size < 4:
        raise LoopError("too few cycles for a time constant")
    if taus is None:
        span = max(float(x.max()), 1e-15)
        taus = np.geomspace(span / 3000.0, span * 3.0, 600)
    best = None
    for tau in taus:
        g = -np.expm1(-x / tau)
        gg = float(g @ g)
        if gg <= 0:
            continue
        yi = float(g @ yy) / gg
        rms = float(np.sqrt(np.mean((yy - yi * g) ** 2)))
        if best is None or rms < best[2]:
            best = (yi, float(tau), rms)
    if best is None:
        raise LoopError("no time constant fits")
    return best
