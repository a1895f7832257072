"""End-to-end tests of the benches' post scripts on synthetic waveform files with known
answers, and on missing input (which must fail)."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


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


def settle_wave(path, tail_up=1e-4, tail_down=-3e-4, final_err=0.0, vdd=3.3):
    """Steps of the settle bench: +1 V from 1500 ns, -1 V from 2600 ns; at 40 ns after ph2
    rises each is tail_* away from its final value, decaying to nothing by the end."""
    t = np.arange(0, 3656e-9, 0.1e-9)
    vd = np.full(t.size, -1.0)
    for t0, s, tail in ((1500e-9, 1.0, tail_up), (2600e-9, -1.0, tail_down)):
        m = t >= t0 + 51e-9
        x = t[m] - (t0 + 91.1e-9)
        vd[m] = s + final_err + tail * np.exp(-x / 20e-9)
    cm = vdd / 2
    write(path, t, [cm + vd / 2, cm - vd / 2, np.full(t.size, cm)])


def test_settle_post_worst_of_two(tmp_path):
    settle_wave(str(tmp_path / "settle_wave.txt"))
    rc, f = run_post("settle_post.py", tmp_path, {"SIGNOFF_VDD": "3.3"})
    assert rc == 0
    assert abs(f["error_pct"] - 0.015) < 1e-4          # 0.3 mV of 2 V, the down step
    assert abs(f["step_up_err_pct"] - 0.005) < 1e-4


def test_settle_post_wrong_final_is_sentinel(tmp_path):
    settle_wave(str(tmp_path / "settle_wave.txt"))
    # the up step's output 4 mV (differential) off for its whole hold: the common offset
    # takes half of it, and each final is still 2 mV from its input (limit 1 mV)
    t = np.arange(0, 3656e-9, 0.1e-9)
    data = np.loadtxt(tmp_path / "settle_wave.txt")
    m = (t >= 1551e-9) & (t < 2600e-9)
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


def test_sfdr_post_known_spur(tmp_path):
    sfdr_wave(str(tmp_path / "sfdr_wave.txt"), spur_dbc=-75.0)
    rc, f = run_post("sfdr_post.py", tmp_path)
    assert rc == 0
    assert abs(f["sfdr_dbc"] - 75.0) < 0.05


def test_sfdr_post_cm_sentinel_and_missing(tmp_path):
    sfdr_wave(str(tmp_path / "sfdr_wave.txt"), cm_off=6e-3)
    rc, f = run_post("sfdr_post.py", tmp_path)
    assert rc == 0 and f["sfdr_dbc"] == 0.0
    os.remove(tmp_path / "sfdr_wave.txt")
    rc, _ = run_post("sfdr_post.py", tmp_path)
    assert rc != 0
