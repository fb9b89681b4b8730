"""Run the kit's KLayout DRC (both decks, density off) on one GDS and count
the violations per rule from the .lyrdb result files.
usage: drc.py GDS TOPCELL RUNDIR [--mp N]
exit 0 clean, 1 violations, 2 tool or input missing."""
import argparse
import glob
import os
import subprocess
import sys
import xml.etree.ElementTree as ET


def kit_script():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                        "libs.tech", "klayout", "tech", "drc", "run_drc.py")


def count_lyrdb(path):
    """{rule: n} from one lyrdb. Items name their category as 'NAME' (quoted);
    nested categories come out dotted, which is what we want to print."""
    counts = {}
    for item in ET.parse(path).getroot().iter("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds"); ap.add_argument("topcell"); ap.add_argument("rundir")
    ap.add_argument("--mp", type=int, default=None)
    a = ap.parse_args()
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
    dbs = glob.glob(os.path.join(a.rundir, "*.lyrdb"))
    if not dbs:
        print(f"DRC {a.topcell}: no .lyrdb written (run_drc exit {rc}), see {a.rundir}/drc.out")
        return 2
    total = {}
    for db in dbs:
        for k, v in count_lyrdb(db).items():
            total[k] = total.get(k, 0) + v
    n = sum(total.values())
    print(f"DRC {a.topcell}: {n} errors")
    for k in sorted(total):
        print(f"  {k}: {total[k]}")
    return 1 if n else 0


if __name__ == "__main__":
    sys.exit(main())
