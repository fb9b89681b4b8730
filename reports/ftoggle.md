# ftoggle: highest input rate that still divides

Generated from the results in `reports/ftoggle.json` by `python3 char/ftoggle.py --all --corner typ,slow`, or by `python3 char/ftoggle.py --md` after a single-cell run's record was merged there (bench and scan: `spec/bench.toml`, `docs/ftoggle.md`).

Bench (the standard bench of issue 13): ideal source with 20 ps edges through sg13g2_inv_1 -> sg13g2_inv_1 (kit cells, Magic RC extraction, pre_layout=0) to the clock pin; 5 fF on the output; our cells on their Magic RC extraction too; the kit toggle (sg13g2_dfrbp_1, Q_N to D, RESET_B high, output Q) on the same bench. Registers: D from an ideal source with the same edges, changing half a period after each source clock rise, so Q toggles every cycle (judged as /2).

Scan: lattice f_k = 0.5 GHz x (1 + 0.01)^k, scanned upward: every 8th point until one fails, then every point between the last coarse pass and that failure, from below; fmax is the last point that divides below the first that does not (nothing above it counts); the 3 points above fmax are simulated and kept. Pass: every output period N x T (within 5% of T) over 48 input cycles after 10, full swing (10 %/90 % VDD) in every output period.

| cell | mode | fmax typ (GHz) | fmax slow (GHz) | x kit typ | x kit slow | target | met |
|---|---|---:|---:|---:|---:|---|---|
| tspc_tgl_x1 | /2 | 5.90 | 3.55 | 1.85 | 1.83 | >= 2.0x | **no** |
| tmr_tspc_tgl_x1 | /2 | 1.73 | 1.07 | 0.55 | 0.55 | >= 1.5x | **no** |
| div23_x1 | /2 (CON=0) | 4.12 | 2.58 | 1.30 | 1.33 | (>= 1.5x) | no |
| div23_x1 | /3 (CON=1) | 3.66 | 2.29 | 1.15 | 1.18 | (>= 1.5x) | no |
| div23_x1 | worst of both | 3.66 | 2.29 | 1.15 | 1.18 | >= 1.5x | **no** |
| div23_tmr_x1 | /2 (CON=0) | 1.22 | 0.76 | 0.38 | 0.39 |  |  |
| div23_tmr_x1 | /3 (CON=1) | 1.21 | 0.75 | 0.38 | 0.39 |  |  |
| div23_tmr_x1 | worst of both | 1.21 | 0.75 | 0.38 | 0.39 | none set | — |
| tspc_dff_x1 | register, D toggling (Q /2) | 4.93 | 3.03 | 1.55 | 1.56 | none set | — |
| tmr_tspc_dff_x1 | register, D toggling (Q /2) | 0.62 | 0.44 | 0.19 | 0.23 | none set | — |
| sg13g2_dfrbp_1 | /2 | 3.18 | 1.93 | 1.00 | 1.00 | reference | — |

429 simulations in the results; the `--all` run took 274 s wall time (8 parallel ngspice runs on 8 cores).
