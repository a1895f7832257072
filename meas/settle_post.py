"""Post script of the `settle` bench: prints error_pct and cm_err_mv.

Reads $SIGNOFF_DIR/settle_wave.txt (benches/settle.sp: outp, outn, the bias block's vocm).
The times follow benches/gen_stim.py: step A (+1 V) from period start 1500 ns,
step B (-1 V) from 2600 ns; ph2 rises at 51 ns (0.2 ns edge) and holds 1 us.
v(40 ns) is read 40 ns after the middle of ph2's rising edge; v(final) just before ph2
falls. The held output carries the stage's offset (the OTA's input offset, not trimmed),
which is the same for both signs: it is taken as the mean of the two finals and removed
before each final is held to the sampled input within 1 mV (meas/settle.py).
The outputs' range check (D6) is the architecture's 0.9..2.1 V at vdd 3.0, that is
vdd/2 -+ 0.6 V, moved with the run's supply ($SIGNOFF_VDD) as the output CM is vdd/2.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas import settle  # noqa: E402
from meas.wave import CM_LIMIT_MV, MeasError, cm_err_mv, read_wrdata, run_post, sample_at  # noqa: E402

STEPS = [(1500e-9, +1.0), (2600e-9, -1.0)]
T_RISE = 51.1e-9
T_40 = T_RISE + 40e-9
T_FINAL = 51e-9 + 1000e-9 - 0.1e-9
VIN = 1.0        # differential input magnitude, V


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasError("SIGNOFF_VDD is missing or not a number")
    t, (op, on, vocm) = read_wrdata(os.path.join(d, "settle_wave.txt"), 3)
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
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"cm_err_mv = {cm_err:.4f}")
    if cm_err > CM_LIMIT_MV:
        print(f"note: output CM {cm_err:.2f} mV off vocm at the first record: error_pct is the sentinel")
        fig = settle.SENTINEL
    print(f"error_pct = {fig:.6f}")


if __name__ == "__main__":
    run_post(main, "settle_post")
