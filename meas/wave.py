"""Read waveforms that an ngspice deck wrote with `wrdata` (x y pairs per vector).

Every reader fails loudly: a missing file, an empty file, a row of the wrong width or a
value that is not a finite number raises MeasError; nothing is read as a zero.
"""
import math
import os
import sys

import numpy as np


class MeasError(Exception):
    """A measurement that cannot be made from its input."""


def read_wrdata(path, nvec):
    """Return (t, [y1, ..., ynvec]) from a wrdata file of nvec vectors on one time axis.

    ngspice writes each vector as a column pair (x, y); all x columns must agree.
    """
    if not os.path.isfile(path):
        raise MeasError(f"missing waveform file {path}")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.split()
            if not s:
                continue
            if len(s) != 2 * nvec:
                raise MeasError(f"{path}:{n}: {len(s)} columns, expected {2 * nvec}")
            try:
                vals = [float(v) for v in s]
            except ValueError:
                raise MeasError(f"{path}:{n}: unparsed line: {line.strip()!r}")
            if not all(math.isfinite(v) for v in vals):
                raise MeasError(f"{path}:{n}: non-finite value")
            rows.append(vals)
    if len(rows) < 2:
        raise MeasError(f"{path}: fewer than two rows")
    a = np.array(rows)
    t = a[:, 0]
    for k in range(1, nvec):
        if not np.allclose(a[:, 2 * k], t, rtol=0, atol=1e-15):
            raise MeasError(f"{path}: vector {k + 1} is on another time axis")
    if np.any(np.diff(t) < 0):
        raise MeasError(f"{path}: time is not monotonic")
    return t, [a[:, 2 * k + 1] for k in range(nvec)]


def sample_at(t, y, times):
    """Linear interpolation of y(t) at the given times, all inside the record."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasError("no sample times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasError(f"sample time outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    return np.interp(times, t, y)


def read_figures(path):
    """Read `name = number` lines that a deck printed to a file; fail on a garbled line."""
    if not os.path.isfile(path):
        raise MeasError(f"missing figure file {path}")
    out = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            if "=" not in line:
                raise MeasError(f"{path}:{n}: unparsed line: {line.strip()!r}")
            k, v = line.split("=", 1)
            try:
                x = float(v)
            except ValueError:
                raise MeasError(f"{path}:{n}: unparsed value: {line.strip()!r}")
            if not math.isfinite(x):
                raise MeasError(f"{path}:{n}: non-finite value")
            out[k.strip()] = x
    if not out:
        raise MeasError(f"{path}: no figures")
    return out


def cm_err_mv(t, op, on, vocm, at):
    """|output CM - vocm| in mV at time `at` (D9: read at the first record)."""
    v = sample_at(t, (op + on) / 2 - vocm, [at])[0]
    return abs(v) * 1e3


def run_post(main, name):
    """Run a post script's main(); a failed measurement exits non-zero with its reason."""
    try:
        main()
    except MeasError as e:
        print(f"{name}: {e}", file=sys.stderr)
        sys.exit(1)
