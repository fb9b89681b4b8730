"""The strike bench: one cell, one mode, one corner, one input clock, on the
standard bench of spec/bench.toml (sim/standard_bench.py: a 20 ps source
through two kit sg13g2_inv_1 into the clock pin, 5 fF on the output).

Bench holds the unstruck reference run (checked to divide, cached on disk)
and turns a list of strikes into a struck run and its judgement against the
reference:
  * changed: the output edge sequence differs (an edge missing, added, or
    moved by edge_shift_T x T or more);
  * kind: slip (out of step to the end), cycle lost, pulse added, edges moved;
  * copies: for a TMR cell, every copy's state (its nets read outside the
    copy) sampled just before each clock rise at the pin; a strike flipped a
    copy when a sample differs, and the copy is back in step when every
    sample from recover_output_periods output periods after the strike on
    equals the reference's.

Python 3.11 standard library only.
"""
from __future__ import annotations

import dataclasses
import functools
import hashlib
import json
import os
import threading

import cellnet
import spice
import standard_bench

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CACHE = os.path.join(REPO, "build", "inject")   # unstruck runs, keyed by deck and engine (never committed)
# Largest ngspice step: min(TMAX, T/50). The pulse rises in 5 ps; 20 ps steps
# gave Qcrit within 2 % of 10 ps steps (tspc_tgl_x1 X at 1 GHz: 3.45 vs 3.51 fC)
# at half the run time, 40 ps steps 5 % (at 0.5 GHz: 3.17 vs 3.03 fC).
TMAX = 20e-12
SAMPLE_BEFORE = 0.05   # a state sample is taken this fraction of T before the clock's 50 % rise at the pin


InjectError = cellnet.InjectError


def protocol() -> dict:
    """The [strike] section of spec/bench.toml."""
    return standard_bench.settings()["strike"]


def charge_to_peak(q: float) -> float:
    """I0 of the double exponential that carries charge q."""
    p = protocol()
    return q / ((p["tau_fall_ps"] - p["tau_rise_ps"]) * 1e-12)


# A strike's polarity (protocol.polarities): "remove" is charge collected
# at an n+ diffusion (the current flows from the node to VSS and pulls it
# down), "add" at a p+ diffusion in the NWell (from VDD into the node).
POLARITIES = ("remove", "add")


@dataclasses.dataclass(frozen=True)
class Strike:
    node: str            # node in the cell instance
    t: float             # pulse start
    q: float             # charge (C)
    polarity: str        # remove | add

    def __post_init__(self):
        if self.polarity not in POLARITIES:
            raise InjectError(f"strike polarity '{self.polarity}': not one of {', '.join(POLARITIES)}")


class Bench:
    """One cell, mode and corner at input clock `rate` (Hz)."""

    def __init__(self, net: cellnet.Netlist, corner: str, mode: cellnet.Mode, rate: float,
                 ext_dir: str | None = None):
        self.net, self.mode, self.rate = net, mode, rate
        self.c = spice.corner(corner)
        self.T = 1.0 / rate
        p = protocol()
        self.settle = p["settle_cycles"]
        self.window = max(p["window_periods"], mode.pattern)          # periods struck
        self.per_period = p["times_per_period"]
        self.recover = p["recover_output_periods"] * (mode.ratio or 2)  # input cycles
        # rises simulated: settle, the window, the recovery after the last
        # struck cycle, and two more samples to see the copies stay in step
        self.cycles = self.settle + self.window + 1 + self.recover + 2
        self.tstop = self.T / 2 + (self.cycles + 0.5) * self.T
        ext_dir = ext_dir or os.path.dirname(spice.extracted_path(net.cell, cellnet.BUILD))
        self.subckts = list(net.subckts) + standard_bench.driver_subckts(ext_dir)
        self._ref = None
        self._lock = threading.Lock()

    @property
    def label(self) -> str:
        m = f" {self.mode.name}" if self.mode.name else ""
        return f"{self.net.cell}{m} @{self.c.name} {self.rate / 1e9:.4g} GHz"

    # ---------------------------------------------------------- the deck
    def node_ref(self, node: str) -> str:
        if node in self.net.pins:   # a struck pin is the bench net it is wired to
            return cellnet.SPECS[self.net.cell].wiring[node]
        return f"x1.{self.net.at.get(node, node)}"

    def deck(self, strikes: list) -> str:
        c, T = self.c, self.T
        spec = cellnet.SPECS[self.net.cell]
        body = standard_bench.clock_lines(T, c.vdd, "clk")
        if spec.kind == "dff":
            body.append(standard_bench.data_line(T, c.vdd, "d"))
        if self.mode.con is not None:
            body.append(f"VCON con 0 {c.vdd * self.mode.con}")
        nets = dict(spec.wiring, VDD="vdd", VSS="0")
        body.append("X1 " + " ".join(nets[p] for p in self.net.pins) + f" {self.net.cell}")
        body.append(standard_bench.load_line("q"))
        p = protocol()
        for i, s in enumerate(strikes):
            a, b = (self.node_ref(s.node), "0") if s.polarity == "remove" else ("vdd", self.node_ref(s.node))
            body.append(f"IINJ{i} {a} {b} EXP(0 {charge_to_peak(s.q):.6e} {s.t:.6e} "
                        f"{p['tau_rise_ps'] * 1e-12:.3e} {s.t:.6e} {p['tau_fall_ps'] * 1e-12:.3e})")
        probes = self.probes([s.node for s in strikes]) if strikes else self.probes()
        return spice.build_deck(c, self.subckts, "\n".join(body), probes, self.tstop,
                                tmax=min(TMAX, T / 50), tstep=min(TMAX, T / 50) / 2)

    def probes(self, struck: list | None = None) -> list:
        """Every node for the reference; for a struck run the output, the
        copies' states and the struck nodes (how far a strike drives its
        node, judge())."""
        pr = ["v(q)"]
        if struck is not None:
            nodes = [n for g in self.net.observers for n in g] + struck
            return list(dict.fromkeys(pr + [f"v({self.node_ref(n)})" for n in nodes]))
        pr = ["v(clk)"] + pr + (["v(d)"] if cellnet.SPECS[self.net.cell].kind == "dff" else [])
        return pr + [f"v({self.node_ref(n)})" for n in self.net.nodes]

    # ---------------------------------------------------------- the reference
    def ref(self) -> dict:
        with self._lock:
            if self._ref is None:
                w = cached_run(self.deck([]))
                self.rises = [x for x in spice.crossings(w["time"], w["v(clk)"], self.c.mid, True)]
                if len(self.rises) < self.cycles:
                    raise InjectError(f"{self.label}: {len(self.rises)} clock rises at the pin, want "
                                      f"{self.cycles}: the driver does not pass this clock")
                self._check_ref(w)
                self._ref = w
            return self._ref

    def strike_times(self) -> list[float]:
        """The protocol's strike times: per_period per input period, evenly
        over the window from the first struck cycle's clock rise at the pin."""
        self.ref()
        t0 = self.rises[self.settle]
        return [t0 + j * self.T / self.per_period for j in range(self.per_period * self.window)]

    def samples(self, w: dict, v: str) -> list:
        """Logic value (> VDD/2) of v just before each clock rise at the pin,
        from the first struck cycle to the end."""
        t = w["time"]
        return [int(spice.value_at(t, w[v], self.rises[k] - SAMPLE_BEFORE * self.T) > self.c.mid)
                for k in range(self.settle, self.cycles)]

    def edges(self, w: dict, v: str) -> list:
        t0 = self.rises[self.settle] - self.T / 2
        lim = self.tstop - 0.3 * self.T
        return sorted((x, r) for r in (True, False)
                      for x in spice.crossings(w["time"], w[v], self.c.mid, r, t0) if x < lim)

    def _check_ref(self, w: dict) -> None:
        s, m = self.samples(w, "v(q)"), self.mode
        ok = all(s[i] == s[i + m.ratio] for i in range(len(s) - m.ratio)) and \
            sum(s[:m.ratio]) in ((1,) if m.ratio == 2 else (1, 2)) and \
            len(self.edges(w, "v(q)")) >= 2 * (len(s) // m.ratio) - 2
        if ok and cellnet.SPECS[self.net.cell].kind == "dff":   # Q after rise k+1 = D at rise k
            d = self.samples(w, "v(d)")
            ok = s[1:] == d[:-1]
        if not ok:
            raise InjectError(f"{self.label}: the unstruck run does not work (Q samples "
                              f"{''.join(map(str, s))}); the clock is too fast for this netlist")

    # ---------------------------------------------------------- struck runs
    def run(self, strikes: list) -> dict:
        return spice.run_deck(self.deck(strikes))

    def judge(self, w: dict, strike_t: float | None = None, struck: str | None = None) -> dict:
        """Compare a struck run with the reference (module doc); with
        `struck`, also the lowest and highest voltage of that node in the
        struck run (node_min_v, node_max_v)."""
        ref = self.ref()
        e_ref, e_got = self.edges(ref, "v(q)"), self.edges(w, "v(q)")
        tol = protocol()["edge_shift_T"] * self.T

        def unmatched(a, b):
            return [x for x in a if not any(y[1] == x[1] and abs(y[0] - x[0]) < tol for y in b)]
        miss, extra = unmatched(e_ref, e_got), unmatched(e_got, e_ref)
        changed = bool(miss or extra)
        s_ref, s_got = self.samples(ref, "v(q)"), self.samples(w, "v(q)")
        p = self.mode.pattern
        if not changed:
            kind = ""
        elif s_ref[-p:] != s_got[-p:]:
            kind = "slip"             # out of step to the end: half an output cycle lost or gained
        elif len(miss) > len(extra):
            kind = "cycle lost"       # edges missing, then back in step
        elif len(extra) > len(miss):
            kind = "pulse added"      # a glitch pulse, then back in step
        else:
            kind = "edges moved"      # as many edges, some moved by the tolerance or more
        copies = {}
        for i, group in enumerate(self.net.observers):
            bad = set()
            for node in group:
                v = f"v({self.node_ref(node)})".lower()
                bad |= {self.settle + k for k, (x, y) in enumerate(zip(self.samples(ref, v), self.samples(w, v)))
                        if x != y}
            copies[f"c{i}"] = sorted(bad)
        late = []
        if strike_t is not None:   # back in step within recover cycles after the strike's cycle
            k_hit = max(k for k in range(len(self.rises)) if self.rises[k] <= strike_t or k == 0)
            late = [c for c, bad in copies.items() if any(k >= k_hit + 1 + self.recover for k in bad)]
        moved = [min((abs(y[0] - x[0]) for y in e_ref if y[1] == x[1]), default=0.0) for x in e_got]
        swing = {}
        if struck is not None:
            v = w[f"v({self.node_ref(struck)})".lower()]
            swing = {"node_min_v": round(min(v), 3), "node_max_v": round(max(v), 3)}
        return {**swing, "changed": changed, "kind": kind, "slip": kind in ("slip", "cycle lost", "pulse added"),
                "missing": len(miss), "extra": len(extra),
                "first_change": min([x[0] for x in miss + extra], default=None),
                "max_edge_shift_T": round(max([m for m in moved if m < tol], default=0.0) / self.T, 3),
                "copy_upset": any(copies.values()), "copy_bad_cycles": copies, "not_recovered": late,
                "passed": not changed and not late}


@functools.cache
def _code_digest() -> bytes:
    """The judge's and the protocol's code (this file and protocol.py), read
    once per process: every cached verdict looks it up."""
    h = hashlib.sha256()
    for name in ("strike_bench.py", "protocol.py"):
        with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), name), "rb") as f:
            h.update(b"\0" + f.read())
    return h.digest()


def rule_fingerprint() -> str:
    """A hex digest of what turns a struck run into a verdict besides its
    deck: the [strike] settings of spec/bench.toml (the pass rule, the
    polarity rule's bound) and the code of the judge and of the protocol
    (_code_digest). A kept verdict is used again only while all of them are
    unchanged."""
    return hashlib.sha256(json.dumps(protocol(), sort_keys=True).encode() + _code_digest()).hexdigest()


def _cache_path(deck: str, kind: str) -> str:
    rule = rule_fingerprint() if kind == "verdict" else ""
    key = hashlib.sha256((spice.engine_fingerprint() + "\0" + rule + "\0" + deck).encode()).hexdigest()[:32]
    return os.path.join(CACHE, f"{key}.{kind}.json")


def _write(path: str, data) -> None:
    """Keep a run in the cache; a cache that cannot be written (a full disk,
    no permission) stops the run with its cause rather than losing hours of
    `make qcrit` to a resume that finds nothing."""
    try:
        os.makedirs(CACHE, exist_ok=True)
        tmp = f"{path}.{os.getpid()}.{threading.get_ident()}"
        with open(tmp, "w") as f:
            json.dump(data, f)
        os.replace(tmp, path)
    except OSError as e:
        raise InjectError(f"{path}: cannot keep a simulation result: {e.strerror}") from None


def cached_result(deck: str) -> dict | None:
    """The verdict of a struck deck kept by keep_result under the same
    engine and rule (rule_fingerprint), or None."""
    try:
        with open(_cache_path(deck, "verdict")) as f:
            return json.load(f)
    except (OSError, ValueError):
        return None


def keep_result(deck: str, verdict: dict) -> None:
    _write(_cache_path(deck, "verdict"), verdict)


def cached_run(deck: str) -> dict:
    """run_deck for an unstruck reference, through a file cache in
    build/inject/, so parallel workers and re-runs simulate each reference
    once. The key is the deck text and spice.engine_fingerprint() (ngspice
    version, the kit's .spiceinit, OSDI and model files): a new simulator or
    kit release is never handed waveforms the old one computed."""
    path = _cache_path(deck, "ref")
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, ValueError):
        pass
    w = spice.run_deck(deck)
    _write(path, w)
    return w


def benches(cell: str, corner: str, rate: float, schematic: bool = False) -> list:
    """One Bench per mode of the cell."""
    net = cellnet.load(cell, schematic)
    return [Bench(net, corner, m, rate) for m in cellnet.SPECS[cell].modes]
