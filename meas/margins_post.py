"""Post script of the `margins` bench (benches/extra/margins.sp): device margins of spolt_core.

Reads what the deck's `show all : vds vdss` wrote for each operating point, margins_0.txt,
margins_p1.txt and margins_m1.txt (differential output 0, +1 V, -1 V), and for every MOS
under the core's instance (xc) takes the margin |vds| - |vdss| (V_DS - V_DSsat; the kit's
PSP gives both as magnitudes for either type). The devices are grouped by the core's
block, the second part of their name (xota: ota, xbn: boost_n, xbp: boost_p; another
block by its own name), so that a new device needs no edit here. Prints, in mV:

    margin_GROUP_CASE_mv   the least margin of the group's devices at that point
    margin_GROUP_mv        the least over the three points
and a line naming the device and point of each group's least margin.

    python3 meas/margins_post.py                  post mode, in $SIGNOFF_DIR
    python3 meas/margins_post.py --table DIR OUT  every run folder under DIR (a recorded
                                                  run): a markdown table of each group's
                                                  least margin, its device and its case
A column of `show` that is a MOS has numbers for both; a device name that `show` cut
short (21 characters) so that its path is lost, two devices with one name, a missing file
or no device of the core all fail.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas.wave import MeasError, run_post  # noqa: E402

CASES = (("0", "0 V"), ("p1", "+1 V"), ("m1", "-1 V"))
GROUPS = {"xota": "ota", "xbn": "boost_n", "xbp": "boost_p"}
CORE = "xc"
SHOW_WIDTH = 21          # ngspice's show prints at most this many characters of a name
KIT_INNER = "nsg13_hv_"  # the kit's MOS subcircuits hold one instance named Nsg13_hv_*


def device_path(token):
    """'n.xc.xota.xmpsp.nsg13_hv_pmos' (maybe cut short) -> 'xc.xota.xmpsp'."""
    head, _, rest = token.partition(".")
    if not rest:
        raise MeasError(f"unexpected device name {token!r}")
    path, _, inner = rest.rpartition(".")
    if path and KIT_INNER.startswith(inner[:len(KIT_INNER)]) and inner[:1] == "n":
        return path
    if len(token) < SHOW_WIDTH:
        return rest
    raise MeasError(f"device name {token!r} cut short by show: shorten the instance names")


def parse_show(text):
    """-> {device path: (vds, vdss)} of every column with numbers for both."""
    out = {}
    names = vds = vdss = None

    def flush():
        if names is None:
            return
        if vds is None or vdss is None or len(vds) != len(names) or len(vdss) != len(names):
            raise MeasError("a show table without vds and vdss for every device")
        for n, a, b in zip(names, vds, vdss):
            num = [x for x in (a, b) if not x.startswith("?")]
            if not num:
                continue
            if len(num) == 1:
                raise MeasError(f"{n}: vds {a}, vdss {b}")
            try:
                pair = (float(a), float(b))
            except ValueError:
                raise MeasError(f"{n}: unreadable vds {a!r} or vdss {b!r}") from None
            path = device_path(n)
            if path in out:
                raise MeasError(f"two devices named {path}")
            out[path] = pair

    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "device":
            flush()
            names, vds, vdss = tok[1:], None, None
        elif tok[0] == "vds" and names is not None:
            vds = tok[1:]
        elif tok[0] == "vdss" and names is not None:
            vdss = tok[1:]
    flush()
    return out


def least(devices):
    """-> {group: (margin V, device)} over the core's devices."""
    out = {}
    for path, (vds, vdss) in devices.items():
        parts = path.split(".")
        if parts[0] != CORE or len(parts) < 3:
            continue
        group = GROUPS.get(parts[1], parts[1])
        m = abs(vds) - abs(vdss)
        if group not in out or m < out[group][0]:
            out[group] = (m, ".".join(parts[1:]))
    if not out:
        raise MeasError(f"no device under {CORE}")
    return out


def read_case(d, case):
    path = os.path.join(d, f"margins_{case}.txt")
    if not os.path.isfile(path):
        raise MeasError(f"missing {path}")
    with open(path) as f:
        return least(parse_show(f.read()))


def figures(d):
    """-> printed lines and {group: (margin V, device, case label)} over the three points."""
    lines, worst = [], {}
    per_case = {case: read_case(d, case) for case, _ in CASES}
    groups = sorted(set().union(*per_case.values()))
    for case, label in CASES:
        for g in groups:
            if g not in per_case[case]:
                raise MeasError(f"no {g} device at {label}")
            m, dev = per_case[case][g]
            lines.append(f"margin_{g}_{case}_mv = {1e3 * m:.1f}")
            if g not in worst or m < worst[g][0]:
                worst[g] = (m, dev, label)
    for g in groups:
        m, dev, label = worst[g]
        lines.append(f"margin_{g}_mv = {1e3 * m:.1f}")
        lines.append(f"least {g} margin: {dev} at {label} differential output")
    return lines, worst


def table(root, out):
    """Every run folder under root that holds margins files: one markdown row a group."""
    rows = []
    for d, _, files in sorted(os.walk(root)):
        if "margins_0.txt" not in files:
            continue
        case = os.path.basename(d)
        _, worst = figures(d)
        for g, (m, dev, label) in sorted(worst.items()):
            rows.append(f"| {case} | {g} | {1e3 * m:.1f} | {dev} | {label} |")
    if not rows:
        raise MeasError(f"no run folder with margins files under {root}")
    text = ["| Corner | Block | Least V_DS - V_DSsat (mV) | Device | Differential output |",
            "|---|---|---|---|---|"] + rows
    with open(out, "w") as f:
        f.write("\n".join(text) + "\n")
    print("\n".join(text))


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--table":
        table(sys.argv[2], sys.argv[3])
        return
    if len(sys.argv) != 1:
        raise MeasError("usage: margins_post.py [--table DIR OUT]")
    lines, _ = figures(os.environ.get("SIGNOFF_DIR", "."))
    print("\n".join(lines))


if __name__ == "__main__":
    run_post(main, "margins_post")
