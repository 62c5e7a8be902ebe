# CI time

`.ci/run` runs `make setup`, then `make test`, which times its steps. The plan's budget is 60
minutes on 2 cores (architecture, section 10); the plan's full estimate (about 50 minutes) is for
every cell, the characterisation and the block, which are not built yet (`plan:doc:ci_full`).

## This landing

Run: `.ci/run` on a clean clone with an empty HOME, pinned to 2 cores (`taskset -c 0,1`),
on commit 3d6b489, 2026-12-19 (total 1 min 53 s wall clock).

| step | time |
|---|---|
| setup (`make setup`: build/venv, klayout and pytest from PyPI) | 14 s |
| unit tests (79, pytest) | 26 s |
| build (`make all`: cells, views, template check) | 3 s |
| `signoff run signoff/evencurrent.toml` | 70 s |
| of which, as signoff printed each check's time (checks run side by side): drc 46 s, spec 48 s, logic 38 s, abutment 35 s, faults 20 s, lvs 2 s, pex 2 s | |
| total | 1 min 53 s |
