"""Post script of the `loop` bench: prints pm_deg, cm_pm_deg and their pieces.

Reads the AC runs that benches/loop.sp wrote to $SIGNOFF_DIR (real and imaginary parts,
on one frequency axis per file): loop_dm_v/i (differential, hold), loop_cmh_v/i (CM loop,
hold), loop_cms_v/i (CM loop, sample configuration: second review, case 2). The loop gain
of each is Middlebrook's combination (meas/loopgain.py); the differential injection is
1 (0.5 on each side, opposite), the CM injection 1. Beta is not printed here: the noise bench measures beta with the OTA's input.
Also prints the crossing frequencies, and from loop_boost (the boosters' local loops with
their branch copies, same run): each booster's phase margin, crossing, and crossing over the
differential loop's crossing (boost_n_ugf_ratio, boost_p_ugf_ratio; design review F3).
The margins and ratios are the sentinel 0 when the deck's warm-up check (warm_check.txt)
found the stage away from its normal state (meas/warm.py).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas import loopgain, warm  # noqa: E402
from meas.wave import MeasError, read_wrdata, run_post  # noqa: E402


def cplx(cols, k):
    return cols[2 * k] + 1j * cols[2 * k + 1]


def loop(d, stem, nv):
    fv, cv = read_wrdata(os.path.join(d, f"{stem}_v.txt"), nv)
    fi, ci = read_wrdata(os.path.join(d, f"{stem}_i.txt"), 2)
    if fv.size != fi.size or not np.allclose(fv, fi):
        raise MeasError(f"{stem}: the two runs have different frequency axes")
    t = loopgain.from_injections(cplx(cv, 0), cplx(cv, 1), cplx(ci, 0), 1.0)
    return fv, t, cv


def boosters(d):
    """The boosters' local loop gains (loop_boost.txt: T of boost_n, then of boost_p, each
    the return at the cascode sources over a differential drive of 1)."""
    f, c = read_wrdata(os.path.join(d, "loop_boost.txt"), 4)
    return f, (cplx(c, 0), cplx(c, 1))


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    # not the stage's normal state at the end of the warm-up: every margin is the sentinel 0
    ok = warm.deck_state_ok(d)
    f, t, cv = loop(d, "loop_dm", 6)
    pm, fc = loopgain.worst_pm(f, t)
    print(f"dm_dc_loop_gain_db = {20 * np.log10(abs(t[0])):.2f}")
    print(f"dm_crossing_mhz = {fc / 1e6:.2f}")
    print(f"pm_deg = {pm if ok else 0.0:.2f}")
    cms = []
    for stem, name in (("loop_cmh", "hold"), ("loop_cms", "sample")):
        f2, t2, _ = loop(d, stem, 4)
        p2, fc2 = loopgain.worst_pm(f2, t2)
        p2 = p2 if ok else 0.0
        print(f"cm_pm_{name}_deg = {p2:.2f}")
        print(f"cm_crossing_{name}_mhz = {fc2 / 1e6:.2f}")
        cms.append(p2)
    print(f"cm_pm_deg = {min(cms):.2f}")
    fb, tb = boosters(d)
    for name, t in zip(("boost_n", "boost_p"), tb):
        pmb, fcb = loopgain.worst_pm(fb, t)
        print(f"{name}_pm_deg = {pmb if ok else 0.0:.2f}")
        print(f"{name}_crossing_mhz = {fcb / 1e6:.2f}")
        print(f"{name}_ugf_ratio = {fcb / fc if ok else 0.0:.3f}")

if __name__ == "__main__":
    run_post(main, "loop_post")
