# The tall12 template

Birdiv's own cell template for IHP SG13G2 (sg13_lv devices, 1.2 V). It does
not abut the kit's sg13g2_stdcell rows (those are 3.78 um tall): it has its
own SITE `tall12site` and its own tracks. Every number below lives in
`tech/tall12.tech`, which the C++ tool (`src/tech/Template.cpp`) and the
verification scripts (`verify/tech.py`) both read. Kit rule names and values
are from `sg13g2_tech_default.json`.

## Row and tracks

| what | value | why |
|---|---|---|
| row height | 5.04 um | 12 horizontal Metal1 tracks of 0.42 um (the kit's Metal1 pitch) |
| site | 0.48 um | the kit's Metal2 pitch; one site = one vertical Metal2 track |
| Metal1 tracks | y = 0.21 + 0.42 k | horizontal; tracks 0 and 11 are under the rails |
| Metal2 tracks | x = 0.24 + 0.48 k | vertical, at site centres. **Pins live only here.** |

OpenROAD needs the tracks made explicitly (`make_tracks Metal1 -x_offset 0.24
-x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42`, the same for Metal2).

## Vertical budget (bottom to top, um)

| band | y | rule that sets it |
|---|---|---|
| VSS rail, Metal1 | 0 .. 0.48 | covers the p-tap contacts; 0.48 wide so it is a "wide line": M1.e (0.22) applies beside it and the router keeps to it |
| p-tap Activ (ptap1 style) | 0.24 .. 0.54 | Cnt.a + 2 Cnt.c = 0.30 tall; its contacts sit under the rail |
| low pSD band | 0 .. 0.57 | encloses the p-tap by pSD.c1 (0.03) |
| NMOS Activ | from 0.87, at most to 2.21 | 0.87 = 0.57 + pSD.j (0.30, pSD to NFET gate); 2.21 = 2.52 - NW.d (0.31) |
| NWell and high pSD band | from 2.52 (mid-row) | |
| PMOS Activ | at most from 2.83, up to 4.02 | 2.83 = 2.52 + NW.c (0.31); 4.02 = 4.32 - pSD.i (0.30) |
| high pSD band top | 4.32 | 4.50 - pSD.d (0.18, pSD to N+ of the n-tap) |
| n-tap Activ (ntap1 style) | 4.50 .. 4.80 | NW.e (0.24) to the NWell edge at the outline |
| VDD rail, Metal1 | 4.56 .. 5.04 | covers the n-tap contacts |

So a single finger is at most 1.34 um (NMOS) or 1.19 um (PMOS); wider devices
are split into fingers by the placer (the LVS deck recombines them).

## Edges

- **NWell** runs 0.31 (NW.c) past the left and right outline, **pSD** 0.18
  (pSD.c), as in the kit's own cells: a PMOS next to the outline then keeps
  its enclosures even in a cell checked alone. Neighbours carry the same bands
  at the same heights, so abutment only merges them. Vertically both bands
  stay inside the outline; rows are flipped so that VDD meets VDD and VSS
  meets VSS, and the bands meet across the shared rail.
- Devices keep Act.b/2 (0.105) from the left/right outline; tap Activ does
  too. Router-drawn Metal1 keeps M1.b/2 (0.09), Metal2 M2.b/2 (0.105) and
  Via1 V1.b/2 from the left/right outline, Metal2 also from top and bottom, so
  any two cells abut with full spacing. The rails run to the outline and merge.

## Tap policy

- Every cell with devices carries both tap bands (p-tap to VSS under the VSS
  rail, n-tap to VDD under the VDD rail) over its full width. Latch-up (LU)
  rules ask for a tap within 20 um (`tap_max_dist`); with taps in every logic
  cell the distance is at most half a fill run.
- `fill1`, `fill2`, `fill4` carry no taps (they are too narrow for a tap band
  that meets Act.d, or should not add diffusion). The largest tapless run is
  therefore the fill between two logic cells; a placer must not put more than
  20 um of fill in a row without a `tap` cell (0.96 um, both bands).
- The kit's DRC is run on every cell alone and on an abutment array (all cells
  side by side in three rows, the middle one mirrored; `verify/abutment_array.py`).

## Devices and the gate contact

- Gate pitch 0.54 um: Gat.a (0.13) + 2 Cnt.f (0.11) + Cnt.a (0.16) = 0.51,
  rounded up so that a break of one empty column leaves Act.b between
  diffusions. Diffusion extends 0.42 past an end gate centre (Gat.a/2 + Cnt.f +
  Cnt.a + Cnt.c). Where two fingers of different width share a diffusion, the
  wider one stops Gat.d (0.07) short of its neighbour's poly.
- Diffusion contacts: at most two per column (`diff_contacts`), stacked from
  the rail side, under a 0.26 um Metal1 strap (Cnt.a + 2 M1.c1, so the endcap
  is sideways and the strap ends flush with the contacts). This keeps the
  middle of the row free for horizontal Metal1. A diffusion shared only by two
  series devices gets no contact at all.
- Gate contacts are not at a fixed row: the router chooses, per gate, a
  Metal1 track in the N-P gap where the contact keeps Cnt.e (0.14) from every
  Activ it faces and its 0.30 poly landing keeps Gat.d (0.07).
- In one column an NMOS and a PMOS share the poly, so they must have the same
  gate net (the placer's constraint).

## Pins

Signal pins are Metal2 on a Metal2 track, at least 0.72 um long (M2.d /
M2.a), labelled on Metal2 text (10/25) and drawn on Metal2 pin (10/2). VDD
and VSS are the Metal1 rails (8/2, text 8/25).

Each MACRO is `CLASS CORE`, except those whose netlist names a subclass
(`* birdiv: lef_class ...`), as the kit's own physical cells are classed:
`tap` is `CORE WELLTAP`, `fill1`, `fill2`, `fill4` and `decap` are `CORE
SPACER` (the kit's sg13g2_fill_* and sg13g2_decap_*), `tiehi` and `tielo`
are `CORE TIEHIGH` and `CORE TIELOW`.

In the LEF a signal pin's PORT is its pin shape plus the Metal2 wiring of
its own net that joins it (touching, directly or through one another) within
`lef_port_window` = 0.60 um of it; everything else is OBS. Written as OBS,
that wiring lies on the pin as a foreign blockage and TritonRoute finds no
access point (DRT-0073, seen on div23_tmr_x1/IN in the block of `block/`).
0.60 um clears a Via2 landing and its Metal2 spacing on every side of the
pin; the whole net's wiring as PORT (hundreds of rectangles in the TMR
cells) made TritonRoute's pin access search run for over ten minutes.

## Metal3, for a cell that asks for it

A cell routes on Metal1 and Metal2 only, unless its netlist says `* birdiv:
metal3 yes`. Then the router may also run Metal3 horizontally on the Metal1
tracks (0.42 pitch; Mn.a 0.20 + Mn.b 0.21 = 0.41), reached by Via2 (0.19)
whose Metal3 landing is 0.29 along the track and 0.20 across it (endcap
0.05, side enclosure 0.005: M3_c1 and M3_c in tech/tall12.tech), so two
landings on neighbouring tracks keep Mn.b. It keeps Mn.b/2 from all four edges, as
Metal2 does, and the LEF lists it as OBS; a block routes its own Metal3
around it. Metal3 is never vertical in a cell, so the Metal2 pin tracks stay
open. No library cell asks for it yet; the study variants of
tmr_tspc_tgl_x1 with a clock buffer per copy do (docs/study/tmr_tspc_tgl_x1):
a row of three clocked copies, their clock buffers and the voted nets
between all three copies holds more horizontal wiring than the free Metal1
tracks of one row, and without Metal3 the router ended with nets still in
conflict at every arrangement and spread tried. With no annotation a cell
routes as before: the 21 library cells' routes, GDS and LEF came out the
same byte for byte when routed again from their placements with this router.

## TMR separation

`tmr_separation` = 2.0 um is the least Activ-edge-to-Activ-edge distance
between devices of different storage copies of a TMR cell. Charge collected
from one ion track in 130 nm bulk CMOS spreads over a few micrometres
(diffusion and charge sharing between neighbouring junctions, with measured
multi-node collection at 1-2 um spacing); 2 um keeps the three copies out of
the reach of a single strike at normal incidence for typical LET, while
keeping a TMR register in one row. The placer enforces it as a column
distance (`birdiv place`); `birdiv spacing` (issue 3) measures it in the GDS.
