"""layout/netcheck.py: pair capacitance and shorted devices of an extracted netlist."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import netcheck as nc  # noqa: E402

NETS = ["inp", "inn", "outp", "outn", "fn_p", "fn_n", "fp_p", "fp_n", "gcn_p", "gcn_n", "gcp_p", "gcp_n",
        "xbn_lsp", "xbn_lsn", "xbp_lsp", "xbp_lsn"]


def netlist(extra=(), caps=None):
    """Every pair net with 20 fF to vss, except where caps says otherwise."""
    caps = dict(caps or {})
    lines = ["* test, extracted by Magic\n", ".subckt t vdd vss " + " ".join(NETS) + "\n"]
    for i, n in enumerate(NETS):
        lines.append("Cw%d %s vss %sf\n" % (i, n, caps.get(n, "20")))
    return lines + list(extra) + [".ends t\n"]


def figure(out, name):
    (line,) = [ln for ln in out if ln.startswith(name + " = ")]
    return float(line.split("=")[1])


def test_equal_pairs_read_zero():
    out, worst, _, shorted = nc.check(netlist())
    assert worst == 0.0 and shorted == []
    assert figure(out, "c_fn_n_ff") == pytest.approx(20.0)
    assert figure(out, "shorted_signal_devices") == 0


@pytest.mark.parametrize("big,small", [("gcn_p", "gcn_n"), ("gcn_n", "gcn_p")])
def test_ten_percent_more_on_either_side(big, small):
    out, worst, pair, _ = nc.check(netlist(caps={big: "22", "fp_p": "20.5"}))
    assert worst == pytest.approx(10.0)
    assert pair == ("gcn_p", "gcn_n")
    assert figure(out, "pair_cap_diff_pct") == pytest.approx(10.0, abs=1e-3)


def test_coupling_counts_on_both_nets_and_self_caps_on_none():
    # 2 fF between outp and fn_n, on both; a capacitor from a net to itself adds nothing
    out, worst, pair, _ = nc.check(netlist(["Cx outp fn_n 2f\n", "Cy fp_p fp_p 5f\n"]))
    assert figure(out, "c_outp_ff") == pytest.approx(22.0)
    assert figure(out, "c_fn_n_ff") == pytest.approx(22.0)
    assert figure(out, "c_fp_p_ff") == pytest.approx(20.0)
    assert worst == pytest.approx(10.0) and pair == ("outp", "outn")


def test_junction_of_a_drain_counts_and_a_source_on_its_body_does_not():
    # PMOS drain on fn_n, 10 um2 and 20 um, body tail; source on tail = its body
    dev = ("X1 fn_n inp tail tail sg13_hv_pmos ad=10p pd=20u as=7p ps=9u w=10u l=0.4u "
           "pre_layout=0\n")
    out, *_ = nc.check(netlist([dev]))
    cj = 10e-12 * 0.8095e-3 + 20e-6 * 4.2583e-11
    assert figure(out, "c_fn_n_junction_ff") == pytest.approx(cj * 1e15, abs=0.01)
    assert figure(out, "c_fn_n_ff") == pytest.approx(20.0 + cj * 1e15, abs=0.01)
    wiring, junction, *_ = nc.read(netlist([dev]))
    assert "tail" not in junction


def test_shorted_device_on_a_signal_net_counts_on_vss_or_its_own_body_not():
    lines = netlist([
        "X1 fn_n fn_n fn_n tail sg13_hv_pmos ad=1.9p pd=10u as=37.6p ps=469u w=10u l=0.4u\n",
        "X2 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1.5u\n",
        "X3 tail tail tail tail sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.4u\n",
    ])
    out, worst, pair, shorted = nc.check(lines)
    assert shorted == [("X1", "fn_n")]
    assert figure(out, "shorted_signal_devices") == 1
    # the slip's junctions: about 51 fF on fn_n
    assert pair == ("fn_p", "fn_n") and 240 < worst < 270


def test_continuation_lines_are_joined():
    dev = ["X1 fn_n fn_n fn_n tail sg13_hv_pmos\n", "+ ad=1p pd=4u as=1p ps=4u w=10u l=0.4u\n"]
    _, _, _, shorted = nc.check(netlist(dev))
    assert shorted == [("X1", "fn_n")]


@pytest.mark.parametrize("extra", [
    ["Cbad fn_p vss 2x\n"],                       # not a number
    ["R1 fn_p vss 100\n"],                        # not a capacitor or MOS
    ["X1 fn_p g vss vss sg13_hv_nmos ad\n"],      # a parameter without '='
    ["Cshort fn_p 2f\n"],                         # one net only
])
def test_garbled_lines_fail(extra):
    with pytest.raises(nc.NetlistError):
        nc.check(netlist(extra))


def test_missing_pair_net_fails():
    lines = [ln for ln in netlist() if " gcp_n " not in ln]
    lines[1] = lines[1].replace(" gcp_n", "")
    with pytest.raises(nc.NetlistError, match="gcp_n"):
        nc.check(lines)


def run(args, env=None):
    return subprocess.run([sys.executable, os.path.join(ROOT, "layout", "netcheck.py")] + args,
                          capture_output=True, text=True, env=env)


def test_command_fails_without_a_netlist(tmp_path):
    assert run([str(tmp_path / "none.spice")]).returncode != 0
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_NETLIST"}
    assert run([], env=env).returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert run([str(empty)]).returncode != 0


def test_command_prints_the_figures(tmp_path):
    path = tmp_path / "t.spice"
    path.write_text("".join(netlist(["Cwell_xbn_lsp xbn_lsp vss 1f\n",
                                     "Cwell_xbn_lsn xbn_lsn vss 1f\n"], caps={"fp_n": "25"})))
    r = run([], env=dict(os.environ, SIGNOFF_NETLIST=str(path)))
    assert r.returncode == 0
    out = r.stdout.splitlines()
    assert figure(out, "pair_cap_diff_pct") == pytest.approx(25.0)
    assert "worst pair: fp_p 20.00 fF, fp_n 25.00 fF" in out
    assert "wells from the netlist" in out


# The boosters' level-shifted nodes and the wells (design review H2).

def test_level_shift_pairs_are_checked_in_either_order():
    # the drawn core before its followers were placed side by side: 29.1 and 30.9 fF
    for a, b in (("xbn_lsp", "xbn_lsn"), ("xbn_lsn", "xbn_lsp")):
        out, worst, pair, _ = nc.check(netlist(caps={a: "29.1", b: "30.9"}))
        assert pair == ("xbn_lsp", "xbn_lsn")
        assert worst == pytest.approx(100 * 1.8 / 29.1) and worst > 5
    out, worst, pair, _ = nc.check(netlist(caps={"xbp_lsn": "21"}))
    assert pair == ("xbp_lsp", "xbp_lsn") and worst == pytest.approx(5.0)


@pytest.mark.parametrize("big,small", [("xbn_lsp", "xbn_lsn"), ("xbn_lsn", "xbn_lsp")])
def test_a_well_junction_counts_on_its_net(big, small):
    out, worst, pair, _ = nc.check(netlist(["Cwell_%s %s vss 10f\n" % (big, big),
                                            "Cwell_%s vss %s 5f\n" % (small, small)]))
    assert figure(out, "c_%s_well_ff" % big) == pytest.approx(10.0)
    assert figure(out, "c_%s_ff" % big) == pytest.approx(30.0)
    assert figure(out, "c_%s_ff" % small) == pytest.approx(25.0)
    assert figure(out, "c_%s_wiring_ff" % big) == pytest.approx(20.0)
    assert pair == ("xbn_lsp", "xbn_lsn") and worst == pytest.approx(20.0)


def test_wells_from_the_gds_count_and_twice_fails():
    out, worst, pair, _ = nc.check(netlist(), wells={"xbn_lsn": 4.0})
    assert figure(out, "c_xbn_lsn_ff") == pytest.approx(24.0)
    assert pair == ("xbn_lsp", "xbn_lsn") and worst == pytest.approx(20.0)
    with pytest.raises(nc.NetlistError, match="twice|both"):
        nc.check(netlist(["Cwell_xbn_lsp xbn_lsp vss 4f\n"]), wells={"xbn_lsn": 4.0})


def test_a_well_junction_not_to_vss_fails():
    with pytest.raises(nc.NetlistError, match="vss"):
        nc.check(netlist(["Cwell_xbn_lsp xbn_lsp vdd 4f\n"]))


def test_a_junction_counts_on_its_bodys_signal_net():
    # a follower: drain on vss in its n-well at xbn_lsp (10 um2, 20 um), source on the well
    dev = ("X1 vss fn_p xbn_lsp xbn_lsp sg13_hv_pmos ad=10p pd=20u as=7p ps=9u w=10u "
           "l=0.5u\n")
    out, *_ = nc.check(netlist([dev]))
    cj = (10e-12 * 0.8095e-3 + 20e-6 * 4.2583e-11) * 1e15
    assert figure(out, "c_xbn_lsp_body_ff") == pytest.approx(cj, abs=0.01)
    assert figure(out, "c_xbn_lsp_junction_ff") == 0.0
    assert figure(out, "c_xbn_lsp_ff") == pytest.approx(20.0 + cj, abs=0.01)
    # on a supply body, nothing more
    dev = "X2 fn_p g vss vss sg13_hv_nmos ad=10p pd=20u as=7p ps=9u w=10u l=0.5u\n"
    out, *_ = nc.check(netlist([dev]))
    assert figure(out, "c_fn_p_body_ff") == 0.0


def test_command_without_wells_reads_the_gds_and_fails_without_it(tmp_path):
    path = tmp_path / "t.spice"
    path.write_text("".join(netlist()))
    r = run(["--gds", str(tmp_path / "none.gds"), str(path)])
    assert r.returncode != 0 and "none.gds" in r.stderr


def test_the_top_plates_nets_are_a_pair():
    out, worst, pair, _ = nc.check(netlist(caps={"inn": "21.5"}))
    assert pair == ("inp", "inn") and worst == pytest.approx(7.5)
