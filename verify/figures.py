"""Readers of the committed measurements that the list of what is not met
(verify/unmet.py) compares with spec/: the reports' JSON files, the LEF
sizes, the Liberty pin capacitances and the cell netlists' nodes. Each
reader returns None where nothing has been measured, so that a missing
figure is a row of the list and never a pass."""
import json
import os
import xml.etree.ElementTree as ET

import cellinfo
import liberty_check
import spec


class Figures:
    """The measurements of one checkout (repo), read once each."""

    def __init__(self, repo, test_results=None):
        """test_results: the JUnit file of the last `make test` (default
        <build>/tests.xml), or False to judge check items by their test
        functions only (for a test that runs inside that very session)."""
        self.repo = repo
        self._json = {}
        self._text = {}
        build = os.environ.get("BIRDIV_BUILD") or os.path.join(repo, "build")
        self.test_results_path = os.path.join(build, "tests.xml") if test_results is None else test_results
        self._results = None

    def path(self, *parts):
        return os.path.join(self.repo, *parts)

    def text(self, rel):
        """The text of the checkout's file `rel`, or None when it is absent;
        each file is read once (the Liberty files are read for every cell)."""
        if rel not in self._text:
            p = self.path(rel)
            self._text[rel] = open(p).read() if os.path.isfile(p) else None
        return self._text[rel]

    def test_outcomes(self):
        """{"tests/test_x.py::test_f": [outcome of each case]} from the last
        `make test` (pytest's JUnit XML; outcome passed, failed or skipped),
        None when there is no such file. A file that is not JUnit XML, or
        holds no test case, is an error: it is no evidence either way."""
        if self._results is None:
            p = self.test_results_path
            if not os.path.isfile(p):
                return None
            try:
                root = ET.parse(p).getroot()
            except ET.ParseError as e:
                raise spec.SpecError(f"{p}: not JUnit XML ({e})")
            out = {}
            for case in root.iter("testcase"):
                cls, name = case.get("classname"), case.get("name")
                if not cls or not name:
                    raise spec.SpecError(f"{p}: a testcase without classname or name")
                test = cls.replace(".", "/") + ".py::" + name.split("[", 1)[0]
                bad = {c.tag for c in case} & {"failure", "error", "skipped"}
                outcome = "failed" if bad & {"failure", "error"} else "skipped" if bad else "passed"
                out.setdefault(test, []).append(outcome)
            if not out:
                raise spec.SpecError(f"{p}: no test case in it")
            self._results = out
        return self._results

    def report(self, name):
        """reports/<name>.json, or None when it was never made."""
        if name not in self._json:
            p = self.path("reports", name + ".json")
            try:
                self._json[name] = json.load(open(p)) if os.path.isfile(p) else None
            except ValueError as e:
                raise spec.SpecError(f"{p}: not JSON ({e})")
        return self._json[name]

    # ------------------------------------------------------------ speed
    def fmax(self, cell, mode, corner):
        """fmax in Hz of `cell` dividing in `mode` ("2" or "3") at `corner`
        (reports/ftoggle.json, char/ftoggle.py), or None."""
        for r in (self.report("ftoggle") or {}).get("results", []):
            if r["cell"] == cell and str(r["mode"]) == mode and r["corner"] == corner:
                return r.get("fmax_hz")
        return None

    def rated_scan(self, cell, corner):
        """The rated-clock scan of a TMR cell at a corner (reports/qcrit.json
        rated_clock, inject/rated.py), or None when none ran."""
        return (self.report("qcrit") or {}).get("rated_clock", {}).get(cell, {}).get(corner)

    def rated_clock(self, cell, corner):
        """The rated clock of a TMR cell, Hz, or None (not scanned, or no
        clock passed the strike protocol)."""
        e = self.rated_scan(cell, corner)
        return e.get("rated_hz") if e else None

    def fmin(self, cell, corner):
        e = (self.report("fmin") or {}).get("cells", {}).get(cell, {}).get(corner)
        return e.get("fmin_hz") if e else None

    # ------------------------------------------------------------ area, power, pins
    def lef_area(self, lef, macro):
        """Area in um2 of MACRO `macro` in a LEF file (its SIZE), or None."""
        try:
            w, h = cellinfo.lef_macro_size(lef, macro)
        except (OSError, ValueError):
            return None
        return float(w) * float(h)

    def cell_area(self, cell):
        return self.lef_area(self.path("lef", cell + ".lef"), cell)

    def copy_swing(self, cell, corner):
        """(fraction of VDD, node, lowest V, highest V) of the storage node of
        a TMR copy that stays furthest from a rail, unstruck (reports/
        swing.json, inject.py --swing), or None when not measured."""
        e = (self.report("swing") or {}).get("cells", {}).get(cell, {}).get(corner)
        if not e or not e.get("nodes"):
            return None
        vdd = e["vdd"]
        return max((max(lo / vdd, (vdd - hi) / vdd), n, lo, hi) for n, (lo, hi) in sorted(e["nodes"].items()))

    def kit_area(self, kit):
        return self.lef_area(spec.kit_lef(kit), kit["toggle"])

    def power(self, cell, corner):
        """Power at the datasheet rate with the clock pin's charge, W
        (reports/power.json, char/datasheet.py), or None."""
        for r in (self.report("power") or {}).get("results", []):
            if r["cell"] == cell and r["corner"] == corner:
                return r.get("total_w")
        return None

    def liberty(self, suffix):
        """The library group of liberty/birdiv_<suffix>.lib, parsed once by the
        project's Liberty reader (verify/liberty_check.py), or None."""
        key = "liberty " + suffix
        if key not in self._json:
            text = self.text(f"liberty/birdiv_{suffix}.lib")
            self._json[key] = liberty_check.parse(text).children[0] if text is not None else None
        return self._json[key]

    def liberty_cell(self, suffix, cell):
        """The `cell (name)` group at one corner, or None."""
        lib = self.liberty(suffix)
        found = lib.find("cell", cell) if lib else []
        return found[0] if found else None

    def pin_cap_ff(self, suffix, cell, pin):
        """capacitance of `pin` of `cell` in liberty/birdiv_<suffix>.lib, fF, or None."""
        group = self.liberty_cell(suffix, cell)
        pins = group.find("pin", pin) if group else []
        if not pins or "capacitance" not in pins[0].attrs:
            return None
        value, unit = self.liberty(suffix).attrs["capacitive_load_unit"][0]
        return float(pins[0].attrs["capacitance"]) * float(value) * {"ff": 1.0, "pf": 1e3}[unit.lower()]

    # ------------------------------------------------------------ radiation
    def qcrit_table(self, cell, corner):
        """The committed Qcrit table of `cell` at `corner` (extracted), or None."""
        e = (self.report("qcrit") or {}).get("cells", {}).get(cell, {}).get("extracted", {})
        return e.get("corners", {}).get(corner)

    # ------------------------------------------------------------ CI
    def ci(self, cores):
        """The fresh-clone .ci/run measured on `cores` cores (reports/ci.json
        keeps one run per core count, verify/ci_report.py), or None."""
        runs = (self.report("ci") or {}).get("runs", [])
        run = next((r for r in runs if r.get("cores") == cores), None)
        if run is not None and not all(isinstance(run.get(k), (int, float)) for k in ("wall_s", "cpu_s")):
            raise spec.SpecError(f"{self.path('reports', 'ci.json')}: the {cores}-core run has no wall_s and cpu_s")
        return run


def repo_cells(repo):
    return cellinfo.library_cells(os.path.join(repo, "cells"))
