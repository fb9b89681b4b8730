#!/usr/bin/env python3
"""Runs one stage of .ci/run and records what it cost.

usage: ci_stage.py NAME --log FILE -- COMMAND [ARG...]

Runs COMMAND (its output passes through), then appends one JSON line to
FILE: the stage's name, its exit code, its wall seconds and its CPU seconds
(user + system of COMMAND and of every process below it that was waited
for, from the kernel's child accounting). Exits with COMMAND's exit code,
so a failing stage still fails CI. verify/ci_report.py turns the lines into
reports/ci.md.

Python standard library only (it runs before the project venv exists)."""
import argparse
import json
import os
import resource
import subprocess
import sys
import time


def children_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main():
    ap = argparse.ArgumentParser(description="run one CI stage and record its wall and CPU time",
                                 usage="ci_stage.py NAME --log FILE -- COMMAND [ARG...]")
    ap.add_argument("name")
    ap.add_argument("--log", required=True, help="JSON-lines file the record is appended to")
    argv = sys.argv[1:]
    if "--" not in argv or argv.index("--") == len(argv) - 1:
        ap.error("no command after --")
    a = ap.parse_args(argv[:argv.index("--")])
    cmd = argv[argv.index("--") + 1:]
    wall0, cpu0 = time.monotonic(), children_cpu()
    try:
        rc = subprocess.call(cmd)
    except OSError as e:
        print(f"ci_stage: {a.name}: cannot run {cmd[0]}: {e}", file=sys.stderr)
        rc = 127
    rec = {"stage": a.name, "rc": rc, "wall_s": round(time.monotonic() - wall0, 1),
           "cpu_s": round(children_cpu() - cpu0, 1)}
    os.makedirs(os.path.dirname(os.path.abspath(a.log)), exist_ok=True)
    with open(a.log, "a") as f:
        f.write(json.dumps(rec) + "\n")
    sys.exit(rc)


if __name__ == "__main__":
    main()
