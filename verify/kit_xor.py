"""No Birdiv cell may be a kit cell copied or renamed: a KLayout XOR of
diffusion (Activ), poly (GatPoly) and first metal (Metal1) against every
cell of the kit's sg13g2_stdcell library, aligned at the origin, must find
no cell equal to ours.
usage: kit_xor.py GDS [GDS...] [--kit KIT.gds]
Prints each pair found equal; exit 1 if any, 0 if none, 2 when there is
nothing to compare (a kit without these layers or cells, a GDS without one
top cell, a cell with no shape on them): a comparison of nothing is not a
pass."""
import argparse
import os
import sys

import klayout.db as kdb

import tech

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds",
                   "sg13g2_stdcell.gds")


LAYERS = ("Activ", "GatPoly", "Metal1")


class NothingToCompare(Exception):
    pass


def regions(layout, cell, t):
    out = []
    for name in LAYERS:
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
    try:
        kit.read(a.kit)
        missing = [n for n in LAYERS if kit.find_layer(*t.layer(n)) is None]
        if missing:
            raise NothingToCompare(f"{a.kit}: no layer {', '.join(missing)}")
        # Kit cells in nm-independent form: their shapes scaled to our database unit below.
        # (a kit cell with no shape on these layers cannot be told from another: left out)
        kit_cells = [(c.name, rs) for c in kit.each_cell() if not c.is_ghost_cell()
                     for rs in [regions(kit, c, t)] if not all(r.is_empty() for r in rs)]
        if not kit_cells:
            raise NothingToCompare(f"{a.kit}: no cell with shapes on {', '.join(LAYERS)}")
    except (NothingToCompare, RuntimeError) as e:
        print(f"kit_xor: {e}")
        return 2
    equal = 0
    for path in a.gds:
        ly = kdb.Layout()
        try:
            ly.read(path)
            tops = ly.top_cells()
            if len(tops) != 1:
                raise NothingToCompare(f"{path}: {len(tops)} top cells, want 1")
            ours = regions(ly, tops[0], t)
            if all(r.is_empty() for r in ours):
                raise NothingToCompare(f"{path}: {tops[0].name} has no shape on {', '.join(LAYERS)}")
        except (NothingToCompare, RuntimeError) as e:
            print(f"kit_xor: {e}")
            return 2
        for top in tops:
            scale = kit.dbu / ly.dbu
            for name, theirs in kit_cells:
                if all(((r.transformed(kdb.ICplxTrans(scale)) ^ o).is_empty()) for r, o in zip(theirs, ours)):
                    print(f"EQUAL: {top.name} ({path}) == kit {name}")
                    equal += 1
    print(f"kit_xor: {len(a.gds)} files against {len(kit_cells)} kit cells, {equal} equal")
    return 1 if equal else 0


if __name__ == "__main__":
    sys.exit(main())
