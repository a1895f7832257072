"""Held-sample error of a sample-and-hold against its input sine.

docs/benches.md ("sh") defines error_lsb: the worst |held - input| at the end of
hold, after removing one fitted delay (0 to 5 ns: the tracking lag) and the offset; the
amplitude is not fitted. The input is the bench's own sine, known exactly:
    vin(t) = amp * sin(2 pi f t + phase).
For a trial delay d the best offset is the mean residual; d is the one that minimises the
sum of squared residuals (a fine grid, then golden-section refinement).
"""
import math

import numpy as np

from .wave import MeasError

LSB_V = 2.0 / 4096  # 12-bit LSB of a 2 Vppd full scale


def residuals(t_s, held, amp, freq, phase, delay):
    ref = amp * np.sin(2 * math.pi * freq * (np.asarray(t_s) - delay) + phase)
    r = np.asarray(held) - ref
    return r - r.mean()


def fit_delay(t_s, held, amp, freq, phase, dmin=0.0, dmax=5e-9):
    """Return (delay, offset, residuals) of the least-squares delay and offset fit."""
    t_s = np.asarray(t_s, dtype=float)
    held = np.asarray(held, dtype=float)
    if t_s.size == 0 or held.size == 0:
        raise MeasError("no held samples")
    if t_s.shape != held.shape:
        raise MeasError("sample times and held values differ in count")
    if t_s.size < 3:
        raise MeasError("fewer than 3 held samples: no delay and offset fit")
    if not (np.all(np.isfinite(t_s)) and np.all(np.isfinite(held))):
        raise MeasError("non-finite held sample")
    if not (amp > 0 and freq > 0 and dmax > dmin):
        raise MeasError("bad sine or delay range")

    def cost(d):
        r = residuals(t_s, held, amp, freq, phase, d)
        return float(np.dot(r, r))

    grid = np.linspace(dmin, dmax, 501)
    costs = [cost(d) for d in grid]
    i = int(np.argmin(costs))
    a, b = grid[max(i - 1, 0)], grid[min(i + 1, grid.size - 1)]
    g = (math.sqrt(5) - 1) / 2
    c, d = b - g * (b - a), a + g * (b - a)
    for _ in range(60):
        if cost(c) < cost(d):
            b = d
        else:
            a = c
        c, d = b - g * (b - a), a + g * (b - a)
    delay = (a + b) / 2
    ref = amp * np.sin(2 * math.pi * freq * (t_s - delay) + phase)
    offset = float(np.mean(held - ref))
    return delay, offset, held - ref - offset


def error_lsb(t_s, held, amp, freq, phase, dmin=0.0, dmax=5e-9):
    """Worst held-sample error in LSB after the delay and offset fit, with the fit."""
    delay, offset, r = fit_delay(t_s, held, amp, freq, phase, dmin, dmax)
    return float(np.max(np.abs(r))) / LSB_V, delay, offset
