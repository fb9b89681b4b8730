# Fault injection and critical charge (`birdiv inject`)

`inject/inject.py` (Python 3.11 standard library; every ngspice run goes
through `sim/spice.py`) strikes every node of a cell with a current pulse and
bisects the smallest charge that changes the cell's output. `birdiv inject
ARGS` runs it. Figures: `reports/qcrit.md` and `reports/qcrit.json` (made by
`make qcrit`); tests: `tests/test_inject.py`.

```
python3 inject/inject.py CELL [--node report|all|NAME[,NAME]] [--corner typ,slow] [--resolution 0.1]
                         [--jobs N] [--schematic] [--no-write]
python3 inject/inject.py --report        # all cells below + voter hits -> reports/qcrit.{md,json}
python3 inject/inject.py --voter-hits    # only the voter/filter section
python3 inject/inject.py --md            # rewrite reports/qcrit.md from reports/qcrit.json
```

Cells: tspc_tgl_x1, tspc_dff_x1, tmr_tspc_tgl_x1, div23_x1, div23_tmr_x1 and
the kit's sg13g2_dfrbp_1 wired as a toggle. `--node report` (the default)
runs the nodes of the cell's report table and `--node all` every node; both
update the cell's entry in the report (unless `--no-write`); named nodes are
printed only. The report table holds every node of every cell except
div23_tmr_x1's extraction (`REPORT_SCOPE`): 61 nodes in two modes are about
2 h of bisection per corner, so its table holds the nodes the proof strikes
(copy c0's storage nodes) and OUT, and says so in its heading. An unknown cell, node or corner, a
resolution that is not positive, or a missing netlist stops it with one line
on stderr and exit status 2. Progress (one line per node, with elapsed time)
goes to stdout; nodes run in parallel on `--jobs` ngspice processes.

## The pulse

The double-exponential current of Messenger's junction charge-collection
model (G. C. Messenger, "Collection of charge on junction nodes from ion
tracks", IEEE Trans. Nucl. Sci. NS-29(6), pp. 2024-2031, 1982; its use as a
circuit-level strike model is reviewed in P. E. Dodd and L. W. Massengill,
"Basic mechanisms and modeling of single-event upset in digital
microelectronics", IEEE Trans. Nucl. Sci. 50(3), pp. 583-602, 2003):

    I(t) = I0 * (exp(-t/tau_f) - exp(-t/tau_r)),   tau_r = 5 ps, tau_f = 50 ps
    Q    = integral of I = I0 * (tau_f - tau_r) = I0 * 45 ps

The time constants are the choice issue 5 names ("5 ps rise and 50 ps fall is
a common choice"); we did not derive them for SG13G2 (no device simulation of
this process was available to us). They are one line in inject.py
(`TAU_R`, `TAU_F`). The peak current is 0.70 I0, 13 ps after the start.

In the deck the pulse is an ngspice current source with the `EXP` waveform,
both delays equal:

    IINJ0 x1.QB 0   EXP(0 I0 t0 5p t0 50p)     * node above VDD/2: charge removed
    IINJ0 vdd x1.QB EXP(0 I0 t0 5p t0 50p)     * node below VDD/2: charge added

With equal delays ngspice's EXP is exactly `I0 (exp(-(t-t0)/tau_f) -
exp(-(t-t0)/tau_r))`; integrating the source into 1 ohm gave 45.0 fC for
I0 = 1 mA, as Q = I0 (tau_f - tau_r) says. The polarity is the harmful one:
the node's voltage in the unstruck run at the strike time decides (above
VDD/2: a source from the node to VSS; below: from VDD to the node).

## The bench

- The cell alone, as in `sim/bench.py`: clock from an ideal source with 50 ps
  edges, 50 % duty; 5 fF on the output; toggles free-running; tspc_dff_x1 fed
  D = 0 0 1 1 ... (D changes at the clock fall); div23 cells with CON = 0 and
  CON = 1 as two modes; the kit's sg13g2_dfrbp_1 with D = Q_N, RESET_B = VDD,
  output Q (the same wiring as char/ftoggle.py's kit reference).
- Netlists: Magic extractions (`build/ext/<cell>.spice`, with wire R and C;
  devices `pre_layout=0`) by default, the hand-written schematics with
  `--schematic`. The kit cell's schematic is the kit's own spice netlist
  (`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`, with the model's
  default `pre_layout`, as our schematics); its extraction is
  `extract.py --kit sg13g2_dfrbp_1`, whose Magic node names (`a_298_337`...)
  inject.py renames to the kit CDL's nets (`net6`...) with a table
  (`KIT_MAGIC_NAMES`), found by matching devices and checked on every load
  (the renamed device list must equal the kit netlist's, else it stops).
  In the CDL, net6/net4 are the master latch (transparent while CLK is
  low), net5/net2 the slave (transparent while CLK is high), Db the input
  node, net1 the Q buffer.
- Nodes: every net on a MOS drain, gate or source, except the supplies and the
  nets the bench drives (clock, D, CON); the output is a node too. An RC net
  (Magic's `QB.t1`, `QB.n0`...) is one node, struck and probed at its hub
  (the net's own name) or, without one, at its first inner point. Every
  copy of a TMR cell is struck, on a schematic too: the copies are twins, but
  each copy's voted node sits in a different place of the others' voters
  (see reports/qcrit.md: it matters).
- Rate: the clock runs at the cell's rated clock, `RATED_FRACTION` = 0.8 times
  the fmax that char/ftoggle.py wrote to `reports/ftoggle.json` (the lowest of
  the 2/3 modes); tspc_dff_x1, which ftoggle does not measure, takes the
  figure of its twin tspc_tgl_x1 (the same register). Before ftoggle has
  run, the `RATED` table in inject.py holds a rate of about 0.8 x the divide
  limit this bench finds. Why 0.8 and not 1.0: at ftoggle's own fmax the cell only
  just divides, and the TMR toggle does not survive a copy hit there (see
  "Rate margin" below); 0.8 x fmax is still close to the limit, not a slow
  clock. Every unstruck run is checked to divide correctly (the right
  output pattern at every clock rise) before anything is struck; a rate at
  which it does not stops the run.
- Strike points: every half clock period (CLK high after the rise, CLK low
  after the fall) of one whole pattern (2 cycles for a toggle, 3 for divide
  by 3, 4 for the register's D pattern), so every stored state meets every
  clock phase; in each half at 10 %, 50 % and 90 % of the half period after
  the clock's 50 % crossing (the 90 % point puts the charge on the node as the
  next edge samples it: the margin shrinks near the edge). 12 points for a
  toggle, 12 + 18 for the 2/3 cells, 24 for the register. The first struck
  cycle is the 4th (rounded up to the pattern); the run continues at least
  five cycles after the strike.
- Time step: at most 10 ps (5 ps gave the same Qcrit within 1 %). The
  unstruck runs are cached in `build/inject/`, keyed by their deck text and
  the simulator's fingerprint (`sim/spice.py` engine_fingerprint: the ngspice
  version, the kit's .spiceinit, OSDI and model files), so a new ngspice or
  kit release never reuses an old waveform.

## What counts as an upset

- **Upset** (the Qcrit of the tables): the output's edge sequence (50 %
  crossings after the first struck cycle, both directions) differs from the
  unstruck run's: an edge missing, an edge added, or an edge moved by half a
  clock period or more. Smaller shifts (a delayed edge) are timing, not a
  changed sequence; the survival runs report the largest shift seen.
- **Cycle lost or gained** (the second figure, "lost/gained"; JSON
  `slip_qcrit_fC`): an upset that a counter of the output would see: a
  *slip* (the output is still out of step at the end of the run: half an
  output cycle lost or gained), a *cycle lost* (edges missing, then back in
  step) or a *pulse added* (a glitch pulse on the output). The remaining kind,
  *edges moved* (as many edges, some moved by T/2 or more), is an upset but
  not a lost or gained cycle.
- **Copy upset** (TMR cells): any copy's voted node (the copy's nodes that
  the other copies read: QB0..2) sampled at the start of each clock rise
  differs from the unstruck run. Its charge, the **copy Qcrit**, is the charge
  that really flips the struck copy; the cell outvotes it, so the cell's own
  Qcrit of a copy node is normally '>200'.
- **Qcrit of a node**: the smallest charge that upsets at any strike point.
  Each point is bisected between 0 and `QMAX` = 200 fC to the resolution
  (default 0.1 fC; the upper end, i.e. a charge that did upset, is
  reported); a point is only bisected when it upsets just below the best
  charge found so far, else it cannot be lower within the resolution. '>200'
  means no upset at 200 fC. The weakest node (lowest Qcrit) is bold in
  reports/qcrit.md. The table also names the point and polarity where the
  minimum is.

## The proof (tests/test_inject.py)

- tmr_tspc_tgl_x1 (extraction): every storage node of every copy (the
  copy's nets that drive a gate: Xk, Yk, QBk); div23_tmr_x1 (extraction,
  both modes): every storage node of copy c0 (XA0,
  YA0, QAb0, XB0, YB0, QB0). At typ and slow, at the cell's committed
  hit-tolerant clock (below), each is struck at 100 fC and, where the
  report has one, at 2 x its copy Qcrit (div23_tmr_x1: at its weakest copy
  node only, XB0 typ and YB0 slow, as its extracted runs are about six times
  the toggle's). One run per charge carries a strike at every strike point, each at
  least `MINGAP` = 4 cycles after the one before, so every strike meets a cell
  whose copies are back in step (checked: the struck copy must be in step at
  the clock rise before each next strike, and at the end). Pass: the output
  edge sequence equals the unstruck run's, and 100 fC did flip the copy (so
  the strike is real).
- Control: tspc_tgl_x1 at its committed weakest node and point, with the
  same charges, must lose or gain a cycle (slip, cycle lost or pulse added);
  so must div23_x1 at 100 fC. If it did not, the test fails: the bench would show nothing.
- Re-run: the weakest node of tspc_tgl_x1 at typ is bisected again at the
  committed clock and must land within 10 % of reports/qcrit.json.
- Voter: a 100 fC strike on tmr_tspc_tgl_x1's output Q (its output voter)
  is printed with what setf_x1 after Q makes of it; it must not reach a copy.
- Two copies hit at once is outside the guarantee and is not tested.

## Voter and filter hits

`--voter-hits` strikes the nodes the triplication does not cover: the
output voter of tmr_tspc_tgl_x1 (Q, Qm1, Qm2, Qp1, Qp2), the copy-0 voter of
div23_tmr_x1 that drives OUT (NB0, PB0, W0*) and OUT, and setf_x1's own nodes
when it filters tmr_tspc_tgl_x1's output. For each: the Qcrit of the bare
output, the Qcrit of the output after setf_x1, and what 100 fC at every
strike point does (glitch/slip, copies disturbed). The section of
reports/qcrit.md says, node by node, whether setf_x1 removes the transient.

The bare output is struck at the rated clock. The filtered output is struck
at the 'setf clock': the highest of 1, 0.8, 0.64, 0.5, ... x the rated clock
at which setf_x1 passes the *unstruck* output (its samples repeat Q's, with
as many edges; `Bench.filter_follows`). Every filtered bench checks this of
its reference run and refuses to measure otherwise. Until session 5 the
column was measured at the rated clock, where setf_x1 removes the output's
own pulses: after tmr_tspc_tgl_x1 (Q half periods about 0.39 ns typ,
0.65 ns slow) the filtered output never moved, and after div23_tmr_x1 in
/3 at typ it swallowed the 0.61 ns low pulse. The 1-2 fC "Qcrit after
setf_x1" figures of that report measured a broken reference, not the filter.

## Hit-tolerant clock

A TMR cell whose copy is out of step reads its voters through two agreeing
inputs instead of three, so its voters are slower for the cycle that pulls
the copy back. At 0.8 x fmax, 100 fC on copy c0 or c1 of the extracted
tmr_tspc_tgl_x1 holds, but on copy c2 (Y2, X2, QB2) all three copies slip
(typ and slow): copy c2's voter path runs through QB0 and QB1 in series,
and QB1's wire is the longest in the cell (about 94 um of Metal2 and
15 fF, 5 fF of it to CLK, after the router's detours), so in unstruck runs
QB1 reaches only about 0.8 V high at this clock.

`inject.py --hit-rate CELLS` therefore measures each TMR cell's
hit-tolerant clock: from 0.8 x fmax down in steps of 0.05, the first
fraction at which 100 fC on every storage node of every copy, at every
strike point of every mode, leaves the output unchanged and the copies back
in step. reports/qcrit.md lists it with what failed one step above; the
proof runs at it, and a test re-runs the first failure one step above (so
the figure is a limit). Qcrit tables stay at 0.8 x fmax for every cell, so
that they compare with each other and with the kit.

## Limits

- One node at a time; no charge sharing between neighbouring drains, no
  multiple-node collection (the layout's copy separation, `birdiv spacing`,
  is what keeps a single track to one copy).
- The pulse is independent of the node's voltage (an ideal current source):
  a large charge drives the node past the rails until its junctions clamp.
- Time constants are not calibrated to SG13G2; Qcrit scales with them.
