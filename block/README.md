# block/: the library routes in a real block

`demo89` instantiates every row cell of `cells/LIBRARY`: the 8/9 prescaler of
`prescaler89.v` (also timed by OpenSTA in tests/test_liberty.py) plain and triplicated, plus an output stage that
uses the remaining cells (see the header of `demo89.v`). OpenROAD places and
routes it; the merged GDS passes the kit's DRC and LVS.

```
python3 block/run.py            # all steps below, 2 threads; about 2 minutes (make: --no-checks)
```

| file | step |
|---|---|
| `prescaler89.v`, `demo89.v` | the plain 8/9 prescaler and the block around it, structural Verilog of our cells (supplies added by pnr.tcl); Icarus runs the prescaler on the Verilog models (tests/cases/prescaler89_tb.v: 8 IN cycles per OUT cycle with MC = 0, 9 with MC = 1) |
| `pnr.tcl` | `openroad -exit -no_init block/pnr.tcl`: two rows (R0, MX: shared VDD rail) on tall12site, tracks from `tech/tall12.tech`, supply margins left and right (Metal1 rails continued, Metal2 VSS strap with Via1 on both VSS rails, pins VDD on Metal1 and VSS on Metal2), tap at every row end, pins on Metal4 at the bottom edge, global and detailed placement, fillers, signals routed on Metal3..Metal5 (Via2 onto the Metal2 pins). Writes `build/block/demo89.{def,v,odb}` |
| `demo89.sdc` | the block's constraints: the 2.5 GHz input, every divided clock of both prescalers as a generated clock, input delay and transition, 5 fF on every output. Its values are `spec/flow.toml`'s (tests/test_flow_spec.py). `pnr.tcl` reads it only after the layout is written (read before placement it would mark the clock nets USE CLOCK and change the route) and writes `build/block/demo89.timing.rpt`: typ Liberty, no wire RC (`spec/flow.toml` [block] rc = "none") |
| `merge.py` | `$PYTHON_EXE block/merge.py`: KLayout reads the DEF with the kit's own LEF/DEF layer map (`libs.tech/klayout/tech/sg13g2.map`) and the real cell GDS (`build/<cell>.gds`); the DEF pins become pin shapes and port texts (Metal4 50/25, Metal1 8/25, Metal2 10/25). The cells' own texts are left out (the flat kit LVS would merge them into the block's net names, `A,IN` for port `IN`, and its strict port check would fail) |
| `schematic.py` | `build/block/demo89.cdl` from the routed Verilog and a private `cdl/make_cdl.py -o build/block/birdiv.cdl` of `cells/*.net` |
| `run.py` | the flow above, then `verify/lvs.py` (default options) and `verify/drc.py` (`--no_density`, extra rules on) |

Outputs only under `build/block/`. Signals stay off Metal1/Metal2 (the cells
use both); the supply never drops vias into the cell area.

Reads the library as a user would: `build/<cell>.lef` (a signal pin's own
Metal2 wiring is in its PORT, docs/template.md) and the committed typ
Liberty. Figures (2026-12-16): die 159.84 x 20.16 um, two rows of 150.24 um,
88 instances (23 logic, taps at the row ends, fillers, one decap), 65 % of
the core, TritonRoute 0 violations, kit DRC 0 errors, kit LVS match;
about 80 s with 4 threads, of which the DRC is 55 s.
