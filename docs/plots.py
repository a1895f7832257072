"""The datasheet's curves of Spolt, drawn from the folders of one `signoff run` of
signoff/spolt.toml.

    python3 docs/plots.py --spec DIR --run "LABEL" [--rec1024 FILE [--rec1024-run "LABEL"]]
                          [--model-corners tt,slow,...] --out docs/
    python3 docs/plots.py --gain-curve DIR --gain-curve-run "LABEL" --out docs/

DIR is the run's `spec` folder (build/signoff/spolt/spec of the run: BENCH/CORNER/ below it),
LABEL names the run on every figure (for example "CI run of commit abc1234, 2026-12-25").
Four PNG files of 700 x 450 px are written into the --out folder:
- settle_steps.png: the hold settling of the `model` bench's two 2 Vppd steps, |v(t) -
  v(end of hold)| from ph2's rise, transistors (run 2 of model/bench.py, run2_wave.txt) and
  the real-number model (model_steps/wave.txt), at the corner whose transistor settling
  error at 40 ns is the worst of the nominal `model` runs (step_up_tr_pct and
  step_down_tr_pct of their command.log; --model-corners narrows the corners, and the
  figure lists those it compared), with the 0.025% band of a 2 V step and the 40 ns read
  instant.
- spectrum.png: the transistors' 64-point spectrum of the `sfdr` bench at the corner of
  lowest SFDR, and the model's 1024-point spectrum of the `model` bench at tt
  (model_record.txt); with --rec1024, also the transistors' 1024-point spectrum of a
  `make sfdr1024` run (its held_1024.txt, in that run's folder beside its cells.spice;
  --rec1024-run names that run on the figure).
- loops.png: magnitude and phase of the differential loop gain (hold) and of the
  common-mode loop gain (hold, and the sample configuration) of the `loop` bench at every
  corner, each unity crossing marked.
- powerup.png: the `powerup` bench at every corner: the supply, the output CM against vocm
  and the held differential sample at each end of hold.

With --gain-curve DIR (the spec folder of a `make gain-curve` run: the `gain` bench at tt
and slow with gain_curve = 1) only one figure is drawn, and --spec is not needed:
- gain_swing.png: the DC gain in the hold configuration against the differential output
  level, -1 to +1 V in steps of 0.25 V (dc_gain_at_*_db, and dc_gain_db at zero), at tt
  and slow (as Bult and Geelen, "A fast-settling CMOS op amp for SC circuits with 90-dB DC
  gain", draw theirs), with the 84 dB limit of the dc_gain and dc_gain_swing rows;
  --gain-curve-run names that run on the figure. Each run's dc_gain_swing_db must be the
  worse of its +-1 V points, and its operating-point checks (op_diff_mv, swing_op_diff_mv)
  within 10 mV.

The figures are the benches' own measurements, taken through their code: model/bench.py
(periods, hold_record, signed_error_pct), model/run_model.py (the model's file reader),
meas/sfdr_post.py (the held samples' instants), meas/spectrum.py, meas/loop_post.py and
meas/loopgain.py (Middlebrook's combination, the crossings), meas/powerup_post.py (the
records and the power-up figure). Each figure's numbers are checked against what its run
printed: the settling errors at 40 ns, the SFDRs, the phase margins and the power-up times
must agree to the printed decimals. Each figure names the run, its corners (from
signoff/spolt.limits.toml) and the view, read from each run folder's cells.spice: signoff
writes the core's extraction there under "* spolt_core, extracted by the project".

Every input is read and checked before anything is drawn: a missing folder or file, a file
that cannot be read, a figure that does not agree with its run's log, or folders of one
figure in different views exit non-zero with the reason, and no figure is written.
matplotlib is imported only to draw (the project imports it nowhere else; CI does not
install it, and tests/test_plots.py does not need it).
"""
import argparse
import math
import os
import re
import sys
import textwrap
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import loop_post, loopgain, powerup_post, sfdr1024_post, sfdr_post, spectrum  # noqa: E402
from meas.sinefit import LSB_V  # noqa: E402
from meas.wave import MeasError, read_wrdata, sample_at  # noqa: E402
from model import bench, run_model, timeline  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "spolt.limits.toml")
SIZE_IN, DPI = (7.0, 4.5), 100          # 700 x 450 px
FONT = 7
TITLE_CHARS = 128                       # title line length at this font and width
BAND_PCT = 0.025                        # the settling limit, share of the 2 Vppd step
STEP_V = 2.0
T_READ = 40e-9                          # the settling read instant, from ph2's rise
T_PLOT = 100e-9                         # the settling plot's span
# the settle check: the hold waveform must give back the signed errors that the run logged
# (printed with 6 decimals in percent)
LOG_TOL_PCT = 2e-6
COLORS = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange", "tab:brown")
FIGURES = ("settle_steps.png", "spectrum.png", "loops.png", "powerup.png")
# the gain-curve figure (--gain-curve): its corners and output levels (the gain deck's
# level names with gain_curve = 1), and the checks its runs must have passed
GAIN_CURVE_CORNERS = ("tt", "slow")
GAIN_LEVELS = (("m100", -1.0), ("m075", -0.75), ("m050", -0.5), ("m025", -0.25), (None, 0.0),
               ("p025", 0.25), ("p050", 0.5), ("p075", 0.75), ("p100", 1.0))
GAIN_LIMIT_DB = 84.0
OP_CHECK_MV = 10.0


class PlotError(Exception):
    """An input that is missing or cannot be read: no figure is drawn."""


# ---------------------------------------------------------------- inputs and labels
def need_dir(path, what):
    if not os.path.isdir(path):
        raise PlotError(f"missing folder {path} ({what})")
    return path


def need_file(path, what):
    if not os.path.isfile(path):
        raise PlotError(f"missing file {path} ({what})")
    return path


def corners():
    """{name: (process, vdd, temp)} of the specification's corners, in its order."""
    need_file(LIMITS, "the specification's corners")
    with open(LIMITS, "rb") as f:
        data = tomllib.load(f)
    out = {}
    for c in data.get("corner", []):
        try:
            out[c["name"]] = (c["process"], float(c["vdd"]), float(c["temp"]))
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{LIMITS}: a corner without name, process, vdd or temp")
    if not out:
        raise PlotError(f"{LIMITS}: no corners")
    return out


def corner_text(name, table):
    p, vdd, temp = table[name]
    return f"{name} ({p}, {vdd:.1f} V, {temp:g} C)"


def view_of(folder):
    """The view of one run folder, from the cells signoff gave its run (cells.spice)."""
    path = need_file(os.path.join(folder, "cells.spice"), "the cells of the run: its view")
    with open(path) as f:
        text = f.read()
    if re.search(r"^\*\s*spolt_core, extracted", text, re.M):
        return "extracted core, other blocks schematic"
    if re.search(r"^\s*\.subckt\s+ota_fc\b", text, re.M | re.I):
        return "schematic"
    raise PlotError(f"{path}: neither the core's extraction nor its schematic: the view is unknown")


def one_view(folders):
    views = {view_of(d) for d in folders}
    if len(views) != 1:
        raise PlotError(f"the runs of one figure are in different views: {sorted(views)}")
    return views.pop()


def read_log(path, names):
    """The named `name = number` figures of a run's log; any other line is skipped."""
    need_file(path, "the run's printed figures")
    found = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if m and m.group(1) in names:
                try:
                    v = float(m.group(2))
                except ValueError:
                    raise PlotError(f"{path}: unparsed value of {m.group(1)}: {m.group(2)!r}")
                if not math.isfinite(v):
                    raise PlotError(f"{path}: {m.group(1)} is not finite")
                found[m.group(1)] = v
    missing = [n for n in names if n not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)} (the run did not finish?)")
    return found


def check_logged(folder, log, name, value, decimals):
    """The figure drawn must be the one the run printed (to the decimals it printed)."""
    logged = read_log(os.path.join(folder, log), [name])[name]
    if abs(value - logged) > 0.6 * 10.0 ** -decimals:
        raise PlotError(f"{folder}: {name} reads {value:.{decimals + 2}f} from the waveforms, "
                        f"the run logged {logged:.{decimals}f} in {log}")


# ---------------------------------------------------------------- settling of the 2 Vppd steps
STEP_NAMES = ("up", "down")


def worst_settle_corner(spec, names):
    """(corner, {corner: worst |transistor settling error| in %}) over the nominal `model`
    runs of the named corners (step_up_tr_pct, step_down_tr_pct of their command.log)."""
    if not names:
        raise PlotError("no corners to choose the settling plot's corner from")
    worst = {}
    for c in names:
        d = need_dir(os.path.join(spec, "model", c), "the model bench's nominal run")
        f = read_log(os.path.join(d, "command.log"), [f"step_{s}_tr_pct" for s in STEP_NAMES])
        worst[c] = max(abs(v) for v in f.values())
    return max(worst, key=lambda c: worst[c]), worst


def model_step_waves(d, per, idx):
    """The model's hold waveforms {global period index: (t, v)} of the two steps, read from
    model_steps/ (stim.txt, wave.txt) by model/run_model.py's own readers."""
    md = need_dir(os.path.join(d, "model_steps"), "the model's step run")
    stim = need_file(os.path.join(md, "stim.txt"), "the model's period list")
    wave = need_file(os.path.join(md, "wave.txt"), "the model's hold waveforms")
    first = idx["levels"][0]
    holds = run_model.stim_holds(stim)
    want = [p.hold * 1e9 for p in per[first:]]
    if len(holds) != len(want) or not np.allclose(holds, want, rtol=0, atol=1e-6):
        raise PlotError(f"{stim}: not the period list of model/bench.py from its first level")
    try:
        waves = run_model.read_waves(wave, holds)
    except run_model.ModelError as e:
        raise PlotError(str(e))
    return {k: waves[k - first] for k in idx["steps"]}


def load_settle(spec, names, table):
    corner, worst = worst_settle_corner(spec, names)
    d = os.path.join(spec, "model", corner)
    log = read_log(os.path.join(d, "command.log"),
                   [f"step_{s}_{w}_pct" for s in STEP_NAMES for w in ("tr", "model")])
    per, idx = bench.periods(True)
    t_end = timeline.starts(per)[0][idx["save"]] + bench.T_SAVE    # run 2's time 0
    t2, (op, on, _) = read_wrdata(need_file(os.path.join(d, "run2_wave.txt"), "run 2's waveforms"), 3)
    waves = model_step_waves(d, per, idx)
    steps = []
    for k, s in zip(idx["steps"], STEP_NAMES):
        tt, vt, _ = bench.hold_record(t2, op - on, per, k, t_end)
        tm, vm = waves[k]
        e_t, e_m = bench.signed_error_pct(tt, vt), bench.signed_error_pct(tm, vm)
        if abs(e_t - log[f"step_{s}_tr_pct"]) > LOG_TOL_PCT:
            raise PlotError(f"{d}: the transistors' step {s} reads {e_t:.6f}% from run2_wave.txt, "
                            f"the run logged {log[f'step_{s}_tr_pct']:.6f}%")
        if abs(e_m - log[f"step_{s}_model_pct"]) > LOG_TOL_PCT:
            raise PlotError(f"{d}: the model's step {s} reads {e_m:.6f}% from model_steps/wave.txt, "
                            f"the run logged {log[f'step_{s}_model_pct']:.6f}%")
        steps.append({"name": s, "vin": per[k].vin, "vload": per[k].vrst,
                      "tr": (tt, np.abs(vt - vt[-1]), e_t),
                      "model": (tm, np.abs(vm - vm[-1]), e_m)})
    return {"corner": corner, "worst": worst, "names": list(names), "steps": steps,
            "view": view_of(d), "table": table}


# ---------------------------------------------------------------- spectra
def dbc(x, k):
    """(f/fs, power of each bin of the one-sided spectrum over the tone's, dB), DC left out;
    the record's checks and powers are meas/spectrum.py's."""
    p = spectrum.bin_powers(x, k)
    n = np.asarray(x).size
    floor = p[k] * 1e-25
    return np.arange(1, p.size) / n, 10 * np.log10(np.maximum(p[1:], floor) / p[k])


def sfdr_held(d):
    """The 64 held samples of an sfdr run, read as meas/sfdr_post.py reads them."""
    t, (op, on, _) = read_wrdata(need_file(os.path.join(d, "sfdr_wave.txt"), "the sfdr bench's waveforms"), 3)
    th = np.arange(sfdr_post.FIRST, sfdr_post.FIRST + sfdr_post.N) * sfdr_post.T + sfdr_post.T_HELD
    return sample_at(t, op - on, th)


def read_model_record(path):
    need_file(path, "the model's 1024-point record")
    try:
        x = np.loadtxt(path, comments="#", ndmin=1)
    except ValueError as e:
        raise PlotError(f"{path}: unparsed: {e}")
    if x.ndim != 1 or x.size != bench.NREC or not np.all(np.isfinite(x)):
        raise PlotError(f"{path}: {x.size} values, expected {bench.NREC} finite held samples")
    return x


def read_held1024(path):
    """The held samples of a `make sfdr1024` run (meas/sfdr1024_post.py writes them: record,
    read instant, held differential output)."""
    need_file(path, "the transistors' 1024-point record")
    try:
        a = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as e:
        raise PlotError(f"{path}: unparsed: {e}")
    n = bench.NREC
    if a.shape != (n, 3) or not np.all(np.isfinite(a)):
        raise PlotError(f"{path}: {a.shape[0]} rows of {a.shape[1]} columns, expected {n} of 3")
    if not np.array_equal(a[:, 0], np.arange(n)):
        raise PlotError(f"{path}: records not numbered 0..{n - 1}")
    want = (sfdr1024_post.FIRST + np.arange(n)) * sfdr1024_post.T + sfdr1024_post.T_HELD
    if np.max(np.abs(a[:, 1] - want)) > 1e-11:
        raise PlotError(f"{path}: read instants are not the ends of hold of periods "
                        f"{sfdr1024_post.FIRST}..{sfdr1024_post.FIRST + n - 1}")
    return a[:, 2]


def load_spectrum(spec, names, table, rec1024, rec1024_run):
    sfdr = {}
    for c in names:
        d = need_dir(os.path.join(spec, "sfdr", c), "the sfdr bench's run")
        held = sfdr_held(d)
        sfdr[c] = (spectrum.sfdr_dbc(held, sfdr_post.K), held, d)
        check_logged(d, "post.log", "sfdr_dbc", sfdr[c][0], 3)
    worst = min(sfdr, key=lambda c: sfdr[c][0])
    s_tr, held, d_tr = sfdr[worst]
    dm = need_dir(os.path.join(spec, "model", "tt"), "the model bench's run at tt")
    xm = read_model_record(os.path.join(dm, "model_record.txt"))
    check_logged(dm, "command.log", "sfdr_db", spectrum.sfdr_dbc(xm, bench.KBIN), 3)
    out = {"table": table, "corner": worst, "names": list(names), "view": view_of(d_tr),
           "tr64": (dbc(held, sfdr_post.K), s_tr),
           "model": (dbc(xm, bench.KBIN), spectrum.sfdr_dbc(xm, bench.KBIN)), "rec1024": None}
    if rec1024:
        x = read_held1024(rec1024)
        out["rec1024"] = (dbc(x, bench.KBIN), spectrum.sfdr_dbc(x, bench.KBIN),
                          view_of(os.path.dirname(os.path.abspath(rec1024))), rec1024_run)
    return out


# ---------------------------------------------------------------- loop gains
# (file stem, vectors of its voltage run, name, the phase margin meas/loop_post.py prints)
LOOPS = (("loop_dm", 6, "differential, hold", "pm_deg"),
         ("loop_cmh", 4, "common mode, hold", "cm_pm_hold_deg"),
         ("loop_cms", 4, "common mode, sample config.", "cm_pm_sample_deg"))


def unwrapped_phase(t):
    """The phase of T in degrees as meas/loopgain.py reads it: unwrapped from the lowest
    frequency, started in (-180, 180]."""
    ph = np.degrees(np.unwrap(np.angle(t)))
    return ph - 360.0 * round(ph[0] / 360.0)


def load_loops(spec, names, table):
    folders = [need_dir(os.path.join(spec, "loop", c), "the loop bench's run") for c in names]
    data = {}
    for stem, nv, _, logged in LOOPS:
        for c, d in zip(names, folders):
            f, t, _ = loop_post.loop(d, stem, nv)
            pm, fc = loopgain.worst_pm(f, t)
            check_logged(d, "post.log", logged, pm, 2)
            data[stem, c] = (f, t, loopgain.phase_margins(f, t), pm, fc)
    return {"table": table, "names": list(names), "view": one_view(folders), "data": data}


# ---------------------------------------------------------------- power-up
def load_powerup(spec, names, table):
    folders = [need_dir(os.path.join(spec, "powerup", c), "the powerup bench's run") for c in names]
    data = {}
    for c, d in zip(names, folders):
        t, (vdd, op, on, vocm, vbn) = read_wrdata(
            need_file(os.path.join(d, "powerup_wave.txt"), "the powerup bench's waveforms"), 5)
        r = powerup_post.powerup(t, vdd, op, on, vocm, vbn)
        check_logged(d, "post.log", "powerup_us", r["figure"], 4)
        # the records as meas/powerup_post.py takes them: the end of each hold
        nrec = int(np.floor((t[-1] - powerup_post.T_HELD) / powerup_post.T)) + 1
        tr = np.arange(nrec) * powerup_post.T + powerup_post.T_HELD
        data[c] = {"t": t, "vdd": vdd, "tr": tr, "held": sample_at(t, op - on, tr),
                   "cm": sample_at(t, (op + on) / 2 - vocm, tr), "r": r}
    return {"table": table, "names": list(names), "view": one_view(folders), "data": data}


# ---------------------------------------------------------------- DC gain over the swing
def gain_curve_folder(spec, corner):
    """The gain bench's run folder of one corner in a gain-curve run: signoff names it
    CORNER_gain_curve_1.0 (the --at parameter); a run without the parameter has no curve."""
    d = os.path.join(spec, "gain")
    need_dir(d, "the gain bench's runs")
    want = f"{corner}_gain_curve_1.0"
    if not os.path.isdir(os.path.join(d, want)):
        raise PlotError(f"missing folder {os.path.join(d, want)} (the gain bench at {corner} "
                        f"with gain_curve = 1: make gain-curve)")
    return os.path.join(d, want)


def gain_curve(folder):
    """(levels in V, gains in dB) of one gain run, checked against its own figures."""
    names = [f"dc_gain_at_{n}_db" for n, _ in GAIN_LEVELS if n] + [
        "dc_gain_db", "dc_gain_swing_db", "op_diff_mv", "swing_op_diff_mv"]
    log = read_log(os.path.join(folder, "run.log"), names)
    for k in ("op_diff_mv", "swing_op_diff_mv"):
        if log[k] > OP_CHECK_MV:
            raise PlotError(f"{folder}: {k} = {log[k]:g} mV, over the {OP_CHECK_MV:g} mV check")
    lv = np.array([v for _, v in GAIN_LEVELS])
    g = np.array([log[f"dc_gain_at_{n}_db"] if n else log["dc_gain_db"] for n, _ in GAIN_LEVELS])
    worst = min(log["dc_gain_at_m100_db"], log["dc_gain_at_p100_db"])
    if abs(worst - log["dc_gain_swing_db"]) > 1e-3:
        raise PlotError(f"{folder}: dc_gain_swing_db {log['dc_gain_swing_db']:g} is not the worse "
                        f"of the +-1 V points ({worst:g})")
    return lv, g


def load_gain_curve(spec, table):
    folders = [gain_curve_folder(spec, c) for c in GAIN_CURVE_CORNERS]
    data = {c: gain_curve(d) for c, d in zip(GAIN_CURVE_CORNERS, folders)}
    return {"table": table, "names": list(GAIN_CURVE_CORNERS), "view": one_view(folders), "data": data}


# ---------------------------------------------------------------- drawing
def _mpl():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": FONT, "axes.titlesize": FONT, "legend.fontsize": FONT - 1,
                         "figure.titlesize": FONT + 1, "savefig.dpi": DPI})
    return plt


def _title(fig, what, label, where):
    """The figure's title lines: what it is, the run, its corners and view."""
    lines = [what, f"Run: {label}", where]
    text = "\n".join(textwrap.fill(l, TITLE_CHARS, subsequent_indent="  ") for l in lines)
    fig.suptitle(text, x=0.01, ha="left", fontsize=FONT + 0.5)
    return text.count("\n") + 1


def _layout(fig, nlines):
    """tight_layout below the title (matplotlib makes room for the suptitle itself)."""
    fig.tight_layout(pad=0.4)
    fig.subplots_adjust(top=fig.subplotpars.top - 0.025)


def _save(fig, plt, path):
    tmp = path + ".tmp.png"
    fig.savefig(tmp, dpi=DPI)
    plt.close(fig)
    os.replace(tmp, path)


def draw_settle(plt, s, label):
    fig, ax = plt.subplots(figsize=SIZE_IN)
    table = s["table"]
    mlabel = "model"
    for st, col in zip(s["steps"], COLORS):
        name = f"to {st['vin']:+g} V, load at {st['vload']:+g} V"
        for key, ls, who in (("tr", "-", "transistors"), ("model", "--", mlabel)):
            t, e, e40 = st[key]
            m = t <= T_PLOT
            ax.semilogy(t[m] * 1e9, np.maximum(e[m], 1e-9), ls, color=col, lw=1,
                        label=f"{name}, {who}: {e40:+.5f}% at 40 ns")
    band = BAND_PCT / 100 * STEP_V
    ax.axhline(band, color="k", lw=0.8, ls=":")
    ax.text(T_PLOT * 1e9 * 0.99, band * 1.15, f"{BAND_PCT}% of {STEP_V:g} V ({band * 1e6:.0f} uV)",
            ha="right", va="bottom")
    ax.axvline(T_READ * 1e9, color="k", lw=0.8, ls="-.")
    ax.text(T_READ * 1e9 + 1, 1.0, "40 ns read instant", va="top")
    ax.set_xlim(0, T_PLOT * 1e9)
    ax.set_ylim(1e-7, 3)
    ax.set_xlabel("time from ph2's rise (ns)")
    ax.set_ylabel("|v(t) - v(end of hold)|, differential (V)")
    ax.grid(True, which="major", lw=0.3)
    ax.legend(loc="upper right", bbox_to_anchor=(1.0, 0.92))
    worst = ", ".join(f"{c} {s['worst'][c]:.5f}%" for c in s["names"])
    model = "the real-number model with the parameters fitted in this run"
    n = _title(fig, "Hold settling of the model bench's two 2 Vppd steps (400 ns holds): transistors solid, "
                    "model dashed",
               label, f"Corner {corner_text(s['corner'], table)}: the worst transistor settling error at 40 ns "
                      f"of the nominal model runs ({worst}). Transistors: {s['view']}; model: {model}.")
    _layout(fig, n)
    return fig


def _spectrum_panel(ax, f, p, sfdr, color, label, stems):
    if stems:
        ax.vlines(f, -300.0, p, color=color, lw=1)
        ax.plot(f, p, "o", color=color, ms=2.5, label=label)
    else:
        ax.plot(f, p, "-", color=color, lw=0.6, label=label)
    ax.axhline(-sfdr, color=color, lw=0.8, ls=":")
    # the largest spur: the tone's bin is the only one at 0 dBc
    spur = np.argmax(np.where(p < -1e-9, p, -np.inf))
    ax.plot(f[spur], p[spur], "v", color=color, ms=5, mfc="none")
    ax.annotate(f"SFDR {sfdr:.1f} dBc", (f[spur], p[spur]), xytext=(-4, 6),
                textcoords="offset points", ha="right", color=color, zorder=5,
                bbox={"fc": "white", "ec": "none", "alpha": 0.8, "pad": 1})


def draw_spectrum(plt, s, label):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=SIZE_IN, sharey=True)
    table = s["table"]
    (f, p), sfdr = s["tr64"]
    _spectrum_panel(a1, f, p, sfdr, COLORS[0], f"transistors, {s['corner']}, 64 points", True)
    a1.set_title(f"Transistors, {s['corner']}: 64 points, tone in bin 31")
    lows = [float(np.min(p))]
    (fm, pm), sfdr_m = s["model"]
    curves = [((fm, pm), sfdr_m, COLORS[1], "model, tt, 1024 points")]
    where = (f"Left: transistors, sfdr bench at {corner_text(s['corner'], table)}, the lowest SFDR of "
             f"{', '.join(s['names'])}; {s['view']}. Right: model, model bench at "
             f"{corner_text('tt', table)}, kT/C noise on")
    a2_title = "Model, tt: 1024 points, tone in bin 497"
    if s["rec1024"]:
        (fr, pr), sfdr_r, view_r, run_r = s["rec1024"]
        curves.append(((fr, pr), sfdr_r, COLORS[0], "transistors, tt, 1024 points"))
        where += f"; transistors, {run_r}, tt, {view_r}"
        a2_title = "Model and transistors, tt: 1024 points, tone in bin 497"
    for (ff, pp), sf, col, lab in curves:
        _spectrum_panel(a2, ff, pp, sf, col, lab, False)
        lows.append(float(np.min(pp)))
    a2.set_title(a2_title)
    for ax in (a1, a2):
        ax.set_xlim(0, 0.505)
        ax.set_xlabel("frequency / fs")
        ax.grid(True, lw=0.3)
        ax.legend(loc="lower left")
    a1.set_ylim(max(min(lows) - 10, -200), 8)
    a1.set_ylabel("bin power over the tone's (dBc); DC not shown")
    n = _title(fig, "Spectra of held-sample records (coherent, no window); dotted: the largest spur "
                    "(triangle), SFDR below the tone",
               label, where + ".")
    _layout(fig, n)
    return fig


def draw_loops(plt, s, label):
    fig, axes = plt.subplots(2, 3, figsize=SIZE_IN, sharex=True)
    table = s["table"]
    for j, (stem, _, name, _) in enumerate(LOOPS):
        pms, fcs = [], []
        for c, col in zip(s["names"], COLORS):
            f, t, cross, pm, fc = s["data"][stem, c]
            axes[0, j].semilogx(f, 20 * np.log10(np.abs(t)), color=col, lw=0.8,
                                label=corner_text(c, table) if j == 0 else None)
            axes[1, j].semilogx(f, unwrapped_phase(t), color=col, lw=0.8)
            for fx, pmx in cross:
                axes[0, j].plot(fx, 0.0, "o", color=col, ms=3)
                axes[1, j].plot(fx, pmx - 180.0, "o", color=col, ms=3)
            pms.append(pm)
            fcs.append(fc)
        axes[0, j].set_title(f"{name}\nPM {min(pms):.1f}-{max(pms):.1f} deg at "
                             f"{min(fcs) / 1e6:.1f}-{max(fcs) / 1e6:.1f} MHz")
        axes[0, j].axhline(0, color="k", lw=0.5)
        axes[1, j].axhline(-180, color="k", lw=0.5)
        axes[1, j].set_xlabel("frequency (Hz)")
        for ax in axes[:, j]:
            ax.grid(True, lw=0.3)
    axes[0, 0].set_ylabel("|T| (dB)")
    axes[1, 0].set_ylabel("phase of T (deg)")
    axes[0, 0].legend(loc="lower left")
    n = _title(fig, "Loop gains T of the loop bench (Middlebrook's double injection); dots: the unity "
                    "crossings, PM = 180 deg + phase there",
               label, f"Corners {', '.join(s['names'])}; {s['view']}.")
    _layout(fig, n)
    return fig


def draw_powerup(plt, s, label):
    fig, axes = plt.subplots(3, 1, figsize=SIZE_IN, sharex=True)
    table = s["table"]
    for c, col in zip(s["names"], COLORS):
        d = s["data"][c]
        r = d["r"]
        axes[0].plot(d["t"] * 1e6, d["vdd"], color=col, lw=0.8, label=corner_text(c, table))
        axes[1].plot(d["tr"] * 1e6, d["cm"] * 1e3, ".-", color=col, lw=0.6, ms=2)
        # a run that never powers up within its records prints the sentinel: no time to mark
        up = not r["reasons"]
        axes[2].plot(d["tr"] * 1e6, d["held"] * 1e3, ".-", color=col, lw=0.6, ms=2,
                     label=f"{c}: {r['figure']:.2f} us" if up else f"{c}: not up (sentinel {r['figure']:g})")
        if up:
            for ax in axes:
                ax.axvline((r["t90"] + r["figure"] * 1e-6) * 1e6, color=col, lw=0.6, ls=":")
    axes[0].set_ylabel("vdd (V)")
    axes[1].set_yscale("symlog", linthresh=1.0)
    for b in (-powerup_post.CM_BOUND_MV, powerup_post.CM_BOUND_MV):
        axes[1].axhline(b, color="k", lw=0.5, ls="--")
    axes[1].set_ylabel("out CM - vocm (mV)")
    axes[2].set_ylabel("held sample (mV)")
    axes[2].set_xlabel("time (us)")
    axes[0].legend(loc="lower right", ncol=2)
    axes[2].legend(loc="lower right", ncol=2, title="power-up time")
    for ax in axes:
        ax.grid(True, lw=0.3)
    n = _title(fig, "Whole-stage power-up, powerup bench (1 us supply ramp, clock running, 0.5 V input): "
                    "records at each end of hold. Dotted: the power-up figure, from the supply at 90% "
                    f"until every later record is within 1 LSB ({LSB_V * 1e6:.0f} uV) of the final sample "
                    f"and {powerup_post.CM_BOUND_MV:g} mV (dashed) of vocm",
               label, f"Corners {', '.join(s['names'])}; {s['view']}.")
    _layout(fig, n)
    return fig


def draw_gain_curve(plt, s, label):
    fig, ax = plt.subplots(figsize=SIZE_IN)
    table = s["table"]
    for c, col in zip(s["names"], COLORS):
        lv, g = s["data"][c]
        ax.plot(lv, g, "o-", color=col, lw=1, ms=3,
                label=f"{corner_text(c, table)}: {g[lv == 0][0]:.1f} dB at 0 V, "
                      f"{min(g[0], g[-1]):.1f} dB at +-1 V")
    ax.axhline(GAIN_LIMIT_DB, color="k", lw=0.8, ls="--")
    ax.text(-1.0, GAIN_LIMIT_DB + 0.3, f"{GAIN_LIMIT_DB:g} dB (dc_gain, dc_gain_swing rows)", va="bottom")
    ax.set_xlim(-1.05, 1.05)
    ax.set_xlabel("differential output v(outp) - v(outn) (V)")
    ax.set_ylabel("DC differential gain (dB)")
    ax.grid(True, lw=0.3)
    ax.legend(loc="center")
    n = _title(fig, "DC gain against the differential output level, hold configuration (gain bench: "
                    "operating points seeded from the transient, the output moved by the fixture's trim)",
               label, f"Corners {', '.join(s['names'])}; {s['view']}.")
    _layout(fig, n)
    return fig


# ---------------------------------------------------------------- main
def load_all(a):
    if not os.path.isdir(a.spec):
        raise PlotError(f"no spec folder {a.spec}")
    table = corners()
    names = list(table)
    mnames = names if a.model_corners is None else [c for c in a.model_corners.split(",") if c]
    for c in mnames:
        if c not in table:
            raise PlotError(f"--model-corners: {c} is not a corner of {LIMITS}")
    loaders = {"settle_steps.png": (draw_settle, lambda: load_settle(a.spec, mnames, table)),
               "spectrum.png": (draw_spectrum,
                                lambda: load_spectrum(a.spec, names, table, a.rec1024, a.rec1024_run)),
               "loops.png": (draw_loops, lambda: load_loops(a.spec, names, table)),
               "powerup.png": (draw_powerup, lambda: load_powerup(a.spec, names, table))}
    out = {}
    for name in FIGURES:
        draw, load = loaders[name]
        try:
            out[name] = (draw, load())
        except (PlotError, MeasError, bench.BenchError, run_model.ModelError, timeline.TimelineError) as e:
            raise PlotError(f"{name}: {e}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", help="the run's spec folder (build/signoff/spolt/spec)")
    ap.add_argument("--run", help="the run's name on every figure")
    ap.add_argument("--rec1024", help="held_1024.txt of a `make sfdr1024` run")
    ap.add_argument("--rec1024-run", default="make sfdr1024",
                    help="the name of the run that wrote --rec1024")
    ap.add_argument("--model-corners", help="comma-separated corners whose nominal model runs the "
                    "settling plot is chosen from (default: every corner of the specification)")
    ap.add_argument("--gain-curve", help="the spec folder of a `make gain-curve` run: draw "
                    "gain_swing.png only")
    ap.add_argument("--gain-curve-run", help="the name of the run that --gain-curve holds")
    ap.add_argument("--out", required=True, help="folder the PNG files are written to")
    a = ap.parse_args(argv)
    if a.gain_curve is not None:
        if a.spec is not None:
            raise PlotError("--gain-curve draws its figure alone: no --spec with it")
        if not (a.gain_curve_run or "").strip():
            raise PlotError("--gain-curve-run: the gain-curve run's name is empty")
        if not os.path.isdir(a.gain_curve):
            raise PlotError(f"no spec folder {a.gain_curve}")
        try:
            loaded = {"gain_swing.png": (draw_gain_curve, load_gain_curve(a.gain_curve, corners()))}
        except (PlotError, MeasError) as e:
            raise PlotError(f"gain_swing.png: {e}")
        label = a.gain_curve_run
    else:
        if a.spec is None or a.run is None:
            raise PlotError("--spec and --run are needed (or --gain-curve)")
        if not a.run.strip():
            raise PlotError("--run: the run's name is empty")
        loaded = load_all(a)
        label = a.run
    plt = _mpl()
    os.makedirs(a.out, exist_ok=True)
    for name, (draw, data) in loaded.items():
        path = os.path.join(a.out, name)
        _save(draw(plt, data, label), plt, path)
        print(f"wrote {path} ({os.path.getsize(path) / 1024:.0f} kB)")

if __name__ == "__main__":
    try:
        main()
    except (PlotError, MeasError, bench.BenchError, run_model.ModelError, timeline.TimelineError) as e:
        print(f"plots: {e}", file=sys.stderr)
        sys.exit(1)
