"""Connectivity check for a device-less cell (tap, fill*): the kit LVS purges
circuits without devices, so its 'match' says nothing about them. This script
extracts the cell's conductors with klayout.db and checks:
  1. every label is on Metal1.txt / Metal2.txt and names a pin of the
     `.subckt TOPCELL` in NETLIST, and every pin has a label;
  2. each pin's labels sit on one net, and different pins on different nets
     (so VDD and VSS are not connected to each other);
  3. every Metal1, Metal2 and Metal3 shape belongs to a labelled net (no
     floating metal, nothing that is not part of a pin).
Conductors: Metal3 -Via2- Metal2 -Via1- Metal1 -Cont- Activ outside GatPoly; an n-tap
(that Activ in NWell, outside pSD) also joins NWell. Poly is left out: the
cells this is for have none, and a gate is no connection anyway. Layers come from the tech file (verify/tech.py).
usage: rails_check.py GDS TOPCELL [NETLIST]   (NETLIST default cells/TOPCELL.net)
exit 0 pass, 1 fail, 2 input missing."""
import os
import sys

import klayout.db as kdb

import cellinfo
import connectivity
import tech


def check(gds, topcell, netlist, t):
    """List of problems (empty = pass) and a one-line summary."""
    pins = cellinfo.subckt_pins(netlist, topcell)
    if pins is None:
        return [f"no .subckt {topcell} in {netlist}"], ""
    ly, top = connectivity.load_flat(gds, topcell)
    if top is None:
        return [f"top cell {topcell} not in {gds}"], ""
    bad = []

    # Labels: only on the text purposes the kit reads.
    labels = []  # (text, drawing layer name, DPoint)
    for idx in ly.layer_indexes():
        info = ly.get_info(idx)
        for s in top.shapes(idx).each(kdb.Shapes.STexts):
            name = t.layer_name(info.layer, info.datatype)
            if name not in ("Metal1.txt", "Metal2.txt"):
                bad.append(f"label {s.text_string!r} on {name or info} (not a text layer)")
                continue
            labels.append((s.text_string, name[:-4], s.text_dpos))

    l2n, reg, li = connectivity.extract(ly, top, t)

    # Which net each label is on (by cluster), per pin.
    pin_nets = {p: set() for p in pins}
    for text, layer, pos in labels:
        if text not in pin_nets:
            bad.append(f"label {text!r} at {pos} is not a pin of {topcell} {pins}")
            continue
        net = l2n.probe_net(reg[layer], pos)
        if net is None:
            bad.append(f"label {text!r} at {pos} is not on any {layer} shape")
            continue
        pin_nets[text].add(net.cluster_id)
    owner = {}
    for p in pins:
        ids = pin_nets[p]
        if not ids:
            bad.append(f"pin {p} has no label")
        elif len(ids) > 1:
            bad.append(f"pin {p}: its labels sit on {len(ids)} separate nets")
        for cid in ids:
            if cid in owner:
                bad.append(f"pins {owner[cid]} and {p} are one net (short)")
            else:
                owner[cid] = p

    # Every metal shape must belong to a labelled net.
    circuit = l2n.netlist().circuit_by_name(topcell)
    nets = list(circuit.each_net()) if circuit else []
    for layer in ("Metal1", "Metal2", "Metal3"):
        all_metal = kdb.Region(top.begin_shapes_rec(li[layer]))
        covered = kdb.Region()
        for net in nets:
            sh = l2n.shapes_of_net(net, reg[layer], True)
            if net.cluster_id in owner:
                covered += sh
            elif not sh.is_empty():
                bad.append(f"{layer}: a net of no pin label, bbox {sh.bbox().to_dtype(ly.dbu)}")
        rest = all_metal - covered
        if not rest.is_empty() and not any(b.startswith(layer + ":") for b in bad):
            bad.append(f"{layer}: shapes on no labelled net, bbox {rest.bbox().to_dtype(ly.dbu)}")
    summary = (f"{len(labels)} labels, {len(nets)} nets, pins "
               + ", ".join(f"{p}:{len(pin_nets[p])}" for p in pins))
    return bad, summary


def main():
    if len(sys.argv) not in (3, 4):
        print(__doc__); return 2
    gds, topcell = sys.argv[1:3]
    netlist = sys.argv[3] if len(sys.argv) == 4 else os.path.join(tech.cells_dir(),
                                                                     topcell + ".net")
    for p in (gds, netlist):
        if not os.path.isfile(p):
            print(f"rails {topcell}: not found: {p}"); return 2
    bad, summary = check(gds, topcell, netlist, tech.load())
    for b in bad:
        print(b)
    print(f"rails {topcell}: {'FAIL' if bad else 'pass'}, {len(bad)} problems ({summary})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
