#!/usr/bin/env python3
"""Writes the generated stimulus includes of the benches (benches/inc/*_stim.sp).

settle_stim.sp, the `settle` bench. docs/benches.md, "settle" and D3, D9: 15 warm-up periods of the normal clock
(T = 100 ns, ph1 1-48 ns, ph2 51-98 ns) with the input alternating between -1 V and +1 V
differential; then a sample of +1 V held for HOLD, then (3 ns after that hold, as in the normal clock)
a sample of -1 V held for HOLD.
HOLD is 400 ns: the recorded runs of docs/review.md (D4, "Hold length") show the held output
within 4 uV (0.0002% of the step) of its 1 us value by then at tt and slow_cold.
In each ph1 the next-stage replica is driven to the opposite full scale of the coming
sample, so the output and its 2 pF load move a true 2 Vppd step. The run starts in a ph2
(FIRST_PH2) with the supply up: see "First period" below. The phases switch at vdd levels with 0.2 ns edges (the deck adds the 100 ohm); the input and the replica reset move
in the middle of a warm-up hold, or after a measured hold has ended, with 1 ns edges.

hold_stim.sp and sample_stim.sp, the AC benches (`gain`, `loop`, `noise`): 15 warm-up
periods, then one phase held for 1 us (ph2, the hold configuration; or ph1, the sample
configuration of the common-mode loop, second review case 2), so that the transient ends
in the steady state that seeds the operating point and the charge fixtures (D6, D14).

clock_stim.sp, the `sh`, `sfdr` and `offset` benches: NCLOCK periods of the normal clock
(clock_long_stim.sp: 1040 periods, `make sfdr1024`).

First period (every bench): the run starts in ph2, high from t = 0 until FIRST_PH2 (20 ns),
and ph1 rises 3 ns after it (23 ns, as in the normal clock) and falls at 48 ns; every later
period is the normal one, so the records and holds keep their times. In ph2 the sampler's
bootstrap capacitors have a DC path (charged to vdd, S1's gate at vss), so the operating
point at t = 0 holds a charged bootstrap and S1 samples in the first ph1. Started in ph1,
the operating point left the bootstrap with whatever charge it picked: with S1's gate at
0 V, S1 stayed off for the whole first ph1 and the first hold drove the top plates far from
vcm_in (docs/notes.md, "The benches started from a state no stage reaches"). The top plates
float in ph2: the decks put them at vdd/3 (vcm_in's level) for the operating point with
`.ic` (no uic), or through their charge fixtures in the AC benches.

Run: python3 benches/gen_stim.py  (writes the includes; commit them with this script).
"""
import os

T = 100e-9
EDGE = 0.2e-9
IN_EDGE = 1e-9
WARM = 15
HOLD = 400e-9
FIRST_PH2 = 20e-9       # the run's first ph2: from t = 0 to 20 ns; the first ph1 from 23 ns
T_SAVE = 990e-9         # settle: run 1 (warm-up) ends 90 ns into warm-up period 9 (docs/notes.md)
NCLOCK = 80             # clock_stim.sp: enough periods for sfdr (79)
INC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "inc")


def windows():
    """(period start, sign of the sample, hold length) for each period."""
    w = [(k * T, -1 if k % 2 == 0 else +1, 47e-9) for k in range(WARM)]
    t0 = WARM * T
    w.append((t0, +1, HOLD))
    # the next sample's ph1 rises 3 ns after the measured hold's ph2 falls, as in a period
    # of the normal clock (both phases low for longer would open the loop and rail the
    # outputs before the second step)
    t1 = t0 + 51e-9 + HOLD + 2e-9
    w.append((t1, -1, HOLD))
    return w


def first_ph1(t0):
    """Rise of the ph1 of the period starting at t0: 1 ns into it, or 3 ns after the first
    ph2 in the first period."""
    return t0 + 1e-9 if t0 > 0 else FIRST_PH2 + 3e-9


def pulse_pwl(edges):
    """PWL points of a 0/vdd signal from (rise, fall) pairs."""
    pts = [(0.0, "0")]
    for r, f in edges:
        if r <= 0:      # high from t = 0: the run starts in this phase
            pts = [(0.0, "{vdd}"), (f, "{vdd}"), (f + EDGE, "0")]
            continue
        pts += [(r, "0"), (r + EDGE, "{vdd}"), (f, "{vdd}"), (f + EDGE, "0")]
    return pts


def level_pwl(changes, first):
    """PWL points of a level signal: first value, then (time, value) steps with IN_EDGE."""
    pts = [(0.0, first)]
    prev = first
    for t, v in changes:
        pts += [(t, prev), (t + IN_EDGE, v)]
        prev = v
    return pts


def cut(pts, t0):
    """The points from t0 on, shifted so that t0 becomes 0 (the `settle` bench's run 2,
    restarted at t0 from run 1's state). t0 must lie on a flat segment, 2 ns or more from
    any breakpoint, so that the value there is a point's own."""
    before = [p for p in pts if p[0] < t0]
    after = [p for p in pts if p[0] > t0]
    if any(abs(t - t0) < 2e-9 for t, _ in pts if t > 0):
        raise ValueError(f"an edge within 2 ns of the cut at {t0}")
    if after and before[-1][1] != after[0][1]:
        raise ValueError(f"the cut at {t0} falls on a ramp")
    return [(0.0, before[-1][1])] + [(t - t0, v) for t, v in after]


def fmt(pts):
    return " ".join(f"{t * 1e9:.3f}n {v}" for t, v in pts)


def settle():
    w = windows()
    ph1 = [(first_ph1(t), t + 48e-9) for t, _, _ in w]
    ph2 = [(0.0, FIRST_PH2)] + [(t + 51e-9, t + 51e-9 + h) for t, _, h in w]
    # input for the sample of window i is set in the hold of window i-1 (at 70 ns into it)
    sgn = [s for _, s, _ in w]
    chg_in, chg_rst = [], []
    for i in range(1, len(w)):
        t_prev, _, h_prev = w[i - 1]
        # mid-hold in a warm-up period; after a long (measured) hold, in the 3 ns between
        # ph2's fall and ph1's rise, so that no input edge couples into the output while
        # it settles or is read
        tc = t_prev + 51e-9 + (23.5e-9 if h_prev < 100e-9 else h_prev + 0.5e-9)
        chg_in.append((tc, sgn[i]))
    inp = level_pwl([(t, f"{{vdd/2+0.5*({s})}}") for t, s in chg_in], f"{{vdd/2+0.5*({sgn[0]})}}")
    inn = level_pwl([(t, f"{{vdd/2-0.5*({s})}}") for t, s in chg_in], f"{{vdd/2-0.5*({sgn[0]})}}")
    # replica reset: the opposite full scale of the coming sample
    rsp = level_pwl([(t, f"{{vdd/2-0.5*({s})}}") for t, s in chg_in], f"{{vdd/2-0.5*({sgn[0]})}}")
    rsn = level_pwl([(t, f"{{vdd/2+0.5*({s})}}") for t, s in chg_in], f"{{vdd/2+0.5*({sgn[0]})}}")
    tstop = w[-1][0] + 51e-9 + HOLD + 5e-9
    lines = [
        "* settle bench stimulus: GENERATED by benches/gen_stim.py; do not edit by hand.",
        f"* windows (start ns, sample sign, hold ns): {[(round(t * 1e9), s, round(h * 1e9)) for t, s, h in w]}",
        f".param t_step_a={w[-2][0] * 1e9:.3f}n t_step_b={w[-1][0] * 1e9:.3f}n t_hold={HOLD * 1e9:.3f}n tstop_settle={tstop * 1e9:.3f}n",
        "vph1 ph1s 0 dc 0 pwl(" + fmt(pulse_pwl(ph1)) + ")",
        "vph2 ph2s 0 dc 0 pwl(" + fmt(pulse_pwl(ph2)) + ")",
        "vinp ip 0 pwl(" + fmt(inp) + ")",
        "vinn in 0 pwl(" + fmt(inn) + ")",
        "vrstp vrstp 0 pwl(" + fmt(rsp) + ")",
        "vrstn vrstn 0 pwl(" + fmt(rsn) + ")",
    ]
    write("settle_stim.sp", lines)
    # run 2 of the bench (benches/settle_run.py): the same sources from T_SAVE on
    srcs = [("vph1 ph1s", pulse_pwl(ph1)), ("vph2 ph2s", pulse_pwl(ph2)), ("vinp ip", inp),
            ("vinn in", inn), ("vrstp vrstp", rsp), ("vrstn vrstn", rsn)]
    lines = [
        "* settle bench stimulus from T_SAVE on (run 2, restarted from run 1's state at T_SAVE):",
        "* GENERATED by benches/gen_stim.py; do not edit by hand. Times are from T_SAVE.",
        f".param t_save={T_SAVE * 1e9:.3f}n tstop_steps={(tstop - T_SAVE) * 1e9:.3f}n",
    ] + [f"{src} 0 pwl(" + fmt(cut(pts, T_SAVE)) + ")" for src, pts in srcs]
    write("settle_steps_stim.sp", lines)


def write(name, lines):
    with open(os.path.join(INC, name), "w") as f:
        f.write("\n".join(lines) + "\n")


def warmup():
    """Phase edges of the 15 warm-up periods and of the next period's ph1 (sample)."""
    w = [k * T for k in range(WARM)]
    t0 = WARM * T
    ph1 = [(first_ph1(t), t + 48e-9) for t in w] + [(t0 + 1e-9, t0 + 48e-9)]
    ph2 = [(0.0, FIRST_PH2)] + [(t + 51e-9, t + 98e-9) for t in w]
    return t0, ph1, ph2


def phase_lines(title, params, ph1, ph2):
    return [
        f"* {title}: GENERATED by benches/gen_stim.py; do not edit by hand.",
        f".param {params}",
        "vph1 ph1s 0 dc 0 pwl(" + fmt(pulse_pwl(ph1)) + ")",
        "vph2 ph2s 0 dc 0 pwl(" + fmt(pulse_pwl(ph2)) + ")",
    ]


def hold_only(name):
    """15 warm-up periods, a sample, then ph2 held for HOLD (ends at tstop_held): the hold
    configuration of the `gain` and `noise` benches."""
    t0, ph1, ph2 = warmup()
    tend = t0 + 51e-9 + HOLD
    ph2.append((t0 + 51e-9, tend + 1e-6))
    write(name, phase_lines(f"hold (ph2) configuration stimulus, ph2 held {HOLD * 1e9:.0f} ns",
                            f"tstop_held={tend * 1e9:.3f}n", ph1, ph2))


def hold_then_sample(name):
    """15 warm-up periods, a sample, ph2 held for HOLD (ends at t_hold_end), then ph1 held
    for HOLD (ends at t_sample_end): the `loop` bench reads the hold and the sample
    configuration's steady states from one transient (second review, case 2)."""
    t0, ph1, ph2 = warmup()
    t_hold_end = t0 + 51e-9 + HOLD
    ph2.append((t0 + 51e-9, t_hold_end))
    t_s = t_hold_end + 3e-9
    t_sample_end = t_s + HOLD
    ph1.append((t_s, t_sample_end + 1e-6))
    write(name, phase_lines(
        f"hold then sample configuration stimulus, ph2 then ph1 held {HOLD * 1e9:.0f} ns each",
        f"t_hold_end={t_hold_end * 1e9 - 0.5:.3f}n t_sample_end={t_sample_end * 1e9:.3f}n", ph1, ph2))


def clock(name, n=None):
    """NCLOCK (or n) periods of the normal clock after the first ph2: `sh`, `sfdr`, `offset`
    (and `make sfdr1024`, 1040 periods)."""
    n = n or NCLOCK
    w = [k * T for k in range(n)]
    ph1 = [(first_ph1(t), t + 48e-9) for t in w]
    ph2 = [(0.0, FIRST_PH2)] + [(t + 51e-9, t + 98e-9) for t in w]
    write(name, phase_lines(f"normal clock stimulus, {n} periods after a first ph2",
                            f"tstop_clock={n * T * 1e9:.3f}n", ph1, ph2))


def main():
    clock("clock_stim.sp")
    clock("clock_long_stim.sp", 1040)
    settle()
    hold_only("hold_stim.sp")
    hold_then_sample("holdsample_stim.sp")


if __name__ == "__main__":
    main()
