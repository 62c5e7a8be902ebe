# Review table

The findings of the design review of the architecture (R1 to R10), each with the test or run
that covers it in this project, or the pending row that holds it while its part is not built.
The second review's cases (issue 6) are in `doc/design_review.rst`.

| id | finding | covered by | status |
|---|---|---|---|
| R1 | the block flow inserts kit cells into ev_site rows | not built: `plan:block:routed` (block/ and the test that the final block holds only ev_ masters) | open |
| R2 | built views overwrote the committed ones | `tests/test_library.py::test_views_leave_the_committed_folders_untouched` (`make views` writes build/views only); signoff's `[[rebuilt]]` compares lef/, verilog/, spice/ with build/views/ | covered |
| R3 | parallel characterisation clobbered shared files | not built: `plan:view:liberty` (each char job will write build/char/CELL/ only) | open |
| R4 | taps and fills carried bias pins with no net; fill after routing | not built: `plan:cell:ev_tap`, `plan:cell:ev_fill`, `plan:block:routed` | open |
| R5 | a one-site (0.48 um) cell broke Metal3 minimum area | the site is 0.96 um and every width a whole number of sites: the template check fails a width of 1.44 um (`tests/test_template_check.py::test_width_of_one_and_a_half_sites_fails`) and runs on every built LEF and GDS in `make`; signoff's drc and abutment pass on both cells | covered for the cells built; ev_fill not built |
| R6 | the converters drew from the CML section's supply | not built: `plan:study:demonstrator` | open |
| R7 | the toggle bound was out of reach at ss | not built: `plan:bench:toggle` | open |
| R8 | CI would run 70 to 80 minutes | `doc/ci.md` records this landing's time by step; the full plan's estimate is `plan:doc:ci_full` | open until the plan is built |
| R9 | kpex's Python 3.12 was unreachable on a fresh machine | not built: `plan:view:kpex` | open |
| R10 | the kpex option rewrote the signed-off Liberty | not built: `plan:view:kpex`, `plan:view:liberty` | open |

## Runs outside CI

- Parametric cells: `signoff run --only drc,lvs,lef` on 15 variants of ev_cml_inv and ev_term
  (tail_nf 2; load_l 3.7 to 5.5; load_segs 1, 5, 7; load_w 1 and 2; pair and tail widths and
  lengths at their range ends), each written by `Library().cell(...).write()` into a scratch
  folder with a configuration that is not committed, 2026-12-19: all passed but load_l = 3.7,
  where a via pad stood 0.165 um from a load's head (M1.b). The floorplan now refuses loads
  under 3.73 um with the default devices (`tests/test_library.py::test_shortest_load_that_fits_the_floorplan`),
  and a second run on load_l = 3.73 (with default and with 0.5 um devices) and tail_nf = 2 passed.
  Only the fixed variants are in CI (`plan:test:parametric` in signoff/pending).
