#!/usr/bin/env python3
"""birdiv char: characterise the extracted library and write Liberty files.

    python3 char/char.py --corner typ,slow [--cells A,B] [--build build] [--out build/liberty] [-j N]

Per corner, one characterisation session builds every measurement of every
cell as an independent ngspice job (char/measure.py: a sequential cell's
whole clock-to-output table per divider mode, setup and hold of one data direction, a pulse
width, a combinational table point, ...), runs them in parallel on the cores
the process may use with a progress line, starts each search (setup, hold,
pulse width) beside the committed Liberty's answer (previous_answers: the
answer is the full bisection's all the same), and writes
build/liberty/birdiv_<corner suffix>.lib (committed as liberty/ by make views) (names like the kit's:
sg13g2_stdcell_typ_1p20V_25C -> birdiv_typ_1p20V_25C) plus the raw figures
in build/char/<corner>.json for the datasheets, and the CPU time of each
job kind in build/char/<corner>.cost.json (reports/ci.md). Cells are read from
build/ext/<cell>.spice (extract/extract.py). With --cells, only those cells
are characterised and the Liberty file holds just them (used by the tests).
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
sys.path[:0] = [HERE, os.path.join(REPO, "sim"), os.path.join(REPO, "verify")]
import cells  # noqa: E402
import liberty  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from textfile import save  # noqa: E402
import cores  # noqa: E402
from cellinfo import cell_size, library_cells  # noqa: E402
import liberty_check  # noqa: E402  (the project's Liberty reader)

MID = 2  # index of the (slew, load) point used for scalar figures
# The CLK -> Q table of a sequential cell is one run per divider mode (CON
# level); a 2/3 cell's table holds the worse of its two modes at each point,
# and its clock-pin figures are those of the last mode (CON = 1, divide by 3).
SEQ_MODES = {"dff": [None], "toggle": [None], "div23": [0, 1]}


def has_devices(netlist):
    return any(ln[:1] in "xX" for ln in spice.read_subckt(netlist)[2].splitlines())


def previous_answers(corner):
    """{cell: {job key: value}} of the searches (setup and hold, minimum pulse
    widths) as the committed Liberty of this corner gives them, in seconds;
    {} when there is none. Each search starts beside its earlier answer and
    still finds the full bisection's answer (measure.bisect): an answer that
    no longer holds costs two runs and is found again."""
    path = os.path.join(REPO, "liberty", f"{liberty.LIBRARY}_{corner.suffix}.lib")
    if not os.path.isfile(path):
        return {}
    lib = liberty_check.parse(open(path).read())
    out = {}
    for cell in lib.children[0].find("cell") if lib.children else []:
        got = out.setdefault(cell.name, {})
        for pin in cell.find("pin"):
            for hl in ("high", "low"):
                if f"min_pulse_width_{hl}" in pin.attrs:
                    got[("mpw", hl)] = float(pin.attrs[f"min_pulse_width_{hl}"]) * 1e-9
            for t in pin.find("timing"):
                kind = t.attrs.get("timing_type", "").replace("_rising", "")
                if kind not in ("setup", "hold"):
                    continue
                for rising in (True, False):
                    g = t.find(f"{'rise' if rising else 'fall'}_constraint")
                    for i, row in enumerate(liberty_check.table(g[0]) if g else []):
                        for j, v in enumerate(row):
                            got.setdefault(("constraint", rising, i, j), {})[kind] = v * 1e-9
    return out


def jobs_for(spec, netlist, previous=None):
    """[(key, function name, args)] for one cell; `previous`: the committed
    answers of its searches (previous_answers)."""
    previous = previous or {}
    js = []
    if not has_devices(netlist):
        return js
    if spec.kind == "comb":
        for a, arc in enumerate(cells.comb_arcs(spec)):
            for i, s in enumerate(measure.SLEWS):
                for j, c in enumerate(measure.loads(spec.drive)):
                    js.append((("arc", a, i, j), "comb_point", (arc, s, c)))
    if spec.kind in ("comb", "tie", "phys"):
        for st in cells.leakage_states(spec):
            js.append((("leak", tuple(sorted(st.items()))), "comb_leakage", (st,)))
    if spec.kind in ("dff", "toggle", "div23"):
        for con in SEQ_MODES[spec.kind]:
            js.append((("seq", con), "seq_table", (con,)))
        js.append((("seqleak",), "seq_leakage", ()))
        js.append((("mpw", "high"), "min_pulse_width", (True, previous.get(("mpw", "high")))))
        js.append((("mpw", "low"), "min_pulse_width", (False, previous.get(("mpw", "low")))))
    if spec.kind in ("dff", "div23"):
        k3 = len(measure.CONSTRAINT_SLEWS)
        for rising in (True, False):
            prev = {(i, j): previous[("constraint", rising, i, j)] for i in range(k3) for j in range(k3)
                    if ("constraint", rising, i, j) in previous}
            js.append((("constraint", rising), "setup_hold_table", (rising, prev)))
    if spec.kind == "div23":
        js.append((("datacap",), "data_cap_div23", ()))
    return js


def run_job(cell, corner_name, netlist, fname, args):
    """(value, CPU seconds) of one job: this worker's own CPU time plus that of
    the ngspice processes it ran and waited for."""
    before = cores.cpu_seconds()
    spec = cells.spec(cell)
    b = measure.Bench(spec, spice.corner(corner_name), netlist)
    value = getattr(measure, fname)(b, *args)
    return value, cores.cpu_seconds() - before


def worst_of_modes(records):
    """One table point from the records of each divider mode: for each output
    edge the slower mode's delay, with that mode's transition and energy; the
    clock-pin figures of the last mode."""
    out = dict(records[-1])
    for k in ("rise", "fall"):
        worst = max(records, key=lambda r: r[f"cell_{k}"])
        for f in (f"cell_{k}", f"{k}_transition", f"{k}_energy"):
            out[f] = worst[f]
    return out


def when(state):
    return "&".join(p if v else "!" + p for p, v in state) if state else ""


def assemble(spec, got):
    """Per-cell results for the Liberty writer from {job key: value}."""
    res = {"arcs": [], "caps": {}, "leakage": {}, "has_devices": bool(got)}
    n, m = len(measure.SLEWS), len(measure.LOADS_X1)
    if spec.kind == "comb":
        for a, (pin, out, sense, _) in enumerate(cells.comb_arcs(spec)):
            pts = [[got[("arc", a, i, j)] for j in range(m)] for i in range(n)]
            arc = {"in": pin, "out": out, "sense": sense, "type": None}
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy", "fall_energy"):
                arc[k] = [[p[k] for p in row] for row in pts]
            res["arcs"].append(arc)
            mid = pts[MID][MID]
            res["caps"][pin] = (mid["cap_rise"], mid["cap_fall"])
    if spec.kind in ("comb", "tie", "phys"):
        for key, v in got.items():
            if key[0] == "leak":
                res["leakage"][when(key[1])] = v
    if spec.kind in ("dff", "toggle", "div23"):
        tables = [got[("seq", con)] for con in SEQ_MODES[spec.kind]]
        pts = [[worst_of_modes([tab[(i, j)] for tab in tables]) for j in range(m)] for i in range(n)]
        arc = {"in": spec.clock, "out": spec.outputs[0], "type": "rising_edge",
               "sense": "non_unate" if spec.kind == "dff" else "non_unate"}
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy", "fall_energy"):
            arc[k] = [[p[k] for p in row] for row in pts]
        res["arcs"].append(arc)
        mid = pts[MID][MID]
        res["caps"][spec.clock] = (mid["clock_cap"], mid["clock_cap"])
        if "data_cap" in mid:
            res["caps"][spec.data] = (mid["data_cap"], mid["data_cap"])
        res["clock_energy"] = (mid["clock_rise_energy"], mid["clock_fall_energy"])
        ck, q = spec.clock, spec.outputs[0]
        for state, p in got[("seqleak",)].items():
            res["leakage"][f"{'' if state[0] == '1' else '!'}{ck}&{'' if state[1] == '1' else '!'}{q}"] = p
        res["min_pulse_width"] = {"high": got[("mpw", "high")], "low": got[("mpw", "low")]}
    if spec.kind in ("dff", "div23"):
        k3 = len(measure.CONSTRAINT_SLEWS)
        for kind in ("setup", "hold"):
            res[kind] = {("rise" if r else "fall"): [[got[("constraint", r)][(i, j)][kind] for j in range(k3)]
                                                     for i in range(k3)]
                         for r in (True, False)}
    if spec.kind == "div23":
        c = got[("datacap",)]
        res["caps"][spec.data] = (c, c)
    return res


def characterise(corner_name, cell_names, build, jobs):
    corner = spice.corner(corner_name)
    previous = previous_answers(corner)
    todo, specs = [], {}
    for cell in cell_names:
        netlist = spice.extracted_path(cell, build)
        if not os.path.isfile(netlist):
            raise spice.SimError(f"{netlist}: no extracted netlist (run birdiv extract {cell})")
        drawn = has_devices(spice.schematic_path(cell))
        if has_devices(netlist) != drawn:
            # an extraction that lost (or gained) every device would get a
            # Liberty entry with no arcs and no leakage
            raise spice.SimError(f"{netlist}: {'no' if drawn else 'some'} devices, where "
                                 f"cells/{cell}.net has {'some' if drawn else 'none'}")
        spec = cells.spec(cell)
        specs[cell] = (spec, netlist)
        todo += [(cell, key, fn, args) for key, fn, args in jobs_for(spec, netlist, previous.get(cell))]
    # long jobs first (by kind, then the largest netlist), so the pool does
    # not end on one long bisection of a big cell
    cost = {"seq_table": 0, "setup_hold_table": 1, "min_pulse_width": 2, "seq_leakage": 3, "data_cap_div23": 4}
    todo.sort(key=lambda j: (cost.get(j[2], 5), -os.path.getsize(specs[j[0]][1])))
    got = {c: {} for c in cell_names}
    cost_by_kind = {}   # job function -> [jobs, CPU seconds], for reports/ci.md
    t0 = time.time()
    print(f"char {corner_name}: {len(todo)} ngspice jobs for {len(cell_names)} cells on {jobs} cores", flush=True)
    with cf.ProcessPoolExecutor(jobs) as pool:
        futs = {pool.submit(run_job, cell, corner_name, specs[cell][1], fn, args): (cell, key, fn)
                for cell, key, fn, args in todo}
        for n, f in enumerate(cf.as_completed(futs), 1):
            cell, key, fn = futs[f]
            try:
                got[cell][key], cpu = f.result()
            except spice.SimError as e:
                raise spice.SimError(f"{cell} {fn}{key}: {str(e).splitlines()[0]}")
            tally = cost_by_kind.setdefault(fn, [0, 0.0])
            tally[0] += 1
            tally[1] += cpu
            if n % 25 == 0 or n == len(todo):
                print(f"char {corner_name}: {n}/{len(todo)} jobs, {time.time() - t0:.0f} s", flush=True)
    results = {c: assemble(specs[c][0], got[c]) for c in cell_names}
    return corner, specs, results, time.time() - t0, cost_by_kind


def write_outputs(corner, specs, results, build, out_dir):
    w = liberty.Writer(corner, measure.SLEWS, measure.LOADS_X1, measure.CONSTRAINT_SLEWS)
    w.header()
    for cell, (spec, _) in specs.items():
        width, height = cell_size(os.path.join(build, cell + ".route"))
        w.cell(spec, width * height / 1e6, results[cell])
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, f"{liberty.LIBRARY}_{corner.suffix}.lib")
    save(path, w.text())
    os.makedirs(os.path.join(build, "char"), exist_ok=True)
    save(os.path.join(build, "char", f"{corner.name}.json"), json.dumps(results, indent=1, sort_keys=True))
    return path


def main():
    ap = argparse.ArgumentParser(description="characterise extracted cells into Liberty")
    ap.add_argument("--corner", default="typ,slow")
    ap.add_argument("--cells", default=None, help="comma-separated (default: cells/LIBRARY)")
    ap.add_argument("--build", default=os.path.join(REPO, "build"))
    ap.add_argument("--out", default=None, help="default BUILD/liberty (make views copies it to liberty/)")
    ap.add_argument("-j", "--jobs", type=int, default=cores.usable())
    a = ap.parse_args()
    cell_names = a.cells.split(",") if a.cells else library_cells()
    try:
        for name in a.corner.split(","):
            corner, specs, results, secs, cost = characterise(name, cell_names, a.build, a.jobs)
            path = write_outputs(corner, specs, results, a.build, a.out or os.path.join(a.build, "liberty"))
            save(os.path.join(a.build, "char", f"{name}.cost.json"),
                 json.dumps({"wall_s": round(secs, 1), "jobs": {k: {"count": n, "cpu_s": round(c, 1)}
                                                                for k, (n, c) in sorted(cost.items())}}, indent=1))
            print(f"char {name}: {path} ({secs:.0f} s)", flush=True)
    except (spice.SimError, ValueError) as e:   # ValueError: the Liberty writer's, a figure missing
        print(f"char: {e}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
