"""Post script of the `sfdr` bench: prints sfdr_dbc, sndr_db and cm_err_mv.

Reads $SIGNOFF_DIR/sfdr_wave.txt (benches/sfdr.sp: outp, outn, the bias block's vocm).
64 held samples (end of each hold, periods 15..78) of a coherent tone in bin 31 of 64;
the FFT is meas/spectrum.py. cm_err_mv (D9) is |output CM - vocm| at the first record,
held to 5 mV by a row of its own (signoff/spolt.toml).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas import spectrum  # noqa: E402
from meas.wave import cm_err_mv, read_wrdata, run_post, sample_at  # noqa: E402

T = 100e-9
N, K = 64, 31
FIRST = 15
T_HELD = 97.9e-9


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    t, (op, on, vocm) = read_wrdata(os.path.join(d, "sfdr_wave.txt"), 3)
    th = (np.arange(FIRST, FIRST + N)) * T + T_HELD
    held = sample_at(t, op - on, th)
    cm_err = cm_err_mv(t, op, on, vocm, th[0])
    sfdr = spectrum.sfdr_dbc(held, K)
    print(f"cm_err_mv = {cm_err:.4f}")
    print(f"sndr_db = {spectrum.sndr_db(held, K):.3f}")
    print(f"sfdr_dbc = {sfdr:.3f}")


if __name__ == "__main__":
    run_post(main, "sfdr_post")
