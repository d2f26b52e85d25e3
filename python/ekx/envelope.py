"""The envelope: the per-cycle peak-to-peak amplitude of a node.

Specification, "Definitions", "Amplitude": the per-cycle peak-to-peak of v(XI); its sequence over
cycles is the envelope. Method, for a transient record on ngspice's uneven time steps:

1. Period. The caller's frequency, or the largest peak of the record's spectrum (Hann window,
   linear trend removed, interpolated between bins), T0 = 1/f.
2. Moving mean. m(t) is the mean of v over one period centred on t, from the running integral of
   v (over parabolas through neighbouring samples, third order), so a steady waveform's harmonics all cancel and m follows the DC, however it
   moves (the gate's DC moves after the release). s = v - m.
3. Cycles. Rising zero crossings of s, first linear between samples, then through the sinusoid
   a + b*cos(w*t) + c*sin(w*t) at the period's w fitted (least squares) to the two samples
   around the crossing and one more on each side; a crossing closer than T0/2 to the one before
   is not a new cycle. A cycle runs from one crossing to the next; its time is its midpoint.
4. Second pass. Steps 2 and 3 again with the window and w set by the local period (the cycle
   lengths of the first pass, median over 9 cycles, held within 0.8 to 1.25 T0), so that a
   frequency that moves (injection at the ring's frequency, then the free crystal) leaves no
   residue of the fundamental in m.
5. Amplitude. The largest minus the smallest value of s within the cycle. Each extreme is taken
   from the sample at it and its two neighbours through the sinusoid at the local period (exact
   for a sinusoid however few the points a cycle), kept only if its extreme lies between the
   neighbours, else the sample itself. With a constant DC this is the peak-to-peak of v.

No cycle starts or ends within 0.625 T0 of the record's ends, where the moving mean's window
is clipped. Stretches with no crossing (a dead signal) stay in the envelope as long cycles of
small amplitude, and the record's tail after the last crossing, when longer than 2.5 T0, is a
last cycle of its own, so a signal that dies is seen to die.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .errors import EkxError


@dataclass
class Envelope:
    """Cycles of a node, in time order.

    t0, t1: start and end of each cycle (rising crossings of v minus its moving mean), s.
    tc: the cycle's time, (t0 + t1)/2, s.
    vpp: the cycle's peak-to-peak, V.
    period: the period T0 the method started from, s.
    t_first, t_last: the record's first and last time, s.
    """

    t0: np.ndarray
    t1: np.ndarray
    tc: np.ndarray
    vpp: np.ndarray
    period: float
    t_first: float
    t_last: float

    def __len__(self) -> int:
        return int(self.vpp.size)

    def slice(self, i0: int, i1: int) -> "Envelope":
        return Envelope(self.t0[i0:i1], self.t1[i0:i1], self.tc[i0:i1], self.vpp[i0:i1],
                        self.period, self.t_first, self.t_last)


def estimate_frequency(t: np.ndarray, v: np.ndarray) -> float:
    """Frequency of the largest spectral peak of v(t), Hz (uneven steps resampled evenly)."""
    span = t[-1] - t[0]
    if span <= 0:
        raise EkxError("record has zero length")
    dt = max(float(np.median(np.diff(t))), span / 2 ** 22)
    if dt <= 0:
        raise EkxError("time steps of zero length throughout the record")
    n = int(span / dt) + 1
    if n < 64:
        raise EkxError(f"record too short for a frequency estimate ({n} even steps)")
    tu = t[0] + dt * np.arange(n)
    vu = np.interp(tu, t, v)
    x = np.arange(n)
    vu = vu - np.polyval(np.polyfit(x, vu, 1), x)
    spec = np.abs(np.fft.rfft(vu * np.hanning(n)))
    kmin = 8  # below 8 bins: the trend and the DC steps, never a cycle of interest
    if spec.size <= kmin + 2:
        raise EkxError("record too short for a frequency estimate")
    k = kmin + int(np.argmax(spec[kmin:-1]))
    if spec[k] <= 0:
        raise EkxError("the node does not move (flat record)")
    a, b, c = np.log(spec[k - 1:k + 2] + 1e-300)
    den = a - 2 * b + c
    delta = 0.5 * (a - c) / den if den != 0 else 0.0
    return float((k + delta) / (n * dt))


def _quadratic_pieces(t: np.ndarray, v: np.ndarray):
    """v on each step [t_i, t_i+1] as c0 + c1*u + c2*u^2, u = t - t_i: the mean of the two
    parabolas through the step's ends and the sample before or after it (third order)."""
    h = np.diff(t)
    c0 = v[:-1]
    slope = np.diff(v) / np.where(h > 0, h, 1.0)
    n = h.size
    c2 = np.zeros(n)
    cnt = np.zeros(n)
    if n >= 2:
        for steps, d, v3 in ((slice(1, None), t[:-2] - t[1:-1], v[:-2]),   # sample before
                             (slice(None, -1), t[2:] - t[:-2], v[2:])):     # sample after
            # parabola through u = 0, h and d: c2 = ((v3 - c0)/d - slope)/(d - h)
            with np.errstate(divide="ignore", invalid="ignore"):
                q = ((v3 - c0[steps]) / d - slope[steps]) / (d - h[steps])
            good = np.isfinite(q)
            c2[steps] += np.where(good, q, 0.0)
            cnt[steps] += good
    c2 = np.where((cnt > 0) & (h > 0), c2 / np.maximum(cnt, 1), 0.0)
    c1 = slope - c2 * h
    return c0, c1, c2


def _moving_mean(t: np.ndarray, v: np.ndarray, width: np.ndarray) -> np.ndarray:
    """Mean of v over [t - w/2, t + w/2] (clipped to the record) at every sample.

    The running integral is taken over piecewise parabolas (third order), so the window's ends,
    which fall between samples, cost no more than the steps inside it.
    """
    c0, c1, c2 = _quadratic_pieces(t, v)
    h = np.diff(t)
    piece = c0 * h + c1 * h ** 2 / 2 + c2 * h ** 3 / 3
    cum = np.concatenate(([0.0], np.cumsum(piece)))

    def integral_to(x):
        i = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
        u = np.clip(x - t[i], 0.0, None)
        return cum[i] + c0[i] * u + c1[i] * u ** 2 / 2 + c2[i] * u ** 3 / 3

    lo = np.clip(t - width / 2, t[0], t[-1])
    hi = np.clip(t + width / 2, t[0], t[-1])
    span = hi - lo
    return (integral_to(hi) - integral_to(lo)) / np.where(span > 0, span, 1.0)


def _fit3(tt: np.ndarray, yy: np.ndarray, omega: np.ndarray):
    """Least-squares a + b*cos(omega*tt) + c*sin(omega*tt) through the rows of (tt, yy).

    tt, yy: (n, k) with k >= 3 points each; omega: (n,). Returns a, b, c (each (n,)) and a mask
    of the rows whose fit is well posed.
    """
    ph = omega[:, None] * tt
    m = np.stack((np.ones_like(ph), np.cos(ph), np.sin(ph)), axis=-1)      # (n, k, 3)
    mtm = np.einsum("nki,nkj->nij", m, m)
    mty = np.einsum("nki,nk->ni", m, yy)
    det = np.linalg.det(mtm)
    ok = np.abs(det) > 1e-12 * np.max(np.abs(mtm), axis=(1, 2)) ** 3
    x = np.zeros((tt.shape[0], 3))
    if np.any(ok):
        x[ok] = np.linalg.solve(mtm[ok], mty[ok][..., None])[..., 0]
    return x[:, 0], x[:, 1], x[:, 2], ok


def _rising_crossings(t: np.ndarray, s: np.ndarray, omega_of_t, min_gap: float) -> np.ndarray:
    """Rising zero crossings of s: linear, then refined through the local sinusoid.

    The sinusoid a + b*cos + c*sin at the local frequency through the two samples around the
    crossing and one more on each side (least squares): exact for a sinusoid however few the
    points a cycle. Kept only where its crossing falls between the two samples.
    """
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if idx.size == 0:
        return np.empty(0)
    ds = s[idx + 1] - s[idx]
    tx = t[idx] + (t[idx + 1] - t[idx]) * (-s[idx] / ds)
    inner = (idx >= 1) & (idx + 2 < t.size)
    j = idx[inner]
    if j.size:
        cols = j[:, None] + np.arange(-1, 3)[None, :]
        tt = t[cols] - t[j][:, None]
        yy = s[cols]
        w = omega_of_t(t[j])
        a, b, c, ok = _fit3(tt, yy, w)
        r = np.hypot(b, c)
        ok &= r > np.abs(a)
        phi = np.arctan2(c, b)
        with np.errstate(invalid="ignore"):
            # rising: omega*tau - phi = -acos(-a/r) (mod 2 pi)
            base = phi - np.arccos(np.clip(-a / np.where(r > 0, r, 1.0), -1.0, 1.0))
        lin = tx[inner] - t[j]
        k = np.round((w * lin - base) / (2 * np.pi))
        tau = (base + 2 * np.pi * k) / w
        ok &= (tau >= 0) & (tau <= t[j + 1] - t[j])
        ref = tx[inner]
        ref[ok] = t[j][ok] + tau[ok]
        tx[inner] = ref
    keep = [0]
    last = tx[0]
    for q in range(1, tx.size):
        if tx[q] - last >= min_gap:
            keep.append(q)
            last = tx[q]
    return tx[np.asarray(keep)]


def _extreme(t: np.ndarray, s: np.ndarray, j: int, omega: float, sign: float) -> float:
    """Extreme of s near sample j (sign +1 max, -1 min) through the local sinusoid."""
    y = s[j]
    if j <= 0 or j >= t.size - 1 or omega <= 0:
        return float(y)
    tt = t[j - 1:j + 2] - t[j]
    yy = s[j - 1:j + 2]
    if tt[0] >= 0 or tt[2] <= 0:
        return float(y)
    m = np.column_stack((np.ones(3), np.cos(omega * tt), np.sin(omega * tt)))
    try:
        a, b, c = np.linalg.solve(m, yy)
    except np.linalg.LinAlgError:
        return float(y)
    amp = float(np.hypot(b, c))
    if amp == 0:
        return float(y)
    # extreme of a + b cos(wt) + c sin(wt): at wt = atan2(sign*c, sign*b)
    th = float(np.arctan2(sign * c, sign * b))
    tx = th / omega
    if not (tt[0] <= tx <= tt[2]):
        return float(y)
    ext = a + sign * amp  # passes through y at 0, so |ext - y| = amp*(1 - cos(omega*tx))
    if sign * (ext - y) < 0:
        return float(y)
    return float(ext)


def _local_period(cr: np.ndarray, T0: float):
    """Cycle lengths smoothed by a running median over 9 cycles (fewer at the ends), held
    within 0.8 to 1.25 T0; returns (cycle midpoints, periods)."""
    per = np.clip(np.diff(cr), 0.8 * T0, 1.25 * T0)
    mid = 0.5 * (cr[1:] + cr[:-1])
    if per.size >= 3:
        pad = np.pad(per, 4, mode="constant", constant_values=np.nan)
        win = np.lib.stride_tricks.sliding_window_view(pad, 9)
        per = np.nanmedian(win, axis=1)  # the window shrinks at the ends
    return mid, per


def envelope(t: np.ndarray, v: np.ndarray, freq: float | None = None) -> Envelope:
    """Per-cycle peak-to-peak of v(t); see the module's text for the method.

    t, v: the record (uneven steps allowed). freq: the oscillation's frequency if known (Hz);
    else it is estimated from the record's spectrum. Raises EkxError when the record holds
    fewer than two cycles.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 8:
        raise EkxError("record too short or time and values of different lengths")
    f0 = float(freq) if freq else estimate_frequency(t, v)
    if not np.isfinite(f0) or f0 <= 0:
        raise EkxError(f"invalid frequency {f0}")
    T0 = 1.0 / f0
    if t[-1] - t[0] < 2 * T0:
        raise EkxError(f"record ({t[-1] - t[0]:.3g} s) shorter than two periods ({2 * T0:.3g} s)")

    # pass 1: one-period window, the sinusoid at f0
    w0 = 2 * np.pi / T0
    s1 = v - _moving_mean(t, v, np.full(t.size, T0))
    cr = _rising_crossings(t, s1, lambda x: np.full(np.shape(x), w0), 0.5 * T0)
    if cr.size < 2:
        raise EkxError("fewer than two cycles in the record (no oscillation found)")
    # pass 2: window and sinusoid at the local period
    mid, per = _local_period(cr, T0)

    def omega_of_t(x):
        return 2 * np.pi / np.interp(x, mid, per)

    s = v - _moving_mean(t, v, np.interp(t, mid, per))
    cr = _rising_crossings(t, s, omega_of_t, 0.5 * T0)
    if cr.size < 2:
        raise EkxError("fewer than two cycles in the record (no oscillation found)")
    # the moving mean is clipped within half a window of the record's ends: no cycle there
    cr = cr[(cr >= t[0] + 0.625 * T0) & (cr <= t[-1] - 0.625 * T0)]
    if cr.size < 2:
        raise EkxError("fewer than two cycles in the record (no oscillation found)")
    bounds = list(cr)
    if t[-1] - cr[-1] > 2.5 * T0:
        bounds.append(float(t[-1]))  # a tail without crossings: a cycle of its own
    bounds = np.asarray(bounds)
    edge = np.searchsorted(t, bounds)
    n = bounds.size - 1
    vpp = np.empty(n)
    for k in range(n):
        i0, i1 = edge[k], edge[k + 1]
        if i1 <= i0:
            vpp[k] = 0.0
            continue
        seg = s[i0:i1]
        omega = float(omega_of_t(0.5 * (bounds[k] + bounds[k + 1])))
        jmax = i0 + int(np.argmax(seg))
        jmin = i0 + int(np.argmin(seg))
        vpp[k] = _extreme(t, s, jmax, omega, 1.0) - _extreme(t, s, jmin, omega, -1.0)
    t0 = bounds[:-1]
    t1 = bounds[1:]
    return Envelope(t0=t0, t1=t1, tc=0.5 * (t0 + t1), vpp=vpp, period=T0,
                    t_first=float(t[0]), t_last=float(t[-1]))
