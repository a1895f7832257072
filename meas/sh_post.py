"""Post script of the `sh` bench: prints error_lsb, cm_err_mv and capture_err_lsb.

Reads $SIGNOFF_DIR/sh_wave.txt (written by benches/sh.sp: outp, outn, the bias block's
vocm, and the two next-stage replica caps' plates). The stimulus below must match the deck.
- error_lsb (docs/benches.md, "sh"): worst |held - input| at the end of each hold after
  one fitted delay (0 to 5 ns) and the offset (meas/sinefit.py).
- cm_err_mv (D9): |output CM - vocm| at the first record, held to 5 mV by a row of its own
  (signoff/spolt.toml), so that error_lsb shows how the stage holds whatever the CM does.
- capture_err_lsb (second review, case 4): what the next stage captures at ph2's fall
  against the held output at the end of hold, worst over the records. The replica's
  bottom-plate switch (gate net c2 of benches/inc/nextstage.sp) opens first and fixes the
  charge on cbot; that charge is the sample. Once the switch is off, cbot floats with
  ctop, and later kicks (S5 opening) move both plates; the plain difference
  v(ctop) - v(cbot) then moves by k times the move of cbot (k = Cpb/C, cbot's own
  capacitance over the 2 pF). The capture is read in the charge form, as the replica's
  header prescribes: v(ctop) - (1 + k) v(cbot), that is the plate difference extrapolated
  to v(cbot) = 0. For each side, over the interval from the switch's gate falling below
  V_OFF to the end of the window (before ph1), one least-squares fit gives
  v(ctop) - v(cbot) = capture_i + k v(cbot) with a capture for each record and one k for
  the side. It fails when cbot does not move enough to fit k, when k is not a plausible
  parasitic ratio, or when the charge is not constant in the interval (fit residual).
- Each figure is the sentinel 99 when the deck's warm-up check (benches/inc/warm_check.sp,
  warm_check.txt) found the stage away from its normal state (meas/warm.py).
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas import sinefit, warm  # noqa: E402
from meas.wave import MeasError, cm_err_mv, read_wrdata, run_post, sample_at  # noqa: E402

T = 100e-9          # clock period (fs = 10 MHz)
FIN = 3 / 64 / T    # input tone
AMP = 1.0           # differential amplitude, V (0.5 V a side)
FIRST, COUNT = warm.WARM, 16   # the warm-up periods (benches/gen_stim.py WARM), then 16 records
# the input's phase at the start of the first record's period (benches/sh.sp ph_in: the
# records take the same 16 points of the sine whatever the warm-up's length), and at t = 0
PH_FIRST_DEG = 253.125
PHASE = math.radians(PH_FIRST_DEG) - 2 * math.pi * FIN * FIRST * T
T_SAMPLE = 48e-9    # ph1's fall in each period: the nominal sampling instant
T_HELD = 97.9e-9    # end of hold, just before ph2 falls at 98 ns
T_CAPT = (98.0e-9, 100.5e-9)   # ph2's fall (98 ns) to before ph1 rises (101 ns) and resets cbot
V_OFF = 0.03        # the bottom-plate switch's gate is off (1% of vdd): cbot's charge is fixed
MIN_SPAN = 0.02     # V: cbot must move this much over a side's intervals for k to be fitted
K_MAX = 0.1         # a parasitic ratio Cpb/C outside 0..K_MAX is not the replica's
MAX_RMS = 0.1 * sinefit.LSB_V   # rms fit residual above this: the charge was not constant


def capture_window(t, gate, t0):
    """Indices of the capture interval of the period that starts at t0: from the bottom-plate
    switch's gate first falling below V_OFF after ph2's fall to the end of T_CAPT."""
    m = (t >= t0 + T_CAPT[0]) & (t <= t0 + T_CAPT[1])
    idx = np.nonzero(m)[0]
    if idx.size < 2:
        raise MeasError(f"no points in the capture window at {t0:.3e} s")
    below = idx[gate[idx] < V_OFF]
    if below.size == 0 or below[0] == idx[0]:
        raise MeasError(f"the bottom-plate switch does not open inside the window at {t0:.3e} s")
    win = idx[idx >= below[0]]
    if win.size < 3:
        raise MeasError(f"fewer than 3 points after the bottom-plate switch opens at {t0:.3e} s")
    return win


def capture_side(t, vtop, vbot, gate, t0s):
    """Captures of one side in the charge form, one for each period start in t0s.

    Returns (captures, k, rms residual): the least-squares fit of
    v(ctop) - v(cbot) = capture_i + k v(cbot) over each record's capture interval."""
    wins = [capture_window(t, gate, t0) for t0 in t0s]
    n = len(wins)
    rows = sum(w.size for w in wins)
    a = np.zeros((rows, n + 1))
    y = np.empty(rows)
    r = 0
    for i, w in enumerate(wins):
        a[r:r + w.size, i] = 1.0
        a[r:r + w.size, n] = vbot[w]
        y[r:r + w.size] = vtop[w] - vbot[w]
        r += w.size
    span = float(np.ptp(a[:, n]))
    if span < MIN_SPAN:
        raise MeasError(f"cbot moves only {span * 1e3:.2f} mV after the bottom-plate switch opens: k cannot be fitted")
    x, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < n + 1:
        raise MeasError("the capture fit is singular")
    k = float(x[n])
    if not 0.0 < k < K_MAX:
        raise MeasError(f"fitted k = {k:.4g} is not a parasitic ratio of the replica (0..{K_MAX})")
    rms = float(np.sqrt(np.mean((y - a @ x) ** 2)))
    if rms > MAX_RMS:
        raise MeasError(f"the charge on cbot is not constant after the bottom-plate switch opens (fit residual {rms * 1e6:.1f} uV rms)")
    return x[:n], k, rms


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    t, (op, on, vocm, cpt, cpb, cnt, cnb, gp, gn) = read_wrdata(os.path.join(d, "sh_wave.txt"), 9)
    k = np.arange(FIRST, FIRST + COUNT)
    th = k * T + T_HELD
    ts = k * T + T_SAMPLE
    held = sample_at(t, op - on, th)
    cm_err = cm_err_mv(t, op, on, vocm, th[0])
    err, delay, offset = sinefit.error_lsb(ts, held, AMP, FIN, PHASE)
    t0s = k * T
    cap_p, k_p, rms_p = capture_side(t, cpt, cpb, gp, t0s)
    cap_n, k_n, rms_n = capture_side(t, cnt, cnb, gn, t0s)
    capture_err = float(np.max(np.abs(cap_p - cap_n - held))) / sinefit.LSB_V
    if not warm.deck_state_ok(d):
        # not the stage's normal state at the end of the warm-up: sentinels (meas/warm.py)
        cm_err, capture_err, err = 99.0, 99.0, 99.0
    print(f"cm_err_mv = {cm_err:.4f}")
    print(f"fit_delay_ns = {delay * 1e9:.4f}")
    print(f"fit_offset_mv = {offset * 1e3:.4f}")
    print(f"capture_k = {max(k_p, k_n):.5f}")
    print(f"capture_fit_rms_uv = {max(rms_p, rms_n) * 1e6:.3f}")
    print(f"capture_err_lsb = {capture_err:.4f}")
    print(f"error_lsb = {err:.4f}")


if __name__ == "__main__":
    run_post(main, "sh_post")
