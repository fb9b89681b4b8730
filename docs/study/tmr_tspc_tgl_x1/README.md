# tmr_tspc_tgl_x1: alternatives tried for issue 14 (not library cells)

Issue 14 asks for a TMR toggle that holds every strike of the protocol at a
rated clock at least the kit toggle's fmax (3.20 GHz typ, 1.94 GHz slow on
the standard bench). Today's cell is rated at 1.352 GHz typ and 0.839 GHz
slow (reports/qcrit.md); its extracted standard-bench fmax is 1.734 / 1.065
GHz (reports/ftoggle.md), its schematic's 3.59 / 2.22 GHz: the layout costs
it half its speed. None of the variants below is a library cell: each one
tried with a layout either has no rated clock at all or was not carried that
far, so tmr_tspc_tgl_x1 is unchanged.

Each netlist here is today's schematic with the change its first lines
state. They say `* birdiv: metal3 yes` (docs/template.md): every variant
with a clock buffer per copy needs Metal3 to route in one row.

## Schematic fmax (pre-layout models)

`python3 char/ftoggle.py tmr_tspc_tgl_x1 --corner C --netlist
docs/study/tmr_tspc_tgl_x1/V.net` (the base row: `--netlist
cells/tmr_tspc_tgl_x1.net`); v1..v5 at commit f342078, v6 at f02bdcd.

| variant | change | devices | fmax typ GHz | fmax slow GHz |
|---|---|---:|---:|---:|
| base | today's cell | 61 | 3.59 | 2.22 |
| v1_rot | voter inputs rotated per copy (QB loads even) | 61 | 3.59 | not run |
| v4_ckbuf | two-inverter clock buffer per copy | 73 | 4.12 | not run |
| v5_sbuf | each QB buffered by two inverters for the voters | 73 | 3.59 | not run |
| v2_rot_ckbuf | v1 + v4 | 73 | 4.20 | 2.63 |
| v3_rot_ckbuf_sbuf | v1 + v4 + v5 | 85 | 4.74 | 2.97 |
| v6_vote_stage2 | the vote moved to a clocked NMOS majority in stage 2; clock buffer per copy | 61 | 4.08 | 2.63 |

## Layout, extraction and rated clock

One row, Metal1/Metal2 only: `birdiv place V.net --template tall12 --blocks
B [--spread N]`, then `birdiv route`. Every variant with a clock buffer per
copy ended "unroutable: nets still in conflict" (v2 to v4 at gather,
compact, gather spread 2 and 4; v2 at compact and cross, spread 2, 6 and
10; v6 at gather, compact and cross, spread 0 to 2): one row's free Metal1 tracks
do not hold the horizontal wiring of three copies' clocks and the voted
nets. With Metal3 (horizontal, `metal3 yes`) they route.

Then, per variant, on a scratch copy of the repository at commit f02bdcd
with the router of commit 25361a4 (Metal3): `birdiv place`
with the blocks arrangement and spread of the table (for w1 the first that
routed of gather, compact and cross at spread 0, then 1), `birdiv route`, the kit's DRC and LVS (`verify/drc.py`, `verify/lvs.py`),
Magic extraction (`extract/extract.py`), `char/ftoggle.py --corner typ,slow
--ext`, and the rated-clock scan (`inject/inject.py --rated tmr_tspc_tgl_x1
--corner typ,slow`, spec/bench.toml [rated]: stepping down from fmax to
0.75 x fmax). Every layout below is kit DRC clean and LVS matches.

| variant | width um (area um2) | blocks | extracted fmax typ / slow GHz | rated clock typ / slow | lowest clock tried: the failing strike, typ; slow |
|---|---|---|---|---|---|
| base (library) | 24.00 (120.96) | compact | 1.734 / 1.065 | 1.352 / 0.839 GHz | - |
| v2_rot_ckbuf | 32.64 (164.51) | gather | 2.315 / 1.380 | none down to 1.736 / 1.035 | 1.752 GHz QB0 t6 add, cycle lost; 1.044 GHz QB0 t6 add, cycle lost |
| w1_rot_ckbuf_wide | 32.64 (164.51) | gather, spread 1 | 2.202 / 1.352 | none down to 1.651 / 1.014 | 1.667 GHz Y2 t5 remove, cycle lost; 1.023 GHz Y2 t4 remove, cycle lost |
| v6_vote_stage2 | 28.80 (145.15) | cross | 2.433 / 1.494 | not run | - |
| v8_vote_stage2_sized | 28.80 (145.15) | cross | 2.608 / 1.586 | none down to 1.956 / 1.190 | 1.974 GHz X1 t10 remove, cycle lost; 1.200 GHz X1 t10 remove, cycle lost |
| v9_vote_stage2_held | 31.20 (157.25) | cross | 2.660 / 1.667 | none down to 1.995 / 1.250 | 2.013 GHz CK0 t0 add, copy c0 not back in step; 1.262 GHz X0 t2 remove, edges moved |

Not in the table: v3_rot_ckbuf_sbuf (85 devices) did not route with Metal3
either, at gather, compact and cross, spread 0 and 1 (nets still in conflict
after 80 or 300 rounds; at cross spread 0 only CK1 and V1m2). No netlist is
kept of the next variant: w1 with
its voter PMOS as two fingers (2.24 um) routed at 40.80 um (205.6 um2) with
an extracted fmax of 2.014 / 1.261 GHz, below v2's; its rated scan was
stopped at 1.70 GHz typ and 1.02 GHz slow, each still failing (QB2 t11
remove, QB1 t6 add; cycle lost). A v8 precursor with two-finger stage-1
and clock-buffer PMOS routed at 33.60 um with a Metal1 neck that the kit
DRC flagged (M1.a, one error) while the router only warned; since this
study the router refuses such a layout (src/route/GridRouter.cpp,
widenNecks).

## What limits it

The clock buffers and Metal3 raise the extracted fmax by 33-53 % (v2: 2.315
GHz typ, v8: 2.608), and the CLK pin drives three small inverters instead of
twelve gates (CLK wire 6.3 fF in v6's extraction, 11.4 fF in today's cell).
But no variant holds the protocol at 0.75 x its own fmax, where today's cell
holds at 0.78 x. The failing strikes say why. Take v2 at 1.752 GHz typ,
QB0 struck (charge added) at t6: QB0 is wrong before rise 7; at rise 7 copy
1, whose voter then sees one input wrong, evaluates wrongly too (QB1 wrong
before rise 8); at rise 8 copy 0 does (QB0 wrong again before rise 9), and
the output voter, slowed the same way, misses an edge (`cycle lost`). A
majority gate with one input against the other two keeps one conducting
path of two, so it switches at about half its usual speed, in every copy at
once. A toggle's voter must switch every cycle, so the clock a TMR toggle
holds through a strike is set by its voters' one-path delay, while its fmax
is set by the two-path delay; making the rest of the cell faster (clock
buffers, Metal3, wider devices) moves fmax further from the clock it holds.

Where the time goes, from the same v2 strike with every node probed beside
the unstruck run (1.752 GHz typ, T = 571 ps; times from the CLK pin's
rises): the copy clock CK1 rises about 0.3 T after the pin (the bench's two
kit inverters, then the copy's own two); stage 1's X1, pulled up through
the clock PMOS and two series PMOS gated by QB nodes that only fall to
0.1-0.3 V, is still rising at the next CK1 rise (0.63 V at 0.02 T before
the pin's rise, 0.95 V at 0.1 T after); the QB nodes swing between about
0.1-0.3 V and 1.0-1.07 V, as the issue measured on today's cell. With QB0
struck high at 0.75 T, X1 keeps one of its two pull-up paths and is at
0.39 V instead of 0.63 V at the rise, and copy 1 evaluates wrong. So the
voter's three-PMOS pull-up, fed by QB nodes of poor swing, is the slow path
even unstruck; the state buffers of v3 (full-swing static copies of QB for
the voters) address both, at 85 devices, which one row does not route even
with Metal3: the two-row cell the issue names is the way to try it.

The stage-2 vote (v6 to v9) has a second limit of its own. Its inputs X_k
are dynamic stage-1 nodes that the copies' own stage 3 pulls low during the
very phase in which the other copies evaluate them, so a copy that is one
input short loses the race (v8: X1 struck at t10 fails at every clock down
to 0.75 x fmax). Holding X (v9) removes that race, and then the copies'
separate clock buffers become the weakest nodes (CK0, X0).

At schematic level the same holds: the strike grid at 2.8 GHz typ
(`--schematic`, 100 fC, 16 strike times) fails 116 of 624 copy-node strikes
of today's cell and 34 of 720 of v6.

Next: voters sized for the one-path case (the series path of a disagreeing
input as strong as today's two parallel paths), or a vote that does not sit
in the toggle's loop every cycle, and the same rated-clock scan on each.
