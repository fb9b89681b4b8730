"""Run the kit's KLayout DRC (both decks, density off) on one GDS and count
the violations per rule from the .lyrdb result files.
usage: drc.py GDS TOPCELL RUNDIR [--mp N] [--cells GALLERY.json]
With --cells (a gallery of cells standing apart, verify/gallery.py), every
violation is counted against the cell it lies in, and one block is printed
per cell (`DRC <cell>: N errors` and its rules), plus a block for any
violation that lies in no cell.
exit 0 clean, 1 violations, 2 tool or input missing."""
import argparse
import glob
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET

OUTSIDE = "(outside every cell)"
_POINT = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")


def kit_script():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                        "libs.tech", "klayout", "tech", "drc", "run_drc.py")


def count_lyrdb(path):
    """{rule: n} from one lyrdb."""
    counts = {}
    for rule, _, _ in items(path):
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def items(path):
    """(rule, cell the marker is reported in, [(x, y) um]) of every marker of
    one lyrdb. Items name their category as 'NAME' (quoted); nested
    categories come out dotted, which is what we want to print."""
    for item in ET.parse(path).getroot().iter("item"):
        rule = (item.findtext("category") or "?").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        pts = [(float(x), float(y)) for v in item.iter("value") for x, y in _POINT.findall(v.text or "")]
        yield rule, cell, pts


def per_cell(dbs, top, boxes, margin):
    """{cell: {rule: n}} for a gallery: a marker reported inside a library
    cell counts against that cell; one reported in the top cell counts
    against the cell whose extent (grown by `margin` um) holds its centre,
    else against OUTSIDE. Every cell of `boxes` gets an entry."""
    out = {c: {} for c in boxes}
    for db in dbs:
        for rule, cell, pts in items(db):
            if cell != top and cell in boxes:
                owner = cell
            else:
                owner = OUTSIDE
                if cell == top and pts:
                    x = sum(p[0] for p in pts) / len(pts)
                    y = sum(p[1] for p in pts) / len(pts)
                    for c, (l, b, r, t) in boxes.items():
                        if l - margin <= x <= r + margin and b - margin <= y <= t + margin:
                            owner = c
                            break
            counts = out.setdefault(owner, {})
            counts[rule] = counts.get(rule, 0) + 1
    return out


def report(name, counts):
    lines = [f"DRC {name}: {sum(counts.values())} errors"]
    return lines + [f"  {k}: {counts[k]}" for k in sorted(counts)]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds"); ap.add_argument("topcell"); ap.add_argument("rundir")
    ap.add_argument("--mp", type=int, default=None)
    ap.add_argument("--cells", help="the gallery's cell extents (verify/gallery.py OUT.json)")
    a = ap.parse_args()
    gallery = None
    if a.cells:
        try:
            gallery = json.load(open(a.cells))
            boxes, margin = gallery["cells"], gallery["gap_um"] / 2
        except (OSError, ValueError, KeyError, TypeError) as e:
            print(f"DRC {a.topcell}: {a.cells}: not a gallery description ({e})")
            return 2
    py = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"
    for p, what in ((a.gds, "GDS"), (kit_script(), "kit run_drc.py"), (py, "PYTHON_EXE")):
        if not os.path.isfile(p):
            print(f"DRC {a.topcell}: {what} not found: {p}"); return 2
    os.makedirs(a.rundir, exist_ok=True)
    # A stale report from an earlier run would be counted too: clear them.
    for f in glob.glob(os.path.join(a.rundir, "*.lyrdb")):
        os.remove(f)
    cmd = [py, kit_script(), "--path=" + os.path.abspath(a.gds), "--topcell=" + a.topcell,
           "--run_dir=" + os.path.abspath(a.rundir), "--no_density"]
    if a.mp:
        cmd.append(f"--mp={a.mp}")
    with open(os.path.join(a.rundir, "drc.out"), "w") as log:
        rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT)
    # The kit merges the results of its two decks (main, maximal) into one
    # <layout>_<top>_full.lyrdb; without it a deck wrote nothing (or the run
    # stopped early), and what is there would count only part of the rules.
    dbs = glob.glob(os.path.join(a.rundir, "*_full.lyrdb"))
    if len(dbs) != 1:
        print(f"DRC {a.topcell}: no merged *_full.lyrdb of both decks (run_drc exit {rc}), see {a.rundir}/drc.out")
        return 2
    total = {}
    for db in dbs:
        for k, v in count_lyrdb(db).items():
            total[k] = total.get(k, 0) + v
    n = sum(total.values())
    # run_drc exits 1 exactly when it found violations: any other pairing is
    # a run that failed in a way the counts do not show
    if (rc != 0) != (n > 0) or rc not in (0, 1):
        print(f"DRC {a.topcell}: run_drc exit {rc} with {n} violations counted, see {a.rundir}/drc.out")
        return 2
    print("\n".join(report(a.topcell, total)))
    if gallery is not None:
        for cell, counts in per_cell(dbs, a.topcell, boxes, margin).items():
            if cell != OUTSIDE or counts:
                print("\n".join(report(cell, counts)))
    return 1 if n else 0


if __name__ == "__main__":
    sys.exit(main())
