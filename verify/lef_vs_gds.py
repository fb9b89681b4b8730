"""Check that a cell LEF's pins are the GDS pin shapes: for every net, every
Metal1.pin / Metal2.pin rect of that net in the .route file (gds_readback.py
proves route == GDS) is a LEF PIN RECT, and every other PIN RECT is a Metal2
rect of the same net joined to the pin shapes (touching, directly or through
one another: the pin's own wiring, which src/lef puts in the PORT so that a
block router sees no foreign blockage on the pin); SIZE equals the route's
cell size. A router trusts the LEF, LVS trusts the GDS: a difference between
them is a chip that routes clean and fails.
usage: lef_vs_gds.py CELL.lef CELL.route   (exit 1 on mismatch)"""
import re
import sys

import route

PIN_LAYERS = {"Metal1.pin": "Metal1", "Metal2.pin": "Metal2"}


def nm(s):
    return int(round(float(s) * 1000))


def parse_lef(path):
    """(macro, size (w,h) nm, {pin: {(layer, x0,y0,x1,y1)}}, {OBS rects}, problems)."""
    toks = re.findall(r"[^\s;]+|;", re.sub(r"#.*", "", open(path).read()))
    macro, size, pins, obs, bad = None, None, {}, set(), []
    pin = layer = None
    in_obs = False  # OBS rects are not pins
    i = 0
    while i < len(toks):
        t = toks[i]
        if t == "MACRO":
            macro = toks[i + 1]
        elif t == "SIZE" and macro and size is None:
            size = (nm(toks[i + 1]), nm(toks[i + 3]))
        elif t == "PIN":
            pin = toks[i + 1]
            pins.setdefault(pin, set())
            layer = None
        elif t == "OBS":
            in_obs = True
        elif t == "END" and i + 1 < len(toks) and pin and toks[i + 1] == pin:
            pin = None
        elif t == "LAYER":
            layer = toks[i + 1]
        elif t == "RECT" and (pin or in_obs):
            v = toks[i + 1:i + 5]
            if v[0] == "MASK":
                v = toks[i + 3:i + 7]
            x0, y0, x1, y1 = map(nm, v)
            (obs if in_obs else pins[pin]).add((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        elif t == "POLYGON" and pin:
            bad.append(f"pin {pin}: POLYGON not supported")
        i += 1
    return macro, size, pins, obs, bad


def touches(a, b):
    return a[0] == b[0] and a[1] <= b[3] and b[1] <= a[3] and a[2] <= b[4] and b[2] <= a[4]


def joined_to(pin_shapes, candidates):
    """The candidates connected to the pin shapes through touching shapes."""
    found, todo = set(pin_shapes), set(candidates)
    grown = True
    while grown:
        grown = False
        for c in sorted(todo):
            if any(touches(c, f) for f in found):
                found.add(c); todo.discard(c); grown = True
    return found - set(pin_shapes)


def main():
    if len(sys.argv) != 3:
        print(__doc__); return 2
    macro, size, pins, obs, bad = parse_lef(sys.argv[1])
    rt = route.Route(sys.argv[2])
    want, wiring = {}, {}
    for layer, net, *box in rt.rects:
        if layer in PIN_LAYERS:
            want.setdefault(net, set()).add((PIN_LAYERS[layer], *box))
        elif layer == "Metal2":
            wiring.setdefault(net, set()).add((layer, *box))
    diffs = list(bad)
    if macro != rt.cell:
        diffs.append(f"MACRO {macro} but route cell {rt.cell}")
    if size != (rt.width, rt.height):
        diffs.append(f"LEF SIZE {size} nm but route {rt.width} x {rt.height}")
    for net in sorted(set(want) | set(pins)):
        for s in sorted(want.get(net, set()) - pins.get(net, set())):
            diffs.append(f"pin {net}: GDS pin shape missing in LEF: {s}")
        extra = pins.get(net, set()) - want.get(net, set())
        joined = joined_to(want.get(net, set()), extra & wiring.get(net, set()))
        for s in sorted(extra - joined):
            diffs.append(f"pin {net}: LEF RECT neither a GDS pin shape nor its joined wiring: {s}")
    # An OBS rect on a signal pin's shape is a foreign blockage on the pin:
    # a block router finds no access point (TritonRoute DRT-0073).
    signal = {p for p, d in rt.pins.items() if d in ("input", "output")}
    for pin in sorted(set(want) & signal):
        for s in sorted(o for o in obs if any(touches(o, p) for p in want[pin] if p[0] == "Metal2")):
            diffs.append(f"pin {pin}: OBS RECT on the pin shape: {s}")
    for d in diffs:
        print(d)
    print(f"lef_vs_gds {rt.cell}: {len(pins)} pins, {len(diffs)} differences")
    return 1 if diffs else 0


if __name__ == "__main__":
    sys.exit(main())
