import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

# device sizes in um, as in the blocks
MAIN_FINGER_WIDTH = 4.0              # M1 and M2, per finger
MAIN_FINGERS = 40                    # M1 and M2 each, drawn as two halves
INPUT_REPLICA_FINGER_WIDTH = 4.0     # M3
INPUT_REPLICA_FINGERS = 2
CASCODE_REPLICA_FINGER_WIDTH = 6.0   # M4
CASCODE_REPLICA_FINGERS = 2
GATE_LENGTH = 0.13                   # every transistor
CHARGE_SWITCH_WIDTH = 2.0            # S1, xs1n and xs1p, per finger
CHARGE_SWITCH_FINGERS = 2
FILTER_SWITCH_WIDTH = 2.0            # S2, xs2n and xs2p
COUPLING_SIDE = 36.5                 # Cc, square cap_cmim
BIAS_RESISTOR_WIDTH = 0.5            # Rb, rppd
BIAS_RESISTOR_LENGTH = 250.0
BIAS_RESISTOR_SEGMENTS = 8           # even, so both ends face the core
CHARGE_RESISTOR_WIDTH = 0.5          # xrcharge, rppd
CHARGE_RESISTOR_LENGTH = 9.5
CHARGE_RESISTOR_SEGMENTS = 2         # even, so both ends face the core

# replicas stacked, main devices halved
assert MAIN_FINGERS % 2 == 0 and INPUT_REPLICA_FINGERS == CASCODE_REPLICA_FINGERS

parser = argparse.ArgumentParser()
parser.add_argument("--png", type=Path, help="also render the written layout to this file")
parser.add_argument("--png-size", type=int, default=900)
arguments = parser.parse_args()

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "lna_core.gds"

# kit pcells without the application
sys.modules["pya"] = db
KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ["KLAYOUT_PATH"] = str(KLAYOUT_TECH)
sys.path += [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "NWell": (31, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(name, x0, y0, x1, y1):
    top.shapes(layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def vias(name, x0, y0, x1, y1):
    """Fill a box with cuts, inset by the larger enclosure of both metals."""
    size, space, inset = (0.42, 0.42, 0.42) if name == "TopVia1" else (0.19, 0.29, 0.06)
    x0, x1 = min(x0, x1) + inset, max(x0, x1) - inset
    y0, y1 = min(y0, y1) + inset, max(y0, y1) - inset
    columns = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = round((left + i * (size + space)) * 200) / 200
            y = round((bottom + j * (size + space)) * 200) / 200
            rect(name, x, y, x + size, y + size)


def stack(lower, upper, x0, y0, x1, y1):
    """Pads on every metal from lower to upper, with cuts between them."""
    first, last = METALS.index(lower), METALS.index(upper)
    for k in range(first, last + 1):
        rect(METALS[k], x0, y0, x1, y1)
    for k in range(first, last):
        vias(VIAS[k], x0, y0, x1, y1)


def pin(metal, net, x0, y0, x1, y1):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x0, y0, x1, y1))
    for datatype in (2, 25):
        top.shapes(layout.layer(number, datatype)).insert(db.DText(net, (x0 + x1) / 2, (y0 + y1) / 2))


def label(metal, net, x, y):
    """A net's name on the metal's text layer, with no pin."""
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(net, x, y))


def place(kind, params, x, y):
    """One pcell with its origin at (x, y); returns its shapes per layer, placed."""
    cell = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
    trans = db.DCplxTrans(x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    shapes = {}
    for name in ("Activ", "GatPoly", "Metal1"):
        region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
        shapes[name] = sorted((p.bbox().to_dtype(layout.dbu).transformed(trans) for p in region.each()),
                              key=lambda b: (b.left, b.bottom))
    return shapes


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def mos(kind, width, fingers, x, y):
    """A transistor with its source and drain stripes and gate fingers, as boxes."""
    shapes = place(kind, {"w": um(width * fingers), "l": um(GATE_LENGTH), "ng": fingers}, x, y)
    active = shapes["Activ"][0]
    stripes = [b.center().x for b in shapes["Metal1"] if b.height() > width * 0.8]
    gates = [(b.left, b.right) for b in shapes["GatPoly"]]
    return {"active": active, "stripes": stripes, "gates": gates, "width": width}


def gate_bar(fingers, y_edge, upward):
    """Poly bar joining gate fingers beyond the active edge y_edge, contacted at each finger."""
    sign = 1 if upward else -1
    left = min(g[0] for g in fingers) - 0.1
    right = max(g[1] for g in fingers) + 0.1
    rect("GatPoly", left, y_edge + sign * 0.15, right, y_edge + sign * 0.55)
    for x0, x1 in fingers:
        c = (x0 + x1) / 2
        rect("Cont", c - 0.08, y_edge + sign * 0.27, c + 0.08, y_edge + sign * 0.43)


def widen(stripes, y0, y1):
    for x in stripes:
        rect("Metal1", x - 0.145, y0, x + 0.145, y1)


def stripe_vias(stripes, y0, y1):
    for x in stripes:
        vias("Via1", x - 0.145, y0, x + 0.145, y1)


# row end dummy on vss
def dummy(x, y, width):
    device = mos("nmos", width, 2, x, y)
    top_edge = y + width
    gate_bar(device["gates"], top_edge, True)
    for s in device["stripes"]:
        rect("Metal1", s - 0.08, y, s + 0.08, top_edge + 0.6)
    rect("Metal1", device["stripes"][0] - 0.08, top_edge + 0.1, device["stripes"][-1] + 0.08, top_edge + 0.6)
    return device


# core rows
# M3 sits between M1's halves in row A and M4 between M2's in row B, so each
# replica shares its main device's centroid on the row centre line
PTAP_GAP = 1.0
DUMMY_GAP = 0.8
CENTRE_GAP = 2.6
half_fingers = MAIN_FINGERS // 2
W = MAIN_FINGER_WIDTH
row_a_height = max(W, INPUT_REPLICA_FINGER_WIDTH)
row_b_height = max(W, CASCODE_REPLICA_FINGER_WIDTH)
row_b = row_a_height + 4.0
ptap_bottom = -1.5
ptap_top = row_b + row_b_height + 3.0


def row(y, replica_width, replica_fingers):
    x = 1.0 + PTAP_GAP
    devices = {"dummy_left": dummy(x, y, W)}
    x = devices["dummy_left"]["active"].right + DUMMY_GAP
    devices["left"] = mos("nmos", W, half_fingers, x, y)
    x = devices["left"]["active"].right + CENTRE_GAP
    devices["replica"] = mos("nmos", replica_width, replica_fingers, x, y)
    x = devices["replica"]["active"].right + CENTRE_GAP
    devices["right"] = mos("nmos", W, half_fingers, x, y)
    x = devices["right"]["active"].right + DUMMY_GAP
    devices["dummy_right"] = dummy(x, y, W)
    return devices


row_a = row(0.0, INPUT_REPLICA_FINGER_WIDTH, INPUT_REPLICA_FINGERS)
row_b_devices = row(row_b, CASCODE_REPLICA_FINGER_WIDTH, CASCODE_REPLICA_FINGERS)
centre = row_a["replica"]["active"].center().x
right_edge = row_a["dummy_right"]["active"].right + PTAP_GAP + 1.0

# row end substrate ties
for x in (0.0, right_edge - 1.0):
    place("ptap1", {"w": "1u", "l": um(ptap_top - ptap_bottom)}, x, ptap_bottom)
vss_link = ptap_top - 0.6
rect("Metal2", 0.0, vss_link - 0.5, right_edge, vss_link)
for x in (0.0, right_edge - 1.0):
    stack("Metal1", "Metal2", x + 0.1, vss_link - 0.5, x + 0.9, vss_link)
for name in ("dummy_left", "dummy_right"):
    for devices, y in ((row_a, 0.0), (row_b_devices, row_b)):
        d = devices[name]
        x_tie = 0.5 if name == "dummy_left" else right_edge - 0.5
        rect("Metal1", x_tie, y + W + 0.1, d["stripes"][0 if name == "dummy_left" else -1], y + W + 0.6)
pin("Metal1", "vss", 0.1, ptap_bottom + 0.5, 0.9, ptap_bottom + 1.5)

# row A, M1
src_low, src_high = 0.1, W / 2 - 0.2
mid_low = W / 2 + 0.2
for half in ("left", "right"):
    d = row_a[half]
    # stripes widened only where their cuts are, to keep drain-source coupling low
    widen(d["stripes"][0::2], 0.0, src_high + 0.1)
    widen(d["stripes"][1::2], mid_low - 0.1, W)
    stripe_vias(d["stripes"][0::2], src_low, src_high)
    stripe_vias(d["stripes"][1::2], mid_low, W - 0.1)
    rect("Metal2", d["stripes"][0] - 0.2, src_low, d["stripes"][-1] + 0.2, src_high)
    vias("Via2", d["stripes"][0] - 0.2, src_low, d["stripes"][-1] + 0.2, src_high)
    vias("Via3", d["stripes"][0] - 0.2, src_low, d["stripes"][-1] + 0.2, src_high)
    gate_bar(d["gates"], 0.0, False)
gate_left = row_a["left"]["stripes"][0] - 0.145
gate_right = row_a["right"]["stripes"][-1] + 0.145
rect("Metal1", gate_left, -1.25, gate_right, -0.25)
pin("Metal1", "gate", gate_left, -1.25, gate_left + 1.0, -0.25)

# src bus
for metal in ("Metal3", "Metal4"):
    rect(metal, -2.0, src_low, row_a["right"]["stripes"][-1] + 0.2, src_high)
# the exits are taller than the buses, for M1's 2.7 mA beside the row
exit_right = row_a["left"]["active"].left - 0.4
for metal in ("Metal3", "Metal4"):
    rect(metal, -2.0, -1.2, exit_right, src_high)
vias("Via3", -2.0, -1.2, exit_right, src_high)
pin("Metal3", "src", -2.0, src_low, -1.0, src_high)

# M3 replica
m3 = row_a["replica"]
widen(m3["stripes"], 0.0, INPUT_REPLICA_FINGER_WIDTH)
m3_top = INPUT_REPLICA_FINGER_WIDTH
stripe_vias(m3["stripes"], m3_top - 1.0, m3_top - 0.1)
xa = m3["active"].left
rect("GatPoly", xa - 1.5, row_a_height + 0.15, m3["gates"][-1][1], row_a_height + 0.55)
for x0, x1 in m3["gates"]:
    rect("GatPoly", x0, m3_top, x1, row_a_height + 0.2)
rect("Cont", xa - 1.2, row_a_height + 0.27, xa - 1.04, row_a_height + 0.43)
rect("Metal1", xa - 1.37, row_a_height + 0.1, xa - 0.87, row_a_height + 0.6)
vias("Via1", xa - 1.37, row_a_height + 0.1, xa - 0.87, row_a_height + 0.6)

# lines between the rows
vss_line = (row_a_height + 0.9, row_a_height + 1.3)
diode_line = (row_a_height + 1.7, row_a_height + 2.1)
mid_bus = (row_b - 1.5, row_b - 0.3)
rect("Metal2", xa - 1.27, row_a_height + 0.1, xa - 0.97, diode_line[1])
vias("Via2", xa - 1.27, diode_line[0], xa - 0.97, diode_line[1])
for x in m3["stripes"][0::2]:
    rect("Metal2", x - 0.145, m3_top - 1.1, x + 0.145, vss_line[1])
    vias("Via2", x - 0.145, vss_line[0], x + 0.145, vss_line[1])
rect("Metal3", 0.1, vss_line[0], m3["stripes"][0::2][-1] + 0.145, vss_line[1])
stack("Metal1", "Metal3", 0.1, vss_line[0] - 0.05, 0.9, vss_line[1] + 0.05)

for half in ("left", "right"):
    a = row_a[half]
    for x in a["stripes"][1::2]:
        rect("Metal2", x - 0.145, mid_low, x + 0.145, mid_bus[1])
    rect("Metal2", a["stripes"][0] - 0.2, mid_bus[0], a["stripes"][-1] + 0.2, mid_bus[1])
    vias("Via1", a["stripes"][0] - 0.2, mid_bus[0], a["stripes"][-1] + 0.2, mid_bus[1])
mid_left = row_b_devices["left"]["stripes"][0] - 0.145
mid_right = row_b_devices["right"]["stripes"][-1] + 0.145
rect("Metal1", mid_left, mid_bus[0], mid_right, mid_bus[1])

# row B, M2
rfout_low, rfout_high = row_b + W / 2 + 0.2, row_b + W - 0.1
for half in ("left", "right"):
    d = row_b_devices[half]
    widen(d["stripes"][1::2], rfout_low - 0.1, row_b + W)
    widen(d["stripes"][0::2], mid_bus[0], row_b)
    stripe_vias(d["stripes"][1::2], rfout_low, rfout_high)
    rect("Metal2", d["stripes"][0] - 0.2, rfout_low, d["stripes"][-1] + 0.2, rfout_high)
    vias("Via2", d["stripes"][0] - 0.2, rfout_low, d["stripes"][-1] + 0.2, rfout_high)
    vias("Via3", d["stripes"][0] - 0.2, rfout_low, d["stripes"][-1] + 0.2, rfout_high)
    for x0, x1 in d["gates"]:
        rect("GatPoly", x0, row_b + W, x1, row_b + row_b_height + 0.2)
for metal in ("Metal3", "Metal4"):
    rect(metal, -2.0, rfout_low, row_b_devices["right"]["stripes"][-1] + 0.2, rfout_high)
for metal in ("Metal3", "Metal4"):
    rect(metal, -2.0, row_b + 0.1, exit_right, rfout_high)
vias("Via3", -2.0, row_b + 0.1, exit_right, rfout_high)
pin("Metal3", "rfout", -2.0, rfout_low, -1.0, rfout_high)

# M4 replica
m4 = row_b_devices["replica"]
widen(m4["stripes"], row_b, row_b + CASCODE_REPLICA_FINGER_WIDTH)
stripe_vias(m4["stripes"], row_b + 0.1, row_b + 1.0)
for x in m4["stripes"][0::2]:
    rect("Metal2", x - 0.145, diode_line[0], x + 0.145, row_b + 1.1)
    vias("Via2", x - 0.145, diode_line[0], x + 0.145, diode_line[1])
for x in m4["stripes"][1::2]:
    rect("Metal2", x - 0.145, m3_top - 1.1, x + 0.145, row_b + 1.1)

# casc bar
casc_fingers = row_b_devices["left"]["gates"] + m4["gates"] + row_b_devices["right"]["gates"]
gate_bar(casc_fingers, row_b + row_b_height, True)
casc_bus = (row_b + row_b_height + 0.25, row_b + row_b_height + 1.2)
rect("Metal1", mid_left, casc_bus[0], mid_right, casc_bus[1])
pin("Metal1", "casc", mid_left, casc_bus[0], mid_left + 1.0, casc_bus[1])

# Cc below row A
cap_top = -2.9
cap_left = centre - COUPLING_SIDE / 2
place("cmim", {"w": um(COUPLING_SIDE), "l": um(COUPLING_SIDE)}, cap_left, cap_top - COUPLING_SIDE)
# gate to top plate
stack("Metal1", "Metal5", centre - 0.8, -1.25, centre + 0.8, -0.25)
vias("TopVia1", centre - 1.05, -1.38, centre + 1.05, -0.12)
rect("TopMetal1", centre - 1.05, cap_top - 0.5, centre + 1.05, -0.12)
# rfin from bottom plate
rfin_bottom = cap_top - COUPLING_SIDE - 2.6
rect("Metal5", centre - 2.0, rfin_bottom, centre + 2.0, cap_top - COUPLING_SIDE)
pin("Metal5", "rfin", centre - 2.0, rfin_bottom, centre + 2.0, rfin_bottom + 1.0)

# resistors right of the core
diode_x = (right_edge + 1.0, right_edge + 1.5)
casc_x = (right_edge + 2.2, right_edge + 2.7)
resistor_x = right_edge + 4.0
gate_y = -0.75


def put_resistor(width, length, segments, x_ends, y_end, anchor_top):
    """An rppd turned so its segments run along x and both ends face left; returns its ends, top first."""
    # the pcell's l is the length of one segment, not of the resistor
    params = {"w": um(width), "l": um(length / segments), "NumberOfSegments": segments,
              "SegmentConnection": "Serial"}
    cell = layout.create_cell("rppd", "SG13_dev", params)
    trans = db.DCplxTrans(1.0, 270, False, 0, 0)
    ends = [p.bbox().to_dtype(layout.dbu).transformed(trans)
            for p in db.Region(cell.begin_shapes_rec(layer("Metal1"))).merged().each()]
    # turned boxes carry rounding of 1e-16 um, so ends are matched within 1 nm
    left = min(b.left for b in ends)
    ends = sorted((b for b in ends if abs(b.left - left) < 0.001 and b.height() < 0.6), key=lambda b: -b.top)
    anchor = ends[0] if anchor_top else ends[-1]
    dx, dy = x_ends - anchor.center().x, y_end - anchor.center().y
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, 270, False, dx, dy)))
    return [b.moved(dx, dy) for b in (ends[0], ends[-1])]


# xrcharge, diode to charge
charge_ends = put_resistor(CHARGE_RESISTOR_WIDTH, CHARGE_RESISTOR_LENGTH, CHARGE_RESISTOR_SEGMENTS,
                           resistor_x, gate_y + 1.5, False)
# Rb, gate to diode
bias_ends = put_resistor(BIAS_RESISTOR_WIDTH, BIAS_RESISTOR_LENGTH, BIAS_RESISTOR_SEGMENTS,
                         resistor_x, gate_y - 2.5, True)

# gate to Rb
rect("Metal2", gate_right - 1.0, gate_y - 0.25, resistor_x + 0.15, gate_y + 0.25)
vias("Via1", gate_right - 1.0, gate_y - 0.25, gate_right, gate_y + 0.25)
rect("Metal2", resistor_x - 0.25, bias_ends[0].bottom, resistor_x + 0.25, gate_y + 0.25)
end = bias_ends[0]
vias("Via1", end.left, end.bottom, end.right, end.top)
rect("Metal2", end.left - 0.05, end.bottom - 0.05, end.right + 0.05, end.top + 0.05)

# diode column to Rb
rect("Metal3", diode_x[0], bias_ends[1].bottom - 0.05, diode_x[1], diode_line[1])
end = bias_ends[1]
rect("Metal3", diode_x[0], end.bottom - 0.05, end.right + 0.05, end.top + 0.05)
stack("Metal1", "Metal3", end.left - 0.05, end.bottom - 0.05, end.right + 0.05, end.top + 0.05)
pin("Metal3", "diode", diode_x[0], diode_line[0] - 1.0, diode_x[1], diode_line[0])
# xrcharge to diode column
end = charge_ends[1]
stack("Metal1", "Metal3", end.left - 0.05, end.bottom - 0.05, end.right + 0.05, end.top + 0.05)
rect("Metal3", diode_x[0], end.bottom - 0.05, end.right + 0.05, end.top + 0.05)

# fast-charge switches
# the gate's track lies between fc and fc_b, whose couplings cancel, and starts
# past the end of the diode line, so no wire of the gate runs beside diode
TRACK_PITCH = 0.8
tracks = ["charge", "fc", "gate", "fc_b", "casc", "casc_bias"]
track_y = {net: (diode_line[0] + diode_line[1]) / 2 + (k - 2) * TRACK_PITCH for k, net in enumerate(tracks)}
switches = [  # (gate, source, drain) of the nmos and of the pmos, finger width, fingers
    (("fc", "charge", "gate"), ("fc_b", "charge", "gate"), CHARGE_SWITCH_WIDTH, CHARGE_SWITCH_FINGERS),
    (("fc", "casc_bias", "casc"), ("fc_b", "casc_bias", "casc"), FILTER_SWITCH_WIDTH, 1),
]
switch_pitch = 4.6
switch_left = resistor_x + CHARGE_RESISTOR_LENGTH / CHARGE_RESISTOR_SEGMENTS + 3.0
nmos_top = track_y["charge"] - 0.2 - 1.3
pmos_bottom = track_y["casc_bias"] + 0.2 + 1.3
span = {net: [] for net in tracks}


def terminal(x, y, net, from_below):
    """A metal two stub from (x, y) to the track of net, with a cut onto the track."""
    t = track_y[net]
    rect("Metal2", x - 0.145, y, x + 0.145, t + (0.2 if from_below else -0.2))
    vias("Via2", x - 0.145, t - 0.2, x + 0.145, t + 0.2)
    span[net].append(x)


for k, (nets_n, nets_p, width, fingers) in enumerate(switches):
    x = switch_left + k * switch_pitch
    for kind, nets, y0 in (("nmos", nets_n, nmos_top - width), ("pmos", nets_p, pmos_bottom)):
        upward = kind == "nmos"
        d = mos(kind, width, fingers, x, y0)
        edge = y0 + width if upward else y0
        sign = 1 if upward else -1
        widen(d["stripes"], y0, y0 + width)
        via_y = (edge - sign * 0.5, edge - sign * 0.1)
        stripe_vias(d["stripes"], min(via_y), max(via_y))
        # gate pads left of the nmos and right of the pmos, so their stubs never meet
        g0, g1 = d["gates"][0][0], d["gates"][-1][1]
        pad = x - 0.82 if upward else d["active"].right + 0.82
        rect("GatPoly", min(pad - 0.23, g0), edge + sign * 0.15, max(pad + 0.23, g1), edge + sign * 0.55)
        for f0, f1 in d["gates"]:
            rect("GatPoly", f0, edge, f1, edge + sign * 0.2)
        rect("Cont", pad - 0.08, edge + sign * 0.27, pad + 0.08, edge + sign * 0.43)
        rect("Metal1", pad - 0.25, edge + sign * 0.1, pad + 0.25, edge + sign * 0.6)
        vias("Via1", pad - 0.25, edge + sign * 0.1, pad + 0.25, edge + sign * 0.6)
        terminal(pad, edge + sign * 0.1, nets[0], upward)
        # sources even, drains odd
        for index, stripe in enumerate(d["stripes"]):
            terminal(stripe, min(via_y) if upward else max(via_y), nets[1 + index % 2], upward)

switch_right = switch_left + len(switches) * switch_pitch
# switch ties and well
nmos_low = nmos_top - max(w for _, _, w, _ in switches)
place("ptap1", {"w": um(switch_right - switch_left + 1.0), "l": "1u"}, switch_left - 1.5, nmos_low - 1.5)
pmos_high = pmos_bottom + max(w for _, _, w, _ in switches)
place("ntap1", {"w": um(switch_right - switch_left + 1.0), "l": "1u"}, switch_left - 1.5, pmos_high + 0.8)
rect("NWell", switch_left - 1.8, pmos_bottom - 1.2, switch_right - 0.2, pmos_high + 2.1)
pin("Metal1", "vdd", switch_left - 1.3, pmos_high + 1.0, switch_left - 0.3, pmos_high + 1.6)
# switch ptap to row ties
tie_y = (gate_y + 0.25 + 0.3, nmos_low - 0.6)
rect("Metal2", right_edge - 0.9, tie_y[0], switch_left - 0.5, tie_y[1])
stack("Metal1", "Metal2", right_edge - 0.9, tie_y[0], right_edge - 0.1, tie_y[1])
stack("Metal1", "Metal2", switch_left - 1.3, tie_y[0], switch_left - 0.5, tie_y[1])

# diode line to its column
rect("Metal3", xa - 1.27, diode_line[0], diode_x[1], diode_line[1])

# gate riser to its track
gate_riser = (switch_left - 2.25, switch_left - 1.75)
rect("Metal2", resistor_x + 0.15, gate_y - 0.25, gate_riser[1], gate_y + 0.25)
stack("Metal2", "Metal4", gate_riser[0], gate_y - 0.25, gate_riser[1], gate_y + 0.25)
rect("Metal4", gate_riser[0], gate_y - 0.25, gate_riser[1], track_y["gate"] + 0.2)
vias("Via3", gate_riser[0], track_y["gate"] - 0.2, gate_riser[1], track_y["gate"] + 0.2)

# switch tracks
track_left = {"charge": resistor_x - 0.25, "gate": gate_riser[0], "casc": casc_x[0]}
for net in tracks:
    y = track_y[net]
    x0 = track_left[net] if net in track_left else min(span[net]) - 0.145
    x1 = switch_right + 1.0 if net in ("fc", "fc_b", "casc_bias") else max(span[net], default=x0) + 0.145
    rect("Metal3", x0, y - 0.2, x1, y + 0.2)
    if net in ("fc", "fc_b", "casc_bias"):
        pin("Metal3", net, x1 - 1.0, y - 0.2, x1, y + 0.2)

# charge riser and label
# the label names the net that the branch noise bench cuts from the extracted core
end = charge_ends[0]
stack("Metal1", "Metal3", end.left - 0.05, end.bottom - 0.05, end.right + 0.05, end.top + 0.05)
rect("Metal3", resistor_x - 0.25, end.bottom, resistor_x + 0.25, track_y["charge"])
label("Metal3", "charge", resistor_x, track_y["charge"])

# casc riser to row B
casc_y = (casc_bus[0] + casc_bus[1]) / 2
rect("Metal4", casc_x[0], track_y["casc"] - 0.25, casc_x[1], casc_y + 0.3)
vias("Via3", casc_x[0] - 0.05, track_y["casc"] - 0.2, casc_x[1] + 0.05, track_y["casc"] + 0.2)
rect("Metal4", mid_right - 1.0, casc_y - 0.3, casc_x[1], casc_y + 0.3)
stack("Metal1", "Metal4", mid_right - 1.0, casc_bus[0], mid_right, casc_bus[1])

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
options.gds2_write_timestamps = False
layout.write(str(OUTPUT), options)

# picture in kit colours
if arguments.png:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(OUTPUT))
    view.load_layer_props(str(KLAYOUT_TECH / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.png_size, arguments.png_size)
