"""Tests of meas/powerup_post.py on synthetic power-up records with known answers."""
import os
import subprocess
import sys

import numpy as np
import pytest

from meas import powerup_post as pp
from meas.sinefit import LSB_V
from meas.wave import MeasError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
T = pp.T
NPER = 45           # the bench's 4.5 us
VDD = 3.3


def record(diff_from=10, cm_from=18, final=0.5, diff_err=3 * LSB_V, cm_err=20e-3,
           glitch=None, tail=None):
    """Waveforms of a power-up run: the supply ramps 0 -> VDD in 1 us; the held sample is
    off by diff_err until period diff_from, the CM off by cm_err until period cm_from.
    glitch: (period, what, size) puts one bad record back in; tail: (from_period, V) adds a
    ramp of the held value from that period on (a drift)."""
    t = np.arange(0, NPER * T, 0.5e-9)
    vdd = np.minimum(t / 1e-6, 1.0) * VDD
    k = np.floor(t / T)
    d = np.where(k < diff_from, final + diff_err, final)
    c = np.where(k < cm_from, cm_err, 0.0)
    if glitch is not None:
        per, what, size = glitch
        if what == "diff":
            d = d + np.where(k == per, size, 0.0)
        else:
            c = c + np.where(k == per, size, 0.0)
    if tail is not None:
        per, v = tail
        d = d + np.where(k >= per, (k - per) * v, 0.0)
    vocm = vdd / 2
    op, on = vocm + c + d / 2, vocm + c - d / 2
    vbn = np.minimum(t / 0.8e-6, 1.0) * 0.8
    return t, vdd, op, on, vocm, vbn


def rec_time(k):
    return k * T + pp.T_HELD - 0.9e-6


def test_known_answer_and_which_limits():
    r = pp.powerup(*record(diff_from=10, cm_from=18))
    assert abs(r["t90"] - 0.9e-6) < 1e-12
    assert abs(r["both"] - rec_time(18)) < 1e-12        # 0.9979 us
    assert abs(r["diff"] - rec_time(10)) < 1e-12
    assert abs(r["cm"] - rec_time(18)) < 1e-12
    assert abs(r["figure"] - rec_time(18) * 1e6) < 1e-9
    assert r["reasons"] == []


@pytest.mark.parametrize("diff_from,cm_from", [(12, 20), (20, 12)])
def test_the_later_condition_sets_the_figure_in_both_orders(diff_from, cm_from):
    r = pp.powerup(*record(diff_from=diff_from, cm_from=cm_from))
    assert abs(r["figure"] - rec_time(20) * 1e6) < 1e-9


@pytest.mark.parametrize("what,size", [("diff", 2 * LSB_V), ("cm", 10e-3)])
def test_a_bad_record_after_good_ones_counts(what, size):
    # settled from 18, one bad record at 25, good again: the figure is after the bad one
    r = pp.powerup(*record(diff_from=10, cm_from=18, glitch=(25, what, size)))
    assert abs(r["figure"] - rec_time(26) * 1e6) < 1e-9


@pytest.mark.parametrize("what,size,settled", [("diff", 0.8 * LSB_V, True), ("diff", 1.6 * LSB_V, False),
                                               ("cm", 4e-3, True), ("cm", 8e-3, False)])
def test_the_bounds_are_1_lsb_and_5_mv(what, size, settled):
    # one record (period 30) off by this much: within the bound it changes nothing
    if what == "diff":
        rec = record(diff_from=10, cm_from=18, glitch=(30, "diff", size))
    else:
        rec = record(diff_from=10, cm_from=18, glitch=(30, "cm", size))
    r = pp.powerup(*rec)
    want = rec_time(18) if settled else rec_time(31)
    assert abs(r["figure"] - want * 1e6) < 1e-9


def test_never_settled_is_the_sentinel():
    # the CM stays 20 mV off: the corners' static CM offset gives this
    r = pp.powerup(*record(cm_from=NPER + 5))
    assert r["figure"] == pp.SENTINEL and r["cm"] is None


def test_settled_only_at_the_end_is_the_sentinel():
    # settled from period 40: fewer than N_STAY records show that it stays
    r = pp.powerup(*record(diff_from=10, cm_from=40))
    assert r["figure"] == pp.SENTINEL


def test_a_drifting_output_is_not_settled():
    # the held value creeps by 0.2 LSB a period from period 20: the last records differ from
    # the final mean by more than 1 LSB only up to a few periods before the end
    r = pp.powerup(*record(diff_from=10, cm_from=12, tail=(20, 0.2 * LSB_V)))
    assert r["figure"] == pp.SENTINEL


@pytest.mark.parametrize("final", [0.45, 0.0, -0.5])
def test_a_final_value_off_the_input_is_the_sentinel(final):
    # a stage that settles to the wrong value, to zero (dead) or with the wrong sign
    r = pp.powerup(*record(final=final))
    assert r["figure"] == pp.SENTINEL and r["reasons"]


def test_a_short_run_or_a_dead_supply_fails():
    t, vdd, op, on, vocm, vbn = record()
    m = t < 10 * T
    with pytest.raises(MeasError):
        pp.powerup(t[m], vdd[m], op[m], on[m], vocm[m], vbn[m])
    with pytest.raises(MeasError):
        pp.powerup(t, np.zeros_like(t), op, on, vocm, vbn)


def write(path, cols):
    t = cols[0]
    with open(path, "w") as f:
        for i in range(t.size):
            f.write(" ".join(f"{t[i]:.6e} {c[i]:.9f}" for c in cols[1:]) + "\n")


def run(d):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "meas", "powerup_post.py")],
                       env=dict(os.environ, SIGNOFF_DIR=str(d)), capture_output=True, text=True)
    figs = {l.split("=")[0].strip(): float(l.split("=")[1]) for l in r.stdout.splitlines()
            if "=" in l and not l.startswith("note")}
    return r.returncode, figs


def test_post_script_prints_the_known_answer(tmp_path):
    write(tmp_path / "powerup_wave.txt", record(diff_from=10, cm_from=18))
    rc, f = run(tmp_path)
    assert rc == 0
    assert abs(f["powerup_us"] - rec_time(18) * 1e6) < 1e-3
    assert abs(f["final_mv"] - 500.0) < 1e-3


def test_post_script_missing_or_garbled_input_fails(tmp_path):
    rc, _ = run(tmp_path)
    assert rc != 0
    write(tmp_path / "powerup_wave.txt", record())
    lines = (tmp_path / "powerup_wave.txt").read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "nan?")
    (tmp_path / "powerup_wave.txt").write_text("\n".join(lines) + "\n")
    rc, _ = run(tmp_path)
    assert rc != 0
    # a file with a vector missing (four of five)
    t, vdd, op, on, vocm, vbn = record()
    write(tmp_path / "powerup_wave.txt", (t, vdd, op, on, vocm))
    rc, _ = run(tmp_path)
    assert rc != 0
