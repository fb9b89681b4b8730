#!/usr/bin/env python3
"""Write the Birdiv CDL view (cdl/birdiv.cdl) from the hand-written
schematics cells/*.net.

    python3 cdl/make_cdl.py [--cells DIR] [-o cdl/birdiv.cdl] [--check]

Cells: those of cells/LIBRARY in its order, then any other cells/*.net
(a schematic not yet in the library), by name.

Form (that of the kit's sg13g2_stdcell.cdl; nothing is copied from it):
  .SUBCKT <cell> <pins in schematic order>
  *.PININFO <pin>:<I|O|B> ...
  M<name> D G S B sg13_lv_nmos m=1 w=<W> l=<L> ng=1
  .ENDS
Pin directions are derived from the schematic, not typed in: VDD and VSS
are B (supply), a pin that is a drain or source of some device is O, any
other pin (gates only) is I. Widths and lengths are written in um exactly
as the schematic gives them (W=0.74u -> w=0.74u). `* birdiv:` directives
are tool guidance and are left out; the schematic's first comment line
(the cell's function) is kept as a header comment.

--check exits 1 (and writes nothing) when the file on disk differs from
what would be written. Python 3.11 standard library only.
"""
from __future__ import annotations

import argparse
import glob
import os
import re
import sys

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(REPO, "sim"))
from textfile import save, spice_lines  # noqa: E402

DEFAULT_OUT = os.path.join(REPO, "cdl", "birdiv.cdl")
SUPPLIES = ("VDD", "VSS")
_DEV = re.compile(r"^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
_LEN = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([munp]?)$", re.I)
_SCALE_UM = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


class CdlError(RuntimeError):
    pass


def cell_names(cells_dir: str) -> list[str]:
    lib = os.path.join(cells_dir, "LIBRARY")
    names = []
    if os.path.isfile(lib):
        names = [n for n in (ln.split("#", 1)[0].strip() for ln in open(lib)) if n]
    rest = sorted(os.path.basename(p)[:-4] for p in glob.glob(os.path.join(cells_dir, "*.net")))
    return names + [n for n in rest if n not in names]


def _um(text: str, where: str) -> str:
    m = _LEN.match(text)
    if not m:
        raise CdlError(f"{where}: cannot read length '{text}'")
    v = float(m.group(1)) * _SCALE_UM[m.group(2).lower()]
    return f"{round(v, 6):g}u"


def parse(path: str, cell: str) -> dict:
    """{'pins', 'devices': [(name, d, g, s, b, model, w, l)], 'title'} of one schematic."""
    lines = spice_lines(path)
    title, pins, devices, inside, seen = None, None, [], False, False
    for n, ln in enumerate(lines, 1):
        s = ln.strip()
        where = f"{path}:{n}"
        if not s:
            continue
        if s.startswith("*"):
            if title is None and not inside and not s.lower().startswith("* birdiv:"):
                title = s[1:].strip()
            continue
        w = s.split()
        low = w[0].lower()
        if low == ".subckt":
            if w[1] != cell:
                raise CdlError(f"{where}: .subckt {w[1]}, expected {cell}")
            pins, inside, seen = w[2:], True, True
        elif low == ".ends":
            inside = False
        elif inside:
            m = _DEV.match(s)
            if not m:
                raise CdlError(f"{where}: not a kit MOS line: {s}")
            params = dict(p.split("=", 1) for p in m.group(7).split() if "=" in p)
            params = {k.upper(): v for k, v in params.items()}
            if set(params) != {"W", "L"}:
                raise CdlError(f"{where}: expected exactly W= and L=, got {' '.join(params)}")
            devices.append((m.group(1), m.group(2), m.group(3), m.group(4), m.group(5), m.group(6).lower(),
                            _um(params["W"], where), _um(params["L"], where)))
    if not seen:
        raise CdlError(f"{path}: no .subckt {cell}")
    return {"pins": pins, "devices": devices, "title": title or cell}


def directions(pins: list[str], devices: list[tuple]) -> dict[str, str]:
    """B for supplies, O for a pin on some device's drain or source, I otherwise."""
    channel = {t for dev in devices for t in (dev[1], dev[3])}
    return {p: "B" if p in SUPPLIES else "O" if p in channel else "I" for p in pins}


def cell_cdl(cell: str, info: dict) -> str:
    dirs = directions(info["pins"], info["devices"])
    out = ["*" * 72, f"* Cell Name:    {cell}", f"* {info['title']}", "*" * 72, "",
           f".SUBCKT {cell} {' '.join(info['pins'])}",
           "*.PININFO " + " ".join(f"{p}:{dirs[p]}" for p in info["pins"])]
    for name, d, g, s, b, model, w, l in info["devices"]:
        out.append(f"{name} {d} {g} {s} {b} {model} m=1 w={w} l={l} ng=1")
    out += [".ENDS", ""]
    return "\n".join(out)


def library_cdl(cells_dir: str) -> str:
    head = ["*" * 72,
            "* Birdiv: radiation-tolerant divider cells for IHP SG13G2. CDL view.",
            "* Generated from cells/*.net by cdl/make_cdl.py; do not edit by hand",
            "* (`make cdl` regenerates it, tests/test_cdl.py checks it is current).",
            "*" * 72, ""]
    body = [cell_cdl(c, parse(os.path.join(cells_dir, c + ".net"), c)) for c in cell_names(cells_dir)]
    return "\n".join(head) + "\n" + "\n".join(body)


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description="Birdiv CDL view from cells/*.net")
    ap.add_argument("--cells", default=os.path.join(REPO, "cells"))
    ap.add_argument("-o", "--out", default=DEFAULT_OUT)
    ap.add_argument("--check", action="store_true", help="compare with the file on disk, write nothing")
    a = ap.parse_args(argv)
    try:
        text = library_cdl(a.cells)
    except (CdlError, OSError) as e:
        print(f"make_cdl: {e}", file=sys.stderr)
        return 2
    if a.check:
        same = os.path.isfile(a.out) and open(a.out).read() == text
        print(f"make_cdl: {a.out} {'is current' if same else 'differs from cells/*.net: run make cdl'}")
        return 0 if same else 1
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    save(a.out, text)
    print(f"make_cdl: {a.out} ({len(cell_names(a.cells))} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
