"""Post script of the `powerup` bench: prints powerup_us and what limits it.

Reads $SIGNOFF_DIR/powerup_wave.txt (benches/powerup.sp: the supply, outp, outn, the bias
block's vocm and the sinks' bias vbn). The clock and input below must match the deck.
- A record is the end of a hold (T_HELD into each period, as `sh` reads it): the held
  sample is v(outp) - v(outn) there, the output CM error |(outp + outn)/2 - vocm|.
- The final held value is the mean of the last N_FINAL records.
- powerup_us: from the supply first reaching 90% of its end value until the first record
  from which every later record has its held sample within 1 LSB (2 V/4096) of the final
  value and its CM error within 5 mV (CM_BOUND_MV below, the bound of D9); 0 when that holds from
  before the supply reaches 90%.
- It is the sentinel 99 when no such record leaves at least N_STAY records after it (the
  run cannot show that the stage stays settled), or when the final held value is more
  than FINAL_TOL off the sampled input. The stage samples on Cs and flips it onto the
  output with the input's sign (meas/settle_post.py: held = +input, plus the untrimmed
  offset of a few mV): a dead, railed or latched stage cannot pass.
- Diagnostics: powerup_diff_us and powerup_cm_us, the same time for each condition alone;
  powerup_bias_us, the same for v(vbn) within BIAS_TOL of its end value (the bias cell has
  started and settled); powerup_cm_wake_us, the same for the CM within 5 mV of its own
  final value (the CMFB's wake-up, whatever its static offset from vocm); final_mv, the
  final held value; cm_end_mv, the CM error of the last record.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas.sinefit import LSB_V  # noqa: E402
from meas.wave import MeasError, read_wrdata, run_post, sample_at  # noqa: E402

CM_BOUND_MV = 5.0   # the output CM is within this of vocm once the stage is up (D9's bound)

T = 100e-9          # clock period
T_HELD = 97.9e-9    # end of hold, just before ph2 falls at 98 ns
VIN = 0.5           # the constant differential input, V
FINAL_TOL = 10e-3   # V: the final held value against the input (offset of a few mV)
N_FINAL = 4         # records averaged for the final value
N_STAY = 10         # records (1 us) that must follow the first settled record
BIAS_TOL = 2e-3     # V: vbn within this of its end value (diagnostic)
SUPPLY_FRAC = 0.9
SENTINEL = 99.0


def first_of_last_run(ok):
    """Index of the first element of the final run of True in ok, or None if ok[-1] is
    False."""
    ok = np.asarray(ok, dtype=bool)
    if ok.size == 0 or not ok[-1]:
        return None
    bad = np.nonzero(~ok)[0]
    return int(bad[-1] + 1) if bad.size else 0


def supply_time(t, vdd, frac=SUPPLY_FRAC):
    """First time the supply reaches frac of its end value (linear interpolation)."""
    target = frac * vdd[-1]
    if vdd[-1] <= 0:
        raise MeasError("the supply does not come up")
    i = int(np.argmax(vdd >= target))
    if vdd[i] < target:
        raise MeasError("the supply never reaches 90% of its end value")
    if i == 0:
        return float(t[0])
    x = (target - vdd[i - 1]) / (vdd[i] - vdd[i - 1])
    return float(t[i - 1] + x * (t[i] - t[i - 1]))


def powerup(t, vdd, op, on, vocm, vbn):
    """Return a dict of the figures (times in s)."""
    nrec = int(np.floor((t[-1] - T_HELD) / T)) + 1
    if nrec < N_FINAL + N_STAY + 1:
        raise MeasError(f"only {nrec} records in the run: too short for a power-up figure")
    tr = np.arange(nrec) * T + T_HELD
    held = sample_at(t, op - on, tr)
    cm = sample_at(t, (op + on) / 2 - vocm, tr)
    bias = sample_at(t, vbn, tr)
    final = float(np.mean(held[-N_FINAL:]))
    t90 = supply_time(t, vdd)
    ok_diff = np.abs(held - final) <= LSB_V
    ok_cm = np.abs(cm) * 1e3 <= CM_BOUND_MV
    ok_bias = np.abs(bias - bias[-1]) <= BIAS_TOL
    ok_wake = np.abs(cm - np.mean(cm[-N_FINAL:])) * 1e3 <= CM_BOUND_MV

    def time_of(ok):
        i = first_of_last_run(ok)
        if i is None or i > nrec - 1 - N_STAY:
            return None
        return max(0.0, tr[i] - t90)

    out = {
        "t90": t90,
        "final": final,
        "cm_end": float(cm[-1]),
        "diff": time_of(ok_diff),
        "cm": time_of(ok_cm),
        "bias": time_of(ok_bias),
        "cm_wake": time_of(ok_wake),
        "both": time_of(ok_diff & ok_cm),
        "reasons": [],
    }
    if out["both"] is None:
        out["reasons"].append("the held sample and the output CM are not both settled with 1 us of records to show it")
    if abs(final - VIN) > FINAL_TOL:
        out["reasons"].append(f"final held value {final * 1e3:.2f} mV is more than {FINAL_TOL * 1e3:.0f} mV off the input {VIN * 1e3:.0f} mV")
    out["figure"] = SENTINEL if out["reasons"] else out["both"] * 1e6
    return out


def us(x):
    return SENTINEL if x is None else x * 1e6


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    t, (vdd, op, on, vocm, vbn) = read_wrdata(os.path.join(d, "powerup_wave.txt"), 5)
    r = powerup(t, vdd, op, on, vocm, vbn)
    print(f"vdd90_us = {r['t90'] * 1e6:.4f}")
    print(f"final_mv = {r['final'] * 1e3:.4f}")
    print(f"cm_end_mv = {r['cm_end'] * 1e3:.4f}")
    print(f"powerup_bias_us = {us(r['bias']):.4f}")
    print(f"powerup_diff_us = {us(r['diff']):.4f}")
    print(f"powerup_cm_us = {us(r['cm']):.4f}")
    print(f"powerup_cm_wake_us = {us(r['cm_wake']):.4f}")
    for w in r["reasons"]:
        print(f"note: {w}: powerup_us is the sentinel")
    print(f"powerup_us = {r['figure']:.4f}")


if __name__ == "__main__":
    run_post(main, "powerup_post")
