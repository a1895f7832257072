"""Known-answer tests of the gain bench's fixture and AC scheme (benches/inc/gain_fixture.sp,
gain_op.sp, gain_ac.sp: the same files that benches/gain.sp includes) around an ideal fully
differential amplifier of known differential gain A and input-CM-to-output-differential
leak A_c, loaded as in hold (1 pF plates to the outputs, the CMFB capacitors).

The scheme of revision 3 left the xn trim (k = 0.1) in the AC analysis, where it closed a
loop through the outputs that cancelled the drive; it read A / |1 + A_c/20| (design review,
H1). Here: A = 1e5 (100 dB) with A_c = 20 read 93.98 dB (6.02 dB low), and A = 1e4 (80 dB)
with A_c = -16 read 93.98 dB (13.98 dB high). test_the_old_scheme_reads_the_leak runs that
scheme (one ratio under one differential drive, the trims' loops acting) and finds those
numbers, so these decks do see the fault; the bench's scheme (the gain solved from three
drives, benches/inc/gain_ac.sp) must read A within 0.1 dB.
"""
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
INC = os.path.join(ROOT, "benches", "inc")


# The AC block of revision 3 (one differential drive, one ratio, the trims' loops acting):
# the fault that these tests must see.
OLD_AC = """alter @vfxp[acmag] = 0.5
alter @vfxn[acmag] = 0.5
ac lin 1 1m 1m
let gain_db = db(mag(v(outp) - v(outn)) / mag(v(xp) - v(xn)))
alter @vfxp[acmag] = 0
alter @vfxn[acmag] = 0
"""


def deck(a, a_c, vos=0.1e-3, clip=0.0, levels=(0.0, 1.0, -1.0), old=False):
    """An ideal amplifier around the bench's fixture; prints gain_at_<i>_db per level.

    vos: input offset (the trim must take it up); clip > 0 limits the differential output
    to +-clip V (tanh); old: the AC block of revision 3 (one ratio under one differential
    drive) in place of the bench's (benches/inc/gain_ac.sp).
    """
    od = f"{a} * (v(xp) - v(xn) - {vos}) + {a_c} * (0.5 * (v(xp) + v(xn)) - 1.1)"
    if clip > 0:
        od = f"{clip} * tanh(({od}) / {clip})"
    lines = [
        "ideal amplifier around the gain bench's fixture",
        ".param vdd=3.3",
        ".option reltol=1e-4",  # as benches/gain.sp
        f"bod od 0 v = {od}",
        "boc oc 0 v = 1.65 + 50 * (v(cmfb) - 1.0)",
        "bop outp 0 v = v(oc) + 0.5 * v(od)",
        "bon outn 0 v = v(oc) - 0.5 * v(od)",
        "cfp xp outp 1p",
        "cfn xn outn 1p",
        "ccp cmfb outp 0.35p",
        "ccn cmfb outn 0.35p",
        f".include {os.path.join(INC, 'gain_fixture.sp')}",
        ".control",
        "alter @vfxp[dc] = 1.1",
        "alter @vfxn[dc] = 1.1",
        "alter @vfcm[dc] = 1.0",
        "alter @vcmref[dc] = 1.65",
    ]
    for i, lev in enumerate(levels):
        lines += [f"alter @vdref[dc] = {lev}", f".include {os.path.join(INC, 'gain_op.sp')}"]
        ac = OLD_AC if old else f".include {os.path.join(INC, 'gain_ac.sp')}"
        lines += [ac, f'echo "gain_at_{i}_db = $&gain_db"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, text, n):
    """Run a deck, return the n printed gains; a missing or garbled line fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the gain fixture cannot be tested")
    (tmp_path / "t.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return read_gains(p.stdout, n)


def read_gains(out, n):
    got = {}
    for m in re.finditer(r"^gain_at_(\d+)_db = (\S+)\s*$", out, re.M):
        got[int(m.group(1))] = float(m.group(2))  # a garbled number raises here
    missing = [i for i in range(n) if i not in got or not math.isfinite(got[i])]
    if missing:
        raise ValueError(f"no gain printed for levels {missing}")
    return [got[i] for i in range(n)]


@pytest.mark.parametrize("a,a_c", [(1e5, 20.0), (1e4, -16.0), (1e5, -16.0), (1e4, 20.0)])
def test_known_gain_with_a_common_mode_leak(tmp_path, a, a_c):
    want = 20 * math.log10(a)
    for g in run(tmp_path, deck(a, a_c), 3):  # at 0, +1 V and -1 V differential output
        assert abs(g - want) < 0.1, (g, want)


def test_the_old_scheme_reads_the_leak(tmp_path):
    # A / |1 + A_c/20|: 100 - 6.02 dB and 80 + 13.98 dB, both about 94 dB
    g1 = run(tmp_path, deck(1e5, 20.0, levels=(0.0,), old=True), 1)[0]
    assert abs(g1 - (100 - 20 * math.log10(2))) < 0.1, g1
    g2 = run(tmp_path, deck(1e4, -16.0, levels=(0.0,), old=True), 1)[0]
    assert abs(g2 - (80 - 20 * math.log10(0.2))) < 0.1, g2


def test_a_level_the_amplifier_cannot_reach_is_the_sentinel(tmp_path):
    # output clipped at +-1.2 V (1.2 tanh(x / 1.2)): 0 and +1 V are reached, the gain at 1 V
    # being A (1 - (1/1.2)^2), 80 dB less 10.3 dB; +1.5 V is not and must print the sentinel 0
    g = run(tmp_path, deck(1e4, 0.0, clip=1.2, levels=(0.0, 1.0, 1.5)), 3)
    assert abs(g[0] - 80) < 0.1
    assert abs(g[1] - (80 + 20 * math.log10(1 - (1 / 1.2) ** 2))) < 0.1, g[1]
    assert g[2] == 0


def test_missing_or_garbled_output_fails():
    with pytest.raises(ValueError):
        read_gains("gain_at_0_db = 100\n", 2)
    with pytest.raises(ValueError):
        read_gains("gain_at_0_db = 1O0\n", 1)
    with pytest.raises(ValueError):
        read_gains("gain_at_0_db = nan\n", 1)


def test_a_broken_fixture_prints_no_gain(tmp_path):
    # the trim's source missing from the fixture: the deck must print no gain but the
    # sentinel 0 (no operating point at the level asked)
    text = deck(1e5, 20.0).replace("alter @vfxp[dc] = 1.1", "alter @vfxp[dc] = 1.1\nalter @vnone[dc] = 0")
    text = text.replace(f".include {os.path.join(INC, 'gain_fixture.sp')}",
                        open(os.path.join(INC, "gain_fixture.sp")).read().replace("vktrim ktrim 0 dc 0.1", ""))
    try:
        got = run(tmp_path, text, 3)
    except ValueError:
        return
    assert got == [0.0, 0.0, 0.0], got


def test_a_level_whose_analyses_fail_is_the_sentinel(tmp_path):
    # at +1.5 V the amplifier's expression is not a number (sqrt of a negative), so the .op
    # there fails (ngspice makes an empty plot) and the AC analyses fail with no new plot;
    # the deck must not read the +1 V level's vectors again but print the sentinel, and say
    # why
    text = deck(1e4, 0.0, levels=(0.0, 1.0, 1.5)).replace(
        "bod od 0 v = ", "bod od 0 v = 0 * sqrt(1.2 - v(dref)) + ")
    (tmp_path / "t.sp").write_text(text)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the gain fixture cannot be tested")
    p = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    g = read_gains(p.stdout, 3)
    assert abs(g[0] - 80) < 0.1 and abs(g[1] - 80) < 0.1, g
    assert g[2] == 0, g
    assert "was not solved" in p.stdout
