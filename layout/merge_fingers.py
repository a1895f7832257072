#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic's extraction of the drawn core (`signoff extract`, build/extracted/spolt_core.spice)
lists every gate finger as a device of its own: 386 sg13_hv MOS for the 32 of the
schematic. Each PSP instance costs the simulator the same whatever its width, so the stage
benches spent most of their time in the core's fingers. This script writes the same
circuit with the fingers of each device joined, as the schematic draws them:

    fingers in parallel = same model, same gate and bulk net, the same pair of drain and
    source nets (either way round), the same L and the same width per finger
    merged device       = one instance with w = sum(w), ng = number of fingers,
                          ad, as, pd, ps = sums (each finger turned so that its drain is
                          the merged device's drain; the kit's model takes given areas as
                          the device's totals)

The kit's MOS model then computes the same currents and charges (PSP scales by the width
per finger, w/ng, which is each finger's own width), and its mismatch draws
delvto and factuo with a sigma of 1/sqrt(w l) of the total width: the sigma of the mean
of independent fingers. Every wiring capacitance is copied unchanged. Nothing else is
touched: a line this script cannot read stops it.

Usage: merge_fingers.py IN.spice OUT.spice
"""
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUM = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale letter (f, p, n, u, m)."""
    m = NUM.match(text.strip())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def fmt(x):
    return f"{x:.6g}"


def parse_mos(line, lineno):
    """X<name> d g s b model key=value ... -> dict, or None if the line is no kit MOS."""
    tok = line.split()
    if len(tok) < 6 or tok[5] not in MOS_MODELS:
        return None
    params = {}
    for t in tok[6:]:
        if "=" not in t:
            raise NetlistError(f"line {lineno}: parameter without '=': {t!r}")
        k, v = t.split("=", 1)
        params[k.lower()] = v
    for k in ("w", "l", "ad", "as", "pd", "ps"):
        if k not in params:
            raise NetlistError(f"line {lineno}: {tok[0]} has no {k}")
    for k in ("ng", "m"):
        if k in params and value(params[k]) != 1:
            raise NetlistError(f"line {lineno}: {tok[0]} has {k}={params[k]}: "
                               "expected single fingers from the extraction")
    return {"name": tok[0], "d": tok[1], "g": tok[2], "s": tok[3], "b": tok[4],
            "model": tok[5], "w": value(params["w"]), "l": value(params["l"]),
            "ad": value(params["ad"]), "as": value(params["as"]),
            "pd": value(params["pd"]), "ps": value(params["ps"]),
            "extra": {k: v for k, v in params.items()
                      if k not in ("w", "l", "ad", "as", "pd", "ps", "ng", "m")}}


def merge(lines):
    """Return the merged netlist's lines and (fingers in, devices out)."""
    head, tail, caps, groups, order = [], [], [], {}, []
    in_sub = ended = False
    n_in = 0
    for i, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        s = line.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            if in_sub or ended:
                raise NetlistError(f"line {i}: a second .subckt")
            in_sub = True
            head.append(line)
            continue
        if low.startswith(".ends"):
            if not in_sub:
                raise NetlistError(f"line {i}: .ends without .subckt")
            in_sub, ended = False, True
            tail.append(line)
            continue
        if not s or s.startswith("*"):
            (tail if in_sub or ended else head).append(line)
            continue
        if not in_sub:
            raise NetlistError(f"line {i}: outside the subcircuit: {s!r}")
        if s.startswith("+"):
            raise NetlistError(f"line {i}: continuation lines are not read")
        kind = s[0].upper()
        if kind == "C":
            tok = s.split()
            if len(tok) != 4:
                raise NetlistError(f"line {i}: capacitor not as 'C n1 n2 value': {s!r}")
            value(tok[3])
            caps.append(line)
            continue
        if kind != "X":
            raise NetlistError(f"line {i}: element not read: {s!r}")
        dev = parse_mos(s, i)
        if dev is None:
            raise NetlistError(f"line {i}: instance of no kit MOS: {s!r}")
        n_in += 1
        ds = tuple(sorted((dev["d"], dev["s"])))
        key = (dev["model"], dev["g"], dev["b"], ds, round(dev["l"] * 1e9),
               round(dev["w"] * 1e9), tuple(sorted(dev["extra"].items())))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(dev)
    if not head or not ended:
        raise NetlistError("no complete .subckt ... .ends")
    out = list(head)
    for n, key in enumerate(order):
        fingers = groups[key]
        d = fingers[0]["d"]
        s = fingers[0]["s"]
        tot = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for f in fingers:
            turned = f["d"] != d          # drain and source swapped against the first
            tot["ad"] += f["as"] if turned else f["ad"]
            tot["as"] += f["ad"] if turned else f["as"]
            tot["pd"] += f["ps"] if turned else f["pd"]
            tot["ps"] += f["pd"] if turned else f["ps"]
        f0 = fingers[0]
        extra = " ".join(f"{k}={v}" for k, v in sorted(f0["extra"].items()))
        out.append(f"XM{n} {d} {f0['g']} {s} {f0['b']} {f0['model']} "
                   f"w={fmt(f0['w'] * len(fingers))} l={fmt(f0['l'])} ng={len(fingers)} "
                   f"ad={fmt(tot['ad'])} as={fmt(tot['as'])} "
                   f"pd={fmt(tot['pd'])} ps={fmt(tot['ps'])}" + (f" {extra}" if extra else ""))
    out.extend(caps)
    out.extend(tail)
    return out, (n_in, len(order))


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    src, dst = argv[1], argv[2]
    try:
        with open(src) as fh:
            lines = fh.readlines()
        out, (n_in, n_out) = merge(lines)
    except (OSError, NetlistError) as e:
        print(f"merge_fingers: {src}: {e}", file=sys.stderr)
        return 1
    if n_in == 0:
        print(f"merge_fingers: {src}: no MOS found", file=sys.stderr)
        return 1
    banner = [f"* Generated by layout/merge_fingers.py from {src} (Magic's extraction):",
              f"* {n_in} MOS fingers joined into {n_out} multi-finger devices; do not edit."]
    with open(dst, "w") as fh:
        fh.write("\n".join(banner + out) + "\n")
    print(f"merge_fingers: {n_in} fingers -> {n_out} devices -> {dst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
