"""A cell's Qcrit table at one corner and clock: every struck node's
critical charge (qcrit_search), and for a TMR cell the strike grid of the
protocol (every node, every polarity its diffusions can collect, every
strike time, every mode, at the protocol's charge). The table also keeps
each node's collecting diffusions (its NMOS and PMOS drains and sources) and
names the nodes that are not struck (gates only: nothing collects).

The clock of a table (clock_for): a TMR cell's rated clock where it has one,
else [rated] fallback_fraction x its standard-bench fmax, and the same
fraction for a plain cell and the kit toggle, so that every table of the
report is made the same way, strikes evenly spread over the clock period.

Python 3.11 standard library only.
"""
from __future__ import annotations

import concurrent.futures as cf
import time

import cellnet
import protocol
import qcrit_search
import rated
import standard_bench
import strike_bench


def clock_for(cell: str, corner: str, rated_entry: dict | None) -> tuple[float, str]:
    """(Hz, where it comes from) of the table of `cell` at `corner`."""
    if rated_entry and rated_entry.get("rated_hz"):
        return rated_entry["rated_hz"], "rated clock"
    frac = standard_bench.settings()["rated"]["fallback_fraction"]
    f0 = rated.fmax(cell, corner)
    why = "no rated clock: " if cellnet.SPECS[cell].tmr else ""
    return frac * f0, f"{why}{frac:g} x fmax {f0 / 1e9:.3f} GHz"


def _fc(q):
    return None if q is None else round(q * 1e15, 3)


def run_cell(cell: str, corner: str, rate: float, rate_source: str, pool: cf.Executor,
             nodes: list | None = None, resolution: float = qcrit_search.RESOLUTION,
             schematic: bool = False, grid_only: bool = False, log=print) -> dict:
    """The table entry of one cell at one corner (JSON form). grid_only: a TMR
    cell's strike grid without the Qcrit searches (a partial table)."""
    net = cellnet.load(cell, schematic)
    todo = nodes or net.nodes
    bad = [n for n in todo if n not in net.nodes]
    if bad:
        raise cellnet.InjectError(f"{cell}: unknown node(s) {', '.join(bad)} (nodes: {', '.join(net.nodes)})")
    never = set(protocol.unstruck(net))
    todo = [n for n in todo if n not in never]
    t0 = time.time()
    benches = strike_bench.benches(cell, corner, rate, schematic)
    for b in benches:
        b.ref()
    qmax = qcrit_search.qmax_for(net)
    log(f"{cell} {corner}: {net.level} netlist, clock {rate / 1e9:.4g} GHz ({rate_source}), {len(todo)} nodes "
        f"({sum(len(protocol.polarities(net, n)) for n in todo)} node polarities), "
        f"{'+'.join(str(len(b.strike_times())) for b in benches)} strike times, up to {qmax * 1e15:g} fC")
    grid = {}
    if net.copy_nodes:   # the protocol's grid first, all in parallel (the searches reuse its runs)
        results, _ = protocol.run_batch(pool, protocol.all_strikes(benches, todo), stop_on_fail=False)
        grid = protocol.grid(results)
    res = {}
    futs = {} if grid_only else {pool.submit(qcrit_search.node_qcrit, benches, n, resolution, qmax): n
                                 for n in todo}
    for f in cf.as_completed(futs):
        n = futs[f]
        res[n] = r = f.result()
        u = r["upset"]
        log(f"  [{len(res)}/{len(todo)}] {cell} {corner} {n}: "
            + (f"{_fc(u['q'])} fC ({u['kind']}, {u['mode'] + ' ' if u['mode'] else ''}t{u['j']}, {u['polarity']})"
               if u else f"no change at {_fc(qmax)} fC"))
    out = {}
    for n in net.nodes:
        if n not in res:
            continue
        e = {"class": net.classes.get(n, "node")}
        for crit, key in (("upset", "qcrit_fC"), ("slip", "slip_qcrit_fC")):
            r = res[n][crit]
            e[key] = _fc(r["q"]) if r else None
            e["worst" if crit == "upset" else "slip_worst"] = (
                {k: v for k, v in r.items() if k != "q"} if r else None)
        out[n] = e
    finite = {n: e["qcrit_fC"] for n, e in out.items() if e["qcrit_fC"] is not None}
    entry = {"rate_hz": rate, "rate_source": rate_source, "qmax_fC": _fc(qmax),
             "modes": [b.mode.name for b in benches], "times": [len(b.strike_times()) for b in benches],
             "nodes": out, "weakest": min(finite, key=finite.get) if finite else None,
             "diffusions": net.diffusions, "not_struck": sorted(never),
             "seconds": round(time.time() - t0, 1)}
    if grid:
        entry["grid"] = grid
    if grid_only:   # a partial table says so
        entry["scope"] = f"strike grid of {len(todo)} of {len(net.nodes)} nodes, no Qcrit searched"
    elif len(todo) < len(net.nodes) - len(never):
        entry["scope"] = f"{len(todo)} of {len(net.nodes) - len(never)} struck nodes"
    log(f"{cell} {corner}: {len(todo)} nodes in {time.time() - t0:.0f} s")
    return entry
