"""Cell LEFs load cleanly into OpenROAD over the kit tech LEF and our site
LEF, and their pins are exactly the GDS pin shapes."""
import os
import re
import subprocess

import pytest

from conftest import CELLS, REPO, VERIFY


@pytest.mark.lef
@pytest.mark.parametrize("cell", CELLS)
def test_lef_reads_clean(cell, openroad, cell_file, build_dir):
    env = dict(os.environ, BIRDIV_LEF=cell_file(cell, "lef"), BIRDIV_BUILD=build_dir)
    p = subprocess.run([openroad, "-exit", "-no_init", os.path.join(VERIFY, "lef_check.tcl")],
                       env=env, capture_output=True, text=True)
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
    """A deliberate fault in a copy of inv_x1's LEF: the first rectangle of
    pin A moved 0.48 um to the right; lef_vs_gds.py must report a
    difference against the cell's route."""
    text = open(cell_file("inv_x1", "lef")).read()
    m = re.search(r"(PIN A\b.*?RECT )([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", text, re.S)
    assert m, "inv_x1.lef has no PIN A rectangle"
    x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
    moved = f"{m.group(1)}{x0 + 0.48:.3f} {y0:.3f} {x1 + 0.48:.3f} {y1:.3f}"
    bad = tmp_path / "inv_x1.lef"
    bad.write_text(text[:m.start()] + moved + text[m.end():])
    p = verify("lef_vs_gds.py", bad, cell_file("inv_x1", "route"))
    assert p.returncode == 1 and "0 differences" not in p.out, p.out


@pytest.mark.lef
@pytest.mark.damage
def test_lef_pin_wiring_left_in_obs_is_caught(verify, cell_file, tmp_path):
    """tspc_tgl_x1's CLK PORT cut back to its pin shape, its joined Metal2
    wiring moved to OBS (the LEF as src/lef wrote it before the block of
    block/: TritonRoute found no access point on such a pin)."""
    text = open(cell_file("tspc_tgl_x1", "lef")).read()
    m = re.search(r"(  PIN CLK\n.*?LAYER Metal2 ;\n\s+RECT [^\n]+\n)((?:\s+RECT [^\n]+\n)+)(\s+END\n)", text, re.S)
    assert m, "tspc_tgl_x1.lef: CLK has no joined Metal2 wiring in its PORT"
    wiring = [ln.strip() for ln in m.group(2).splitlines()]
    cut = text[:m.start()] + m.group(1) + m.group(3) + text[m.end():]
    head, obs = cut.split("\n  OBS\n", 1)
    assert "\n    LAYER Metal2 ;\n" in "\n" + obs, "tspc_tgl_x1.lef: no Metal2 OBS"
    obs = obs.replace("    LAYER Metal2 ;\n", "    LAYER Metal2 ;\n" + "".join(f"      {w}\n" for w in wiring), 1)
    cut = head + "\n  OBS\n" + obs
    bad = tmp_path / "tspc_tgl_x1.lef"
    bad.write_text(cut)
    p = verify("lef_vs_gds.py", bad, cell_file("tspc_tgl_x1", "route"))
    assert p.returncode == 1 and "OBS RECT on the pin shape" in p.out, p.out


# The LEF class a placer and OpenROAD's physical-cell commands go by: taps
# are well taps, fillers and the decap spacers (as the kit's sg13g2_fill_*
# and sg13g2_decap_*), the tie cells tie cells; every other cell plain CORE.
LEF_CLASS = {"tap": "CORE WELLTAP", "fill1": "CORE SPACER", "fill2": "CORE SPACER", "fill4": "CORE SPACER",
             "decap": "CORE SPACER", "tiehi": "CORE TIEHIGH", "tielo": "CORE TIELOW"}


@pytest.mark.lef
@pytest.mark.parametrize("cell", CELLS)
def test_lef_class(cell, cell_file):
    """The MACRO's CLASS, in the built LEF and in the committed lef/ copy."""
    for path in (cell_file(cell, "lef"), os.path.join(REPO, "lef", cell + ".lef")):
        m = re.search(r"^MACRO \S+\n\s+CLASS ([^;]+?) ;", open(path).read(), re.M)
        assert m and m.group(1) == LEF_CLASS.get(cell, "CORE"), (path, m and m.group(1))
