"""All library cells abutted in three rows (plain, mirrored, plain) stay DRC
clean, and the unlabelled array is LVS-equal to its schematic."""
import pytest

from conftest import CELLS

ARRAY_CELLS = [c for c in CELLS if c != "tap"]  # array.py adds taps itself


@pytest.fixture(scope="module")
def array_files(verify, tmp_path_factory):
    if not ARRAY_CELLS:
        pytest.fail("no library cells")
    d = tmp_path_factory.mktemp("array")
    gds, cdl = d / "birdiv_array.gds", d / "birdiv_array.cdl"
    p = verify("array.py", gds, *ARRAY_CELLS, "--labels", "none", "--spice", cdl)
    assert p.returncode == 0, p.out
    return gds, cdl


@pytest.mark.drc
@pytest.mark.array
def test_array_drc_clean(array_files, verify, run_dir):
    p = verify("drc.py", array_files[0], "birdiv_array", run_dir)
    assert p.returncode == 0 and "DRC birdiv_array: 0 errors" in p.out, p.out


@pytest.mark.lvs
@pytest.mark.array
def test_array_lvs_match(array_files, verify, run_dir):
    # --no_simplify: the array's signal pins are left unconnected (KIT-NOTES).
    p = verify("lvs.py", array_files[0], array_files[1], "birdiv_array", run_dir,
               "--no_simplify")
    assert p.returncode == 0 and "LVS birdiv_array: match" in p.out, p.out
