#!/usr/bin/env python3
"""LVS reference of the demonstrator block, from the routed Verilog netlist and
the hand-written cell schematics (never from the layout).

usage: schematic.py [--build DIR] [--verilog F] [--out F] [--top NAME]
  defaults: BUILD/block/demo89.v (written by pnr.tcl with VDD/VSS) ->
            BUILD/block/demo89.cdl, BUILD=<repo>/build

The cell subcircuits are a private CDL written by the project's own
cdl/make_cdl.py into BUILD/block/birdiv.cdl from cells/*.net (the committed
cdl/birdiv.cdl may lag behind a schematic change). The top subcircuit
`.subckt <top> <module ports>` has one X line per Verilog instance, fillers,
taps and decap included, nets as the routed netlist names them, pins in the
cell subcircuit's order. An unconnected or unknown pin is an error.
Python 3 standard library only. Exit 0 written, 2 bad input."""
import argparse
import os
import re
import subprocess
import sys

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(REPO, "verify"))
import cellinfo  # noqa: E402  (subckt_pins)


def fail(msg):
    print(f"schematic: {msg}")
    sys.exit(2)


def name(s):
    """A Verilog identifier as a SPICE name: escaped names lose the backslash;
    characters SPICE readers treat specially become '_'."""
    s = s.strip()
    if s.startswith("\\"):
        s = s[1:]
    return re.sub(r"[\[\]\s/.,=]", "_", s)


def strip_comments(v):
    v = re.sub(r"/\*.*?\*/", " ", v, flags=re.S)
    return re.sub(r"//[^\n]*", " ", v)


def read_verilog(path, top):
    """(ports [names], instances [(inst, cell, {pin: net})]) of module top."""
    v = strip_comments(open(path).read())
    m = re.search(r"\bmodule\s+" + re.escape(top) + r"\s*\((.*?)\)\s*;(.*?)\bendmodule\b", v, re.S)
    if not m:
        fail(f"{path}: no module {top}")
    ports = [name(p) for p in m.group(1).split(",") if p.strip()]
    body = m.group(2)
    insts = []
    for stmt in body.split(";"):
        stmt = stmt.strip()
        if not stmt or re.match(r"(input|output|inout|wire|assign|supply[01])\b", stmt):
            if stmt.startswith("assign"):
                fail(f"{path}: assign statements are not supported: {stmt[:60]}")
            continue
        im = re.match(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)\s*$", stmt, re.S)
        if not im:
            fail(f"{path}: cannot read statement: {stmt[:80]}")
        conns = {}
        for pm in re.finditer(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", im.group(3)):
            if not pm.group(2):
                fail(f"{path}: {im.group(2)}.{pm.group(1)} is unconnected")
            conns[pm.group(1)] = name(pm.group(2))
        insts.append((name(im.group(2)), im.group(1), conns))
    return ports, insts


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default=os.path.join(REPO, "build"))
    ap.add_argument("--verilog", default=None)
    ap.add_argument("--out", default=None)
    ap.add_argument("--top", default="demo89")
    a = ap.parse_args()
    blk = os.path.join(a.build, "block")
    vpath = a.verilog or os.path.join(blk, a.top + ".v")
    out = a.out or os.path.join(blk, a.top + ".cdl")
    if not os.path.isfile(vpath):
        fail(f"{vpath} not found (run block/pnr.tcl)")
    os.makedirs(blk, exist_ok=True)
    lib_cdl = os.path.join(blk, "birdiv.cdl")
    r = subprocess.run([sys.executable, os.path.join(REPO, "cdl", "make_cdl.py"), "-o", lib_cdl],
                       capture_output=True, text=True)
    if r.returncode != 0 or not os.path.isfile(lib_cdl):
        fail(f"cdl/make_cdl.py -o {lib_cdl} failed: {(r.stdout + r.stderr).strip()[:200]}")
    lib_text = open(lib_cdl).read()

    ports, insts = read_verilog(vpath, a.top)
    for p in ("VDD", "VSS"):
        if p not in ports:
            fail(f"{vpath}: module {a.top} has no {p} port (write_verilog -include_pwr_gnd)")
    lines = []
    for inst, cell, conns in insts:
        cell_pins = cellinfo.subckt_pins(lib_cdl, cell)
        if cell_pins is None:
            fail(f"{vpath}: instance {inst} of {cell}: no .subckt {cell} in {lib_cdl}")
        extra = set(conns) - set(cell_pins)
        if extra:
            fail(f"{vpath}: instance {inst}: {cell} has no pin {sorted(extra)[0]}")
        missing = [p for p in cell_pins if p not in conns]
        if missing:
            fail(f"{vpath}: instance {inst} ({cell}) pin {missing[0]} is unconnected")
        lines.append(f"X{inst} {' '.join(conns[p] for p in cell_pins)} {cell}")
    with open(out, "w") as f:
        f.write(f"* {a.top}: LVS reference from {os.path.relpath(vpath, REPO)} and "
                f"cells/*.net (block/schematic.py)\n")
        f.write(lib_text.rstrip() + "\n\n")
        f.write(f".SUBCKT {a.top} {' '.join(ports)}\n")
        f.write("\n".join(lines) + "\n")
        f.write(f".ENDS {a.top}\n")
    used = sorted({c for _, c, _ in insts})
    print(f"schematic: {out}: {len(insts)} instances of {len(used)} cells, ports {' '.join(ports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
