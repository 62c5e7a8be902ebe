"""The row template of evencurrent (architecture, section 2), as constants.

Nothing else in the project defines a template number: the generators, the LEF writer and the
template check import this module, and the check compares it with doc/spec.md's template table.
Lengths are in micrometres; DBU is the layout database unit (1 nm).
"""

DBU = 0.001                 # um per database unit

KIT = "ihp-sg13g2"

SITE_NAME = "ev_site"
SITE_CLASS = "CORE"
SITE_SYMMETRY = "Y"
SITE_WIDTH = 0.96           # um; every cell width is a multiple of it
CELL_HEIGHT = 7.56          # um; 18 Metal1 tracks of 0.42

M1_PITCH = 0.42             # horizontal tracks, y = k * M1_PITCH
M2_PITCH = 0.48             # vertical Metal2 tracks, x = M2_OFFSET + k * M2_PITCH
M2_OFFSET = 0.24
M2_PIN_WIDTH = 0.20
M3_PITCH = 0.42             # horizontal Metal3 tracks, y = k * M3_PITCH

RAIL_WIDTH = 0.44           # Metal1 VSS centred on y = 0, VDD on y = CELL_HEIGHT, full width
RAIL_BAND = 0.40            # from each edge: no Activ and no pSD

TRACK_WIDTH = 0.20          # Metal3 bias tracks, full width
VTAIL_Y = 0.84              # Metal3 track 2 (2 * M3_PITCH): gate of every tail current source
VBIAS_Y = 6.72              # Metal3 track 16 (16 * M3_PITCH): gate of every PMOS bias and load device

NAME_PREFIX = "ev_"
PIN_ORDER = ("A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "VTAIL", "VBIAS", "VDD", "VSS")
PAIRS = (("A", "A_N"), ("B", "B_N"), ("Y", "Y_N"))


def to_dbu(um):
    """Micrometres to integer database units."""
    return int(round(um / DBU))


def m2_track_x(k):
    """Centre of Metal2 track k, in um."""
    return round(M2_OFFSET + k * M2_PITCH, 4)


def m2_track_index(x_um):
    """Index of the Metal2 track centred on x_um, or None if x_um is off the grid."""
    k = (x_um - M2_OFFSET) / M2_PITCH
    kr = round(k)
    if abs(k - kr) * M2_PITCH > DBU / 2:
        return None
    return int(kr)


def sites(width_um):
    """Number of sites in a width, or None if the width is not a whole number of sites."""
    n = width_um / SITE_WIDTH
    nr = round(n)
    if nr < 1 or abs(n - nr) * SITE_WIDTH > DBU / 2:
        return None
    return int(nr)


# The rows of doc/spec.md's template table that the check compares with this module:
# (name in the table, value in um)
SPEC_TABLE = {
    "site width": SITE_WIDTH,
    "cell height": CELL_HEIGHT,
    "rail width": RAIL_WIDTH,
    "rail band": RAIL_BAND,
    "Metal1 pitch": M1_PITCH,
    "Metal2 pitch": M2_PITCH,
    "Metal2 offset": M2_OFFSET,
    "Metal3 pitch": M3_PITCH,
    "bias track width": TRACK_WIDTH,
    "VTAIL height": VTAIL_Y,
    "VBIAS height": VBIAS_Y,
}
