"""Every library cell's layout matches its hand-written netlist cells/<cell>.net.

The kit's LVS runs once per build, in `make library` (verify/cells_report.py
through verify/lvs.py and verify/rails_check.py); its output is kept with the
SHA-256 of the GDS and netlist it read in build/signoff/<cell>.json, and each
cell's kept run must be of the files there now and match. The damaged copies
that must fail LVS (tests/test_damage.py, the bridge below) run here.

Cells with devices go through the kit's KLayout LVS (verify/lvs.py).

Device-less cells (tap, fill*: no M/X line in their .net) do not: the kit deck
purges circuits without devices, so both netlists come out empty and its
'match' would hold whatever the layout is, even with VDD shorted to VSS. For
them verify/rails_check.py extracts the conductors with klayout.db and checks
that every label is a pin of the .net, each pin is its own net (VDD and VSS not
connected) and every Metal1/Metal2 shape is on a labelled net. They are also
kit-LVS-checked in context inside the abutment array (tests/test_array.py),
where a rail short would join VDD_R0/VDD_R12/VSS and break that match.
test_rails_check_catches_bridge proves the rails check can fail."""
import os
import re
import subprocess
import sys

import pytest

from conftest import CELLS, CELLS_DIR, VERIFY

sys.path.insert(0, VERIFY)
import cellinfo  # noqa: E402
import tech  # noqa: E402  (plain Python, no klayout)


def has_devices(cell):
    """True if cells/<cell>.net has a device (M…) or subcircuit call (X…) line."""
    for ln in open(os.path.join(CELLS_DIR, cell + ".net")):
        if re.match(r"\s*[MmXx]\S*\s", ln):
            return True
    return False


DEVICE_CELLS = [c for c in CELLS if has_devices(c)]
PLAIN_CELLS = [c for c in CELLS if not has_devices(c)]


def _signoff(cell, build_dir):
    """The sign-off `make library` ran on this build's GDS (build/signoff/)."""
    try:
        return cellinfo.signoff_record(build_dir, cell, os.path.join(CELLS_DIR, cell + ".net"))
    except ValueError as e:
        pytest.fail(str(e))


@pytest.mark.lvs
@pytest.mark.parametrize("cell", DEVICE_CELLS)
def test_cell_lvs_match(cell, build_dir):
    run = _signoff(cell, build_dir)["lvs"]
    assert run["rc"] == 0 and f"LVS {cell}: match" in run["out"], run["out"]


@pytest.mark.lvs
@pytest.mark.parametrize("cell", PLAIN_CELLS)
def test_cell_rails_check(cell, build_dir):
    run = _signoff(cell, build_dir)["rails"]
    assert run["rc"] == 0 and f"rails {cell}: pass, 0 problems" in run["out"], run["out"]


# Run by the kit Python: copy IN to OUT with one Metal1 rectangle from the
# bottom (VSS) rail to the top (VDD) rail of the outline.
# argv: IN OUT CELL METAL1_LAYER DT PRBOUNDARY_LAYER DT
BRIDGE = r"""
import sys
import klayout.db as kdb
src, dst, cell = sys.argv[1:4]
ly = kdb.Layout(); ly.read(src)
c = ly.cell(cell)
box = c.dbbox_per_layer(ly.layer(int(sys.argv[6]), int(sys.argv[7])))
x = box.center().x
c.shapes(ly.layer(int(sys.argv[4]), int(sys.argv[5]))).insert(
    kdb.DBox(x - 0.08, box.bottom, x + 0.08, box.top))
ly.write(dst)
"""


@pytest.mark.lvs
@pytest.mark.damage
def test_rails_check_catches_bridge(verify, python_exe, cell_file, tmp_path):
    assert PLAIN_CELLS, "no device-less cell in the library: the rails check has nothing to bite on"
    cell = "tap" if "tap" in PLAIN_CELLS else PLAIN_CELLS[0]
    bad = tmp_path / f"{cell}_bridge.gds"
    t = tech.load()
    p = subprocess.run([python_exe, "-c", BRIDGE, cell_file(cell, "gds"), str(bad), cell,
                        *map(str, t.layer("Metal1") + t.layer("prBoundary"))],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p = verify("rails_check.py", bad, cell)
    assert p.returncode == 1 and f"rails {cell}: FAIL" in p.out, p.out
    assert "are one net (short)" in p.out, p.out
