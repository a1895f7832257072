"""Fits of the real-number model's parameters (model/spolt.sv) to transistor waveforms.

The model's hold phase (differential volts; t from ph2's rise; SI units: s, V, V/s):
- static target:  v_T = VOS + vs*(1 - E_LIN) + H2*vs**2 - H3*vs**3   (vs: sampled input)
- kick:   0 <= t < T_K: v moves linearly from 0 to v_K = KAPPA*v_l (v_l: the load's level
          when the hold starts)
- slew:   from v_K at T_K, if |v_T - v_K| > V_L: a ramp at SR towards v_T until
          |v_T - v| = V_L (time t_L); else t_L = T_K. V_L < 0: the ramp ends |V_L| past
          v_T (an overshoot, which then decays)
- linear: v(t) = v_T - e_L*((1 - A_D)*exp(-(t - t_L)/TAU1) + A_D*exp(-(t - t_L)/TAU_D)),
          e_L = v_T - v(t_L)
Before the hold (t < 0) the model's output is 0: ph1's S4 shorts outp to outn.

`model_waveform` is these equations in Python (the tests make their synthetic records with
it); the fits are `fit_static` (the cubic), `fit_tail` (the linear settling), `fit_step`
(a large step: kick, slew, then the tail), `fit_small_step` (a step that does not slew),
and `settling_error_pct` is the figure the bench compares between the model and the
transistors. numpy only. Every fit fails loudly (MeasError) on a missing, short, garbled
or non-finite input, and on a record that its model cannot describe; nothing is read as
a zero.
"""
import math

import numpy as np

from . import settle
from .wave import MeasError, sample_at

PARAM_NAMES = ("VOS", "E_LIN", "H2", "H3", "T_K", "KAPPA", "SR", "V_L", "TAU1", "A_D", "TAU_D")

# fit_static: the cubic must describe the transfer within this rms residual (V)
STATIC_MAX_RESID_V = 20e-6
STATIC_MIN_LEVELS = 5

# fit_tail
TAIL_FLOOR_V = 1e-6        # relative weights stop growing below this error (ngspice's noise is
                           # about 0.1 uV at the settle bench's vntol 1e-7)
TAIL_MIN_POINTS = 10
TAIL_MAX_RESID_REL = 0.5   # rms of the residual over the local error size: above it the tail
                           # is not two decaying exponentials (e.g. a ringing loop)
TAU_D_NONE = 1e-6          # TAU_D reported when the data show no second time constant (A_D = 0)
TAU_D_MIN_RATIO = 3.0      # TAU_D > 3*TAU1: the doublet is the slow term
DOUBLET_MIN_RESID = 1e-3   # a one-pole fit this good (relative rms) needs no second term
DOUBLET_GAIN = 0.5         # the second term is kept only if it halves the relative residual

# fit_step
KICK_WINDOW = 3e-9         # the kick's extreme is looked for in the first 3 ns of the hold
FINAL_TOL_V = 1e-3         # the record's last point must be within 1 mV of v_final
SR_BAND = (0.2, 0.5)       # SR: the mean slope between 20% and 50% of the way kick -> final
                           # (at slow the slew ends near 60% of a 1.6 V step: 70% was in the tail)
TAIL_SLOPE_FRAC = 0.3      # the tail fit starts where the slope stays below 30% of SR
SLOPE_SPAN = 0.05e-9       # slopes are read over 50 ps (resampled), not point to point
TAIL_WINDOW = 80e-9        # the tail fit ends 80 ns after ph2's rise (or at the record's end)
SMALL_STEP_OFFSET = 1e-9   # fit_small_step starts its tail fit 1 ns after ph2's rise
RING_SIGNIFICANT = 3.0     # fit_step: the output passes v_final after its slew when the error
                           # goes beyond it by more than 3 floors
TAIL_MIN_PEAK = 10.0       # the decaying lobe that the tail fit starts from peaks above 10 floors
RING_SHARE = 0.002         # fit_step times the model by the data (_ringing_tail) when the output
                           # passes v_final after the slew by more than 0.2% of the step (or
                           # when the exponential tail, taken back, cannot meet the slew)


# ---------------------------------------------------------------- input checks
def _vector(x, name):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise MeasError(f"{name}: not a 1-d array")
    if a.size == 0:
        raise MeasError(f"{name}: empty")
    if not np.all(np.isfinite(a)):
        raise MeasError(f"{name}: non-finite value")
    return a


def _scalar(x, name):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasError(f"{name}: not a number: {x!r}")
    if not math.isfinite(v):
        raise MeasError(f"{name}: non-finite value")
    return v


def _record(t, v, min_points=2):
    """Checked (t, v): 1-d, same length, finite, time never decreasing. A time repeated
    (ngspice may write a breakpoint twice) keeps its last value."""
    t = _vector(t, "time")
    v = _vector(v, "waveform")
    if t.size != v.size:
        raise MeasError(f"time has {t.size} points, the waveform {v.size}")
    d = np.diff(t)
    if np.any(d < 0):
        raise MeasError("time is not monotonic")
    if np.any(d == 0):
        keep = np.append(d > 0, True)
        t, v = t[keep], v[keep]
    if t.size < min_points:
        raise MeasError(f"{t.size} distinct time points, at least {min_points} needed")
    return t, v


def _params(p):
    try:
        q = {k: _scalar(p[k], k) for k in PARAM_NAMES}
    except KeyError as e:
        raise MeasError(f"model parameter {e.args[0]} missing")
    except TypeError:
        raise MeasError("model parameters: not a mapping")
    for k in ("SR", "TAU1", "TAU_D"):
        if q[k] <= 0:
            raise MeasError(f"{k} = {q[k]:g}: must be positive")
    for k in ("T_K",):
        if q[k] < 0:
            raise MeasError(f"{k} = {q[k]:g}: must not be negative")
    return q


# ---------------------------------------------------------------- the model
def static_target(params, vs):
    """v_T = VOS + vs*(1 - E_LIN) + H2*vs**2 - H3*vs**3 (vs a number or an array)."""
    vs = np.asarray(vs, dtype=float)
    return params["VOS"] + vs * (1 - params["E_LIN"]) + params["H2"] * vs**2 - params["H3"] * vs**3


def model_times(params, vs, v_l):
    """The model's corner points for one hold: (v_T, v_K, t_L, e_L), t_L from ph2's rise."""
    q = _params(params)
    vs, v_l = _scalar(vs, "vs"), _scalar(v_l, "v_l")
    v_t = float(static_target(q, vs))
    v_k = q["KAPPA"] * v_l
    d = v_t - v_k
    if abs(d) > q["V_L"]:
        t_l = q["T_K"] + (abs(d) - q["V_L"]) / q["SR"]
        e_l = math.copysign(1.0, d) * q["V_L"]    # V_L < 0: the slew ends past v_T
    else:
        t_l = q["T_K"]
        e_l = d
    return v_t, v_k, t_l, e_l


def model_waveform(t, params, vs, v_l):
    """The model's hold waveform v(t) (differential V) at times t from ph2's rise (s).

    params: a mapping with VOS E_LIN H2 H3 T_K KAPPA SR V_L TAU1 A_D TAU_D (SI units; extra
    keys are ignored); vs: the sampled input; v_l: the load's level when the hold starts.
    The equations are those of the module's docstring, piece by piece: 0 before the hold,
    the kick's ramp to v_K over T_K (a step at t = 0 when T_K = 0), the slew at SR, then the
    two exponentials from t_L. The real-number model (model/spolt.sv) is to use the same
    equations; the two are not compared by this module's tests. A missing or non-finite
    parameter, SR, TAU1 or TAU_D not positive, or T_K or V_L negative raise MeasError.
    """
    q = _params(params)
    t = _vector(np.atleast_1d(t), "time")
    v_t, v_k, t_l, e_l = model_times(q, vs, v_l)
    t_k, sr = q["T_K"], q["SR"]
    v = np.zeros_like(t)
    kick = (t >= 0) & (t < t_k)
    if t_k > 0:
        v[kick] = v_k * t[kick] / t_k
    slew = (t >= t_k) & (t < t_l)
    v[slew] = v_k + math.copysign(sr, v_t - v_k) * (t[slew] - t_k)
    lin = t >= t_l
    x = t[lin] - t_l
    v[lin] = v_t - e_l * ((1 - q["A_D"]) * np.exp(-x / q["TAU1"]) + q["A_D"] * np.exp(-x / q["TAU_D"]))
    return v


# ---------------------------------------------------------------- static fit
def fit_static(vs, vheld, max_resid_v=STATIC_MAX_RESID_V):
    """Least squares of the model's static cubic to held levels.

    Method: linear least squares of vheld = c0 + c1*vs + c2*vs**2 + c3*vs**3 over all points
    (equal weights); VOS = c0, E_LIN = 1 - c1, H2 = c2, H3 = -c3. RESID_RMS_V is the rms of
    the residual over all points (divided by the point count, not the degrees of freedom).
    Limits: at least 5 distinct levels with both signs of vs present (4 would fit any
    data exactly); a repeated level is allowed and averages. The cubic must describe the
    transfer: a residual above max_resid_v (20 uV rms by default, 1/12 of a 12-bit LSB of
    2 Vppd) raises MeasError, as do mismatched lengths and non-finite values.
    Returns {VOS, E_LIN, H2, H3, RESID_RMS_V}.
    """
    vs = _vector(vs, "vs")
    vh = _vector(vheld, "vheld")
    if vs.size != vh.size:
        raise MeasError(f"vs has {vs.size} points, vheld {vh.size}")
    n_lev = np.unique(vs).size
    if n_lev < STATIC_MIN_LEVELS:
        raise MeasError(f"{n_lev} distinct levels, at least {STATIC_MIN_LEVELS} needed")
    if not (vs.min() < 0 < vs.max()):
        raise MeasError("the levels do not have both signs")
    a = np.column_stack([np.ones_like(vs), vs, vs**2, vs**3])
    c = np.linalg.lstsq(a, vh, rcond=None)[0]
    resid = float(np.sqrt(np.mean((vh - a @ c) ** 2)))
    if resid > max_resid_v:
        raise MeasError(f"the cubic leaves {resid * 1e6:.2f} uV rms, above {max_resid_v * 1e6:.2f} uV")
    return {"VOS": float(c[0]), "E_LIN": float(1 - c[1]), "H2": float(c[2]), "H3": float(-c[3]),
            "RESID_RMS_V": resid}


# ---------------------------------------------------------------- tail fit
def _one_pole(x, yw, ww, taus):
    """Weighted least squares of y = a*exp(-x/tau) for each tau: (rss, a)."""
    p = np.exp(-x[None, :] / taus[:, None]) * ww
    g = np.einsum("ij,ij->i", p, p)
    a = (p @ yw) / g
    r = yw[None, :] - a[:, None] * p
    return np.einsum("ij,ij->i", r, r), a


def _two_pole_gram(x, yw, ww, taus1, taus2):
    """Coarse grid: rss of y = a1*exp(-x/tau1) + a2*exp(-x/tau2) for every pair, from the
    normal equations (precise enough to pick a grid point, not for the final residual)."""
    p1 = np.exp(-x[None, :] / taus1[:, None]) * ww
    p2 = np.exp(-x[None, :] / taus2[:, None]) * ww
    g11 = np.einsum("ij,ij->i", p1, p1)[:, None]
    g22 = np.einsum("ij,ij->i", p2, p2)[None, :]
    g12 = p1 @ p2.T
    b1 = (p1 @ yw)[:, None]
    b2 = (p2 @ yw)[None, :]
    det = g11 * g22 - g12**2
    with np.errstate(divide="ignore", invalid="ignore"):
        a1 = (b1 * g22 - b2 * g12) / det
        a2 = (g11 * b2 - g12 * b1) / det
        rss = yw @ yw - a1 * b1 - a2 * b2
    return np.where(det > 0, rss, np.inf)


def _two_pole(x, yw, ww, taus1, taus2):
    """Exact residual for paired (tau1[k], tau2[k]): (rss, a1, a2)."""
    p1 = np.exp(-x[None, :] / taus1[:, None]) * ww
    p2 = np.exp(-x[None, :] / taus2[:, None]) * ww
    g11 = np.einsum("ij,ij->i", p1, p1)
    g22 = np.einsum("ij,ij->i", p2, p2)
    g12 = np.einsum("ij,ij->i", p1, p2)
    b1, b2 = p1 @ yw, p2 @ yw
    det = g11 * g22 - g12**2
    with np.errstate(divide="ignore", invalid="ignore"):
        a1 = (b1 * g22 - b2 * g12) / det
        a2 = (g11 * b2 - g12 * b1) / det
    r = yw[None, :] - a1[:, None] * p1 - a2[:, None] * p2
    rss = np.einsum("ij,ij->i", r, r)
    return np.where(np.isfinite(rss) & (det > 0), rss, np.inf), a1, a2


def fit_tail(t, e, t_start, t_end, floor=TAIL_FLOOR_V, max_resid_rel=TAIL_MAX_RESID_REL):
    """Fit e(t) = E0*((1 - A_D)*exp(-(t - t_start)/TAU1) + A_D*exp(-(t - t_start)/TAU_D))
    over the points with t_start <= t <= t_end (e: the settling error against a known final
    value, V).

    Method: variable projection. For fixed time constants the two amplitudes are a linear
    least-squares problem; a 96-point grid in log(TAU1) (one sample spacing to twice the
    window) and in log(TAU_D) (up to ten times the window) with TAU_D > 3*TAU1, then a
    zoom refinement (9 x 9 points around the best, the span a quarter each time, 14 times:
    the last step is below 1e-8 relative in each time constant). The fit is relative: each point is weighted
    by 1/max(env, floor), env the largest |e| from that point to the window's end (an
    envelope that stays finite where e crosses zero), and by its share of time (trapezoid),
    so the small late error counts as much as the early large one and a dense stretch of
    samples does not count more. A one-pole fit comes first; the second time constant is
    kept only if the one-pole relative rms residual is above 1e-3 and the two-pole fit at
    least halves it. Otherwise A_D = 0, TAU_D = TAU_D_NONE (1 us) and DOUBLET is False.
    A_D may be negative (the doublet over- or undershoots).
    Limits: a time constant shorter than the sample spacing or a doublet slower than ten
    windows is not resolved (raises); a tail that is not two decaying exponentials (relative
    rms residual above max_resid_rel, e.g. a ringing loop) raises; errors below the floor
    (1 uV) weigh as the floor.
    Raises MeasError on fewer than 10 points in the window, non-finite values, a window
    outside the data, or an error that never rises above 10 times the floor.
    Returns {E0, TAU1, A_D, TAU_D, RESID_REL, DOUBLET}; RESID_REL is the time-weighted rms
    of residual/max(env, floor).
    """
    t, e = _record(t, e)
    t_start, t_end = _scalar(t_start, "t_start"), _scalar(t_end, "t_end")
    floor = _scalar(floor, "floor")
    if floor <= 0:
        raise MeasError("floor must be positive")
    if t_end <= t_start:
        raise MeasError("the fit window ends before it starts")
    if t_start < t[0] or t_end > t[-1]:
        raise MeasError(f"fit window {t_start:.4g}..{t_end:.4g} s outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    m = (t >= t_start) & (t <= t_end)
    if m.sum() < TAIL_MIN_POINTS:
        raise MeasError(f"{int(m.sum())} points in the fit window, at least {TAIL_MIN_POINTS} needed")
    x, y = t[m] - t_start, e[m]
    env = np.maximum.accumulate(np.abs(y)[::-1])[::-1]
    if env[0] < 10 * floor:
        raise MeasError(f"the settling error stays below {10 * floor:.3g} V: nothing to fit")
    mid = (x[1:] + x[:-1]) / 2
    share = np.diff(np.concatenate([[x[0]], mid, [x[-1]]]))
    share = share / share.mean()
    ww = np.sqrt(share) / np.maximum(env, floor)
    yw = y * ww
    span = x[-1]
    lo, hi1, hi2 = max(np.median(np.diff(x)), span * 1e-6), 2 * span, 10 * span
    if hi1 <= lo * 2:
        raise MeasError("the fit window spans too few samples")
    lg_lo, lg_hi1, lg_hi2 = math.log(lo), math.log(hi1), math.log(hi2)
    lg_ratio = math.log(TAU_D_MIN_RATIO)

    def at_bound(lg, bound):
        return abs(lg - bound) < 1e-3

    # one pole
    g = np.linspace(lg_lo, lg_hi1, 96)
    rss, _ = _one_pole(x, yw, ww, np.exp(g))
    l1 = g[int(np.argmin(rss))]
    h = g[1] - g[0]
    for _ in range(14):
        c = np.clip(l1 + h * np.linspace(-1, 1, 9), lg_lo, lg_hi1)
        rss, _ = _one_pole(x, yw, ww, np.exp(c))
        l1 = c[int(np.argmin(rss))]
        h /= 4
    rss1, a1 = _one_pole(x, yw, ww, np.array([math.exp(l1)]))
    res1 = math.sqrt(rss1[0] / x.size)
    fit = {"E0": float(a1[0]), "TAU1": math.exp(l1), "A_D": 0.0, "TAU_D": TAU_D_NONE,
           "RESID_REL": res1, "DOUBLET": False}
    bad1 = at_bound(l1, lg_lo) or at_bound(l1, lg_hi1)

    if res1 > DOUBLET_MIN_RESID or bad1:
        g2 = np.linspace(lg_lo + lg_ratio, lg_hi2, 96)
        rss = _two_pole_gram(x, yw, ww, np.exp(g), np.exp(g2))
        rss[g[:, None] + lg_ratio >= g2[None, :]] = np.inf
        i, j = np.unravel_index(int(np.argmin(rss)), rss.shape)
        if np.isfinite(rss[i, j]):
            l1d, l2d = g[i], g2[j]
            h1, h2 = g[1] - g[0], g2[1] - g2[0]
            for _ in range(14):
                c1 = np.clip(l1d + h1 * np.linspace(-1, 1, 9), lg_lo, lg_hi1)
                c2 = np.clip(l2d + h2 * np.linspace(-1, 1, 9), lg_lo + lg_ratio, lg_hi2)
                c1, c2 = (a.ravel() for a in np.meshgrid(c1, c2, indexing="ij"))
                ok = c2 > c1 + lg_ratio
                if not ok.any():
                    break
                c1, c2 = c1[ok], c2[ok]
                rss, _, _ = _two_pole(x, yw, ww, np.exp(c1), np.exp(c2))
                k = int(np.argmin(rss))
                l1d, l2d = c1[k], c2[k]
                h1 /= 4
                h2 /= 4
            rss2, b1, b2 = _two_pole(x, yw, ww, np.array([math.exp(l1d)]), np.array([math.exp(l2d)]))
            res2 = math.sqrt(rss2[0] / x.size) if np.isfinite(rss2[0]) else math.inf
            if res2 <= DOUBLET_GAIN * res1 or (bad1 and math.isfinite(res2)):
                if at_bound(l1d, lg_lo) or at_bound(l1d, lg_hi1):
                    raise MeasError("TAU1 at the edge of the fit's range: the tail is not resolved")
                if at_bound(l2d, lg_hi2):
                    raise MeasError("the error does not decay within ten fit windows: is the final value right?")
                e0 = float(b1[0] + b2[0])
                if e0 == 0:
                    raise MeasError("the fitted error at the window's start is zero")
                fit = {"E0": e0, "TAU1": math.exp(l1d), "A_D": float(b2[0]) / e0,
                       "TAU_D": math.exp(l2d), "RESID_REL": res2, "DOUBLET": True}
                bad1 = False
    if bad1:
        raise MeasError("TAU1 at the edge of the fit's range: the tail is not resolved")
    if fit["RESID_REL"] > max_resid_rel:
        raise MeasError(f"the tail is not two decaying exponentials: relative rms residual "
                        f"{fit['RESID_REL']:.3g} above {max_resid_rel:g}")
    return fit


# ---------------------------------------------------------------- step fits
def _crossing(t, u, level, i0):
    """First time at or after index i0 where u reaches level (rising), interpolated."""
    j = np.nonzero(u[i0:] >= level)[0]
    if j.size == 0:
        return None, None
    j = i0 + int(j[0])
    if j == i0:
        return float(t[j]), j
    f = (level - u[j - 1]) / (u[j] - u[j - 1])
    return float(t[j - 1] + f * (t[j] - t[j - 1])), j


def _check_final(v, v_final):
    if abs(v[-1] - v_final) > FINAL_TOL_V:
        raise MeasError(f"the record ends {1e3 * abs(v[-1] - v_final):.3f} mV from v_final "
                        f"{v_final:.6f} V (at most {1e3 * FINAL_TOL_V:g} mV)")


def fit_step(t, v, v_final, v_load, t_rise, floor=TAIL_FLOOR_V, max_resid_rel=TAIL_MAX_RESID_REL,
             timed_by_data=False):
    """The model's dynamic parameters from the large step of one hold.

    t: absolute times (s); v: the differential output (V); v_final: its final value (from a
    long hold); v_load: the load's level when the hold starts; t_rise: ph2's rise (s).
    Method, in order:
    - T_K, KAPPA: the point in [t_rise, t_rise + 3 ns] where v is furthest from v_final
      (the kick's extreme; the start when there is no kick away from the final value);
      T_K = its time - t_rise, KAPPA = v there / v_load (0 when v_load is 0).
    - SR: the mean slope between the first crossings of 20% and 50% of the way from the
      kick's extreme to v_final: 0.3*|v_final - v_K| / (t_50 - t_20).
    - the tail: fit_tail of e = v_final - v from the time after which the slope (read over
      50 ps) stays below 30% of SR, to t_rise + 80 ns or the record's end.
    - V_L, t_L: the tail fit extrapolated back to the point where its slope equals SR
      (slope continuity at the end of the slew); V_L = |e| there. With A_D = 0 this is
      V_L = SR*TAU1, in general V_L = SR / ((1 - A_D)/TAU1 + A_D/TAU_D). A_D is referred
      to t_L, as the model's e_L is.
    - F_CL_HZ = 1/(2*pi*TAU1).
    Also returned: T_L (the data's t_L, from t_rise), T_L_MODEL (the t_L the model computes
    from T_K, KAPPA, SR and V_L: T_K + (|v_final - v_K| - V_L)/SR; the two differ when the
    transistors' slew is not a straight line, which moves the model's tail by that much),
    DOUBLET and RESID_REL of the tail fit.
    Raises MeasError when the record has NaNs, is not monotonic in time, does not reach
    within 1 mV of v_final at its end, has no slewing part (the 50% point is not reached
    before the linear settling starts: V_L >= 50% of the step from the kick, or the tail's
    slope never reaches SR after the kick), or the tail approaches v_final from beyond it.
    Where the output passes v_final after the slew by more than RING_SHARE of the step, or
    the tail taken back cannot meet the slew, or timed_by_data is true, the tail and the
    model's timing come from the data instead (_ringing_tail); RINGING then is true and SR
    is the mean rate that times the model's tail, SR_PHYS the slew's own slope.
    Returns {T_K, KAPPA, SR, SR_PHYS, V_L, TAU1, A_D, TAU_D, F_CL_HZ, T_L, T_L_MODEL,
    DOUBLET, RESID_REL, RINGING}.
    """
    t, v = _record(t, v, min_points=TAIL_MIN_POINTS)
    v_final, v_load, t_rise = (_scalar(a, n) for a, n in ((v_final, "v_final"), (v_load, "v_load"), (t_rise, "t_rise")))
    if not (t[0] <= t_rise < t[-1]):
        raise MeasError(f"t_rise {t_rise:.4g} s outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    _check_final(v, v_final)

    # kick: the extreme within the first 3 ns of the hold
    m = (t > t_rise) & (t <= t_rise + KICK_WINDOW)
    tk = np.concatenate([[t_rise], t[m]])
    vk = np.concatenate([sample_at(t, v, [t_rise]), v[m]])
    i = int(np.argmax(np.abs(vk - v_final)))
    t_k, v_k = float(tk[i]), float(vk[i])
    kappa = v_k / v_load if v_load != 0 else 0.0
    dv = v_final - v_k
    if abs(dv) <= 10 * FINAL_TOL_V:
        raise MeasError(f"no step: the kick's extreme is {1e3 * abs(dv):.3f} mV from v_final")
    s = math.copysign(1.0, dv)

    # slew rate over 20%..50% of the way
    u = s * (v - v_k) / abs(dv)
    i0 = int(np.searchsorted(t, t_k))
    t_lo, j_lo = _crossing(t, u, SR_BAND[0], i0)
    if t_lo is None:
        raise MeasError(f"no slewing part: the output never gets {SR_BAND[0]:.0%} of the way to v_final")
    t_hi, j_hi = _crossing(t, u, SR_BAND[1], j_lo)
    if t_hi is None or t_hi <= t_lo:
        raise MeasError(f"no slewing part: the output never gets {SR_BAND[1]:.0%} of the way to v_final")
    sr = (SR_BAND[1] - SR_BAND[0]) * abs(dv) / (t_hi - t_lo)

    # the tail from where the slope stays below a fraction of SR
    t_end = min(t_rise + TAIL_WINDOW, float(t[-1]))
    if t_end - t_hi < 20 * SLOPE_SPAN:
        raise MeasError(f"the record ends too soon after the {SR_BAND[1]:.0%} point for a tail fit")
    tg = np.arange(t_hi, t_end, SLOPE_SPAN)
    slope = np.abs(np.diff(np.interp(tg, t, v))) / SLOPE_SPAN
    steep = np.nonzero(slope >= TAIL_SLOPE_FRAC * sr)[0]
    if steep.size and steep[-1] >= slope.size - 10:
        raise MeasError("the output still moves at 30% of SR at the end of the tail window")
    t_s = float(tg[steep[-1] + 1]) if steep.size else float(tg[0])
    common = {"T_K": t_k - t_rise, "KAPPA": kappa, "SR_PHYS": sr}
    e_all = v_final - v
    mw = (t >= t_s) & (t <= t_end)
    if timed_by_data or np.any(s * e_all[mw] < -RING_SHARE * abs(dv)):
        # the output passes v_final after its slew by more than 0.2% of the step (a ringing
        # end of slew, or an overshoot); a smaller pass is left to the tail fit's residual
        return dict(common, **_ringing_tail(t, e_all, s, dv, t_k, t_s, t_end, t_rise, floor, max_resid_rel))
    tail = fit_tail(t, e_all, t_s, t_end, floor=floor, max_resid_rel=max_resid_rel)
    tau1, tau_d = tail["TAU1"], tail["TAU_D"]
    a1, a2 = tail["E0"] * (1 - tail["A_D"]), tail["E0"] * tail["A_D"]

    def tail_slope(xb):   # |de/dt| of the fitted tail xb before t_s
        return abs(a1 / tau1 * math.exp(xb / tau1) + a2 / tau_d * math.exp(xb / tau_d))

    xmax = t_s - t_k
    if tail_slope(0.0) >= sr:
        xb = 0.0
    elif tail_slope(xmax) < sr:
        # the fitted tail, taken back, never reaches SR: time the model's slew by the data
        return dict(common, **_ringing_tail(t, e_all, s, dv, t_k, t_s, t_end, t_rise, floor, max_resid_rel))
    else:
        lo_, hi_ = 0.0, xmax
        for _ in range(80):
            mid = (lo_ + hi_) / 2
            if tail_slope(mid) < sr:
                lo_ = mid
            else:
                hi_ = mid
        xb = (lo_ + hi_) / 2
    f1, f2 = a1 * math.exp(xb / tau1), a2 * math.exp(xb / tau_d)
    e_l = f1 + f2
    if e_l * dv <= 0:
        return dict(common, **_ringing_tail(t, e_all, s, dv, t_k, t_s, t_end, t_rise, floor, max_resid_rel))
    v_l_err = abs(e_l)
    if v_l_err >= (1 - SR_BAND[1]) * abs(dv):
        raise MeasError(f"no slewing part: the linear settling starts {1e3 * v_l_err:.1f} mV from v_final, "
                        f"before the {SR_BAND[1]:.0%} point")
    t_l = t_s - xb
    return dict(common, **{
        "SR": sr, "V_L": v_l_err, "TAU1": tau1,
        "A_D": f2 / e_l if tail["DOUBLET"] else 0.0, "TAU_D": tau_d,
        "F_CL_HZ": 1 / (2 * math.pi * tau1), "T_L": t_l - t_rise,
        "T_L_MODEL": (t_k - t_rise) + (abs(dv) - v_l_err) / sr,
        "DOUBLET": tail["DOUBLET"], "RESID_REL": tail["RESID_REL"], "RINGING": False})


def _ringing_tail(t, e, s, dv, t_k, t_s, t_end, t_rise, floor, max_resid_rel):
    """The tail of a step whose output passes v_final after its slew (it rings or
    overshoots), which the model's slew-then-exponentials cannot follow piece by piece.
    The model is timed by the data instead: the lobes of the error e = v_final - v after
    t_s are the stretches between its sign changes (counted where |e| is above
    RING_SIGNIFICANT floors); the last lobe whose peak is at least TAIL_MIN_PEAK floors is
    the one that decays to the end, and fit_tail runs from its peak to t_end (later, smaller
    lobes stay in its residual). t_L is that peak; V_L is the fitted error there, counted
    positive on the side the step comes from and negative past v_final (the model then
    slews past its target by |V_L|); SR is the mean rate that takes the model from the
    kick's extreme to that point at t_L, so that the model's tail starts where and when
    the transistors' does (SR_PHYS keeps the slope of the slew itself)."""
    m = (t >= t_s) & (t <= t_end)
    tw, ew = t[m], e[m]
    sig = np.abs(ew) > RING_SIGNIFICANT * floor
    sg = np.sign(ew)
    idx = np.nonzero(sig)[0]
    if idx.size == 0:
        raise MeasError("the error after the slew stays within a few floors: nothing to fit")
    # lobe boundaries: where the sign of the significant points changes
    starts = [idx[0]] + [b for a, b in zip(idx[:-1], idx[1:]) if sg[a] != sg[b]]
    peaks = []
    for i, a in enumerate(starts):
        b = starts[i + 1] if i + 1 < len(starts) else tw.size
        j = a + int(np.argmax(np.abs(ew[a:b])))
        peaks.append(j)
    big = [j for j in peaks if abs(ew[j]) >= TAIL_MIN_PEAK * floor]
    if not big:
        raise MeasError("no lobe of the error after the slew rises above the fit's floor")
    jp = big[-1]
    t_p = float(tw[jp])
    if t_end - t_p < 20 * SLOPE_SPAN:
        raise MeasError("the last lobe of the error peaks too close to the window's end")
    tail = fit_tail(t, e, t_p, t_end, floor=floor, max_resid_rel=max_resid_rel)
    v_l = s * tail["E0"]                 # signed: negative past v_final
    dist = abs(dv) - v_l
    if t_p <= t_k or dist <= 0:
        raise MeasError("the tail's start lies before the kick's extreme")
    sr_eff = dist / (t_p - t_k)
    return {"SR": sr_eff, "V_L": v_l, "TAU1": tail["TAU1"],
            "A_D": tail["A_D"] if tail["DOUBLET"] else 0.0, "TAU_D": tail["TAU_D"],
            "F_CL_HZ": 1 / (2 * math.pi * tail["TAU1"]), "T_L": t_p - t_rise,
            "T_L_MODEL": t_p - t_rise, "DOUBLET": tail["DOUBLET"],
            "RESID_REL": tail["RESID_REL"], "RINGING": True}


def fit_small_step(t, v, v_final, t_rise, offset=SMALL_STEP_OFFSET, floor=TAIL_FLOOR_V,
                   max_resid_rel=TAIL_MAX_RESID_REL):
    """TAU1, A_D, TAU_D of a small step (one that does not slew): fit_tail of
    e = v_final - v from t_rise + offset (1 ns by default: past the kick and ph2's edge)
    to the record's end; A_D is referred to that start, not to the model's t_L = T_K.
    The record's last point must be within 1 mV of v_final. Raises MeasError as fit_tail
    does, and on t_rise + offset outside the record.
    Returns {TAU1, A_D, TAU_D, F_CL_HZ, E0, DOUBLET, RESID_REL}.
    """
    t, v = _record(t, v, min_points=TAIL_MIN_POINTS)
    v_final, t_rise, offset = (_scalar(a, n) for a, n in ((v_final, "v_final"), (t_rise, "t_rise"), (offset, "offset")))
    _check_final(v, v_final)
    tail = fit_tail(t, v_final - v, t_rise + offset, float(t[-1]), floor=floor, max_resid_rel=max_resid_rel)
    return {"TAU1": tail["TAU1"], "A_D": tail["A_D"], "TAU_D": tail["TAU_D"],
            "F_CL_HZ": 1 / (2 * math.pi * tail["TAU1"]), "E0": tail["E0"],
            "DOUBLET": tail["DOUBLET"], "RESID_REL": tail["RESID_REL"]}


def settling_error_pct(t, v, t_rise, v_final, step_v=2.0, t_read=40e-9):
    """|v(t_rise + t_read) - v_final| / step_v * 100 (meas/settle.py, the settle bench's
    formula): the hold settling error in percent of the step (2 Vppd), v linearly
    interpolated. The figure the bench compares between the
    model and the transistors. Raises MeasError on a read time outside the record, a
    garbled record, or a step_v that is not positive."""
    t, v = _record(t, v)
    t_rise, v_final, step_v, t_read = (_scalar(a, n) for a, n in
                                       ((t_rise, "t_rise"), (v_final, "v_final"), (step_v, "step_v"), (t_read, "t_read")))
    if step_v <= 0:
        raise MeasError("step_v must be positive")
    v_r = sample_at(t, v, [t_rise + t_read])[0]
    return settle.step_error_pct(v_r, v_final, step_v)
