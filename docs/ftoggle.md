# ftoggle: the highest input rate that still divides

`birdiv ftoggle CELL --corner typ|slow [--mode 2|3] [--json]` (that is,
`python3 char/ftoggle.py ...`) scans the input clock of one divider cell or
register upward on a fixed lattice, on its Magic extraction, on the standard
bench of issue 13, and reports the highest frequency at which it still
divides correctly. `make ftoggle` extracts the cells it needs (and the kit's
sg13g2_dfrbp_1 and sg13g2_inv_1) and runs `char/ftoggle.py --all --corner
typ,slow --out reports/ftoggle.md`, which writes the committed table
`reports/ftoggle.md` and the figures `reports/ftoggle.json` (read by the
datasheet generator and `verify/unmet.py`), and plots into `build/ftoggle/`
(not committed).

Every number of the bench and the scan lives in `spec/bench.toml` and is
read through `sim/standard_bench.py`; `char/ftoggle.py` keeps no copy.

## Cells

| cell | division | output |
|---|---|---|
| tspc_tgl_x1, tmr_tspc_tgl_x1 | 2 | Q |
| div23_x1, div23_tmr_x1 | mode 2: CON = 0, /2; mode 3: CON = 1, /3 | OUT |
| tspc_dff_x1, tmr_tspc_dff_x1 (registers) | 2: D toggles every cycle, so Q does | Q |
| sg13g2_dfrbp_1 (kit, reference; `[bench] reference`) | 2: Q_N wired to D, RESET_B high | Q |

A 2/3 cell's fmax is the lower of its two modes; both are reported. A
register's D comes from an ideal source with the bench's 20 ps edges, period
2T, changing half a period after each rise of the source clock, i.e. away
from the sampling edge; Q then toggles every cycle and the register is judged
exactly like a /2 divider (mode 2). Its fmax therefore includes its setup
time from D: tmr_tspc_dff_x1's SET filter on D (about 1 ns at typ, its
Liberty setup time) limits it, not its clock path.

## Bench (`spec/bench.toml` [bench])

- Clock: an ideal full-swing source, 50 % duty, 20 ps edges (0-100 %),
  drives two kit `sg13g2_inv_1` in series; the second drives the cell's
  clock pin (CLK or IN). The cell sees the edges a kit gate makes under the
  cell's own clock-pin load, so a heavy clock pin (tmr_tspc_tgl_x1's CLK is
  about 40 fF) costs speed here as it would in a user's block. The 10-90 %
  clock slew at the pin is recorded at fmax (`clk_slew_ps_at_fmax`).
- Load: 5 fF on the output, nothing else.
- Netlists: Magic RC extractions (`build/ext/`, `extract/extract.py`; the kit
  cells with `--kit sg13g2_dfrbp_1 --kit sg13g2_inv_1`, from the kit GDS, pins
  in the kit CDL order), devices with `pre_layout=0` (sim/spice.py) for ours
  and the kit's alike. Every netlist is read once when a search starts.
- Corners from `tech/sg13g2.corners`: typ = mos_tt 1.20 V 25 C, slow =
  mos_ss 1.08 V 125 C. The kit toggle runs on the same bench in the same run.
  Transient with a maximum step of T/50 (`[fmax] steps_per_period`).

On this bench the kit toggle reaches about 3.20 GHz typ and 1.94 GHz slow
(issue 13).

## Verdict at one frequency (period T)

After 10 input cycles of settling, over the next 48 input cycles
(`[fmax] settle_cycles`, `judged_cycles`):

1. the clock at the cell's pin swings below 10 % and above 90 % of VDD
   (otherwise the bench's own driver is the limit; such a point fails and is
   labelled "driver limit");
2. there are at least 48/N - 1 output periods (50 % rising to 50 % rising);
3. every output period is N x T within 5 % of T (`period_tolerance`);
4. within every output period the output goes below 10 % and above 90 % of
   VDD (full swing, not only a 50 % crossing).

Synthetic waveforms (stuck, half swing, divide by 3 judged as 2, weak
clock) fail this judge in tests/test_ftoggle.py, as does a simulated
tspc_tgl_x1 with its stage-1 clocked PMOS removed and a div23_x1 at CON = 0
judged as /3.

## Scan (`spec/bench.toml` [fmax])

A bisection assumes one pass/fail boundary. div23_x1's /3 mode does not have
one: it divides at 4.21 GHz, fails from 4.24 to 5.0 GHz and divides again
near 5.2-5.34 GHz, so a bisection can land on the wrong side. The scan goes
up from below instead, on the lattice f_k = start_hz x (1 + resolution)^k
(0.5 GHz, 1 %):

1. Coarse: every `coarse_steps`-th (8th) lattice point from start_hz upward,
   until one fails. A cell failing at start_hz does not divide (exit 1).
2. Fine: every lattice point between the last passing coarse point and that
   first failing one, from below.
3. fmax is the last lattice point that divides below the first one that does
   not; nothing above that first failure counts (points that divide again
   above it are named in the record's note). The failing point is one
   lattice step (1 %) above fmax.
4. Confirm: the `confirm_steps` (3) lattice points just above fmax are
   simulated where they were not, and kept in the record (`above`) as the
   failing evidence; they do not change fmax.

A failing dip that covers a coarse point ends the scan there; one narrower
than the coarse step between two passing coarse points is not seen (the
spec's trade).

All searches of a run share one pool of `-j` (default: all cores) ngspice
jobs, one thread each. A search's batch is `-j` divided by the searches still
running, rounded up: while many run, each takes one point at a time (the
pool is full anyway and nothing is simulated past need); as they finish, the
rest widen, coarse batches to at most 3 points (so at most two coarse points
beyond the first failure are ever simulated), fine ones to the whole
bracket. A scan stops at 40 GHz even if everything divides (fmax is then a
lower bound, and the note says so); a real bench fails long before, when the
driver no longer swings at the pin. A search takes 11-38 simulations (most
of them the coarse climb from 0.5 GHz); `--all` at two corners is 18
searches, 423 simulations, about 16 minutes with `-j 6` on 8 cores.

## Outputs

- stdout: one line per search (or `--json`: the result records); one line on
  stderr per finished search.
- `reports/ftoggle.md`: the bench in one sentence, the scan rule, and per cell
  and mode: fmax typ / slow, ratio to the kit toggle at the same corner, the
  target (the `fmax_ratio` entries of `spec/targets.toml`: tspc_tgl_x1 >= 2x,
  tmr_tspc_tgl_x1 >= 1.5x, div23_x1 >= 1.5x in both modes, at both corners),
  met; one line per register.
- `reports/ftoggle.json`: `bench` (spec/bench.toml's bench and scan settings
  and the one-sentence description), `corners`, `results` (one record per
  cell, mode, corner: `fmax_hz`, `first_fail_hz` and its `fail_reason`,
  `extraction`, `clk_slew_ps_at_fmax`, `lattice` {start_hz, resolution},
  `above` [[Hz, divides, why], ...] for the confirm points, `points` [[Hz,
  divides], ...] of every simulated point in order, `note`, `simulations`,
  `seconds`), `summary` (the table's rows) and, when `--all` wrote it,
  `all_run` (its wall time, `-j` and cores).
- `python3 char/ftoggle.py --md [--out reports/ftoggle.md] [--figures
  reports/ftoggle.json]` simulates nothing: it writes the markdown and the
  JSON's `bench`, `corners` and `summary` again from the JSON's `results`
  alone, through the same writer as `--all` (so a record re-measured by a
  single-cell `--json` run and merged into `results` gives a consistent
  report, and on an `--all` run's figures it gives that report back byte for
  byte); the closing line gives the sum of the records' simulations, and the
  `--all` run's wall time only when the JSON holds `all_run`; two records for
  one cell, mode and corner, or a record on another lattice than
  spec/bench.toml's, give exit 2.
- `build/ftoggle/<cell or all>.svg`: pass/fail of every simulated frequency
  per search, fmax marked; `build/ftoggle/wave_<cell>_<N>_<corner>.svg`: clock
  and output at fmax (the scan's own run there).

Exit status: 0 measured, 1 a cell does not divide even at start_hz, 2 bad
input (unknown cell, corner or mode, missing extracted netlist), 3 the
simulator failed at some frequency (the run stops and writes no report: a
crashed simulation says nothing about whether the cell divides, so it is
never counted as a failing frequency; the ngspice log tail goes to
`build/ftoggle/simfail_<cell>_<N>_<corner>_<Hz>.log`), with one line on
stderr. With `--all`, the report is written before exit 1.

## Tests (tests/test_ftoggle.py)

Each committed fmax is checked on a fresh extraction: the cell must divide at
0.9 x fmax and must not at 1.1 x fmax (so the boundary is within 10 % of the
committed figure; a record that does not divide must fail at start_hz
again); every record follows the scan rule; the kit reference must be within
15 % of issue 13's 3.20 GHz (typ) and 1.94 GHz (slow); the deck holds the
spec's drivers and load and follows a changed copy of spec/bench.toml; the
scan on a fake verdict with div23_x1's second pass region lands on the lower
edge, and a cell failing at the first coarse point does not divide; the
damaged cases above; bad input.
