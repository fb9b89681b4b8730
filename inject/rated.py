"""The rated clock of a TMR cell (spec/bench.toml [rated], issue 13): the
highest input clock on fmax's lattice, at or below the cell's standard-bench
fmax (the lowest over its modes, reports/ftoggle.json), at which it divides
on the standard bench and every strike of the protocol on every copy node,
in every mode, with every polarity its diffusions can collect, passes.

The scan steps down one lattice step at a time from fmax and never bisects,
so a clock is rated only where it was run whole. At each clock the strikes
that failed most recently run first (the last of them is started a few
clocks ahead in parallel), then the rest, those on nodes that failed before
first; the clock is dropped at its first failing strike (kept as the
evidence above the rated clock). At the first clock where
all pass, char/ftoggle.py's judge must also see the cell divide in every
mode. Nothing is rated when no clock passes down to floor x fmax.

Python 3.11 standard library only.
"""
from __future__ import annotations

import concurrent.futures as cf
import json
import os

import cellnet
import ftoggle
import protocol
import standard_bench
import strike_bench

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FTOGGLE_JSON = os.path.join(REPO, "reports", "ftoggle.json")


def fmax(cell: str, corner: str, path: str = FTOGGLE_JSON) -> float:
    """The cell's standard-bench fmax at a corner: the lowest over its modes."""
    try:
        data = json.load(open(path))
    except (OSError, ValueError) as e:
        raise cellnet.InjectError(f"{path}: {e}") from None
    recs = {str(r.get("mode")): r.get("fmax_hz") for r in data.get("results", [])
            if r.get("cell") == cell and r.get("corner") == corner}
    # every mode the cell divides in (cellnet's), each with an fmax: the lowest of
    # some of them would start the scan above the slowest mode
    if cell not in cellnet.SPECS:
        raise cellnet.InjectError(f"unknown cell '{cell}' (known: {', '.join(cellnet.SPECS)})")
    want = {str(m.ratio) for m in cellnet.SPECS[cell].modes}
    missing = sorted(m for m in want if not recs.get(m))
    if missing:
        raise cellnet.InjectError(f"{path}: no fmax of {cell} at {corner} in mode {', '.join(missing)} "
                                  "(run make ftoggle)")
    return float(min(recs[m] for m in want))


KNOWN_FIRST = 3   # strikes that failed at higher clocks, run alone before the rest at each clock
LOOKAHEAD = 6     # clocks below the current one at which the last failing strike is started ahead


def step() -> float:
    return 1 + standard_bench.settings()["fmax"]["resolution"]


class _Clocks:
    """The lattice below fmax, with one Bench per clock and mode made on
    first use (a mode's unstruck run is only simulated when one of its
    strikes runs) and strikes run ahead of the scan in the pool."""

    def __init__(self, cell: str, corner: str, f0: float, pool: cf.Executor):
        self.cell, self.corner, self.f0, self.pool = cell, corner, f0, pool
        self.net = cellnet.load(cell)
        self.modes = {m.name: m for m in cellnet.SPECS[cell].modes}
        self._benches: dict = {}
        self._pending: dict = {}

    def hz(self, k: int) -> float:
        return self.f0 / step() ** k

    def bench(self, k: int, mode: str) -> strike_bench.Bench:
        if (k, mode) not in self._benches:
            self._benches[(k, mode)] = strike_bench.Bench(self.net, self.corner, self.modes[mode], self.hz(k))
        return self._benches[(k, mode)]

    def strike(self, k: int, key: tuple):
        """protocol.Result of strike key = (mode, node, polarity, j) at clock k, or the
        InjectError of an unstruck run that does not divide."""
        fut = self._pending.pop((k, key), None)
        if fut is None:
            fut = self.pool.submit(self._run, k, key)
        return fut.result()

    def ahead(self, k: int, key: tuple, n: int, floor: float) -> None:
        """Start strike `key` at the n clocks from k down (the scan expects it
        to fail there too: each clock then costs one run, in parallel)."""
        for i in range(k, k + n):
            if self.hz(i) >= floor * (1 - 1e-9) and (i, key) not in self._pending:
                self._pending[(i, key)] = self.pool.submit(self._run, i, key)

    def _run(self, k: int, key: tuple):
        mode, node, polarity, j = key
        try:
            return protocol.strike(self.bench(k, mode), node, j, polarity)
        except cellnet.InjectError as e:
            return e


def scan(cell: str, corner: str, pool: cf.Executor, log=print) -> dict:
    """{fmax_hz, kit_fmax_hz, rated_hz or None, floor_hz, above: [{hz, why, strike}]}.
    `above` lists every clock tried above the rated one, the lowest last,
    with why it failed and its first failing strike {node, mode, polarity,
    j} (None when the unstruck run or the divide check failed)."""
    f0 = fmax(cell, corner)
    kit = fmax(standard_bench.reference(), corner)
    floor = standard_bench.settings()["rated"]["floor"] * f0
    clocks = _Clocks(cell, corner, f0, pool)
    must, _ = protocol.nodes(clocks.net)
    known_bad: list = []   # (mode, node, polarity, j) that failed at a higher clock, most recent first
    above, k = [], 0

    def failed_at(f, why, r=None):
        above.append({"hz": f, "why": why,
                      "strike": r and {"node": r.node, "mode": r.mode, "polarity": r.polarity, "j": r.j}})
        log(f"rated {cell} {corner} {f / 1e9:.4f} GHz: {why}")

    while True:
        f = clocks.hz(k)
        if f < floor * (1 - 1e-9):
            log(f"rated {cell} {corner}: no clock passes down to {floor / 1e9:.3f} GHz")
            return {"fmax_hz": f0, "kit_fmax_hz": kit, "rated_hz": None, "floor_hz": floor, "above": above}
        if known_bad:
            clocks.ahead(k, known_bad[0], LOOKAHEAD, floor)
        bad = None
        for key in known_bad[:KNOWN_FIRST]:
            r = clocks.strike(k, key)
            if isinstance(r, Exception) or not r.passed:
                bad = r
                break
        if bad is None:   # the whole protocol at this clock, stopping at the first failure
            try:
                benches = [clocks.bench(k, m) for m in clocks.modes]
                # strikes on the nodes that failed before first: failures cluster on a node
                hot = list(dict.fromkeys(n for _, n, _, _ in known_bad))
                todo = protocol.all_strikes(benches, [n for n in hot if n in must] + [n for n in must if n not in hot])
                results, failed = protocol.run_batch(pool, todo, stop_on_fail=True)
                bad = failed[0] if failed else None
            except cellnet.InjectError as e:
                bad = e
        if isinstance(bad, Exception):
            failed_at(f, f"unstruck run: {str(bad).splitlines()[0]}")
        elif bad is not None:
            known_bad = list(dict.fromkeys([(bad.mode, bad.node, bad.polarity, bad.j)] + known_bad))
            failed_at(f, bad.describe(), bad)
        else:
            divides = [ftoggle.simulate(ftoggle.make_bench(cell, corner, b.mode.ratio), f) for b in benches]
            why = [v.why for v in divides if not v.ok]
            if not why:
                log(f"rated {cell} {corner}: {f / 1e9:.4f} GHz ({f / f0:.3f} x fmax), {len(results)} strikes pass")
                return {"fmax_hz": f0, "kit_fmax_hz": kit, "rated_hz": f, "floor_hz": floor, "above": above}
            failed_at(f, f"does not divide on the standard bench: {why[0]}")
        k += 1
