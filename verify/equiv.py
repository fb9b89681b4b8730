#!/usr/bin/env python3
"""Equivalence of the Verilog models (verilog/birdiv.v, Icarus) with the
Magic-extracted netlists (build/ext/<cell>.spice, ngspice), per corner.

    python3 verify/equiv.py [--corner typ|slow ...] [--verilog FILE] [-j N] [CELL ...]

One stimulus per cell is generated here in Python, then written twice: as
PWL sources for ngspice (50 ps edges centred on the change time, 5 fF on
every output) and as a Verilog testbench (the change at the same time).
Both are sampled at the same times; an analog sample is a logic value
when above 90 % or below 10 % of VDD, anything between is a failure.

  comb    every input combination, counting up then down (every input
          switches both ways); sampled 10 % of a slot before its end
          (slots of 1 ns, 2 ns for setf_x1 whose delay chain is slow on
          purpose).
  dff     CLK period 2 ns, D a seeded pseudo-random sequence changing
          150 ps after a CLK rise (past hold, 1.85 ns of setup); Q sampled 400 ps before every CLK rise; compared
          from the first edge on (the first edge defines the state).
  toggle  CLK period 2 ns; Q sampled 400 ps before every rise. The power-up
          state is undefined (X in the model), so the comparison is made up
          to the phase: at the alignment sample (after 3 edges) the Verilog
          model's state (dut.state) is set to the value the analog cell
          shows there, then both run free and every later sample must agree.
  div23   IN period 2 ns, CON a seeded sequence of runs of 0 and 1 (changes
          150 ps after an IN rise, so both modes and every switch between them are
          seen); CON = 0 for the first 4 edges, which forces Q_A = 0, so at
          the alignment sample the whole state is known from the outputs:
          dut.qa = 0, dut.qb = the analog OUT. Then both run free.
  tie     VDD ramps 0 -> VDD in 1 ns; the output is sampled at 5, 10, 20 ns
          and must equal the model's constant.
Cells with no logic get a DC test instead of a comparison:
  decap   capacitance VDD-VSS from an AC analysis at 1 MHz about the
          operating point (C = -Im(I)/(2 pi f V)), schematic and extracted,
          and leakage I(VDD) at the operating point.
  empty   tap, fill*: the extracted netlist holds no device, and the DC
          current between VDD and VSS at the corner's VDD is zero.

Python 3.11 standard library; needs ngspice and iverilog/vvp on PATH.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import dataclasses
import fcntl
import os
import random
import shutil
import subprocess
import sys
import tempfile
import time

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(REPO, "sim"))
sys.path.insert(0, os.path.join(REPO, "cdl"))
sys.path.insert(0, os.path.join(REPO, "char"))
import cells as char_cells  # noqa: E402
import cores  # noqa: E402
import spice  # noqa: E402
from make_cdl import directions, parse  # noqa: E402

VERILOG = os.path.join(REPO, "verilog", "birdiv.v")
CELLS_DIR = os.path.join(REPO, "cells")
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
EDGE = 50e-12
CLOAD = 5e-15
PERIOD = 2e-9        # sequential cells
SAMPLE_BEFORE = 0.4e-9
DATA_AFTER = 0.15e-9 # a register's data changes this long after the clock rise
TMAX = 20e-12        # ngspice step limit (edges are 50 ps)

# The kind of every cell is char/cells.py's; its `phys` cells (no logic) are
# split here into decap (the one with devices) and empty (tap, fill*).
KIND = {s.name: ("decap" if s.name == "decap" else "empty") if s.kind == "phys" else s.kind
        for s in char_cells.SPECS}
COMB_SLOT = {"setf_x1": 2e-9}
LOGIC_KINDS = ("comb", "tie", "dff", "toggle", "div23")


class EquivError(RuntimeError):
    pass


@dataclasses.dataclass
class Result:
    cell: str
    corner: str
    ok: bool
    messages: list
    figures: dict

    def report(self) -> str:
        figs = ", ".join(f"{k}={v}" for k, v in self.figures.items())
        lines = [f"{self.cell} @ {self.corner}: {'PASS' if self.ok else 'FAIL'}" + (f"  [{figs}]" if figs else "")]
        return "\n".join(lines + ["  " + m for m in self.messages])


@dataclasses.dataclass
class Stimulus:
    inputs: dict            # pin -> [(time, bit)], first entry at t = 0
    outputs: list           # output pins
    samples: list           # sample times
    judged_from: int        # first sample index that is compared
    tstop: float
    align: int | None = None            # sample index of the state alignment
    ramp: bool = False                  # VDD ramps up (tie cells)


# ---------------------------------------------------------------- cells and pins

def schematic_pins(cell: str, cells_dir: str = CELLS_DIR):
    """(inputs, outputs) in schematic order, directions as in the CDL view."""
    info = parse(os.path.join(cells_dir, cell + ".net"), cell)
    d = directions(info["pins"], info["devices"])
    return [p for p in info["pins"] if d[p] == "I"], [p for p in info["pins"] if d[p] == "O"]


def cells_to_check(cells_dir: str = CELLS_DIR, build: str | None = None) -> list[str]:
    """cells/LIBRARY, plus any other schematic whose extracted netlist exists
    (a cell being brought up before it joins LIBRARY)."""
    lib = [n for n in (ln.split("#", 1)[0].strip() for ln in open(os.path.join(cells_dir, "LIBRARY"))) if n]
    extra = sorted(f[:-4] for f in os.listdir(cells_dir) if f.endswith(".net") and f[:-4] not in lib)
    return lib + [c for c in extra if os.path.isfile(spice.extracted_path(c, build))]


def ensure_extracted(cell: str, build: str | None = None) -> str:
    """build/ext/<cell>.spice, (re)made by extract/extract.py when it is
    missing or older than build/<cell>.gds. One extraction per cell at a
    time (a lock file), so parallel workers do not race."""
    build = build or os.path.join(REPO, "build")
    ext = spice.extracted_path(cell, build)
    gds = os.path.join(build, cell + ".gds")
    os.makedirs(os.path.dirname(ext), exist_ok=True)
    with open(os.path.join(os.path.dirname(ext), f".{cell}.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        stale = os.path.isfile(gds) and (not os.path.isfile(ext) or
                                         os.path.getmtime(ext) < os.path.getmtime(gds))
        if stale:
            p = subprocess.run([sys.executable, os.path.join(REPO, "extract", "extract.py"), cell,
                                "--build", build, "-j", "1"], capture_output=True, text=True)
            if p.returncode != 0:
                raise EquivError(f"extract {cell}: {(p.stdout + p.stderr).strip()[-500:]}")
    if not os.path.isfile(ext):
        raise EquivError(f"{ext} missing and {gds} not built (run make)")
    return ext


# ---------------------------------------------------------------- stimulus

def _runs(rng: random.Random, n: int, lo: int, hi: int, first: int) -> list[int]:
    out, v = [], first
    while len(out) < n:
        out += [v] * rng.randint(lo, hi)
        v ^= 1
    return out[:n]


def stimulus(cell: str, kind: str, ins: list[str], outs: list[str]) -> Stimulus:
    if kind == "comb":
        slot = COMB_SLOT.get(cell, 1e-9)
        n = len(ins)
        combos = list(range(2 ** n)) + list(range(2 ** n - 1, -1, -1))
        inputs = {}
        for j, p in enumerate(ins):
            bits = [(c >> (n - 1 - j)) & 1 for c in combos]
            inputs[p] = [(0.0, bits[0])] + [(k * slot, b) for k, b in enumerate(bits) if k and b != bits[k - 1]]
        samples = [(k + 0.9) * slot for k in range(len(combos))]
        return Stimulus(inputs, outs, samples, 0, len(combos) * slot)
    if kind == "tie":
        return Stimulus({}, outs, [5e-9, 10e-9, 20e-9], 0, 20e-9, ramp=True)
    if kind in ("dff", "toggle", "div23"):
        clk = "CLK" if kind != "div23" else "IN"
        edges = {"dff": 40, "toggle": 24, "div23": 48}[kind]
        rise = [PERIOD * (k + 1) for k in range(edges)]
        wave = [(0.0, 0)]
        for r in rise:
            wave += [(r, 1), (r + PERIOD / 2, 0)]
        inputs = {clk: wave}
        rng = random.Random(f"birdiv-equiv-{cell}")
        if kind == "dff":
            bits = [rng.randint(0, 1) for _ in range(edges)]
            bits[:6] = [1, 0, 0, 1, 1, 0]          # both values and both transitions early
        elif kind == "div23":
            bits = [0] * 4 + _runs(rng, edges - 4, 1, 9, 1)
        if kind in ("dff", "div23"):
            data = "D" if kind == "dff" else "CON"
            # the value for edge k is applied DATA_AFTER past edge k-1 (t = 0 for edge 0):
            # past every hold time, and 1.85 ns of setup (tmr_tspc_dff_x1's D
            # filter needs 1.3 ns at slow)
            ev = [(0.0, bits[0])]
            for k in range(1, edges):
                if bits[k] != bits[k - 1]:
                    ev.append((rise[k - 1] + DATA_AFTER, bits[k]))
            inputs[data] = ev
        samples = [r + PERIOD - SAMPLE_BEFORE for r in rise]   # after edge k, before edge k+1
        align = None if kind == "dff" else 3
        return Stimulus(inputs, outs, samples, 0 if align is None else align + 1,
                        rise[-1] + PERIOD, align)
    raise EquivError(f"{cell}: no stimulus for kind {kind}")


def value_at(events, t):
    v = events[0][1]
    for te, b in events:
        if te <= t:
            v = b
    return v


# ---------------------------------------------------------------- analog side

def _netlist(cell: str, build: str | None) -> tuple[str, list[str], str]:
    path = spice.extracted_path(cell, build)
    if not os.path.isfile(path):
        raise EquivError(f"{path} missing: run python3 extract/extract.py {cell}")
    return spice.read_subckt(path, cell)


def _instance(cell: str, pins: list[str], nets: dict) -> str:
    missing = [p for p in pins if p not in nets]
    if missing:
        raise EquivError(f"{cell}: extracted netlist has pin(s) {' '.join(missing)} the schematic has not")
    return "XDUT " + " ".join(nets[p] for p in pins) + f" {cell}"


def run_analog(cell: str, st: Stimulus, c: spice.Corner, build=None, keep=None) -> dict:
    """{output: [0/1/None per sample]} and the sampled voltages."""
    _, pins, sub = _netlist(cell, build)
    nets = {"VDD": "vddr" if st.ramp else "vdd", "VSS": "0"}
    body = []
    if st.ramp:
        body.append(f"VDDR vddr 0 PWL(0 0 1n {c.vdd})")
    for p, ev in st.inputs.items():
        nets[p] = f"i_{p.lower()}"
        pts = [(0.0, c.vdd * ev[0][1])]
        prev = ev[0][1]
        for t, b in ev[1:]:
            pts += [(t - EDGE / 2, c.vdd * prev), (t + EDGE / 2, c.vdd * b)]
            prev = b
        body.append(f"V{p} i_{p.lower()} 0 {spice.pwl(pts)}")
    for o in st.outputs:
        nets[o] = f"o_{o.lower()}"
        body.append(f"CL{o} o_{o.lower()} 0 {CLOAD}")
    body.insert(1, _instance(cell, pins, nets))
    probes = [f"v(o_{o.lower()})" for o in st.outputs]
    tmax = 50e-12 if st.ramp else TMAX
    w = spice.run_deck(spice.build_deck(c, [sub], "\n".join(body), probes, st.tstop, tmax), keep)
    out, volts = {}, {}
    for o in st.outputs:
        v = [spice.value_at(w["time"], w[f"v(o_{o.lower()})"], s) for s in st.samples]
        volts[o] = v
        out[o] = [c.logic(x) for x in v]
    return {"logic": out, "volts": volts}


# ---------------------------------------------------------------- Verilog side

def testbench(cell: str, st: Stimulus, deposit: dict[str, int] | None) -> str:
    """A testbench (timescale 1ps) that applies st.inputs, sets the state
    given in `deposit` 1 ps before the alignment sample and prints
    `S <k> <bits>` at every sample time."""
    ps = lambda t: int(round(t * 1e12))
    acts = []  # (time ps, order, statement)
    for p, ev in st.inputs.items():
        for t, b in ev[1:]:
            acts.append((ps(t), 0, f"{p} = 1'b{b};"))
    fmt = "".join("%b" for _ in st.outputs)
    for k, t in enumerate(st.samples):
        acts.append((ps(t), 2, f'$display("S {k} {fmt}", {", ".join(st.outputs)});'))
    if deposit:
        t = ps(st.samples[st.align]) - 1
        for reg, v in deposit.items():
            acts.append((t, 1, f"dut.{reg} = 1'b{v};"))
    acts.sort()
    lines = ["`timescale 1ps/1ps", "module birdiv_equiv_tb;"]
    for p, ev in st.inputs.items():
        lines.append(f"\treg {p} = 1'b{ev[0][1]};")
    for o in st.outputs:
        lines.append(f"\twire {o};")
    conns = ", ".join(f".{p}({p})" for p in list(st.inputs) + st.outputs)
    lines += [f"\t{cell} dut ({conns});", "\tinitial begin"]
    now = 0
    for t, _, s in acts:
        if t > now:
            lines.append(f"\t\t#{t - now};")
            now = t
        lines.append(f"\t\t{s}")
    lines += ["\t\t$finish;", "\tend", "endmodule", ""]
    return "\n".join(lines)


def run_verilog(cell: str, st: Stimulus, deposit, verilog: str = VERILOG, keep=None) -> dict:
    """{output: [0/1/None per sample]} from Icarus. Any compiler message
    (warnings included, -Wall) is an error."""
    with tempfile.TemporaryDirectory(prefix="birdiv_equiv_") as d:
        tb = os.path.join(d, "tb.v")
        with open(tb, "w") as f:
            f.write(testbench(cell, st, deposit))
        if keep:
            os.makedirs(keep, exist_ok=True)
            shutil.copy(tb, keep)
        p = subprocess.run([IVERILOG, "-g2012", "-Wall", "-s", "birdiv_equiv_tb", "-o",
                            os.path.join(d, "sim.vvp"), tb, verilog], capture_output=True, text=True)
        if p.returncode != 0 or (p.stdout + p.stderr).strip():
            raise EquivError(f"iverilog: {(p.stdout + p.stderr).strip()[:2000]}")
        # No time limit: the testbench ends with $finish; a verdict never
        # depends on how busy the machine is.
        p = subprocess.run([VVP, "-n", os.path.join(d, "sim.vvp")], capture_output=True, text=True)
        if p.returncode != 0:
            raise EquivError(f"vvp: {(p.stdout + p.stderr).strip()[:2000]}")
    got = {o: [None] * len(st.samples) for o in st.outputs}
    for ln in p.stdout.splitlines():
        w = ln.split()
        if len(w) == 3 and w[0] == "S":
            k = int(w[1])
            for o, ch in zip(st.outputs, w[2]):
                got[o][k] = int(ch) if ch in "01" else None
    return got


# ---------------------------------------------------------------- comparison

def deposit_for(kind: str, st: Stimulus, analog: dict) -> dict | None:
    """The Verilog state that equals the analog cell's at the alignment
    sample (toggle: Q; div23: Q_B = OUT, Q_A = 0 because CON was 0)."""
    if st.align is None:
        return None
    out = st.outputs[0]
    v = analog["logic"][out][st.align]
    if v is None:
        raise EquivError(f"analog {out} undefined ({analog['volts'][out][st.align]:.3f} V) "
                         f"at the alignment sample")
    return {"state": v} if kind == "toggle" else {"qa": 0, "qb": v}


def compare_logic(cell: str, corner: str, verilog: str = VERILOG, build=None, cells_dir=CELLS_DIR,
                  keep=None) -> Result:
    kind = KIND[cell]
    ins, outs = schematic_pins(cell, cells_dir)
    st = stimulus(cell, kind, ins, outs)
    c = spice.corner(corner)
    t0 = time.time()
    analog = run_analog(cell, st, c, build, keep)
    t1 = time.time()
    dep = deposit_for(kind, st, analog)
    dig = run_verilog(cell, st, dep, verilog, keep)
    t2 = time.time()
    msgs, judged = [], 0
    for k in range(st.judged_from, len(st.samples)):
        for o in outs:
            a, g = analog["logic"][o][k], dig[o][k]
            judged += 1
            if a is None or g is None or a != g:
                inputs = {p: value_at(ev, st.samples[k]) for p, ev in st.inputs.items()}
                msgs.append(f"sample {k} (t={st.samples[k] * 1e9:.2f} ns, inputs at the sample {inputs}): "
                            f"{o} analog {'X' if a is None else a} "
                            f"({analog['volts'][o][k]:.3f} V), Verilog {'X' if g is None else g}")
    figs = {"kind": kind, "samples_compared": judged, "spice_s": round(t1 - t0, 1),
            "iverilog_s": round(t2 - t1, 1)}
    if dep:
        figs["aligned_at_sample"] = st.align
        figs["aligned_state"] = ",".join(f"{k}={v}" for k, v in dep.items())
    if kind == "tie":
        figs["level_V"] = round(analog["volts"][outs[0]][-1], 4)
    # the sequence must not be trivial: outputs take both values (ties excepted)
    if kind != "tie":
        for o in outs:
            seen = {analog["logic"][o][k] for k in range(st.judged_from, len(st.samples))}
            if not {0, 1} <= seen:
                msgs.append(f"{o} does not take both values in the compared samples")
    ok = not msgs
    return Result(cell, corner, ok, msgs[:8] + ([f"... {len(msgs) - 8} more"] if len(msgs) > 8 else []),
                  figs)


# ---------------------------------------------------------------- cells with no logic

DECAP_F = 1e6
DECAP_MIN_F = 5e-15
LEAK_MAX_A = 1e-6


def decap_figures(cell: str, c: spice.Corner, path: str) -> tuple[float, float]:
    """(capacitance F, leakage A) of a VDD-VSS cell about its operating point."""
    _, pins, sub = spice.read_subckt(path, cell)
    nets = {"VDD": "va", "VSS": "0"}
    body = [f"VA va 0 DC {c.vdd} AC 1", _instance(cell, pins, nets)]
    ctl = ["op", "let ileak = -va#branch", 'echo "LEAK $&ileak" >> results.txt',
           f"ac lin 1 {DECAP_F} {DECAP_F}",
           f"let cap = -imag(va#branch)/(2*pi*{DECAP_F})", 'echo "CAP $&cap" >> results.txt']
    deck = "\n".join(spice.header(c, [sub]) + body + [".control", *ctl, ".endc", ".end", ""])
    vals = {}
    for ln in spice.run_lines(deck):
        w = ln.split()
        if len(w) == 2:
            vals[w[0]] = float(w[1])
    if set(vals) != {"LEAK", "CAP"}:
        raise EquivError(f"{cell}: ngspice gave no capacitance/leakage")
    return vals["CAP"], vals["LEAK"]


def check_decap(cell: str, corner: str, build=None, cells_dir=CELLS_DIR) -> Result:
    c = spice.corner(corner)
    ext = spice.extracted_path(cell, build)
    if not os.path.isfile(ext):
        raise EquivError(f"{ext} missing: run python3 extract/extract.py {cell}")
    cap, leak = decap_figures(cell, c, ext)
    cap_s, leak_s = decap_figures(cell, c, spice.schematic_path(cell, cells_dir))
    msgs = []
    if cap < DECAP_MIN_F:
        msgs.append(f"capacitance {cap * 1e15:.2f} fF < {DECAP_MIN_F * 1e15:.0f} fF")
    if abs(cap - cap_s) > 0.3 * cap_s:
        msgs.append(f"extracted {cap * 1e15:.2f} fF differs from the schematic's {cap_s * 1e15:.2f} fF by > 30 %")
    if not 0 <= leak < LEAK_MAX_A:
        msgs.append(f"leakage {leak:.3e} A not in [0, {LEAK_MAX_A:.0e}) A")
    figs = {"C_fF": round(cap * 1e15, 2), "C_schematic_fF": round(cap_s * 1e15, 2),
            "I_leak_nA": round(leak * 1e9, 3), "I_leak_schematic_nA": round(leak_s * 1e9, 3)}
    return Result(cell, corner, not msgs, msgs, figs)


def check_empty(cell: str, corner: str, build=None) -> Result:
    """No device in the extracted netlist, no DC current VDD -> VSS."""
    c = spice.corner(corner)
    ext = spice.extracted_path(cell, build)
    if not os.path.isfile(ext):
        raise EquivError(f"{ext} missing: run python3 extract/extract.py {cell}")
    _, pins, sub = spice.read_subckt(ext, cell)
    msgs = []
    conducting = [ln for ln in sub.splitlines()[1:-1] if ln[:1].upper() not in ("C", "*", "")]
    if conducting:
        msgs.append(f"{len(conducting)} conducting element(s): {conducting[0]}")
    # rshunt: 1e18 ohm from every node to ground, so that nodes joined to
    # the rails by capacitors only (well, substrate) have a DC solution; it
    # adds VDD/1e18 = ~1e-18 A, far below the 1 fA limit.
    body = [".option rshunt=1e18", f"VA va 0 DC {c.vdd}",
            _instance(cell, pins, {"VDD": "va", "VSS": "0"})]
    ctl = ["op", "let i = -va#branch", 'echo "I $&i" >> results.txt']
    deck = "\n".join(spice.header(c, [sub]) + body + [".control", *ctl, ".endc", ".end", ""])
    lines = [ln.split() for ln in spice.run_lines(deck)]
    cur = [float(w[1]) for w in lines if len(w) == 2 and w[0] == "I"]
    if not cur:
        msgs.append("ngspice gave no current")
    elif abs(cur[0]) > 1e-15:
        msgs.append(f"DC current {cur[0]:.3e} A between VDD and VSS")
    return Result(cell, corner, not msgs, msgs, {"I_VDD_A": cur[0] if cur else None,
                                                  "elements": len(sub.splitlines()) - 2})


# ---------------------------------------------------------------- entry points

def check(cell: str, corner: str, verilog: str = VERILOG, build=None, cells_dir=CELLS_DIR,
          keep=None) -> Result:
    if cell not in KIND:
        return Result(cell, corner, False, [f"no equivalence kind for {cell} (char/cells.py SPECS)"], {})
    t0 = time.time()
    try:
        ensure_extracted(cell, build)
        kind = KIND[cell]
        if kind in LOGIC_KINDS:
            r = compare_logic(cell, corner, verilog, build, cells_dir, keep)
        elif kind == "decap":
            r = check_decap(cell, corner, build, cells_dir)
        else:
            r = check_empty(cell, corner, build)
    except (EquivError, spice.SimError, OSError, subprocess.SubprocessError) as e:
        r = Result(cell, corner, False, [str(e).splitlines()[0] if str(e) else repr(e)], {})
    r.figures["wall_s"] = round(time.time() - t0, 1)
    return r


def _job(args):
    return check(*args)


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description="Verilog models vs extracted netlists")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corner", action="append", help="default: typ and slow")
    ap.add_argument("--verilog", default=VERILOG)
    ap.add_argument("--build", default=None)
    ap.add_argument("-j", "--jobs", type=int, default=cores.usable())
    a = ap.parse_args(argv)
    for tool in (spice.NGSPICE, IVERILOG, VVP):
        if shutil.which(tool) is None:
            print(f"equiv: {tool} not on PATH", file=sys.stderr)
            return 2
    cells = a.cells or cells_to_check(build=a.build)
    corners = a.corner or ["typ", "slow"]
    jobs = [(c, k, a.verilog, a.build) for c in cells for k in corners]
    bad = 0
    t0 = time.time()
    with cf.ProcessPoolExecutor(a.jobs) as pool:
        for r in pool.map(_job, jobs):
            print(r.report(), flush=True)
            bad += not r.ok
    print(f"equiv: {len(jobs) - bad}/{len(jobs)} pass, {time.time() - t0:.0f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
