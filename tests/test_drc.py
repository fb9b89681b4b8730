"""Every library cell is DRC clean under the kit's full deck (both decks)."""
import pytest

from conftest import CELLS


@pytest.mark.drc
@pytest.mark.parametrize("cell", CELLS)
def test_cell_drc_clean(cell, verify, cell_file, run_dir):
    p = verify("drc.py", cell_file(cell, "gds"), cell, run_dir)
    assert p.returncode == 0 and f"DRC {cell}: 0 errors" in p.out, p.out
