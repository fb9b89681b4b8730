"""The one list of what is not met (issue 12): verify/unmet.py evaluates
spec/targets.toml and spec/brief.toml against the committed measurements.
Here: it prints the list in its stated form; a row goes or stays only by the
measurement (a figure one step either side of its limit, on a copy of the
reports); the brief's items marked "not built" are exactly the ones whose
evidence is missing; a bad spec is a one-line error; release refuses while
the list holds a row; and no test anywhere skips instead of asserting."""
import glob
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import REPO

import cellinfo  # noqa: E402
import figures  # noqa: E402
import spec  # noqa: E402
import unmet  # noqa: E402

UNMET = os.path.join(REPO, "verify", "unmet.py")


def run_unmet(*args):
    return subprocess.run([sys.executable, UNMET, *args], capture_output=True, text=True, cwd=REPO)


def test_list_form():
    """Every line is a row `UNMET <id> <subject>: <why>`, then the count."""
    p = run_unmet()
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert lines[-1] == f"unmet: {len(lines) - 1}", lines[-1]
    ids = {t["id"] for t in spec.targets()[1]} | {i["id"] for i in spec.brief()[1]}
    for ln in lines[:-1]:
        m = re.match(r"UNMET (\S+) (.+?): (.+)$", ln)
        assert m and m.group(1) in ids, ln


def test_spec_names_real_cells_and_corners():
    """A target of a cell that is not in the library (and not a planned item
    of the brief) would be a row nobody can meet or a typo nobody sees."""
    kit, targets = spec.targets()
    planned = {n for i in spec.brief()[1] if i["kind"] == "cell" for n in i["name"]}
    known = set(figures.repo_cells(REPO)) | planned
    corners = set(unmet.spice.corners())
    for t in targets:
        for c in t.get("cells", []):
            assert c.split(":")[0] in known, f"{t['id']}: {c}"
        for c in t.get("corners", []):
            assert c in corners, f"{t['id']}: corner {c}"


def test_brief_markers_follow_the_evidence():
    """An item marked "not built" has rows; an item that says where it is
    built has none. The marker cannot remove a row: evidence does."""
    # The tests' outcomes are this very session's, judged by the list `make
    # test` prints after it: here a check item's evidence is its test functions.
    for item, rows in unmet.brief_rows(test_results=False):
        if item["where"] == "not built":
            assert rows, f"{item['id']} is marked not built but its evidence is complete: say where it is"
        else:
            assert not rows, f"{item['id']} says {item['where']} but: " + "; ".join(r.why for r in rows)


@pytest.mark.parametrize("side,limit,inside,outside", [
    (">=", 2.0, 2.0, 1.99), (">", 1.0, 1.01, 1.0), ("<=", 0.5, 0.5, 0.51), ("<", 60.0, 59.9, 60.0)])
def test_comparison_one_step_each_side(side, limit, inside, outside):
    assert spec.holds(inside, side, limit)
    assert not spec.holds(outside, side, limit)


# ---------------------------------------------------------------- a copy of the measurements

@pytest.fixture
def repo_copy(tmp_path):
    """A checkout whose reports/ and lef/ are copies (to edit), the rest links."""
    for name in os.listdir(REPO):
        if name.startswith(".") or name in ("build",):
            continue
        src = os.path.join(REPO, name)
        if name in ("reports", "lef", "liberty"):
            shutil.copytree(src, tmp_path / name)
        else:
            os.symlink(src, tmp_path / name)
    return tmp_path


def _rows(repo, target_id):
    return [r for r in unmet.target_rows(str(repo)) if r.id == target_id]


def _set_fmax(repo, cell, mode, corner, hz):
    p = repo / "reports" / "ftoggle.json"
    d = json.loads(p.read_text())
    for r in d["results"]:
        if r["cell"] == cell and str(r["mode"]) == mode and r["corner"] == corner:
            r["fmax_hz"] = hz
    p.write_text(json.dumps(d))


def test_fmax_row_goes_by_measurement(repo_copy):
    """tspc_tgl_x1 at exactly 2.0 x the kit toggle meets its target; 1 %
    below, it does not. Only the figure is edited, never the spec."""
    fig = figures.Figures(str(repo_copy))
    kit = fig.fmax("sg13g2_dfrbp_1", "2", "typ")
    _set_fmax(repo_copy, "tspc_tgl_x1", "2", "typ", 2.0 * kit)
    assert not [r for r in _rows(repo_copy, "fmax.tspc_tgl_x1") if r.subject.endswith(" typ")]
    _set_fmax(repo_copy, "tspc_tgl_x1", "2", "typ", 1.99 * kit)
    assert [r for r in _rows(repo_copy, "fmax.tspc_tgl_x1") if r.subject.endswith(" typ")]


def test_area_row_goes_by_measurement(repo_copy):
    """The area comes from the committed LEF: a tmr_tspc_tgl_x1 of 1.5 x the
    kit flop's area meets its target, one site wider does not."""
    fig = figures.Figures(str(repo_copy))
    kit = fig.kit_area(spec.targets()[0])
    lef = repo_copy / "lef" / "tmr_tspc_tgl_x1.lef"
    h = 5.04
    site = 0.48
    w = int(1.5 * kit / h / site) * site          # the widest whole-site cell within 1.5 x
    for width, unmet_ in ((w, False), (w + site, True)):
        lef.write_text(re.sub(r"SIZE \S+ BY", f"SIZE {width:.3f} BY", lef.read_text()))
        assert bool(_rows(repo_copy, "area.tmr_tspc_tgl_x1")) == unmet_, width


def test_area_um2_row_goes_by_measurement(repo_copy):
    """tmr_tspc_tgl_x1 no larger than 120.96 um2: 24.00 um wide (5.04 tall)
    meets it, one site wider does not, and a LEF without its SIZE is a row."""
    lef = repo_copy / "lef" / "tmr_tspc_tgl_x1.lef"
    text = lef.read_text()
    for width, unmet_ in ((24.0, False), (24.48, True)):
        lef.write_text(re.sub(r"SIZE \S+ BY", f"SIZE {width:.3f} BY", text))
        assert bool(_rows(repo_copy, "area.tmr_tspc_tgl_x1.nogrow")) == unmet_, width
    lef.write_text(re.sub(r"\n\s*SIZE [^\n]*", "", text))
    rows = _rows(repo_copy, "area.tmr_tspc_tgl_x1.nogrow")
    assert rows and "not measured" in rows[0].why


def _set_swing(repo, cell, corner, nodes):
    p = repo / "reports" / "swing.json"
    d = json.loads(p.read_text())
    d["cells"][cell][corner]["nodes"] = nodes
    p.write_text(json.dumps(d))


@pytest.mark.parametrize("rail", ["low", "high"])
@pytest.mark.parametrize("first", [True, False])
def test_swing_row_goes_by_measurement(repo_copy, rail, first):
    """A storage node that stays 0.10 x VDD from a rail meets swing.tmr; 1 mV
    further, it does not, and the row names it, whether it comes first or
    last among nodes that swing rail to rail (the worst node is the one
    furthest from a rail, on either side)."""
    d = json.loads((repo_copy / "reports" / "swing.json").read_text())
    vdd = d["cells"]["tmr_tspc_dff_x1"]["typ"]["vdd"]
    good = {"A": [0.0, vdd], "B": [-0.02, vdd + 0.01]}
    for off, unmet_ in ((0.0, False), (0.001, True)):
        edge = 0.1 * vdd + off
        bad = [edge, vdd] if rail == "low" else [0.0, vdd - edge]
        nodes = {"W": bad, **good} if first else {**good, "W": bad}
        _set_swing(repo_copy, "tmr_tspc_dff_x1", "typ", nodes)
        rows = [r for r in _rows(repo_copy, "swing.tmr") if r.subject == "tmr_tspc_dff_x1 typ"]
        assert bool(rows) == unmet_, (off, rows)
        if unmet_:
            assert rows[0].why.startswith("W swings"), rows[0].why


def test_swing_not_measured_is_a_row(repo_copy):
    """No reports/swing.json, or a cell and corner missing from it: a row."""
    _set_swing(repo_copy, "tmr_tspc_dff_x1", "typ", {})
    rows = [r for r in _rows(repo_copy, "swing.tmr") if r.subject == "tmr_tspc_dff_x1 typ"]
    assert rows and "not measured" in rows[0].why
    os.remove(repo_copy / "reports" / "swing.json")
    rows = _rows(repo_copy, "swing.tmr")
    assert len(rows) == 6 and all("not measured" in r.why for r in rows)


def test_missing_measurement_is_a_row(repo_copy):
    """A figure nobody measured is a row, never a pass."""
    os.remove(repo_copy / "reports" / "ftoggle.json")
    rows = _rows(repo_copy, "fmax.tspc_tgl_x1")
    assert rows and all("not measured" in r.why for r in rows)


def test_strike_row_needs_every_copy_node(repo_copy):
    """A TMR cell holds only on positive evidence: a rated clock and, at it,
    a strike grid where every strike on every copy node, with each polarity
    its diffusions collect, passes. Take one polarity of one node with both
    diffusions out of an otherwise passing grid, or let one strike fail, or
    drop the table's diffusions, and the row comes back."""
    p = repo_copy / "reports" / "qcrit.json"
    d = json.loads(p.read_text())
    cell = "tmr_tspc_tgl_x1"
    nodes = sorted(cellinfo.copy_nodes(os.path.join(REPO, "cells", cell + ".net")))
    # a fake extraction: every other node has an NMOS and a PMOS drain, the rest an NMOS one only
    diffusions = {n: {"n": [f"X{i} d"], "p": [f"X{i} s"] if i % 2 else []} for i, n in enumerate(nodes)}
    both = nodes[1]
    for c in ("typ", "slow"):
        d.setdefault("rated_clock", {}).setdefault(cell, {})[c] = {
            "fmax_hz": 2e9, "rated_hz": 1.5e9, "floor_hz": 0.5e9,
            "above": [{"hz": 1.515e9, "why": "X0 t3 (add, 100 fC): slip",
                       "strike": {"node": "X0", "mode": "", "polarity": "add", "j": 3}}]}
        d["cells"][cell]["extracted"]["corners"][c] = {
            "rate_hz": 1.5e9, "qmax_fC": 100.0, "modes": [""], "times": [16], "nodes": {},
            "diffusions": diffusions, "not_struck": [],
            "grid": {"": {n: {"remove": "+" * 16, **({"add": "." * 16} if diffusions[n]["p"] else {})}
                          for n in nodes}}}
    p.write_text(json.dumps(d))

    def rows():
        p.write_text(json.dumps(d))
        return [r for r in _rows(repo_copy, "strike.tmr") if r.subject.startswith(f"{cell} typ")]
    assert not rows()
    table = d["cells"][cell]["extracted"]["corners"]["typ"]
    del table["grid"][""][both]["add"]
    got = rows()
    assert len(got) == 1 and f"1 of {len(nodes)} copy nodes not struck" in got[0].why, got
    table["grid"][""][both]["add"] = "." * 15 + "F"
    got = rows()
    assert len(got) == 1 and "1 strikes on 1 copy nodes" in got[0].why, got
    table["grid"][""][both]["add"] = "." * 16
    assert not rows()
    del table["diffusions"]
    got = rows()
    assert len(got) == 1 and "collecting diffusions" in got[0].why, got


def _ci_rows(repo, runs):
    (repo / "reports" / "ci.json").write_text(json.dumps({"runs": runs}))
    return {r.id: r.why for r in unmet.target_rows(str(repo)) if r.id in ("ci.wall", "ci.cpu")}


def _ci_run(cores, wall_min, cpu_min):
    return {"commit": "abc1234", "date": "2026-12-17", "cores": cores, "wall_s": wall_min * 60,
            "cpu_s": cpu_min * 60, "stages": [], "tests": {}, "char": {}}


def test_ci_rows_go_by_the_two_core_run(repo_copy):
    """The CI targets are met by the 2-core run alone: at 60 wall minutes and
    100 CPU-minutes both go; 0.1 minute over either brings back that row
    alone; a fast run on 8 cores does not stand in for the 2-core one; with
    no ci.json both are rows; a garbled one is a one-line error, exit 2."""
    assert _ci_rows(repo_copy, [_ci_run(2, 60.0, 100.0)]) == {}
    assert list(_ci_rows(repo_copy, [_ci_run(2, 60.1, 100.0)])) == ["ci.wall"]
    assert list(_ci_rows(repo_copy, [_ci_run(2, 60.0, 100.1)])) == ["ci.cpu"]
    rows = _ci_rows(repo_copy, [_ci_run(8, 10.0, 50.0)])
    assert sorted(rows) == ["ci.cpu", "ci.wall"] and all("on 2 cores" in w for w in rows.values()), rows
    assert _ci_rows(repo_copy, [_ci_run(8, 61.0, 101.0), _ci_run(2, 59.0, 99.0)]) == {}
    os.remove(repo_copy / "reports" / "ci.json")
    rows = {r.id: r.why for r in unmet.target_rows(str(repo_copy)) if r.id in ("ci.wall", "ci.cpu")}
    assert sorted(rows) == ["ci.cpu", "ci.wall"] and all("not measured" in w for w in rows.values()), rows
    (repo_copy / "reports" / "ci.json").write_text('{"runs": [{"cores": 2, "wall_s": ')
    p = run_unmet("--repo", str(repo_copy))
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1 and "ci.json" in p.stderr, p.stderr
    (repo_copy / "reports" / "ci.json").write_text(json.dumps({"runs": [{"cores": 2, "commit": "x"}]}))
    p = run_unmet("--repo", str(repo_copy))
    assert p.returncode == 2 and "no wall_s and cpu_s" in p.stderr, p.stderr


# ---------------------------------------------------------------- bad input, release

def test_bad_spec_is_one_line_error(tmp_path):
    d = tmp_path / "spec"
    shutil.copytree(os.path.join(REPO, "spec"), d)
    text = (d / "targets.toml").read_text().replace('side = ">="', 'side = "=>"', 1)
    (d / "targets.toml").write_text(text)
    p = run_unmet("--spec", str(d))
    assert p.returncode == 2 and p.stdout == "", p.stdout
    err = p.stderr.strip()
    assert len(err.splitlines()) == 1 and "targets.toml" in err and "side '=>'" in err, err
    (d / "targets.toml").write_text(text.replace('side = "=>"', 'side = ">=', 1))
    p = run_unmet("--spec", str(d))
    assert p.returncode == 2 and re.search(r"targets\.toml: .*line \d+", p.stderr), p.stderr


def test_release_refuses_while_the_list_holds_rows(tmp_path):
    rows = unmet.rows()
    assert rows, "the list is empty: this test must then check that release cuts an archive"
    p = subprocess.run([sys.executable, os.path.join(REPO, "verify", "release.py"), "--out", str(tmp_path)],
                       capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 1 and "release: refused" in p.stderr, p.stdout + p.stderr
    assert p.stdout.splitlines()[-1] == f"unmet: {len(rows)}"
    assert os.listdir(tmp_path) == []


def test_no_test_skips():
    """A test runs and asserts, or its subject is a row of the list."""
    words = ["pytest." + w for w in ("skip", "xfail", "importorskip")] + ["mark.skip", "mark.xfail"]
    found = []
    for path in glob.glob(os.path.join(REPO, "tests", "*.py")):
        text = open(path).read()
        found += [f"{os.path.basename(path)}: {w}" for w in words if w in text and path != __file__]
    assert not found, found


@pytest.mark.parametrize("name,table", [("targets.toml", "target"), ("brief.toml", "item")])
def test_a_spec_without_its_tables_is_an_error(tmp_path, name, table):
    """A misspelt [[target]] or [[item]] table name, or an emptied file, is
    an error naming the file, never an empty list (`unmet: 0`)."""
    spec_dir = tmp_path / "spec"
    shutil.copytree(os.path.join(REPO, "spec"), spec_dir)
    p = spec_dir / name
    text = p.read_text()
    assert f"[[{table}]]" in text
    read = spec.targets if table == "target" else spec.brief
    read(str(spec_dir))   # the copy reads
    p.write_text(text.replace(f"[[{table}]]", f"[[{table}s]]"))
    with pytest.raises(spec.SpecError, match=rf"{name}: no \[\[{table}\]\] table"):
        read(str(spec_dir))
    p.write_text("")
    with pytest.raises(spec.SpecError, match=rf"no \[\[{table}\]\] table"):
        read(str(spec_dir))


def test_qcrit_ratio_without_the_kit_figure_is_a_row(repo_copy):
    """The kit's table with no weakest node leaves nothing to compare with:
    a row, not a pass (the plain cells' rows say why)."""
    p = repo_copy / "reports" / "qcrit.json"
    d = json.loads(p.read_text())
    d["cells"]["sg13g2_dfrbp_1"]["extracted"]["corners"]["typ"]["weakest"] = None
    p.write_text(json.dumps(d))
    rows = [r for r in _rows(repo_copy, "qcrit.plain") if r.subject.endswith(" typ")]
    assert rows and all("the kit's table has no weakest node" in r.why for r in rows), rows


# ---------------------------------------------------------------- check items: the last run's outcomes

def _check_tests():
    """Every test a check item of the brief names that exists."""
    _, items = spec.brief()
    return [t for i in items if i["kind"] == "check" for t in i["tests"]
            if unmet.defines_test(open(os.path.join(REPO, t.split("::")[0])).read(), t.split("::")[1])]


def _junit(path, cases):
    """A JUnit file as pytest writes it: cases = [(test, outcome)], test
    `tests/test_x.py::test_f[param]`, outcome passed | failed | error | skipped."""
    body = []
    for test, outcome in cases:
        f, name = test.split("::")
        inner = {"passed": "", "failed": '<failure message="x">x</failure>', "error": '<error message="x">x</error>',
                 "skipped": '<skipped message="x" />'}[outcome]
        body.append(f'<testcase classname="{f[:-3].replace("/", ".")}" name="{name}" time="0.1">{inner}</testcase>')
    path.write_text('<?xml version="1.0" encoding="utf-8"?><testsuites><testsuite name="pytest">'
                    + "".join(body) + "</testsuite></testsuites>")
    return str(path)


def _check_rows(results):
    return [r for item, rows in unmet.brief_rows(test_results=results) if item["kind"] == "check" for r in rows
            if r.why != "no such test"]


def test_check_item_needs_its_tests_passed(tmp_path):
    """A check item of the brief is built when every case of each of its
    tests passed in the last make test: one failed, errored or skipped case
    of a parametrised test is a row (the other cases passing), as is a test
    missing from the run; all passed, no row."""
    tests = _check_tests()
    drc = "tests/test_drc.py::test_cell_drc_clean"
    assert drc in tests
    every = [(t + "[a]", "passed") for t in tests] + [(t + "[b]", "passed") for t in tests]
    assert _check_rows(_junit(tmp_path / "all.xml", every)) == []
    for outcome in ("failed", "error", "skipped"):
        one = [(t, outcome if t == drc + "[b]" else o) for t, o in every]
        rows = _check_rows(_junit(tmp_path / f"{outcome}.xml", one))
        assert [(r.id, r.subject) for r in rows] == [("ci.drc", drc)], rows
        assert "1 of 2 cases did not pass" in rows[0].why
    rows = _check_rows(_junit(tmp_path / "missing.xml", [c for c in every if not c[0].startswith(drc)]))
    assert [(r.id, r.subject) for r in rows] == [("ci.drc", drc)] and "not run in the last make test" in rows[0].why


def test_check_item_without_results_is_a_row(tmp_path):
    """No results file: every check test is a row (not run), never a pass."""
    rows = _check_rows(str(tmp_path / "none.xml"))
    assert {r.subject for r in rows} == set(_check_tests())
    assert all("not run: no " in r.why for r in rows)


@pytest.mark.parametrize("text,why", [
    ("<testsuites><testsuite>", "not JUnit XML"),
    ('<?xml version="1.0"?><testsuites><testsuite name="pytest"></testsuite></testsuites>', "no test case"),
    ('<testsuites><testsuite><testcase name="test_x" /></testsuite></testsuites>', "without classname"),
])
def test_garbled_results_are_an_error(tmp_path, text, why):
    """A results file that is truncated, empty of cases or unreadable is
    no evidence either way: unmet.py stops with one line naming it."""
    f = tmp_path / "tests.xml"
    f.write_text(text)
    p = run_unmet("--test-results", str(f))
    assert p.returncode == 2 and p.stdout == "", p.stdout
    err = p.stderr.strip()
    assert len(err.splitlines()) == 1 and str(f) in err and why in err, err
