"""The clock and input timeline of the `model` bench: one list of periods drives both the
transistor decks (as PWL sources) and the real-number model (as its stimulus file).

A period is (vin, vrst, hold): the differential input sampled in its ph1, the differential
level the next-stage replica is reset to in its ph1 (the load's level when the hold starts),
and the hold length. The clock is the normal one of the benches (benches/gen_stim.py):
ph1 from 1 ns to 48 ns of the period, ph2 from 51 ns for
`hold`, and the next period starts 2 ns after ph2 falls (its ph1 rises 3 ns after it), so a
47 ns hold makes the 100 ns period. Phases switch at vdd levels with 0.2 ns edges. The input
and the replica reset for a period move in the previous period's hold: 23.5 ns into a short
hold, or 0.5 ns after a long one (over 100 ns) has ended, with 1 ns edges. The run starts
in a ph2 (high from t = 0 to FIRST_PH2), and the first ph1 rises 3 ns after it, at 23 ns,
as in the benches (benches/gen_stim.py, "First period").
"""
from dataclasses import dataclass

EDGE = 0.2e-9
IN_EDGE = 1e-9
PH1_ON, PH1_OFF, PH2_ON = 1e-9, 48e-9, 51e-9
FIRST_PH2 = 20e-9       # the run starts in a ph2 (benches/gen_stim.py, "First period")


class TimelineError(Exception):
    """A timeline that cannot be built or cut."""


@dataclass
class Period:
    vin: float      # differential input sampled in this period's ph1, V
    vrst: float     # differential reset level of the next-stage replica, V
    hold: float     # ph2 length, s


def starts(periods):
    """Start time of each period and the end of the last one (its ph2 fall + 5 ns)."""
    if not periods:
        raise TimelineError("no periods")
    t, out = 0.0, []
    for p in periods:
        if not (20e-9 <= p.hold <= 2e-6):
            raise TimelineError(f"hold {p.hold} s outside 20 ns..2 us")
        out.append(t)
        t += PH2_ON + p.hold + 2e-9
    return out, out[-1] + PH2_ON + periods[-1].hold + 5e-9


def ph2_rise(periods, k):
    """Time of the middle of period k's ph2 rising edge."""
    s, _ = starts(periods)
    return s[k] + PH2_ON + EDGE / 2


def ph2_fall(periods, k):
    s, _ = starts(periods)
    return s[k] + PH2_ON + periods[k].hold


def _input_changes(periods, s):
    ch = []
    for k in range(1, len(periods)):
        prev = periods[k - 1]
        tc = s[k - 1] + PH2_ON + (23.5e-9 if prev.hold < 100e-9 else prev.hold + 0.5e-9)
        ch.append((tc, k))
    return ch


def waveforms(periods):
    """Breakpoints (t, value) of ph1, ph2 (0 or 1, times vdd), vin and vrst (differential)."""
    s, _ = starts(periods)
    r0 = FIRST_PH2 + 3e-9
    ph1 = [(0.0, 0.0), (r0, 0.0), (r0 + EDGE, 1.0), (PH1_OFF, 1.0), (PH1_OFF + EDGE, 0.0)]
    ph2 = [(0.0, 1.0), (FIRST_PH2, 1.0), (FIRST_PH2 + EDGE, 0.0)]
    for k, p in enumerate(periods):
        if k > 0:
            r = s[k] + PH1_ON
            ph1 += [(r, 0.0), (r + EDGE, 1.0), (s[k] + PH1_OFF, 1.0), (s[k] + PH1_OFF + EDGE, 0.0)]
        r = s[k] + PH2_ON
        ph2 += [(r, 0.0), (r + EDGE, 1.0), (r + p.hold, 1.0), (r + p.hold + EDGE, 0.0)]
    vin = [(0.0, periods[0].vin)]
    vrst = [(0.0, periods[0].vrst)]
    for tc, k in _input_changes(periods, s):
        vin += [(tc, periods[k - 1].vin), (tc + IN_EDGE, periods[k].vin)]
        vrst += [(tc, periods[k - 1].vrst), (tc + IN_EDGE, periods[k].vrst)]
    return {"ph1": ph1, "ph2": ph2, "vin": vin, "vrst": vrst}


def value_at(points, t):
    """Piecewise-linear value of breakpoints at t (held flat after the last one)."""
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def cut(points, t0):
    """The breakpoints from t0 on, shifted so that t0 becomes 0 (for a run that restarts
    from a saved state at t0)."""
    out = [(0.0, value_at(points, t0))]
    out += [(t - t0, v) for t, v in points if t > t0]
    return out


def quiet(periods, t):
    """True when no phase or input edge lies within 2 ns of t: a state saved there is that
    of a still circuit (the restart of a run from it is exact up to the solver)."""
    w = waveforms(periods)
    for pts in w.values():
        for tb, _ in pts:
            if abs(tb - t) < 2e-9 and tb > 0:
                return False
    return True


def pwl(points, scale, offset="0"):
    """ngspice PWL text: value = offset + scale * point, scale and offset as expressions."""
    return " ".join(f"{t * 1e9:.4f}n {{{offset}+({scale})*({v:.6g})}}" for t, v in points)
