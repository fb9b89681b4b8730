"""The GDS holds exactly the shapes and labels the .route file lists."""
import pytest

from conftest import CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_gds_equals_route(cell, verify, cell_file):
    p = verify("gds_readback.py", cell_file(cell, "gds"), cell_file(cell, "route"))
    assert p.returncode == 0 and "0 differences" in p.out, p.out
