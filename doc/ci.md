# CI time

`.ci/run` runs `make setup`, then `make test`, which times its steps. The budget is 60 minutes
on 2 cores. The plan's full estimate (about 50 minutes) is for every cell, the characterisation
and the block, which are not built yet (`plan:doc:ci_full` in signoff/pending).

## Last landing

Run: `.ci/run` on a clean clone with an empty HOME, pinned to 2 cores (`taskset -c 0,1`), on
commit 94f032a, 2026-12-19 (total 2 min 4 s wall clock). In that clone signoff's lock check had
nothing to compare and reported N/A.

| step | time |
|---|---|
| setup (`make setup`: build/venv, the packages of requirements.txt from PyPI, the project) | 15 s |
| build (`make all`: cells, views, template check) | 2 s |
| unit tests (115 passed, 1 listed miss as xfail; pytest) | 32 s |
| `signoff run signoff/evencurrent.toml` | 52 s |
| of which, as signoff printed each check's time (checks run side by side): spec 36 s, drc 32 s, logic 32 s, abutment 28 s, faults 15 s, lvs 2 s, pex 2 s | |
| parametric variants (`make parametric`: 20 cells through drc, lvs and lef) | 23 s |
| total | 2 min 4 s |
