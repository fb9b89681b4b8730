# ftoggle: the highest input rate that still divides

`birdiv ftoggle CELL --corner typ|slow [--mode 2|3] [--json]` (that is,
`python3 char/ftoggle.py ...`) sweeps and bisects the input clock of one
divider cell, on its Magic extraction, and reports the highest frequency at
which it still divides correctly. `make ftoggle` extracts the cells it needs
and runs `char/ftoggle.py --all --corner typ,slow --out reports/ftoggle.md`,
which writes the committed table `reports/ftoggle.md` and the figures
`reports/ftoggle.json` (read by the datasheet generator), and plots into
`build/ftoggle/` (not committed).

## Cells

| cell | division | output |
|---|---|---|
| tspc_tgl_x1, tmr_tspc_tgl_x1 | 2 | Q |
| div23_x1, div23_tmr_x1 | mode 2: CON = 0, /2; mode 3: CON = 1, /3 | OUT |
| sg13g2_dfrbp_1 (kit, reference) | 2: Q_N wired to D, RESET_B high | Q |

A 2/3 cell's fmax is the lower of its two modes; both are reported.

## Bench

- Netlists: Magic extractions (`build/ext/`, `extract/extract.py`; the kit
  cell with `--kit sg13g2_dfrbp_1`, from the kit GDS, pins in the kit CDL
  order), wire R and C as the extraction writes them, devices with
  `pre_layout=0` (sim/spice.py) for ours and the kit's alike. Every netlist is
  read once when a search starts.
- Clock: an ideal full-swing source, 50 % duty, 20 ps edges (0-100 %),
  drives an extracted `inv_x1`, which drives an extracted `inv_x4`, which
  drives the cell's clock pin (CLK or IN). The cell sees edges made by our own
  inverters under its own clock-pin load; the 10-90 % clock slew at the pin is
  recorded at fmax (`clk_slew_ps_at_fmax` in the JSON).
- Load: the output drives an extracted `inv_x1` plus 2 fF of wire.
- Corners from `tech/sg13g2.corners`: typ = mos_tt 1.20 V 25 C, slow =
  mos_ss 1.08 V 125 C. Transient with a maximum step of T/50 (T/100 gave the same verdict at every fmax bracket, at twice the run time).

## Verdict at one frequency (period T)

After 10 input cycles of settling, over the next 48 input cycles (at least
40, a multiple of 2 and 3):

1. the clock at the cell's pin swings below 10 % and above 90 % of VDD
   (otherwise the bench's own driver is the limit; such a point fails and is
   labelled "driver limit");
2. there are at least 48/N - 1 output periods (50 % rising to 50 % rising);
3. every output period is N x T within 5 % of T;
4. within every output period the output goes below 10 % and above 90 % of
   VDD (full swing, not only a 50 % crossing).

Synthetic waveforms (stuck, half swing, divide by 3 judged as 2, weak
clock) fail this judge in tests/test_ftoggle.py, as does a simulated
tspc_tgl_x1 with its stage-1 clocked PMOS removed and a div23_x1 at CON = 0
judged as /3.

## Search

1. A geometric sweep of 12 frequencies from 0.5 to 12 GHz, simulated in
   parallel. fmax lies between the highest sweep point below which every
   point divides and the next one, which fails. A cell that fails at 0.5 GHz
   does not divide (exit 1); points that pass again above the first failure
   are listed in a note and not counted.
2. The bracket is cut into up to 8 geometric sub-points per round (fewer when
   several searches share the cores), simulated in parallel, until the failing
   frequency is less than 1 % above the passing one.
3. fmax is the highest frequency that divided; the reported failing
   frequency is within 1 % above it (resolution 1 %).

All searches of a run share one pool of `-j` (default: all cores) ngspice
jobs. One search is about 23 simulations, 30-60 s on 8 cores; `--all` at
two corners about 10 searches.

## Outputs

- stdout: one line per search (or `--json`: the result records); progress
  lines on stderr.
- `reports/ftoggle.md`: cell, mode, fmax typ / slow, ratio to the kit toggle
  at the same corner, issue-4 target (tspc_tgl_x1 >= 2x, tmr_tspc_tgl_x1 >=
  1.5x, div23_x1 >= 1.5x in both modes, at both corners), met.
- `reports/ftoggle.json`: `bench` (the settings above), `corners`, `results`
  (one record per cell, mode, corner: `fmax_hz`, `first_fail_hz`, the
  failure reason, clock slew, simulations, seconds) and `summary` (the table).
- `build/ftoggle/<cell or all>.svg`: pass/fail of every simulated frequency
  per search, fmax marked; `build/ftoggle/wave_<cell>_<N>_<corner>.svg`: clock
  and output at fmax.

Exit status: 0 measured, 1 a cell does not divide even at 0.5 GHz, 2 bad input
(unknown cell, corner or mode, missing extracted netlist), 3 the simulator
failed at some frequency (the run stops and writes no report: a crashed
simulation says nothing about whether the cell divides, so it is never counted
as a failing frequency; the ngspice log tail goes to
`build/ftoggle/simfail_<cell>_<N>_<corner>_<Hz>.log`), with one line on
stderr. The targets in the report's last columns are the `fmax_ratio` entries
of `spec/targets.toml`.

## Tests (tests/test_ftoggle.py)

Each committed fmax is checked on a fresh extraction: the cell must divide at
0.9 x fmax and must not at 1.1 x fmax (so the boundary is within 10 % of the
committed figure); the kit reference must be within 15 % of the issue
author's 3.22 GHz (typ) and 1.95 GHz (slow); the damaged cases above; bad
input.
