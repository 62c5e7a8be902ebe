# evencurrent: specification

The bounds below are the specification's. They live in `signoff/evencurrent.limits.toml`, a
locked copy that `signoff run signoff/evencurrent.toml` compares with the locked original; this
page repeats them for reading. Rows the project adds of its own are in `signoff/evencurrent.toml`.
What is not met yet stands in `signoff/pending` with its reason.

Each table and figure below names the command that measured it and the commit it ran on. The
simulated figures come from the extracted netlists. Run the commands from the project's root after
`make setup` and `make` (and `make block` for the routed block's figures). `signoff sim
signoff/evencurrent.toml BENCH` prints every figure of a bench at every corner.

## Template

The row template of every cell. `evencurrent/template.py` holds these
numbers and nothing else defines them. `make check-template` (run by `make`), which runs
`build/venv/bin/python -m evencurrent.check.template --lef build/views/lef/*.lef --gds
build/gds/*.gds --spec doc/spec.md`, fails if a row of this table and the module differ.

| item | value | note |
|---|---|---|
| site width | 0.96 um | SITE ev_site, CLASS CORE, SYMMETRY Y; every cell width is a whole number of sites |
| cell height | 7.56 um | 18 Metal1 tracks; twice the kit's 3.78 |
| rail width | 0.44 um | Metal1 VSS centred on y = 0, VDD on y = 7.56, full width |
| rail band | 0.40 um | from each edge: no Activ and no pSD |
| Metal1 pitch | 0.42 um | horizontal tracks |
| Metal2 pitch | 0.48 um | vertical pin tracks, x = 0.24 + 0.48 k |
| Metal2 offset | 0.24 um | |
| Metal3 pitch | 0.42 um | horizontal tracks, y = 0.42 k; the bias tracks are tracks 2 and 16 |
| bias track width | 0.20 um | Metal3, full width |
| VTAIL height | 0.84 um | Metal3 track 2: gate of every tail current source |
| VBIAS height | 6.72 um | Metal3 track 16: gate of every PMOS bias and load device |

Pins: `A A_N B B_N CLK Y Y_N VTAIL VBIAS VDD VSS`; a differential pair has its true pin on Metal2
track k and its `_N` pin on track k + 1. A true pin without an `_N` pin is single-ended, as on
the converters' CMOS sides. Names: `ev_FUNCTION_xDRIVE`.

## Corners

| corner | process | vdd (V) | temp (C) | res, cap | vtail, vbias (V) | swing (V) |
|---|---|---|---|---|---|---|
| tt | tt | 1.20 | 25 | typical | 0.680, 0.339 | 0.391 |
| ss | ss | 1.08 | 125 | wcs | 0.735, 0.240 | 0.332 |
| ff | ff | 1.32 | -40 | bcs | 0.640, 0.478 | 0.439 |

The last two columns are the corners' params in `signoff/evencurrent.limits.toml`. `vtail` and
`vbias` are the levels that ev_bias_rep gives at each corner on its extracted netlist (section
"Replica bias" gives them as bench `bias` measures them). Every cell is characterised, and judged by
signoff's logic, liberty and arcs checks, with its VTAIL and VBIAS held at these levels, so that the
Liberty files describe the cells as a block biases them. Row `bias_vtail_match` holds ev_bias_rep to
them.

`swing` is the settled single-ended swing of an x1 stage driven by an x1 stage on ev_bias_rep.
Every CML input that a static CML output drives is characterised and judged between VDD less that
swing and VDD (section "One CML level", which gives the measured swings against it). Each Liberty
file states its corner's VTAIL, VBIAS and swing in its header comment.

## Rows

| row | figure | bound | what |
|---|---|---|---|
| swing_min | swing.swing_min_v | >= 0.30 V | ev_cml_inv_x1 in a chain at a 500 MHz square wave: smallest single-ended swing of Y and Y_N, both edges |
| swing_max | swing.swing_max_v | <= 0.60 V | the same chain: largest single-ended swing |
| nm_min | nm.nm_min_mv | >= 150 mV | ev_cml_inv_x1, differential VTC both ways: smallest of NM_H and NM_L (30 mismatch samples) |
| toggle_min | toggle.f_max_ghz | >= 1.0 GHz | highest square-wave input frequency at which the fourth stage's swing is >= 90% of its DC swing |
| tail_x1 | bias.i_tail_x1_ua | 25 to 60 uA | x1 tail current under ev_bias_rep's VTAIL |
| bias_settle | bias.settle_ns | <= 500 ns | VTAIL within 1% of final after VDD ramps from 0 in 10 ns |
| term_ratio | term.r_ratio | 0.85 to 1.15 | ev_term: each side over the x1 load resistance, in one bench |
| decap_density | decap.c_per_um2_ff | >= 0.8 fF/um2 | ev_decap at 10 MHz over its area |
| chain_change | chain.cml_idd_change_pct | <= 5 % | demonstrator, CML section on VDD_CML: mean supply current over activity 0.1, 0.5, 1.0 |
| chain_ripple | chain.cml_ipp_pct | <= 20 % | demonstrator, CML section: supply-current peak-to-peak over mean, worst activity |
| bias_vtail_match | bias.vtail_error_mv | -5 to 5 mV | ev_bias_rep's regulated VTAIL less the corner's `vtail` |
| vtail_ripple | swing.vtail_pp_mv | <= 10 mV | the swing chain, converters included: peak-to-peak ripple of the shared VTAIL |
| swing_level_match | swing.swing_error_mv | -5 to 5 mV | the swing chain: stage 3's settled single-ended swing (mean of Y and Y_N, both edges) less the corner's `swing` |
| toggle_stretch | toggle.f_max_ghz | >= 3.0 GHz | stretch, tt only; gates nothing |
| delay_stretch | swing.delay_ps | <= 35 ps | stretch, tt only: the stage delay in a chain (section "Delay figures") |

## Project rows (signoff/evencurrent.toml)

| row | figure | bound | what |
|---|---|---|---|
| term_swing_min | term_swing.swing_min_v | >= 0.30 V | a terminated net: ev_cml_drv_x1 driving ev_term and ev_cml2cmos_x1 at 500 MHz, smallest single-ended swing (second design review, case 1) |
| term_swing_max | term_swing.swing_max_v | <= 0.60 V | the same net, largest single-ended swing |
| bias_pm_min | bias.pm_deg | >= 45 deg | ev_bias_rep on one x1 cell: phase margin of the replica loop |
| bias_settle_1us | bias.settle_1us_ns | <= 1500 ns | VTAIL within 1% of its regulated level after a 1 us VDD ramp, from the ramp's start |
| bias_slow_ramp | bias.tail_ramp_change_pct | <= 1 % | the x1 tail current after a 1 ms VDD ramp against its value after the 10 ns ramp (second design review, case 2) |
| c2c_equal | c2c_offset.y_equal_v | <= 0.1 V | ev_cml2cmos_x1 with A = A_N = VDD: Y, each of 30 mismatch samples at tt (second design review, case 4) |
| c2c_offset | c2c_offset.offset_mv | <= 150 mV | ev_cml2cmos_x1 with A = VDD: how far A_N must fall for Y to rise, each of 30 mismatch samples at tt |
| c2c_equal_corners, c2c_offset_corners | the same | the same | without mismatch, at tt, ss and ff |
| kick_vtail_ripple | kick.vtail_pp_mv | <= 10 mV | six ev_cmos2cml_x1 switching in phase at 1 GHz behind the kit's sg13g2_buf_1, beside twenty idle ev_cml_inv_x1 and 50 fF on VTAIL, on one ev_bias_rep: VTAIL's peak-to-peak over the last three periods |
| kick_idle_swing | kick.idle_swing_min_v | >= 0.30 V | the same bench: the least differential output of any idle cell over the run |
| c2c_duty_min, c2c_duty_max | c2c_duty.duty_pct | 45 to 55 % | ev_cml2cmos_x1 driven by ev_cml_inv_x1 on ev_bias_rep with a 2 GHz square wave, 4 fF on Y: Y's duty cycle at VDD / 2 over the last two periods |
| cmos2cml_swing_match | swing.cmos2cml_swing_error_mv | -5 to 5 mV | the swing chain: ev_cmos2cml_x1's settled single-ended swing (mean of Y and Y_N, both edges) less the corner's `swing` |
| term_swing_match | term_swing.swing_error_mv | -5 to 5 mV | the terminated net that ev_cml_drv_x1 drives: its settled single-ended swing less the corner's `swing` |

## One CML level

A CML input in a block is driven by a static CML output: an x1 stage, ev_cml_drv_x1 on its
terminated net, or ev_cmos2cml_x1. The Liberty files describe each CML input at one swing a
corner, the corner's `swing`, so every static CML output must give that swing. Three rows hold
them to it within 5 mV: `swing_level_match` (an x1 stage in a chain), `cmos2cml_swing_match` and
`term_swing_match`. Bench `swing` prints `swing_error_mv` and `cmos2cml_swing_error_mv`, bench
`term_swing` its own `swing_error_mv`. At commit b466d7d (`signoff sim signoff/evencurrent.toml
swing term_swing`):

| output | tt | ss | ff |
|---|---|---|---|
| x1 stage in the chain (stage 3), against `swing` | -0.27 mV | -0.11 mV | +0.50 mV |
| ev_cmos2cml_x1 | -0.99 mV | +1.96 mV | +0.20 mV |
| ev_cml_drv_x1 on its terminated net | +0.39 mV | -0.02 mV | +1.10 mV |

Two cells were changed at commit e4579b0 to give the swing. A CMOS drive steers a pair's whole
tail current, which an x1 input swing does not at ss, so a single CML stage behind CMOS inverters
swung over `swing` at ss. ev_cmos2cml_x1 therefore drives a second CML stage, an x1 stage driven
at CML levels, and its first stage's loads are 5.3 um long against the x1's 5.5 um to centre the
output on the x1 swing. ev_cml_drv_x1 carries twice the x1 tail current, and its former 1.5 um
pair steered that current less fully than the x1 pair steers its own, so the terminated net swung
under `swing`. Its pair is now 1.88 um wide, near twice the x1 pair.

How much a 5 mV error in the input swing moves the tables was measured on ev_cml_inv_x1 at ss with
`build/venv/bin/python tests/cases/swing_band/band.py` (commit f8eef5c). It characterises the cell
again with its inputs swinging 5 mV more and 5 mV less than `swing`, and runs signoff's arcs check
with those levels against the Liberty of `swing`.

| input swing | tables against the Liberty, mean over 256 entries | largest | signoff's arcs check, 8 figures |
|---|---|---|---|
| `swing` + 5 mV | 0.43% | -1.92% (A to Y rise delay at 600 ps, 1 fF) | at most 0.71% |
| `swing` - 5 mV | 0.42% | +1.89% (the same entry) | at most 0.62% |

The band of 5 mV therefore costs at most about 2% of a delay, at the slowest input edges, and
under 1% at the grid points that signoff's arcs check picks.

## Mirror-image halves

Every ev_cml_inv variant, ev_cml_drv_x1 included, and the two CML stages inside ev_cmos2cml_x1
are drawn as a mirror image about the cell's vertical centre line, the true side left. The two
rppd loads stand at the cell's sides. The tail, the pair and the tap run up the middle, the pair
with its drains outside and its shared source on the centre line. Both pairs of pins lie on the two
Metal2 tracks beside the centre line, Y and Y_N above A and A_N. In the inverter each load takes
VDD down a Metal1 strip at the cell's side and its output is the load's upper end, right beside
the pair's drain, with the gate contacts under the drains. In the converter's stages the outputs
are the loads' lower ends, because the wires between the stages need the room above the gate
contacts. Each net thus sees the same gate, drain, wiring, load and neighbours as its partner.
`tests/test_symmetry.py` holds the built views to it (`build/venv/bin/python -m pytest -s
tests/test_symmetry.py`, commit 8b8205e):

| figure | bound | before (commit c44af79) | now |
|---|---|---|---|
| ev_cml_inv_x1 A, A_N pin capacitance | 3% | 2.688, 3.123 fF (16.2%) | 2.386, 2.385 fF |
| ev_cml_drv_x1 A, A_N pin capacitance | 3% | 4.146, 4.597 fF (10.9%) | 3.841, 3.841 fF |
| ev_cml_inv_x1 wiring on Y, Y_N | 5% | 1.397, 1.883 fF (34.8%) | 0.776, 0.777 fF |
| ev_cml_drv_x1 wiring on Y, Y_N | 5% | 1.572, 2.321 fF (47.7%) | 1.046, 1.046 fF |
| ev_cmos2cml_x1 wiring on Y, Y_N | 5% | 1.353, 1.762 fF (30.2%) | 1.102, 1.100 fF |
| ev_cml_inv_x1 A_N to Y_N less A to Y, each table and grid point at tt | 2 ps | +3.75 to +4.69 ps | +0.01 to +0.03 ps |
| ev_cml_drv_x1, the same | 2 ps | +2.29 to +2.94 ps | -0.12 to +0.13 ps |
| ev_cmos2cml_x1, mean of Y's rise and fall less Y_N's | 2 ps | -1.02 to +0.27 ps | +0.68 to +1.71 ps |

The converter has one input, so its figure is the mean of each output's two delays. Its second
inverter (INV2, 1.2/1.78 um) is 2.4 times as wide as the first, so that its output follows the
first inverter's closely: with both the same size the converter stood at +1.2 to +2.7 ps.

The halves' layout also took wiring off each output node, and the stage became faster. The x1
stage's delay and toggle rate, and the tries toward the stretch goals (`signoff sim
signoff/evencurrent.toml swing` for the delay and `signoff sim signoff/evencurrent.toml toggle`
for the rate, each try built by `make all`; the noise margin an estimate from a DC sweep of an
extracted x1 stage loaded by another, no mismatch, by `build/venv/bin/python
tests/cases/nm_estimate/margin.py`):

| layout | delay tt, ss, ff (ps) | toggle tt, ss, ff (GHz) | swing rows | area (um2) | margin tt, ss, ff (mV) |
|---|---|---|---|---|---|
| before (commit c44af79) | 47.95, 56.76, 42.04 | 1.88, 1.47, 2.23 | met | 50.80 | 180, 146, 212 |
| mirror image, outputs at the loads' lower ends | 38.47, 45.74, 33.70 | 2.44, 1.90, 2.89 | met | 50.80 | 180, 146, 212 |
| the same with a 0.8 um pair | 35.71, 42.57, 31.18 | 2.54, 1.94, 3.05 | swing_level_match -25.3 mV at ss: missed | 50.80 | 178, 148, 206 |
| the same with a 0.9 um pair | 37.09, 44.17, 32.43 | 2.50, 1.92, 2.98 | swing_level_match -10.3 mV at ss: missed | 50.80 | 180, 146, 211 |
| outputs at the loads' upper ends | 37.61, 44.84, 32.90 | 2.55, 1.97, 3.03 | met | 50.80 | 180, 146, 212 |
| the same, gate contacts 0.15 um lower | 36.46, 43.46, 31.90 | 2.63, 2.02, 3.11 | met; ngspice stops on its 600 ps table point | 50.80 | not run |
| the same, gate contacts 0.10 um lower (kept) | 36.41, 43.40, 31.85 | 2.63, 2.03, 3.13 | met | 50.80 | 180, 146, 212 |

A narrower pair steers less of the tail current with the corner's input swing, and the locked
rows swing_level_match and cmos2cml_swing_match refuse it at ss. The area stays at 7 sites: the
loads take 2.47 um from each side, which leaves 1.38 um for a pair 1.32 um wide, and a pair with
shared drain diffusion (each device two fingers about its drain) is 2.34 um wide and needs an
eighth site. The stretch goals stay missed, 36.4 ps against 35 ps and 2.63 GHz against 3 GHz
(section "Listed misses").

## Listed misses

| row | measured | bound | run |
|---|---|---|---|
| delay_stretch (stretch, gates nothing) | 36.4 ps at tt | <= 35 ps | `signoff sim signoff/evencurrent.toml swing --corner tt`, commit 8b8205e |
| toggle_stretch (stretch, gates nothing) | 2.63 GHz at tt | >= 3.0 GHz | `signoff sim signoff/evencurrent.toml toggle --corner tt`, commit 8b8205e |
| nm_min | missed by the built ev_cml_inv_x1: 146 mV at ss without mismatch; with 30 mismatch samples it fails at tt (2 of 30 under 150 mV, the least 137.5 mV) and at ss (all 30 under, the least 113.6 mV); bench nm is not written yet | >= 150 mV, 30 samples, every corner | `build/venv/bin/python tests/cases/nm_estimate/margin.py --samples 30` (the kit's mismatch models, seeds 1 to 30), cells of commit ebd6608 |

The stage's delay follows its output node's time constant. R is 8.90 kohm, the load's three
segments by the rppd model's constants. C counts every capacitance on Y and Y_N, each wiring
capacitor with its switching factor, and is 5.26 fF as the mean of the two nets (this table and
every figure of the next paragraph from `build/venv/bin/python -m pytest -s
tests/test_bench_second_look.py::test_step_driven_delay_is_0p69_rc
tests/test_bench_second_look.py::test_step_driven_delay_of_each_output_is_0p69_rc_of_its_own_node
tests/test_bench_second_look.py::test_extracted_delay_is_0p69_rc
tests/test_bench_second_look.py::test_extracted_delay_is_the_chain_rc`, commit 8b8205e):

| part of C | Y (fF) | Y_N (fF) |
|---|---|---|
| next stage's input charge over the swing | 2.39 | 2.38 |
| wiring to the other output and its load (Miller factor 2) | 0.33 | 0.33 |
| wiring to fixed nets | 0.59 | 0.59 |
| wiring to the stage's own inputs (Miller factor 2) | 0.17 | 0.17 |
| wiring to the floating nets at the rppd bodies' corners | 0.06 | 0.06 |
| wiring within its own load | 0.04 | 0.04 |
| the rppd model's body capacitance, by its Elmore share | 0.66 | 0.66 |
| the pair's drain with its device off | 0.78 | 0.78 |
| the pair's gate swinging the other way | 0.27 | 0.21 |
| total | 5.29 | 5.23 |

Driven by an ideal 1 ps step of the chain's swing, the stage's delay is 31.8 ps, within 2% of
0.69 R C (32.3 ps). Inside the chain it is 36.4 ps, because stage 2's edge nears its level slowly
and the pair is still steering after the input's crossing. That is 0.78 R C, less than the R C that
a chain of linear poles adds at each stage. Each output holds to its own node on its own, so that
errors on the two sides cannot cancel in the mean: driven by the same step, Y crosses its middle
after 32.1 ps against 0.69 R C_Y of 32.5 ps, and Y_N after 31.4 ps against 32.1 ps. Meeting 35 ps
needs R C about 4% smaller. The next stage's input is now the largest part, 45% of the node.

The rppd model counts its own body capacitance: r3_cmc takes `ca` in F/um2 and `cp` in F/um, so
one 0.5 x 5.5 um segment has 0.629 fF to its body terminal, which an AC run of the segment gives
too (`build/venv/bin/python -m pytest -s
tests/test_rppd.py::test_rppd_body_capacitance_is_the_models_area_and_perimeter`, commit
b466d7d). Every rppd in the extracted netlists has its body on VSS, so this capacitance loads the
resistors in every run of signoff and the characteriser. Magic also writes a floating net at each
body's corner, which is no device's terminal. Each holds Magic's own estimate of the body's
capacitance, 0.336 to 0.533 fF to VSS, and reaches Y and Y_N only through the wiring capacitors
of the table above (`build/venv/bin/python -m pytest -s tests/test_rppd.py`, commit b466d7d).

Bench `toggle` meets toggle_min at every corner: four ev_cml_inv_x1 on ev_bias_rep, driven by an
ideal square wave with 10 ps edges, keep each of stage 4's outputs at 90% of its own DC swing up
to 2.63 GHz at tt, 2.03 GHz at ss and 3.13 GHz at ff (commit 8b8205e, `signoff sim
signoff/evencurrent.toml toggle`). The bench
tries 0.25 GHz and 16 GHz first and then halves the interval in log f ten times, so it resolves
the rate to about 0.4%. It fails, and prints no figure, when 0.25 GHz already misses or 16 GHz
still passes. If the rate scales as 1 / (R C), the stretch goal of 3 GHz needs each stage's R C
about 12% smaller.

## Cells beyond the plan's list

| cell | why | what |
|---|---|---|
| ev_cml_drv_x1 | ev_term in parallel with an x1 load halves an x1 driver's swing (`doc/design_review.rst`, case 1) | ev_cml_inv with two tail fingers (twice the x1 tail current), the x1 load and a 1.88 um pair; it drives nets that ev_term terminates |

ev_cml_drv_x1 must drive a terminated net. Unterminated, its outputs swing well past the x1
swing and, at tt, past swing_max's 0.60 V. Swings of stage 3 of the swing chain with
ev_cml_drv_x1 in place of the x1 inverter, the least of Y and Y_N (commit e4579b0: first
`build/venv/bin/python tests/cases/second_review/variants.py`, then `signoff sim
tests/cases/second_review/second_review.toml drv_swing`; the column of bench swing from
`signoff sim signoff/evencurrent.toml swing`, commit b466d7d):

| corner | ev_cml_drv_x1 unterminated | ev_cml_inv_x1 (bench swing) |
|---|---|---|
| tt | 0.711 V | 0.387 V |
| ss | 0.599 V | 0.330 V |
| ff | 0.777 V | 0.435 V |

## Converters

A CML chain begins with ev_cmos2cml_x1 and ends with ev_cml2cmos_x1, as bench `swing` does.
ev_cml2cmos_x1 draws five x1 tail currents from VTAIL and about one more from VDD through a PMOS
on VBIAS, ev_cmos2cml_x1 two, one for each of its CML stages.

| cell | pins | function | circuit | size |
|---|---|---|---|---|
| ev_cmos2cml_x1 | A (CMOS); Y, Y_N (CML) | Y = A, Y_N = !A | two CMOS inverters (NMOS 0.5 um, PMOS 0.74 um, 0.13 um long) drive the pair of a first CML stage (the x1 circuit with 5.3 um load segments), whose outputs drive an x1 CML stage; the x1 inverter's own code draws both stages | 17 sites, 16.32 x 7.56 um |
| ev_cml2cmos_x1 | A, A_N (CML); Y (CMOS) | Y = A & !A_N | an NMOS pair (0.95 and 2.3 um in two fingers, 0.13 um long) with its tail on VTAIL (5 um, 0.5 um long, in three fingers); a PMOS mirror (2.7 and 2.97 um) whose diode hangs on A_N's drain, fed one x1 current by a PMOS on VBIAS (2 um, 0.5 um long); an inverter (NMOS 0.4 um, PMOS 2.9 um) on A's drain | 9 sites, 8.64 x 7.56 um |

The sizes are the LEF files' (`lef/`, commit e4579b0), the devices those of the extracted
netlists.

ev_cml2cmos_x1 takes its output from A's drain, where M1 pulls the node down and the mirror pulls
it up with the current of A_N's device, and one inverter gives Y. Behind an x1 stage, whose edges
into the converter take about 100 to 120 ps, Y follows A within 117.0 ps rising and 97.1 ps falling
at tt and 4 fF (the Liberty's cell_rise and cell_fall on the CML axis's 0.1 ns row, interpolated
between the 3 and 6 fF columns; `build/venv/bin/python -m pytest -s
tests/test_char_second_look.py::test_converter_delay_behind_an_x1_stage_is_within_120_ps`). An
x1 stage on ev_bias_rep driving it with a 2 GHz square wave gives Y a duty cycle of 46.8%, 50.1%
and 45.3% at tt, ss and ff (bench `c2c_duty`, rows c2c_duty_min and c2c_duty_max; `signoff sim
signoff/evencurrent.toml c2c_duty`). Its static current is 169.3 uA at tt, 108.3 uA at ss and
241.1 uA at ff (`tables/measured.md`), the mean of its two states, 204.8 uA with A low and
133.8 uA with A high at tt.

The diode of a PMOS mirror drops about 0.75 V at this current, more than the pair's gate stands
over its tail, so A_N's device works in triode at equal inputs and carries less than its width
gives it. Its width is therefore 2.42 times A's and the mirror's output 1.1 times its diode. The
PMOS on VBIAS gives A_N's drain about one x1 current beside the diode, so that the diode carries
less and drops less; when A_N's device turns off, the node rises to VDD and the mirror turns off
at once.

A precharged dynamic cell drives A = A_N = VDD. The built-in offset of these ratios gives Y = 0 at
equal inputs, and A_N must fall under A by it before Y rises. Bench `c2c_offset` measures both
(`signoff sim signoff/evencurrent.toml c2c_offset` and `signoff sim signoff/evencurrent.toml
c2c_offset --samples 30`; the 30 mismatch samples run at tt):

| figure | tt | ss | ff | tt, 30 mismatch samples | row |
|---|---|---|---|---|---|
| Y for A = A_N = VDD | 0.81 mV | 2.31 mV | 0.36 mV | at most 21.0 mV | c2c_equal: <= 0.1 V |
| built-in offset | 74.9 mV | 63.9 mV | 92.1 mV | 34.9 to 113.1 mV (sigma 21.2 mV) | c2c_offset: <= 150 mV |

The least sample, 34.9 mV, lies 1.6 sigma above zero, and the mean of the samples, 72.2 mV, 3.4
sigma. The offset stays well under the least input swing of 0.30 V, so an input that swings 0.30 V
still switches Y.

The Liberty function and the Verilog model state Y = A & !A_N, so that a logic simulation gives Y =
0 behind a precharged driver, as the cell does. The one timing arc is A to Y, positive unate,
because A_N moves only against A in a block. `tests/test_c2c_states.py` holds the built views to
the extracted cell: at tt, ss and ff it sets each of the four input states at the corner's CML
levels, with VTAIL and VBIAS from ev_bias_rep and Y loaded by the kit's sg13g2_buf_1, and compares
Y's operating point with both views.

The bench measures the offset with A at VDD, where A_N's device works deep in triode: where Y
crosses VDD / 2 at tt, A's gate stands 0.895 V above the pair's tail and the drains 382 mV (A) and
178 mV (A_N) above it. In a block the inputs swing between VDD less the corner's `swing` and VDD.
With A_N held at the middle of those levels and A swept across them, the offset is 6 mV larger at
tt. Y crosses VDD / 2 where A stands above A_N by (`build/venv/bin/python
tests/cases/c2c_offset_cm/offset.py`, without mismatch):

| A_N | A | tt | ss | ff |
|---|---|---|---|---|
| VDD less half of `swing` (1.0045, 0.9140, 1.1005 V) | swept from VDD less `swing` to VDD | 80.7 mV | 68.3 mV | 93.9 mV |
| lowered from VDD, as bench `c2c_offset` | VDD | 74.9 mV | 63.9 mV | 92.1 mV |

The bench measures the offset with A at VDD, where the pair works deep in triode: where Y crosses
VDD / 2 at tt, A's gate stands 0.755 V above the pair's tail and the drains only 88 mV (A) and
133 mV (A_N) above it. In a block the inputs swing between VDD less the corner's `swing` and VDD.
With A_N held at the middle of those levels and A swept across them, the drains stand 187 and
228 mV above the tail at the crossing, and the offset is 27 to 31 mV smaller. Y crosses VDD / 2
where A stands above A_N by (`build/venv/bin/python tests/cases/c2c_offset_cm/offset.py`, run on
the cells of commit b466d7d, without mismatch):

| A_N | A | tt | ss | ff |
|---|---|---|---|---|
| VDD less half of `swing` (1.0045, 0.9140, 1.1005 V) | swept from VDD less `swing` to VDD | 40.1 mV | 42.3 mV | 39.4 mV |
| lowered from VDD, as bench `c2c_offset` | VDD | 69.7 mV | 73.3 mV | 66.5 mV |

The converters' full-swing nodes couple into VTAIL through the gate capacitance of their VTAIL
devices. In bench `swing`, with two converters, VTAIL ripples by 6.66 mV at tt, 6.12 mV
at ss and 6.25 mV at ff (figure `vtail_pp_mv`, row `vtail_ripple`: at most 10 mV; commit
8b8205e, `signoff sim signoff/evencurrent.toml swing`).

More converters switching in phase on one ev_bias_rep ripple it more. Bench `kick` drives
`converters` ev_cmos2cml_x1 in phase at 1 GHz, each from the kit's sg13g2_buf_1 and loaded by
3 fF, beside twenty idle ev_cml_inv_x1 (A at VDD, A_N at VDD less `swing`) and 50 fF on VTAIL,
all on one ev_bias_rep. It prints VTAIL's peak-to-peak over the last three of twelve periods
(`vtail_pp_mv`), the least differential output of any idle cell over the run
(`idle_swing_min_v`) and one idle cell's supply current peak-to-peak over its mean
(`idle_tail_pp_pct`). One ev_bias_rep serves six converters switching together: the rows
kick_vtail_ripple (at most 10 mV) and kick_idle_swing (at least 0.30 V) hold at six at every
corner, and eight converters miss 10 mV (`miss:test:kick_eight`). Figures from `signoff sim
signoff/evencurrent.toml kick --at converters=8,6`, commit 8b8205e:

| converters | VTAIL peak-to-peak tt, ss, ff (mV) | least idle swing tt, ss, ff (V) | idle tail current peak-to-peak tt, ss, ff (%) |
|---|---|---|---|
| 8 | 10.62, 11.13, 9.44 | 0.378, 0.324, 0.428 | 3.85, 3.59, 3.04 |
| 6 | 8.40, 8.81, 7.47 | 0.381, 0.325, 0.431 | 3.05, 2.84, 2.41 |

## Taps and fills

ev_tap (2 sites) holds a substrate tap (the kit's ptap1) over the VSS rail band and an n-tap drawn
here (Activ, a contact and Metal1 in NWell, without the kit's nBuLay) under the VDD one, each
joined to its rail by a Metal1 strip. ev_fill (1 site) holds the rails and both bias tracks and
nothing else. Both carry VTAIL and VBIAS from end to end, so that a row keeps its bias nets
where no logic cell stands.

| figure | ev_tap | ev_fill | run |
|---|---|---|---|
| capacitance on VTAIL | 0.134 fF | 0.072 fF | bench `tap`, `fill` (rows `tap_vtail_c` <= 2 fF, `fill_vtail_c` <= 1 fF) |
| capacitance on VBIAS | 0.135 fF | 0.072 fF | the same (rows `tap_vbias_c`, `fill_vbias_c`) |
| resistance to the rail, ptap / ntap | 17.3 / 17.5 ohm (typical), 22.4 / 22.7 ohm (high), 8.3 / 8.4 ohm (low) | | `build/venv/bin/python -m evencurrent.check.tap`, the same with `--res wcs` and with `--res bcs` |
| pieces of each rail and track across a row | 1 | 1 | `build/venv/bin/python -m evencurrent.check.row ev_tap`, the same with `ev_fill` |

Figures at commit db579e3 (`signoff sim signoff/evencurrent.toml tap fill` and the commands named);
the low-resistance figures at commit 1dd8ae8 (`build/venv/bin/python -m evencurrent.check.tap --res
bcs`). At commit b466d7d the same commands give the same figures. The tap's resistance is its
contact (the kit's 17 ohm, 22 ohm at the high corner, 8 ohm at the low one) and its Metal1 strip
(0.110 ohm a square, 0.135 ohm high, 0.085 ohm low), by the values of the kit's Magic extraction
rules. The row check places two copies of the cell, the second mirrored, between two ev_cml_inv_x1
and counts the pieces of each band. signoff's benches simulate netlists, so these two are the
project's own checks, run by `tests/test_row_tap.py`.

## Routed block

`make block` places and routes `block/ev_block.v` with OpenROAD-flow-scripts on the ihp-sg13g2
platform, into build/block/, and signoff's `routed` check reads its final ODB and GDS. The netlist
holds ev_bias_rep and the demonstrator's chain: ev_cmos2cml_x1 from the input port, four
ev_cml_inv_x1, ev_cml_drv_x1 driving a line that ev_term terminates and ev_cml2cmos_x1 feeds to
the output port. The flow adds ev_tap at taps and ev_fill after detailed placement, so every row
cell is placed. VTAIL and VBIAS are special nets of the power grid, as VDD and VSS are: Metal3
stripes on every row's tracks and Metal4 straps join the rows, and every instance's VTAIL and
VBIAS pins are connected to them.

Run `make block` at commit 5a64e50 (2 cores; 28 s for the flow):

| figure | value |
|---|---|
| die | 52.8 x 45.36 um; core 43.2 x 30.24 um, 4 rows of ev_site |
| instances | 87: 9 of the netlist, 6 ev_tap, 72 ev_fill; no kit cell |
| utilisation | 60% before fill cells (784 of 1306 um2) |
| router | no violation; no antenna violation |
| signoff `routed` | DRC (with the kit's fill rules) and LVS clean (timing, antennas and density are not in that check) |

What the flow leaves out, and why:
- No clock tree and no repair. The library has no buffer on ev_site, so repair_design and the
  clock tree tool stop for want of one (RSZ-0022, RSZ-0110). Hooks skip both steps, ports are
  timed against a virtual clock, and the block has no clock net. Buffering of ports,
  incremental repair, timing repair after the clock tree and antenna repair are switched off, and
  every kit cell is on the don't-use list, so no kit cell can enter the rows.
- No dead-logic removal. The netlist's outputs of ev_bias_rep reach nothing but the power grid, so
  the flow would remove it and most of the chain. Every instance is marked don't-touch before
  floorplanning and released after it, so that the global connections reach every instance.
- No signal-integrity analysis. The two nets of a CML pair always move in antiphase, so the
  capacitance between them carries twice its charge. STA grounds a coupling capacitor once, so
  the block's timing check reads the SPEF through `evencurrent.check.block.pair_spef`, which takes
  the pairs from the routed netlist (the nets on each instance's A and A_N, and on its Y and Y_N)
  and moves each coupling capacitor between the two nets of a pair to ground on both at twice its
  value. A net of a pair whose partner the SPEF lacks stops the check.

The SDC limits every slew to 0.5 ns, the end of the shorter slew axis, gives data_in a 30 ps
transition and data_out a 4 fF load. The 30 ps lies above the 19.7 ps (rising) and 17.9 ps
(falling) that the extracted sg13g2_buf_1 gives ev_cmos2cml_x1's A at tt without wire (section
"Driver waveforms"). `python -m evencurrent.check.block timing`, a step of `make block`, runs
OpenSTA on the routed netlist with its SPEF at tt and fails on a max-slew or max-capacitance
violation, on a negative slack and on any pin timed past either end of its tables' axes. The same
check at tt, ss and ff (`build/venv/bin/python -m pytest -s
tests/test_block.py::test_block_meets_slew_and_capacitance_limits
tests/test_block.py::test_block_is_timed_within_the_axes`, commit 5a64e50) finds no violation,
and every pin lies inside its axes. The slews run from 30.1 ps (input_converter/A) to 222.7 ps
(driver/A_N at ss), the loads from 3.2 fF (stage3/Y at tt) to 12.6 fF (driver/Y_N at ff).

The block's SPEF holds the metal fill's load. OpenRCX skips fill shapes, so a hook of the final
report (`block/extract_with_fill.tcl`) turns each fill shape into a wire of a ground net for the
extraction and writes the SPEF again; the net is not in the final ODB, DEF or GDS. The fill adds
2.0 to 36.5% to each net's wiring capacitance: the line's nets go from 5.999 to 6.327 fF (+5.5%,
line) and from 4.049 to 4.600 fF (+13.6%, line_n); `ODB=build/block/6_final.odb
RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules SPEF=out.spef FILL=0` (then `FILL=1`)
`openroad -no_init -exit tests/cases/block_fill/extract_with_fill.tcl` gives both, on the block
of commit 5a64e50.

OpenSTA's delays and slews of the terminated line (driver/A and A_N to output_converter/A and A_N)
are compared with ngspice of the same extracted line, its wire from the SPEF, at tt and ss, the
driver's inputs shaped by the Liberty's driver waveforms at OpenSTA's slews (`build/venv/bin/python
-m pytest -s tests/test_block_line.py`, commit 5a64e50): 12 of 16 figures agree within 5%, and the
line as OpenSTA models it agrees within 5% in all 16. The rest are listed misses
(`miss:test:line_sta`). The worst is driver/A_N's falling delay, 15.6% long at tt and 15.8% at ss in
OpenSTA, which takes A_N's slew alone where the pair moves on the difference of A and A_N.

`make block` fills every metal and keeps the fill off the block's pins. ORFS's density_fill fills
Metal1 to Metal4 in the core with the rules of `block/metal_fill.json`. A hook,
`block/metal_fill.tcl`, fills each margin strip around the core as an area of its own, 0.42 um
from the core and from the die's edge, and fills Metal5, TopMetal1 and TopMetal2 across the die,
3 um from its edge (`block/metal_fill_top.json`). While it fills, every pin shape of the block is
drawn on its own layer and on each metal above it as a wire of a scratch net, so that the fill
keeps the kit's fill spacing from it (M1Fil.c to M5Fil.c, 0.42 um; TM1Fil.c and TM2Fil.c, 3 um);
the scratch net is removed before the database is written, and a chip can drop a via stack onto
any pin. `tests/test_block_fill.py` fails on a fill shape within that spacing of a pin on a layer
above it. The fill is in the ODB, so the final DEF and GDS hold the same shapes.

`make block` then runs the kit's density deck on the final GDS (`python -m evencurrent.check.density
... --expected`) and fails on any failing rule but AFil.g and GFil.g; `make density` runs it alone
and exits 1 while any rule fails. At commit 5a64e50 (`make block`, its density log in
build/block/density.log): Metal1 to Metal4 reach 48.61, 48.88, 47.82 and 48.35%, Metal5 46.66%, and
TopMetal1 and TopMetal2 25.05% each, against the kit's 35 to 60% and 25 to 70%. The top metals keep
3 um from every strap, which leaves them two columns of 10 x 10 um shapes, so 25.05% is close to
all they can hold. Without the fill the metals stood at 6.82, 2.07, 3.58, 8.36, 0, 0 and 0%
(`make block` and `make density` at commit af70f96). AFil.g (Activ 2.88%, at least 35%) and GFil.g
(GatPoly 3.05%, at least 15%) still fail, because metal fill cannot give front-end density; the
chip's own fill step adds it with the kit's filler cells (`miss:block:density`). AFil.g2, AFil.g3
and M1Fil.h to M5Fil.k judge 800 x 800 um windows, and the deck reports no window on a chip smaller
than one, so these rules pass here at any density: before the fill, Metal5 at 0% passed M5Fil.h.

## Characterisation

`make` characterises every cell after signoff's extraction; `build/venv/bin/python -m
evencurrent.char CELL ...` does it for the cells you name. Each cell with logic gets one ngspice
session a corner, on the netlist that `signoff extract` writes, with the cell's signoff fixture,
levels and bias from `signoff/evencurrent.toml`:

| item | how |
|---|---|
| bias | VTAIL and VBIAS held by sources at the corner's `vtail` and `vbias`, the levels ev_bias_rep gives |
| slew axis of a CML input | 16, 30, 60, 100, 200, 300, 450 and 600 ps (20 to 80%) |
| slew axis of a CMOS input | 8, 45, 130, 300 and 500 ps |
| load axis | 1, 3, 6 and 10 fF; 1, 3, 6, 15 and 40 fF for ev_cml2cmos_x1 and ev_cml_drv_x1; on every output at once |
| input levels | a CML input from VDD less the corner's `swing` to VDD, a CMOS input from 0 to VDD |
| input edge | the waveform of the output that drives the pin in a block (section "Driver waveforms"), scaled to the grid's slew, between the pin's levels; the complement of a pair moves opposite, each edge's middle at the same time, as signoff's arcs check drives a pair; each edge starts once the last window's levels are taken and the next begins 1.2 ns after the longest edge ends |
| delay, transition | from the input's 50% to the output's 50%, and the output's 20 to 80%, of each edge's own settled swing |
| check between grid points | one more transient in the middle of every slew interval at the middle of every load interval (21 for ev_cml_inv_x1, 28 for ev_cml_drv_x1 and ev_cml2cmos_x1, 12 for ev_cmos2cml_x1): every arc's delays and transitions, interpolated from the tables as STA does, must lie within 3% (or 1 ps, where that is more) of it, or the run fails |
| check of the axes | every transition that a library output gives anywhere in its tables must lie inside the slew axis of each input of its kind, CML or CMOS, or the merge fails |
| corner order | `build/venv/bin/python -m evencurrent.check.corners` lists every delay and transition entry where ss is faster than tt or ff slower than tt (section "Corner order") |
| input capacitance | the charge the pin's source gives over an edge, over the pin's swing, at the first grid point |
| leakage | the supply's power in each legal state; the cell's figure is their mean |
| energy | the supply's energy over an edge, less the leakage of the state it ends in, less a full-rail C VDD^2 for each output that rises, shared equally by the outputs that switch |
| cells with no logic | their supply's power at rest, and each input's capacitance from its admittance at 1 GHz, the complement of a pair driven in antiphase; ev_term's pins rest at VDD |

The axes are uneven because the tables bend most at small slews. The points were first chosen
from a dense run of the logic cells over 17 slews and 10 loads, which the project does not keep.
What holds them now is the check between grid points above, at the middle of every interval, and
signoff's arcs check, which compares the tables with ngspice at grid points and at the bends it
finds. Each input's axis ends past every transition that a library output of its kind gives
anywhere in its own tables, so a chain of library cells never leaves the axes. The largest is
ev_cml_drv_x1's A_N to Y_N fall transition at a 0.6 ns input and 40 fF at ss, 0.570 ns
(`lib/evencurrent_ss.lib`, commit abb6a31, written by `make`). It lies past 0.5 ns, so the CML
axis ends at 0.6 ns, with 450 ps between. A CMOS input's axis starts at 8 ps, under the 13.3 ps
(rising) and 12.2 ps (falling) that the extracted sg13g2_buf_1 gives ev_cmos2cml_x1's A at ff
(section "Driver waveforms"). Each input pin carries `max_transition` at its axis' end, and
each output `max_capacitance` at its load axis' end, so that a flow reports a net that leaves them.

ev_cml_drv_x1 drives a net that ev_term terminates. An NLDM table cannot hold a resistive load,
so its fixture holds the termination's resistance: from Y and from Y_N to VDD, ev_term's three
0.5 x 5.5 um rppd segments as the kit's model takes them (the body 0.512 um wide with the sheet
resistance and its temperature coefficients, the six ends of 70 ohm with their own), with no
capacitance. `tests/test_block_line.py::test_fixture_resistance_is_ev_terms` holds it to the
extracted ev_term's resistance within 0.5% at every corner. The extracted ev_term gives 8797,
9787 and 7915 ohm from each pin to VDD at tt, ss and ff, and the fixture matches it to better than
0.01% (`build/venv/bin/python -m pytest -s
tests/test_block_line.py::test_fixture_resistance_is_ev_terms`, commit b466d7d). ev_term's pins A
and A_N are inputs with their own capacitance, so STA adds the termination's capacitance to the
net once. It is taken with A and A_N in antiphase, as a differential net drives them, so the
capacitance between them (1.02 fF, capacitor `Cw0` of build/extracted/ev_term.spice, which
`make` writes; cells as at commit e4579b0) counts twice. Each pin's capacitance is then 3.41 fF
at tt, against 2.35 fF with the other pin held (the pins' `capacitance` in
`lib/evencurrent_tt.lib`, written by `make`, at commit abb6a31 and at commit df80a21, the last
before the pins were taken in antiphase). As inout pins, OpenSTA took ev_term for a second driver
of the net.

The energy is negative for a CML output. A flow's power report adds C VDD^2 / 2 to each net at each
toggle, and this figure cancels it, so the report gives the tail currents' constant power at any
activity. OpenSTA's `report_power` of four ev_cml_inv_x1 in a chain gives 215.0 uW at an input
activity of 0.1 and 214.0 uW at 1.0, against four tail currents times VDD (`build/venv/bin/python
-m pytest -s tests/test_char_second_look.py::test_report_power_of_a_cml_chain_is_its_tail_currents`,
commit b466d7d).

Figures at commit abb6a31, ev_cml2cmos_x1's of its redrawn circuit (`make`, then read from
build/char/CELL/CORNER/piece.json): delay at the specify point (30 ps and 3 fF for a CML input,
45 ps and 3 fF for a CMOS one), rising and falling output, ps; input capacitance, fF; leakage, uW;
between grid points, the figure that lies furthest from ngspice against its bound, with where it
lies.

| cell | corner | delay | input capacitance | leakage | between grid points |
|---|---|---|---|---|---|
| ev_cml_inv_x1 | tt | A to Y 42.6/41.2, A_N to Y_N 46.9/45.1 | A 2.69, A_N 3.12 | 53.7 | +1.8% (fall_transition, 45 ps, 2 fF) |
| ev_cml_inv_x1 | ss | A to Y 48.0/47.3, A_N to Y_N 52.8/51.7 | A 2.64, A_N 3.07 | 38.3 | +1.8% (fall_transition, 45 ps, 2 fF) |
| ev_cml_inv_x1 | ff | A to Y 38.0/36.9, A_N to Y_N 41.9/40.4 | A 2.75, A_N 3.19 | 73.6 | +2.1% (fall_transition, 45 ps, 2 fF) |
| ev_cmos2cml_x1 | tt | A to Y 154.1/165.8, A to Y_N 164.2/157.0 | A 2.66 | 107.5 | -1.0% (cell_fall, 215 ps, 2 fF) |
| ev_cmos2cml_x1 | ss | A to Y 203.6/216.6, A to Y_N 210.0/205.6 | A 2.59 | 76.5 | +2.3% (rise_transition, 400 ps, 2 fF) |
| ev_cmos2cml_x1 | ff | A to Y 122.5/133.8, A to Y_N 133.1/125.7 | A 2.75 | 147.1 | -0.9% (cell_fall, 87.5 ps, 2 fF) |
| ev_cml2cmos_x1 | tt | A to Y 83.3/86.2 | A 3.67, A_N 3.61 | 203.1 | +1.4% (rise_transition, 45 ps, 27.5 fF) |
| ev_cml2cmos_x1 | ss | A to Y 121.2/138.3 | A 3.60, A_N 3.69 | 117.0 | +1.2% (rise_transition, 45 ps, 27.5 fF) |
| ev_cml2cmos_x1 | ff | A to Y 64.9/59.0 | A 3.77, A_N 3.43 | 318.3 | -1.7% (cell_fall, 525 ps, 10.5 fF) |
| ev_cml_drv_x1 | tt | A to Y 25.8/26.2, A_N to Y_N 28.4/28.4 | A 4.15, A_N 4.60 | 107.7 | +2.3% (fall_transition, 150 ps, 27.5 fF) |
| ev_cml_drv_x1 | ss | A to Y 29.4/30.3, A_N to Y_N 32.3/32.9 | A 4.05, A_N 4.51 | 77.0 | +2.0% (fall_transition, 150 ps, 27.5 fF) |
| ev_cml_drv_x1 | ff | A to Y 23.0/23.3, A_N to Y_N 25.3/25.3 | A 4.27, A_N 4.72 | 147.3 | +2.5% (fall_transition, 150 ps, 27.5 fF) |
| ev_bias_rep | tt / ss / ff | | | 164.5 / 106.5 / 250.4 | |

With VTAIL at ev_bias_rep's level an x1 cell draws 44.8 uA at tt (`tables/measured.csv`, commit
abb6a31). The fixed 0.74 V source that the cells were characterised with before gave 57.8 uA
(`tables/measured.csv` of commit e23d802, the last written before the cells were biased at the
corners' levels). The Liberty's leakage is now that of a biased block. ev_cml_drv_x1's delays hold
the termination's resistance and not its capacitance, which STA adds from ev_term's pins. The two
inputs of ev_cml2cmos_x1 load their nets alike: A_N's device is 2.42 times as wide, and A's drain
swings rail to rail, so its gate-drain capacitance counts several times. The converters are slow
beside the CML inverter: ev_cml2cmos_x1's stage output swings rail to rail on five x1 tail
currents, and ev_cmos2cml_x1 passes through two CML stages after its inverters, drawing two tail
currents. ev_cml_drv_x1's inputs load their net 1.5 times as much as an
x1 cell's, the price of the 1.88 um pair that lets an x1 swing steer its doubled current.

### Driver waveforms

A CML input in a block is driven by an x1 stage's output, whose edge is an RC edge with a long
tail, and ev_cmos2cml_x1's A by a kit cell. Each input is characterised, and judged by signoff's
arcs check, with the edge of the output that drives it, not with a straight ramp. At each corner
the characteriser first measures, on the extracted netlists:

| waveform | measured on | drives |
|---|---|---|
| `ev_x1_y_rise`, `ev_x1_y_fall` | Y of stage 3 of the x1 chain of bench `swing` (ev_cmos2cml_x1, five ev_cml_inv_x1, ev_cml2cmos_x1) at 500 MHz, loaded by stage 4 | every true CML input (A) |
| `ev_x1_y_n_rise`, `ev_x1_y_n_fall` | Y_N of the same stage | every complement (A_N) |
| `sg13g2_buf_1_rise`, `sg13g2_buf_1_fall` | the kit's sg13g2_buf_1, extracted by `signoff extract` and driven by another, driving ev_cmos2cml_x1's A | ev_cmos2cml_x1's A |

Each edge is normalised to its swing and to its 20 to 80% time. The times at which it crosses
5% to 99% of its swing are measured; its start and end are extrapolated from the two points next
to them, because an edge leaves one level and nears the other slowly. Each corner's Liberty
carries the six as `normalized_driver_waveform` groups, their times scaled to the ends of the
slew axes, and names them on each input pin with `driver_waveform_rise` and
`driver_waveform_fall`. signoff's arcs check drives each pin by the waveform that the Liberty
names, with a pair's two edges crossing their middles at the same time, and the characteriser
drives its runs the same way. The measured edges (commit abb6a31, `make`, then
build/char/drivers/CORNER/piece.json; the Liberty files carry the same shapes):

| waveform | tt | ss | ff | middle, end (units of the 20 to 80% time from the start), tt |
|---|---|---|---|---|
| x1 Y rise | 110.6 ps | 147.1 ps | 92.1 ps | 0.92, 3.56 |
| x1 Y fall | 99.9 ps | 136.9 ps | 82.9 ps | 0.74, 3.72 |
| x1 Y_N rise | 118.6 ps | 155.8 ps | 99.8 ps | 0.88, 3.57 |
| x1 Y_N fall | 110.2 ps | 146.8 ps | 92.9 ps | 0.71, 3.62 |
| sg13g2_buf_1 rise | 19.7 ps | 30.5 ps | 13.3 ps | 0.80, 4.37 |
| sg13g2_buf_1 fall | 17.9 ps | 28.6 ps | 12.2 ps | 0.89, 4.56 |

How close each waveform comes to its real driver was measured at one grid point of each cell at
tt, 3 fF on each output (`build/venv/bin/python -m pytest -s tests/test_driver_waveform.py`, commit
b466d7d). The real
driver is an extracted x1 stage behind an x1 stage and ev_cmos2cml_x1, or the extracted
sg13g2_buf_1 behind another, with a capacitor on each driven net that brings its edges to the
grid's slew (200 ps for ev_cml_inv_x1, 45 ps for ev_cmos2cml_x1). The same cell is then driven by
the Liberty's waveform and by a straight ramp, each at the real edges' own slews:

| arc at tt | real driver: delay, slew | waveform, middles together | straight ramp | waveform at the real driver's timing |
|---|---|---|---|---|
| ev_cml_inv_x1, A to Y fall | 59.5, 148.9 ps | -7.0%, -0.3% | -9.6%, -1.8% | -2.0%, -0.5% |
| ev_cml_inv_x1, A to Y rise | 53.2, 156.9 ps | -7.9%, +0.3% | -11.3%, +3.0% | -1.7%, +0.6% |
| ev_cml_inv_x1, A_N to Y_N fall | 57.2, 153.3 ps | +4.0%, -0.6% | +1.0%, -2.8% | -2.3%, -0.3% |
| ev_cml_inv_x1, A_N to Y_N rise | 51.3, 160.1 ps | +3.8%, +0.5% | +0.0%, +2.8% | -2.1%, +0.4% |
| ev_cmos2cml_x1, A to Y fall | 164.0, 92.1 ps | -0.2%, -0.0% | -2.6%, +0.1% | the same as middles together |
| ev_cmos2cml_x1, A to Y rise | 156.3, 96.8 ps | -0.1%, -0.0% | -3.6%, +0.3% | |
| ev_cmos2cml_x1, A to Y_N fall | 159.2, 95.9 ps | -0.1%, +0.0% | -3.3%, -0.1% | |
| ev_cmos2cml_x1, A to Y_N rise | 162.4, 104.3 ps | -0.2%, -0.1% | -2.6%, +0.1% | |

The kit buffer's waveform lies within 0.2% of the real buffer. The x1 waveforms lie within 2.3% of
the real x1 stage when each input crosses its middle where the real driver's does. The real x1
stage's A_N crosses its middle 6.4 to 7.3 ps after its A, because its Y_N carries more load than its
Y, while signoff's arcs check, and the characteriser with it, crosses a pair's two edges together,
so the tables hold no such offset. The arc of the early input (A) then reads 7 to 8% fast and that
of the late one (A_N) 4% slow (`miss:test:driver_waveform_lag` in `signoff/pending`). A straight
ramp misses by up to 11%.

### Corner order

`build/venv/bin/python -m evencurrent.check.corners --tt lib/evencurrent_tt.lib --ss
lib/evencurrent_ss.lib --ff lib/evencurrent_ff.lib` lists every delay and transition entry of the
three Liberty files where ss is faster than tt or ff slower than tt. On the Liberty of commit
abb6a31 it lists 27 entries, all cell_rise and all ss faster than tt: 10 of ev_cml_inv_x1 at input
edges of 300 to 600 ps and 17 of ev_cml_drv_x1 at 200 to 600 ps. The largest is ev_cml_drv_x1's
A to Y at 600 ps and 1 fF (9.9 ps at ss against 16.0 ps at tt). No ff entry is slower than tt.

The entries hold the cells' behaviour. A DC sweep of the stage's differential input shows that Y
stands at the middle of its two settled levels at +7.79 mV at tt, +14.25 mV at ss and +6.55 mV at
ff, not at 0 V. A falling A passes that point before its own middle, so a rising Y comes early by
the offset over the rate at which the pair's input moves, and a falling Y as late. With a slow edge
the rate is low and the offset counts most, and at ss the offset is largest and the swing smallest.
Half of cell_fall less cell_rise at 600 ps and 1 fF is 8.8, 19.0 and 6.5 ps at tt, ss and ff,
against 8.7, 18.9 and 6.5 ps by that hand figure; ev_cml_drv_x1 gives 8.6, 18.0 and 6.6 ps against
8.5, 17.9 and 6.5 ps. `build/venv/bin/python -m pytest -s tests/test_corner_inversions.py` (commit
b466d7d) prints the offsets, the hand figures and the tables' figures. The 27 entries stand in
`signoff/pending` as `miss:corner:ev_cml_inv_x1` and `miss:corner:ev_cml_drv_x1`.

## Measured table

`tables/measured.md` (and `tables/measured.csv`) gives, for each logic cell at tt, ss and ff, what a
Liberty file cannot hold: each output's single-ended swing, the static current, the delay at fan-out
one and at 10 fF, the highest toggle rate driving one fan-out-one load, and the static power. The
characteriser writes it with the Liberty files, from the same ngspice sessions, and `make
update-views` copies it from build/views/tables into tables/. The files in the repository are those
of commit abb6a31 (`make update-views`). A CML output's fan-out-one load is one ev_cml_inv_x1, a
CMOS output's one ev_cmos2cml_x1. The table's runs hold VTAIL and VBIAS at the corner's `vtail` and
`vbias`, so its swings and currents are those of cells biased by ev_bias_rep. A CMOS output's
toggle rate is the highest at which it keeps 90% of its settled swing and a duty cycle of 45 to
55% at VDD / 2 over the last two periods (`evencurrent/char/table.py`). For ev_cml2cmos_x1 the duty
cycle sets it at tt and ss: 4.58, 2.46 and 8.87 GHz at tt, ss and ff, where its swing alone would
allow 6.50, 3.90 and 8.87 GHz (the table's runs on the extracted converter with and without the
duty bounds). ev_cmos2cml_x1 swings
0.3905 V at tt (commit abb6a31), where the fixed 0.74 V that the cells were characterised with
before gave 0.5085 V (`tables/measured.csv` of commit e23d802). The text at the head of
`tables/measured.md` says which run each column comes from.

### Delay figures

Four delays of ev_cml_inv_x1 at tt appear in this project, each under its own name. They differ
in the input edge and the load, and none of them stands in for another. The first three are
figures of the files named, as `make` wrote them at commit 8b8205e; the Liberty delay is the mean
of cell_rise and cell_fall, interpolated as STA does. The stage delay is that of `signoff sim
signoff/evencurrent.toml swing --corner tt` at commit 8b8205e.

| name | where | conditions | A to Y at tt |
|---|---|---|---|
| delay at fan-out one (FO1) | `tables/measured.md`, column "delay, FO1, 20 ps edges" | the cell alone, its inputs driven by an ideal 20 ps edge (20 to 80%) at the corner's swing, each output loaded by one ev_cml_inv_x1 input; from the input's 50% to the output's 50% of its own settled swing, the mean of both edges | 29.2 ps |
| Liberty delay | `lib/evencurrent_tt.lib`, the tables of the arc | the driver waveform of the given slew at the corner's swing, into a capacitor; at 20 ps and 2.39 fF (A's pin capacitance) | 32.8 ps, interpolated |
| specify delay | `verilog/ev_cml_inv_x1.v` | the Liberty tables' entry at 30 ps and 3 fF (45 ps and 3 fF for a CMOS input) | 37.4 ps rising, 36.6 ps falling |
| stage delay in a chain | bench `swing`, figure `delay_ps`, row delay_stretch | stage 3 of the chain, driven by stage 2's own edge and loaded by stage 4, at the differential outputs' zero crossings, the mean of both edges | 36.4 ps |

The FO1 delay and the Liberty delay at the same slew and an equal capacitance differ by 12%.
Their edges differ, a straight one in the FO1 run and the x1 waveform in the Liberty, and so do
their loads, the next cell's input in one and a capacitor of that input's charge over its swing
in the other; what part of the 12% each difference makes was not measured. The stage delay in a
chain is the longest of the four, and its input edges are those of a CML stage, against the 20 ps
of the FO1 run.

`build/venv/bin/python -m evencurrent.char CELL --corners tt,ss,ff --pex klayout-pex` extracts the
cell (and its
fan-out-one and fixture cells) with klayout-pex's 2.5D engine into build/kpex/ and adds the
table's `kpex` rows beside the `magic` ones; it never touches the Liberty or the specify delays,
which always come from signoff's netlist. kpex writes no `pre_layout`, so the characteriser sets
`pre_layout=0` on every MOS device, orders the ports by the schematic's names, and merges kpex's
substrate net `sub!` into VSS, as the schematic and Magic have it. `make` runs it for
ev_cml_inv_x1 at tt. There, at commit 8b8205e (`make`, then `tables/measured.md`), kpex gives a
10% shorter delay at fan-out one (26.3 ps against 29.2 ps), a 10% higher toggle rate (4.23
against 3.83 GHz) and a 2% shorter delay at 10 fF (76.1 against 78.0 ps), where the external load
dominates. kpex finds 0.55 fF of wiring on each output against Magic's 0.78 fF
(`build/venv/bin/python -m pytest -s
tests/test_kpex.py::test_wiring_capacitance_on_each_output_agrees_with_magics`, commit 8b8205e),
which holds the outputs' wiring to 20% of Magic's and fails on both; 0.06 fF of Magic's is its
coupling to floating nets that it writes at the rppd bodies' corners and kpex does not.
`tests/test_kpex.py::test_table_row_agrees_with_magics` holds the table rows to stated bounds and
fails on the toggle rate. Both stand as listed misses (`miss:test:kpex_wiring`, `miss:test:kpex_rows`
in signoff/pending).

## Rules for parts not built yet

From the second design review (`doc/design_review.rst`); each stands in `signoff/pending` until
its part is built and the rule is a bench or test:
- The demonstrator's bench `chain`: a clock of at least 1 GHz; the bench fails unless at each
  activity every CML stage swings at least 0.30 V and the CMOS output makes every expected
  transition.
- ev_cml2cmos: tested behind a dynamic cell through whole clock cycles. Its stated output for
  A = A_N = VDD is built (section "Converters").
- The demonstrator drives the net that ev_term terminates with ev_cml_drv_x1, never with an x1
  inverter (rows term_swing_min and term_swing_max hold that net's swing to 0.30 to 0.60 V).

## Replica bias

ev_bias_rep sets VTAIL, the gate voltage of every tail current source, so that an x1 cell swings
VDD / 3 across its load at every corner. An rppd divider of 15 equal segments gives the
reference VDD - VDD / 3 (after 5 segments) and the OTA's tail gate (after 7). A replica of the x1
half-circuit (the x1 load drawn by the same code, a pair device held on, a tail device as the x1
tail) conducts the tail current; a five-transistor OTA compares the replica's output with the
reference and drives VTAIL. MB copies the tail current into a diode-connected PMOS, whose gate
is VBIAS. A 4 x 4 um MOS capacitor on VTAIL sets the loop's dominant pole. Because the OTA's tail
gate hangs on the divider, the OTA runs as soon as VDD does, and the loop has no state without
current to start from.

| port | direction | what |
|---|---|---|
| VTAIL | output | Metal3 track 2: gate level of the x1 tail current |
| VBIAS | output | Metal3 track 16: gate of a PMOS (2 um wide in two fingers, 0.5 um long) carrying the x1 tail current |
| VDD, VSS | supply | rails |

Bench `bias` (`benches/bias.sp`) puts ev_bias_rep on the tail of one x1 cell steered to Y_N and
measures it at every corner (commit b466d7d, `signoff sim signoff/evencurrent.toml bias`):

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| VTAIL, regulated | 0.680 V | 0.735 V | 0.640 V | |
| VTAIL less the corner's `vtail` | -0.19 mV | -0.40 mV | -0.25 mV | bias_vtail_match: -5 to 5 mV |
| VBIAS | 0.339 V | 0.240 V | 0.478 V | |
| x1 tail current after the 10 ns ramp | 44.7 uA | 35.3 uA | 55.7 uA | tail_x1: 25 to 60 uA |
| VTAIL within 1% of its regulated level, from the start of a 10 ns ramp | 14.4 ns | 25.7 ns | 10.8 ns | bias_settle: <= 500 ns |
| the same after a 1 us ramp | 958 ns | 747 ns | 958 ns | bias_settle_1us: <= 1500 ns |
| tail current after a 1 ms ramp, change | under 0.001 % | under 0.001 % | under 0.001 % | bias_slow_ramp: <= 1 % |
| loop gain at 1 kHz | 29.0 dB | 23.4 dB | 30.3 dB | |
| unity-gain frequency | 130 MHz | 40 MHz | 278 MHz | |
| phase margin | 81.7 deg | 89.1 deg | 75.3 deg | bias_pm_min: >= 45 deg |

The regulated VTAIL is the operating point of the same circuit at a steady VDD. The bench fails,
and prints no figure, when the ramped VTAIL is outside 1% of it during the last 200 ns of the
10 ns ramp's run or the last 600 ns of the 1 us ramp's run. The phase margin comes from
Blackman's impedance formula at VTAIL, T = Z(VTAIL, loop killed) / Z(VTAIL) - 1, with the loop
killed by an AC ground on the replica's output (net x). `tests/test_bench_measures.py` checks the
bench on a linear model of the loop against its hand figures.

The swing follows the tail current: the swing bench's least swing (0.387 V at tt) lies 2.8% under
the tail current times Y's load taken from the extracted netlist (44.75 uA times 8898 ohm,
0.398 V), as `build/venv/bin/python -m pytest -s
tests/test_bench_second_look.py::test_swing_is_the_tail_current_times_the_extracted_load` prints
(commit b466d7d). The swing stays a little under VDD / 3 (0.387 to 0.394 V against 0.400 V at tt,
0.330 to 0.334 V against 0.360 V at ss, 0.435 to 0.444 V against 0.440 V at ff; commit b466d7d,
`signoff sim signoff/evencurrent.toml swing`), because the loop's finite gain leaves the
replica's output above the reference.

The cells' signoff fixtures and their characterisation hold VTAIL and VBIAS at the corners'
`vtail` and `vbias`, the regulated levels above rounded to the millivolt; the benches of the
specification's rows run on an ev_bias_rep instance.
