#!/usr/bin/env python3
"""birdiv inject: strikes, rated clocks and critical charge per node.

    python3 inject/inject.py CELL [--node all|NAME[,NAME]] [--corner typ,slow] [--rate GHz]
                             [--resolution 0.1] [--jobs N] [--schematic] [--no-write]
    python3 inject/inject.py --rated CELLS [--corner typ,slow] [--jobs N]
    python3 inject/inject.py --report [--corner typ,slow] [--jobs N]
    python3 inject/inject.py --md

CELL: a Qcrit table of the cell at its table clock (tables.clock_for), or
at --rate (printed only), of every node or of the named ones (a partial
table says so), written to reports/qcrit.* unless --no-write. --rated: the rated-clock
scan of TMR cells into the report. --report: the rated clocks of every TMR
cell, then every report cell's table (`make qcrit`). --md: reports/qcrit.md
again from reports/qcrit.json.

The stages, one module each: cellnet (netlists, node classes),
strike_bench (the standard bench, struck runs and their judgement),
protocol (the strike protocol of spec/bench.toml), qcrit_search (Qcrit
bisection), rated (the rated-clock scan), tables (a cell's table), report
(reports/qcrit.*, datasheet section). docs/inject.md describes them.

Exit status: 0 done, 2 bad input or a bench that is not sound (one line on
stderr naming the cause).
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import os
import sys
import time

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the modules of this folder import each other by name; they also use the
# ngspice engine (sim/), the cell facts (verify/) and ftoggle's judge (char/)
sys.path[1:1] = [os.path.join(REPO, d) for d in ("sim", "verify", "char")]
import cellnet  # noqa: E402
import cores  # noqa: E402
import qcrit_search  # noqa: E402
import rated  # noqa: E402
import report  # noqa: E402
import spice  # noqa: E402
import swing  # noqa: E402
import tables  # noqa: E402
from cellnet import InjectError  # noqa: E402
from spice import SimError  # noqa: E402


def _corners(text: str) -> list:
    cs = [c.strip() for c in text.split(",") if c.strip()]
    for c in cs:
        spice.corner(c)
    return cs


def rated_scans(cells: list, corners: list, pool: cf.Executor) -> None:
    """Rated-clock scans of TMR cells, all cells and corners at once, each
    written to the report as it ends."""
    for cell in cells:
        if cell not in cellnet.SPECS or not cellnet.SPECS[cell].tmr:
            raise InjectError(f"--rated: {cell} is not a TMR cell of the bench")
    with cf.ThreadPoolExecutor(len(cells) * len(corners)) as outer:
        futs = {outer.submit(rated.scan, cell, c, pool): (cell, c) for cell in cells for c in corners}
        for f in cf.as_completed(futs):
            report.update(report.put_rated, *futs[f], f.result())


def all_tables(cells: list, corners: list, pool: cf.Executor, resolution: float) -> None:
    """Every cell's table at every corner at its table clock, all at once,
    each written to the report as it ends (hours of work are not lost to a
    late failure)."""
    rated_entries = report.load().get("rated_clock", {})

    def one(cell, c):
        rate, src = tables.clock_for(cell, c, rated_entries.get(cell, {}).get(c))
        return tables.run_cell(cell, c, rate, src, pool, resolution=resolution)
    with cf.ThreadPoolExecutor(len(cells) * len(corners)) as outer:
        futs = {outer.submit(one, cell, c): (cell, c) for cell in cells for c in corners}
        for f in cf.as_completed(futs):
            report.update(report.put_table, *futs[f], f.result())


def main(argv: list) -> int:
    ap = argparse.ArgumentParser(prog="birdiv inject", description=__doc__.splitlines()[0])
    ap.add_argument("cell", nargs="?")
    ap.add_argument("--node", default="all",
                    help="all, or node names (a partial table, which says so and leaves the list's row)")
    ap.add_argument("--corner", default="typ,slow")
    ap.add_argument("--rate", type=float, help="GHz: this clock instead of the table clock")
    ap.add_argument("--resolution", type=float, default=qcrit_search.RESOLUTION * 1e15, help="fC (default 0.1)")
    ap.add_argument("--jobs", type=int, default=cores.usable())
    ap.add_argument("--schematic", action="store_true", help="hand-written schematic instead of the extraction")
    ap.add_argument("--grid-only", action="store_true",
                    help="TMR cell: the strike grid without Qcrit searches (a partial table)")
    ap.add_argument("--no-write", action="store_true", help="do not update reports/qcrit.{json,md}")
    ap.add_argument("--rated", metavar="CELLS", help="TMR cells (comma-separated): rated-clock scan")
    ap.add_argument("--report", action="store_true", help="rated clocks and every report cell's table")
    ap.add_argument("--md", action="store_true", help="only rewrite reports/qcrit.md from reports/qcrit.json")
    ap.add_argument("--swing", action="store_true",
                    help="only measure the TMR copies' unstruck swing at the tables' clocks (reports/swing.json)")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        corners = _corners(a.corner)
        if a.resolution <= 0:
            raise InjectError("--resolution must be > 0 fC")
        if a.jobs < 1:
            raise InjectError("--jobs must be >= 1")
        res = a.resolution * 1e-15
        data = report.load()
        if a.md:
            report.save(data)
            print(f"inject: wrote {os.path.relpath(report.REPORT_MD, REPO)}")
            return 0
        if a.swing:
            print("\n".join(swing.write(corners)))
            print(f"inject: wrote {os.path.relpath(swing.SWING_JSON, REPO)}")
            return 0
        with cf.ThreadPoolExecutor(a.jobs) as pool:
            if a.rated or a.report:
                rated_scans([c for c in a.rated.split(",") if c] if a.rated else report.TMR_CELLS, corners, pool)
                if a.rated:
                    print(f"inject: rated clocks written in {time.time() - t0:.0f} s")
                    return 0
                all_tables(report.REPORT_CELLS, corners, pool, res)
                print(f"inject: wrote {os.path.relpath(report.REPORT_MD, REPO)} and "
                      f"{os.path.relpath(report.REPORT_JSON, REPO)} in {time.time() - t0:.0f} s")
                return 0
            if not a.cell:
                raise InjectError("name a cell (or --report, --rated, --md)")
            if a.cell not in cellnet.SPECS:
                raise InjectError(f"unknown cell '{a.cell}' (known: {', '.join(cellnet.SPECS)})")
            nodes = None if a.node == "all" else [n for n in a.node.split(",") if n]
            level = cellnet.load(a.cell, a.schematic).level
            write = not a.no_write and not a.schematic and a.rate is None
            shown: dict = {}
            for c in corners:
                if a.rate:
                    rate, src = a.rate * 1e9, "given"
                else:
                    rate, src = tables.clock_for(a.cell, c, data.get("rated_clock", {}).get(a.cell, {}).get(c))
                if a.grid_only and not cellnet.SPECS[a.cell].tmr:
                    raise InjectError(f"--grid-only: {a.cell} is not a TMR cell")
                e = tables.run_cell(a.cell, c, rate, src, pool, nodes, res, a.schematic, a.grid_only)
                report.put_table(shown, a.cell, c, e, level)
                if write:
                    report.update(report.put_table, a.cell, c, e, level)
            print("\n".join(report.cell_table(shown, a.cell, level)))
            if write:
                print(f"inject: {a.cell} written to {os.path.relpath(report.REPORT_JSON, REPO)}")
        print(f"inject: {time.time() - t0:.0f} s")
        return 0
    except (InjectError, SimError) as e:
        msg = str(e).strip().splitlines()
        print(f"inject: {msg[0] if msg else e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
