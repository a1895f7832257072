"""Tests of the warm-up check (meas/warm.py; benches/inc/warm_check.sp is its control-language
twin): known deviations, the bounds in both directions, and missing or garbled input."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from meas import warm  # noqa: E402
from meas.wave import MeasError  # noqa: E402


def record(xp_off=0.0, xn_off=0.0, cm_off=0.0, vci0=1.1):
    t = np.arange(0, warm.T_CM + 100e-9, 0.5e-9)
    # each deviation holds only around its own instant
    at_xp = np.abs(t - warm.T_XP) < 5e-9
    at_cm = np.abs(t - warm.T_CM) < 5e-9
    xp = np.full(t.size, vci0) + np.where(at_xp, xp_off, 0.3)
    xn = np.full(t.size, vci0) + np.where(at_xp, xn_off, -0.3)
    vocm = np.full(t.size, 1.65)
    op = vocm + 0.2 + np.where(at_cm, cm_off, 1.0)
    on = vocm - 0.2 + np.where(at_cm, cm_off, 1.0)
    return t, xp, xn, vci0, op, on, vocm


def test_known_deviations_the_plates_common_mode():
    # (7 - 2) / 2 = 2.5 mV in either order; opposite plates (the input's current through
    # S2) cancel; both plates up (vcm_in charged) count in full, and with either sign
    for a, b, want in ((7e-3, -2e-3, 2.5), (-2e-3, 7e-3, 2.5), (25e-3, -25e-3, 0.0),
                       (12e-3, 12e-3, 12.0), (-12e-3, -12e-3, 12.0)):
        t, xp, xn, vci0, op, on, vocm = record(a, b, cm_off=-3e-3)
        x, c = warm.deviations(t, xp, xn, vci0, op, on, vocm)
        assert abs(x - want) < 1e-6 and abs(c - 3.0) < 1e-6


def test_bounds():
    assert warm.normal(9.99, 4.99)
    assert not warm.normal(10.01, 0.0)
    assert not warm.normal(0.0, 5.01)
    assert not warm.normal(float("nan"), 0.0)
    # the instants follow the warm-up's length (benches/gen_stim.py WARM)
    assert warm.T_CM == pytest.approx(warm.WARM * 100e-9 - 2.1e-9)
    assert warm.T_XP == pytest.approx(warm.T_CM - 50e-9)


def test_read_check_and_missing(tmp_path):
    p = tmp_path / "warm_check.txt"
    p.write_text("warm_xp_mv = 2.5\nwarm_cm_mv = 0.25\n")
    assert warm.read_check(str(p)) == (2.5, 0.25)
    p.write_text("warm_cm_mv = 0.25\n")
    with pytest.raises(MeasError):
        warm.read_check(str(p))
    with pytest.raises(MeasError):
        warm.read_check(str(tmp_path / "none.txt"))
    with pytest.raises(MeasError):
        warm.deviations(*record()[:3], float("nan"), *record()[4:])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def check_deck(tmp_path, instants=True):
    """benches/inc/warm_check.sp on PWL sources standing for the stage's nodes, with the
    warm-up's instants as a generated include gives them (.param and .csparam), or without."""
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import gen_stim
    tx, tc = warm.T_XP, warm.T_CM
    pts = {"ci": [(0, 1.1), (tx - 100e-9, 1.097), (tc + 400e-9, 1.097)],
           "x1": [(0, 1.1), (tx, 1.1085), (tx + 12.1e-9, 1.3), (tc + 400e-9, 1.3)],
           "x2": [(0, 1.1), (tx, 1.0962), (tx + 12.1e-9, 0.9), (tc + 400e-9, 0.9)],
           "o1": [(0, 3.0), (tc - 100e-9, 1.9), (tc + 400e-9, 1.9)],
           "o2": [(0, 3.0), (tc - 100e-9, 1.406), (tc + 400e-9, 1.406)], "cmr": [(0, 1.65), (tc + 400e-9, 1.65)]}
    lines = ["warm check test"]
    if instants:
        lines += [f".param {gen_stim.warm_params()}"] + gen_stim.csparams(gen_stim.WARM_NAMES)
    for k, p in pts.items():
        lines.append(f"v{k} {k} 0 pwl(" + " ".join(f"{a:.6e} {b}" for a, b in p) + ")")
        lines.append(f"r{k} {k} 0 1k")
    lines += [".control", f"tran 1n {(tc + 300e-9) * 1e9:.1f}n"] + [f"let warm_{k} = v({k})" for k in pts]
    lines += [f".include {os.path.join(ROOT, 'benches', 'inc', 'warm_check.sp')}",
              'echo "bad = $&warm_bad" >> warm_check.txt', ".endc", ".end"]
    (tmp_path / "t.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, check=True)
    path = tmp_path / "warm_check.txt"
    return path.read_text() if path.exists() else ""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_the_control_block_agrees_with_the_python_check(tmp_path):
    text = check_deck(tmp_path)
    f = {l.split("=")[0].strip(): float(l.split("=")[1]) for l in text.splitlines()}
    assert abs(f["warm_xp_mv"] - 2.35) < 1e-3         # (8.5 - 3.8) / 2: the plates' CM
    assert abs(f["warm_xdiff_mv"] - 12.3) < 1e-3
    assert abs(f["warm_cm_mv"] - 3.0) < 1e-3
    assert f["bad"] == 0


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_the_control_block_without_the_instants_is_no_normal_state(tmp_path):
    # a deck whose include lacks the warm-up's instants never reads a normal state: either
    # no figures at all, or the check's flag set
    text = check_deck(tmp_path, instants=False)
    f = {}
    for l in text.splitlines():
        k, _, v = l.partition("=")
        try:
            f[k.strip()] = float(v)
        except ValueError:
            pass
    assert f.get("bad", 1) == 1
