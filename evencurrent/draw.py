"""Drawing helpers"""

import klayout.db as db

from . import kit, template
from .template import to_dbu

R = kit.RULES

# every coordinate given to a helper is in um


def rect(cell, layer_name, x0, y0, x1, y1):
    """A rectangle on one of the kit's layers; the corners may come in any order."""
    li = kit.layer(cell.layout(), layer_name)
    box = db.Box(to_dbu(min(x0, x1)), to_dbu(min(y0, y1)), to_dbu(max(x0, x1)), to_dbu(max(y0, y1)))
    cell.shapes(li).insert(box)
    return box


def label(cell, layer_name, text, x, y):
    li = kit.layer(cell.layout(), layer_name)
    t = db.Text(text, db.Trans(to_dbu(x), to_dbu(y)))
    t.size = to_dbu(0.2)
    cell.shapes(li).insert(t)


def pin(cell, metal, name, x0, y0, x1, y1):
    """Metal, its pin shape and its label (at the centre), as the kit's cells carry them."""
    rect(cell, metal, x0, y0, x1, y1)
    rect(cell, metal + ".pin", x0, y0, x1, y1)
    label(cell, metal + ".text", name, (x0 + x1) / 2, (y0 + y1) / 2)


def boundary(cell, width):
    rect(cell, "prBoundary", 0, 0, width, template.CELL_HEIGHT)


def rails(cell, width):
    """Metal1 VSS centred on y = 0 and VDD centred on the cell height, full width."""
    h = template.RAIL_WIDTH / 2
    pin(cell, "Metal1", "VSS", 0, -h, width, h)
    pin(cell, "Metal1", "VDD", 0, template.CELL_HEIGHT - h, width, template.CELL_HEIGHT + h)


def bias_tracks(cell, width):
    """Metal3 VTAIL and VBIAS, full width, at the template's heights."""
    h = template.TRACK_WIDTH / 2
    pin(cell, "Metal3", "VTAIL", 0, template.VTAIL_Y - h, width, template.VTAIL_Y + h)
    pin(cell, "Metal3", "VBIAS", 0, template.VBIAS_Y - h, width, template.VBIAS_Y + h)


def m2_pin(cell, name, k, y0, y1):
    """A vertical Metal2 pin on track k, from y0 to y1."""
    x = template.m2_track_x(k)
    h = template.M2_PIN_WIDTH / 2
    pin(cell, "Metal2", name, x - h, y0, x + h, y1)
    return x


def m2_piece(cell, name, k, y0, y1):
    """The Metal2 of a pin on track k, from y0 to y1, without the pin: name is unused, so
    that it stands in for m2_pin."""
    x = template.m2_track_x(k)
    h = template.M2_PIN_WIDTH / 2
    rect(cell, "Metal2", x - h, y0, x + h, y1)
    return x


VIA1_PAD_HALF_H = R["Via1.size"] / 2 + R["via.endcap"]     # a via's pads reach this far up and down


def via1(cell, x, y, m1=True, m2=True):
    """Via1 centred on (x, y), with Metal1 and Metal2 enclosure: endcaps up and down."""
    v = R["Via1.size"] / 2
    rect(cell, "Via1", x - v, y - v, x + v, y + v)
    e = R["via.endcap"]
    if m1:
        rect(cell, "Metal1", x - v - 0.01, y - v - e, x + v + 0.01, y + v + e)
    if m2:
        rect(cell, "Metal2", x - v - 0.005, y - v - e, x + v + 0.005, y + v + e)


def via2(cell, x, y, m3=True):
    """Via2 centred on (x, y), with Metal2 and Metal3 enclosure."""
    v = R["Via2.size"] / 2
    e = R["via.endcap"]
    rect(cell, "Via2", x - v, y - v, x + v, y + v)
    rect(cell, "Metal2", x - v - 0.005, y - v - e, x + v + 0.005, y + v + e)
    if m3:
        rect(cell, "Metal3", x - v - e, y - v - 0.005, x + v + e, y + v + 0.005)


def via_stack_m1_m3(cell, x, y):
    """Metal1 to Metal3 at one point; the Metal2 between is a square of the minimum area."""
    via1(cell, x, y)
    via2(cell, x, y)
    s = (R["Metal2.area"] ** 0.5) / 2 + 0.01
    rect(cell, "Metal2", x - s, y - s, x + s, y + s)


def poly_contact(cell, x, y):
    """A contact on GatPoly at (x, y): poly pad, contact and Metal1 pad."""
    c = R["Cont.size"] / 2
    p = c + R["Cont.in_GatPoly"]
    rect(cell, "GatPoly", x - p, y - p, x + p, y + p)
    rect(cell, "Cont", x - c, y - c, x + c, y + c)
    e = R["Metal1.endcap"]
    rect(cell, "Metal1", x - c - e, y - c - e, x + c + e, y + c + e)


def place(cell, child, x, y):
    """Place a cell (a kit PCell variant or own sub-cell) with its origin at (x, y)."""
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(to_dbu(x), to_dbu(y))))


def _um(v):
    return f"{v:.4f}".rstrip("0").rstrip(".") + "u"


def kit_pcell(layout, name, **params):
    """A variant of one of the kit's SG13_dev PCells; lengths are given in um as floats."""
    lib = kit.load_pcells()
    decl = lib.layout().pcell_declaration(name)
    if decl is None:
        raise kit.EvError(f"the kit has no PCell {name!r}")
    sp = {k: (_um(v) if isinstance(v, float) else v) for k, v in params.items()}
    return layout.create_cell(name, "SG13_dev", sp)


def nmos(layout, w, l, ng=1):
    """An sg13_lv_nmos PCell of total width w in ng fingers: Activ from (0, 0) to
    (width, w / ng); gates are vertical GatPoly stripes."""
    return kit_pcell(layout, "nmos", w=w, l=l, ng=ng)


def pmos(layout, w, l, ng=1):
    """An sg13_lv_pmos PCell, drawn as nmos() with its pSD and NWell."""
    return kit_pcell(layout, "pmos", w=w, l=l, ng=ng)


def mos(cell, kind, w, l, ng, x0, y0):
    """Place an "n" or "p" device with its Activ's lower left at (x0, y0); returns its contact
    columns, its gate centres (absolute x) and its Activ's right edge."""
    maker = nmos if kind == "n" else pmos
    place(cell, maker(cell.layout(), w, l, ng), x0, y0)
    conts, gates, width = nmos_geometry(w, l, ng)
    return [x0 + c for c in conts], [x0 + g for g in gates], x0 + width


def column(cell, x, y0, y1):
    """A Metal1 strip on a contact column from y0 to y1."""
    c = NMOS_CONT_W / 2
    rect(cell, "Metal1", x - c, y0, x + c, y1)


GATE_LOW_Y = 1.22      # poly contact under an NMOS whose Activ starts at 1.55

# NWell stays half of NW.b (0.62) inside the cell's edges, so that the NWells of abutted or
# flipped neighbours are either far apart or none at all
NWELL_EDGE = 0.31
NWELL_TOP = round(template.CELL_HEIGHT - NWELL_EDGE, 3)


def gate_to_vtail(cell, x, y=GATE_LOW_Y):
    """A poly contact under an NMOS gate at x, tied by a via stack to the VTAIL track."""
    poly_contact(cell, x, y)
    via_stack_m1_m3(cell, x, template.VTAIL_Y)
    rect(cell, "Metal1", x - 0.13, template.VTAIL_Y - 0.145, x + 0.13, y + 0.13)


def gate_pad(cell, x, y):
    """A poly contact with a via1 on it, its Metal1 grown to the minimum area."""
    poly_contact(cell, x, y)
    via1(cell, x, y)
    rect(cell, "Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.23)


def ntap(cell, x0, y0, size=0.5):
    """An n-tap as the kit's ntap1 draws it, without its nBuLay: Activ, a contact and Metal1
    in NWell (0.24 around the Activ), its Metal1 up to the VDD rail."""
    rect(cell, "Activ", x0, y0, x0 + size, y0 + size)
    xm, ym = x0 + size / 2, y0 + size / 2
    rect(cell, "Cont", xm - 0.08, ym - 0.08, xm + 0.08, ym + 0.08)
    rect(cell, "Metal1", xm - 0.08, ym - 0.13, xm + 0.08, template.CELL_HEIGHT)
    rect(cell, "NWell", x0 - 0.24, y0 - 0.24, x0 + size + 0.24, y0 + size + 0.24)


def rppd(layout, w, l):
    return kit_pcell(layout, "rppd", w=w, l=l, b=0)


def ptap(layout, w, l):
    return kit_pcell(layout, "ptap1", w=w, l=l)


# Geometry of the kit's nmos PCell, measured from its drawing (um): contact columns and gates
NMOS_CONT_X0 = 0.07          # first contact column's left edge
NMOS_CONT_W = 0.16
NMOS_GATE_X0 = 0.34          # first gate's left edge
NMOS_POLY_EXT = 0.18         # gate poly beyond Activ, top and bottom


def nmos_geometry(w, l, ng=1):
    """Columns of an nmos PCell as the kit draws it: (contact column centres, gate centres,
    Activ width), in um from the PCell's origin. Measured: the columns step by l + 0.38."""
    step = l + 0.38
    conts = [NMOS_CONT_X0 + NMOS_CONT_W / 2 + i * step for i in range(ng + 1)]
    gates = [NMOS_GATE_X0 + l / 2 + i * step for i in range(ng)]
    width = conts[-1] + NMOS_CONT_W / 2 + NMOS_CONT_X0
    return conts, gates, width


# Geometry of the kit's rppd PCell (um), measured from its drawing: the body runs from y 0 to l
RPPD_HEAD = 0.43             # head poly below and above the body
RPPD_HEAD_M1 = (0.13, 0.43)  # head Metal1 from this far to that far beyond the body's end
RPPD_IMPLANT = 0.61          # pSD and EXTBlock beyond the body's ends
RPPD_SAL_SIDE = 0.20         # SalBlock beyond the body's sides
RPPD_M1_INSET = 0.02         # head Metal1 inside the body's sides
