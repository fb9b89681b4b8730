#!/usr/bin/env python3
"""birdiv ftoggle: the highest input rate at which a divider cell still divides.

    python3 char/ftoggle.py CELL --corner typ|slow[,slow] [--mode 2|3] [--json]
    python3 char/ftoggle.py --all --corner typ,slow --out reports/ftoggle.md
    python3 char/ftoggle.py --md [--out reports/ftoggle.md] [--figures reports/ftoggle.json]

--md simulates nothing: it writes the report and the figures' bench, corners
and summary again from the figures' result records (e.g. after a record of a
single-cell `--json` run was merged into them); --all writes its own records
through the same writer.

Python 3.11 standard library only; the ngspice engine is sim/spice.py, the
bench and every protocol number come from spec/bench.toml through
sim/standard_bench.py (this file keeps no copy of them).

The bench (docs/ftoggle.md), on Magic-extracted netlists (build/ext/, devices
with pre_layout=0):
  * the standard bench of issue 13: an ideal full-swing source drives the
    kit inverter chain of spec/bench.toml [bench] (two sg13g2_inv_1), whose
    last stage drives the cell's clock pin; the output drives only the
    bench's load capacitance (standard_bench.clock_lines(), load_line());
  * registers (tspc_dff_x1, tmr_tspc_dff_x1): D from an ideal source with the
    same edges, toggling half a period after each source clock rise (away
    from the sampling edge), so Q toggles every cycle and is judged as /2;
  * verdict at one frequency f (period T): after settle_cycles input cycles,
    over judged_cycles input cycles, every output period (50 % rising to
    50 % rising) is N*T within period_tolerance of T, there are at least
    judged/N - 1 of them, and in every output period the output goes above
    90 % and below 10 % of VDD; the clock at the cell's pin must swing fully
    too (else the bench's own driver is the limit and the point fails,
    labelled as such);
  * search: the upward lattice scan of spec/bench.toml [fmax] (scan()):
    f_k = start_hz * (1 + resolution)^k; every coarse_steps-th point from
    start_hz up until one fails, then every point between the last coarse
    pass and that failure, from below; fmax is the last point that divides
    below the first one that does not (nothing above that first failure
    counts); the confirm_steps points above fmax are simulated and kept.

Cells: tspc_tgl_x1, tmr_tspc_tgl_x1 (N=2); div23_x1 and div23_tmr_x1
(mode 2: CON=0, mode 3: CON=1; the cell's fmax is the lower of the two);
tspc_dff_x1, tmr_tspc_dff_x1 (D toggling, N=2); the bench's reference kit
cell (sg13g2_dfrbp_1 wired as a toggle: Q_N to D, RESET_B high, output Q).

Exit status: 0 measured, 1 the cell does not divide even at the lattice's
first point, 2 bad input (unknown cell or corner, missing netlist), 3 the
simulator failed (ngspice error or no output) at some frequency: the run
stops there, because a crashed simulation says nothing about whether the
cell divides (it is never counted as a failing frequency).
"""
from __future__ import annotations

import argparse
import bisect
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
import standard_bench  # noqa: E402
import cores  # noqa: E402
import textfile  # noqa: E402  (atomic: --md reads the figures it rewrites)
from spice import SimError  # noqa: E402

# A guard, not a protocol number: the scan stops here even if everything
# divides (a real bench fails long before, when the kit driver chain no
# longer swings at the pin); fmax is then a lower bound and the note says so.
TOP_HZ = 40e9
# Coarse points one search runs at once, at most: a batch that holds the
# first failure wastes the points above it, so at most COARSE_WIDTH - 1
# coarse steps beyond it are ever simulated.
COARSE_WIDTH = 3

# cell -> pins (netlist order), clock pin, output pin, modes; `data`: the
# register's D pin (driven toggling every cycle); `tie`: fixed wiring.
CELLS = {
    "tspc_tgl_x1": dict(pins=["CLK", "Q", "VDD", "VSS"], clk="CLK", out="Q", modes=(2,)),
    "tmr_tspc_tgl_x1": dict(pins=["CLK", "Q", "VDD", "VSS"], clk="CLK", out="Q", modes=(2,)),
    "div23_x1": dict(pins=["IN", "CON", "OUT", "VDD", "VSS"], clk="IN", out="OUT", modes=(2, 3)),
    "div23_tmr_x1": dict(pins=["IN", "CON", "OUT", "VDD", "VSS"], clk="IN", out="OUT", modes=(2, 3)),
    "tspc_dff_x1": dict(pins=["D", "CLK", "Q", "VDD", "VSS"], clk="CLK", out="Q", modes=(2,), data="D"),
    "tmr_tspc_dff_x1": dict(pins=["D", "CLK", "Q", "VDD", "VSS"], clk="CLK", out="Q", modes=(2,), data="D"),
}
REGISTERS = [c for c, i in CELLS.items() if i.get("data")]
# How a kit flip-flop is wired as a toggle (pins in the kit CDL order). The
# reference cell itself is spec/bench.toml's [bench] reference.
KIT_TOGGLES = {
    "sg13g2_dfrbp_1": dict(pins=["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"], clk="CLK", out="Q",
                           modes=(2,), tie={"Q_N": "qn", "D": "qn", "RESET_B": "vdd"},
                           wiring="Q_N to D, RESET_B high, output Q"),
}
KIT_REF = standard_bench.reference()
if KIT_REF in KIT_TOGGLES:
    CELLS[KIT_REF] = KIT_TOGGLES[KIT_REF]
# fmax at least this many times the kit toggle's, at every corner: the
# fmax_ratio targets of spec/targets.toml (the one place targets live).
TARGETS = {c: t["limit"] for t in spec.targets()[1] if t["figure"] == "fmax_ratio" for c in t["cells"]}
ORDER = ["tspc_tgl_x1", "tmr_tspc_tgl_x1", "div23_x1", "div23_tmr_x1", "tspc_dff_x1", "tmr_tspc_dff_x1",
         KIT_REF]

_print_lock = threading.Lock()


def say(msg: str) -> None:
    with _print_lock:
        print(msg, file=sys.stderr, flush=True)


def fmax_settings() -> dict:
    """spec/bench.toml [fmax], read when used (never copied here)."""
    return standard_bench.settings()["fmax"]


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
    """One cell on the standard bench: which netlist, how wired, what ratio is expected."""
    cell: str
    corner: spice.Corner
    n: int                        # expected division ratio
    netlist: str                  # extracted netlist of the cell
    ext_dir: str                  # where the driver cells' netlists are
    con: int | None = None        # CON level for the 2/3 cells (None: no CON pin)
    subckts: tuple = ()           # deck text of the cell and the drivers, read once (build/ext may be rewritten)

    @property
    def label(self) -> str:
        return label(self.cell, self.n if self.con is not None else None, self.corner.name)


def label(cell: str, mode: int | None, corner: str) -> str:
    """'cell @corner', or 'cell mode N @corner' for a 2/3 cell (mode given)."""
    m = f" mode {mode}" if mode is not None else ""
    return f"{cell}{m} @{corner}"


def make_bench(cell: str, corner_name: str, mode: int | None = None, ext_dir: str | None = None,
               netlist: str | None = None) -> Bench:
    """The bench of one cell, mode and corner (a 2/3 cell's CON set for the
    mode: 1 for /3, 0 for /2)."""
    if cell not in CELLS:
        if cell == KIT_REF:
            raise UsageError(f"no toggle wiring for the kit reference '{cell}' (known: {', '.join(KIT_TOGGLES)})")
        raise UsageError(f"unknown cell '{cell}' (known: {', '.join(ORDER)})")
    c = spice.corner(corner_name)
    modes = CELLS[cell]["modes"]
    n = mode if mode is not None else modes[0]
    if n not in modes:
        raise UsageError(f"{cell} has no mode {n} (modes: {', '.join(map(str, modes))})")
    ext_dir = ext_dir or os.path.join(REPO, "build", "ext")
    netlist = netlist or os.path.join(ext_dir, f"{cell}.spice")
    for f, kit in [(netlist, cell == KIT_REF)] + [(os.path.join(ext_dir, f"{d}.spice"), True)
                                                  for d in standard_bench.drivers()]:
        if not os.path.isfile(f):
            name = os.path.basename(f)[:-len(".spice")]
            raise UsageError(f"{f}: no extracted netlist (run python3 extract/extract.py"
                             f"{' --kit ' if kit else ' '}{name})")
    con = (1 if n == 3 else 0) if "CON" in CELLS[cell]["pins"] else None
    return Bench(cell, c, n, netlist, ext_dir, con, tuple(_subckts(cell, netlist, ext_dir)))


def _subckts(cell: str, netlist: str, ext_dir: str) -> list[str]:
    """Deck text of the cell (pins checked against its interface), then of
    the bench's driver cells."""
    name, pins, text = spice.read_subckt(netlist, cell)
    want = CELLS[cell]["pins"]
    if pins != want:
        raise SimError(f"{netlist}: .subckt {name} {' '.join(pins)}; expected {cell} {' '.join(want)}")
    return [text] + standard_bench.driver_subckts(ext_dir)


def deck(b: Bench, freq: float) -> tuple[str, float]:
    """Deck text and tstop for one frequency: the standard bench around the cell."""
    c, T = b.corner, 1.0 / freq
    fm = fmax_settings()
    info = CELLS[b.cell]
    delay = T / 2                       # the source's first rise
    lines = standard_bench.clock_lines(T, c.vdd, "clk", delay)
    nets = {info["clk"]: "clk", info["out"]: "out", "VDD": "vdd", "VSS": "0", **info.get("tie", {})}
    if info.get("data"):
        nets[info["data"]] = "d"
        lines.append(standard_bench.data_line(T, c.vdd, "d", delay))
    if b.con is not None:
        nets["CON"] = "con"
        lines.append(f"VCON con 0 {c.vdd if b.con else 0}")
    lines.append("XDUT " + " ".join(nets[p] for p in info["pins"]) + f" {b.cell}")
    lines.append(standard_bench.load_line("out"))
    steps = fm["steps_per_period"]
    tstop = (fm["settle_cycles"] + fm["judged_cycles"] + 1.5) * T
    text = spice.build_deck(c, list(b.subckts), "\n".join(lines), ["v(clk)", "v(out)"], tstop,
                            tmax=T / steps, tstep=T / (2 * steps))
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
    clk_slew: tuple = (None, None)  # mean 10-90 % rise and fall time of the clock at the cell pin


def judge(t, clk, out, T: float, n: int, c: spice.Corner, t0: float, t1: float) -> Verdict:
    """The verdict on waveforms: see the module doc."""
    fm = fmax_settings()
    judged, tol = fm["judged_cycles"], fm["period_tolerance"]
    f = 1.0 / T
    ck = [x for x in spice.crossings(t, clk, c.mid, True) if t0 <= x <= t1]
    cw = spice.window(t, clk, t0, t1)
    if len(ck) < judged - 2 or not cw or min(cw) > c.lo or max(cw) < c.hi:
        return Verdict(f, False, f"clock at the cell pin not full swing/rate "
                       f"({min(cw or [0]):.2f}..{max(cw or [0]):.2f} V, {len(ck)} edges): driver limit")
    slew = []
    for rising in (True, False):
        a = spice.crossings(t, clk, c.lo if rising else c.hi, rising, after=t0)
        z = spice.crossings(t, clk, c.hi if rising else c.lo, rising, after=t0)
        # each edge from its start crossing to the first end crossing after it
        # (the window may open mid-edge: the k-th end is not the k-th start's)
        ends = [bisect.bisect_right(z, x) for x in a]
        d = [z[i] - x for x, i in zip(a, ends) if i < len(z) and z[i] - x < T]
        if not d:
            return Verdict(f, False, f"no complete {'rising' if rising else 'falling'} clock edge at the cell pin")
        slew.append(sum(d) / len(d))
    rises = spice.crossings(t, out, c.mid, True, after=t0)
    rises = [x for x in rises if x <= t1]
    periods = [b - a for a, b in zip(rises, rises[1:])]
    need = judged // n - 1
    v = Verdict(f, True, "", len(periods), clk_slew=tuple(slew))
    if periods:
        v.ratio_min = min(periods) / T
        v.ratio_max = max(periods) / T
    if len(periods) < need:
        v.ok, v.why = False, f"{len(periods)} output periods in {judged} input cycles, want >= {need}"
        return v
    bad = [p for p in periods if abs(p - n * T) > tol * T]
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


def simulate(b: Bench, freq: float, keep: str | None = None) -> Verdict:
    """Run the bench at one input frequency and judge it; the verdict keeps
    the first output periods of the judged window for the plot."""
    T = 1.0 / freq
    fm = fmax_settings()
    text, tstop = deck(b, freq)
    try:
        w = spice.run_deck(text, keep)
    except SimError as e:
        raise SimFailed(b, freq, e) from e
    t0 = T / 2 + (fm["settle_cycles"] + 0.5) * T   # source rises at (k + 1/2)T; judge from mid-cycle
    t1 = t0 + fm["judged_cycles"] * T
    v = judge(w["time"], w["v(clk)"], w["v(out)"], T, b.n, b.corner, t0, min(t1, tstop))
    a, z = t0, t0 + 6 * b.n * T
    idx = [i for i, x in enumerate(w["time"]) if a <= x <= z]
    v.wave = tuple([w[k][i] for i in idx] for k in ("time", "v(clk)", "v(out)"))
    return v


# ---------------------------------------------------------------- the scan

@dataclasses.dataclass(frozen=True)
class Lattice:
    """The frequencies the scan may visit: start * (1 + resolution)^k."""
    start: float
    resolution: float
    coarse: int                   # coarse points every this many lattice steps
    confirm: int                  # lattice points above fmax kept as evidence
    lowest: float = 0.0           # where the start fails, coarse points down to this one
    top: float = TOP_HZ

    def hz(self, k: int) -> float:
        return self.start * (1.0 + self.resolution) ** k

    @property
    def kmax(self) -> int:
        """The highest lattice index at or below `top`."""
        k = int(math.log(self.top / self.start) / math.log(1.0 + self.resolution))
        return k + 1 if self.hz(k + 1) <= self.top else k

    @property
    def kmin(self) -> int:
        """The lowest (negative) lattice index at or above `lowest`."""
        if self.lowest <= 0 or self.lowest >= self.start:
            return 0
        return -int(math.log(self.start / self.lowest) / math.log(1.0 + self.resolution) + 1e-9)


def lattice() -> Lattice:
    """spec/bench.toml [fmax]'s lattice."""
    fm = fmax_settings()
    return Lattice(float(fm["start_hz"]), float(fm["resolution"]), int(fm["coarse_steps"]),
                   int(fm["confirm_steps"]), float(fm.get("lowest_hz", 0.0)))


@dataclasses.dataclass
class ScanResult:
    ok: dict                      # lattice index -> divides, every point simulated
    fmax: int | None              # index of fmax (None: fails at the first point)
    fail: int | None              # index of the first failure (None: divides up to the top)
    above: list                   # the confirm indices above fmax

    @property
    def again(self) -> list:
        """Points above the first failure that divide (not counted)."""
        return sorted(k for k, ok in self.ok.items() if ok and self.fail is not None and k > self.fail)


def scan(run, lat: Lattice, width=1) -> ScanResult:
    """The upward lattice scan of spec/bench.toml [fmax].

    run(ks) simulates the lattice points `ks` (a list, run in parallel) and
    returns {k: divides}; width(phase) (or an int) is how many points one
    batch may hold, phase "coarse" or "fine" (read before every batch, so a
    shared pool can widen the batches of the searches still running).

    Coarse: k = 0, C, 2C, ... in batches, stopping after the batch that holds
    a failure; the lowest failing coarse point is the first failure F (every
    coarse point below it passed). When k = 0 itself fails, -C, -2C, ... one
    at a time down to lat.kmin until one divides; the coarse point above it
    is F (none divides: the cell does not divide). Fine: F-C+1 .. F-1 from below, in batches,
    stopping after the batch that holds a failure; the lowest failing point
    is the first failure. fmax = the point just below it. Then the
    lat.confirm points above fmax are simulated where they were not."""
    wfn = width if callable(width) else (lambda phase: width)
    ok: dict[int, bool] = {}

    def batch(ks):
        new = [k for k in ks if k not in ok]
        if new:
            got = run(new)
            ok.update({k: bool(got[k]) for k in new})
        return min((k for k in ks if not ok[k]), default=None)

    C, top = lat.coarse, lat.kmax
    first, k = None, 0
    while first is None and k <= top:
        ks = [k + i * C for i in range(max(1, wfn("coarse"))) if k + i * C <= top]
        first = batch(ks)
        k = ks[-1] + C
    if first is None:                       # divides up to the top of the lattice
        return ScanResult(ok, max(ok), None, [])
    if first == 0:                          # the start fails: coarse points down until one divides
        k = -C
        while k >= lat.kmin and batch([k]) is not None:
            first, k = k, k - C
        if k < lat.kmin:
            return ScanResult(ok, None, first, [])
    k = first - C + 1
    while k < first:
        ks = list(range(k, min(k + max(1, wfn("fine")), first)))
        f = batch(ks)
        if f is not None:
            first = f
            break
        k = ks[-1] + 1
    fmax = first - 1
    above = [fmax + i for i in range(1, lat.confirm + 1) if fmax + i <= top]
    batch(above)
    return ScanResult(ok, fmax, first, above)


@dataclasses.dataclass
class Search:
    bench: Bench
    lattice: Lattice
    points: dict = dataclasses.field(default_factory=dict)   # freq -> Verdict
    fmax: float | None = None     # the last lattice point that divided, below the first failure
    fail: float | None = None     # the first lattice point that did not divide
    above: list = dataclasses.field(default_factory=list)   # confirm frequencies above fmax
    note: str = ""
    seconds: float = 0.0
    sims: int = 0

    def record(self) -> dict:
        b = self.bench
        return {"cell": b.cell, "mode": b.n, "corner": b.corner.name, "extraction": extraction_kind(b),
                "fmax_hz": None if self.fmax is None else round(self.fmax),
                "first_fail_hz": None if self.fail is None else round(self.fail),
                "fail_reason": self.points[self.fail].why if self.fail in self.points else "",
                "clk_slew_ps_at_fmax": None if self.fmax not in self.points else
                [None if x is None else round(x * 1e12, 1) for x in self.points[self.fmax].clk_slew],
                "lattice": {"start_hz": self.lattice.start, "resolution": self.lattice.resolution},
                "above": [[round(f), self.points[f].ok, self.points[f].why] for f in self.above],
                "points": [[round(f), v.ok] for f, v in sorted(self.points.items())],
                "note": self.note, "simulations": self.sims, "seconds": round(self.seconds, 1)}


def extraction_kind(b: Bench) -> str:
    """'RC' when the cell's extracted netlist carries wire resistors, else 'C'."""
    return "RC" if any(ln[:1] in "rR" for ln in b.subckts[0].splitlines()) else "C"


def find_fmax(b: Bench, pool: cf.Executor, width=1, lat: Lattice | None = None) -> Search:
    """The lattice scan of one bench, its simulations on `pool`; `width`: an
    int or width(phase) (see scan())."""
    lat = lat or lattice()
    s = Search(b, lat)
    t_start = time.time()

    def run(ks):
        # A SimFailed from simulate() propagates: a point is a verdict only
        # when ngspice ran to the end.
        futs = {k: pool.submit(simulate, b, lat.hz(k)) for k in ks}
        got = {}
        for k, fu in futs.items():
            v = fu.result()
            s.points[lat.hz(k)] = v
            got[k] = v.ok
        s.sims += len(ks)
        return got

    r = scan(run, lat, width)
    s.seconds = time.time() - t_start
    for f, v in s.points.items():           # keep one waveform: the one at fmax
        if r.fmax is None or f != lat.hz(r.fmax):
            v.wave = None
    if r.fmax is None:
        s.fail = lat.hz(0)
        s.note = f"does not divide at {s.fail / 1e9:.2f} GHz: {s.points[s.fail].why}"
        say(f"ftoggle: {b.label}: {s.note}")
        return s
    s.fmax = lat.hz(r.fmax)
    if r.fail is None:
        s.note = f"divides up to the top of the scan ({s.fmax / 1e9:.1f} GHz): fmax is a lower bound"
        say(f"ftoggle: {b.label}: {s.note}")
        return s
    s.fail = lat.hz(r.fail)
    s.above = [lat.hz(k) for k in r.above]
    if r.again:
        s.note = ("divides again above the first failure at "
                  + ", ".join(f"{lat.hz(k) / 1e9:.2f}" for k in r.again) + " GHz (not counted)")
    say(f"ftoggle: {b.label}: fmax {s.fmax / 1e9:.3f} GHz (fails at {s.fail / 1e9:.3f} GHz: "
        f"{s.points[s.fail].why}) [{s.sims} sims, {s.seconds:.0f} s]")
    return s


def run_searches(benches: list[Bench], jobs: int) -> list[Search]:
    """All searches at once, sharing one pool of `jobs` ngspice runs. A
    search's batch is jobs / (searches still running), rounded up: while
    many run, each goes one point at a time (the pool is full anyway, and no
    point is simulated past need); as they finish, the rest widen, coarse
    batches to at most COARSE_WIDTH points, fine ones to the whole bracket."""
    lat = lattice()
    lock = threading.Lock()
    active = [len(benches)]

    def width(phase):
        with lock:
            w = -(-jobs // max(1, active[0]))
        return max(1, min(w, COARSE_WIDTH if phase == "coarse" else lat.coarse - 1))

    def one(b):
        try:
            return find_fmax(b, sims, width, lat)
        finally:
            with lock:
                active[0] -= 1

    with cf.ThreadPoolExecutor(jobs) as sims, cf.ThreadPoolExecutor(len(benches)) as outer:
        futs = [outer.submit(one, b) for b in benches]
        cf.wait(futs, return_when=cf.FIRST_EXCEPTION)
        for f in futs:
            if f.done() and f.exception() is not None:
                # stop the other searches now instead of after their last
                # point: queued simulations are dropped (their searches then
                # end on CancelledError / RuntimeError, which nobody reads)
                sims.shutdown(wait=False, cancel_futures=True)
                raise f.exception()
        return [f.result() for f in futs]


# ---------------------------------------------------------------- output: from the result records
#
# The report (markdown and the JSON's bench, corners and summary) is made
# from the result records alone (Search.record(): cell, mode, corner,
# fmax_hz, note, simulations, extraction, ...) and the --all run's wall time
# when known, by one writer for both paths: --all (its own records and wall
# time) and --md (the records and stored wall time of an existing JSON, e.g.
# with a single-cell run's record merged in).

def summarise(records: list[dict], corners: list[str]) -> list[dict]:
    """One row per cell and mode (plus a 'worst' row for the 2/3 cells):
    fmax per corner, ratio to the kit toggle, target, met."""
    by = {(r["cell"], r["mode"], r["corner"]): r["fmax_hz"] for r in records}
    kit = {c: by.get((KIT_REF, 2, c)) for c in corners}
    rows = []
    for cell in ORDER:
        if cell not in CELLS:
            continue
        modes = CELLS[cell]["modes"]
        if not any((cell, m, c) in by for m in modes for c in corners):
            continue
        # every mode of a cell with any record gets its row: a mode never
        # run shows as no fmax, not as a row left out
        entries = [(str(m), {c: by.get((cell, m, c)) for c in corners}) for m in modes]
        if len(modes) > 1:
            # the worse mode; a mode without an fmax (never run, or searched
            # and not dividing) leaves the cell's worst unknown, not the other's
            entries.append(("min", {c: None if any(by.get((cell, m, c)) is None for m in modes)
                                    else min(by[(cell, m, c)] for m in modes) for c in corners}))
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


def data_rule() -> str:
    return ("D from an ideal source with the same edges, changing half a period after each source "
            "clock rise, so Q toggles every cycle (judged as /2)")


def scan_rule(lat: Lattice) -> str:
    return (f"lattice f_k = {lat.start / 1e9:g} GHz x (1 + {lat.resolution:g})^k, scanned upward: every "
            f"{lat.coarse}th point until one fails, then every point between the last coarse pass and "
            f"that failure, from below; fmax is the last point that divides below the first that does "
            f"not (nothing above it counts); the {lat.confirm} points above fmax are simulated and kept")


def bench_description() -> dict:
    b, fm, lat = standard_bench.bench(), fmax_settings(), lattice()
    kit = KIT_TOGGLES.get(KIT_REF, {})
    return {"standard_bench": standard_bench.describe(),
            "source_edge_ps": b["source_edge_ps"], "drivers": list(b["drivers"]), "load_fF": b["load_fF"],
            "netlists": "Magic RC extraction (build/ext), devices pre_layout=0, the kit cells as ours",
            "registers": data_rule(),
            "kit_reference": f"{KIT_REF} as a toggle ({kit.get('wiring', '?')})",
            "settle_cycles": fm["settle_cycles"], "judged_cycles": fm["judged_cycles"],
            "period_tolerance_T": fm["period_tolerance"], "steps_per_period": fm["steps_per_period"],
            "swing": "output above 90 % and below 10 % VDD in every output period",
            "scan": {"start_hz": lat.start, "resolution": lat.resolution, "coarse_steps": lat.coarse,
                     "confirm_steps": lat.confirm, "rule": scan_rule(lat)},
            "source": "spec/bench.toml"}


def _ghz(x):
    return "—" if x is None else f"{x / 1e9:.2f}"


def record_label(r: dict) -> str:
    """A record's label, as its search's Bench.label."""
    return label(r["cell"], r["mode"] if "CON" in CELLS.get(r["cell"], {}).get("pins", ()) else None,
                 r["corner"])


def corners_of(records: list[dict]) -> list[str]:
    """The records' corners, in the order they first appear."""
    return list(dict.fromkeys(r["corner"] for r in records))


def check_records(records) -> list[dict]:
    """The result records of a figures file, checked to make a report: a
    non-empty list, one record per cell, mode and corner, each with the
    fields the report reads, on spec/bench.toml's lattice (the report
    describes that scan). UsageError otherwise."""
    if not isinstance(records, list) or not records:
        raise UsageError("no result records (\"results\")")
    need = ("cell", "mode", "corner", "fmax_hz", "note", "simulations", "extraction", "lattice")
    lat, seen = lattice(), set()
    for r in records:
        if not isinstance(r, dict) or any(k not in r for k in need):
            raise UsageError(f"result record without {', '.join(need)}: {json.dumps(r)[:120]}")
        key = (r["cell"], r["mode"], r["corner"])
        if key in seen:
            raise UsageError(f"two result records for {record_label(r)}")
        seen.add(key)
        spice.corner(r["corner"])                     # SimError: unknown corner
        if (r["lattice"].get("start_hz"), r["lattice"].get("resolution")) != (lat.start, lat.resolution):
            raise UsageError(f"{record_label(r)} was measured on the lattice {json.dumps(r['lattice'])}, "
                             f"spec/bench.toml's is start_hz {lat.start:g}, resolution {lat.resolution:g}: "
                             "measure it again")
    return records


def report(records: list[dict], figures: str, run: dict | None = None) -> tuple[str, dict]:
    """The markdown report and the figures (JSON) of `records`, as text and
    data: a function of the records, `run` and spec/ alone, so --md on the
    figures of an --all run writes that run's report again byte for byte.
    `figures`: the JSON's path as the report names it; `run`: the --all
    run's wall time {wall_s, jobs, cores}, or None when it is not known."""
    corners = corners_of(records)
    rows = summarise(records, corners)
    cs = {c: spice.corner(c) for c in corners}
    fm, lat = fmax_settings(), lattice()
    data = {"generated_by": "char/ftoggle.py --all (or --md: bench, corners and summary from the results)",
            "bench": bench_description(),
            "corners": {c: {"section": k.section, "vdd": k.vdd, "temp": k.temp} for c, k in cs.items()},
            **({"all_run": run} if run else {}),
            "results": records, "summary": rows}
    kinds = "/".join(sorted({r["extraction"] for r in records}))
    L = ["# ftoggle: highest input rate that still divides", "",
         f"Generated from the results in `{figures}` by `python3 char/ftoggle.py --all --corner "
         f"{','.join(corners)}`, or by `python3 char/ftoggle.py --md` after a single-cell run's record was "
         "merged there (bench and scan: `spec/bench.toml`, `docs/ftoggle.md`).", "",
         f"Bench (the standard bench of issue 13): {standard_bench.describe()}; our cells on their "
         f"Magic {kinds} extraction too; the kit toggle ({KIT_REF}, "
         f"{KIT_TOGGLES.get(KIT_REF, {}).get('wiring', '?')}) on the same bench. Registers: {data_rule()}.", "",
         f"Scan: {scan_rule(lat)}. Pass: every output period N x T (within "
         f"{fm['period_tolerance']:.0%} of T) over {fm['judged_cycles']} input cycles after "
         f"{fm['settle_cycles']}, full swing (10 %/90 % VDD) in every output period.", "",
         "| cell | mode | " + " | ".join(f"fmax {c} (GHz)" for c in corners) + " | "
         + " | ".join(f"x kit {c}" for c in corners) + " | target | met |",
         "|---|---|" + "---:|" * (2 * len(corners)) + "---|---|"]
    for r in rows:
        mode = {"2": "/2", "3": "/3", "min": "worst"}[r["mode"]]
        if r["cell"] in ("div23_x1", "div23_tmr_x1"):
            mode = {"/2": "/2 (CON=0)", "/3": "/3 (CON=1)", "worst": "worst of both"}[mode]
        if r["cell"] in REGISTERS:
            mode = "register, D toggling (Q /2)"
        ratios = [("—" if r["ratio_to_kit"][c] is None else f"{r['ratio_to_kit'][c]:.2f}") for c in corners]
        tgt = "reference" if r["cell"] == KIT_REF else (
            f">= {r['target_ratio']:.1f}x" if r["target_ratio"] else "none set")
        met = {True: "yes", False: "**no**", None: "—"}[r["met"]]
        if r["cell"] in ("div23_x1", "div23_tmr_x1") and r["mode"] != "min":
            tgt, met = ("" if r["target_ratio"] is None else f"(>= {r['target_ratio']:.1f}x)"), (
                "" if r["met"] is None else ("yes" if r["met"] else "no"))
        L.append(f"| {r['cell']} | {mode} | " + " | ".join(_ghz(r["fmax_hz"][c]) for c in corners)
                 + " | " + " | ".join(ratios) + f" | {tgt} | {met} |")
    notes = [r for r in records if r["note"]]
    if notes:
        L += ["", "Notes:", ""]
        L += [f"- {record_label(r)}: {r['note']}" for r in notes]
    tail = f"{sum(r['simulations'] for r in records)} simulations in the results"
    if run:
        tail += (f"; the `--all` run took {run['wall_s']:.0f} s wall time ({run['jobs']} parallel ngspice "
                 f"runs on {run['cores']} cores)")
    L += ["", tail + ".", ""]
    return "\n".join(L), data


def write_report(records: list[dict], md_path: str, json_path: str, run: dict | None = None) -> list[dict]:
    """Write report()'s markdown to md_path and figures to json_path (each
    atomically); the summary rows."""
    text, data = report(records, os.path.relpath(json_path, REPO), run)
    for path, body in ((json_path, json.dumps(data, indent=1) + "\n"), (md_path, text)):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        textfile.save(path, body)
    return data["summary"]


def rewrite_report(md_path: str, json_path: str) -> list[dict]:
    """--md: the report and the figures' bench, corners and summary made
    again from json_path's result records (no simulation); the --all run's
    wall time is kept when the figures hold it."""
    try:
        with open(json_path) as f:
            data = json.load(f)
    except (OSError, ValueError) as e:
        raise UsageError(f"{json_path}: {e}") from e
    if not isinstance(data, dict):
        raise UsageError(f"{json_path}: not a figures file (no \"results\")")
    try:
        records = check_records(data.get("results"))
    except UsageError as e:
        raise UsageError(f"{json_path}: {e}") from e
    return write_report(records, md_path, json_path, data.get("all_run"))


def write_svg(searches: list[Search], path: str) -> None:
    """Pass (green) / fail (red) of every simulated frequency, one row per
    search, log frequency axis; fmax marked. Hand-written SVG."""
    W, left, right, rowh, top = 900, 230, 20, 26, 40
    H = top + rowh * len(searches) + 40
    fs = [f for s in searches for f in s.points] or [1e9]
    lo, hi = math.log10(min(fs) / 1.1), math.log10(max(fs) * 1.1)

    def x(f):
        return left + (math.log10(f) - lo) / (hi - lo) * (W - left - right)
    o = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" font-family="sans-serif" '
         'font-size="12">', f'<rect width="{W}" height="{H}" fill="white"/>',
         f'<text x="{left}" y="20" font-size="14">ftoggle: divides (green) / fails (red) vs input '
         'frequency; | = fmax</text>']
    for tick in (0.5e9, 1e9, 2e9, 3e9, 5e9, 8e9, 12e9, 20e9, 30e9):
        if not lo <= math.log10(tick) <= hi:
            continue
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
    ap.add_argument("--md", action="store_true",
                    help="no simulation: write the report and the figures' bench, corners and summary "
                         "again from the figures' results (e.g. after merging a single-cell record)")
    ap.add_argument("--out", help="with --all or --md: markdown report (default reports/ftoggle.md)")
    ap.add_argument("--figures", help="with --all or --md: JSON figures (default: --out with .json)")
    ap.add_argument("--json", action="store_true", help="print the result records as JSON on stdout")
    ap.add_argument("--ext", default=os.path.join(REPO, "build", "ext"), help="extracted netlists")
    ap.add_argument("--netlist", help="simulate this netlist as CELL (e.g. a damaged copy)")
    ap.add_argument("--plot", help="SVG plot path (default build/ftoggle/<cell or all>.svg)")
    ap.add_argument("-j", "--jobs", type=int, default=cores.usable())
    a = ap.parse_args(argv)
    t_start = time.time()
    md = a.out or os.path.join(REPO, "reports", "ftoggle.md")
    js = a.figures or os.path.splitext(md)[0] + ".json"
    if a.md:
        try:
            if a.all or a.cell:
                raise UsageError("--md takes no CELL and no --all")
            rewrite_report(md, js)
        except (UsageError, SimError) as e:
            print(f"ftoggle: {e}", file=sys.stderr)
            return 2
        say(f"ftoggle: wrote {md} and {js}'s summary from its results")
        return 0
    try:
        corners = [c.strip() for c in a.corner.split(",") if c.strip()]
        if not corners:
            raise UsageError("no corner given")
        for c in corners:
            spice.corner(c)
        if a.all == bool(a.cell):
            raise UsageError("give one CELL, --all or --md")
        if a.jobs < 1:
            raise UsageError("-j must be at least 1")
        if a.all:
            cells = list(ORDER)   # every cell: a missing netlist is an error (make_bench), not a row left out
        else:
            if a.cell not in CELLS:
                raise UsageError(f"unknown cell '{a.cell}' (known: {', '.join(ORDER)})")
            cells = [a.cell]
        benches = []
        for cell in cells:
            modes = CELLS[cell]["modes"] if cell in CELLS else (2,)
            if a.mode is not None and not a.all:
                if a.mode not in modes:
                    raise UsageError(f"{cell} has no mode {a.mode} (modes: {', '.join(map(str, modes))})")
                modes = (a.mode,)
            for m in modes:
                for c in corners:
                    benches.append(make_bench(cell, c, m, a.ext, a.netlist if not a.all else None))
        lat = lattice()
    except (UsageError, SimError) as e:
        print(f"ftoggle: {e}", file=sys.stderr)
        return 2
    say(f"ftoggle: {len(benches)} search(es) on {a.jobs} parallel ngspice runs; "
        f"bench: {standard_bench.describe()}; lattice {lat.start / 1e9:g} GHz x (1 + {lat.resolution:g})^k, "
        f"coarse every {lat.coarse}, {lat.confirm} confirm points")
    plot = a.plot or os.path.join(REPO, "build", "ftoggle", ("all" if a.all else a.cell) + ".svg")
    try:
        searches = run_searches(benches, a.jobs)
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
    elapsed = time.time() - t_start
    records = [s.record() for s in searches]
    write_svg(searches, plot)
    for s in searches:      # the waveform at fmax, kept by the scan
        if s.fmax in s.points:
            write_wave_svg(s.bench.label, s.points[s.fmax], os.path.join(
                os.path.dirname(plot), f"wave_{s.bench.cell}_{s.bench.n}_{s.bench.corner.name}.svg"),
                s.bench.corner.vdd)
    if a.all:
        write_report(records, md, js, {"wall_s": round(elapsed, 1), "jobs": a.jobs, "cores": cores.usable()})
        say(f"ftoggle: wrote {md}, {js}")
    say(f"ftoggle: plot {plot}")
    if a.json:
        print(json.dumps(records, indent=1))
    else:
        for s, r in zip(searches, records):
            f = "does not divide" if s.fmax is None else f"fmax {s.fmax / 1e9:.3f} GHz"
            print(f"{s.bench.label}: {f}" + (f" (fails at {s.fail / 1e9:.3f} GHz)" if s.fmax and s.fail
                                             else "") + (f"  [{r['note']}]" if r["note"] else ""))
    for r in summarise(records, corners):
        if r["mode"] == "min":
            say(f"ftoggle: {r['cell']}: fmax (lower of both modes) "
                + ", ".join(f"{c} {_ghz(r['fmax_hz'][c])} GHz" for c in corners))
    say(f"ftoggle: done in {elapsed:.0f} s, {sum(r['simulations'] for r in records)} simulations")
    return 1 if any(s.fmax is None for s in searches) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
