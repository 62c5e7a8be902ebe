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
ARCS = {"Y": "A", "Y_N": "!A"}
DESCRIPTION = ("CMOS to CML: two inverters drive a CML stage, which drives an x1 CML stage "
               "(tails on VTAIL, rppd loads); Y = A, Y_N = !A at the CML swing")

# Both CML stages are the x1 inverter's circuit, drawn by its code with the loads' outputs at
# their lower ends (cml_inv.plan without up), so that the wires between the stages run above
# the gate contacts, where the x1 cell's own floorplan stands its pair. A CMOS drive steers
# the whole tail current, which an x1 input swing does not at ss, so a CML stage driven from
# CMOS swings 14 mV more there than an x1 stage; a second stage, driven at CML levels, swings
# as an x1 stage does. The first stage's loads are shorter to centre the output's swing on the
# x1 swing at every corner (row cmos2cml_swing_match: `signoff sim signoff/evencurrent.toml
# swing`).
STAGE = dict(cml_inv.DEFAULTS)
FIRST = dict(STAGE, load_l=5.3)

# inverters: (nmos w, pmos w, l), um. a_t reaches the first stage's right gate an INV2 delay
# after a_b reaches its left gate, and the output pair keeps part of that skew: with INV2 as
# small as INV1, Y's mean delay stood 1.2 to 2.7 ps over Y_N's at tt; INV2 2.4 times as wide
# leaves 0.7 to 1.7 ps (tests/test_symmetry.py::test_converter_outputs_switch_alike)
INV1 = (0.5, 0.74, 0.13)
INV2 = (1.2, 1.78, 0.13)

# plan, um
N_Y0 = 1.55
P_TOP = 6.34               # the PMOS Activ's upper edge
IN_Y = 3.30                # inverter input contacts, over their source columns
NTAP = (0.41, 0.30)        # n-tap Activ, w and h (Act.d area)
NTAP_Y0 = 6.67             # above INV1's PMOS, pSD.d1 clear of its pSD
PSD_TO_EXTBLOCK = 0.49     # a PMOS Activ from the loads' EXTBlock: EXTB.c and the PCell's pSD
WIRE_STEP = 0.43           # between the Metal1 wires above the gate contacts


def check(p):
    pass


def schematic(p, name):
    lines = [f".subckt {name} " + " ".join(pn for pn, _ in PINS)]
    for inv, (wn, wp, l), (out, inp) in (("I1", INV1, ("a_b", "A")),
                                          ("I2", INV2, ("a_t", "a_b"))):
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
    to its right, the inverters right of the first stage's loads, INV1's input on the Metal2
    track nearest its source column. The first stage's positions are shifted to their place
    in the cell; the wires between the stages run above the gate contacts."""
    out = cml_inv.plan(STAGE, up=False)
    f = cml_inv.plan(FIRST, up=False)
    dx = out["width"]
    f["dx"] = dx
    f["out"] = out
    for key in ("x_a", "x_an", "c"):
        f[key] = round(f[key] + dx, 4)
    f["k_a"] += round(dx / template.M2_PITCH)
    conts, _, width_inv = draw.nmos_geometry(INV1[0], INV1[2], 1)
    # a_t rises to Metal2 right of b_n's Metal2, a Metal2 space clear of it
    f["x_sw"] = round(f["x_an"] + 0.1 + 0.21 + 0.105 + 0.005, 3)
    extblock = dx + f["width"] - cml_inv.SAL_EDGE
    f["x_i1"] = round(-(-(extblock + PSD_TO_EXTBLOCK) // 0.005) * 0.005, 3)
    f["x_i2"] = round(f["x_i1"] + width_inv + 0.21, 3)
    s1 = f["x_i1"] + conts[0]
    f["track_in"] = template.m2_track_index(
        template.M2_OFFSET + round((s1 - template.M2_OFFSET) / template.M2_PITCH)
        * template.M2_PITCH)
    right = f["x_i2"] + draw.nmos_geometry(INV2[0], INV2[2], 1)[2]
    f["nwell"] = (f["x_i1"] - 0.31, P_TOP - max(INV1[1], INV2[1]) - 0.31, right + 0.31,
                  draw.NWELL_TOP)
    f["width"] = round(template.SITE_WIDTH * -(-(f["nwell"][2] + draw.NWELL_EDGE)
                                               // template.SITE_WIDTH), 3)
    # heights of a_b's wire, then b_n's and b's between the stages
    f["y_ab"] = round(f["a_y"] + WIRE_STEP, 3)
    f["y_bn"] = round(f["y_ab"] + WIRE_STEP, 3)
    f["y_b"] = round(f["y_bn"] + WIRE_STEP + 0.05, 3)
    return f


def inverter(cell, x0, size):
    """An inverter of size (nmos w, pmos w, l) with its gate poly from the NMOS to the PMOS
    and its input contact over the source column at IN_Y; returns (source column, drain
    column)."""
    wn, wp, l = size
    p_y0 = P_TOP - wp
    n_c, n_g, _ = draw.mos(cell, "n", wn, l, 1, x0, N_Y0)
    p_c, _, _ = draw.mos(cell, "p", wp, l, 1, x0, p_y0)
    ext = draw.NMOS_POLY_EXT
    g = n_g[0]
    rect(cell, "GatPoly", g - l / 2, N_Y0 + wn + ext - 0.01, g + l / 2, p_y0 - ext + 0.01)
    rect(cell, "GatPoly", n_c[0] - 0.15, IN_Y - 0.15, g + l / 2, IN_Y + 0.15)
    draw.poly_contact(cell, n_c[0], IN_Y)
    draw.column(cell, n_c[0], 0, N_Y0 + 0.07)
    draw.column(cell, p_c[0], p_y0 + wp - 0.07, template.CELL_HEIGHT)
    draw.column(cell, n_c[1], N_Y0 + wn - 0.07, p_y0 + 0.07)
    return n_c[0], n_c[1]


def ntap(cell, x, y0):
    """An n-tap centred on x above y0, as draw.ntap draws it but flat enough to fit over the
    PMOS: Activ, a contact and Metal1 up to the VDD rail, NWell 0.24 around."""
    w, h = NTAP
    ym = y0 + h / 2
    rect(cell, "Activ", x - w / 2, y0, x + w / 2, y0 + h)
    rect(cell, "Cont", x - 0.08, ym - 0.08, x + 0.08, ym + 0.08)
    rect(cell, "Metal1", x - 0.08, ym - 0.13, x + 0.08, template.CELL_HEIGHT)
    rect(cell, "NWell", x - w / 2 - 0.24, y0 - 0.24, x + w / 2 + 0.24, y0 + h + 0.24)


def gate_riser(cell, x, a_y, y):
    """Metal2 on a gate's track from its contact at a_y up to a wire's via at y."""
    draw.via1(cell, x, a_y)
    rect(cell, "Metal1", x - 0.13, a_y - 0.13, x + 0.13, a_y + 0.23)
    rect(cell, "Metal2", x - 0.1, a_y, x + 0.1, y)
    draw.via1(cell, x, y)


def first_stage(cell, dx):
    """The first CML stage, drawn by the x1 inverter's code without pins, moved dx to the
    right."""
    ly = cell.layout()
    scratch = ly.create_cell(cell.name + "_first")
    f = cml_inv.core(scratch, FIRST, pins=False, up=False)
    cml_inv.tail_to_vtail(scratch, f)
    inst = cell.insert(db.CellInstArray(scratch.cell_index(), db.Trans(draw.to_dbu(dx), 0)))
    inst.flatten(1)
    ly.delete_cell(scratch.cell_index())


def layout(cell, p):
    """Draw the cell; returns its width in um.

    Left to right: the output stage, an x1 CML stage drawn by the x1 inverter's code with its
    outputs down, with the Y and Y_N pins; the first CML stage, the same circuit with its own
    loads; the two inverters.
    INV1 (A to a_b) drives the first stage's left gate on Metal1, INV2 (a_b to a_t) its right
    gate on Metal2 over INV1. The first stage's outputs rise on Metal2 above the gate contacts
    and cross to the output stage on Metal1, b_n (the right one) to the left gate and b above
    it to the right gate; each comes down Metal2 on its gate's track, as the x1 cell's A and
    A_N pins stand, so that Y and Y_N see the same wiring."""
    f = plan()
    out = f["out"]
    stage = cml_inv.core(cell, STAGE, up=False)
    cml_inv.tail_to_vtail(cell, stage)
    first_stage(cell, f["dx"])

    s1, d1 = inverter(cell, f["x_i1"], INV1)
    s2, d2 = inverter(cell, f["x_i2"], INV2)
    rect(cell, "NWell", *f["nwell"])
    ntap(cell, s1, NTAP_Y0)

    # A: the pin on INV1's input
    x_in = template.m2_track_x(f["track_in"])
    draw.via1(cell, x_in, IN_Y)
    rect(cell, "Metal1", min(s1, x_in) - 0.13, IN_Y - 0.13, max(s1, x_in) + 0.13, IN_Y + 0.23)
    draw.m2_pin(cell, "A", f["track_in"], IN_Y - 0.5, IN_Y + 0.5)

    # a_b: INV1's drains to INV2's input and, above the gate contacts, to the first stage's
    # left gate
    hw = 0.1
    a_y, y_ab, y_bn, y_b = f["a_y"], f["y_ab"], f["y_bn"], f["y_b"]
    rect(cell, "Metal1", d1 - 0.08, IN_Y - hw, s2 + 0.13, IN_Y + hw)
    rect(cell, "Metal1", f["x_a"] - hw, a_y, f["x_a"] + hw, y_ab + hw)
    rect(cell, "Metal1", f["x_a"] - hw, y_ab - hw, d1 + 0.08, y_ab + hw)

    # a_t: INV2's drains on Metal2 over INV1 to the first stage's right gate
    rect(cell, "Metal1", f["x_an"], a_y - 0.13, f["x_sw"], a_y + 0.13)
    draw.via1(cell, f["x_sw"], a_y)
    draw.via1(cell, d2, a_y)
    rect(cell, "Metal2", f["x_sw"], a_y - hw, d2, a_y + hw)

    # b_n: up the first stage's right track, over to the output stage's left gate
    top = f["y_pin"][1]
    rect(cell, "Metal2", f["x_an"] - hw, top - 0.01, f["x_an"] + hw, y_bn)
    draw.via1(cell, f["x_an"], y_bn)
    rect(cell, "Metal1", out["x_a"], y_bn - hw, f["x_an"], y_bn + hw)
    gate_riser(cell, out["x_a"], out["a_y"], y_bn)

    # b: up the first stage's left track, over b_n and down Metal2 to the right gate
    rect(cell, "Metal2", f["x_a"] - hw, top - 0.01, f["x_a"] + hw, y_b)
    draw.via1(cell, f["x_a"], y_b)
    rect(cell, "Metal1", out["x_an"], y_b - hw, f["x_a"], y_b + hw)
    gate_riser(cell, out["x_an"], out["a_y"], y_b)

    return cml_inv.finish(cell, f["width"])
