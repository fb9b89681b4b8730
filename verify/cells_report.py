"""Writes reports/cells.md: per cell its size, devices, placement figures
and its kit DRC and LVS verdicts (run here once per build, the DRC as one
run on a gallery of every cell, the LVS cell by cell in parallel; the tests
read the outputs kept in BUILD/signoff/), and beside it
reports/cells.json with the same figures for scripts (verify/unmet.py).
Both are committed, so they hold nothing that changes from run to run: the
z3 solve time is in reports/bench.md (verify/bench.py, `make bench`).
usage: cells_report.py --build DIR --out FILE [--json FILE] [--jobs N]"""
import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(os.path.dirname(HERE), "sim")]
import cellinfo  # noqa: E402
import cores  # noqa: E402
import drc  # noqa: E402  (its OUTSIDE name: plain Python, no klayout)
import spec  # noqa: E402
import tech  # noqa: E402

from textfile import save  # noqa: E402  (atomic: a reader never sees half a report)

PY = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"
# The yardstick register ([kit] of spec/targets.toml; its size from the kit's
# LEF) and the area targets, from the one place targets live.
KIT, TARGETS = spec.targets()
KIT_CELL = KIT["toggle"]
# The brief's usage, word for word: no option beyond these two commands.
BRIEF_COMMANDS = ["birdiv place cells/X.net --template tall12 -o build/", "birdiv route build/X.place"]
BRIEF_TEMPLATE = "tall12"


def run(script, *args):
    p = subprocess.run([PY, os.path.join(HERE, script), *args], capture_output=True, text=True)
    return p.returncode, (p.stdout + p.stderr).strip()


def gallery_drc(build, cells):
    """The kit's DRC of every cell in one run, on a gallery of the cells
    standing apart (verify/gallery.py): {cell: (exit code, its block of
    drc.py's output)}. A violation that lies in no cell is counted against
    every cell, so that it cannot go unseen."""
    work = os.path.join(build, "signoff", "gallery")
    os.makedirs(work, exist_ok=True)
    gds = os.path.join(work, "birdiv_gallery.gds")
    rc, out = run("gallery.py", gds, *cells, "--build", build)
    if rc != 0:
        return {c: (2, f"DRC {c}: not run (gallery.py: {out})") for c in cells}
    rc, out = run("drc.py", gds, "birdiv_gallery", os.path.join(work, "drc"), "--cells",
                  os.path.splitext(gds)[0] + ".json")
    blocks, cur = {}, None
    for ln in out.splitlines():
        m = re.match(r"DRC (.+): (\d+) errors$", ln)
        if m:
            cur = m.group(1)
            blocks[cur] = [ln, int(m.group(2))]
        elif cur is not None and ln.startswith("  "):
            blocks[cur][0] += "\n" + ln
    outside = blocks.get(drc.OUTSIDE, ["", 0])
    res = {}
    for c in cells:
        if rc not in (0, 1) or c not in blocks:
            res[c] = (2, f"DRC {c}: not run (gallery drc.py exit {rc}: {out.splitlines()[:1]})")
        else:
            text, n = blocks[c]
            res[c] = (1 if n or outside[1] else 0, text + ("\n" + outside[0] if outside[1] else ""))
    return res


def cell_lvs(build, cell):
    """("lvs", exit code, output) of the kit's LVS against cells/<cell>.net,
    or ("rails", ...) of the rails check for a cell without devices."""
    gds, net = os.path.join(build, cell + ".gds"), os.path.join(cellinfo.REPO, "cells", cell + ".net")
    if cellinfo.device_count(net):
        return ("lvs",) + run("lvs.py", gds, net, cell, os.path.join(build, "signoff", cell, "lvs"))
    return ("rails",) + run("rails_check.py", gds, cell)


def keep_signoff(build, cell, drc_run, lvs_run):
    """A cell's sign-off (its block of the gallery DRC, its LVS) kept with
    the SHA-256 of the GDS and netlist they read in BUILD/signoff/<cell>.json
    (cellinfo.signoff_record), which tests/test_drc.py and tests/test_lvs.py
    judge; returns the (DRC, LVS) verdicts of reports/cells.md."""
    gds, net = os.path.join(build, cell + ".gds"), os.path.join(cellinfo.REPO, "cells", cell + ".net")
    kind, lrc, lout = lvs_run
    record = {"inputs": cellinfo.signoff_inputs(gds, net),
              "drc": {"rc": drc_run[0], "out": drc_run[1],
                      "run": "one kit DRC run on a gallery of every cell (verify/gallery.py)"},
              kind: {"rc": lrc, "out": lout}}
    save(os.path.join(build, "signoff", cell + ".json"), json.dumps(record, indent=1, sort_keys=True) + "\n")
    drc_verdict = drc_run[1].splitlines()[0].split(": ", 1)[1] if drc_run[0] in (0, 1) else "not run"
    if kind == "lvs":
        return drc_verdict, {0: "match", 1: "MISMATCH"}.get(lrc, "not run")
    return drc_verdict, {0: "no devices; rails apart", 1: "RAILS SHORTED"}.get(lrc, "not run")


def place_options(pl, named_mode, named_spread):
    """The options of `birdiv place` beyond the brief's command that the .place
    records, as argv words ([] when there are none).

    The brief's command (BRIEF_COMMANDS) gives `birdiv place` no --blocks and no
    --spread, so it places with what the netlist itself names (`* birdiv:
    blocks MODE [N]`, as div23_tmr_x1 names `cross 2`), else blocks gather and
    spread 0 (src/main.cpp cmdPlace). A .place whose blocks and spread records
    differ from that, or whose template is not tall12, needed an option the
    brief does not give: the Makefile's retries (`--spread N`, `--blocks
    gather|compact`) show here. A .place without a blocks or spread record
    (written before the tool recorded them) cannot show how it was placed, so
    it counts as needing an option: brief_usage is only claimed when the file
    proves it. --effort and --max-slots leave no record in the .place; the
    Makefile passes neither. named_mode, named_spread: what the netlist names
    (cellinfo.netlist_blocks)."""
    opts = []
    template = os.path.splitext(os.path.basename(pl.get("template", "")))[0]
    if template != BRIEF_TEMPLATE:
        opts += ["--template", template or "?"]
    if "spread" not in pl or int(pl["spread"]) != named_spread:
        opts += ["--spread", pl.get("spread", "?")]
    if pl.get("blocks") != (named_mode or "gather"):
        opts += ["--blocks", pl.get("blocks", "?")]
    return opts


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--json", help="the figures for scripts (default: --out with .json)")
    ap.add_argument("--jobs", type=int, default=cores.usable(), help="DRC/LVS runs at a time (default: all cores)")
    a = ap.parse_args()
    json_out = a.json or os.path.splitext(a.out)[0] + ".json"
    t = tech.load()
    site = t.tpl["site_width"]
    # sg13g2_dfrbp_1's area from SIZE in the kit's LEF (13.92 BY 3.78 um in
    # the kit this was written with), not a typed constant; kept in nm so the
    # product is exact.
    kit_w, kit_h = cellinfo.lef_macro_size(spec.kit_lef(KIT), KIT_CELL)
    kit_w_nm, kit_h_nm = round(float(kit_w) * 1000), round(float(kit_h) * 1000)
    kit_area = kit_w_nm * kit_h_nm / 1e6
    cells = cellinfo.library_cells()
    os.makedirs(os.path.join(a.build, "signoff"), exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max(1, a.jobs)) as pool:
        drc_job = pool.submit(gallery_drc, a.build, cells)
        lvs_jobs = {c: pool.submit(cell_lvs, a.build, c) for c in cells}
        drc_runs = drc_job.result()
        verdicts = {c: keep_signoff(a.build, c, drc_runs[c], lvs_jobs[c].result()) for c in cells}
    rows, areas, floors, figures = [], {}, {}, {}
    for c in cells:
        pl = cellinfo.read_place(os.path.join(a.build, c + ".place"))
        w, h = cellinfo.cell_size(os.path.join(a.build, c + ".route"))
        net = os.path.join(cellinfo.REPO, "cells", c + ".net")
        devs = cellinfo.device_count(net)
        drc, lvs = verdicts[c]
        rows.append(f"| {c} | {round(w / 1000 / site)} | {w / 1000:.2f} | {w * h / 1e6:.2f} | {devs} / {pl['fingers']} "
                    f"| {pl['slots']} (+{pl.get('spread', '0')}{', compact' if pl.get('blocks') == 'compact' else ''}) | {pl.get('width_bound', '-')} "
                    f"| {pl['proven']} | {drc} | {lvs} |")
        areas[c] = w * h / 1e6
        if str(pl.get('width_bound', '')).isdigit():
            floors[c] = int(pl['width_bound']) * t.tpl["gate_pitch"] * h / 1000
        named_mode, named_spread = cellinfo.netlist_blocks(net)
        opts = place_options(pl, named_mode, named_spread)
        # Floats rounded to 6 decimals (whole nm and nm2 in um): the same
        # layout always gives the same text, with no float noise.
        figures[c] = {
            "sites": round(w / 1000 / site), "width_um": round(w / 1000, 6), "height_um": round(h / 1000, 6),
            "area_um2": round(w * h / 1e6, 6), "devices": devs, "fingers": pl["fingers"], "slots": int(pl["slots"]),
            "spread": int(pl["spread"]) if "spread" in pl else None, "blocks": pl.get("blocks"),
            "netlist_blocks": named_mode, "place_options": opts, "brief_usage": not opts,
            "width_bound": int(pl["width_bound"]) if str(pl.get("width_bound", "")).isdigit() else None,
            "proven": pl["proven"] == "yes", "drc": drc, "lvs": lvs,
            "clean": drc == "0 errors" and lvs in ("match", "no devices; rails apart"),
            "floor_um2": None}
    text = ["# Cells", "",
            "Generated by `make library` (verify/cells_report.py); do not edit. DRC is the kit's run_drc.py",
            "--no_density with its extra rules, one run on a gallery of every cell standing 40 um from the next",
            "(verify/gallery.py), each violation counted against the cell it lies in; LVS is the kit's",
            "run_lvs.py against the hand-written netlist in cells/. Devices are netlist devices / drawn",
            "fingers; slots are gate columns, (+N) the columns",
            "added beyond the placer's optimum because the narrowest placement did not route, 'compact' when",
            "the blocks had to be arranged for width alone to route (README). Bound is the",
            "placer's lower bound on slots (every narrower width shown impossible, or for blocked cells a",
            "flat bound: a column per finger and the copies' separation); the gap to it is the price of",
            "the block split or of an undecided width. The placer's solve times are in reports/bench.md",
            "(`make bench`); the same figures for scripts are in reports/cells.json.", "",
            "| cell | sites | width um | area um2 | devices / fingers | slots | bound | optimum proven | DRC | LVS |",
            "|---|---|---|---|---|---|---|---|---|---|", *rows, "",
            "## Beside the kit's register", "",
            f"{KIT_CELL} (wired as a toggle, the yardstick) is {kit_area:.1f} um2 (SIZE {kit_w} BY {kit_h} in the kit's",
            "LEF). Floor: the placer's slot bound times the contacted gate pitch "
            f"({t.tpl['gate_pitch']} um) times the row",
            "height, with no cell edge: no placement of the cell's netlist is smaller, so a target below it",
            "needs another circuit.", "",
            "| cell | area um2 | / dfrbp_1 | floor um2 (/ dfrbp_1) | target |", "|---|---|---|---|---|"]
    targets = {c: t for t in TARGETS if t["figure"] == "area_ratio" for c in t["cells"]}
    for c in ("tspc_tgl_x1", "tmr_tspc_tgl_x1", "tspc_dff_x1", "tmr_tspc_dff_x1", "div23_x1", "div23_tmr_x1"):
        target = targets.get(c)
        if c in areas:
            ratio = areas[c] / kit_area
            verdict = "-" if target is None else \
                f"{target['side']} {target['limit']} ({'met' if spec.holds(ratio, target['side'], target['limit']) else 'MISSED'})"
            floor = f"{floors[c]:.1f} ({floors[c] / kit_area:.2f})" if c in floors else "-"
            text.append(f"| {c} | {areas[c]:.2f} | {ratio:.2f} | {floor} | {verdict} |")
            if c in floors:  # the JSON gives a floor where this table does
                figures[c]["floor_um2"] = round(floors[c], 6)
    text.append("")
    save(a.out, "\n".join(text))
    report = {
        "generated_by": "verify/cells_report.py (make library); do not edit",
        "brief_commands": BRIEF_COMMANDS,
        "brief_usage_rule": "true when the .place records no placement option beyond brief_commands: spread and "
                            "blocks as the netlist names them (* birdiv: blocks MODE [N]), else 0 and gather, "
                            "and template tall12; place_options lists the options it needed. --effort and "
                            "--max-slots leave no record in a .place (the Makefile passes neither).",
        "kit_reference": {"cell": KIT_CELL, "width_um": float(kit_w), "height_um": float(kit_h),
                          "area_um2": round(kit_area, 6),
                          "source": f"SIZE in $PDK_ROOT/ihp-sg13g2/{KIT['lef']}"},
        "cells": figures}
    save(json_out, json.dumps(report, indent=1, sort_keys=True) + "\n")
    bad = [c for c in cells if not figures[c]["clean"]]
    print(f"wrote {a.out} and {json_out}: {len(cells)} cells, {len(bad)} not clean {bad if bad else ''}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
