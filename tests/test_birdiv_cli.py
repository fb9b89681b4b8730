"""The birdiv stages on small cases from tests/cases: the placer's optimum
and separation, and the one-line errors on bad input that leave earlier good
output alone."""
import os
import shutil
import subprocess

import pytest

import route
import tech
from conftest import CELLS, REPO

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
    ("bad_metal3.net", ":2:", "unknown birdiv annotation"),
    ("bad_lef_class.net", ":2:", "unknown birdiv annotation"),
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


def test_metal3_only_where_the_netlist_asks(birdiv, tmp_path, build_dir):
    """Metal3 and Via2 are drawn in a cell whose netlist says `metal3 yes`
    and in no other: in the built library, and in a small cell placed here
    with and without the annotation (a `metal3` value that is neither yes
    nor no in a placement is a one-line error)."""
    for c in CELLS:
        asked = "* birdiv: metal3 yes" in open(os.path.join(REPO, "cells", c + ".net")).read()
        if not asked:
            layers = {r[0] for r in route.Route(os.path.join(build_dir, c + ".route")).rects}
            assert not {"Metal3", "Via2"} & layers, c
            assert "Metal3" not in open(os.path.join(build_dir, c + ".lef")).read(), c
    net = tmp_path / "cqual_x1.net"
    src = open(os.path.join(REPO, "cells", "cqual_x1.net")).read()
    for annotated in (False, True):
        net.write_text(src.replace(".subckt", "* birdiv: metal3 yes\n.subckt", 1) if annotated else src)
        assert birdiv("place", net, "--template", "tall12", "-o", tmp_path).returncode == 0
        assert ("metal3 yes" in (tmp_path / "cqual_x1.place").read_text()) == annotated
        assert birdiv("route", tmp_path / "cqual_x1.place").returncode == 0
    bad = tmp_path / "bad.place"
    bad.write_text((tmp_path / "cqual_x1.place").read_text().replace("metal3 yes", "metal3 maybe"))
    p = birdiv("route", bad, "-o", tmp_path)
    assert p.returncode != 0 and len(p.err_lines) == 1 and "bad.place:" in p.err_lines[0], p.stderr


def test_metal3_route_is_kit_clean(birdiv, verify, tmp_path, run_dir):
    """The study variant v2_rot_ckbuf of tmr_tspc_tgl_x1 (73 devices: a clock
    buffer per copy), which one row cannot route on Metal1 and Metal2
    (docs/study/tmr_tspc_tgl_x1/README.md), routed from a committed placement
    with Metal3: Metal3 runs horizontally only, keeps its half spacing from
    the outline, and the cell is clean in the kit's DRC and matches its
    netlist in the kit's LVS."""
    place = tmp_path / "v2.place"
    text = open(os.path.join(CASES, "v2_rot_ckbuf_metal3.place")).read()
    netlist = os.path.join(REPO, "docs", "study", "tmr_tspc_tgl_x1", "v2_rot_ckbuf.net")
    place.write_text(text.replace("template tech/tall12.tech", "template " + os.path.join(REPO, "tech", "tall12.tech")))
    p = birdiv("route", place, "-o", tmp_path)
    assert p.returncode == 0, p.stderr
    rt = route.Route(tmp_path / "tmr_tspc_tgl_x1.route")
    t = tech.load()
    width, keep = t.nm(t.rules["M3_a"]), t.nm(t.rules["M3_b"]) / 2
    rects = [r for r in rt.rects if r[0] == "Metal3"]
    assert rects
    for _, _, x0, y0, x1, y1 in rects:
        assert y1 - y0 <= width <= x1 - x0, (x0, y0, x1, y1)              # horizontal: one wire width across
        assert min(x0, y0, rt.width - x1, rt.height - y1) >= keep, (x0, y0, x1, y1)  # M3_b / 2 from every edge
    gds = tmp_path / "tmr_tspc_tgl_x1.gds"
    d = verify("drc.py", gds, "tmr_tspc_tgl_x1", run_dir / "drc")
    assert d.returncode == 0 and "DRC tmr_tspc_tgl_x1: 0 errors" in d.out, d.out
    v = verify("lvs.py", gds, netlist, "tmr_tspc_tgl_x1", run_dir / "lvs")
    assert v.returncode == 0 and "LVS tmr_tspc_tgl_x1: match" in v.out, v.out


def test_a_lef_class_the_tool_does_not_write_is_an_error(birdiv, tmp_path, build_dir):
    """A placement or route file naming a LEF subclass other than WELLTAP,
    SPACER, TIEHIGH or TIELOW (the netlist annotation's) is a one-line error
    naming the file and line, and writes nothing."""
    place = tmp_path / "bad.place"
    place.write_text(open(os.path.join(build_dir, "fill1.place")).read().replace("lef_class SPACER", "lef_class FILLER"))
    rt = tmp_path / "bad.route"
    rt.write_text(open(os.path.join(build_dir, "fill1.route")).read().replace("class SPACER", "class FILLER"))
    out = tmp_path / "out"
    for args, name in ((("route", place, "-o", out), "bad.place:"), (("write", rt, "-o", out), "bad.route:")):
        p = birdiv(*args)
        assert p.returncode != 0 and len(p.err_lines) == 1 and name in p.err_lines[0], p.stderr
    assert not out.exists()
