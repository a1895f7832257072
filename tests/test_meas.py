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


# ---- THD (harmonics 2..9, aliased) ----
def cubic_record(n=1024, k=497, a3=4e-4, a2=0.0):
    """A unit tone in bin k through y = x + a2 x^2 + a3 x^3: its harmonics are made by the
    nonlinearity at 2k and 3k and alias into the record by themselves. x^3 = (3 sin - sin 3)/4
    and x^2 = (1 - cos 2)/2: HD3 = (a3/4) / (1 + 3 a3/4), HD2 = (a2/2) / (1 + 3 a3/4)."""
    x = np.sin(2 * math.pi * k * np.arange(n) / n + 0.2)
    return x + a2 * x ** 2 + a3 * x ** 3


def test_harmonic_bins_alias_into_the_first_zone():
    b = spectrum.harmonic_bins(1024, 497)
    assert b == {2: 30, 3: 467, 4: 60, 5: 437, 6: 90, 7: 407, 8: 120, 9: 377}
    assert spectrum.harmonic_bins(64, 31)[3] == 29


def test_thd_known_third_harmonic():
    a3 = 4e-4
    want = 20 * math.log10((a3 / 4) / (1 + 3 * a3 / 4))
    x = cubic_record(a3=a3)
    assert abs(spectrum.thd_db(x, 497) - want) < 0.01
    assert abs(want + 80.0) < 0.01
    # the one spur is the harmonic: SFDR is its size, the other way up
    assert abs(spectrum.sfdr_dbc(x, 497) + want) < 0.01


def test_thd_sums_second_and_third():
    a2, a3 = 2e-4, 4e-4
    g = 1 + 3 * a3 / 4
    want = 10 * math.log10(((a2 / 2) / g) ** 2 + ((a3 / 4) / g) ** 2)
    assert abs(spectrum.thd_db(cubic_record(a2=a2, a3=a3), 497) - want) < 0.01
    assert abs(want - (-80.0 + 10 * math.log10(2))) < 0.01


def test_thd_factor_two_harmonic_is_6db_and_ignores_other_spurs():
    a = spectrum.thd_db(cubic_record(a3=4e-4), 497)
    b = spectrum.thd_db(cubic_record(a3=8e-4), 497)
    assert abs((b - a) - 6.0206) < 0.01
    # a spur in a bin that is no harmonic's (bin 100) moves SFDR and SNDR, not THD
    x = cubic_record(a3=4e-4) + 10 ** (-70 / 20) * np.sin(2 * math.pi * 100 * np.arange(1024) / 1024)
    assert abs(spectrum.thd_db(x, 497) - a) < 0.05
    assert abs(spectrum.sfdr_dbc(x, 497) - 70.0) < 0.05


@pytest.mark.parametrize("bad", ["coprime", "alias", "nan"])
def test_thd_bad_input_fails(bad):
    x, k = cubic_record(), 497
    if bad == "coprime":
        k = 496
    elif bad == "alias":
        x, k = tone(n=8, k=3), 3   # harmonic 9 of bin 3 of 8 falls on the tone
    else:
        x = x.copy()
        x[7] = np.nan
    with pytest.raises(MeasError):
        spectrum.thd_db(x, k)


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


# ---- sh post script pieces: the next stage's capture in the charge form ----
K_REP = 0.012   # cbot's parasitic over the 2 pF in the synthetic replica


def replica_side(t, out, t0s, t_off=98.3e-9, t_kick=98.6e-9, vb_open=-0.05, vb_kick=None,
                 k=K_REP, leak=0.0, jump=0.0):
    """One side of a synthetic replica: its plates follow out (cbot at vss) until the
    bottom-plate gate falls at t_off into each period; then cbot floats with the charge
    sample s = out(t_off): cbot sits at vb_open, is kicked to vb_kick at t_kick, and
    ctop - cbot = s + k cbot (charge form), plus a leak (V/s) or a jump (V, at 99.5 ns) of
    the charge itself. Returns (ctop, cbot, gate, samples)."""
    ctop, cbot = out.copy(), np.zeros_like(t)
    gate = np.full_like(t, 3.3)
    samples = []
    for i, t0 in enumerate(t0s):
        s = float(np.interp(t0 + t_off, t, out))
        samples.append(s)
        m = (t >= t0 + t_off) & (t < t0 + 101e-9)
        gate[m] = 0.0
        vk = -0.25 - 0.1 * i / len(t0s) if vb_kick is None else vb_kick
        vb = np.where(t[m] < t0 + t_kick, vb_open, vk)
        q = s + leak * (t[m] - t0 - t_off) + np.where(t[m] >= t0 + 99.5e-9, jump, 0.0)
        cbot[m] = vb
        ctop[m] = vb + q + k * vb
    return ctop, cbot, gate, np.array(samples)


def replica_record(n=4, **kw):
    t = np.arange(0, (n + 1) * T, 0.02e-9)
    out = 1.65 + 0.3 * np.sin(2 * math.pi * t / (7 * T))
    t0s = np.arange(n) * T
    return (t, t0s) + replica_side(t, out, t0s, **kw)


def test_sh_capture_charge_form_known_answer():
    from meas import sh_post
    t, t0s, ctop, cbot, gate, want = replica_record()
    got, k, rms = sh_post.capture_side(t, ctop, cbot, gate, t0s)
    assert np.max(np.abs(got - want)) < 1e-9
    assert abs(k - K_REP) < 1e-9 and rms < 1e-9
    # the plain difference at the end of the window is k v(cbot) off: about 3 to 4 mV
    end = [np.interp(t0 + 100.4e-9, t, ctop - cbot) for t0 in t0s]
    assert np.min(np.abs(np.array(end) - want)) > 2.5e-3


def test_sh_capture_follows_k_not_a_fixed_ratio():
    # a replica with twice the parasitic ratio reads the same samples
    from meas import sh_post
    t, t0s, ctop, cbot, gate, want = replica_record(k=2 * K_REP)
    got, k, _ = sh_post.capture_side(t, ctop, cbot, gate, t0s)
    assert np.max(np.abs(got - want)) < 1e-9 and abs(k - 2 * K_REP) < 1e-9


def test_sh_capture_takes_the_charge_when_the_gate_falls():
    # a later gate fall reads the output at that later instant: the edge order matters
    from meas import sh_post
    t, t0s, ctop, cbot, gate, want = replica_record(t_off=98.45e-9)
    got, _, _ = sh_post.capture_side(t, ctop, cbot, gate, t0s)
    out_early = [np.interp(t0 + 98.3e-9, t, ctop) for t0 in t0s]
    assert np.max(np.abs(got - want)) < 1e-9
    assert np.min(np.abs(got - np.array(out_early))) > 1e-5


@pytest.mark.parametrize("kw", [{"leak": -0.5e6}, {"jump": 1e-3}])
def test_sh_capture_charge_that_moves_fails(kw):
    # 0.5 mV/ns of leak, or 1 mV of charge moved after the switch opened
    from meas import sh_post
    t, t0s, ctop, cbot, gate, _ = replica_record(**kw)
    with pytest.raises(MeasError):
        sh_post.capture_side(t, ctop, cbot, gate, t0s)


def test_sh_capture_without_opening_or_kick_fails():
    from meas import sh_post
    t, t0s, ctop, cbot, gate, _ = replica_record()
    with pytest.raises(MeasError):
        sh_post.capture_side(t, ctop, cbot, np.full_like(t, 3.3), t0s)
    # cbot never moves after the switch opens: k cannot be fitted
    t, t0s, ctop, cbot, gate, _ = replica_record(vb_kick=-0.05)
    with pytest.raises(MeasError):
        sh_post.capture_side(t, ctop, cbot, gate, t0s)
    # a negative "parasitic ratio" is no replica
    t, t0s, ctop, cbot, gate, _ = replica_record(k=-0.01)
    with pytest.raises(MeasError):
        sh_post.capture_side(t, ctop, cbot, gate, t0s)


def write_sh_wave(path, err_sample=None, err_v=0.0, cm_off=0.0, capt_err=None, phase=None):
    """A synthetic sh_wave.txt: ideal held outputs of the sh bench's sine (1 ns of tracking
    lag; at the deck's phase, sh_post.PHASE, unless given), each side's replica in the charge
    form of replica_side with its bottom-plate gate falling at 98.3 ns. err_sample, capt_err:
    records counted from the first (0 to 15); capt_err: {record: V} added to the differential
    capture."""
    from meas import sh_post
    T_ = sh_post.T
    n = sh_post.FIRST + sh_post.COUNT
    t = np.arange(0, (n + 0.2) * T_, 0.05e-9)
    k = np.floor((t - 51e-9) / T_)
    ts = k * T_ + 48e-9 - 1e-9
    vd = np.sin(2 * math.pi * sh_post.FIN * ts + (sh_post.PHASE if phase is None else phase))
    if err_sample is not None:
        err_sample += sh_post.FIRST
    capt_err = {sh_post.FIRST + r: v for r, v in (capt_err or {}).items()}
    if err_sample is not None:
        vd = vd + np.where(k == err_sample, err_v, 0.0)
    vocm = np.full_like(t, 1.65)
    op, on = 1.65 + cm_off + vd / 2, 1.65 + cm_off - vd / 2
    # the replicas see the held outputs plus the capture errors (half a side)
    e = np.zeros_like(t)
    for rec, v in (capt_err or {}).items():
        e += np.where(k == rec, v, 0.0)
    t0s = np.arange(n) * T_
    cpt, cpb, gp, _ = replica_side(t, op + e / 2, t0s)
    cnt, cnb, gn, _ = replica_side(t, on - e / 2, t0s)
    cols = [op, on, vocm, cpt, cpb, cnt, cnb, gp, gn]
    with open(path, "w") as f:
        for i in range(t.size):
            f.write(" ".join(f"{t[i]:.6e} {c[i]:.9f}" for c in cols) + "\n")


def run_sh_post(tmp_path, **kw):
    import subprocess
    import sys
    warm = kw.pop("warm", (1.9, 0.1))
    write_sh_wave(str(tmp_path / "sh_wave.txt"), **kw)
    (tmp_path / "warm_check.txt").write_text(f"warm_xp_mv = {warm[0]}\nwarm_cm_mv = {warm[1]}\n")
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    r = subprocess.run([sys.executable, os.path.join(root, "meas", "sh_post.py")],
                       env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return {l.split("=")[0].strip(): float(l.split("=")[1]) for l in r.stdout.splitlines() if "=" in l}


def test_sh_post_known_answers(tmp_path):
    from meas import sh_post
    f = run_sh_post(tmp_path, err_sample=5, err_v=3 * sinefit.LSB_V, capt_err={7: 2 * sinefit.LSB_V})
    # independent answer: a small spike seen through a linear least-squares fit of an offset
    # and a delay (the sine's slope) over the 16 records
    k = np.arange(sh_post.FIRST, sh_post.FIRST + sh_post.COUNT)
    ts = k * sh_post.T + sh_post.T_SAMPLE
    a = np.column_stack([np.ones(k.size), np.cos(2 * math.pi * sh_post.FIN * (ts - 1e-9) + sh_post.PHASE)])
    e = np.where(k == sh_post.FIRST + 5, 3.0, 0.0)
    r = e - a @ np.linalg.lstsq(a, e, rcond=None)[0]
    assert abs(f["error_lsb"] - np.max(np.abs(r))) < 0.1
    assert abs(f["capture_err_lsb"] - 2.0) < 0.01
    assert abs(f["capture_k"] - K_REP) < 1e-5
    assert f["cm_err_mv"] < 0.01


@pytest.mark.parametrize("order", [(1.0, -3.0), (-3.0, 1.0)])
def test_sh_post_capture_is_the_worst_record_in_both_orders(tmp_path, order):
    f = run_sh_post(tmp_path, capt_err={3: order[0] * sinefit.LSB_V, 10: order[1] * sinefit.LSB_V})
    assert abs(f["capture_err_lsb"] - 3.0) < 0.01


def test_sh_post_reads_the_decks_phase(tmp_path):
    # the held samples of a sine at another phase (the records' points of another warm-up
    # length) are far from the input the post compares them with
    from meas import sh_post
    f = run_sh_post(tmp_path, phase=sh_post.PHASE + 2 * math.pi * 9 * 3 / 64)
    assert f["error_lsb"] > 100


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


def test_sh_post_sentinels_away_from_the_normal_state(tmp_path):
    f = run_sh_post(tmp_path, warm=(31.0, 0.1))
    assert f["error_lsb"] == 99 and f["capture_err_lsb"] == 99 and f["cm_err_mv"] == 99
