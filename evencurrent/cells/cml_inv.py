"""Resistive-load CML inverter"""

from .. import draw, template
from ..draw import rect
from ..errors import EvError
from . import load

FAMILY = "ev_cml_inv"

PARAMS = dict(load.PARAMS)
PARAMS.update({
    "tail_w": (1.0, 0.5, 1.5, "tail NMOS width of one finger, um"),
    "tail_l": (0.5, 0.13, 1.0, "tail NMOS length, um"),
    "tail_nf": (1, 1, 2, "tail NMOS fingers (drive)"),
    "pair_w": (1.0, 0.5, 2.0, "pair NMOS width, um"),
    "pair_l": (0.13, 0.13, 0.5, "pair NMOS length, um"),
})
CHOICES = {"load": ("rppd",)}
DEFAULTS = {k: v[0] for k, v in PARAMS.items()}
DEFAULTS["load"] = "rppd"

# fixed variants: name -> parameters that differ from DEFAULTS
VARIANTS = {"ev_cml_inv_x1": {}}
# the driver of a net that ev_term terminates: twice the x1 tail current into the x1 load, so
# that the terminated net (its load and ev_term's in parallel) swings as an x1 net does; its
# pair is 1.88 um wide, near twice the x1 pair, so that an x1 input swing steers the doubled
# current as fully as it steers the x1 current: the terminated net then swings within 1.1 mV of
# an x1 stage at every corner, where a 1.5 um pair left it 13 mV under at ss (row
# term_swing_match: `signoff sim signoff/evencurrent.toml term_swing`)
VARIANTS["ev_cml_drv_x1"] = {"tail_nf": 2, "pair_w": 1.88}

PINS = (("A", "INPUT"), ("A_N", "INPUT"), ("Y", "OUTPUT"), ("Y_N", "OUTPUT"),
        ("VTAIL", "INPUT"), ("VBIAS", "INPUT"), ("VDD", "INOUT"), ("VSS", "INOUT"))
FUNCTION = {"Y": "!A", "Y_N": "!A_N"}
VERILOG = {"Y": "~A", "Y_N": "~A_N"}
DESCRIPTION = "current-mode inverter: NMOS pair, tail on VTAIL, rppd loads; Y = !A, Y_N = !A_N"
NOTES = {"ev_cml_drv_x1": "drives a net that ev_term terminates, and no other"}

# vertical plan, um
TAP_Y0 = 0.45              # substrate tap's Activ, above the rail band
TAP_SIZE = 0.5
TAIL_Y0 = 1.55             # tail Activ's lower edge
STRAP_GAP = 0.22           # Metal1 strap between tail and pair: its distance from either Activ
STRAP_W = 0.16
GATE_PAD = 0.30            # GatPoly contact pad
PAIR_TO_TAIL = 2 * STRAP_GAP + STRAP_W
A_N_RISE = 0.50            # the A_N contact stands this much above the A contact
YN_GAP = 0.24              # Y_N's Metal1 above A_N's
M1_WIRE = 0.20
PIN_MARGIN = 0.55          # a pin's Metal2 beyond its via, up and down (three Metal3 tracks)


def check(p):
    """Refuse parameters before anything is drawn: the loads' own rule, then the floorplan's."""
    load.check(p)
    plan(p)


def schematic(p, name):
    """The circuit as a SPICE subcircuit, from the parameters (never from the layout)."""
    nf = int(p["tail_nf"])
    lines = [f".subckt {name} " + " ".join(pn for pn, _ in PINS)]
    lines.append(f"XM1 Y A tail VSS sg13_lv_nmos w={p['pair_w']:g}u l={p['pair_l']:g}u ng=1 m=1")
    lines.append(f"XM2 Y_N A_N tail VSS sg13_lv_nmos w={p['pair_w']:g}u l={p['pair_l']:g}u ng=1 m=1")
    lines.append(f"XMT tail VTAIL VSS VSS sg13_lv_nmos w={p['tail_w'] * nf:g}u l={p['tail_l']:g}u "
                 f"ng={nf} m=1")
    lines += load.schematic(p, ("Y", "Y_N"))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def plan(p):
    """Positions of the floorplan (um) for parameters p; refuses parameters whose devices do
    not fit between the loads' heads, naming the limit."""
    f = {}
    k_y = max(load.first_track(p), 2)
    f["k_y"] = k_y
    f["x_left"] = load.right_edge(p, k_y) + 0.20          # Sal.d: SalBlock to Activ
    nf = int(p["tail_nf"])
    tw, tl, pw, pl = p["tail_w"], p["tail_l"], p["pair_w"], p["pair_l"]
    pconts, pgates, f["pair_wid"] = draw.nmos_geometry(pw, pl, 1)
    f["pstep"] = pconts[1] - pconts[0]
    f["tconts"], f["tgates"], f["tail_wid"] = draw.nmos_geometry(tw * nf, tl, nf)
    f["tap_x0"] = f["x_left"] + 0.11 + 0.03              # tap pSD 0.31 from the loads' EXTBlock
    f["tail_x0"] = f["tap_x0"] + TAP_SIZE / 2 - f["tconts"][0]
    f["pair_x0"] = f["x_left"]
    f["s_x"] = f["pair_x0"] + pconts[1]
    f["d1_x"] = f["pair_x0"] + pconts[0]
    f["d2_x"] = f["pair_x0"] + pconts[1] + f["pstep"]
    f["ga_x"] = f["pair_x0"] + pgates[0]
    f["gan_x"] = f["ga_x"] + f["pstep"]
    f["tail_y1"] = TAIL_Y0 + tw
    f["pair_y0"] = f["tail_y1"] + PAIR_TO_TAIL
    f["pair_y1"] = f["pair_y0"] + pw
    f["a_y"] = f["pair_y1"] + draw.NMOS_POLY_EXT + GATE_PAD / 2
    f["an_y"] = f["a_y"] + A_N_RISE
    f["y_y"] = (f["pair_y0"] + f["pair_y1"]) / 2
    f["yn_y"] = f["an_y"] + 0.13 + YN_GAP + M1_WIRE / 2
    # A and A_N on the two tracks left of the far drain's Metal2 stub, Metal2 space apart
    f["k_a"] = int((f["d2_x"] - 0.1 - 0.21 - 0.1 - template.M2_OFFSET) // template.M2_PITCH) - 1
    # the Metal1 wires cross the loads between their heads: keep a Metal1 space to each head
    y0, y1 = load.body_y(p)
    lo = y0 - draw.RPPD_HEAD_M1[0] + 0.18
    hi = y1 + draw.RPPD_HEAD_M1[0] - 0.18
    pad = draw.VIA1_PAD_HALF_H            # the via pads reach furthest up and down
    if f["y_y"] - pad < lo - 1e-9 or f["yn_y"] + pad > hi + 1e-9:
        raise EvError(f"{FAMILY}: load_l={p['load_l']:g} with tail_w={tw:g} and pair_w={pw:g} "
                      f"does not fit: the wires from y {f['y_y'] - pad:.3f} to "
                      f"{f['yn_y'] + pad:.3f} um must lie between the loads' heads "
                      f"({lo:.3f} to {hi:.3f} um); lengthen load_l or narrow the devices")
    if f["k_a"] <= k_y + 1:
        raise EvError(f"{FAMILY}: no room for the A and A_N tracks beside the drains")
    f["right"] = max(f["pair_x0"] + f["pair_wid"], f["tail_x0"] + f["tail_wid"],
                     f["tail_x0"] + f["tconts"][1] + 0.2, f["d2_x"] + 0.1) + 0.15
    f["width"] = round(template.SITE_WIDTH * -(-f["right"] // template.SITE_WIDTH), 3)
    return f


def layout(cell, p):
    """Draw the cell; returns its width in um.

    Left to right: the two loads, with the Y and Y_N pins over their inner segments, then the
    substrate tap beside the VTAIL via stack, the tail above it, the pair above the tail and
    the pair's gate contacts above the pair, under the A and A_N pins. A Metal2 stub lifts the
    far drain (Y_N) over the gate contacts."""
    f = core(cell, p)
    tail_to_vtail(cell, f)
    input_pins(cell, f)
    return finish(cell, f["width"])


def core(cell, p, pins=True):
    """Everything but the tail gate's tie to VTAIL, the input pins and the rails; returns the
    floorplan. Without pins, Y and Y_N end in plain Metal2 where their pins would be."""
    ly = cell.layout()
    f = plan(p)
    k_a, k_y = f["k_a"], f["k_y"]
    out_l, out_r = load.draw_loads(cell, p, k_y)
    nf = int(p["tail_nf"])
    tw, tl, pw, pl = p["tail_w"], p["tail_l"], p["pair_w"], p["pair_l"]
    tail_x0, pair_x0 = f["tail_x0"], f["pair_x0"]
    s_x, d1_x, d2_x, ga_x, gan_x = f["s_x"], f["d1_x"], f["d2_x"], f["ga_x"], f["gan_x"]
    tail_y1, pair_y0 = f["tail_y1"], f["pair_y0"]

    draw.place(cell, draw.nmos(ly, tw * nf, tl, nf), tail_x0, TAIL_Y0)
    mp = draw.nmos(ly, pw, pl, 1)
    draw.place(cell, mp, pair_x0, pair_y0)
    draw.place(cell, mp, pair_x0 + f["pstep"], pair_y0)
    draw.place(cell, draw.ptap(ly, TAP_SIZE, TAP_SIZE), f["tap_x0"], TAP_Y0)

    c = draw.NMOS_CONT_W / 2
    # tail sources (even columns) to VSS; drains (odd columns) up to the strap
    strap_y0 = tail_y1 + STRAP_GAP
    strap_y1 = strap_y0 + STRAP_W
    t_d = [tail_x0 + x for x in f["tconts"][1::2]]
    for x in f["tconts"][0::2]:
        rect(cell, "Metal1", tail_x0 + x - c, 0, tail_x0 + x + c, TAIL_Y0)
    for x in t_d:
        rect(cell, "Metal1", x - c, tail_y1, x + c, strap_y1)
    rect(cell, "Metal1", s_x - c, strap_y0, s_x + c, pair_y0)
    xs = t_d + [s_x]
    rect(cell, "Metal1", min(xs) - c, strap_y0, max(xs) + c, strap_y1)

    # tail gates: a GatPoly bar under the Activ joins the fingers; the contact stands under
    # the first drain column, over the VTAIL via stack
    bar_y1 = TAIL_Y0 - draw.NMOS_POLY_EXT
    bar_y0 = bar_y1 - GATE_PAD
    g0 = tail_x0 + f["tgates"][0] - tl / 2
    pad_x = t_d[0]
    rect(cell, "GatPoly", g0, bar_y0,
         max(tail_x0 + f["tgates"][-1] + tl / 2, pad_x + GATE_PAD / 2), bar_y1)
    pad_y = (bar_y0 + bar_y1) / 2
    draw.poly_contact(cell, pad_x, pad_y)
    f["tail_pad"] = (pad_x, pad_y)

    # pair gates: A's contact just above the Activ, A_N's higher
    gp = f["pair_y1"] + draw.NMOS_POLY_EXT
    a_y, an_y = f["a_y"], f["an_y"]
    rect(cell, "GatPoly", ga_x - pl / 2, gp - 0.01, ga_x + pl / 2, a_y)
    rect(cell, "GatPoly", gan_x - pl / 2, gp - 0.01, gan_x + pl / 2, an_y)
    draw.poly_contact(cell, ga_x, a_y)
    draw.poly_contact(cell, gan_x, an_y)

    # Y: the load's output up a Metal1 strip over its inner segment, then right to the near
    # drain; the pin is a short piece of Metal2 over the strip
    x_y = template.m2_track_x(k_y)
    x_yn = template.m2_track_x(k_y + 1)
    y_y, yn_y = f["y_y"], f["yn_y"]
    rect(cell, "Metal1", out_l[0], out_l[1] - 0.15, x_y + 0.105, y_y + M1_WIRE / 2)
    rect(cell, "Metal1", out_l[0], y_y - M1_WIRE / 2, d1_x, y_y + M1_WIRE / 2)
    draw.via1(cell, x_y, y_y)
    output = draw.m2_pin if pins else draw.m2_piece
    output(cell, "Y", k_y, y_y - PIN_MARGIN, y_y + PIN_MARGIN)

    # Y_N: the far drain up a Metal2 stub, left above A_N's contact, and down Metal2 on the
    # pin's track to the load's output; the pin is the piece beside Y's
    draw.via1(cell, d2_x, y_y)
    rect(cell, "Metal2", d2_x - 0.1, y_y, d2_x + 0.1, yn_y)
    draw.via1(cell, d2_x, yn_y)
    rect(cell, "Metal1", x_yn, yn_y - M1_WIRE / 2, d2_x, yn_y + M1_WIRE / 2)
    draw.via1(cell, x_yn, yn_y)
    draw.via1(cell, x_yn, out_r[1])
    rect(cell, "Metal2", x_yn - 0.1, out_r[1] - 0.145, x_yn + 0.1, yn_y + 0.145)
    output(cell, "Y_N", k_y + 1, y_y - PIN_MARGIN, y_y + PIN_MARGIN)
    return f


def tail_to_vtail(cell, f):
    """The tail gate's contact tied by a via stack to the VTAIL track."""
    pad_x, pad_y = f["tail_pad"]
    draw.via_stack_m1_m3(cell, pad_x, template.VTAIL_Y)
    # one Metal1 piece from the via's pad to the contact's pad (no notch between them)
    rect(cell, "Metal1", pad_x - 0.13, template.VTAIL_Y - 0.145, pad_x + 0.13, pad_y + 0.13)


def input_pins(cell, f):
    """A and A_N: short Metal1 from each gate contact to its pin, the pins over the pair."""
    k_a, a_y, an_y = f["k_a"], f["a_y"], f["an_y"]
    hw = 0.13
    x_a = template.m2_track_x(k_a)
    x_an = template.m2_track_x(k_a + 1)
    rect(cell, "Metal1", x_a, a_y - hw, f["ga_x"], a_y + hw)
    draw.via1(cell, x_a, a_y)
    rect(cell, "Metal1", x_an, an_y - hw, f["gan_x"], an_y + hw)
    draw.via1(cell, x_an, an_y)
    draw.m2_pin(cell, "A", k_a, a_y - PIN_MARGIN, an_y + PIN_MARGIN)
    draw.m2_pin(cell, "A_N", k_a + 1, a_y - PIN_MARGIN, an_y + PIN_MARGIN)


def finish(cell, width):
    """Rails, bias tracks and boundary; returns the width."""
    draw.rails(cell, width)
    draw.bias_tracks(cell, width)
    draw.boundary(cell, width)
    return width
