"""Post script of the `sfdr1024` bench: prints cm_err_mv, sndr_db, thd_db and sfdr_dbc.

    python3 meas/sfdr1024_post.py --n 1024 --k 497

Reads $SIGNOFF_DIR/sfdr1024_held.txt (benches/extra/sfdr1024.sp): outp, outn and the bias
block's vocm at the read instants only, T_HELD = 97.9 ns into each clock period, one row a
period from period 0 (the 15 warm-up periods, then the N records). The file must hold
exactly FIRST + N rows at those instants: a record of another length, or at other times,
fails. The held differential samples of periods FIRST..FIRST+N-1 hold a coherent tone in
bin K of N (K and N coprime, meas/spectrum.py checks it); their spectrum gives sfdr_dbc,
sndr_db and thd_db (harmonics 2..9, aliased). cm_err_mv (D9) is |output CM - vocm| at the
first record. The N held samples are written to $SIGNOFF_DIR/held_N.txt (record index, read
instant in s, held differential output in V) for the datasheet's spectrum plot.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas import spectrum  # noqa: E402
from meas.wave import MeasError, read_wrdata, run_post  # noqa: E402

T = 100e-9
FIRST = 15
T_HELD = 97.9e-9
# wrdata writes the read instants with at least 9 significant digits: 103.879 us to 1e-13 s
T_TOL = 1e-12


def held_record(t, op, on, vocm, n):
    """(held differential samples of the N records, cm_err_mv at the first record).

    t, op, on, vocm: one value a period from period 0, at the read instants."""
    want = np.arange(FIRST + n) * T + T_HELD
    if t.size != want.size:
        raise MeasError(f"{t.size} read instants, expected {want.size}"
                        f" ({FIRST} warm-up periods and {n} records)")
    off = np.max(np.abs(t - want))
    if off > T_TOL:
        raise MeasError(f"read instants off the end of hold by up to {off:.3g} s")
    held = (op - on)[FIRST:]
    cm = abs((op[FIRST] + on[FIRST]) / 2 - vocm[FIRST]) * 1e3
    return held, cm


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--n", type=int, required=True, help="record length (held samples)")
    ap.add_argument("--k", type=int, required=True, help="tone bin, coprime with n")
    a = ap.parse_args()
    d = os.environ.get("SIGNOFF_DIR", ".")
    t, (op, on, vocm) = read_wrdata(os.path.join(d, "sfdr1024_held.txt"), 3)
    held, cm = held_record(t, op, on, vocm, a.n)
    sfdr = spectrum.sfdr_dbc(held, a.k)
    sndr = spectrum.sndr_db(held, a.k)
    thd = spectrum.thd_db(held, a.k)
    i = np.arange(a.n)
    np.savetxt(os.path.join(d, f"held_{a.n}.txt"),
               np.column_stack([i, t[FIRST:], held]), fmt=["%d", "%.6e", "%.9f"],
               header=f"record, read instant (s), held differential output (V); tone in bin"
                      f" {a.k} of {a.n}")
    print(f"cm_err_mv = {cm:.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"thd_db = {thd:.3f}")
    print(f"sfdr_dbc = {sfdr:.3f}")


if __name__ == "__main__":
    run_post(main, "sfdr1024_post")
