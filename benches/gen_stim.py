#!/usr/bin/env python3
"""Writes the generated stimulus includes of the benches (benches/inc/*_stim.sp).

WARM, the warm-up: every whole-stage bench (all but `powerup`, whose figure is the wake-up
itself) runs WARM periods of the normal clock before any record, and its warm-up check
(benches/inc/warm_check.sp, meas/warm.py) reads the stage at the end of the last of them:
the top plates at T_XP (0.1 ns before the last warm-up ph1 falls) and the output CM at T_CM
(0.1 ns before the last warm-up hold ends). WARM is written here only: every include below
carries t_warm, t_xp_warm and t_cm_warm as .param and as .csparam (vectors of the decks'
control sections), the decks' instants are written from them, and meas/warm.py,
meas/sh_post.py, meas/sfdr_post.py, benches/settle_run.py and model/bench.py import WARM.
WARM = 6, with the top plates started at their hold value (below): every CI draw at tt and
slow_cold then ends the warm-up with the top plates 4.5 to 7.0 mV from vcm_in's operating
value (bound 10) and the output CM within 0.12 mV of its 15th-period value (docs/notes.md,
"The warm-up cut from 15 periods to 6" and "What the 6-period warm-up leaves: the output
CM's slow tail").

settle_stim.sp, the `settle` bench. docs/benches.md, "settle" and D3, D9: WARM warm-up
periods of the normal clock (T = 100 ns, ph1 1-48 ns, ph2 51-98 ns) with the input
alternating between -1 V and +1 V differential; then a sample of +1 V held for HOLD, then
(3 ns after that hold, as in the normal clock) a sample of -1 V held for HOLD.
HOLD is 400 ns: the recorded runs of docs/review.md (D4, "Hold length") show the held output
within 4 uV (0.0002% of the step) of its 1 us value by then at tt and slow_cold.
In each ph1 the next-stage replica is driven to the opposite full scale of the coming
sample, so the output and its 2 pF load move a true 2 Vppd step. The run starts in a ph2
(FIRST_PH2) with the supply up: see "First period" below. The phases switch at vdd levels with 0.2 ns edges (the deck adds the 100 ohm); the input and the replica reset move
in the middle of a warm-up hold, or after a measured hold has ended, with 1 ns edges.
settle_steps_stim.sp: the same sources from T_SAVE on, for the bench's restart
(benches/settle_run.py): T_SAVE is 90 ns into the last-but-one warm-up period, in its hold,
so that the tight run 2 covers the last warm-up period and the measured steps.

hold_stim.sp and holdsample_stim.sp, the AC benches (`gain`, `noise`; `loop`): WARM
warm-up periods, a sample, then ph2 held for HOLD_AC (the hold configuration), and for
`loop` then ph1 held for HOLD_AC (the sample configuration of the common-mode loop, second
review case 2), so that the transient ends in the steady state that seeds the operating
point and the charge fixtures (D6, D14). HOLD_AC is as long as that operating point needs:
150 ns (400 ns before) left the gain bench's operating point 0.08 to 0.16 mV from the
transient's end state at tt over CI's draws (0.006 to 0.06 mV with 400 ns; the bound is
10 mV) and dc_gain_db within 0.007 dB (docs/benches.md, "Common to the whole-stage benches").

clock_stim.sp, the `sh`, `sfdr` and `offset` benches: NCLOCK periods of the normal clock
(clock_long_stim.sp: 1040 periods for `make sfdr1024`, a recorded run outside CI, whose
deck and post keep the 15 warm-up periods of its recorded figures, WARM_LONG).

First period (every bench): the run starts in ph2, high from t = 0 until FIRST_PH2 (20 ns),
and ph1 rises 3 ns after it (23 ns, as in the normal clock) and falls at 48 ns; every later
period is the normal one, so the records and holds keep their times. In ph2 the sampler's
bootstrap capacitors have a DC path (charged to vdd, S1's gate at vss), so the operating
point at t = 0 holds a charged bootstrap and S1 samples in the first ph1. Started in ph1,
the operating point left the bootstrap with whatever charge it picked: with S1's gate at
0 V, S1 stayed off for the whole first ph1 and the first hold drove the top plates far from
vcm_in (docs/notes.md, "The benches started from a state no stage reaches"). The top plates
float in ph2: for the transient's operating point the decks put them, with `.ic` (no uic)
or through their charge fixtures in the AC benches, at their hold value:
vcm_in's operating value plus K_PLATE times the bottom plates' step from the input CM
(vdd/2 in every bench) to the outputs (vocm's operating value), so that the first ph1,
which moves the bottom plates back to the input CM, brings the plates to vcm_in and puts no
charge on it. Started at vcm_in itself, the plates came to the first ph1 K_PLATE times
(vdd/2 - vocm) away and put that charge on vcm_in, which its divider takes about 0.8 us to
lose: in a mismatch draw with vocm 28 mV below vdd/2 the top plates then read 11.9 mV from
vcm_in's value after 6 periods and 6.6 mV after 15 (docs/notes.md, "The warm-up cut from
15 periods to 6"). K_PLATE is the plan's beta (0.75 to 0.8; the noise bench measures
0.81 at tt): a 5% error in it leaves about 1 mV.

Run: python3 benches/gen_stim.py  (writes the includes; commit them with this script).
"""
import os

T = 100e-9
EDGE = 0.2e-9
IN_EDGE = 1e-9
WARM = 6                # warm-up periods before any record: the one number (see above)
K_PLATE = 0.8           # the top plates' share of a bottom-plate step, Cs / (Cs + Cp): their start (see above)
T_XP = WARM * T - 52.1e-9   # warm-up check: the top plates, 0.1 ns before the last warm-up ph1 falls
T_CM = WARM * T - 2.1e-9    # warm-up check: the output CM, 0.1 ns before the last warm-up hold ends
HOLD = 400e-9
HOLD_AC = 150e-9        # the AC benches' hold (and loop's sample phase)
FIRST_PH2 = 20e-9       # the run's first ph2: from t = 0 to 20 ns; the first ph1 from 23 ns
T_SAVE = (WARM - 1) * T - 10e-9   # settle: run 1 ends 90 ns into the last-but-one warm-up period
NCLOCK = WARM + 65      # clock_stim.sp: enough periods for sfdr (WARM + 64)
WARM_LONG = 15          # clock_long_stim.sp: `make sfdr1024`'s warm-up (meas/sfdr1024_post.py FIRST)
INC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "inc")


def windows():
    """(period start, sign of the sample, hold length) for each period."""
    # the samples alternate so that the last warm-up sample is -1 V, the opposite of the first
    # measured one, whatever WARM is
    w = [(k * T, -1 if (WARM - 1 - k) % 2 == 0 else +1, 47e-9) for k in range(WARM)]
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


def ns(t):
    return f"{t * 1e9:.3f}n"


def warm_params(n=None):
    """The warm-up's instants (of WARM periods, or n), as `name=value` for an include's
    .param line."""
    n = n or WARM
    return (f"t_warm={ns(n * T)} t_xp_warm={ns(n * T - 52.1e-9)} t_cm_warm={ns(n * T - 2.1e-9)} "
            f"k_plate={K_PLATE:g}")


def csparams(names):
    """.csparam lines: the named parameters as vectors of the decks' control sections, which
    cannot read .param (the deck's `tran` and `meas` instants are written from them)."""
    return [f".csparam {n}={{{n}}}" for n in names]


WARM_NAMES = ["t_warm", "t_xp_warm", "t_cm_warm", "k_plate"]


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
        f".param t_step_a={w[-2][0] * 1e9:.3f}n t_step_b={w[-1][0] * 1e9:.3f}n t_hold={HOLD * 1e9:.3f}n tstop_settle={tstop * 1e9:.3f}n {warm_params()}",
    ] + csparams(WARM_NAMES + ["tstop_settle"]) + [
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
    """Phase edges of the WARM warm-up periods and of the next period's ph1 (sample)."""
    w = [k * T for k in range(WARM)]
    t0 = WARM * T
    ph1 = [(first_ph1(t), t + 48e-9) for t in w] + [(t0 + 1e-9, t0 + 48e-9)]
    ph2 = [(0.0, FIRST_PH2)] + [(t + 51e-9, t + 98e-9) for t in w]
    return t0, ph1, ph2


def phase_lines(title, params, ph1, ph2, names=(), warm=None):
    """An include's lines: title, .param (the given `name=value`s and the warm-up's, of WARM
    periods or `warm`), the .csparam lines of `names` and of the warm-up's instants, vph1,
    vph2."""
    params, names = f"{params} {warm_params(warm)}", list(names) + WARM_NAMES
    return [
        f"* {title}: GENERATED by benches/gen_stim.py; do not edit by hand.",
        f".param {params}",
    ] + csparams(names) + [
        "vph1 ph1s 0 dc 0 pwl(" + fmt(pulse_pwl(ph1)) + ")",
        "vph2 ph2s 0 dc 0 pwl(" + fmt(pulse_pwl(ph2)) + ")",
    ]


def hold_only(name):
    """WARM warm-up periods, a sample, then ph2 held for HOLD_AC (ends at tstop_held): the
    hold configuration of the `gain` and `noise` benches."""
    t0, ph1, ph2 = warmup()
    tend = t0 + 51e-9 + HOLD_AC
    ph2.append((t0 + 51e-9, tend + 1e-6))
    write(name, phase_lines(f"hold (ph2) configuration stimulus, ph2 held {HOLD_AC * 1e9:.0f} ns",
                            f"tstop_held={tend * 1e9:.3f}n", ph1, ph2, ["tstop_held"]))


def hold_then_sample(name):
    """WARM warm-up periods, a sample, ph2 held for HOLD_AC (ends at t_hold_end), then ph1
    held for HOLD_AC (ends at t_sample_end): the `loop` bench reads the hold and the sample
    configuration's steady states from one transient (second review, case 2)."""
    t0, ph1, ph2 = warmup()
    t_hold_end = t0 + 51e-9 + HOLD_AC
    ph2.append((t0 + 51e-9, t_hold_end))
    t_s = t_hold_end + 3e-9
    t_sample_end = t_s + HOLD_AC
    ph1.append((t_s, t_sample_end + 1e-6))
    # t_hold_end: the hold configuration is read 0.5 ns before ph2 falls; t_sample_read:
    # the sample configuration 0.1 ns before the transient's end
    write(name, phase_lines(
        f"hold then sample configuration stimulus, ph2 then ph1 held {HOLD_AC * 1e9:.0f} ns each",
        f"t_hold_end={t_hold_end * 1e9 - 0.5:.3f}n t_sample_end={t_sample_end * 1e9:.3f}n "
        f"t_sample_read={t_sample_end * 1e9 - 0.1:.3f}n", ph1, ph2,
        ["t_hold_end", "t_sample_end", "t_sample_read"]))


def clock(name, n=None, warm=None):
    """NCLOCK (or n) periods of the normal clock after the first ph2, with the instants of a
    warm-up of WARM periods (or warm): `sh`, `sfdr`, `offset` (and `make sfdr1024`, 1040
    periods, WARM_LONG)."""
    n = n or NCLOCK
    w = [k * T for k in range(n)]
    ph1 = [(first_ph1(t), t + 48e-9) for t in w]
    ph2 = [(0.0, FIRST_PH2)] + [(t + 51e-9, t + 98e-9) for t in w]
    write(name, phase_lines(f"normal clock stimulus, {n} periods after a first ph2",
                            f"tstop_clock={n * T * 1e9:.3f}n", ph1, ph2, warm=warm))


def main():
    clock("clock_stim.sp")
    clock("clock_long_stim.sp", 1040, WARM_LONG)
    settle()
    hold_only("hold_stim.sp")
    hold_then_sample("holdsample_stim.sp")


if __name__ == "__main__":
    main()
