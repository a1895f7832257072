"""meas/margins_post.py: device margins from ngspice's `show all : vds vdss`."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from meas import margins_post as mp  # noqa: E402
from meas.wave import MeasError  # noqa: E402

W = 21


def col(x):
    return str(x)[:W].rjust(W + 1)


def show(devices):
    """A show listing as ngspice writes it: a voltage source block, then the MOS in blocks
    of three columns, names cut at 21 characters."""
    out = [" Vsource: Independent voltage source",
           "     device" + col("vdd") + col("vvod"),
           "        vds" + col("?????????") * 2,
           "       vdss" + col("?????????") * 2, ""]
    items = list(devices.items())
    for k in range(0, len(items), 3):
        part = items[k:k + 3]
        out.append(" PSP103VA: A simulator independent device loaded with OSDI")
        out.append("     device" + "".join(col("n.%s.nsg13_hv_nmos" % n) for n, _ in part))
        out.append("      model" + "".join(col("%s:sg13g2_hv_nmos" % n) for n, _ in part))
        out.append("        vds" + "".join(col(v[0]) for _, v in part))
        out.append("       vdss" + "".join(col(v[1]) for _, v in part))
        out.append("")
    return "\n".join(out) + "\n"


CORE = {"xc.xota.xmt": (0.45, 0.25), "xc.xota.xmncn": (0.40, 0.19),
        "xc.xbn.xm1": (0.50, 0.29), "xc.xbn.xm2": (0.52, 0.29),
        "xc.xbp.xmt": (-0.70, -0.31), "xbias.xmsn": (0.01, 0.25)}


def test_parse_cuts_the_kit_instance_and_skips_sources():
    d = mp.parse_show(show(CORE))
    assert d == {k: pytest.approx(v) for k, v in CORE.items()}


def test_least_per_block_ignores_the_bias_block():
    g = mp.least(mp.parse_show(show(CORE)))
    assert g["ota"] == (pytest.approx(0.20), "xota.xmt")
    assert g["boost_n"] == (pytest.approx(0.21), "xbn.xm1")
    assert g["boost_p"] == (pytest.approx(0.39), "xbp.xmt")      # magnitudes of a PMOS
    assert set(g) == {"ota", "boost_n", "boost_p"}


@pytest.mark.parametrize("order", [1, -1])
def test_least_picks_the_smaller_in_either_order(order):
    devs = dict(list({"xc.xbn.xma": (0.60, 0.30), "xc.xbn.xmb": (0.50, 0.30)}.items())[::order])
    assert mp.least(mp.parse_show(show(devs)))["boost_n"] == (pytest.approx(0.20), "xbn.xmb")


def test_a_new_block_is_its_own_group():
    g = mp.least(mp.parse_show(show({"xc.xnew.xf": (0.9, 0.2)})))
    assert g == {"xnew": (pytest.approx(0.7), "xnew.xf")}


def test_a_path_cut_short_fails():
    with pytest.raises(MeasError, match="cut short"):
        mp.parse_show(show({"xc.xbn.xfollower_pp": (0.9, 0.2)}))


def test_two_devices_with_one_name_fail():
    text = show({"xc.xbn.xm1": (0.5, 0.2)}) + show({"xc.xbn.xm1": (0.6, 0.2)})
    with pytest.raises(MeasError, match="two devices"):
        mp.parse_show(text)


def test_a_half_read_column_fails():
    text = show({"xc.xbn.xm1": (0.5, 0.2)}).replace(col(0.2), col("?????????"), 1)
    with pytest.raises(MeasError):
        mp.parse_show(text)


def write_case(d, shift=0.0):
    os.makedirs(d, exist_ok=True)
    for case, dv in (("0", 0.0), ("p1", -0.05), ("m1", 0.02)):
        devs = dict(CORE)
        devs["xc.xota.xmncn"] = (0.40 + dv + shift, 0.19)
        with open(os.path.join(d, f"margins_{case}.txt"), "w") as f:
            f.write(show(devs))


def test_figures_over_three_points(tmp_path):
    write_case(str(tmp_path))
    lines, worst = mp.figures(str(tmp_path))
    # xmncn: 0.21 at 0, 0.16 at +1 V, 0.23 at -1 V; xmt 0.20 everywhere
    assert "margin_ota_0_mv = 200.0" in lines
    assert "margin_ota_p1_mv = 160.0" in lines
    assert "margin_ota_m1_mv = 200.0" in lines
    assert "margin_ota_mv = 160.0" in lines
    assert worst["ota"] == (pytest.approx(0.16), "xota.xmncn", "+1 V")
    assert "least ota margin: xota.xmncn at +1 V differential output" in lines


def test_missing_file_fails(tmp_path):
    write_case(str(tmp_path))
    os.remove(tmp_path / "margins_m1.txt")
    with pytest.raises(MeasError, match="missing"):
        mp.figures(str(tmp_path))


def test_no_core_device_fails(tmp_path):
    with pytest.raises(MeasError, match="no device"):
        mp.least(mp.parse_show(show({"xbias.xm1": (0.5, 0.2)})))


def test_table_of_a_recorded_run(tmp_path):
    write_case(str(tmp_path / "a" / "spec" / "margins" / "slow"), shift=-0.1)
    write_case(str(tmp_path / "b" / "spec" / "margins" / "tt"))
    out = tmp_path / "t.md"
    r = subprocess.run([sys.executable, os.path.join(ROOT, "meas", "margins_post.py"),
                        "--table", str(tmp_path), str(out)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    assert "| slow | ota | 60.0 | xota.xmncn | +1 V |" in text
    assert "| tt | ota | 160.0 | xota.xmncn | +1 V |" in text
    r = subprocess.run([sys.executable, os.path.join(ROOT, "meas", "margins_post.py"),
                        "--table", str(tmp_path / "none"), str(out)], capture_output=True)
    assert r.returncode != 0
