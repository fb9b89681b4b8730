"""How far each storage node of each TMR copy swings, unstruck
(`birdiv inject --swing`, reports/swing.json).

For every TMR cell and corner, at the clock of its Qcrit table (its rated
clock, else [rated] fallback_fraction x its fmax: tables.clock_for), the
strike bench's unstruck run in every mode: the lowest and highest voltage
of each storage node of each copy (a copy node that drives a gate:
cellnet's "copy cN (storage)") from the first struck cycle's clock rise to
the end. verify/unmet.py compares the node furthest from a rail with
spec/targets.toml (swing.tmr).

Python 3.11 standard library only.
"""
from __future__ import annotations

import json
import os

import cellnet
import report
import spice
import strike_bench
import tables
import textfile

SWING_JSON = os.path.join(report.REPO, "reports", "swing.json")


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


def write(corners: list) -> list:
    """Measure every TMR cell at every corner into reports/swing.json; one
    summary line per cell and corner."""
    rated_entries = report.load().get("rated_clock", {})
    out = {cell: {c: measure(cell, c, rated_entries.get(cell, {}).get(c)) for c in corners}
           for cell in report.TMR_CELLS}
    data = {"generated_by": "python3 inject/inject.py --swing --corner " + ",".join(corners), "cells": out}
    textfile.save(SWING_JSON, json.dumps(data, indent=1, sort_keys=True) + "\n")
    lines = []
    for cell, cs in out.items():
        for c, e in cs.items():
            lo = max(e["nodes"].items(), key=lambda kv: kv[1][0])
            hi = min(e["nodes"].items(), key=lambda kv: kv[1][1])
            lines.append(f"swing {cell} {c} at {e['rate_hz'] / 1e9:.3f} GHz: highest low {lo[0]} {lo[1][0]:.3f} V, "
                         f"lowest high {hi[0]} {hi[1][1]:.3f} V")
    return lines
