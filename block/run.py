#!/usr/bin/env python3
"""The demonstrator flow, step by step; stops at the first failing step.

usage: python3 block/run.py [--threads N] [--no-checks] [--skip-drc]
  1. openroad block/pnr.tcl -> build/block/demo89.{def,v,odb}
  2. $PYTHON_EXE block/merge.py -> build/block/demo89.gds
  3. block/schematic.py  -> build/block/demo89.cdl (+ build/block/birdiv.cdl)
  4. verify/lvs.py       (kit run_lvs.py, default options) -> build/block/lvs/
  5. verify/drc.py       (kit run_drc.py --no_density, extra rules on) -> build/block/drc/
Each step's own output goes to build/block/<step>.log; one line per step here.
`make` runs steps 1-3 (--no-checks); tests/test_block.py runs the checks.
Exit 0 all passed, 1 a check failed, 2 a tool or input is missing."""
import argparse
import os
import shutil
import subprocess
import sys
import time

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(REPO, "build")
OUT = os.path.join(BUILD, "block")


def step(name, cmd, env=None):
    t0 = time.time()
    with open(os.path.join(OUT, name + ".log"), "w") as log:
        rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT, cwd=REPO, env=env)
    text = open(os.path.join(OUT, name + ".log")).read().strip().splitlines()
    tail = [l for l in text if l.startswith(name.split("_")[0]) or l.startswith(("LVS", "DRC", "pnr"))]
    print(f"{name}: exit {rc}, {time.time() - t0:.0f} s: {tail[-1] if tail else (text[-1] if text else '')}")
    return rc


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--threads", type=int, default=2)
    ap.add_argument("--no-checks", action="store_true", help="only build: no LVS, no DRC")
    ap.add_argument("--skip-drc", action="store_true")
    a = ap.parse_args()
    py = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"
    for tool, what in ((shutil.which("openroad"), "openroad"), (py if os.path.isfile(py) else None, "PYTHON_EXE " + py)):
        if not tool:
            print(f"run: {what} not found"); return 2
    os.makedirs(OUT, exist_ok=True)
    env = dict(os.environ, BIRDIV_THREADS=str(a.threads))
    gds = os.path.join(OUT, "demo89.gds")
    build = [
        ("pnr", ["openroad", "-exit", "-no_init", "-threads", str(a.threads), "block/pnr.tcl"]),
        ("merge", [py, "block/merge.py"]),
        ("schematic", [sys.executable, "block/schematic.py"]),
    ]
    checks = [
        ("lvs", [sys.executable, "verify/lvs.py", gds, os.path.join(OUT, "demo89.cdl"), "demo89",
                 os.path.join(OUT, "lvs")]),
    ]
    if not a.skip_drc:
        checks.append(("drc", [sys.executable, "verify/drc.py", gds, "demo89", os.path.join(OUT, "drc"),
                              "--mp", str(a.threads)]))
    for name, cmd in build + ([] if a.no_checks else checks):
        rc = step(name, cmd, env)
        if rc:
            return rc
    return 0


if __name__ == "__main__":
    sys.exit(main())
