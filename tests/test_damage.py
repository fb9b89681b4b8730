"""The checks can fail: copies of cells with one deliberate fault each
(planted by tests/damage/faults.py, a test-only script) must be caught.
Without these, a DRC or LVS that passes everything would look green.
  * inv_x1 without the only contact of its input net: LVS mismatch;
  * inv_x1 with one Metal1 edge moved 10 nm inside the spacing rule: DRC M1.b;
  * div23_x1 with its CON and IN pin labels exchanged: LVS mismatch;
  * maj3_x1 with the wiring of its inner node nY removed: LVS mismatch."""
import os
import re

import pytest

from conftest import CELLS_DIR

CELL = "inv_x1"


def single_contact_net(route_path):
    """A signal net with exactly one Cont (e.g. the input's gate contact)."""
    n = {}
    for ln in open(route_path):
        w = ln.split()
        if w[:2] == ["rect", "Cont"]:
            n[w[2]] = n.get(w[2], 0) + 1
    ones = sorted(k for k, v in n.items() if v == 1 and k not in ("VDD", "VSS"))
    if not ones:
        pytest.fail(f"{CELL} has no net with a single contact: {n}")
    return "A" if "A" in ones else ones[0]


@pytest.mark.lvs
@pytest.mark.damage
def test_missing_contact_fails_lvs(verify, damage, cell_file, tmp_path, run_dir):
    gds, rt = cell_file(CELL, "gds"), cell_file(CELL, "route")
    bad = tmp_path / f"{CELL}_nocont.gds"
    p = damage(gds, bad, "--route", rt, "--remove-contact", single_contact_net(rt))
    assert p.returncode == 0, p.out
    # Exactly one shape is gone, nothing else changed.
    rb = verify("gds_readback.py", bad, rt)
    assert "1 differences" in rb.out and "in route, not in GDS (1x): rect Cont" in rb.out, rb.out
    p = verify("lvs.py", bad, os.path.join(CELLS_DIR, CELL + ".net"), CELL, run_dir)
    assert p.returncode == 1 and f"LVS {CELL}: mismatch" in p.out, p.out


@pytest.mark.drc
@pytest.mark.damage
def test_m1_space_cut_fails_drc(verify, damage, cell_file, tmp_path, run_dir):
    gds, rt = cell_file(CELL, "gds"), cell_file(CELL, "route")
    bad = tmp_path / f"{CELL}_m1cut.gds"
    p = damage(gds, bad, "--route", rt, "--m1-space-cut")
    assert p.returncode == 0, p.out
    rb = verify("gds_readback.py", bad, rt)
    assert "2 differences" in rb.out, rb.out  # one Metal1 rect moved
    p = verify("drc.py", bad, CELL, run_dir)
    assert p.returncode == 1, p.out
    assert re.search(r"^\s+M1\.b: [1-9]", p.out, re.M), p.out


@pytest.mark.lvs
@pytest.mark.damage
def test_div23_con_in_swap_fails_lvs(verify, damage, cell_file, tmp_path, run_dir):
    """The CON and IN pin labels exchanged on a copy of div23_x1's layout
    (test_function.py swaps the two pins in the schematic's .subckt line
    instead: another fault, caught by the divide check)."""
    cell = "div23_x1"
    bad = tmp_path / f"{cell}_swap.gds"
    p = damage(cell_file(cell, "gds"), bad, "--route", cell_file(cell, "route"),
               "--swap-labels", "CON", "IN")
    assert p.returncode == 0, p.out
    p = verify("lvs.py", bad, os.path.join(CELLS_DIR, cell + ".net"), cell, run_dir)
    assert p.returncode == 1 and f"LVS {cell}: mismatch" in p.out, p.out


@pytest.mark.lvs
@pytest.mark.damage
def test_voter_inner_node_cut_fails_lvs(verify, damage, cell_file, tmp_path, run_dir):
    """The voter's output-stage inner node (nY, between the mirror majority
    gate and the output inverter) cut in a copy of maj3_x1."""
    cell = "maj3_x1"
    bad = tmp_path / f"{cell}_cut.gds"
    p = damage(cell_file(cell, "gds"), bad, "--route", cell_file(cell, "route"), "--cut-net", "nY")
    assert p.returncode == 0, p.out
    p = verify("lvs.py", bad, os.path.join(CELLS_DIR, cell + ".net"), cell, run_dir)
    assert p.returncode == 1 and f"LVS {cell}: mismatch" in p.out, p.out
