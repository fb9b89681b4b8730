"""The committed LEF views (lef/) equal what the flow regenerates into the
build directory: the flow is deterministic, and a stale view is caught."""
import os

import pytest

from conftest import CELLS, REPO


@pytest.mark.parametrize("name", ["tall12.tech"] + CELLS)
def test_committed_lef_is_regenerated(name, build_dir):
    committed = os.path.join(REPO, "lef", name + ".lef")
    built = os.path.join(build_dir, name + ".lef")
    assert os.path.isfile(committed), f"{committed} missing: run make views"
    assert open(committed).read() == open(built).read(), f"{name}.lef differs from the regenerated view: run make views"
