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
