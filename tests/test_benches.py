"""Consistency of the bench copies with the product netlists and generated stimulus."""
import os
import re
import subprocess
import sys

import pytest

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
    names = ["settle_stim.sp", "settle_steps_stim.sp", "hold_stim.sp", "holdsample_stim.sp",
             "clock_stim.sp", "clock_long_stim.sp"]
    before = {n: open(os.path.join(inc, n)).read() for n in names}
    subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gen_stim.py")], check=True)
    for n in names:
        assert open(os.path.join(inc, n)).read() == before[n], n


def stim_params(name):
    with open(os.path.join(ROOT, "benches", "inc", name)) as f:
        for line in f:
            if line.startswith(".param"):
                return dict(kv.split("=") for kv in line.split()[1:])
    raise AssertionError(f"no .param line in {name}")


def csparams(name):
    """{name: value} of the .csparam lines of a generated include."""
    out = {}
    with open(os.path.join(ROOT, "benches", "inc", name)) as f:
        for line in f:
            m = re.match(r"^\.csparam (\w+)=\{(\w+)\}$", line.strip())
            if m:
                assert m.group(1) == m.group(2), line
                out[m.group(1)] = stim_params(name)[m.group(1)]
    return out


def ns(v):
    return float(v.rstrip("n")) * 1e-9


DECKS = {"sh.sp": "clock_stim.sp", "sfdr.sp": "clock_stim.sp", "offset.sp": "clock_stim.sp",
         "gain.sp": "hold_stim.sp", "noise.sp": "hold_stim.sp", "loop.sp": "holdsample_stim.sp",
         "settle.sp": "settle_stim.sp"}


def test_every_include_carries_the_one_warm_up():
    # benches/gen_stim.py WARM is the one number: each include of a whole-stage deck carries
    # its instants (as .param and as control-section vectors), and meas/warm.py follows it
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    sys.path.insert(0, ROOT)
    import gen_stim
    from meas import warm
    assert warm.WARM == gen_stim.WARM and warm.T_XP == gen_stim.T_XP and warm.T_CM == gen_stim.T_CM
    assert abs(gen_stim.T_CM - (gen_stim.WARM * 100e-9 - 2.1e-9)) < 1e-15
    assert abs(gen_stim.T_XP - (gen_stim.T_CM - 50e-9)) < 1e-15
    for inc in set(DECKS.values()):
        c = csparams(inc)
        assert abs(ns(c["t_warm"]) - gen_stim.WARM * 100e-9) < 1e-15, inc
        assert abs(ns(c["t_xp_warm"]) - gen_stim.T_XP) < 1e-15, inc
        assert abs(ns(c["t_cm_warm"]) - gen_stim.T_CM) < 1e-15, inc
    # the long clock of `make sfdr1024` (a recorded run) keeps the warm-up of its post
    from meas import sfdr1024_post
    lc = csparams("clock_long_stim.sp")
    assert abs(ns(lc["t_warm"]) - sfdr1024_post.FIRST * 100e-9) < 1e-15
    assert abs(ns(lc["t_cm_warm"]) - (sfdr1024_post.FIRST * 100e-9 - 2.1e-9)) < 1e-15
    hs = csparams("holdsample_stim.sp")
    assert abs(ns(hs["t_hold_end"]) - (gen_stim.WARM * 100e-9 + 51e-9 + gen_stim.HOLD_AC - 0.5e-9)) < 1e-15
    assert abs(ns(hs["t_sample_read"]) - (ns(hs["t_sample_end"]) - 0.1e-9)) < 1e-15
    assert abs(ns(csparams("hold_stim.sp")["tstop_held"])
               - (gen_stim.WARM * 100e-9 + 51e-9 + gen_stim.HOLD_AC)) < 1e-15


def test_decks_take_their_instants_from_the_generated_include():
    # no deck writes a time of its own for its transient's end or its reads: each `tran`
    # stop and each `at=`, `from=`, `to=` is a vector, either of its include (.csparam) or
    # a `let` of the deck from t_warm; warm_check.sp reads the two warm-up instants
    chk = open(os.path.join(ROOT, "benches", "inc", "warm_check.sp")).read()
    assert "at=$&t_xp_warm" in chk and "at=$&t_cm_warm" in chk
    assert not re.search(r"at=[\d.]", chk)
    for deck, inc in DECKS.items():
        text = open(os.path.join(ROOT, "benches", deck)).read()
        assert f".include inc/{inc}" in text, deck
        ctl = text[text.index(".control"):]
        vecs = set(csparams(inc)) | set(re.findall(r"^let (\w+) = t_warm \+ [\d.]+[un]$", ctl, re.M))
        trans = re.findall(r"^tran \S+ (\S+) 0 \S+$", ctl, re.M)
        assert len(trans) == 1, deck
        assert trans[0].startswith("$&") and trans[0][2:] in vecs, (deck, trans[0])
        for m in re.finditer(r"\b(at|from|to)=(\S+)", ctl):
            assert m.group(2).startswith("$&") and m.group(2)[2:] in vecs, (deck, m.group(0))


def test_the_sine_benches_record_the_same_input_points():
    # sh and sfdr shift their sine's phase with the warm-up, so that the records take the
    # input points they took with 15 warm-up periods (3/64 and 31/64 of fs); the sh post
    # script's reference phase is the deck's
    sys.path.insert(0, ROOT)
    from meas import sh_post
    import math
    for deck, k, ph in (("sh.sp", 3, 253.125), ("sfdr.sp", 31, 95.625)):
        text = open(os.path.join(ROOT, "benches", deck)).read()
        assert f"ph_in={{{ph} - 360*fin*t_warm}}" in text, deck
        assert "{ph_in})" in text
        assert abs((360 * k * 15 / 64) % 360 - ph) < 1e-9, deck
    assert sh_post.PH_FIRST_DEG == 253.125
    # the post's phase at t = 0 puts the first record's period start at 253.125 deg
    at_first = math.degrees(sh_post.PHASE + 2 * math.pi * sh_post.FIN * sh_post.FIRST * sh_post.T) % 360
    assert abs(at_first - 253.125) < 1e-9


def test_sfdr1024_deck_post_and_config_agree():
    # benches/extra/sfdr1024.sp: fin, tstop and the read instants it writes, against the post's
    # record (meas/sfdr1024_post.py: FIRST warm-up periods, --n, --k, T_HELD) and the
    # configuration's post line; and the circuit lines and options of benches/sfdr.sp
    import tomllib
    sys.path.insert(0, ROOT)
    from meas import sfdr1024_post as post
    deck = open(os.path.join(ROOT, "benches", "extra", "sfdr1024.sp")).read()
    with open(os.path.join(ROOT, "benches", "extra", "sfdr1024.toml"), "rb") as f:
        conf = tomllib.load(f)
    bench = [b for b in conf["bench"] if b["name"] == "sfdr1024"][0]
    m = re.search(r"--n (\d+) --k (\d+)$", bench["post"])
    n, k = int(m.group(1)), int(m.group(2))
    assert (n, k) == (1024, 497)
    periods = post.FIRST + n
    assert f"fin={{{k}*fs/{n}}}" in deck
    assert f"tstop={{{periods}/fs}}" in deck
    assert re.search(r"^tran 0\.05n " + re.escape(f"{periods * 0.1:.1f}u") + r" 0 0\.2n$", deck, re.M)
    assert re.search(r"^let tread = 97\.9e-9 \+ 100e-9 \* vector\(" + str(periods) + r"\)$", deck, re.M)
    assert abs(post.T_HELD - 97.9e-9) < 1e-18 and abs(post.T - 100e-9) < 1e-18
    # the circuit, sources, replicas and options are sfdr.sp's, line for line
    ci = open(os.path.join(ROOT, "benches", "sfdr.sp")).read()
    body = lambda s: [l for l in s.splitlines() if l and l[0] in "vrx." and not l.startswith((".include", ".param", ".control", ".endc", ".end"))]
    assert body(deck) == body(ci)


def _params(toks):
    """(type, {w, l, ng}) of an x-instance line's tokens (nodes, model, key=value)."""
    kv = dict(t.split("=", 1) for t in toks if "=" in t)
    model = [t for t in toks if "=" not in t][-1]
    return model, kv


def _um(x):
    return float(x.rstrip("u"))


def test_boost_branches_copy_ota_fc():
    # the boosters' branch copies (benches boost and loop) hold ota_fc's devices: the same
    # type, L and finger width, the full device or (tail and tail cascode) half its fingers
    ota = instances(os.path.join(ROOT, "cir", "ota_fc.sp"), inside="ota_fc")
    inc = os.path.join(ROOT, "benches", "inc", "boost_branches.sp")
    nb = instances(inc, inside="nbranch")
    pb = instances(inc, inside="pbranch")
    pairs = {("n", "xmt"): ("xmt", 0.5), ("n", "xmtc"): ("xmtc", 0.5), ("n", "xmi"): ("xm2", 1),
             ("n", "xms"): ("xmsp", 1), ("n", "xmc"): ("xmcp", 1), ("n", "xmnc"): ("xmncp", 1),
             ("p", "xps"): ("xmpsp", 1), ("p", "xpc"): ("xmpcp", 1)}
    mos = {k: v for k, v in nb.items() if "sg13_hv" in " ".join(v)}
    mos_p = {k: v for k, v in pb.items() if "sg13_hv" in " ".join(v)}
    assert set(mos) == {k for s, k in pairs if s == "n"}
    assert set(mos_p) == {k for s, k in pairs if s == "p"}
    for (side, name), (oname, share) in pairs.items():
        copy = (nb if side == "n" else pb)[name]
        mc, kc = _params(copy)
        mo, ko = _params(ota[oname])
        assert mc == mo, name
        assert kc["l"] == ko["l"], name
        assert _um(kc["w"]) / int(kc["ng"]) == pytest.approx(_um(ko["w"]) / int(ko["ng"])), name
        assert int(kc["ng"]) == pytest.approx(share * int(ko["ng"])), name


def test_every_start_puts_the_top_plates_at_their_hold_value():
    # benches/gen_stim.py, "First period": the transient's operating point holds the top
    # plates at vcm_in + k_plate (vocm - vdd/2), so that the first ph1 brings them back to
    # vcm_in; the decks with .ic, the AC benches' charge fixtures and the command benches'
    # start (meas/restart.py) all write it from the one k_plate
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    sys.path.insert(0, ROOT)
    import gen_stim
    from meas import restart
    x = "{st_ci+k_plate*(st_co-vdd/2)}"
    for deck in ("sh.sp", "sfdr.sp", "offset.sp", "settle.sp"):
        text = open(os.path.join(ROOT, "benches", deck)).read()
        assert f".ic v(x1.xp)={x} v(x1.xn)={x} " in text, deck
    for deck in ("gain.sp", "loop.sp", "noise.sp"):
        text = open(os.path.join(ROOT, "benches", deck)).read()
        assert "let st_x = st_ci + k_plate * (st_co - v(vdd) / 2)" in text, deck
        assert "alter @vfxp[dc] = $&st_x" in text and "alter @vfxn[dc] = $&st_x" in text, deck
        assert "alter @vfxp[dc] = $&st_ci" not in text, deck
    for inc in set(DECKS.values()) | {"clock_long_stim.sp"}:
        assert float(csparams(inc)["k_plate"]) == gen_stim.K_PLATE, inc
    xr = x.replace("k_plate", f"{gen_stim.K_PLATE:g}")
    assert f".ic v(x1.xp)={xr} v(x1.xn)={xr} " in restart.START_NET[1]
    assert 0.7 <= gen_stim.K_PLATE <= 0.85   # the plan's beta, Cs / (Cs + Cp)
