# -----------------------------------------------------------------------------
# lna_step.py  Gain-step pi attenuator drawn from the kit's PCells
# -----------------------------------------------------------------------------
import os
import sys

# klayout -r leaves the script's own folder off the module path.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (cuts, join, label, layout, middle, name_tag, pcell, place,  # noqa: E402
                  rect, series, stack, start, um, units)

OUT_PATH = globals().get("out", "build/gds/lna_step.gds")
top = start("lna_step")


# -- Floorplan (um) -----------------------------------------------------------
# The six MIMs of each coupling capacitor stand in a 3 by 2 block, CA on the
# left and CB on the right, with their bottom plates (A and B) on one Metal5
# plane each. The switches, the attenuator row and the long strings fill the
# strip between the two blocks, so that A and B reach their plates directly.

STRIP      = 233.0                      # left edge of the middle strip
STRIP_END  = STRIP + 78.0
VSS_RAIL   = (0.0, 3.0)

CAP_SIZE   = 75.0
CAP_PITCH  = 76.6
CAP_ROWS   = (2.0, 2.0 + CAP_PITCH)
CAP_GROUPS = {"CA": 0.6, "CB": STRIP_END + 2.6}  # left edge of each block's first MIM

# Switches, gates on top: name, w, ng, left edge of the active
DEVICE_AT  = 4.0
FINGER     = 10.0
SWITCHES   = [("MSA", 70, 7, STRIP + 5.0), ("MB", 600, 60, STRIP + 21.0),
              ("MSB", 70, 7, STRIP + 65.0)]

# Attenuator row, left to right, in one orientation
ARM_UNIT   = (4.0, 10.4)
ARM_AT     = (STRIP, 20.0)
ARM_PITCH  = 5.0
ARM_ORDER  = (["dummy", "RA4", "RA3", "RA2", "RA1"] + [f"RS{k}" for k in range(1, 6)]
              + [f"RB{k}" for k in range(1, 5)] + ["dummy"])

# Long strings as meanders of one unit: name, units, first terminal; RH is
# drawn right to left so that its first unit sits beside RK's on STEP
LONG_UNIT  = (0.5, 100.0)
LONG_AT    = (STRIP + 10.5, 40.0)
LONG_PITCH = 1.5
STRINGS    = [("RH", 7, "top"), ("RK", 7, "top"), (None, 2, None), ("RG", 7, "top"),
              (None, 2, None), ("RP", 5, "bottom")]

# Metal4 gate lines between the row and the strings, and the pin pads
GATE_LINE  = {"GA": (33.6, 34.2), "GB": (34.8, 35.4), "GC": (36.0, 36.6)}
GATE_DROP  = {"GA": STRIP + 2.17, "GB": STRIP + 17.07, "GC": STRIP + 71.2}
PAD        = 3.0
PAD_AT     = 141.5
VSS_DROP   = (STRIP + 75.5, STRIP + 76.5)


# -- Devices ------------------------------------------------------------------

class Device:
    def __init__(self, cols, y0, y1, strap):
        self.cols, self.y0, self.y1, self.strap = cols, y0, y1, strap


def mos(w, ng, x, y, left=0.0, right=0.0):
    """An nmos PCell with its gate strap above the active."""
    place(pcell("nmos", w=um(w), l="0.13u", ng=ng), x, y)
    cols = [x + 0.07 + i * 0.51 for i in range(ng + 1)]
    edge = y + w / ng
    rect("GatPoly", cols[0], edge + 0.10, cols[-1] + 0.16, edge + 0.72)
    xc = cols[0] + 0.10
    while xc + 0.16 <= cols[-1] + 0.06 + 1e-6:
        rect("Cont", xc, edge + 0.33, xc + 0.16, edge + 0.49)
        xc += 0.36
    strap = (cols[0] - left, edge + 0.25, cols[-1] + 0.16 + right, edge + 0.65)
    rect("Metal1", *strap)
    return Device(cols, y, edge, strap)


def taps(columns, y0, y1):
    """Via1 columns on fingers, under one Metal2 strap."""
    for x in columns:
        rect("Metal1", x - 0.025, y0 - 0.05, x + 0.185, y1 + 0.05)
        cuts("Via1", 0.19, 0.29, x - 0.015, y0, x + 0.175, y1)
    strap = (columns[0] - 0.1, y0 - 0.1, columns[-1] + 0.26, y1 + 0.1)
    rect("Metal2", *strap)
    return strap


def pad(x, y, low, net):
    """A TopMetal1 pin pad on a via stack, and its label."""
    stack(x, y, x + PAD, y + PAD, low, 5)
    label(net, "TopMetal1", x + PAD / 2, y + PAD / 2)


# -- Rail and ties ------------------------------------------------------------

rect("Metal1", STRIP, VSS_RAIL[0], STRIP_END, VSS_RAIL[1])
rect("Metal2", STRIP, VSS_RAIL[0], STRIP_END, VSS_RAIL[1])
cuts("Via1", 0.19, 0.29, STRIP + 0.2, 0.3, STRIP_END - 0.2, VSS_RAIL[1] - 0.3)
place(pcell("ptap1", w=um(STRIP_END - STRIP - 1.0), l="0.78u"), STRIP + 0.5, 0.6)


# -- Switches -----------------------------------------------------------------
# MSA and MSB have their sources on the rail and their drains on a Metal2
# strap. The bypass MB has A on the upper strap and B on the lower one.

upper = (DEVICE_AT + FINGER / 2 + 0.4, DEVICE_AT + FINGER - 0.15)
lower = (DEVICE_AT + 0.15, DEVICE_AT + FINGER / 2 - 0.4)
reach = {"MSA": (2.9, 0.0), "MB": (4.0, 0.0), "MSB": (0.0, 3.6)}
dev, straps = {}, {}
for name, w, ng, x in SWITCHES:
    dev[name] = mos(w, ng, x, DEVICE_AT, *reach[name])
    name_tag(name, x + 1.0, DEVICE_AT + FINGER / 2)
for name in ("MSA", "MSB"):
    for x in dev[name].cols[0::2]:
        rect("Metal1", x, VSS_RAIL[1] - 0.4, x + 0.16, DEVICE_AT)
    straps[name] = taps(dev[name].cols[1::2], *upper)
straps["A"] = taps(dev["MB"].cols[0::2], *upper)
straps["B"] = taps(dev["MB"].cols[1::2], *lower)


# -- Attenuator row -----------------------------------------------------------

arm = {}
for name, pair in zip(ARM_ORDER, units(*ARM_UNIT, len(ARM_ORDER), ARM_PITCH, ARM_AT)):
    arm.setdefault(name, []).append(pair)

sa_end = series([arm[f"RA{k}"][0] for k in range(1, 5)], "bottom")[1]
rs_a, rs_b = series([arm[f"RS{k}"][0] for k in range(1, 6)], "bottom")
sb_end = series([arm[f"RB{k}"][0] for k in range(1, 5)], "top")[1]
a_join = (arm["RA1"][0][0][0], rs_a[1], rs_a[2], rs_a[3])
b_join = (rs_b[0], rs_b[1], arm["RB1"][0][1][2], rs_b[3])
join(arm["RA1"][0][0], rs_a)
join(rs_b, arm["RB1"][0][1])
for group in ("RA", "RS", "RB"):
    members = [pair for name, pairs in arm.items() if name.startswith(group) for pair in pairs]
    name_tag(group, members[0][0][0], ARM_AT[1] + ARM_UNIT[1] / 2)

# dummies shorted and down to the rail at the outer edge
for (bottom, upper_end), x0, x1 in zip(arm["dummy"], (STRIP + 0.02, STRIP + 73.0),
                                         (STRIP + 1.0, STRIP + 73.98)):
    rect("Metal1", bottom[0], bottom[1], upper_end[2], upper_end[3])
    rect("Metal1", x0, VSS_RAIL[1] - 0.4, x1, bottom[3])


# -- Long strings -------------------------------------------------------------

ends, first_unit = {}, 0
for name, count, first in STRINGS:
    if name is not None:
        origin = (LONG_AT[0] + first_unit * LONG_PITCH, LONG_AT[1])
        group = units(*LONG_UNIT, count, LONG_PITCH, origin)
        ends[name] = series(group[::-1] if name == "RH" else group, first)
        name_tag(name, origin[0] + count * LONG_PITCH / 2, LONG_AT[1] + LONG_UNIT[1] / 2)
    first_unit += count


# -- Signal path --------------------------------------------------------------
# A and B run on Metal5 from the bypass straps into the plates; the arm
# row reaches A on Metal2 and B through one Metal5 bar.

x0, x1 = a_join[0] + 1.0, a_join[2] - 1.0
rect("Metal1", x0, 17.5, x1, a_join[3])
cuts("Via1", 0.19, 0.29, x0 + 0.1, 17.6, x1 - 0.1, a_join[1] - 0.1)
rect("Metal2", x0, straps["A"][3] - 0.2, x1, 19.5)
stack(straps["A"][0], straps["A"][1], straps["A"][0] + 4.0, straps["A"][3], 1, 4)
rect("Metal5", CAP_GROUPS["CA"] + 2 * CAP_PITCH + CAP_SIZE, straps["A"][1],
     straps["A"][0] + 4.0, straps["A"][3])

b_bar = (straps["B"][2] - 4.5, straps["B"][2] - 0.5)
stack(b_bar[0], straps["B"][1], b_bar[1], straps["B"][3], 1, 4)
rect("Metal5", b_bar[0], straps["B"][1], CAP_GROUPS["CB"], straps["B"][3])
rect("Metal1", b_join[0] + 1.0, b_join[1], b_join[2] - 1.0, 32.6)
stack(b_join[0] + 1.0, 30.8, b_join[2] - 1.0, 32.6, 0, 4)
rp_b, rp_vss = ends["RP"]
rect("Metal1", rp_b[0], 37.4, rp_b[0] + 1.08, rp_b[3])
stack(rp_b[0], 37.4, rp_b[0] + 1.08, 38.6, 0, 4)
rect("Metal5", b_bar[0], straps["B"][1], b_bar[1], 38.6)


# -- Shunt arms ---------------------------------------------------------------

rect("Metal1", sa_end[0] + 0.5, 18.0, sa_end[2] - 0.5, sa_end[3])
cuts("Via1", 0.19, 0.29, sa_end[0] + 0.6, 18.1, sa_end[2] - 0.6, sa_end[1] - 0.1)
rect("Metal2", sa_end[0] + 0.5, straps["MSA"][3] - 0.2, sa_end[2] - 0.5, sa_end[1])

rect("Metal1", sb_end[0] + 0.5, sb_end[1], sb_end[2] - 0.5, 32.0)
cuts("Via1", 0.19, 0.29, sb_end[0] + 0.6, sb_end[3] + 0.1, sb_end[2] - 0.6, 31.9)
rect("Metal2", sb_end[0] + 0.5, straps["MSB"][3] - 0.2, sb_end[2] - 0.5, 32.0)


# -- Gates --------------------------------------------------------------------
# Each string's last unit drops onto its Metal4 line, which a Metal3 riser
# takes down to the end of the switch's gate strap.

gate_ends = {"GA": ends["RH"][1], "GB": ends["RG"][1], "GC": ends["RK"][1]}
gate_straps = {"GA": dev["MSA"].strap, "GB": dev["MB"].strap, "GC": dev["MSB"].strap}
for net, line in GATE_LINE.items():
    end, strap, x = gate_ends[net], gate_straps[net], GATE_DROP[net]
    stack(x, strap[1], x + 1.2, strap[1] + 1.0, 0, 2)
    rect("Metal3", x, strap[1], x + 0.8, line[1])
    stack(x, line[0], x + 0.8, line[1], 2, 3)
    rect("Metal1", end[0], line[0], end[0] + 1.08, end[3])
    stack(end[0], line[0], end[0] + 1.08, line[1], 0, 3)
    rect("Metal4", min(x, end[0]), line[0], max(x + 0.8, end[0] + 1.08), line[1])


# -- Capacitors ---------------------------------------------------------------
# One Metal5 plane and one TopMetal1 plane join each block's plates.

cap = pcell("cmim", w=um(CAP_SIZE), l=um(CAP_SIZE))
plates = {}
for name, x in CAP_GROUPS.items():
    for row in CAP_ROWS:
        for column in range(3):
            place(cap, x + column * CAP_PITCH, row)
    right, height = x + 2 * CAP_PITCH + CAP_SIZE, CAP_ROWS[1] + CAP_SIZE
    rect("Metal5", x - 0.6, CAP_ROWS[0] - 0.6, right + 0.6, height + 0.6)
    rect("TopMetal1", x + 2.0, CAP_ROWS[0] + 2.0, right - 2.0, height - 2.0)
    plates[name] = (x, CAP_ROWS[0], right, height)
    name_tag(name, x + CAP_SIZE / 2, CAP_ROWS[0] + CAP_SIZE / 2)


# -- Pins ---------------------------------------------------------------------

step_a, step_b = ends["RH"][0], ends["RK"][0]
join(step_a, step_b)
rect("Metal1", step_a[0], step_a[1], step_b[2], PAD_AT + 0.5)
pad(step_a[0] - 0.5, PAD_AT, 0, "STEP")

stepb = ends["RG"][0]
rect("Metal1", stepb[0], stepb[1], stepb[2], PAD_AT + 0.5)
pad(stepb[0] - 1.3, PAD_AT, 0, "STEPB")

# RP's foot comes back to the rail down the strip's right edge.
rect("Metal1", rp_vss[0], rp_vss[1], rp_vss[2], 142.2)
cuts("Via1", 0.19, 0.29, rp_vss[0] + 0.07, 141.4, rp_vss[2] - 0.07, 142.0)
rect("Metal2", rp_vss[0], 141.2, VSS_DROP[1], 142.2)
rect("Metal2", VSS_DROP[0], VSS_RAIL[0], VSS_DROP[1], 142.2)
pad(STRIP + 40.0, VSS_RAIL[0], 1, "VSS")

label("OUT", "TopMetal1", *middle(plates["CA"]))
label("RFOUT", "TopMetal1", *middle(plates["CB"]))

layout.write(OUT_PATH)
