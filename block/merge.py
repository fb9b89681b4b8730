"""Merge the routed demonstrator block into one GDS with the real cell layouts.

usage: $PYTHON_EXE block/merge.py [--def F] [--out F] [--build DIR] [--top NAME]
  defaults: BUILD/block/demo89.def -> BUILD/block/demo89.gds, BUILD=<repo>/build

KLayout's DEF reader does the work: the routing, vias and special nets of the
DEF are drawn on the kit's GDS layers as the kit's own KLayout LEF/DEF layer
map ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map) names them
(Metal3 30/0, Via2 29/0, ...), the DEF pins become pin shapes (purpose 2)
and their names texts on the text purpose (Metal3 30/25, Metal1 8/25, ...),
which is where the kit's LVS deck reads port names. Every component is
resolved to its FOREIGN layout, build/<cell>.gds, never to the LEF abstract;
a cell whose GDS is missing or empty is an error. Nothing is drawn here that
the DEF does not say. The cells' own texts are left out of the block (every
polygon is kept): see the comment at the write. Exit 0 written, 2 bad input."""
import argparse
import os
import sys

import klayout.db as kdb

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(REPO, "verify"))
import cellinfo  # noqa: E402  (library_cells)
import tech  # noqa: E402  (layer numbers from tech/tall12.tech)


def fail(msg):
    print(f"merge: {msg}")
    sys.exit(2)


def need(path):
    if not os.path.isfile(path):
        fail(f"{path} not found")
    return path


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default=os.path.join(REPO, "build"))
    ap.add_argument("--def", dest="defpath", default=None)
    ap.add_argument("--out", default=None)
    ap.add_argument("--top", default="demo89")
    a = ap.parse_args()
    blk = os.path.join(a.build, "block")
    defpath = need(a.defpath or os.path.join(blk, a.top + ".def"))
    out = a.out or os.path.join(blk, a.top + ".gds")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.path.join(pdk, "ihp-sg13g2")
    mapfile = need(os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.map"))
    need(os.path.join(REPO, "cells", "LIBRARY"))
    cells = cellinfo.library_cells()
    lefs = [need(os.path.join(kit, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")),
            need(os.path.join(a.build, "tall12.tech.lef"))]
    lefs += [need(os.path.join(a.build, c + ".lef")) for c in cells]
    gdss = [need(os.path.join(a.build, c + ".gds")) for c in cells]

    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = mapfile
    cfg.read_lef_with_def = False
    cfg.lef_files = lefs
    cfg.macro_layout_files = gdss
    cfg.macro_resolution_mode = 2          # always the FOREIGN layout, never LEF geometry
    cfg.produce_pins = True
    cfg.produce_labels = True
    cfg.dbu = 0.001
    ly = kdb.Layout()
    ly.read(defpath, opt)

    top = ly.cell(a.top)
    if top is None:
        fail(f"{defpath}: no design {a.top}")
    # Every placed master must have come in with its real layout (devices).
    activ = ly.find_layer(*tech.load().layer("Activ"))
    used = {ly.cell(ci).name for ci in top.each_child_cell()}
    if not used & set(cells):
        fail(f"{defpath}: no library cell placed")
    for name in sorted(used):
        c = ly.cell(name)
        if name not in cells:
            continue                       # via cells of the DEF (VIA_Via1_XY, ...)
        bbox = c.dbbox()
        if bbox.empty():
            fail(f"{name}: no layout read from {os.path.join(a.build, name + '.gds')}")
        if name not in ("fill1", "fill2", "fill4", "tap") and (
                activ is None or c.dbbox_per_layer(activ).empty()):
            fail(f"{name}: merged cell has no Activ (LEF abstract instead of the GDS?)")
    # The cells' own pin texts (A, Y, CLK, VDD, ...) stay out of the block:
    # the kit deck runs flat by default, so they would land on the block's
    # nets beside its port labels ("A,IN" for port IN) and its strict port
    # check (flag_missing_ports) fails on every signal port although the
    # netlists match. Only texts go; every polygon of every cell is kept, and
    # no text means no name-based joining either way.
    n_txt = 0
    for name in sorted(used & set(cells)):
        c = ly.cell(name)
        for li in ly.layer_indexes():
            texts = [s for s in c.shapes(li).each(kdb.Shapes.STexts)]
            n_txt += len(texts)
            for s in texts:
                c.shapes(li).erase(s)
    ly.write(out)
    n_inst = sum(1 for i in top.each_inst() if i.cell.name in cells)
    print(f"merge: {out}: top {a.top}, {n_inst} instances of {len(used & set(cells))} library cells, "
          f"bbox {top.dbbox()}, {n_txt} cell-level texts left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
