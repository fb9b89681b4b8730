#!/usr/bin/env python3
"""Check a Liberty file against a fresh simulation: for each cell, its first
timing arc is re-simulated on the extracted netlist at a point between the
table's indices (input slew halfway between indices 1 and 2, load halfway
between 2 and 3), and cell_rise and cell_fall must agree within 10 % with the
table read the way STA reads it (bilinear interpolation).

    python3 verify/liberty_check.py LIB --corner typ [--cells A,B] [--build build]

Prints one line per cell and exits 1 when any cell is off (a Liberty file
with a delay halved must fail here)."""
from __future__ import annotations

import argparse
import os
import re
import sys

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(REPO, "char"), os.path.join(REPO, "sim")]
import cells  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

TOLERANCE = 0.10
SLEW_AT, LOAD_AT = 1.5, 2.5   # fractional table positions of the re-simulated point


class Group:
    def __init__(self, kind, name):
        self.kind, self.name = kind, name
        self.attrs, self.children = {}, []

    def find(self, kind, name=None):
        return [g for g in self.children if g.kind == kind and (name is None or g.name == name)]


_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def parse(text):
    """A small Liberty reader: groups `kind (name) { ... }`, simple attributes
    `a : v;` and complex attributes `a (v, ...);`."""
    toks = [m.group(2) or m.group(3) or m.group(5) for m in _TOKEN.finditer(text)
            if not m.group(1) and not m.group(4)]
    toks = [t for t in toks if t is not None]
    root, stack, i = Group("root", ""), [], 0
    cur = root
    while i < len(toks):
        t = toks[i]
        if t == "}":
            cur = stack.pop()
            i += 1
        elif i + 1 < len(toks) and toks[i + 1] == ":":
            cur.attrs[t] = toks[i + 2].strip('"')
            i += 4 if i + 3 < len(toks) and toks[i + 3] == ";" else 3
        elif i + 1 < len(toks) and toks[i + 1] == "(":
            j, args = i + 2, []
            while toks[j] != ")":
                if toks[j] != ",":
                    args.append(toks[j].strip('"'))
                j += 1
            if j + 1 < len(toks) and toks[j + 1] == "{":
                g = Group(t, args[0] if args else "")
                cur.children.append(g)
                stack.append(cur)
                cur = g
                i = j + 2
            else:
                cur.attrs.setdefault(t, []).append(args)
                i = j + 2 if j + 1 < len(toks) and toks[j + 1] == ";" else j + 1
        else:
            i += 1
    return root


def table(g):
    rows = g.attrs["values"][0]
    return [[float(x) for x in r.split(",")] for r in rows]


def at(xs, pos):
    lo = int(pos)
    return xs[lo] + (pos - lo) * (xs[lo + 1] - xs[lo])


def interpolate(tab, slews, loads, slew, load):
    """Bilinear interpolation of a 2-D table (rows: slew, columns: load)."""
    i = max(k for k in range(len(slews) - 1) if slews[k] <= slew)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= load)
    fs = (slew - slews[i]) / (slews[i + 1] - slews[i])
    fl = (load - loads[j]) / (loads[j + 1] - loads[j])
    top = tab[i][j] * (1 - fl) + tab[i][j + 1] * fl
    bot = tab[i + 1][j] * (1 - fl) + tab[i + 1][j + 1] * fl
    return top * (1 - fs) + bot * fs


def first_arc(lib, cell):
    """(related pin, output pin, {cell_rise, cell_fall} 2-D tables in ns) of the cell's first arc."""
    lib_group = lib.children[0]
    cg = lib_group.find("cell", cell)
    if not cg:
        raise spice.SimError(f"no cell {cell} in the Liberty file")
    for pin in cg[0].find("pin"):
        for tg in pin.find("timing"):
            if "timing_type" in tg.attrs and tg.attrs["timing_type"] not in ("rising_edge", "combinational"):
                continue
            tabs = {k: table(tg.find(k)[0]) for k in ("cell_rise", "cell_fall")}
            return tg.attrs["related_pin"], pin.name, tabs
    return None


def check_cell(lib, cell, corner_name, build):
    arc = first_arc(lib, cell)
    if arc is None:
        return None
    rel, out, tabs = arc
    spec = cells.spec(cell)
    b = measure.Bench(spec, spice.corner(corner_name), spice.extracted_path(cell, build))
    loads = measure.loads(spec.drive)
    slew, load = at(measure.SLEWS, SLEW_AT), at(loads, LOAD_AT)
    if spec.kind == "comb":
        arcs = [a for a in cells.comb_arcs(spec) if a[0] == rel and a[1] == out]
        got = measure.comb_point(b, arcs[0], slew, load)
    else:
        got = measure.seq_point(b, slew, load)
    errs = {}
    for k in ("cell_rise", "cell_fall"):
        want = interpolate(tabs[k], measure.SLEWS, loads, slew, load) * 1e-9
        errs[k] = (got[k] - want) / want
    return rel, out, errs, got


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("lib")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--cells", default=None)
    ap.add_argument("--build", default=os.path.join(REPO, "build"))
    a = ap.parse_args()
    lib = parse(open(a.lib).read())
    names = a.cells.split(",") if a.cells else [g.name for g in lib.children[0].find("cell")] if lib.children else []
    if not names:   # nothing checked is not a pass
        print(f"{a.lib}: no cell to check")
        sys.exit(2)
    bad = 0
    for cell in names:
        try:
            r = check_cell(lib, cell, a.corner, a.build)
        except spice.SimError as e:
            print(f"{cell}: ERROR {e}")
            bad += 1
            continue
        if r is None:
            # tie, tap, fill and decap cells have none; a gate or register without one is wrong
            timed = cells.spec(cell).kind in ("comb", "dff", "toggle", "div23")
            print(f"{cell}: no timing arc" + (": ERROR, its kind has one" if timed else ""))
            bad += timed
            continue
        rel, out, errs, _ = r
        ok = all(abs(e) <= TOLERANCE for e in errs.values())
        bad += not ok
        print(f"{cell}: {rel}->{out} " + " ".join(f"{k} {e * 100:+.1f}%" for k, e in errs.items())
              + ("" if ok else f"  OFF by more than {TOLERANCE * 100:.0f}%"), flush=True)
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
