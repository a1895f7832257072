"""Figures of the `settle` bench (benches/settle_run.py calls figures()): error_pct and
cm_err_mv. Run as a script, it reads $SIGNOFF_DIR/settle_wave.txt (outp, outn, vocm on the
stimulus' time axis) and prints the same figures.

cm_err_mv (D9) is |output CM - vocm| at the first record, held to 5 mV by a row of its own
(signoff/spolt.toml); error_pct is what the steps do, whatever the CM does.

The times are those of the generated stimulus (benches/inc/settle_stim.sp, written by
benches/gen_stim.py): step A (+1 V) from period start t_step_a, step B (-1 V) from t_step_b;
in each, ph2 rises at 51 ns (0.2 ns edge) and holds t_hold.
v(40 ns) is read 40 ns after the middle of ph2's rising edge; v(final) just before ph2
falls. The held output carries the stage's offset (the OTA's input offset, not trimmed),
which is the same for both signs: it is taken as the mean of the two finals and removed
before each final is held to the sampled input within 1 mV (meas/settle.py).
The outputs' range check (D6) is docs/benches.md's vdd/2 -+ 0.6 V (0.9..2.1 V at vdd 3.0), that is
vdd/2 -+ 0.6 V, moved with the run's supply ($SIGNOFF_VDD) as the output CM is vdd/2.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas import settle  # noqa: E402
from meas.wave import MeasError, cm_err_mv, read_wrdata, run_post, sample_at  # noqa: E402

STIM = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "inc", "settle_stim.sp")
T_RISE = 51.1e-9
T_40 = T_RISE + 40e-9
VIN = 1.0        # differential input magnitude, V


def stim_times(path=STIM):
    """(t_step_a, t_step_b, t_hold) in seconds from the stimulus' .param line."""
    if not os.path.isfile(path):
        raise MeasError(f"missing stimulus file {path}")
    with open(path) as f:
        for line in f:
            if line.startswith(".param"):
                kv = dict(x.split("=", 1) for x in line.split()[1:])
                try:
                    return tuple(float(kv[k].rstrip("n")) * 1e-9 for k in ("t_step_a", "t_step_b", "t_hold"))
                except (KeyError, ValueError):
                    raise MeasError(f"{path}: unparsed .param line: {line.strip()!r}")
    raise MeasError(f"{path}: no .param line")


def figures(t, op, on, vocm, vdd, normal=True):
    """Print the bench's figures from its outputs on the stimulus' time axis. With
    normal=False (the stage away from its normal state at the end of the warm-up,
    meas/warm.py) error_pct and cm_err_mv are the sentinels 100 and 99."""
    t_a, t_b, t_hold = stim_times()
    STEPS = [(t_a, +1.0), (t_b, -1.0)]
    T_FINAL = 51e-9 + t_hold - 0.1e-9
    vd = op - on
    finals = [sample_at(t, vd, [t0 + T_FINAL])[0] for t0, _ in STEPS]
    offset = sum(finals) / len(finals)
    steps = []
    for (t0, sgn), vf in zip(STEPS, finals):
        v40 = sample_at(t, vd, [t0 + T_40])[0]
        m = (t >= t0 + T_40) & (t <= t0 + T_FINAL)
        if not m.any():
            raise MeasError("no points in the hold window")
        outs = [float(op[m].min()), float(op[m].max()), float(on[m].min()), float(on[m].max())]
        steps.append({"v40": v40 - offset, "vfinal": vf - offset, "vin": sgn * VIN, "outs": outs})
        print(f"step_{'up' if sgn > 0 else 'down'}_err_pct = {settle.step_error_pct(v40, vf):.6f}")
    t_first = STEPS[0][0] + T_40
    cm_err = cm_err_mv(t, op, on, vocm, t_first)
    fig, why = settle.settle_figure(steps, out_min=vdd / 2 - 0.6, out_max=vdd / 2 + 0.6)
    for w in why:
        print(f"note: {w}")
    if not normal:
        fig, cm_err = 100.0, 99.0
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"cm_err_mv = {cm_err:.4f}")
    print(f"error_pct = {fig:.6f}")


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasError("SIGNOFF_VDD is missing or not a number")
    t, (op, on, vocm) = read_wrdata(os.path.join(d, "settle_wave.txt"), 3)
    figures(t, op, on, vocm, vdd)

if __name__ == "__main__":
    run_post(main, "settle_post")
