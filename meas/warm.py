"""The stage's normal state at the end of a bench's warm-up (docs/benches.md, "Warm-up
check"): a whole-stage bench reads its figures only when, at the end of its WARM warm-up
periods of the normal clock (benches/gen_stim.py, the one number every bench follows),
  - the top plates' common mode, (xp + xn) / 2, is within XP_MAX_MV of vcm_in's operating
    value (vcm_in at the run's operating point, t = 0, where nothing loads it), read at the
    end of the last warm-up sample phase (T_XP, 0.1 ns before ph1 falls, S2 closed): there it shows vcm_in as the next hold starts from it;
  - the output CM is within CM_MAX_MV of vocm at the end of the last warm-up hold (T_CM,
    0.1 ns before ph2 falls).
Otherwise the bench prints its figures as sentinels: a stage read away from its normal
state (a vcm_in still carrying the charge of a first hold with the input pair cut off, an
output CM still recovering) gives figures that belong to no real operation.
The plates are read as their common mode: in the sample phase each follows the input's
current through S2, in opposite directions on the two sides (the input is differential),
and the sfdr bench's full-scale tone at 31/64 fs put single plates 13.0 to 18.9 mV from
vcm_in's operating value at the four corners in the normal state; the start the check
guards against moves both plates with vcm_in, hundreds of mV (docs/notes.md).
The top plates are not read in hold: there they sit at vcm_in plus 0.8 times the bottom
plates' CM step from the input CM to vocm, and vocm's own mismatch (its rhigh divider)
moved them by up to 13 mV over the mismatch samples (docs/notes.md).
The decks run the same check in ngspice's control language (benches/inc/warm_check.sp).
"""
import importlib.util
import os

import numpy as np

from meas.wave import MeasError, read_figures, sample_at


def _gen_stim():
    """benches/gen_stim.py, where the warm-up's length is written."""
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "gen_stim.py")
    spec = importlib.util.spec_from_file_location("spolt_gen_stim", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


GEN = _G = _gen_stim()          # benches/gen_stim.py: WARM, T_XP, T_CM, K_PLATE
XP_MAX_MV = 10.0
CM_MAX_MV = 5.0
WARM = _G.WARM                             # warm-up periods of the normal clock
T_CM = _G.T_CM                             # end of the last warm-up hold (WARM * T - 2.1 ns)
T_XP = _G.T_XP                             # end of the last warm-up sample phase (T_CM - 50 ns)
NAMES = ("warm_xp_mv", "warm_cm_mv")


def deviations(t, xp, xn, vci0, outp, outn, vocm, t_xp=T_XP, t_cm=T_CM):
    """(warm_xp_mv, warm_cm_mv): the top plates' common mode's distance from vci0 (vcm_in's
    operating value) at t_xp, and |output CM - vocm| at t_cm, in mV."""
    if not np.isfinite(vci0):
        raise MeasError("vcm_in's operating value is not a number")
    p, n = sample_at(t, xp, [t_xp])[0], sample_at(t, xn, [t_xp])[0]
    xp_mv = abs((p + n) / 2 - vci0) * 1e3
    cm = sample_at(t, (np.asarray(outp) + np.asarray(outn)) / 2 - np.asarray(vocm), [t_cm])[0]
    return float(xp_mv), float(abs(cm) * 1e3)


def normal(xp_mv, cm_mv):
    """True when both deviations are within their bounds (a non-finite one is not)."""
    if not (np.isfinite(xp_mv) and np.isfinite(cm_mv)):
        return False
    return xp_mv <= XP_MAX_MV and cm_mv <= CM_MAX_MV


def read_check(path):
    """(warm_xp_mv, warm_cm_mv) from the file a deck's control section wrote (warm_check.txt,
    `name = number` lines); a missing file or figure fails."""
    f = read_figures(path)
    try:
        return f[NAMES[0]], f[NAMES[1]]
    except KeyError as e:
        raise MeasError(f"{path}: no {e.args[0]}")


def report(xp_mv, cm_mv):
    """The two figures as printed lines, and a note when the state is not the normal one."""
    lines = [f"{NAMES[0]} = {xp_mv:.4f}", f"{NAMES[1]} = {cm_mv:.4f}"]
    if not normal(xp_mv, cm_mv):
        lines.append(f"note: the stage is not in its normal state at the end of the warm-up "
                     f"(top plates {xp_mv:.2f} mV from vcm_in, at most {XP_MAX_MV:g}; output CM "
                     f"{cm_mv:.2f} mV from vocm, at most {CM_MAX_MV:g}): the figures are sentinels")
    return lines


def deck_state_ok(d, name="warm_check.txt"):
    """For a post script: True when the deck's warm-up check (benches/inc/warm_check.sp,
    written to d/warm_check.txt) found the normal state. The deck has printed the two
    figures; a missing or garbled file fails (MeasError)."""
    xp_mv, cm_mv = read_check(os.path.join(d, name))
    ok = normal(xp_mv, cm_mv)
    if not ok:
        print(report(xp_mv, cm_mv)[-1])
    return ok
