#!/usr/bin/env python3
"""Extract Birdiv cells (and the kit's reference cell) with Magic.

    python3 extract/extract.py [CELL ...] [--build build] [--mode c|lvs]
    python3 extract/extract.py --kit sg13g2_dfrbp_1

Writes build/ext/<cell>.spice: a subcircuit in the schematic's pin order
(cells/<cell>.net), devices as `X... sg13_lv_nmos` calls (ngspice form),
wire resistance, coupling and ground capacitance from Magic (mode rc; see
docs/characterisation.md for why resistance is kept), internal nodes named after the schematic:
  * nets with Metal1 get a Magic label on one of their Metal1 shapes (taken
    from the cell's .route file) before extraction;
  * nets that live only in diffusion (series nodes) are named by matching
    the extracted devices to the schematic's devices (same type and gate,
    other terminal already known).
A node that cannot be named is an error naming it (the cell's earlier
netlist is kept). Cells run in parallel, one Magic per cell. Exit 1 on any failure, with the
cause on one line; an earlier good netlist is only replaced by a new one.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
import tempfile

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(REPO, "verify"), os.path.join(REPO, "sim")]
from cellinfo import library_cells, subckt_pins  # noqa: E402
from route import Route  # noqa: E402
from textfile import save  # noqa: E402
import cores  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
MAGICRC = os.path.join(KIT, "libs.tech/magic/ihp-sg13g2.magicrc")
KIT_GDS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
KIT_CDL = os.path.join(KIT, "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")
TCL = os.path.join(REPO, "extract", "extract.tcl")
SUBNODE = re.compile(r"^(.*?)(\.[tn]\d+)?$")  # Magic's resistor-network points of a net
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$")


class ExtractError(RuntimeError):
    pass


def net_of(node):
    return SUBNODE.match(node).group(1)


def schematic_devices(netlist):
    """[(type, d, g, s)] of a hand-written cell netlist."""
    out = []
    for ln in open(netlist):
        w = ln.split()
        if w and w[0][0] in "Mm" and len(w) >= 6:
            out.append((w[5], w[1], w[2], w[3]))
    return out


def label_script(route, path):
    """Tcl that labels one Metal1 shape of every internal net."""
    done = set(route.pins)
    lines = []
    for layer, net, x0, y0, x1, y1 in route.rects:
        if layer != "Metal1" or net in done or net == "-":
            continue
        done.add(net)
        cx, cy = (x0 + x1) / 2000.0, (y0 + y1) / 2000.0
        lines.append(f"box values {cx:.3f}um {cy:.3f}um {cx:.3f}um {cy:.3f}um\n"
                     f"label {net} c metal1\n")
    with open(path, "w") as f:
        f.writelines(lines)


def name_diffusion_nodes(devices, schematic, known):
    """Rename Magic's a_x_y# nodes by matching devices to the schematic.

    devices: list of [type, d, g, s] (extracted); schematic: [(type, d, g, s)].
    A node u is named n when some extracted device joins u to known nets and
    every schematic device of that type and gate joining the same other net
    gives n. Iterates until nothing changes."""
    rename = {}
    while True:
        progress = False
        unknown = {t for dev in devices for t in dev[1:] if t not in known and t not in rename}
        for u in sorted(unknown):
            cands = None
            for typ, d, g, s in devices:
                nm = lambda t: rename.get(t, t)
                d, g, s = nm(d), nm(g), nm(s)
                if u not in (d, s) or g == u:
                    continue
                other = s if d == u else d
                if other not in known and other not in rename.values():
                    continue
                here = set()
                for st, sd, sg, ss in schematic:
                    if st == typ and sg == g and other in (sd, ss):
                        here.add(ss if sd == other else sd)
                cands = here if cands is None else cands & here
            if cands and len(cands) == 1:
                rename[u] = cands.pop()
                progress = True
        if not progress:
            return rename


def rewrite(raw, cell, pins, schematic):
    """Magic's netlist -> ours: pin order of the schematic, diffusion nodes named."""
    lines = raw.replace("\n+", " ").splitlines()
    head = [i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt")]
    if not head:
        raise ExtractError(f"{cell}: Magic wrote no .subckt")
    got = [p for p in lines[head[0]].split()[2:] if "=" not in p]
    missing = [p for p in pins if p not in got]
    if missing:
        raise ExtractError(f"{cell}: extracted netlist lacks pin(s) {' '.join(missing)} (got {' '.join(got)})")
    devices = []   # terminals by net (a resistance network's X.t0, X.n1 ... -> X)
    for ln in lines:
        m = DEVICE.match(ln)
        if m:
            devices.append([m.group(6)] + [net_of(m.group(k)) for k in (2, 3, 4)])
    rename = {}
    if schematic:
        known = {t for dev in schematic for t in dev[1:]}
        known = {t for dev in devices for t in dev[1:] if t in known}
        rename = name_diffusion_nodes(devices, schematic, known)
    def sub(ln):
        out = []
        for t in ln.split(" "):
            m = SUBNODE.match(t)
            out.append(rename.get(m.group(1), m.group(1)) + (m.group(2) or ""))
        return " ".join(out)
    out = []
    for i, ln in enumerate(lines):
        if i == head[0]:
            extra = [p for p in got if p not in pins]
            out.append(f".subckt {cell} {' '.join(pins + extra)}")
        else:
            out.append(sub(ln))
    # a net with no wire resistance is one point, NAME.t0: call it NAME
    variants = {}
    for ln in out[head[0] + 1:]:
        for t in ln.split(" "):
            variants.setdefault(net_of(t), set()).add(t)
    lone = {f"{n}.t0": n for n, v in variants.items() if v == {f"{n}.t0"}}
    out = [" ".join(lone.get(t, t) for t in ln.split(" ")) for ln in out]
    unnamed = sorted({t for dev in devices for t in dev[1:] if rename.get(t, t).startswith("a_")})
    return "\n".join(out) + "\n", unnamed


def run_magic(gds, cell, workdir, mode, labels=""):
    env = dict(os.environ, EXT_GDS=gds, EXT_CELL=cell, EXT_OUT=workdir, EXT_MODE=mode, EXT_LABELS=labels)
    # No time limit: div23_tmr_x1's RC extraction on a loaded machine is slow,
    # not wrong; only Magic's exit status and its output decide.
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, TCL], cwd=workdir, env=env,
                       capture_output=True, text=True)
    out = os.path.join(workdir, cell + ".spice")
    if p.returncode != 0 or not os.path.exists(out):
        tail = (p.stdout + p.stderr).strip().splitlines()[-1:] or ["no output"]
        raise ExtractError(f"{cell}: Magic failed: {tail[0]}")
    return open(out).read()


def extract_cell(cell, build, outdir, mode, cells_dir=None):
    gds = os.path.abspath(os.path.join(build, cell + ".gds"))  # Magic runs in a scratch directory
    route_path = os.path.join(build, cell + ".route")
    netlist = os.path.join(cells_dir or os.path.join(REPO, "cells"), cell + ".net")
    for f in (gds, route_path, netlist):
        if not os.path.exists(f):
            raise ExtractError(f"{f}: not found (run make first)")
    pins = subckt_pins(netlist, cell)
    with tempfile.TemporaryDirectory(prefix=f"ext_{cell}_") as tmp:
        labels = os.path.join(tmp, "labels.tcl")
        label_script(Route(route_path), labels)
        raw = run_magic(gds, cell, tmp, mode, labels)
    text, unnamed = rewrite(raw, cell, pins, schematic_devices(netlist))
    if unnamed:   # strikes, LVS reports and datasheets name nodes by the schematic's nets
        raise ExtractError(f"{cell}: nodes not matched to a schematic net: {' '.join(unnamed)} "
                           f"(the earlier netlist, if any, is kept)")
    save(os.path.join(outdir, cell + ".spice"), text)
    return cell


def extract_kit(cell, outdir, mode):
    pins = subckt_pins(KIT_CDL, cell)
    if pins is None:
        raise ExtractError(f"{KIT_CDL}: no cell {cell}")
    with tempfile.TemporaryDirectory(prefix=f"ext_{cell}_") as tmp:
        raw = run_magic(KIT_GDS, cell, tmp, mode)
    text, _ = rewrite(raw, cell, pins, None)
    save(os.path.join(outdir, cell + ".spice"), text)
    return cell


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--build", default=os.path.join(REPO, "build"))
    ap.add_argument("--out", default=None, help="default BUILD/ext")
    ap.add_argument("--mode", choices=["c", "rc", "lvs"], default="rc")
    ap.add_argument("--kit", action="append", default=[], help="kit cell to extract as a reference")
    ap.add_argument("--cells-dir", default=None,
                    help="schematics (pin order, device names) from this folder instead of cells/")
    ap.add_argument("-j", "--jobs", type=int, default=cores.usable())
    a = ap.parse_args()
    if shutil.which("magic") is None:
        sys.exit("extract: magic not found on PATH")
    outdir = a.out or os.path.join(a.build, "ext")
    os.makedirs(outdir, exist_ok=True)
    cells = a.cells or ([] if a.kit else library_cells())
    failed = 0
    with cf.ThreadPoolExecutor(a.jobs) as pool:
        futs = [pool.submit(extract_cell, c, a.build, outdir, a.mode, a.cells_dir) for c in cells]
        futs += [pool.submit(extract_kit, c, outdir, a.mode) for c in a.kit]
        for f in cf.as_completed(futs):
            try:
                cell = f.result()
                print(f"extract: {cell} -> {outdir}/{cell}.spice", flush=True)
            except (ExtractError, OSError) as e:
                print(f"extract: {e}", file=sys.stderr)
                failed += 1
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
