"""CI hygiene (issue 12): no result is decided by a clock or by a crash, a
cache hands back only what the same simulator and kit computed, and
concurrent `birdiv spacing` calls do not share a run folder.

  * a simulator failure inside the ftoggle scan stops the run with a line
    naming cell, corner and frequency; it never becomes a failing point
    (which would report a lower fmax);
  * spice.engine_fingerprint() changes with the ngspice version, the kit's
    .spiceinit, an OSDI binary and any model file the corner library
    includes; inject's reference cache is keyed by it;
  * no subprocess time limit in the sources and no `sta` without -no_init;
  * two `birdiv spacing` calls on one cell run in two folders.
The ftoggle and cache tests need no ngspice run (the simulation call is
replaced); the spacing test runs the kit's LVS four times."""
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import REPO

sys.path[:0] = [os.path.join(REPO, "char"), os.path.join(REPO, "inject")]
import ftoggle  # noqa: E402
import inject  # noqa: E402,F401  (puts sim/, verify/ and char/ on the path)
import strike_bench  # noqa: E402
import spice  # noqa: E402

CELL = "tspc_tgl_x1"


# ---------------------------------------------------------------- ftoggle: a crash is not a verdict

def _bench():
    """A tspc_tgl_x1 bench at typ whose netlists are never read (the fake
    simulator below answers every deck)."""
    return ftoggle.Bench(CELL, spice.corner("typ"), 2, "unused.spice", "unused", None,
                         (f".subckt {CELL} CLK Q VDD VSS\n.ends",))


def _freq_of(deck):
    """Input frequency of an ftoggle deck: the source's PULSE period."""
    m = re.search(r"^VSRC ck0 0 PULSE\(([^)]*)\)", deck, re.M)
    return 1.0 / float(m.group(1).split()[-1])


def _ideal_divider(deck):
    """What run_deck would return for a perfect divide-by-2 at the deck's
    frequency: a full-swing clock at the pin and Q at half its rate."""
    T = 1.0 / _freq_of(deck)
    vdd = spice.corner("typ").vdd
    steps = 40
    fm = ftoggle.fmax_settings()
    n = int((fm["settle_cycles"] + fm["judged_cycles"] + 2) * steps)
    t = [k * T / steps for k in range(n)]
    clk = [vdd if ((x - T / 2) % T) < T / 2 else 0.0 for x in t]
    out = [vdd if ((x - T / 2) % (2 * T)) < T else 0.0 for x in t]
    return {"time": t, "v(clk)": clk, "v(out)": out}


def _grid():
    """The scan's first coarse lattice points."""
    lat = ftoggle.lattice()
    return [lat.hz(k * lat.coarse) for k in range(8)]


def _crash_at(bad_freq):
    def run_deck(deck, keep=None):
        if abs(_freq_of(deck) / bad_freq - 1) < 1e-5:
            raise spice.SimError("ngspice failed (rc 1):\nbirdiv-test: fake ngspice log tail")
        return _ideal_divider(deck)
    return run_deck


def test_ftoggle_control_divides_to_the_top(monkeypatch):
    """Control: with the fake simulator answering every point, the scan
    divides up to the top of its lattice, so any lower fmax below could
    only come from the crashed point."""
    monkeypatch.setattr(spice, "run_deck", lambda deck, keep=None: _ideal_divider(deck))
    lat = ftoggle.lattice()
    with cf.ThreadPoolExecutor(2) as pool:
        s = ftoggle.find_fmax(_bench(), pool, 2)
    top = lat.hz(lat.kmax // lat.coarse * lat.coarse)
    assert s.fmax == top and s.fail is None and all(v.ok for v in s.points.values()), s.record()


@pytest.mark.parametrize("k", [0, 5])
def test_ftoggle_sim_failure_stops_the_scan(monkeypatch, k):
    """ngspice failing at one coarse scan point (the lowest, or one above)
    raises SimFailed naming the cell, corner and frequency; the search
    returns no fmax at all (before issue 12 it returned grid[k-1], or
    "does not divide" for k = 0)."""
    bad = _grid()[k]
    monkeypatch.setattr(spice, "run_deck", _crash_at(bad))
    with cf.ThreadPoolExecutor(2) as pool, pytest.raises(ftoggle.SimFailed) as e:
        ftoggle.find_fmax(_bench(), pool, 2)
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(f"{CELL} @typ: simulation failed at {bad / 1e9:.4f} GHz"), msg
    assert "fake ngspice log tail" in e.value.detail and e.value.freq == bad


def test_ftoggle_cli_sim_failure_exit_3(monkeypatch, capsys, tmp_path):
    """The command line (--all, every bench the fake one) stops with exit 3
    and writes no report; its last stderr line names cell, corner and
    frequency and the file holding the log tail."""
    bad = _grid()[5]
    monkeypatch.setattr(spice, "run_deck", _crash_at(bad))
    monkeypatch.setattr(ftoggle, "make_bench", lambda *a, **k: _bench())
    out_md = tmp_path / "ftoggle.md"
    rc = ftoggle.main(["--all", "--corner", "typ", "-j", "2", "--ext", str(tmp_path),
                       "--plot", str(tmp_path / "p.svg"), "--out", str(out_md)])
    err = capsys.readouterr().err.strip().splitlines()
    assert rc == 3, err
    last = err[-1]
    assert f"{CELL} @typ: simulation failed at {bad / 1e9:.4f} GHz" in last, last
    log = re.search(r"ngspice log tail: (\S+)\)$", last)
    assert log and "fake ngspice log tail" in open(log.group(1)).read(), last
    assert not out_md.exists() and not any("fmax" in ln for ln in err), err


# ---------------------------------------------------------------- the engine fingerprint

def _fake_kit(root):
    """A copy of the kit's ngspice set-up under `root`: the real .spiceinit
    and model files, stand-in OSDI binaries (only their bytes matter)."""
    real = os.path.join(spice.PDK_ROOT, spice.PDK, "libs.tech", "ngspice")
    dst = os.path.join(root, spice.PDK, "libs.tech", "ngspice")
    os.makedirs(os.path.join(dst, "models"))
    os.makedirs(os.path.join(dst, "osdi"))
    shutil.copy(os.path.join(real, ".spiceinit"), dst)
    for f in os.listdir(os.path.join(real, "models")):
        if f.startswith(("cornerMOSlv", "sg13g2_moslv")):
            shutil.copy(os.path.join(real, "models", f), os.path.join(dst, "models"))
    for ln in open(os.path.join(dst, ".spiceinit")):
        w = ln.split(None, 1)
        if len(w) == 2 and w[0] == "osdi":
            with open(os.path.join(dst, "osdi", os.path.basename(w[1].strip().strip("'\""))), "w") as f:
                f.write("osdi stand-in\n")
    return dst


def _fake_ngspice(path, banner):
    with open(path, "w") as f:
        f.write(f"#!/bin/sh\necho '** {banner} : Circuit level simulation program'\n")
    os.chmod(path, 0o755)
    return str(path)


def test_engine_fingerprint_follows_what_changes_results(monkeypatch, tmp_path):
    kit = _fake_kit(str(tmp_path / "pdk"))
    monkeypatch.setattr(spice, "PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(spice, "NGSPICE", _fake_ngspice(tmp_path / "ngspice", "ngspice-45"))

    def fp():
        monkeypatch.setattr(spice, "_FINGERPRINT", None)
        return spice.engine_fingerprint()

    def append(rel, text):
        with open(os.path.join(kit, rel), "a") as f:
            f.write(text)

    seen = [fp()]
    assert fp() == seen[0], "the fingerprint of unchanged inputs changed"
    assert spice.engine_fingerprint() == seen[0]        # cached: no recomputation
    _fake_ngspice(tmp_path / "ngspice", "ngspice-46")   # another simulator
    seen.append(fp())
    append(".spiceinit", "* an extra line\n")
    seen.append(fp())
    append("osdi/psp103.osdi", "rebuilt\n")
    seen.append(fp())
    append("models/cornerMOSlv.lib", "* edited\n")
    seen.append(fp())
    append("models/sg13g2_moslv_parm.lib", "* edited (included by sg13g2_moslv_mod.lib)\n")
    seen.append(fp())
    assert len(set(seen)) == len(seen), seen


def test_engine_fingerprint_names_a_missing_model_file(monkeypatch, tmp_path):
    kit = _fake_kit(str(tmp_path / "pdk"))
    monkeypatch.setattr(spice, "PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(spice, "NGSPICE", _fake_ngspice(tmp_path / "ngspice", "ngspice-45"))
    monkeypatch.setattr(spice, "_FINGERPRINT", None)
    os.remove(os.path.join(kit, "models", "sg13g2_moslv_parm.lib"))
    with pytest.raises(spice.SimError, match="loads sg13g2_moslv_parm.lib"):
        spice.engine_fingerprint()


def test_inject_cache_keyed_by_fingerprint(monkeypatch, tmp_path):
    """The same deck under another engine fingerprint is simulated again;
    back under the first, the cached run is used."""
    runs = []
    monkeypatch.setattr(strike_bench, "CACHE", str(tmp_path / "inject"))
    monkeypatch.setattr(spice, "run_deck", lambda deck, keep=None: runs.append(deck) or {"time": [float(len(runs))]})
    engine = {"fp": "engine A"}
    monkeypatch.setattr(spice, "engine_fingerprint", lambda: engine["fp"])
    deck = "* a reference deck\n.end\n"
    a1 = strike_bench.cached_run(deck)
    assert strike_bench.cached_run(deck) == a1 and len(runs) == 1
    engine["fp"] = "engine B"
    b = strike_bench.cached_run(deck)
    assert len(runs) == 2 and b != a1
    engine["fp"] = "engine A"
    assert strike_bench.cached_run(deck) == a1 and len(runs) == 2


# ---------------------------------------------------------------- sources

def _sources(exts):
    skip = {".git", ".venv", "build", "__pycache__", ".pytest_cache"}
    for d, dirs, files in os.walk(REPO):
        dirs[:] = [x for x in dirs if x not in skip]
        for f in files:
            if f.endswith(exts) or f in exts:
                p = os.path.join(d, f)
                if os.path.abspath(p) != os.path.abspath(__file__):
                    yield p


def test_no_time_limit_decides_a_result():
    """Limits are counts (z3 rlimit, router rounds, bisection steps), never
    seconds: no subprocess timeout and no alarm in the Python or Tcl sources."""
    bad = []
    for p in _sources((".py", ".tcl")):
        lines = open(p, errors="replace").read().splitlines()
        for i, ln in enumerate(lines):
            if re.search(r"\btimeout\s*=|signal\.alarm", ln):
                bad.append(f"{os.path.relpath(p, REPO)}:{i + 1}: {ln.strip()}")
    assert not bad, "\n".join(bad)


def test_every_sta_call_skips_the_init_file():
    """A user's ~/.sta must not change OpenSTA's answers (CI runs with an
    empty HOME): every `sta` invocation (["sta", ...], [sta, ...] with sta
    from shutil.which, or a shell line) passes -no_init."""
    calls = []
    for p in _sources((".py", ".sh", ".mk", "Makefile", "run")):
        text = open(p, errors="replace").read()
        calls += [(p, m.group(0)) for m in re.finditer(r"\[\s*(?:[\"']sta[\"']|sta)\s*,[^\]]*\]", text)]
        calls += [(p, m.group(0)) for m in re.finditer(r"(?m)^\s*(?:\S+=\S+\s+)*sta(?:\s.*)?$", text)
                  if not p.endswith(".py")]
    assert calls, "no sta invocation found (tests/test_liberty.py runs one)"
    bad = [f"{os.path.relpath(p, REPO)}: {c}" for p, c in calls if "-no_init" not in c]
    assert not bad, "\n".join(bad)


# ---------------------------------------------------------------- birdiv spacing: a folder per call

def _birdiv(build_dir):
    return os.environ.get("BIRDIV_BIN", os.path.join(build_dir, "tool", "birdiv"))


def test_spacing_calls_do_not_share_a_folder(build_dir, tmp_path):
    """Two concurrent calls on one cell both measure (and leave nothing
    behind); two failing calls keep two different run folders, each named
    on stderr, and nothing is written to the old shared build/spacing_<cell>."""
    cell = "tmr_tspc_tgl_x1"
    gds = os.path.join(build_dir, cell + ".gds")
    assert os.path.isfile(gds), f"{gds} missing: run make first"
    shutil.copy(gds, tmp_path)
    exe = _birdiv(build_dir)

    def spacing(*extra):
        return subprocess.run([exe, "spacing", cell, "--build", str(tmp_path), *extra],
                              capture_output=True, text=True)
    with cf.ThreadPoolExecutor(2) as pool:
        ok = list(pool.map(lambda _: spacing(), range(2)))
    for p in ok:
        assert p.returncode == 0 and f"spacing {cell}: " in p.stdout and ": ok" in p.stdout, p.stdout + p.stderr
    assert (tmp_path / "spacing").is_dir(), f"no run folder under {tmp_path}/spacing: {os.listdir(tmp_path)}"
    assert not os.listdir(tmp_path / "spacing"), os.listdir(tmp_path / "spacing")
    wrong = os.path.join(REPO, "cells", "tmr_tspc_dff_x1.net")   # LVS cannot match: exit 2, folder kept
    with cf.ThreadPoolExecutor(2) as pool:
        failed = list(pool.map(lambda _: spacing("--netlist", wrong), range(2)))
    kept = []
    for p in failed:
        assert p.returncode == 2, p.stdout + p.stderr
        m = re.search(r"^birdiv spacing: run folder kept: (\S+)$", p.stderr, re.M)
        assert m and os.path.isdir(m.group(1)), p.stderr
        kept.append(os.path.realpath(m.group(1)))
    assert kept[0] != kept[1], kept
    assert sorted(os.listdir(tmp_path / "spacing")) == sorted(os.path.basename(k) for k in kept)
    assert all(os.path.basename(k).startswith(cell + ".") for k in kept), kept
    assert not (tmp_path / f"spacing_{cell}").exists()


@pytest.mark.parametrize("library", [None, "# nothing but a comment\n"])
def test_tests_stop_without_the_cell_list(tmp_path, library):
    """Without cells/LIBRARY (or with one naming no cell) the test session
    stops before any test (pytest's usage error, 4) naming the file,
    instead of guessing the library from cells/*.net."""
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(os.path.join(REPO, "cells", "inv_x1.net"), cells)
    if library is not None:
        (cells / "LIBRARY").write_text(library)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        os.path.join(REPO, "tests", "test_tech.py")],
                       capture_output=True, text=True, env=dict(os.environ, BIRDIV_CELLS=str(cells)))
    assert p.returncode == 4 and " passed" not in p.stdout, p.stdout + p.stderr
    assert f"{cells / 'LIBRARY'}: " in p.stdout + p.stderr, p.stdout + p.stderr
