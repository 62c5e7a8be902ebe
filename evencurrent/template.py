"""Row template"""

# lengths in um
DBU = 0.001                 # um per database unit

KIT = "ihp-sg13g2"

# routing grid
M1_PITCH = 0.42             # horizontal Metal1 tracks, y = k * M1_PITCH
M2_PITCH = 0.48             # vertical Metal2 tracks, x = M2_OFFSET + k * M2_PITCH
M2_OFFSET = 0.24
M2_PIN_WIDTH = 0.20
M3_PITCH = 0.42             # horizontal Metal3 tracks, y = k * M3_PITCH

# site
SITE_NAME = "ev_site"
SITE_CLASS = "CORE"
SITE_SYMMETRY = "Y"
SITE_WIDTH = 0.96           # every cell width is a multiple of it
HEIGHT_TRACKS = 18          # Metal1 tracks
CELL_HEIGHT = round(HEIGHT_TRACKS * M1_PITCH, 3)

# rails
RAIL_WIDTH = 0.44           # Metal1 VSS centred on y = 0, VDD on y = CELL_HEIGHT, full width
RAIL_BAND = 0.40            # from each edge: no Activ and no pSD

# bias tracks on Metal3, full width
TRACK_WIDTH = 0.20
VTAIL_TRACK = 2             # gate of every tail current source
VBIAS_TRACK = 16            # gate of every PMOS bias and load device
VTAIL_Y = round(VTAIL_TRACK * M3_PITCH, 3)
VBIAS_Y = round(VBIAS_TRACK * M3_PITCH, 3)

# names
NAME_PREFIX = "ev_"
PIN_ORDER = ("A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "VTAIL", "VBIAS", "VDD", "VSS")
PAIRS = (("A", "A_N"), ("B", "B_N"), ("Y", "Y_N"))


def to_dbu(um):
    """Micrometres to integer database units."""
    return int(round(um / DBU))


def m2_track_x(k):
    """Centre of Metal2 track k, in um."""
    return round(M2_OFFSET + k * M2_PITCH, 4)


def track_index(um, pitch, offset=0.0, tol=DBU / 2):
    """Index of the track (pitch, offset) centred on um, or None if um is on no track."""
    k = (um - offset) / pitch
    kr = round(k)
    if abs(k - kr) * pitch > tol:
        return None
    return int(kr)


def m2_track_index(x_um, tol=DBU / 2):
    """Index of the Metal2 track centred on x_um, or None if x_um is off the grid."""
    return track_index(x_um, M2_PITCH, M2_OFFSET, tol)


def m3_track_index(y_um, tol=DBU / 2):
    """Index of the Metal3 track centred on y_um, or None if y_um is off the grid."""
    return track_index(y_um, M3_PITCH, 0.0, tol)


def sites(width_um, tol=DBU / 2):
    """Number of sites in a width, or None if the width is not a whole number of sites."""
    n = width_um / SITE_WIDTH
    nr = round(n)
    if nr < 1 or abs(n - nr) * SITE_WIDTH > tol:
        return None
    return int(nr)


# doc/spec.md's template table: row name, value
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
