#!/usr/bin/env python3
"""What a run of .ci/run cost, stage by stage: reports/ci.json and reports/ci.md.

usage:
  ci_report.py record --build DIR --wall S --cpu S    # after a run: DIR/ci/run.json
  ci_report.py commit RUN.json [--reports DIR] [--note TEXT]   # merge a run into reports/ci.json, rewrite ci.md
  ci_report.py md [--reports DIR]                     # rewrite reports/ci.md from reports/ci.json

`record` gathers what the run left in DIR: the stages of .ci/run
(DIR/ci/stages.jsonl, written by verify/ci_stage.py), every test's wall and
CPU seconds (DIR/ci/tests/*.json, written by tests/conftest.py) summed per
test file, and each characterisation job kind's count and CPU seconds
(DIR/char/<corner>.cost.json, written by char/char.py). It names the commit,
the date and the cores the run could use (its CPU affinity, as nproc).

`commit` keeps one run per core count in reports/ci.json (a 2-core run
replaces the previous 2-core run), so the list of what is not met
(verify/unmet.py) reads the figure measured on the machine size its target
names. --note says what else the machine ran meanwhile: CPU time is not the
same on a shared machine (reports/ci.md). reports/ci.md is made from
reports/ci.json alone.

Python standard library only. Bad input: one line naming the file, exit 2."""
import argparse
import datetime
import glob
import json
import os
import subprocess
import sys

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(REPO, "sim"))
from textfile import save  # noqa: E402


class ReportError(Exception):
    pass


def _load(path):
    try:
        with open(path) as f:
            return json.load(f)
    except OSError as e:
        raise ReportError(f"{path}: {e.strerror}")
    except ValueError as e:
        raise ReportError(f"{path}: not JSON ({e})")


def _stages(path):
    out = []
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise ReportError(f"{path}: {e.strerror}")
    for n, ln in enumerate(lines, 1):
        try:
            rec = json.loads(ln)
            out.append({k: rec[k] for k in ("stage", "rc", "wall_s", "cpu_s")})
        except (ValueError, KeyError, TypeError):
            raise ReportError(f"{path}:{n}: not a stage record")
    if not out:
        raise ReportError(f"{path}: no stage recorded")
    return out


def _tests(folder):
    """{test file: {count, wall_s, cpu_s}} from every worker's costs."""
    files = sorted(glob.glob(os.path.join(folder, "*.json")))
    if not files:
        raise ReportError(f"{folder}: no test costs (tests/conftest.py writes them)")
    per = {}
    for path in files:
        for nodeid, cost in _load(path).items():
            name = nodeid.split("::", 1)[0]
            try:
                wall, cpu = map(float, cost)
            except (TypeError, ValueError):
                raise ReportError(f"{path}: {nodeid}: not [wall, cpu]")
            e = per.setdefault(name, {"count": 0, "wall_s": 0.0, "cpu_s": 0.0})
            e["count"] += 1
            e["wall_s"] += wall
            e["cpu_s"] += cpu
    return {k: {"count": v["count"], "wall_s": round(v["wall_s"], 1), "cpu_s": round(v["cpu_s"], 1)}
            for k, v in sorted(per.items())}


def _char(build):
    out = {}
    for path in sorted(glob.glob(os.path.join(build, "char", "*.cost.json"))):
        out[os.path.basename(path)[:-len(".cost.json")]] = _load(path)
    if not out:
        raise ReportError(f"{os.path.join(build, 'char')}: no characterisation costs (char/char.py writes them)")
    return out


def record(build, wall, cpu):
    commit = subprocess.run(["git", "-C", REPO, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    run = {
        "commit": commit.stdout.strip() or "unknown",
        "date": datetime.date.today().isoformat(),
        "cores": len(os.sched_getaffinity(0)),
        "wall_s": wall,
        "cpu_s": cpu,
        "stages": _stages(os.path.join(build, "ci", "stages.jsonl")),
        "tests": _tests(os.path.join(build, "ci", "tests")),
        "char": _char(build),
    }
    path = os.path.join(build, "ci", "run.json")
    save(path, json.dumps(run, indent=1, sort_keys=True) + "\n")
    return path


# ---------------------------------------------------------------- the report

def _min(s):
    return f"{s / 60:.1f}"


def _run_md(run):
    out = [f"## {run['cores']} cores: commit {run['commit']}, {run['date']}", "",
           f"`.ci/run` on a fresh clone with an empty HOME: **{_min(run['wall_s'])} min wall, "
           f"{_min(run['cpu_s'])} CPU-min** (user + system of every process)."
           + (f" {run['note']}" if run.get("note") else ""), "",
           "| stage | wall min | CPU min |", "|---|---:|---:|"]
    out += [f"| {s['stage']} | {_min(s['wall_s'])} | {_min(s['cpu_s'])} |" for s in run["stages"]]
    out += ["", "Characterisation, per job kind (a job: a sequential cell's clock-to-output table in one "
            "divider mode, setup and hold at one pair of slews (setup_hold) or of one data direction at every "
            "pair (setup_hold_table), a pulse-width search, a combinational table point or "
            "state; CPU of the worker and its ngspice runs):", "",
            "| corner | job kind | jobs | CPU min | mean CPU s per job |", "|---|---|---:|---:|---:|"]
    for corner, c in sorted(run["char"].items()):
        for kind, j in sorted(c["jobs"].items(), key=lambda kv: -kv[1]["cpu_s"]):
            out.append(f"| {corner} | {kind} | {j['count']} | {_min(j['cpu_s'])} | {j['cpu_s'] / j['count']:.1f} |")
    out += ["", "Tests, per file (a session-wide fixture counts in the first test that uses it):", "",
            "| test file | tests | wall min (summed over workers) | CPU min |", "|---|---:|---:|---:|"]
    for name, t in sorted(run["tests"].items(), key=lambda kv: -kv[1]["cpu_s"]):
        out.append(f"| {name} | {t['count']} | {_min(t['wall_s'])} | {_min(t['cpu_s'])} |")
    return out


def markdown(data):
    out = ["# What CI costs", "",
           "Made by `verify/ci_report.py` from reports/ci.json: each run is a fresh clone's `.ci/run` "
           "(its stages timed by verify/ci_stage.py, its tests by tests/conftest.py, its "
           "characterisation jobs by char/char.py). The 2-core run was restricted with "
           "`taskset -c 0,1`; its wall and CPU minutes are the figures of spec/targets.toml "
           "(ci.wall, ci.cpu).", "",
           "CPU time is what the cores spent on the run, and on this machine (8 virtual cores) it grows when "
           "other work runs beside it: one clock-to-output table run of tspc_tgl_x1 at typ "
           "(char/measure.py seq_table) took 5.5 CPU-s alone and 5.6 to 8.2 CPU-s as one of eight at once "
           "(2026-12-17). A run's note says what else the machine ran.", ""]
    for run in sorted(data["runs"], key=lambda r: r["cores"]):
        out += _run_md(run) + [""]
    if not data["runs"]:
        out += ["No run is recorded: the list holds ci.wall and ci.cpu as not measured.", ""]
    return "\n".join(out)


def commit(run_path, reports, note=None):
    run = _load(run_path)
    for k in ("commit", "date", "cores", "wall_s", "cpu_s", "stages", "tests", "char"):
        if k not in run:
            raise ReportError(f"{run_path}: no '{k}'")
    if note:
        run["note"] = note
    path = os.path.join(reports, "ci.json")
    data = _load(path) if os.path.isfile(path) else {"runs": []}
    runs = [r for r in data.get("runs", []) if r.get("cores") != run["cores"]] + [run]
    data = {"runs": sorted(runs, key=lambda r: r["cores"])}
    save(path, json.dumps(data, indent=1, sort_keys=True) + "\n")
    save(os.path.join(reports, "ci.md"), markdown(data) + "\n")


def main():
    ap = argparse.ArgumentParser(description="the cost of a .ci/run, stage by stage")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("record")
    r.add_argument("--build", required=True)
    r.add_argument("--wall", type=int, required=True, help="wall seconds of the whole run")
    r.add_argument("--cpu", type=int, required=True, help="CPU seconds of the whole run")
    c = sub.add_parser("commit")
    c.add_argument("run")
    c.add_argument("--reports", default=os.path.join(REPO, "reports"))
    c.add_argument("--note", help="what else the machine ran during the run")
    m = sub.add_parser("md")
    m.add_argument("--reports", default=os.path.join(REPO, "reports"))
    a = ap.parse_args()
    try:
        if a.cmd == "record":
            record(a.build, a.wall, a.cpu)
        elif a.cmd == "commit":
            commit(a.run, a.reports, a.note)
        else:
            save(os.path.join(a.reports, "ci.md"), markdown(_load(os.path.join(a.reports, "ci.json"))) + "\n")
    except ReportError as e:
        print(f"ci_report: {e}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
