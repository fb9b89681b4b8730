# What CI costs

Made by `verify/ci_report.py` from reports/ci.json: each run is a fresh clone's `.ci/run` (its stages timed by verify/ci_stage.py, its tests by tests/conftest.py, its characterisation jobs by char/char.py). The 2-core run was restricted with `taskset -c 0,1`; its wall and CPU minutes are the figures of spec/targets.toml (ci.wall, ci.cpu).

## 2 cores: commit 0dc68aa, 2026-12-17

`.ci/run` on a fresh clone with an empty HOME: **59.9 min wall, 116.7 CPU-min** (user + system of every process).

| stage | wall min | CPU min |
|---|---:|---:|
| venv and tool build | 1.0 | 1.5 |
| place and route | 5.5 | 9.7 |
| extraction | 0.2 | 0.3 |
| characterisation typ | 14.3 | 28.5 |
| characterisation slow | 15.1 | 29.7 |
| demo block (OpenROAD) | 0.4 | 0.8 |
| cell reports (kit DRC, LVS) | 1.9 | 3.6 |
| tests | 21.4 | 42.6 |

Characterisation, per job kind (a job: a sequential cell's clock-to-output table in one divider mode, setup and hold at one pair of slews (setup_hold) or of one data direction at every pair (setup_hold_table), a pulse-width search, a combinational table point or state; CPU of the worker and its ngspice runs):

| corner | job kind | jobs | CPU min | mean CPU s per job |
|---|---|---:|---:|---:|
| slow | seq_table | 8 | 11.3 | 84.9 |
| slow | setup_hold | 32 | 8.6 | 16.0 |
| slow | comb_point | 350 | 5.6 | 1.0 |
| slow | min_pulse_width | 12 | 2.9 | 14.2 |
| slow | seq_leakage | 6 | 0.8 | 7.7 |
| slow | data_cap_div23 | 2 | 0.5 | 14.4 |
| slow | comb_leakage | 37 | 0.2 | 0.2 |
| typ | seq_table | 8 | 12.1 | 90.4 |
| typ | setup_hold | 32 | 8.1 | 15.1 |
| typ | comb_point | 350 | 4.7 | 0.8 |
| typ | min_pulse_width | 12 | 2.6 | 13.0 |
| typ | seq_leakage | 6 | 0.6 | 6.3 |
| typ | data_cap_div23 | 2 | 0.4 | 11.6 |
| typ | comb_leakage | 37 | 0.2 | 0.2 |

Tests, per file (a session-wide fixture counts in the first test that uses it):

| test file | tests | wall min (summed over workers) | CPU min |
|---|---:|---:|---:|
| tests/test_inject.py | 166 | 19.6 | 18.8 |
| tests/test_ftoggle.py | 47 | 7.2 | 7.2 |
| tests/test_block.py | 7 | 3.9 | 4.6 |
| tests/test_function.py | 40 | 2.2 | 2.2 |
| tests/test_equiv.py | 55 | 1.8 | 1.8 |
| tests/test_array.py | 5 | 1.7 | 1.7 |
| tests/test_spacing.py | 4 | 1.7 | 1.5 |
| tests/test_liberty.py | 37 | 1.3 | 1.3 |
| tests/test_damage.py | 4 | 1.0 | 1.0 |
| tests/test_cdl.py | 9 | 0.8 | 0.7 |
| tests/test_drc.py | 24 | 0.7 | 0.6 |
| tests/test_hygiene.py | 10 | 0.4 | 0.6 |
| tests/test_lef.py | 44 | 0.1 | 0.1 |
| tests/test_readback.py | 21 | 0.1 | 0.1 |
| tests/test_flow_spec.py | 49 | 0.1 | 0.1 |
| tests/test_birdiv_cli.py | 9 | 0.0 | 0.0 |
| tests/test_ci_report.py | 4 | 0.0 | 0.0 |
| tests/test_unmet.py | 15 | 0.0 | 0.0 |
| tests/test_kit_xor.py | 2 | 0.0 | 0.0 |
| tests/test_lvs.py | 22 | 0.0 | 0.0 |
| tests/test_char_search.py | 11 | 0.0 | 0.0 |
| tests/test_checkout.py | 3 | 0.0 | 0.0 |
| tests/test_power.py | 18 | 0.0 | 0.0 |
| tests/test_tech.py | 1 | 0.0 | 0.0 |
| tests/test_views.py | 22 | 0.0 | 0.0 |

## 8 cores: commit f9adde4, 2026-12-17

`.ci/run` on a fresh clone with an empty HOME: **17.1 min wall, 119.2 CPU-min** (user + system of every process).

| stage | wall min | CPU min |
|---|---:|---:|
| venv and tool build | 0.4 | 1.0 |
| place and route | 2.0 | 5.6 |
| extraction | 0.1 | 0.3 |
| characterisation typ | 3.8 | 30.4 |
| characterisation slow | 4.1 | 32.2 |
| demo block (OpenROAD) | 0.2 | 0.6 |
| cell reports (kit DRC, LVS) | 0.7 | 3.2 |
| tests | 5.9 | 46.0 |

Characterisation, per job kind (a job: a sequential cell's clock-to-output table in one divider mode, setup and hold at one pair of slews (setup_hold) or of one data direction at every pair (setup_hold_table), a pulse-width search, a combinational table point or state; CPU of the worker and its ngspice runs):

| corner | job kind | jobs | CPU min | mean CPU s per job |
|---|---|---:|---:|---:|
| slow | seq_table | 8 | 12.9 | 96.4 |
| slow | setup_hold | 32 | 9.0 | 16.9 |
| slow | comb_point | 350 | 5.5 | 0.9 |
| slow | min_pulse_width | 12 | 3.4 | 17.0 |
| slow | seq_leakage | 6 | 0.8 | 7.8 |
| slow | data_cap_div23 | 2 | 0.4 | 13.3 |
| slow | comb_leakage | 37 | 0.2 | 0.3 |
| typ | seq_table | 8 | 12.0 | 90.1 |
| typ | setup_hold | 32 | 8.1 | 15.2 |
| typ | comb_point | 350 | 5.5 | 0.9 |
| typ | min_pulse_width | 12 | 3.4 | 16.9 |
| typ | seq_leakage | 6 | 0.8 | 7.9 |
| typ | data_cap_div23 | 2 | 0.4 | 13.1 |
| typ | comb_leakage | 37 | 0.2 | 0.2 |

Tests, per file (a session-wide fixture counts in the first test that uses it):

| test file | tests | wall min (summed over workers) | CPU min |
|---|---:|---:|---:|
| tests/test_inject.py | 166 | 21.0 | 19.8 |
| tests/test_ftoggle.py | 47 | 7.8 | 7.5 |
| tests/test_block.py | 7 | 3.0 | 4.7 |
| tests/test_function.py | 40 | 2.8 | 2.6 |
| tests/test_spacing.py | 4 | 2.2 | 2.0 |
| tests/test_equiv.py | 55 | 2.1 | 2.0 |
| tests/test_liberty.py | 37 | 1.7 | 1.7 |
| tests/test_array.py | 5 | 1.6 | 1.6 |
| tests/test_damage.py | 4 | 1.4 | 1.1 |
| tests/test_cdl.py | 9 | 0.8 | 0.8 |
| tests/test_hygiene.py | 10 | 0.5 | 0.7 |
| tests/test_drc.py | 24 | 0.9 | 0.6 |
| tests/test_readback.py | 21 | 0.1 | 0.1 |
| tests/test_lef.py | 44 | 0.1 | 0.1 |
| tests/test_flow_spec.py | 49 | 0.1 | 0.1 |
| tests/test_unmet.py | 15 | 0.1 | 0.0 |
| tests/test_ci_report.py | 5 | 0.0 | 0.0 |
| tests/test_kit_xor.py | 2 | 0.0 | 0.0 |
| tests/test_birdiv_cli.py | 9 | 0.0 | 0.0 |
| tests/test_lvs.py | 22 | 0.0 | 0.0 |
| tests/test_char_search.py | 11 | 0.0 | 0.0 |
| tests/test_checkout.py | 3 | 0.0 | 0.0 |
| tests/test_power.py | 18 | 0.0 | 0.0 |
| tests/test_tech.py | 1 | 0.0 | 0.0 |
| tests/test_views.py | 22 | 0.0 | 0.0 |

