"""Build an abutment test array `birdiv_array` from cell GDS files, so DRC can
see every cell next to every other and next to its mirror image.
usage: abutment_array.py OUT.gds CELL... [--build DIR] [--labels cells|none]
                [--spice OUT.cdl] [--cells-dir DIR]
  row 0: the cells side by side, no gaps, a `tap` cell at each end (the
         library's; a build without build/tap.gds is an error, not a row
         without its substrate and well ties);
  row 1: the same, mirrored about the x axis (MX), below row 0: shares VSS;
  row 2: unmirrored, below row 1: shares VDD with row 1.
--labels none strips all text from the cells, so no cell-level label can join
nets by name (every cell carries its own VDD/VSS/A/Y texts).
The top cell always gets one Metal1.txt label per distinct rail net (RAILS):
VDD_R0 on row 0's VDD rail, VSS on the rail rows 0 and 1 share (row 2's VSS
rail joins it through the substrate: every p-tap is on it), VDD_R12 on the
VDD rail rows 1 and 2 share. These are the array's top-level ports.
--spice OUT.cdl also writes the matching schematic from cells/<cell>.net:
`.subckt birdiv_array` with exactly the RAILS nets as ports, every signal pin
its own internal net. Compare with plain lvs.py (default simplify): the deck's
strict port mode then finds every schematic port labelled in the layout."""
import argparse
import os
import sys

import klayout.db as kdb

import cellinfo
import tech


def outline_width(ly, cell, t):
    """Cell width from its prBoundary (shapes may overhang the outline)."""
    box = cell.dbbox_per_layer(ly.layer(*t.layer("prBoundary")))
    if box.empty():
        sys.exit(f"array: {cell.name} has no prBoundary")
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        sys.exit(f"array: {cell.name} outline does not start at 0,0: {box}")
    return box.width()


def subckt_pins(path, name):
    pins = cellinfo.subckt_pins(path, name)
    if pins is None:
        sys.exit(f"array: no .subckt {name} in {path}")
    return pins


# Rail nets: name -> (row whose rail carries the label, which rail of that row).
# Row r's VDD net name is row_vdd(r); VSS is one net everywhere.
RAILS = {"VDD_R0": (0, "VDD"), "VDD_R12": (1, "VDD"), "VSS": (0, "VSS")}


def row_vdd(r):
    return "VDD_R0" if r == 0 else "VDD_R12"


def rail_label_y(t, r, rail):
    """Centre y (um) of row r's VDD or VSS rail in the array's coordinates."""
    h, w = t.tpl["row_height"], t.tpl["rail_width"]
    mirror, y0 = rows(h)[r]
    y = w / 2 if rail == "VSS" else h - w / 2      # in the cell
    return y0 - y if mirror else y0 + y


def rows(h):
    """(mirror, y of the cell origin) per row: MX at y=0 puts row 1 in -h..0
    with its VSS rail on row 0's; row 2 at -2h has its VDD on row 1's at -h."""
    return ((False, 0.0), (True, 0.0), (False, -2 * h))


def read_cells(ly, build, names, who):
    """Read BUILD/<name>.gds of each name into `ly`, each file once (cell
    names are unique); exit naming the file when one is missing or lacks
    its cell (`who` starts the message)."""
    for name in dict.fromkeys(names):
        path = os.path.join(build, name + ".gds")
        if not os.path.isfile(path):
            sys.exit(f"{who}: {path} not found")
        ly.read(path)
        if ly.cell(name) is None:
            sys.exit(f"{who}: {path} has no cell {name}")


def write_spice(out, row, cells_dir):
    text, body = [], []
    for name in dict.fromkeys(row):
        text.append(open(os.path.join(cells_dir, name + ".net")).read())
    for r in range(3):
        vdd = row_vdd(r)
        for i, name in enumerate(row):
            pins = subckt_pins(os.path.join(cells_dir, name + ".net"), name)
            nets = [vdd if p == "VDD" else "VSS" if p == "VSS" else f"r{r}c{i}_{p}"
                    for p in pins]
            body.append(f"X{r}_{i} {' '.join(nets)} {name}")
    with open(out, "w") as f:
        f.write("\n".join(text) + "\n.subckt birdiv_array " + " ".join(RAILS) + "\n"
                + "\n".join(body)
                + "\n.ends birdiv_array\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("out"); ap.add_argument("cells", nargs="+")
    ap.add_argument("--build", default=tech.build_dir())
    ap.add_argument("--labels", choices=("cells", "none"), default="cells")
    ap.add_argument("--spice", help="also write the array schematic here")
    ap.add_argument("--cells-dir", default=tech.cells_dir())
    a = ap.parse_args()
    t = tech.load()
    ly = kdb.Layout()
    ly.dbu = 0.001
    row = ["tap"] + list(a.cells) + ["tap"]
    read_cells(ly, a.build, row, "array")
    if a.labels == "none":
        for li in ly.layer_indexes():
            ly.clear_layer(li, kdb.Shapes.STexts)
    top = ly.create_cell("birdiv_array")
    h = t.tpl["row_height"]
    for mirror, y in rows(h):
        x = 0.0
        for name in row:
            c = ly.cell(name)
            tr = kdb.DTrans(kdb.DTrans.M0 if mirror else kdb.DTrans.R0, x, y)
            top.insert(kdb.DCellInstArray(c.cell_index(), tr))
            x += outline_width(ly, c, t)
    # Top-level rail labels, over the middle of the first cell of the row.
    txt = ly.layer(*t.layer("Metal1.txt"))
    x_lab = outline_width(ly, ly.cell(row[0]), t) / 2
    for net, (r, rail) in RAILS.items():
        top.shapes(txt).insert(kdb.DText(net, x_lab, rail_label_y(t, r, rail)))
    ly.write(a.out)
    if a.spice:
        write_spice(a.spice, row, a.cells_dir)
    print(f"array: {a.out}: 3 rows of {len(row)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
