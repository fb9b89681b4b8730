# Birdiv

Radiation-tolerant divider cells for the IHP SG13G2 130 nm open process, and
`birdiv`, the C++17 tool that lays them out: a z3 placer, a grid router on
Metal1/Metal2, and our own GDS and LEF writers. The kit's own KLayout DRC and
LVS decks sign every cell off.

The library (`cells/LIBRARY`, figures in `reports/cells.md`, one page per
cell in `docs/cells/`):

- support cells: inv_x1, inv_x4, buf_x2, buf_x8, tiehi, tielo, tap, fill1,
  fill2, fill4, decap;
- divider cells: tspc_dff_x1, tspc_tgl_x1 (TSPC register and toggle),
  maj3_x1/x2 (voters), setf_x1 (transient filter), cqual_x1 (8/9 control
  qualifier), div23_x1 (classical 2/3), and the triplicated tmr_tspc_dff_x1,
  tmr_tspc_tgl_x1 and div23_tmr_x1.

## Set-up: two commands

On a machine of kind `chip` (Debian 13 with the kits in `$PDK_ROOT`, KLayout's
Python at `$PYTHON_EXE`, OpenROAD, cmake, g++):

```
make          # builds birdiv and the whole library into build/ (and the routed demo block), writes reports/cells.md
make test     # proves it: kit DRC and LVS of every cell, an abutment array and the block, views, damage tests; then the list of what is not met
```

`make unmet` prints that list alone; `make release` packs the library into
`build/release/` and refuses while the list holds a row.

`make` creates a project venv (`.venv`) and installs `requirements.txt` into
it: z3-solver (its wheel ships `z3/include/z3++.h` and `z3/lib/libz3.so`, which
the build links with an rpath, so `birdiv` runs without environment tweaks),
pytest and pytest-xdist. Nothing else is installed by hand. Every stage is a
file target, so a second `make` redoes only what its inputs changed. `make bench`
times place and route per cell into `reports/bench.md`; `make qcrit`
re-measures reports/qcrit.md (hours: the TMR cells' rated clocks under the
strike protocol of `spec/bench.toml`, and the Qcrit of every node of every
register beside the kit toggle's), then reports/swing.json (how far each TMR
copy's storage nodes swing, unstruck).

## What is not met: one list

`spec/` holds every promise in one place: `spec/targets.toml` the figures
(fmax and rated-clock ratios to the kit's sg13g2_dfrbp_1 toggle, area, power
with the clock pin, pin capacitance, critical charge, strikes, fmin, CI
time), each with the brief or issue that set it; `spec/brief.toml` every
cell, corner, view, block, proof, check and fault of the brief, with where it
is built or "not built"; `spec/bench.toml` the standard bench, the fmax scan, the strike protocol
and the rated clock (issue 13: every fmax, strike and Qcrit is measured by
it); `spec/flow.toml` the block flow's SDC, derates,
limits and corner/RC pairs (a test holds block/, tests/cases/, the Liberty
and tech/sg13g2.corners to it). `verify/unmet.py` (`make unmet`) reads the
committed measurements (reports/*.json, lef/, liberty/, cells/) and prints
one `UNMET` line per target and corner that a measurement misses or that
nothing has measured, and per brief item whose evidence is missing, then
`unmet: N`. A row goes only when a measurement meets its limit; editing
spec/ does not remove one (tests/test_unmet.py). `make test`, and so CI,
prints the list after the tests, whose outcomes it reads: a check item of
the brief is built only when every case of its tests passed in that run
(pytest's JUnit file, build/tests.xml). The list does not fail the run.

## The flow

Each stage is one `birdiv` command that reads and writes a plain file, so any
stage can be rerun alone:

```
birdiv place cells/inv_x1.net --template tall12 -o build/   # -> build/inv_x1.place
birdiv route build/inv_x1.place                             # -> build/inv_x1.{route,gds,lef}
birdiv write build/inv_x1.route                             # GDS and LEF again from the .route
birdiv techlef --template tall12 -o build/tall12.tech.lef   # our SITE
birdiv spacing tmr_tspc_tgl_x1                              # storage-copy separation, from the GDS
birdiv extract inv_x1 --kit sg13g2_dfrbp_1                  # Magic R+C extraction -> build/ext/*.spice
birdiv char --corner typ,slow                               # ngspice -> build/liberty/birdiv_<corner>.lib
birdiv ftoggle tspc_tgl_x1 --corner typ                     # highest input rate that still divides (standard bench)
birdiv inject tspc_tgl_x1 --corner typ                      # critical charge of every node
birdiv inject --rated tmr_tspc_tgl_x1                       # rated clock: every 100 fC strike on every copy node passes
```

The ngspice and Magic stages (`extract`, `char`, `ftoggle`, `inject`) are
Python scripts (standard library only) that `birdiv` hands its arguments
to; they share one ngspice engine, `sim/spice.py`, and one list of corners,
`tech/sg13g2.corners` (typ = mos_tt 1.2 V 25 C, slow = mos_ss 1.08 V 125 C).
How each figure is measured: docs/characterisation.md (extraction, Liberty),
docs/ftoggle.md, docs/inject.md, docs/verilog.md. Every fmax is measured on
the standard bench of `spec/bench.toml` (issue 13): an ideal 20 ps source
through two kit sg13g2_inv_1 into the cell's clock pin, 5 fF on the output,
the kit toggle on the same bench in the same run. Strikes follow the protocol
of the same file: 100 fC, 16 strike times over two input periods, every node
with each polarity its drains and sources can collect (an NMOS one: charge
removed; a PMOS one: charge added).

- `cells/<cell>.net`: the hand-written schematic (a SPICE subcircuit of
  `sg13_lv_nmos`/`sg13_lv_pmos`). It is the LVS reference; it is never derived
  from a layout. Comments `* birdiv: clock NET`, `* birdiv: copy NAME DEV...`
  (TMR storage copies), `* birdiv: sites N`, `* birdiv: taps no`, `* birdiv: metal3 yes`,
  `* birdiv: lef_class WELLTAP|SPACER|TIEHIGH|TIELOW` (docs/template.md) guide the tool.
  `cells/LIBRARY` lists the cells that `make` builds.
- `.place`: every transistor finger with its slot (gate column), row and
  orientation, plus whether z3 proved the optimum and how long it took.
- `.route`: every rectangle of the finished cell with its layer and net.
- `.gds`, `.lef`: written from the `.route` by `src/gds` and `src/lef`.

Larger cells are placed in blocks: each storage copy (`copy`) and each
annotated `group` is solved alone by the z3 row model, then a second z3 model
sets the blocks side by side, storage copies at least `tmr_separation` apart.
z3 runs on a resource limit (`--effort`), not a clock, so a placement is the
same on every run. The router negotiates congestion (PathFinder style): nets
are rerouted with rising prices on contested grid points until no two nets
violate spacing. If a placement does not route, `make` places it again with
its blocks arranged the other way (`--blocks compact`), then one column wider
(`--spread`); reports/cells.md shows what each cell needed. A cell too dense
for both (div23_tmr_x1) names `--blocks cross` in its netlist (`* birdiv:
blocks cross N`): a deterministic local search orders and mirrors the blocks
(copies need not stay contiguous) for the fewest nets passing over any one
column, then puts N empty columns between neighbouring blocks of one copy;
its router gets 300 negotiation rounds instead of 80 and widens gap fillers
narrower than the width rule where spacing allows.

| folder | what |
|---|---|
| `src/tech` | reads `tech/tall12.tech`, the one file with layers, kit rules and template numbers |
| `src/netlist` | the SPICE reader |
| `src/place` | fingering and the z3 placement model; the `.place` file |
| `src/layout` | draws the template frame and the placed devices |
| `src/route` | spacing checker, grid router, the `.route` file |
| `src/gds`, `src/lef` | our GDSII and LEF writers |
| `extract/` | Magic extraction recipe (Tcl) and its driver; names internal nodes after the schematic |
| `char/` | characterisation: Liberty (`char.py`, `measure.py`, `liberty.py`, `cells.py`), `ftoggle.py`, `power.py`, datasheets |
| `inject/` | single-event strikes, one module a stage: cells and nodes (`cellnet`), the struck bench (`strike_bench`), the strike protocol (`protocol`), Qcrit bisection (`qcrit_search`), the rated clock (`rated`), a cell's table (`tables`), the report (`report`), the copies' unstruck swing (`swing`); `inject.py` is the command |
| `verilog/`, `cdl/`, `lef/`, `liberty/` | committed views: behavioural Verilog with specify blocks, CDL, LEF, Liberty at typ and slow |
| `verify/` | KLayout Python drivers of the kit's run_drc.py / run_lvs.py, the abutment array, read-back, spacing, kit XOR, reports (the deliberate layout faults of the tests are in tests/damage/) |
| `sim/` | the ngspice engine (`spice.py`) and the function checks of every cell (`bench.py`, schematic or extracted, any corner) |
| `block/` | the demonstrator block `demo89` (every row cell): OpenROAD place and route from the library LEFs (`pnr.tcl`), KLayout merge of the cell GDS (`merge.py`), its schematic from the cell netlists (`schematic.py`), `run.py` drives them (block/README.md) |
| `spec/` | targets, the brief's items and the block flow's values (above); read by `verify/unmet.py`, `verify/release.py` and the tests |
| `tests/` | pytest; `tests/cases/` holds inputs we wrote |
| `reports/` | generated, committed: `cells.md`, `bench.md`, `ftoggle.md`, `qcrit.md`, `ci.md` (+ their .json figures), `swing.json` |
| `docs/datasheets/` | one datasheet per cell, generated by `make datasheets`, each figure beside the kit's dfrbp_1 toggle |

Outputs land in `build/` (never committed: GDS, routed files). Committed:
sources, netlists, the template, reports.

## Tests

`make test` runs pytest in parallel (`-n $(nproc)`): for every cell the kit's
`run_drc.py --no_density` (extra rules deck on) with zero errors and
`run_lvs.py` matching `cells/<cell>.net` (both run once per build, by `make
library`: the DRC as one run on a gallery of every cell standing 40 um apart,
each violation counted against the cell it lies in, the LVS cell by cell; the
tests judge the outputs kept in build/signoff/ with the SHA-256 of the GDS
and netlist they read); the same on an abutment array of all
cells in three rows (middle row mirrored); GDS read back by KLayout equal,
shape for shape, to the `.route`; LEF read by OpenROAD with no warning, its
pins equal to the GDS pin shapes plus their own joined Metal2 wiring, and no
OBS on a pin (a pin moved off its shape or its wiring left in OBS is caught);
the block `demo89`, placed and routed by OpenROAD from those LEFs, with zero
kit DRC errors, kit LVS matching (and failing with two pins swapped), and its
8/9 prescaler dividing by 8 with MC = 0 and by 9 with MC = 1 in Icarus; damaged copies (the only contact of a node
removed must fail LVS, a Metal1 gap cut below M1.b must fail DRC, CON and IN
swapped on div23_x1 must fail LVS and simulation, the voter's inner node cut
in maj3_x1 must fail LVS, storage copies squeezed below the separation must
fail `birdiv spacing`); ngspice function of every cell at typ (truth tables,
divide-by-2 and both modes of 2/3); no cell equal to a kit cell (XOR of
Activ, GatPoly, Metal1); the placer's known optimum and separation; one-line
errors on bad input that leave good output alone; the committed Liberty files
equal the regenerated ones, OpenSTA reads them silently and times the 8/9
prescaler of tests/cases, one arc per cell re-simulates within 10 % (a halved
delay is caught); the Verilog models' specify arcs equal the Liberty arcs and
their sampled outputs equal the extracted netlists' at typ and slow; the CDL
is current and matches in kit LVS; every committed fmax divides at 0.9x and
fails at 1.1x on the standard bench, whose deck follows spec/bench.toml, and
the fmax scan cannot be fooled by a pass region above a failure; the strike
protocol of issue 13 (tests/test_inject.py: a fixed-seed sample of 24
strikes per TMR cell and corner from the committed grids, spread over every
node class and verdict, struck again to the same verdict with the struck node
within the spec's bound, the polarity rule on a real cell's nodes and a copy
of the protocol with the old rule planted failing it, the failure listed just
above each rated clock failing again,
and controls that must fail: tspc_tgl_x1 struck at its weakest node at the
TMR toggle's clock, and copies of the TMR netlists with one voter reading its
own copy instead of its neighbour); the spec/ checks (tests/test_unmet.py: the list's form, a row goes
or stays only by the measurement one step either side of its limit, the
brief's "not built" markers follow the evidence, release refuses while the
list holds a row; tests/test_flow_spec.py: the SDCs, pnr.tcl, the Liberty
limits and the corners equal spec/flow.toml, and a one-step change to a copy
of any of them is reported); the clock-pin power term re-derived from the
Liberty pin capacitance (tests/test_power.py); hygiene (tests/test_hygiene.py:
a simulator crash stops ftoggle instead of lowering fmax, the inject cache
follows the simulator and models, `birdiv spacing` calls do not share a
folder, no time limit, `sta -no_init`); and a clean checkout after `make`
and the tests (tests/test_checkout.py). No test skips: a test runs and
asserts, or its subject is a row of the list. No pass/fail limit is a number
of seconds.

## CI and what it costs

`.ci/run` installs the Debian packages the flow calls when they are missing
(cmake, g++, make, git), then runs the README's two commands: `make` in its
stages (venv and tool, place and route, extraction, characterisation per
corner, the block, the cell reports with the kit's DRC and LVS), each timed
by `verify/ci_stage.py`, then `make test`, which finds the library built,
prints the list of what is not met and runs the tests. It writes the run's
wall and CPU time (user + system of every process), each stage's, each test
file's (tests/conftest.py) and each characterisation job kind's
(build/char/<corner>.cost.json) to build/ci/run.json; `python3
verify/ci_report.py commit build/ci/run.json` puts a fresh clone's run into
reports/ci.json (one run per core count) and writes reports/ci.md. The
targets (spec/targets.toml ci.wall, ci.cpu, issue 26) are for a fresh clone
restricted to two cores (`taskset -c 0,1`): at most 60 minutes wall and 100
CPU-minutes; the list reads the 2-core run of reports/ci.json.

What keeps it there: characterisation takes each sequential cell's whole
clock-to-output table in one run per divider mode, measures setup and hold
of a data direction at all slew pairs in one job (the sampling clock rise is
found once), starts every setup, hold and pulse-width search beside the
committed Liberty's answer (the answer is the full bisection's all the same:
docs/characterisation.md), and runs ngspice with the KLU solver; the kit's
DRC of the cells is one run on a gallery, and the tests judge the sign-off
`make` ran instead of running it again; the strike tests re-run a fixed
sample of 24 strikes per TMR cell and corner over every node class and
verdict (spec/bench.toml [sample]; the full grid is `make qcrit`'s); the
fmax tests simulate on the extraction `make` made.

Measured (reports/ci.md): a fresh clone of commit 58aad96 with an empty
HOME under `taskset -c 0,1` passed `.ci/run` (724 tests) in 35.5 minutes
wall and 69.9 CPU-minutes: characterisation 17.0 CPU-minutes at typ and
17.4 at slow, the tests 26.7, place and route 5.3. Single pytest processes
ran beside it on other cores, and the characterisation, whose code had not
changed, took 12-15 % more CPU than in the run of 54f0843 (685 tests, 29.8
minutes and 58.1 CPU-minutes, nothing else running). Both targets are met
(d1aa93f, the commit that first met them, took 28.2 and 55.8). CPU time on this machine grows when other
work shares it (reports/ci.md): the 2-core run of commit 0dc68aa, which did
not record what else ran, took 59.9 minutes and 116.7 CPU-minutes, about
twice d1aa93f's in every stage, place and route included, whose code had
not changed between them. On all 8 cores (commit f9654b0, issue 27's tests
included, 643 passed) the run took 11.0 minutes and 71.9 CPU-minutes
(f9adde4: 17.1 and 119.2). Before issue 26 (commit 2e7aa51) the same run
took 116.9 minutes and 231 CPU-minutes on two cores (with other work on the
machine) and 49.4 minutes and 361 CPU-minutes on eight (commit 4deb513).

## Packages

z3-solver comes from PyPI as the brief asks; no substitute was needed.
