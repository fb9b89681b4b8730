"""birdiv swing: how far each storage node of each TMR copy swings, unstruck.

    python3 inject/swing.py [--corner typ,slow]

For every TMR cell and corner, at the clock of its Qcrit table (its rated
clock, else [rated] fallback_fraction x its fmax: tables.clock_for, from
reports/qcrit.json and reports/ftoggle.json), the strike bench's unstruck
run in every mode: the lowest and highest voltage of each storage node of
each copy (a copy node that drives a gate: cellnet's "copy cN (storage)")
from the first struck cycle's clock rise to the end. Written to
reports/swing.json; verify/unmet.py compares the worst node with
spec/targets.toml (swing.tmr). Python 3.11 standard library only.
"""
from __future__ import annotations

import argparse
import json
import os
import sys

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[1:1] = [os.path.join(REPO, d) for d in ("sim", "verify", "char")]
import cellnet  # noqa: E402
import report  # noqa: E402
import spice  # noqa: E402
import strike_bench  # noqa: E402
import tables  # noqa: E402
import textfile  # noqa: E402

SWING_JSON = os.path.join(REPO, "reports", "swing.json")


def storage_nodes(net: cellnet.Netlist) -> list:
    return [n for n in net.nodes if net.classes.get(n, "").endswith("(storage)")]


def measure(cell: str, corner: str, rated_entry: dict | None) -> dict:
    """{rate_hz, rate_source, vdd, nodes: {node: [lowest V, highest V]}}
    over every mode of the cell."""
    rate, source = tables.clock_for(cell, corner, rated_entry)
    nodes = {}
    for b in strike_bench.benches(cell, corner, rate):
        w = b.ref()
        t0 = b.rises[b.settle]
        keep = [i for i, t in enumerate(w["time"]) if t >= t0]
        for n in storage_nodes(b.net):
            v = [w[f"v({b.node_ref(n)})".lower()][i] for i in keep]
            lo, hi = nodes.get(n, [min(v), max(v)])
            nodes[n] = [round(min(lo, min(v)), 4), round(max(hi, max(v)), 4)]
    if not nodes:
        raise cellnet.InjectError(f"{cell}: no storage node of a copy to measure")
    return {"rate_hz": rate, "rate_source": source, "vdd": spice.corner(corner).vdd, "nodes": nodes}


def main(argv: list) -> int:
    ap = argparse.ArgumentParser(prog="birdiv swing", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="typ,slow")
    a = ap.parse_args(argv)
    corners = [c.strip() for c in a.corner.split(",") if c.strip()]
    rated_entries = report.load().get("rated_clock", {})
    try:
        out = {cell: {c: measure(cell, c, rated_entries.get(cell, {}).get(c)) for c in corners}
               for cell in report.TMR_CELLS}
    except (cellnet.InjectError, spice.SimError) as e:
        print(f"swing: {e}", file=sys.stderr)
        return 2
    data = {"generated_by": "python3 inject/swing.py --corner " + ",".join(corners), "cells": out}
    textfile.save(SWING_JSON, json.dumps(data, indent=1, sort_keys=True) + "\n")
    for cell, cs in out.items():
        for c, e in cs.items():
            lo = max(e["nodes"].items(), key=lambda kv: kv[1][0])
            hi = min(e["nodes"].items(), key=lambda kv: kv[1][1])
            print(f"swing {cell} {c} at {e['rate_hz'] / 1e9:.3f} GHz: highest low {lo[0]} {lo[1][0]:.3f} V, "
                  f"lowest high {hi[0]} {hi[1][1]:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
