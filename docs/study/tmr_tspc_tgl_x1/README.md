# tmr_tspc_tgl_x1: alternatives tried for issue 14 (not library cells)

Issue 14 asks for a TMR toggle that holds every strike of the protocol at a
rated clock at least the kit toggle's fmax (3.20 GHz typ, 1.94 GHz slow on
the standard bench). Today's cell is rated at 1.352 GHz typ and 0.839 GHz
slow (reports/qcrit.md); its extracted standard-bench fmax is 1.734 / 1.065
GHz (reports/ftoggle.md), its schematic's 3.59 / 2.22 GHz (below): the
layout costs it half its speed.

The netlists here are today's schematic with one change each (the first
lines of each file say which). Standard-bench fmax of the schematics
(pre-layout models), `python3 char/ftoggle.py tmr_tspc_tgl_x1 --corner C
--netlist docs/study/tmr_tspc_tgl_x1/V.net` at commit f342078 (the
base row: `--netlist cells/tmr_tspc_tgl_x1.net`):

| variant | change | devices | fmax typ GHz | fmax slow GHz | one-row layout |
|---|---|---:|---:|---:|---|
| base | today's cell | 61 | 3.59 | 2.22 | routes, 24.00 um wide |
| v1_rot | voter inputs rotated per copy (QB loads even) | 61 | 3.59 | not run | not tried |
| v4_ckbuf | two-inverter clock buffer per copy | 73 | 4.12 | not run | does not route (gather, compact; 59 slots) |
| v5_sbuf | each QB buffered by two inverters for the voters | 73 | 3.59 | not run | not tried |
| v2_rot_ckbuf | v1 + v4 | 73 | 4.20 | 2.63 | does not route (gather, compact; 59 slots) |
| v3_rot_ckbuf_sbuf | v1 + v4 + v5 | 85 | 4.74 | 2.97 | does not route (gather, compact, gather spread 2 and 4; 73-77 slots) |

One-row layout: `birdiv place V.net --template tall12 --blocks B [--spread
N]` then `birdiv route`, which ended "unroutable: nets still in conflict
after 80 rounds" for every variant with added devices. The clock buffer
per copy is worth 15 % at schematic level and the state buffers another 13
% on top of it, but the one-row Metal1/Metal2 router cannot connect even
the 12 devices of the clock buffers: the next step is the two-row cell the
issue names (copies stacked, rails shared), which needs the template, the
placer and the router changed. No variant was extracted or struck, so none
has an extracted fmax or a rated clock; tmr_tspc_tgl_x1 is unchanged.
