"""Tests of the restart from a saved state (meas/restart.py): the raw file's last point,
the .ic lines written from it, and the failures."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas import restart  # noqa: E402
from meas.wave import MeasError  # noqa: E402


def _raw(path, names, rows):
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{i}\t{n}\t{k}" for i, (n, k) in enumerate(names)]
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        f.write(np.asarray(rows, dtype="<f8").tobytes())


def test_raw_last_point_and_state(tmp_path):
    names = [("time", "time"), ("v(a)", "voltage"), ("v(x1.n.m1#bi)", "voltage"),
             ("i(vdd)", "current")] + [(f"v(n{i})", "voltage") for i in range(60)]
    rows = [[0.0] + [0.0] * (len(names) - 1), [2e-9, 1.25, 0.7, -1e-3] + [0.5 + i for i in range(60)]]
    _raw(tmp_path / "state.raw", names, rows)
    n, last = restart.raw_last_point(str(tmp_path / "state.raw"))
    assert last[0] == 2e-9 and last[1] == 1.25
    restart.write_state(str(tmp_path / "state.raw"), str(tmp_path / "state.ic"), 2e-9, "test")
    ic = (tmp_path / "state.ic").read_text()
    assert ".ic v(a)=1.25" in ic and ".ic v(n59)=59.5" in ic
    assert "#" not in ic.split("\n", 1)[1] and "i(vdd)" not in ic
    assert not (tmp_path / "state.raw").exists()


def test_state_at_the_wrong_time_fails(tmp_path):
    names = [("time", "time")] + [(f"v(n{i})", "voltage") for i in range(60)]
    _raw(tmp_path / "state.raw", names, [[1e-9] + [0.0] * 60])
    with pytest.raises(MeasError):
        restart.write_state(str(tmp_path / "state.raw"), str(tmp_path / "state.ic"), 2e-9, "test")


def test_garbled_raw_fails(tmp_path):
    p = tmp_path / "state.raw"
    p.write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
                  b"\t1\tv(a)\tvoltage\n\t2\tv(b)\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(MeasError):
        restart.raw_last_point(str(p))
    with pytest.raises(MeasError):
        restart.raw_last_point(str(tmp_path / "missing.raw"))


