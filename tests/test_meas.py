"""Short tests of the project's own measurements (meas/): known answers, both orders where a
worst is picked, and missing or garbled input, which must fail."""
import math
import os

import numpy as np
import pytest

from meas import settle, sinefit, spectrum
from meas.wave import MeasError, cm_err_mv, read_figures, read_wrdata, sample_at

FS = 10e6
T = 1 / FS


def sh_record(delay=2e-9, offset=3e-3, amp=1.0, f=3 / 64 * FS, phase=0.3, n=16, sign=1.0):
    t = np.arange(n) * T + 48e-9
    held = sign * amp * np.sin(2 * math.pi * f * (t - delay) + phase) + offset
    return t, held, amp, f, phase


# ---- sine / delay fit ----
def test_sinefit_known_delay_offset_and_zero_error():
    t, h, a, f, p = sh_record(delay=2.0e-9, offset=3e-3)
    e, d, off = sinefit.error_lsb(t, h, a, f, p)
    assert abs(d - 2.0e-9) < 1e-12
    assert abs(off - 3e-3) < 1e-9
    assert e < 1e-4


@pytest.mark.parametrize("spike_lsb", [1.0, 2.0])
def test_sinefit_spike_reads_its_size(spike_lsb):
    # One sample off by spike_lsb: after the fit the worst residual is close to it
    # (the offset fit spreads 1/n of it), tight enough to tell 1 from 2 LSB.
    t, h, a, f, p = sh_record(n=64)
    h = h.copy()
    h[10] += spike_lsb * sinefit.LSB_V
    e, _, _ = sinefit.error_lsb(t, h, a, f, p)
    assert abs(e - spike_lsb * (1 - 1 / 64)) < 0.05 * spike_lsb


def test_sinefit_inverted_output_fails_large():
    t, h, a, f, p = sh_record(sign=-1.0)
    e, _, _ = sinefit.error_lsb(t, h, a, f, p)
    assert e > 1000


def test_sinefit_amplitude_not_fitted():
    # a 1% gain error is an error: 1% of 1 V is about 20 LSB at the peak
    t, h, a, f, p = sh_record(n=64)
    e, _, _ = sinefit.error_lsb(t, 1.01 * h, a, f, p)
    assert 15 < e < 25


def test_sinefit_delay_outside_range_is_not_absorbed():
    t, h, a, f, p = sh_record(delay=20e-9, n=64)
    e, d, _ = sinefit.error_lsb(t, h, a, f, p)
    assert d <= 5e-9 + 1e-15
    assert e > 50


@pytest.mark.parametrize("bad", ["empty", "nan", "short", "shape"])
def test_sinefit_bad_input_fails(bad):
    t, h, a, f, p = sh_record()
    if bad == "empty":
        t, h = np.array([]), np.array([])
    elif bad == "nan":
        h = h.copy()
        h[3] = np.nan
    elif bad == "short":
        t, h = t[:2], h[:2]
    else:
        h = h[:-1]
    with pytest.raises(MeasError):
        sinefit.error_lsb(t, h, a, f, p)


# ---- spectrum ----
def tone(n=64, k=31, amp=1.0, spurs=()):
    i = np.arange(n)
    x = amp * np.sin(2 * math.pi * k * i / n + 0.2)
    for kb, dbc in spurs:
        x = x + amp * 10 ** (dbc / 20) * np.sin(2 * math.pi * kb * i / n + 1.0)
    return x


def test_sfdr_known_spur():
    assert abs(spectrum.sfdr_dbc(tone(spurs=[(2, -75.0)]), 31) - 75.0) < 0.01


@pytest.mark.parametrize("order", [[(2, -70.0), (29, -80.0)], [(2, -80.0), (29, -70.0)]])
def test_sfdr_picks_worst_spur_in_both_orders(order):
    assert abs(spectrum.sfdr_dbc(tone(spurs=order), 31) - 70.0) < 0.01


def test_sfdr_factor_two_amplitude_is_6db():
    a = spectrum.sfdr_dbc(tone(spurs=[(5, -70.0)]), 31)
    b = spectrum.sfdr_dbc(tone(spurs=[(5, -70.0 + 20 * math.log10(2))]), 31)
    assert abs((a - b) - 6.0206) < 0.01


def test_sndr_sums_spurs():
    # two spurs at -70 dBc each: SNDR = 70 - 3.01 dB
    x = tone(spurs=[(2, -70.0), (29, -70.0)])
    assert abs(spectrum.sndr_db(x, 31) - (70 - 10 * math.log10(2))) < 0.01


def test_sfdr_ignores_dc():
    x = tone(spurs=[(3, -80.0)]) + 0.5
    assert abs(spectrum.sfdr_dbc(x, 31) - 80.0) < 0.01


@pytest.mark.parametrize("bad", ["short", "nan", "bin", "coprime"])
def test_spectrum_bad_input_fails(bad):
    x, k = tone(), 31
    if bad == "short":
        x = x[:4]
    elif bad == "nan":
        x = x.copy()
        x[5] = np.nan
    elif bad == "bin":
        k = 40
    else:
        k = 16
    with pytest.raises(MeasError):
        spectrum.sfdr_dbc(x, k)


# ---- settling ----
def step(v40, vf, vin=None, outs=(1.2, 2.0)):
    return {"v40": v40, "vfinal": vf, "vin": vf if vin is None else vin, "outs": list(outs)}


def test_settle_known_error():
    fig, why = settle.settle_figure([step(1.0 - 2e-4, 1.0)])
    assert not why
    assert abs(fig - 0.01) < 1e-9


@pytest.mark.parametrize("order", [0, 1])
def test_settle_worst_of_both_signs_in_both_orders(order):
    steps = [step(1.0 - 1e-4, 1.0), step(-1.0 + 3e-4, -1.0)]
    if order:
        steps.reverse()
    fig, _ = settle.settle_figure(steps)
    assert abs(fig - 0.015) < 1e-9


def test_settle_wrong_final_is_sentinel():
    fig, why = settle.settle_figure([step(1.0, 1.0, vin=1.002)])
    assert fig == settle.SENTINEL and why


def test_settle_railed_output_is_sentinel():
    fig, why = settle.settle_figure([step(1.0, 1.0, outs=(0.5, 1.5))])
    assert fig == settle.SENTINEL and why


@pytest.mark.parametrize("bad", [[], [{"v40": 1.0}], [step(float("nan"), 1.0)]])
def test_settle_bad_input_fails(bad):
    with pytest.raises(MeasError):
        settle.settle_figure(bad)


# ---- wave files ----
def test_read_wrdata_and_sample(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("0 0 0 1\n1e-9 1 1e-9 3\n2e-9 2 2e-9 5\n")
    t, (a, b) = read_wrdata(str(p), 2)
    assert np.allclose(sample_at(t, b, [0.5e-9]), [2.0])
    with pytest.raises(MeasError):
        sample_at(t, a, [3e-9])


@pytest.mark.parametrize("text", ["", "0 0 0\n1 1 1\n", "0 0 0 x\n1 1 1 1\n", "0 0 1 0\n1 1 2 1\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    with pytest.raises(MeasError):
        read_wrdata(str(p), 2)


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasError):
        read_wrdata(str(tmp_path / "none.txt"), 1)


def test_read_figures(tmp_path):
    p = tmp_path / "f.txt"
    p.write_text("a = 1.5\nb = -2e-3\n")
    assert read_figures(str(p)) == {"a": 1.5, "b": -2e-3}
    p.write_text("a = 1.5\nnonsense\n")
    with pytest.raises(MeasError):
        read_figures(str(p))


# ---- sh post script pieces ----
def test_sh_capture_reads_at_gate_crossing():
    from meas import sh_post
    t = np.linspace(0, 101e-9, 10101)
    gate = np.where(t < 98.5e-9, 3.3, 0.0)          # bottom-plate gate falls at 98.5 ns
    vcap = np.where(t < 98.6e-9, 1.0, 1.2)          # the pair is kicked later, at 98.6 ns
    assert abs(sh_post.capture(t, vcap, gate, 0.0) - 1.0) < 1e-9
    # a gate that falls after the kick reads the kicked value: the edge order matters
    gate2 = np.where(t < 98.7e-9, 3.3, 0.0)
    assert abs(sh_post.capture(t, vcap, gate2, 0.0) - 1.2) < 1e-9


def test_sh_capture_without_opening_fails():
    from meas import sh_post
    t = np.linspace(0, 101e-9, 1001)
    with pytest.raises(MeasError):
        sh_post.capture(t, np.ones_like(t), np.full_like(t, 3.3), 0.0)


def write_sh_wave(path, err_sample=None, err_v=0.0, cm_off=0.0, capt_off=0.0):
    """A synthetic sh_wave.txt: ideal held outputs of the sh bench's sine, the replica's
    pair following the output until its gate falls at 98.3 ns of each period."""
    from meas import sh_post
    T = sh_post.T
    t = np.arange(0, 31.2 * T, 0.05e-9)
    k = np.floor((t - 51e-9) / T)
    ts = k * T + 48e-9 - 1e-9                       # 1 ns of tracking lag
    vd = np.sin(2 * math.pi * sh_post.FIN * ts)
    if err_sample is not None:
        vd = vd + np.where(k == err_sample, err_v, 0.0)
    vocm = np.full_like(t, 1.65)
    op, on = 1.65 + cm_off + vd / 2, 1.65 + cm_off - vd / 2
    ph = (t - k * T)
    gate = np.where((ph > 40e-9) & (ph < 98.3e-9), 3.3, 0.0)
    cpt, cnt = op + capt_off / 2, on - capt_off / 2
    zero = np.zeros_like(t)
    cols = [op, on, vocm, cpt, zero, cnt, zero, gate, gate]
    with open(path, "w") as f:
        for i in range(t.size):
            f.write(" ".join(f"{t[i]:.6e} {c[i]:.9f}" for c in cols) + "\n")


def run_sh_post(tmp_path, **kw):
    import subprocess
    import sys
    write_sh_wave(str(tmp_path / "sh_wave.txt"), **kw)
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    r = subprocess.run([sys.executable, os.path.join(root, "meas", "sh_post.py")],
                       env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return {l.split("=")[0].strip(): float(l.split("=")[1]) for l in r.stdout.splitlines() if "=" in l}


def test_sh_post_known_answers(tmp_path):
    from meas import sh_post
    f = run_sh_post(tmp_path, err_sample=20, err_v=3 * sinefit.LSB_V, capt_off=2 * sinefit.LSB_V)
    # independent answer: a small spike seen through a linear least-squares fit of an offset
    # and a delay (the sine's slope) over the 16 records
    k = np.arange(sh_post.FIRST, sh_post.FIRST + sh_post.COUNT)
    ts = k * sh_post.T + sh_post.T_SAMPLE
    a = np.column_stack([np.ones(k.size), np.cos(2 * math.pi * sh_post.FIN * (ts - 1e-9))])
    e = np.where(k == 20, 3.0, 0.0)
    r = e - a @ np.linalg.lstsq(a, e, rcond=None)[0]
    assert abs(f["error_lsb"] - np.max(np.abs(r))) < 0.1
    assert abs(f["capture_err_lsb"] - 2.0) < 0.05
    assert f["cm_err_mv"] < 0.01


def test_sh_post_cm_error_is_printed_not_a_sentinel(tmp_path):
    # the 5 mV bound is a row of its own: the held error is still measured
    f = run_sh_post(tmp_path, cm_off=6e-3)
    g = run_sh_post(tmp_path, cm_off=0.0)
    assert abs(f["fit_delay_ns"] - 1.0) < 0.01
    assert abs(f["cm_err_mv"] - 6.0) < 0.01
    assert abs(f["error_lsb"] - g["error_lsb"]) < 1e-3


def test_sh_post_missing_file_fails(tmp_path):
    import subprocess
    import sys
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    r = subprocess.run([sys.executable, os.path.join(root, "meas", "sh_post.py")],
                       env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert r.returncode != 0


def cm_record(cm_off_v):
    # outputs 1.65 V -+ 0.5 V; the CM steps from vocm + cm_off_v to vocm at 50 ns
    t = np.linspace(0, 100e-9, 101)
    vocm = np.full_like(t, 1.65)
    cm = np.where(t < 50e-9, 1.65 + cm_off_v, 1.65)
    return t, cm + 0.5, cm - 0.5, vocm


@pytest.mark.parametrize("off", [+6e-3, -6e-3])
def test_cm_err_is_the_size_of_the_offset_of_either_sign(off):
    t, op, on, vocm = cm_record(off)
    assert abs(cm_err_mv(t, op, on, vocm, 20e-9) - 6.0) < 1e-9
    # read at the given instant: the CM is back at vocm after 50 ns
    assert cm_err_mv(t, op, on, vocm, 80e-9) < 1e-9


def test_cm_err_outside_the_record_fails():
    t, op, on, vocm = cm_record(6e-3)
    with pytest.raises(MeasError):
        cm_err_mv(t, op, on, vocm, 200e-9)
