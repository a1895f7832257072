"""layout/wells.py: the signal-net n-wells' junctions, measured from a GDS."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import wells as w  # noqa: E402

import klayout.db as db  # noqa: E402

# round coefficients with a known answer: at 3 V every (1 + V/phi)^m is (1 + 3)^0.5 = 2
K = {"cj": 0.1e-15, "mj": 0.5, "vj": 1.0, "cjsw": 0.5e-15, "mjsw": 0.5, "php": 1.0,
     "cjsw_c": 0.4e-15, "mjsw_c": 0.5, "php_c": 1.0, "source": "test"}


def gds(path, wells, labels, sub=False):
    """A GDS with n-well boxes (um) and TEXT labels (name, x, y) in its top cell; sub puts
    the labels in a subcell instead (as the kit's PCells' own)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    nw, tx = ly.layer(31, 0), ly.layer(63, 0)
    for x0, y0, x1, y1 in wells:
        top.shapes(nw).insert(db.DBox(x0, y0, x1, y1))
    holder = top
    if sub:
        holder = ly.create_cell("pcell")
        top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans()))
    for name, x, y in labels:
        holder.shapes(tx).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    ly.write(str(path))
    return str(path)


def test_a_known_rectangle(tmp_path):
    # 10 x 20 um: 200 um2, 60 um, four corners
    (net, a, p, c), = w.read_wells(gds(tmp_path / "a.gds", [(0, 0, 10, 20)], [("xbn_lsp", 5, 5)]))
    assert (net, c) == ("xbn_lsp", 4)
    assert a == pytest.approx(200.0) and p == pytest.approx(60.0)
    # (0.1 fF x 200 + 0.5 fF x 60 + 0.4 fF x 14.4) / 2
    junc = w.junctions([(net, a, p, c)], K, bias={"xbn_lsp": 3.0})
    assert junc["xbn_lsp"][0] * 1e15 == pytest.approx(27.88)
    # the same at zero bias is twice that; area and perimeter exchanged is not it
    assert w.capacitance(a, p, c, 0.0, K) * 1e15 == pytest.approx(55.76)
    assert w.capacitance(p, a, c, 3.0, K) * 1e15 == pytest.approx(55.88)


def test_two_wells_of_one_net_add_and_a_supply_well_is_left_out(tmp_path):
    path = gds(tmp_path / "b.gds", [(0, 0, 10, 20), (30, 0, 40, 20), (60, 0, 70, 20)],
               [("xbn_tl", 5, 5), ("xbn_tl", 35, 5), ("vdd", 65, 5)])
    junc = w.junctions(w.read_wells(path), K, bias={"xbn_tl": 3.0})
    assert set(junc) == {"xbn_tl"}
    assert junc["xbn_tl"][0] * 1e15 == pytest.approx(2 * 27.88)


def test_overlapping_shapes_merge_into_one_well(tmp_path):
    path = gds(tmp_path / "c.gds", [(0, 0, 10, 20), (5, 0, 10, 20)], [("xota_tail", 1, 1)])
    (net, a, p, c), = w.read_wells(path)
    assert a == pytest.approx(200.0) and p == pytest.approx(60.0)


def test_the_kits_coefficients():
    k = w.kit_coefficients()
    assert k["cj"] * 1e18 == pytest.approx(70.13) and k["cjsw"] * 1e18 == pytest.approx(471.3008)
    assert k["vj"] == pytest.approx(0.3357) and k["php"] == pytest.approx(0.6372219)
    assert k["cjsw_c"] * 1e18 == pytest.approx(389.8354) and k["php_c"] == pytest.approx(0.51)
    # a 10 x 10 um well at zero bias: 7.013 + 18.852 + 5.614 fF
    assert w.capacitance(100.0, 40.0, 4, 0.0, k) * 1e15 == pytest.approx(31.479, rel=1e-4)
    # reverse bias lowers it
    assert w.capacitance(100.0, 40.0, 4, 1.25, k) < 0.7 * w.capacitance(100.0, 40.0, 4, 0.0, k)


def test_no_kit_fails(tmp_path):
    with pytest.raises(w.WellError):
        w.kit_coefficients(str(tmp_path))


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(w.WellError, match="no GDS"):
        w.read_wells(str(tmp_path / "none.gds"))


def test_a_well_with_no_label_fails(tmp_path):
    path = gds(tmp_path / "d.gds", [(0, 0, 10, 20), (30, 0, 40, 20)], [("xbn_lsp", 5, 5)])
    with pytest.raises(w.WellError, match="no net label"):
        w.read_wells(path)


def test_a_label_in_a_subcell_is_not_a_wells_net(tmp_path):
    path = gds(tmp_path / "e.gds", [(0, 0, 10, 20)], [("xbn_lsp", 5, 5)], sub=True)
    with pytest.raises(w.WellError, match="no net label"):
        w.read_wells(path)


def test_a_well_with_two_nets_fails(tmp_path):
    path = gds(tmp_path / "f.gds", [(0, 0, 10, 20)], [("xbn_lsp", 5, 5), ("xbn_lsn", 6, 6)])
    with pytest.raises(w.WellError, match="two nets"):
        w.read_wells(path)


def test_a_signal_well_with_no_bias_fails(tmp_path):
    path = gds(tmp_path / "g.gds", [(0, 0, 10, 20)], [("xnew", 5, 5)])
    with pytest.raises(w.WellError, match="no bias"):
        w.junctions(w.read_wells(path), K)


NETLIST = [".subckt spolt_core vdd vss a b\n", "C1 a vss 1f\n", ".ends spolt_core\n"]


def test_the_junctions_go_before_ends_once():
    extra = w.lines_for({"a": (2e-15, 10.0, 20.0, 1.0)}, K, "x.gds")
    out = w.add_to_netlist(list(NETLIST), extra)
    assert out[0].startswith("* With the n-well junctions of layout/wells.py")
    assert out[-1] == ".ends spolt_core\n"
    assert "Cwell_a a vss 2.0000e+00f\n" in out
    with pytest.raises(w.WellError, match="already"):
        w.add_to_netlist(out, extra)


def test_a_net_the_netlist_lacks_fails():
    extra = w.lines_for({"zz": (2e-15, 10.0, 20.0, 1.0)}, K, "x.gds")
    with pytest.raises(w.WellError, match="no net zz"):
        w.add_to_netlist(list(NETLIST), extra)


def test_command_fails_on_a_missing_gds(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text("".join(NETLIST))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "wells.py"),
                        str(tmp_path / "none.gds"), str(net)], capture_output=True, text=True)
    assert r.returncode != 0 and "no GDS" in r.stderr
    assert net.read_text() == "".join(NETLIST)
