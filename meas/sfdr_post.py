"""Post script of the `sfdr` bench: prints sfdr_dbc, sndr_db and cm_err_mv.

Reads $SIGNOFF_DIR/sfdr_wave.txt (benches/sfdr.sp: outp, outn, the bias block's vocm).
64 held samples (end of each hold, periods 15..78) of a coherent tone in bin 31 of 64;
the FFT is meas/spectrum.py. cm_err_mv (D9) is |output CM - vocm| at the first record,
held to 5 mV by a row of its own (signoff/spolt.toml). Each figure is a sentinel (99 mV,
0 dB) when the deck's warm-up check (warm_check.txt) found the stage away from its normal
state (meas/warm.py).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas import spectrum, warm  # noqa: E402
from meas.wave import cm_err_mv, read_wrdata, run_post, sample_at  # noqa: E402

T = 100e-9
N, K = 64, 31
FIRST = warm.WARM    # the warm-up periods (benches/gen_stim.py WARM), then the records
T_HELD = 97.9e-9


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    t, (op, on, vocm) = read_wrdata(os.path.join(d, "sfdr_wave.txt"), 3)
    th = (np.arange(FIRST, FIRST + N)) * T + T_HELD
    held = sample_at(t, op - on, th)
    cm_err = cm_err_mv(t, op, on, vocm, th[0])
    sfdr, sndr = spectrum.sfdr_dbc(held, K), spectrum.sndr_db(held, K)
    if not warm.deck_state_ok(d):
        # not the stage's normal state at the end of the warm-up: sentinels (meas/warm.py)
        cm_err, sfdr, sndr = 99.0, 0.0, 0.0
    print(f"cm_err_mv = {cm_err:.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_dbc = {sfdr:.3f}")


if __name__ == "__main__":
    run_post(main, "sfdr_post")
