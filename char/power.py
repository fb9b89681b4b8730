#!/usr/bin/env python3
"""Average supply power of a clocked cell at a stated input rate, on its
extracted netlist: the figure a datasheet quotes beside the kit's toggle.

    python3 char/power.py CELL [--corner typ] [--freq 1e9] [--con 0|1]

The clock is an ideal source with 30 ps (20-80 %) edges at `freq`, 50 % duty;
the output drives 5 fF. Power is VDD times the mean current of the cell's own
supply over 20 input cycles after 6 cycles of settling. The kit reference
`sg13g2_dfrbp_1` is wired as a toggle (Q_N to D, RESET_B high)."""
from __future__ import annotations

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(os.path.dirname(HERE), "sim")]
import spice  # noqa: E402
from measure import full_edge, mean_current  # noqa: E402

KIT_TOGGLE = "sg13g2_dfrbp_1"
RATE = 1e9        # the stated input rate of every datasheet
SLEW = 0.03e-9
LOAD = 5e-15
SETTLE, CYCLES = 6, 20


def connections(cell, pins, con):
    """Net of every pin: the clock on 'clk', the divided output on 'out'."""
    if cell == KIT_TOGGLE:
        return {"CLK": "clk", "Q": "q", "Q_N": "out", "D": "out", "RESET_B": "vdut"}
    nets = {"CLK": "clk", "IN": "clk", "Q": "out", "OUT": "out", "D": "out_b", "CON": "con"}
    return {p: nets[p] for p in pins if p in nets}


def power(cell, corner_name="typ", freq=RATE, con=1, build=None):
    c = spice.corner(corner_name)
    netlist = spice.extracted_path(cell, build)
    name, pins, sub = spice.read_subckt(netlist)
    nets = {**connections(cell, pins, con), "VDD": "vdut", "VSS": "0"}
    missing = [p for p in pins if p not in nets]
    if missing:
        raise spice.SimError(f"{cell}: power bench has no net for pin(s) {' '.join(missing)}")
    period = 1 / freq
    e = full_edge(SLEW)
    body = [f"VCLK clk 0 PULSE(0 {c.vdd} {period:.6e} {e:.6e} {e:.6e} {period / 2 - e:.6e} {period:.6e})",
            f"VCON con 0 {c.vdd * con}", f"VDUT vdut 0 {c.vdd}",
            f"X1 {' '.join(nets[p] for p in pins)} {name}", f"CL out 0 {LOAD}"]
    if "D" in pins and cell != KIT_TOGGLE:   # a register: D fed from its own output, inverted
        body += [f"EINV out_b 0 VOL = '{c.vdd} - V(out)'"]
    tstop = (SETTLE + CYCLES + 1) * period
    w = spice.run_deck(spice.build_deck(c, [sub], "\n".join(body), ["i(vdut)"], tstop, tmax=5e-12))
    t0 = (SETTLE + 1) * period
    return -mean_current(w["time"], w["i(vdut)"], t0, t0 + CYCLES * period) * c.vdd


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--freq", type=float, default=RATE)
    ap.add_argument("--con", type=int, default=1)
    a = ap.parse_args()
    try:
        p = power(a.cell, a.corner, a.freq, a.con)
    except spice.SimError as e:
        sys.exit(f"power: {e}")
    print(f"{a.cell} {a.corner} {a.freq / 1e9:g} GHz: {p * 1e6:.2f} uW")


if __name__ == "__main__":
    main()
