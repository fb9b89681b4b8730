#!/usr/bin/env python3
"""Schematic-level functional simulation of the Birdiv cells in ngspice.

Python 3.11 standard library only. Each check builds one deck from a cell's
hand-written netlist (cells/<cell>.net) plus a stimulus, runs `ngspice -b` in
a fresh temporary directory (with the kit's .spiceinit copied next to the
deck), reads the waveforms written by `wrdata`, and judges them.

Conventions:
  * corner typ (tech/sg13g2.corners) unless --corner says otherwise; the
    engine (netlist reading, decks, ngspice runs) is sim/spice.py;
  * --extracted checks Magic's netlists (build/ext/, pre_layout=0) instead
    of the schematics;
  * inputs have 50 ps edges (setf pulses: 20 ps, see check_setf), outputs
    carry 5 fF;
  * a cell is instantiated by position, in the pin order of its documented
    interface (PINS below), not by pin name: a netlist whose .subckt pin order
    differs from the interface is wired wrongly and must fail its check.

Usage: python3 sim/bench.py [--corner typ|slow] [--extracted] [CELL ...]
"""
from __future__ import annotations

import argparse
import bisect
import dataclasses
import os
import sys
import time as _time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from spice import SimError, pwl, run_deck, value_at, window  # noqa: E402,F401

REPO = spice.REPO
CELLS_DIR = os.environ.get("BIRDIV_CELLS", os.path.join(REPO, "cells"))
EDGE = 50e-12      # input edge time (0-100 %)
CLOAD = 5e-15      # load on every output

# Documented interface of each cell (pin order, VDD VSS last).
PINS = {
    "inv_x1": ["A", "Y", "VDD", "VSS"],
    "inv_x4": ["A", "Y", "VDD", "VSS"],
    "buf_x2": ["A", "X", "VDD", "VSS"],
    "buf_x8": ["A", "X", "VDD", "VSS"],
    "tiehi": ["H", "VDD", "VSS"],
    "tielo": ["L", "VDD", "VSS"],
    "decap": ["VDD", "VSS"],
    "maj3_x1": ["A", "B", "C", "Y", "VDD", "VSS"],
    "maj3_x2": ["A", "B", "C", "Y", "VDD", "VSS"],
    "cqual_x1": ["CON", "A", "B", "CONQ", "VDD", "VSS"],
    "setf_x1": ["A", "Y", "VDD", "VSS"],
    "tspc_dff_x1": ["D", "CLK", "Q", "VDD", "VSS"],
    "tmr_tspc_dff_x1": ["D", "CLK", "Q", "VDD", "VSS"],
    "tspc_tgl_x1": ["CLK", "Q", "VDD", "VSS"],
    "tmr_tspc_tgl_x1": ["CLK", "Q", "VDD", "VSS"],
    "div23_x1": ["IN", "CON", "OUT", "VDD", "VSS"],
    "div23_tmr_x1": ["IN", "CON", "OUT", "VDD", "VSS"],
}

# Cells without logic (no devices, or a decap): not simulated for function.
NO_LOGIC = {"tap", "fill1", "fill2", "fill4"}


@dataclasses.dataclass
class Result:
    cell: str
    ok: bool
    messages: list[str]
    figures: dict

    def report(self) -> str:
        head = f"{self.cell}: {'PASS' if self.ok else 'FAIL'}"
        figs = ", ".join(f"{k}={_fmt(v)}" for k, v in self.figures.items())
        lines = [head + (f"  [{figs}]" if figs else "")]
        lines += ["  " + m for m in self.messages]
        return "\n".join(lines)


def _fmt(v):
    if isinstance(v, float):
        if v != 0 and abs(v) < 1e-6:
            if abs(v) < 1e-9:
                return f"{v * 1e12:.1f}p"
            return f"{v * 1e9:.3f}n"
        return f"{v:.4g}"
    return str(v)


# ---------------------------------------------------------------- setup

def configure(corner_name: str = "typ", netlists: str | None = None) -> None:
    """Corner and netlist source for the checks: `netlists` None means the
    hand-written schematics (cells/, or BIRDIV_CELLS), "extracted" means
    Magic's netlists in build/ext/ (pre_layout=0)."""
    global C, VDD, TEMP, CORNER, HI, LO, MID, SOURCE
    C = spice.corner(corner_name)
    VDD, TEMP, CORNER = C.vdd, C.temp, C.section
    HI, LO, MID = C.hi, C.lo, C.mid
    SOURCE = netlists


def netlist_path(cell: str, cells_dir: str | None = None) -> str:
    if SOURCE == "extracted" and cells_dir is None:
        return spice.extracted_path(cell)
    return spice.schematic_path(cell, cells_dir or CELLS_DIR)


def read_subckt(path: str):
    return spice.read_subckt(path)


def device_count(path: str) -> int:
    return sum(1 for ln in read_subckt(path)[2].splitlines() if ln[:1] in "xX")


def pwl_bits(bits, slot: float, edge: float = EDGE, t0: float = 0.0) -> str:
    return spice.pwl_bits(bits, slot, VDD, edge, t0)


def clock(period: float, delay: float, edge: float = EDGE) -> str:
    return spice.clock(period, delay, VDD, edge)


def build_deck(subckts, body, probes, tstop, tmax=10e-12, op_only=False):
    return spice.build_deck(C, subckts, body, probes, tstop, tmax, op_only)


def instance(cell: str, nets: dict[str, str], name: str = "X1") -> str:
    """Instance line connecting the cell by its documented pin order."""
    return f"{name} " + " ".join(nets[p] for p in PINS[cell]) + f" {cell}"


def crossings(t, v, level=None, rising=True, after=0.0):
    return spice.crossings(t, v, MID if level is None else level, rising, after)


def logic(x: float) -> int | None:
    return 1 if x > HI else 0 if x < LO else None


# ---------------------------------------------------------------- checks

def _subckt(cell, cells_dir):
    return read_subckt(netlist_path(cell, cells_dir))[2]


def check_comb(cell: str, func, cells_dir=None, slot=1e-9, keep=None) -> Result:
    """Combinational cell: all input combinations (binary count, then the
    same in reverse so every bit switches both ways), sampled at the end of
    each slot."""
    pins = PINS[cell]
    ins, out = pins[:-3], pins[-3]
    n = len(ins)
    combos = list(range(2 ** n)) + list(range(2 ** n - 1, -1, -1))
    body = []
    nets = {"VDD": "vdd", "VSS": "0", out: "y"}
    for j, p in enumerate(ins):
        bits = [(c >> (n - 1 - j)) & 1 for c in combos]
        nets[p] = f"i{j}"
        body.append(f"V{p} i{j} 0 {pwl_bits(bits, slot)}")
    body += [instance(cell, nets), f"CL y 0 {CLOAD}"]
    tstop = len(combos) * slot
    w = run_deck(build_deck([_subckt(cell, cells_dir)], "\n".join(body), ["v(y)"], tstop), keep)
    t, y = w["time"], w["v(y)"]
    msgs, ok = [], True
    for k, c in enumerate(combos):
        inv = [(c >> (n - 1 - j)) & 1 for j in range(n)]
        want = func(*inv)
        got_v = value_at(t, y, (k + 1) * slot - 0.05e-9)
        got = logic(got_v)
        if got != want:
            ok = False
            msgs.append(f"{dict(zip(ins, inv))}: {out}={got_v:.3f} V, want {want}")
    return Result(cell, ok, msgs, {"combos": len(set(combos))})


def check_tie(cell: str, level: int, cells_dir=None, keep=None) -> Result:
    """Tie cell: power up (VDD ramps 0 -> 1.2 V in 1 ns), the output must
    settle at the tie level and stay there."""
    out = PINS[cell][0]
    body = [f"VDDR vddr 0 PWL(0 0 1n {VDD})", instance(cell, {out: "y", "VDD": "vddr", "VSS": "0"}),
            f"CL y 0 {CLOAD}"]
    w = run_deck(build_deck([_subckt(cell, cells_dir)], "\n".join(body), ["v(y)"], 20e-9, 50e-12), keep)
    t, y = w["time"], w["v(y)"]
    tail = window(t, y, 5e-9, 20e-9)
    lo, hi = min(tail), max(tail)
    ok = (lo > HI) if level else (hi < LO)
    msgs = [] if ok else [f"{out} between {lo:.3f} and {hi:.3f} V after power-up, want {level}"]
    return Result(cell, ok, msgs, {f"V({out})": round(y[-1], 4)})


def check_decap(cell="decap", cells_dir=None, keep=None) -> Result:
    """No logic: DC leakage sanity at the operating point."""
    body = [instance(cell, {"VDD": "vdd", "VSS": "0"})]
    w = run_deck(build_deck([_subckt(cell, cells_dir)], "\n".join(body), ["i(VDD)"], 0, op_only=True), keep)
    i = abs(w["i(vdd)"][0])
    ok = i < 1e-6
    return Result(cell, ok, [] if ok else [f"leakage {i:.3e} A >= 1 uA"], {"I_leak_A": i})


def _setf_run(width: float, cell: str, cells_dir, edge: float, keep=None):
    """One sim: a positive pulse of `width` (at 50 %) on instance P (A idle
    low) and a negative one on instance N (A idle high). Returns the extreme
    excursion of each Y towards the other rail."""
    t0 = 2e-9
    pos = pwl([(0, 0), (t0, 0), (t0 + edge, VDD), (t0 + width, VDD), (t0 + width + edge, 0)])
    neg = pwl([(0, VDD), (t0, VDD), (t0 + edge, 0), (t0 + width, 0), (t0 + width + edge, VDD)])
    body = [f"VAP ap 0 {pos}", f"VAN an 0 {neg}",
            instance(cell, {"A": "ap", "Y": "yp", "VDD": "vdd", "VSS": "0"}, "XP"),
            instance(cell, {"A": "an", "Y": "yn", "VDD": "vdd", "VSS": "0"}, "XN"),
            f"CLP yp 0 {CLOAD}", f"CLN yn 0 {CLOAD}"]
    w = run_deck(build_deck([_subckt(cell, cells_dir)], "\n".join(body), ["v(yp)", "v(yn)"],
                            t0 + width + 3e-9, 2e-12), keep)
    t = w["time"]
    yp = window(t, w["v(yp)"], t0, t[-1])
    yn = window(t, w["v(yn)"], t0, t[-1])
    return max(yp), min(yn)


def check_setf(cell="setf_x1", cells_dir=None, keep=None, short=40e-12, resolution=5e-12) -> Result:
    """SET filter.
    1. Follow: A = 0,1,0,1 in 2 ns slots; Y equals A at every slot end.
    2. A `short` (40 ps at 50 %, 20 ps edges) pulse, positive and negative,
       must not reach Y: Y stays within 10 % of its rail (i.e. neither crosses
       the threshold nor glitches noticeably).
    3. Filtered width, per polarity: the widest high (low) pulse for which
       Y does not cross VDD/2, bisected to `resolution`. filtered_width_ps is
       the narrower of the two (pulses up to it are removed whatever their
       polarity), passed_width_ps the width above which both pass."""
    msgs, ok, figs = [], True, {}
    r = check_comb(cell, lambda a: a, cells_dir, slot=2e-9, keep=keep)
    if not r.ok:
        ok = False
        msgs += ["follow: " + m for m in r.messages]
    edge = 20e-12
    ymax, ymin = _setf_run(short, cell, cells_dir, edge)
    figs["short_pulse_ps"] = round(short * 1e12)
    figs["glitch_pos_V"] = round(ymax, 3)
    figs["glitch_neg_V"] = round(VDD - ymin, 3)
    if ymax > LO or ymin < HI:
        ok = False
        msgs.append(f"{short * 1e12:.0f} ps pulse reaches Y: Y rose to {ymax:.3f} V (idle 0) / "
                    f"fell to {ymin:.3f} V (idle {VDD})")

    def passes(wd, high):  # True when a high (or low) pulse of width wd appears at Y
        a, b = _setf_run(wd, cell, cells_dir, edge)
        return a > MID if high else b < MID

    for high, name in ((True, "high"), (False, "low")):
        lo, hi = edge, 2e-9  # lo: filtered (or degenerate), hi: must pass
        if passes(lo, high):
            ok = False
            msgs.append(f"even a {lo * 1e12:.0f} ps {name} pulse reaches Y")
            lo = 0.0
        elif not passes(hi, high):
            ok = False
            msgs.append(f"a {hi * 1e9:.0f} ns {name} pulse does not reach Y")
            lo = float("inf")
        else:
            while hi - lo > resolution:
                mid = 0.5 * (lo + hi)
                if passes(mid, high):
                    hi = mid
                else:
                    lo = mid
        figs[f"filtered_width_{name}_ps"] = round(lo * 1e12, 1)
    # the guaranteed width (either polarity removed up to it) and the width
    # above which both polarities pass
    figs["filtered_width_ps"] = min(figs["filtered_width_high_ps"], figs["filtered_width_low_ps"])
    figs["passed_width_ps"] = round(max(figs["filtered_width_high_ps"], figs["filtered_width_low_ps"])
                                    + resolution * 1e12, 1)
    return Result(cell, ok, msgs, figs)


def _lfsr_bits(n: int, seed: int = 0x5A) -> list[int]:
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(s & 1)
    return out


def check_dff(cell: str, cells_dir=None, period=2e-9, cycles=40, settle=3, keep=None) -> Result:
    """Rising-edge D register at 500 MHz. D changes at the CLK fall (half a
    period = 1 ns of setup, more than the ~400 ps a SET-filtered D needs);
    Q is sampled 100 ps before the next rise and must equal the D value
    present at the previous rise. The first `settle` cycles are not judged."""
    bits = _lfsr_bits(cycles)
    bits[1:6] = [1, 0, 0, 1, 1]  # both values and both transitions early on
    t_rise0 = period  # CLK rise k (50 %) at k*P; D changes at k*P + P/2 (the fall)
    dstim = pwl_bits([bits[0]] + bits, period, t0=-period / 2)  # slot k: [kP - P/2, kP + P/2)
    body = [f"VD d 0 {dstim}", f"VCLK clk 0 {clock(period, t_rise0 - EDGE / 2)}",
            instance(cell, {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "0"}),
            f"CL q 0 {CLOAD}"]
    tstop = (cycles + 1) * period
    w = run_deck(build_deck([_subckt(cell, cells_dir)], "\n".join(body), ["v(d)", "v(clk)", "v(q)"],
                            tstop), keep)
    t, d, q = w["time"], w["v(d)"], w["v(q)"]
    msgs, ok, judged = [], True, 0
    for k in range(1, cycles):
        rise = k * period
        want = logic(value_at(t, d, rise))
        got_v = value_at(t, q, rise + period - 0.1e-9)
        if k <= settle:
            continue
        judged += 1
        if logic(got_v) != want:
            ok = False
            msgs.append(f"rise {k} (t={rise * 1e9:.1f} ns): D={want}, Q={got_v:.3f} V before next rise")
    # clock-to-Q: from CLK 50 % to Q 50 % for the Q edges in the judged window
    ck = crossings(t, w["v(clk)"], MID, True, after=settle * period)
    qe = crossings(t, q, MID, None, after=settle * period)
    tcq = []
    for e in qe:
        j = bisect.bisect_right(ck, e) - 1
        if j >= 0:
            tcq.append(e - ck[j])
    seen = [logic(value_at(t, d, k * period)) for k in range(settle + 1, cycles)]
    if 0 not in seen or 1 not in seen or sum(a != b for a, b in zip(seen, seen[1:])) < 8:
        ok = False
        msgs.append("stimulus does not exercise both D values and enough changes")
    figs = {"cycles_judged": judged}
    if tcq:
        figs["tcq_max_ps"] = round(max(tcq) * 1e12, 1)
    if judged < 30:
        ok = False
        msgs.append(f"only {judged} cycles judged")
    return Result(cell, ok, msgs[:10] + ([f"... {len(msgs) - 10} more"] if len(msgs) > 10 else []), figs)


def _divide_judge(t, clk, out, period, ratio, settle_t, tstop, label):
    """Every OUT period (rising 50 % to rising 50 %) after settle_t must be
    `ratio` input periods within 5 %, with full swing, and every OUT rising
    edge must follow a CLK rise by less than one period."""
    msgs = []
    rises = crossings(t, out, MID, True, after=settle_t)
    n_exp = int((tstop - settle_t) / (ratio * period))
    periods = [b - a for a, b in zip(rises, rises[1:])]
    bad = [p for p in periods if abs(p - ratio * period) > 0.05 * period]
    if len(rises) < n_exp - 1 or len(periods) < 5:
        msgs.append(f"{label}: {len(rises)} OUT rises after {settle_t * 1e9:.0f} ns, "
                    f"want about {n_exp} (divide by {ratio})")
    if bad:
        ratios = sorted({round(p / period, 2) for p in periods})
        msgs.append(f"{label}: {len(bad)} of {len(periods)} OUT periods not {ratio} x IN; "
                    f"seen {ratios} x IN")
    sw = window(t, out, settle_t, tstop)
    if not sw:   # no sample to judge is not a full swing
        msgs.append(f"{label}: no OUT sample after {settle_t * 1e9:.0f} ns to judge its swing")
    elif min(sw) > LO or max(sw) < HI:
        msgs.append(f"{label}: OUT swing {min(sw):.3f}..{max(sw):.3f} V is not full")
    figs = {}
    if periods:
        figs[f"{label}_periods"] = len(periods)
        figs[f"{label}_ratio_min"] = round(min(periods) / period, 3)
        figs[f"{label}_ratio_max"] = round(max(periods) / period, 3)
    ck = crossings(t, clk, MID, True)
    d = []
    for r in rises:
        j = bisect.bisect_right(ck, r) - 1
        if j >= 0:
            d.append(r - ck[j])
    if d:
        figs[f"{label}_tpd_ps"] = round(max(d) * 1e12, 1)
    return msgs, figs


def check_toggle(cell: str, cells_dir=None, period=1e-9, cycles=48, settle=6, keep=None) -> Result:
    """Q toggles on every CLK rise: every Q period is 2 CLK periods (1 GHz,
    full swing), judged over the cycles after `settle`."""
    body = [f"VCLK clk 0 {clock(period, period)}",
            instance(cell, {"CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "0"}), f"CL q 0 {CLOAD}"]
    tstop = (cycles + 1) * period
    w = run_deck(build_deck([_subckt(cell, cells_dir)], "\n".join(body), ["v(clk)", "v(q)"], tstop), keep)
    msgs, figs = _divide_judge(w["time"], w["v(clk)"], w["v(q)"], period, 2, (settle + 1) * period,
                               tstop, "div2")
    figs["in_cycles_judged"] = cycles - settle
    return Result(cell, not msgs, msgs, figs)


def check_div23(cell: str, cells_dir=None, period=1e-9, cycles=52, settle=6, keep=None) -> Result:
    """IN at 1 GHz. Two instances in one deck: CON=0 must divide by 2,
    CON=1 by 3, every OUT period after `settle` cycles."""
    body = [f"VIN in 0 {clock(period, period)}", "VC0 c0 0 0", f"VC1 c1 0 {VDD}",
            instance(cell, {"IN": "in", "CON": "c0", "OUT": "o2", "VDD": "vdd", "VSS": "0"}, "X2"),
            instance(cell, {"IN": "in", "CON": "c1", "OUT": "o3", "VDD": "vdd", "VSS": "0"}, "X3"),
            f"CL2 o2 0 {CLOAD}", f"CL3 o3 0 {CLOAD}"]
    tstop = (cycles + 1) * period
    w = run_deck(build_deck([_subckt(cell, cells_dir)], "\n".join(body), ["v(in)", "v(o2)", "v(o3)"],
                            tstop), keep)
    t = w["time"]
    m2, f2 = _divide_judge(t, w["v(in)"], w["v(o2)"], period, 2, (settle + 1) * period, tstop, "con0")
    m3, f3 = _divide_judge(t, w["v(in)"], w["v(o3)"], period, 3, (settle + 1) * period, tstop, "con1")
    figs = {**f2, **f3, "in_cycles_judged": cycles - settle}
    return Result(cell, not (m2 or m3), m2 + m3, figs)


def _maj(a, b, c):
    return int(a + b + c >= 2)


CHECKS = {
    "inv_x1": lambda d=None, keep=None: check_comb("inv_x1", lambda a: 1 - a, d, keep=keep),
    "inv_x4": lambda d=None, keep=None: check_comb("inv_x4", lambda a: 1 - a, d, keep=keep),
    "buf_x2": lambda d=None, keep=None: check_comb("buf_x2", lambda a: a, d, keep=keep),
    "buf_x8": lambda d=None, keep=None: check_comb("buf_x8", lambda a: a, d, keep=keep),
    "tiehi": lambda d=None, keep=None: check_tie("tiehi", 1, d, keep=keep),
    "tielo": lambda d=None, keep=None: check_tie("tielo", 0, d, keep=keep),
    "decap": lambda d=None, keep=None: check_decap("decap", d, keep=keep),
    "maj3_x1": lambda d=None, keep=None: check_comb("maj3_x1", _maj, d, keep=keep),
    "maj3_x2": lambda d=None, keep=None: check_comb("maj3_x2", _maj, d, keep=keep),
    "cqual_x1": lambda d=None, keep=None: check_comb(
        "cqual_x1", lambda con, a, b: int(con and not a and not b), d, keep=keep),
    "setf_x1": lambda d=None, keep=None: check_setf("setf_x1", d, keep=keep),
    "tspc_dff_x1": lambda d=None, keep=None: check_dff("tspc_dff_x1", d, keep=keep),
    "tmr_tspc_dff_x1": lambda d=None, keep=None: check_dff("tmr_tspc_dff_x1", d, keep=keep),
    "tspc_tgl_x1": lambda d=None, keep=None: check_toggle("tspc_tgl_x1", d, keep=keep),
    "tmr_tspc_tgl_x1": lambda d=None, keep=None: check_toggle("tmr_tspc_tgl_x1", d, keep=keep),
    "div23_x1": lambda d=None, keep=None: check_div23("div23_x1", d, keep=keep),
    "div23_tmr_x1": lambda d=None, keep=None: check_div23("div23_tmr_x1", d, keep=keep),
}


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description="Birdiv function checks in ngspice")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--extracted", action="store_true", help="Magic netlists from build/ext/")
    a = ap.parse_args(argv)
    try:
        configure(a.corner, "extracted" if a.extracted else None)
    except SimError as e:
        print(f"bench: {e}", file=sys.stderr)
        return 2
    unknown = [c for c in a.cells if c not in CHECKS]
    if unknown:
        print(f"bench: no check for cell(s) {' '.join(unknown)}", file=sys.stderr)
        return 2
    bad = 0
    for c in a.cells or list(CHECKS):
        t0 = _time.time()
        try:
            r = CHECKS[c]()
        except SimError as e:
            r = Result(c, False, [str(e).splitlines()[0]], {})
        print(r.report() + f"  ({_time.time() - t0:.1f} s)", flush=True)
        bad += not r.ok
    return 1 if bad else 0


configure()

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
