"""Storage-node separation of a TMR cell, measured in its GDS.
The cell's netlist names its storage copies (`* birdiv: copy NAME DEV...`).
The kit's LVS (which must match) says where each schematic device lies in the
layout; the diffusion beside that device's gate that is not on VDD or VSS is
diffusion holding a storage node of its copy. The smallest distance between
such diffusion of two different copies is printed beside the template rule
tmr_separation; exit 1 when it is below the rule.
usage: spacing.py GDS NETLIST TOPCELL RUNDIR
exit 0 at or above the rule, 1 below, 2 input missing or LVS not matching."""
import os
import subprocess
import sys

import klayout.db as kdb

import cellinfo
import connectivity
import tech

HERE = os.path.dirname(os.path.abspath(__file__))


def device_positions(lvsdb):
    """Schematic device name (with its M) -> layout position (DPoint), from a matched LVS."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(lvsdb)
    pos = {}
    xref = lvs.xref()
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            if dp.first() and dp.second():
                pos["M" + dp.second().name] = dp.first().trans.disp
    return pos


def inner_point(polygon):
    """A point inside a polygon: its box centre, or a point just inside a corner."""
    c = polygon.bbox().center()
    if polygon.inside(c):
        return c
    for p in polygon.each_point_hull():
        for dx, dy in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
            q = kdb.Point(p.x + dx, p.y + dy)
            if polygon.inside(q):
                return q
    return c


def main():
    if len(sys.argv) != 5:
        print(__doc__)
        return 2
    gds, netlist, cell, rundir = sys.argv[1:]
    t = tech.load()
    rule = t.tpl["tmr_separation"]
    copies = cellinfo.copies_of(netlist)
    if len(copies) < 2:
        print(f"spacing {cell}: no storage copies named in {netlist}")
        return 2
    p = subprocess.run([sys.executable, os.path.join(HERE, "lvs.py"), gds, netlist, cell, rundir],
                       capture_output=True, text=True)
    if p.returncode != 0:
        print(f"spacing {cell}: LVS does not match, so devices cannot be located: {p.stdout.strip()}")
        return 2
    base = os.path.basename(gds).split(".")[0]
    pos = device_positions(os.path.join(rundir, base + ".lvsdb"))

    ly, top = connectivity.load_flat(gds, cell)
    l2n, reg, li = connectivity.extract(ly, top, t)
    supply = set()
    for idx, text_layer in ((li["Metal1.txt"], "Metal1"), (li["Metal2.txt"], "Metal2")):
        for s in top.shapes(idx).each(kdb.Shapes.STexts):
            if s.text_string in ("VDD", "VSS"):
                net = l2n.probe_net(reg[text_layer], s.text_dpos)
                if net is not None:
                    supply.add(net.cluster_id)
    activ = kdb.Region(top.begin_shapes_rec(li["Activ"]))
    poly = kdb.Region(top.begin_shapes_rec(li["GatPoly"]))
    diff, gates = (activ - poly).merged(), activ & poly
    storage = {}
    for name, devs in copies.items():
        region = kdb.Region()
        for dev in devs:
            if dev not in pos:
                print(f"spacing {cell}: device {dev} of copy {name} not found in the layout")
                return 2
            at = kdb.Point(round(pos[dev].x / ly.dbu), round(pos[dev].y / ly.dbu))
            gate = gates.interacting(kdb.Region(kdb.Box(at, at).enlarged(1, 1)))
            if gate.is_empty():
                print(f"spacing {cell}: no gate at the position of {dev}")
                return 2
            for piece in diff.interacting(gate).each():
                net = l2n.probe_net(reg["diff"], inner_point(piece).to_dtype(ly.dbu))
                if net is None or net.cluster_id not in supply:
                    region.insert(piece)
        if region.is_empty():   # nothing to measure is not a pass
            print(f"spacing {cell}: copy {name} has no storage diffusion in the layout (every piece on a supply?)")
            return 2
        storage[name] = region.merged()
    best = None
    names = sorted(storage)
    big = int(50 / ly.dbu)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            for ep in storage[a].separation_check(storage[b], big).each():
                d = ep.distance() * ly.dbu
                if best is None or d < best[0]:
                    best = (d, a, b)
    if best is None:
        print(f"spacing {cell}: copies further apart than 50 um")
        return 0
    d, a, b = best
    ok = d >= rule - 1e-6
    print(f"spacing {cell}: {d:.3f} um between copies {a} and {b}; rule tmr_separation {rule:.3f} um: "
          f"{'ok' if ok else 'BELOW RULE'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
