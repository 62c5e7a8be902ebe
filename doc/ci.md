# CI time

`.ci/run` runs `make setup`, then `make test`, which times its steps. The budget is 60 minutes
on 2 cores. The plan's full estimate (about 50 minutes) is for every cell of the plan, most of
which are not drawn yet (`plan:doc:ci_full` in signoff/pending).

## Last landing

Run: `.ci/run` on a clean clone with an empty HOME, pinned to 2 cores (`taskset -c 0,1`), on
commit 5cd811e, 2026-12-20 (total 14 min 18 s wall clock). The clone sat beside the lock, so
signoff's lock check compared it (2 of 2 items passed).

| step | time |
|---|---|
| setup (`make setup`: build/venv and build/kpex-venv, the packages from PyPI, the project) | 31 s |
| build (`make all`: cells, views, signoff extract, the characterisation of 8 cells at 3 corners on 2 workers, one kpex extraction and its table run, template check) | 197 s |
| routed block (`make block`: OpenROAD-flow-scripts with metal fill to the final GDS, its check and its timing at tt) | 66 s |
| unit tests (338 passed, 10 listed misses as xfail; pytest) | 149 s |
| `signoff run signoff/evencurrent.toml` | 386 s |
| of which, as signoff printed each check's time (checks run side by side): spec 256 s, logic 236 s, arcs 234 s, faults 128 s, routed 115 s, abutment 98 s, drc 75 s, lvs 7 s, pex 7 s | |
| parametric variants (`make parametric`: 20 cells through drc, lvs and lef) | 28 s |
| total | 14 min 18 s |

The third corner and the wider, uneven grids took the characterisation from 107 s to 197 s and
signoff's run from 272 s to 386 s against the landing before (commit e333281, two corners, 10 min
5 s). Eight cells are drawn and five faults run. The spec check holds bench `bias` (a 1 ms
power-up transient, about 25 s a corner), bench `c2c_offset` with 30 mismatch samples and bench
`toggle` (at most 12 transients a corner, about 40 s), each at three corners.
