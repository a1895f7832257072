"""Tests of meas/loopgain.py with loop gains whose margins are known."""
import math

import numpy as np
import pytest

from meas import loopgain
from meas.wave import MeasError

F = np.logspace(3, 10, 701)


def two_pole(a0=1e4, p1=1e4, p2=2e8):
    s = 2j * math.pi * F
    return a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def exact_pm(a0=1e4, p1=1e4, p2=2e8):
    # solve |T| = 1 on a fine grid, then PM = 180 - atan(fc/p1) - atan(fc/p2)
    ff = np.logspace(3, 10, 2_000_001)
    m = a0 / np.sqrt((1 + (ff / p1) ** 2) * (1 + (ff / p2) ** 2))
    fc = ff[np.argmin(np.abs(m - 1))]
    return 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2)), fc


def test_two_pole_margin():
    pm, fc = loopgain.worst_pm(F, two_pole())
    ref, fref = exact_pm()
    assert abs(pm - ref) < 0.2
    assert abs(fc / fref - 1) < 0.01


@pytest.mark.parametrize("r", [1e-3, 1.0, 1e3])
def test_double_injection_recovers_t(r):
    # Middlebrook: with Zs/Zl = r, T_v = T(1+r)+r and T_i = T(1+1/r)+1/r
    t = two_pole()
    tv = t * (1 + r) + r
    ti = t * (1 + 1 / r) + 1 / r
    assert np.allclose(loopgain.combine(tv, ti), t, rtol=1e-9)


def test_from_injections_signs():
    # ideal voltage break (no current into b): T = T_v = -va/vb; with vb - va = 1
    t = two_pole()
    vb = 1 / (1 + t)
    va = vb - 1
    ib = np.full(F.size, 1e-12 + 0j)   # a tiny forward current: T_i huge
    tt = loopgain.from_injections(va, vb, ib, 1.0 + 0j)
    assert np.allclose(tt, t, rtol=1e-6)
    # a swapped sign (positive feedback) must not read as the same margin
    pm_good, _ = loopgain.worst_pm(F, t)
    with pytest.raises(MeasError):
        loopgain.worst_pm(F, -t * 1e-6)
    pm_bad = min(p for _, p in loopgain.phase_margins(F, -t)) if loopgain.phase_margins(F, -t) else None
    assert pm_bad is None or abs(pm_bad - pm_good) > 90


def synthetic(ph1, ph3):
    # |T| crosses 1 downward near 1e6 Hz, upward near 1e7 Hz and downward near 1e8 Hz;
    # the phase goes linearly in log f from ph1 at the first crossing to ph3 at the last
    lf = np.log10(F)
    mag = 10 ** (np.interp(lf, [3, 6, 7, 7.5, 8, 10], [1, 0, -0.01, 0.01, 0, -2]) + 0.0)
    mag = np.where(lf < 6, 10 ** (1 - lf / 6), mag)
    ph = np.interp(lf, [3, 6, 8, 10], [0, ph1, ph3, ph3 - 90])
    return mag * np.exp(1j * np.radians(ph))


@pytest.mark.parametrize("ph1,ph3,want", [(-150.0, -100.0, 30.0), (-100.0, -150.0, 30.0)])
def test_worst_of_several_crossings_in_both_orders(ph1, ph3, want):
    t = synthetic(ph1, ph3)
    pms = loopgain.phase_margins(F, t)
    assert len(pms) == 3
    pm, _ = loopgain.worst_pm(F, t)
    assert abs(pm - want) < 1.0


def test_factor_two_gain_moves_crossing():
    # single-pole region (second pole far above): the crossing is a0 * p1
    _, f1 = loopgain.worst_pm(F, two_pole(a0=1e4, p2=1e12))
    _, f2 = loopgain.worst_pm(F, two_pole(a0=2e4, p2=1e12))
    assert 1.9 < f2 / f1 < 2.1


@pytest.mark.parametrize("bad", ["short", "nan", "order", "low", "nocross"])
def test_bad_input_fails(bad):
    f, t = F, two_pole()
    if bad == "short":
        f, t = f[:2], t[:2]
    elif bad == "nan":
        t = t.copy()
        t[5] = np.nan
    elif bad == "order":
        f = f[::-1]
    elif bad == "low":
        t = t * 1e-6
    else:
        t = np.full(F.size, 10.0 + 0j)
    with pytest.raises(MeasError):
        loopgain.worst_pm(f, t)
