"""The library routes in a real block: `make` places and routes block/demo89.v
(every row cell of the library) with OpenROAD from the library's own LEFs and
merges the cell layouts into build/block/demo89.gds (block/run.py
--no-checks). Here: the kit's DRC finds zero errors on it, the kit's LVS
(default options) matches it against a schematic built from the routed
netlist and the hand-written cell netlists, and that LVS fails when two pins
of one instance are swapped in the schematic. Its prescaler divides by 8 or
9 as MC says, in Icarus on the Verilog models.
"""
import os
import re
import shutil
import subprocess

import pytest

from conftest import CELLS, REPO

TOP = "demo89"


@pytest.fixture(scope="module")
def block(build_dir):
    d = os.path.join(build_dir, "block")
    files = {ext: os.path.join(d, f"{TOP}.{ext}") for ext in ("gds", "cdl", "v")}
    for p in files.values():
        if not os.path.isfile(p):
            pytest.fail(f"{p} not built (make builds the block: block/run.py --no-checks)")
    return files


def test_block_uses_every_row_cell(block):
    """Every library cell is an instance of the routed block (taps and
    fillers come from OpenROAD's endcap and filler placement)."""
    masters = set(re.findall(r"^\s*(\w+)\s+\S+\s*\(", open(block["v"]).read(), re.M)) - {"module"}
    missing = sorted(set(CELLS) - masters)
    assert not missing, f"cells not in the routed block: {missing}"


def test_block_routes_clean(build_dir):
    """TritonRoute ended with no violations of its own."""
    log = os.path.join(build_dir, "block", "pnr.log")
    m = re.search(r"detailed-route violations (\d+)", open(log).read())
    assert m and m.group(1) == "0", f"{log}: no clean detailed route"


@pytest.mark.drc
def test_block_drc_clean(block, verify, run_dir):
    p = verify("drc.py", block["gds"], TOP, run_dir, "--mp", "2")
    assert p.returncode == 0 and f"DRC {TOP}: 0 errors" in p.out, p.out


@pytest.mark.lvs
def test_block_lvs_matches(block, verify, run_dir):
    p = verify("lvs.py", block["gds"], block["cdl"], TOP, run_dir)
    assert p.returncode == 0 and f"LVS {TOP}: match" in p.out, p.out


@pytest.mark.lvs
@pytest.mark.damage
def test_block_lvs_catches_swapped_pins(block, verify, run_dir, tmp_path):
    """The same schematic with one inverter's input and output swapped."""
    text = open(block["cdl"]).read()
    m = re.search(r"^(X\S*uvb\S*) (\S+) (\S+) (\S+ \S+ inv_x1)$", text, re.M)
    assert m, "no inv_x1 instance uvb in the block schematic"
    bad = tmp_path / f"{TOP}.cdl"
    bad.write_text(text[:m.start()] + f"{m.group(1)} {m.group(3)} {m.group(2)} {m.group(4)}" + text[m.end():])
    p = verify("lvs.py", block["gds"], bad, TOP, run_dir)
    assert p.returncode == 1 and f"LVS {TOP}: mismatch" in p.out, p.out


@pytest.mark.parametrize("mc,n", [(0, 8), (1, 9)])
def test_prescaler_divides_by_8_or_9(mc, n, tmp_path):
    """block/prescaler89.v on verilog/birdiv.v (-DBIRDIV_INIT), IN at 1 GHz
    (tests/cases/prescaler89_tb.v): every OUT period spans n IN cycles."""
    if not shutil.which("iverilog"):
        pytest.fail("iverilog not on PATH")
    exe = tmp_path / "tb"
    files = [os.path.join(REPO, *f) for f in (("verilog", "birdiv.v"), ("block", "prescaler89.v"),
                                              ("tests", "cases", "prescaler89_tb.v"))]
    c = subprocess.run(["iverilog", "-g2012", "-DBIRDIV_INIT", "-P", f"prescaler89_tb.MC={mc}", "-o", str(exe),
                        *files], capture_output=True, text=True)
    assert c.returncode == 0, c.stdout + c.stderr
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True).stdout
    periods = [int(v) for v in re.findall(r"^period (\d+)$", out, re.M)]
    assert len(periods) >= 30 and set(periods) == {n}, f"MC={mc}: OUT periods in IN cycles {sorted(set(periods))}"
