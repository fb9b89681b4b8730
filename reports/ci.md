# What CI costs

Made by `verify/ci_report.py` from reports/ci.json: each run is a fresh clone's `.ci/run` (its stages timed by verify/ci_stage.py, its tests by tests/conftest.py, its characterisation jobs by char/char.py). The 2-core run was restricted with `taskset -c 0,1`; its wall and CPU minutes are the figures of spec/targets.toml (ci.wall, ci.cpu).

No run is recorded: the list holds ci.wall and ci.cpu as not measured.

