"""One characterisation measurement = one ngspice transient of the extracted
cell, judged in Python from its waveforms. Every function here is a job the
pool in char/char.py can run on its own core.

Conventions (Liberty thresholds, as the kit's library):
  * delays 50 % in to 50 % out; transitions 20-80 %; an input slew s is a
    linear ramp whose 20-80 % time is s (full edge s / 0.6);
  * the cell has its own supply (VDUT) so the energy drawn by the cell is
    measured apart from the stimulus; internal energy of an output edge is the
    cell's supply energy in a window after the causing input edge, minus
    leakage over the window, minus C_load*VDD^2 for a rising output (the
    charge the load takes from the supply; tools add 1/2 C V^2 per toggle as
    switching power);
  * leakage is the mean supply current in a quiet window times VDD.
"""
from __future__ import annotations

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sim"))
import spice  # noqa: E402
from spice import crossings, value_at  # noqa: E402

SLEWS = [0.01e-9, 0.03e-9, 0.08e-9, 0.2e-9, 0.5e-9]       # 20-80 % input transition
LOADS_X1 = [1e-15, 3e-15, 8e-15, 20e-15, 50e-15]          # scaled by the cell's drive
CONSTRAINT_SLEWS = [0.03e-9, 0.5e-9]                      # clock and data slews for setup/hold
PERIOD = 2e-9                                              # clock period of the sequential benches
DATA_AFTER = 0.2e-9                                        # data changes this long after a clock rise
WINDOW = 0.9e-9                                            # energy window after a clock edge
COMB_WINDOW = 1.9e-9                                       # ... after a combinational input edge (setf is slow)
CONSTRAINT_PERIOD = 4e-9                                   # room for a slow data path (tmr_tspc_dff's D filter)
SEEN_AFTER = {"dff": 0, "div23": 2}                        # clock rises a sampled input takes to reach the output
RESOLUTION = 2e-12                                         # bisection resolution of constraints
NARROWEST = 5e-12                                          # narrowest clock phase the pulse-width search tries


def loads(drive: int):
    return [c * drive for c in LOADS_X1]


def full_edge(slew: float) -> float:
    return slew / 0.6


class Bench:
    """Deck pieces for one cell at one corner from one netlist file."""

    def __init__(self, spec, corner, netlist):
        self.spec, self.c, self.netlist = spec, corner, netlist
        name, pins, self.subckt = spice.read_subckt(netlist, spec.name)
        if pins[:len(spec.pins)] != spec.pins:
            raise spice.SimError(f"{netlist}: pins {' '.join(pins)} differ from the schematic's {' '.join(spec.pins)}")
        self.pins = pins

    def instance(self, name, nets, supply="vdut"):
        conn = {**{p: f"{name.lower()}_{p.lower()}" for p in self.pins}, "VDD": supply, "VSS": "0", **nets}
        return f"{name} " + " ".join(conn[p] for p in self.pins) + f" {self.spec.name}"

    def level(self, bit):
        return self.c.vdd if bit else 0.0

    def ramp_points(self, edges, start_bit, slew):
        """PWL through `edges` [(t50, new_bit)] centred on their 50 % time;
        `slew` is one slew for all, or a list with one per edge."""
        slews = slew if isinstance(slew, list) else [slew] * len(edges)
        pts, bit = [(0.0, self.level(start_bit))], start_bit
        for (t, nb), sl in zip(edges, slews):
            e = full_edge(sl)
            pts += [(t - e / 2, self.level(bit)), (t + e / 2, self.level(nb))]
            bit = nb
        return spice.pwl(pts)

    def clock_edges(self, first_rise, n, period=PERIOD, high=None):
        high = period / 2 if high is None else high
        out = []
        for k in range(n):
            out += [(first_rise + k * period, 1), (first_rise + k * period + high, 0)]
        return out

    def run(self, body, probes, tstop, tmax=2e-12):
        deck = spice.build_deck(self.c, [self.subckt], "\n".join(body + [f"VDUT vdut 0 {self.c.vdd}"]),
                                probes, tstop, tmax)
        return spice.run_deck(deck)


# ------------------------------------------------------------ waveform judges

def edge_after(t, v, level, rising, after, before=None):
    xs = crossings(t, v, level, rising, after)
    xs = [x for x in xs if before is None or x < before]
    return xs[0] if xs else None


def transition(t, v, vdd, t50, rising):
    """20-80 % time of the output edge whose 50 % crossing is at t50."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    a = [x for x in crossings(t, v, lo if rising else hi, rising) if x <= t50]
    b = [x for x in crossings(t, v, hi if rising else lo, rising) if x >= t50]
    if not a or not b:
        return None
    return b[0] - a[-1]


def charge(t, i, t0, t1):
    """Integral of i over [t0, t1] (trapezoids on the simulator's points)."""
    q, prev_t, prev_i = 0.0, t0, value_at(t, i, t0)
    for tt, ii in zip(t, i):
        if tt <= t0:
            continue
        if tt >= t1:
            break
        q += 0.5 * (ii + prev_i) * (tt - prev_t)
        prev_t, prev_i = tt, ii
    q += 0.5 * (value_at(t, i, t1) + prev_i) * (t1 - prev_t)
    return q


def mean_current(t, i, t0, t1):
    return charge(t, i, t0, t1) / (t1 - t0)


# ------------------------------------------------------------ arc tables

def _edge_figures(w, c, rel, out, rel_edges, load, slew, vsrc="i(vdut)", window=WINDOW, clocked=False):
    """For every output edge: (rising, delay, transition, internal energy, t_rel);
    an edge counts when it comes within `window` of its input edge and before
    the next input edge (for a clock: the next edge of the same direction, as
    a slow clock's other edge may come before the output has switched)."""
    t, v, i = w["time"], w[f"v({out})"], w[vsrc]
    leak_i = -mean_current(t, i, rel_edges[0][0] - 0.35e-9, rel_edges[0][0] - full_edge(slew))
    res = []
    for k, (tr, bit) in enumerate(rel_edges):
        if clocked and not bit:   # rising-edge cells: a clock fall changes no output
            continue
        later = [e for e in rel_edges[k + 1:] if not clocked or e[1] == bit] + [(t[-1] + 1, None)]
        end = min(later[0][0] - full_edge(slew) / 2, tr + window)
        for rising in (True, False):
            x = edge_after(t, v, c.mid, rising, tr, end)
            if x is None:
                continue
            tt = transition(t, v, c.vdd, x, rising)
            t0 = tr - full_edge(slew) / 2
            e = -charge(t, i, t0, end) * c.vdd - leak_i * c.vdd * (end - t0)
            if rising:
                e -= load * c.vdd ** 2
            res.append((rising, x - tr, tt, e, tr))
    return res, leak_i * c.vdd


def comb_point(b, arc, slew, load):
    """One (slew, load) point of a combinational arc: input rises at 0.3 ns and
    falls at 2.3 ns, side inputs held at the sensitising values."""
    pin, out, sense, side = arc
    edges = [(0.3e-9, 1), (2.3e-9, 0)]
    nets = {out: "out", pin: "rel"}
    body = [f"VREL rel 0 {b.ramp_points(edges, 0, slew)}"]
    for p, bit in side.items():
        nets[p] = f"s_{p.lower()}"
        body.append(f"VS{p} s_{p.lower()} 0 {b.level(bit)}")
    body += [b.instance("XDUT", nets), f"CL out 0 {load:.4e}"]
    w = b.run(body, ["v(rel)", "v(out)", "i(vdut)", "i(vrel)"], 4.3e-9)
    figs, _ = _edge_figures(w, b.c, "rel", "out", edges, load, slew, window=COMB_WINDOW)
    r = _arc_record(figs)
    # input capacitance: charge the source gives the pin on each edge
    t, i = w["time"], w["i(vrel)"]
    e = full_edge(slew)
    r["cap_rise"] = abs(charge(t, i, edges[0][0] - e, edges[0][0] + e + 0.3e-9)) / b.c.vdd
    r["cap_fall"] = abs(charge(t, i, edges[1][0] - e, edges[1][0] + e + 0.3e-9)) / b.c.vdd
    return r


def _arc_record(figs):
    r = {}
    for rising, d, tt, e, _ in figs:
        k = "rise" if rising else "fall"
        if d is not None and (f"cell_{k}" not in r or d > r[f"cell_{k}"]):
            r[f"cell_{k}"], r[f"{k}_transition"], r[f"{k}_energy"] = d, tt, e
    missing = [k for k in ("cell_rise", "cell_fall") if k not in r or r[k.replace("cell_", "") + "_transition"] is None]
    if missing:
        raise spice.SimError(f"no complete output edge for {', '.join(missing)}")
    return r


def seq_stimulus(b, slew, mode_con=None):
    """Clock and data for a register/divider: 6 clock cycles of PERIOD from
    0.5 ns. dff: D = 0,1,0,0,1,1 for rises 0..5, each value applied DATA_AFTER
    past the previous rise (past hold, with most of a period of setup), so Q
    rises once, falls once and holds at least once per clock level."""
    clk = b.clock_edges(0.5e-9, 6)
    pattern = [0, 1, 0, 0, 1, 1]
    ed, prev = [], 0
    for k, bit in enumerate(pattern):
        if bit != prev:
            ed.append((0.5e-9 + (k - 1) * PERIOD + DATA_AFTER, bit))
        prev = bit
    body, nets = clock_and_data(b, clk, slew, ed, 0, 0.08e-9, mode_con)
    return body, nets, clk


def clock_and_data(b, clk, clk_slew, dff_edges, dff_start, dff_slew, con=1):
    """Sources of a register/toggle/divider bench: VCLK on net clk through the
    clock edges `clk`; a dff's D (net dat) through `dff_edges` from
    `dff_start`; a divider's CON (net dat) held at `con`. Returns (body,
    nets), nets mapping the cell's clock, data and output pins (out)."""
    s = b.spec
    body = [f"VCLK clk 0 {b.ramp_points(clk, 0, clk_slew)}"]
    nets = {s.clock: "clk", s.outputs[0]: "out"}
    if s.kind == "dff":
        body.append(f"VD dat 0 {b.ramp_points(dff_edges, dff_start, dff_slew)}")
        nets[s.data] = "dat"
    elif s.kind == "div23":
        body.append(f"VD dat 0 {b.level(con)}")
        nets[s.data] = "dat"
    return body, nets


def seq_point(b, slew, load):
    """One (slew, load) point of CLK -> Q (or IN -> OUT, worst of both
    div23 modes); also clock-pin energies (edges without output change),
    leakage per state and pin capacitances at this point."""
    s = b.spec
    modes = [0, 1] if s.kind == "div23" else [None]
    recs = []
    tstop = 0.5e-9 + 6 * PERIOD
    for mode in modes:
        body, nets, clk = seq_stimulus(b, slew, mode)
        body += [b.instance("XDUT", nets), f"CL out 0 {load:.4e}"]
        probes = ["v(clk)", "v(out)", "i(vdut)", "i(vclk)"] + (["i(vd)"] if s.kind == "dff" else [])
        w = b.run(body, probes, tstop, tmax=5e-12)
        skip = 2 if s.kind != "dff" else 1          # power-up state settles
        figs, leak = _edge_figures(w, b.c, "clk", "out", clk[2 * skip:], load, slew,
                                   window=PERIOD - full_edge(slew), clocked=True)
        recs.append((w, figs, leak, clk[2 * skip:]))
    r = _worst_edges([f for _, figs, _, _ in recs for f in figs], s, "seen")
    # clock-pin energy on edges that change no output, caps
    w, figs, _, clk = recs[-1]
    t = w["time"]
    r.update(_clock_pin(b, t, w["i(vdut)"], w["i(vclk)"], clk, (tstop, None), {f[4] for f in figs}, slew))
    if "i(vd)" in w:
        r["data_cap"] = max(abs(charge(t, w["i(vd)"], tr - 0.1e-9, tr + 0.3e-9))
                            for tr in (0.5e-9 + DATA_AFTER, 2.5e-9 + DATA_AFTER, 6.5e-9 + DATA_AFTER)) / b.c.vdd
    return r


# The whole CLK -> Q table in one run per divider mode (seq_table): two
# settling cycles, then for each input slew a lead-in cycle (so that the
# clock fall before the first measured rise has that slew too) and a group of
# measured cycles (a toggle: Q rises and falls; a register: D = 1, 0, 0, 1
# with Q = 1 before, so Q holds high, falls, holds low and rises; a 2/3 cell:
# one output period); one instance of the cell per load, each with its own
# clock source, D source and supply.
SETTLE_CYCLES = 2
DFF_GROUP = [1, 0, 0, 1]


def _group_cycles(b, con):
    if b.spec.kind == "dff":
        return len(DFF_GROUP)
    return 3 if (b.spec.kind == "div23" and con) else 2


def seq_table(b, con=None):
    """{(slew index, load index): record} of CLK -> Q (IN -> OUT at CON = con
    for a 2/3 cell) for every table point, from one run: the clock's edges
    take each slew in turn (a group of cycles per slew after SETTLE_CYCLES),
    and each load has an instance of its own (own clock source, D source and
    supply, so pin charges and supply energy are per point). A record holds
    what seq_point measures at one point: the worst output edges, clock-pin
    energies on edges that change no output, clock (and D) pin capacitance."""
    s = b.spec
    n = _group_cycles(b, con)
    loads_ = loads(s.drive)
    slews = [SLEWS[0]] * SETTLE_CYCLES + [sl for sl in SLEWS for _ in range(1 + n)]
    cycles = len(slews)
    clk = b.clock_edges(0.5e-9, cycles)
    clk_slews = [sl for sl in slews for _ in (0, 1)]
    # a register's D: 1 while settling and in each lead-in (Q = 1), then the
    # group pattern; each value applied DATA_AFTER past the rise before the
    # one that samples it
    d_at = [1] * SETTLE_CYCLES + ([1] + DFF_GROUP) * len(SLEWS)
    d_edges = [(0.5e-9 + (k - 1) * PERIOD + DATA_AFTER, d_at[k]) for k in range(1, cycles)
               if d_at[k] != d_at[k - 1]]
    body, probes = [], []
    for j, load in enumerate(loads_):
        nets = {s.clock: f"clk{j}", s.outputs[0]: f"out{j}"}
        body.append(f"VCLK{j} clk{j} 0 {b.ramp_points(clk, 0, clk_slews)}")
        if s.kind == "dff":
            body.append(f"VD{j} dat{j} 0 {b.ramp_points(d_edges, d_at[0], 0.08e-9)}")
            nets[s.data] = f"dat{j}"
            probes.append(f"i(vd{j})")
        elif s.kind == "div23":
            body.append(f"VD{j} dat{j} 0 {b.level(con)}")
            nets[s.data] = f"dat{j}"
        body += [b.instance(f"XDUT{j}", nets, supply=f"vdut{j}"), f"VDUT{j} vdut{j} 0 {b.c.vdd}",
                 f"CL{j} out{j} 0 {load:.4e}"]
        probes += [f"v(out{j})", f"i(vdut{j})", f"i(vclk{j})"]
    tstop = 0.5e-9 + cycles * PERIOD
    deck = spice.build_deck(b.c, [b.subckt], "\n".join(body), probes, tstop, tmax=5e-12)
    w = spice.run_deck(deck)
    t = w["time"]
    out = {}
    for i, slew in enumerate(SLEWS):
        first = SETTLE_CYCLES + i * (1 + n) + 1
        grp = clk[2 * first:2 * (first + n)]
        after = clk[2 * (first + n)] if first + n < cycles else (tstop, None)
        d_grp = [e for e in d_edges if grp[0][0] <= e[0] < after[0]]
        for j, load in enumerate(loads_):
            sub = {"time": t, "v(out)": w[f"v(out{j})"], "i(vdut)": w[f"i(vdut{j})"]}
            figs, _ = _edge_figures(sub, b.c, "clk", "out", grp, load, slew,
                                    window=PERIOD - full_edge(slew), clocked=True)
            r = _worst_edges(figs, s, f"at slew {slew:g}, load {load:g}")
            r.update(_clock_pin(b, t, w[f"i(vdut{j})"], w[f"i(vclk{j})"], grp, after, {f[4] for f in figs}, slew))
            if s.kind == "dff":
                r["data_cap"] = max(abs(charge(t, w[f"i(vd{j})"], te - 0.1e-9, te + 0.3e-9)) for te, _ in d_grp) / b.c.vdd
            out[(i, j)] = r
    return out


def _worst_edges(figs, spec, where):
    """cell_rise/fall with the transition and energy of the slowest output
    edge of each direction among `figs` (_edge_figures)."""
    r = {}
    for rising in (True, False):
        k = "rise" if rising else "fall"
        cand = [f for f in figs if f[0] == rising]
        if not cand:
            raise spice.SimError(f"{spec.name}: no {k} edge of {spec.outputs[0]} {where}")
        worst = max(cand, key=lambda f: f[1])
        r[f"cell_{k}"], r[f"{k}_transition"], r[f"{k}_energy"] = worst[1], worst[2], worst[3]
    return r


def _clock_pin(b, t, i_dut, i_clk, edges, after, caused, slew):
    """Clock-pin energies (mean per rising and falling clock edge that changes
    no output: supply charge in its window less leakage) and the clock pin's
    capacitance (the most charge the clock source gives it on one edge). An
    edge direction that always changes the output (a toggle's rise) has no
    clock-pin energy of its own: its energy is the clock-to-output arc's, and
    the figure is None (the Liberty leaves it out), never 0."""
    e_rise, e_fall = [], []
    for (tr, bit), nxt in zip(edges, edges[1:] + [after]):
        if tr in caused:
            continue
        end = min(nxt[0] - full_edge(slew) / 2, tr + WINDOW)
        t0 = tr - full_edge(slew) / 2
        li = -mean_current(t, i_dut, t0 - 0.3e-9, t0)
        e = -charge(t, i_dut, t0, end) * b.c.vdd - li * b.c.vdd * (end - t0)
        (e_rise if bit else e_fall).append(e)
    e = full_edge(slew)
    if not e_rise and not e_fall:
        raise spice.SimError(f"{b.spec.name}: every clock edge changes the output: no clock-pin energy")
    return {"clock_rise_energy": sum(e_rise) / len(e_rise) if e_rise else None,
            "clock_fall_energy": sum(e_fall) / len(e_fall) if e_fall else None,
            "clock_cap": max(abs(charge(t, i_clk, tr - e, tr + e + 0.2e-9)) for tr, _ in edges) / b.c.vdd}


def seq_leakage(b):
    """Leakage power (W) per (clock level, output level) of a sequential cell:
    a slow clock (20 ns period) and the mean supply current over the last
    8 ns of every phase, when every internal node has settled."""
    slow = 20e-9
    clk = b.clock_edges(2e-9, 5, period=slow)
    # dff: D = 1, 1, 0, 0, 1: Q both ways in both clock phases
    ed = [(2e-9 + 1.5 * slow, 0), (2e-9 + 3.5 * slow, 1)]
    body, nets = clock_and_data(b, clk, 0.08e-9, ed, 1, 0.08e-9)
    body += [b.instance("XDUT", nets), "CL out 0 5e-15"]
    w = b.run(body, ["v(out)", "i(vdut)"], 2e-9 + 5 * slow, tmax=20e-12)
    t, v, i = w["time"], w["v(out)"], w["i(vdut)"]
    leak = {}
    for tr, bit in clk:
        q = b.c.logic(value_at(t, v, tr - 0.1e-9))
        if q is not None and tr > 5e-9:
            leak.setdefault(f"{1 - bit}{q}", []).append(-mean_current(t, i, tr - 8e-9, tr - 0.1e-9) * b.c.vdd)
    missing = sorted({"00", "01", "10", "11"} - set(leak))
    if missing:   # a state the bench never settled in has no measured leakage, not none
        raise spice.SimError(f"{b.spec.name}: leakage bench never settles in (clock, output) state(s) "
                             f"{', '.join(missing)}")
    return {k: sum(x) / len(x) for k, x in leak.items()}


def data_cap_div23(b):
    """CON pin capacitance of a divider: CON toggles between clock edges."""
    edges = [(1.5e-9 + k * PERIOD, k % 2 == 0) for k in range(4)]
    clk = b.clock_edges(0.5e-9, 5)
    body = [f"VCLK clk 0 {b.ramp_points(clk, 0, 0.08e-9)}",
            f"VD dat 0 {b.ramp_points([(t, int(x)) for t, x in edges], 0, 0.08e-9)}",
            b.instance("XDUT", {b.spec.clock: "clk", b.spec.data: "dat", b.spec.outputs[0]: "out"}),
            "CL out 0 5e-15"]
    w = b.run(body, ["i(vd)"], 0.5e-9 + 5 * PERIOD)
    t, i = w["time"], w["i(vd)"]
    return max(abs(charge(t, i, tt - 0.1e-9, tt + 0.3e-9)) for tt, _ in edges) / b.c.vdd


def comb_leakage(b, state):
    """Leakage power (W) of a combinational/tie/phys cell in one input state."""
    nets, body = {}, []
    for p, bit in state.items():
        nets[p] = f"s_{p.lower()}"
        body.append(f"VS{p} s_{p.lower()} 0 {b.level(bit)}")
    body.append(b.instance("XDUT", nets))
    deck = spice.build_deck(b.c, [b.subckt], "\n".join(body + [f"VDUT vdut 0 {b.c.vdd}"]),
                            ["i(vdut)"], 0, op_only=True)
    return abs(spice.run_deck(deck)["i(vdut)"][0]) * b.c.vdd


# ------------------------------------------------------------ constraints

def _sampled_outputs(b, w, clk_rises):
    t, v = w["time"], w["v(out)"]
    return [b.c.logic(value_at(t, v, tr + 0.75 * PERIOD)) for tr in clk_rises]


def _constraint_run(b, data_edges, start_bit, clk_slew, data_slew, last_edge):
    """Output samples after clock rises 0..last_edge (the run stops just after)."""
    s = b.spec
    clk = b.clock_edges(0.5e-9, last_edge + 1, period=CONSTRAINT_PERIOD)
    body = [f"VCLK clk 0 {b.ramp_points(clk, 0, clk_slew)}",
            f"VD dat 0 {b.ramp_points(data_edges, start_bit, data_slew)}",
            b.instance("XDUT", {s.clock: "clk", s.data: "dat", s.outputs[0]: "out"}), "CL out 0 5e-15"]
    w = b.run(body, ["v(out)"], 0.5e-9 + last_edge * CONSTRAINT_PERIOD + 0.8 * PERIOD, tmax=20e-12)
    return _sampled_outputs(b, w, [e[0] for e in clk if e[1] == 1])


# Where the data edge sits in the reference runs of a constraint bench, and
# the far ends of the setup and hold searches: this fraction of a period
# before or after the sampling clock edge (the data is then far from both
# clock edges).
FAR = 0.45
# Without an earlier answer, the hold search starts beside the setup result:
# for these cells setup + hold (the width of the sampling window) is a few
# ps, so the hold time is near -setup, within this width.
NEAR_WIDTH = 16e-12


def bisect(ok, good, bad, resolution=RESOLUTION, previous=None, near=None, near_width=NEAR_WIDTH,
           bad_fails=True):
    """The last passing point of the bisection of [good, bad], where ok(good)
    holds and ok(bad) does not, halved until the interval is at most
    `resolution` wide. With bad_fails=False, ok(bad) is not known: when it
    holds, the answer is `bad` itself.

    A start point gives the same answer with fewer runs, under the
    monotonicity that bisection assumes (every point on the good side of a
    passing point passes): the bisection's own interval around it, at the
    first level no wider than the start's width, is tested at both ends
    first, and no later midpoint whose outcome those ends imply is
    simulated. `previous` is an earlier answer of this same search (the
    committed Liberty value): its width is the last level's, so when it
    still holds the search costs two runs. `near` is an estimate good to
    `near_width`. A start that no longer holds costs its two runs and
    changes nothing else: the answer is always the full bisection's."""
    span = bad - good
    known = {good: True, bad: False} if bad_fails else {good: True}

    def test(x):
        for y, passed in known.items():
            if passed and (y - x) * span >= 0:      # a passing point at or beyond x
                return True
            if not passed and (x - y) * span >= 0:  # a failing point at or before x
                return False
        known[x] = ok(x)
        return known[x]

    start, width = None, None
    if previous is not None:
        last = abs(span)
        while last > resolution:
            last /= 2
        # the middle of the last interval beside the earlier answer, so that
        # rounding in the Liberty file cannot put it in the neighbouring one
        start, width = previous + 0.5 * last * (1 if span > 0 else -1), resolution
    elif near is not None:
        start, width = near, near_width
    if start is not None:
        g, b = good, bad
        while abs(g - b) > width:
            mid = 0.5 * (g + b)
            if (start - mid) * span >= 0:
                g = mid
            else:
                b = mid
        test(g)
        test(b)
    if not bad_fails and test(bad):   # implied by a failing start end, or run
        return bad
    while abs(good - bad) > resolution:
        mid = 0.5 * (good + bad)
        if test(mid):
            good = mid
        else:
            bad = mid
    return good


def _sampling_reference(b, data_rising, clk_slew, data_slew, rises):
    """The reference runs of a constraint bench: for clock rise k in `rises`
    in turn, the data pin changes once, FAR x period before and after rise
    k; the first k whose two output sequences differ is the rise that
    samples the data. {"k", "tk", "early", "late"}, or None when no k of
    `rises` does."""
    start = 0 if data_rising else 1
    far = FAR * CONSTRAINT_PERIOD
    seen = SEEN_AFTER[b.spec.kind]
    for k in rises:
        tk = 0.5e-9 + k * CONSTRAINT_PERIOD
        early = _constraint_run(b, [(tk - far, 1 - start)], start, clk_slew, data_slew, k + seen)
        late = _constraint_run(b, [(tk + far, 1 - start)], start, clk_slew, data_slew, k + seen)
        if None in early or None in late:
            raise spice.SimError(f"{b.spec.name}: output not at a logic level in the constraint bench")
        if early != late:
            return {"k": k, "tk": tk, "early": early, "late": late}
    return None


SAMPLING_RISES = range(2, 6)   # clock rises tried as the sampling one (from 2: the cell has settled)


def setup_hold(b, data_rising, clk_slew, data_slew, previous=None, sampling_rise=None):
    """Setup and hold time of the data pin for a data edge in one direction:
    {"setup": s, "hold": h, "k": sampling rise}.

    The data pin changes once, near clock rise k, the rise that samples it
    (_sampling_reference: the first rise from 2 on where the reference runs
    with the change FAR x period early and late differ). Setup: the
    smallest lead of the data edge before the clock edge that still gives
    the early sequence. Hold: the smallest lag after the clock edge that
    still gives the late sequence (may be negative). Both bisected to
    RESOLUTION between the reference offsets, which pass and fail by
    construction. `previous` ({"setup": s, "hold": h}, the committed
    Liberty's) starts each search beside its earlier answer; without it the
    hold search starts near -setup (bisect()). `sampling_rise`, the k found
    for the same cell and data direction at other slews, is tried first:
    which rise samples the data follows from the cell's state sequence after
    power-up, and the slews, with the data this far from any clock edge, do
    not change it; when its references do not differ, every rise is tried
    again."""
    start = 0 if data_rising else 1
    new = 1 - start
    ref = None
    if sampling_rise is not None:
        ref = _sampling_reference(b, data_rising, clk_slew, data_slew, [sampling_rise])
    ref = ref or _sampling_reference(b, data_rising, clk_slew, data_slew, SAMPLING_RISES)
    if ref is None:
        raise spice.SimError(f"{b.spec.name}: {b.spec.data} is never sampled in the constraint bench")
    far = FAR * CONSTRAINT_PERIOD
    seen = SEEN_AFTER[b.spec.kind]
    runs = {}

    def seq(offset):  # output samples with the data edge at tk + offset (each offset run once)
        if offset not in runs:
            runs[offset] = _constraint_run(b, [(ref["tk"] + offset, new)], start, clk_slew, data_slew, ref["k"] + seen)
        return runs[offset]

    # setup passes at -far (the early reference), hold at +far (the late one)
    prev = previous or {}
    setup_at = bisect(lambda x: seq(x) == ref["early"], -far, far,
                      previous=None if prev.get("setup") is None else -prev["setup"])
    hold = bisect(lambda x: seq(x) == ref["late"], far, -far, previous=prev.get("hold"), near=-setup_at)
    for name, got, end in (("setup", setup_at, -far), ("hold", hold, far)):
        if got == end:   # only the reference offset passes: the search's end, not a measurement
            raise spice.SimError(f"{b.spec.name}: {name} search ends at its reference offset "
                                 f"({FAR:g} x period): no narrower offset keeps the sequence")
    return {"setup": -setup_at, "hold": hold, "k": ref["k"]}


def setup_hold_table(b, data_rising, previous=None):
    """{(clock slew index, data slew index): {"setup": s, "hold": h}} for a
    data edge in one direction at every pair of CONSTRAINT_SLEWS, in one job
    so that the sampling rise found at the first pair is tried first at the
    others (setup_hold). `previous`: {(i, j): the committed answer}."""
    out, k = {}, None
    for i, cs in enumerate(CONSTRAINT_SLEWS):
        for j, ds in enumerate(CONSTRAINT_SLEWS):
            r = setup_hold(b, data_rising, cs, ds, (previous or {}).get((i, j)), k)
            k = r.pop("k")
            out[(i, j)] = r
    return out


def min_pulse_width(b, high, previous=None):
    """Narrowest clock high (or low) phase that keeps the output sequence of a
    normal 50 % clock, bisected to RESOLUTION (from beside `previous`, the
    committed Liberty's value, when there is one: bisect())."""
    s = b.spec
    n = 7

    def seq(width):
        edges = []
        for k in range(n):
            tr = 0.5e-9 + k * PERIOD
            edges += [(tr, 1), (tr + (width if high else PERIOD - width), 0)]
        ed = [(0.5e-9 + k * PERIOD + DATA_AFTER, (k + 1) % 2) for k in range(0, n)]
        body, nets = clock_and_data(b, edges, 0.03e-9, ed, 0, 0.03e-9)
        body += [b.instance("XDUT", nets), "CL out 0 5e-15"]
        w = b.run(body, ["v(out)"], 0.5e-9 + n * PERIOD, tmax=5e-12)
        return _sampled_outputs(b, w, [0.5e-9 + k * PERIOD for k in range(n)])[2:]

    ref = seq(PERIOD / 2)
    if None in ref or len(set(ref)) < 2:
        raise spice.SimError(f"{s.name}: the pulse-width bench's reference run does not switch its output")
    got = bisect(lambda width: seq(width) == ref, PERIOD / 2, NARROWEST, previous=previous, bad_fails=False)
    if got == NARROWEST:   # the search's end, not a measurement
        raise spice.SimError(f"{s.name}: a {'high' if high else 'low'} clock phase of {NARROWEST * 1e12:g} ps, "
                             "the narrowest tried, still keeps the output sequence")
    return got
