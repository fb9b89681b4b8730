"""No Birdiv cell may be a kit cell copied or renamed: a KLayout XOR of
diffusion (Activ), poly (GatPoly) and first metal (Metal1) against every
cell of the kit's sg13g2_stdcell library, aligned at the origin, must find
no cell equal to ours.
usage: kit_xor.py GDS [GDS...] [--kit KIT.gds]
Prints each pair found equal; exit 1 if any, 0 if none."""
import argparse
import os
import sys

import klayout.db as kdb

import tech

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds",
                   "sg13g2_stdcell.gds")


def regions(layout, cell, t):
    out = []
    for name in ("Activ", "GatPoly", "Metal1"):
        li = layout.find_layer(*t.layer(name))
        r = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        out.append(r.merged())
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds", nargs="+")
    ap.add_argument("--kit", default=KIT)
    a = ap.parse_args()
    t = tech.load()
    kit = kdb.Layout()
    kit.read(a.kit)
    # Kit cells in nm-independent form: their shapes scaled to our database unit below.
    kit_cells = [(c.name, regions(kit, c, t)) for c in kit.each_cell() if not c.is_ghost_cell()]
    equal = 0
    for path in a.gds:
        ly = kdb.Layout()
        ly.read(path)
        for top in ly.top_cells():
            ours = regions(ly, top, t)
            scale = kit.dbu / ly.dbu
            for name, theirs in kit_cells:
                if all(((r.transformed(kdb.ICplxTrans(scale)) ^ o).is_empty()) for r, o in zip(theirs, ours)):
                    print(f"EQUAL: {top.name} ({path}) == kit {name}")
                    equal += 1
    print(f"kit_xor: {len(a.gds)} files against {len(kit_cells)} kit cells, {equal} equal")
    return 1 if equal else 0


if __name__ == "__main__":
    sys.exit(main())
