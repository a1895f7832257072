"""Tests of the `model` bench's own code: its timeline (model/timeline.py), the restart from
a saved state, the Cs lookup and the comparison of settling errors (model/bench.py)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import bench, timeline as tl  # noqa: E402

P = tl.Period


# ---------------------------------------------------------------- timeline
def test_normal_periods_are_100_ns_and_a_long_hold_stretches_its_own():
    s, end = tl.starts([P(1, 0, 47e-9), P(-1, 0, 47e-9), P(1, 0, 400e-9), P(0, 0, 47e-9)])
    assert np.allclose(s, [0, 100e-9, 200e-9, 653e-9])
    assert end == pytest.approx(653e-9 + 51e-9 + 47e-9 + 5e-9)


def test_phase_edges_follow_the_clock():
    per = [P(1, 0, 47e-9), P(-1, 0, 400e-9)]
    w = tl.waveforms(per)
    # the run starts in ph2 (0 to 20 ns); ph1 from 23 ns, falls at 48 ns; rises again at 101 ns
    assert tl.value_at(w["ph2"], 10e-9) == 1 and tl.value_at(w["ph1"], 10e-9) == 0
    assert tl.value_at(w["ph2"], 21e-9) == 0 and tl.value_at(w["ph1"], 22e-9) == 0
    assert tl.value_at(w["ph1"], 30e-9) == 1 and tl.value_at(w["ph1"], 60e-9) == 0
    assert tl.value_at(w["ph1"], 102e-9) == 1
    # ph2 of the second period: 151 ns to 551 ns
    assert tl.value_at(w["ph2"], 150e-9) == 0 and tl.value_at(w["ph2"], 300e-9) == 1
    assert tl.value_at(w["ph2"], 551.5e-9) == 0
    assert tl.ph2_rise(per, 1) == pytest.approx(151.1e-9)
    assert tl.ph2_fall(per, 1) == pytest.approx(551e-9)
    # the second sample's input arrives in the first hold (23.5 ns into it), never in a ph1
    assert tl.value_at(w["vin"], 74e-9) == 1 and tl.value_at(w["vin"], 76e-9) == -1


def test_phases_never_overlap():
    per = [P(0.5, 0, 47e-9), P(-1, 1, 150e-9), P(1, -1, 400e-9), P(0, 0, 47e-9)]
    w = tl.waveforms(per)
    _, end = tl.starts(per)
    for t in np.arange(0, end, 0.05e-9):
        assert tl.value_at(w["ph1"], t) * tl.value_at(w["ph2"], t) == 0


def test_cut_keeps_the_values_and_shifts_time():
    per = [P(1, -1, 47e-9), P(-1, 1, 47e-9), P(0.5, 0, 400e-9)]
    w = tl.waveforms(per)
    t0 = 190e-9
    for name, pts in w.items():
        c = tl.cut(pts, t0)
        assert c[0] == (0.0, tl.value_at(pts, t0))
        for t in (0.0, 5e-9, 30e-9, 200e-9):
            assert tl.value_at(c, t) == pytest.approx(tl.value_at(pts, t0 + t)), name


def test_quiet_rejects_an_edge():
    per = [P(1, 0, 47e-9), P(-1, 0, 47e-9)]
    assert tl.quiet(per, 90e-9)
    assert not tl.quiet(per, 48.5e-9)      # ph1's fall
    assert not tl.quiet(per, 75e-9)        # the input's move in the hold


def test_bad_timelines_fail():
    with pytest.raises(tl.TimelineError):
        tl.starts([])
    with pytest.raises(tl.TimelineError):
        tl.starts([P(1, 0, 5e-9)])


def test_pwl_text_scales_and_offsets():
    txt = tl.pwl([(0.0, 1.0), (1e-9, -1.0)], "0.5", "vdd/2")
    assert txt == "0.0000n {vdd/2+(0.5)*(1)} 1.0000n {vdd/2+(0.5)*(-1)}"


# ---------------------------------------------------------------- the bench's periods
def test_nominal_runs_carry_the_settle_steps_and_samples_do_not():
    per, idx = bench.periods(True)
    a, b = idx["steps"]
    assert (per[a].vin, per[a].vrst, per[a].hold) == (1.0, -1.0, bench.STEP_HOLD)
    assert (per[b].vin, per[b].vrst, per[b].hold) == (-1.0, 1.0, bench.STEP_HOLD)
    assert per[a - 1].vin == -1.0            # as in the settle bench: -1 V held before
    per_s, idx_s = bench.periods(False)
    assert idx_s["steps"] == [] and len(per_s) == len(per) - 3
    # the characterisation steps are not the compared ones
    for k in idx["big"] + [idx["small"]]:
        assert abs(per[k].vin) < 1.0
    s, _ = tl.starts(per)
    assert tl.quiet(per, s[idx["save"]] + bench.T_SAVE)


# ---------------------------------------------------------------- raw file and Cs
def test_cs_size_reads_the_sampler_netlist(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(".subckt sampler a b\nxcsp xp bpp cap_cmim w=25.8u l=25.8u\n.ends\n")
    assert bench.cs_size(str(p)) == ("25.8u", "25.8u")
    p.write_text(".subckt sampler a b\nxcsn xn bpn cap_cmim w=25.8u l=25.8u\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.cs_size(str(p))


# ---------------------------------------------------------------- the comparison
def test_signed_error_reads_40_ns_against_the_last_value():
    t = np.linspace(0, 400e-9, 4001)
    v = 1.0 - 0.5 * np.exp(-t / 5e-9)            # rising: below the final at 40 ns
    e = bench.signed_error_pct(t, v)
    assert e == pytest.approx(-0.5 * math.exp(-8) / 2 * 100, rel=1e-3)
    assert bench.signed_error_pct(t, -v) == pytest.approx(-e, rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.signed_error_pct(t[:1], v[:1])


def test_agreement_takes_the_worst_in_either_order():
    pairs = [(-0.0079, -0.0073), (0.0091, 0.0073)]
    w_t, w_m, d = bench.agreement(pairs)
    assert (w_t, w_m) == (0.0091, 0.0073) and d == pytest.approx(0.0018)
    w_t2, w_m2, d2 = bench.agreement(pairs[::-1])
    assert (w_t2, w_m2, d2) == (w_t, w_m, d)
    # the same magnitude from the wrong side does not agree
    assert bench.agreement([(0.004, -0.004)])[2] == pytest.approx(0.008)
    with pytest.raises(bench.BenchError):
        bench.agreement([])
    with pytest.raises(bench.BenchError):
        bench.agreement([(float("nan"), 0.0)])


def test_symmetric_means_the_two_directions():
    up = dict(T_K=1e-9, KAPPA=0.34, SR=1.1e8, V_L=0.4, TAU1=3.7e-9, A_D=0.0, TAU_D=1e-6, RESID_REL=0.1, SR_PHYS=1.1e8, RINGING=False)
    dn = dict(T_K=1.2e-9, KAPPA=0.36, SR=1.0e8, V_L=0.42, TAU1=3.9e-9, A_D=0.002, TAU_D=50e-9, RESID_REL=0.3, SR_PHYS=1.0e8, RINGING=True)
    m = bench.symmetric([up, dn])
    assert m["SR"] == pytest.approx(1.05e8) and m["A_D"] == pytest.approx(0.001)
    assert m["TAU_D"] == 50e-9 and m["RESID_REL"] == 0.3 and m["RINGING"]
    assert bench.symmetric([dn, up]) == m
    with pytest.raises(bench.BenchError):
        bench.symmetric([up])


def test_model_record_keeps_the_last_nrec_periods_and_fails_short(monkeypatch, tmp_path):
    from model import run_model

    def fake_run(params, stim, workdir, seed, wave=False):
        n = int(stim[0].split()[3])
        return run_model.Records(np.arange(n + 3), np.arange(n + 3) * 1e-7, np.arange(n + 3, dtype=float)), None
    monkeypatch.setattr(run_model, "run", fake_run)
    h = bench.model_record({}, 1e6, str(tmp_path), 1)
    assert h.size == bench.NREC and h[0] == 3.0 and h[-1] == bench.NREC + 2

    def short_run(params, stim, workdir, seed, wave=False):
        return run_model.Records(np.arange(10), np.arange(10) * 1e-7, np.zeros(10)), None
    monkeypatch.setattr(run_model, "run", short_run)
    with pytest.raises(bench.BenchError):
        bench.model_record({}, 1e6, str(tmp_path), 1)


def test_the_compared_steps_are_the_settle_benchs():
    # The model bench's clock (model/timeline.py) and the settle bench's generated stimulus
    # (benches/inc/settle_stim.sp, benches/gen_stim.py) are two writings of one clock: the
    # settle bench's periods, put through the timeline, give its PWL breakpoints exactly.
    import re as _re
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    text = open(os.path.join(root, "benches", "inc", "settle_stim.sp")).read()
    wins = _re.search(r"windows \(start ns, sample sign, hold ns\): (\[.*\])", text).group(1)
    per = [P(float(sg), -float(sg), h * 1e-9) for _, sg, h in eval(wins)]
    w = tl.waveforms(per)

    def pwl_of(name):
        body = _re.search(rf"^{name} \S+ 0 (?:dc 0 )?pwl\((.*)\)$", text, _re.M).group(1).split()
        pts = []
        for t, v in zip(body[::2], body[1::2]):
            v = v.replace("{vdd}", "1").replace("{vdd/2+0.5*(", "(").replace("{vdd/2-0.5*(", "-(").rstrip("}")
            pts.append((float(t.rstrip("n")) * 1e-9, float(eval(v))))
        return pts
    grid = np.linspace(0, 2.4e-6, 48001)
    for name, key in (("vph1", "ph1"), ("vph2", "ph2"), ("vinp", "vin"), ("vrstp", "vrst")):
        theirs, ours = pwl_of(name), w[key]
        a = np.array([tl.value_at(theirs, t) for t in grid])
        b = np.array([tl.value_at(ours, t) for t in grid])
        assert np.max(np.abs(a - b)) < 1e-9, name
    # and the bench's own compared steps are these windows' last two
    per_b, idx = bench.periods(True)
    for k, p in zip(idx["steps"], per[-2:]):
        assert (per_b[k].vin, per_b[k].vrst) == (p.vin, p.vrst)
        assert per_b[k].hold == pytest.approx(p.hold, rel=1e-12)
    before = per_b[idx["steps"][0] - 1]
    assert before.vin == per[-3].vin and before.hold == pytest.approx(per[-3].hold, rel=1e-12)
