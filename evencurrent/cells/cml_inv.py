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
ARCS = {"Y": "!A", "Y_N": "!A_N"}
DESCRIPTION = "current-mode inverter: NMOS pair, tail on VTAIL, rppd loads; Y = !A, Y_N = !A_N"
NOTES = {"ev_cml_drv_x1": "drives a net that ev_term terminates, and no other"}

# horizontal plan, um: the cell is a mirror image about its centre line, the true side left
SAL_EDGE = 0.21            # outer SalBlock from the cell's side (half of Sal.b)
SAL_TO_DEVICE = 0.20       # Sal.d: the loads' SalBlock to the devices' Activ and GatPoly
TAP_FROM_EXTBLOCK = 0.34   # EXTB.c (0.31) to the tap's pSD, which encloses its Activ by 0.03
VDD_STRIP = 0.16           # Metal1 from the VDD rail down the cell's side to the loads
STRIP_EDGE = 0.09          # the strip from the cell's side (half of Metal1.space)

# vertical plan, um
TAP_Y0 = 0.45              # substrate tap's Activ, above the rail band
TAP_SIZE = 0.5
TAP_M1 = (0.17, 0.33)      # the tap's Metal1 across its Activ, as the kit's ptap1 draws it
TAIL_Y0 = 1.55             # tail Activ's lower edge
STRAP_GAP = 0.22           # Metal1 strap between tail and pair: its distance from either Activ
STRAP_W = 0.16
GATE_PAD = 0.30            # GatPoly contact pad
GATE_DROP = 0.10           # the pair's gate contacts this much lower, away from the drains
PAD_GROWTH = 0.23          # an input via's Metal1 under its centre (Metal1 area)
M1_WIRE = 0.20
PIN_MARGIN = 0.55          # a pin's Metal2 beyond its via, up and down (three Metal3 tracks)
PIN_REACH = 0.65           # the A pin beyond its via's centre (Metal2 area, a Metal3 track)
PIN_GAP = 0.21             # Metal2 space between an output pin and the input pin's via
PIN_GAP_UP = 0.40          # the same with the outputs up, where the two pins face each other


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


def plan(p, up=True):
    """Positions of the floorplan (um) for parameters p; refuses parameters whose devices do
    not fit between the tail and the loads' heads, naming the limit.

    The loads stand at the cell's sides, the tail, the pair and the tap between them on the
    centre line; the width is the least number of sites that holds them. With up, the loads'
    outputs are their upper ends and the pair stands under them, its gate contacts under the
    pair; without it (the converter's stages, whose wires between the stages run above the
    gate contacts) the outputs are the lower ends and the gate contacts stand above the
    pair."""
    f = {"up": up}
    n = int(p["load_segs"])
    w, pt = p["load_w"], load.pitch(p)
    x_outer = round(SAL_EDGE + draw.RPPD_SAL_SIDE + w / 2, 4)
    inner = [round(x_outer + i * pt, 4) for i in range(n)]
    x_left = round(inner[-1] + w / 2 + draw.RPPD_SAL_SIDE + SAL_TO_DEVICE, 4)

    # size the cell: the devices about the centre line
    nf = int(p["tail_nf"])
    tw, tl, pw, pl = p["tail_w"], p["tail_l"], p["pair_w"], p["pair_l"]
    pconts, pgates, pair_wid = draw.nmos_geometry(pw, pl, 1)
    pstep = pconts[1] - pconts[0]
    tconts, tgates, tail_wid = draw.nmos_geometry(tw * nf, tl, nf)
    pair_span = pstep + pair_wid
    # an odd tail's gate contact stands under its first drain, an even tail's on the centre
    # line; the taps beside the loads keep a Metal1 space from the contact's Metal1
    pad_off = (tconts[1] - tconts[0]) / 2 if nf % 2 else 0.0
    tap_reach = TAP_FROM_EXTBLOCK - SAL_TO_DEVICE + TAP_M1[1] + 0.18 + 0.13 - pad_off
    half = max(pair_span / 2, tail_wid / 2, tap_reach)
    sites = -(-(2 * (x_left + half) - 1e-9) // template.SITE_WIDTH)
    f["width"] = round(template.SITE_WIDTH * sites, 3)
    c = round(f["width"] / 2, 4)
    f["c"] = c
    f["left"] = inner
    f["right"] = [round(2 * c - x, 4) for x in inner]

    # place the tail, its taps and its gate contact
    f["tail_x0"] = round(c - tail_wid / 2, 4)
    f["t_s"] = [round(f["tail_x0"] + x, 4) for x in tconts[0::2]]
    f["t_d"] = [round(f["tail_x0"] + x, 4) for x in tconts[1::2]]
    f["t_g"] = [round(f["tail_x0"] + x, 4) for x in tgates]
    # the tap on its source column where there is room, else as near it as the loads allow
    tap_x0 = round(max(x_left + TAP_FROM_EXTBLOCK - SAL_TO_DEVICE, f["t_s"][0] - TAP_SIZE / 2),
                   4)
    f["taps"] = [tap_x0]
    if nf % 2 == 0:
        f["taps"].append(round(2 * c - tap_x0 - TAP_SIZE, 4))
    f["pad_x"] = min(f["t_d"], key=lambda x: (abs(x - c), x))

    # place the pair: drains outside, the shared source on the centre line
    f["pair_x0"] = round(c - pair_span / 2, 4)
    f["pstep"] = round(pstep, 4)
    f["d1_x"] = round(f["pair_x0"] + pconts[0], 4)
    f["d2_x"] = round(2 * c - f["d1_x"], 4)
    f["ga_x"] = round(f["pair_x0"] + pgates[0], 4)
    f["gan_x"] = round(2 * c - f["ga_x"], 4)

    # both pairs of pins on the two tracks beside the centre line, one pair above the other
    f["k_a"] = template.m2_track_index(c - template.M2_PITCH / 2)
    f["x_a"] = template.m2_track_x(f["k_a"])
    f["x_an"] = template.m2_track_x(f["k_a"] + 1)

    f["tail_y1"] = TAIL_Y0 + tw
    strap_y1 = f["tail_y1"] + STRAP_GAP + STRAP_W
    _, y1 = load.body_y(p)
    if up:
        f["y_out"] = y1 + sum(draw.RPPD_HEAD_M1) / 2
        f["pair_y1"] = y1 + draw.RPPD_HEAD_M1[0]
        f["pair_y0"] = f["pair_y1"] - pw
        f["a_y"] = f["pair_y0"] - draw.NMOS_POLY_EXT - GATE_PAD / 2 - GATE_DROP
        f["y_y"] = (f["pair_y0"] + f["pair_y1"]) / 2
        f["y_pin"] = (f["a_y"] + draw.VIA1_PAD_HALF_H + PIN_GAP_UP, f["y_y"] + PIN_MARGIN)
        low = f["a_y"] - PAD_GROWTH - 0.18
        if low < strap_y1 - 1e-9:
            raise EvError(f"{FAMILY}: load_l={p['load_l']:g} with tail_w={tw:g} and "
                          f"pair_w={pw:g} does not fit: the gate contacts under the pair need "
                          f"a Metal1 space above the strap, down to y {low:.3f} um, and the "
                          f"strap reaches {strap_y1:.3f} um; lengthen load_l or narrow the "
                          f"devices")
        return f

    f["pair_y0"] = strap_y1 + STRAP_GAP
    f["pair_y1"] = f["pair_y0"] + pw
    f["a_y"] = f["pair_y1"] + draw.NMOS_POLY_EXT + GATE_PAD / 2
    f["y_y"] = (f["pair_y0"] + f["pair_y1"]) / 2
    f["y_pin"] = (f["y_y"] - PIN_MARGIN, f["a_y"] - draw.VIA1_PAD_HALF_H - PIN_GAP)
    # Y's Metal1 over the inner segment must keep a Metal1 space to its upper head
    hi = y1 + draw.RPPD_HEAD_M1[0] - 0.18
    if f["y_y"] + M1_WIRE / 2 > hi + 1e-9:
        raise EvError(f"{FAMILY}: load_l={p['load_l']:g} with tail_w={tw:g} and pair_w={pw:g} "
                      f"does not fit: the output wire at y {f['y_y'] + M1_WIRE / 2:.3f} um must "
                      f"lie under the loads' upper heads ({hi:.3f} um); lengthen load_l or "
                      f"narrow the devices")
    return f


def layout(cell, p):
    """Draw the cell; returns its width in um.

    A mirror image about the centre line: the true load at the left side, the complement's at
    the right, each taking VDD down a Metal1 strip at the cell's side; up the middle the tail,
    the pair's gate contacts and the pair. Each drain joins its load's upper end on Metal1; the
    pins stand on the two Metal2 tracks beside the centre line, Y and Y_N over the pair, A and
    A_N over the gate contacts, each reached from a via by a Metal2 stub."""
    f = core(cell, p)
    tail_to_vtail(cell, f)
    input_pins(cell, f)
    return finish(cell, f["width"])


def core(cell, p, pins=True, up=True):
    """Everything but the tail gate's tie to VTAIL, the input pins and the rails; returns the
    floorplan (see plan for up). Without pins, Y and Y_N end in plain Metal2 where their pins
    would be."""
    ly = cell.layout()
    f = plan(p, up)
    c = f["c"]
    if up:
        outputs = [loads_up(cell, p, f["left"], STRIP_EDGE),
                   loads_up(cell, p, f["right"], f["width"] - STRIP_EDGE)]
    else:
        outputs = [load.serpentine(cell, p, cols)[-1] for cols in (f["left"], f["right"])]
    nf = int(p["tail_nf"])
    tw, tl, pw, pl = p["tail_w"], p["tail_l"], p["pair_w"], p["pair_l"]
    tail_y1, pair_y0, pair_y1 = f["tail_y1"], f["pair_y0"], f["pair_y1"]

    draw.place(cell, draw.nmos(ly, tw * nf, tl, nf), f["tail_x0"], TAIL_Y0)
    mp = draw.nmos(ly, pw, pl, 1)
    draw.place(cell, mp, f["pair_x0"], pair_y0)
    draw.place(cell, mp, f["pair_x0"] + f["pstep"], pair_y0)
    tap = draw.ptap(ly, TAP_SIZE, TAP_SIZE)
    for x in f["taps"]:
        draw.place(cell, tap, x, TAP_Y0)

    cw = draw.NMOS_CONT_W / 2
    # tie tail sources and taps to VSS
    tap_y = TAP_Y0 + TAP_SIZE / 2
    for x in f["t_s"]:
        rect(cell, "Metal1", x - cw, 0, x + cw, TAIL_Y0)
    for x in f["taps"]:
        s = min(f["t_s"], key=lambda xs: abs(xs - x - TAP_SIZE / 2))
        rect(cell, "Metal1", min(s - cw, x + TAP_SIZE / 2), tap_y - 0.08,
             max(s + cw, x + TAP_SIZE / 2), tap_y + 0.08)

    # lift tail drains to the strap, as wide as its mirror image
    strap_y0 = tail_y1 + STRAP_GAP
    strap_y1 = strap_y0 + STRAP_W
    for x in f["t_d"]:
        rect(cell, "Metal1", x - cw, tail_y1, x + cw, strap_y1)
    rect(cell, "Metal1", c - cw, strap_y0, c + cw, pair_y0)
    reach = max(abs(x - c) for x in f["t_d"] + [f["d1_x"]])
    rect(cell, "Metal1", c - reach - cw, strap_y0, c + reach + cw, strap_y1)

    # join tail gates under the Activ and contact them under a drain
    bar_y1 = TAIL_Y0 - draw.NMOS_POLY_EXT
    bar_y0 = bar_y1 - GATE_PAD
    pad_x = f["pad_x"]
    rect(cell, "GatPoly", min(f["t_g"][0] - tl / 2, pad_x - GATE_PAD / 2), bar_y0,
         max(f["t_g"][-1] + tl / 2, pad_x + GATE_PAD / 2), bar_y1)
    pad_y = (bar_y0 + bar_y1) / 2
    draw.poly_contact(cell, pad_x, pad_y)
    f["tail_pad"] = (pad_x, pad_y)

    # contact pair gates: under the drains below the Activ, or on the pins' tracks above it
    a_y = f["a_y"]
    sides = ((f["ga_x"], f["d1_x"], f["x_a"]), (f["gan_x"], f["d2_x"], f["x_an"]))
    for g, d, x in sides:
        pad = d if up else x
        stem = pair_y0 - draw.NMOS_POLY_EXT + 0.01 if up else pair_y1 + draw.NMOS_POLY_EXT - 0.01
        rect(cell, "GatPoly", g - pl / 2, stem, g + pl / 2, a_y)
        rect(cell, "GatPoly", min(g - pl / 2, pad - GATE_PAD / 2), a_y - GATE_PAD / 2,
             max(g + pl / 2, pad + GATE_PAD / 2), a_y + GATE_PAD / 2)
        draw.poly_contact(cell, pad, a_y)

    # join each drain to its load; lift it to its pin's track
    y_y = f["y_y"]
    output = draw.m2_pin if pins else draw.m2_piece
    hw = M1_WIRE / 2
    for (xo, yo), (_, d, x), k, name in ((outputs[0], sides[0], f["k_a"], "Y"),
                                         (outputs[1], sides[1], f["k_a"] + 1, "Y_N")):
        if up:
            rect(cell, "Metal1", d - cw, pair_y1 - 0.07, d + cw, yo + hw)
            rect(cell, "Metal1", xo, yo - hw, d, yo + hw)
            # fill the notch between a short pair's via and the wire above it
            if yo - hw - (y_y + draw.VIA1_PAD_HALF_H) < 0.18:
                rect(cell, "Metal1", d - 0.11, y_y, d + 0.11, yo)
        else:
            # over the load's inner segment, from its lower end
            rect(cell, "Metal1", xo - hw, yo - 0.15, xo + hw, y_y + hw)
            rect(cell, "Metal1", xo, y_y - hw, d, y_y + hw)
        stub(cell, d, x, y_y)
        output(cell, name, k, *f["y_pin"])
    return f


def loads_up(cell, p, cols, edge):
    """A load in the columns cols (x centres, outer first) whose outer column's lower end
    takes VDD down a Metal1 strip at the cell's side (its outer edge at x edge), so that the
    inner column's upper end is the output; returns the output (x, y).

    Segment j (from 0) ends at the top when j is even, so an odd count ends at the top."""
    ly = cell.layout()
    w, ln = p["load_w"], p["load_l"]
    y0, _ = load.body_y(p)
    seg = draw.rppd(ly, w, ln)
    bot, top = load.head_bands(p)
    half = w / 2 - draw.RPPD_M1_INSET
    for x in cols:
        draw.place(cell, seg, x - w / 2, y0)
    inside = edge + VDD_STRIP if edge < cols[0] else edge - VDD_STRIP
    rect(cell, "Metal1", edge, bot[0], inside, template.CELL_HEIGHT)
    rect(cell, "Metal1", inside, bot[0], cols[0], bot[1])
    rect(cell, "Metal1", cols[0] - half, bot[0], cols[0] + half, bot[1])
    for j, (a, b) in enumerate(zip(cols, cols[1:])):
        band = top if j % 2 == 0 else bot
        rect(cell, "Metal1", min(a, b) - half, band[0], max(a, b) + half, band[1])
    band = top if (len(cols) - 1) % 2 == 0 else bot
    rect(cell, "Metal1", cols[-1] - half, band[0], cols[-1] + half, band[1])
    return cols[-1], round((band[0] + band[1]) / 2, 4)


def stub(cell, x0, x1, y):
    """A via at (x0, y) and Metal2 from it to the track at x1."""
    v = draw.R["Via1.size"] / 2 + 0.005
    draw.via1(cell, x0, y)
    rect(cell, "Metal2", x0 - v if x0 < x1 else x0 + v, y - draw.VIA1_PAD_HALF_H, x1,
         y + draw.VIA1_PAD_HALF_H)


def tail_to_vtail(cell, f):
    """The tail gate's contact tied by a via stack to the VTAIL track."""
    pad_x, pad_y = f["tail_pad"]
    draw.via_stack_m1_m3(cell, pad_x, template.VTAIL_Y)
    # one Metal1 piece from the via's pad to the contact's pad (no notch between them)
    rect(cell, "Metal1", pad_x - 0.13, template.VTAIL_Y - 0.145, pad_x + 0.13, pad_y + 0.13)


def input_pins(cell, f):
    """A and A_N: a via on each gate contact under the drains, its Metal1 grown downwards to
    the minimum area, and a stub to the pin under the Y or Y_N pin."""
    a_y = f["a_y"]
    for d, x, k, name in ((f["d1_x"], f["x_a"], f["k_a"], "A"),
                          (f["d2_x"], f["x_an"], f["k_a"] + 1, "A_N")):
        stub(cell, d, x, a_y)
        rect(cell, "Metal1", d - 0.13, a_y - PAD_GROWTH, d + 0.13, a_y + 0.13)
        draw.m2_pin(cell, name, k, a_y - PIN_REACH, a_y + draw.VIA1_PAD_HALF_H)


def finish(cell, width):
    """Rails, bias tracks and boundary; returns the width."""
    draw.rails(cell, width)
    draw.bias_tracks(cell, width)
    draw.boundary(cell, width)
    return width
