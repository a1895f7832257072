"""Spectral figures of a coherent record of held samples.

The record holds N samples of a sine on an exact bin (coherent: the tone sits in bin k, with
k and N coprime), so no window is used. Powers are per bin of the one-sided spectrum.
SFDR: tone power over the largest other bin (DC excluded). SNDR: tone power over the sum of
all other bins (DC excluded). THD: the power of harmonics 2..9 over the tone's, each
harmonic read in the bin it aliases to in the first Nyquist zone.
"""
import math

import numpy as np

from .wave import MeasError


def bin_powers(x, k):
    """Power of each bin of the one-sided spectrum of a checked coherent record (MeasError
    on a short, non-finite or non-coherent record, or no tone)."""
    x = np.asarray(x, dtype=float)
    n = x.size
    if n < 8:
        raise MeasError("record shorter than 8 samples")
    if not np.all(np.isfinite(x)):
        raise MeasError("non-finite sample in the record")
    if not (0 < k < n // 2):
        raise MeasError(f"tone bin {k} outside 1..{n // 2 - 1}")
    if math.gcd(k, n) != 1:
        raise MeasError(f"tone bin {k} and record length {n} are not coprime")
    p = np.abs(np.fft.rfft(x)) ** 2
    if p[k] <= 0:
        raise MeasError("no tone in the record")
    return p


def sfdr_dbc(x, k):
    """Tone power over the largest spur (any bin but DC and the tone), in dBc."""
    p = bin_powers(x, k)
    spur = np.delete(p, [0, k])
    worst = float(np.max(spur))
    if worst <= 0:
        worst = p[k] * 1e-30
    return 10 * math.log10(p[k] / worst)


def sndr_db(x, k):
    """Tone power over all other power (DC excluded), in dB."""
    p = bin_powers(x, k)
    rest = float(np.sum(np.delete(p, [0, k])))
    if rest <= 0:
        rest = p[k] * 1e-30
    return 10 * math.log10(p[k] / rest)


def harmonic_bins(n, k, hmax=9):
    """{harmonic: bin} of harmonics 2..hmax of a tone in bin k, aliased into 0..n/2.

    Harmonic h of bin k lands in bin h*k mod n, folded about n/2. A harmonic that lands on
    DC or on the tone cannot be told from them: the record is too short, and that fails.
    """
    out = {}
    for h in range(2, hmax + 1):
        b = (h * k) % n
        if b > n // 2:
            b = n - b
        if b == 0 or b == k:
            raise MeasError(f"harmonic {h} of bin {k} aliases onto {'DC' if b == 0 else 'the tone'}"
                            f" in a record of {n}")
        out[h] = b
    return out


def thd_db(x, k, hmax=9):
    """Power of harmonics 2..hmax over the tone's, in dB (negative: below the tone).

    Each bin is counted once where two harmonics alias to the same bin."""
    p = bin_powers(x, k)
    bins = sorted(set(harmonic_bins(np.asarray(x).size, k, hmax).values()))
    harm = float(np.sum(p[bins]))
    if harm <= 0:
        harm = p[k] * 1e-30
    return 10 * math.log10(harm / p[k])


def tone_bin(n, k_over_n):
    k = int(round(n * k_over_n))
    return k
