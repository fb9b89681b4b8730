"""The strike protocol of spec/bench.toml [strike] (issue 13): which nodes
are struck, when, with what, and what passes.

  * nodes: every node of the cell with a drain or source on it; for a TMR
    cell the copy nodes (cellnet.Netlist.copy_nodes) are the ones that must
    hold, the others (output stage, shared input filter) are struck and
    reported beside them; a node of gates only collects nothing and is not
    struck (unstruck());
  * polarities: as a particle strikes (polarities()): charge is collected
    at a reverse-biased junction, so an n+ drain or source (NMOS) can only
    pull its node down (charge removed) and a p+ one in the NWell (PMOS) can
    only pull it up (charge added); a node with both is struck both ways;
  * times: Bench.strike_times(), 8 per input period over two periods (the
    mode's whole pattern where longer), each polarity at each time, whether
    or not it harms the node's state at that moment (a harmless strike is a
    pass);
  * one strike per run, so that every verdict belongs to one strike: it
    passes when the output edge sequence equals the unstruck run's and every
    copy is back in step within two output periods.

A Result is one struck run; results are kept per deck, in memory and in
build/inject/, so the Qcrit search and the rated-clock scan never simulate
one strike twice and an interrupted run resumes (the tests bypass both).

Python 3.11 standard library only.
"""
from __future__ import annotations

import concurrent.futures as cf
import dataclasses
import threading

import cellinfo
import strike_bench

_RUNS: dict = {}
_RUNS_LOCK = threading.Lock()


@dataclasses.dataclass(frozen=True)
class Result:
    node: str
    mode: str
    j: int               # strike time index in the window
    t: float
    q_fC: float
    polarity: str        # remove | add (strike_bench.POLARITIES)
    passed: bool
    kind: str            # '' or slip / cycle lost / pulse added / edges moved
    copy_upset: bool     # the strike flipped some copy's state (the hit was real)
    not_recovered: tuple
    node_min_v: float    # the struck node's lowest and highest voltage in the run
    node_max_v: float

    def code(self) -> str:
        """One character for the report: 'F' fails, 'f' the output is
        unchanged but a copy is not back in step, '+' passes with a copy
        flipped and restored, '.' passes with no copy flipped."""
        if not self.passed:
            return "F" if self.kind else "f"
        return "+" if self.copy_upset else "."

    def describe(self) -> str:
        what = self.kind or ("copies not back in step: " + ", ".join(self.not_recovered)
                             if self.not_recovered else "passes")
        return (f"{self.node}{' ' + self.mode if self.mode else ''} t{self.j} ({self.polarity}, "
                f"{self.q_fC:g} fC): {what}")


def charge() -> float:
    return strike_bench.protocol()["charge_fC"] * 1e-15


def polarities(net, node: str) -> list:
    """The polarities a particle can strike `node` with: "remove" when an
    n+ drain or source (NMOS) is on it, "add" when a p+ one (PMOS) is; none
    for a node of gates only. The charge a particle frees is collected by
    the field of a reverse-biased junction, electrons at an n+ diffusion
    (the node is pulled down) and holes at a p+ diffusion in the NWell (the
    node is pulled up) (G. C. Messenger, "Collection of Charge on Junction
    Nodes from Ion Tracks", IEEE Trans. Nucl. Sci. NS-29(6), 1982, whose
    double exponential is also the protocol's pulse)."""
    d = net.diffusions.get(node)
    if d is None:
        raise strike_bench.InjectError(f"{net.cell}: no node {node}")
    return cellinfo.strike_polarities(d)


def strike(b: strike_bench.Bench, node: str, j: int, polarity: str, q: float | None = None,
           cache: bool = True) -> Result:
    """One struck run: node at the window's j-th strike time with charge q
    (default: the protocol's) of one polarity (polarities()). Verdicts are
    kept in memory and on disk (build/inject/, keyed by the deck and the
    engine, as the unstruck runs), so an interrupted `make qcrit` resumes
    where it stopped; cache=False simulates whatever is kept (the tests
    re-derive committed verdicts)."""
    q = charge() if q is None else q
    t = b.strike_times()[j]
    s = strike_bench.Strike(node, t, q, polarity)
    deck = b.deck([s])
    with _RUNS_LOCK:
        got = _RUNS.get(deck) if cache else None
    if got is None and cache:
        kept = strike_bench.cached_result(deck)
        got = Result(**dict(kept, not_recovered=tuple(kept["not_recovered"]))) if kept else None
    if got is None:
        r = b.judge(b.run([s]), t, node)
        got = Result(node, b.mode.name, j, t, round(q * 1e15, 4), s.polarity, r["passed"], r["kind"],
                     r["copy_upset"], tuple(r["not_recovered"]), r["node_min_v"], r["node_max_v"])
        if cache:
            strike_bench.keep_result(deck, dataclasses.asdict(got))
    with _RUNS_LOCK:
        _RUNS[deck] = got
    return got


def unstruck(net) -> list:
    """The nodes no particle strike can charge: no drain or source on them."""
    return [n for n in net.nodes if not polarities(net, n)]


def nodes(net) -> tuple[list, list]:
    """(nodes that must hold, other nodes) of a cell, struck nodes only: a
    TMR cell's copy nodes and the rest; every node of a plain cell must
    hold."""
    struck = [n for n in net.nodes if polarities(net, n)]
    if net.copy_nodes:
        return [n for n in net.copy_nodes if n in struck], [n for n in struck if n not in net.copy_nodes]
    return struck, []


def all_strikes(benches: list, node_list: list) -> list:
    """(bench, node, polarity, j) of every strike of the protocol on these
    nodes."""
    return [(b, n, p, j) for b in benches for n in node_list for p in polarities(b.net, n)
            for j in range(len(b.strike_times()))]


def run_batch(pool: cf.Executor, todo: list, stop_on_fail: bool) -> tuple[list, list]:
    """Run (bench, node, polarity, j) strikes in parallel, `pool`'s width
    at a time; (results, failures). With stop_on_fail, no new batch starts
    after a failure."""
    width = max(1, getattr(pool, "_max_workers", 8))
    results, failed = [], []
    for i in range(0, len(todo), width):
        futs = [pool.submit(strike, b, n, j, p) for b, n, p, j in todo[i:i + width]]
        for f in futs:
            r = f.result()
            results.append(r)
            if not r.passed:
                failed.append(r)
        if failed and stop_on_fail:
            break
    return results, failed


def grid(results: list) -> dict:
    """{mode: {node: {polarity: one Result.code() per strike time}}}."""
    out: dict = {}
    for r in sorted(results, key=lambda r: (r.mode, r.node, r.polarity, r.j)):
        codes = out.setdefault(r.mode, {}).setdefault(r.node, {})
        codes[r.polarity] = codes.get(r.polarity, "") + r.code()
    return out
