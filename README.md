# evencurrent

Current-mode logic cells, replica bias and terminations for IHP SG13G2 (the open `ihp-sg13g2`
kit), drawn in Python on klayout.db. The kit's standard cells have no current-mode cell; these
ship as row cells on their own site `ev_site` (0.96 x 7.56 um) with LEF, Verilog and schematic
SPICE, signed off in the kit's DRC and LVS after extraction.

Built so far: `ev_bias_rep` (the replica bias that sets VTAIL and VBIAS for every cell),
`ev_cml_inv_x1` (resistive-load CML inverter), `ev_cmos2cml_x1` and `ev_cml2cmos_x1` (the
converters into and out of CML), `ev_cml_drv_x1` (the inverter with twice the tail current, for
nets that `ev_term` terminates) and `ev_term` (differential rppd termination). `doc/spec.md`
describes them with their measured figures. What is open, and every part of the plan not built
yet, is in `signoff/pending`.

## Cells

Every cell is one row high (7.56 um) on `ev_site` (0.96 um wide), with the rails VDD and VSS on
Metal1 and the bias tracks VTAIL and VBIAS on Metal3 across it, so that cells abut in any order. The
Liberty files hold every cell at tt, ss and ff (`lib/evencurrent_tt.lib`, `_ss`, `_ff`).

| cell | function | signal pins | sites | drive (tt, `tables/measured.md`) |
|---|---|---|---|---|
| ev_cml_inv_x1 | Y = !A, Y_N = !A_N, resistive-load CML | A A_N, Y Y_N | 7 | 44.8 uA tail, 0.391 V swing |
| ev_cml_drv_x1 | as ev_cml_inv_x1, for a net that ev_term terminates | A A_N, Y Y_N | 8 | 89.8 uA tail, 0.392 V swing across ev_term |
| ev_cmos2cml_x1 | Y = A, Y_N = !A, CMOS in, CML out | A, Y Y_N | 17 | an x1 CML output, 0.391 V swing |
| ev_cml2cmos_x1 | Y = A & !A_N, CML in, CMOS out: Y = A for complementary inputs, Y = 0 for A = A_N | A A_N, Y | 9 | a CMOS output, 169.3 uA from VDD |
| ev_term | differential termination, one x1 load from each of A and A_N to VDD | A A_N | 6 | none |
| ev_bias_rep | replica bias: drives VTAIL and VBIAS for the cells | none | 28 | the bias tracks |
| ev_tap | substrate and well taps | none | 2 | none |
| ev_fill | the rails and bias tracks alone | none | 1 | none |

Every cell also has the pins VTAIL, VBIAS, VDD and VSS. The tail currents are the static
currents of the measured table at tt (`make`, commit b466d7d). Sizes come from the LEF files.

To look at the cells, open the built GDS in KLayout with the kit's layer properties:

    klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/central.gds

## Commands

    make setup      # build/venv (PYTHON_EXE) with requirements.txt and this project, and
                    # build/kpex-venv (PYTHON312) with klayout-pex; both install from PyPI
    make cells      # the cells into build/gds/central.gds
    make views      # LEF, schematic SPICE and the Verilog models of the cells without logic
                    # into build/views/
    make extract    # signoff's extraction of every cell and of the kit's sg13g2_buf_1
                    # (build/extracted/, build/kit_extracted/)
    make            # all of the above, the characterisation (the Liberty files, the logic
                    # cells' Verilog models with their specify delays and the measured table in
                    # build/views/) and the template check
    make block      # the routed block (build/block/) by OpenROAD-flow-scripts in FLOW_HOME,
                    # with metal fill, then OpenSTA on it within the Liberty's axes; it builds
                    # in build/block.new and keeps the last good block if a step fails
    make density    # the kit's density deck on the routed block (build/density/); it exits 1
                    # while a density rule fails
    make test       # the build, the block, unit tests, `signoff run signoff/evencurrent.toml`,
                    # the parametric variants (`make parametric`), then signoff/pending

Rough times on 2 cores, on a clean clone at commit c44af79: `make setup` 9 s
(its packages came from PyPI), `make cells` 1 s, `make views` under 1 s, `make extract` 2 s, the
characterisation 2.5 minutes (`make char JOBS=2`, 152 s while other jobs shared the machine).
`make -j` is safe: the characteriser's own parallelism is
`JOBS` (default: every core), and the targets that read what `make` builds (`unit`, `signoff`)
take their prerequisites one at a time. `python -m evencurrent.demo`, the demonstrator of a CML
chain beside a CMOS chain, is not built yet (`plan:study:demonstrator` in signoff/pending).

To characterise some cells again (after `make extract`):

    build/venv/bin/python -m evencurrent.char ev_cml_inv_x1 ev_cml2cmos_x1 --corners tt,ss,ff -j 4

It first measures, at each corner, the edges that drive the cells' inputs in a block: an x1
stage's outputs and the kit's sg13g2_buf_1 (extracted by `signoff extract` into
build/kit_extracted/), into build/char/drivers/CORNER/. It then runs one ngspice session a cell
and corner on the netlist that `signoff extract` wrote, each input shaped by its driver's edge,
each in build/char/CELL/CORNER/, then merges every cell's results into
build/views/lib/evencurrent_tt.lib, evencurrent_ss.lib and evencurrent_ff.lib, the logic cells'
Verilog models in build/views/verilog/ with their specify delays, and the measured table;
`--all` takes every cell, `--no-merge` stops before the merge. A cell without logic (ev_term,
ev_bias_rep, ev_tap, ev_fill) can be named too: it gets its leakage and pin capacitances.
Before it runs anything, the characteriser checks that every netlist, kit file and earlier
result it and its merge read are there; if one is missing it stops with one line that names
the command to run first. A run that fails keeps the results of earlier runs, and the merge
writes all its files or none.
`--pex klayout-pex` extracts the cells with klayout-pex instead (from build/kpex-venv, which
`make setup` builds from the Python 3.12 at `PYTHON312`) and writes only the measured table's
kpex rows. `make` runs it on the cells of `KPEX_CELLS` (default ev_cml_inv_x1) and keeps the
kpex results of other cells in build/char; add a cell to `KPEX_CELLS` before you commit its
kpex rows, so that a clean build writes the same table.
`doc/spec.md` (section "Characterisation") says what it measures and how. The Liberty files
carry the drivers' edges as `normalized_driver_waveform` groups, named on each input pin.

To list every table entry where ss is faster than tt or ff slower than tt:

    build/venv/bin/python -m evencurrent.check.corners --tt build/views/lib/evencurrent_tt.lib \
      --ss build/views/lib/evencurrent_ss.lib --ff build/views/lib/evencurrent_ff.lib

Both install what they use first. `make setup` makes a virtual environment in build/venv from
`PYTHON_EXE` (default /opt/eda/bin/python3), installs the packages of requirements.txt into it,
and installs this project into it as an editable package. Other targets: `make update-views`
copies build/views/ over the committed `lef/ verilog/ spice/ lib/ tables/` (commit the
result);
`make check-template` runs the project's template check alone; `make parametric` writes 20
parametric variants of the Library (tests/cases/parametric/) and runs signoff's drc, lvs and lef
on them.

## Using the library in a script

The package works from any folder once it is installed: use build/venv/bin/python after
`make setup`, or install it into an environment of your own with `pip install .` from this
folder (it needs klayout and psutil, which pip installs with it). Set `PDK_ROOT` to the folder
that holds `ihp-sg13g2/`.

    import evencurrent
    lib = evencurrent.Library()
    c = lib.cell('ev_cml_inv', tail_nf=2, load='rppd')   # or a fixed variant: lib.cell('ev_cml_inv_x1')
    c.cell, c.schematic, c.lef, c.verilog                # klayout.db Cell and its views
    c.write('out')                                       # GDS, SPICE, LEF and Verilog files

`write` puts all four files in place or none: a folder that is a file, or a target name that is
a folder, raises `evencurrent.EvError` before anything is written. Each sub-cell of the GDS is
named from its cell, its PCell and its place (`ev_cml_inv_x1__nmos_0`), so a cell written alone
has the same names and bytes as in its batch's GDS, and GDS files of several cells merge without
a clash. A bad cell name or parameter raises `EvError` with the valid names and ranges; the
command lines exit 2 on it.

## What the project needs on the machine

- `signoff`, the sign-off command: `make test` runs `signoff run signoff/evencurrent.toml`, which
  judges DRC, LVS, extraction, LEF, abutment, logic, the Liberty and its arcs, the routed block,
  the specification's rows and the faults.
  **Only a last line of `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that everything
  failing is listed in `signoff/pending`, which is not a sign-off.
- The ihp-sg13g2 kit under `PDK_ROOT` (default /opt/pdk), with its KLayout PCells (SG13_dev) and
  ngspice models; ngspice, Magic, Netgen and KLayout, which signoff runs.
- Python 3.11 with venv (`PYTHON_EXE`), and Python 3.12 (`PYTHON312`, default the pyenv 3.12.1
  interpreter, called by its path) for klayout-pex's own venv.
- OpenROAD-flow-scripts in `FLOW_HOME` (default /opt/orfs/flow) with the ihp-sg13g2 platform,
  and OpenSTA (`sta`), which a test of the Liberty's energies runs.
- Icarus Verilog (`iverilog`, `vvp`), which runs the Verilog model of ev_cml2cmos_x1 in a test
  of its four input states.
- The package index (PyPI), from which `make setup` installs requirements.txt, uv and
  klayout-pex.

`make density` ends with make's own exit status 2 while a density rule of the routed block
fails (the density command itself exits 1), so it ends so on the block as built: AFil.g and
GFil.g (Activ and GatPoly density) fail, because metal fill cannot give them and the chip's own
fill step adds them with the kit's filler cells. `make block` runs the same check with
`--expected` and fails on any other failing rule; the list is `EXPECTED_FAILURES` in
`evencurrent/check/density.py`.

## Licence

evencurrent is under the Apache License 2.0 (`LICENSE`), as is the ihp-sg13g2 kit it is built
on.

## Layout of the repository

    evencurrent/        the package: template.py (the row template), kit.py, draw.py, library.py,
                        cells/ (one module a family), views/ (LEF, Verilog, Liberty), char/ (the
                        characteriser), check/ (template check, row continuity, tap resistance,
                        density, corner order, the routed block's netlist, DEF and timing)
    lef/ verilog/ spice/ lib/  committed views, generated by `make` and copied by `make update-views`
    tables/             the measured table (measured.md, measured.csv), generated the same way
    benches/            ngspice decks of the specification's rows
    block/              the routed block: netlist, SDC, the flow's configuration and hooks
    signoff/            evencurrent.toml, evencurrent.limits.toml (locked), pending
    tests/              unit tests; cases/ (inputs written here: template check cases, the
                        parametric variants, the second review's cases, the report_power netlist,
                        and studies and probes, each a command of its own), faults/ (deliberate test
                        bugs)
    LICENSE             the Apache License 2.0
    doc/                spec.md, review.md, ci.md, design_review.rst (second review)
