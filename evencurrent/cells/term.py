"""Differential rppd termination"""

from .. import draw, template
from ..draw import rect
from . import cml_inv, load

FAMILY = "ev_term"

PARAMS = dict(load.PARAMS)
CHOICES = {}
# the loads of ev_cml_inv_x1, drawn by the same code, so each side is the x1 load resistance
DEFAULTS = {k: cml_inv.DEFAULTS[k] for k in PARAMS}

VARIANTS = {"ev_term": {}}

PINS = (("A", "INPUT"), ("A_N", "INPUT"), ("VTAIL", "INPUT"), ("VBIAS", "INPUT"),
        ("VDD", "INOUT"), ("VSS", "INOUT"))
FUNCTION = {}
VERILOG = {}
DESCRIPTION = "differential termination: one x1 rppd load from each of A and A_N to VDD"

TAP_SIZE = 0.5
TAP_Y0 = 0.45


def check(p):
    load.check(p)


def schematic(p, name):
    lines = [f".subckt {name} " + " ".join(pn for pn, _ in PINS)]
    lines += load.schematic(p, ("A", "A_N"))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def layout(cell, p):
    ly = cell.layout()
    k = load.first_track(p)
    out_l, out_r = load.draw_loads(cell, p, k)
    x_a = template.m2_track_x(k)
    x_an = template.m2_track_x(k + 1)
    draw.via1(cell, x_a, out_l[1])
    draw.via1(cell, x_an, out_r[1])
    top = template.CELL_HEIGHT - 1.28
    draw.m2_pin(cell, "A", k, out_l[1] - 0.2, top)
    draw.m2_pin(cell, "A_N", k + 1, out_r[1] - 0.2, top)

    # substrate tap: pSD 0.31 from the loads' EXTBlock
    tap_x0 = load.right_edge(p, k) + 0.31 + 0.03
    tap = draw.ptap(ly, TAP_SIZE, TAP_SIZE)
    draw.place(cell, tap, tap_x0, TAP_Y0)
    xm = tap_x0 + TAP_SIZE / 2
    rect(cell, "Metal1", xm - 0.08, 0, xm + 0.08, TAP_Y0 + TAP_SIZE / 2)

    right = tap_x0 + TAP_SIZE + 0.03 + 0.16
    width = round(template.SITE_WIDTH * -(-right // template.SITE_WIDTH), 3)
    draw.rails(cell, width)
    draw.bias_tracks(cell, width)
    draw.boundary(cell, width)
    return width
