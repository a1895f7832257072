"""Post script of the `sh` bench: prints error_lsb, cm_err_mv and capture_err_lsb.

Reads $SIGNOFF_DIR/sh_wave.txt (written by benches/sh.sp: outp, outn, the bias block's
vocm, and the two next-stage replica caps' plates). The stimulus below must match the deck.
- error_lsb (docs/benches.md, "sh"): worst |held - input| at the end of each hold after
  one fitted delay (0 to 5 ns) and the offset (meas/sinefit.py).
- cm_err_mv (D9): |output CM - vocm| at the first record, held to 5 mV by a row of its own
  (signoff/spolt.toml), so that error_lsb shows how the stage holds whatever the CM does.
- capture_err_lsb (second review, case 4): what the next stage captures at ph2's fall
  against the held output at the end of hold, worst over the records. The replica's
  bottom-plate switch (gate net c2 of benches/inc/nextstage.sp) opens first and freezes the
  charge on its 2 pF; the capture is v(ctop) - v(cbot) of each side at the instant c2 has
  fallen below 0.3 V (the switch is off), before later kicks move the floating pair.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas import sinefit  # noqa: E402
from meas.wave import MeasError, cm_err_mv, read_wrdata, run_post, sample_at  # noqa: E402

T = 100e-9          # clock period (fs = 10 MHz)
FIN = 3 / 64 / T    # input tone
AMP = 1.0           # differential amplitude, V (0.5 V a side)
PHASE = 0.0
FIRST, COUNT = 15, 16   # 15 warm-up periods, then 16 records
T_SAMPLE = 48e-9    # ph1's fall in each period: the nominal sampling instant
T_HELD = 97.9e-9    # end of hold, just before ph2 falls at 98 ns
T_CAPT = (98.0e-9, 100.5e-9)   # window after ph2's fall in which the bottom-plate switch opens
V_OFF = 0.3         # the bottom-plate switch's gate is below this: off


def capture(t, vcap, gate, t0):
    """v(ctop) - v(cbot) when the bottom-plate switch's gate first falls below V_OFF
    inside the capture window of the period that starts at t0."""
    m = (t >= t0 + T_CAPT[0]) & (t <= t0 + T_CAPT[1])
    idx = np.nonzero(m)[0]
    if idx.size < 2:
        raise MeasError(f"no points in the capture window at {t0:.3e} s")
    below = idx[gate[idx] < V_OFF]
    if below.size == 0 or below[0] == idx[0]:
        raise MeasError(f"the bottom-plate switch does not open inside the window at {t0:.3e} s")
    i = below[0]
    # interpolate the crossing between samples i-1 and i
    x = (gate[i - 1] - V_OFF) / (gate[i - 1] - gate[i])
    tc = t[i - 1] + x * (t[i] - t[i - 1])
    return float(np.interp(tc, t, vcap))


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    t, (op, on, vocm, cpt, cpb, cnt, cnb, gp, gn) = read_wrdata(os.path.join(d, "sh_wave.txt"), 9)
    k = np.arange(FIRST, FIRST + COUNT)
    th = k * T + T_HELD
    ts = k * T + T_SAMPLE
    held = sample_at(t, op - on, th)
    cm_err = cm_err_mv(t, op, on, vocm, th[0])
    err, delay, offset = sinefit.error_lsb(ts, held, AMP, FIN, PHASE)
    capt = np.array([capture(t, cpt - cpb, gp, kk * T) - capture(t, cnt - cnb, gn, kk * T) for kk in k])
    capture_err = float(np.max(np.abs(capt - held))) / sinefit.LSB_V
    print(f"cm_err_mv = {cm_err:.4f}")
    print(f"fit_delay_ns = {delay * 1e9:.4f}")
    print(f"fit_offset_mv = {offset * 1e3:.4f}")
    print(f"capture_err_lsb = {capture_err:.4f}")
    print(f"error_lsb = {err:.4f}")


if __name__ == "__main__":
    run_post(main, "sh_post")
