"""The checkout stays clean (issue 12): `make` and the tests write only into
build/ (and what .gitignore hides), and the committed reports hold no figure
that changes from run to run, so `git status` is empty after `make` and
`make test` on a fresh clone (.ci/run does exactly that). The placer's
wall-clock solve time lives in reports/bench.md (`make bench`), never in
reports/cells.md, which every `make` rewrites."""
import json
import os
import re
import subprocess

from conftest import CELLS, REPO

CELLS_MD = os.path.join(REPO, "reports", "cells.md")
CELLS_JSON = os.path.join(REPO, "reports", "cells.json")


def test_make_leaves_the_checkout_clean():
    # pytest's own .pytest_cache and __pycache__ are in .gitignore, so a test
    # run alone does not show here; anything listed was written by make or a
    # test into the checkout (or is work not yet committed).
    p = subprocess.run(["git", "-C", REPO, "status", "--porcelain", "--untracked-files=all"],
                       capture_output=True, text=True)
    assert p.returncode == 0, f"git status failed in {REPO}: {p.stderr.strip()}"
    dirty = p.stdout.splitlines()
    assert not dirty, (f"the checkout {REPO} is not clean: make (or a test) wrote into it, or it holds "
                       f"uncommitted work; git status --porcelain lists {len(dirty)} file(s):\n"
                       + "\n".join(dirty))


def md_tables(path):
    """Every markdown table of a file as (headers, rows), rows as {header: cell}."""
    lines, tables = open(path).read().splitlines(), []
    for i in range(len(lines) - 1):
        if lines[i].startswith("|") and re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[i + 1].strip()):
            heads = [c.strip() for c in lines[i].strip().strip("|").split("|")]
            rows = []
            for row in lines[i + 2:]:
                if not row.startswith("|"):
                    break
                rows.append(dict(zip(heads, (c.strip() for c in row.strip().strip("|").split("|")))))
            tables.append((heads, rows))
    return tables


# A header in a time unit or naming a time: "place s", "solve ms", "time", "seconds".
TIME_HEADER = re.compile(r"(^|\s)(s|ms|us|sec|secs|seconds?|min|minutes?|times?|wall|runtime|elapsed)$", re.I)
# A figure with a time unit: "0.02 s", "15 ms", "3s".
TIME_FIGURE = re.compile(r"\d\s*(s|ms|us|sec|seconds?|min)$", re.I)


def test_cells_report_holds_no_wall_clock_time():
    # cells.md is rewritten by every `make`: a wall-clock figure in it would
    # change on every run and dirty the checkout (it was the 'place s' column).
    text = open(CELLS_MD).read()
    assert " s |" not in text, f"{CELLS_MD}: a column in seconds (' s |'); wall time belongs in reports/bench.md"
    tables = md_tables(CELLS_MD)
    assert tables, f"{CELLS_MD}: no table"
    for heads, rows in tables:
        timed = [h for h in heads if TIME_HEADER.search(h)]
        assert not timed, f"{CELLS_MD}: column(s) {timed} hold a time; wall time belongs in reports/bench.md"
        for row in rows:
            timed = [v for v in row.values() if TIME_FIGURE.search(v)]
            assert not timed, f"{CELLS_MD}: {row.get(heads[0])}: {timed} is a time; wall time belongs in reports/bench.md"
    fig = json.load(open(CELLS_JSON))
    for cell, f in fig["cells"].items():
        timed = [k for k in f if re.search(r"second|time|_s$|_ms$", k)]
        assert not timed, f"{CELLS_JSON}: {cell} holds {timed}; wall time belongs in reports/bench.md"


def test_cells_json_agrees_with_cells_md():
    fig = json.load(open(CELLS_JSON))
    kit = fig["kit_reference"]["area_um2"]
    tables = md_tables(CELLS_MD)
    cells = {r["cell"]: r for r in tables[0][1]}
    assert set(fig["cells"]) == set(cells) == set(CELLS), \
        (f"cells.json {sorted(fig['cells'])}, cells.md {sorted(cells)} and cells/LIBRARY {sorted(CELLS)} "
         "name different cells: regenerate both with verify/cells_report.py")
    for cell, row in cells.items():
        f = fig["cells"][cell]
        assert f"{f['width_um']:.2f}" == row["width um"], \
            f"{cell}: cells.json width {f['width_um']} um, cells.md {row['width um']} um"
        assert f"{f['area_um2']:.2f}" == row["area um2"], \
            f"{cell}: cells.json area {f['area_um2']} um2, cells.md {row['area um2']} um2"
        assert str(f["sites"]) == row["sites"], f"{cell}: cells.json {f['sites']} sites, cells.md {row['sites']}"
    # The table beside the kit's register: same areas, ratios to dfrbp_1 and floors.
    beside = [rows for heads, rows in tables if "/ dfrbp_1" in heads]
    assert beside and beside[0], f"{CELLS_MD}: no table of areas beside sg13g2_dfrbp_1"
    for row in beside[0]:
        f = fig["cells"][row["cell"]]
        assert f"{f['area_um2']:.2f}" == row["area um2"], \
            f"{row['cell']}: cells.json area {f['area_um2']} um2, cells.md {row['area um2']} um2"
        assert f"{f['area_um2'] / kit:.2f}" == row["/ dfrbp_1"], \
            f"{row['cell']}: cells.json area / dfrbp_1 {f['area_um2'] / kit:.2f}, cells.md {row['/ dfrbp_1']}"
        floor = "-" if f["floor_um2"] is None else f"{f['floor_um2']:.1f} ({f['floor_um2'] / kit:.2f})"
        assert floor == row["floor um2 (/ dfrbp_1)"], \
            f"{row['cell']}: cells.json floor {floor}, cells.md {row['floor um2 (/ dfrbp_1)']}"
