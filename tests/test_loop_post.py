"""meas/loop_post.py end to end on synthetic AC files with known loop gains: the boosters'
local-loop crossings over the main loop's crossing (design review F3), and missing or
garbled input (which must fail)."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
F = np.logspace(3, 10, 1401)


def one_pole(a0, p1, p2=1e12):
    s = 2j * math.pi * F
    return a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def crossing(a0, p1):
    # single pole: |T| = 1 at p1 * sqrt(a0^2 - 1)
    return p1 * math.sqrt(a0 * a0 - 1)


def pm_one_pole(a0):
    return 180 - math.degrees(math.atan(math.sqrt(a0 * a0 - 1)))


def write(path, vecs):
    """A wrdata file: each complex vector as two vectors (real, imag), each a column pair."""
    cols = []
    for v in vecs:
        cols += [v.real, v.imag]
    with open(path, "w") as f:
        for i in range(F.size):
            f.write(" ".join(f"{F[i]:.9e} {c[i]:.12e}" for c in cols) + "\n")


def injections(t):
    """Double-injection runs that give back t: an ideal series source (vb - va = 1) and a
    shunt current run with a vanishing forward current (T_i huge, T = T_v)."""
    vb = 1 / (1 + t)
    va = vb - 1
    ib = np.full(F.size, 1e-12 + 0j)
    return va, vb, ib


def loop_dir(d, t_main, t_bn, t_bp, boost=True, warm="warm_xp_mv = 2.0\nwarm_cm_mv = 0.5\n"):
    with open(os.path.join(d, "warm_check.txt"), "w") as f:
        f.write(warm)
    va, vb, ib = injections(t_main)
    write(os.path.join(d, "loop_dm_v.txt"), [va, vb, vb])
    write(os.path.join(d, "loop_dm_i.txt"), [ib])
    tc = one_pole(1e3, 3e4)
    va, vb, ib = injections(tc)
    for stem in ("loop_cmh", "loop_cms"):
        write(os.path.join(d, f"{stem}_v.txt"), [va, vb])
        write(os.path.join(d, f"{stem}_i.txt"), [ib])
    if boost:
        write(os.path.join(d, "loop_boost.txt"), [t_bn, t_bp])


def run(d):
    e = dict(os.environ, SIGNOFF_DIR=str(d))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "meas", "loop_post.py")], env=e,
                       capture_output=True, text=True)
    figs = {l.split("=")[0].strip(): float(l.split("=")[1]) for l in r.stdout.splitlines()
            if "=" in l}
    return r.returncode, figs


MAIN = (1e4, 6e3)      # crossing 60 MHz
BN = (30.0, 3.5e6)     # 105 MHz: ratio 1.75
BP = (30.0, 4.5e6)     # 135 MHz: ratio 2.25


def test_booster_ratios_known_answer(tmp_path):
    loop_dir(tmp_path, one_pole(*MAIN), one_pole(*BN), one_pole(*BP))
    rc, f = run(tmp_path)
    assert rc == 0
    fm = crossing(*MAIN)
    assert abs(f["dm_crossing_mhz"] - fm / 1e6) < 0.01 * fm / 1e6
    assert abs(f["boost_n_crossing_mhz"] - crossing(*BN) / 1e6) < 0.01 * crossing(*BN) / 1e6
    assert abs(f["boost_n_ugf_ratio"] - crossing(*BN) / fm) < 0.01
    assert abs(f["boost_p_ugf_ratio"] - crossing(*BP) / fm) < 0.01
    # one pole: 180 - atan(fc / p1), 91.9 deg at a0 = 30
    assert abs(f["boost_n_pm_deg"] - pm_one_pole(BN[0])) < 0.3
    assert abs(f["boost_p_pm_deg"] - pm_one_pole(BP[0])) < 0.3


def test_booster_order_and_second_pole(tmp_path):
    # the files' order names the boosters: swapped vectors swap the figures; a second pole
    # at the booster's crossing takes 45 deg from its margin
    bp2 = one_pole(BP[0], BP[1], p2=crossing(*BP))
    loop_dir(tmp_path, one_pole(*MAIN), bp2, one_pole(*BN))
    rc, f = run(tmp_path)
    assert rc == 0
    assert abs(f["boost_p_ugf_ratio"] - crossing(*BN) / crossing(*MAIN)) < 0.01
    assert f["boost_n_ugf_ratio"] < crossing(*BP) / crossing(*MAIN)
    assert 40 < f["boost_n_pm_deg"] < 60
    assert abs(f["boost_p_pm_deg"] - pm_one_pole(BN[0])) < 0.3


def test_main_loop_twice_as_fast_halves_the_ratio(tmp_path):
    loop_dir(tmp_path, one_pole(MAIN[0], 2 * MAIN[1]), one_pole(*BN), one_pole(*BP))
    rc, f = run(tmp_path)
    assert rc == 0
    assert abs(f["boost_n_ugf_ratio"] - crossing(*BN) / (2 * crossing(*MAIN))) < 0.01


def test_not_the_normal_state_gives_sentinels(tmp_path):
    # the deck's warm-up check found the top plates 12 mV off: every margin and ratio is 0
    loop_dir(tmp_path, one_pole(*MAIN), one_pole(*BN), one_pole(*BP),
             warm="warm_xp_mv = 12.0\nwarm_cm_mv = 0.5\n")
    rc, f = run(tmp_path)
    assert rc == 0
    for k in ("pm_deg", "cm_pm_deg", "boost_n_ugf_ratio", "boost_p_ugf_ratio",
              "boost_n_pm_deg", "boost_p_pm_deg"):
        assert f[k] == 0.0


@pytest.mark.parametrize("bad", ["missing", "columns", "nocross"])
def test_booster_input_missing_or_garbled_fails(tmp_path, bad):
    if bad == "missing":
        loop_dir(tmp_path, one_pole(*MAIN), one_pole(*BN), one_pole(*BP), boost=False)
    elif bad == "columns":
        loop_dir(tmp_path, one_pole(*MAIN), one_pole(*BN), one_pole(*BP), boost=False)
        write(os.path.join(tmp_path, "loop_boost.txt"), [one_pole(*BN)])
    else:
        # a booster loop below 1 everywhere: no crossing to read
        loop_dir(tmp_path, one_pole(*MAIN), one_pole(0.5, 3.5e6), one_pole(*BP))
    rc, f = run(tmp_path)
    assert rc != 0
    assert "boost_n_ugf_ratio" not in f
