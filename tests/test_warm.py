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
    t = np.arange(0, 1600e-9, 0.5e-9)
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
    assert warm.T_CM == pytest.approx(1497.9e-9) and warm.T_XP == pytest.approx(1447.9e-9)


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
def test_the_control_block_agrees_with_the_python_check(tmp_path):
    # benches/inc/warm_check.sp on PWL sources standing for the stage's nodes
    pts = {"ci": [(0, 1.1), (1e-6, 1.097), (2e-6, 1.097)], "x1": [(0, 1.1), (1.4479e-6, 1.1085), (1.46e-6, 1.3), (2e-6, 1.3)],
           "x2": [(0, 1.1), (1.4479e-6, 1.0962), (1.46e-6, 0.9), (2e-6, 0.9)], "o1": [(0, 3.0), (1e-6, 1.9), (2e-6, 1.9)],
           "o2": [(0, 3.0), (1e-6, 1.406), (2e-6, 1.406)], "cmr": [(0, 1.65), (2e-6, 1.65)]}
    lines = ["warm check test"]
    for k, p in pts.items():
        lines.append(f"v{k} {k} 0 pwl(" + " ".join(f"{a:.6e} {b}" for a, b in p) + ")")
        lines.append(f"r{k} {k} 0 1k")
    lines += [".control", "tran 1n 2u"] + [f"let warm_{k} = v({k})" for k in pts]
    lines += [f".include {os.path.join(ROOT, 'benches', 'inc', 'warm_check.sp')}",
              'echo "bad = $&warm_bad" >> warm_check.txt', ".endc", ".end"]
    (tmp_path / "t.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, check=True)
    f = {l.split("=")[0].strip(): float(l.split("=")[1]) for l in (tmp_path / "warm_check.txt").read_text().splitlines()}
    assert abs(f["warm_xp_mv"] - 2.35) < 1e-3         # (8.5 - 3.8) / 2: the plates' CM
    assert abs(f["warm_xdiff_mv"] - 12.3) < 1e-3
    assert abs(f["warm_cm_mv"] - 3.0) < 1e-3
    assert f["bad"] == 0
