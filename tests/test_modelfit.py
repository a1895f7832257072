"""Short tests of the model fits (meas/modelfit.py): synthetic records with known parameters
(from the model's own equations, model_waveform), tight enough to catch a factor of 2, a
swapped sign or a swapped edge; a missing or garbled input must fail."""
import math

import numpy as np
import pytest

from meas import modelfit as mf
from meas.wave import MeasError

T_RISE = 51.1e-9        # ph2's rise in the settle bench (meas/settle_post.py)
DT = 0.02e-9


def params(**kw):
    p = dict(VOS=0.0, E_LIN=0.0, H2=0.0, H3=0.0, T_K=0.5e-9, KAPPA=0.3, SR=1e8, V_L=0.35,
             TAU1=3.5e-9, A_D=0.002, TAU_D=60e-9)
    p.update(kw)
    return p


def hold_record(p, vs, v_l, t_from=40e-9, t_to=200e-9, dt=DT):
    """Absolute times and the model's hold from ph2's rise at T_RISE (0 before it)."""
    t = np.arange(t_from, t_to, dt)
    return t, mf.model_waveform(t - T_RISE, p, vs, v_l)


def tail(t, e0, tau1, a_d=0.0, tau_d=1e-6):
    return e0 * ((1 - a_d) * np.exp(-t / tau1) + a_d * np.exp(-t / tau_d))


# ---- the model's own equations ----
def test_model_waveform_corner_points():
    p = params(T_K=1e-9, A_D=0.0)
    v_t, v_k, t_l, e_l = mf.model_times(p, 1.0, -1.0)
    assert (v_t, v_k) == (1.0, -0.3) and e_l == 0.35
    assert abs(t_l - (1e-9 + (1.3 - 0.35) / 1e8)) < 1e-18
    t = np.array([-1e-9, 0.0, 0.5e-9, 1e-9, 5e-9, t_l, t_l + 3.5e-9, 1e-6])
    v = mf.model_waveform(t, p, 1.0, -1.0)
    want = [0.0, 0.0, -0.15, -0.3, -0.3 + 1e8 * 4e-9, 1 - 0.35, 1 - 0.35 * math.exp(-1), 1.0]
    assert np.allclose(v, want, rtol=0, atol=1e-12)


def test_model_waveform_static_target_and_no_slew():
    # a target within V_L of the kick: no slew, the exponentials start at T_K from v_K
    p = params(VOS=1e-3, E_LIN=2e-3, H2=1e-3, H3=5e-4, A_D=0.0, KAPPA=0.0)
    vs = 0.2
    v_t = 1e-3 + vs * (1 - 2e-3) + 1e-3 * vs**2 - 5e-4 * vs**3
    v_t2, v_k, t_l, e_l = mf.model_times(p, vs, -1.0)
    assert abs(v_t2 - v_t) < 1e-15 and t_l == p["T_K"] and e_l == v_t
    v = mf.model_waveform(np.array([p["T_K"] + 3.5e-9]), p, vs, -1.0)
    assert abs(v[0] - v_t * (1 - math.exp(-1))) < 1e-12


@pytest.mark.parametrize("bad", ["missing", "nan", "sr0"])
def test_model_waveform_bad_parameters_fail(bad):
    p = params()
    if bad == "missing":
        del p["TAU_D"]
    elif bad == "nan":
        p["KAPPA"] = float("nan")
    else:
        p["SR"] = 0.0
    with pytest.raises(MeasError):
        mf.model_waveform(np.array([0.0, 1e-9]), p, 1.0, -1.0)


# ---- tail fit ----
@pytest.mark.parametrize("tau1", [3e-9, 6e-9])
def test_first_order_step_recovered(tau1):
    # a small step from 0 to 20 mV: fit_small_step from 1 ns after ph2's rise
    t = np.arange(40e-9, 150e-9, DT)
    v = np.where(t > T_RISE, 0.02 * (1 - np.exp(-(t - T_RISE) / tau1)), 0.0)
    f = mf.fit_small_step(t, v, 0.02, T_RISE)
    assert abs(f["TAU1"] / tau1 - 1) < 0.02
    assert f["A_D"] == 0.0 and f["TAU_D"] == mf.TAU_D_NONE and not f["DOUBLET"]
    assert abs(f["F_CL_HZ"] * 2 * math.pi * tau1 - 1) < 0.02
    # the same through fit_tail, with E0 and its sign
    x = np.arange(0, 100e-9, DT)
    g = mf.fit_tail(x, tail(x, -0.35, tau1), 0.0, x[-1])
    assert abs(g["TAU1"] / tau1 - 1) < 0.02 and abs(g["E0"] + 0.35) < 1e-3 and g["A_D"] == 0.0


@pytest.mark.parametrize("a_d", [0.002, -0.002])
@pytest.mark.parametrize("noise", [0.0, 1e-6])
def test_doublet_recovered(a_d, noise):
    x = np.arange(0, 100e-9, DT)
    e = tail(x, 0.35, 2e-9, a_d, 80e-9)
    if noise:
        e = e + np.random.default_rng(7).normal(0, noise, x.size)
    f = mf.fit_tail(x, e, 0.0, x[-1])
    assert f["DOUBLET"]
    assert abs(f["TAU1"] / 2e-9 - 1) < 0.02
    assert abs(f["A_D"] / a_d - 1) < 0.10
    assert abs(f["TAU_D"] / 80e-9 - 1) < 0.10


def test_tail_window_is_referred_to_its_start():
    # a window from 5 ns: E0 is the error there, not at 0
    x = np.arange(0, 100e-9, DT)
    f = mf.fit_tail(x, tail(x, 0.35, 3e-9), 5e-9, 90e-9)
    assert abs(f["E0"] / (0.35 * math.exp(-5 / 3)) - 1) < 1e-4


def test_ringing_tail_is_not_the_model():
    x = np.arange(0, 100e-9, DT)
    with pytest.raises(MeasError):
        mf.fit_tail(x, 0.35 * np.cos(2 * math.pi * x / 10e-9) * np.exp(-x / 10e-9), 0.0, x[-1])


@pytest.mark.parametrize("bad", ["before", "after", "reversed", "few", "flat", "nan"])
def test_tail_bad_window_or_data_fails(bad):
    x = np.arange(0, 100e-9, DT)
    e = tail(x, 0.35, 3e-9)
    t0, t1 = 0.0, x[-1]
    if bad == "before":
        t0 = -1e-9
    elif bad == "after":
        t1 = 120e-9
    elif bad == "reversed":
        t0, t1 = 50e-9, 10e-9
    elif bad == "few":
        t0, t1 = 10e-9, 10.1e-9
    elif bad == "flat":
        e = np.full_like(x, 2e-7)
    else:
        e = e.copy()
        e[100] = np.nan
    with pytest.raises(MeasError):
        mf.fit_tail(x, e, t0, t1)


# ---- large step ----
@pytest.mark.parametrize("v_final, v_load", [(1.0, -1.0), (-1.0, 1.0)])
def test_large_step_recovered_in_both_signs(v_final, v_load):
    p = params(T_K=0.8e-9)
    t, v = hold_record(p, v_final, v_load)
    f = mf.fit_step(t, v, v_final, v_load, T_RISE)
    assert abs(f["SR"] / 1e8 - 1) < 0.03
    assert abs(f["KAPPA"] / 0.3 - 1) < 0.05
    assert abs(f["T_K"] - 0.8e-9) < 0.2e-9
    assert abs(f["TAU1"] / 3.5e-9 - 1) < 0.05
    assert abs(f["A_D"] / 0.002 - 1) < 0.10 and abs(f["TAU_D"] / 60e-9 - 1) < 0.10
    # V_L from slope continuity: SR / ((1 - A_D)/TAU1 + A_D/TAU_D), about SR*TAU1
    assert abs(f["V_L"] - 1e8 / (0.998 / 3.5e-9 + 0.002 / 60e-9)) < 1e-3
    assert abs(f["T_L_MODEL"] - f["T_L"]) < 0.05e-9
    # the mirrored step gives the same numbers
    g = mf.fit_step(t, -v, -v_final, -v_load, T_RISE)
    for k in ("SR", "KAPPA", "T_K", "V_L", "TAU1", "A_D", "TAU_D"):
        assert abs(g[k] - f[k]) <= 1e-6 * abs(f[k]), k


def test_large_step_v_l_is_sr_times_tau1_without_doublet():
    p = params(A_D=0.0, V_L=1e8 * 3.5e-9)
    t, v = hold_record(p, 1.0, -1.0)
    f = mf.fit_step(t, v, 1.0, -1.0, T_RISE)
    assert not f["DOUBLET"] and f["A_D"] == 0.0
    assert abs(f["V_L"] - f["SR"] * f["TAU1"]) < 1e-6
    assert abs(f["V_L"] - 0.35) < 1e-4
    assert abs(f["T_L"] - mf.model_times(p, 1.0, -1.0)[2]) < 0.01e-9


def test_large_step_kick_timing_follows_the_edge():
    # the same waveform read with ph2's rise 0.4 ns later: T_K is 0.4 ns shorter
    p = params(T_K=1.0e-9)
    t, v = hold_record(p, 1.0, -1.0)
    a = mf.fit_step(t, v, 1.0, -1.0, T_RISE)
    b = mf.fit_step(t, v, 1.0, -1.0, T_RISE + 0.4e-9)
    assert abs(a["T_K"] - 1.0e-9) < 0.05e-9 and abs(b["T_K"] - 0.6e-9) < 0.05e-9


def test_large_step_params_give_back_the_settling_error():
    # the fitted parameters in the model reproduce the record's figure at 40 ns
    p = params()
    t, v = hold_record(p, 1.0, -1.0)
    f = mf.fit_step(t, v, 1.0, -1.0, T_RISE)
    q = params(**{k: f[k] for k in ("T_K", "KAPPA", "SR", "V_L", "TAU1", "A_D", "TAU_D")})
    vm = mf.model_waveform(t - T_RISE, q, 1.0, -1.0)
    a = mf.settling_error_pct(t, v, T_RISE, 1.0)
    b = mf.settling_error_pct(t, vm, T_RISE, 1.0)
    assert a > 1e-3 and abs(a - b) < 1e-3 * a


def test_large_step_without_slewing_fails():
    # a plain exponential from 0 to 1 V: there is no constant-slope part
    t = np.arange(40e-9, 200e-9, DT)
    v = np.where(t > T_RISE, 1 - np.exp(-(t - T_RISE) / 3.5e-9), 0.0)
    with pytest.raises(MeasError, match="slewing"):
        mf.fit_step(t, v, 1.0, -1.0, T_RISE)


@pytest.mark.parametrize("bad", ["final", "nan", "short_record", "t_rise"])
def test_large_step_bad_record_fails(bad):
    t, v = hold_record(params(), 1.0, -1.0)
    v_final, t_rise = 1.0, T_RISE
    if bad == "final":
        v_final = 1.002           # the record ends 2 mV from it
    elif bad == "nan":
        v = v.copy()
        v[3000] = np.nan
    elif bad == "short_record":
        m = t < T_RISE + 12e-9    # ends in the slew
        t, v = t[m], v[m]
    else:
        t_rise = 300e-9
    with pytest.raises(MeasError):
        mf.fit_step(t, v, v_final, -1.0, t_rise)


# ---- static fit ----
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_static_cubic_recovered(sign):
    p = dict(VOS=sign * 2e-3, E_LIN=1e-3, H2=sign * 5e-4, H3=3e-4)
    vs = np.linspace(-1, 1, 9)
    f = mf.fit_static(vs, mf.static_target(p, vs))
    for k in ("VOS", "E_LIN", "H2", "H3"):
        assert abs(f[k] - p[k]) < 1e-9, k
    assert f["RESID_RMS_V"] < 1e-9


@pytest.mark.parametrize("bad", ["four_levels", "nan", "one_sign", "lengths", "not_cubic"])
def test_static_bad_input_fails(bad):
    vs = np.linspace(-1, 1, 9)
    vh = 0.999 * vs
    if bad == "four_levels":
        vs = np.repeat(np.array([-1.0, -0.3, 0.3, 1.0]), 3)
        vh = 0.999 * vs
    elif bad == "nan":
        vh[4] = np.nan
    elif bad == "one_sign":
        vs = np.linspace(0.1, 1, 9)
        vh = 0.999 * vs
    elif bad == "lengths":
        vh = vh[:-1]
    else:
        vh[6] += 0.2e-3           # 0.2 mV at one level: about 53 uV rms left by the cubic
    with pytest.raises(MeasError):
        mf.fit_static(vs, vh)


# ---- settling error figure ----
def test_settling_error_known_value_and_final_sign():
    t = np.linspace(0, 100e-9, 1001)
    v = np.where(t >= T_RISE + 30e-9, 1.0 - 2e-4, 0.0)
    assert abs(mf.settling_error_pct(t, v, T_RISE, 1.0) - 0.01) < 1e-9
    # the final of the other sign: |1 - 2e-4 + 1| / 2
    assert abs(mf.settling_error_pct(t, v, T_RISE, -1.0) - 99.99) < 1e-9
    # step_v scales it
    assert abs(mf.settling_error_pct(t, v, T_RISE, 1.0, step_v=1.0) - 0.02) < 1e-9


def test_settling_error_read_outside_the_record_fails():
    t = np.linspace(0, 80e-9, 801)
    v = np.ones_like(t)
    with pytest.raises(MeasError):
        mf.settling_error_pct(t, v, T_RISE, 1.0)        # 91.1 ns: after the record's end
    with pytest.raises(MeasError):
        mf.settling_error_pct(t, v, T_RISE, 1.0, t_read=-60e-9)


# ---- garbled input ----
def _garble(kind, t, v):
    if kind == "empty":
        return np.array([]), np.array([])
    if kind == "lengths":
        return t, v[:-1]
    return t[::-1].copy(), v[::-1].copy()      # decreasing time


@pytest.mark.parametrize("kind", ["empty", "lengths", "decreasing"])
@pytest.mark.parametrize("which", ["tail", "step", "small_step", "settling"])
def test_garbled_input_fails(kind, which):
    t, v = hold_record(params(), 1.0, -1.0)
    t, v = _garble(kind, t, v)
    with pytest.raises(MeasError):
        if which == "tail":
            mf.fit_tail(t, 1.0 - v, T_RISE + 12e-9, T_RISE + 80e-9)
        elif which == "step":
            mf.fit_step(t, v, 1.0, -1.0, T_RISE)
        elif which == "small_step":
            mf.fit_small_step(t, v, 1.0, T_RISE)
        else:
            mf.settling_error_pct(t, v, T_RISE, 1.0)


# ---- a step whose output passes v_final after the slew (fast corner, slowed boosters) ----
@pytest.mark.parametrize("v_final, v_load", [(1.0, -1.0), (-1.0, 1.0)])
def test_overshoot_is_timed_by_the_data(v_final, v_load):
    # the model's own overshoot: the slew ends 10 mV past v_T, then decays with 2.5 ns
    p = params(V_L=-0.01, A_D=0.0, TAU1=2.5e-9)
    t, v = hold_record(p, v_final, v_load)
    f = mf.fit_step(t, v, v_final, v_load, T_RISE)
    assert f["RINGING"]
    assert abs(f["V_L"] / -0.01 - 1) < 0.05
    assert abs(f["TAU1"] / 2.5e-9 - 1) < 0.05
    assert abs(f["SR"] / 1e8 - 1) < 0.03 and abs(f["SR_PHYS"] / 1e8 - 1) < 0.03
    assert abs(f["T_L"] - mf.model_times(p, v_final, v_load)[2]) < 0.05e-9


def test_ringing_end_of_slew_gives_a_model_that_meets_the_data_at_40_ns():
    # slew, then a damped ring (5 ns period, 1.5 ns decay, 50 mV) on top of a 3 ns tail that
    # starts 20 mV short of v_final: the output passes v_final twice
    p = params(A_D=0.0, V_L=0.02, TAU1=3.0e-9)
    t, v = hold_record(p, 1.0, -1.0, t_to=250e-9)
    t_l = mf.model_times(p, 1.0, -1.0)[2] + T_RISE
    ring = np.where(t > t_l, 0.05 * np.sin(2 * np.pi * (t - t_l) / 5e-9) * np.exp(-(t - t_l) / 1.5e-9), 0.0)
    v = v + ring
    f = mf.fit_step(t, v, 1.0, -1.0, T_RISE)
    assert f["RINGING"]
    q = params(**{k: f[k] for k in ("T_K", "KAPPA", "SR", "V_L", "TAU1", "A_D", "TAU_D")})
    vm = mf.model_waveform(t - T_RISE, q, 1.0, -1.0)
    a = mf.settling_error_pct(t, v, T_RISE, 1.0)
    b = mf.settling_error_pct(t, vm, T_RISE, 1.0)
    assert a > 1e-5 and abs(a - b) < 0.1 * a
