"""Check that a GDS holds exactly the shapes its .route file lists: per layer
the multiset of rectangles (flattened, nm) and the labels. This catches a GDS
writer that drops, duplicates, shifts or mis-layers a shape.
usage: gds_readback.py GDS ROUTE   (exit 1 on any difference)"""
import sys
from collections import Counter

import klayout.db as kdb

import route
import tech


def gds_shapes(gds, top, t):
    """(rect Counter, label Counter, problems) from the flattened top cell."""
    ly = kdb.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        return Counter(), Counter(), [f"top cell {top} not in {gds}"]
    rects, labels, bad = Counter(), Counter(), []
    dbu_nm = ly.dbu * 1000
    nm = lambda v: int(round(v * dbu_nm))
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        name = t.layer_name(info.layer, info.datatype)
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s, tr = it.shape(), it.trans()
            it.next()
            if name is None:
                bad.append(f"shape on layer {info.layer}/{info.datatype} not in the tech file")
            elif s.is_text():
                tx = s.text.transformed(tr)
                labels[(name, tx.string, nm(tx.x), nm(tx.y))] += 1
            elif s.is_box() or s.is_polygon() or s.is_path():
                poly = s.polygon.transformed(tr)
                if not poly.is_box():
                    bad.append(f"{name}: non-rectangle {poly}")
                    continue
                b = poly.bbox()
                rects[(name, nm(b.left), nm(b.bottom), nm(b.right), nm(b.top))] += 1
    return rects, labels, bad


def main():
    if len(sys.argv) != 3:
        print(__doc__); return 2
    gds, rpath = sys.argv[1:]
    t = tech.load()
    r = route.Route(rpath)
    want_r = Counter((x[0],) + tuple(x[2:]) for x in r.rects)
    want_l = Counter(r.labels)
    got_r, got_l, bad = gds_shapes(gds, r.cell, t)
    diffs = list(bad)
    for what, want, got in (("rect", want_r, got_r), ("label", want_l, got_l)):
        for k, n in (want - got).items():
            diffs.append(f"in route, not in GDS ({n}x): {what} {' '.join(map(str, k))}")
        for k, n in (got - want).items():
            diffs.append(f"in GDS, not in route ({n}x): {what} {' '.join(map(str, k))}")
    for d in diffs:
        print(d)
    print(f"readback {r.cell}: {sum(want_r.values())} rects, {sum(want_l.values())} labels, "
          f"{len(diffs)} differences")
    return 1 if diffs else 0


if __name__ == "__main__":
    sys.exit(main())
