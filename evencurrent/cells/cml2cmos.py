"""CML to CMOS converter"""

from .. import draw, template
from ..draw import rect

FAMILY = "ev_cml2cmos"

PARAMS = {}
CHOICES = {}
DEFAULTS = {}
VARIANTS = {"ev_cml2cmos_x1": {}}

PINS = (("A", "INPUT"), ("A_N", "INPUT"), ("Y", "OUTPUT"), ("VTAIL", "INPUT"),
        ("VBIAS", "INPUT"), ("VDD", "INOUT"), ("VSS", "INOUT"))
# Y is 0 for A = A_N, at either level, so the function names both inputs; A_N moves only
# against A in a block, so the one arc is A to Y
FUNCTION = {"Y": "A & !A_N"}
VERILOG = {"Y": "A & ~A_N"}
ARCS = {"Y": "A"}
DESCRIPTION = ("CML to CMOS: a differential stage with its tail on VTAIL and a PMOS mirror whose "
               "diode is on A_N's side, an inverter on A's drain; Y = A at full CMOS levels, Y = 0 "
               "for A = A_N")

# devices: name -> (kind, w, l, ng), um
DEVICES = {
    "MT": ("n", 5.0, 0.5, 3),      # tail, five times the x1 tail
    "M1": ("n", 0.95, 0.13, 2),    # input A, the stage's output side
    # input A_N, 2.42 times M1, so that A = A_N gives a stated Y = 0: the mirror's diode holds
    # this side's drain lower than M1's, which takes back much of the width
    "M2": ("n", 2.3, 0.13, 2),
    "M3": ("p", 2.7, 0.13, 2),     # mirror, diode
    "M4": ("p", 2.97, 0.13, 2),    # mirror, output, 1.1 times the diode
    # about one x1 current from VBIAS into A_N's drain beside the diode, so that the diode
    # drops less and leaves A_N's device its headroom; with A_N's device off the node rises to
    # VDD and the mirror turns off at once
    "MB": ("p", 2.0, 0.5, 1),
    # output inverter, its threshold high, so that the slower falling edge of o1 switches it
    # early; M5 no narrower, so that Y falls within the CMOS slew axis at 40 fF at ss
    "M5": ("n", 0.4, 0.13, 1),
    "M6": ("p", 2.9, 0.13, 2),
}

# (drain, gate, source, body) of each device
NETS = {
    "MT": ("tail", "VTAIL", "VSS", "VSS"),
    "M1": ("o1", "A", "tail", "VSS"),
    "M2": ("o1m", "A_N", "tail", "VSS"),
    "M3": ("o1m", "o1m", "VDD", "VDD"),
    "M4": ("o1", "o1m", "VDD", "VDD"),
    "MB": ("o1m", "VBIAS", "VDD", "VDD"),
    "M5": ("Y", "o1", "VSS", "VSS"),
    "M6": ("Y", "o1", "VDD", "VDD"),
}

# plan, um
N_Y0 = 1.55                # NMOS Activ's lower edge
P_Y0 = 4.30                # PMOS Activ's lower edge
BAR = 0.30                 # a gate bar's height
TAIL_Y = 1.45              # Metal2 from the tail's drain to the pair's sources
O1_WIRE_Y = 4.80           # Metal2 from the stage's output to the inverter's gates
O1M_WIRE_Y = 5.40          # Metal2 from the diode's drain to MB's
Y_PIN_Y = 3.30             # middle of Y's pin
NTAP_Y0 = 6.30
PIN_DOWN, PIN_UP = 0.50, 0.30


def check(p):
    pass


def schematic(p, name):
    lines = [f".subckt {name} " + " ".join(pn for pn, _ in PINS)]
    for dev, (kind, w, l, ng) in DEVICES.items():
        d, g, s, b = NETS[dev]
        lines.append(f"X{dev} {d} {g} {s} {b} sg13_lv_{kind}mos w={w:g}u l={l:g}u ng={ng} m=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def device(cell, dev, x0, y0):
    kind, w, l, ng = DEVICES[dev]
    return draw.mos(cell, kind, w, l, ng, x0, y0)


def geometry(dev):
    return draw.nmos_geometry(*DEVICES[dev][1:])


def on_track(x):
    """The least Metal2 track centre at or right of x."""
    k = -(-(x - template.M2_OFFSET - 1e-9) // template.M2_PITCH)
    return template.m2_track_x(int(k))


def plan():
    """Positions, um. The mirror stands over the pair, the output M4 over A's device and the
    diode M3 over A_N's, drain over drain; the A and A_N contacts sit on the pair's gate bars
    beside the drains, under their tracks. The inverter follows, its drains on the Y track,
    then MB over the tail."""
    f = {}
    # M4's NWell inside the cell; A's pad clear of M1's drain column, A_N's of M2's
    x_min = draw.NWELL_EDGE + 0.31
    f["track_a"] = track_a = on_track(x_min + 1.05)
    f["x_1"] = x_1 = round(track_a - 1.05, 3)
    f["x_2"] = x_2 = round(x_1 + geometry("M1")[2] + 0.21, 3)
    f["x_d1"] = round(x_1 + geometry("M1")[0][1], 3)
    f["x_d2"] = round(x_2 + geometry("M2")[0][1], 3)
    m3_right = x_2 + geometry("M3")[2]
    f["x_y"] = x_y = on_track(m3_right + 0.21 + geometry("M6")[0][1])
    f["x_6"] = x_6 = round(x_y - geometry("M6")[0][1], 3)
    f["x_5"] = round(x_y - geometry("M5")[0][1], 3)
    f["x_b"] = x_b = round(x_6 + geometry("M6")[2] + 0.21, 3)
    f["ntap_x0"] = round(x_1 + geometry("M4")[0][2] - 0.25, 3)
    f["nwell"] = (x_1 - 0.31, P_Y0 - 0.31, x_b + geometry("MB")[2] + 0.31, draw.NWELL_TOP)
    right = max(f["nwell"][2] + draw.NWELL_EDGE, x_b + geometry("MT")[2] + 0.21)
    f["width"] = round(template.SITE_WIDTH * -(-right // template.SITE_WIDTH), 3)
    return f


def poly_bar(cell, gates, l, y0, x_pad=None):
    """A poly bar from y0 joining the gates (centres, of length l) and reaching x_pad."""
    xs = [g - l / 2 for g in gates] + [g + l / 2 for g in gates]
    if x_pad is not None:
        xs += [x_pad - 0.15, x_pad + 0.15]
    rect(cell, "GatPoly", min(xs), y0, max(xs), y0 + BAR)


def layout(cell, p):
    """Draw the cell; returns its width in um.

    Left to right: the input pair with the PMOS mirror over it (the output M4 over A's
    device, the diode M3 over A_N's), the output inverter, and the tail with MB over it. Each
    input's contact sits on its gate bar over the device, under its pin; the mirror's gates
    are tied under the PMOS row to the diode's drain column."""
    f = plan()
    top = template.CELL_HEIGHT
    ext = draw.NMOS_POLY_EXT

    m1_c, m1_g, _ = device(cell, "M1", f["x_1"], N_Y0)
    m2_c, m2_g, _ = device(cell, "M2", f["x_2"], N_Y0)
    m4_c, m4_g, _ = device(cell, "M4", f["x_1"], P_Y0)
    m3_c, m3_g, _ = device(cell, "M3", f["x_2"], P_Y0)
    m5_c, m5_g, _ = device(cell, "M5", f["x_5"], N_Y0)
    m6_c, m6_g, _ = device(cell, "M6", f["x_6"], P_Y0)
    t_c, t_g, _ = device(cell, "MT", f["x_b"], N_Y0)
    b_c, b_g, _ = device(cell, "MB", f["x_b"], P_Y0)
    rect(cell, "NWell", *f["nwell"])

    draw.place(cell, draw.ptap(cell.layout(), 0.5, 0.5), t_c[0] - 0.25, 0.45)
    draw.ntap(cell, f["ntap_x0"], NTAP_Y0)
    y1 = {dev: N_Y0 + DEVICES[dev][1] / DEVICES[dev][3] for dev in ("MT", "M1", "M2", "M5")}
    p1 = {dev: P_Y0 + DEVICES[dev][1] / DEVICES[dev][3] for dev in ("M3", "M4", "M6", "MB")}

    # one pSD over the PMOS row, no notch between the devices' own
    rect(cell, "pSD", m4_c[0] - 0.33, P_Y0 - 0.30, b_c[-1] + 0.33, min(p1.values()) + 0.30)

    # tie sources to the rails
    for x in (t_c[0], t_c[2], m5_c[0]):
        draw.column(cell, x, 0, N_Y0 + 0.07)
    for x, dev in ((m4_c[0], "M4"), (m4_c[2], "M4"), (m3_c[0], "M3"), (m3_c[2], "M3"),
                   (m6_c[0], "M6"), (m6_c[2], "M6"), (b_c[0], "MB")):
        draw.column(cell, x, p1[dev] - 0.07, top)

    # tail gates on VTAIL
    for x in t_g:
        draw.gate_to_vtail(cell, x)

    # tail: MT's drain and the pair's sources on Metal2 under the row
    for x in (m1_c[0], m1_c[2], m2_c[0], m2_c[2], t_c[1], t_c[3]):
        draw.column(cell, x, TAIL_Y - 0.15, N_Y0 + 0.07)
        draw.via1(cell, x, TAIL_Y)
    rect(cell, "Metal2", m1_c[0] - 0.1, TAIL_Y - 0.1, t_c[3] + 0.1, TAIL_Y + 0.1)

    # inputs: each pair device's gates on a bar over it, the contact on the bar under the pin
    track_a = f["track_a"]
    track_an = track_a + template.M2_PITCH
    l1 = DEVICES["M1"][2]
    for gates, y_top, x_pad in ((m1_g, y1["M1"], track_a), (m2_g, y1["M2"], track_an)):
        poly_bar(cell, gates, l1, y_top + ext, x_pad)
        draw.gate_pad(cell, x_pad, y_top + ext + BAR / 2)
    k_a = template.m2_track_index(track_a, tol=1e-6)
    a_y, a_n_y = y1["M1"] + ext + BAR / 2, y1["M2"] + ext + BAR / 2
    draw.m2_pin(cell, "A", k_a, a_y - PIN_DOWN, a_y + PIN_UP)
    draw.m2_pin(cell, "A_N", k_a + 1, a_n_y - PIN_UP, a_n_y + PIN_DOWN)

    # stage output o1: A's drain up to the mirror output's; o1m: A_N's drain up to the diode's
    draw.column(cell, m1_c[1], y1["M1"] - 0.07, P_Y0 + 0.07)
    draw.column(cell, m2_c[1], y1["M2"] - 0.07, P_Y0 + 0.07)

    # mirror gates: a poly bar under the PMOS row, its contact on the diode's drain column
    bar_y0 = P_Y0 - ext - BAR
    poly_bar(cell, m4_g + m3_g, DEVICES["M3"][2], bar_y0)
    draw.poly_contact(cell, m3_c[1], bar_y0 + BAR / 2)

    # MB: its drain to the diode's on Metal2, its gate up to the VBIAS track
    draw.via1(cell, m3_c[1], O1M_WIRE_Y)
    draw.via1(cell, b_c[1], O1M_WIRE_Y)
    rect(cell, "Metal2", m3_c[1] - 0.1, O1M_WIRE_Y - 0.1, b_c[1] + 0.1, O1M_WIRE_Y + 0.1)
    lb = DEVICES["MB"][2]
    rect(cell, "GatPoly", b_g[0] - lb / 2, p1["MB"] + ext - 0.01, b_g[0] + lb / 2,
         template.VBIAS_Y)
    draw.poly_contact(cell, b_g[0], template.VBIAS_Y)
    draw.via_stack_m1_m3(cell, b_g[0], template.VBIAS_Y)
    rect(cell, "Metal1", b_g[0] - 0.13, template.VBIAS_Y - 0.23, b_g[0] + 0.13,
         template.VBIAS_Y + 0.13)

    # inverter gates: M5's poly up to a bar under M6, its contact at the bar's left end
    l6 = DEVICES["M6"][2]
    x_pad = m6_c[0]
    rect(cell, "GatPoly", m5_g[0] - l6 / 2, y1["M5"] + ext - 0.01, m5_g[0] + l6 / 2, bar_y0)
    poly_bar(cell, m6_g, l6, bar_y0, x_pad)
    draw.poly_contact(cell, x_pad, bar_y0 + BAR / 2)
    draw.via1(cell, x_pad, bar_y0 + BAR / 2)
    rect(cell, "Metal1", x_pad - 0.13, bar_y0 - 0.25, x_pad + 0.13, bar_y0 + BAR - 0.02)

    # o1 on Metal2: from the mirror output's drain across to the inverter's gate pad
    draw.via1(cell, m4_c[1], O1_WIRE_Y)
    rect(cell, "Metal2", x_pad - 0.1, bar_y0 + BAR / 2, x_pad + 0.1, O1_WIRE_Y + 0.1)
    rect(cell, "Metal2", m4_c[1] - 0.1, O1_WIRE_Y - 0.1, x_pad + 0.1, O1_WIRE_Y + 0.1)

    # Y: the inverter's drains, the pin over them
    x_y = f["x_y"]
    draw.column(cell, x_y, y1["M5"] - 0.07, P_Y0 + 0.07)
    draw.via1(cell, x_y, Y_PIN_Y)
    k_y = template.m2_track_index(x_y, tol=1e-6)
    draw.m2_pin(cell, "Y", k_y, Y_PIN_Y - 0.6, Y_PIN_Y + 0.6)

    width = f["width"]
    draw.rails(cell, width)
    draw.bias_tracks(cell, width)
    draw.boundary(cell, width)
    return width
