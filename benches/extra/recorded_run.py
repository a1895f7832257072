"""Recorded runs outside CI (`make headroom`, `make startup-long`): one `signoff sim` a case.

    python3 benches/extra/recorded_run.py CONFIG --out DIR --cases a,b --benches x,y \
        --summary DIR/summary.md --title "..."

For each case (a corner of CONFIG) it runs `signoff sim CONFIG BENCHES --corner CASE -j 2
--samples 0 --out DIR/CASE`, keeps its output in DIR/logs/CASE.log, and then collects,
for every row of CONFIG whose bench was run, the value from DIR/CASE/spec/values.csv and
the row's status from DIR/CASE/spec/table.md, as signoff judged it at that one corner.
This script judges nothing itself: "met" and "missed" are signoff's words for the row.

A figure that misses its limit is recorded in the summary and is not an error. The script
exits non-zero when a run could not be made: `signoff sim` crashed or could not read the
configuration, a row has no value or no status (a failed deck, a missing figure), or a
file is missing or cannot be parsed. The summary is written in every case, with such
cases marked, before it exits.
"""
import argparse
import csv
import datetime
import os
import re
import subprocess
import sys
import time
import tomllib


class RunError(Exception):
    """A run or a record that could not be made."""


def rows_of(config, benches):
    """Rows of the configuration (and its includes) whose figure is from one of benches."""
    rows = []

    def load(path):
        if not os.path.isfile(path):
            raise RunError(f"missing configuration {path}")
        with open(path, "rb") as f:
            conf = tomllib.load(f)
        inc = conf.get("include")
        for p in [inc] if isinstance(inc, str) else (inc or []):
            load(p)
        for r in conf.get("spec", []):
            bench = r["figure"].split(".", 1)[0]
            if bench in benches:
                rows.append(r)

    load(config)
    if not rows:
        raise RunError(f"{config}: no row reads a figure of {', '.join(benches)}")
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) if parts else "no limit"


def read_values(path):
    """values.csv of one signoff sim: {(row, where): (value, netlist)}."""
    if not os.path.isfile(path):
        raise RunError(f"missing {path}")
    out = {}
    with open(path, newline="") as f:
        rd = csv.DictReader(f)
        need = {"row", "where", "value", "unit", "netlist"}
        if rd.fieldnames is None or not need <= set(rd.fieldnames):
            raise RunError(f"{path}: unexpected header {rd.fieldnames}")
        for n, rec in enumerate(rd, 2):
            try:
                v = float(rec["value"])
            except ValueError:
                raise RunError(f"{path}:{n}: unparsed value {rec['value']!r}")
            out[(rec["row"], rec["where"])] = (v, rec["netlist"])
    return out


def read_status(path):
    """table.md of one signoff sim: {row text: status}."""
    if not os.path.isfile(path):
        raise RunError(f"missing {path}")
    out = {}
    with open(path) as f:
        lines = [ln.rstrip("\n") for ln in f if ln.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise RunError(f"{path}: no table")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    if "Status" not in head:
        raise RunError(f"{path}: no Status column")
    k = head.index("Status")
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if len(cells) != len(head):
            raise RunError(f"{path}: unparsed table line {ln!r}")
        out[cells[0]] = cells[k]
    return out


def printed(log, case, benches):
    """What each bench printed at this case, from signoff sim's own lines 'BENCH CASE: ...'."""
    out = []
    for ln in log.splitlines():
        m = re.match(r"^(\S+) (\S+)((?: \S+=\S+)*): (.*)$", ln)
        if m and m.group(1) in benches and m.group(2) == case:
            out.append((m.group(1), case + m.group(3), m.group(4)))
    return out


def run_case(config, out, case, benches, jobs):
    d = os.path.join(out, case)
    cmd = ["signoff", "sim", config, *benches, "--corner", case, "-j", str(jobs),
           "--samples", "0", "--out", d]
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True)
    wall = time.time() - t0
    os.makedirs(os.path.join(out, "logs"), exist_ok=True)
    with open(os.path.join(out, "logs", f"{case}.log"), "w") as f:
        f.write("$ " + " ".join(cmd) + "\n" + p.stdout + p.stderr + f"\nexit {p.returncode}\n")
    # signoff sim exits 1 when a row is missed or not measured; anything else is a crash
    if p.returncode not in (0, 1):
        raise RunError(f"{case}: signoff sim exited {p.returncode}: {(p.stderr or p.stdout).strip()[-400:]}")
    return d, p.stdout, wall, " ".join(cmd)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("config")
    ap.add_argument("--out", required=True)
    ap.add_argument("--cases", required=True)
    ap.add_argument("--benches", required=True)
    ap.add_argument("--summary", required=True)
    ap.add_argument("--title", required=True)
    ap.add_argument("-j", type=int, default=2)
    a = ap.parse_args()
    cases = [c for c in a.cases.split(",") if c]
    benches = [b for b in a.benches.split(",") if b]
    rows = rows_of(a.config, benches)
    os.makedirs(a.out, exist_ok=True)

    start = datetime.datetime.now(datetime.timezone.utc)
    table, extra, errors, walls = [], [], [], []
    for case in cases:
        print(f"== {case}", flush=True)
        try:
            d, log, wall, cmd = run_case(a.config, a.out, case, benches, a.j)
        except RunError as e:
            errors.append(str(e))
            for r in rows:
                table.append((case, r, None, "RUN FAILED", ""))
            continue
        walls.append((case, wall))
        got = printed(log, case, benches)
        for b in benches:
            lines = [(w, txt) for bb, w, txt in got if bb == b] or [(case, "(nothing printed)")]
            for w, txt in lines:
                extra.append((w, b, txt))
        try:
            values = read_values(os.path.join(d, "spec", "values.csv"))
            status = read_status(os.path.join(d, "spec", "table.md"))
        except RunError as e:
            errors.append(f"{case}: {e}")
            for r in rows:
                table.append((case, r, None, "NO RECORD", ""))
            continue
        for r in rows:
            # a row with `at` has its points as "CASE NAME=VALUE" in values.csv
            pts = sorted(k[1] for k in values if k[0] == r["name"]
                         and (k[1] == case or k[1].startswith(case + " ")))
            st = status.get(r.get("about", r["name"]))
            if not pts or st is None or not st.startswith(("met", "missed")):
                errors.append(f"{case}: row {r['name']} ({r['figure']}) has no value"
                              f" (status: {st}); see {a.out}/logs/{case}.log")
                table.append((case, r, None, st or "NO STATUS", ""))
                continue
            for where in pts:
                v, netlist = values[(r["name"], where)]
                table.append((where, r, v, st, netlist))
        for ln in log.splitlines():
            print("   " + ln, flush=True)
    end = datetime.datetime.now(datetime.timezone.utc)

    missed = [t for t in table if t[2] is not None and t[3].startswith("missed")]
    w = []
    w.append(f"# {a.title}\n")
    w.append(f"Run {start:%Y-%m-%d %H:%M} to {end:%H:%M} UTC ({(end - start).total_seconds() / 60:.1f} min),"
             f" `signoff sim {a.config} {' '.join(benches)} --corner CASE -j {a.j} --samples 0"
             f" --out {a.out}/CASE` once a case; no mismatch. The status is signoff's judgement of the"
             f" row at that one case (over its points, where a row has several); 'netlist' says"
             f" what was simulated.\n")
    w.append("| Case | Bench | Figure | Value | Unit | Limit | Status | Netlist |")
    w.append("|---|---|---|---|---|---|---|---|")
    for case, r, v, st, netlist in table:
        b, fig = r["figure"].split(".", 1)
        val = "" if v is None else f"{v:.5g}"
        w.append(f"| {case} | {b} | {fig} | {val} | {r.get('unit', '')} | {limit_text(r)} | {st} | {netlist} |")
    w.append("")
    w.append(f"Rows: {len(table)}; missed: {len(missed)}; runs that could not be made: {len(errors)}.\n")
    if missed:
        w.append("## Missed")
        for case, r, v, st, _ in missed:
            w.append(f"- {case}: {r['figure']} = {v:.5g} {r.get('unit', '')} ({limit_text(r)})")
        w.append("")
    if errors:
        w.append("## Runs that could not be made")
        for e in errors:
            w.append(f"- {e}")
        w.append("")
    w.append("## Everything each bench printed")
    w.append("| Case | Bench | Printed |")
    w.append("|---|---|---|")
    for case, b, txt in extra:
        w.append(f"| {case} | {b} | {txt.replace('|', '/')} |")
    w.append("")
    w.append("## Wall time of each case")
    for case, wall in walls:
        w.append(f"- {case}: {wall / 60:.1f} min")
    w.append("")
    os.makedirs(os.path.dirname(a.summary) or ".", exist_ok=True)
    with open(a.summary, "w") as f:
        f.write("\n".join(w))
    print(f"summary: {a.summary} ({len(missed)} missed, {len(errors)} runs not made)")
    if errors:
        for e in errors:
            print("error: " + e, file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (RunError, KeyError, tomllib.TOMLDecodeError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
