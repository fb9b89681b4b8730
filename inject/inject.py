#!/usr/bin/env python3
"""Single-event fault injection and critical charge (Qcrit) per node (issue 5).

    python3 inject/inject.py CELL --node all|NAME [--corner typ,slow]
                             [--resolution 0.1] [--jobs N] [--schematic] [--no-write]
    python3 inject/inject.py --report | --voter-hits | --hit-rate CELLS | --md [--corner typ,slow] [--jobs N]
    (also as `birdiv inject ARGS`)

Python 3.11 standard library only; every ngspice run goes through
sim/spice.py (corners, netlists, decks, runs). docs/inject.md is the
description of the bench; in short:

  * Pulse: a double-exponential current (Messenger 1982),
        I(t) = I0 * (exp(-t/TAU_F) - exp(-t/TAU_R)),  TAU_R = 5 ps, TAU_F = 50 ps,
    written as ngspice `EXP(0 I0 t0 TAU_R t0 TAU_F)` (both delays equal, so the
    source is exactly that difference of exponentials); its charge is
    Q = I0 * (TAU_F - TAU_R), so I0 = Q / 45 ps. A node that is above VDD/2 in
    the unstruck run at the strike time loses the charge (source from the node
    to VSS), a node below gains it (source from VDD to the node).
  * Bench: the cell on its own, clocked at its rated rate (RATED_FRACTION x
    the fmax of reports/ftoggle.json, else RATED below), 50 ps clock edges,
    5 fF on the output,
    the same wiring as sim/bench.py (toggles free-running, the D register fed
    D = 0 0 1 1 ..., div23 with CON = 0 and CON = 1 as two modes, the kit's
    sg13g2_dfrbp_1 wired as a toggle: D = Q_N, RESET_B = VDD).
  * Strike points: every half clock period (CLK high, CLK low) of one whole
    pattern period (so every stored state meets every clock phase), at 10 %,
    50 % and 90 % of the half period after the clock's 50 % crossing.
  * Upset: the cell's output edge sequence differs from the unstruck run
    (an edge missing, added, or moved by half a clock period or more). Its
    kind: 'slip' (out of step to the end of the run), 'cycle lost' (edges
    missing, then back in step), 'pulse added' (a glitch pulse), 'edges
    moved'. The first three lose or gain a cycle for whatever counts the
    output; their charge is the second figure of the tables (JSON key
    slip_qcrit_fC).
    For TMR cells a third figure, the copy Qcrit, is the charge at which
    any copy's stored state (sampled at the start of each CLK rise) differs
    from the unstruck run: the charge that actually flips that copy.
  * Qcrit of a node: the smallest charge that upsets it at any strike point,
    bisected to the resolution between 0 and QMAX (no upset at QMAX: '>QMAX').
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import dataclasses
import hashlib
import json
import math
import os
import re
import sys
import threading
import time

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(REPO, "sim"))
import spice  # noqa: E402
from spice import SimError  # noqa: E402

TAU_R = 5e-12          # pulse rise time constant
TAU_F = 50e-12         # pulse fall time constant
EDGE = 50e-12          # clock edges, as sim/bench.py
CLOAD = 5e-15          # output load, as sim/bench.py
QMAX = 200e-15         # largest charge tried in a bisection
OFFSETS = (0.1, 0.5, 0.9)   # strike start, fraction of the half period after the clock edge
RESOLUTION = 0.1e-15   # default bisection resolution
TMAX = 10e-12          # largest ngspice time step (5 ps gives the same Qcrit within 1 %)
MINGAP = 4             # clock cycles at least between two strikes of one survival run
BUILD = os.environ.get("BIRDIV_BUILD")         # build directory (default <repo>/build)
CACHE = os.path.join(REPO, "build", "inject")   # unstruck runs, keyed by their deck (never committed)
SHIFT = 0.5            # an output edge moved by half a clock period or more is a changed sequence
RATED_FRACTION = 0.8   # rated clock = this x the fmax of reports/ftoggle.json (see docs/inject.md)
SETTLE = 4             # clock cycles before the first strike (rounded up to the pattern)
REPORT_MD = os.path.join(REPO, "reports", "qcrit.md")
REPORT_JSON = os.path.join(REPO, "reports", "qcrit.json")
FTOGGLE_JSON = os.path.join(REPO, "reports", "ftoggle.json")
KIT_CELL = "sg13g2_dfrbp_1"
KIT_SPICE = os.path.join(spice.PDK_ROOT, spice.PDK, "libs.ref", "sg13g2_stdcell", "spice",
                         "sg13g2_stdcell.spice")
REPORT_CELLS = ["tspc_tgl_x1", "tspc_dff_x1", "tmr_tspc_tgl_x1", "div23_x1", "div23_tmr_x1", KIT_CELL]
# A report cell whose table covers fewer than all its nodes: div23_tmr_x1's
# 61 extracted nodes in two modes are about 2 h of bisection per corner, so
# its table holds the nodes the TMR proof strikes (copy c0's storage) and OUT.
REPORT_SCOPE = {"div23_tmr_x1": lambda: storage_nodes("div23_tmr_x1") + ["OUT"]}


def report_nodes(cell: str, schematic: bool = False) -> list | None:
    """The nodes of the cell's report table (None: every node)."""
    return REPORT_SCOPE[cell]() if cell in REPORT_SCOPE and not schematic else None

# Rated clock (Hz) per cell and corner where reports/ftoggle.json has no
# fmax (any cell before ftoggle has run):
# about RATED_FRACTION x the divide limit this bench finds on the netlist
# used (see docs/inject.md). Every reference run is checked to divide.
RATED = {
    "tspc_tgl_x1": {"typ": 2.0e9, "slow": 1.3e9},
    "tspc_dff_x1": {"typ": 2.0e9, "slow": 1.3e9},
    "tmr_tspc_tgl_x1": {"typ": 2.0e9, "slow": 1.3e9},
    "div23_x1": {"typ": 2.5e9, "slow": 1.5e9},
    "div23_tmr_x1": {"typ": 2.5e9, "slow": 1.5e9},
    KIT_CELL: {"typ": 2.0e9, "slow": 1.3e9},
}
# A cell ftoggle does not measure, rated from its twin: tspc_dff_x1 is
# tspc_tgl_x1's register with D from outside.
RATED_FROM = {"tspc_dff_x1": "tspc_tgl_x1"}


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
DIV23 = (Mode("con0", 2, 2, 0), Mode("con1", 3, 3, 1))
SPECS = {
    "tspc_tgl_x1": CellSpec("toggle", {"CLK": "clk", "Q": "q"}, TOGGLE),
    "tmr_tspc_tgl_x1": CellSpec("toggle", {"CLK": "clk", "Q": "q"}, TOGGLE, True, r"^M[NP]Q\d"),
    "tspc_dff_x1": CellSpec("dff", {"D": "d", "CLK": "clk", "Q": "q"}, (Mode("", 4, None),)),
    "div23_x1": CellSpec("div23", {"IN": "clk", "CON": "con", "OUT": "q"}, DIV23),
    "div23_tmr_x1": CellSpec("div23", {"IN": "clk", "CON": "con", "OUT": "q"}, DIV23, True,
                             r"^M[NP](W\d|O$)"),
    KIT_CELL: CellSpec("kit_toggle", {"Q": "q", "Q_N": "qn", "CLK": "clk", "D": "qn",
                                      "RESET_B": "vdd"}, TOGGLE),
}
D_PATTERN = (0, 0, 1, 1)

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
    subckts: list         # deck texts (the cell, plus setf_x1 when filtered)
    pins: list
    nodes: list           # nodes that can be struck (internal nets and the output)
    classes: dict         # node -> description
    copies: dict          # copy name -> nodes (TMR cells)
    observers: tuple = ()  # per copy: its nodes that other copies read (its vote)
    at: dict = dataclasses.field(default_factory=dict)  # node -> netlist node struck/probed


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
    observers = tuple(tuple(n for n in copies[c]
                            if any(copy_of.get(d) not in (None, c) for d in readers.get(n, ())))
                      for c in sorted(copies))
    for c in copies:   # storage first: the copy's nodes that drive a gate
        copies[c] = [n for n in copies[c] if n in readers] + [n for n in copies[c] if n not in readers]
        classes.update({n: f"copy {c} (storage)" for n in copies[c] if n in readers})
    return classes, copies, observers


def storage_nodes(cell: str, copy: str = "c0") -> list:
    """A TMR copy's storage nodes: its nets that drive a gate (stage
    outputs: dynamic or static state), not the series nodes between stacked
    devices."""
    net = load(cell)
    return [n for n in net.copies.get(copy, []) if net.classes.get(n) == f"copy {copy} (storage)"]


_LOADED = {}


def load(cell: str, schematic: bool = False) -> Netlist:
    key = (cell, schematic)
    if key not in _LOADED:
        _LOADED[key] = _load(cell, schematic)
    return _LOADED[key]


def _load(cell: str, schematic: bool = False) -> Netlist:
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
                                  "(update KIT_MAGIC_NAMES in inject/inject.py)")
            level = "extracted"
        nodes, at = _internal_nodes(text, pins, SPECS[cell])
        classes = {n: KIT_ROLES.get(n, "node") for n in nodes}
        classes["Q"], classes["Q_N"] = "output", "output (fed back to D)"
        return Netlist(cell, level, path, [text], pins, nodes, classes, {}, (), at)
    ext = spice.extracted_path(cell, BUILD)
    if schematic:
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
    return Netlist(cell, level, path, [text], pins, nodes, classes, copies, obs, at)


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


# ---------------------------------------------------------------- rates

def rated(cell: str, corner: str) -> tuple[float, str]:
    """(clock Hz, source) for the cell at a corner: RATED_FRACTION x the
    fmax that char/ftoggle.py wrote to reports/ftoggle.json (its "results"
    records; the lowest over the 2/3 modes) when it has the cell and corner,
    else the RATED table."""
    twin = RATED_FROM.get(cell, cell)
    if os.path.isfile(FTOGGLE_JSON):
        try:
            data = json.load(open(FTOGGLE_JSON))
        except (OSError, ValueError) as e:
            raise InjectError(f"{FTOGGLE_JSON}: {e}")
        got = [r.get("fmax_hz") for r in data.get("results", []) if isinstance(r, dict)
               and r.get("cell") == twin and r.get("corner") == corner]
        got = [float(f) for f in got if isinstance(f, (int, float)) and f > 0]
        if got:
            return RATED_FRACTION * min(got), f"{RATED_FRACTION:g} x fmax {min(got) / 1e9:.3f} GHz " \
                f"of {twin + ' (same register) in ' if twin != cell else ''}reports/ftoggle.json"
    if cell not in RATED or corner not in RATED[cell]:
        raise InjectError(f"no rated clock for {cell} at {corner}")
    return RATED[cell][corner], "inject.py RATED table (not in reports/ftoggle.json)"


# ---------------------------------------------------------------- bench

@dataclasses.dataclass(frozen=True)
class Point:
    """A strike point: clock cycle `cycle` of the pattern (counted from the
    first judged cycle), half 0 = CLK high (after the rise) or 1 = CLK low,
    at `offset` of the half period."""
    cycle: int
    half: int
    offset: float

    def label(self) -> str:
        return f"cycle {self.cycle} CLK {'high' if self.half == 0 else 'low'} +{self.offset:.0%}"


@dataclasses.dataclass(frozen=True)
class Strike:
    node: str            # node in the cell instance (or 'setf:<node>' in the output filter)
    t: float             # pulse start
    q: float             # charge (C)
    remove: bool         # True: node -> VSS (high node loses charge)


class Bench:
    """One cell, one mode, one corner at the rated clock. Holds the
    unstruck reference run; runs struck copies of it and judges them."""

    def __init__(self, net: Netlist, corner: str, mode: Mode, filt: bool = False,
                 plan: list | None = None, rate: float | None = None):
        self.net, self.mode, self.filt = net, mode, filt
        self.c = spice.corner(corner)
        self.rate, self.rate_source = (rate, "given") if rate else rated(net.cell, corner)
        self.T = 1.0 / self.rate
        p = mode.pattern
        self.base = p * math.ceil(SETTLE / p)          # first judged cycle
        # survival runs: strike j in cycle base + kplan[j], at least MINGAP
        # cycles after the previous one, in its point's pattern phase
        self.kplan, k = [], -MINGAP
        for pt in plan or []:
            k += MINGAP
            k += (pt.cycle - k) % p
            self.kplan.append(k)
        self.tail = max(4, 2 * p) + 1
        self.cycles = self.base + (self.kplan[-1] if self.kplan else 0) + p + self.tail
        self.tstop = self.rise(self.cycles)
        self.subckts = list(net.subckts)
        if filt:
            self.subckts.append(load_filter().subckts[0])
        self._ref = None
        self._lock = threading.Lock()

    # clock timing: rise k (50 %) at T + EDGE/2 + k T
    def rise(self, k: int) -> float:
        return self.T + EDGE / 2 + k * self.T

    def strike_time(self, pt: Point, j: int = 0) -> float:
        k = self.base + (self.kplan[j] if self.kplan else pt.cycle)
        return self.rise(k) + pt.half * self.T / 2 + pt.offset * self.T / 2

    def points(self) -> list:
        return [Point(c, h, f) for c in range(self.mode.pattern) for h in (0, 1) for f in OFFSETS]

    def _node_ref(self, node: str) -> str:
        if node.startswith("setf:"):
            n = node[5:]
            return f"x2.{load_filter().at.get(n, n)}"
        if node in self.net.pins:   # a struck pin is the bench net it is wired to
            return SPECS[self.net.cell].wiring[node]
        return f"x1.{self.net.at.get(node, node)}"

    def deck(self, strikes: list) -> str:
        c, T = self.c, self.T
        spec = SPECS[self.net.cell]
        body = [f"VCLK clk 0 {spice.clock(T, T, c.vdd, EDGE)}"]
        if spec.kind == "dff":
            bits = [D_PATTERN[k % len(D_PATTERN)] for k in range(self.cycles + 2)]
            body.append(f"VD d 0 {spice.pwl_bits(bits, T, c.vdd, EDGE, t0=T / 2)}")
        if self.mode.con is not None:
            body.append(f"VCON con 0 {c.vdd * self.mode.con}")
        nets = dict(spec.wiring, VDD="vdd", VSS="0")
        body.append("X1 " + " ".join(nets[p] for p in self.net.pins) + f" {self.net.cell}")
        body.append(f"CL q 0 {CLOAD}")
        if self.filt:
            body += ["X2 q qf vdd 0 setf_x1", f"CLF qf 0 {CLOAD}"]
        for i, s in enumerate(strikes):
            i0 = s.q / (TAU_F - TAU_R)
            a, b = (self._node_ref(s.node), "0") if s.remove else ("vdd", self._node_ref(s.node))
            body.append(f"IINJ{i} {a} {b} EXP(0 {i0:.6e} {s.t:.6e} {TAU_R:.3e} {s.t:.6e} {TAU_F:.3e})")
        return spice.build_deck(c, self.subckts, "\n".join(body), self.probes(not strikes), self.tstop, TMAX)

    def probes(self, full: bool = True) -> list:
        """Every node for the reference (strike polarity comes from it); the
        output(s) and the copies' voted nodes for a struck run."""
        pr = ["v(clk)", "v(q)"] + (["v(qf)"] if self.filt else [])
        if not full:
            obs = [n for g in self.net.observers for n in g]
            return pr + [f"v({self._node_ref(n)})" for n in obs]
        pr += [f"v({self._node_ref(n)})" for n in self.net.nodes]
        if self.filt:
            pr += [f"v({self._node_ref('setf:' + n)})" for n in load_filter().nodes if n != "Y"]
        return pr

    # ---------------------------------------------------------- reference
    def ref(self) -> dict:
        with self._lock:
            if self._ref is None:
                w = _cached_run(self.deck([]))
                self._check_ref(w)
                self._ref = w
            return self._ref

    def samples(self, w: dict, v: str) -> list:
        """Logic value (> VDD/2) of v at the start of each CLK rise from the
        first judged cycle to the end."""
        t = w["time"]
        return [int(spice.value_at(t, w[v], self.rise(k) - EDGE / 2) > self.c.mid)
                for k in range(self.base, self.cycles)]

    def _check_ref(self, w: dict) -> None:
        s = self.samples(w, "v(q)")
        m = self.mode
        if m.ratio is None:   # the register: Q at rise k+1 start = D at rise k
            want = [D_PATTERN[(self.base + i - 1) % len(D_PATTERN)] for i in range(len(s))]
            ok = s == want
        else:
            ok = all(s[i] == s[i + m.ratio] for i in range(len(s) - m.ratio)) and \
                 sum(s[:m.ratio]) in ((1,) if m.ratio == 2 else (1, 2)) and \
                 len(self.edges(w, "v(q)")) >= 2 * (len(s) // m.ratio) - 2
        if not ok:
            raise InjectError(f"{self.net.cell} {m.name or ''} at {self.c.name}, {self.rate / 1e9:.3g} GHz: "
                              f"the unstruck run does not work (Q samples {''.join(map(str, s))}); "
                              "the rated clock is too fast for this netlist")
        if self.filt and not self.filter_follows(w):
            raise InjectError(f"setf_x1 after {self.net.cell} {m.name or ''} at {self.c.name}, "
                              f"{self.rate / 1e9:.3g} GHz: the unstruck filtered output does not follow Q "
                              f"(samples Q {''.join(map(str, s))}, filtered "
                              f"{''.join(map(str, self.samples(w, 'v(qf)')))}); "
                              "the output's pulses are too narrow for the filter at this clock")

    def filter_follows(self, w: dict) -> bool:
        """setf_x1's output repeats Q's sample sequence, at most one pattern
        later, with as many edges: the filter passes the unstruck output."""
        s, f = self.samples(w, "v(q)"), self.samples(w, "v(qf)")
        p = self.mode.pattern
        same = any(f[d:] == s[:len(s) - d] for d in range(p + 1))
        return same and len(self.edges(w, "v(qf)")) >= len(self.edges(w, "v(q)")) - 2

    def node_voltage(self, node: str, t: float) -> float:
        w = self.ref()
        return spice.value_at(w["time"], w[f"v({self._node_ref(node)})".lower()], t)

    def edges(self, w: dict, v: str) -> list:
        t0 = self.rise(self.base) - self.T / 2
        return [(x, r) for r in (True, False) for x in spice.crossings(w["time"], w[v], self.c.mid, r, t0)]

    # ---------------------------------------------------------- judging
    def run(self, strikes: list) -> dict:
        return spice.run_deck(self.deck(strikes))

    def judge(self, w: dict, out: str = "v(q)") -> dict:
        """Compare a struck run with the reference: output edges, the final
        output state, each copy's state samples."""
        ref = self.ref()
        lim = self.tstop - 0.3 * self.T
        e_ref = sorted(e for e in self.edges(ref, out) if e[0] < lim)
        e_got = sorted(e for e in self.edges(w, out) if e[0] < lim)
        tol = SHIFT * self.T

        def unmatched(a, b):
            return [x for x in a if not any(y[1] == x[1] and abs(y[0] - x[0]) < tol for y in b)]
        miss, extra = unmatched(e_ref, e_got), unmatched(e_got, e_ref)
        changed = bool(miss or extra)
        s_ref, s_got = self.samples(ref, out), self.samples(w, out)
        p = self.mode.pattern
        slip = s_ref[-p:] != s_got[-p:]
        copies = {}
        for i, group in enumerate(self.net.observers):
            bad = []
            for node in group:
                v = f"v({self._node_ref(node)})".lower()
                a, b = self.samples(ref, v), self.samples(w, v)
                bad += [k for k, (x, y) in enumerate(zip(a, b)) if x != y]
            copies[f"c{i}"] = sorted(set(bad))
        first = min([x[0] for x in miss + extra], default=None)
        moved = [min((abs(y[0] - x[0]) for y in e_ref if y[1] == x[1]), default=0.0) for x in e_got]
        moved = [m for m in moved if m < tol]
        f = {"fupset": self.judge(w, "v(qf)")["upset"]} if self.filt and out == "v(q)" else {}
        if not changed:
            kind = ""
        elif slip:
            kind = "slip"             # out of step to the end: half an output cycle lost or gained
        elif len(miss) > len(extra):
            kind = "cycle lost"       # edges missing, then back in step
        elif len(extra) > len(miss):
            kind = "pulse added"      # a glitch pulse, then back in step
        else:
            kind = "edges moved"      # as many edges, some moved by T/2 or more
        return {**f, "upset": changed, "slip": kind in ("slip", "cycle lost", "pulse added"),
                "kind": kind,
                "missing": len(miss), "extra": len(extra), "first_change": first,
                "max_edge_shift_T": round(max(moved, default=0.0) / self.T, 3),
                "copy_upset": any(copies.values()), "copy_bad_cycles": copies}

    def strike_at(self, node: str, pt: Point, q: float, j: int = 0) -> Strike:
        t = self.strike_time(pt, j)
        return Strike(node, t, q, self.node_voltage(node, t) > self.c.mid)


def _cached_run(deck: str) -> dict:
    """run_deck for an unstruck reference, through a file cache in
    build/inject/, so parallel test workers and re-runs simulate each
    reference once. The key is the deck text (netlist, corner, clock,
    probes) and spice.engine_fingerprint() (ngspice version, the kit's
    .spiceinit, OSDI and model files): a new simulator or kit release must
    not be handed waveforms the old one computed."""
    key = hashlib.sha256((spice.engine_fingerprint() + "\0" + deck).encode()).hexdigest()[:32]
    path = os.path.join(CACHE, key + ".json")
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, ValueError):
        pass
    w = spice.run_deck(deck)
    try:
        os.makedirs(CACHE, exist_ok=True)
        tmp = f"{path}.{os.getpid()}.{threading.get_ident()}"
        with open(tmp, "w") as f:
            json.dump(w, f)
        os.replace(tmp, path)
    except OSError:
        pass
    return w


_FILTER = None


def load_filter() -> Netlist:
    """setf_x1 (extracted when it exists) for the voter-hit report."""
    global _FILTER
    if _FILTER is None:
        ext = spice.extracted_path("setf_x1", BUILD)
        path = ext if os.path.isfile(ext) else spice.schematic_path("setf_x1")
        _, pins, text = spice.read_subckt(path)
        nodes = []
        for _, d, g, s, _ in _devices(text):
            for n in (base(d), base(g), base(s)):
                if n not in ("A", "VDD", "VSS") and n not in nodes:
                    nodes.append(n)
        _FILTER = Netlist("setf_x1", "extracted" if path == ext else "schematic", path, [text], pins,
                          nodes, {n: "filter" for n in nodes}, {}, (), _hubs(nodes, _all_nodes(text)))
    return _FILTER


# ---------------------------------------------------------------- Qcrit

class Qcrit:
    """Bisection of one node at one strike point of one bench, for the
    output criterion ('upset') and, for TMR cells, the copy criterion."""

    def __init__(self, bench: Bench, node: str, pt: Point, resolution: float):
        self.b, self.node, self.pt, self.res = bench, node, pt, resolution
        self.cache = {}

    def outcome(self, q: float) -> dict:
        key = round(q * 1e21)
        if key not in self.cache:
            s = self.b.strike_at(self.node, self.pt, q)
            self.cache[key] = dict(self.b.judge(self.b.run([s])), remove=s.remove)
        return self.cache[key]

    def bisect(self, crit: str, hi: float = QMAX) -> float | None:
        """Smallest charge (within the resolution, rounded up) that trips
        `crit`, or None when QMAX does not."""
        if not self.outcome(hi)[crit]:
            return None
        lo = 0.0
        while hi - lo > self.res:
            mid = 0.5 * (lo + hi)
            if self.outcome(mid)[crit]:
                hi = mid
            else:
                lo = mid
        return hi


def node_qcrit(benches: list, node: str, resolution: float, crits: tuple) -> dict:
    """Qcrit of a node over every strike point of every mode's bench, per
    criterion. Points are bisected in turn; a later point is only bisected
    when it trips just below the best charge found so far (else it cannot be
    lower within the resolution). Runs are shared between the criteria.
    Returns per criterion: None (no upset at QMAX) or the charge (C), the
    point, the polarity and the kind of upset."""
    qcs = [Qcrit(b, node, pt, resolution) for b in benches for pt in b.points()]
    out = {}
    for crit in crits:
        best = None
        for qc in qcs:
            if best is None:
                q = qc.bisect(crit)
            else:
                probe = best["q"] - resolution
                if probe <= 0 or not qc.outcome(probe)[crit]:
                    continue
                q = qc.bisect(crit, probe)
            if q is not None and (best is None or q < best["q"]):
                o = qc.outcome(q)
                best = {"q": q, "mode": qc.b.mode.name, "point": qc.pt.label(),
                        "polarity": "remove" if o["remove"] else "add", "kind": o["kind"],
                        "cycle": qc.pt.cycle, "half": qc.pt.half, "offset": qc.pt.offset}
        out[crit] = best
    return out


def _fc(q):
    return None if q is None else round(q * 1e15, 3)


def _crit_entry(r):
    return (_fc(r["q"]) if r else None), ({k: v for k, v in r.items() if k != "q"} if r else None)


def run_cell(cell: str, corners: list, nodes: list | None, resolution: float, jobs: int,
             schematic: bool = False, log=print, rate: dict | None = None) -> dict:
    """Qcrit of the chosen nodes (None: all) at each corner, in parallel over
    nodes. Every copy of a TMR cell is struck, on a schematic too: the copies
    are twins, but each sits in a different place of the others' voters.
    `rate`: {corner: Hz} instead of the rated clock (re-runs of a report).
    Returns the cell's JSON entry."""
    net = load(cell, schematic)
    if nodes:
        bad = [n for n in nodes if n not in net.nodes]
        if bad:
            raise InjectError(f"{cell}: unknown node(s) {', '.join(bad)} (nodes: {', '.join(net.nodes)})")
    tmr = SPECS[cell].tmr
    todo = nodes or net.nodes
    crits = ("upset", "slip", "copy_upset") if tmr else ("upset", "slip")
    entry = {"level": net.level, "netlist": os.path.relpath(net.path, REPO) if net.path.startswith(REPO)
             else net.path, "corners": {}}
    if len(todo) < len(net.nodes):   # a partial table says so in the report
        entry["scope"] = f"{len(todo)} of {len(net.nodes)} nodes: {', '.join(todo)}"
    for cname in corners:
        r_hz = (rate or {}).get(cname)
        benches = [Bench(net, cname, m, rate=r_hz) for m in SPECS[cell].modes]
        t0 = time.time()
        for b in benches:
            b.ref()
        log(f"{cell} {cname}: {net.level} netlist, clock {benches[0].rate / 1e9:.3g} GHz "
            f"({benches[0].rate_source}), {len(todo)} nodes, "
            f"{'+'.join(str(len(b.points())) for b in benches)} strike points")
        res, done = {}, 0
        with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
            futs = {ex.submit(node_qcrit, benches, n, resolution, crits): n for n in todo}
            for f in cf.as_completed(futs):
                n = futs[f]
                r = f.result()
                done += 1
                if r["slip"] and (not r["upset"] or r["slip"]["q"] < r["upset"]["q"]):
                    r["upset"] = r["slip"]   # within the resolution: a slip is an upset
                res[n] = r
                u, sl = r["upset"], r["slip"]
                txt = (f"{_fc(u['q'])} fC ({u['kind']}, {u['mode'] + ' ' if u['mode'] else ''}{u['point']}, "
                       f"{u['polarity']})" if u else f"no upset at {_fc(QMAX)} fC")
                if u:
                    txt += f"; cycle lost/gained at {_fc(sl['q'])} fC" if sl else f"; no cycle lost/gained at {_fc(QMAX)} fC"
                if tmr:
                    cu = r["copy_upset"]
                    txt += f"; copy flips at {_fc(cu['q'])} fC" if cu else f"; copies hold at {_fc(QMAX)} fC"
                log(f"  [{done}/{len(todo)}] {cell} {cname} {n}: {txt}  ({time.time() - t0:.0f} s)")
        nodes_out = {}
        for n in net.nodes:
            if n not in res:
                continue
            e = {"class": net.classes.get(n, "node")}
            e["qcrit_fC"], e["worst"] = _crit_entry(res[n]["upset"])
            e["slip_qcrit_fC"], e["slip_worst"] = _crit_entry(res[n]["slip"])
            if tmr:
                e["copy_qcrit_fC"], e["copy_worst"] = _crit_entry(res[n]["copy_upset"])
            nodes_out[n] = e
        finite = {n: e["qcrit_fC"] for n, e in nodes_out.items() if e["qcrit_fC"] is not None}
        entry["corners"][cname] = {
            "rate_hz": benches[0].rate, "rate_source": benches[0].rate_source,
            "modes": [m.name for m in SPECS[cell].modes], "nodes": nodes_out,
            "weakest": min(finite, key=finite.get) if finite else None,
            "seconds": round(time.time() - t0, 1)}
        if tmr:
            fc = {n: e["copy_qcrit_fC"] for n, e in nodes_out.items() if e.get("copy_qcrit_fC") is not None}
            entry["corners"][cname]["weakest_copy"] = min(fc, key=fc.get) if fc else None
        log(f"{cell} {cname}: {len(todo)} nodes in {time.time() - t0:.0f} s")
    return entry


# ---------------------------------------------------------------- proof

def survive(cell: str, corner: str, node: str, charges: list, mode: Mode | None = None,
            points: list | None = None, schematic: bool = False, filt: bool = False,
            rate: float | None = None) -> list:
    """Per charge, one run with a strike on `node` at every strike point of
    one pattern (or `points`), each at least MINGAP cycles after the one
    before, so that every hit meets a recovered cell. Result per charge: the
    judgement of the output (and of the output after setf_x1 with filt),
    `not_recovered` (strikes that met a copy still out of step, and copies
    out of step at the end), and per strike its time and polarity."""
    net = load(cell, schematic)
    if node not in net.nodes and not (node.startswith("setf:") and node[5:] in load_filter().nodes):
        raise InjectError(f"{cell}: unknown node {node}")
    mode = mode or SPECS[cell].modes[0]
    pts = points or Bench(net, corner, mode, rate=rate).points()
    b = Bench(net, corner, mode, filt=filt, plan=pts, rate=rate)
    out = []
    for q in charges:
        strikes = [b.strike_at(node, pt, q, j) for j, pt in enumerate(pts)]
        w = b.run(strikes)
        r = b.judge(w)
        late = []
        for c, bad in r["copy_bad_cycles"].items():
            for j in range(1, len(pts)):
                if b.kplan[j] in bad:   # the sample at the rise strike j follows
                    late.append(f"strike {j} met {c} out of step")
            n = b.cycles - b.base
            if any(k >= n - 2 for k in bad):
                late.append(f"{c} out of step at the end")
        r["not_recovered"] = late
        r["strikes"] = [(s.t, "remove" if s.remove else "add") for s in strikes]
        r["rate_hz"], r["corner"], r["level"], r["mode"] = b.rate, corner, net.level, mode.name
        if filt:
            r["filtered"] = b.judge(w, "v(qf)")
        r["q_fC"], r["node"], r["cell"] = _fc(q), node, cell
        out.append(r)
    return out


# ---------------------------------------------------------------- report

def load_report() -> dict:
    if os.path.isfile(REPORT_JSON):
        return json.load(open(REPORT_JSON))
    return {}


def _meta(resolution: float) -> dict:
    return {"pulse": {"form": "I0*(exp(-t/tau_f)-exp(-t/tau_r)), ngspice EXP(0 I0 t0 tau_r t0 tau_f)",
                      "tau_r_ps": TAU_R * 1e12, "tau_f_ps": TAU_F * 1e12, "charge": "Q = I0*(tau_f-tau_r)",
                      "source": "Messenger, IEEE TNS 29(6) 1982; time constants per issue 5"},
            "resolution_fC": resolution * 1e15, "qmax_fC": QMAX * 1e15, "offsets": list(OFFSETS),
            "criterion": "output edge sequence differs from the unstruck run (edge missing, added or "
                         f"moved > {SHIFT} T); TMR copy: a copy's state sampled at CLK rise differs",
            "bench": "cell alone at its rated clock, 50 ps clock edges, 5 fF on the output; "
                     "see docs/inject.md"}


def save_entry(cell: str, entry: dict, resolution: float) -> None:
    data = load_report()
    data.update(_meta(resolution))
    cells = data.setdefault("cells", {})
    old = cells.setdefault(cell, {}).get(entry["level"], {})
    merged = dict(entry, corners=dict(old.get("corners", {}), **entry["corners"]))
    cells[cell][entry["level"]] = merged
    _write_report(data)


def _write_report(data: dict) -> None:
    os.makedirs(os.path.dirname(REPORT_JSON), exist_ok=True)
    with open(REPORT_JSON, "w") as f:
        json.dump(data, f, indent=1, sort_keys=True)
        f.write("\n")
    write_md(data)


def _q(v):
    return f">{QMAX * 1e15:.0f}" if v is None else f"{v:.1f}"


def cell_table(cell: str, data: dict, level: str) -> list:
    """Markdown lines: one row per node, typ and slow side by side; the
    weakest node in bold. Also the datasheet section (datasheet_section)."""
    e = data.get("cells", {}).get(cell, {}).get(level)
    if not e:
        return []
    cs = [c for c in ("typ", "slow") if c in e["corners"]] + \
         [c for c in e["corners"] if c not in ("typ", "slow")]
    tmr = any("copy_qcrit_fC" in n for c in cs for n in e["corners"][c]["nodes"].values())
    rates = ", ".join(f"{c} {e['corners'][c]['rate_hz'] / 1e9:.3g} GHz" for c in cs)
    lines = [f"### {cell} ({level}{'; ' + e['scope'] if e.get('scope') else ''})", "",
             f"Clock: {rates}. Qcrit (any change of the output sequence) and lost/gained (a cycle "
             f"lost or gained: slip, cycle lost, pulse added) in fC; '>{QMAX * 1e15:.0f}': none at {QMAX * 1e15:.0f} fC. 'where': the strike "
             "point of the Qcrit, the polarity, the kind of upset. "
             "**Bold**: the weakest node" + (" of the cell (output criterion); *italic*: the weakest "
                                               "copy node." if tmr else "."), ""]
    head = "| node | class |" + "".join(f" Qcrit {c} | lost/gained {c} | where {c} |" for c in cs)
    if tmr:
        head += "".join(f" copy Qcrit {c} |" for c in cs)
    lines += [head, "|" + "---|" * (head.count("|") - 1)]
    nodes = []
    for c in cs:
        nodes += [n for n in e["corners"][c]["nodes"] if n not in nodes]
    for n in nodes:
        row, name = "", n
        for c in cs:
            ce = e["corners"][c]
            ne = ce["nodes"].get(n)
            if ce.get("weakest") == n:
                name = f"**{n}**"
            if ne is None:
                row += " - | - | - |"
                continue
            w = ne.get("worst")
            pt = (f"{w['mode'] + ' ' if w['mode'] else ''}{w['point']}, {w['polarity']}, {w['kind']}"
                  if w else "-")
            row += f" {_q(ne['qcrit_fC'])} | {_q(ne.get('slip_qcrit_fC'))} | {pt} |"
        if tmr:
            for c in cs:
                ne = e["corners"][c]["nodes"].get(n, {})
                v = _q(ne.get("copy_qcrit_fC"))
                if e["corners"][c].get("weakest_copy") == n:
                    v = f"*{v}*"
                row += f" {v} |"
        lines.append(f"| {name} | {e['corners'][cs[0]]['nodes'].get(n, {}).get('class', '')} |{row}")
    return lines + [""]


def datasheet_section(cell: str, level: str | None = None) -> str:
    """The critical-charge section of a cell's datasheet (char/datasheet.py
    calls it): the per-node table from reports/qcrit.json (the extraction
    when there is one, else the schematic) and the kit's dfrbp_1 toggle
    beside it, same bench and level."""
    data = load_report()
    have = data.get("cells", {}).get(cell, {})
    level = level or ("extracted" if "extracted" in have else "schematic")
    lines = cell_table(cell, data, level)
    if not lines:
        return ""
    kit = []
    for c in ("typ", "slow"):
        n, v = _weakest(data, KIT_CELL, level, c)
        if n:
            kit.append(f"{c} {_q(v)} fC at {n} ({KIT_ROLES.get(n, 'node')})")
    head = ["## Critical charge", "",
            "From reports/qcrit.json (`make qcrit`, inject/inject.py; bench, pulse and criterion in "
            "docs/inject.md)." + (f" Beside it, the kit's {KIT_CELL} as a toggle, same bench and level "
                                  f"({level}): weakest node " + "; ".join(kit) + "." if kit else "")
            + (f" Nodes in the table: {have[level]['scope']}." if have.get(level, {}).get("scope") else ""), ""]
    hit = data.get("hit_rate", {}).get(cell, {})
    if hit:
        head += ["Hit-tolerant clock (the clock of the TMR proof: 100 fC on any storage node of any copy "
                 "leaves the output unchanged): " + "; ".join(
                     f"{c} {hit[c]['rate_hz'] / 1e9:.3g} GHz ({hit[c]['fraction']:g} x fmax)"
                     for c in ("typ", "slow") if c in hit) + ".", ""]
    return "\n".join(head + lines[2:])


def _weakest(data, cell, level, corner, key="weakest", field="qcrit_fC"):
    e = data.get("cells", {}).get(cell, {}).get(level, {}).get("corners", {}).get(corner)
    if not e or not e.get(key):
        return None, None
    return e[key], e["nodes"][e[key]][field]


def write_md(data: dict) -> None:
    res = data.get("resolution_fC", RESOLUTION * 1e15)
    lines = ["# Critical charge per node (fault injection)", "",
             "Generated by `inject/inject.py` (`make qcrit`) into reports/qcrit.json and this file; "
             "the bench, the pulse and the criterion are in docs/inject.md.", "",
             f"Pulse: I(t) = I0 (exp(-t/{TAU_F * 1e12:.0f} ps) - exp(-t/{TAU_R * 1e12:.0f} ps)), "
             f"Q = I0 x {(TAU_F - TAU_R) * 1e12:.0f} ps (Messenger 1982 double exponential). "
             "Charge removed from a high node, added to a low one. Strike points: every half clock "
             f"period of one pattern, at {', '.join(f'{o:.0%}' for o in OFFSETS)} of the half period. "
             f"Upset: the output edge sequence differs from the unstruck run. Resolution {res:g} fC, "
             f"bisected from {QMAX * 1e15:.0f} fC. Clock at the rated rate per cell.", "",
             "## Weakest node per cell, beside the kit's sg13g2_dfrbp_1 wired as a toggle", "",
             "Same bench for every cell (docs/inject.md). Qcrit: any change of the output sequence; "
             "lost/gained: a cycle lost or gained (slip, cycle lost, pulse added). TMR cells: the weakest node of the cell itself, and the "
             "weakest copy node with the charge that flips that copy (outvoted).", "",
             "| cell | level | typ: weakest | Qcrit | lost/gained | slow: weakest | Qcrit | lost/gained | "
             "TMR copy typ | TMR copy slow |", "|---|---|---|---|---|---|---|---|---|---|"]
    for cell in REPORT_CELLS:
        for level in ("extracted", "schematic"):
            ce = data.get("cells", {}).get(cell, {}).get(level)
            if not ce:
                continue
            r = [cell, level]
            for c in ("typ", "slow"):
                n, v = _weakest(data, cell, level, c)
                sl = ce["corners"].get(c, {}).get("nodes", {}).get(n, {}).get("slip_qcrit_fC") if n else None
                r += [n, _q(v), _q(sl)] if n else ["none", _q(None), _q(None)]
            for c in ("typ", "slow"):
                n, v = _weakest(data, cell, level, c, "weakest_copy", "copy_qcrit_fC")
                r.append(f"{n} {_q(v)}" if n else "-")
            lines.append("| " + " | ".join(r) + " |")
    lines += ["", "The kit's latches (net6/net4 master, net5/net2 slave, from the kit CDL) beside the "
              "reference figures of issue 5 (schematic level, typ, its own bench: master about 8.6 fC, "
              "slave about 12.6 fC; a 9-transistor TSPC's weakest nodes 1.9 to 3.4 fC):", "",
              "| level | corner | master Qcrit (node) | slave Qcrit (node) | tspc_tgl_x1 weakest |",
              "|---|---|---|---|---|"]
    for level in ("schematic", "extracted"):
        for c in ("typ", "slow"):
            ke = data.get("cells", {}).get(KIT_CELL, {}).get(level, {}).get("corners", {}).get(c)
            if not ke:
                continue
            part = []
            for role in ("master", "slave"):
                got = [(x["qcrit_fC"], n) for n, x in ke["nodes"].items()
                       if KIT_ROLES.get(n) == role and x["qcrit_fC"] is not None]
                part.append(f"{_q(min(got)[0])} ({min(got)[1]})" if got else _q(None))
            n, v = _weakest(data, "tspc_tgl_x1", level, c)
            lines.append(f"| {level} | {c} | {part[0]} | {part[1]} | {n + ' ' + _q(v) if n else '-'} |")
    lines += ["",
             "## TMR cells: copy nodes whose hit changes the output", "",
             "A copy node should only ever flip its own copy (copy Qcrit), never the output. Listed "
             "here: every copy node with a finite cell Qcrit (fC; lost/gained in brackets).", ""]
    for cell in REPORT_CELLS:
        if not SPECS[cell].tmr:
            continue
        for level in ("extracted", "schematic"):
            ce = data.get("cells", {}).get(cell, {}).get(level)
            if not ce:
                continue
            for c in ("typ", "slow"):
                ne = ce["corners"].get(c, {}).get("nodes", {})
                bad = [f"{n} {_q(x['qcrit_fC'])} ({_q(x.get('slip_qcrit_fC'))})" for n, x in sorted(ne.items())
                       if x["class"].startswith("copy") and x["qcrit_fC"] is not None]
                lines.append(f"- {cell}, {level}, {c}: " + (", ".join(bad) if bad else
                                                              f"none (every copy node holds at {QMAX * 1e15:.0f} fC)"))
    lines += ["", "## Per node", ""]
    for cell in REPORT_CELLS:
        for level in ("extracted", "schematic"):
            lines += cell_table(cell, data, level)
    extra = data.get("voter_hits")
    if extra:
        lines += ["## Hits on voter and filter nodes", "", *extra, ""]
    extra = data.get("kit_crosscheck")
    if extra:
        lines += ["## Cross-check against the kit reference", "", *extra, ""]
    if data.get("hit_rate"):
        lines += ["## Hit-tolerant clock of the TMR cells", "", *hit_rate_md(data), ""]
    with open(REPORT_MD, "w") as f:
        f.write("\n".join(lines).rstrip() + "\n")


# ---------------------------------------------------------------- voter hits

FILTER_FRACTIONS = (1.0, 0.8, 0.64, 0.5, 0.4, 0.32, 0.25)   # of the rated clock, tried from the top


def filter_rate(cell: str, corner: str) -> float:
    """The clock of the setf_x1 column: the highest fraction of the rated
    clock (FILTER_FRACTIONS) at which setf_x1 on the output passes the
    unstruck output in every mode (Bench.filter_follows). Above it the
    filter removes the output's own pulses, and a 'Qcrit after setf_x1'
    would measure a broken reference."""
    net, f0 = load(cell), rated(cell, corner)[0]
    for fr in FILTER_FRACTIONS:
        try:
            for m in SPECS[cell].modes:
                Bench(net, corner, m, filt=True, rate=fr * f0).ref()
            return fr * f0
        except InjectError:
            continue
    raise InjectError(f"setf_x1 does not pass {cell}'s output at {corner} down to "
                      f"{FILTER_FRACTIONS[-1]:g} x its rated clock")


def voter_hits(corners: list, resolution: float = RESOLUTION, q: float = 100e-15, jobs: int = 8,
               log=print) -> list:
    """Strike the output-side voters of the TMR cells (tmr_tspc_tgl_x1's
    output voter, div23_tmr_x1's copy-0 voter that drives OUT, and the
    output buffers), and setf_x1's own nodes when it filters the output, and
    say what reaches the output, bare and through setf_x1: the Qcrit for
    each, and what a `q` strike at every strike point does."""
    jobs_list = []
    for cell in ("tmr_tspc_tgl_x1", "div23_tmr_x1"):
        net = load(cell)
        vn = [n for n in net.nodes if net.classes.get(n, "") in ("output voter", "output (voter)", "voter (c0)")]
        if cell == "tmr_tspc_tgl_x1":
            vn += ["setf:" + n for n in load_filter().nodes if n != "Y"]
        jobs_list += [(cell, c, n) for c in corners for n in vn]

    frates = {(cell, c): filter_rate(cell, c) for cell in ("tmr_tspc_tgl_x1", "div23_tmr_x1")
              for c in corners}

    def one(cell, c, n):
        # bare output at the rated clock; through setf_x1 at the clock it passes (filter_rate)
        net, fr, modes = load(cell), frates[(cell, c)], SPECS[cell].modes
        qc = {} if n.startswith("setf:") else \
            node_qcrit([Bench(net, c, m) for m in modes], n, resolution, ("upset",))
        qc.update(fupset=node_qcrit([Bench(net, c, m, filt=True, rate=fr) for m in modes], n,
                                    resolution, ("fupset",))["fupset"])
        bare = [] if n.startswith("setf:") else [survive(cell, c, n, [q], m)[0] for m in modes]
        filt = [survive(cell, c, n, [q], m, filt=True, rate=fr)[0]["filtered"] for m in modes]
        return qc, bare, filt
    out = {}
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(one, *j): j for j in jobs_list}
        for f in cf.as_completed(futs):
            out[futs[f]] = f.result()
            log(f"  [{len(out)}/{len(jobs_list)}] voter/filter hit {' '.join(futs[f])}: done")
    lines = [f"Output-side nodes of the TMR cells (not covered by the triplication) and setf_x1's own "
             "nodes when it filters the output, struck as in the tables above (every strike point of "
             f"every mode). Qcrit: the charge that changes the output edge sequence, bare ('out', at the "
             "rated clock) and through setf_x1 (extracted, 5 fF) on the output, at the 'setf clock': the "
             "highest fraction of the rated clock at which setf_x1 passes the unstruck output (above it "
             "the filter removes the output's own pulses). '-': not applicable (a strike inside the "
             f"filter does not reach the bare output). '{q * 1e15:.0f} fC': one strike at every "
             "strike point (strikes several cycles apart): the kinds of change seen (slip: out of step "
             "to the end; cycle lost; pulse added: a glitch; edges moved) and the edge counts; copies: "
             "any copy's state disturbed.", "",
             f"| cell | corner | node | class | Qcrit out | setf clock | Qcrit after setf_x1 | "
             f"{q * 1e15:.0f} fC: out | {q * 1e15:.0f} fC: after setf_x1 | copies disturbed |",
             "|---|---|---|---|---|---|---|---|---|---|"]

    def say(js):
        bad = [j for j in js if j["upset"]]
        if not bad:
            return "clean"
        kinds = sorted({j["kind"] for j in bad})
        return f"{'/'.join(kinds)} ({sum(j['extra'] for j in bad)} extra, " \
               f"{sum(j['missing'] for j in bad)} missing edges)"
    for key in sorted(out):
        cell, c, n = key
        qc, bare, filt = out[key]
        cls = "filter (setf_x1)" if n.startswith("setf:") else load(cell).classes.get(n, "")
        cp = sorted({k for r in bare for k, v in r["copy_bad_cycles"].items() if v})
        fr, f0 = frates[(cell, c)], rated(cell, c)[0]
        q_out = _q(_fc(qc["upset"]["q"]) if qc["upset"] else None) if "upset" in qc else "-"
        lines.append(f"| {cell} | {c} | {n} | {cls} | {q_out} | {fr / 1e9:.3g} GHz ({fr / f0:g} x) | "
                     f"{_q(_fc(qc['fupset']['q']) if qc['fupset'] else None)} | "
                     f"{say(bare) if bare else '-'} | {say(filt)} | "
                     f"{', '.join(cp) if cp else ('none' if bare else '-')} |")
    return lines


def kit_crosscheck(resolution: float = RESOLUTION, jobs: int = 8, log=print) -> list:
    """The kit's master (net6) and slave (net5) on its schematic at typ with
    the strike only at mid-phase (+50 %), at the rated clock and at 500 MHz:
    the conditions closest to issue 5's reference figures, to show where our
    bench's lower figures come from (the +10 % / +90 % points)."""
    net = load(KIT_CELL, True)
    mid = [Point(c, h, 0.5) for c in range(2) for h in (0, 1)]
    all_ = [Point(c, h, f) for c in range(2) for h in (0, 1) for f in OFFSETS]

    def one(node, pts, rate):
        b = Bench(net, "typ", TOGGLE[0], rate=rate)
        best = None
        for pt in pts:
            q = Qcrit(b, node, pt, resolution).bisect("upset", 60e-15 if best is None else best[0])
            if q is not None and (best is None or q < best[0]):
                best = (q, pt.label())
        return b.rate, best
    todo = [(n, p, lab, r) for n in ("net6", "net5") for p, lab, r in
            ((mid, "+50 % only", None), (mid, "+50 % only", 0.5e9), (all_, "all points", 0.5e9))]
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        res = list(ex.map(lambda j: one(j[0], j[1], j[3]), todo))
    lines = [f"{KIT_CELL} schematic, typ, same pulse: master (net6) and slave (net5) struck only at "
             "mid-phase, the conditions nearest to issue 5's reference (master about 8.6 fC, slave "
             "about 12.6 fC), beside the full set of strike points:", "",
             "| node | strike points | clock | Qcrit fC | where |", "|---|---|---|---|---|"]
    for (n, _, lab, _), (rate, best) in zip(todo, res):
        lines.append(f"| {n} ({KIT_ROLES[n]}) | {lab} | {rate / 1e9:.3g} GHz | "
                     f"{_q(_fc(best[0]) if best else None)} | {best[1] if best else '-'} |")
    log("kit cross-check: done")
    return lines


HIT_FRACTIONS = (0.8, 0.75, 0.7, 0.65, 0.6, 0.55, 0.5)   # of fmax, tried from the top


def hit_rate(cell: str, corners: list, q: float = 100e-15, jobs: int = 8, log=print) -> dict:
    """The hit-tolerant clock of a TMR cell: the highest fraction of its
    fmax (HIT_FRACTIONS) at which a `q` strike on every storage node of every
    copy, at every strike point of every mode, leaves the output sequence
    as unstruck and the copies back in step. Below fmax a copy that is out
    of step slows the voters (two agreeing inputs instead of three), so the
    cell is rated for hits at this clock, not at RATED_FRACTION x fmax.
    Returns {corner: {"fraction", "rate_hz", "fmax_hz", "source", "failed": [...]}}."""
    net = load(cell)
    nodes = [n for c in sorted(net.copies) for n in storage_nodes(cell, c)]
    out = {}
    for c in corners:
        f0, src = rated(cell, c)
        fmax = f0 / RATED_FRACTION   # the RATED table too is RATED_FRACTION x a divide limit
        failed = []
        for fr in HIT_FRACTIONS:
            todo = [(n, m) for n in nodes for m in SPECS[cell].modes]
            with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
                rs = list(ex.map(lambda j: survive(cell, c, j[0], [q], j[1], rate=fr * fmax)[0], todo))
            bad = [f"{r['node']}{' ' + r['mode'] if r['mode'] else ''}: "
                   f"{r['kind'] or 'not back in step'}" for r in rs if r["upset"] or r["not_recovered"]]
            log(f"  hit rate {cell} {c} {fr:g} x {fmax / 1e9:.3g} GHz: {len(bad)} of {len(rs)} fail")
            if not bad:
                out[c] = {"fraction": fr, "rate_hz": fr * fmax, "fmax_hz": fmax, "source": src,
                          "level": net.level, "q_fC": _fc(q), "failed_above": failed}
                break
            failed.append({"fraction": fr, "failed": bad})
        else:
            raise InjectError(f"{cell} {c}: a {_fc(q)} fC hit upsets the output at every clock down to "
                              f"{HIT_FRACTIONS[-1]:g} x fmax")
    return out


def proof_rate(cell: str, corner: str) -> float:
    """The clock of the TMR proof: the committed hit-tolerant clock."""
    e = load_report().get("hit_rate", {}).get(cell, {}).get(corner)
    if not e or e.get("level") != load(cell).level:
        raise InjectError(f"{REPORT_JSON}: no hit-tolerant clock for the {load(cell).level} {cell} at "
                          f"{corner}: run `inject.py --hit-rate`")
    return e["rate_hz"]


def hit_rate_md(data: dict) -> list:
    lines = ["Each TMR cell's clock for hits (the clock of the proof in tests/test_inject.py): the "
             "highest fraction of fmax at which 100 fC on every storage node of every copy, at every "
             "strike point, leaves the output sequence unchanged and the copies back in step. "
             "'fails above': what broke at the next higher fraction.", "",
             "| cell | level | corner | fmax | hit-tolerant clock | fails above |", "|---|---|---|---|---|---|"]
    for cell, ce in sorted(data.get("hit_rate", {}).items()):
        for c in ("typ", "slow"):
            e = ce.get(c)
            if not e:
                continue
            fa = "; ".join(f"{x['fraction']:g} x: {', '.join(x['failed'])}" for x in e["failed_above"]) or "-"
            lines.append(f"| {cell} | {e['level']} | {c} | {e['fmax_hz'] / 1e9:.3g} GHz | "
                         f"{e['rate_hz'] / 1e9:.3g} GHz ({e['fraction']:g} x) | {fa} |")
    return lines


# ---------------------------------------------------------------- CLI

def main(argv: list) -> int:
    ap = argparse.ArgumentParser(prog="birdiv inject",
                                 description="Critical charge per node by double-exponential current injection")
    ap.add_argument("cell", nargs="?")
    ap.add_argument("--node", default="report",
                    help="report (the report's nodes, written to it), all, or node names (comma-separated; "
                         "printed only)")
    ap.add_argument("--corner", default="typ,slow")
    ap.add_argument("--resolution", type=float, default=RESOLUTION * 1e15, help="fC (default 0.1)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--schematic", action="store_true", help="hand-written schematic instead of the extraction")
    ap.add_argument("--no-write", action="store_true", help="do not update reports/qcrit.{json,md}")
    ap.add_argument("--report", action="store_true",
                    help="all report cells (extracted and schematic) plus voter hits into reports/qcrit.*")
    ap.add_argument("--hit-rate", metavar="CELLS",
                    help="TMR cells (comma-separated): measure the hit-tolerant clock into reports/qcrit.*")
    ap.add_argument("--voter-hits", action="store_true",
                    help="only the voter/filter hits and the rate margin into reports/qcrit.*")
    ap.add_argument("--md", action="store_true", help="only rewrite reports/qcrit.md from reports/qcrit.json")
    a = ap.parse_args(argv)
    try:
        corners = [c.strip() for c in a.corner.split(",") if c.strip()]
        for c in corners:
            spice.corner(c)
        if a.resolution <= 0:
            raise InjectError("--resolution must be > 0 fC")
        if a.jobs < 1:
            raise InjectError("--jobs must be >= 1")
        res = a.resolution * 1e-15
        t0 = time.time()
        if a.md:
            write_md(load_report())
            print(f"inject: wrote {os.path.relpath(REPORT_MD, REPO)}")
            return 0
        if a.hit_rate:
            cells = [c for c in a.hit_rate.split(",") if c]
            for cell in cells:
                if cell not in SPECS or not SPECS[cell].tmr:
                    raise InjectError(f"--hit-rate: {cell} is not a TMR cell of the bench")
            got = {cell: hit_rate(cell, corners, jobs=a.jobs) for cell in cells}
            data = load_report()
            for cell, e in got.items():
                data.setdefault("hit_rate", {}).setdefault(cell, {}).update(e)
            _write_report(data)
            print(f"inject: hit-tolerant clocks written in {time.time() - t0:.0f} s")
            return 0
        if a.report or a.voter_hits:
            if a.report:
                for level in (False, True):
                    for cell in REPORT_CELLS:
                        if level and load(cell).level == "schematic":
                            continue   # no extraction: its first pass already ran the schematic
                        e = run_cell(cell, corners, report_nodes(cell, level), res, a.jobs, level)
                        save_entry(cell, e, res)
            data = load_report()
            data["voter_hits"] = voter_hits(corners, res, jobs=a.jobs)
            data["kit_crosscheck"] = kit_crosscheck(res, jobs=a.jobs)
            _write_report(data)
            print(f"inject: wrote {os.path.relpath(REPORT_MD, REPO)} and "
                  f"{os.path.relpath(REPORT_JSON, REPO)} in {time.time() - t0:.0f} s")
            return 0
        if not a.cell:
            raise InjectError("name a cell (or --report)")
        write = a.node in ("report", "all") and not a.no_write
        nodes = (report_nodes(a.cell, a.schematic) if a.node == "report" else
                 None if a.node == "all" else [n for n in a.node.split(",") if n])
        e = run_cell(a.cell, corners, nodes, res, a.jobs, a.schematic)
        data = {"cells": {a.cell: {e["level"]: e}}}
        print("\n".join(cell_table(a.cell, data, e["level"])))
        if write:
            save_entry(a.cell, e, res)
            print(f"inject: {a.cell} written to {os.path.relpath(REPORT_JSON, REPO)} and "
                  f"{os.path.relpath(REPORT_MD, REPO)}")
        print(f"inject: {time.time() - t0:.0f} s")
        return 0
    except (InjectError, SimError) as e:
        msg = str(e).strip().splitlines()
        print(f"inject: {msg[0] if msg else e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
