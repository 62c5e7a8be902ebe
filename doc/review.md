# Review table

The findings of the design review of the architecture (R1 to R10), each with the test or run
that covers it in this project, or the pending row that holds it while its part is not built.
The second review's cases are in `doc/design_review.rst`. The review of the first landing,
which tried the project as a new user would, follows in its own table.

| id | finding | covered by | status |
|---|---|---|---|
| R1 | the block flow inserts kit cells into ev_site rows | `block/config.mk` (DONT_BUFFER_PORTS, SKIP_INCREMENTAL_REPAIR, SKIP_CTS_REPAIR_TIMING, SKIP_ANTENNA_REPAIR, SKIP_ANTENNA_REPAIR_POST_DRT, DONT_USE_CELLS sg13g2_*) and hooks that skip repair_design and the clock tree; `tests/test_block.py` fails a block or netlist with a kit cell and passes the final DEF of `make block` (87 instances at commit e4579b0, all ev_) | covered |
| R2 | built views overwrote the committed ones | `tests/test_library.py::test_views_leave_the_committed_folders_untouched` (`make views` writes build/views only); signoff's `[[rebuilt]]` compares lef/, verilog/, spice/ with build/views/ | covered |
| R3 | parallel characterisation clobbered shared files | each `python -m evencurrent.char` job writes only build/char/CELL/CORNER/, and one serial merge writes build/views/lib/ and build/views/verilog/ through temporary files (`evencurrent/char/merge.py`); `tests/test_char.py::test_failed_ngspice_run_leaves_no_piece`, `::test_merge_names_the_missing_pieces` | covered |
| R4 | taps and fills carried bias pins with no net, and fill went in after routing | ev_tap and ev_fill carry both bias tracks (`tests/test_row_tap.py::test_fill_and_tap_keep_every_band_in_one_piece`); `block/pdn.tcl` connects VTAIL and VBIAS of every instance, taps and fills included, as special nets (`tests/test_block.py`); `block/fill.tcl` places ev_fill after detailed placement | covered |
| R5 | a one-site (0.48 um) cell broke Metal3 minimum area | the site is 0.96 um and every width a whole number of sites: the template check fails a width of 1.44 um (`tests/test_template_check.py::test_width_of_one_and_a_half_sites_fails`) and runs on every built LEF and GDS in `make`; ev_fill, one 0.96 um site, passes signoff's drc and abutment | covered |
| R6 | the converters drew from the CML section's supply | not built: `plan:study:demonstrator` | open |
| R7 | the toggle bound was out of reach at ss | row toggle_min is at least 1.0 GHz of square-wave input, two transitions a period, on bench `toggle` (1.47 GHz at ss, commit 2ec625d); 3 GHz at tt is the stretch row toggle_stretch | covered |
| R8 | CI would run 70 to 80 minutes | `doc/ci.md` records the last landing's time by step; the full plan's estimate is `plan:doc:ci_full` | open until the plan is built |
| R9 | kpex's Python 3.12 was unreachable on a fresh machine | `make setup` builds build/kpex-venv from `PYTHON312` (the interpreter by its path), installs uv from PyPI into it and klayout-pex through uv with `UV_PYTHON_DOWNLOADS=never` and the cache under build/; a missing interpreter stops `make` with its name, a missing venv stops the characteriser (`tests/test_char.py::test_kpex_missing_fails_before_anything_is_written`); `.ci/run` builds it on a clean clone with an empty HOME | covered |
| R10 | the kpex option rewrote the signed-off Liberty | `--pex klayout-pex` writes only the table's kpex rows; the Liberty and the specify delays come from signoff's netlist (`tests/test_char.py::test_kpex_run_writes_only_table_rows`) | covered |

## First landing review

Each item the review found, and the test or run that now covers it. "Tried" means the planted
mistake was put into a scratch copy of the file, the named tests were run and failed, and the
file was restored.

| item | finding | covered by | status |
|---|---|---|---|
| 1 | `pip install .` failed (flat layout), so the API worked only in the repository; the kit's PCell loader printed "psutil not found" | pyproject.toml names its packages; `make setup` installs the project into build/venv; psutil in requirements.txt; `tests/test_library.py::test_installed_package_works_outside_the_repository` (a copy of the sources installed with pip into a folder of its own and used from another) and `::test_make_setup_installs_the_project` | covered |
| 2 | sub-cell names carried a `$N` that depended on what the session drew before | `library.name_subcells` names each sub-cell from its cell, its PCell and its place, and `library.ordered` writes layers, cells and instances in sorted order; `tests/test_library.py::test_sub_cells_are_named_by_cell_pcell_and_place`, `::test_cell_alone_equals_the_cell_in_its_batch`, `::test_same_drawing_gives_the_same_bytes` | covered |
| 3 | `write` into a file, `write` with a folder in a target's place, `build cells --out afile`, `tail_nf=True`: tracebacks or half-written sets | `Cell.write` writes into a scratch folder and renames; `tests/test_library.py::test_write_into_a_file_fails_and_writes_nothing`, `::test_write_where_one_target_is_a_folder_writes_nothing`, `::test_build_into_a_file_fails_and_writes_nothing`, bool cases of `::test_bad_cell_or_parameter_names_what_is_valid` | covered |
| 3 | the template check given only `ev_site.lef` passed with 0 cells; its count named a cell read from LEF and GDS twice | `tests/test_template_check.py::test_site_alone_reads_no_cell_and_fails`, `::test_cell_in_lef_and_gds_counts_once` | covered |
| 4 | ev_cml_drv_x1 was said to swing twice the x1 swing unterminated | the claim is gone from the code and the Verilog; `doc/spec.md` gives the measured swings with their run (`tests/cases/second_review/`) | covered |
| 4 | figures without a run; 57.7 uA was 57.8 uA; the x1-driver term_swing case was not committed | every figure in `doc/` names its command and commit; the cases are in `tests/cases/second_review/` | covered |
| 4 | delay_stretch's miss was in no document | `doc/spec.md`, section "Listed misses" | covered |
| 4 | 15 or 17 parametric variants | `tests/cases/parametric/` (20 variants), run by `make parametric` in `make test` | covered |
| 5 | swing pickers: `s_yn_fall = yn_hi - yn_lo`, `max(s_y_fall, s_y_fall)`, a dropped edge passed | `tests/test_bench_measures.py::test_swing_takes_the_least_and_the_greatest_of_four_edges` and `::test_term_swing_takes_the_least_and_the_greatest_of_four_edges`: each edge is in turn the unique least and greatest. Tried: each of the three mistakes and their kin in `min`, every edge dropped from either pick, term_swing taking one edge only; each failed one to four cases | covered |
| 5 | the template check stepped 5 nm past a 0.5 nm tolerance; limits without a failing case | `tests/test_template_check.py`: 1 nm steps and a case for the name prefix, an unknown pin, the Metal2 pin width, a pin on two tracks, pSD and Activ in both rail bands, the site's class, symmetry, width and height. Tried: a tolerance of 4.5 nm (16 cases fail), a width tolerance of 0.2 um, each rule removed | covered |
| 5 | the bias heights and the height were typed numbers; nothing used the pitches | `template.py` derives them from the pitches; the check reports a bias track on no 0.42 um Metal3 track (`tests/test_template_check.py::test_bias_track_off_the_grid_fails`) | covered |
| 5 | the delay's second look re-measured the same transient | `tests/test_bench_second_look.py::test_step_driven_delay_is_0p69_rc`: stage 3 driven by a 1 ps step against 0.69 R C with C the whole node, 41.9 against 42.5 ps; in the chain the delay is 48.0 ps, which misses both 0.69 R C (`::test_extracted_delay_is_0p69_rc`) and R C (`::test_extracted_delay_is_the_chain_rc`), listed misses (see `doc/spec.md`) | covered, with two listed misses |
| 5 | the missing-edge test checked only that delay_ps was absent | `tests/test_bench_measures.py::test_missing_output_edge_leaves_no_delay` asserts that t_out_r alone failed; the swings now print apart from the delay, so a missing edge no longer hides them | covered |
| 6 | comments cited the plan; files opened with summaries; two document folders | titles only; no citation of the plan; `doc/` alone | covered |

## Replica bias

What the replica bias had to show, and the test or run that shows it.

| item | covered by | status |
|---|---|---|
| ev_bias_rep through drc, lvs, pex, lef, original and abutment with the other cells; the template check | `signoff run signoff/evencurrent.toml` in `make test`; `make check-template` in `make` | covered |
| tail_x1 and bias_settle at tt and ss on the extracted netlists | bench `bias`, rows `tail_x1`, `bias_settle`, and the project rows `bias_pm_min`, `bias_settle_1us`, `bias_slow_ramp` (figures in `doc/spec.md`, section "Replica bias") | met at tt and ss |
| the bench fails, with no figure, when VTAIL does not settle within its run | `tests/test_bench_measures.py::test_bias_fails_unsettled_just_past_200_ns_before_the_end` and `::test_bias_fails_unsettled_after_the_1us_ramp` (cases 10 ns past each limit), `::test_bias_settle_is_the_last_exit_from_the_band` (10 ns inside); signoff voids a run whose ngspice exits with an error | covered |
| settling judged against the regulated VTAIL, not the run's last value (second design review, case 2) | `::test_bias_fails_off_the_regulated_level` | covered |
| the phase margin, hand-checked | `::test_bias_phase_margin_is_the_hand_loops`: Blackman's formula on a two-pole linear loop against its hand margin within 1 degree; `::test_bias_without_the_replica_output_gives_no_margin` | covered |
| tail current and levels, hand-checked | `::test_bias_tail_current_and_levels_are_the_hand_loops` | covered |
| the swing against I_tail times the extracted load, within 10% at tt | `tests/test_bench_second_look.py::test_swing_is_the_tail_current_times_the_extracted_load` (0.387 V against 0.398 V) | covered |
| the swing, term and term_swing rows run on the replica bias | `benches/swing.sp`, `benches/term.sp`, `benches/term_swing.sp` instantiate ev_bias_rep | covered |
| the cells' fixtures drive VTAIL from ev_bias_rep's measured levels | the locked corners carry them as `vtail` and `vbias`; every logic cell's entry in `signoff/evencurrent.toml` takes `bias = {VTAIL = "vtail", VBIAS = "vbias"}`; row `bias_vtail_match` holds ev_bias_rep to them | covered |

## Converters

What the converters had to show, and the test or run that shows it.

| item | covered by | status |
|---|---|---|
| ev_cmos2cml_x1 and ev_cml2cmos_x1 through drc, lvs, pex, lef, original, abutment and logic at tt and ss; the template check | `signoff run signoff/evencurrent.toml` in `make test`; `make check-template` | covered |
| fault cmos2cml_tail_cut (the tail gate cut from VTAIL in the layout) fails lvs | `[[fault]] cmos2cml_tail_cut`, `tests/faults/cmos2cml_tail_cut.patch` | caught |
| fault cml2cmos_swapped (the differential stage's outputs exchanged in layout and schematic) fails logic | `[[fault]] cml2cmos_swapped`, `tests/faults/cml2cmos_swapped.patch` | caught |
| the swing chain starts with ev_cmos2cml_x1 and ends with ev_cml2cmos_x1; the terminated net feeds ev_cml2cmos_x1 | `benches/swing.sp`, `benches/term_swing.sp` | covered |
| a stated output for A = A_N = VDD, with mismatch (second design review, case 4) | bench `c2c_offset`, rows `c2c_equal`, `c2c_offset` (30 samples at tt) and their `_corners` rows; `tests/test_bench_measures.py::test_c2c_offset_is_the_drop_where_y_rises` (cases at 50 mV and 290 mV), `::test_c2c_offset_past_the_sweep_gives_no_figure` (310 mV), `::test_c2c_equal_inputs_with_a_negative_offset_read_high` | covered; behind a dynamic cell open (`review2:case4`) |
| ev_cml2cmos_x1's Liberty function and Verilog model in all four input states | `tests/test_c2c_states.py`: the extracted cell on ev_bias_rep at tt, ss and ff against the built views, which state Y = A & !A_N | covered |
| single-ended pins (A of ev_cmos2cml_x1, Y of ev_cml2cmos_x1) in the template check | `tests/test_template_check.py::test_true_pin_alone_is_single_ended`, `::test_single_ended_pin_off_the_grid_fails`, `::test_complement_pin_without_its_true_pin_fails` | covered |
| VTAIL's ripple from the converters' edges | bench `swing` prints `vtail_pp_mv`; `tests/test_bench_measures.py::test_vtail_ripple_is_its_peak_to_peak_in_the_last_two_periods` | measured, no bound (`probe:bias:converter_kick`) |

## Characterisation

What the characteriser had to show, and the test or run that shows it.

| item | covered by | status |
|---|---|---|
| liberty and arcs pass for every logic cell at tt, ss and ff | signoff's `liberty` and `arcs` in `make test` | covered |
| lib/ committed and compared | `[[rebuilt]]` of lib/*.lib | covered |
| energy by the Liberty convention; report_power at two activities | `tests/test_char_second_look.py::test_report_power_of_a_cml_chain_is_its_tail_currents` (totals 0.4% apart, within 0.2% of four tail currents times VDD from a second simulation) | covered |
| one CML and one CMOS energy entry against a hand calculation within 30% | `::test_cml_output_energy_is_half_a_full_rail_cv2` (-7.32 and -7.07 fJ against -7.20 fJ at commit abb6a31), `::test_cmos_output_energy_grows_by_cv2_with_its_load` (20.14 fJ against 20.16 fJ from 1 to 15 fF at commit abb6a31) | covered |
| one delay against the swing bench's | `tests/test_bench_second_look.py::test_liberty_delay_is_the_swing_benchs_stage_delay` (49.2 ps against 48.0 ps, Liberty of commit abb6a31) | covered |
| parsers, grid, garbled and truncated logs, missing netlist, bad cell or corner, leakage states in both orders | `tests/test_char.py` | covered |
| the fixtures' bias from the locked corners' `vtail` and `vbias` | `tests/test_char.py::test_bias_pins_take_each_corners_params` | covered |

## Measured table and toggle bench

| item | covered by | status |
|---|---|---|
| bench toggle: at most 12 steps, fails when the lowest frequency misses or the search does not close | `tests/test_bench_measures.py::test_toggle_is_the_hand_frequency_of_four_poles` (a chain of linear poles against its Fourier series within 2%), `::test_toggle_fails_when_the_lowest_frequency_misses`, `::test_toggle_fails_when_the_search_does_not_close` | covered |
| toggle_min at tt and ss | bench `toggle`: 1.88 and 1.47 GHz | met; toggle_stretch (3 GHz at tt) missed, listed |
| tables/measured.csv and .md for every logic cell at tt, ss and ff, committed and compared | the characteriser's merge; `[[rebuilt]]` of tables/measured.* | covered for Magic's netlists |
| the table with a missing piece; corners merged in either order | `tests/test_char.py::test_table_with_a_missing_piece_fails`, `::test_corners_merged_in_either_order_give_the_same_files` | covered |
| the table's search never reaching 90% and always reaching it | `tests/test_char.py::test_table_search_missing_at_the_lowest_frequency_fails`, `::test_table_search_that_does_not_close_fails` | covered |
| the table's static current against the swing over the extracted load | `tests/test_char_second_look.py::test_table_static_current_is_the_swing_over_the_extracted_load` | covered |
| kpex beside Magic, pre_layout=0 and ports by name | `tests/test_kpex.py` (the netlist's fixes; an extraction of ev_cml_inv_x1 whose supply current equals Magic's); the table's kpex row of ev_cml_inv_x1 at tt, made in `make` | covered for one cell at tt in CI |
| the toggle rate against a one-pole node's periodic state, 1 / (5.89 R C) with C the whole node of Y_N | `tests/test_char_second_look.py::test_table_toggle_rate_is_one_rc_node` (within 15%; refuses 2x and 0.5x) | covered |

## Runs outside CI

- Second design review, case 1: the terminated net's swing with an x1 driver and with the
  first, 1 um pair driver, and ev_cml_drv_x1 unterminated. The cases and their commands are in
  `tests/cases/second_review/`; the figures are in `doc/design_review.rst` and `doc/spec.md`.

## Parametric variants

`make parametric` writes 20 variants of ev_cml_inv and ev_term with the Library API
(`tests/cases/parametric/variants.py`) and runs `signoff run
tests/cases/parametric/parametric.toml --only drc,lvs,lef` on them; `make test` runs it. The
variants are: tail_nf 2; load_l 3.73 (the shortest that the floorplan takes with the default
devices) with default and with 0.5 um devices; load_l 5.5 (the x1 cell); load_segs 1, 5 and 7;
load_w 1 and 2; pair_w 0.5 and 1.5; pair_l 0.5; tail_w 0.5 and 1.5; tail_l 0.13 and 1.0; and
ev_term with load_segs 1 and 7, load_w 2 and load_l 1.0. At commit 94f032a all 20 passed drc,
lvs and lef. The floorplan refuses load_l 3.72 with the default devices, tail_w 1.5 with
pair_w 1.5 at load_l 5.5, and load_l under 2.15 with 0.5 um devices
(`tests/test_library.py::test_shortest_load_that_fits_the_floorplan`). Logic and the spec rows
run on the fixed variants only (`plan:test:parametric` in signoff/pending).

## Third review

The specification's third change: every cell characterised as a block biases it, an ff corner,
and Liberty axes that cover the cells' own slews. Each item, and the test or run that covers it.
The review's own cases (T1 to T5) are in `doc/design_review.rst`.

| item | covered by | status |
|---|---|---|
| the fixtures on the corners' `vtail` and `vbias`; no fixed 0.74 V | every logic cell's `bias = {VTAIL = "vtail", VBIAS = "vbias"}` in `signoff/evencurrent.toml`; `tests/test_char.py::test_bias_pins_take_each_corners_params`, `::test_open_bias_pin_gets_a_resistor_and_no_source`, `::test_levels_are_arithmetic_on_vdd_and_the_params`, `::test_bad_level_fails_naming_what_is_valid` | covered |
| bench bias prints `vtail_error_mv`; row bias_vtail_match | `tests/test_bench_measures.py::test_bias_vtail_error_is_the_regulated_level_less_the_param` (a level 7 mV under and 3 mV over the param); -0.19, -0.40 and -0.25 mV at tt, ss and ff (`signoff sim signoff/evencurrent.toml bias`) | met |
| row vtail_ripple | bench `swing`: 6.67, 6.40 and 7.08 mV (commit 2ec625d); 6.52, 6.20 and 7.02 mV with the two-stage ev_cmos2cml_x1 (commit e4579b0) | met |
| three corners: liberty, arcs and logic at tt, ss and ff; `lib/evencurrent_ff.lib`; the table's ff rows | `signoff run signoff/evencurrent.toml` in `make test`; `[[rebuilt]]` of lib/ and tables/; `tests/test_char.py::test_corners_merged_in_either_order_give_the_same_files` | covered |
| slew axes past every transition a library cell gives an input, uneven, a CMOS axis from 8 ps | `evencurrent/char/config.py`; the merge's own check, `tests/test_char.py::test_coverage_takes_the_slowest_cml_output_in_either_order`, `::test_coverage_holds_a_cmos_output_to_the_cmos_axis`, `::test_built_tables_stay_inside_their_axes`; `::test_the_axes_in_use_are_uneven_and_reach_the_slowest_line` | covered |
| a point between grid points of every arc against ngspice within 5% | the characteriser's runs between grid points, since the fourth review at the middle of every interval within 3% (section "Fourth review" below); `tests/test_char.py::test_between_check_holds_tables_to_3_percent`, `::test_between_check_takes_1_ps_for_short_delays`, `::test_between_check_without_its_run_fails` | covered |
| the block's SDC at the axis end; OpenSTA on the routed block with its SPEF: no max-slew violation, no pin past an axis | `block/constraint.sdc`; `python -m evencurrent.check.block timing` (then block/check_block.py) in `make block`; `tests/test_block.py::test_block_meets_slew_and_capacitance_limits`, `::test_block_is_timed_within_the_axes` at tt, ss and ff, with cases a picosecond and a tenth of a femtofarad past each end | covered; `miss:view:slew_range` removed |
| ev_term's pins are inputs; the termination counted once | ev_term's pins A and A_N are inputs; ev_cml_drv_x1's fixture holds ev_term's resistance alone (`tests/test_block_line.py::test_fixture_resistance_is_ev_terms` at tt, ss and ff within 0.5%, refusing 1.1 times); ev_term's capacitance taken with its pins in antiphase (`tests/test_char.py::test_termination_capacitance_counts_its_pair_coupling_twice`); a pair's coupling capacitance grounded twice for STA (`tests/test_block.py::test_pair_coupling_goes_to_ground_twice_on_both_nets_in_either_order`) | covered |
| OpenSTA's delay and slew of the terminated net against ngspice of the same extracted net within 5% | `tests/test_block_line.py::test_line_against_ngspice` and `::test_line_as_sta_models_against_ngspice` at tt and ss | see `signoff/pending` |
| hand estimates that count the whole node | `tests/test_bench_second_look.py::test_step_driven_delay_is_0p69_rc` (41.9 against 42.5 ps), `tests/test_char_second_look.py::test_table_toggle_rate_is_one_rc_node`; the delay in the chain misses both 0.69 R C and R C (`miss:test:delay_0p69_rc`, `miss:test:delay_chain_rc`) | covered, with two listed misses |
| the rppd probe row | `tests/test_rppd.py`: one segment's body capacitance by an AC run and from the model's constants, 0.629 fF; every rppd body on VSS in the extracted netlists; the row `probe:pex:rppd_body_c` removed | covered |
| density: a fill step that fits the row bands, the kit's density deck as an own check | `block/metal_fill.json`, `block/metal_fill.tcl`, `python -m evencurrent.check.density` (`make density`); `tests/test_block.py::test_density_of_the_final_block` and the report cases | metal rules met; AFil.g and GFil.g listed (`miss:block:density`) |
| the plan's third review in `doc/design_review.rst` | section "Third review" there | covered |
| figures re-measured with their runs | `doc/spec.md`, `tables/`, `lib/` | covered |

The third review's second part: own checks that can fail, and a characteriser and block flow
that never lose a good result. Each numbered case was shown as the fourth review's items are:
the mistake was applied to a scratch copy of the project, the named tests were run there and
failed, and the copy was thrown away. Test files are under `tests/`.

| item | covered by | status |
|---|---|---|
| 1. energy, capacitance, leakage and delay compared in fJ, fF, uW and ps | every `pytest.approx` of `test_char.py` on seconds, joules or watts now compares in ps, fJ or uW; `test_char.py::test_energy_is_the_supplys_less_leakage_less_cv2_shared_by_the_outputs` (10.8 and 28.8 fJ an edge, charge and leakage both non-zero). Shown: the energy not shared between the outputs (x2), the supply's sign flipped, and -q taken as +q each fail it | covered |
| 2. leakage of the state an edge ends in | `test_char.py::test_energy_takes_the_leakage_of_the_state_the_edge_ends_in` (40, 50 and 60 uA in the three states, both orders). Shown: `ileak{k-1}` for `ileak{k}` fails both | covered |
| 3. specify delays in (rise, fall) order | `test_char.py::test_specify_delays_are_written_rise_then_fall` (a piece with rise and fall unequal, through `merge.merge` into the Verilog model). Shown: (fall, rise) written, and cell_fall taken as rise, each fail it | covered |
| 4. the toggle rate of the slower output | `test_char_second_look.py::test_table_toggle_is_the_slower_outputs_one_pole_rate` (the table's runs on poles of 50 and 64 ps in both orders: 2.425 against 2.430 GHz from the one-pole formula, within 5%), `::test_one_pole_share_meets_its_limits` (the hand figure: 52 ps gives 2.931 GHz behind the table's 33 ps ramps, 3.266 GHz behind ideal edges); `test_bench_measures.py::test_toggle_is_the_slower_outputs_hand_frequency` (four poles of 50 and 70 ps, both orders), `::test_toggle_holds_each_output_to_its_own_dc_swing` (one output settling to 0.9 to the fourth of the other's swing, both orders); `test_char.py::test_table_of_a_linear_stage` (2.929 against 2.931 GHz). Shown: max for min in the table and in the bench, 5 to 7 search steps in either, and the bench's former rule (the smaller peak-to-peak against the smaller DC swing, which passed the larger output at 59% of its own) | covered; bench `toggle` now holds each output to its own DC swing (1.88, 1.47 and 2.23 GHz at tt, ss and ff, unchanged) |
| 5. bias-pin capacitance | `test_char_second_look.py::test_bias_pin_capacitance_is_the_steps_charge_over_its_step` (6.5 and 0.45 fF through the log, `bias_caps` and the Liberty); `::test_liberty_bias_pin_capacitance_is_the_charge_of_a_20_mv_step` (a second simulation of the extracted ev_cml_inv_x1 at tt: 6.143 against the Liberty's 6.095 fF on VTAIL, 0.4606 against 0.4586 fF on VBIAS, within 5%). Shown: the charge over twice the step, the Liberty's figure halved, and the step taken twice each fail | covered |
| 6. the table's 10 fF column | `test_char_second_look.py::test_table_10ff_delay_is_the_liberty_row_at_10ff` (68.5 ps interpolated on the wide axis, 91.0 ps at the last point, 25 ps if read at 1 fF) and a second run at 30 ps and 10 fF at tt, ss and ff within 0.5 ps. Shown: the 1 fF column, the lower point for the interpolation, and rise and fall swapped each fail | covered |
| 7. the least swing of a switching output | `test_char.py::test_output_switches_when_it_moves_5_percent_of_vdd` (59 mV fails, 61 mV passes, at 1.2 V, each edge). Shown: the limit halved and doubled each fail | covered |
| 8. `evencurrent.check.tap` takes the narrowest width, not a bounding box | `test_row_tap.py::test_a_neck_under_a_pad_counts_at_the_neck` (17.330 ohm against 17.075 for the pad alone), `::test_two_strips_count_at_the_narrower` (0.16 and 0.30 um in both orders), `::test_tap_command_prints_the_built_figures`; the built taps keep 17.33 and 17.54 ohm. Shown: the bounding-box method fails all three cases | covered |
| 9. `evencurrent.check.row` exits 1 on a broken band and refuses fewer than one copy | `test_row_tap.py::test_row_command_fails_when_metal3_is_removed`, `::test_a_band_1_nm_short_of_the_edge_breaks_it` (the command too), `::test_row_refuses_fewer_than_one_copy` (0 and -2), `::test_row_of_one_copy_passes`. Shown: exit 0 on two pieces, copies 0 accepted, and one copy refused each fail | covered |
| 10. check_block's row-cell check | `test_block.py::test_kit_cell_in_the_liberty_and_lef_fails_as_no_row_cell`, `::test_ev_cell_off_ev_site_fails_as_no_row_cell` (CoreSite, no SITE), `::test_ev_cell_on_ev_site_in_the_liberty_and_lef_passes`, `::test_flow_placed_cell_off_ev_site_fails`. The former code refused sg13g2_inv_1 by its name already; it passed an ev_ cell off ev_site, and the two off-site cases fail on it | covered |
| 11. bench bias's tail-change percentage | `test_bench_measures.py::test_bias_tail_change_is_the_slow_ramps_change_over_the_fast_ramps_current` (10 uA either way on 39.90 uA: 25.06%). Shown: the change over the slow ramp's current, and no absolute value, each fail | covered |
| tests that asserted too little | `test_char.py::test_built_pieces_hold_every_grid_point` (every arc of every piece, its size, finite and positive entries, delays rising with load, energies within bounds); `::test_module_runs_as_a_command` (the command on a stub project: a bad corner exits 2 and writes nothing, a run writes a piece with 72 uW in both states); `test_kpex.py::test_table_row_agrees_with_magics`, `::test_wiring_capacitance_on_each_output_agrees_with_magics` (kpex against Magic, per figure); the table's least swing, static power, 10 fF delay and the no-logic pin capacitance against second runs and hand figures (`test_char_second_look.py`) | covered; kpex's wiring and three timing rows listed (`miss:test:kpex_wiring`, `miss:test:kpex_rows`); the one-node toggle figure with the table's ramps listed (`miss:test:toggle_rc_ramps`) |
| the characteriser checks its inputs first and names one command | `test_char_inputs.py::test_fresh_clone_after_setup_names_make`, `::test_missing_pieces_of_the_merge_name_the_run_that_makes_them`, `::test_missing_netlists_alone_name_make_extract`, `::test_missing_kit_fails_before_anything_is_written`, `::test_a_cell_without_logic_is_characterised_by_name` (the merge's own message named a command that refused such a cell). Shown: without the check before the runs, the missing-netlist case fails | covered |
| a failed run keeps earlier pieces; the merge writes all or none | `test_char_inputs.py::test_failed_run_keeps_the_earlier_piece`, `::test_missing_kit_keeps_the_set_up`, `::test_merge_into_a_folder_that_is_a_file_writes_nothing`, `::test_merge_with_one_target_a_folder_writes_nothing`, `::test_merge_writes_no_model_without_its_tt_piece`, `::test_views_write_no_model_of_a_logic_cell`. Shown: the piece deleted before the run, and the merge writing file by file, each fail | covered |
| `--corners tt,tt` runs tt once | `test_char_inputs.py::test_a_corner_named_twice_runs_once`. Shown: the corners taken as given fail it | covered |
| an interrupt stops the queued runs | `test_char_inputs.py::test_interrupt_stops_the_queued_runs_and_keeps_the_results` (a stand-in ngspice; exit 130, one line, no second run, earlier pieces kept). Shown: the pool left to run its queue fails it | covered |
| `make block` checks FLOW_HOME first and keeps the last good block | `block/run.sh` builds in build/block.new and moves it in after the flow, the block check and the timing pass; `test_block.py::test_block_without_flow_home_stops`, `::test_block_without_a_flow_makefile_stops`, `::test_failed_flow_keeps_the_last_block`, `::test_flow_without_a_result_keeps_the_last_block`, `::test_block_that_fails_its_check_keeps_the_last_block`, `::test_block_that_fails_its_timing_keeps_the_last_block`, `::test_good_block_replaces_the_last`. Shown: build/block removed before the flow, the move before the checks, and FLOW_HOME checked late each fail | covered |
| `make update-views` keeps the kpex rows | `make char` removes no kpex result and runs kpex on `KPEX_CELLS`; `test_char_inputs.py::test_make_char_keeps_the_kpex_results_of_other_cells`, `test_char.py::test_kpex_run_writes_only_table_rows` | covered |
| `Library().cell` names its sub-cells and draws a cell once | `test_library.py::test_cell_carries_its_sub_cells_stable_names_and_is_drawn_once`; the batch's GDS is byte for byte the one before. Shown: a second drawing, and the sub-cells left unnamed, each fail it | covered |
| imports run one way | the logic cells' Verilog text is in `evencurrent/views/verilog.py`; the PCell registration takes the families; the driver waveform's levels are in `char/config.py`; `test_imports.py::test_every_import_runs_one_way`, `::test_a_cycle_is_found` | covered |
| documents | README (the make targets with times, `make -j`, PyPI, the demonstrator not built); `doc/spec.md` (each figure with its command and commit; the converter's offset at the CML middle, 40.1 mV at tt, beside 69.7 mV with A at VDD: `tests/cases/c2c_offset_cm/offset.py`); `doc/ci.md` | covered |

## Fourth review

The specification's fourth change: every CML input that a static CML output drives is
characterised at the corner's own swing, and every static CML output gives that swing. Each
item, and the test or run that covers it. The review's own cases (F1 to F5) are in
`doc/design_review.rst`. "Shown" means the mistake was planted in a scratch copy of the project,
the named tests were run there and failed, and the copy was thrown away.

| item | covered by | status |
|---|---|---|
| the lock again: the corners' `swing`, row swing_level_match | `signoff lock`; bench `swing` prints `swing_error_mv` (`tests/test_bench_measures.py::test_swing_error_is_stage_3s_mean_swing_less_the_param`, cases 5.1 mV either side of the mean of four unequal edges); -0.27, -0.11 and +0.50 mV at tt, ss and ff (commit e4579b0) | met |
| levels evaluated with the corner's params | `evencurrent/char/config.py` (`input_levels` takes the corner); `tests/test_char.py::test_cml_inputs_swing_by_the_corners_own_swing` (ss and ff, in the grid's ramps, the bias step's held state and the table's square wave; tt's swing there fails it), `::test_level_naming_an_unknown_param_fails`, `::test_input_capacitance_is_charge_over_the_pins_swing` at each corner | covered |
| the sensitivity to the swing | `python tests/cases/swing_band/band.py`: ev_cml_inv_x1 at ss with the swing 5 mV up and down, the tables move by 0.33% on average and at most 1.9%, signoff's arcs figures by at most 1.0% (`doc/spec.md`, section "One CML level") | measured |
| one level for the library | rows cmos2cml_swing_match (bench `swing`) and term_swing_match (bench `term_swing`) in `signoff/evencurrent.toml`, met at every corner by a two-stage ev_cmos2cml_x1 and a 1.88 um pair in ev_cml_drv_x1 (`doc/spec.md`, section "One CML level"); `tests/test_bench_measures.py::test_converter_swing_error_is_its_own_outputs_mean_swing` (unequal edges in both orders), `::test_swing_error_without_the_converters_output_fails`, `::test_term_swing_takes_the_least_and_the_greatest_of_four_edges` (its error just past -5 mV) | met |
| characterised again at tt, ss and ff | `make`; signoff's liberty (112 items), arcs (198) and logic (47) pass at three corners with the levels at the corners' swing (`signoff run signoff/evencurrent.toml`, commit e4579b0) | covered |
| leakage at each corner's VDD | `tests/test_char.py::test_logic_cell_leakage_is_its_tail_current_times_the_corners_vdd` and `::test_static_cell_leakage_is_its_current_times_the_corners_vdd` at ss and ff (50 uA times VDD within 2%). Shown: `vdd = 1.2` in `characterise` and in the static run's measure fails all four (60.0 against 54.0 and 66.0 uW) | covered |
| the check between grid points, each edge and output its own | `::test_between_check_takes_each_edge_and_output_its_own` (Y 40/60 ps, Y_N 50/70 ps, unequal slews), `::test_between_check_fails_tables_of_the_other_edge_or_output`. Shown: the rise figure taken for both edges, and Y read for both outputs, each fails, on commit e4579b0 and again, with a check point in every interval, on commit abb6a31 | covered |
| the between run's load and slew in their units | `::test_deck_runs_each_grid_point_and_the_between_points_at_their_slew_and_load` at each corner, every logic cell, in ps and fF. Shown (on the test's first form, which read the runs' slew parameter): the between load scaled by 1e-15 (0.0045 against 4.5 fF) and the grid slew by 1e-12 each fail | covered |
| the coverage check on fall transitions | `::test_coverage_takes_a_fall_transition_past_the_axis` (a picosecond either side of the axis end, CML and CMOS). Shown: rise_transition read alone fails all three cases | covered |
| every arc and figure between grid points in the built pieces | `::test_built_tables_stay_inside_their_axes` asks for each arc's four figures once, finite, positive and within the bound. Shown: one figure dropped from the between list fails, on commit e4579b0 and again on commit abb6a31 | covered |
| each side of the whole-node hand estimate on its own | `tests/test_bench_second_look.py::test_step_driven_delay_of_each_output_is_0p69_rc_of_its_own_node` (Y 38.9 against 39.5 ps, Y_N 44.8 against 45.5 ps at commit e4579b0). Shown: half of Y's next-input part moved to Y_N's, which leaves the mean unchanged and passes the mean's test, fails it (38.9 against 31.2 ps) | covered |
| names of figures | `doc/spec.md`, section "Delay figures"; the measured table's text and headings name the run of each column, the Verilog views' comment and the Liberty headers are written from the same constants as their figures (`tests/test_figure_names.py`) | covered |
| review tables | `doc/design_review.rst`, section "Fourth review"; this section | covered |

The fourth review's second part: input edges shaped as the library's drivers give them, and
tables true between their points.

| item | covered by | status |
|---|---|---|
| the driver's edge: an x1 output's and sg13g2_buf_1's edges measured at each corner, normalised to their swing and 20 to 80% time | `evencurrent/char/drivers.py`, run first by `python -m evencurrent.char` into build/char/drivers/CORNER/; `tests/test_drivers.py` (a straight and an RC edge against their hand figures, two edges of unequal time constants in both orders, a missing level, levels out of order, an edge 1 mV either side of not switching, a log cut short or with a failed measure) | covered |
| the Liberty's `normalized_driver_waveform` groups named per pin; signoff's arcs check drives each pin by them, with no `[models] waveform` | `evencurrent/views/liberty.py`; signoff's liberty (112 items) and arcs (162 items) pass at tt, ss and ff (`signoff run signoff/evencurrent.toml`, commit abb6a31); OpenSTA and Yosys read the files without a warning (`tests/test_figure_names.py`) | covered |
| the characteriser drives each pin with the same shape, its edges spaced by the shape's length | `evencurrent/char/benches.py`; `tests/test_char.py::test_deck_runs_each_grid_point_and_the_between_points_at_their_slew_and_load` (every run's rising and falling edge at its slew, every load) | covered |
| each shape within 5% of its real driver | `tests/test_driver_waveform.py`: sg13g2_buf_1's within 0.2%; the x1 waveforms within 2.3% at the real driver's timing, and -7.9 to +4.0% with a pair's middles together as signoff drives them (`miss:test:driver_waveform_lag`) | buf_1 met; x1 listed |
| corner order | `python -m evencurrent.check.corners`; `tests/test_corner_order.py` (an inversion each way, unequal entries in both orders, 0.1 ps past and equal, eleven bad inputs); on the built Liberty 27 cell_rise entries, explained by the stage's DC offset (`tests/test_corner_inversions.py`, `miss:corner:ev_cml_inv_x1`, `miss:corner:ev_cml_drv_x1`) | listed |
| between points where the block works: the middle of every interval, the worst per arc, axis points until within 3% | `config.between_points`, `measure.between` and `measure.worst_between`; `tests/test_char.py::test_between_check_fails_one_interval_past_3_percent` (3.1% fails and 2.9% passes at three intervals), `::test_worst_between_takes_the_larger_miss_in_either_order`; the CMOS axis's points moved to 130, 300 and 500 ps and the CML axis extended to 450 and 600 ps; the worst on the built cells is 2.5% (`doc/spec.md`, section "Characterisation") | covered |
| characterised again with the drivers' shapes | `make`; liberty, arcs and logic pass at tt, ss and ff; lib/, tables/, verilog/ and the figures of `doc/spec.md` at commit abb6a31 | covered |
| the terminated line timed with the same edges | `tests/test_block_line.py` drives the line's ngspice runs with the Liberty's waveforms at OpenSTA's slews (`miss:test:line_sta`, `miss:test:line_model_slew`) | covered, with listed misses |

The fourth review's third part: the routed block as a chip takes it, and a characteriser that
stops cleanly. "Shown" as above. Test files are under `tests/`.

| item | covered by | status |
|---|---|---|
| 1. fill that leaves the pins reachable | `block/metal_fill.tcl` draws each pin shape on its layer and every metal above it as a wire of a scratch net while it fills; Metal5 is filled with the top metals; `test_block_fill.py::test_fill_keeps_off_the_pins_of_the_final_block` (DEF and GDS: 0 fill shapes within the kit's fill spacing of a pin, where the earlier block had Metal4 over 17% of the two Metal3 ports, Metal5 over 48 to 72% and the top metals over 74 to 80% of the straps), `::test_fill_over_a_pin_fails` (over a pin, 2.9 um and 0.41 um away fail; 3.0 and 0.43 um pass). Shown: the earlier block's fill fails the final-block test. Every metal density rule passes (Metal5 46.66%, TopMetal1 and TopMetal2 25.05%; `doc/spec.md`, section "Routed block") | covered; `miss:block:density` (AFil.g, GFil.g) |
| 2. the fill's load | the SPEF is extracted with each fill shape as a wire of a ground net (`block/extract_with_fill.tcl`, a hook of the final report), since OpenRCX skips fill; the fill adds 2.0 to 36.5% to the nets (line +5.5%, line_n +13.6%; `tests/cases/block_fill/extract_with_fill.tcl`), so the block is timed with it | covered |
| 3. pairs from the netlist | `evencurrent.check.block.pair_spef` pairs the nets on each instance's A and A_N and Y and Y_N; `test_block.py::test_pairs_come_from_the_pins`, `::test_pair_named_without_n_is_paired_alike`, `::test_pair_coupling_listed_unequally_keeps_each_nets_own_figure` (1 and 3 fF both ways), `::test_pair_whose_partner_is_missing_from_the_spef_fails`, `::test_pair_netlist_without_a_partner_fails`, `::test_final_block_with_pairs_renamed_times_alike`, `::test_final_block_whose_partner_is_missing_from_the_spef_fails`. Shown: pairs by the `_n` suffix fail four of them. In the SPEF with the fill's load, line and line_n share no coupling capacitor, so the issue's 8.4 against 10.0 fF on driver/Y does not recur; with every pair renamed the suffix rule gave stage1/Y 5.08 fF against 6.05 fF | covered |
| 4. `make block` fails on lost fill | `block/run.sh` runs `python -m evencurrent.check.density ... --expected` after the timing check; `test_block_fill.py::test_block_without_top_metal2_fill_keeps_the_last_block` (exit 1, "TM2.c 0.00% against min 25.00%", the last block kept), `::test_block_whose_gds_the_deck_cant_read_keeps_the_last_block`, `::test_block_failing_only_the_expected_density_rules_replaces_the_last` | covered |
| 5. the density report read strictly | `test_block.py::test_density_table_line_that_cant_be_read_fails`, `::test_density_window_rule_takes_its_worst_window` (10/20 and 20/10 against a minimum, 80/90 and 90/80 against a maximum), `::test_density_report_and_log_apart_fail` (20/30 and 30/20), `::test_density_runner_status_against_its_report`, `::test_density_report_and_log_of_other_limits_fail`, `::test_density_expected_failures_alone_pass_with_expected`, `::test_density_unexpected_failure_fails_with_expected`. Shown: an unreadable line taken as a pass, the window's worst always its maximum, the exit status not compared, and report and log apart each fail | covered |
| 6. the timing check reads OpenSTA's counts and slack; the checker in `evencurrent/check/` | `evencurrent/check/block.py` (was block/check_block.py); `test_block.py::test_violation_count_fails` ("1 0" and "0 1"), `::test_negative_slack_fails` (VIOLATED and MET), `::test_ev_cell_off_ev_site_in_the_routed_block_fails`. Shown: counts ignored, slack ignored, and the routed block checked by name alone each fail | covered |
| 7. an interrupt and PDK_ROOT | `test_char_inputs.py::test_interrupt_stops_the_queued_runs_and_keeps_the_results`, `::test_default_kit_folder_reaches_ngspice` (PDK_ROOT unset: ngspice gets /opt/pdk). Shown: the folder not passed on fails it | covered |
| 8. the pair-skew probe row | `probe:sta:pair_skew` re-measured on the block with the two-stage ev_cmos2cml_x1 and the fill's load (`tests/cases/pair_skew/arrivals.tcl`): the converter's outputs give 2.1 and -1.8 ps of the 29.4 and 24.8 ps at the driver, the four CML stages the rest; the issue's 34.5 ps at the converter belonged to its earlier one-stage design | covered |
| 9. documents | README: the table of cells, how to look at them in KLayout, what `make` needs, `make density`'s exit, the licence (`LICENSE`, Apache 2.0); `doc/spec.md`: each figure with its command and commit | covered |

## Central cells, second pass

The central cells as differential cells: symmetric halves, a faster output converter that keeps
its duty cycle, a bench for the converters' kick on the shared bias, and the stretch goals. Each
item and the test or run that covers it; "shown" as in the sections above. Test files are under
`tests/`.

| item | covered by | status |
|---|---|---|
| 1. mirror-image halves | every ev_cml_inv variant and the two CML stages of ev_cmos2cml_x1 drawn as a mirror image (`doc/spec.md`, section "Mirror-image halves"); `test_symmetry.py::test_a_and_a_n_load_alike` (2.386 and 2.385 fF), `::test_y_and_y_n_carry_alike_wiring` (0.776 and 0.777 fF), `::test_y_and_y_n_switch_alike` (+0.01 to +0.03 ps), `::test_converter_outputs_switch_alike`, with cases 3.1%, 5.1% and 2.1 ps past each bound in both orders. Shown: the earlier asymmetric build fails seven of them | covered |
| 2. matched complementary drive in ev_cmos2cml_x1 | a matched drive on the mirror-image stages (an inverter and a transmission gate, each followed by a final inverter that rises faster than it falls) kept the first stage's tail node at 82.2 to 90.8% of its settled level and the outputs' common mode within 17.4 mV at tt, ss and ff in a trial (from 10.3 to 18.9%); with it ngspice stops on the x1 cells' tt characterisation between grid points, so it is not in the library | open: `plan:cell:cmos2cml_matched_drive` |
| 3. a faster ev_cml2cmos_x1 with its duty cycle | the output from A's drain through one inverter, five x1 tail currents, A_N's device 2.42 times A's (`doc/spec.md`, section "Converters"): 117.1 and 96.9 ps at tt and 4 fF behind an x1 stage's slowest edge (`test_char_second_look.py::test_converter_delay_behind_an_x1_stage_is_within_120_ps`), duty cycle 46.8, 50.1 and 45.3% at 2 GHz (bench `c2c_duty`, rows c2c_duty_min and c2c_duty_max); c2c_equal and c2c_offset met; the table's toggle rate of a CMOS output holds its duty cycle to 45 to 55% (`::test_table_toggle_of_a_cmos_output_is_its_duty_bound`, `::test_table_toggle_holds_a_cmos_output_to_the_duty_bounds`: 44.9 and 55.1% fail, 45.1 and 54.9% pass). Its static current rose from 64.9 to 169.3 uA at tt, and its edge energy grows with the input's edge past the test's bound (`miss:test:converter_edge_energy`) | covered, with a listed miss |
| 4. the kick bench | bench `kick`, rows kick_vtail_ripple and kick_idle_swing at six converters; `test_bench_measures.py::test_kick_ripple_is_vtails_peak_to_peak_after_settling` (10.1 and 9.9 mV), `::test_kick_idle_swing_is_the_least_over_the_run` (0.299 and 0.301 V), `::test_kick_idle_swing_takes_the_least_cell` (both orders), `::test_kick_run_cut_short_gives_no_figure`; eight converters: 10.62 and 11.13 mV at tt and ss (`test_bench_second_look.py::test_kick_eight_converters_ripple_vtail_within_the_row`, `miss:test:kick_eight`) | rows met at six; eight listed |
| 5. toward the stretch goals | seven layouts and sizings with their delay, toggle rate, swing rows, area and margin (`doc/spec.md`, section "Mirror-image halves"); the kept one gives 36.4 ps and 2.63 GHz at tt, from 48.0 ps and 1.88 GHz | `miss:spec:delay_stretch`, `miss:spec:toggle_stretch` |
