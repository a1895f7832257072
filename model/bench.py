"""The `model` bench (signoff/spolt.toml, a `command` bench): block simulations of the whole
stage at the run's corner and mismatch sample, the model's parameters fitted to them, the
real-number model (model/spolt.sv) run in Icarus, and the model against the transistors.

It runs once for each corner and mismatch sample, in $SIGNOFF_DIR, with the models and
temperature of $SIGNOFF_HEADER and the blocks of $SIGNOFF_NETLIST (the extracted core where
it is drawn, the other leaves' schematics), wired as the benches wire them: cir/spolt.sp's
`spolt` with the next-stage replica of benches/inc/nextstage.sp on each output, 1 kohm
sources. Nothing is read from another bench or run.

Transistor runs (ngspice, one thread; model/timeline.py makes their clock and inputs):
  run 1, the bench's loose tolerances (as sh and sfdr: reltol 1e-4, 0.2 ns max step):
    WARM periods of the normal clock, then the static levels LEVELS, each sampled and held
    for 100 ns with the replica reset to 0 (as in sh and sfdr), read 0.1 ns before ph2
    falls; it ends 90 ns into one more period (a still instant: timeline.quiet), and saves
    every node's voltage there. It starts, as every whole-stage bench does, in a first ph2
    with the stage in its hold state (meas/restart.py START_NET), and the warm-up check
    (meas/warm.py: warm_xp_mv, the top plates' common mode at the end of the last warm-up
    ph1, and warm_cm_mv, the output CM at the end of the last warm-up hold) must find the
    normal state, or the rows' figures are sentinels (static_gain_err_ppm 1e6,
    settle_agreement_pct 100) and nothing is fitted. A 0..1 V ramp across a copy of the sampler's Cs (its w and
    l read from the netlist) gives Cs at the corner, for kT/C.
  run 2, the settle bench's tolerances (reltol 1e-5, vntol 1e-7, abstol 1e-13, 50 ps max
    step), restarted from run 1's saved state (.ic on every node, no uic: the operating
    point solves only the devices' inner nodes):
    the characterisation steps: two large steps (+CHAR_V sampled with the replica reset to
    -CHAR_V, then the mirror, 150 ns holds) and a small step (SMALL_V, replica at
    SMALL_V, 150 ns hold);
    then, at nominal runs only (no mismatch sample), the settle bench's two 2 Vppd steps:
    -1 V held 47 ns, then +1 V held 400 ns (replica at -1 V), then -1 V held 400 ns
    (replica at +1 V).
The fits (meas/modelfit.py) take the static transfer from run 1's levels, and the kick,
slew, dominant pole and doublet from the large characterisation steps (never from the 2 Vppd
steps that they are compared with); the small step gives the small-signal closed-loop
bandwidth, printed. The model then runs the same period list as the transistors' 2 Vppd
steps, and a 1024-point coherent record at 497/1024 of 10 MS/s (2 Vppd, kT/C noise on,
seeded) for sndr_db and sfdr_db.

Figures: settle_agreement_pct (|model - transistors| of the signed settling error at 40 ns,
worst of the two steps, share of 2 V; nominal runs), model_settle_pct and tr_settle_pct
(each one's worst), sndr_db and sfdr_db of the model's record, sfdr_quiet_db and
thd_quiet_db of the same record with the noise off, and the fitted parameters in readable
units. model_params.txt, the waveforms and the model's records stay in
$SIGNOFF_DIR. Any failed simulation, fit or model run exits non-zero.
"""
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))   # the project (or the copy a fault patched)
sys.path.insert(0, ROOT)
from meas import modelfit, restart, spectrum, warm  # noqa: E402
from meas.wave import MeasError, read_wrdata, sample_at  # noqa: E402
from model import run_model, timeline as tl  # noqa: E402

P = tl.Period
WARM = warm.WARM                            # warm-up periods of the normal clock (run 1; benches/gen_stim.py)
LEVELS = [0.0, 1.0, -1.0, 2 / 3, -2 / 3, 1 / 3, -1 / 3]   # static levels, V differential
LEVEL_HOLD = 100e-9                         # held 100 ns: within 2 uV of the final value
CHAR_V = 0.9                                # large characterisation steps: 1.8 Vppd
SMALL_V = 0.05                              # small step: no slewing
STEP_HOLD = 400e-9                          # the settle bench's hold (benches/gen_stim.py)
T_SAVE = 90e-9                              # run 1 ends, and saves its state, 90 ns into a period
T_KEEP = 60e-9                              # run 1 keeps its points from the last warm-up ph1 on
RISE_MID = 0.1e-9                           # ph2's rising edge is 0.2 ns: read from its middle
FS, NREC, KBIN = 10e6, 1024, 497            # the model's record: 497/1024 of fs, coherent
R_SRC_OHM = 1000.0                          # the benches' source resistance, a side
# S1's on-resistance (cir/sampler.sp header: 49 to 87 ohm over the corners); it only sets
# the sampling time constant, about 1 ns against the 47 ns of ph1
R_SW_OHM = 70.0
# Total sampled-and-held noise over bare sqrt(2kT/Cs): the noise bench's estimate (.noise of
# the hold phase plus sampled kT/C) stood at 1.57 to 1.61 times sqrt(2kT/Cs) over the corners
# at 85 C in the last CI run (docs/review.md); the model carries the hold-phase noise so.
NOISE_EXCESS = 1.6
BOLTZMANN = 1.380649e-23


class BenchError(Exception):
    """A simulation, fit or model run that could not be made."""


def env(name):
    v = os.environ.get(name)
    if v is None or (v == "" and name != "SIGNOFF_SEED"):
        raise BenchError(f"{name} is not set")
    return v


# ---------------------------------------------------------------- the period list
def periods(nominal):
    """(run-1 periods, index of the period in which run 1 ends, all periods, indices)."""
    per = [P(0.5 if k % 2 else -0.5, 0.0, 47e-9) for k in range(WARM)]
    lev0 = len(per)
    per += [P(v, 0.0, LEVEL_HOLD) for v in LEVELS]
    save = len(per)
    per.append(P(-CHAR_V, 0.0, 47e-9))
    big = len(per)
    per += [P(CHAR_V, -CHAR_V, 150e-9), P(-CHAR_V, CHAR_V, 150e-9)]
    small = len(per)
    per.append(P(SMALL_V, SMALL_V, 150e-9))
    idx = {"levels": list(range(lev0, lev0 + len(LEVELS))), "save": save, "big": [big, big + 1],
           "small": small, "steps": []}
    if nominal:
        per.append(P(-1.0, 1.0, 47e-9))
        idx["steps"] = [len(per), len(per) + 1]
        per += [P(1.0, -1.0, STEP_HOLD), P(-1.0, 1.0, STEP_HOLD)]
    return per, idx


# ---------------------------------------------------------------- decks
def cell_lines():
    """The stage's wiring and the replica (meas/restart.py stage_lines)."""
    return restart.stage_lines(ROOT)


def cs_size(netlist):
    """w and l of the sampler's Cs (xcsp) in the netlist that signoff supplies."""
    with open(netlist) as f:
        text = f.read()
    m = re.search(r"^\s*xcsp\s+\S+\s+\S+\s+cap_cmim\s+(.*)$", text, re.M | re.I)
    if not m:
        raise BenchError(f"{netlist}: no sampler Cs (xcsp ... cap_cmim)")
    kv = dict(re.findall(r"(\w+)\s*=\s*(\S+)", m.group(1)))
    try:
        return kv["w"], kv["l"]
    except KeyError:
        raise BenchError(f"{netlist}: xcsp has no w or l")


def stim_lines(per, t0):
    """The bench's sources from the period list, cut at t0 (0: from the start), and the bench
    around the stage (meas/restart.py BENCH)."""
    w = tl.waveforms(per)
    c = (lambda p: tl.cut(p, t0)) if t0 > 0 else (lambda p: p)
    return [
        f"vph1 ph1s 0 pwl({tl.pwl(c(w['ph1']), 'vdd')})",
        f"vph2 ph2s 0 pwl({tl.pwl(c(w['ph2']), 'vdd')})",
        f"vinp ip 0 pwl({tl.pwl(c(w['vin']), '0.5', 'vdd/2')})",
        f"vinn in 0 pwl({tl.pwl(c(w['vin']), '-0.5', 'vdd/2')})",
        f"vrstp vrstp 0 pwl({tl.pwl(c(w['vrst']), '0.5', 'vdd/2')})",
        f"vrstn vrstn 0 pwl({tl.pwl(c(w['vrst']), '-0.5', 'vdd/2')})",
    ] + restart.BENCH


def write_run1(d, per, idx, header, netlist):
    s, _ = tl.starts(per)
    t_store = s[idx["levels"][0]]
    t_end = s[idx["save"]] + T_SAVE
    if not tl.quiet(per, t_end):
        raise BenchError("run 1 would end at an edge")
    w, l = cs_size(netlist)
    lines = [f"spolt model bench, run 1: warm-up, static levels, Cs (generated by model/bench.py)",
             f".include {header}", f".include {netlist}"] + cell_lines() + stim_lines(per, 0) + [
        "* Cs at the corner: a copy of the sampler's cap_cmim under a 0..1 V ramp, i = C dv/dt",
        f"xcsm csm 0 cap_cmim w={w} l={l}",
        f"vcsm csm 0 pwl(0 0 {t_store * 1e9:.4f}n 0 {t_end * 1e9:.4f}n 1)",
        ".option klu method=gear reltol=1e-4 rshunt=1e12"] + restart.START_NET + [
        ".control"] + restart.START_CTL + [
        # tstart: only the end of the warm-up, the levels and the end are kept (every node,
        # for the saved state)
        f"tran 0.05n {t_end * 1e9:.4f}n {(t_store - T_KEEP) * 1e9:.4f}n 0.2n",
        f"meas tran ics avg i(vcsm) from={(t_store + 10e-9) * 1e9:.4f}n to={(t_end - 10e-9) * 1e9:.4f}n",
        f"let cs_f = abs(ics) * {t_end - t_store:.6e}",
        'echo "cs_f = $&cs_f" > cs.txt',
        "wrdata run1_wave.txt v(outp) v(outn) v(x1.vocm) v(x1.xp) v(x1.xn)",
        "set filetype=binary",
        "write state.raw",
        ".endc", ".end"]
    with open(os.path.join(d, "run1.sp"), "w") as f:
        f.write("\n".join(lines) + "\n")
    return t_store, t_end


def write_run2(d, per, t0, header, netlist):
    _, t_stop = tl.starts(per)
    lines = [f"spolt model bench, run 2: steps from run 1's state (generated by model/bench.py)",
             f".include {header}", f".include {netlist}"] + cell_lines() + stim_lines(per, t0) + [
        ".include state.ic",
        # the settle bench's tolerances (docs/benches.md, "settle", D13)
        ".option klu method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13 rshunt=1e12",
        ".save v(outp) v(outn) v(x1.vocm)",
        ".control",
        f"tran 0.05n {(t_stop - t0) * 1e9:.4f}n 0 0.05n",
        "wrdata run2_wave.txt v(outp) v(outn) v(x1.vocm)",
        ".endc", ".end"]
    with open(os.path.join(d, "run2.sp"), "w") as f:
        f.write("\n".join(lines) + "\n")


def ngspice(d, deck):
    restart.ngspice(d, deck)


def write_state(d, t_end):
    """run 1's saved state (state.raw) as the .ic lines of run 2 (state.ic): meas/restart.py."""
    return restart.write_state(os.path.join(d, "state.raw"), os.path.join(d, "state.ic"), t_end,
                               "model/bench.py")


# ---------------------------------------------------------------- figures
def read_cs(d):
    try:
        txt = open(os.path.join(d, "cs.txt")).read()
        cs = float(txt.split("=")[1])
    except (OSError, IndexError, ValueError):
        raise BenchError("Cs measurement missing or unparsed (cs.txt)")
    if not 0.5e-12 < cs < 2e-12:
        raise BenchError(f"Cs = {cs} F: not the sampler's 1 pF")
    return cs


def hold_record(t, vd, per, k, t_shift):
    """(t, v) of period k's hold, t from the middle of ph2's rising edge."""
    s, _ = tl.starts(per)
    tr = s[k] + tl.PH2_ON + RISE_MID - t_shift
    tf = s[k] + tl.PH2_ON + per[k].hold - t_shift
    m = (t >= tr - 1e-9) & (t <= tf)
    if m.sum() < 100:
        raise BenchError(f"period {k}: {m.sum()} points in its hold")
    return t[m] - tr, vd[m], tr


def signed_error_pct(t, v, t_read=40e-9, step_v=2.0):
    """The settle bench's error of one hold, with its sign: (v(t_read) - v_final) / step_v
    * 100, t from the middle of ph2's rising edge, v_final the hold's last value (just
    before ph2 falls, as meas/settle_post.py reads it)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size:
        raise BenchError("a hold record with fewer than two points or unequal lengths")
    vf = float(v[-1])
    mag = modelfit.settling_error_pct(t, v, 0.0, vf, step_v=step_v, t_read=t_read)
    return math.copysign(mag, float(sample_at(t, v, [t_read])[0]) - vf)


def agreement(pairs):
    """(worst |transistors|, worst |model|, worst |model - transistors|) over the steps'
    (transistors, model) signed settling errors: the difference is taken step by step, so
    a model that settles from the wrong side does not agree by its magnitude alone."""
    if not pairs:
        raise BenchError("no steps to compare")
    for e_t, e_m in pairs:
        if not (math.isfinite(e_t) and math.isfinite(e_m)):
            raise BenchError("a non-finite settling error")
    return (max(abs(e_t) for e_t, _ in pairs), max(abs(e_m) for _, e_m in pairs),
            max(abs(e_m - e_t) for e_t, e_m in pairs))


# The tail fits (meas/modelfit.py fit_tail): errors below 5 uV (0.00025% of the step, a
# twentieth of the agreement row) weigh as 5 uV, so that a structure of a few uV in the
# late tail (a mismatch sample's small opposite-signed doublet) does not steer the fit; a
# tail that two exponentials describe only roughly (relative rms residual up to 2) is still
# fitted, and the residual is printed: the agreement row judges the outcome.
TAIL_FLOOR_V = 5e-6
TAIL_MAX_RESID = 2.0

def dyn_f_cl(dyn):
    """Closed-loop bandwidth of the large step's linear settling, 1/(2 pi TAU1) = beta f_u."""
    return 1 / (2 * math.pi * dyn["TAU1"])


DYN = ("T_K", "KAPPA", "SR", "V_L", "TAU1", "A_D", "TAU_D")


def symmetric(fits):
    """The model is symmetric: its dynamic parameters are the mean of the rising and the
    falling characterisation step's fits (the transistors' two directions differ by a few
    percent in slew and tail). A doublet found in one direction only counts with A_D = 0 in
    the other, at the time constant of the one that has it."""
    if len(fits) != 2:
        raise BenchError(f"{len(fits)} characterisation steps, expected 2")
    out = {k: (fits[0][k] + fits[1][k]) / 2 for k in DYN if k != "TAU_D"}
    out["RESID_REL"] = max(f["RESID_REL"] for f in fits)
    out["SR_PHYS"] = (fits[0]["SR_PHYS"] + fits[1]["SR_PHYS"]) / 2
    out["RINGING"] = any(f["RINGING"] for f in fits)
    with_d = [f for f in fits if f["A_D"] != 0]
    out["TAU_D"] = sum(f["TAU_D"] for f in with_d) / len(with_d) if with_d else fits[0]["TAU_D"]
    return out


def model_record(params, fin, workdir, seed):
    """The model's NREC held samples of a 2 Vppd sine at fin (the last NREC periods)."""
    recs, _ = run_model.run(params, [f"sine 1.0 {fin:.9g} {NREC}"], workdir, seed=seed, wave=False)
    held = np.asarray(recs.vout)[-NREC:]
    if held.size != NREC:
        raise BenchError(f"the model's record has {held.size} samples, not {NREC}")
    return held


def main():
    d = env("SIGNOFF_DIR")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    temp_c = float(env("SIGNOFF_TEMP"))
    seed = env("SIGNOFF_SEED")
    nominal = seed == ""
    per, idx = periods(nominal)

    # ---- run 1: static levels, Cs, the saved state
    t_store, t_end = write_run1(d, per, idx, header, netlist)
    ngspice(d, "run1.sp")
    write_state(d, t_end)
    cs = read_cs(d)
    t1, (op1, on1, vocm1, xp1, xn1) = read_wrdata(os.path.join(d, "run1_wave.txt"), 5)
    s, _ = tl.starts(per)
    # the stage's normal state at the end of the warm-up (meas/warm.py): the last warm-up
    # hold ends 2 ns before the first level's period, its sample phase 50 ns earlier; away
    # from it, the rows' figures are sentinels and nothing else is fitted
    t_cm = s[idx["levels"][0]] - 2.1e-9
    xp_mv, cm_mv = warm.deviations(t1, xp1, xn1, restart.vcm_in_op(d), op1, on1, vocm1,
                                   t_xp=t_cm - 50e-9, t_cm=t_cm)
    for line in warm.report(xp_mv, cm_mv):
        print(line)
    if not warm.normal(xp_mv, cm_mv):
        print("static_gain_err_ppm = 1000000")
        if nominal:
            print("settle_agreement_pct = 100")
        return
    t_lev = [s[k] + tl.PH2_ON + per[k].hold - 0.1e-9 for k in idx["levels"]]
    held = sample_at(t1, op1 - on1, t_lev)
    static = modelfit.fit_static(LEVELS, held)

    # ---- run 2: characterisation steps (and the 2 Vppd steps at nominal runs)
    write_run2(d, per, t_end, header, netlist)
    ngspice(d, "run2.sp")
    t2, (op2, on2, _) = read_wrdata(os.path.join(d, "run2_wave.txt"), 3)
    vd2 = op2 - on2
    bigs = [hold_record(t2, vd2, per, k, t_end)[:2] + (per[k].vrst,) for k in idx["big"]]

    def fit_both(by_data):
        return [modelfit.fit_step(tb, vb, float(vb[-1]), vl, 0.0, floor=TAIL_FLOOR_V,
                                  max_resid_rel=TAIL_MAX_RESID, timed_by_data=by_data)
                for tb, vb, vl in bigs]
    fits = fit_both(False)
    if any(f["RINGING"] for f in fits):
        # one direction passes its final value after the slew: both are timed by the data,
        # so that the mean of the two is taken between fits of one kind
        fits = fit_both(True)
    dyn = symmetric(fits)
    ts, vs_, _ = hold_record(t2, vd2, per, idx["small"], t_end)
    # from 5 ns after ph2's rise: past the edge, the switches' charge and the small kick
    small = modelfit.fit_small_step(ts, vs_, float(vs_[-1]), 0.0, offset=5e-9, floor=TAIL_FLOOR_V,
                                    max_resid_rel=TAIL_MAX_RESID)

    params = {k: static[k] for k in ("VOS", "E_LIN", "H2", "H3")}
    params.update({k: dyn[k] for k in ("T_K", "KAPPA", "SR", "V_L", "TAU1", "A_D", "TAU_D")})
    params.update({"R_SRC_OHM": R_SRC_OHM, "R_SW_OHM": R_SW_OHM, "CS_F": cs, "TEMP_C": temp_c,
                   "NOISE_EXCESS": NOISE_EXCESS})
    with open(os.path.join(d, "model_params.txt"), "w") as f:
        f.write(f"# fitted by model/bench.py at corner {os.environ.get('SIGNOFF_CORNER', '?')}"
                f", sample {seed or 'nominal'}\n")
        for k, v in params.items():
            f.write(f"{k} = {v:.9g}\n")

    # ---- the model: the 2 Vppd steps, and the 1024-point record
    print(f"cs_pf = {cs * 1e12:.4f}")
    print(f"static_resid_uv = {static['RESID_RMS_V'] * 1e6:.3f}")
    print(f"offset_mv = {static['VOS'] * 1e3:.4f}")
    print(f"gain_err_ppm = {-static['E_LIN'] * 1e6:.2f}")
    # its magnitude, for the row model_gain_error (signoff/spolt.toml)
    print(f"static_gain_err_ppm = {abs(static['E_LIN']) * 1e6:.2f}")
    print(f"h3_ppm = {static['H3'] * 1e6:.3f}")
    print(f"sr_v_per_us = {dyn['SR_PHYS'] * 1e-6:.2f}")
    # the model's SR: the slope of the slew itself, or, where the transistors' output passes
    # its final value after the slew (ringing = 1), the mean rate that times the model's tail
    # by the data (meas/modelfit.py, _ringing_tail)
    print(f"model_sr_v_per_us = {dyn['SR'] * 1e-6:.2f}")
    print(f"ringing = {int(dyn['RINGING'])}")
    print(f"kappa = {dyn['KAPPA']:.4f}")
    print(f"t_k_ns = {dyn['T_K'] * 1e9:.3f}")
    print(f"v_l_mv = {dyn['V_L'] * 1e3:.2f}")
    print(f"tau1_ns = {dyn['TAU1'] * 1e9:.4f}")
    print(f"doublet_share_ppm = {dyn['A_D'] * 1e6:.2f}")
    print(f"tau_d_ns = {dyn['TAU_D'] * 1e9:.2f}")
    print(f"f_cl_mhz = {dyn_f_cl(dyn) * 1e-6:.2f}")
    print(f"f_cl_small_mhz = {small['F_CL_HZ'] * 1e-6:.2f}")
    print(f"tail_resid = {dyn['RESID_REL']:.4f}")

    mdir_steps, mdir_rec = os.path.join(d, "model_steps"), os.path.join(d, "model_record")
    nseed = int(seed) if seed else 0
    if nominal:
        steps = idx["steps"]
        # the model runs the same periods as the transistors, from the first level on
        first = idx["levels"][0]
        sub = per[first:]
        lines = [f"{p.vin:.9g} {p.vrst:.9g} {p.hold * 1e9:.6g}" for p in sub]
        params_q = dict(params, NOISE_ON=0)
        _, wave = run_model.run(params_q, lines, mdir_steps, seed=nseed, wave=True)
        pairs = []
        for k, name in zip(steps, ("up", "down")):
            tk, vk, _ = hold_record(t2, vd2, per, k, t_end)
            mw = (wave or {}).get(k - first)
            if mw is None:
                raise BenchError(f"the model wrote no waveform for step period {k - first}")
            e_t, e_m = signed_error_pct(tk, vk), signed_error_pct(*mw)
            print(f"step_{name}_tr_pct = {e_t:.6f}")
            print(f"step_{name}_model_pct = {e_m:.6f}")
            pairs.append((e_t, e_m))
        worst_t, worst_m, agree = agreement(pairs)
        print(f"tr_settle_pct = {worst_t:.6f}")
        print(f"model_settle_pct = {worst_m:.6f}")
        print(f"settle_agreement_pct = {agree:.6f}")

    fin = KBIN * FS / NREC
    held_m = model_record(dict(params, NOISE_ON=1), fin, mdir_rec, nseed + 1)
    np.savetxt(os.path.join(d, "model_record.txt"), held_m, header="model/bench.py: the model's held samples, 497/1024 fs")
    print(f"sndr_db = {spectrum.sndr_db(held_m, KBIN):.3f}")
    print(f"sfdr_db = {spectrum.sfdr_dbc(held_m, KBIN):.3f}")
    # the same record with the noise off: the distortion alone, to compare with the
    # transistors' transient (whose devices are silent: `make sfdr1024`)
    quiet = model_record(dict(params, NOISE_ON=0), fin, mdir_rec + "_quiet", nseed + 1)
    np.savetxt(os.path.join(d, "model_record_quiet.txt"), quiet,
               header="model/bench.py: the model's held samples, 497/1024 fs, noise off")
    print(f"sfdr_quiet_db = {spectrum.sfdr_dbc(quiet, KBIN):.3f}")
    print(f"thd_quiet_db = {spectrum.thd_db(quiet, KBIN):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasError, run_model.ModelError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)
