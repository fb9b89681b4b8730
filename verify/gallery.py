"""Every library cell in one GDS, each standing alone, so that one run of the
kit's DRC checks each cell as a run on the cell by itself does: top cell
`birdiv_gallery`, the cells in a row, GAP um apart (further than any rule of
the kit's deck reaches between shapes of a logic cell: the latch-up rules
LU.a/b reach 20 um). verify/drc.py --cells then counts each marker against
the cell it lies on (verify/cells_report.py).

usage: gallery.py OUT.gds CELL... [--build DIR] [--gap UM]
Also writes OUT.json: {"gap_um": GAP, "cells": {cell: [left, bottom, right, top]}},
each cell's placed extent (all its shapes, not only the outline) in um.
Run by the kit's Python (klayout.db)."""
import argparse
import json
import os
import sys

import klayout.db as kdb

import tech
from abutment_array import read_cells

GAP_UM = 40.0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("out")
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--build", default=tech.build_dir())
    ap.add_argument("--gap", type=float, default=GAP_UM)
    a = ap.parse_args()
    ly = kdb.Layout()
    ly.dbu = 0.001
    read_cells(ly, a.build, a.cells, "gallery")
    top = ly.create_cell("birdiv_gallery")
    boxes, x = {}, 0.0
    for name in a.cells:
        c = ly.cell(name)
        ext = c.dbbox()
        dx = x - ext.left
        top.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(dx, 0.0)))
        boxes[name] = [round(v, 4) for v in (ext.left + dx, ext.bottom, ext.right + dx, ext.top)]
        x += ext.width() + a.gap
    ly.write(a.out)
    with open(os.path.splitext(a.out)[0] + ".json", "w") as f:
        json.dump({"gap_um": a.gap, "cells": boxes}, f, indent=1)
    print(f"gallery: {a.out}: {len(a.cells)} cells, {a.gap:g} um apart")
    return 0


if __name__ == "__main__":
    sys.exit(main())
