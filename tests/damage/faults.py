"""DELIBERATE TEST FAULTS (tests only; no product script breaks a layout):
write a copy of a cell GDS with one fault planted, so the tests can prove
that the kit's DRC and LVS catch it (tests/test_damage.py, test_drc.py).
Each option breaks one thing, named below.
usage: faults.py IN.gds OUT.gds [--route R] (--remove-contact NET | --m1-space-cut |
                                              --swap-labels A B | --cut-net NET)
  --remove-contact NET  delete the net's only Cont shape (fails if it has more,
                        since then removing one would change nothing in LVS)
  --m1-space-cut        move the facing edge of one Metal1 shape so the gap to a
                        shape of another net is M1_b - 0.01 um (below the rule)
  --swap-labels A B     exchange two pin labels (two inputs swapped)
  --cut-net NET         delete the net's wiring (Metal1/Via1/Metal2 not over a
                        contact), leaving its devices' landings apart: a cut node
Nets come from the .route file (default: IN with .route)."""
import argparse
import os
import sys

import klayout.db as kdb

import route
import tech


def find_box(cell, li, r):
    for s in cell.shapes(li).each():
        if s.is_box() and s.box == kdb.Box(*r):
            return s
    return None


def remove_contact(rt, net):
    conts = [x[2:] for x in rt.rects if x[0] == "Cont" and x[1] == net]
    if len(conts) != 1:
        sys.exit(f"damage: net {net} has {len(conts)} Cont shapes, need exactly 1")
    return "Cont", conts[0], None


def gap(a, b):
    """(distance, axis) for two boxes that face each other along x or y with a
    positive parallel run; None for overlapping or only-diagonal pairs."""
    if min(a[3], b[3]) > max(a[1], b[1]):          # y projections overlap
        g = max(b[0] - a[2], a[0] - b[2])
        return (g, "x") if g > 0 else None
    if min(a[2], b[2]) > max(a[0], b[0]):
        g = max(b[1] - a[3], a[1] - b[3])
        return (g, "y") if g > 0 else None
    return None


def m1_space_cut(rt, t):
    target = t.nm(t.rules["M1_b"]) - 10
    wide = t.nm(t.rules["M1_e_w"])
    # Shapes wider than M1_e_w fall under M1.e, not M1.b: leave rails alone.
    m1 = [x for x in rt.rects if x[0] == "Metal1"
          and min(x[4] - x[2], x[5] - x[3]) <= wide]
    cands = []
    for a in m1:
        for b in m1:
            if a[1] != b[1]:
                g = gap(a[2:], b[2:])
                if g and g[0] > target:
                    cands.append((g[0], g[1], a, b))
    for g, axis, a, b in sorted(cands):
        box = list(a[2:])
        d = g - target
        if axis == "x":
            if box[2] <= b[2]: box[2] += d
            else: box[0] -= d
        else:
            if box[3] <= b[3]: box[3] += d
            else: box[1] -= d
        nb = kdb.Box(*box)
        # Skip moves that would short to (touch) a shape of any other net.
        if all(x[1] == a[1] or not nb.touches(kdb.Box(*x[2:])) for x in m1):
            print(f"damage: Metal1 {a[1]} {a[2:]} -> {tuple(box)}, gap to {b[1]} {g} -> {target} nm")
            return "Metal1", a[2:], box
    sys.exit("damage: no Metal1 pair of different nets to bring below M1_b")


def rewrite(a, t, rt):
    """--swap-labels and --cut-net: edits of several shapes at once."""
    ly = kdb.Layout()
    ly.read(a.gds_in)
    top = ly.cell(rt.cell)
    top.flatten(True)
    scale = 1 / (ly.dbu * 1000)
    if a.swap_labels:
        x, y = a.swap_labels
        hits = 0
        for li in ly.layer_indexes():
            for s in top.shapes(li).each():
                if s.is_text() and s.text_string in (x, y):
                    s.text_string = y if s.text_string == x else x
                    hits += 1
        if hits < 2:
            sys.exit(f"damage: labels {x} and {y} not both found")
        print(f"damage: swapped labels {x} and {y} ({hits} texts)")
    else:
        conts = [kdb.Box(*[round(v * scale) for v in r[2:]]) for r in rt.rects if r[0] == "Cont" and r[1] == a.cut_net]
        removed = 0
        for layer in ("Metal1", "Via1", "Metal2", "Metal2.pin"):
            li = ly.layer(*t.layer(layer))
            for r in rt.rects:
                if r[0] != layer or r[1] != a.cut_net:
                    continue
                box = kdb.Box(*[round(v * scale) for v in r[2:]])
                if any(box.contains(c.center()) for c in conts):
                    continue  # a landing over a contact stays: the devices keep their terminals
                s = find_box(top, li, [round(v * scale) for v in r[2:]])
                if s is not None:
                    top.shapes(li).erase(s)
                    removed += 1
        if removed == 0:
            sys.exit(f"damage: net {a.cut_net} has no wiring to cut")
        print(f"damage: cut net {a.cut_net} ({removed} shapes removed)")
    ly.write(a.gds_out)
    return 0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds_in"); ap.add_argument("gds_out")
    ap.add_argument("--route")
    m = ap.add_mutually_exclusive_group(required=True)
    m.add_argument("--remove-contact", metavar="NET")
    m.add_argument("--m1-space-cut", action="store_true")
    m.add_argument("--swap-labels", nargs=2, metavar=("A", "B"))
    m.add_argument("--cut-net", metavar="NET")
    a = ap.parse_args()
    t = tech.load()
    rt = route.Route(a.route or os.path.splitext(a.gds_in)[0] + ".route")
    if a.swap_labels or a.cut_net:
        return rewrite(a, t, rt)
    layer, old, new = remove_contact(rt, a.remove_contact) if a.remove_contact \
        else m1_space_cut(rt, t)
    ly = kdb.Layout()
    ly.read(a.gds_in)
    top = ly.cell(rt.cell)
    top.flatten(True)  # the route lists flat shapes; match them in one cell
    scale = 1 / (ly.dbu * 1000)  # nm -> database units
    li = ly.layer(*t.layer(layer))
    s = find_box(top, li, [round(v * scale) for v in old])
    if s is None:
        sys.exit(f"damage: {layer} {old} from the route is not in the GDS")
    if new is None:
        top.shapes(li).erase(s)
        print(f"damage: removed {layer} {old}")
    else:
        s.box = kdb.Box(*[round(v * scale) for v in new])
    ly.write(a.gds_out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
