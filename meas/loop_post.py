"""Post script of the `loop` bench: prints pm_deg, cm_pm_deg and their pieces.

Reads the AC runs that benches/loop.sp wrote to $SIGNOFF_DIR (real and imaginary parts,
on one frequency axis per file): loop_dm_v/i (differential, hold), loop_cmh_v/i (CM loop,
hold), loop_cms_v/i (CM loop, sample configuration: second review, case 2). The loop gain
of each is Middlebrook's combination (meas/loopgain.py); the differential injection is
1 (0.5 on each side, opposite), the CM injection 1. Beta is not printed here: the noise bench measures beta with the OTA's input.
Also prints the crossing frequencies. The margins are the sentinel 0 when the deck's
warm-up check (warm_check.txt) found the stage away from its normal state (meas/warm.py).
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

if __name__ == "__main__":
    run_post(main, "loop_post")
