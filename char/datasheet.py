#!/usr/bin/env python3
"""Write docs/datasheets/<cell>.md for every library cell from the results
of the flow, each figure beside the same figure of the kit's sg13g2_dfrbp_1
wired as a toggle:

  * area, pins, pin capacitance, delays, setup/hold, pulse widths and leakage
    from the committed Liberty files (liberty/) and the kit's Liberty;
  * fmax from reports/ftoggle.json (char/ftoggle.py);
  * power at the stated input rate (char/power.py, simulated here): the
    cell's own supply, and that plus the clock driver's power into the
    clock pin; the figures are also written to reports/power.json (below);
  * critical charge from reports/qcrit.json (inject/inject.py);
  * storage-copy spacing of TMR cells from `birdiv spacing`.
A waveform plot (SVG) of each clocked cell is written to build/datasheets/
and linked, not committed.

    python3 char/datasheet.py [CELL ...] [--build build] [--jobs N]

reports/power.json (committed; verify/ compares it with the targets) holds, per
clocked library cell and the kit toggle and per corner of
tech/sg13g2.corners, supply_w, clock_pin_w, total_w and rate_hz, each power
rounded to POWER_DIGITS significant digits so that a rerun does not churn
the file. Named cells (CELL ...) replace only their own entries.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
sys.path[:0] = [HERE, os.path.join(REPO, "sim"), os.path.join(REPO, "verify"), os.path.join(REPO, "inject")]
import cells  # noqa: E402
import liberty_check as lc  # noqa: E402
import power  # noqa: E402
import report as qcrit_report  # noqa: E402  (inject/report.py: rated clocks, strikes, Qcrit)
import cores  # noqa: E402
import spice  # noqa: E402
import standard_bench  # noqa: E402
from textfile import save  # noqa: E402  (atomic: an earlier good file is only replaced by a whole one)
from cellinfo import library_cells  # noqa: E402

KIT = power.KIT_TOGGLE
KIT_LIB = os.path.join(spice.PDK_ROOT, spice.PDK, "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib")
OUT_DIR = os.path.join(REPO, "docs", "datasheets")
FTOGGLE = os.path.join(REPO, "reports", "ftoggle.json")
POWER_JSON = os.path.join(REPO, "reports", "power.json")
POWER_DIGITS = 3        # significant digits of every power in POWER_JSON
POINT = (0.03, 0.008)   # stated table point: input transition (ns), load (pF)
CLOCKED = ("dff", "toggle", "div23")
# output period (input cycles) of the operation the power bench means: the
# register fed back through an inverter toggles, div23 has CON = 1
POWER_PERIOD = {"dff": 2, "toggle": 2, "div23": 3}


def libs():
    ours = {c: lc.parse(open(os.path.join(REPO, "liberty", f"birdiv_{k.suffix}.lib")).read()).children[0]
            for c, k in spice.corners().items()}
    kit = {c: lc.parse(open(KIT_LIB.format(k.suffix)).read()).children[0] for c, k in spice.corners().items()}
    return ours, kit


def index(g, k):
    return [float(x) for x in g.attrs[k][0][0].split(",")]


def template_index(lib, name):
    t = [g for g in lib.children if g.name == name][0]
    return index(t, "index_1"), index(t, "index_2")


def arc_delay(lib, cell, out_pin, related, key):
    """A cell's delay table read at POINT (ns)."""
    cg = lib.find("cell", cell)[0]
    for pin in cg.find("pin", out_pin):
        for tg in pin.find("timing"):
            if tg.attrs.get("related_pin") != related:
                continue
            g = tg.find(key)[0]
            slews, loads = template_index(lib, g.name)
            if "index_1" in g.attrs:
                slews = index(g, "index_1")
            if "index_2" in g.attrs:
                loads = index(g, "index_2")
            return lc.interpolate(lc.table(g), slews, loads, *POINT)
    return None


def attr(lib, cell, key, pin=None):
    g = lib.find("cell", cell)[0]
    if pin:
        g = g.find("pin", pin)[0]
    v = g.attrs.get(key)
    return float(v) if v is not None else None


def constraint(lib, cell, pin, kind):
    """Worst setup/hold (ns) over the table of the data pin."""
    g = lib.find("cell", cell)[0].find("pin", pin)[0]
    vals = []
    for tg in g.find("timing"):
        if tg.attrs.get("timing_type") == f"{kind}_rising":
            for k in ("rise_constraint", "fall_constraint"):
                vals += [v for row in lc.table(tg.find(k)[0]) for v in row]
    return max(vals) if vals else None


class DatasheetError(Exception):
    """A figure the datasheet quotes is missing: a report not made, a bench
    that failed. No datasheet is written without it."""


def fmax(cell):
    """{corner: (fmax Hz, {mode: fmax})} from reports/ftoggle.json."""
    if not os.path.isfile(FTOGGLE):
        raise DatasheetError(f"{FTOGGLE}: no such file (run make ftoggle)")
    out = {}
    for r in json.load(open(FTOGGLE)).get("results", []):
        if r["cell"] == cell and r.get("fmax_hz"):
            f, modes = out.get(r["corner"], (None, {}))
            modes[r["mode"]] = r["fmax_hz"]
            out[r["corner"]] = (min(modes.values()), modes)
    return out


def spacing(cell, build):
    p = subprocess.run([os.path.join(build, "tool", "birdiv"), "spacing", cell, "--build", build],
                       capture_output=True, text=True, cwd=REPO)
    m = re.search(r"spacing \S+: ([\d.]+) um between copies (\S+) and (\S+); rule \S+ ([\d.]+) um: (\w+)", p.stdout)
    if not m:
        why = (p.stdout + p.stderr).strip().splitlines()[-1:] or [f"exit {p.returncode}"]
        raise DatasheetError(f"{cell}: birdiv spacing gave no measurement: {why[0]}")
    return m.groups()


def fmt(x, scale=1.0, digits=3):
    return "—" if x is None else f"{x * scale:.{digits}g}"


def svg_waveform(path, title, t, traces, vdd):
    """A small hand-written SVG of a few logic waveforms (time in ns)."""
    W, H, pad, lane = 640, 60 * len(traces) + 40, 60, 60
    t0, t1 = t[0], t[-1]
    xs = lambda tt: pad + (tt - t0) / (t1 - t0) * (W - pad - 10)
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" font-family="sans-serif" font-size="11">',
             f'<text x="{pad}" y="14">{title}</text>']
    for k, (name, v) in enumerate(traces):
        base = 30 + lane * (k + 1) - 10
        pts = " ".join(f"{xs(tt):.1f},{base - vv / vdd * (lane - 20):.1f}" for tt, vv in zip(t[::2], v[::2]))
        parts += [f'<text x="4" y="{base - 15}">{name}</text>',
                  f'<polyline fill="none" stroke="black" stroke-width="1" points="{pts}"/>']
    parts.append(f'<text x="{pad}" y="{H - 4}">{t0 * 1e9:.1f} ns to {t1 * 1e9:.1f} ns</text></svg>')
    with open(path, "w") as f:
        f.write("\n".join(parts))


def plot(cell, spec, build):
    """CLK and output of the extracted cell at the stated rate, typ (con=1 for div23)."""
    c = spice.corner("typ")
    name, pins, sub = spice.read_subckt(spice.extracted_path(cell, build))
    nets = {**power.connections(cell, pins, 1), "VDD": "vdd", "VSS": "0"}
    period = 1 / power.RATE
    body = [f"VCLK clk 0 {spice.clock(period, period, c.vdd, 30e-12)}", f"VCON con 0 {c.vdd}",
            f"X1 {' '.join(nets[p] for p in pins)} {name}", "CL out 0 5e-15"]
    if "D" in pins:
        body.append(f"EINV out_b 0 VOL = '{c.vdd} - V(out)'")
    w = spice.run_deck(spice.build_deck(c, [sub], "\n".join(body), ["v(clk)", "v(out)"], 12 * period, 5e-12))
    os.makedirs(os.path.join(build, "datasheets"), exist_ok=True)
    path = os.path.join(build, "datasheets", f"{cell}.svg")
    out_pin = spec.outputs[0]
    svg_waveform(path, f"{cell}: {spec.clock} and {out_pin}, extracted, typ, {power.RATE / 1e9:g} GHz",
                 w["time"], [(spec.clock, w["v(clk)"]), (out_pin, w["v(out)"])], c.vdd)
    return path


def setf_width(cell, corner):
    """Widest high and low pulse the filter removes (ps), extracted, from sim/bench.py."""
    p = subprocess.run([sys.executable, os.path.join(REPO, "sim", "bench.py"), "--extracted", "--corner", corner, cell],
                       capture_output=True, text=True)
    got = {k: re.search(rf"filtered_width_{k}_ps=([\d.]+)", p.stdout) for k in ("high", "low")}
    return {k: float(m.group(1)) if m else None for k, m in got.items()}


def rounded(x, digits=POWER_DIGITS):
    """x to `digits` significant digits, so that a rerun writes the same text."""
    return float(f"{x:.{digits}g}")


def write_power_json(pw, names, path=POWER_JSON):
    """reports/power.json from {cell: {corner: power.Power}}; entries of cells
    not measured in this run are kept (a run for named cells), entries of
    cells that left the library are dropped. Order: library order, the kit
    last, corners in file order, keys in a fixed order."""
    corners = spice.corners()
    old = json.load(open(path)).get("results", []) if os.path.isfile(path) else []
    keep = [c for c in names if cells.spec(c).kind in CLOCKED] + [KIT]
    entries = {(r["cell"], r["corner"]): r for r in old if r["cell"] in keep and r["corner"] in corners}
    for cell, per in pw.items():
        if cell not in keep:      # a named cell outside the library: datasheet only
            continue
        for cn, p in per.items():
            entries[(cell, cn)] = {"cell": cell, "corner": cn, "clock_pin": p.clock_pin,
                                   "rate_hz": int(p.rate_hz), "supply_w": rounded(p.supply_w),
                                   "clock_pin_w": rounded(p.clock_pin_w), "total_w": rounded(p.total_w),
                                   "output_period_cycles": p.output_period_cycles, "bench": p.bench}
    order = {c: k for k, c in enumerate(keep)}
    corder = {c: k for k, c in enumerate(corners)}
    data = {
        "generated_by": "char/datasheet.py (make datasheets); each figure measured by char/power.py",
        "resolution": f"every *_w value in W rounded to {POWER_DIGITS} significant digits; total_w is "
                      "supply_w + clock_pin_w before rounding, rounded the same way",
        "kit_reference": f"{KIT} as a toggle (Q_N to D, RESET_B high)",
        "bench": {"description": power.BENCH,
                  "supply_w": "VDD x mean current of the cell's own supply",
                  "clock_pin_w": "VDD x rate x charge the clock source puts into the clock pin over the "
                                 "rising edge and high half of each cycle (a CMOS clock driver draws it "
                                 "from its supply; char/power.py explains why)",
                  "total_w": "supply_w + clock_pin_w",
                  "output_period_cycles": "measured output period over the window, in input cycles "
                                          "(2: the toggle, 3: div23 with CON = 1; null: the output did not rise "
                                          "twice); any other value means the figures are not that operation's"},
        "corners": {n: {"section": k.section, "vdd": k.vdd, "temp": k.temp} for n, k in corners.items()},
        "results": sorted(entries.values(), key=lambda r: (order[r["cell"]], corder[r["corner"]])),
    }
    save(path, json.dumps(data, indent=1) + "\n")


def datasheet(cell, ours, kit, figures, build):
    spec = cells.spec(cell)
    corners = list(spice.corners())
    L = [f"# {cell}", "",
         f"Generated by `char/datasheet.py` from the committed Liberty files, reports/ftoggle.json, "
         f"reports/qcrit.json and fresh power runs; schematic, device sizes and storage copies: "
         f"[docs/cells/{cell}.md](../cells/{cell}.md). All figures are from the Magic extraction "
         f"(wire R and C, devices pre_layout=0). fmax and strikes are measured on the standard bench: "
         f"{standard_bench.describe()} (spec/bench.toml).", ""]
    if spec.kind == "comb":
        L += ["Function: " + ", ".join(f"{o} = {f}" for o, f in spec.functions.items()), ""]
    else:
        L += ["Function: " + {"dff": "rising-edge D register, Q = D at CLK rise",
                              "toggle": "divide-by-2, Q toggles at every CLK rise",
                              "div23": "divide-by-2/3: OUT period = 2 IN periods with CON = 0, 3 with CON = 1",
                              "tie": "constant output", "phys": "no logic (physical cell)"}[spec.kind], ""]
    if spec.dont_use:
        L += [f"In the Liberty {cell} is `dont_use`: its function alone reads as a buffer's, so a resizer "
              f"would insert it as one or remove it. Instantiate it by hand and keep each instance with "
              f"`set_dont_touch` (OpenSTA, OpenROAD) so that no optimisation step removes or resizes it.", ""]
    L += ["| pin | direction | " + " | ".join(f"capacitance {c} (fF)" for c in corners) + " |",
          "|---|---|" + "---|" * len(corners)]
    for p in spec.inputs + spec.outputs:
        d = "input" if p in spec.inputs else "output"
        caps = [fmt(attr(ours[c], cell, "capacitance", p), 1e3) if d == "input" else "—" for c in corners]
        L.append(f"| {p} | {d} | " + " | ".join(caps) + " |")
    L += ["| VDD, VSS | supply | " + " | ".join("—" for _ in corners) + " |", ""]
    head = "| figure | " + " | ".join(corners) + " | " + " | ".join(f"{KIT} toggle {c}" for c in corners) + " |"
    rows = [head, "|---|" + "---|" * (2 * len(corners))]

    def row(name, mine, theirs=None):
        theirs = theirs or ["—"] * len(corners)
        rows.append(f"| {name} | " + " | ".join(mine) + " | " + " | ".join(theirs) + " |")

    row("area (um2)", [fmt(attr(ours[corners[0]], cell, "area"), 1, 4)] * len(corners),
        [fmt(attr(kit[corners[0]], KIT, "area"), 1, 4)] * len(corners))
    if spec.kind in CLOCKED:
        fm, fk = fmax(cell), fmax(KIT)
        row("fmax, standard bench (GHz)", [fmt(fm.get(c, (None,))[0], 1e-9) for c in corners],
            [fmt(fk.get(c, (None,))[0], 1e-9) for c in corners])
        if cell in qcrit_report.TMR_CELLS:
            rated = qcrit_report.load().get("rated_clock", {}).get(cell, {})
            row("rated clock: every 100 fC strike passes (GHz)",
                [fmt(rated.get(c, {}).get("rated_hz"), 1e-9) if rated.get(c, {}).get("rated_hz")
                 else ("none" if rated.get(c) else "—") for c in corners])
        if spec.kind == "div23":
            for mode in (2, 3):
                row(f"fmax, divide by {mode} (GHz)", [fmt(fm.get(c, (None, {}))[1].get(mode), 1e-9) for c in corners])
        pw = figures["power"]
        for what, key in (("cell supply", "supply_w"), ("incl. clock pin", "total_w")):
            row(f"power at {power.RATE / 1e9:g} GHz input, {what} (uW)",
                [fmt(getattr(pw[cell][c], key), 1e6) for c in corners],
                [fmt(getattr(pw[KIT][c], key), 1e6) for c in corners])
    out, rel = spec.outputs[0] if spec.outputs else None, None
    for a in (cells.comb_arcs(spec) if spec.kind == "comb" else [(spec.clock, out)] if spec.kind in CLOCKED else []):
        rel, o = a[0], a[1]
        for key in ("cell_rise", "cell_fall"):
            theirs = [fmt(arc_delay(kit[c], KIT, "Q", "CLK", key), 1e3) for c in corners] if spec.kind in CLOCKED else None
            row(f"{rel} -> {o} {key} (ps) at {POINT[0] * 1e3:.0f} ps, {POINT[1] * 1e3:.0f} fF",
                [fmt(arc_delay(ours[c], cell, o, rel, key), 1e3) for c in corners], theirs)
    if spec.data and spec.kind in ("dff", "div23"):
        for kind in ("setup", "hold"):
            theirs = [fmt(constraint(kit[c], KIT, "D", kind), 1e3) for c in corners]
            row(f"{spec.data} {kind}, worst of table (ps)", [fmt(constraint(ours[c], cell, spec.data, kind), 1e3)
                                                            for c in corners], theirs)
    if spec.clock:
        for hl in ("high", "low"):
            row(f"min pulse width {hl} (ps)", [fmt(attr(ours[c], cell, f"min_pulse_width_{hl}", spec.clock), 1e3)
                                                for c in corners])
    if figures.get("setf"):
        for k in ("high", "low"):
            row(f"widest {k} pulse removed (ps; 20 ps edges)", [fmt(figures["setf"][c][k], 1, 4) for c in corners])
    row("leakage, mean of states (nW)", [fmt(attr(ours[c], cell, "cell_leakage_power"), 1e-3) for c in corners],
        [fmt(attr(kit[c], KIT, "cell_leakage_power"), 1e-3) for c in corners])
    L += rows + [""]
    if spec.kind in CLOCKED:
        L += [f"Power (char/power.py, also in reports/power.json): an ideal clock with {power.SLEW * 1e12:.0f} ps "
              f"edges into {spec.clock}, {power.LOAD * 1e15:.0f} fF on {spec.outputs[0]}, the kit toggle on the "
              f"same bench. 'cell supply' is the cell's own VDD; 'incl. clock pin' adds what the clock driver "
              f"draws from its supply to charge {spec.clock} every cycle (VDD x f x the pin's charge)."
              + "".join(f" On this bench the {who} output period at {c} is {per} input cycles, not {want}: "
                        f"that column is not the power of the intended operation."
                        for who, name, want in (("cell's", cell, POWER_PERIOD[spec.kind]), ("kit toggle's", KIT, 2))
                        for c in corners
                        for per in [pw[name][c].output_period_cycles]
                        if per is None or abs(per - want) > 0.05), ""]
    if figures.get("spacing"):
        d, a, b, rule, verdict = figures["spacing"]
        L += [f"Storage-copy spacing (`birdiv spacing {cell}`, measured in the GDS): {d} um between copies "
              f"{a} and {b}; rule {rule} um: {verdict}.", ""]
    sec = qcrit_report.datasheet_section(cell) if cell in qcrit_report.REPORT_CELLS else ""
    if cell in qcrit_report.REPORT_CELLS and not sec:
        raise DatasheetError(f"{cell}: no Qcrit table in {qcrit_report.REPORT_JSON} (run make qcrit)")
    if sec:
        L += [sec.rstrip(), ""]
    if figures.get("plot"):
        L += [f"Waveform (generated, not committed): [{os.path.relpath(figures['plot'], OUT_DIR)}]"
              f"({os.path.relpath(figures['plot'], OUT_DIR)})", ""]
    return "\n".join(L)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--build", default=os.path.join(REPO, "build"))
    # at most this many simulations at once (one ngspice thread each); fewer
    # leaves cores to a build running beside it
    ap.add_argument("--jobs", type=int, default=cores.usable())
    a = ap.parse_args()
    if a.jobs < 1:
        ap.error("--jobs must be >= 1")
    try:
        run(a)
    except (DatasheetError, spice.SimError) as e:   # nothing half-made is written
        print(f"datasheet: {e}", file=sys.stderr)
        sys.exit(2)


def run(a):
    names = a.cells or library_cells()
    ours, kit = libs()
    figures = {c: {} for c in names}
    pw = {}
    with cf.ThreadPoolExecutor(a.jobs) as pool:
        clocked = [c for c in names if cells.spec(c).kind in CLOCKED]
        fut_p = {(c, cn): pool.submit(power.power, c, cn, build=a.build)
                 for c in clocked + [KIT] for cn in spice.corners()}
        fut_s = {c: pool.submit(spacing, c, a.build) for c in names if c.startswith("tmr_") or "_tmr" in c}
        fut_w = {c: pool.submit(plot, c, cells.spec(c), a.build) for c in clocked}
        fut_f = {c: {k: pool.submit(setf_width, c, k) for k in spice.corners()} for c in names if c.startswith("setf")}
        for c, fs in fut_f.items():
            figures[c]["setf"] = {k: f.result() for k, f in fs.items()}
        for (c, cn), f in fut_p.items():
            pw.setdefault(c, {})[cn] = f.result()
        for c, f in fut_s.items():
            figures[c]["spacing"] = f.result()
        for c, f in fut_w.items():
            figures[c]["plot"] = f.result()
    texts = {}
    for c in names:   # every datasheet made before any is written
        figures[c]["power"] = pw
        texts[c] = datasheet(c, ours, kit, figures[c], a.build)
    os.makedirs(OUT_DIR, exist_ok=True)
    for c, text in texts.items():
        with open(os.path.join(OUT_DIR, f"{c}.md"), "w") as f:
            f.write(text + "\n")
        print(f"datasheet: docs/datasheets/{c}.md")
    write_power_json(pw, library_cells())
    print(f"power: {os.path.relpath(POWER_JSON, REPO)}")


if __name__ == "__main__":
    main()
