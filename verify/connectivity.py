"""Net extraction of one flat cell with klayout.db, shared by the checks that
need nets but not devices (rails_check.py, spacing.py). Conductors: Metal3
-Via2- Metal2 -Via1- Metal1 -Cont- diffusion (Activ outside GatPoly); an n-tap (that
diffusion in NWell, outside pSD) also joins NWell. Layers come from the tech file."""
import klayout.db as kdb

LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "NWell", "pSD")


def load_flat(gds, topcell):
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.cell(topcell)
    if top is not None:
        top.flatten(True)
    return ly, top


def extract(ly, top, t):
    """(l2n, regions by layer name incl. 'diff', layer indexes by name)."""
    li = {n: ly.layer(*t.layer(n)) for n in LAYERS + ("Metal1.txt", "Metal2.txt")}
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    reg = {n: l2n.make_layer(li[n], n) for n in LAYERS}
    # Diffusion conducts only outside gates (a channel is no wire).
    diff = reg["Activ"] - reg["GatPoly"]
    l2n.register(diff, "diff")
    ntap = (diff & reg["NWell"]) - reg["pSD"]
    l2n.register(ntap, "ntap")
    conductors = [reg["Metal3"], reg["Via2"], reg["Metal2"], reg["Via1"], reg["Metal1"], reg["Cont"], diff, ntap, reg["NWell"]]
    for c in conductors:
        l2n.connect(c)
    for a, b in zip(conductors, conductors[1:]):
        l2n.connect(a, b)
    l2n.extract_netlist()
    reg["diff"] = diff
    return l2n, reg, li
