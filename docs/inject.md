# Strikes, rated clocks and critical charge (`birdiv inject`)

`inject/inject.py` strikes the nodes of a cell with current pulses on the
standard bench, finds each TMR cell's rated clock, and bisects every node's
critical charge. `birdiv inject ARGS` runs it; `make qcrit` writes
`reports/qcrit.md` and `reports/qcrit.json` (committed); `tests/test_inject.py`
re-derives them. Every number of the bench and the protocol lives in
`spec/bench.toml` (issue 13); the code keeps none of its own.

```
python3 inject/inject.py CELL [--node all|NAME[,NAME]] [--corner typ,slow] [--rate GHz]
                         [--resolution 0.1] [--jobs N] [--schematic] [--no-write]
python3 inject/inject.py --rated CELLS     # rated-clock scans of TMR cells -> reports/qcrit.*
python3 inject/inject.py --report          # every rated clock, then every table (make qcrit)
python3 inject/inject.py --md              # reports/qcrit.md again from reports/qcrit.json
```

An unknown cell, node or corner, a resolution that is not positive, a
non-TMR cell given to `--rated`, or a missing netlist stops it with one line
on stderr and exit status 2.

## The stages, one module each

| module | job |
|---|---|
| `inject/cellnet.py` | the cells the bench knows (wiring, modes), their netlists (Magic extraction, or the schematic), every strikable node and its class (copy, voter, output stage) |
| `sim/standard_bench.py` | the standard bench of `spec/bench.toml`, shared with `char/ftoggle.py` |
| `inject/strike_bench.py` | one cell, mode, corner and clock: the unstruck reference (checked to divide, cached), struck runs and their judgement |
| `inject/protocol.py` | the strike protocol: which nodes, which times, one strike per run, the verdict of a strike |
| `inject/qcrit_search.py` | a node's critical charge over the protocol's strike times |
| `inject/rated.py` | a TMR cell's rated clock |
| `inject/tables.py` | a cell's table at one corner: the strike grid and every node's Qcrit |
| `inject/report.py` | `reports/qcrit.*` and the datasheet section |

## The bench

The standard bench (`spec/bench.toml [bench]`, `sim/standard_bench.py`): an
ideal full-swing source with 20 ps edges drives two kit `sg13g2_inv_1` in
series (Magic RC extractions of the kit GDS, `extract.py --kit sg13g2_inv_1`,
`pre_layout=0`), the second drives the cell's clock pin; 5 fF on the output,
nothing else. The cells are their Magic RC extractions (`build/ext/`,
`pre_layout=0`). Wiring: toggles free-running; registers with D from an ideal
20 ps source toggling at every source fall (Q toggles every cycle, checked
against D); the 2/3 cells with CON = 0 and CON = 1 as two modes; the kit's
`sg13g2_dfrbp_1` with D = Q_N, RESET_B = VDD (its extraction's Magic node
names are renamed to the kit CDL's nets, `KIT_MAGIC_NAMES`, checked on every
load: net6/net4 master, net5/net2 slave). Transient steps are at most
min(20 ps, T/50) (20 ps gave Qcrit within 2 % of 10 ps at half the time). Unstruck runs are cached in `build/inject/`, keyed by the
deck and `spice.engine_fingerprint()` (ngspice version, the kit's .spiceinit,
OSDI and model files); the verdicts of struck runs are kept there too, keyed
also by the rule (`strike_bench.rule_fingerprint`: the `[strike]` settings and
the code of the judge and the protocol), so an interrupted `make qcrit`
resumes only where its verdicts are still valid. The tests bypass both
caches of struck runs.

Nodes: every net on a MOS drain, gate or source, but the supplies and the nets
the bench drives; the output is a node (a node of gates only is listed but
not struck: see the polarity rule below). An RC net (`QB.t1`, `QB.n0`...) is one
node, struck at its hub. A TMR cell's **copy nodes** are the nets a copy's
device touches (`verify/cellinfo.py copy_nodes`, the same definition the list
uses): storage, stage-internal and the copy's own voter nodes. The other nodes
(the output voter, tmr_tspc_dff_x1's shared D filter) are struck and reported
beside them; they belong to no copy. A copy's **state** is its nets read
outside the copy (the other copies' voters, the output voter), sampled
T/20 before each clock rise at the pin.

## The strike protocol (`spec/bench.toml [strike]`)

- Pulse: the double exponential of Messenger's charge-collection model
  (G. C. Messenger, IEEE Trans. Nucl. Sci. NS-29(6), 1982),
  `I(t) = I0 (exp(-t/50 ps) - exp(-t/5 ps))`, `Q = I0 x 45 ps`, as the ngspice
  source `EXP(0 I0 t0 5p t0 50p)`. The charge is 100 fC.
- Times: 8 per input period, evenly spread over two consecutive input periods
  from a clock rise at the pin (16 times), or over the mode's whole state
  pattern where it is longer (divide by 3: three periods, 24 times), after 6
  settling cycles.
- Polarity: as a particle strikes (issue 27). The charge a particle frees is
  collected by the field of a reverse-biased junction (Messenger, "Collection
  of Charge on Junction Nodes from Ion Tracks"): an NMOS drain or source (n+)
  collects electrons and can only pull its node down (charge removed: a
  source from the node to VSS), a PMOS drain or source (p+ in the NWell)
  collects holes and can only pull it up (charge added: from VDD into the
  node). `inject/cellnet.py` reads each node's drains and sources from the
  extracted netlist (`diffusions` in reports/qcrit.json; gates and bulk
  terminals are not junctions of the node), and `protocol.polarities` strikes
  each node with each polarity they allow, both on a node that has both, at
  every strike time, harmful at that moment or not (a harmless one passes). A
  node of gates only is not struck (`not_struck` in the report). The rule it
  replaces, the harmful polarity for the node's state at that moment, also
  struck a node of PMOS diffusions only with charge removed and one of NMOS
  only with charge added: no junction clamps such a node, and the source drove
  it to between -28 V and +18 V. A struck node now stays within
  -1.5 V .. VDD + 1.5 V (`node_margin_V`), where its own collecting junction,
  forward-biased past the rail, clamps it; each struck run records its
  struck node's lowest and highest voltage, and the tests hold the sample to
  that bound.
- One strike per run, so each verdict belongs to one strike. It **passes**
  when the output edge sequence equals the unstruck run's (every edge there,
  none added, none moved by T/2 or more) and every copy's state is back in
  step with the unstruck run within two output periods of the strike's cycle.
- The grid code of a strike (reports/qcrit.json `grid`, `{mode: {node:
  {polarity: one code per strike time}}}`): `F` the output changed, `f` the
  output held but a copy stayed out of step, `+` passed with a copy flipped
  and restored (the hit was real), `.` passed, nothing flipped.

What the rule changed (reports/qcrit.md, regenerated under it for issue 27
by `inject/inject.py --rated tmr_tspc_tgl_x1,tmr_tspc_dff_x1,div23_tmr_x1`
and one `inject/inject.py CELL` per table, the TMR cells without a rated
clock with `--grid-only` on the same nodes as before): the rated clocks did
not move (tmr_tspc_tgl_x1 1.352 GHz typ, 0.839 GHz slow: the strikes that
fail just above them were physical under the old rule too; tmr_tspc_dff_x1
and div23_tmr_x1 still have none down to 0.75 x fmax). The weakest nodes
stayed the same nodes; the kit toggle's net6 fell from 3.30 to 2.98 fC at
typ, since a node with both diffusions is now struck both ways at every
time, and a strike of the polarity that looks harmless at the moment it
starts can upset a node that is about to switch. The one-sided nodes the
old rule struck unphysically moved most: tspc_tgl_x1's n1 (PMOS only) from
9.9 fC with charge removed to 24.0 fC added, n2 (NMOS only) from 4.0 fC
added to 24.7 fC removed; tspc_dff_x1's n2 from 3.1 to 30.3 fC.

## The rated clock (`spec/bench.toml [rated]`, `inject/rated.py`)

The highest clock on ftoggle's 1 % lattice, at or below the cell's
standard-bench fmax (the lowest of its modes, `reports/ftoggle.json`), at
which the cell divides and every strike of the protocol on every copy node in
every mode passes. It steps down one lattice step at a time from fmax, never
by bisection, so a non-monotonic pass region cannot fool it and a clock is
rated only where the whole protocol ran; at each clock the three strikes that
failed most recently run first (the last one is also started a few clocks
ahead, in parallel), then the rest, those on nodes that failed before
first, and the clock is dropped at its first failing strike. At the first clock where every strike passes, `char/ftoggle.py`'s
judge must also see the cell divide in every mode. The report keeps every
clock tried above the rated one with its first failing strike; the lowest
of them ("just above") is the evidence that the rated clock is a limit. No
clock passes down to 0.75 x fmax: the cell has no rated clock, and the list
says so.

## Qcrit tables (`inject/tables.py`, `inject/qcrit_search.py`)

Every node of every register (tspc_tgl_x1, tspc_dff_x1, div23_x1, the three
TMR cells, and the kit toggle beside them), in every mode, over the
protocol's strike times, at the cell's rated clock, or at 0.8 x its
standard-bench fmax where it has none (the table says which; the plain cells
and the kit toggle always take 0.8 x fmax, so every cell is struck the same
way). Qcrit is the smallest charge that changes the output sequence
(`qcrit_fC`), "lost/gained" the smallest that loses or gains an output cycle
(slip, cycle lost, pulse added; `slip_qcrit_fC`), bisected to 0.1 fC from the
top charge: 200 fC for a plain cell and the kit, the protocol's 100 fC for a
TMR cell, whose table starts with the full strike grid at that charge
(`grid`), made in parallel before the searches, which reuse its runs. The
first strike time of a node is bisected, a later one only when it trips just
below the best charge so far.

## Unstruck swing (`inject.py --swing`, `inject/swing.py`, reports/swing.json)

At each TMR cell's table clock (its rated clock, else 0.8 x its fmax), the
strike bench's unstruck run in every mode gives the lowest and highest
voltage of every storage node of every copy (a copy node that drives a
gate), from the first struck cycle's clock rise to the end. The list
compares the node furthest from a rail with spec/targets.toml `swing.tmr`
(within 0.10 x VDD of both rails). `python3 inject/inject.py --swing`, run on the
reports/qcrit.json committed with it: QB1 of tmr_tspc_tgl_x1 swings
0.330..1.176 V at typ (1.352 GHz) and 0.295..1.075 V at slow (0.839 GHz);
QB1 of div23_tmr_x1 0.253..1.224 V and 0.210..1.103 V; every storage node
of tmr_tspc_dff_x1 reaches both rails (its highest low is -0.017 V at typ
and -0.019 V at slow, its lowest high 1.233 V and 1.112 V). tests/test_inject.py re-derives tmr_tspc_tgl_x1's
worst node on ftoggle's bench (its own deck) within 20 mV.

## What the tests check (`tests/test_inject.py`)

- A fixed-seed sample (`spec/bench.toml [sample]`: 24 strikes per TMR cell
  and corner, seed 13, drawn in turn from every (node class, grid code)
  stratum) of the committed grids, struck again with the same polarity: the
  same grid code, and the struck node within -1.5 V .. VDD + 1.5 V. The full
  grids are `make qcrit`'s.
- The polarity rule on tmr_tspc_tgl_x1's extraction (it has nodes of PMOS
  diffusions only, of NMOS only and of both): no node is struck with a
  polarity its diffusions cannot collect, a node with both is struck both
  ways, at every strike time; a node of each one-sided kind, struck as the
  protocol strikes it, stays within the bound. A copy of `inject/protocol.py`
  with the old rule planted (`tests/cases/old_polarity_rule.patch`, a
  deliberate test bug) fails both.
- The failure listed just above each rated clock (or at the lowest clock
  tried) fails again.
- Controls that must fail: tspc_tgl_x1 struck at its weakest node and strike
  time with 100 fC at the TMR toggle's clock changes its output; a copy of
  tmr_tspc_tgl_x1's and div23_tmr_x1's extraction with copy c0's voter reading
  its own state where it read copy c1's fails a strike that the committed grid
  shows c0 recovering from (and the cell itself passes it).
- tspc_tgl_x1's weakest node upsets at 1.1 x its committed Qcrit (at the
  committed worst strike time) and at no strike time at 0.9 x, so its Qcrit
  re-simulates within 10 %; the report holds every
  cell, node and corner, and qcrit.md is what the JSON makes.
