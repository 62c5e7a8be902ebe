# CI time

`.ci/run` runs `make setup`, then `make test`, which times its steps. The budget is 60 minutes
on 2 cores. What is built now runs in it whole: the eight drawn cells, characterised at tt, ss and
ff, the routed block with its timing check, the unit tests and signoff (section "Last landing").
The estimate of about 50 minutes is for the full library, with five cells that are not drawn
yet: ev_cml_inv_x2, ev_cml2cmos_x2, the dynamic ev_dcml_inv_x1 and ev_ldcml_inv_x1, and ev_decap
(their `plan:cell` rows and `plan:doc:ci_full` in signoff/pending).

## Last landing

Run: `.ci/run` on a clean clone with an empty HOME, pinned to 2 cores (`taskset -c 6,7`), on
commit 5a89aa7, 2026-12-20 (total 31 min 50 s wall clock), with nothing else running on the
machine. The clone sat beside the lock, so signoff's lock check compared it (2 of 2 items
passed).

| step | time |
|---|---|
| setup (`make setup`: build/venv and build/kpex-venv, the packages from PyPI, the project) | 24 s |
| build (`make all`: cells, views, signoff extract of the cells and of the kit's sg13g2_buf_1, the driver edges at 3 corners, the characterisation of 8 cells at 3 corners on 2 workers, one kpex extraction and its table run, template check) | 331 s |
| routed block (`make block`: the flow with metal fill off the pins, the SPEF with the fill's load, the block check, the timing at tt and the density deck) | 52 s |
| unit tests (659 passed, 11 listed misses as xfail; pytest) | 765 s |
| `signoff run signoff/evencurrent.toml` | 717 s |
| parametric variants (`make parametric`: 20 cells through drc, lvs and lef) | 20 s |
| total | 31 min 50 s |

Every step took two to three times as long as in the landing before (commit 0df3a44: 13 min 6 s
on 2 cores, setup 12 s, build 135 s, block 25 s, unit tests 347 s with 637 passed, signoff 260
s, parametric variants 7 s). The code added since adds 22 unit tests and changes no simulation
that the build or signoff runs. Two runs of commits 72ebca5 and e1ef2d0 at the same time, each on
its own 2 cores, took 30 min 36 s and 30 min 31 s. The cause of the slower machine was not
traced.

The landing of the first pass of mirror-image halves (commit aa404b7) took 15 min 0 s while a
`make all` ran on six other cores: setup 13 s, build 170 s, block 30 s, unit tests 364 s (636
passed), signoff 313 s, parametric variants 10 s.

The landing of the block as a chip takes it (commit c733712) took 8 min 32 s with four other
builds on the machine: setup 15 s, build 135 s, block 27 s, unit tests 171 s (581 passed),
signoff 152 s, parametric variants 12 s.

The landing before it (commit 2bac833) took 5 min 31 s on a quiet machine: setup 9 s, build
104 s, block 16 s, unit tests 95 s (430 passed), signoff 100 s, parametric variants 7 s. The
unit tests grew by 151 cases since; how much of the rest comes from the other builds sharing the
machine was not measured.

At commit 2bac833, the driver waveforms and the checks between grid points took the build from
59 s to 104 s against the run on commit 0d901ab (4 min 11 s): every input edge now lasts as long as its
waveform, and each cell runs one more transient in every interval of its axes, 12 to 28 more a
corner. The unit tests grew from 53 s to 95 s, most of it the comparison with real drivers
(`tests/test_driver_waveform.py`, 44 s on 2 cores).

The landing before those (commit 5cd811e) took 14 min 18 s on 2 cores of another machine of the
same kind: build 197 s, block 66 s, unit tests 149 s, signoff 386 s, with the same eight cells at
three corners and five faults; the cause of that difference was not traced.
