"""Every library cell's layout matches its hand-written netlist cells/<cell>.net."""
import os

import pytest

from conftest import CELLS, CELLS_DIR


@pytest.mark.lvs
@pytest.mark.parametrize("cell", CELLS)
def test_cell_lvs_match(cell, verify, cell_file, run_dir):
    net = os.path.join(CELLS_DIR, cell + ".net")
    p = verify("lvs.py", cell_file(cell, "gds"), net, cell, run_dir)
    assert p.returncode == 0 and f"LVS {cell}: match" in p.out, p.out
