#!/usr/bin/env python3
"""The junctions of the drawn core's signal-net n-wells, added to its extracted netlist.

Magic's IHP extraction rules hold no well-to-substrate capacitance (the kit's
libs.tech/magic/ihp-sg13g2-extract.tech: "TBD: get approx. capacitance values for nwell,
pwell, dnwell when reverse biased"), so an n-well tied to a signal net (boost_n's followers'
wells at lsp/lsn, the pairs' wells at their tails) loads that net with a junction that the
extracted netlist does not show. This step of `make extract` measures each such well in the
drawn GDS and adds its junction to the substrate (vss) as a capacitor:

    C = cj A / (1 + V/vj)^mj  +  cjsw P / (1 + V/php)^mjsw  +  cjsw_c Pc / (1 + V/php_c)^mjsw_c

A and P the well's area and perimeter (um2, um), V the net's reverse bias (BIAS_V), and the
coefficients the kit's n-well-to-substrate junction: the subcircuit ddnwpsub of
libs.tech/ngspice/models/diodes.lib (the isolation box's outer junction, its n-well to the
p-substrate), models doutcaparea_mod (area and sidewall) and doutcapcorner_mod (a corner term,
pj = 14.4 um for a box of four convex corners), at its default xd = 0 and its tnom (27 C),
read from the kit's file at each run. The kit has no model of a plain n-well's junction;
this one is the nearest it holds.

The wells are found as the merged NWell (31/0) of the whole layout; each well's net is the
one text on the TEXT layer (63/0) in the top cell that lies inside it (layout/core.py writes
the extracted netlist's net name there; the kit's PCells' own TEXT labels sit in subcells
and are not read). Wells on vdd are left out (their junction is the supply's). A well with
no label, or with two, a signal well with no bias in BIAS_V, a net that the netlist lacks,
a missing GDS or model file, or a netlist that holds the junctions already fails.

Usage: wells.py GDS NETLIST [OUT]   adds the junctions before the netlist's .ends (writes
                                    OUT, by default NETLIST itself)
       wells.py GDS                 prints each well, its net and its capacitance
"""
import math
import os
import re
import sys

L_NWELL, L_TEXT = (31, 0), (63, 0)
SUPPLIES = ("vdd",)
SUBSTRATE = "vss"
MARK = "layout/wells.py"
# The reverse bias of each signal well's net to the substrate (V): the lowest of the four
# locked corners (the largest capacitance), rounded down, from the hold operating point of
# the stage in the loop bench (extracted core, the top plates at vcm_in): xbn_lsp/lsn 1.298
# V and xbn_tl 2.311 V at fast, xota_tail 1.781 V at slow (1.35, 2.41, 1.86 V at tt).
BIAS_V = {"xbn_lsp": 1.29, "xbn_lsn": 1.29, "xbn_tl": 2.31, "xota_tail": 1.78}
MODEL_FILE = "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"
CORNER_PJ = 14.4   # um, ddnwpsub's doutcapcorner pj for one box (four convex corners)


class WellError(Exception):
    pass


def model_params(text, model):
    """The parameters of `.model MODEL d ...` (its '+' lines) in a SPICE library's text,
    evaluated at xds = 0; those that can't be (ln(0)) are left out."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".model" and tok[1].lower() == model.lower():
            body = " ".join(tok[2:])
            for more in lines[i + 1:]:
                m = more.strip()
                if m.startswith("+"):
                    body += " " + m[1:]
                elif m.startswith("*") or not m:
                    continue
                else:
                    break
            break
    else:
        raise WellError("no model %s" % model)
    out = {}
    for key, val in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", body):
        expr = val.strip("'").replace("ln(", "log(")
        try:
            out[key.lower()] = float(eval(expr, {"__builtins__": {}},
                                          {"xds": 0.0, "sqrt": math.sqrt, "log": math.log}))
        except (ValueError, ZeroDivisionError, SyntaxError, NameError):
            continue
    return out


def kit_coefficients(pdk_root=None):
    """-> dict of the junction's coefficients (F/um2, F/um, V, exponents) from the kit."""
    root = pdk_root or os.environ.get("PDK_ROOT", "")
    if not root:
        raise WellError("no PDK_ROOT: the junction's coefficients come from the kit")
    path = os.path.join(root, MODEL_FILE)
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise WellError("the kit's diode models: %s" % e) from None
    area = model_params(text, "doutcaparea_mod")
    corner = model_params(text, "doutcapcorner_mod")
    try:
        return {"cj": area["cj"], "mj": area["mj"], "vj": area["vj"],
                "cjsw": area["cjsw"], "mjsw": area["mjsw"], "php": area["php"],
                "cjsw_c": corner["cjsw"], "mjsw_c": corner["mjsw"], "php_c": corner["php"],
                "source": path}
    except KeyError as e:
        raise WellError("%s: no %s in the junction's models" % (path, e)) from None


def capacitance(area_um2, perim_um, corners, v, k):
    """The junction's small-signal capacitance (F) at reverse bias v (V)."""
    if area_um2 <= 0 or perim_um <= 0:
        raise WellError("a well of no area")
    if v < 0:
        raise WellError("a forward-biased well (%.2f V)" % v)
    return (k["cj"] * area_um2 / (1 + v / k["vj"]) ** k["mj"]
            + k["cjsw"] * perim_um / (1 + v / k["php"]) ** k["mjsw"]
            + k["cjsw_c"] * CORNER_PJ * corners / 4.0 / (1 + v / k["php_c"]) ** k["mjsw_c"])


def convex_corners(points):
    """Convex corners of a simple rectilinear polygon's hull: (n + 4) / 2."""
    return (len(points) + 4) // 2


def read_wells(gds):
    """-> list of (net, area um2, perimeter um, convex corners) of the GDS's n-wells."""
    import klayout.db as db
    if not os.path.isfile(gds):
        raise WellError("no GDS %s" % gds)
    ly = db.Layout()
    ly.read(gds)
    tops = ly.top_cells()
    if len(tops) != 1:
        raise WellError("%s: %d top cells" % (gds, len(tops)))
    top = tops[0]
    nwell = ly.find_layer(*L_NWELL)
    if nwell is None:
        raise WellError("%s: no NWell layer" % gds)
    region = db.Region(top.begin_shapes_rec(nwell)).merged()
    text = ly.find_layer(*L_TEXT)
    labels = []
    if text is not None:
        for sh in top.shapes(text).each():
            if sh.is_text():
                labels.append((sh.text.string, db.Point(sh.text.x, sh.text.y)))
    dbu = ly.dbu
    wells = []
    for poly in region.each():
        inside = sorted({name for name, p in labels if poly.inside(p)})
        box = poly.bbox()
        where = "(%.2f, %.2f)-(%.2f, %.2f) um" % (box.left * dbu, box.bottom * dbu,
                                                  box.right * dbu, box.top * dbu)
        if not inside:
            raise WellError("an n-well with no net label at %s" % where)
        if len(inside) > 1:
            raise WellError("an n-well with two nets (%s) at %s" % (", ".join(inside), where))
        pts = list(poly.each_point_hull())
        if poly.holes():
            raise WellError("an n-well with a hole at %s" % where)
        wells.append((inside[0], poly.area() * dbu * dbu, poly.perimeter() * dbu,
                      convex_corners(pts)))
    if not wells:
        raise WellError("%s: no n-well" % gds)
    return wells


def junctions(wells, k, bias=None):
    """-> {net: (capacitance F, area, perimeter, bias)} summed per signal net."""
    bias = BIAS_V if bias is None else bias
    out = {}
    for net, a, p, c in wells:
        if net in SUPPLIES:
            continue
        if net not in bias:
            raise WellError("no bias for the well on %s (BIAS_V)" % net)
        cap = capacitance(a, p, c, bias[net], k)
        c0, a0, p0, _ = out.get(net, (0.0, 0.0, 0.0, 0.0))
        out[net] = (c0 + cap, a0 + a, p0 + p, bias[net])
    return out


def lines_for(junc, k, gds):
    out = ["* n-well junctions to the substrate, generated by %s from %s (do not edit):"
           % (MARK, gds),
           "* Magic's IHP rules extract none; coefficients from %s" % k["source"],
           "* (ddnwpsub: doutcaparea_mod, doutcapcorner_mod, xd = 0), each net at its BIAS_V"]
    for net in sorted(junc):
        c, a, p, v = junc[net]
        out.append("* %s: %.1f um2, %.1f um, %.2f V reverse" % (net, a, p, v))
        out.append("Cwell_%s %s %s %.4ef" % (net, net, SUBSTRATE, c * 1e15))
    return out


def add_to_netlist(lines, extra):
    """The netlist's lines with extra before its .ends; fails on a netlist that holds
    them already, has no single .subckt, or lacks a net."""
    if any(MARK in ln for ln in lines):
        raise WellError("the netlist holds the well junctions already")
    ends = [i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".ends")]
    subs = [i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".subckt")]
    if len(ends) != 1 or len(subs) != 1:
        raise WellError("not one .subckt ... .ends in the netlist")
    nets = set()
    for ln in lines[subs[0]:ends[0]]:
        if ln.strip() and not ln.lstrip().startswith("*"):
            nets.update(ln.split())
    for e in extra:
        tok = e.split()
        if tok[0].startswith("Cwell_") and tok[1] not in nets:
            raise WellError("no net %s in the netlist" % tok[1])
    head = ["* With the n-well junctions of %s (see its lines before .ends).\n" % MARK]
    return head + lines[:ends[0]] + [e + "\n" for e in extra] + lines[ends[0]:]


def main(argv):
    if len(argv) < 2:
        print(__doc__.split("\n\n")[-1], file=sys.stderr)
        return 2
    gds = argv[1]
    try:
        k = kit_coefficients()
        junc = junctions(read_wells(gds), k)
        extra = lines_for(junc, k, gds)
        if len(argv) == 2:
            print("\n".join(extra))
            return 0
        src = argv[2]
        dst = argv[3] if len(argv) > 3 else src
        with open(src) as f:
            lines = f.readlines()
        out = add_to_netlist(lines, extra)
        with open(dst, "w") as f:
            f.writelines(out)
    except (OSError, WellError) as e:
        print("wells: %s" % e, file=sys.stderr)
        return 1
    for net in sorted(junc):
        c, a, p, v = junc[net]
        print("wells: %s %.1f um2 %.1f um at %.2f V: %.2f fF" % (net, a, p, v, c * 1e15))
    print("wells: %d junctions -> %s" % (len(junc), dst))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
