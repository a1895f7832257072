"""layout/merge_fingers.py: parallel fingers of an extraction joined into one device."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers as mf  # noqa: E402

HEAD = ["* test, extracted by Magic\n", ".subckt t vdd vss a b g\n"]
TAIL = ["Cw0 a vss 1.5e-15\n", ".ends t\n"]


def mos(name, d, g, s, b, w="2u", l="1.5u", ad="0.38p", as_="0.68p", pd="2.38u", ps="4.68u",
        model="sg13_hv_nmos"):
    return (f"{name} {d} {g} {s} {b} {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l} "
            "pre_layout=0\n")


def devices(out):
    return [ln for ln in out if ln.startswith("XM")]


def params(line):
    return dict(t.split("=", 1) for t in line.split()[6:])


def test_fingers_join_with_sums_and_turned_drains():
    # three fingers of one device; the second drawn the other way round (drain on b)
    lines = HEAD + [mos("X0", "a", "g", "b", "vss", ad="0.38p", as_="0.68p", pd="2.38u", ps="4.68u"),
                    mos("X1", "b", "g", "a", "vss", ad="0.10p", as_="0.20p", pd="1.00u", ps="3.00u"),
                    mos("X2", "a", "g", "b", "vss", ad="0.38p", as_="0.68p", pd="2.38u", ps="4.68u")] + TAIL
    out, (n_in, n_out) = mf.merge(lines)
    assert (n_in, n_out) == (3, 1)
    (dev,) = devices(out)
    tok = dev.split()
    assert tok[1:6] == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    p = params(dev)
    assert float(p["w"]) == pytest.approx(6e-6)
    assert float(p["l"]) == pytest.approx(1.5e-6)
    assert p["ng"] == "3"
    # the turned finger's drain is its as side: ad = 0.38p + 0.20p + 0.38p
    assert float(p["ad"]) == pytest.approx(0.96e-12)
    assert float(p["as"]) == pytest.approx(1.46e-12)
    assert float(p["pd"]) == pytest.approx(7.76e-6)
    assert float(p["ps"]) == pytest.approx(10.36e-6)
    assert p["pre_layout"] == "0"
    # the wiring capacitance is kept, and the file still ends its subcircuit
    assert "Cw0 a vss 1.5e-15" in out and out[-1] == ".ends t"


def test_different_length_width_gate_or_model_stay_apart():
    lines = HEAD + [mos("X0", "a", "g", "b", "vss"),
                    mos("X1", "a", "g", "b", "vss", l="3u"),
                    mos("X2", "a", "g", "b", "vss", w="4u"),
                    mos("X3", "a", "vdd", "b", "vss"),
                    mos("X4", "a", "g", "b", "vdd", model="sg13_hv_pmos"),
                    mos("X5", "a", "g", "vss", "vss")] + TAIL
    out, (n_in, n_out) = mf.merge(lines)
    assert (n_in, n_out) == (6, 6)
    assert all(params(d)["ng"] == "1" for d in devices(out))


def test_garbled_or_unknown_input_fails():
    with pytest.raises(mf.NetlistError):
        mf.merge(HEAD + ["X0 a g b vss sg13_hv_nmos w=2u l=1.5u\n"] + TAIL)  # no areas
    with pytest.raises(mf.NetlistError):
        mf.merge(HEAD + [mos("X0", "a", "g", "b", "vss", w="2x")] + TAIL)
    with pytest.raises(mf.NetlistError):
        mf.merge(HEAD + ["R0 a b 1k\n"] + TAIL)
    with pytest.raises(mf.NetlistError):
        mf.merge(HEAD + [mos("X0", "a", "g", "b", "vss")])  # no .ends
    with pytest.raises(mf.NetlistError):
        mf.merge(HEAD + ["X0 a g b vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=1u ng=2\n"] + TAIL)


def test_command_line_fails_on_missing_or_empty_input(tmp_path):
    script = os.path.join(ROOT, "layout", "merge_fingers.py")
    r = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"),
                        str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert r.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("".join(HEAD + TAIL))
    r = subprocess.run([sys.executable, script, str(empty), str(tmp_path / "out.spice")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and not (tmp_path / "out.spice").exists()
