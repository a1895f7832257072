"""End-to-end tests of the benches' post scripts on synthetic waveform files with known
answers, and on missing input (which must fail)."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from meas.settle_post import stim_times  # noqa: E402
from meas.wave import MeasError  # noqa: E402


def run_post(script, d, env=None):
    e = dict(os.environ, SIGNOFF_DIR=str(d))
    e.pop("SIGNOFF_VDD", None)
    e.update(env or {})
    r = subprocess.run([sys.executable, os.path.join(ROOT, "meas", script)], env=e,
                       capture_output=True, text=True)
    figs = {l.split("=")[0].strip(): float(l.split("=")[1]) for l in r.stdout.splitlines()
            if "=" in l and not l.startswith("note")}
    return r.returncode, figs


def write(path, t, cols):
    with open(path, "w") as f:
        for i in range(t.size):
            f.write(" ".join(f"{t[i]:.6e} {c[i]:.9f}" for c in cols) + "\n")


def settle_wave(path, tail_up=1e-4, tail_down=-3e-4, final_err=0.0, vdd=3.3, cm_off=0.0):
    """Steps of the settle bench at the generated stimulus' times: +1 V from t_step_a, -1 V
    from t_step_b; at 40 ns after ph2 rises each is tail_* away from its final value,
    decaying to nothing by the end."""
    t_a, t_b, t_hold = stim_times()
    t = np.arange(0, t_b + 51e-9 + t_hold + 5e-9, 0.1e-9)
    vd = np.full(t.size, -1.0)
    for t0, s, tail in ((t_a, 1.0, tail_up), (t_b, -1.0, tail_down)):
        m = t >= t0 + 51e-9
        x = t[m] - (t0 + 91.1e-9)
        vd[m] = s + final_err + tail * np.exp(-x / 20e-9)
    cm = vdd / 2
    write(path, t, [cm + cm_off + vd / 2, cm + cm_off - vd / 2, np.full(t.size, cm)])


def test_settle_post_worst_of_two(tmp_path):
    settle_wave(str(tmp_path / "settle_wave.txt"))
    rc, f = run_post("settle_post.py", tmp_path, {"SIGNOFF_VDD": "3.3"})
    assert rc == 0
    assert abs(f["error_pct"] - 0.015) < 1e-4          # 0.3 mV of 2 V, the down step
    assert abs(f["step_up_err_pct"] - 0.005) < 1e-4


def test_settle_post_cm_error_is_printed_not_a_sentinel(tmp_path):
    # the output CM 6 mV above vocm: printed as cm_err_mv (a row of its own); the steps
    # are still measured
    settle_wave(str(tmp_path / "settle_wave.txt"), cm_off=6e-3)
    rc, f = run_post("settle_post.py", tmp_path, {"SIGNOFF_VDD": "3.3"})
    assert rc == 0
    assert abs(f["cm_err_mv"] - 6.0) < 0.01
    assert abs(f["error_pct"] - 0.015) < 1e-4


def test_settle_post_wrong_final_is_sentinel(tmp_path):
    settle_wave(str(tmp_path / "settle_wave.txt"))
    # the up step's output 4 mV (differential) off for its whole hold: the common offset
    # takes half of it, and each final is still 2 mV from its input (limit 1 mV)
    t_a, t_b, t_hold = stim_times()
    data = np.loadtxt(tmp_path / "settle_wave.txt")
    t = data[:, 0]
    m = (t >= t_a + 51e-9) & (t < t_b)
    data[m, 1] += 2e-3
    data[m, 3] -= 2e-3
    np.savetxt(tmp_path / "settle_wave.txt", data)
    rc, f = run_post("settle_post.py", tmp_path, {"SIGNOFF_VDD": "3.3"})
    assert rc == 0 and f["error_pct"] == 100.0


def test_settle_post_needs_vdd_and_file(tmp_path):
    rc, _ = run_post("settle_post.py", tmp_path, {"SIGNOFF_VDD": "3.3"})
    assert rc != 0
    settle_wave(str(tmp_path / "settle_wave.txt"))
    rc, _ = run_post("settle_post.py", tmp_path)
    assert rc != 0


def sfdr_wave(path, spur_dbc=-75.0, cm_off=0.0):
    T = 100e-9
    t = np.arange(0, 79 * T + 1e-9, 0.5e-9)
    k = np.floor((t - 51e-9) / T)
    ts = k * T + 48e-9
    f = 31 / 64 / T
    vd = np.sin(2 * math.pi * f * ts) + 10 ** (spur_dbc / 20) * np.sin(2 * math.pi * 3 * f * ts)
    cm = 1.65 + cm_off
    write(path, t, [cm + vd / 2, cm - vd / 2, np.full(t.size, 1.65)])
    warm_file(os.path.dirname(path))


def warm_file(d, xp_mv=1.9, cm_mv=0.1):
    """The warm-up check's file that the decks write (benches/inc/warm_check.sp)."""
    with open(os.path.join(d, "warm_check.txt"), "w") as f:
        f.write(f"warm_xp_mv = {xp_mv}\nwarm_cm_mv = {cm_mv}\n")


def test_sfdr_post_known_spur(tmp_path):
    sfdr_wave(str(tmp_path / "sfdr_wave.txt"), spur_dbc=-75.0)
    rc, f = run_post("sfdr_post.py", tmp_path)
    assert rc == 0
    assert abs(f["sfdr_dbc"] - 75.0) < 0.05


def test_sfdr_post_cm_error_printed_and_missing(tmp_path):
    # a CM error is printed as its own figure; the spectrum is still measured
    sfdr_wave(str(tmp_path / "sfdr_wave.txt"), cm_off=6e-3, spur_dbc=-75.0)
    rc, f = run_post("sfdr_post.py", tmp_path)
    assert rc == 0 and abs(f["cm_err_mv"] - 6.0) < 0.01
    assert abs(f["sfdr_dbc"] - 75.0) < 0.05
    os.remove(tmp_path / "sfdr_wave.txt")
    rc, _ = run_post("sfdr_post.py", tmp_path)
    assert rc != 0


@pytest.mark.parametrize("xp_mv,cm_mv", [(30.5, 0.1), (1.0, 5.2)])
def test_sfdr_post_sentinels_away_from_the_normal_state(tmp_path, xp_mv, cm_mv):
    sfdr_wave(str(tmp_path / "sfdr_wave.txt"), spur_dbc=-75.0)
    warm_file(str(tmp_path), xp_mv, cm_mv)
    rc, f = run_post("sfdr_post.py", tmp_path)
    assert rc == 0 and f["sfdr_dbc"] == 0 and f["sndr_db"] == 0 and f["cm_err_mv"] == 99


def test_sfdr_post_fails_without_the_warm_check(tmp_path):
    sfdr_wave(str(tmp_path / "sfdr_wave.txt"), spur_dbc=-75.0)
    os.remove(tmp_path / "warm_check.txt")
    rc, _ = run_post("sfdr_post.py", tmp_path)
    assert rc != 0
    (tmp_path / "warm_check.txt").write_text("warm_xp_mv = 1.0\n")
    rc, _ = run_post("sfdr_post.py", tmp_path)
    assert rc != 0


def test_settle_stim_times_read_and_garbled(tmp_path):
    t_a, t_b, t_hold = stim_times()
    assert t_b > t_a + t_hold and t_hold > 40e-9
    bad = tmp_path / "stim.sp"
    bad.write_text(".param t_step_a=1500.000n t_hold=x\n")
    with pytest.raises(MeasError):
        stim_times(str(bad))
    with pytest.raises(MeasError):
        stim_times(str(tmp_path / "missing.sp"))


# ---- sfdr1024: held values at the read instants only ----
def held_file(path, n=1024, k=497, a3=4e-4, cm_off=0.0, rows=None, t_read=97.9e-9):
    """The file benches/extra/sfdr1024.sp writes: outp, outn, vocm at t_read into each period
    from period 0 (15 warm-up periods, then n records). The held differential value is a
    unit tone in bin k through y = x + a3 x^3 (HD3 = (a3/4) / (1 + 3 a3/4)), phase-continuous
    from period 0; rows, when given, is the number of rows written."""
    T = 100e-9
    rows = 15 + n if rows is None else rows
    m = np.arange(rows)
    x = np.sin(2 * math.pi * k * (m - 15) / n + 0.3)
    vd = x + a3 * x ** 3
    cm = 1.65
    write(path, m * T + t_read, [cm + cm_off + vd / 2, cm + cm_off - vd / 2, np.full(rows, cm)])
    return vd[15:]


def run_held_post(d, *args):
    e = dict(os.environ, SIGNOFF_DIR=str(d))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "meas", "sfdr1024_post.py"), *args],
                       env=e, capture_output=True, text=True)
    figs = {l.split("=")[0].strip(): float(l.split("=")[1]) for l in r.stdout.splitlines() if "=" in l}
    return r.returncode, figs


def test_sfdr1024_post_known_harmonic(tmp_path):
    vd = held_file(str(tmp_path / "sfdr1024_held.txt"), a3=4e-4, cm_off=-2e-3)
    rc, f = run_held_post(tmp_path, "--n", "1024", "--k", "497")
    assert rc == 0
    hd3 = 20 * math.log10(1e-4 / (1 + 3e-4))     # -80.003 dBc
    assert abs(f["sfdr_dbc"] + hd3) < 0.1
    assert abs(f["thd_db"] - hd3) < 0.1
    assert abs(f["sndr_db"] + hd3) < 0.1
    assert abs(f["cm_err_mv"] - 2.0) < 0.01
    # the 1024 held samples, in order, for the datasheet's plot
    h = np.loadtxt(tmp_path / "held_1024.txt")
    assert h.shape == (1024, 3)
    assert np.array_equal(h[:, 0], np.arange(1024))
    assert abs(h[0, 1] - (15 * 100e-9 + 97.9e-9)) < 1e-15
    assert np.max(np.abs(h[:, 2] - vd)) < 2e-9


def test_sfdr1024_post_factor_two_harmonic(tmp_path):
    held_file(str(tmp_path / "sfdr1024_held.txt"), a3=8e-4)
    rc, f = run_held_post(tmp_path, "--n", "1024", "--k", "497")
    assert rc == 0
    assert abs(f["thd_db"] - 20 * math.log10(2e-4 / (1 + 6e-4))) < 0.1   # -73.98, not -80


def test_sfdr1024_post_short_record_with_its_n(tmp_path):
    # the smoke copy: 64 records at 31/64, the post told so
    held_file(str(tmp_path / "sfdr1024_held.txt"), n=64, k=31)
    rc, f = run_held_post(tmp_path, "--n", "64", "--k", "31")
    assert rc == 0 and abs(f["sfdr_dbc"] - 80.0) < 0.1
    assert (tmp_path / "held_64.txt").is_file()


@pytest.mark.parametrize("case", ["64_for_1024", "1024_for_64", "one_more", "coprime", "at_sampling",
                                  "missing", "no_n"])
def test_sfdr1024_post_wrong_record_fails(tmp_path, case):
    p = str(tmp_path / "sfdr1024_held.txt")
    args = ["--n", "1024", "--k", "497"]
    if case == "64_for_1024":
        held_file(p, n=64, k=31)
    elif case == "1024_for_64":
        held_file(p)
        args = ["--n", "64", "--k", "31"]
    elif case == "one_more":
        held_file(p, rows=15 + 1025)
    elif case == "coprime":
        held_file(p)
        args = ["--n", "1024", "--k", "496"]
    elif case == "at_sampling":
        held_file(p, t_read=48e-9)          # the sampling edge, not the end of hold
    elif case == "no_n":
        held_file(p)
        args = ["--k", "497"]
    rc, f = run_held_post(tmp_path, *args)
    assert rc != 0
    assert "sfdr_dbc" not in f
    assert not (tmp_path / "held_1024.txt").exists()
