# -----------------------------------------------------------------------------
# lna_core.py  Noise-canceling core drawn from the kit's PCells
# -----------------------------------------------------------------------------
import os
import sys

import pya

# klayout -r leaves the script's own folder off the module path.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (LAYER, layout, cuts, label, middle, name_tag, pcell,  # noqa: E402
                  place, rect, series, snap, stack, start, um, units)

OUT_PATH = globals().get("out", "build/gds/lna_core.gds")


# -- Devices (um) -------------------------------------------------------------
# w is the total width, as in the schematic. Rows have their source at the
# bottom, on the VSS rail; mirrored rows (the PMOS) have it on the VDD rail.
# The gate pad is the strap's end that the gate net reaches.

VDD_AT = 35.5                           # source line of the PMOS rows
SHORT_DRAIN = ("M4", "M5")              # rows with their drain on Z

# name   pcell   w     l     ng   x      y       mirror  pad      dummies
MOS = [
    ("M1",  "nmos", 200, 0.13, 40,  6.00,  5.00, False, "left",  True),
    ("M1C", "nmos", 300, 0.13, 40,  6.00, 13.50, False, "right", False),
    ("M2",  "pmos", 506, 0.20, 46,  4.00, VDD_AT, True, "right", False),
    ("M3",  "nmos", 580, 0.13, 58, 40.00,  5.00, False, "right", True),
    ("M4",  "nmos", 160, 0.13, 16, 40.00, 18.50, False, "left",  False),
    ("M5",  "pmos", 116, 0.13, 10, 82.60, VDD_AT, True, "right", False),
    ("M7",  "nmos", 260, 0.13, 52, 95.00,  5.00, False, "right", False),
    ("M6",  "nmos", 272, 0.13, 32, 98.00, 15.60, False, "right", False),
]

# M6 in the kit's isolbox: l along x and w along y (outer size, um, as in
# lna.spice), and the p-well's lower left corner from the row's origin
ISOLATED = "M6"
ISOLBOX  = (22.7, 16.0)
BOX_AT   = (-1.2, -3.25)
RING     = 1.05                         # the PCell's n-well ring width

# Matched rsil array: segments left to right with their unit count and the
# end (bottom or top) of their first terminal.
UNIT       = (2.0, 10.0)
UNIT_PITCH = 3.0
RES_AT     = VDD_AT + 10.5              # bottom of the resistor bodies
ARRAY_AT   = (2.0, RES_AT)
ARRAY      = [("dummy", 1, "bottom"), ("Rf", 10, "bottom"), ("Rc", 3, "top"),
              ("RL", 6, "bottom"), ("dummy", 1, "bottom")]

# Bias strings, first terminal at the bottom: w, l, units, pitch, origin
BIAS = {
    "Rb": (0.5, 25.0, 10, 1.5, (68.0, RES_AT)),
    "Rp": (0.5, 25.0, 10, 1.5, (86.0, RES_AT)),
    "Rg": (0.5, 25.0, 14, 1.5, (104.0, RES_AT)),
}

# MIM capacitors as parallel units side by side, since MIM.g limits one MIM
# to 5625 um2: units, w, l, lower left corner of the first MIM
CAP_AT = RES_AT + 31.5                  # bottom of the upper MIMs
CAPS = {
    "Cs": (2, 40.0, 80.0, (1.0, CAP_AT)),
    "Cp": (1, 60.0, 60.0, (86.0, CAP_AT)),
    "Cc": (2, 40.0, 80.0, (150.0, CAP_AT)),
    "Cf": (1, 60.0, 60.0, (132.0, 2.0)),
}
CAP_GAP = 1.0

# Rails and ties
RAIL_END  = 128.0
VDD_RAIL  = (VDD_AT + 0.25, VDD_AT + 3.5)
TIE_AT    = [35.0, 74.0, 91.5, 126.5]   # ptap columns for LU.b beside M4 and M6
TIE_SPAN  = (2.0, 28.0)

# Horizontal channels above the VDD rail and below the MIMs (Metal4)
Z_BUS     = (VDD_AT + 4.2, VDD_AT + 5.0)     # Metal5
VBP_BUS   = (VDD_AT + 6.0, VDD_AT + 7.0)
JOG       = (VDD_AT + 7.8, VDD_AT + 9.2)     # Metal3, to the resistor ends
YC_BUS    = (CAP_AT - 10.0, CAP_AT - 8.6)
Y_BUS     = (CAP_AT - 6.8, CAP_AT - 5.4)
PLATE_BUS = (CAP_AT - 4.2, CAP_AT - 1.6)     # TopMetal1


# -- Layout -------------------------------------------------------------------

top = start("lna_core")


# -- Transistor rows ----------------------------------------------------------

def mos_row(name, kind, w, l, ng, pad, dummies):
    """A finger row, source at the bottom and gate strap on top.

    Returns the row and its gate pad, drain and source straps (Metal2) in
    the row's own coordinates.
    """
    row = layout.create_cell(f"{name}_row")
    device = pcell(kind, w=um(w), l=um(l), ng=ng)
    place(device, 0, 0, parent=row)
    height = device.dbbox_per_layer(LAYER["Activ"]).height()
    pitch = 0.38 + l
    columns = [0.07 + i * pitch for i in range(ng + 1)]
    sources, drains = columns[0::2], columns[1::2]

    # dummies: two fingers at each end that share the end source column
    if dummies:
        assert ng % 2 == 0
        dummy = pcell(kind, w=um(2 * height), l=um(l), ng=2)
        for offset in (-2 * pitch, ng * pitch):
            place(dummy, offset, 0, parent=row)
            rect("GatPoly", offset + 0.34, -0.72, offset + 0.34 + pitch + l, -0.10, row)
            centre = offset + 0.34 + (pitch + l) / 2
            rect("Cont", centre - 0.08, -0.53, centre + 0.08, -0.37, row)
            sources += [offset + 0.07 + i * pitch for i in range(3)]
    sources = sorted(set(round(x, 3) for x in sources))
    left, right = min(sources + drains) - 0.05, max(sources + drains) + 0.21

    # gate bar, strap and pad
    first, last = 0.34, 0.34 + (ng - 1) * pitch + l
    rect("GatPoly", first, height + 0.10, last, height + 0.72, row)
    x = first + 0.10
    while x + 0.16 <= last - 0.10:
        rect("Cont", x, height + 0.33, x + 0.16, height + 0.49, row)
        x += 0.36
    if pad == "left":
        pad_box = (left - 2.2, height + 0.25, left - 0.6, height + 1.45)
    else:
        pad_box = (right + 0.6, height + 0.25, right + 2.2, height + 1.45)
    rect("Metal1", min(left - 0.3, pad_box[0]), height + 0.25, max(right + 0.3, pad_box[2]), height + 0.65, row)
    rect("Metal1", *pad_box, row)

    # source strap below the row
    rect("Metal1", left - 0.3, -1.2, right + 0.3, -0.25, row)
    for column in sources:
        rect("Metal1", column, -1.2, column + 0.16, 0.1, row)
    cuts("Via1", 0.19, 0.29, left, -0.82, right, -0.63, row)

    # drain and source straps on Metal2, a column of vias on each finger
    # 0.6 um between the straps, which M2.f asks of wide lines
    half = snap(height / 2)
    drain_top = height - 0.15
    if name in SHORT_DRAIN:
        # Three vias a finger, in mid-row, because the capacitance of Z
        # sets the gain at the band edge.
        drain_top = half + 1.55
    for group, y0, y1 in ((drains, half + 0.40, drain_top), (sources, 0.15, half - 0.40)):
        for column in group:
            rect("Metal1", column - 0.025, y0 - 0.05, column + 0.185, y1 + 0.05, row)
            cuts("Via1", 0.19, 0.29, column - 0.015, y0, column + 0.175, y1, row)
    # The drain strap stops below the gate strap, which it would otherwise
    # cover along the whole row and load with drain capacitance.
    drain = (left, half + 0.30, right, drain_top + 0.10)
    source = (left, -1.20, right, half - 0.30)
    rect("Metal2", *drain, row)
    rect("Metal2", *source, row)

    # PMOS: well, and its tie under the source strap
    if kind == "pmos":
        place(pcell("ntap1", w=um(right - left), l="1u"), left, -3.0, parent=row)
        rect("Metal1", left - 0.3, -3.0, right + 0.3, -0.25, row)
        rect("NWell", left - 1.0, -3.6, right + 1.0, height + 1.0, row)
    return row, {"pad": pad_box, "drain": drain, "source": source}


def boxed(box):
    return (round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))


rows = {}
for name, kind, w, l, ng, x, y, mirror, pad, dummies in MOS:
    row, boxes = mos_row(name, kind, w, l, ng, pad, dummies)
    trans = place(row, x, y, mirror)
    rows[name] = {key: boxed(trans * pya.DBox(*box)) for key, box in boxes.items()}
    name_tag(name, *middle(rows[name]["source"]))


# -- Isolated p-well ----------------------------------------------------------
# The p-well is tapped under the source strap, so the body follows OUT. The
# ring is tapped under the drain strap, which carries VDD to the rail.

origin = {entry[0]: entry[5:7] for entry in MOS}
well_x = origin[ISOLATED][0] + BOX_AT[0]
well_y = origin[ISOLATED][1] + BOX_AT[1]
well_top = well_y + ISOLBOX[1] - 2 * RING
place(pcell("isolbox", l=um(ISOLBOX[0]), w=um(ISOLBOX[1]), cont_ring="O"), well_x, well_y)

source, drain = rows[ISOLATED]["source"], rows[ISOLATED]["drain"]
place(pcell("ptap1", w=um(source[2] - source[0]), l="0.78u"), source[0], source[1] - 1.2)
rect("Metal1", source[0] - 0.3, source[1] - 1.2, source[2] + 0.3, source[1] + 0.1)

stack(drain[0], well_top + 0.3, drain[2], well_top + 0.75, 0, 1)
ring_label = (well_x - 0.54, (well_y + well_top) / 2)


# -- Rails and ties -----------------------------------------------------------

rect("Metal1", 0.0, 0.0, RAIL_END, 4.75)
rect("Metal2", 0.0, 0.0, RAIL_END, 3.80)
cuts("Via1", 0.19, 0.29, 0.2, 1.8, RAIL_END - 0.2, 3.6)
place(pcell("ptap1", w=um(RAIL_END - 1.0), l="0.78u"), 0.5, 0.6)

rect("Metal1", 0.0, VDD_RAIL[0], RAIL_END, VDD_RAIL[1])
rect("Metal2", 0.0, VDD_RAIL[0], RAIL_END, VDD_RAIL[1])
cuts("Via1", 0.19, 0.29, 0.2, VDD_RAIL[0] + 1.2, RAIL_END - 0.2, VDD_RAIL[1] - 0.2)

for x in TIE_AT:
    place(pcell("ptap1", w="0.78u", l=um(TIE_SPAN[1] - TIE_SPAN[0])), x, TIE_SPAN[0])


# -- Resistors ----------------------------------------------------------------

ends = {"dummy": []}
array = units(*UNIT, sum(count for _, count, _ in ARRAY), UNIT_PITCH, ARRAY_AT)
k = 0
for segment, count, first in ARRAY:
    group = array[k:k + count]
    k += count
    if segment == "dummy":
        bottom, upper = group[0]
        rect("Metal1", bottom[0], bottom[1], upper[2], upper[3])
        ends["dummy"].append(bottom)
    else:
        ends[segment] = series(group, first)
        name_tag(segment, *middle((group[0][0][0], group[0][0][1], group[-1][1][2], group[-1][1][3])))

for name, (w, l, count, pitch, origin) in BIAS.items():
    group = units(w, l, count, pitch, origin)
    ends[name] = series(group, "bottom")
    name_tag(name, *middle((group[0][0][0], group[0][0][1], group[-1][1][2], group[-1][1][3])))


# -- Capacitors ---------------------------------------------------------------

def plate_bus(name, x0):
    """TopMetal1 tabs from each unit's top plate to a bus below the group."""
    count, w, l, (x, y) = CAPS[name]
    for k in range(count):
        left = x + k * (w + CAP_GAP)
        rect("TopMetal1", left + 5.0, PLATE_BUS[1], left + 15.0, y + 0.5)
    rect("TopMetal1", x0, PLATE_BUS[0], left + 15.0, PLATE_BUS[1])


for name, (count, w, l, (x, y)) in CAPS.items():
    cell = pcell("cmim", w=um(w), l=um(l))
    for k in range(count):
        place(cell, x + k * (w + CAP_GAP), y)
    right = x + count * w + (count - 1) * CAP_GAP
    rect("Metal5", x - 0.6, y - 0.6, right + 0.6, y + l + 0.6)
    name_tag(name, (x + right) / 2, y + l / 2)


# -- Routing ------------------------------------------------------------------
# Metal3 runs vertical and Metal4 horizontal, but for a few short jogs and
# the Z bus.

m1, m1c, m2, m3 = rows["M1"], rows["M1C"], rows["M2"], rows["M3"]
m4, m5, m6, m7 = rows["M4"], rows["M5"], rows["M6"], rows["M7"]
rf_g, rf_y = ends["Rf"]
rc_yc, rc_z = ends["Rc"]
rl_z, rl_vdd = ends["RL"]
rb_gs, rb_vbs = ends["Rb"]
rp_vbp, rp_gp = ends["Rp"]
rg_vdd, rg_fg = ends["Rg"]
cs, cp, cc, cf = (CAPS[name][3] for name in ("Cs", "Cp", "Cc", "Cf"))


def drop(terminal, channel, high):
    """A Metal1 tail below a resistor's bottom terminal, with a via stack."""
    x0, x1 = terminal[0], max(terminal[2], terminal[0] + 1.08)
    rect("Metal1", x0, channel[0], x1, terminal[3])
    stack(x0, channel[0], x1, channel[1], 0, high)


def rise(terminal, high):
    """A Metal1 tail above a resistor's top terminal, with a via stack."""
    x0, x1 = terminal[0] + 0.18, terminal[2] - 0.18
    rect("Metal1", x0, terminal[1], x1, terminal[3] + 1.5)
    stack(x0, terminal[3] + 0.1, x1, terminal[3] + 1.5, 0, high)
    return x0, x1


# G: M1 gates, Rf, and the top plates of Cs and Cp
stack(*m1["pad"], 0, 2)
rect("Metal3", m1["pad"][0], m1["pad"][1], m1["pad"][2], PLATE_BUS[1])
drop(rf_g, JOG, 2)
rect("Metal3", m1["pad"][0], JOG[0], rf_g[0] + 1.08, JOG[1])
plate_bus("Cs", cs[0])
plate_bus("Cp", cs[0])
stack(m1["pad"][0] - 0.2, PLATE_BUS[0] - 0.2, m1["pad"][2] + 0.2, PLATE_BUS[1], 2, 5)

# Y1: M1 drain to M1C source
rect("Metal2", m1c["source"][0], m1["drain"][3] - 0.2, m1c["source"][2], m1c["source"][1] + 0.2)

# Y: M1C and M2 drains, Rf, and the top plate of Cc
rect("Metal2", m1c["drain"][0], m1c["drain"][3] - 0.2, m1c["drain"][2], m2["drain"][1] + 0.2)
x0 = m1c["drain"][2] - 2.2
stack(x0, m2["drain"][1] + 0.3, x0 + 2.0, m2["drain"][1] + 2.3, 1, 2)
rect("Metal3", x0, m2["drain"][1] + 0.3, x0 + 2.0, JOG[1])
drop(rf_y, JOG, 3)
rect("Metal3", x0, JOG[0], rf_y[0] + 1.08, JOG[1])
rect("Metal4", rf_y[0], JOG[0], rf_y[0] + 1.6, Y_BUS[1])
rect("Metal4", rf_y[0], Y_BUS[0], cc[0] + 4.2, Y_BUS[1])
plate_bus("Cc", cc[0] + 1.0)
stack(cc[0] + 1.0, Y_BUS[0], cc[0] + 4.2, PLATE_BUS[1], 3, 5)

# VCAS: M1C and M4 gates
stack(*m1c["pad"], 0, 3)
stack(*m4["pad"], 0, 3)
rect("Metal4", m1c["pad"][0], m1c["pad"][1], m4["pad"][2], m1c["pad"][3])
rect("Metal4", m4["pad"][0], m1c["pad"][1], m4["pad"][2], m4["pad"][3])

# VBP: M2 gates and Rp
stack(*m2["pad"], 0, 2)
rect("Metal3", m2["pad"][0], m2["pad"][1], m2["pad"][2], VBP_BUS[1])
stack(m2["pad"][0], VBP_BUS[0], m2["pad"][2], VBP_BUS[1], 2, 3)
rect("Metal4", m2["pad"][0], VBP_BUS[0], rp_vbp[2], VBP_BUS[1])
x0 = rp_vbp[2] - 1.08
rect("Metal1", x0, VBP_BUS[0], rp_vbp[2], rp_vbp[3])
stack(x0, VBP_BUS[0], rp_vbp[2], VBP_BUS[1], 0, 3)

# SC: M3 drain to M4 source, over the span the two rows share
sc = (max(m3["drain"][0], m4["source"][0]), m3["drain"][3] - 0.2,
      min(m3["drain"][2], m4["source"][2]), m4["source"][1] + 0.2)
rect("Metal2", *sc)

# GS: M3 gates, Rb, and the bottom plate of Cs
stack(*m3["pad"], 0, 2)
rect("Metal3", m3["pad"][0], m3["pad"][1], m3["pad"][2], CAP_AT - 1.0)
drop(rb_gs, JOG, 2)
rect("Metal3", rb_gs[0], JOG[0], m3["pad"][2], JOG[1])
rect("Metal5", m3["pad"][0], Y_BUS[1] + 0.8, m3["pad"][0] + 5.0, CAP_AT - 0.6)
stack(m3["pad"][0], Y_BUS[1] + 0.8, m3["pad"][0] + 5.0, CAP_AT - 1.0, 2, 4)

# YC: Rc and the bottom plate of Cc
x0, x1 = rise(rc_yc, 3)
rect("Metal4", x0, rc_yc[3], x1, YC_BUS[1])
rect("Metal4", x0, YC_BUS[0], cc[0] + 12.0, YC_BUS[1])
rect("Metal5", cc[0] + 6.0, YC_BUS[0], cc[0] + 12.0, CAP_AT - 0.6)
stack(cc[0] + 6.0, YC_BUS[0], cc[0] + 12.0, YC_BUS[1], 3, 4)

# Z: M4 and M5 drains, Rc, RL, and the top plate of Cf
# The bus is narrow and on Metal5, away from the rails and the VBP bus,
# because the capacitance of Z sets the gain at the band edge.
rect("Metal1", rc_z[0], rc_z[1], rl_z[2], rl_z[3])
drop((rc_z[2] - 0.54, rc_z[1], rc_z[2] + 0.54, rc_z[3]), Z_BUS, 4)
for drain in (m4["drain"], m5["drain"]):
    x = middle(drain)[0] - 0.4
    stack(x, drain[1], x + 0.8, drain[3], 1, 2)
    rect("Metal3", x, drain[1], x + 0.8, Z_BUS[1])
    stack(x, Z_BUS[0], x + 0.8, Z_BUS[1], 2, 4)
rect("Metal5", rc_z[2] - 0.54, Z_BUS[0], cf[0] - 2.4, Z_BUS[1])
stack(cf[0] - 4.8, Z_BUS[0], cf[0] - 2.4, Z_BUS[1] + 1.4, 4, 5)
rect("TopMetal1", cf[0] - 5.0, Z_BUS[0] - 0.2, cf[0] + 1.5, Z_BUS[1] + 1.6)

# GP: M5 gates, Rp, and the bottom plate of Cp
stack(*m5["pad"], 0, 2)
rect("Metal3", m5["pad"][0], m5["pad"][1], m5["pad"][2], CAP_AT - 1.0)
drop(rp_gp, JOG, 2)
rect("Metal3", m5["pad"][0], JOG[0], rp_gp[0] + 1.08, JOG[1])
rect("Metal5", m5["pad"][0], Y_BUS[1] + 0.8, m5["pad"][0] + 5.0, CAP_AT - 0.6)
stack(m5["pad"][0], Y_BUS[1] + 0.8, m5["pad"][0] + 5.0, CAP_AT - 1.0, 2, 4)

# FG: M6 gates, Rg, and the bottom plate of Cf
stack(*m6["pad"], 0, 2)
rect("Metal3", m6["pad"][0], m6["pad"][1], m6["pad"][2], JOG[1])
drop(rg_fg, JOG, 2)
rect("Metal3", m6["pad"][0], JOG[0], rg_fg[0] + 1.08, JOG[1])
rect("Metal3", m6["pad"][0], m6["pad"][1], cf[0] - 7.0, m6["pad"][3])
rect("Metal5", cf[0] - 8.8, m6["pad"][1] - 1.05, cf[0] - 0.6, m6["pad"][3] + 1.25)
stack(cf[0] - 8.8, m6["pad"][1] - 0.85, cf[0] - 7.0, m6["pad"][3] + 1.05, 2, 4)

# OUT: M7 drain to M6 source
rect("Metal2", m6["source"][0], m7["drain"][3] - 0.2, m6["source"][2], m6["source"][1] + 0.2)

# VDD: M6 drain, RL and Rg
rect("Metal2", m6["drain"][0], m6["drain"][3] - 0.2, m6["drain"][2], VDD_RAIL[0] + 0.5)
for terminal in (rl_vdd, rg_vdd):
    rect("Metal1", terminal[0], VDD_RAIL[1] - 0.5, terminal[2], terminal[3])

# VSS: the dummy resistors, from the left edge and along the array's top
left_dummy, right_dummy = ends["dummy"]
top_line = ARRAY_AT[1] + UNIT[1] + 2.5
stack(0.3, 0.3, 1.8, 3.6, 1, 2)
rect("Metal3", 0.3, 0.3, 1.8, top_line + 1.0)
rect("Metal1", 0.3, ARRAY_AT[1] + 2.5, left_dummy[2], ARRAY_AT[1] + 6.5)
stack(0.3, ARRAY_AT[1] + 2.5, 1.8, ARRAY_AT[1] + 6.5, 0, 2)
rect("Metal2", 0.3, top_line, right_dummy[2], top_line + 1.0)
stack(0.3, top_line, 1.8, top_line + 1.0, 1, 2)
rect("Metal1", right_dummy[0], right_dummy[1], right_dummy[2], top_line + 1.0)
stack(right_dummy[0], top_line, right_dummy[2], top_line + 1.0, 0, 1)


# -- Ports --------------------------------------------------------------------
# Each label sits on a metal of its net, on that metal's text purpose.

PORTS = [
    ("G",    "Metal3", (middle(m1["pad"])[0], 30.0)),
    ("OUT",  "Metal2", (middle(m6["source"])[0], m7["drain"][3] + 0.45)),
    ("VDD",  "Metal1", (50.0, sum(VDD_RAIL) / 2)),
    ("VDD",  "Metal1", ring_label),
    ("VSS",  "Metal1", (50.0, 2.0)),
    ("VBP",  "Metal4", (60.0, sum(VBP_BUS) / 2)),
    ("VBN",  "Metal1", middle(m7["pad"])),
    ("VCAS", "Metal4", middle(m4["pad"])),
    ("VBS",  "Metal1", middle(rb_vbs)),
    ("Y",    "Metal3", (m1c["drain"][2] - 1.2, 30.0)),
    ("Z",    "Metal5", (100.0, sum(Z_BUS) / 2)),
    ("SC",   "Metal2", (middle(sc)[0], m3["drain"][3] + 0.45)),
    ("GS",   "Metal3", (middle(m3["pad"])[0], 30.0)),
    ("YC",   "Metal4", (100.0, sum(YC_BUS) / 2)),
    ("FG",   "Metal3", (middle(m6["pad"])[0], 30.0)),
    ("Y1",   "Metal2", (middle(m1c["source"])[0], m1["drain"][3] + 0.45)),
    ("GP",   "Metal3", (middle(m5["pad"])[0], 30.0)),
]
for net, metal, (x, y) in PORTS:
    label(net, metal, x, y)

layout.write(OUT_PATH)
