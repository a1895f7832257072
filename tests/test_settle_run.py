"""Tests of the `settle` bench's restart (benches/settle_run.py, benches/gen_stim.py cut):
run 2's sources are run 1's from T_SAVE on, the decks carry the tolerances they must, and
the figures turn to sentinels away from the normal state."""
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gen_stim  # noqa: E402
import settle_run  # noqa: E402
from meas import settle_post  # noqa: E402


def pwl_sources(name):
    out = {}
    for line in open(os.path.join(ROOT, "benches", "inc", name)):
        m = re.match(r"^(v\w+) \S+ 0 (?:dc 0 )?pwl\((.*)\)$", line.strip())
        if m:
            tok = m.group(2).split()
            out[m.group(1)] = [(float(tok[i].rstrip("n")) * 1e-9, tok[i + 1]) for i in range(0, len(tok), 2)]
    return out


def value(pts, t, vdd=3.3):
    ev = lambda v: float(eval(v.strip("{}"), {"vdd": vdd}))
    ts = np.array([p[0] for p in pts])
    vs = np.array([ev(p[1]) for p in pts])
    return np.interp(t, ts, vs)


def test_run2_sources_are_run1s_from_t_save():
    full, cut = pwl_sources("settle_stim.sp"), pwl_sources("settle_steps_stim.sp")
    p = settle_run.stim_params("settle_steps_stim.sp")
    assert p["t_save"] == pytest.approx(gen_stim.T_SAVE)
    assert set(full) == set(cut) == {"vph1", "vph2", "vinp", "vinn", "vrstp", "vrstn"}
    grid = np.arange(0, p["tstop_steps"], 0.05e-9)
    for k in full:
        a = value(full[k], grid + p["t_save"])
        b = value(cut[k], grid)
        assert np.max(np.abs(a - b)) < 1e-9, k
    # the restart comes in the hold of the last-but-one warm-up period, before the warm-up
    # check's instants (read in run 2) and the first measured ph1, away from edges
    t_first = gen_stim.WARM * 100e-9 + 1e-9
    assert p["t_save"] == pytest.approx(t_first - 111e-9)
    assert p["t_save"] < gen_stim.T_XP - 50e-9 and value(full["vph2"], [p["t_save"]])[0] == pytest.approx(3.3)
    # the last warm-up sample is -1 V, the first measured one +1 V: a true 2 Vppd step
    wins = eval(open(os.path.join(ROOT, "benches", "inc", "settle_stim.sp")).read().split("hold ns): ")[1].splitlines()[0])
    assert [s for _, s, _ in wins[gen_stim.WARM - 1:]] == [-1, 1, -1]


def test_cut_refuses_an_edge_or_a_ramp():
    pts = [(0.0, "0"), (10e-9, "0"), (10.2e-9, "{vdd}")]
    with pytest.raises(ValueError):
        gen_stim.cut(pts, 9e-9)
    with pytest.raises(ValueError):
        gen_stim.cut([(0.0, "0"), (100e-9, "{vdd}")], 50e-9)
    assert gen_stim.cut(pts, 5e-9)[0] == (0.0, "0")


def test_decks_carry_their_tolerances_and_the_restart(tmp_path):
    settle_run.decks(str(tmp_path), "/h.spice", "/n.spice", 990e-9, 1419e-9)
    r1 = (tmp_path / "run1.sp").read_text()
    r2 = (tmp_path / "run2.sp").read_text()
    assert "reltol=1e-4" in r1 and "write state.raw" in r1 and ".ic v(x1.xp)={st_ci+0.8*(st_co-vdd/2)}" in r1
    assert re.search(r"^tran 0\.05n 990\.0000n 989\.0000n 0\.2n$", r1, re.M)
    # run 2: the settle tolerances (D13), the saved state, no uic, no start .ic
    assert "reltol=1e-5 vntol=1e-7 abstol=1e-13" in r2 and ".include state.ic" in r2
    assert re.search(r"^tran 0\.05n 1419\.0000n 0 0\.05n$", r2, re.M)
    assert "uic" not in r2 and "st_ci" not in r2
    for r in (r1, r2):
        assert "xnsp vddn 0" in r and "x1 vdd 0" in r


def steps_wave(vdd=3.3):
    t_a, t_b, t_hold = settle_post.stim_times()
    t = np.arange(gen_stim.T_SAVE, t_b + 51e-9 + t_hold + 5e-9, 0.1e-9)
    vd = np.full(t.size, -1.0)
    for t0, s in ((t_a, 1.0), (t_b, -1.0)):
        m = t >= t0 + 51e-9
        vd[m] = s + 2e-4 * np.exp(-(t[m] - (t0 + 91.1e-9)) / 20e-9)
    cm = np.full(t.size, vdd / 2)
    return t, cm + vd / 2, cm - vd / 2, cm


def test_figures_and_their_sentinels(capsys):
    settle_post.figures(*steps_wave(), 3.3)
    f = {l.split("=")[0].strip(): float(l.split("=")[1]) for l in capsys.readouterr().out.splitlines() if "=" in l}
    assert f["error_pct"] == pytest.approx(0.01, abs=1e-4) and f["cm_err_mv"] < 1e-3
    settle_post.figures(*steps_wave(), 3.3, normal=False)
    f = {l.split("=")[0].strip(): float(l.split("=")[1]) for l in capsys.readouterr().out.splitlines() if "=" in l}
    assert f["error_pct"] == 100 and f["cm_err_mv"] == 99
