# Extraction and characterisation

## Extraction (`birdiv extract`, extract/)

`extract/extract.tcl` is the Magic recipe (the kit's `ihp-sg13g2.magicrc`,
`extract all`, then `extract do resistance` / `extresist all`, `ext2spice`
in ngspice format with `cthresh 0`, `extresist on`): devices, every ground
and coupling capacitance, **and wire and contact resistance**. Resistance
changes the figures, so it stays in. Measured at the 0.03 ns / 8 fF table
point (clock to output):

| cell | corner | C only rise / fall | R and C rise / fall | change |
|---|---|---|---|---|
| tspc_tgl_x1 | typ | 96.8 / 129.0 ps | 104.9 / 141.1 ps | +8 / +9 % |
| div23_x1 | typ | 127.8 / 152.4 ps | 145.9 / 177.6 ps | +14 / +17 % |
| tspc_tgl_x1 | slow | 148.0 / 201.0 ps | 161.2 / 220.6 ps | +9 / +10 % |
| div23_x1 | slow | 198.8 / 238.0 ps | 228.9 / 278.6 ps | +15 / +17 % |

Each Metal1-to-diffusion contact and each via is 15-20 ohm in the
extraction, and a node reaches several of them in series. `--mode c` still
writes the capacitance-only netlist for such comparisons.
`extract/extract.py` runs one Magic per cell in parallel and writes
`build/ext/<cell>.spice`:

- the pins in the schematic's order, so the extracted cell drops into any
  bench written for the schematic;
- internal nodes named after the schematic: nets with Metal1 get a Magic
  label on one of their shapes (from the `.route` file) before extraction,
  diffusion-only nodes (series stacks) are named by matching extracted
  devices to schematic devices; a node it cannot name is printed. A net
  with wire resistance is a network: `QB` is its labelled point and `QB.t1`,
  `QB.n0`, ... the device terminals and inner points of the same net;
- devices as `X... sg13_lv_nmos` calls. The benches add `pre_layout=0`
  (sim/spice.py) so the model does not add its estimate of layout parasitics
  on top of the extracted ones. The kit's `sg13g2_dfrbp_1` reference is
  extracted from the kit GDS the same way (`--kit`) and simulated with the
  same setting.

The extracted netlists are build output and never committed.

## Corners

`tech/sg13g2.corners` is the one list: typ = `mos_tt`, 1.20 V, 25 C;
slow = `mos_ss`, 1.08 V, 125 C. The Liberty files are named like the kit's:
`birdiv_typ_1p20V_25C.lib`, `birdiv_slow_1p08V_125C.lib`.

## Liberty (`birdiv char --corner typ,slow`, char/)

One characterisation session per corner (`make char-typ`, `make
char-slow`): every measurement of every cell is an independent ngspice job
(`char/measure.py`), run in parallel on the cores the process may use (its
CPU affinity, as `nproc`) with a progress line, and `char/liberty.py` writes
the file. ngspice is told `num_threads=1` (the build here uses OpenMP and its
second thread only spins, which made parallel runs many times slower) and
`klu` (the KLU sparse solver: it factors the extracted RC networks in about
half the time; waveforms agree within 1e-5 V). Each corner writes what its
jobs cost, per job kind, to `build/char/<corner>.cost.json`
(reports/ci.md shows it for a CI run).

An output's `max_capacitance` is the load at which its worst transition
(every arc to it, rise and fall) at the table's largest input slew reaches
`default_max_transition` (that largest slew), interpolated linearly between
the two table loads around it; where no transition reaches it within the
table, the table's last load (a larger one would be extrapolated), and a
pin already past it at the smallest load is an error (char/liberty.py
max_capacitance). A tie cell's output, with no arc, keeps the table's last
load. So a load OpenSTA or the resizer accepts never gives a transition the
library's own tables put outside the slews they were measured at.

For OpenROAD's resizer each cell has a `cell_footprint`, its name without
the drive suffix (`inv_x1` and `inv_x4`: `inv`), and the library swaps in
place only within a footprint (`in_place_swap_mode : match_footprint`): a
TMR cell and its plain twin (`tmr_tspc_tgl_x1`, `tspc_tgl_x1`) never share
one, so no optimisation step can put the plain cell where the hardened one
stands. The physical cells and setf_x1 are `dont_use`: setf_x1's Liberty
function is a buffer's (Y = A), so a resizer would insert it as a buffer or
remove it; its datasheet says to keep its instances with `set_dont_touch`.

A sequential cell's whole clock-to-output table is one run per divider mode
(`seq_table`): one instance of the cell per load, each with its own clock
source, D source and supply, and a clock whose edges take each slew in turn
(two settling cycles, then per slew a lead-in cycle, so that the fall before
the first measured rise has that slew too, and a measured group: a toggle's
Q rise and fall; a register's D = 1, 0, 0, 1, so Q holds high, falls, holds
low and rises; one output period of a 2/3 cell). `verify/liberty_check.py`
re-simulates a point with the single-point bench (`seq_point`: one instance,
one slew, six cycles), which is how the table was measured before. That
bench judges a register's Q from the second clock rise after power-up on,
and the first of those rises is not yet the steady state at slow: for
tmr_tspc_dff_x1 (slow, 0.01 ns, 1 fF) Q rises 180.7 ps after it, and 177.8
ps after the same edge three cycles later, with a 49.4 against a 50.6 ps
transition. The table run measures only settled edges and gives 177.8 and
50.6 ps, so its tmr_tspc_dff_x1 table is 1.6 % faster in cell_rise and up
to 2.4 % slower in rise_transition at slow than the single-point bench's
worst-of-both (issue 26: the single-point bench's run judged edge by edge
with `_edge_figures` shows the two rises).

The setup, hold and pulse-width searches are bisections to 2 ps between a
passing and a failing end. Each starts beside its earlier answer, the value
in the committed Liberty file of the corner: the two ends of the
bisection's own last interval around it are simulated first, and any later
midpoint whose outcome they imply (the monotonicity bisection assumes) is not.
When the earlier answer still holds the search costs two runs and returns
exactly what a full bisection returns; when it no longer holds (a changed
layout) those two runs are spent and the full bisection runs
(tests/test_char_search.py). Without a committed file every search is a full
bisection; the hold search then starts near -setup (setup + hold is the
width of the sampling window, a few ps here). A setup and a hold search of
one data direction and slew pair share their two reference runs, and one job
(`setup_hold_table`) measures a data direction at all four slew pairs: the
clock rise k that samples the data, found at the first pair, is tried first
at the other three (which rise samples the pin follows from the cell's state
sequence after power-up, which the slews do not change), so a 2/3 cell,
whose CON is first sampled at rise 3 or 4, does not re-run the references of
the rises before it at every pair. When the references at that k do not
differ, every rise is tried again (tests/test_char_search.py).

| what | how |
|---|---|
| thresholds | delay 50 % -> 50 %; transition 20-80 % (as the kit) |
| tables | 5 x 5: input transition 0.01, 0.03, 0.08, 0.2, 0.5 ns x load 1, 3, 8, 20, 50 fF times the cell's drive (x2, x4, x8) |
| combinational arcs | every input to every output, side inputs set to the first assignment that makes the output follow the input |
| register / divider arcs | CLK -> Q (IN -> OUT for div23, the worse of the two modes), `rising_edge` |
| setup / hold | 2 x 2 (clock slew x data slew 0.03, 0.5 ns), with a 4 ns clock so that a slow data path (tmr_tspc_dff_x1's D filter) fits. The data pin changes once near clock rise k; k is the first edge at which a change 0.45 period early and 0.45 period late give different output sequences (where the pin is sampled). Setup = the smallest lead that keeps the early sequence, hold = the smallest lag that keeps the late one, bisected to 2 ps between those two offsets. For div23 this is CON against IN. |
| min pulse width | narrowest clock high (low) phase that keeps the output sequence of a 50 % clock, bisected to 2 ps |
| pin capacitance | charge drawn from the pin's source over an edge / VDD (mid point of the table) |
| internal power | energy from the cell's own supply in a window after the causing edge, minus leakage over the window, minus C_load VDD^2 for a rising output (tools add 1/2 C V^2 per toggle). Clock pins carry the energy of clock edges that change no output; a toggle's clock rise always changes Q, so its clock pin has a fall_power and no rise_power (that energy is in the CLK -> Q arc), never a 0 for the missing figure. pJ. |
| leakage | combinational: operating point per input state. Sequential: mean supply current over the last 8 ns of each phase of a 20 ns clock, per (clock, output) state; a state the bench never settles in is an error, not a missing row. TSPC nodes are dynamic: over a long phase they drift and part of this figure is their short-circuit current, not device leakage. |

The delays are checked against fresh simulations by
`verify/liberty_check.py` (one arc per cell at a point between the table
indices, bilinear interpolation as STA reads it, 10 %); a Liberty file with a
delay halved fails it (tests/test_liberty.py). OpenSTA reads both files
without a warning and times the 8/9 prescaler of `block/prescaler89.v`.

The prescaler's SDC (`tests/cases/prescaler89.sdc`) declares the divided
clocks as generated clocks (f23, fq1, fq2: 0.8, 1.6 and 3.2 ns at a 2.5 GHz
input), each sourced at the pin that drives its register's clock. Sourced at
the register's own clock pin (`-source [get_pins ut1/CLK]`), this OpenSTA
(3.1.0) never returns from `report_checks`; the kit's sg13g2_dfrbp_1 wired as a
toggle with the kit's Liberty does the same, so it is the tool and not our
files (upstream report: parallaxsw/OpenSTA issue 41). With the clocks declared,
OpenSTA shows what the ripple chain costs: the qualifier's feedback from ut2
starts 0.51 ns (typ) / 0.80 ns (slow) after the input edge, the chain's
clock-source latency, and a single-cycle check against the next input edge
fails by 0.01 / 0.26 ns at 2.5 GHz. That check is stricter than the circuit
needs only if the 2/3 samples CON a cycle later, which depends on the
qualifier's phase; we report it and do not add a multicycle exception the
circuit has not been shown to allow.

The Liberty files are regenerated by `make` into `build/liberty/`; `make
views` copies them to `liberty/`, and a test compares the two.
