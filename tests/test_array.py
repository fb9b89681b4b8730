"""All library cells abutted in three rows (plain, mirrored, plain) stay DRC
clean, and the array is LVS-equal to its schematic.

LVS of the array: abutment_array.py strips every cell-level text (--labels none), so no
duplicated A/Y/VDD/VSS label joins nets by name, and puts one top-level
Metal1 label per distinct rail net (VDD_R0, VSS, VDD_R12); the schematic's
`.subckt birdiv_array` has exactly those nets as ports. The kit deck then runs
with its default simplify (multi-finger devices are combined, as in the
cells' own netlists) and its strict port mode is satisfied by real labels.
Every signal pin is an internal net that goes nowhere, so a fault that only
cuts a pin off (e.g. an input's gate contact) is invisible here; the cell LVS
catches those. The array LVS does see faults in devices and rails."""
import re
import subprocess
import sys

import pytest

from conftest import CELLS, VERIFY

sys.path.insert(0, VERIFY)
import tech  # noqa: E402  (plain Python, no klayout)

ARRAY_CELLS = [c for c in CELLS if c != "tap"]  # abutment_array.py adds taps itself

# Applied to the array GDS by the kit Python: flatten the first inv_x1
# instance and delete every contact of its NMOS source (VSS contacts above
# the rail), so that device's source floats. argv: IN OUT ROUTE RAIL_NM LAYER DT
CUT_SOURCE = r"""
import sys
import klayout.db as kdb
src, dst, route, rail = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])
cont = int(sys.argv[5]), int(sys.argv[6])
boxes = []
for ln in open(route):
    w = ln.split()
    if w[:3] == ["rect", "Cont", "VSS"] and int(w[4]) >= rail:
        boxes.append(kdb.DBox(*(int(v) / 1000 for v in w[3:7])))
assert boxes, "no NMOS source contact in " + route
ly = kdb.Layout(); ly.read(src)
top = ly.cell("birdiv_array")
inst = next(i for i in top.each_inst() if i.cell.name == "inv_x1")
t = inst.dcplx_trans
inst.flatten()
li = ly.layer(*cont)
for b in boxes:
    hit = [s for s in top.shapes(li).each() if s.dbox == b.transformed(t)]
    assert len(hit) == 1, (b, len(hit))
    top.shapes(li).erase(hit[0])
ly.write(dst)
print("removed", len(boxes))
"""


@pytest.fixture(scope="module")
def array_files(verify, tmp_path_factory):
    if not ARRAY_CELLS:
        pytest.fail("no library cells")
    d = tmp_path_factory.mktemp("array")
    gds, cdl = d / "birdiv_array.gds", d / "birdiv_array.cdl"
    p = verify("abutment_array.py", gds, *ARRAY_CELLS, "--labels", "none", "--spice", cdl)
    assert p.returncode == 0, p.out
    return gds, cdl


@pytest.mark.drc
@pytest.mark.array
def test_array_drc_clean(array_files, verify, run_dir):
    p = verify("drc.py", array_files[0], "birdiv_array", run_dir)
    assert p.returncode == 0 and "DRC birdiv_array: 0 errors" in p.out, p.out


@pytest.mark.array
def test_array_schematic_ports_are_rails(array_files):
    text = open(array_files[1]).read()
    m = re.search(r"^\.subckt birdiv_array(.*)$", text, re.M)
    assert m and sorted(m.group(1).split()) == ["VDD_R0", "VDD_R12", "VSS"], text[-500:]


@pytest.mark.lvs
@pytest.mark.array
def test_array_lvs_match(array_files, verify, run_dir):
    p = verify("lvs.py", array_files[0], array_files[1], "birdiv_array", run_dir)
    assert p.returncode == 0 and "LVS birdiv_array: match" in p.out, p.out


def cross_row_swap(cdl_text):
    """Swap the cell names of row 0's inv_x1 and row 1's inv_x4 (same pin
    list, different rails and widths). A swap inside one row would be an
    isomorphic netlist, since signal nets go nowhere."""
    lines = cdl_text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("X0_") and ln.endswith(" inv_x1"))
    j = next(k for k, ln in enumerate(lines) if ln.startswith("X1_") and ln.endswith(" inv_x4"))
    lines[i] = lines[i][: -len("inv_x1")] + "inv_x4"
    lines[j] = lines[j][: -len("inv_x4")] + "inv_x1"
    return "\n".join(lines) + "\n"


@pytest.mark.lvs
@pytest.mark.array
@pytest.mark.damage
def test_array_lvs_catches_swapped_cells(array_files, verify, run_dir, tmp_path):
    if not {"inv_x1", "inv_x4"} <= set(ARRAY_CELLS):
        pytest.fail("needs inv_x1 and inv_x4 in the library")
    bad = tmp_path / "birdiv_array.cdl"
    bad.write_text(cross_row_swap(open(array_files[1]).read()))
    p = verify("lvs.py", array_files[0], bad, "birdiv_array", run_dir)
    assert p.returncode == 1 and "LVS birdiv_array: mismatch" in p.out, p.out


@pytest.mark.lvs
@pytest.mark.array
@pytest.mark.damage
def test_array_lvs_catches_missing_contacts(array_files, verify, python_exe, cell_file,
                                            run_dir, tmp_path):
    t = tech.load()
    rail = t.nm(t.tpl["rail_width"])
    bad = tmp_path / "birdiv_array_cut.gds"
    p = subprocess.run([python_exe, "-c", CUT_SOURCE, str(array_files[0]), str(bad),
                        cell_file("inv_x1", "route"), str(rail),
                        *map(str, t.layer("Cont"))],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p = verify("lvs.py", bad, array_files[1], "birdiv_array", run_dir)
    assert p.returncode == 1 and "LVS birdiv_array: mismatch" in p.out, p.out


def test_array_without_the_tap_cell_is_an_error(verify, tmp_path, cell_file):
    """A build without tap.gds gives no array (a row without its substrate
    and well ties would pass DRC and LVS as something else), and says why."""
    import shutil
    build = tmp_path / "build"
    build.mkdir()
    shutil.copy(cell_file("inv_x1", "gds"), build)
    p = verify("abutment_array.py", tmp_path / "a.gds", "inv_x1", "--build", build)
    assert p.returncode != 0 and "tap.gds not found" in p.out, p.out
    assert not (tmp_path / "a.gds").exists()
