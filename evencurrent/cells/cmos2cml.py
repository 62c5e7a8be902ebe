"""CMOS to CML converter"""

import klayout.db as db

from .. import draw, template
from ..draw import rect
from . import cml_inv, load

FAMILY = "ev_cmos2cml"

PARAMS = {}
CHOICES = {}
DEFAULTS = {}
VARIANTS = {"ev_cmos2cml_x1": {}}

PINS = (("A", "INPUT"), ("Y", "OUTPUT"), ("Y_N", "OUTPUT"), ("VTAIL", "INPUT"),
        ("VBIAS", "INPUT"), ("VDD", "INOUT"), ("VSS", "INOUT"))
FUNCTION = {"Y": "A", "Y_N": "!A"}
VERILOG = {"Y": "A", "Y_N": "~A"}
DESCRIPTION = ("CMOS to CML: two inverters drive a CML stage, which drives an x1 CML stage "
               "(tails on VTAIL, rppd loads); Y = A, Y_N = !A at the CML swing")

# The output stage is the x1 inverter's, drawn by the same code. A CMOS drive steers the whole
# tail current, which an x1 input swing does not at ss, so a CML stage driven from CMOS swings
# 14 mV more there than an x1 stage; a second stage, driven at CML levels, swings as an x1
# stage does. The first stage's loads are shorter to centre the output's swing on the x1
# swing at every corner (row cmos2cml_swing_match: `signoff sim signoff/evencurrent.toml
# swing`).
STAGE = dict(cml_inv.DEFAULTS)
FIRST = dict(STAGE, load_l=5.3)

# inverters: (nmos w, pmos w, l), um
INV = (0.5, 0.74, 0.13)

# plan, um
N_Y0 = 1.55
P_Y0 = 5.60
IN_Y = 3.30                # inverter input contacts, over their source columns
NTAP_X0 = 5.90
NTAP_Y0 = 5.80


def check(p):
    pass


def schematic(p, name):
    lines = [f".subckt {name} " + " ".join(pn for pn, _ in PINS)]
    wn, wp, l = INV
    for inv, (out, inp) in (("I1", ("a_b", "A")), ("I2", ("a_t", "a_b"))):
        lines.append(f"X{inv}N {out} {inp} VSS VSS sg13_lv_nmos w={wn:g}u l={l:g}u ng=1 m=1")
        lines.append(f"X{inv}P {out} {inp} VDD VDD sg13_lv_pmos w={wp:g}u l={l:g}u ng=1 m=1")
    lines += stage_lines(FIRST, "1", (("a_b", "b"), ("a_t", "b_n")))
    lines += stage_lines(STAGE, "2", (("b_n", "Y"), ("b", "Y_N")))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def stage_lines(s, k, sides):
    """SPICE lines of CML stage k: its pair as (gate, drain) of the left and right device,
    its tail on VTAIL, its loads."""
    out = []
    for m, (gate, drain) in zip(("A", "B"), sides):
        out.append(f"XM{k}{m} {drain} {gate} tail{k} VSS sg13_lv_nmos w={s['pair_w']:g}u "
                   f"l={s['pair_l']:g}u ng=1 m=1")
    out.append(f"XMT{k} tail{k} VTAIL VSS VSS sg13_lv_nmos w={s['tail_w']:g}u "
               f"l={s['tail_l']:g}u ng=1 m=1")
    loads = load.schematic(s, [drain for _, drain in sides])
    return out + [ln.replace("XR", f"XR{k}", 1) for ln in loads]


def plan():
    """Positions, um: the output stage at the cell's left edge, the first stage one x1 cell
    to its right, the inverters right of the first stage, INV1's input on a Metal2 track.
    The first stage's positions are shifted to their place in the cell."""
    out = cml_inv.plan(STAGE)
    f = cml_inv.plan(FIRST)
    dx = out["width"]
    f["dx"] = dx
    f["out"] = out
    for key in ("ga_x", "gan_x", "d2_x", "right"):
        f[key] = round(f[key] + dx, 4)
    f["tracks"] = round(dx / template.M2_PITCH)
    wn, wp, l = INV
    width_inv = draw.nmos_geometry(wn, l, 1)[2]
    # the A_N wire rises to Metal2 right of the Y_N stub, a Metal2 space clear of it
    f["x_sw"] = round(f["d2_x"] + 0.1 + 0.21 + 0.105 + 0.005, 3)
    track = template.M2_OFFSET + template.M2_PITCH * -(-(f["right"] + 0.21 + 0.15
                                                        - template.M2_OFFSET)
                                                       // template.M2_PITCH)
    f["track_in"] = round(track, 3)
    f["x_i1"] = round(track - 0.15, 3)
    f["x_i2"] = round(f["x_i1"] + width_inv + 0.21, 3)
    right = f["x_i2"] + width_inv
    f["ntap_x"] = round(NTAP_X0 + dx, 3)
    f["nwell"] = (f["ntap_x"] - 0.24, P_Y0 - 0.31, right + 0.31, draw.NWELL_TOP)
    f["width"] = round(template.SITE_WIDTH * -(-(f["nwell"][2] + draw.NWELL_EDGE)
                                               // template.SITE_WIDTH), 3)
    return f


def inverter(cell, x0):
    """An inverter with its gate poly from the NMOS to the PMOS and its input contact over the
    source column at IN_Y; returns (source column, drain column)."""
    wn, wp, l = INV
    n_c, n_g, _ = draw.mos(cell, "n", wn, l, 1, x0, N_Y0)
    p_c, _, _ = draw.mos(cell, "p", wp, l, 1, x0, P_Y0)
    ext = draw.NMOS_POLY_EXT
    g = n_g[0]
    rect(cell, "GatPoly", g - l / 2, N_Y0 + wn + ext - 0.01, g + l / 2, P_Y0 - ext + 0.01)
    rect(cell, "GatPoly", n_c[0] - 0.15, IN_Y - 0.15, g + l / 2, IN_Y + 0.15)
    draw.poly_contact(cell, n_c[0], IN_Y)
    draw.column(cell, n_c[0], 0, N_Y0 + 0.07)
    draw.column(cell, p_c[0], P_Y0 + wp - 0.07, template.CELL_HEIGHT)
    draw.column(cell, n_c[1], N_Y0 + wn - 0.07, P_Y0 + 0.07)
    return n_c[0], n_c[1]


def first_stage(cell, dx):
    """The first CML stage, drawn by the x1 inverter's code without pins, moved dx to the
    right."""
    ly = cell.layout()
    scratch = ly.create_cell(cell.name + "_first")
    f = cml_inv.core(scratch, FIRST, pins=False)
    cml_inv.tail_to_vtail(scratch, f)
    inst = cell.insert(db.CellInstArray(scratch.cell_index(), db.Trans(draw.to_dbu(dx), 0)))
    inst.flatten(1)
    ly.delete_cell(scratch.cell_index())


def layout(cell, p):
    """Draw the cell; returns its width in um.

    Left to right: the output stage, an x1 CML stage as ev_cml_inv_x1 draws it, with the Y
    and Y_N pins; the first CML stage, the same circuit with its own loads; the two inverters.
    INV1 (A to a_b) drives the first stage's left gate on Metal1, INV2 (a_b to a_t) its right
    gate on Metal2 over INV1. The first stage's right output (b_n) reaches the output
    stage's left gate on Metal1, its left output (b) the right gate on Metal1 from a Metal2
    riser."""
    f = plan()
    out = f["out"]
    stage = cml_inv.core(cell, STAGE)
    cml_inv.tail_to_vtail(cell, stage)
    first_stage(cell, f["dx"])

    s1, d1 = inverter(cell, f["x_i1"])
    s2, d2 = inverter(cell, f["x_i2"])
    rect(cell, "NWell", *f["nwell"])
    draw.ntap(cell, f["ntap_x"], NTAP_Y0)

    # A: the pin on INV1's input
    draw.via1(cell, s1, IN_Y)
    rect(cell, "Metal1", s1 - 0.13, IN_Y - 0.13, s1 + 0.13, IN_Y + 0.23)
    k_in = template.m2_track_index(f["track_in"], tol=1e-6)
    draw.m2_pin(cell, "A", k_in, IN_Y - 0.5, IN_Y + 0.5)

    # a_b: INV1's drains to INV2's input and, at A's old height, to the first stage's left gate
    rect(cell, "Metal1", d1 - 0.08, IN_Y - 0.1, s2 + 0.13, IN_Y + 0.1)
    rect(cell, "Metal1", f["ga_x"], f["a_y"] - 0.1, d1 + 0.08, f["a_y"] + 0.1)

    # a_t: INV2's drains on Metal2 over INV1 to the first stage's right gate
    an_y = f["an_y"]
    rect(cell, "Metal1", f["gan_x"], an_y - 0.13, f["x_sw"], an_y + 0.13)
    draw.via1(cell, f["x_sw"], an_y)
    draw.via1(cell, d2, an_y)
    rect(cell, "Metal2", f["x_sw"], an_y - 0.1, d2, an_y + 0.1)

    # b_n: the first stage's right output to the output stage's left gate
    x_b = template.m2_track_x(f["k_y"] + f["tracks"])
    x_bn = template.m2_track_x(f["k_y"] + f["tracks"] + 1)
    hw = 0.13
    rect(cell, "Metal1", out["ga_x"], out["a_y"] - hw, x_bn, out["a_y"] + hw)
    draw.via1(cell, x_bn, out["a_y"])

    # b: the first stage's left output up Metal2 to the output stage's right gate
    rect(cell, "Metal1", out["gan_x"], out["an_y"] - hw, x_b, out["an_y"] + hw)
    draw.via1(cell, x_b, out["an_y"])
    rect(cell, "Metal2", x_b - 0.1, f["y_y"], x_b + 0.1, out["an_y"] + draw.VIA1_PAD_HALF_H)

    return cml_inv.finish(cell, f["width"])
