"""Facts about one generated cell, read from the files the flow leaves in
build/ (the .place and .route files) and from its schematic in cells/."""
import hashlib
import json
import os
import re

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read_place(path):
    """The .place file's scalar records and its finger count."""
    info = {"fingers": 0}
    for line in open(path):
        w = line.split("#", 1)[0].split()
        if not w:
            continue
        if w[0] == "finger":
            info["fingers"] += 1
        elif len(w) == 2:
            info[w[0]] = w[1]
    return info


def device_count(netlist):
    """Devices (M or X lines) in a hand-written cell netlist."""
    return sum(1 for ln in open(netlist) if re.match(r"\s*[MmXx]\S*\s", ln))


def cell_size(route_path):
    """(width, height) in nm from the .route file's cell record."""
    for line in open(route_path):
        w = line.split()
        if w and w[0] == "cell":
            kv = dict(zip(w[2::2], w[3::2]))
            return int(kv["width"]), int(kv["height"])
    raise ValueError(f"{route_path}: no cell record")


def subckt_pins(path, name):
    """Pin names of `.subckt name ...` in a SPICE file (with + continuations), or None."""
    for ln in open(path).read().replace("\n+", " ").splitlines():
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == name:
            return [p for p in w[2:] if "=" not in p]
    return None


def library_cells(cells_dir=os.path.join(REPO, "cells")):
    names = [ln.split("#", 1)[0].strip() for ln in open(os.path.join(cells_dir, "LIBRARY"))]
    return [n for n in names if n]


def copies_of(netlist):
    """{copy name: set of device names} from a TMR cell's `* birdiv: copy NAME DEV...` lines."""
    out = {}
    for ln in open(netlist):
        w = ln.split()
        if len(w) >= 4 and w[:3] == ["*", "birdiv:", "copy"]:
            out[w[3]] = set(w[4:])
    return out


def netlist_nodes(path):
    """(pins, {net: set of device names}, nets on a drain or source) of a
    hand-written cell netlist (M/X lines: drain gate source bulk)."""
    text = open(path).read().replace("\n+", " ")
    pins, nets, diffusion = [], {}, set()
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            pins = [p for p in w[2:] if "=" not in p]
        elif w[0][0] in "MmXx":
            for n in w[1:5]:
                nets.setdefault(n, set()).add(w[0])
            diffusion.update((w[1], w[3]))
    return pins, nets, diffusion


def input_pins(pins, diffusion):
    """Pins that reach only gates: the cell's inputs (a driver holds them)."""
    return {p for p in pins if p not in ("VDD", "VSS") and p not in diffusion}


def cell_nodes(path):
    """Every node a strike can hit: each net but the supplies and the input
    pins, outputs included (inject/ strikes the same set)."""
    pins, nets, diffusion = netlist_nodes(path)
    return set(nets) - {"VDD", "VSS"} - input_pins(pins, diffusion)


def copy_nodes(path):
    """The nodes of a TMR cell's storage copies (`* birdiv: copy NAME DEV...`):
    nets that a copy's device touches, but the supplies and the pins."""
    pins, nets, _ = netlist_nodes(path)
    devices = set().union(*copies_of(path).values())
    return {n for n, devs in nets.items() if devs & devices and n not in ("VDD", "VSS") and n not in pins}


# The strike polarity a node's drain or source collects (spec/bench.toml
# [strike], issue 27): an n+ one (NMOS) collects electrons and pulls the
# node down, charge removed; a p+ one (PMOS, in the NWell) collects holes
# and pulls it up, charge added.
POLARITY_OF_DIFFUSION = {"n": "remove", "p": "add"}


def strike_polarities(diffusions):
    """The polarities a node is struck with, from its drains and sources
    {"n": [...], "p": [...]} (inject/cellnet.collecting); none for a node of
    gates only."""
    return [POLARITY_OF_DIFFUSION[k] for k in ("n", "p") if diffusions.get(k)]


def netlist_blocks(netlist):
    """(mode, spread) the netlist names with `* birdiv: blocks MODE [N]`, or
    (None, 0) when it names none. `birdiv place` given neither --blocks nor
    --spread takes these, else gather and 0 (src/main.cpp cmdPlace,
    src/netlist Netlist::parse)."""
    mode, spread = None, 0
    for ln in open(netlist):
        w = ln.split()
        if w[:2] == ["*", "birdiv:"]:
            w = w[2:]
        elif w[:1] == ["*birdiv:"]:
            w = w[1:]
        else:
            continue
        if w and w[0] == "blocks" and len(w) in (2, 3):
            mode, spread = w[1], int(w[2]) if len(w) == 3 else 0
    return mode, spread


def lef_macro_size(lef, macro):
    """(width, height) in um, as written, from `SIZE W BY H ;` of MACRO macro in a LEF file."""
    inside = False
    for ln in open(lef):
        w = ln.split()
        if w[:1] == ["MACRO"]:
            inside = len(w) > 1 and w[1] == macro
        elif inside and w[:1] == ["SIZE"] and len(w) >= 4 and w[2] == "BY":
            return w[1], w[3]
        elif inside and w[:1] == ["END"] and w[1:2] == [macro]:
            break
    raise ValueError(f"{lef}: no SIZE for MACRO {macro}")


def signoff_inputs(gds, netlist):
    """{file: SHA-256} of what a cell's sign-off reads: its GDS and its
    hand-written netlist (verify/cells_report.py keeps it with the outputs)."""
    return {os.path.basename(p): hashlib.sha256(open(p, "rb").read()).hexdigest() for p in (gds, netlist)}


def signoff_record(build, cell, netlist):
    """The sign-off `make` ran on this build's GDS of `cell` (BUILD/signoff/
    <cell>.json, verify/cells_report.py): {"drc"|"lvs"|"rails": {rc, out}}.
    Raises ValueError when there is none, or when it was run on another GDS
    or netlist than the ones there now."""
    path = os.path.join(build, "signoff", cell + ".json")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no sign-off of {cell} in this build (make library)")
    rec = json.load(open(path))
    now = signoff_inputs(os.path.join(build, cell + ".gds"), netlist)
    if rec.get("inputs") != now:
        raise ValueError(f"{path}: signed off on other inputs than {', '.join(now)} hold now (make library)")
    return rec

