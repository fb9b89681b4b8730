"""Shared fixtures. The venv running pytest has no klayout, so every check
runs as a subprocess of verify/*.py under $PYTHON_EXE (the kit's Python).
Build outputs are read from $BIRDIV_BUILD (default <repo>/build).
Run in parallel with `pytest -n auto tests` (pytest-xdist): each DRC is one
single-threaded KLayout process of about 30 CPU-seconds."""
import json
import os
import shutil
import subprocess
import sys
import time

import pytest

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VERIFY = os.path.join(REPO, "verify")
# The stage scripts are importable by the tests (standard-library Python).
sys.path[:0] = [os.path.join(REPO, d) for d in ("sim", "char", "verify", "extract")]
import cores  # noqa: E402  (sim/: the CPU time a test spends)
# Hand-written netlists; BIRDIV_CELLS overrides (to test the scripts alone).
CELLS_DIR = os.environ.get("BIRDIV_CELLS", os.path.join(REPO, "cells"))


def library_cells():
    """cells/LIBRARY (one name a line, # comments). Without it the tests
    cannot know the library (a guess from cells/*.net would test a different
    set without a word): the session stops, naming the file."""
    lib = os.path.join(CELLS_DIR, "LIBRARY")
    if not os.path.isfile(lib):
        pytest.exit(f"{lib}: no such file (the library's cell list)", returncode=2)
    names = [ln.split("#", 1)[0].strip() for ln in open(lib)]
    names = [n for n in names if n]
    if not names:
        pytest.exit(f"{lib}: names no cell", returncode=2)
    return names


CELLS = library_cells()


def pytest_configure(config):
    for m in ("drc", "lvs", "lef", "array", "damage"):
        config.addinivalue_line("markers", f"{m}: {m} checks (slow ones run well under -n auto)")


# ------------------------------------------------------------ what each test costs
# Wall and CPU seconds (this process's own and its waited-for children's) of
# every test, written per xdist worker to BUILD/ci/tests/<worker>.json at the
# end of the session; verify/ci_report.py sums them per file for
# reports/ci.md. A session-scoped fixture counts in the first test that uses it.
_COSTS = {}


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    wall0, cpu0 = time.monotonic(), cores.cpu_seconds()
    yield
    _COSTS[item.nodeid] = [round(time.monotonic() - wall0, 2), round(cores.cpu_seconds() - cpu0, 2)]


def pytest_sessionfinish(session):
    if not _COSTS:
        return
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    out = os.path.join(os.environ.get("BIRDIV_BUILD", os.path.join(REPO, "build")), "ci", "tests")
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, f"{worker}.json"), "w") as f:
        json.dump(_COSTS, f, indent=0, sort_keys=True)


@pytest.fixture(scope="session")
def repo():
    return REPO


@pytest.fixture(scope="session")
def build_dir():
    return os.environ.get("BIRDIV_BUILD", os.path.join(REPO, "build"))


@pytest.fixture(scope="session")
def python_exe():
    exe = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"
    if not os.path.isfile(exe):
        pytest.fail(f"kit Python not found: {exe} (set PYTHON_EXE)")
    return exe


@pytest.fixture(scope="session")
def damage(python_exe, build_dir):
    """damage(*args) -> CompletedProcess (.out = stdout+stderr) of
    tests/damage/faults.py, the deliberate layout faults, under the kit's
    Python with verify/ importable (its GDS and route readers)."""
    env = dict(os.environ, PYTHON_EXE=python_exe, BIRDIV_BUILD=build_dir, PYTHONPATH=VERIFY)

    def run(*args):
        p = subprocess.run([python_exe, os.path.join(REPO, "tests", "damage", "faults.py"), *map(str, args)],
                           env=env, capture_output=True, text=True)
        p.out = p.stdout + p.stderr
        return p
    return run


@pytest.fixture(scope="session")
def verify(python_exe, build_dir):
    """verify(script, *args) -> CompletedProcess with .out = stdout+stderr."""
    env = dict(os.environ, PYTHON_EXE=python_exe, BIRDIV_BUILD=build_dir)

    def run(script, *args):
        p = subprocess.run([python_exe, os.path.join(VERIFY, script), *map(str, args)],
                           env=env, capture_output=True, text=True)
        p.out = p.stdout + p.stderr
        return p
    return run


@pytest.fixture
def run_dir(tmp_path):
    """A fresh run directory for one DRC/LVS run."""
    d = tmp_path / "run"
    d.mkdir()
    return d


@pytest.fixture(scope="session")
def cell_file(build_dir):
    """cell_file(cell, ext) -> path of build/<cell>.<ext>; fails if missing."""
    def get(cell, ext):
        p = os.path.join(build_dir, f"{cell}.{ext}")
        if not os.path.isfile(p):
            pytest.fail(f"{p} not built")
        return p
    return get


@pytest.fixture(scope="session")
def openroad():
    exe = shutil.which("openroad")
    if not exe:
        pytest.fail("openroad not on PATH")
    return exe
