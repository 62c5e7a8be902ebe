# Cases of the second design review, beside the project's benches:
#   python tests/cases/second_review/variants.py
#   signoff sim tests/cases/second_review/second_review.toml term_swing_x1 term_swing_pair1 drv_swing
include = "signoff/evencurrent.toml"
name = "evencurrent-second-review"

# ev_cml_drv_x1 as first drawn: two tail fingers, a 1 um pair
[[cell]]
name = "ev_cml_inv_tail_nf2"
layout = "build/second_review/ev_cml_inv_tail_nf2.gds"
schematic = "build/second_review/ev_cml_inv_tail_nf2.spice"
lef = ["build/second_review/ev_cml_inv_tail_nf2.lef"]
verilog = "build/second_review/ev_cml_inv_tail_nf2.v"
legal = "A ^ A_N"
levels = {A = ["vdd - 0.4", "vdd"], A_N = ["vdd - 0.4", "vdd"], Y = ["vdd - 0.3", "vdd - 0.1"], Y_N = ["vdd - 0.3", "vdd - 0.1"]}
bias = {VTAIL = "open", VBIAS = "open"}
fixture = "vstandin VTAIL VSS 0.74"

# an x1 inverter drives the terminated net
[[bench]]
name = "term_swing_x1"
deck = "build/second_review/term_swing_x1.sp"

# the 1 um pair driver drives the terminated net
[[bench]]
name = "term_swing_pair1"
deck = "build/second_review/term_swing_pair1.sp"

# ev_cml_drv_x1 unterminated, as stage 3 of the swing chain
[[bench]]
name = "drv_swing"
deck = "build/second_review/drv_swing.sp"
