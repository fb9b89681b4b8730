"""The birdiv stages on small cases from tests/cases: the placer's optimum
and separation, and the one-line errors on bad input that leave earlier good
output alone."""
import os
import shutil
import subprocess

import pytest

from conftest import REPO

CASES = os.path.join(REPO, "tests", "cases")


@pytest.fixture(scope="session")
def birdiv(build_dir):
    exe = os.environ.get("BIRDIV_BIN", os.path.join(build_dir, "tool", "birdiv"))
    if not os.path.isfile(exe):
        pytest.fail(f"birdiv not built: {exe} (run make)")

    def run(*args):
        p = subprocess.run([exe, *map(str, args)], capture_output=True, text=True)
        p.err_lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
        return p
    return run


def read_place(path):
    rec, fingers = {}, []
    for line in open(path):
        w = line.split("#", 1)[0].split()
        if not w:
            continue
        if w[0] == "finger":
            fingers.append({"device": w[1], "type": w[4], "slot": int(w[10]), "flip": w[11] == "1"})
        elif len(w) == 2:
            rec[w[0]] = w[1]
    return rec, fingers


def test_placer_finds_known_optimum(birdiv, tmp_path):
    p = birdiv("place", os.path.join(CASES, "break3.net"), "--template", "tall12", "-o", tmp_path)
    assert p.returncode == 0, p.stderr
    rec, fingers = read_place(tmp_path / "break3.place")
    assert rec["slots"] == "4" and rec["proven"] == "yes"
    slot = {f["device"]: f["slot"] for f in fingers}
    assert abs(slot["MA"] - slot["MB"]) == 1          # they share n1
    assert min(abs(slot["MC"] - slot["MA"]), abs(slot["MC"] - slot["MB"])) == 2  # a break before MC


def test_placer_keeps_copies_apart(birdiv, tmp_path):
    p = birdiv("place", os.path.join(CASES, "copies2.net"), "--template", "tall12", "-o", tmp_path)
    assert p.returncode == 0, p.stderr
    rec, fingers = read_place(tmp_path / "copies2.place")
    slot = {f["device"]: f["slot"] for f in fingers}
    # tmr_separation 2.0 um edge to edge, 0.42 um of Activ each side of a gate, 0.54 um pitch -> 6 slots.
    assert abs(slot["MA"] - slot["MB"]) >= 6
    assert rec["slots"] == "7" and rec["proven"] == "yes"


def test_infeasible_separation_is_a_clear_error(birdiv, tmp_path):
    p = birdiv("place", os.path.join(CASES, "copies2.net"), "--template", "tall12", "-o", tmp_path, "--max-slots", "4")
    assert p.returncode != 0
    assert len(p.err_lines) == 1 and "copies2.net" in p.err_lines[0] and "unsatisfiable" in p.err_lines[0]
    assert "apart" in p.err_lines[0]
    assert not (tmp_path / "copies2.place").exists()


@pytest.mark.parametrize("case,where,what", [
    ("bad_model.net", ":3:", "unknown device model"),
    ("bad_syntax.net", ":3:", "device needs"),
    ("bad_bulk.net", ":3:", "bulk must be VSS"),
])
def test_bad_netlist_is_one_line_error(birdiv, tmp_path, case, where, what):
    p = birdiv("place", os.path.join(CASES, case), "--template", "tall12", "-o", tmp_path)
    assert p.returncode != 0
    assert len(p.err_lines) == 1 and case + where in p.err_lines[0] and what in p.err_lines[0], p.stderr


def test_missing_template_is_one_line_error(birdiv, tmp_path):
    p = birdiv("place", os.path.join(REPO, "cells", "inv_x1.net"), "--template", "nosuch", "-o", tmp_path)
    assert p.returncode != 0 and len(p.err_lines) == 1 and "template 'nosuch' not found" in p.err_lines[0]


def test_failed_stage_leaves_good_output(birdiv, tmp_path):
    good = os.path.join(REPO, "cells", "inv_x1.net")
    assert birdiv("place", good, "--template", "tall12", "-o", tmp_path).returncode == 0
    assert birdiv("route", tmp_path / "inv_x1.place").returncode == 0
    before = {ext: (tmp_path / f"inv_x1.{ext}").read_bytes() for ext in ("place", "route", "gds", "lef")}
    broken = tmp_path / "broken.net"
    broken.write_text(open(good).read().replace("sg13_lv_pmos", "sg13_lv_pmoz"))
    p = birdiv("place", broken, "--template", "tall12", "-o", tmp_path)
    assert p.returncode != 0 and "broken.net:4:" in p.stderr
    bad_place = tmp_path / "bad.place"
    bad_place.write_text((tmp_path / "inv_x1.place").read_text().replace("finger MN0 0 1 N", "finger MN0 0 1 Q"))
    p = birdiv("route", bad_place, "-o", tmp_path)
    assert p.returncode != 0 and "bad.place:" in p.stderr
    for ext, data in before.items():
        assert (tmp_path / f"inv_x1.{ext}").read_bytes() == data, ext


def test_flow_is_deterministic(birdiv, tmp_path):
    # z3 runs on a resource limit, not a clock, so placement and all views repeat exactly.
    good = os.path.join(REPO, "cells", "cqual_x1.net")
    outs = []
    for run in ("a", "b"):
        d = tmp_path / run
        d.mkdir()
        assert birdiv("place", good, "--template", "tall12", "-o", d).returncode == 0
        assert birdiv("route", d / "cqual_x1.place").returncode == 0
        fingers = [ln for ln in (d / "cqual_x1.place").read_text().splitlines() if ln.startswith("finger")]
        outs.append((fingers, *((d / f"cqual_x1.{ext}").read_bytes() for ext in ("gds", "lef"))))
    assert outs[0] == outs[1]


@pytest.mark.parametrize("args,bad", [
    (["place", os.path.join(REPO, "cells", "inv_x1.net"), "--template", "tall12", "--sprad", "1"], "--sprad"),
    (["route", "x.place", "--template", "tall12"], "--template"),
    (["write", "x.route", "--out", "d"], "--out"),
    (["techlef", "-o", "x.lef", "--templ", "tall12"], "--templ"),
    (["spacing", "inv_x1", "--bild", "build"], "--bild"),
])
def test_a_mistyped_option_is_an_error(birdiv, tmp_path, args, bad):
    """Every option a command does not read is refused with one line naming
    it, before anything runs or is written."""
    p = birdiv(*[str(tmp_path / a) if a.endswith((".place", ".route", ".lef")) else a for a in args])
    assert p.returncode != 0 and len(p.err_lines) == 1 and f"unknown option {bad}" in p.err_lines[0], p.stderr
    assert not any(tmp_path.iterdir())
