"""Schematic-level functional simulation of every cell with logic, in ngspice
at the typ corner (mos_tt, 1.2 V, 25 C: tech/sg13g2.corners). The benches live in sim/bench.py;
each test runs one cell's bench and asserts its verdict. Negative tests at
the end prove that the judges fail on a broken cell.

Run alone: `python -m pytest -n 8 tests/test_function.py`
(about a minute; `python3 sim/bench.py` prints the same figures)."""
import os
import re
import shutil
import sys

import pytest

from conftest import CELLS, CELLS_DIR, REPO

sys.path.insert(0, os.path.join(REPO, "sim"))
import bench  # noqa: E402

if shutil.which(bench.spice.NGSPICE) is None:
    pytest.fail("ngspice not on PATH", pytrace=False)

SIM_CELLS = sorted(set(bench.CHECKS) | (set(CELLS) - bench.NO_LOGIC))


def _run(cell, cells_dir=None):
    r = bench.CHECKS[cell](cells_dir)
    print(r.report())
    return r


@pytest.mark.parametrize("cell", SIM_CELLS)
def test_function(cell):
    """The cell does its documented function (see sim/bench.py CHECKS)."""
    assert cell in bench.CHECKS, f"{cell} is in cells/LIBRARY but has no functional bench"
    path = bench.netlist_path(cell, CELLS_DIR)
    assert os.path.isfile(path), f"{path} missing"
    r = _run(cell, CELLS_DIR)
    assert r.ok, r.report()
    if cell == "setf_x1":  # the widest pulse removed, bisected to 5 ps, per polarity
        hi, lo = r.figures["filtered_width_high_ps"], r.figures["filtered_width_low_ps"]
        print(f"setf_x1 filtered width at typ: high {hi} ps, low {lo} ps")
        assert 40 <= min(hi, lo) and max(hi, lo) < 2000
        # a filter on a divider output must pass both polarities alike: the
        # wider must not exceed the narrower by more than a quarter
        assert max(hi, lo) <= 1.25 * min(hi, lo), "setf_x1 filters one polarity much wider than the other"


@pytest.mark.parametrize("cell", sorted(bench.PINS))
def test_interface(cell):
    """The netlist's pin order is the documented one the benches wire by."""
    path = bench.netlist_path(cell, CELLS_DIR)
    assert os.path.isfile(path), f"{path} missing"
    name, pins, _ = bench.read_subckt(path)
    assert name == cell
    assert pins == bench.PINS[cell]


def test_no_logic_cells_are_empty():
    """Cells skipped as having no logic really hold no devices."""
    for cell in sorted(bench.NO_LOGIC & set(CELLS)):
        assert bench.device_count(bench.netlist_path(cell, CELLS_DIR)) == 0, cell


# ---------------------------------------------------------------- negative

def _copy(tmp_path, cell, edit):
    src = open(bench.netlist_path(cell, CELLS_DIR)).read()
    new = edit(src)
    assert new != src, "the mutation did not apply"
    (tmp_path / f"{cell}.net").write_text(new)
    return str(tmp_path)


def test_div23_swapped_pins_fails(tmp_path):
    """div23_x1 with CON and IN swapped in its .subckt line: the bench still
    drives the 1st pin with the clock, which now reaches CON; the divide
    check must fail."""
    d = _copy(tmp_path, "div23_x1", lambda s: re.sub(
        r"^\.subckt div23_x1 IN CON ", ".subckt div23_x1 CON IN ", s, flags=re.M))
    r = _run("div23_x1", d)
    assert not r.ok, "divide check passed a div23 with swapped IN/CON"


def test_div23_without_con_fails(tmp_path):
    """A div23 whose Reg A ignores CON (its CON NMOS, in Reg A's stage-2
    evaluate stack, shorted) must fail."""
    d = _copy(tmp_path, "div23_x1", lambda s: s.replace(
        "MNA9 An2 CON Am1 VSS", "MNA9 An2 VDD Am1 VSS"))
    r = _run("div23_x1", d)
    assert not r.ok


def test_comb_check_bites(tmp_path):
    """maj3_x1 with its output inverter removed (Y = !MAJ) must fail."""
    d = _copy(tmp_path, "maj3_x1", lambda s: s.replace(
        "MNO Y nY VSS", "MNO Yx nY VSS").replace("MPO Y nY VDD", "MPO Yx nY VDD").replace(
        "\nMNM1 nY ", "\nMNM1 Y ").replace("\nMNM3 nY ", "\nMNM3 Y ").replace(
        "\nMPM2 nY ", "\nMPM2 Y ").replace("\nMPM3 nY ", "\nMPM3 Y "))
    r = _run("maj3_x1", d)
    assert not r.ok


def test_dff_check_bites(tmp_path):
    """tspc_dff_x1 with D and CLK swapped must fail."""
    d = _copy(tmp_path, "tspc_dff_x1", lambda s: re.sub(
        r"^\.subckt tspc_dff_x1 D CLK ", ".subckt tspc_dff_x1 CLK D ", s, flags=re.M))
    r = _run("tspc_dff_x1", d)
    assert not r.ok


def test_setf_check_bites(tmp_path):
    """A plain buffer in place of setf_x1 passes a 40 ps pulse: must fail."""
    src = open(bench.netlist_path("buf_x2", CELLS_DIR)).read().replace(
        ".subckt buf_x2 A X ", ".subckt setf_x1 A Y ").replace(" X nA ", " Y nA ")
    (tmp_path / "setf_x1.net").write_text(src)
    r = bench.check_setf("setf_x1", str(tmp_path))
    print(r.report())
    assert not r.ok


def test_divide_judge_without_samples_fails():
    """A run that ends before the judged window has no OUT swing to judge:
    a message, not a silent pass of the swing check."""
    t = [k * 1e-11 for k in range(100)]            # 1 ns of waveform
    clk = [0.0] * 100
    out = [0.0] * 100
    msgs, _ = bench._divide_judge(t, clk, out, 1e-9, 2, 5e-9, 20e-9, "OUT")
    assert any("no OUT sample after 5 ns" in m for m in msgs), msgs
