"""The booster benches load each booster's inner nodes by their flattened names (lsload in
benches/inc/boost_branches.sp). ngspice makes a new, floating node of a misspelt name
without a word, so each name is checked here against the booster's subcircuit."""
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
NODES = ("lsp", "lsn", "tl")
PARAMS = {"boost_n": {"clsp": "c_bnlsp", "clsn": "c_bnlsn", "cwell": "c_bnwell",
                      "ctl": "c_bntl", "ctlw": "c_bntlw"},
          "boost_p": {"clsp": "c_bplsp", "clsn": "c_bplsn", "ctl": "c_bptl"}}


def subckt_nodes(path, name):
    nodes, inside = set(), False
    for line in open(path):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and tok[1] == name:
            inside = True
            nodes.update(tok[2:])
            continue
        if inside and tok[0].lower() == ".ends":
            return nodes
        if inside and tok[0][0].lower() in "xcmr":
            nodes.update(t for t in tok[1:5] if "=" not in t)
    raise AssertionError("no subckt %s in %s" % (name, path))


def loads(deck):
    """-> ({instance: booster kind}, [(instance of the load's nodes, nodes, params)])"""
    boosters, out = {}, []
    for line in open(deck):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower().startswith("x") and tok[-1] in ("boost_n", "boost_p"):
            boosters[tok[0]] = tok[-1]
        if "lsload" in tok:
            i = tok.index("lsload")
            nets = tok[2:i]
            params = dict(t.split("=", 1) for t in tok[i + 1:])
            out.append((nets, params))
    return boosters, out


@pytest.mark.parametrize("deck", ["loop.sp", "boost.sp"])
def test_every_booster_has_its_inner_nodes_loaded_by_real_names(deck):
    boosters, found = loads(os.path.join(ROOT, "benches", deck))
    assert boosters, "no booster instance in %s" % deck
    inner = {k: subckt_nodes(os.path.join(ROOT, "cir", k + ".sp"), k) for k in PARAMS}
    loaded = []
    for nets, params in found:
        assert len(nets) == len(NODES)
        heads = {n.split(".")[0] for n in nets}
        assert len(heads) == 1, "one booster a load: %s" % nets
        inst = heads.pop()
        assert inst in boosters, "%s: no booster instance %s" % (deck, inst)
        kind = boosters[inst]
        for n, want in zip(nets, NODES):
            assert n == "%s.%s" % (inst, want)
            assert want in inner[kind], "%s has no node %s" % (kind, want)
        assert params == PARAMS[kind], "%s: %s takes %s" % (deck, inst, params)
        loaded.append(inst)
    assert sorted(loaded) == sorted(boosters), "every booster loaded once in %s" % deck


def test_the_load_params_are_defined():
    text = open(os.path.join(ROOT, "benches", "inc", "boost_branches.sp")).read()
    defined = set(re.findall(r"\b(c_\w+)=", text))
    for params in PARAMS.values():
        assert set(params.values()) <= defined
