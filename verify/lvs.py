"""Run the kit's KLayout LVS (no loosening switches) of one GDS against our
SPICE netlist and decide match from the deck's own verdict.
usage: lvs.py GDS NETLIST TOPCELL RUNDIR [--no_simplify]
exit 0 match, 1 mismatch, 2 tool or input missing / no verdict.

run_lvs.py exits 0 on a mismatch too, so the exit code cannot be used. The
deck logs 'Congratulations! Netlists match.' or "ERROR : Netlists don't
match" into RUNDIR/<gds base>.log; we read that log."""
import argparse
import glob
import os
import shutil
import subprocess
import sys

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


def kit_script():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                        "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds"); ap.add_argument("netlist")
    ap.add_argument("topcell"); ap.add_argument("rundir")
    # Not used by the tests: the array now has top-level rail labels and is
    # compared with the default simplify (tests/test_array.py). Kept for
    # hand runs on unlabelled layouts (KIT-NOTES).
    ap.add_argument("--no_simplify", action="store_true")
    a = ap.parse_args()
    py = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"
    for p, what in ((a.gds, "GDS"), (a.netlist, "netlist"),
                    (kit_script(), "kit run_lvs.py"), (py, "PYTHON_EXE")):
        if not os.path.isfile(p):
            print(f"LVS {a.topcell}: {what} not found: {p}"); return 2
    os.makedirs(a.rundir, exist_ok=True)
    # The deck names its log after the GDS up to the first dot; clear old ones.
    base = os.path.basename(a.gds).split(".")[0]
    for f in glob.glob(os.path.join(a.rundir, base + ".*")):
        os.remove(f)
    # The deck reads any SPICE; a .cdl copy keeps the run dir self-contained.
    cdl = os.path.join(os.path.abspath(a.rundir), a.topcell + "_schematic.cdl")
    shutil.copyfile(a.netlist, cdl)
    cmd = [py, kit_script(), "--layout=" + os.path.abspath(a.gds), "--netlist=" + cdl,
           "--topcell=" + a.topcell, "--run_dir=" + os.path.abspath(a.rundir)]
    if a.no_simplify:
        cmd.append("--no_simplify")
    with open(os.path.join(a.rundir, "lvs.out"), "w") as out:
        rc = subprocess.call(cmd, stdout=out, stderr=subprocess.STDOUT)
    log = os.path.join(a.rundir, base + ".log")
    text = open(log, errors="replace").read() if os.path.isfile(log) else ""
    if MATCH in text and rc == 0:
        print(f"LVS {a.topcell}: match"); return 0
    if MISMATCH in text:
        print(f"LVS {a.topcell}: mismatch (see {a.rundir}/{base}.lvsdb)"); return 1
    print(f"LVS {a.topcell}: no verdict (run_lvs exit {rc}), see {a.rundir}/lvs.out")
    return 2


if __name__ == "__main__":
    sys.exit(main())
