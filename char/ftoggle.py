#!/usr/bin/env python3
"""birdiv ftoggle: the highest input rate at which a divider cell still divides.

    python3 char/ftoggle.py CELL --corner typ|slow[,slow] [--mode 2|3] [--json]
    python3 char/ftoggle.py --all --corner typ,slow --out reports/ftoggle.md

Python 3.11 standard library only; the ngspice engine is sim/spice.py.

The bench (docs/ftoggle.md), on Magic-extracted netlists (build/ext/, devices
with pre_layout=0):
  * clock: an ideal full-swing source with 20 ps edges (0-100 %) drives an
    extracted inv_x1, which drives an extracted inv_x4, which drives the
    cell's clock pin: the cell sees edges shaped by our own inverters;
  * load: the output drives an extracted inv_x1 plus 2 fF of wire;
  * verdict at one frequency f (period T): after SETTLE input cycles, over
    JUDGED (48) input cycles, every output period (50 % rising to 50 %
    rising) is N*T within 5 % of T, there are at least JUDGED/N - 1 of them,
    and in every output period the output goes above 90 % and below 10 % of
    VDD; the clock at the cell's pin must swing fully too (else the bench's
    own driver is the limit and the point fails, labelled as such);
  * search: a geometric sweep of GRID_POINTS frequencies over GRID_HZ in
    parallel; fmax lies between the highest frequency below which every
    sweep point divides and the next (failing) one; that bracket is then cut
    into parallel sub-sweeps until it is narrower than 1 % (RESOLUTION).
    The reported fmax is the highest frequency that divided (a lower bound
    within 1 % of the boundary).

Cells: tspc_tgl_x1, tmr_tspc_tgl_x1 (N=2); div23_x1 and div23_tmr_x1
(mode 2: CON=0, mode 3: CON=1; the cell's fmax is the lower of the two);
sg13g2_dfrbp_1 (the kit's flip-flop wired as a toggle: Q_N to D, RESET_B
high, output Q) as the reference.

Exit status: 0 measured, 1 the cell does not divide even at the lowest
sweep frequency, 2 bad input (unknown cell or corner, missing netlist),
3 the simulator failed (ngspice error or no output) at some frequency: the
run stops there, because a crashed simulation says nothing about whether
the cell divides (it is never counted as a failing frequency).
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import dataclasses
import json
import math
import os
import sys
import threading
import time

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(REPO, "sim"), os.path.join(REPO, "verify")]
import spec  # noqa: E402
import spice  # noqa: E402
from spice import SimError  # noqa: E402

# ---------------------------------------------------------------- bench constants
SOURCE_EDGE = 20e-12          # ideal source edge, 0-100 %
DRIVERS = ("inv_x1", "inv_x4")  # extracted inverters from the source to the cell's clock pin
LOAD_CELL = "inv_x1"          # extracted gate on the output
WIRE_CAP = 2e-15              # plus this wire capacitance on the output
SETTLE = 10                   # input cycles not judged
JUDGED = 48                   # input cycles judged (>= 40, a multiple of 2 and 3)
PERIOD_TOL = 0.05             # output period = N*T within this fraction of T
RESOLUTION = 0.01             # final bracket fail/pass - 1
GRID_HZ = (0.5e9, 12e9)       # coarse sweep range
GRID_POINTS = 12
STEPS_PER_PERIOD = 50         # ngspice max step = T / this (T/100 gave the same verdicts at every fmax bracket)
KIT_REF = "sg13g2_dfrbp_1"

# cell -> (clock pin, output pin, modes); interface pin order as in sim/bench.py PINS
CELLS = {
    "tspc_tgl_x1": dict(pins=["CLK", "Q", "VDD", "VSS"], clk="CLK", out="Q", modes=(2,)),
    "tmr_tspc_tgl_x1": dict(pins=["CLK", "Q", "VDD", "VSS"], clk="CLK", out="Q", modes=(2,)),
    "div23_x1": dict(pins=["IN", "CON", "OUT", "VDD", "VSS"], clk="IN", out="OUT", modes=(2, 3)),
    "div23_tmr_x1": dict(pins=["IN", "CON", "OUT", "VDD", "VSS"], clk="IN", out="OUT", modes=(2, 3)),
    KIT_REF: dict(pins=["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"], clk="CLK", out="Q",
                  modes=(2,)),
}
# fmax at least this many times the kit toggle's, at every corner: the
# fmax_ratio targets of spec/targets.toml (the one place targets live).
TARGETS = {c: t["limit"] for t in spec.targets()[1] if t["figure"] == "fmax_ratio" for c in t["cells"]}
ORDER = ["tspc_tgl_x1", "tmr_tspc_tgl_x1", "div23_x1", "div23_tmr_x1", KIT_REF]

_print_lock = threading.Lock()


def say(msg: str) -> None:
    with _print_lock:
        print(msg, file=sys.stderr, flush=True)


class UsageError(Exception):
    pass


class SimFailed(SimError):
    """ngspice failed (error, non-zero exit, missing output) for one bench at
    one frequency. It stops the search: counted as "does not divide" it
    would silently lower fmax (and the report) whenever the simulator, the
    kit or the machine misbehaves. str() is one line naming the cell, mode,
    corner and frequency; `detail` keeps spice.SimError's text (the tail of
    the ngspice log)."""

    def __init__(self, b: "Bench", freq: float, err: SimError):
        self.bench, self.freq, self.detail = b, freq, str(err)
        first = (self.detail.splitlines() or ["no message"])[0].rstrip(":")
        super().__init__(f"{b.label}: simulation failed at {freq / 1e9:.4f} GHz ({freq:.6g} Hz): {first}")


# ---------------------------------------------------------------- one simulation

@dataclasses.dataclass(frozen=True)
class Bench:
    """One cell in the bench: which netlist, how wired, what ratio is expected."""
    cell: str
    corner: spice.Corner
    n: int                        # expected division ratio
    netlist: str                  # extracted netlist of the cell
    ext_dir: str                  # where the driver / load inverters' netlists are
    con: int | None = None        # CON level for the 2/3 cells (None: no CON pin)
    subckts: tuple = ()           # the netlists' deck text, read once (build/ext may be rewritten)

    @property
    def label(self) -> str:
        m = f" mode {self.n}" if self.con is not None else ""
        return f"{self.cell}{m} @{self.corner.name}"


def make_bench(cell: str, corner_name: str, mode: int | None = None, ext_dir: str | None = None,
               netlist: str | None = None, con: int | None = None) -> Bench:
    """The bench of one cell, mode and corner. `con` overrides the CON level
    (to judge a wrongly driven 2/3 cell against the mode's ratio)."""
    if cell not in CELLS:
        raise UsageError(f"unknown cell '{cell}' (known: {', '.join(ORDER)})")
    c = spice.corner(corner_name)
    modes = CELLS[cell]["modes"]
    n = mode if mode is not None else modes[0]
    if n not in modes:
        raise UsageError(f"{cell} has no mode {n} (modes: {', '.join(map(str, modes))})")
    ext_dir = ext_dir or os.path.join(REPO, "build", "ext")
    netlist = netlist or os.path.join(ext_dir, f"{cell}.spice")
    for f in [netlist] + [os.path.join(ext_dir, f"{d}.spice") for d in set(DRIVERS) | {LOAD_CELL}]:
        if not os.path.isfile(f):
            raise UsageError(f"{f}: no extracted netlist (run python3 extract/extract.py"
                             f"{' --kit ' + cell if cell == KIT_REF else ''})")
    if "CON" in CELLS[cell]["pins"]:
        con = (1 if n == 3 else 0) if con is None else con
    return Bench(cell, c, n, netlist, ext_dir, con, tuple(_subckts(cell, netlist, ext_dir)))


def _subckts(cell: str, netlist: str, ext_dir: str) -> list[str]:
    """Deck text of the cell (pins checked against its interface) and of the
    driver and load inverters."""
    out = []
    name, pins, text = spice.read_subckt(netlist, cell)
    want = CELLS[cell]["pins"]
    if pins != want:
        raise SimError(f"{netlist}: .subckt {name} {' '.join(pins)}; expected {cell} {' '.join(want)}")
    out.append(text)
    for d in dict.fromkeys(DRIVERS + (LOAD_CELL,)):
        path = os.path.join(ext_dir, f"{d}.spice")
        dn, dp, dt = spice.read_subckt(path, d)
        if dp != ["A", "Y", "VDD", "VSS"]:
            raise SimError(f"{path}: .subckt {dn} {' '.join(dp)}; expected {d} A Y VDD VSS")
        out.append(dt)
    return out


def deck(b: Bench, freq: float) -> tuple[str, float]:
    """Deck text and tstop for one frequency."""
    c, T = b.corner, 1.0 / freq
    info = CELLS[b.cell]
    lines = [f"VSRC ck0 0 {spice.clock(T, T / 2, c.vdd, SOURCE_EDGE)}"]
    prev = "ck0"
    for i, d in enumerate(DRIVERS):
        nxt = "clk" if i == len(DRIVERS) - 1 else f"ck{i + 1}"
        lines.append(f"XDRV{i} {prev} {nxt} vdd 0 {d}")
        prev = nxt
    if len(DRIVERS) % 2:
        raise SimError("odd driver chain would invert the clock")
    nets = {info["clk"]: "clk", info["out"]: "out", "VDD": "vdd", "VSS": "0"}
    if b.cell == KIT_REF:
        nets.update(Q_N="qn", D="qn", RESET_B="vdd")
    if b.con is not None:
        nets["CON"] = "con"
        lines.append(f"VCON con 0 {c.vdd if b.con else 0}")
    lines.append("XDUT " + " ".join(nets[p] for p in info["pins"]) + f" {b.cell}")
    lines += [f"XLOAD out ld vdd 0 {LOAD_CELL}", f"CWIRE out 0 {WIRE_CAP:.3e}"]
    tstop = (SETTLE + JUDGED + 1.5) * T
    text = spice.build_deck(c, list(b.subckts), "\n".join(lines), ["v(clk)", "v(out)"], tstop,
                            tmax=T / STEPS_PER_PERIOD, tstep=T / (2 * STEPS_PER_PERIOD))
    return text, tstop


@dataclasses.dataclass
class Verdict:
    freq: float
    ok: bool
    why: str            # '' when ok
    periods: int = 0
    ratio_min: float = 0.0
    ratio_max: float = 0.0
    wave: tuple | None = None   # (t, clk, out) of the judged window's first cycles, for plots
    clk_slew: tuple = (0.0, 0.0)  # mean 10-90 % rise and fall time of the clock at the cell pin


def judge(t, clk, out, T: float, n: int, c: spice.Corner, t0: float, t1: float) -> Verdict:
    """The verdict on waveforms: see the module doc."""
    f = 1.0 / T
    ck = [x for x in spice.crossings(t, clk, c.mid, True) if t0 <= x <= t1]
    cw = spice.window(t, clk, t0, t1)
    if len(ck) < JUDGED - 2 or not cw or min(cw) > c.lo or max(cw) < c.hi:
        return Verdict(f, False, f"clock at the cell pin not full swing/rate "
                       f"({min(cw or [0]):.2f}..{max(cw or [0]):.2f} V, {len(ck)} edges): driver limit")
    slew = []
    for rising in (True, False):
        a = spice.crossings(t, clk, c.lo if rising else c.hi, rising, after=t0)
        z = spice.crossings(t, clk, c.hi if rising else c.lo, rising, after=t0)
        d = [y - x for x, y in zip(a, z) if 0 < y - x < T]
        slew.append(sum(d) / len(d) if d else 0.0)
    rises = spice.crossings(t, out, c.mid, True, after=t0)
    rises = [x for x in rises if x <= t1]
    periods = [b - a for a, b in zip(rises, rises[1:])]
    need = JUDGED // n - 1
    v = Verdict(f, True, "", len(periods), clk_slew=tuple(slew))
    if periods:
        v.ratio_min = min(periods) / T
        v.ratio_max = max(periods) / T
    if len(periods) < need:
        v.ok, v.why = False, f"{len(periods)} output periods in {JUDGED} input cycles, want >= {need}"
        return v
    bad = [p for p in periods if abs(p - n * T) > PERIOD_TOL * T]
    if bad:
        v.ok, v.why = False, (f"{len(bad)} of {len(periods)} output periods not {n} x T "
                              f"(seen {v.ratio_min:.2f}..{v.ratio_max:.2f} x T)")
        return v
    for a, b_ in zip(rises, rises[1:]):
        seg = spice.window(t, out, a, b_)
        if not seg or max(seg) < c.hi or min(seg) > c.lo:
            v.ok, v.why = False, (f"output swing {min(seg or [0]):.3f}..{max(seg or [0]):.3f} V "
                                  f"in the period from {a * 1e9:.3f} ns is not full")
            return v
    return v


def simulate(b: Bench, freq: float, keep: str | None = None, wave: bool = False) -> Verdict:
    """Run the bench at one input frequency and judge it."""
    T = 1.0 / freq
    text, tstop = deck(b, freq)
    try:
        w = spice.run_deck(text, keep)
    except SimError as e:
        raise SimFailed(b, freq, e) from e
    t0 = T / 2 + (SETTLE + 0.5) * T   # source rises at (k + 1/2)T; judge from mid-cycle
    t1 = t0 + JUDGED * T
    v = judge(w["time"], w["v(clk)"], w["v(out)"], T, b.n, b.corner, t0, min(t1, tstop))
    if wave:
        a, z = t0, t0 + 6 * b.n * T
        idx = [i for i, x in enumerate(w["time"]) if a <= x <= z]
        v.wave = tuple([w[k][i] for i in idx] for k in ("time", "v(clk)", "v(out)"))
    return v


# ---------------------------------------------------------------- the search

@dataclasses.dataclass
class Search:
    bench: Bench
    points: dict = dataclasses.field(default_factory=dict)   # freq -> Verdict
    fmax: float | None = None     # highest frequency that divided, below the first failure
    fail: float | None = None     # the lowest failing frequency above fmax
    note: str = ""
    seconds: float = 0.0
    sims: int = 0

    def record(self) -> dict:
        b = self.bench
        return {"cell": b.cell, "mode": b.n, "corner": b.corner.name, "extraction": extraction_kind(b),
                "fmax_hz": None if self.fmax is None else round(self.fmax),
                "first_fail_hz": None if self.fail is None else round(self.fail),
                "bracket": None if not (self.fmax and self.fail) else round(self.fail / self.fmax - 1, 4),
                "fail_reason": self.points[self.fail].why if self.fail in self.points else "",
                "clk_slew_ps_at_fmax": None if self.fmax not in self.points else
                [round(x * 1e12, 1) for x in self.points[self.fmax].clk_slew],
                "note": self.note, "simulations": self.sims, "seconds": round(self.seconds, 1)}


def extraction_kind(b: Bench) -> str:
    """'RC' when the cell's extracted netlist carries wire resistors, else 'C'."""
    return "RC" if any(ln[:1] in "rR" for ln in b.subckts[0].splitlines()) else "C"


def _geom(lo: float, hi: float, k: int) -> list[float]:
    """k points strictly between lo and hi, geometric."""
    r = (hi / lo) ** (1.0 / (k + 1))
    return [lo * r ** i for i in range(1, k + 1)]


def find_fmax(b: Bench, pool: cf.Executor, width: int, resolution: float = RESOLUTION) -> Search:
    """Sweep, then cut the pass/fail bracket in parallel until it is below `resolution`."""
    s = Search(b)
    t_start = time.time()

    def run(freqs):
        # A SimFailed from simulate() propagates: a point is a verdict only
        # when ngspice ran to the end.
        futs = {f: pool.submit(simulate, b, f) for f in freqs}
        for f, fu in futs.items():
            s.points[f] = fu.result()
        s.sims += len(freqs)

    grid = [GRID_HZ[0]] + _geom(GRID_HZ[0], GRID_HZ[1], GRID_POINTS - 2) + [GRID_HZ[1]]
    run(grid)
    passed = [s.points[f].ok for f in grid]
    if not passed[0]:
        s.fail = grid[0]
        s.note = f"does not divide at {grid[0] / 1e9:.2f} GHz: {s.points[grid[0]].why}"
        say(f"ftoggle: {b.label}: {s.note}")
        s.seconds = time.time() - t_start
        return s
    i = passed.index(False) if False in passed else len(grid)
    if i == len(grid):
        s.fmax = grid[-1]
        s.note = f"divides up to the top of the sweep ({grid[-1] / 1e9:.1f} GHz): fmax is a lower bound"
        s.seconds = time.time() - t_start
        return s
    lo, hi = grid[i - 1], grid[i]
    again = [f for f in grid[i:] if s.points[f].ok]
    if again:
        s.note = ("passes again above the first failure at "
                  + ", ".join(f"{f / 1e9:.2f}" for f in again) + " GHz (not counted)")
    say(f"ftoggle: {b.label}: sweep: divides up to {lo / 1e9:.3f} GHz, fails at {hi / 1e9:.3f} GHz"
        f" ({s.points[hi].why})")
    while hi / lo - 1 > resolution:
        k = max(1, min(width, math.ceil(math.log(hi / lo) / math.log(1 + resolution)) - 1))
        pts = _geom(lo, hi, k)
        run(pts)
        for f in pts:
            if s.points[f].ok:
                lo = f
            else:
                hi = f
                break
        say(f"ftoggle: {b.label}: bracket {lo / 1e9:.3f} .. {hi / 1e9:.3f} GHz")
    s.fmax, s.fail = lo, hi
    s.seconds = time.time() - t_start
    say(f"ftoggle: {b.label}: fmax {lo / 1e9:.3f} GHz (fails at {hi / 1e9:.3f} GHz: "
        f"{s.points[hi].why}) [{s.sims} sims, {s.seconds:.0f} s]")
    return s


def run_searches(benches: list[Bench], jobs: int) -> list[Search]:
    """All searches at once, sharing one pool of `jobs` ngspice runs."""
    width = max(1, jobs // max(1, min(len(benches), jobs // 2 or 1)))
    width = max(3, min(jobs, width))
    with cf.ThreadPoolExecutor(jobs) as sims, cf.ThreadPoolExecutor(len(benches)) as outer:
        futs = [outer.submit(find_fmax, b, sims, width) for b in benches]
        cf.wait(futs, return_when=cf.FIRST_EXCEPTION)
        for f in futs:
            if f.done() and f.exception() is not None:
                # stop the other searches now instead of after their last
                # point: queued simulations are dropped (their searches then
                # end on CancelledError / RuntimeError, which nobody reads)
                sims.shutdown(wait=False, cancel_futures=True)
                raise f.exception()
        return [f.result() for f in futs]


# ---------------------------------------------------------------- output

def summarise(searches: list[Search], corners: list[str]) -> list[dict]:
    """One row per cell and mode (plus a 'worst' row for the 2/3 cells):
    fmax per corner, ratio to the kit toggle, target, met."""
    by = {(s.bench.cell, s.bench.n, s.bench.corner.name): s.fmax for s in searches}
    kit = {c: by.get((KIT_REF, 2, c)) for c in corners}
    rows = []
    for cell in ORDER:
        modes = [m for m in CELLS[cell]["modes"] if any((cell, m, c) in by for c in corners)]
        if not modes:
            continue
        entries = [(str(m), {c: by.get((cell, m, c)) for c in corners}) for m in modes]
        if len(modes) > 1:
            entries.append(("min", {c: _min([by.get((cell, m, c)) for m in modes]) for c in corners}))
        for mode, f in entries:
            ratio = {c: (f[c] / kit[c] if f[c] and kit[c] else None) for c in corners}
            target = TARGETS.get(cell) if cell != KIT_REF else None
            met = None
            if target is not None and all(ratio[c] is not None for c in corners):
                met = all(ratio[c] >= target for c in corners)
            f = {c: (None if x is None else round(x)) for c, x in f.items()}
            ratio = {c: (None if x is None else round(x, 4)) for c, x in ratio.items()}
            rows.append({"cell": cell, "mode": mode, "fmax_hz": f, "ratio_to_kit": ratio,
                         "target_ratio": target, "met": met})
    return rows


def _min(xs):
    xs = [x for x in xs if x is not None]
    return min(xs) if xs else None


def bench_description() -> dict:
    return {"clock": f"ideal source, {SOURCE_EDGE * 1e12:.0f} ps edges (0-100 %), through extracted "
                     + " -> ".join(DRIVERS) + " to the clock pin",
            "load": f"extracted {LOAD_CELL} + {WIRE_CAP * 1e15:.0f} fF",
            "netlists": "Magic extraction (build/ext), devices pre_layout=0",
            "settle_cycles": SETTLE, "judged_cycles": JUDGED, "period_tolerance_T": PERIOD_TOL,
            "swing": "output above 90 % and below 10 % VDD in every output period",
            "resolution": RESOLUTION, "sweep_hz": list(GRID_HZ), "sweep_points": GRID_POINTS,
            "kit_reference": f"{KIT_REF} as a toggle (Q_N to D, RESET_B high, output Q)"}


def _ghz(x):
    return "—" if x is None else f"{x / 1e9:.2f}"


def write_report(searches, corners, md_path, json_path, elapsed):
    rows = summarise(searches, corners)
    cs = {c: spice.corner(c) for c in corners}
    data = {"generated_by": "char/ftoggle.py --all", "bench": bench_description(),
            "corners": {c: {"section": k.section, "vdd": k.vdd, "temp": k.temp} for c, k in cs.items()},
            "results": [s.record() for s in searches], "summary": rows}
    os.makedirs(os.path.dirname(os.path.abspath(json_path)), exist_ok=True)
    with open(json_path, "w") as f:
        json.dump(data, f, indent=1)
        f.write("\n")
    L = ["# ftoggle: highest input rate that still divides", "",
         f"Generated by `python3 char/ftoggle.py --all --corner {','.join(corners)}` "
         f"(figures: `{os.path.relpath(json_path, REPO)}`; bench: `docs/ftoggle.md`).", "",
         f"Extracted cells (Magic, {'/'.join(sorted({extraction_kind(s.bench) for s in searches}))}"
         ", pre_layout=0). Clock: ideal source with "
         f"{SOURCE_EDGE * 1e12:.0f} ps edges through extracted {' -> '.join(DRIVERS)}; "
         f"load: extracted {LOAD_CELL} + {WIRE_CAP * 1e15:.0f} fF. Pass: every output period "
         f"N x T (within {PERIOD_TOL:.0%} of T) over {JUDGED} input cycles after {SETTLE}, full "
         f"swing (10 %/90 % VDD) in every output period. Resolution {RESOLUTION:.0%} "
         "(fmax is the highest frequency that divided; the next one up, within 1 %, failed).", "",
         "| cell | mode | " + " | ".join(f"fmax {c} (GHz)" for c in corners) + " | "
         + " | ".join(f"x kit {c}" for c in corners) + " | target | met |",
         "|---|---|" + "---:|" * (2 * len(corners)) + "---|---|"]
    for r in rows:
        mode = {"2": "/2", "3": "/3", "min": "worst"}[r["mode"]]
        if r["cell"] in ("div23_x1", "div23_tmr_x1"):
            mode = {"/2": "/2 (CON=0)", "/3": "/3 (CON=1)", "worst": "worst of both"}[mode]
        ratios = [("—" if r["ratio_to_kit"][c] is None else f"{r['ratio_to_kit'][c]:.2f}") for c in corners]
        tgt = "reference" if r["cell"] == KIT_REF else (
            f">= {r['target_ratio']:.1f}x" if r["target_ratio"] else "none set")
        met = {True: "yes", False: "**no**", None: "—"}[r["met"]]
        if r["cell"] in ("div23_x1", "div23_tmr_x1") and r["mode"] != "min":
            tgt, met = ("" if r["target_ratio"] is None else f"(>= {r['target_ratio']:.1f}x)"), (
                "" if r["met"] is None else ("yes" if r["met"] else "no"))
        L.append(f"| {r['cell']} | {mode} | " + " | ".join(_ghz(r["fmax_hz"][c]) for c in corners)
                 + " | " + " | ".join(ratios) + f" | {tgt} | {met} |")
    notes = [s for s in searches if s.note]
    if notes:
        L += ["", "Notes:", ""]
        L += [f"- {s.bench.label}: {s.note}" for s in notes]
    L += ["", f"{sum(s.sims for s in searches)} simulations, {elapsed:.0f} s wall time "
          f"on {os.cpu_count()} cores.", ""]
    os.makedirs(os.path.dirname(os.path.abspath(md_path)), exist_ok=True)
    with open(md_path, "w") as f:
        f.write("\n".join(L))
    return rows


def write_svg(searches: list[Search], path: str) -> None:
    """Pass (green) / fail (red) of every simulated frequency, one row per
    search, log frequency axis; the fmax bracket marked. Hand-written SVG."""
    W, left, right, rowh, top = 900, 230, 20, 26, 40
    H = top + rowh * len(searches) + 40
    lo, hi = math.log10(GRID_HZ[0]), math.log10(GRID_HZ[1])

    def x(f):
        return left + (math.log10(f) - lo) / (hi - lo) * (W - left - right)
    o = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" font-family="sans-serif" '
         'font-size="12">', f'<rect width="{W}" height="{H}" fill="white"/>',
         f'<text x="{left}" y="20" font-size="14">ftoggle: divides (green) / fails (red) vs input '
         'frequency; | = fmax</text>']
    for tick in (0.5e9, 1e9, 2e9, 3e9, 5e9, 8e9, 12e9):
        o.append(f'<line x1="{x(tick):.1f}" y1="{top - 8}" x2="{x(tick):.1f}" y2="{H - 30}" '
                 'stroke="#ddd"/>')
        o.append(f'<text x="{x(tick):.1f}" y="{H - 14}" text-anchor="middle">{tick / 1e9:g} GHz</text>')
    for i, s in enumerate(searches):
        y = top + i * rowh + rowh / 2
        o.append(f'<text x="{left - 8}" y="{y + 4:.1f}" text-anchor="end">{s.bench.label}</text>')
        for f, v in sorted(s.points.items()):
            o.append(f'<circle cx="{x(f):.1f}" cy="{y:.1f}" r="3.5" '
                     f'fill="{"#2a2" if v.ok else "#d22"}"><title>{f / 1e9:.3f} GHz: '
                     f'{"divides" if v.ok else v.why}</title></circle>')
        if s.fmax:
            o.append(f'<line x1="{x(s.fmax):.1f}" y1="{y - 10:.1f}" x2="{x(s.fmax):.1f}" '
                     f'y2="{y + 10:.1f}" stroke="black" stroke-width="2"/>')
            o.append(f'<text x="{x(s.fmax) + 6:.1f}" y="{y - 6:.1f}" font-size="10">'
                     f'{s.fmax / 1e9:.2f}</text>')
    o.append("</svg>")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(o) + "\n")


def write_wave_svg(label: str, v: Verdict, path: str, vdd: float) -> None:
    """Clock at the cell pin and output, a few output periods at fmax."""
    if not v.wave or not v.wave[0]:
        return
    t, ck, out = v.wave
    W, H, m = 900, 300, 50
    t0, t1 = t[0], t[-1]

    def pts(ys, base):
        return " ".join(f"{m + (a - t0) / (t1 - t0) * (W - 2 * m):.1f},"
                        f"{base - y / vdd * 90:.1f}" for a, y in zip(t, ys))
    o = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" font-family="sans-serif" '
         'font-size="12">', f'<rect width="{W}" height="{H}" fill="white"/>',
         f'<text x="{m}" y="20" font-size="14">{label} at {v.freq / 1e9:.3f} GHz '
         f'({(t1 - t0) * 1e12:.0f} ps shown)</text>',
         f'<text x="5" y="90">clock</text><polyline fill="none" stroke="#26c" points="{pts(ck, 130)}"/>',
         f'<text x="5" y="220">output</text><polyline fill="none" stroke="#c62" '
         f'points="{pts(out, 260)}"/>']
    for base in (130, 260):
        for frac in (0.1, 0.9):
            yy = base - frac * 90
            o.append(f'<line x1="{m}" y1="{yy:.1f}" x2="{W - m}" y2="{yy:.1f}" stroke="#bbb" '
                     'stroke-dasharray="4 3"/>')
    o.append("</svg>")
    with open(path, "w") as f:
        f.write("\n".join(o) + "\n")


# ---------------------------------------------------------------- command line

def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="birdiv ftoggle",
                                 description="highest input rate at which a divider cell still divides")
    ap.add_argument("cell", nargs="?")
    ap.add_argument("--corner", default="typ", help="corner name(s), comma separated (typ, slow)")
    ap.add_argument("--mode", type=int, choices=[2, 3], help="2/3 cells: only this mode")
    ap.add_argument("--all", action="store_true", help="every cell (and the kit reference)")
    ap.add_argument("--out", help="with --all: markdown report (default reports/ftoggle.md)")
    ap.add_argument("--figures", help="with --all: JSON figures (default: --out with .json)")
    ap.add_argument("--json", action="store_true", help="print the result records as JSON on stdout")
    ap.add_argument("--ext", default=os.path.join(REPO, "build", "ext"), help="extracted netlists")
    ap.add_argument("--netlist", help="simulate this netlist as CELL (e.g. a damaged copy)")
    ap.add_argument("--plot", help="SVG plot path (default build/ftoggle/<cell or all>.svg)")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    t_start = time.time()
    try:
        corners = [c.strip() for c in a.corner.split(",") if c.strip()]
        if not corners:
            raise UsageError("no corner given")
        for c in corners:
            spice.corner(c)
        if a.all == bool(a.cell):
            raise UsageError("give one CELL or --all")
        if a.all:
            cells = [c for c in ORDER if c != "div23_tmr_x1"
                     or os.path.isfile(os.path.join(a.ext, "div23_tmr_x1.spice"))]
        else:
            if a.cell not in CELLS:
                raise UsageError(f"unknown cell '{a.cell}' (known: {', '.join(ORDER)})")
            cells = [a.cell]
        benches = []
        for cell in cells:
            modes = CELLS[cell]["modes"]
            if a.mode is not None and not a.all:
                if a.mode not in modes:
                    raise UsageError(f"{cell} has no mode {a.mode} (modes: {', '.join(map(str, modes))})")
                modes = (a.mode,)
            for m in modes:
                for c in corners:
                    benches.append(make_bench(cell, c, m, a.ext, a.netlist if not a.all else None))
    except (UsageError, SimError) as e:
        print(f"ftoggle: {e}", file=sys.stderr)
        return 2
    say(f"ftoggle: {len(benches)} search(es) on {a.jobs} parallel ngspice runs, resolution "
        f"{RESOLUTION:.0%}, sweep {GRID_HZ[0] / 1e9:g}-{GRID_HZ[1] / 1e9:g} GHz")
    plot = a.plot or os.path.join(REPO, "build", "ftoggle", ("all" if a.all else a.cell) + ".svg")
    try:
        searches = run_searches(benches, a.jobs)
        elapsed = time.time() - t_start
        write_svg(searches, plot)

        def wave(s):   # a waveform at fmax for each search (one more run each)
            v = simulate(s.bench, s.fmax, wave=True)
            write_wave_svg(s.bench.label, v, os.path.join(
                os.path.dirname(plot), f"wave_{s.bench.cell}_{s.bench.n}_{s.bench.corner.name}.svg"),
                s.bench.corner.vdd)
        with cf.ThreadPoolExecutor(a.jobs) as pool:
            list(pool.map(wave, [s for s in searches if s.fmax]))
    except SimFailed as e:
        # One line on stderr (no report is written: its figures would be
        # wrong); the ngspice log tail goes to a file that line names.
        b = e.bench
        log = os.path.join(os.path.dirname(os.path.abspath(plot)),
                           f"simfail_{b.cell}_{b.n}_{b.corner.name}_{round(e.freq)}.log")
        try:
            os.makedirs(os.path.dirname(log), exist_ok=True)
            with open(log, "w") as f:
                f.write(e.detail + "\n")
            where = f" (ngspice log tail: {log})"
        except OSError as w:
            where = f" (could not write the ngspice log tail to {log}: {w})"
        print(f"ftoggle: {e}{where}", file=sys.stderr, flush=True)
        return 3
    if a.all:
        md = a.out or os.path.join(REPO, "reports", "ftoggle.md")
        js = a.figures or os.path.splitext(md)[0] + ".json"
        write_report(searches, corners, md, js, elapsed)
        say(f"ftoggle: wrote {md}, {js}")
    say(f"ftoggle: plot {plot}")
    if a.json:
        print(json.dumps([s.record() for s in searches], indent=1))
    else:
        for s in searches:
            r = s.record()
            f = "does not divide" if s.fmax is None else f"fmax {s.fmax / 1e9:.3f} GHz"
            print(f"{s.bench.label}: {f}" + (f" (fails at {s.fail / 1e9:.3f} GHz)" if s.fmax and s.fail
                                             else "") + (f"  [{r['note']}]" if r["note"] else ""))
    for r in summarise(searches, corners):
        if r["mode"] == "min":
            say(f"ftoggle: {r['cell']}: fmax (lower of both modes) "
                + ", ".join(f"{c} {_ghz(r['fmax_hz'][c])} GHz" for c in corners))
    say(f"ftoggle: done in {elapsed:.0f} s")
    return 1 if any(s.fmax is None for s in searches) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
