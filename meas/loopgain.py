"""Loop gain by double injection, and its phase margin (docs/benches.md, "loop").

Middlebrook's double injection at one break point: a series voltage source between the
driving side a and the loaded side b (v_b = v_a + v_z), then a shunt current into the
junction. With currents counted in the direction of the loop (from a, through the
source, into b):
    T_v = -v_a / v_b          (voltage injection)
    T_i = -i_a / i_b          (current injection; i_a = i_b - i_z)
    T   = (T_v T_i - 1) / (T_v + T_i + 2)
T is positive at low frequency for negative feedback. The phase margin is 180 deg plus the
phase of T (unwrapped from the lowest frequency) where |T| crosses 1; with several
crossings the worst is taken.
"""
import math

import numpy as np

from .wave import MeasError


def combine(tv, ti):
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    den = tv + ti + 2
    if np.any(den == 0):
        raise MeasError("double injection: singular combination")
    return (tv * ti - 1) / den


def from_injections(va, vb, ib, iz):
    """T from the voltage run (va, vb) and the current run (ib: current into the loaded
    side through the source; iz: the injected current)."""
    va, vb, ib = (np.asarray(x, dtype=complex) for x in (va, vb, ib))
    if np.any(vb == 0) or np.any(ib == 0):
        raise MeasError("double injection: zero forward signal")
    tv = -va / vb
    ia = ib - iz
    ti = -ia / ib
    return combine(tv, ti)


def phase_margins(f, t):
    """All (crossing frequency, phase margin in deg) where |T| crosses 1."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.size < 3 or f.size != t.size:
        raise MeasError("loop gain: too few points or unequal lengths")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise MeasError("loop gain: non-finite value")
    if np.any(np.diff(f) <= 0):
        raise MeasError("loop gain: frequency not increasing")
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    # start the unwrapped phase in (-180, 180] at the lowest frequency
    ph = ph - 360.0 * round(ph[0] / 360.0)
    out = []
    lm = np.log10(mag)
    lf = np.log10(f)
    for k in range(f.size - 1):
        if (lm[k] >= 0) != (lm[k + 1] >= 0):
            x = lm[k] / (lm[k] - lm[k + 1])
            fc = 10 ** (lf[k] + x * (lf[k + 1] - lf[k]))
            pc = ph[k] + x * (ph[k + 1] - ph[k])
            out.append((fc, 180.0 + pc))
    return out


def worst_pm(f, t):
    """(phase margin, its crossing frequency): the worst over every unity crossing."""
    t = np.asarray(t, dtype=complex)
    if np.abs(t[0]) <= 1:
        raise MeasError("loop gain below 1 at the lowest frequency: no margin to read")
    pms = phase_margins(f, t)
    if not pms:
        raise MeasError("loop gain never crosses 1 in the swept range")
    fc, pm = min(pms, key=lambda x: x[1])
    return pm, fc
