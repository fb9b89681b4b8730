"""The cells the strike bench knows: how each is wired, its modes, and its
netlist with every node that can be struck, classed (copy, voter, output)
from the hand-written schematic's `* birdiv: copy` notes.

  * Netlists: the Magic extraction (build/ext/<cell>.spice, wire R and C,
    pre_layout=0) by default, the hand-written schematic on request. The
    kit's sg13g2_dfrbp_1: its Magic extraction of the kit GDS with Magic's
    node names renamed to the kit CDL's nets (KIT_MAGIC_NAMES, checked on
    every load), or the kit's own spice netlist.
  * Nodes: every net on a MOS drain, gate or source, but the supplies and
    the nets the bench drives; an RC net is one node, struck at its hub.
  * A TMR copy's state is what leaves the copy: its nets that a device
    outside the copy reads (the other copies' voters, the output voter).
  * Collecting diffusions: per node, the MOS drains and sources on it (an
    NMOS's n+ or a PMOS's p+ in the NWell; the bulk terminal, where well and
    substrate taps meet the device, is not one): the junctions at which a
    particle's charge can be collected (protocol.polarities).

Python 3.11 standard library only.
"""
from __future__ import annotations

import dataclasses
import os
import re

import cellinfo
import spice

BUILD = os.environ.get("BIRDIV_BUILD")   # build directory (default <repo>/build)
KIT_CELL = "sg13g2_dfrbp_1"
KIT_SPICE = os.path.join(spice.PDK_ROOT, spice.PDK, "libs.ref", "sg13g2_stdcell", "spice",
                         "sg13g2_stdcell.spice")


class InjectError(RuntimeError):
    """Bad input (cell, node, corner, netlist) or a bench that is not sound."""


# ---------------------------------------------------------------- cells

@dataclasses.dataclass(frozen=True)
class Mode:
    name: str
    pattern: int          # clock cycles after which the cell's states repeat
    ratio: int | None     # output period in clock periods (None: a register)
    con: int | None = None


@dataclasses.dataclass(frozen=True)
class CellSpec:
    kind: str             # toggle | dff | div23 | kit_toggle
    wiring: dict          # pin -> bench net
    modes: tuple
    tmr: bool = False       # triplicated: copies named by `* birdiv: copy` in the schematic
    voter: str = ""         # regex of voter/output-stage device names (schematic)


TOGGLE = (Mode("", 2, 2),)
# A register is struck with D toggling every clock: Q toggles too, so its
# output is checked like a divide-by-2 (and against D, Bench checks both).
REGISTER = (Mode("", 2, 2),)
DIV23 = (Mode("con0", 2, 2, 0), Mode("con1", 3, 3, 1))
SPECS = {
    "tspc_tgl_x1": CellSpec("toggle", {"CLK": "clk", "Q": "q"}, TOGGLE),
    "tmr_tspc_tgl_x1": CellSpec("toggle", {"CLK": "clk", "Q": "q"}, TOGGLE, True, r"^M[NP]Q\d"),
    "tspc_dff_x1": CellSpec("dff", {"D": "d", "CLK": "clk", "Q": "q"}, REGISTER),
    "tmr_tspc_dff_x1": CellSpec("dff", {"D": "d", "CLK": "clk", "Q": "q"}, REGISTER, True, r"^M[NP]Q\d"),
    "div23_x1": CellSpec("div23", {"IN": "clk", "CON": "con", "OUT": "q"}, DIV23),
    "div23_tmr_x1": CellSpec("div23", {"IN": "clk", "CON": "con", "OUT": "q"}, DIV23, True,
                             r"^M[NP](W\d|O$)"),
    KIT_CELL: CellSpec("kit_toggle", {"Q": "q", "Q_N": "qn", "CLK": "clk", "D": "qn",
                                      "RESET_B": "vdd"}, TOGGLE),
}

# Magic's node names in build/ext/sg13g2_dfrbp_1.spice -> the kit CDL's nets,
# found by matching devices (see docs/inject.md); checked on every load.
KIT_MAGIC_NAMES = {
    "a_38_114": "Db", "a_132_114": "net10", "a_298_337": "net6", "a_324_432": "net4",
    "a_550_127": "net8", "a_612_127": "net9", "a_681_505": "net7", "a_741_93": "clkneg",
    "a_843_236": "clkpos", "a_1489_191": "net12", "a_1583_191": "net5",
    "a_1785_429": "net3", "a_1840_334": "net2", "a_2002_114": "net11", "a_2420_412": "net1",
}
# Where the kit's nets sit in the register (from the CDL: net6/net4 master
# latch, transparent while CLK is low; net5/net2 slave latch, transparent
# while CLK is high).
KIT_ROLES = {"net6": "master", "net4": "master", "net5": "slave", "net2": "slave",
             "Db": "input", "net1": "output", "clkneg": "clock", "clkpos": "clock"}


def _devices(text: str) -> list[tuple[str, str, str, str, str]]:
    """(name, d, g, s, model) of the kit MOS calls in deck text."""
    out = []
    for ln in text.splitlines():
        f = ln.split()
        if len(f) >= 6 and f[0][0] in "xX" and re.match(r"sg13_(lv|hv)_[np]mos$", f[5], re.I):
            out.append((f[0], f[1], f[2], f[3], f[5]))
    return out


_SUFFIX = re.compile(r"^(.*?)#?((?:\.[tn]\d+)?)$")


def base(node: str) -> str:
    """The net a terminal of an RC extraction belongs to: QB.t1 -> QB
    (Magic names each device terminal of a resistive net NET.tK, its inner
    points NET.nK; the net's own name is its hub)."""
    return _SUFFIX.match(node).group(1)


def _rename(text: str, names: dict) -> str:
    def one(w):
        m = _SUFFIX.match(w)
        return names[m.group(1)] + m.group(2) if m.group(1) in names else w
    return "\n".join(" ".join(one(w) for w in ln.split(" ")) for ln in text.splitlines())


def _kit_signature(devs):
    return sorted((m, base(g), tuple(sorted((base(d), base(s))))) for _, d, g, s, m in devs)


def _all_nodes(text: str) -> set:
    """Every node named in the subckt body (devices, R and C)."""
    out = set()
    for ln in text.splitlines():
        f = ln.split()
        if not f or f[0].startswith((".", "*")):
            continue
        k = f[0][0].upper()
        out.update(f[1:5] if k == "X" else f[1:3] if k in "RC" else ())
    return out


@dataclasses.dataclass
class Netlist:
    cell: str
    level: str            # extracted | schematic
    path: str
    subckts: list         # deck text of the cell
    pins: list
    nodes: list           # nodes that can be struck (internal nets and the output)
    classes: dict         # node -> description
    copies: dict          # copy name -> nodes (TMR cells)
    observers: tuple = ()  # per copy: its nodes that other copies read (its vote)
    at: dict = dataclasses.field(default_factory=dict)  # node -> netlist node struck/probed
    # TMR cells: the nodes of the copies (cellinfo.copy_nodes: every net a
    # copy's device touches, but pins and supplies), the strike protocol's
    # nodes that must hold; the other nodes (output stage, shared input
    # filter) are struck and reported beside them
    copy_nodes: tuple = ()
    # node -> {"n": [...], "p": [...]}: the NMOS and PMOS drains and sources
    # on it, as "DEVICE d" / "DEVICE s" (collecting())
    diffusions: dict = dataclasses.field(default_factory=dict)

    def copy_of(self, node: str) -> str | None:
        """The copy a node belongs to (its class), None when shared."""
        m = re.match(r"^(?:copy (c\d+)|voter \((c\d+)\))", self.classes.get(node, ""))
        return (m.group(1) or m.group(2)) if m else None


def collecting(text: str, nodes: list) -> dict:
    """{node: {"n": [...], "p": [...]}}: every MOS drain and source terminal
    on each node ("X2 d"), by the device's type. Gates and bulks are not
    junctions of the node (a bulk is the well or substrate tap's)."""
    out = {n: {"n": [], "p": []} for n in nodes}
    for name, d, _, s, model in _devices(text):
        kind = "n" if model.lower().endswith("nmos") else "p"
        for term, net in (("d", d), ("s", s)):
            if base(net) in out:
                out[base(net)][kind].append(f"{name} {term}")
    return out


def _schematic_classes(cell: str, nodes: list) -> tuple[dict, dict, tuple]:
    """Node classes from the hand-written schematic: TMR copy membership from
    `* birdiv: copy NAME DEV...` (a net belongs to a copy when only that copy's
    devices drive it through drain or source), voter/output stage from the
    cell's device-name pattern."""
    spec = SPECS[cell]
    path = spice.schematic_path(cell)
    copy_of, drivers, readers = {}, {}, {}
    for ln in open(path):
        w = ln.split()
        if len(w) >= 4 and w[0] == "*" and w[1] == "birdiv:" and w[2] == "copy":
            for dev in w[4:]:
                copy_of[dev] = w[3]
    _, pins, text = spice.read_subckt(path)
    for name, d, g, s, m in _devices(text):
        dev = name[1:]  # read_subckt turned M... into XM...
        for n in (d, s):
            drivers.setdefault(n, set()).add(dev)
        readers.setdefault(g, set()).add(dev)
    classes, copies = {}, {}
    for n in nodes:
        devs = drivers.get(n, set())
        owners = {copy_of.get(d) for d in devs}
        owner = next(iter(owners)) if len(owners) == 1 else None
        if spec.voter and devs and all(re.match(spec.voter, d) for d in devs):
            classes[n] = ("output (voter)" if n in pins else
                          f"voter ({owner})" if owner else "output voter")
        elif n in pins:
            classes[n] = "output"
        elif owner:
            classes[n] = f"copy {owner}"
            copies.setdefault(owner, []).append(n)
        else:
            classes[n] = "node"
    # a copy's state: its nets read outside the copy (the other copies'
    # voters, the output voter); a register's copies are read by the voter only
    observers = tuple(tuple(n for n in copies[c]
                            if any(copy_of.get(d) != c for d in readers.get(n, ())))
                      for c in sorted(copies))
    for c in copies:   # storage first: the copy's nodes that drive a gate
        copies[c] = [n for n in copies[c] if n in readers] + [n for n in copies[c] if n not in readers]
        classes.update({n: f"copy {c} (storage)" for n in copies[c] if n in readers})
    return classes, copies, observers


_LOADED = {}


def load(cell: str, schematic: bool = False) -> Netlist:
    key = (cell, schematic)
    if key not in _LOADED:
        _LOADED[key] = _load(cell, schematic)
    return _LOADED[key]


def from_file(cell: str, path: str) -> Netlist:
    """The cell as the bench sees it, from another netlist of it (a damaged
    copy): nodes and classes as usual, not cached."""
    return _load(cell, False, path)


def _load(cell: str, schematic: bool = False, path: str | None = None) -> Netlist:
    """The cell's netlist for the bench: Magic extraction (build/ext/) by
    default, the hand-written schematic with --schematic. The kit cell:
    extracted from the kit GDS, or its schematic from the kit's spice
    netlist."""
    if cell not in SPECS:
        raise InjectError(f"unknown cell '{cell}' (known: {', '.join(SPECS)})")
    if cell == KIT_CELL:
        if schematic:
            path = KIT_SPICE
            _, pins, text = spice.read_subckt(path, KIT_CELL)
            # read_subckt marks X-form kit devices as extracted (pre_layout=0);
            # this is the kit's schematic, so the model's default applies, as
            # for our schematics.
            text = text.replace(" pre_layout=0", "")
            level = "schematic"
        else:
            path = spice.extracted_path(KIT_CELL, BUILD)
            if not os.path.isfile(path):
                raise InjectError(f"{path}: no such netlist (run: python3 extract/extract.py --kit {KIT_CELL})")
            _, pins, text = spice.read_subckt(path)
            text = _rename(text, KIT_MAGIC_NAMES)
            _, _, cdl = spice.read_subckt(KIT_SPICE, KIT_CELL)
            if _kit_signature(_devices(text)) != _kit_signature(_devices(cdl)):
                raise InjectError(f"{path}: Magic node names no longer match the kit netlist "
                                  "(update KIT_MAGIC_NAMES in inject/cellnet.py)")
            level = "extracted"
        nodes, at = _internal_nodes(text, pins, SPECS[cell])
        classes = {n: KIT_ROLES.get(n, "node") for n in nodes}
        classes["Q"], classes["Q_N"] = "output", "output (fed back to D)"
        return Netlist(cell, level, path, [text], pins, nodes, classes, {}, (), at,
                       diffusions=collecting(text, nodes))
    ext = spice.extracted_path(cell, BUILD)
    if path:
        level = "given"
    elif schematic:
        path, level = spice.schematic_path(cell), "schematic"
    elif os.path.isfile(ext):
        path, level = ext, "extracted"
    else:
        raise InjectError(f"{ext}: no such netlist (run: python3 extract/extract.py {cell})")
    _, pins, text = spice.read_subckt(path)
    nodes, at = _internal_nodes(text, pins, SPECS[cell])
    classes, copies, obs = _schematic_classes(cell, nodes)
    if SPECS[cell].tmr and (len(obs) != 3 or not all(obs)):
        raise InjectError(f"{cell}: cannot find three copies' voted nodes from `* birdiv: copy`")
    cn = cellinfo.copy_nodes(spice.schematic_path(cell)) if SPECS[cell].tmr else set()
    return Netlist(cell, level, path, [text], pins, nodes, classes, copies, obs, at,
                   tuple(n for n in nodes if n in cn), collecting(text, nodes))


def _internal_nodes(text: str, pins: list, spec: CellSpec) -> list:
    """Nets on a MOS drain, gate or source, minus supplies and the pins the
    bench drives; the output pin(s) stay (a struck output is a node too)."""
    driven, outs = {"VDD", "VSS", "0"}, set()
    for p in pins:   # a pin is struck once per bench net: D = Q_N on the kit toggle
        net = spec.wiring.get(p, p)
        if net not in ("q", "qn") or net in outs:
            driven.add(p)
        outs.add(net)
    seen, have = [], _all_nodes(text)
    for _, d, g, s, _ in _devices(text):
        for n in (d, g, s):
            b = base(n)
            if b not in driven and b not in seen:
                seen.append(b)
    return seen, _hubs(seen, have)


def _hubs(bases: list, have: set) -> dict:
    """Where each net is struck and probed: an RC net at its hub (its own
    name), one without a hub at its first inner point or terminal."""
    return {b: b if b in have else sorted(n for n in have if base(n) == b)[0] for b in bases}
