# CI time

`.ci/run` runs `make setup`, then `make test`, which times its steps. The budget is 60 minutes
on 2 cores. The plan's full estimate (about 50 minutes) is for every cell of the plan, most of
which are not drawn yet (`plan:doc:ci_full` in signoff/pending).

## Last landing

Run: `.ci/run` on a clean clone with an empty HOME, pinned to 2 cores (`taskset -c 6,7`), on
commit 0d901ab, 2026-12-20 (total 4 min 11 s wall clock). The clone sat beside the lock, so
signoff's lock check compared it (2 of 2 items passed).

| step | time |
|---|---|
| setup (`make setup`: build/venv and build/kpex-venv, the packages from PyPI, the project) | 9 s |
| build (`make all`: cells, views, signoff extract, the characterisation of 8 cells at 3 corners on 2 workers, one kpex extraction and its table run, template check) | 59 s |
| routed block (`make block`: OpenROAD-flow-scripts with metal fill to the final GDS, its check and its timing at tt) | 17 s |
| unit tests (379 passed, 10 listed misses as xfail; pytest) | 53 s |
| `signoff run signoff/evencurrent.toml` | 105 s |
| of which, as signoff printed each check's time (checks run side by side): spec 69 s, arcs 64 s, logic 64 s, faults 36 s, abutment 22 s, routed 16 s, drc 6 s, lvs 2 s, pex 2 s | |
| parametric variants (`make parametric`: 20 cells through drc, lvs and lef) | 7 s |
| total | 4 min 11 s |

The landing before (commit 5cd811e) took 14 min 18 s on 2 cores of another machine of the same
kind: build 197 s, block 66 s, unit tests 149 s, signoff 386 s. The two runs' steps and counts
are close (the same eight cells at three corners, five faults, 41 more unit tests now); the cause
of the difference was not traced. A first run of the
same change, on commit e4579b0, took 5 min 7 s on two other cores of this machine while other
work ran beside it.
