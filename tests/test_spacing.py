"""birdiv spacing measures storage-copy separation in the GDS. Every TMR cell
of the library is at or above tmr_separation; a copy of the cell generated
with the copies squeezed together (a template whose separation is 1.0 um)
is measured against the real rule and must fail."""
import os
import subprocess

import pytest

from conftest import CELLS, REPO

TMR = [c for c in CELLS if any(ln.startswith("* birdiv: copy") for ln in open(os.path.join(REPO, "cells", c + ".net")))]


def birdiv_bin(build_dir):
    return os.environ.get("BIRDIV_BIN", os.path.join(build_dir, "tool", "birdiv"))


@pytest.mark.parametrize("cell", TMR)
def test_tmr_cells_meet_separation(cell, build_dir):
    p = subprocess.run([birdiv_bin(build_dir), "spacing", cell, "--build", build_dir], capture_output=True, text=True)
    assert p.returncode == 0 and ": ok" in p.stdout and "between copies" in p.stdout, p.stdout + p.stderr


def test_copies_below_rule_are_caught(build_dir, tmp_path):
    assert TMR, "no TMR cell in the library"
    cell = "tmr_tspc_tgl_x1" if "tmr_tspc_tgl_x1" in TMR else TMR[0]
    squeezed = tmp_path / "squeezed.tech"
    text = open(os.path.join(REPO, "tech", "tall12.tech")).read()
    assert "tpl tmr_separation 2.0" in text
    squeezed.write_text(text.replace("tpl tmr_separation 2.0", "tpl tmr_separation 1.0"))
    exe, net = birdiv_bin(build_dir), os.path.join(REPO, "cells", cell + ".net")
    routed = False
    for blocks in ("compact", "gather"):
        subprocess.run([exe, "place", net, "--template", squeezed, "-o", tmp_path, "--blocks", blocks], check=True,
                       capture_output=True)
        if subprocess.run([exe, "route", tmp_path / (cell + ".place")], capture_output=True).returncode == 0:
            routed = True
            break
    assert routed, "the squeezed copy did not route"
    p = subprocess.run([exe, "spacing", cell, "--build", tmp_path], capture_output=True, text=True)
    assert p.returncode == 1 and "BELOW RULE" in p.stdout and "rule tmr_separation 2.000 um" in p.stdout, p.stdout + p.stderr


def test_a_copy_with_nothing_to_measure_is_not_a_pass(build_dir, tmp_path):
    """tests/cases/copy_on_supply.net: copy B's one device has both
    diffusions on VSS, so no storage diffusion of B exists; spacing exits 2
    naming the copy (it used to find no pair closer than 50 um and pass)."""
    exe, net = birdiv_bin(build_dir), os.path.join(REPO, "tests", "cases", "copy_on_supply.net")
    subprocess.run([exe, "place", net, "--template", "tall12", "-o", tmp_path], check=True, capture_output=True)
    subprocess.run([exe, "route", tmp_path / "copy_on_supply.place"], check=True, capture_output=True)
    p = subprocess.run([exe, "spacing", "copy_on_supply", "--build", tmp_path, "--netlist", net],
                       capture_output=True, text=True)
    assert p.returncode == 2 and "copy B has no storage diffusion" in p.stdout, p.stdout + p.stderr
