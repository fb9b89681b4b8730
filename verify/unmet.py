#!/usr/bin/env python3
"""The one list of what is not met (issue 12): every target of
spec/targets.toml and every item of spec/brief.toml, evaluated against the
committed measurements and files of a checkout, and a check item against
the outcomes of the last `make test` (its JUnit file).

usage: unmet.py [--repo DIR] [--spec DIR] [--test-results FILE]

Prints one line per unmet row, each beginning `UNMET `, then `unmet: N`.
A row goes only when a measurement meets its limit (or the item's evidence
is complete); a figure that nothing has measured is a row. Exit 0 whatever
the list holds (the list informs, the tests fail); exit 2 on a bad spec."""
import argparse
import dataclasses
import os
import re
import sys

import cellinfo
import figures
import spec

REPO = spec.REPO
sys.path.insert(0, os.path.join(REPO, "sim"))
import spice  # noqa: E402  (tech/sg13g2.corners has one reader, sim/spice.py)


@dataclasses.dataclass
class Row:
    id: str
    subject: str
    why: str

    def line(self):
        return f"UNMET {self.id} {self.subject}: {self.why}"


def modes(t):
    return ["2", "3"] if t.get("mode") == "both" else [t["mode"]]


def ghz(hz):
    return f"{hz / 1e9:.2f} GHz"


# ---------------------------------------------------------------- targets
# Each evaluator yields (subject, why) for every unmet row of one target.

def _cells_corners(t):
    for cell in t["cells"]:
        for c in t["corners"]:
            yield cell, c


def _ratio(t, ours, ref, missing, show):
    """Why ours / ref misses the target (None when it holds); `missing`
    when either was never measured; show(ours, ref) states both figures."""
    if ours is None or ref is None:
        return missing
    if spec.holds(ours / ref, t["side"], t["limit"]):
        return None
    return f"{ours / ref:.2f} x {show(ours, ref)}, target {t['side']} {t['limit']}"


def _rows(pairs):
    return ((subject, why) for subject, why in pairs if why)


def _fmax_ratio(t, fig, kit):
    return _rows((f"{cell} /{mode} {c}",
                  _ratio(t, fig.fmax(cell, mode, c), fig.fmax(kit["toggle"], "2", c),
                         "fmax not measured (reports/ftoggle.json)", lambda a, b: f"kit ({ghz(a)} vs {ghz(b)})"))
                 for cell, c in _cells_corners(t) for mode in modes(t))


def _rated_ratio(t, fig, kit):
    return _rows((f"{cell} {c}",
                  _no_rated(fig, cell, c) if fig.rated_clock(cell, c) is None else
                  _ratio(t, fig.rated_clock(cell, c), fig.fmax(kit["toggle"], "2", c),
                         "kit fmax not measured (reports/ftoggle.json)",
                         lambda a, b: f"kit, rated clock {ghz(a)} vs kit fmax {ghz(b)}"))
                 for cell, c in _cells_corners(t))


def _no_rated(fig, cell, c):
    """Why a TMR cell has no rated clock at a corner, from the scan's record."""
    e = fig.rated_scan(cell, c)
    if e is None:
        return "no rated-clock scan (reports/qcrit.json rated_clock: make qcrit)"
    low = e["above"][-1] if e["above"] else None
    return (f"no rated clock: no clock from fmax {ghz(e['fmax_hz'])} down to {ghz(e['floor_hz'])} "
            "passes the strike protocol" + (f" (lowest tried, {ghz(low['hz'])}: {low['why']})" if low else ""))


def _rated_reported(t, fig, kit):
    return _rows((f"{cell} {c}", None if fig.rated_clock(cell, c) is not None else _no_rated(fig, cell, c))
                 for cell, c in _cells_corners(t))


def _area_ratio(t, fig, kit):
    return _rows((cell, _ratio(t, fig.cell_area(cell), fig.kit_area(kit), f"area not measured (lef/{cell}.lef, kit LEF)",
                               lambda a, b: f"{kit['toggle']} ({a:.2f} vs {b:.2f} um2)"))
                 for cell in t["cells"])


def _area_um2(t, fig, kit):
    for cell in t["cells"]:
        a = fig.cell_area(cell)
        a = None if a is None else round(a, 6)   # width x height of 0.005 um grid values, without float residue
        if a is None:
            yield cell, f"area not measured (lef/{cell}.lef)"
        elif not spec.holds(a, t["side"], t["limit"]):
            yield cell, f"{a:.2f} um2, target {t['side']} {t['limit']} um2"


def _copy_swing(t, fig, kit):
    for cell, c in _cells_corners(t):
        s = fig.copy_swing(cell, c)
        if s is None:
            yield f"{cell} {c}", "unstruck swing not measured (reports/swing.json: python3 inject/inject.py --swing)"
        elif not spec.holds(s[0], t["side"], t["limit"]):
            yield f"{cell} {c}", (f"{s[1]} swings {s[2]:.3f}..{s[3]:.3f} V, {s[0]:.2f} x VDD from a rail, "
                                  f"target {t['side']} {t['limit']}")


def _power_ratio(t, fig, kit):
    return _rows((f"{cell} {c}",
                  _ratio(t, fig.power(cell, c), fig.power(kit["toggle"], c),
                         "power with the clock pin not measured (reports/power.json)",
                         lambda a, b: f"kit toggle ({a * 1e6:.1f} vs {b * 1e6:.1f} uW, clock pin included)"))
                 for cell, c in _cells_corners(t))


def _pin_cap(t, fig, kit):
    corners = _corners(fig)
    for cp in t["cells"]:
        cell, pin = cp.split(":")
        for c in t["corners"]:
            v = fig.pin_cap_ff(corners[c].suffix, cell, pin) if c in corners else None
            if v is None:
                yield f"{cell}:{pin} {c}", "no capacitance in the Liberty"
            elif not spec.holds(v, t["side"], t["limit"]):
                yield f"{cell}:{pin} {c}", f"{v:.1f} fF, target {t['side']} {t['limit']} fF"


def _weakest(table):
    """(node, Qcrit fC or None for 'above the bisection range') of a table."""
    node = table.get("weakest")
    return node, table["nodes"][node]["qcrit_fC"] if node else None


def _qcrit_ratio(t, fig, kit):
    for cell in t["cells"]:
        for c in t["corners"]:
            ours, theirs = fig.qcrit_table(cell, c), fig.qcrit_table(kit["toggle"], c)
            if ours is None or theirs is None:
                yield f"{cell} {c}", "no Qcrit table (reports/qcrit.json)"
                continue
            (n, q), (kn, kq) = _weakest(ours), _weakest(theirs)
            if kq is None:   # nothing to compare with: not a pass
                yield f"{cell} {c}", "the kit's table has no weakest node with a Qcrit (reports/qcrit.json)"
                continue
            if q is None:
                if n is None and not ours.get("nodes"):
                    yield f"{cell} {c}", "the table holds no node's Qcrit (reports/qcrit.json)"
                continue    # every node holds the whole range: above the kit's weakest
            if not spec.holds(q / kq, t["side"], t["limit"]):
                yield f"{cell} {c}", (f"weakest {n} {q:.1f} fC = {q / kq:.2f} x the kit's {kn} {kq:.1f} fC, "
                                      f"target {t['side']} {t['limit']}")


def _strike_hold(t, fig, kit):
    """Met only on positive evidence: at the rated clock, the strike grid of
    the cell's table holds every copy node in every mode, with every
    polarity its diffusions can collect (the table's `diffusions`: n+ charge
    removed, p+ charge added), at every strike time of the protocol at
    charge_fC, and none of those strikes fails."""
    q = t["charge_fC"]
    for cell in t["cells"]:
        nodes = cellinfo.copy_nodes(fig.path("cells", cell + ".net"))
        for c in t["corners"]:
            rated, table = fig.rated_clock(cell, c), fig.qcrit_table(cell, c)
            if rated is None:
                yield f"{cell} {c}", _no_rated(fig, cell, c)
                continue
            grid = (table or {}).get("grid")
            if not grid or abs(table["rate_hz"] - rated) > 1e-6 * rated or table.get("qmax_fC") != q:
                yield f"{cell} {c}", f"no strike grid of {q:g} fC at the rated clock {ghz(rated)} (reports/qcrit.json)"
                continue
            diffusions = table.get("diffusions")
            if not diffusions:
                yield f"{cell} {c}", "the table records no node's collecting diffusions (reports/qcrit.json)"
                continue
            pols = {n: cellinfo.strike_polarities(diffusions.get(n, {})) for n in nodes}
            why = []
            for mode, times in zip(table["modes"], table["times"]):
                # {node: {polarity: codes}}; anything else holds no strike of the node
                got = {n: v for n, v in grid.get(mode, {}).items() if isinstance(v, dict)}
                short = sorted(n for n in nodes if n not in diffusions or
                               any(len(got.get(n, {}).get(p, "")) != times for p in pols[n]))
                if short:
                    why.append(f"{len(short)} of {len(nodes)} copy nodes not struck at all {times} times "
                               f"with each polarity they collect{' in ' + mode if mode else ''}")
                bad = sorted((sum(ch in "Ff" for p in pols[n] for ch in got[n].get(p, "")), n)
                             for n in nodes if n in got)
                bad = [(k, n) for k, n in bad if k]
                if bad:
                    why.append(f"{sum(k for k, _ in bad)} strikes on {len(bad)} copy nodes change the output or "
                               f"leave a copy out of step{' in ' + mode if mode else ''} (worst {bad[-1][1]})")
            if why:
                yield f"{cell} {c}", "; ".join(why)


def _qcrit_complete(t, fig, kit):
    for cell in t["cells"]:
        nodes = cellinfo.cell_nodes(fig.path("cells", cell + ".net"))
        for c in t["corners"]:
            table = fig.qcrit_table(cell, c)
            if table is None:
                yield f"{cell} {c}", f"no Qcrit table (0 of {len(nodes)} nodes)"
                continue
            # a node of gates only is listed as not struck: no strike charges it
            have = nodes & (set(table["nodes"]) | set(table.get("not_struck", ())))
            if have != nodes:
                yield f"{cell} {c}", f"table covers {len(have)} of {len(nodes)} nodes"


def _fmin_stated(t, fig, kit):
    return _rows((f"{cell} {c}", None if fig.fmin(cell, c) is not None else "fmin not measured (reports/fmin.json)")
                 for cell, c in _cells_corners(t))


def _ci_minutes(key, what):
    """Evaluator of a CI-time target: `key` (wall_s or cpu_s) of the run
    measured on the target's core count, in minutes."""
    def evaluate(t, fig, kit):
        run = fig.ci(t["cores"])
        if run is None:
            yield ".ci/run", f"not measured on a fresh clone on {t['cores']} cores (reports/ci.json)"
        elif not spec.holds(run[key] / 60, t["side"], t["limit"]):
            yield ".ci/run", (f"{run[key] / 60:.1f} {what} on {t['cores']} cores (commit {run['commit']}), "
                              f"target {t['side']} {t['limit']}")
    return evaluate


EVALUATORS = {
    "fmax_ratio": _fmax_ratio, "rated_ratio": _rated_ratio, "rated_reported": _rated_reported,
    "area_ratio": _area_ratio, "area_um2": _area_um2, "copy_swing": _copy_swing,
    "power_ratio": _power_ratio, "pin_cap": _pin_cap,
    "qcrit_ratio": _qcrit_ratio, "strike_hold": _strike_hold, "qcrit_complete": _qcrit_complete,
    "fmin_stated": _fmin_stated,
    "ci_wall": _ci_minutes("wall_s", "min wall"), "ci_cpu": _ci_minutes("cpu_s", "CPU-min"),
}
assert set(EVALUATORS) == set(spec.FIGURES), "every figure of verify/spec.py has one evaluator"


# ---------------------------------------------------------------- brief items
# Each evidence function yields the reasons an item is not (fully) built.

def _view_missing(fig, views, view, cell):
    """Why `cell` lacks `view`, or None when it has it."""
    if view in ("source", "lef", "datasheet"):      # one file per cell
        rel = views[view].format(cell=cell)
        return None if fig.text(rel) is not None else f"no {rel}"
    if view == "cdl":
        ok = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\b", fig.text(views[view]) or "", re.M | re.I)
        return None if ok else f"{views[view]} has no .SUBCKT {cell}"
    if view == "verilog":
        m = re.search(r"^module\s+" + re.escape(cell) + r"\b(.*?)^endmodule", fig.text(views[view]) or "", re.M | re.S)
        if not m:
            return f"{views[view]} has no module {cell}"
        arcs = any(p.find("timing") for c in _corners(fig).values()
                   for p in getattr(fig.liberty_cell(c.suffix, cell), "children", []))
        return f"module {cell} has arcs in the Liberty but no specify block" if arcs and "specify" not in m.group(1) else None
    if view == "liberty":
        lacking = [c.name for c in _corners(fig).values() if fig.liberty_cell(c.suffix, cell) is None]
        return f"not in the Liberty at {', '.join(lacking)}" if lacking else None
    raise spec.SpecError(f"unknown view {view}")


def _corners(fig):
    return spice.corners(fig.path("tech", "sg13g2.corners"))


def _cell(item, fig, views, library):
    for cell in item["name"]:
        if cell not in library:
            yield cell, "not in cells/LIBRARY"
            continue
        why = [w for w in (_view_missing(fig, views, v, cell) for v in views) if w]
        if why:
            yield cell, "; ".join(why)


def _corner(item, fig, views, library):
    c = _corners(fig).get(item["name"])
    if c is None:
        yield item["name"], "not in tech/sg13g2.corners"
        return
    if (c.section, c.vdd, c.temp) != (item["section"], item["vdd"], item["temp"]):
        yield item["name"], (f"tech/sg13g2.corners has {c.section} {c.vdd} V {c.temp} C, the brief "
                             f"{item['section']} {item['vdd']} V {item['temp']} C")
    if fig.liberty(c.suffix) is None:
        yield item["name"], f"no liberty/birdiv_{c.suffix}.lib"
    else:
        lacking = [x for x in library if fig.liberty_cell(c.suffix, x) is None]
        if lacking:
            yield item["name"], f"liberty/birdiv_{c.suffix}.lib lacks {' '.join(lacking)}"


def _view(item, fig, views, library):
    lacking = [(x, _view_missing(fig, views, item["view"], x)) for x in library]
    lacking = [(x, w) for x, w in lacking if w]
    if lacking:
        yield item["view"], f"{len(lacking)} cells: " + "; ".join(f"{x}: {w}" for x, w in lacking[:4])


def _usage(item, fig, views, library):
    cells = (fig.report("cells") or {}).get("cells")
    if cells is None:
        yield "library", "not measured (reports/cells.json)"
        return
    for x in library:
        e = cells.get(x)
        if e is None:
            yield x, "not in reports/cells.json"
        elif not e.get("brief_usage"):
            yield x, (f"needed more than the brief's two commands (spread {e.get('spread')}, "
                      f"blocks {e.get('blocks')})")


def defines_test(text, func):
    """Whether a test file's text (None: no file) defines the function `func`."""
    return bool(re.search(r"^def " + re.escape(func) + r"\(", text or "", re.M))


def _check(item, fig, views, library):
    """A check is built when each of its tests exists and every case of it
    passed in the last `make test` (its JUnit file: fig.test_outcomes)."""
    outcomes = fig.test_outcomes() if fig.test_results_path is not False else {}
    for t in item["tests"]:
        path, func = t.split("::")
        if not defines_test(fig.text(path), func):
            yield t, "no such test"
        elif fig.test_results_path is False:
            continue
        elif outcomes is None:
            yield t, f"not run: no {fig.test_results_path} (make test writes it)"
        elif t not in outcomes:
            yield t, f"not run in the last make test ({fig.test_results_path})"
        elif any(o != "passed" for o in outcomes[t]):
            n = sum(o != "passed" for o in outcomes[t])
            yield t, f"{n} of {len(outcomes[t])} cases did not pass in the last make test"


def _report(item, fig, views, library):
    if not os.path.isfile(fig.path(item["path"])):
        yield item["path"], "not made"


EVIDENCE = {"cell": _cell, "corner": _corner, "view": _view, "usage": _usage, "check": _check, "report": _report}
assert set(EVIDENCE) == set(spec.KINDS), "every kind of verify/spec.py has one evidence check"


# ---------------------------------------------------------------- the list

def target_rows(repo=REPO, spec_dir=spec.SPEC):
    kit, targets = spec.targets(spec_dir)
    fig = figures.Figures(repo)
    return [Row(t["id"], s, w) for t in targets for s, w in EVALUATORS[t["figure"]](t, fig, kit)]


def brief_rows(repo=REPO, spec_dir=spec.SPEC, test_results=None):
    """[(item, [Row])] for every item of the brief (test_results: see figures.Figures)."""
    views, items = spec.brief(spec_dir)
    fig = figures.Figures(repo, test_results)
    library = figures.repo_cells(repo)
    return [(i, [Row(i["id"], s, w) for s, w in EVIDENCE[i["kind"]](i, fig, views, library)]) for i in items]


def rows(repo=REPO, spec_dir=spec.SPEC, test_results=None):
    return target_rows(repo, spec_dir) + [r for _, rs in brief_rows(repo, spec_dir, test_results) for r in rs]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--repo", default=REPO, help="the checkout whose measurements are read")
    ap.add_argument("--spec", default=None, help="the spec folder (default: <repo>/spec)")
    ap.add_argument("--test-results", default=None,
                    help="JUnit XML of the last make test (default: <build>/tests.xml)")
    a = ap.parse_args()
    try:
        rs = rows(a.repo, a.spec or os.path.join(a.repo, "spec"), a.test_results)
    except (spec.SpecError, spice.SimError) as e:
        print(f"unmet: {e}", file=sys.stderr)
        return 2
    for r in rs:
        print(r.line())
    print(f"unmet: {len(rs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
