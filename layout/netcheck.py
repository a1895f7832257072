#!/usr/bin/env python3
"""Checks on the drawn core's extracted netlist that LVS does not make.

Reads a flat SPICE netlist as Magic extracts it (`signoff extract`: capacitor lines and
sg13_hv MOS lines, in one .subckt) and prints:

    pair_cap_diff_pct       the worst relative difference of total capacitance between the
                            two nets of a differential pair, (larger - smaller) / smaller,
                            over inp/inn (the top plates' nets in the core), outp/outn,
                            fn_p/fn_n, fp_p/fp_n, gcn_p/gcn_n, gcp_p/gcp_n
                            and the boosters' level-shifted nodes xbn_lsp/xbn_lsn,
                            xbp_lsp/xbp_lsn; the pair is named on the line after it
    shorted_signal_devices  MOS whose drain, gate and source are one net other than vdd and
                            vss, with the body on another net: LVS drops such a device (a
                            shorted dummy) but its junctions still load the net
    c_NET_ff                each pair net's total, and its wiring, junction, body and well
                            parts

A net's total capacitance, in fF, is what the simulated netlist puts on it:
    wiring    every capacitor with a plate on the net (a coupling capacitor counts on both
              of its nets; a net's capacitor to itself, none);
    junctions each MOS drain (ad, pd) or source (as, ps) on the net whose body is another
              net, at the kit's zero-bias bottom and STI-sidewall coefficients (typical,
              sg13g2_moshv_parm.lib: cjorbot, cjorsti), the whole perimeter at the sidewall
              rate. A diffusion on its own body's net holds no charge against another net.
    body      the same junctions counted on the body's net where that is a signal net (a
              follower's drain on vss in its n-well at lsp loads lsp);
    well      each n-well's junction to the substrate (layout/wells.py): its capacitors
              Cwell_NET in the netlist (the merged extraction of `make extract`), or, where
              the netlist holds none (Magic's own extraction, as signoff's command bench
              gives it), measured from the drawn GDS (--gds, default
              build/layout/spolt_core.gds) at wells.py's coefficients and biases.
Gate capacitance is not counted (the same devices on both halves).

Usage: netcheck.py [--gds GDS] [NETLIST]   (default: $SIGNOFF_NETLIST, as a signoff
                                           command bench)
Exits non-zero, with the reason, when the netlist is missing, has a line it cannot read,
or lacks a pair's net, or when it holds no well junctions and the GDS can't give them.
"""
import os
import sys

PAIRS = [("inp", "inn"), ("outp", "outn"), ("fn_p", "fn_n"), ("fp_p", "fp_n"), ("gcn_p", "gcn_n"),
         ("gcp_p", "gcp_n"), ("xbn_lsp", "xbn_lsn"), ("xbp_lsp", "xbp_lsn")]
GDS = "build/layout/spolt_core.gds"
WELL_CAP = "cwell_"
SUPPLIES = ("vdd", "vss")
# zero-bias junction capacitance: F/m2 of area, F/m of perimeter (typical)
JUNCTION = {"sg13_hv_nmos": (0.85856e-3, 2.4557e-11),
            "sg13_hv_pmos": (0.8095e-3, 4.2583e-11)}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(Exception):
    pass


def number(text):
    t = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if t.endswith(suffix):
            t, scale = t[:-len(suffix)], SCALE[suffix]
            break
    else:
        scale = 1.0
    try:
        return float(t) * scale
    except ValueError:
        raise NetlistError("not a number: %r" % text) from None


def logical_lines(lines):
    """Lines with their '+' continuations joined; comments and blank lines dropped."""
    out = []
    for i, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError("line %d: a continuation with nothing before it" % i)
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:])
        else:
            out.append((i, line))
    return out


def read(lines):
    """-> (wiring, junction, nets, shorted): fF per net, every net seen, shorted devices."""
    wiring, junction, nets, shorted, _, _ = read_all(lines)
    return wiring, junction, nets, shorted


def read_all(lines):
    """-> (wiring, junction, nets, shorted, body, well): fF per net (wiring, junctions on the
    diffusions' nets), every net seen, shorted devices, junctions on the bodies' signal
    nets, and the wells' capacitors Cwell_NET (None when the netlist holds none)."""
    wiring, junction, nets, shorted, body, well = {}, {}, set(), [], {}, None
    for i, line in logical_lines(lines):
        tok = line.split()
        head = tok[0].lower()
        if head in (".subckt", ".ends", ".end"):
            nets.update(tok[2:] if head == ".subckt" else [])
            continue
        if head[0] == "c":
            if len(tok) < 4:
                raise NetlistError("line %d: a capacitor needs two nets and a value" % i)
            a, b, c = tok[1], tok[2], number(tok[3]) * 1e15
            if c < 0:
                raise NetlistError("line %d: a negative capacitance" % i)
            nets.update((a, b))
            if tok[0].lower().startswith(WELL_CAP):
                if SUPPLIES[1] not in (a, b) or a == b:
                    raise NetlistError("line %d: a well junction not to vss" % i)
                well = well or {}
                net = a if b == SUPPLIES[1] else b
                well[net] = well.get(net, 0.0) + c
                continue
            if a != b:
                wiring[a] = wiring.get(a, 0.0) + c
                wiring[b] = wiring.get(b, 0.0) + c
            continue
        if head[0] in "xm" and len(tok) >= 6 and tok[5] in JUNCTION:
            d, g, s, b = tok[1:5]
            p = {}
            for t in tok[6:]:
                if "=" not in t:
                    raise NetlistError("line %d: a parameter without '=': %r" % (i, t))
                k, v = t.split("=", 1)
                p[k.lower()] = v
            cb, cs = JUNCTION[tok[5]]
            nets.update((d, g, s, b))
            for net, area, perim in ((d, "ad", "pd"), (s, "as", "ps")):
                if net != b:
                    cj = (number(p.get(area, "0")) * cb + number(p.get(perim, "0")) * cs) * 1e15
                    junction[net] = junction.get(net, 0.0) + cj
                    if b not in SUPPLIES:
                        body[b] = body.get(b, 0.0) + cj
            if d == g == s and d not in SUPPLIES and b != d:
                shorted.append((tok[0], d))
            continue
        raise NetlistError("line %d: not a capacitor or an sg13_hv MOS: %r" % (i, line[:60]))
    if not wiring and not junction:
        raise NetlistError("no capacitor and no MOS")
    return wiring, junction, nets, shorted, body, well


def check(lines, wells=None):
    """-> (printed lines, worst pct, worst pair, shorted devices). wells: fF per net from
    the GDS, for a netlist that holds no Cwell capacitors (one that holds them and wells
    as well fails: they would count twice)."""
    wiring, junction, nets, shorted, body, well = read_all(lines)
    if well is not None and wells is not None:
        raise NetlistError("well junctions both in the netlist and from the GDS")
    well = well if well is not None else (wells or {})
    out, worst, where = [], -1.0, None
    for a, b in PAIRS:
        for n in (a, b):
            if n not in nets:
                raise NetlistError("no net %s in the netlist" % n)
        ca, cb = (wiring.get(n, 0.0) + junction.get(n, 0.0) + body.get(n, 0.0) + well.get(n, 0.0)
                  for n in (a, b))
        if min(ca, cb) <= 0:
            raise NetlistError("no capacitance on %s or %s" % (a, b))
        pct = 100.0 * abs(ca - cb) / min(ca, cb)
        for n, c in ((a, ca), (b, cb)):
            out.append("c_%s_ff = %.2f" % (n, c))
            out.append("c_%s_wiring_ff = %.2f" % (n, wiring.get(n, 0.0)))
            out.append("c_%s_junction_ff = %.2f" % (n, junction.get(n, 0.0)))
            out.append("c_%s_body_ff = %.2f" % (n, body.get(n, 0.0)))
            out.append("c_%s_well_ff = %.2f" % (n, well.get(n, 0.0)))
        if pct > worst:
            worst, where = pct, (a, b, ca, cb)
    out.append("pair_cap_diff_pct = %.3f" % worst)
    a, b, ca, cb = where
    out.append("worst pair: %s %.2f fF, %s %.2f fF" % (a, ca, b, cb))
    out.append("shorted_signal_devices = %d" % len(shorted))
    for name, net in shorted:
        out.append("shorted on %s: %s" % (net, name))
    return out, worst, where[:2], shorted


def gds_wells(gds):
    """fF per signal net of the drawn GDS's n-wells (layout/wells.py)."""
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import wells as w
    try:
        junc = w.junctions(w.read_wells(gds), w.kit_coefficients())
    except w.WellError as e:
        raise NetlistError("the wells of %s: %s" % (gds, e)) from None
    return {net: v[0] * 1e15 for net, v in junc.items()}


def main(argv):
    args = list(argv[1:])
    gds = GDS
    if args[:1] == ["--gds"]:
        if len(args) < 2:
            print("netcheck: --gds needs a path", file=sys.stderr)
            return 2
        gds, args = args[1], args[2:]
    path = args[0] if args else os.environ.get("SIGNOFF_NETLIST", "")
    if not path:
        print("netcheck: no netlist (argument or $SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    try:
        with open(path) as f:
            lines = f.readlines()
        held = read_all(lines)[5] is not None
        out = check(lines, None if held else gds_wells(gds))[0]
        out.append("wells from %s" % ("the netlist" if held else gds))
    except (OSError, NetlistError) as e:
        print("netcheck: %s: %s" % (path, e), file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
