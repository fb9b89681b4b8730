# Verilog models and CDL view

Two views of the library for a digital flow, beside the LEF (`lef/`) and the
Liberty files (`char/`):

| file | what | made by |
|---|---|---|
| `verilog/birdiv.v` | behavioural Verilog of every cell, with `specify` blocks | hand-written |
| `cdl/birdiv.cdl` | CDL netlist of every cell, for LVS of designs that use the cells | `cdl/make_cdl.py` from `cells/*.net` (`make cdl`) |

Both cover every cell of `cells/LIBRARY`.

## Verilog

Module name = cell name; ports = the schematic's pins without VDD and VSS,
in the schematic's order (connect by name). Style as the kit's
`sg13g2_stdcell.v`: `` `celldefine ``, `` `timescale 1ns/10ps ``, gate
primitives for the combinational cells, empty modules (no ports) for tap,
fill1/2/4 and decap, `buf (H, 1'b1)` / `buf (L, 1'b0)` for the tie cells.

| cell | function |
|---|---|
| inv_x1, inv_x4 | Y = !A |
| buf_x2, buf_x8 | X = A |
| tiehi / tielo | H = 1 / L = 0 |
| maj3_x1, maj3_x2 | Y = AB + BC + CA |
| setf_x1 | Y = A (the filtering is the inertial A -> Y delay once SDF-annotated; zero-delay it is a buffer) |
| cqual_x1 | CONQ = CON & !A & !B |
| tspc_dff_x1, tmr_tspc_dff_x1 | Q = D sampled at CLK rise |
| tspc_tgl_x1, tmr_tspc_tgl_x1 | Q inverts at every CLK rise |
| div23_x1, div23_tmr_x1 | at IN rise: qa <= CON & !qb, qb <= !qb \| qa; OUT = qb (CON = 0: /2, CON = 1: /3) |

TMR cells are modelled as their non-TMR function: triplication only shows
under single-event upsets, which a logic simulation does not model.

### Power-up state and how to get a defined sequence

The stored bits of the registers, toggles and dividers start as X, as the
silicon powers up in an unknown state. A register leaves X at its first
clock; a toggle or a 2/3 divider never does by itself (its next state is a
function of its state), so a testbench chooses one of:

* compile with `+define+BIRDIV_INIT` (Icarus: `-DBIRDIV_INIT`): every stored
  bit starts at 0 (toggle Q = 0; divider qa = qb = 0, OUT = 0);
* set the state from the testbench by hierarchical assignment, at time 0
  or at any later time, e.g.
  ```verilog
  initial u_tgl.state = 1'b0;                       // tspc_tgl_x1, tmr_tspc_tgl_x1, *dff*
  initial begin u_div.qa = 1'b0; u_div.qb = 1'b1; end  // div23_x1, div23_tmr_x1
  ```
  (`verify/equiv.py` does this to align the model with the analog cell).

A CLK/IN rise from or to X, or a timing-check violation (`notifier`), sets
the state to X.

### Timing arcs (agreed with the Liberty of `char/char.py`)

Every delay and limit is a `specparam` with the placeholder value 0.1 ns;
the real numbers are in the Liberty files and reach a simulation by SDF.
The arcs, one for one the Liberty's timing groups (tests/test_equiv.py
checks this table against the `specify` blocks):

| cell | arcs |
|---|---|
| inv_x1 | A -> Y |
| inv_x4 | A -> Y |
| buf_x2 | A -> X |
| buf_x8 | A -> X |
| tiehi | none |
| tielo | none |
| tap | none |
| fill1 | none |
| fill2 | none |
| fill4 | none |
| decap | none |
| maj3_x1 | A -> Y; B -> Y; C -> Y |
| maj3_x2 | A -> Y; B -> Y; C -> Y |
| setf_x1 | A -> Y |
| cqual_x1 | CON -> CONQ; A -> CONQ; B -> CONQ |
| tspc_dff_x1 | posedge CLK -> Q; setup D / posedge CLK; hold D / posedge CLK; width posedge CLK; width negedge CLK |
| tmr_tspc_dff_x1 | posedge CLK -> Q; setup D / posedge CLK; hold D / posedge CLK; width posedge CLK; width negedge CLK |
| tspc_tgl_x1 | posedge CLK -> Q; width posedge CLK; width negedge CLK |
| tmr_tspc_tgl_x1 | posedge CLK -> Q; width posedge CLK; width negedge CLK |
| div23_x1 | posedge IN -> OUT; setup CON / posedge IN; hold CON / posedge IN; width posedge IN; width negedge IN |
| div23_tmr_x1 | posedge IN -> OUT; setup CON / posedge IN; hold CON / posedge IN; width posedge IN; width negedge IN |

In Verilog: a combinational arc is `(A => Y) = (tpd, tpd);`; a register
arc is `(posedge CLK => (Q +: D))`; the toggle's and divider's data source
is their own state, written `(posedge CLK => (Q -: Q))` and
`(posedge IN => (OUT : OUT))` (the edge-sensitive path needs a data source;
SDF annotates all of them as `IOPATH (posedge CLK) Q`). Checks:
`$setup(D, posedge CLK, ...)`, `$hold(posedge CLK, D, ...)`,
`$width(posedge CLK, ...)`, `$width(negedge CLK, ...)`, all with a
`notifier`. In Liberty terms: `timing_type : rising_edge` on Q/OUT related
to CLK/IN; `setup_rising` / `hold_rising` on D/CON related to CLK/IN;
`min_pulse_width` (high and low) on CLK/IN; combinational arcs
`combinational` with the unateness of the function.

### Simulating with Icarus

```
iverilog -g2012 -Wall -o sim tb.v verilog/birdiv.v      # no warning (also -g2005)
iverilog -g2012 -Wall -gspecify -DBIRDIV_NO_TCHK ...    # path delays on, no warning
```

Icarus applies `specify` path delays only with `-gspecify`, and it does not
support timing checks: with `-gspecify` it prints "Timing checks are not
supported" once per check, so `BIRDIV_NO_TCHK` leaves them out. Other
simulators read the checks as they are.

## CDL

`cdl/birdiv.cdl` holds one `.SUBCKT` per cell in the kit's CDL form:
the schematic's pin order, a `*.PININFO` line (`I` input, `O` output,
`B` supply; derived from the schematic: a pin on a drain or source is an
output, VDD/VSS are supplies, other pins inputs) and devices as
`M<name> D G S B sg13_lv_nmos m=1 w=<W> l=<L> ng=1`, W and L as the
schematic gives them. `* birdiv:` tool directives are dropped; the
schematic's first comment line is kept as a header. `make cdl` rewrites
it; tests/test_cdl.py checks that the committed file equals what the
script writes now and runs the kit's KLayout LVS of several layouts
against it (and of a CDL with one width changed, which must not match).

## Equivalence with the layout (verify/equiv.py)

`python3 verify/equiv.py [CELL ...] [--corner typ|slow]` (or `make equiv`)
compares every cell's Verilog model in Icarus with its Magic-extracted
netlist (`build/ext/<cell>.spice`, re-extracted when missing or older than
the GDS) in ngspice, at typ and slow. One stimulus per cell is generated
in Python and written both as PWL sources (50 ps edges centred on the
change time, 5 fF on every output) and as a Verilog testbench; both are
sampled at the same times, and an analog sample is a logic value only
above 90 % / below 10 % of VDD.

| kind | cells | stimulus and samples |
|---|---|---|
| comb | inv, buf, maj3, setf, cqual | every input combination counting up then down (each input switches both ways), 1 ns slots (setf_x1: 2 ns), sampled at 90 % of each slot |
| tie | tiehi, tielo | VDD ramps 0 -> VDD in 1 ns; sampled at 5, 10 and 20 ns |
| dff | tspc_dff_x1, tmr_tspc_dff_x1 | CLK 2 ns, 40 edges; D a seeded pseudo-random sequence changing at the CLK fall; Q sampled 400 ps before each rise; compared from the first edge |
| toggle | tspc_tgl_x1, tmr_tspc_tgl_x1 | CLK 2 ns, 24 edges, Q sampled 400 ps before each rise. The power-up state is undefined, so the comparison is up to the phase: after 3 edges the model's `state` is set to the Q the analog cell shows at that sample, then both run free and the remaining 20 samples must agree |
| div23 | div23_x1, div23_tmr_x1 | IN 2 ns, 48 edges; CON 0 for the first 4 edges (that forces Q_A = 0, so the whole state is known from OUT), then seeded runs of 1..9 edges of 1 and 0 (both modes and every switch between them); at sample 3 the model gets qa = 0, qb = analog OUT; the remaining 44 samples must agree |

Cells without logic get stated DC checks instead:

* decap: capacitance VDD-VSS from an AC analysis at 1 MHz about the
  operating point, C = -Im(I)/(2 pi f); leakage = I(VDD) at the operating
  point. Required: C >= 5 fF, within 30 % of the schematic's, leakage
  below 1 uA.
* tap, fill1/2/4: the extracted netlist has no conducting element
  (capacitors only) and the DC current VDD -> VSS is below 1 fA
  (`.option rshunt=1e18` gives the capacitor-only nodes a DC solution;
  it adds about 1e-18 A).

A damaged model (maj3_x1 written as an OR; a div23_x1 whose Reg A ignores
CON) must fail the comparison: tests/test_equiv.py checks both.

Figures (extracted, from `verify/equiv.py`):

| | typ (1.20 V, 25 C) | slow (1.08 V, 125 C) |
|---|---|---|
| decap C, extracted (schematic) | 8.52 fF (11.17 fF) | 8.18 fF (10.64 fF) |
| decap leakage, extracted (schematic) | 0.131 nA (0.147 nA) | 0.030 nA (0.035 nA) |
| tiehi H, unloaded, after power-up | 1.2000 V | 1.0800 V |
| tielo L, unloaded, after power-up | 0.0000 V | 0.0000 V |
| tap, fill* I(VDD) | 1.2e-18 A (the rshunt) | 1.08e-18 A |

The decap's leakage is gate tunnelling (no device has VDS across it), so
it falls with VDD at the slow corner despite 125 C.

Run time: the 40 comparisons (20 cells x 2 corners) take about 30 s in
one process (`verify/equiv.py -j 1`), and `pytest -n 8 tests/test_equiv.py`
about 20 s on a machine already loaded with other simulations. Every deck
carries `.options num_threads=1`: ngspice built with OpenMP otherwise runs
a second, spin-waiting thread (it does not read OMP_NUM_THREADS), which on
a busy machine made the same parallel run take over 4 minutes.
