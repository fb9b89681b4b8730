#!/usr/bin/env python3
"""Average power of a clocked cell at a stated input rate, on its extracted
netlist: the figure a datasheet quotes beside the kit's toggle.

    python3 char/power.py CELL [--corner typ] [--freq 1e9] [--con 0|1]

The bench: the clock is an ideal source with 30 ps (20-80 %) edges at `freq`,
50 % duty; the output drives 5 fF; 6 input cycles settle, then 20 cycles are
measured. The kit reference `sg13g2_dfrbp_1` is wired as a toggle (Q_N to D,
RESET_B high) and gets the same source, load and window. Two figures, summed:

  * supply: VDD times the mean current of the cell's own supply (VDUT);
  * clock pin: the power the user's clock driver spends on the cell's clock
    pin. The pin is mostly gate capacitance; a CMOS clock driver charges it
    from its own supply and discharges it to ground, so every input cycle it
    draws the pin's charge Q from VDD and pays Q * VDD. None of that shows in
    the cell's supply, yet the user pays it: a cell that puts the clock on
    many gates directly (TSPC: 9 fF on tspc_tgl_x1's CLK, 40 fF on
    tmr_tspc_tgl_x1's) would look cheaper than a flop that buffers its clock
    inside (the kit flop: 2.8 fF in the kit's Liberty; its buffer's power
    is in its supply figure). So: clock pin = VDD * f * (charge into the pin
    while the driver pulls up, i.e. over the rising edge and the high half
    of each cycle), the current into the pin coming from the ideal source
    VCLK. Charge the pin sends back while the driver pulls down goes to
    ground and is no refund. For a linear capacitor this is C * VDD^2 * f.
    It is not the mean of v(clk) * i(clk) over whole cycles: an ideal source
    takes back on the falling edge the 1/2 C VDD^2 it stored on the rising
    edge, so that mean is only what the pin's current dissipates inside the
    cell (wire and channel resistance, Miller coupling into switching nodes):
    at typ 14 % of the figure here for tspc_tgl_x1, 12 % for
    tmr_tspc_tgl_x1, 24 % for the kit toggle (measured 2026-12-16).
  * total = supply + clock pin: what the cell costs its user's supplies.
The output period over the window (in input cycles) is measured too: it says
which operation the figures are the power of (a register whose D path is too
slow for the bench divides by more than 2).

Other pins: a register's D is fed from its output through an ideal inverter
(a controlled source, EINV), a divider's CON is a constant; neither's charge
is counted (the kit toggle's D is fed inside the bench from its own Q_N, so
that charge is in its supply). The clock source drives nothing but the pin.
"""
from __future__ import annotations

import argparse
import dataclasses
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(os.path.dirname(HERE), "sim")]
import spice  # noqa: E402
from measure import charge, full_edge, mean_current  # noqa: E402

KIT_TOGGLE = "sg13g2_dfrbp_1"
RATE = 1e9        # the stated input rate of every datasheet
SLEW = 0.03e-9
LOAD = 5e-15
SETTLE, CYCLES = 6, 20
BENCH = (f"ideal clock source, {SLEW * 1e12:.0f} ps 20-80 % edges, 50 % duty; output load {LOAD * 1e15:.0f} fF; "
         f"{SETTLE} cycles settle, mean over the next {CYCLES}; extracted netlist (R+C, pre_layout=0). "
         "supply = VDD x mean current of the cell's supply; clock_pin = VDD x f x charge into the clock pin "
         "over the rising edge and high half of each cycle (what a CMOS clock driver draws from its supply); "
         "total = supply + clock_pin. A register's D is fed by an ideal inverter from its output, a divider's "
         "CON is held at VDD (counted in neither); the kit's sg13g2_dfrbp_1 is a toggle (Q_N to D, RESET_B high).")


@dataclasses.dataclass(frozen=True)
class Power:
    supply_w: float       # from the cell's own VDD
    clock_pin_w: float    # from the clock driver's VDD, into the clock pin
    clock_pin: str        # the pin the clock source drives
    rate_hz: float
    bench: str            # this run's wiring, one line
    # measured output period in input cycles (None: fewer than two output
    # rises): says which operation the figure is the power of (2 for a
    # toggle, 3 for div23 with CON = 1; anything else is not that operation)
    output_period_cycles: float | None

    @property
    def total_w(self):
        return self.supply_w + self.clock_pin_w


def connections(cell, pins, con):
    """Net of every pin: the clock on 'clk', the divided output on 'out'."""
    if cell == KIT_TOGGLE:
        return {"CLK": "clk", "Q": "q", "Q_N": "out", "D": "out", "RESET_B": "vdut"}
    nets = {"CLK": "clk", "IN": "clk", "Q": "out", "OUT": "out", "D": "out_b", "CON": "con"}
    return {p: nets[p] for p in pins if p in nets}


def power(cell, corner_name="typ", freq=RATE, con=1, build=None) -> Power:
    c = spice.corner(corner_name)
    netlist = spice.extracted_path(cell, build)
    name, pins, sub = spice.read_subckt(netlist)
    nets = {**connections(cell, pins, con), "VDD": "vdut", "VSS": "0"}
    missing = [p for p in pins if p not in nets]
    if missing:
        raise spice.SimError(f"{cell}: power bench has no net for pin(s) {' '.join(missing)}")
    clock_pins = [p for p in pins if nets[p] == "clk"]
    if len(clock_pins) != 1:
        # the clock source's current must be the charge of exactly one pin
        raise spice.SimError(f"{cell}: power bench needs exactly one clock pin, has {clock_pins}")
    out_pins = [p for p in pins if nets[p] == "out" and p != "D"]
    period = 1 / freq
    e = full_edge(SLEW)
    # first rise starts at t = period; rise e, high until period/2, fall e: the
    # driver pulls up over [k T, k T + T/2) and down over the rest of cycle k
    body = [f"VCLK clk 0 PULSE(0 {c.vdd} {period:.6e} {e:.6e} {e:.6e} {period / 2 - e:.6e} {period:.6e})",
            f"VCON con 0 {c.vdd * con}", f"VDUT vdut 0 {c.vdd}",
            f"X1 {' '.join(nets[p] for p in pins)} {name}", f"CL out 0 {LOAD}"]
    if "D" in pins and cell != KIT_TOGGLE:   # a register: D fed from its own output, inverted
        body += [f"EINV out_b 0 VOL = '{c.vdd} - V(out)'"]
    tstop = (SETTLE + CYCLES + 1) * period
    w = spice.run_deck(spice.build_deck(c, [sub], "\n".join(body), ["i(vdut)", "i(vclk)", "v(out)"], tstop, tmax=5e-12))
    t = w["time"]
    t0 = (SETTLE + 1) * period    # a clock rise starts here
    supply = -mean_current(t, w["i(vdut)"], t0, t0 + CYCLES * period) * c.vdd
    # ngspice's i(vclk) is the current into the source's + node: out of it into the pin is -i
    into_pin = [-x for x in w["i(vclk)"]]
    q_up = sum(charge(t, into_pin, t0 + k * period, t0 + (k + 0.5) * period) for k in range(CYCLES))
    rises = [x for x in spice.crossings(t, w["v(out)"], c.mid, True, after=t0) if x <= t0 + CYCLES * period]
    out_period = round((rises[-1] - rises[0]) / (len(rises) - 1) / period, 2) if len(rises) > 1 else None
    wiring = {"Q_N": "Q_N to D (toggle), RESET_B high", "D": "D = not(output) by an ideal inverter",
              "CON": f"CON at {'VDD' if con else 'VSS'}"}
    bench = "; ".join([f"ideal clock into {clock_pins[0]}, {SLEW * 1e12:.0f} ps 20-80 % edges, 50 % duty",
                       f"{LOAD * 1e15:.0f} fF on {out_pins[0]}"] + [wiring[p] for p in wiring if p in pins] +
                      [f"{SETTLE} cycles settle, mean of the next {CYCLES}", "extracted (R+C, pre_layout=0)"])
    return Power(supply, c.vdd * q_up / (CYCLES * period), clock_pins[0], freq, bench, out_period)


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
    print(f"{a.cell} {a.corner} {a.freq / 1e9:g} GHz: supply {p.supply_w * 1e6:.2f} uW, "
          f"clock pin {p.clock_pin_w * 1e6:.2f} uW, total {p.total_w * 1e6:.2f} uW; "
          f"output period {p.output_period_cycles} input cycles")


if __name__ == "__main__":
    main()
