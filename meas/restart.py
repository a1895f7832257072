"""A transient restarted from a saved state: run 1 at loose tolerances writes every node's
voltage at its last point as a binary raw file; the state is written as `.ic` lines; run 2
includes them without `uic`, so that its operating point holds every node and solves only
the devices' inner nodes, and goes on at its own (tight) tolerances from that instant
(docs/notes.md, "The model bench's restart from a saved state"). Used by the `model` bench
(model/bench.py) and the `settle` bench (benches/settle_run.py).

ngspice 45 has no command that writes the circuit's state, so run 1 ends with
    set filetype=binary
    write state.raw
after a `tran` whose start time keeps only the points it needs, and the state is read here.
"""
import math
import os
import re
import subprocess

import numpy as np

from meas import warm
from meas.wave import MeasError

# ngspice's own words for a run that did not finish
FAILED = re.compile(r"^\s*(Error|error:)|timestep too small|simulation\(s\) aborted", re.M)


# The start of every whole-stage bench (benches/gen_stim.py, "First period"), for the decks
# that a `command` bench writes: the run starts in ph2 with the stage in its hold state, top
# plates at their hold value (vcm_in plus K_PLATE times the bottom plates' step from the
# input CM, vdd/2, to vocm), outputs at vocm and the CMFB node at vbcm, each from the
# references' operating values, by .ic (no uic) for the transient's operating point only. START_CTL
# opens the control section: a first operating point gives the values (vcm_in's is written
# to start.txt for the warm-up check, meas/warm.py), and the circuit is re-read with them.
_X = f"{{st_ci+{warm.GEN.K_PLATE:g}*(st_co-vdd/2)}}"
START_NET = [
    ".param st_ci=0 st_co=0 st_cm=0",
    f".ic v(x1.xp)={_X} v(x1.xn)={_X} v(outp)={{st_co}} v(outn)={{st_co}} v(x1.cmfb)={{st_cm}}",
]
START_CTL = [
    "op",
    "let st_ci = v(x1.vcm_in)", "let st_co = v(x1.vocm)", "let st_cm = v(x1.vbcm)",
    'echo "vcm_in_op = $&st_ci" > start.txt',
    "alterparam st_ci = $&st_ci", "alterparam st_co = $&st_co", "alterparam st_cm = $&st_cm",
    "reset",
]


def vcm_in_op(d):
    """vcm_in's operating value that START_CTL wrote to d/start.txt."""
    from meas.wave import read_figures
    f = read_figures(os.path.join(d, "start.txt"))
    if "vcm_in_op" not in f:
        raise MeasError(f"{d}/start.txt: no vcm_in_op")
    return f["vcm_in_op"]


# The bench around the stage in a deck that a `command` bench writes (its sources vph1, vph2,
# vinp, vinn, vrstp, vrstn come from the stimulus): supply, the next-stage replica's own
# supply (vdd carries the stage alone), 100 ohm phase drivers, 1 kohm sources, the stage
# and the next-stage replica on each output.
BENCH = [
    "vdd vdd 0 {vdd}",
    "vddn vddn 0 {vdd}",
    "rph1 ph1s ph1 100", "rph2 ph2s ph2 100", "rsp ip inp 1k", "rsn in inn 1k",
    "x1 vdd 0 inp inn outp outn ph1 ph2 spolt",
    "xnsp vddn 0 outp ph1 ph2 vrstp capp_t capp_b gs5p nextstage",
    "xnsn vddn 0 outn ph1 ph2 vrstn capn_t capn_b gs5n nextstage",
]


def stage_lines(root):
    """The stage's wiring and the next-stage replica for a deck that a `command` bench writes:
    cir/spolt.sp without its leaf includes (the leaves come from $SIGNOFF_NETLIST), the
    schematic core's own sub-blocks (used only when the core is not the extracted one), and
    benches/inc/nextstage.sp."""
    lines = [f".include {os.path.join(root, 'cir', f)}" for f in ("ota_fc.sp", "boost_n.sp", "boost_p.sp")]
    with open(os.path.join(root, "cir", "spolt.sp")) as f:
        lines += [l.rstrip("\n") for l in f if not l.lower().startswith(".include")]
    lines.append(f".include {os.path.join(root, 'benches', 'inc', 'nextstage.sp')}")
    return lines


def ngspice(d, deck):
    """Run `ngspice -b deck` in folder d (one thread: signoff's .spiceinit); its log is
    deck.log. A non-zero exit or an error line in the log raises MeasError."""
    log = os.path.join(d, deck.replace(".sp", ".log"))
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", deck], cwd=d, stdout=f, stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    if r.returncode != 0 or FAILED.search(text):
        raise MeasError(f"ngspice {deck} failed (exit {r.returncode}); see {log}")
    return text


def raw_last_point(path):
    """Names ([name, kind] pairs) and values of the last point of a binary ngspice raw file."""
    if not os.path.isfile(path):
        raise MeasError(f"missing {path}")
    with open(path, "rb") as f:
        data = f.read()
    i = data.find(b"Binary:\n")
    if i < 0:
        raise MeasError(f"{path}: not a binary raw file")
    head = data[:i].decode(errors="replace").splitlines()
    try:
        nv = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
        k = head.index("Variables:")
        names = [head[k + 1 + j].split()[1:3] for j in range(nv)]
    except (StopIteration, ValueError, IndexError):
        raise MeasError(f"{path}: unparsed header")
    arr = np.frombuffer(data[i + 8:], dtype="<f8")
    if arr.size != nv * npts or npts < 1:
        raise MeasError(f"{path}: {arr.size} values for {nv} x {npts}")
    return names, arr.reshape(npts, nv)[-1]


def write_state(raw, ic, t_end, who, min_nodes=50):
    """Write the `.ic` lines of every node voltage at the last point of `raw` (which must be
    at t_end) to `ic`, and remove the raw file (about 0.1 GB). Device-internal nodes
    (name#...) are left to run 2's operating point. Returns the state as {node: volts}."""
    names, last = raw_last_point(raw)
    if abs(last[0] - t_end) > 1e-12:
        raise MeasError(f"run 1 ended at {last[0]} s, not {t_end} s")
    state = {}
    for (nm, kind), v in zip(names, last):
        if kind == "voltage" and "#" not in nm and math.isfinite(v):
            state[nm] = float(v)
    if len(state) < min_nodes:
        raise MeasError(f"only {len(state)} node voltages in run 1's state")
    with open(ic, "w") as f:
        f.write(f"* every node's voltage at the end of run 1 ({t_end * 1e9:.3f} ns), {who}\n")
        for nm, v in state.items():
            f.write(f".ic {nm}={v:.12g}\n")
    os.remove(raw)
    return state
