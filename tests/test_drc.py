"""Every library cell is DRC clean under the kit's full deck (both decks).

The kit's run_drc.py runs once per build, in `make library`
(verify/cells_report.py, through verify/drc.py), on a gallery of every cell
this build drew, each 40 um from the next (verify/gallery.py: further than
any rule reaches, so each cell is checked as it would be alone), and each
violation is counted against the cell it lies in. Each cell's block of that
output is kept with the SHA-256 of its GDS in build/signoff/<cell>.json.
Here each cell's kept block must be of the GDS there now and report 0 errors.
That a damaged layout fails the same deck is shown in tests/test_damage.py
and tests/test_array.py."""
import os
import re

import pytest

import cellinfo
import drc
from conftest import CELLS, CELLS_DIR


@pytest.mark.drc
@pytest.mark.parametrize("cell", CELLS)
def test_cell_drc_clean(cell, build_dir):
    try:
        rec = cellinfo.signoff_record(build_dir, cell, os.path.join(CELLS_DIR, cell + ".net"))
    except ValueError as e:
        pytest.fail(str(e))
    out = rec["drc"]["out"]
    assert rec["drc"]["rc"] == 0 and f"DRC {cell}: 0 errors" in out, out


def test_signoff_of_other_inputs_or_none_is_refused(build_dir, tmp_path):
    """A kept sign-off counts only for the GDS and netlist it read: one byte
    more in the GDS, or no record at all, and the cell is not signed off."""
    cell = CELLS[0]
    net = os.path.join(CELLS_DIR, cell + ".net")
    (tmp_path / "signoff").mkdir()
    gds = open(os.path.join(build_dir, cell + ".gds"), "rb").read()
    (tmp_path / f"{cell}.gds").write_bytes(gds)
    with pytest.raises(ValueError, match="no sign-off"):
        cellinfo.signoff_record(str(tmp_path), cell, net)
    kept = open(os.path.join(build_dir, "signoff", cell + ".json")).read()
    (tmp_path / "signoff" / f"{cell}.json").write_text(kept)
    assert cellinfo.signoff_record(str(tmp_path), cell, net)["drc"]["rc"] == 0
    (tmp_path / f"{cell}.gds").write_bytes(gds + b"\0")
    with pytest.raises(ValueError, match="other inputs"):
        cellinfo.signoff_record(str(tmp_path), cell, net)


@pytest.mark.drc
@pytest.mark.damage
def test_gallery_counts_a_violation_against_its_cell_alone(verify, damage, cell_file, build_dir, tmp_path, run_dir):
    """The gallery DRC that signs every cell off: with one cell of the gallery
    damaged (a Metal1 space cut below M1.b in inv_x1), that cell alone has
    errors and every other cell has none; a garbled gallery description
    stops the run (exit 2)."""
    cells = ["tap", "inv_x1", "div23_x1"]
    build = tmp_path / "build"
    build.mkdir()
    for c in cells:
        if c != "inv_x1":
            os.symlink(cell_file(c, "gds"), build / f"{c}.gds")
    p = damage(cell_file("inv_x1", "gds"), build / "inv_x1.gds",
               "--route", cell_file("inv_x1", "route"), "--m1-space-cut")
    assert p.returncode == 0, p.out
    gds = tmp_path / "g.gds"
    p = verify("gallery.py", gds, *cells, "--build", build)
    assert p.returncode == 0, p.out
    p = verify("drc.py", gds, "birdiv_gallery", run_dir, "--cells", tmp_path / "g.json")
    assert p.returncode == 1, p.out
    assert re.search(r"^DRC inv_x1: [1-9]\d* errors\n  M1\.b: [1-9]", p.out, re.M), p.out
    for c in ("tap", "div23_x1"):
        assert f"DRC {c}: 0 errors" in p.out, p.out
    assert drc.OUTSIDE not in p.out, p.out
    (tmp_path / "g.json").write_text('{"cells": ')
    p = verify("drc.py", gds, "birdiv_gallery", run_dir, "--cells", tmp_path / "g.json")
    assert p.returncode == 2 and "not a gallery description" in p.out, p.out


LYRDB = """<?xml version='1.0' encoding='utf-8'?>
<report-database><items>
<item><category>'M1.b'</category><cell>inv_x1</cell><values><value>edge-pair: (0.5,1.5;0.5,1.4)|(0.6,1.6;0.6,1.7)</value></values></item>
<item><category>'NW.b1'</category><cell>birdiv_gallery</cell><values><value>polygon: (41,1;42,1;42,2;41,2)</value></values></item>
<item><category>'NW.b1'</category><cell>birdiv_gallery</cell><values><value>box: (500,1;501,2)</value></values></item>
</items></report-database>
"""


def test_gallery_attribution_by_cell_then_by_place(tmp_path):
    """A marker reported inside a cell counts against it; one reported in the
    gallery's top cell counts against the cell whose extent (grown by half
    the gap) holds it, and one far from every cell against no cell, so it is
    printed on its own."""
    db = tmp_path / "x.lyrdb"
    db.write_text(LYRDB)
    boxes = {"inv_x1": [0, 0, 1.44, 5.04], "div23_x1": [41.44, 0, 51.0, 5.04]}
    got = drc.per_cell([str(db)], "birdiv_gallery", boxes, 20.0)
    assert got == {"inv_x1": {"M1.b": 1}, "div23_x1": {"NW.b1": 1}, drc.OUTSIDE: {"NW.b1": 1}}, got


# A stand-in for the kit's run_drc.py: writes what the case says into
# --run_dir and exits with the case's code (the real deck is run above).
FAKE_RUN_DRC = '''import sys, os
run = [a.split("=", 1)[1] for a in sys.argv if a.startswith("--run_dir=")][0]
items = int(os.environ["FAKE_ITEMS"])
item = "<item><category>'M1.b'</category><cell>top</cell><values><value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value></values></item>"
db = "<report-database><items>" + item * items + "</items></report-database>"
for name in os.environ["FAKE_FILES"].split():
    open(os.path.join(run, name), "w").write(db)
sys.exit(int(os.environ["FAKE_RC"]))
'''


@pytest.mark.parametrize("files,items,rc,want", [
    ("x_top_full.lyrdb", 0, 0, 0),                  # both decks merged, clean
    ("x_top_full.lyrdb", 2, 1, 1),                  # violations, and the kit says so
    ("", 0, 1, 2),                                  # nothing written
    ("x_top_main.lyrdb", 0, 0, 2),                  # one deck's results only
    ("x_top_full.lyrdb", 0, 1, 2),                  # the kit failed, no violation counted
    ("x_top_full.lyrdb", 2, 0, 2),                  # violations the kit did not report
    ("x_top_full.lyrdb", 0, 3, 2),                  # an exit code run_drc never gives
])
def test_drc_result_must_come_from_a_whole_run(tmp_path, files, items, rc, want):
    """verify/drc.py counts only a run where both decks' merged results exist
    and the kit's exit code agrees with the count; anything else is exit 2,
    never a clean 0."""
    import subprocess
    import sys
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    kit.mkdir(parents=True)
    (kit / "run_drc.py").write_text(FAKE_RUN_DRC)
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"\0")
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"), PYTHON_EXE=sys.executable,
               FAKE_FILES=files, FAKE_ITEMS=str(items), FAKE_RC=str(rc))
    p = subprocess.run([sys.executable, drc.__file__, str(gds), "top", str(tmp_path / "run")],
                       capture_output=True, text=True, env=env)
    assert p.returncode == want, p.stdout + p.stderr
