#!/usr/bin/env python3
"""Cut a release of the library, or refuse while the list of what is not met
(verify/unmet.py) holds a row.

usage: release.py [--build DIR] [--out DIR]

Refuses with the list and exit 1 while any target or item of spec/ is unmet.
Otherwise writes OUT/birdiv-<version>.tar.gz with what a user takes into a
flow: every library cell's GDS (from BUILD) and its committed views (LEF,
Liberty, Verilog, CDL, netlist, datasheet), the reports, and the README.
<version> is `git describe --always --dirty`; a dirty checkout is refused,
so a release is always a commit."""
import argparse
import os
import subprocess
import sys
import tarfile

import figures
import unmet

REPO = unmet.REPO


def version():
    return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=REPO,
                          capture_output=True, text=True, check=True).stdout.strip()


def members(build):
    """(path on disk, path in the archive) of everything released."""
    cells = figures.repo_cells(REPO)
    out = [(os.path.join(build, c + ".gds"), f"gds/{c}.gds") for c in cells]
    for folder in ("lef", "liberty", "verilog", "cdl", "docs/datasheets", "reports"):
        for name in sorted(os.listdir(os.path.join(REPO, folder))):
            out.append((os.path.join(REPO, folder, name), f"{folder}/{name}"))
    out += [(os.path.join(REPO, "cells", c + ".net"), f"cells/{c}.net") for c in cells]
    out.append((os.path.join(REPO, "README.md"), "README.md"))
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default=os.path.join(REPO, "build"))
    ap.add_argument("--out", default=os.path.join(REPO, "build", "release"))
    a = ap.parse_args()
    rows = unmet.rows(test_results=os.path.join(a.build, "tests.xml"))
    if rows:
        for r in rows:
            print(r.line())
        print(f"unmet: {len(rows)}")
        print(f"release: refused, {len(rows)} rows of spec/ are not met", file=sys.stderr)
        return 1
    v = version()
    if v.endswith("-dirty"):
        print("release: refused, the checkout has uncommitted changes", file=sys.stderr)
        return 1
    files = members(a.build)
    missing = [p for p, _ in files if not os.path.isfile(p)]
    if missing:
        print(f"release: {missing[0]} missing (run make)", file=sys.stderr)
        return 2
    os.makedirs(a.out, exist_ok=True)
    path = os.path.join(a.out, f"birdiv-{v}.tar.gz")
    tmp = path + ".part"      # a refused or failed run never leaves a half archive under the real name
    with tarfile.open(tmp, "w:gz") as tar:
        for src, arc in files:
            tar.add(src, arcname=f"birdiv-{v}/{arc}")
    os.replace(tmp, path)
    print(f"release: {path} ({len(files)} files)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
