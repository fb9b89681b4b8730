"""Writes docs/cells/<cell>.md for every library cell: its function and
behaviour (below), and from the hand-written netlist its pins, devices with
sizes and, for TMR cells, the devices of each storage copy.
usage: cell_docs.py [--out DIR]"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cellinfo  # noqa: E402

# Behaviour and the reason for the sizes, per cell. The function line itself
# comes from the netlist header, so the two cannot drift apart.
BEHAVIOUR = {
    "inv_x1": ("| A | Y |\n|---|---|\n| 0 | 1 |\n| 1 | 0 |",
               "NMOS 0.74 / PMOS 1.12 um, as the kit's sg13g2_inv_1, so that the delays compare (KIT-NOTES: 45/52 ps extracted)."),
    "inv_x4": ("| A | Y |\n|---|---|\n| 0 | 1 |\n| 1 | 0 |", "Four inv_x1 in parallel, drawn as four fingers."),
    "buf_x2": ("| A | X |\n|---|---|\n| 0 | 0 |\n| 1 | 1 |", "x1 input stage (small input load) into an x2 output stage."),
    "buf_x8": ("| A | X |\n|---|---|\n| 0 | 0 |\n| 1 | 1 |", "x2 stage into an x8 stage: a fan-out of four between stages."),
    "tiehi": ("H = 1", "Minimum devices: the output only has to hold a gate."),
    "tielo": ("L = 0", "Minimum devices: the output only has to hold a gate."),
    "tap": ("No logic: p-tap to VSS and n-tap to VDD.", "-"),
    "fill1": ("No logic.", "-"), "fill2": ("No logic.", "-"), "fill4": ("No logic.", "-"),
    "decap": ("No logic: MOS gate capacitance between VDD and VSS.", "Widest single fingers the row takes."),
    "maj3_x1": ("| A B C | Y |\n|---|---|\n| 000 001 010 100 | 0 |\n| 011 101 110 111 | 1 |",
                "Mirror gate 0.74/1.12 (two in series each way); output stage x1."),
    "maj3_x2": ("| A B C | Y |\n|---|---|\n| 000 001 010 100 | 0 |\n| 011 101 110 111 | 1 |",
                "As maj3_x1 with the output stage doubled (1.48/2.24)."),
    "setf_x1": ("Y = A after A has been stable for the delay-chain delay. Pulses on A narrower than "
                "the filtered width (stated at typ and slow in docs/datasheets/setf_x1.md) never reach Y.",
                "Delay inverters at the narrowest contacted width (0.30 um) to make the delay long in little area; "
                "C-element 0.74/1.12; keeper 0.30/0.30 so that the C-element always wins, its pull-down two 0.30 um NMOS in series so that "
                "the PMOS-stack side of the C-element overpowers it as easily as the NMOS side overpowers its PMOS: "
                "high and low pulses are filtered alike."),
    "cqual_x1": ("| CON A B | CONQ |\n|---|---|\n| 1 0 0 | 1 |\n| any other | 0 |",
                 "Three PMOS in series at 1.68 um (two fingers each) against single NMOS 0.74."),
    "tspc_dff_x1": ("Q(n+1) = D at each CLK rise. Internal X, Y, QB are dynamic nodes: the cell needs a running clock "
                    "(it is a divider register, not a retention flop).",
                    "0.74/1.12 throughout: the stacked stages switch at the same strength as an inverter of that size."),
    "tspc_tgl_x1": ("Q toggles at every CLK rise: f(Q) = f(CLK)/2, sequence 0 1 0 1 ...",
                    "As tspc_dff_x1 with QB fed back to the first stage."),
    "div23_x1": ("CON = 0: OUT period = 2 IN periods (Q_B 0 1 0 1). CON = 1: 3 IN periods (Q_B 0 1 1 0 1 1); "
                 "QA (= Q_A, Reg A's stage 3) is 1 for one cycle in three and holds Reg B high one extra cycle.",
                 "0.74/1.12 except Reg B: its clocked NOR's three series PMOS are 2.0 um (two fingers) and its "
                 "stage 2/3 NMOS 1.0 um, because the /3 loop (QA into Reg B's NOR) sets fmax; CON sits in Reg A's "
                 "stage-2 evaluate stack so that QA needs no inverter before Reg B."),
    "tmr_tspc_dff_x1": ("Q(n+1) = D at each CLK rise, as tspc_dff_x1, with D passed through a SET filter "
                        "(as setf_x1) so a transient on the shared D cannot be captured by all three copies. "
                        "A strike on one copy is outvoted; that copy is rewritten at the next CLK rise. "
                        "Transients on the voter reach Q as a glitch: filter Q downstream with setf_x1 where it matters.",
                        "Copies as tspc_dff_x1; voter mirror 0.74/1.12."),
    "tmr_tspc_tgl_x1": ("Q toggles at every CLK rise. Each copy's first stage is a clocked majority gate of the "
                        "three QB nodes: every copy toggles from the voted state, so a struck copy is back in step "
                        "one CLK rise later. No node is shared between the copies' feedback paths, so no internal "
                        "transient filter is needed; a strike on the output voter shows as a glitch on Q only.",
                        "0.74/1.12; the clocked majority stage has three PMOS in series when precharging X."),
    "div23_tmr_x1": ("As div23_x1 in both modes, with Reg B storing Q_B itself (QB0..2). Each copy reads Q_B "
                     "through its own majority voter of the three copies' QB nodes (mirror: voted !Q_B for Reg A, "
                     "its inverter: voted Q_B for Reg B), so a struck copy is pulled back at the next IN rise and "
                     "no voter feeds two copies. Reg B's first stage reads Reg A's QAb node directly, so there is "
                     "no Q_A inverter. CON and IN are shared: filter CON upstream (setf_x1) where it can be struck.",
                     "As div23_x1, plus one voter (mirror + inverter, 0.74/1.12) per copy."),
}


def parse(netlist):
    header, devices, pins, copies = [], [], [], {}
    for ln in open(netlist):
        w = ln.split()
        if not w:
            continue
        if w[0] == "*" and len(w) > 1 and w[1] == "birdiv:":
            if w[2] == "copy":
                copies[w[3]] = w[4:]
        elif w[0].startswith("*") and not devices and not pins:
            header.append(ln[1:].strip())
        elif w[0].lower() == ".subckt":
            pins = w[2:]
        elif re.match(r"[MmXx]", w[0]):
            kv = dict(p.split("=", 1) for p in w[6:] if "=" in p)
            devices.append((w[0], w[5], w[1], w[2], w[3], kv.get("W", "?"), kv.get("L", "?")))
    return header, pins, devices, copies


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=os.path.join(cellinfo.REPO, "docs", "cells"))
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    for cell in cellinfo.library_cells():
        header, pins, devices, copies = parse(os.path.join(cellinfo.REPO, "cells", cell + ".net"))
        behaviour, sizes = BEHAVIOUR[cell]
        lines = [f"# {cell}", "", "Generated by verify/cell_docs.py from cells/%s.net; edit those." % cell, "",
                 "## Function", "", " ".join(header), "", behaviour, "",
                 "## Pins", "", ", ".join(pins), "",
                 "## Schematic (cells/%s.net, the LVS reference)" % cell, ""]
        if devices:
            lines += ["| device | type | drain | gate | source | W | L |", "|---|---|---|---|---|---|---|"]
            lines += [f"| {d[0]} | {d[1]} | {d[2]} | {d[3]} | {d[4]} | {d[5]} | {d[6]} |" for d in devices]
        else:
            lines += ["No devices."]
        lines += ["", "## Sizes", "", sizes, ""]
        if copies:
            lines += ["## Storage copies", "", "Kept at least tmr_separation (docs/template.md) apart by the placer:", ""]
            lines += [f"- {name}: {' '.join(devs)}" for name, devs in copies.items()]
            lines += [""]
        with open(os.path.join(a.out, cell + ".md"), "w") as f:
            f.write("\n".join(lines))
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
