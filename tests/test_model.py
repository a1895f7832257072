"""Known-answer tests of the real-number model (model/spolt.sv) through its testbench and
runner (model/tb_spolt.sv, model/run_model.py), and of their failures on missing or garbled
input. Icarus Verilog must be on PATH: without it these tests fail, they are not skipped.

The parameter sets here are test values chosen for their known answers, not a corner."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from meas import spectrum  # noqa: E402
from model import run_model  # noqa: E402
from model.run_model import PARAM_NAMES, ModelError  # noqa: E402

K_B = 1.380649e-23
FS = 10e6
STEP_S = 50e-12     # tb_spolt.sv's time step and waveform step

# First order, no kick, no slew (V_L above any step), no doublet, no static error, no noise.
BASE = dict(R_SRC_OHM=1000.0, R_SW_OHM=100.0, CS_F=1e-12, TEMP_C=26.85, NOISE_EXCESS=1.0,
            NOISE_ON=0, VOS=0.0, E_LIN=0.0, H2=0.0, H3=0.0, T_K=0.0, KAPPA=0.0, SR=1e15,
            V_L=10.0, TAU1=5e-9, A_D=0.0, TAU_D=100e-9)


def params(**kw):
    p = dict(BASE)
    for k in kw:
        assert k in p, k
    p.update(kw)
    return p


@pytest.fixture(scope="module")
def wd(tmp_path_factory):
    d = str(tmp_path_factory.mktemp("model"))
    run_model.compile(d)
    return d


def at(wave, t):
    """The waveform's value at t (a point of its 50 ps grid)."""
    tt, v = wave
    i = int(np.argmin(np.abs(tt - t)))
    assert abs(tt[i] - t) < 1e-15, (tt[i], t)
    return v[i]


def test_param_names_are_the_models():
    # The runner's list holds each name once, the same as this file's test set; that the
    # model takes each and stops without it is test_each_missing_parameter_stops_the_run.
    assert len(set(PARAM_NAMES)) == len(PARAM_NAMES) == len(BASE)
    assert set(PARAM_NAMES) == set(BASE)


# ---- hold dynamics ----
@pytest.mark.parametrize("tau1", [5e-9, 10e-9])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_first_order_error_at_40ns(wd, tau1, sign):
    rec, wave = run_model.run(params(TAU1=tau1), [f"{sign} 0 400"], wd, seed=1, wave=True)
    err = (sign - at(wave[0], 40e-9)) / sign      # share of the 1 V step still to go
    assert err == pytest.approx(math.exp(-40e-9 / tau1), rel=0.01)
    assert at(wave[0], 0.0) == 0.0
    assert rec.vout[0] == pytest.approx(sign, abs=1e-12)   # settled by 400 ns
    assert rec.t_s[0] == pytest.approx(51e-9 + 400e-9, abs=1e-15)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_slew_then_linear(wd, sign):
    # 1 V step, SR 1e8 V/s, V_L 0.1 V, T_K 1 ns: slewing ends at T_K + 0.9 V / SR = 10 ns.
    p = params(SR=1e8, V_L=0.1, T_K=1e-9, TAU1=2e-9)
    _, wave = run_model.run(p, [f"{sign} 0 200"], wd, seed=1, wave=True)
    t, v = wave[0]
    e = (sign - v) / sign
    assert e[np.argmin(np.abs(t - 5e-9))] == pytest.approx(1 - 1e8 * 4e-9, abs=1e-9)
    # the error falls through 0.1 V at t_L = 10 ns, within one time step
    i = int(np.argmax(e <= 0.1 + 1e-12))
    assert abs(t[i] - 10e-9) <= STEP_S
    assert at((t, e), 10e-9) == pytest.approx(0.1, abs=1e-9)
    for dt in (2e-9, 6e-9):
        assert at((t, e), 10e-9 + dt) == pytest.approx(0.1 * math.exp(-dt / 2e-9), rel=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_slew_past_the_target(wd, sign):
    # V_L = -20 mV: the slew ends 20 mV past the 1 V target at T_K + 1.02 V / SR = 11.2 ns,
    # and the overshoot then decays with TAU1 (the transistors' end of slew at fast)
    p = params(SR=1e8, V_L=-0.02, T_K=1e-9, TAU1=2e-9)
    _, wave = run_model.run(p, [f"{sign} 0 200"], wd, seed=1, wave=True)
    t, v = wave[0]
    e = (sign - v) / sign
    assert at((t, e), 11.2e-9) == pytest.approx(-0.02, abs=1e-9)
    assert e.min() == pytest.approx(-0.02, abs=1e-6)
    assert at((t, e), 15.2e-9) == pytest.approx(-0.02 * math.exp(-2), rel=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_kick(wd, sign):
    # KAPPA 0.3, load at -sign V: the output moves linearly to -0.3*sign V over T_K = 2 ns,
    # then slews towards the sampled +sign V.
    p = params(KAPPA=0.3, T_K=2e-9, SR=1e8, V_L=0.1, TAU1=2e-9)
    _, wave = run_model.run(p, [f"{sign} {-sign} 200"], wd, seed=1, wave=True)
    assert at(wave[0], 1e-9) == pytest.approx(-0.15 * sign, abs=1e-9)
    assert at(wave[0], 2e-9) == pytest.approx(-0.3 * sign, abs=1e-9)
    assert at(wave[0], 3e-9) == pytest.approx(-0.2 * sign, abs=1e-9)


@pytest.mark.parametrize("a_d", [0.01, -0.01])
def test_doublet_error_at_40ns(wd, a_d):
    p = params(A_D=a_d, TAU_D=100e-9, TAU1=1e-9)
    _, wave = run_model.run(p, ["1 0 400"], wd, seed=1, wave=True)
    err = 1.0 - at(wave[0], 40e-9)
    assert err == pytest.approx(a_d * math.exp(-0.4), rel=0.01)


def test_sampling_time_constant(wd):
    # ph1 is 47 ns: from vs = 0, a 1 V input is sampled as 1 - exp(-47 ns / TAU_S).
    for r_sw, tau_s in ((9000.0, 10e-9), (19000.0, 20e-9)):
        p = params(R_SRC_OHM=1000.0, R_SW_OHM=r_sw, CS_F=1e-12, TAU1=1e-9)
        rec, _ = run_model.run(p, ["1 0 47", "-1 0 47"], wd, seed=1)
        a = 1 - math.exp(-47e-9 / tau_s)
        assert rec.vout[0] == pytest.approx(a, abs=1e-9)
        # from vs = a, the second period tracks towards -1
        assert rec.vout[1] == pytest.approx(-1 + (a + 1) * math.exp(-47e-9 / tau_s), abs=1e-9)


# ---- static transfer ----
def static(vs, p):
    return p["VOS"] + vs * (1 - p["E_LIN"]) + p["H2"] * vs**2 - p["H3"] * vs**3


@pytest.mark.parametrize("vos,h2", [(2e-3, 5e-3), (-2e-3, -5e-3)])
@pytest.mark.parametrize("levels", [[1.0, -1.0, 0.5, -0.5], [-0.5, 0.5, -1.0, 1.0]])
def test_static_transfer(wd, vos, h2, levels):
    p = params(VOS=vos, E_LIN=1e-3, H2=h2, H3=2e-2, TAU1=1e-9)
    rec, _ = run_model.run(p, [f"{v} 0 47" for v in levels], wd, seed=1)
    for v, got in zip(levels, rec.vout):
        assert got == pytest.approx(static(v, p), abs=1e-12)
    # the terms are not all alike: +1 and -1 differ by the odd terms, sum to the even ones
    i, j = levels.index(1.0), levels.index(-1.0)
    assert rec.vout[i] + rec.vout[j] == pytest.approx(2 * (vos + h2), abs=1e-12)
    assert rec.vout[i] - rec.vout[j] == pytest.approx(2 * (1 - 1e-3 - 2e-2), abs=1e-12)


# ---- noise ----
def test_ktc_noise(wd):
    p = params(NOISE_ON=1, CS_F=1e-12, TEMP_C=26.85, TAU1=1e-9)
    rec, _ = run_model.run(p, ["0 0 47"] * 1024, wd, seed=11)
    ktc = math.sqrt(2 * K_B * 300.0 / 1e-12)          # 91 uV
    assert np.std(rec.vout) == pytest.approx(ktc, rel=0.10)
    assert abs(np.mean(rec.vout)) < 4 * ktc / math.sqrt(1024)
    # the same seed gives the same record; another seed another
    same, _ = run_model.run(p, ["0 0 47"] * 64, wd, seed=11)
    assert np.array_equal(same.vout, rec.vout[:64])
    other, _ = run_model.run(p, ["0 0 47"] * 64, wd, seed=12)
    assert not np.any(other.vout == rec.vout[:64])
    # NOISE_EXCESS scales the same draws; NOISE_ON 0 adds nothing
    twice, _ = run_model.run(params(NOISE_ON=1, NOISE_EXCESS=2.0, TAU1=1e-9),
                             ["0 0 47"] * 64, wd, seed=11)
    assert np.allclose(twice.vout, 2 * rec.vout[:64], rtol=1e-9, atol=0)
    off, _ = run_model.run(params(NOISE_ON=0, TAU1=1e-9), ["0 0 47"] * 64, wd, seed=11)
    assert np.all(off.vout == 0.0)


# ---- sine: third harmonic from H3 ----
def test_sine_hd3(wd):
    n, k, h3 = 1024, 497, 4e-3
    p = params(H3=h3, TAU1=1e-9)
    f = k / n * FS
    rec, _ = run_model.run(p, [f"sine 1.0 {f!r} {n}"], wd, seed=1)
    assert rec.vout.size == n
    assert np.all(np.diff(rec.t_s) == pytest.approx(100e-9, abs=1e-15))
    # sampled amplitude a (the sampling RC), then v = a sin - H3 a^3 sin^3:
    # fundamental a - 3/4 H3 a^3, third harmonic H3 a^3 / 4 (bin 3k folded: 1491 -> 467)
    tau_s = 1100 * 1e-12
    a = 1 / math.sqrt(1 + (2 * math.pi * f * tau_s) ** 2)
    expected = 20 * math.log10((a - 0.75 * h3 * a**3) / (0.25 * h3 * a**3))
    got = spectrum.sfdr_dbc(rec.vout, k)
    assert got == pytest.approx(expected, abs=0.5)
    p_bins = np.abs(np.fft.rfft(rec.vout)) ** 2
    assert int(np.argmax(np.delete(p_bins, [0, k]))) + 1 == 3 * k - n   # the spur is HD3


# ---- failures ----
def test_each_missing_parameter_stops_the_run(wd):
    for name in PARAM_NAMES:
        p = dict(BASE)
        del p[name]
        with pytest.raises(ModelError, match=name):
            run_model.run(p, ["1 0 47"], wd, seed=1)


def test_unknown_and_out_of_range_parameters_stop_the_run(wd):
    with pytest.raises(ModelError, match="unknown parameter"):
        run_model.run(dict(BASE, F_CL_HZ=1e8), ["1 0 47"], wd, seed=1)
    for bad in (dict(TAU1=0.0), dict(KAPPA=1.5), dict(NOISE_ON=0.5), dict(CS_F=-1e-12),
                dict(SR=float("nan")), dict(TAU_D=float("inf"))):
        with pytest.raises(ModelError):
            run_model.run(params(**bad), ["1 0 47"], wd, seed=1)
    with pytest.raises(ModelError, match="not a number"):
        run_model.run(params(KAPPA="0.3"), ["1 0 47"], wd, seed=1)


@pytest.mark.parametrize("line", ["KAPPA 0.3", "KAPPA = 0.3x", "KAPPA =", "= 0.3",
                                  "KAPPA = nan", "KAP PA = 0.3", "KAPPA = 0.3 0.4"])
def test_garbled_params_line_stops_the_run(wd, line):
    text = run_model.format_params({k: v for k, v in BASE.items() if k != "KAPPA"})
    path = os.path.join(wd, "garbled_params.txt")
    with open(path, "w") as f:
        f.write("# test values\n\n" + text + line + "\n")
    stim = os.path.join(wd, "one_period.txt")
    with open(stim, "w") as f:
        f.write("1 0 47\n")
    with pytest.raises(ModelError):
        run_model.run_files(path, stim, wd, seed=1)


def test_repeated_parameter_stops_the_run(wd):
    path = os.path.join(wd, "repeated_params.txt")
    with open(path, "w") as f:
        f.write(run_model.format_params(BASE) + "KAPPA = 0.0\n")
    stim = os.path.join(wd, "one_period.txt")
    with open(stim, "w") as f:
        f.write("1 0 47\n")
    with pytest.raises(ModelError, match="twice"):
        run_model.run_files(path, stim, wd, seed=1)


def test_missing_stim_file_stops_the_run(wd):
    path = os.path.join(wd, "params_ok.txt")
    with open(path, "w") as f:
        f.write(run_model.format_params(BASE))
    with pytest.raises(ModelError, match="cannot open"):
        run_model.run_files(path, os.path.join(wd, "no_such_stim.txt"), wd, seed=1)


@pytest.mark.parametrize("stim", [[], ["# nothing"], ["1 0"], ["1 0 47 2"], ["1 0 0"],
                                  ["a 0 47"], ["sine 1 0 16"], ["sine 1 1e6 0"],
                                  ["sine 1 1e6 16", "1 0 47"], ["1 0 47", "sine 1 1e6 16"]])
def test_garbled_stim_stops_the_run(wd, stim):
    with pytest.raises(ModelError):
        run_model.run(BASE, stim, wd, seed=1)


def test_bad_seed_raises(wd):
    with pytest.raises(ModelError):
        run_model.run(BASE, ["1 0 47"], wd, seed=1.5)


def test_unreadable_output_raises(wd, monkeypatch):
    # A run that exits 0 but writes a missing, empty or garbled output must not be read.
    real_call = run_model._call
    for content in (None, "", "0 4.8e-08 abc\n", "0 4.8e-08\n", "1 4.8e-08 0.5\n",
                    "0 4.8e-08 nan\n"):
        def fake(cmd, what, content=content):
            out = [c for c in cmd if c.startswith("+out=")][0][5:]
            if content is not None:
                with open(out, "w") as f:
                    f.write(content)
            return ""
        monkeypatch.setattr(run_model, "_call", fake)
        with pytest.raises(ModelError):
            run_model.run(BASE, ["1 0 47"], wd, seed=1)
    monkeypatch.setattr(run_model, "_call", real_call)


def test_missing_icarus_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="not found"):
        run_model.compile(str(tmp_path / "w"))
