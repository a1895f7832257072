"""The stage's normal state at the end of a bench's warm-up (docs/benches.md, "Warm-up
check"): a whole-stage bench reads its figures only when, at the end of the last of its 15
warm-up holds (T_WARM, 0.1 ns before ph2 falls at 1498 ns),
  - the top plates (xp, xn: the OTA's inputs in hold) are within XP_MAX_MV of vcm_in's
    operating value (vcm_in at the run's operating point, t = 0, where nothing loads it);
  - the output CM is within CM_MAX_MV of vocm.
Otherwise the bench prints its figures as sentinels: a stage read away from its normal
state (top plates still carrying the charge of a first hold with the input pair cut off,
a vcm_in or an output CM still recovering) gives figures that belong to no real operation.
The decks run the same check in ngspice's control language (benches/inc/warm_check.sp).
"""
import numpy as np

from meas.wave import MeasError, read_figures, sample_at

XP_MAX_MV = 10.0
CM_MAX_MV = 5.0
T_WARM = 15 * 100e-9 - 2e-9 - 0.1e-9      # 1497.9 ns: end of the last warm-up hold
NAMES = ("warm_xp_mv", "warm_cm_mv")


def deviations(t, xp, xn, vci0, outp, outn, vocm, t_warm=T_WARM):
    """(warm_xp_mv, warm_cm_mv) at t_warm: the worse top plate's distance from vci0
    (vcm_in's operating value), and |output CM - vocm|, in mV."""
    if not np.isfinite(vci0):
        raise MeasError("vcm_in's operating value is not a number")
    p, n = sample_at(t, xp, [t_warm])[0], sample_at(t, xn, [t_warm])[0]
    xp_mv = max(abs(p - vci0), abs(n - vci0)) * 1e3
    cm = sample_at(t, (np.asarray(outp) + np.asarray(outn)) / 2 - np.asarray(vocm), [t_warm])[0]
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
    import os
    xp_mv, cm_mv = read_check(os.path.join(d, name))
    ok = normal(xp_mv, cm_mv)
    if not ok:
        print(report(xp_mv, cm_mv)[-1])
    return ok
