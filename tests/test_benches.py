"""Consistency of the bench copies with the product netlists and generated stimulus."""
import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def instances(path, inside=None):
    """x-instances of a netlist (joined continuation lines): {name: [tokens]}."""
    lines, out, cur = [], {}, None
    with open(path) as f:
        for raw in f:
            s = raw.rstrip("\n")
            if s.startswith("+") and lines:
                lines[-1] += " " + s[1:]
            else:
                lines.append(s)
    active = inside is None
    for s in lines:
        t = s.split()
        if not t or t[0].startswith("*"):
            continue
        if inside is not None and t[0].lower() == ".subckt" and t[1] == inside:
            active = True
            continue
        if inside is not None and t[0].lower().startswith(".ends"):
            active = False
            continue
        if active and t[0].lower().startswith("x"):
            out[t[0]] = t[1:]
    return out


def test_stage_open_matches_spolt():
    top = instances(os.path.join(ROOT, "cir", "spolt.sp"), inside="spolt")
    bench = instances(os.path.join(ROOT, "benches", "inc", "stage_open.sp"))
    assert top, "no instances read from cir/spolt.sp"
    probe = {"cinp": "xn", "cinn": "xp", "cmfbc": "cmfb"}
    assert set(top) == set(bench)
    for name, toks in top.items():
        want = ["0" if x == "vss" else x for x in toks]
        got = [probe.get(x, x) for x in bench[name]]
        assert got == want, name


def test_generated_stimulus_is_current(tmp_path):
    # the committed includes equal what the generator writes now
    inc = os.path.join(ROOT, "benches", "inc")
    names = ["settle_stim.sp", "hold_stim.sp", "holdsample_stim.sp"]
    before = {n: open(os.path.join(inc, n)).read() for n in names}
    subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gen_stim.py")], check=True)
    for n in names:
        assert open(os.path.join(inc, n)).read() == before[n], n
