"""Critical charge of a node: the smallest charge that changes the output
sequence ('upset') or loses or gains an output cycle ('slip'), over every
strike time of the protocol (strike_bench.Bench.strike_times) in every mode
and every polarity the node's diffusions can collect (protocol.polarities),
bisected between 0 and qmax to an absolute resolution.

A node's strike points (mode, polarity, time) are searched in turn: the first is bisected; a later
one only when it trips just below the best charge found so far (else it
cannot be lower within the resolution). Every run goes through
protocol.strike, so a run the strike grid already made is not made again.

Python 3.11 standard library only.
"""
from __future__ import annotations

import protocol

RESOLUTION = 0.1e-15   # default bisection resolution
QMAX = 200e-15         # top of the bisection for a plain cell; a TMR cell's is the protocol's charge

CRITERIA = {
    "upset": lambda r: bool(r.kind),                                      # any change of the output sequence
    "slip": lambda r: r.kind in ("slip", "cycle lost", "pulse added"),   # a cycle lost or gained
}


def qmax_for(net) -> float:
    """A TMR cell's table tops out at the protocol charge (its 100 fC runs are
    the strike grid: 'above 100 fC' is what the target asks); a plain
    cell's and the kit's at QMAX."""
    return protocol.charge() if net.copy_nodes else QMAX


class PointSearch:
    """Bisection at one strike time and polarity of one bench."""

    def __init__(self, bench, node: str, polarity: str, j: int, resolution: float):
        self.b, self.node, self.polarity, self.j, self.res = bench, node, polarity, j, resolution

    def outcome(self, q: float) -> protocol.Result:
        return protocol.strike(self.b, self.node, self.j, self.polarity, q)

    def bisect(self, crit: str, hi: float) -> float | None:
        """Smallest charge (within the resolution, rounded up) that trips
        `crit`, or None when `hi` does not."""
        if not CRITERIA[crit](self.outcome(hi)):
            return None
        lo = 0.0
        while hi - lo > self.res:
            mid = 0.5 * (lo + hi)
            if CRITERIA[crit](self.outcome(mid)):
                hi = mid
            else:
                lo = mid
        return hi


def node_qcrit(benches: list, node: str, resolution: float, qmax: float) -> dict:
    """{criterion: None (no trip at qmax) or {q, mode, j, t_frac, polarity, kind}}."""
    searches = [PointSearch(b, node, p, j, resolution) for b in benches for p in protocol.polarities(b.net, node)
                for j in range(len(b.strike_times()))]
    # strike times that trip at qmax first: they hold the minimum
    searches.sort(key=lambda s: not CRITERIA["upset"](s.outcome(qmax)))
    out = {}
    for crit in CRITERIA:
        best = None
        for s in searches:
            if best is None:
                q = s.bisect(crit, qmax)
            else:
                probe = best["q"] - resolution
                if probe <= 0 or not CRITERIA[crit](s.outcome(probe)):
                    continue
                q = s.bisect(crit, probe)
            if q is not None and (best is None or q < best["q"]):
                r = s.outcome(q)
                best = {"q": q, "mode": s.b.mode.name, "j": s.j,
                        "t_frac": round(s.j / s.b.per_period, 4), "polarity": r.polarity, "kind": r.kind}
        out[crit] = best
    return out
