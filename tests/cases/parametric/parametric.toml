# Parametric variants of ev_cml_inv and ev_term for drc, lvs and lef. From the project's root:
# build/venv/bin/python tests/cases/parametric/variants.py && signoff run tests/cases/parametric/parametric.toml --only drc,lvs,lef
include = "signoff/evencurrent.limits.toml"
name = "evencurrent-parametric"

[library]
cells = [
    "ev_cml_inv_tail_nf2",
    "ev_cml_inv_load_l3p73",
    "ev_cml_inv_load_l3p73_pair_w0p5_tail_w0p5",
    "ev_cml_inv_x1",
    "ev_cml_inv_load_segs1",
    "ev_cml_inv_load_segs5",
    "ev_cml_inv_load_segs7",
    "ev_cml_inv_load_w1p0",
    "ev_cml_inv_load_w2p0",
    "ev_cml_inv_pair_w0p5",
    "ev_cml_inv_pair_w1p5",
    "ev_cml_inv_pair_l0p5",
    "ev_cml_inv_tail_w0p5",
    "ev_cml_inv_tail_w1p5",
    "ev_cml_inv_tail_l0p13",
    "ev_cml_inv_tail_l1p0",
    "ev_term_load_segs1",
    "ev_term_load_segs7",
    "ev_term_load_w2p0",
    "ev_term_load_l1p0",
]
layout = "build/parametric/{cell}.gds"
schematic = "build/parametric/{cell}.spice"
lef = "build/parametric/{cell}.lef"
verilog = "build/parametric/{cell}.v"
