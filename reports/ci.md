# What CI costs

Made by `verify/ci_report.py` from reports/ci.json: each run is a fresh clone's `.ci/run` (its stages timed by verify/ci_stage.py, its tests by tests/conftest.py, its characterisation jobs by char/char.py). The 2-core run was restricted with `taskset -c 0,1`; its wall and CPU minutes are the figures of spec/targets.toml (ci.wall, ci.cpu).

CPU time is what the cores spent on the run, and on this machine (8 virtual cores) it grows when other work runs beside it: one clock-to-output table run of tspc_tgl_x1 at typ (char/measure.py seq_table) took 5.5 CPU-s alone and 5.6 to 8.2 CPU-s as one of eight at once (2026-12-17). A run's note says what else the machine ran.

## 2 cores: commit 58aad96, 2026-12-17

`.ci/run` on a fresh clone with an empty HOME: **35.5 min wall, 69.9 CPU-min** (user + system of every process). Single pytest processes (tests of this session's later commits, a few minutes in all) ran beside it on cores 4 and 5; the characterisation stages, whose code did not change since 54f0843, took 12-15 % more CPU than there.

| stage | wall min | CPU min |
|---|---:|---:|
| venv and tool build | 0.6 | 0.9 |
| place and route | 2.8 | 5.3 |
| extraction | 0.1 | 0.2 |
| characterisation typ | 8.5 | 17.0 |
| characterisation slow | 8.7 | 17.4 |
| demo block (OpenROAD) | 0.2 | 0.4 |
| cell reports (kit DRC, LVS) | 1.1 | 2.0 |
| tests | 13.4 | 26.7 |

Characterisation, per job kind (a job: a sequential cell's clock-to-output table in one divider mode, setup and hold at one pair of slews (setup_hold) or of one data direction at every pair (setup_hold_table), a pulse-width search, a combinational table point or state; CPU of the worker and its ngspice runs):

| corner | job kind | jobs | CPU min | mean CPU s per job |
|---|---|---:|---:|---:|
| slow | seq_table | 8 | 7.8 | 58.2 |
| slow | setup_hold_table | 8 | 3.7 | 27.5 |
| slow | comb_point | 350 | 3.5 | 0.6 |
| slow | min_pulse_width | 12 | 1.7 | 8.3 |
| slow | seq_leakage | 6 | 0.4 | 3.9 |
| slow | data_cap_div23 | 2 | 0.2 | 6.1 |
| slow | comb_leakage | 37 | 0.1 | 0.2 |
| typ | seq_table | 8 | 7.0 | 52.6 |
| typ | comb_point | 350 | 4.2 | 0.7 |
| typ | setup_hold_table | 8 | 3.0 | 22.4 |
| typ | min_pulse_width | 12 | 1.9 | 9.4 |
| typ | seq_leakage | 6 | 0.5 | 4.8 |
| typ | data_cap_div23 | 2 | 0.3 | 9.3 |
| typ | comb_leakage | 37 | 0.1 | 0.2 |

Tests, per file (a session-wide fixture counts in the first test that uses it):

| test file | tests | wall min (summed over workers) | CPU min |
|---|---:|---:|---:|
| tests/test_inject.py | 176 | 12.0 | 11.4 |
| tests/test_ftoggle.py | 51 | 4.2 | 4.3 |
| tests/test_block.py | 7 | 2.4 | 2.9 |
| tests/test_function.py | 41 | 1.8 | 1.8 |
| tests/test_spacing.py | 5 | 1.2 | 1.2 |
| tests/test_liberty.py | 41 | 1.0 | 1.0 |
| tests/test_array.py | 6 | 1.0 | 1.0 |
| tests/test_equiv.py | 55 | 0.8 | 0.8 |
| tests/test_birdiv_cli.py | 18 | 0.5 | 0.5 |
| tests/test_cdl.py | 9 | 0.4 | 0.4 |
| tests/test_damage.py | 4 | 0.4 | 0.4 |
| tests/test_hygiene.py | 12 | 0.3 | 0.4 |
| tests/test_drc.py | 31 | 0.2 | 0.2 |
| tests/test_lef.py | 65 | 0.1 | 0.1 |
| tests/test_readback.py | 21 | 0.1 | 0.1 |
| tests/test_unmet.py | 29 | 0.1 | 0.1 |
| tests/test_flow_spec.py | 49 | 0.0 | 0.0 |
| tests/test_kit_xor.py | 3 | 0.0 | 0.0 |
| tests/test_ci_report.py | 5 | 0.0 | 0.0 |
| tests/test_lvs.py | 22 | 0.0 | 0.0 |
| tests/test_char_missing.py | 12 | 0.0 | 0.0 |
| tests/test_char_search.py | 18 | 0.0 | 0.0 |
| tests/test_checkout.py | 3 | 0.0 | 0.0 |
| tests/test_power.py | 18 | 0.0 | 0.0 |
| tests/test_tech.py | 1 | 0.0 | 0.0 |
| tests/test_views.py | 22 | 0.0 | 0.0 |

## 8 cores: commit f9654b0, 2026-12-17

`.ci/run` on a fresh clone with an empty HOME: **11.0 min wall, 71.9 CPU-min** (user + system of every process). The machine ran nothing else during the run but about ten seconds of single-process test runs.

| stage | wall min | CPU min |
|---|---:|---:|
| venv and tool build | 0.3 | 0.7 |
| place and route | 1.4 | 3.8 |
| extraction | 0.0 | 0.2 |
| characterisation typ | 2.2 | 16.7 |
| characterisation slow | 2.6 | 19.9 |
| demo block (OpenROAD) | 0.2 | 0.4 |
| cell reports (kit DRC, LVS) | 0.5 | 2.3 |
| tests | 3.7 | 27.9 |

Characterisation, per job kind (a job: a sequential cell's clock-to-output table in one divider mode, setup and hold at one pair of slews (setup_hold) or of one data direction at every pair (setup_hold_table), a pulse-width search, a combinational table point or state; CPU of the worker and its ngspice runs):

| corner | job kind | jobs | CPU min | mean CPU s per job |
|---|---|---:|---:|---:|
| slow | seq_table | 8 | 8.4 | 63.3 |
| slow | setup_hold_table | 8 | 4.3 | 32.3 |
| slow | comb_point | 350 | 4.2 | 0.7 |
| slow | min_pulse_width | 12 | 2.0 | 9.9 |
| slow | seq_leakage | 6 | 0.5 | 5.4 |
| slow | data_cap_div23 | 2 | 0.3 | 9.1 |
| slow | comb_leakage | 37 | 0.1 | 0.2 |
| typ | seq_table | 8 | 7.0 | 52.6 |
| typ | comb_point | 350 | 3.6 | 0.6 |
| typ | setup_hold_table | 8 | 3.4 | 25.4 |
| typ | min_pulse_width | 12 | 1.9 | 9.4 |
| typ | seq_leakage | 6 | 0.4 | 4.0 |
| typ | data_cap_div23 | 2 | 0.3 | 7.7 |
| typ | comb_leakage | 37 | 0.1 | 0.2 |

Tests, per file (a session-wide fixture counts in the first test that uses it):

| test file | tests | wall min (summed over workers) | CPU min |
|---|---:|---:|---:|
| tests/test_inject.py | 173 | 12.6 | 11.9 |
| tests/test_ftoggle.py | 47 | 4.7 | 4.5 |
| tests/test_block.py | 7 | 1.9 | 2.9 |
| tests/test_function.py | 40 | 2.0 | 1.9 |
| tests/test_equiv.py | 55 | 1.4 | 1.3 |
| tests/test_spacing.py | 4 | 1.1 | 1.0 |
| tests/test_liberty.py | 37 | 1.1 | 1.0 |
| tests/test_array.py | 5 | 1.0 | 1.0 |
| tests/test_damage.py | 4 | 0.8 | 0.6 |
| tests/test_cdl.py | 9 | 0.5 | 0.5 |
| tests/test_hygiene.py | 10 | 0.2 | 0.4 |
| tests/test_drc.py | 24 | 0.4 | 0.3 |
| tests/test_lef.py | 44 | 0.1 | 0.1 |
| tests/test_readback.py | 21 | 0.1 | 0.1 |
| tests/test_flow_spec.py | 49 | 0.1 | 0.1 |
| tests/test_ci_report.py | 5 | 0.0 | 0.0 |
| tests/test_unmet.py | 15 | 0.0 | 0.0 |
| tests/test_birdiv_cli.py | 9 | 0.0 | 0.0 |
| tests/test_kit_xor.py | 2 | 0.0 | 0.0 |
| tests/test_lvs.py | 22 | 0.0 | 0.0 |
| tests/test_char_search.py | 17 | 0.0 | 0.0 |
| tests/test_checkout.py | 3 | 0.0 | 0.0 |
| tests/test_power.py | 18 | 0.0 | 0.0 |
| tests/test_tech.py | 1 | 0.0 | 0.0 |
| tests/test_views.py | 22 | 0.0 | 0.0 |

