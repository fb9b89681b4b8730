"""reports/qcrit.json and reports/qcrit.md: the TMR cells' rated clocks with
the failing strikes above them, the strike grids, and every cell's Qcrit
table beside the kit's sg13g2_dfrbp_1 toggle; and the critical-charge
section of a cell's datasheet.

Python 3.11 standard library only.
"""
from __future__ import annotations

import fcntl
import json
import os

import cellnet
import standard_bench
import textfile

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REPORT_MD = os.path.join(REPO, "reports", "qcrit.md")
REPORT_JSON = os.path.join(REPO, "reports", "qcrit.json")
LOCK = os.path.join(REPO, "build", "qcrit.json.lock")   # never committed
# every register of the library and the kit's flop, in report order
REPORT_CELLS = ["tspc_tgl_x1", "tspc_dff_x1", "div23_x1", "tmr_tspc_tgl_x1", "tmr_tspc_dff_x1", "div23_tmr_x1",
                cellnet.KIT_CELL]
TMR_CELLS = [c for c in REPORT_CELLS if cellnet.SPECS[c].tmr]
LEVEL = "extracted"
CORNERS = ("typ", "slow")


def load(path: str = REPORT_JSON) -> dict:
    return json.load(open(path)) if os.path.isfile(path) else {}


KEYS = ("cells", "rated_clock", "bench", "protocol")   # the report's top level


def meta() -> dict:
    s = standard_bench.settings()
    return {"bench": standard_bench.describe(),
            "protocol": {"strike": s["strike"], "rated": s["rated"], "lattice_resolution": s["fmax"]["resolution"]}}


def save(data: dict) -> None:
    data.update(meta())
    for k in [k for k in data if k not in KEYS]:   # nothing else is the report's
        del data[k]
    textfile.save(REPORT_JSON, json.dumps(data, indent=1, sort_keys=True) + "\n")
    textfile.save(REPORT_MD, markdown(data))


def update(put, *args) -> dict:
    """Load the committed report, apply put(data, *args), save it; under a
    lock, so that runs of different cells side by side (one process each)
    never drop each other's entries. Returns the data saved."""
    os.makedirs(os.path.dirname(LOCK), exist_ok=True)
    with open(LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        data = load()
        put(data, *args)
        save(data)
        return data


def put_table(data: dict, cell: str, corner: str, entry: dict, level: str = LEVEL) -> None:
    data.setdefault("cells", {}).setdefault(cell, {}).setdefault(level, {}).setdefault("corners", {})[corner] = entry


def put_rated(data: dict, cell: str, corner: str, entry: dict) -> None:
    data.setdefault("rated_clock", {}).setdefault(cell, {})[corner] = entry


def table(data: dict, cell: str, corner: str, level: str = LEVEL) -> dict | None:
    return data.get("cells", {}).get(cell, {}).get(level, {}).get("corners", {}).get(corner)


# ---------------------------------------------------------------- markdown

def _q(v, qmax=None):
    return (f">{qmax:g}" if qmax else "none") if v is None else f"{v:.1f}"


def _ghz(hz):
    return "-" if not hz else f"{hz / 1e9:.3f} GHz"


def rated_lines(data: dict, cells=None) -> list:
    """The rated-clock table and, per cell and corner, the failing strikes
    just above it."""
    r = data.get("rated_clock", {})
    lines = ["| cell | corner | fmax | rated clock | x fmax | x kit fmax | clocks tried above | just above: first failing strike |",
             "|---|---|---|---|---|---|---|---|"]
    for cell in cells or TMR_CELLS:
        for c in CORNERS:
            e = r.get(cell, {}).get(c)
            if not e:
                lines.append(f"| {cell} | {c} | - | not measured | | | | |")
                continue
            rh, kit, f0 = e.get("rated_hz"), e.get("kit_fmax_hz"), e["fmax_hz"]
            last = e["above"][-1] if e["above"] else None
            just = f"{_ghz(last['hz'])}: {last['why']}" if last else "- (rated at fmax)"
            rated_txt = _ghz(rh) if rh else f"none down to {_ghz(e['floor_hz'])}"
            xf = f"{rh / f0:.2f}" if rh else "-"
            xk = f"{rh / kit:.2f}" if rh and kit else "-"
            lines.append(f"| {cell} | {c} | {_ghz(f0)} | {rated_txt} | {xf} | {xk} | {len(e['above'])} | {just} |")
    return lines


def grid_lines(data: dict, cell: str, corner: str) -> list:
    """Pass/fail counts of the strike grid of a TMR cell's table, copy nodes
    and the others apart, and the copy nodes that fail."""
    t = table(data, cell, corner)
    if not t or "grid" not in t:
        return []
    net = cellnet.load(cell)
    must = set(net.copy_nodes)
    count = {True: [0, 0], False: [0, 0]}
    failing = []
    for mode, nodes in sorted(t["grid"].items()):
        for n, by_polarity in sorted(nodes.items()):
            for pol, codes in sorted(by_polarity.items()):
                bad = sum(ch in "Ff" for ch in codes)
                count[n in must][0] += len(codes)
                count[n in must][1] += bad
                if bad and n in must:
                    failing.append(f"{n} {pol}{' ' + mode if mode else ''} {bad}/{len(codes)}")
    q = t.get("qmax_fC")
    return [f"- {cell} {corner} at {_ghz(t['rate_hz'])} ({t['rate_source']}): copy nodes "
            f"{count[True][1]} of {count[True][0]} strikes at {q:g} fC fail; other nodes (output stage, shared "
            f"input) {count[False][1]} of {count[False][0]}."
            + (f" Failing copy nodes (polarity, failures/strikes): {', '.join(failing)}." if failing else "")
            + (f" Not struck (gates only): {', '.join(t['not_struck'])}." if t.get("not_struck") else "")]


def grid_table(data: dict, cell: str, level: str = LEVEL) -> list:
    """Markdown lines: a TMR cell's strike grids, one row per node and
    polarity, one column per corner and mode, one character per strike time
    (F, f, +, .: docs/inject.md)."""
    cols = [(c, m) for c in CORNERS for m in sorted((table(data, cell, c, level) or {}).get("grid", {}))]
    if not cols:
        return []
    grids = {(c, m): table(data, cell, c, level)["grid"][m] for c, m in cols}
    rows = sorted({(n, p) for g in grids.values() for n, by_pol in g.items() for p in by_pol})
    net = cellnet.load(cell)
    head = "| node | polarity | class | " + " | ".join(f"{c}{' ' + m if m else ''}" for c, m in cols) + " |"
    clocks = ", ".join(f"{c} {_ghz(table(data, cell, c, level)['rate_hz'])}" for c in CORNERS
                       if table(data, cell, c, level))
    lines = [f"Strike grid ({clocks}): "
             "F the output changed, f a copy stayed out of step, + a copy flipped and was restored, "
             ". nothing flipped; one character per strike time. Polarity: remove (an n+ diffusion "
             "collects, the node is pulled down), add (a p+ diffusion collects, pulled up).", "", head,
             "|" + "---|" * (head.count("|") - 1)]
    for n, p in rows:
        cls = net.classes.get(n, "node") + ("" if n in net.copy_nodes else ", not a copy node")
        lines.append(f"| {n} | {p} | {cls} | "
                     + " | ".join(f"`{grids[k].get(n, {}).get(p, '-')}`" for k in cols) + " |")
    return lines + [""]


def cell_table(data: dict, cell: str, level: str = LEVEL) -> list:
    """Markdown lines: one row per node, typ and slow side by side; the
    weakest node in bold."""
    cs = [c for c in CORNERS if table(data, cell, c, level)]
    if not cs:
        return []
    ts = {c: table(data, cell, c, level) for c in cs}
    clocks = ", ".join(f"{c} {_ghz(ts[c]['rate_hz'])} ({ts[c]['rate_source']})" for c in cs)
    scope = "; ".join(f"{c}: {ts[c]['scope']}" for c in cs if ts[c].get("scope"))
    lines = [f"### {cell}" + (f" (partial table, {scope})" if scope else ""), "", f"Clock: {clocks}. Qcrit (any change of the output sequence) and "
             "lost/gained (a cycle lost or gained) in fC; '>Q': none up to the table's top charge. "
             "'where': mode, strike time (fraction of the clock period after the first struck rise), "
             "polarity, kind. **Bold**: the weakest node.", ""]
    head = "| node | class |" + "".join(f" Qcrit {c} | lost/gained {c} | where {c} |" for c in cs)
    lines += [head, "|" + "---|" * (head.count("|") - 1)]
    nodes = []
    for c in cs:
        nodes += [n for n in ts[c]["nodes"] if n not in nodes]
    never = sorted({n for c in cs for n in ts[c].get("not_struck", ())})
    for n in nodes:
        row, name = "", n
        for c in cs:
            ne, qm = ts[c]["nodes"].get(n), ts[c].get("qmax_fC")
            if ts[c].get("weakest") == n:
                name = f"**{n}**"
            if ne is None:
                row += " - | - | - |"
                continue
            w = ne.get("worst")
            pt = (f"{w['mode'] + ' ' if w['mode'] else ''}{w['t_frac']:g} T, {w['polarity']}, {w['kind']}"
                  if w else "-")
            row += f" {_q(ne['qcrit_fC'], qm)} | {_q(ne.get('slip_qcrit_fC'), qm)} | {pt} |"
        cls = next(ts[c]["nodes"][n]["class"] for c in cs if n in ts[c]["nodes"])
        lines.append(f"| {name} | {cls} |{row}")
    if never:
        lines += ["", f"Not struck (gates only, no drain or source collects charge): {', '.join(never)}."]
    return lines + [""]


def weakest(data: dict, cell: str, corner: str):
    t = table(data, cell, corner)
    if not t or not t.get("weakest"):
        return None, None
    return t["weakest"], t["nodes"][t["weakest"]]["qcrit_fC"]


def markdown(data: dict) -> str:
    s = standard_bench.settings()
    st, rt = s["strike"], s["rated"]
    L = ["# Rated clocks, strikes and critical charge per node", "",
         "Generated by `inject/inject.py --report` (`make qcrit`) into reports/qcrit.json and this file; "
         "how it is measured: docs/inject.md, numbers: spec/bench.toml.", "",
         f"Bench: {standard_bench.describe()}; Magic RC extractions. Pulse: I0 (exp(-t/{st['tau_fall_ps']:g} ps) "
         f"- exp(-t/{st['tau_rise_ps']:g} ps)), Q = I0 x {st['tau_fall_ps'] - st['tau_rise_ps']:g} ps, with "
         "each polarity the node's diffusions can collect (an NMOS drain or source: charge removed; a PMOS "
         "one: charge added; a node of gates only is not struck). Strike times: "
         f"{st['times_per_period']} per input period over {st['window_periods']} periods (the whole pattern "
         "where longer: 3 periods for divide by 3), one strike per run. A strike passes when the output edge "
         f"sequence equals the unstruck run's (no edge missing, added or moved by {st['edge_shift_T']:g} T) and "
         f"every copy is back in step within {st['recover_output_periods']} output periods.", "",
         "## Rated clock of the TMR cells", "",
         "The highest clock on fmax's 1 % lattice, stepping down from the standard-bench fmax, at which the "
         f"cell divides and every strike of {st['charge_fC']:g} fC on every copy node in every mode, with "
         "each polarity the node collects, passes "
         f"(none below {rt['floor']:g} x fmax is tried). 'just above': the lowest clock that failed, with its "
         "first failing strike (node, mode, strike time index, polarity, charge: what happened).", ""]
    L += rated_lines(data) + ["", "## Strike grids of the TMR cells", "",
                              "Every struck node, each polarity it collects, every strike time, every mode, "
                              "at the clock of the cell's table (its rated clock, else the fallback):", ""]
    for cell in TMR_CELLS:
        for c in CORNERS:
            L += grid_lines(data, cell, c)
    L += ["", "## Weakest node per cell, beside the kit's sg13g2_dfrbp_1 wired as a toggle", "",
          "Same bench, same strike times, same criterion for every cell.", "",
          "| cell | typ: weakest | Qcrit fC | x kit | slow: weakest | Qcrit fC | x kit |", "|---|---|---|---|---|---|---|"]
    for cell in REPORT_CELLS:
        row = [cell]
        for c in CORNERS:
            n, v = weakest(data, cell, c)
            _, k = weakest(data, cellnet.KIT_CELL, c)
            t = table(data, cell, c)
            row += [n or ("not measured" if not t else "not searched" if not t["nodes"] else "none"),
                    _q(v, t.get("qmax_fC")) if t and t["nodes"] else "-",
                    f"{v / k:.2f}" if v and k else "-"]
        L.append("| " + " | ".join(row) + " |")
    L += ["", "## Per node", ""]
    for cell in REPORT_CELLS:
        L += cell_table(data, cell) + grid_table(data, cell)
    return "\n".join(L).rstrip() + "\n"


def datasheet_section(cell: str) -> str:
    """The radiation section of a cell's datasheet (char/datasheet.py): the
    rated clock of a TMR cell, the strike grid summary, the per-node table,
    and the kit toggle's weakest node beside it."""
    data = load()
    lines = cell_table(data, cell)
    if not lines:
        return ""
    kit = []
    for c in CORNERS:
        n, v = weakest(data, cellnet.KIT_CELL, c)
        if n:
            kit.append(f"{c} {_q(v)} fC at {n}")
    head = ["## Critical charge and strikes", "",
            "From reports/qcrit.json (`make qcrit`; bench and protocol in docs/inject.md and spec/bench.toml)."
            + (f" Beside it, the kit's {cellnet.KIT_CELL} as a toggle on the same bench: weakest node "
               + "; ".join(kit) + "." if kit else ""), ""]
    if cellnet.SPECS[cell].tmr:
        head += [f"Rated clock (the highest clock at which every {standard_bench.settings()['strike']['charge_fC']:g} fC "
                 "strike on every copy node, with each polarity the node collects, passes):", ""]
        head += rated_lines(data, [cell]) + [""]
        for c in CORNERS:
            head += grid_lines(data, cell, c)
        head.append("")
    return "\n".join(head + lines[2:])
