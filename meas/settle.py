"""Hold settling error of the `settle` bench (docs/benches.md, "settle", D6).

For each step sign: error = |v(40 ns) - v(final)| / 2 V * 100, in percent of the 2 Vppd
step, with v(final) from a 1 us hold in the same run. The figure is the worst over both
signs. It is 100 (a sentinel that misses any limit) when the final value is more than 1 mV
from the sampled input, or an output leaves 0.9..2.1 V: a latched or railed stage must not
pass by settling to its own wrong value.
"""
import math

from .wave import MeasError

STEP_V = 2.0
SENTINEL = 100.0


def step_error_pct(v40, vfinal, step_v=STEP_V):
    """|v(40 ns) - v(final)| in percent of the step (2 Vppd)."""
    return abs(v40 - vfinal) / step_v * 100.0


def settle_figure(steps, out_min=0.9, out_max=2.1, final_tol=1e-3):
    """steps: list of dicts with v40, vfinal, vin (differential, V) and outs (list of
    single-ended output voltages seen in the hold, V). Returns (figure, reasons)."""
    if not steps:
        raise MeasError("no settling step")
    worst = None
    reasons = []
    for n, s in enumerate(steps):
        try:
            v40, vf, vin, outs = s["v40"], s["vfinal"], s["vin"], list(s["outs"])
        except (KeyError, TypeError):
            raise MeasError(f"step {n}: missing field")
        vals = [v40, vf, vin] + outs
        if not outs or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in vals):
            raise MeasError(f"step {n}: missing or non-finite value")
        e = step_error_pct(v40, vf)
        worst = e if worst is None else max(worst, e)
        if abs(vf - vin) > final_tol:
            reasons.append(f"step {n}: final {vf:.6f} V is {1e3 * abs(vf - vin):.3f} mV from the sampled input {vin:.6f} V")
        if min(outs) < out_min or max(outs) > out_max:
            reasons.append(f"step {n}: an output left {out_min}..{out_max} V ({min(outs):.3f}..{max(outs):.3f} V)")
    if reasons:
        return SENTINEL, reasons
    return worst, reasons
