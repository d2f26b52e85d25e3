# ------------------------------------------------------------------------------------------
# test_looplin.py: phase margin and loop arithmetic of the loop bench
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from looplin import (LoopError, closed_loop_step, margins, smaller_margin,  # noqa: E402
                     step_transfer, worst_crossover)

W = np.geomspace(1e2, 1e8, 6000)


# ------------------------------------------------------------------------------------------
# Loops with known answers
# ------------------------------------------------------------------------------------------
def integrator_pole(wc, pm_deg):
    """K/(s (1 + s/p)) crossing over at wc with margin pm_deg: p = wc tan(pm)."""
    p = wc * math.tan(math.radians(pm_deg))
    k = wc * math.sqrt(1 + (wc / p) ** 2)
    s = 1j * W
    return k / (s * (1 + s / p))


def shaped(crossings):
    """A loop gain whose magnitude crosses 1 at each (w_c, pm) given, falling, rising and falling
    again, with arg L = -180 + pm at each crossing."""
    lw = np.log(W)
    xs = [math.log(w) for w, _ in crossings]
    knots = [xs[0] - 2.0]
    levels = [1.0]
    for k, x in enumerate(xs):
        knots.append(x)
        levels.append(0.0)
        nxt = xs[k + 1] if k + 1 < len(xs) else x + 4.0
        knots.append(0.5 * (x + nxt))
        levels.append(-1.0 if k % 2 == 0 else 1.0)
    mag = np.exp(np.interp(lw, knots, levels))
    phase = np.interp(lw, xs, [-180.0 + pm for _, pm in crossings])
    return mag * np.exp(1j * np.radians(phase))


# ------------------------------------------------------------------------------------------
# Margin of one crossover
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("pm", [30.0, 45.0, 60.0, 80.0])
def test_integrator_and_pole(pm):
    wc, got = worst_crossover(W, integrator_pole(1e4, pm))
    assert wc == pytest.approx(1e4, rel=2e-3)
    assert got == pytest.approx(pm, abs=0.05)


def test_single_crossover_listed_once():
    mg = margins(W, integrator_pole(1e5, 50.0))
    assert len(mg) == 1


def test_no_crossover_fails():
    with pytest.raises(LoopError):
        worst_crossover(W, 0.5 * np.ones_like(W, complex))


# ------------------------------------------------------------------------------------------
# Several crossovers: the smallest margin is taken
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("crossings, want", [
    ([(1e3, 80.0), (1e5, 50.0), (1e7, 30.0)], (1e7, 30.0)),
    ([(1e3, 30.0), (1e5, 50.0), (1e7, 80.0)], (1e3, 30.0)),
    ([(1e3, 70.0), (1e5, 35.0), (1e7, 65.0)], (1e5, 35.0)),
])
def test_smallest_of_several_crossovers(crossings, want):
    L = shaped(crossings)
    mg = margins(W, L)
    assert [round(math.log10(w), 2) for w, _ in mg] == [round(math.log10(w), 2) for w, _ in crossings]
    for (w, pm), (wg, pmg) in zip(crossings, mg):
        assert pmg == pytest.approx(pm, abs=0.1)
    wc, pm = worst_crossover(W, L)
    assert wc == pytest.approx(want[0], rel=1e-2)
    assert pm == pytest.approx(want[1], abs=0.1)


# ------------------------------------------------------------------------------------------
# Two crystals: the smaller margin is the figure
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("margins_by_esr, want", [
    ({40: 52.0, 10: 73.0}, (40, 52.0)),
    ({40: 73.0, 10: 52.0}, (10, 52.0)),
    ({10: 52.0, 40: 73.0}, (10, 52.0)),
    ({10: 73.0, 40: 52.0}, (40, 52.0)),
])
def test_smaller_of_two_crystals(margins_by_esr, want):
    assert smaller_margin(margins_by_esr) == want


def test_two_crystals_from_loops():
    loops = {30: integrator_pole(2e5, 48.0), 10: integrator_pole(2e6, 66.0)}
    key, pm = smaller_margin({k: worst_crossover(W, L)[1] for k, L in loops.items()})
    assert key == 30 and pm == pytest.approx(48.0, abs=0.05)
    loops = {30: integrator_pole(2e5, 66.0), 10: integrator_pole(2e6, 48.0)}
    key, pm = smaller_margin({k: worst_crossover(W, L)[1] for k, L in loops.items()})
    assert key == 10 and pm == pytest.approx(48.0, abs=0.05)


@pytest.mark.parametrize("margins_by_esr", [{40: None, 10: 60.0}, {40: 60.0, 10: None},
                                            {40: float("nan"), 10: 60.0}, {}])
def test_crystal_without_margin_fails(margins_by_esr):
    with pytest.raises(LoopError):
        smaller_margin(margins_by_esr)


# ------------------------------------------------------------------------------------------
# Closed-loop step and step transfer
# ------------------------------------------------------------------------------------------
def test_closed_loop_step_first_order():
    a = 3e4
    w = np.geomspace(1.0, 1e9, 20000)
    H = 1 / (1 + 1j * w / a)
    t = np.array([0.5, 1.0, 2.0, 4.0]) / a
    y = closed_loop_step(w, H, t)
    assert y == pytest.approx(1 - np.exp(-a * t), abs=2e-3)


def test_closed_loop_step_overshoot_follows_margin():
    # integrator and pole at 45 degrees: about 23 % overshoot; at 76 degrees none
    w = np.geomspace(1.0, 1e9, 20000)
    t = np.geomspace(1e-7, 2e-3, 800)
    for pm, lo, hi in [(45.0, 18.0, 28.0), (76.3, -0.5, 1.0)]:
        p = 1e4 * math.tan(math.radians(pm))
        k = 1e4 * math.sqrt(1 + (1e4 / p) ** 2)
        s = 1j * w
        L = k / (s * (1 + s / p))
        y = closed_loop_step(w, L / (1 + L), t)
        assert lo <= (y.max() - 1) * 100 <= hi


def test_step_transfer_of_first_order_response():
    # y = u (1 - exp(-t/tau)): H(s) = 1/(1 + s tau), sampled once a cycle at 10 MHz
    tau, u = 20e-6, 0.05
    t = (np.arange(4000) + 0.5) / 10e6
    y = u * -np.expm1(-t / tau)
    w = np.array([1e3, 5e4, 2e5])
    H, info = step_transfer(t, y, u, 1e3, 0.4 * t[-1], w)
    assert H == pytest.approx(1 / (1 + 1j * w * tau), abs=3e-3)
    assert info["e_drift"] < 1e-3 * u
