"""Run Spolt's real-number model (model/spolt.sv) through its testbench (model/tb_spolt.sv)
with Icarus Verilog, and read what it writes.

    from model import run_model
    vvp = run_model.compile("build/model")
    rec, wave = run_model.run(params, ["-1 1 47", "1 -1 400"], "build/model", seed=1, wave=True)
    rec.vout[1]              # output captured at the second period's ph2 fall [V]
    t, v = wave[1]           # that hold's waveform: time from ph2's rise [s], output [V]

`params` maps every name of PARAM_NAMES to a number (SI units); the testbench takes no
other and has no defaults. `stim_lines` are the testbench's stimulus lines (tb_spolt.sv):
one "vin_diff vload_diff hold_ns" a period, or one "sine AMPL_V FREQ_HZ NPERIODS".

Every failure raises ModelError: iverilog or vvp missing or failing, a non-zero exit, an
error printed by the run ($fatal on a missing, unknown, repeated, out-of-range or garbled
parameter, a garbled or missing stimulus), and an output file that is missing, empty,
unparsable or does not hold one record a period. Nothing is read as a zero.
"""
import math
import os
import re
import shutil
import subprocess

import numpy as np
from collections import namedtuple

HERE = os.path.dirname(os.path.abspath(__file__))
SOURCES = [os.path.join(HERE, "spolt.sv"), os.path.join(HERE, "tb_spolt.sv")]
VVP_NAME = "spolt_model.vvp"

# Every parameter of spolt_model, in the order of its declarations (SI units; the model's
# comments and model/README.md say what each is). The one list of the names in Python.
PARAM_NAMES = (
    "R_SRC_OHM", "R_SW_OHM", "CS_F", "TEMP_C", "NOISE_EXCESS", "NOISE_ON",
    "VOS", "E_LIN", "H2", "H3",
    "T_K", "KAPPA", "SR", "V_L", "TAU1", "A_D", "TAU_D",
)

WAVE_MIN_HOLD_NS = 100.0   # tb_spolt.sv records the waveform of holds longer than this
SINE_HOLD_NS = 47.0        # tb_spolt.sv's hold of a sine period

Records = namedtuple("Records", "index t_s vout")
Records.__doc__ = """One entry a period: period index, time of ph2's fall [s], captured output [V]."""

# What a failing Icarus run prints: $fatal's "FATAL", vvp's "VVP ERROR", "error:" and
# "Error" from either tool.
_ERROR_RE = re.compile(r"FATAL|ERROR|\berror\b|\bError\b")


class ModelError(Exception):
    """The model could not be run, or what it wrote cannot be read."""


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} not found on PATH (Icarus Verilog is needed to run the model)")
    return path


def _call(cmd, what):
    try:
        p = subprocess.run(cmd, capture_output=True, text=True)
    except OSError as e:
        raise ModelError(f"{what}: cannot start {cmd[0]}: {e}")
    text = (p.stdout or "") + (p.stderr or "")
    if p.returncode != 0:
        raise ModelError(f"{what} exited with {p.returncode}:\n{text.strip()}")
    if _ERROR_RE.search(text):
        raise ModelError(f"{what} printed an error:\n{text.strip()}")
    return text


def compile(workdir):
    """iverilog -g2012 the model and its testbench into WORKDIR/spolt_model.vvp; its path."""
    iverilog = _tool("iverilog")
    os.makedirs(workdir, exist_ok=True)
    vvp = os.path.join(workdir, VVP_NAME)
    if os.path.exists(vvp):
        os.remove(vvp)
    _call([iverilog, "-g2012", "-o", vvp] + SOURCES, "iverilog")
    if not os.path.isfile(vvp):
        raise ModelError(f"iverilog wrote no {vvp}")
    return vvp


def _compiled(workdir):
    vvp = os.path.join(workdir, VVP_NAME)
    if os.path.isfile(vvp) and os.path.getmtime(vvp) >= max(os.path.getmtime(s) for s in SOURCES):
        return vvp
    return compile(workdir)


def format_params(params):
    """The testbench's parameter file text: one "NAME = value" line a parameter."""
    lines = []
    for name, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ModelError(f"parameter {name}: {value!r} is not a number")
        lines.append(f"{name} = {float(value)!r}")
    return "\n".join(lines) + "\n"


def read_rows(path, ncol, what):
    """Rows `index value ...` of a file the testbench wrote (ncol columns); ModelError on a
    missing file, a row of another width, an unparsed or non-finite value."""
    if not os.path.isfile(path):
        raise ModelError(f"the run wrote no {what} file {path}")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.split()
            if not s:
                continue
            if len(s) != ncol:
                raise ModelError(f"{path}:{n}: {len(s)} columns, expected {ncol}")
            try:
                idx = int(s[0])
                vals = [float(v) for v in s[1:]]
            except ValueError:
                raise ModelError(f"{path}:{n}: unparsed line: {line.strip()!r}")
            if not all(math.isfinite(v) for v in vals):
                raise ModelError(f"{path}:{n}: non-finite value")
            rows.append([idx] + vals)
    return rows


def stim_holds(stim_path):
    """Hold [ns] of each period of a stimulus file, as tb_spolt.sv reads it."""
    holds = []
    with open(stim_path) as f:
        for line in f:
            s = line.split()
            if not s or s[0].startswith("#"):
                continue
            if s[0] == "sine":
                return [SINE_HOLD_NS] * int(s[3])
            holds.append(float(s[2]))
    return holds


def run_files(params_path, stim_path, workdir, seed, wave=False):
    """Run the compiled model on a parameter file and a stimulus file; (records, wave).

    records: Records of numpy arrays, one entry a period. wave: None unless wave is true,
    then {period index: (t since ph2's rise [s], vout [V])} for every hold longer than
    100 ns.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ModelError(f"seed {seed!r} is not an integer")
    if not -2**31 <= int(seed) < 2**31:
        raise ModelError(f"seed {seed} outside a 32-bit integer")
    vvp_tool = _tool("vvp")
    vvp = _compiled(workdir)
    out_path = os.path.join(workdir, "out.txt")
    wave_path = os.path.join(workdir, "wave.txt")
    for p in (out_path, wave_path):
        if os.path.exists(p):
            os.remove(p)
    cmd = [vvp_tool, "-n", vvp, f"+params={params_path}", f"+stim={stim_path}",
           f"+out={out_path}", f"+seed={int(seed)}"]
    if wave:
        cmd.append(f"+wave={wave_path}")
    _call(cmd, "vvp (spolt_model)")

    holds = stim_holds(stim_path)   # the run has read it: it exists and parses
    rows = read_rows(out_path, 3, "output")
    if not rows:
        raise ModelError(f"{out_path}: empty")
    if [r[0] for r in rows] != list(range(len(holds))):
        raise ModelError(f"{out_path}: {len(rows)} records for {len(holds)} periods, "
                         "or not in period order")
    arr = np.array([r[1:] for r in rows])
    records = Records(np.arange(len(rows)), arr[:, 0], arr[:, 1])

    waves = read_waves(wave_path, holds) if wave else None
    return records, waves


def read_waves(wave_path, holds):
    """{period index: (t since ph2's rise [s], vout [V])} from the testbench's waveform file,
    for every period whose hold (holds, ns, as stim_holds reads them) is longer than 100 ns;
    ModelError when one is missing, its time does not increase, or a period is there that
    was not asked for."""
    long_holds = [i for i, h in enumerate(holds) if h > WAVE_MIN_HOLD_NS]
    wrows = read_rows(wave_path, 3, "waveform")
    waves = {}
    for i in long_holds:
        sel = np.array([r[1:] for r in wrows if r[0] == i])
        if sel.size == 0:
            raise ModelError(f"{wave_path}: no waveform for period {i} (hold "
                             f"{holds[i]} ns)")
        if np.any(np.diff(sel[:, 0]) <= 0):
            raise ModelError(f"{wave_path}: period {i}: time not increasing")
        waves[i] = (sel[:, 0], sel[:, 1])
    extra = {r[0] for r in wrows} - set(long_holds)
    if extra:
        raise ModelError(f"{wave_path}: waveform of periods {sorted(extra)} not asked for")
    return waves


def run(params, stim_lines, workdir, seed, wave=False):
    """Write params and stim_lines into workdir, run the model; (records, wave) as run_files."""
    os.makedirs(workdir, exist_ok=True)
    params_path = os.path.join(workdir, "params.txt")
    stim_path = os.path.join(workdir, "stim.txt")
    with open(params_path, "w") as f:
        f.write(format_params(params))
    with open(stim_path, "w") as f:
        f.write("\n".join(stim_lines) + "\n")
    return run_files(params_path, stim_path, workdir, seed, wave)
