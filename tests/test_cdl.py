"""The CDL view cdl/birdiv.cdl: it is what cdl/make_cdl.py writes from
cells/*.net now, it holds every cell, and the kit's KLayout LVS matches
layouts against it (and does not match a CDL with one width changed)."""
import os
import re
import subprocess
import sys

import pytest

from conftest import REPO

CDL = os.path.join(REPO, "cdl", "birdiv.cdl")
SCRIPT = os.path.join(REPO, "cdl", "make_cdl.py")
sys.path.insert(0, os.path.join(REPO, "cdl"))
import make_cdl  # noqa: E402

# a multi-finger inverter, a tie cell, the decap and the two largest cells
LVS_CELLS = ["inv_x4", "tiehi", "decap", "div23_x1", "tmr_tspc_tgl_x1"]


def test_cdl_is_regenerated():
    p = subprocess.run([sys.executable, SCRIPT, "--check"], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr + " (run make cdl)"


def test_cdl_has_every_cell():
    text = open(CDL).read()
    got = re.findall(r"^\.SUBCKT (\S+)", text, re.M)
    want = make_cdl.cell_names(os.path.join(REPO, "cells"))
    assert got == want
    assert text.count("*.PININFO") == len(want)
    # every device line in the kit form
    for ln in text.splitlines():
        if ln.startswith("M"):
            assert re.match(r"^M\S+ \S+ \S+ \S+ \S+ sg13_lv_[np]mos m=1 w=[0-9.]+u l=[0-9.]+u ng=1$", ln), ln


def test_check_catches_stale(tmp_path):
    """A deliberate fault in a copy of cdl/birdiv.cdl: the first 0.74 um
    width written as 0.75 um; --check must call the copy stale."""
    stale = tmp_path / "birdiv.cdl"
    stale.write_text(open(CDL).read().replace("w=0.74u", "w=0.75u", 1))
    p = subprocess.run([sys.executable, SCRIPT, "--check", "-o", str(stale)], capture_output=True, text=True)
    assert p.returncode == 1


@pytest.mark.lvs
@pytest.mark.parametrize("cell", LVS_CELLS)
def test_cdl_lvs_match(cell, verify, cell_file, run_dir):
    p = verify("lvs.py", cell_file(cell, "gds"), CDL, cell, run_dir)
    assert p.returncode == 0 and f"LVS {cell}: match" in p.out, p.out


@pytest.mark.lvs
@pytest.mark.damage
def test_cdl_lvs_wrong_width_fails(verify, cell_file, run_dir, tmp_path):
    text = open(CDL).read()
    m = re.search(r"^(MN0 Y A VSS VSS sg13_lv_nmos m=1 w=)2\.96u", text, re.M)
    assert m, "inv_x4 MN0 line not found"
    bad = tmp_path / "bad.cdl"
    bad.write_text(text[:m.start()] + m.group(1) + "2.22u" + text[m.end():])
    p = verify("lvs.py", cell_file("inv_x4", "gds"), bad, "inv_x4", run_dir)
    assert p.returncode == 1 and "LVS inv_x4: mismatch" in p.out, p.out
