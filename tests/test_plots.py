"""Tests of docs/plots.py, the datasheet's curves: a missing folder or file exits non-zero
with its name and writes no figure; the settling plot's corner, its hold curves and the
spectra have known answers. None of them draws (matplotlib is not needed)."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "docs"))
import plots  # noqa: E402
from model import bench, timeline  # noqa: E402

SCRIPT = os.path.join(ROOT, "docs", "plots.py")
CELLS = "* The cells of bench model\n* spolt_core, extracted by the project\n.subckt spolt_core vdd vss\n.ends\n"
CORNERS = ("tt", "slow", "fast", "slow_cold")


def run(spec, out):
    return subprocess.run([sys.executable, SCRIPT, "--spec", str(spec), "--run", "test run",
                           "--out", str(out)], capture_output=True, text=True)


def model_run(spec, corner, up, down, model=None):
    """A nominal model run's folder: its cells and the errors its log printed (%)."""
    d = spec / "model" / corner
    d.mkdir(parents=True)
    (d / "cells.spice").write_text(CELLS)
    mu, md = model if model else (up, down)
    (d / "command.log").write_text(f"cs_pf = 1.0\nstep_up_tr_pct = {up:.6f}\nstep_up_model_pct = {mu:.6f}\n"
                                   f"step_down_tr_pct = {down:.6f}\nstep_down_model_pct = {md:.6f}\n")
    return d


def pngs(out):
    return [f for f in os.listdir(out) if f.endswith(".png")] if os.path.isdir(out) else []


def test_missing_inputs_fail_by_name_and_draw_nothing(tmp_path):
    out = tmp_path / "out"
    r = run(tmp_path / "nowhere", out)
    assert r.returncode != 0 and "no spec folder" in r.stderr and not pngs(out)

    spec = tmp_path / "spec"
    for c in CORNERS[:3]:
        model_run(spec, c, -1e-4, 2e-4)
    r = run(spec, out)                                  # the slow_cold run is missing
    assert r.returncode != 0 and os.path.join("model", "slow_cold") in r.stderr and not pngs(out)

    model_run(spec, "slow_cold", 3e-4, -5e-3)
    r = run(spec, out)                                  # its waveforms are missing
    assert r.returncode != 0 and "run2_wave.txt" in r.stderr and not pngs(out)

    (spec / "model" / "tt" / "command.log").write_text("step_up_tr_pct = 0.000100\n")
    r = run(spec, out)                                  # a log the run never finished
    assert r.returncode != 0 and "step_down_tr_pct" in r.stderr and not pngs(out)


def test_no_figure_is_drawn_until_every_input_is_read(tmp_path, monkeypatch):
    # the last figure's input fails: the figures before it must not have been written
    drawn = []
    for name in ("load_settle", "load_spectrum", "load_loops"):
        monkeypatch.setattr(plots, name, lambda *a: {})

    def missing(*a):
        raise plots.PlotError("missing file powerup_wave.txt")
    monkeypatch.setattr(plots, "load_powerup", missing)
    monkeypatch.setattr(plots, "_mpl", lambda: drawn.append("mpl"))
    (tmp_path / "spec").mkdir()
    with pytest.raises(plots.PlotError, match="powerup_wave.txt"):
        plots.main(["--spec", str(tmp_path / "spec"), "--run", "r", "--out", str(tmp_path / "out")])
    assert not drawn and not pngs(tmp_path / "out")


def test_worst_settling_corner_by_magnitude(tmp_path):
    # the largest error is a negative one at tt; a max without the magnitude picks slow
    model_run(tmp_path, "tt", -0.0095, 0.001)
    model_run(tmp_path, "slow", 0.009, -0.002)
    model_run(tmp_path, "fast", 0.0001, -0.0001)
    corner, worst = plots.worst_settle_corner(str(tmp_path), ["tt", "slow", "fast"])
    assert corner == "tt" and worst == {"tt": 0.0095, "slow": 0.009, "fast": 0.0001}


def synthetic_settle(spec, amp_tr, amp_model, tau=10e-9):
    """A slow model run whose 2 Vppd steps settle as v = vin + A exp(-t/tau) from ph2's
    rise, in run 2's time (starting at run 1's end) and in the model's files; its log holds
    the errors at 40 ns these give."""
    per, idx = bench.periods(True)
    s, t_stop = timeline.starts(per)
    t_end = s[idx["save"]] + bench.T_SAVE
    t = np.arange(0.0, t_stop - t_end, 0.1e-9)
    vd = np.zeros(t.size)
    logged = []
    for k, a_tr, a_m in zip(idx["steps"], amp_tr, amp_model):
        tr = s[k] + timeline.PH2_ON + bench.RISE_MID - t_end
        m = (t >= tr - 1e-9) & (t <= tr + per[k].hold)
        vd[m] = per[k].vin + a_tr * np.exp(-(t[m] - tr) / tau)
        logged.append((a_tr * np.exp(-40e-9 / tau) / 2 * 100, a_m * np.exp(-40e-9 / tau) / 2 * 100))
    d = model_run(spec, "slow", logged[0][0], logged[1][0], (logged[0][1], logged[1][1]))
    cols = [1.5 + vd / 2, 1.5 - vd / 2, np.full(t.size, 1.5)]
    np.savetxt(d / "run2_wave.txt", np.column_stack([x for c in cols for x in (t, c)]), fmt="%.12e")
    md = d / "model_steps"
    md.mkdir()
    first = idx["levels"][0]
    (md / "stim.txt").write_text("".join(f"{p.vin:.9g} {p.vrst:.9g} {p.hold * 1e9:.6g}\n" for p in per[first:]))
    # as the testbench writes it: every hold longer than 100 ns (the characterisation steps
    # too), here flat but for the two 2 Vppd steps
    amp = dict(zip(idx["steps"], amp_model))
    with open(md / "wave.txt", "w") as f:
        for k in range(first, len(per)):
            if per[k].hold * 1e9 <= 100:
                continue
            for x in np.arange(0.0, per[k].hold + 1e-12, 50e-12):
                f.write(f"{k - first} {x:.6e} {per[k].vin + amp.get(k, 0.0) * np.exp(-x / tau):.12e}\n")
    return per, idx


def test_settle_curves_known_answer(tmp_path):
    per, idx = synthetic_settle(tmp_path, (0.1, -0.04), (0.05, -0.02))
    s = plots.load_settle(str(tmp_path), ["slow"], plots.corners())
    assert s["corner"] == "slow"
    assert s["view"] == "extracted core, other blocks schematic"
    for st, vin, a_tr, a_m in zip(s["steps"], (1.0, -1.0), (0.1, -0.04), (0.05, -0.02)):
        assert st["vin"] == vin
        for key, a in (("tr", a_tr), ("model", a_m)):
            t, e, e40 = st[key]
            assert abs(np.interp(40e-9, t, e) - abs(a) * np.exp(-4)) < 1e-6 * abs(a)
            assert abs(np.interp(0.0, t, e) - abs(a)) < 1e-6 * abs(a)     # t from ph2's rise
            assert e40 == pytest.approx(a * np.exp(-4) / 2 * 100, rel=1e-6)


def test_settle_waveform_against_its_log(tmp_path):
    # a waveform that does not give back what its run logged (here: the log of a step
    # twice as large) is not plotted
    synthetic_settle(tmp_path, (0.1, -0.04), (0.05, -0.02))
    log = tmp_path / "model" / "slow" / "command.log"
    text = log.read_text().splitlines()
    text[1] = f"step_up_tr_pct = {0.2 * np.exp(-4) / 2 * 100:.6f}"
    log.write_text("\n".join(text) + "\n")
    with pytest.raises(plots.PlotError, match="logged"):
        plots.load_settle(str(tmp_path), ["slow"], plots.corners())


def test_spectrum_dbc_known_answer():
    n, k = 64, 31
    i = np.arange(n)
    x = 0.01 + np.sin(2 * np.pi * k * i / n + 0.2) + 1e-4 * np.sin(2 * np.pi * 3 * i / n)
    f, p = plots.dbc(x, k)
    assert f[0] == pytest.approx(1 / n) and f[-1] == pytest.approx(0.5)   # DC left out
    assert p[k - 1] == pytest.approx(0.0, abs=1e-9)
    assert p[2] == pytest.approx(-80.0, abs=0.01)                         # the spur in bin 3
    assert np.all(np.delete(p, [2, k - 1]) < -150)


# ---------------------------------------------------------------- gain over the swing
def gain_run(spec, corner, g0, slope, tilt=0.0, swing=None, op_diff=0.03, swing_diff=1.0):
    """A gain-curve run folder: gain g0 - slope v^2 + tilt v at each level v (dB)."""
    d = spec / "gain" / f"{corner}_gain_curve_1.0"
    d.mkdir(parents=True)
    (d / "cells.spice").write_text(CELLS)
    lines = [f"op_diff_mv = {op_diff}", f"dc_gain_db = {g0:.4f}"]
    for name, v in plots.GAIN_LEVELS:
        if name:
            lines.append(f"dc_gain_at_{name}_db = {g0 - slope * v * v + tilt * v:.4f}")
    worst = min(g0 - slope - tilt, g0 - slope + tilt)
    lines += [f"swing_op_diff_mv = {swing_diff}",
              f"dc_gain_swing_db = {worst if swing is None else swing:.4f}"]
    (d / "run.log").write_text("\n".join(lines) + "\n")
    return d


def gain_spec(tmp_path, **kw):
    spec = tmp_path / "spec"
    gain_run(spec, "tt", 96.0, 1.0, **kw)
    gain_run(spec, "slow", 94.0, 4.0, tilt=0.5)
    return spec


def test_gain_curve_known_answer(tmp_path):
    s = plots.load_gain_curve(str(gain_spec(tmp_path)), plots.corners())
    lv, g = s["data"]["slow"]
    assert list(lv) == [-1, -0.75, -0.5, -0.25, 0, 0.25, 0.5, 0.75, 1]
    assert g[4] == pytest.approx(94.0)
    assert g[0] == pytest.approx(89.5, abs=1e-3)    # 94 - 4 - 0.5 at -1 V
    assert g[-1] == pytest.approx(90.5, abs=1e-3)   # the other end: the tilt's sign kept
    assert s["data"]["tt"][1][0] == pytest.approx(95.0, abs=1e-3)
    assert s["view"] == "extracted core, other blocks schematic"


@pytest.mark.parametrize("bad", ["swing_not_worst", "op_check", "swing_check", "missing_level",
                                 "missing_corner", "garbled"])
def test_gain_curve_bad_input_fails(tmp_path, bad):
    spec = tmp_path / "spec"
    kw = {}
    if bad == "swing_not_worst":
        kw = {"swing": 95.5}
    elif bad == "op_check":
        kw = {"op_diff": 12.0}
    elif bad == "swing_check":
        kw = {"swing_diff": 11.0}
    d = gain_run(spec, "tt", 96.0, 1.0, **kw)
    if bad != "missing_corner":
        gain_run(spec, "slow", 94.0, 4.0)
    if bad == "missing_level":
        (d / "run.log").write_text("\n".join(l for l in (d / "run.log").read_text().splitlines()
                                             if "m075" not in l) + "\n")
    elif bad == "garbled":
        (d / "run.log").write_text((d / "run.log").read_text().replace("dc_gain_at_p050_db = ",
                                                                        "dc_gain_at_p050_db = x"))
    out = tmp_path / "out"
    r = subprocess.run([sys.executable, SCRIPT, "--gain-curve", str(spec), "--gain-curve-run", "t",
                        "--out", str(out)], capture_output=True, text=True)
    assert r.returncode != 0
    assert "gain_swing.png" in r.stderr
    assert pngs(out) == []


def test_gain_curve_alone(tmp_path):
    # --gain-curve with --spec, or without the run's name, is refused before any figure
    spec = gain_spec(tmp_path)
    out = tmp_path / "out"
    for extra in (["--spec", str(spec), "--gain-curve-run", "t"], []):
        r = subprocess.run([sys.executable, SCRIPT, "--gain-curve", str(spec), "--out", str(out)]
                           + extra, capture_output=True, text=True)
        assert r.returncode != 0
    assert pngs(out) == []
