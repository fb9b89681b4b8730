"""Cell LEFs load cleanly into OpenROAD over the kit tech LEF and our site
LEF, and their pins are exactly the GDS pin shapes."""
import os
import re
import subprocess

import pytest

from conftest import CELLS, VERIFY


@pytest.mark.lef
@pytest.mark.parametrize("cell", CELLS)
def test_lef_reads_clean(cell, openroad, cell_file, build_dir):
    env = dict(os.environ, BIRDIV_LEF=cell_file(cell, "lef"), BIRDIV_BUILD=build_dir)
    p = subprocess.run([openroad, "-exit", "-no_init", os.path.join(VERIFY, "lef_check.tcl")],
                       env=env, capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    # read_lef only warns on unknown layers/sites: any warning is a failure.
    assert not re.search(r"\[(WARNING|ERROR)", out), out
    assert p.returncode == 0 and f"lef_check {cell}: " in out and " 0 problems" in out, out


@pytest.mark.lef
@pytest.mark.parametrize("cell", CELLS)
def test_lef_pins_equal_gds_pins(cell, verify, cell_file):
    p = verify("lef_vs_gds.py", cell_file(cell, "lef"), cell_file(cell, "route"))
    assert p.returncode == 0 and "0 differences" in p.out, p.out


@pytest.mark.lef
@pytest.mark.damage
def test_lef_pin_moved_off_its_shape_is_caught(verify, cell_file, tmp_path):
    text = open(cell_file("inv_x1", "lef")).read()
    m = re.search(r"(PIN A\b.*?RECT )([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", text, re.S)
    assert m, "inv_x1.lef has no PIN A rectangle"
    x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
    moved = f"{m.group(1)}{x0 + 0.48:.3f} {y0:.3f} {x1 + 0.48:.3f} {y1:.3f}"
    bad = tmp_path / "inv_x1.lef"
    bad.write_text(text[:m.start()] + moved + text[m.end():])
    p = verify("lef_vs_gds.py", bad, cell_file("inv_x1", "route"))
    assert p.returncode == 1 and "0 differences" not in p.out, p.out
