# -----------------------------------------------------------------------------
# lna_bias.py  Constant-gm bias generator drawn from the kit's PCells
# -----------------------------------------------------------------------------
import os
import sys

# klayout -r leaves the script's own folder off the module path.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (cuts, join, label, middle, name_tag, pcell, place, rect,  # noqa: E402
                  series, stack, start, um, units)

OUT_PATH = globals().get("out", "build/gds/lna_bias.gds")
top = start("lna_bias")


# -- Floorplan (um) -----------------------------------------------------------
# Transistors, the reference array and the resistor strings share one strip
# above the VSS rail, and the five MIMs stand in a row over it.

VSS_RAIL  = (0.0, 2.4)
RAIL_END  = 336.0
PMOS_TOP  = 34.0                        # top of every PMOS active
VDD_RAIL  = (34.4, 36.4)
WELL      = (105.5, 22.0, 169.5, 36.9)
NTAP_AT   = 34.9

# Metal4 tracks from the mirror devices to the strings (bottom, 0.5 um tall)
TRACK     = {"BP": 32.2, "BN": 33.1, "BC": 34.0, "BS": 34.9, "NC": 35.8}
BUS       = (36.9, 37.5)                # Metal4, filter outputs to the plates
TAB       = (36.6, 37.9)                # via stack up to TopMetal1

# MIMs of one 75 um unit each
CAP_SIZE  = 75.0
CAP_AT    = 39.4
CAP_PITCH = 78.2
CAPS      = ["CFP1", "CFP2", "CFN", "CFC", "CFS"]

# Reference array, left to right, in one orientation, ending where the
# beta multiplier starts
REF_UNIT  = (2.0, 10.87)
REF_AT    = (15.0, 5.0)
REF_PITCH = 2.895
REF_ORDER = (["dummy", "RT3C", "RT3B", "RT3A", "RT2B", "RT2A", "RT1B", "RT1A"]
             + [f"RB{k}" for k in range(20, 0, -1)] + ["dummy"])

# Long strings as meanders of one unit, first terminal at the top
LONG_UNIT  = (1.0, 25.0)
LONG_AT    = (172.0, 6.5)
LONG_PITCH = 2.0
STRINGS    = [("RFP", 11), ("RFN", 11), ("RFC", 11), ("RFS", 11), ("RCAS", 36)]

# Beta-multiplier rows: 2-finger units of 7.5 um, A is MN1 or MC1, B MN2 or MC2
UNIT_ORDER = "DBBBBABBBBD"
UNIT_AT    = 101.0
UNIT_PITCH = 1.8
MN_AT      = 4.0
MC_AT      = 12.9
FINGER     = 7.5

# Replicas, each between two dummies of its own finger
REPLICA_GAP = 0.6


# -- Devices ------------------------------------------------------------------

class Device:
    def __init__(self, cols, y0, y1, strap):
        self.cols, self.y0, self.y1, self.strap = cols, y0, y1, strap
        self.gate = None


def bar(x0, x1, edge, above, left=0.0, right=0.0):
    """Gate poly bar beside an active edge, with contacts and a Metal1 strap."""
    y = edge + 0.10 if above else edge - 0.72
    rect("GatPoly", x0, y, x1, y + 0.62)
    xc = x0 + 0.10
    while xc + 0.16 <= x1 - 0.10 + 1e-6:
        rect("Cont", xc, y + 0.23, xc + 0.16, y + 0.39)
        xc += 0.36
    # The strap keeps 0.25 um from the active, where the fingers' Metal1 ends.
    low = y + 0.15 if above else y + 0.07
    strap = (x0 - left, low, x1 + right, low + 0.40)
    rect("Metal1", *strap)
    return strap


def mos(kind, w, l, ng, x, y, above=True, left=0.0, right=0.0):
    """A MOS PCell with its lower left active corner at (x, y)."""
    place(pcell(kind, w=um(w), l=um(l), ng=ng), x, y)
    height = w / ng
    cols = [x + 0.07 + i * (0.38 + l) for i in range(ng + 1)]
    edge = y + height if above else y
    strap = bar(cols[0], cols[-1] + 0.16, edge, above, left, right)
    return Device(cols, y, y + height, strap)


def riser(x):
    """Metal2 and Metal3 over a column's Via1, 0.05 um around it."""
    return (x - 0.065, x + 0.225)


def column(x, y0, y1):
    rect("Metal1", x, min(y0, y1), x + 0.16, max(y0, y1))


def tap(x, y0, y1):
    """Via1 column on a finger, on a widened piece of its Metal1."""
    rect("Metal1", x - 0.025, y0 - 0.05, x + 0.185, y1 + 0.05)
    cuts("Via1", 0.19, 0.29, x - 0.015, y0, x + 0.175, y1)


def comb(device, down=None, up=None):
    """A dummy with its gate strap on its first column and every column tied."""
    strap = device.strap
    edge = device.y1 if strap[1] > device.y1 else device.y0
    column(device.cols[0], edge, middle(strap)[1])
    for x in device.cols:
        if down is not None:
            column(x, device.y0, down)
        if up is not None:
            column(x, device.y1, up)


def dummied(kind, w, l, ng, x, y, above, gap=REPLICA_GAP, down=None):
    """A device between two one-finger dummies of its finger, tied below."""
    finger = w / ng
    pitch = 0.38 + l
    dummy_width = pitch + 0.30
    left = mos(kind, finger, l, 1, x, y, above)
    device = mos(kind, w, l, ng, x + dummy_width + gap, y, above)
    right_x = x + dummy_width + gap + ng * pitch + 0.30 + gap
    right = mos(kind, finger, l, 1, right_x, y, above)
    for dummy in (left, right):
        comb(dummy, down=down)
    return device, right_x + dummy_width


# -- Rails --------------------------------------------------------------------

rect("Metal1", 0.0, VSS_RAIL[0], RAIL_END, VSS_RAIL[1])
rect("Metal2", 0.0, VSS_RAIL[0], RAIL_END, VSS_RAIL[1])
cuts("Via1", 0.19, 0.29, 0.2, 0.3, RAIL_END - 0.2, VSS_RAIL[1] - 0.3)
place(pcell("ptap1", w=um(RAIL_END - 1.0), l="0.78u"), 0.5, 0.6)

rect("NWell", *WELL)
rect("Metal1", WELL[0] + 0.5, VDD_RAIL[0], WELL[2] - 0.5, VDD_RAIL[1])
rect("Metal2", WELL[0] + 0.5, VDD_RAIL[0], WELL[2] - 0.5, VDD_RAIL[1])
cuts("Via1", 0.19, 0.29, WELL[0] + 0.7, VDD_RAIL[0] + 0.2, WELL[2] - 0.7, VDD_RAIL[1] - 0.2)
place(pcell("ntap1", w=um(WELL[2] - WELL[0] - 1.0), l="1u"), WELL[0] + 0.5, NTAP_AT)


# -- Reference array and trim switches ----------------------------------------

ref = {}
for name, pair in zip(REF_ORDER, units(*REF_UNIT, len(REF_ORDER), REF_PITCH, REF_AT)):
    ref.setdefault(name, []).append(pair)
for group in ("RT3", "RT2", "RT1", "RB"):
    members = [k for k, name in enumerate(REF_ORDER) if name.startswith(group)]
    x = REF_AT[0] + (members[0] + members[-1]) / 2 * REF_PITCH + REF_UNIT[0] / 2
    name_tag(group, x, REF_AT[1] + REF_UNIT[1] / 2)

# RB1's top is NS. The string turns at alternate ends down to RB20, whose top is T1.
for k in range(1, 20):
    lower, upper = ref[f"RB{k}"][0], ref[f"RB{k + 1}"][0]
    side = 0 if k % 2 else 1
    join(lower[side], upper[side])
ns_end = ref["RB1"][0][1]
t1_end = ref["RB20"][0][1]

rt3 = [ref[name][0] for name in ("RT3C", "RT3B", "RT3A")]
rt1 = [ref[name][0] for name in ("RT1B", "RT1A")]
rt2 = [ref[name][0] for name in ("RT2B", "RT2A")]
left_dummy, right_dummy = ref["dummy"]
join(rt3[0][1], rt2[-1][1])                             # T3 on top
join(rt1[0][1], t1_end)                                 # T1 on top
join(rt2[0][0], rt1[-1][0])                             # T2 below

# VSS: the dummies, shorted, and the feet of RT3
for dummy in (left_dummy, right_dummy):
    rect("Metal1", dummy[0][0], VSS_RAIL[1] - 0.4, dummy[1][2], dummy[1][3])
rect("Metal1", left_dummy[0][0], VSS_RAIL[1] - 0.4, rt3[-1][0][2], rt3[-1][0][3])

# MT0 (T2 to VSS) beside the array, MT1 (T1 to T3) above its trim end
mt0 = mos("nmos", 200, 0.13, 20, 2.0, 4.0)
for x in mt0.cols[0::2]:
    column(x, mt0.y0, VSS_RAIL[1] - 0.4)
for x in mt0.cols[1::2]:
    tap(x, 4.6, 13.4)
rect("Metal2", 2.0, 4.5, 12.5, 13.5)
rect("Metal2", 11.0, 3.2, 12.5, 4.5)
t2_end = rt2[0][0]
rect("Metal2", 11.0, 3.2, t2_end[2], 4.0)
rect("Metal1", t2_end[0], 3.2, t2_end[2], t2_end[3])
cuts("Via1", 0.19, 0.29, t2_end[0] + 0.1, 3.3, t2_end[2] - 0.1, 3.9)
name_tag("MT0", 7.0, 9.0)

mt1 = mos("nmos", 200, 0.13, 20, 17.5, 18.2)
t3_top = 17.5
rect("Metal1", 17.5, rt3[0][1][1], rt2[-1][1][2], t3_top)
for x in mt1.cols[0::2]:
    column(x, mt1.y0, t3_top)
for x in mt1.cols[1::2]:
    tap(x, 18.6, 27.8)
rect("Metal2", 17.45, 18.5, 28.15, 27.9)
rect("Metal2", 28.15, 16.6, t1_end[2], 19.4)
rect("Metal1", rt1[0][1][0], t1_end[1], t1_end[2], t3_top)
cuts("Via1", 0.19, 0.29, rt1[0][1][0] + 0.1, 16.7, t1_end[2] - 0.1, 17.4)
name_tag("MT1", 23.0, 23.0)

# substrate tie for MT1, on the left dummy
place(pcell("ptap1", w="0.78u", l="10.5u"), 15.3, 17.7)
rect("Metal1", 15.3, left_dummy[1][1], 16.08, 17.8)


# -- Beta multiplier ----------------------------------------------------------
# MN1 and MN2 in one row, MC1 and MC2 in the row above with the same order.
# Each unit has its drain (MN) or source (MC) in the middle column, so D1 and
# D2 run straight up between the rows on Metal1.

unit_origins = [UNIT_AT + k * UNIT_PITCH for k in range(len(UNIT_ORDER))]
kinds = list(UNIT_ORDER)
finger = pcell("nmos", w=um(2 * FINGER), l="0.13u", ng=2)
for x in unit_origins:
    place(finger, x, MN_AT)
    place(finger, x, MC_AT)
    column(x + 0.58, MN_AT + FINGER, MC_AT)

active = [x for x, kind in zip(unit_origins, kinds) if kind != "D"]
a_unit = unit_origins[kinds.index("A")]
b_units = [x for x, kind in zip(unit_origins, kinds) if kind == "B"]
d_units = [x for x, kind in zip(unit_origins, kinds) if kind == "D"]
first, last = active[0], active[-1]

# NR gates below the MN row, VC gates above the MC row
nr_strap = bar(first + 0.34, last + 0.98, MN_AT, False)
rect("Metal1", first + 0.07, 2.95, last + 1.25, nr_strap[3])
vc_strap = bar(first + 0.34, last + 0.98, MC_AT + FINGER, True)
rect("Metal1", first + 0.07, vc_strap[1], last + 1.25, vc_strap[3])
for x in d_units:
    for y, above in ((MN_AT, False), (MC_AT + FINGER, True)):
        strap = bar(x + 0.34, x + 0.98, y, above)
        rect("Metal1", x + 0.07, strap[1], x + 1.25, strap[3])
        column(x + 0.07, y, middle(strap)[1])

# NS and VSS of the MN row on Metal2
NS_ROW, VSS_ROW = (4.3, 6.1), (6.7, 8.5)
for x in b_units:
    for column_x in (x + 0.07, x + 1.09):
        tap(column_x, NS_ROW[0] + 0.1, NS_ROW[1] - 0.1)
for x in [a_unit] + d_units:
    for column_x in (x + 0.07, x + 1.09) + ((x + 0.58,) if x in d_units else ()):
        tap(column_x, VSS_ROW[0] + 0.1, VSS_ROW[1] - 0.1)
rect("Metal2", 99.2, NS_ROW[0], last + 1.37, NS_ROW[1])
rect("Metal2", unit_origins[0] - 0.1, VSS_ROW[0], 121.5, VSS_ROW[1])
rect("Metal2", 120.7, 0.0, 121.5, 10.6)

# D2 between the rows
D2_BAR = (11.95, 12.45)
for x in b_units:
    tap(x + 0.58, D2_BAR[0] + 0.05, D2_BAR[1] - 0.05)
rect("Metal2", first + 0.4, D2_BAR[0], last + 0.95, D2_BAR[1])

# BP and NR of the MC row on Metal2, each dummy on a pad of its own
BP_ROW, NR_ROW = (13.3, 15.1), (15.7, 17.5)
for x in b_units:
    for column_x in (x + 0.07, x + 1.09):
        tap(column_x, BP_ROW[0] + 0.1, BP_ROW[1] - 0.1)
for column_x in (a_unit + 0.07, a_unit + 1.09):
    tap(column_x, NR_ROW[0] + 0.1, NR_ROW[1] - 0.1)
for x in d_units:
    for column_x in (x + 0.07, x + 0.58, x + 1.09):
        tap(column_x, BP_ROW[0] + 0.1, NR_ROW[1] - 0.1)
    rect("Metal2", x - 0.05, BP_ROW[0], x + 1.37, NR_ROW[1])
rect("Metal2", first - 0.05, BP_ROW[0], last + 1.37, BP_ROW[1])
rect("Metal2", a_unit - 0.05, NR_ROW[0], 112.2, NR_ROW[1])

name_tag("MN", a_unit + 0.66, MN_AT + 2.0)
name_tag("MC", a_unit + 0.66, MC_AT + 2.0)

# NS to the top of RB1
rect("Metal1", ns_end[0], ns_end[1], ns_end[2], 17.5)
cuts("Via1", 0.19, 0.29, ns_end[0] + 0.1, 16.7, ns_end[2] - 0.1, 17.4)
rect("Metal2", ns_end[0], 16.6, 100.0, 17.4)
rect("Metal2", 99.2, NS_ROW[0], 100.0, 17.4)


# -- PMOS row -----------------------------------------------------------------
# Sources on top, into the VDD rail; gates on bars below. MP1 and MP2 share
# one orientation between two dummies.

def pmos(w, ng, x, l=0.2):
    device = mos("pmos", w, l, ng, x, PMOS_TOP - w / ng, above=False)
    for column_x in device.cols[0::2]:
        column(column_x, device.y1, VDD_RAIL[0] + 0.5)
    return device


p = {}
for name, w, ng, x in [("dP1", 11, 1, 107.5), ("MP1", 11, 1, 109.3), ("MP2", 11, 1, 111.1),
                       ("dP2", 11, 1, 112.9), ("MP6", 2.75, 1, 114.9), ("MP3", 5.5, 1, 125.37),
                       ("MP4", 16.5, 3, 130.95), ("MP5", 11, 1, 144.3)]:
    p[name] = pmos(w, ng, x)
    if not name.startswith("d"):
        name_tag(name, x + 0.4, PMOS_TOP - 1.0)
p["MEP"] = pmos(1, 1, 147.3, l=0.13)
p["MP8"] = pmos(0.5, 1, 149.5, l=8)
p["MS2"] = pmos(0.5, 1, 159.7, l=8)
for name in ("MEP", "MP8", "MS2"):
    name_tag(name, p[name].cols[0] + 0.5, PMOS_TOP + 0.2)
for name in ("dP1", "dP2"):
    comb(p[name], up=VDD_RAIL[0] + 0.5)

# BP gates of MP1 to MP6 on one Metal2 line, with MP1's drain
BP_GATES = (22.3, 22.8)
rect("Metal2", 109.2, BP_GATES[0], 146.4, BP_GATES[1])
for name in ("MP1", "MP2", "MP5", "MP6", "MP3", "MP4"):
    strap = p[name].strap
    x0 = strap[0]
    if strap[1] > BP_GATES[1]:
        rect("Metal1", x0, BP_GATES[0] + 0.05, x0 + 0.3, strap[3])
    cuts("Via1", 0.19, 0.29, x0 + 0.05, BP_GATES[0] + 0.1, x0 + 0.25, BP_GATES[1] - 0.1)
mp1_drain = p["MP1"].cols[1]
tap(mp1_drain, 23.2, 24.0)
rect("Metal2", mp1_drain - 0.1, BP_GATES[0], mp1_drain + 0.26, 24.05)


# -- Replicas -----------------------------------------------------------------
# Below the PMOS that feeds each one, gates on top, VSS on a Metal1 line
# with a substrate tie under the rows.

REPLICA_TOP = 21.0
VSS_LINE    = (9.5, 10.6)
rect("Metal1", 120.7, VSS_LINE[0], 147.0, VSS_LINE[1])
cuts("Via1", 0.19, 0.29, 120.8, VSS_LINE[0] + 0.1, 121.4, VSS_LINE[1] - 0.1)
place(pcell("ptap1", w="24u", l="0.78u"), 122.5, 9.65)

m4c, end = dummied("nmos", 4.7, 0.13, 1, 124.0, REPLICA_TOP - 4.7, True, down=VSS_LINE[1] - 0.1)
m4r, end = dummied("nmos", 14.1, 0.13, 3, end + 2.0, REPLICA_TOP - 4.7, True, down=VSS_LINE[1] - 0.1)
m3r, end = dummied("nmos", 30, 0.13, 3, end + 2.0, REPLICA_TOP - 10.0, True, down=VSS_LINE[1] - 0.1)
m7r, end = dummied("nmos", 5, 0.13, 1, end + 2.0, REPLICA_TOP - 5.0, True, down=VSS_LINE[1] - 0.1)
for name, device in (("M4C", m4c), ("M4R", m4r), ("M3R", m3r), ("M7R", m7r)):
    name_tag(name, device.cols[0] + 0.4, device.y0 + 1.0)
for x in m3r.cols[0::2]:
    column(x, m3r.y0, VSS_LINE[1] - 0.1)
column(m7r.cols[0], m7r.y0, VSS_LINE[1] - 0.1)

# diodes M4C on BC and M7R on BN
for device in (m4c, m7r):
    column(device.cols[1], device.y1, middle(device.strap)[1])

# NB from M4R sources to M3R drains, BS from M4R drains to M3R gates
NB_LINE, BS_LINE = (16.9, 17.7), (18.6, 19.6)
for x in m4r.cols[0::2] + m3r.cols[1::2]:
    tap(x, NB_LINE[0] + 0.1, NB_LINE[1] - 0.1)
for x in m4r.cols[1::2]:
    tap(x, BS_LINE[0] + 0.1, BS_LINE[1] - 0.1)
rect("Metal2", m4r.cols[0] - 0.1, NB_LINE[0], m3r.cols[-1] + 0.26, NB_LINE[1])
rect("Metal2", m4r.cols[0] - 0.1, BS_LINE[0], 138.8, BS_LINE[1])
rect("Metal2", 138.3, BS_LINE[0], 138.8, 21.7)
cuts("Via1", 0.19, 0.29, 138.35, m3r.strap[1] + 0.05, 138.75, m3r.strap[3] - 0.05)

# BC: M4C and M4R gates
BC_LINE = (21.2, 21.7)
rect("Metal2", m4c.strap[0], BC_LINE[0], m4r.strap[2], BC_LINE[1])
cuts("Via1", 0.19, 0.29, m4r.strap[0] + 0.1, m4r.strap[1] + 0.05, m4r.strap[2] - 0.1, m4r.strap[3] - 0.05)

# NC from M4C's source, out to the left
tap(m4c.cols[0], NB_LINE[0] + 0.1, NB_LINE[1] - 0.1)
rect("Metal2", 123.2, NB_LINE[0], m4c.cols[0] + 0.26, NB_LINE[1])


# -- Start-up and power-down devices ------------------------------------------
# One row under the replicas, sources on the rail, gates on top. Their nets
# cross on Metal4 lines above the row.

SMALL_AT = 4.0
LINE = {"VC": (7.0, 7.5), "SU": (7.9, 8.4), "NR": (8.8, 9.3), "BP": (9.7, 10.2)}
ENB_BUS = (2.6, 3.2)


def small(w, l, x, gate_at):
    """A one-finger device of the row; its gate stack stands at gate_at."""
    reach = max(0.0, (x + 0.07) - gate_at)
    right = max(0.0, gate_at + 0.4 - (x + 0.07 + 0.38 + l + 0.16))
    device = mos("nmos", w, l, 1, x, SMALL_AT, True, left=reach, right=right)
    device.gate = (gate_at, device.strap[1], gate_at + 0.4, device.strap[3])
    return device


def drain_up(device, net):
    """Drain to its Metal4 line, by a Metal3 riser."""
    x = device.cols[1]
    tap(x, device.y0 + 0.1, min(device.y1, device.y0 + 0.9) - 0.1)
    x0, x1 = riser(x)
    stack(x0, device.y0 + 0.05, x1, device.y0 + 0.85, 1, 2)
    rect("Metal3", x0, device.y0 + 0.05, x1, LINE[net][1])
    stack(x0, LINE[net][0], x1, LINE[net][1], 2, 3)


def gate_up(device, net):
    box = device.gate
    stack(*box, 0, 2)
    rect("Metal3", box[0], box[1], box[2], LINE[net][1])
    stack(box[0], LINE[net][0], box[2], LINE[net][1], 2, 3)


def gate_down(device):
    box = device.gate
    stack(*box, 0, 3)
    rect("Metal4", box[0], ENB_BUS[0], box[2], box[3])


s = {}
s["MVC"] = small(1, 1, 124.5, 124.0)
s["MS4"] = small(2, 0.5, 127.6, 127.1)
s["MS3"] = small(2, 0.5, 129.3, 130.8)
s["MS1"] = small(2, 0.5, 133.5, 133.0)
s["MER"] = small(1, 0.13, 136.5, 136.0)
s["MEC"] = small(1, 0.13, 139.0, 138.5)
s["MES"] = small(1, 0.13, 141.5, 141.0)
for name, device in s.items():
    name_tag(name, device.cols[0] + 0.3, device.y0 + 0.5)
    if name != "MS3":
        column(device.cols[0], device.y0, VSS_RAIL[1] - 0.4)

# MVC as a diode on VC, MS4 and MS3 joined at SM
column(s["MVC"].cols[1], s["MVC"].y1, middle(s["MVC"].strap)[1])
gate_up(s["MVC"], "VC")
rect("Metal1", s["MS4"].cols[1], 4.8, s["MS3"].cols[0] + 0.16, 5.2)
gate_up(s["MS4"], "VC")
gate_up(s["MS3"], "NR")
drain_up(s["MS3"], "SU")
gate_up(s["MS1"], "SU")
drain_up(s["MS1"], "BP")
for name, net in (("MER", "NR"), ("MEC", "VC"), ("MES", "SU")):
    gate_down(s[name])
    drain_up(s[name], net)

rect("Metal4", 123.9, LINE["VC"][0], 158.2, LINE["VC"][1])
rect("Metal4", 130.0, LINE["SU"][0], 168.4, LINE["SU"][1])
rect("Metal4", 111.6, LINE["NR"][0], 137.5, LINE["NR"][1])
rect("Metal4", 109.7, LINE["BP"][0], 135.0, LINE["BP"][1])
rect("Metal4", 136.0, ENB_BUS[0], 259.8, ENB_BUS[1])


# -- Resistor strings ---------------------------------------------------------

ends, first_unit = {}, 0
for name, count in STRINGS:
    origin = (LONG_AT[0] + first_unit * LONG_PITCH, LONG_AT[1])
    ends[name] = series(units(*LONG_UNIT, count, LONG_PITCH, origin), "top")
    name_tag(name, LONG_AT[0] + (first_unit + count / 2) * LONG_PITCH, LONG_AT[1] + LONG_UNIT[1] / 2)
    first_unit += count


def rise(terminal, level, high=3):
    """A Metal1 tail above a top terminal, with a via stack at one level."""
    x0, x1 = terminal[0], terminal[2]
    rect("Metal1", x0, terminal[1], x1, level[1])
    stack(x0, level[0], x1, level[1], 0, high)


for name, net in (("RFP", "BP"), ("RFN", "BN"), ("RFC", "BC"), ("RFS", "BS"), ("RCAS", "NC")):
    y = TRACK[net]
    rise(ends[name][0], (y, y + 0.5))


# -- Filter outputs and clamps ------------------------------------------------

def output(terminal):
    x0, x1 = terminal[0], terminal[2]
    rect("Metal1", x0, 5.0, x1, terminal[3])
    stack(x0, 5.0, x1, 6.1, 0, 2)
    rect("Metal3", x0, 5.0, x1, TAB[1])
    return x0, x1


def clamp(terminal):
    x = terminal[0] + 0.08
    device = mos("nmos", 1, 0.13, 1, x, 3.6, False, right=0.8)
    column(device.cols[1], device.y1, 5.0)
    tap(device.cols[0], 3.7, 4.5)
    rect("Metal2", device.cols[0] - 0.05, 0.0, device.cols[0] + 0.21, 4.55)
    box = (device.strap[2] - 0.54, device.strap[1], device.strap[2], device.strap[3])
    stack(*box, 0, 3)
    rect("Metal4", box[0], ENB_BUS[0], box[2], box[3])
    return device


outputs = {name: output(ends[name][1]) for name in ("RFP", "RFN", "RFC", "RFS")}
for name, string_name in (("MEN", "RFN"), ("MEA", "RFC"), ("MEB", "RFS")):
    clamp(ends[string_name][1])
    name_tag(name, ends[string_name][1][0] + 0.5, 4.0)


# -- Capacitors ---------------------------------------------------------------

cap = pcell("cmim", w=um(CAP_SIZE), l=um(CAP_SIZE))
plates = {}
for k, name in enumerate(CAPS):
    x = 0.6 + k * CAP_PITCH
    place(cap, x, CAP_AT)
    plates[name] = (x, CAP_AT, x + CAP_SIZE, CAP_AT + CAP_SIZE)
    name_tag(name, x + CAP_SIZE / 2, CAP_AT + CAP_SIZE / 2)

# bottom plates on VDD under CFP1 and CFP2, on VSS under the others
for a, b in (("CFP1", "CFP2"), ("CFN", "CFC"), ("CFC", "CFS")):
    rect("Metal5", plates[a][2] + 0.6, CAP_AT - 0.6, plates[b][0] - 0.6, CAP_AT + CAP_SIZE + 0.6)

# top plates of CFP1 and CFP2
rect("TopMetal1", plates["CFP1"][2] - 1.0, CAP_AT + 30.0, plates["CFP2"][0] + 1.0, CAP_AT + 45.0)


def plate_tab(x, low):
    """A via stack from Metal3 or Metal4 to a TopMetal1 tab under a top plate."""
    stack(x, TAB[0], x + 1.64, TAB[1], low, 5)
    rect("TopMetal1", x, TAB[0], x + 1.64, CAP_AT + 1.0)


# VBP and VBS on Metal4 buses, VBN and VCAS straight up into their plates
for name, plate in (("RFP", "CFP2"), ("RFS", "CFS")):
    x0, x1 = outputs[name]
    stack(x0, BUS[0], x1, BUS[1], 2, 3)
    tab_x = plates[plate][0] + (1.0 if plate == "CFS" else CAP_SIZE - 5.0)
    rect("Metal4", min(x0, tab_x), BUS[0], max(x1, tab_x + 1.64), BUS[1])
    plate_tab(tab_x, 3)
for name in ("RFN", "RFC"):
    x0, x1 = outputs[name]
    plate_tab(x0 - 0.34, 2)

# VDD plate from the rail
rect("Metal5", 106.5, VDD_RAIL[0] + 0.2, 108.5, CAP_AT)
stack(106.5, VDD_RAIL[0] + 0.2, 108.5, VDD_RAIL[1] - 0.2, 1, 4)

# VSS plate, RCAS's foot and the rail
VSS_RISE = (333.5, 335.0)
vss_end = ends["RCAS"][1]
rect("Metal1", vss_end[0], vss_end[1], VSS_RISE[1], 32.8)
stack(VSS_RISE[0], 32.0, VSS_RISE[1], 32.8, 0, 2)
rect("Metal3", VSS_RISE[0], 0.3, VSS_RISE[1], TAB[1])
stack(VSS_RISE[0], 0.3, VSS_RISE[1], 2.1, 1, 2)
stack(VSS_RISE[0], TAB[0], VSS_RISE[1], TAB[1], 2, 4)
rect("Metal5", VSS_RISE[0], TAB[0], VSS_RISE[1], CAP_AT)


# -- Routing ------------------------------------------------------------------
# Metal3 runs vertical, Metal4 horizontal.

mp2_drain, mp5_drain = p["MP2"].cols[1], p["MP5"].cols[1]

# NR: MN gates, MC1 drain, MP2 drain, MS3 gate, MER drain
NR_RISER = (111.6, 112.1)
stack(NR_RISER[0] - 0.1, 2.95, NR_RISER[1] + 0.1, nr_strap[3], 0, 2)
rect("Metal3", NR_RISER[0], 2.95, NR_RISER[1], 24.1)
stack(NR_RISER[0], NR_ROW[0], NR_RISER[1], NR_ROW[1], 1, 2)
tap(mp2_drain, 23.3, 24.0)
stack(NR_RISER[0], 23.2, NR_RISER[1], 24.1, 1, 2)
stack(NR_RISER[0], LINE["NR"][0], NR_RISER[1], LINE["NR"][1], 2, 3)

# BP: MC2 drains, the PMOS gates, MS1 drain, MEP drain and RFP
BP_RISER = (109.7, 110.2)
rect("Metal3", BP_RISER[0], LINE["BP"][0], BP_RISER[1], BP_GATES[1])
stack(BP_RISER[0], BP_ROW[0], BP_RISER[1], BP_ROW[1], 1, 2)
stack(BP_RISER[0], BP_GATES[0], BP_RISER[1], BP_GATES[1], 1, 2)
stack(BP_RISER[0], LINE["BP"][0], BP_RISER[1], LINE["BP"][1], 2, 3)
BP_UP = (146.0, 146.4)
stack(BP_UP[0], BP_GATES[0], BP_UP[1], BP_GATES[1], 1, 2)
rect("Metal3", BP_UP[0], BP_GATES[0], BP_UP[1], TRACK["BP"] + 0.5)
stack(BP_UP[0], TRACK["BP"], BP_UP[1], TRACK["BP"] + 0.5, 2, 3)
mep_drain = p["MEP"].cols[1]
tap(mep_drain, 33.15, 33.85)
rect("Metal2", BP_UP[0], 33.1, mep_drain + 0.21, 33.9)
stack(BP_UP[0], 33.1, BP_UP[1], 33.9, 1, 2)
rect("Metal3", BP_UP[0], TRACK["BP"], BP_UP[1], 33.9)

# VC: MC gates, MP6 and MP8 drains, MVC, MS4 gate, MEC drain
VC_LINE = (21.3, 21.9)
vc_x = p["MP6"].cols[1] - 0.15
rect("Metal1", vc_x, vc_strap[1], vc_x + 0.6, VC_LINE[1])
stack(vc_x, VC_LINE[0], vc_x + 0.6, VC_LINE[1], 0, 3)
rect("Metal4", vc_x, VC_LINE[0], 158.2, VC_LINE[1])
mp6_x = riser(p["MP6"].cols[1])
tap(p["MP6"].cols[1], 31.45, 32.2)
stack(mp6_x[0], 31.4, mp6_x[1], 32.25, 1, 2)
rect("Metal3", mp6_x[0], VC_LINE[0], mp6_x[1], 32.25)
mp8_x = riser(p["MP8"].cols[1])
tap(p["MP8"].cols[1], 33.6, 33.9)
stack(mp8_x[0], 33.35, mp8_x[1], 33.95, 1, 2)
rect("Metal3", mp8_x[0], LINE["VC"][0], mp8_x[1], 33.95)
stack(mp8_x[0], VC_LINE[0], mp8_x[1], VC_LINE[1], 2, 3)
stack(mp8_x[0], LINE["VC"][0], mp8_x[1], LINE["VC"][1], 2, 3)

# SU from MS2's drain down to its line
ms2_x = riser(p["MS2"].cols[1])
tap(p["MS2"].cols[1], 33.6, 33.9)
stack(ms2_x[0], 33.35, ms2_x[1], 33.95, 1, 2)
rect("Metal3", ms2_x[0], LINE["SU"][0], ms2_x[1], 33.95)
stack(ms2_x[0], LINE["SU"][0], ms2_x[1], LINE["SU"][1], 2, 3)

# ENB gates of MP8 and MS2 on one strap, down to the bus
rect("Metal1", p["MP8"].strap[2], p["MP8"].strap[1], p["MS2"].strap[0], p["MP8"].strap[3])
ENB_X = (158.55, 159.0)
stack(ENB_X[0], p["MP8"].strap[1], ENB_X[1], p["MP8"].strap[3], 0, 2)
rect("Metal3", ENB_X[0], ENB_BUS[0], ENB_X[1], p["MP8"].strap[3])
stack(ENB_X[0], ENB_BUS[0], ENB_X[1], ENB_BUS[1], 2, 3)

# BC: MP3 drain, M4C, and RFC
BC_X = riser(p["MP3"].cols[1])
stack(BC_X[0], m4c.strap[1], BC_X[1], m4c.strap[3], 0, 2)
tap(p["MP3"].cols[1], 29.05, 29.75)
stack(BC_X[0], 29.0, BC_X[1], 29.8, 1, 2)
rect("Metal3", BC_X[0], m4c.strap[1], BC_X[1], TRACK["BC"] + 0.5)
stack(BC_X[0], TRACK["BC"], BC_X[1], TRACK["BC"] + 0.5, 2, 3)

# BS: MP4 drains, M4R drains, M3R gate, and RFS
BS_X = (132.05, 132.35)
for x in p["MP4"].cols[1::2]:
    tap(x, 29.05, 29.75)
rect("Metal2", p["MP4"].cols[1] - 0.05, 29.0, p["MP4"].cols[3] + 0.21, 29.8)
stack(BS_X[0], 29.0, BS_X[1], 29.8, 1, 2)
rect("Metal3", BS_X[0], BS_LINE[0], BS_X[1], TRACK["BS"] + 0.5)
stack(BS_X[0], BS_LINE[0], BS_X[1], BS_LINE[1], 1, 2)
stack(BS_X[0], TRACK["BS"], BS_X[1], TRACK["BS"] + 0.5, 2, 3)

# BN: MP5 drain, M7R, and RFN
BN_X = riser(mp5_drain)
stack(BN_X[0], m7r.strap[1], BN_X[1], m7r.strap[3] + 0.2, 0, 2)
tap(mp5_drain, 23.3, 24.0)
stack(BN_X[0], 23.25, BN_X[1], 24.05, 1, 2)
rect("Metal3", BN_X[0], m7r.strap[1], BN_X[1], TRACK["BN"] + 0.5)
stack(BN_X[0], TRACK["BN"], BN_X[1], TRACK["BN"] + 0.5, 2, 3)

# NC from M4C's source to RCAS
NC_X = (123.2, 123.5)
stack(NC_X[0], NB_LINE[0], NC_X[1], NB_LINE[1], 1, 2)
rect("Metal3", NC_X[0], NB_LINE[0], NC_X[1], TRACK["NC"] + 0.5)
stack(NC_X[0], TRACK["NC"], NC_X[1], TRACK["NC"] + 0.5, 2, 3)

# the tracks, from each riser to its string
for net, x0 in (("BP", BP_UP[0]), ("BN", BN_X[0]), ("BC", BC_X[0]), ("BS", BS_X[0]), ("NC", NC_X[0])):
    name = {"BP": "RFP", "BN": "RFN", "BC": "RFC", "BS": "RFS", "NC": "RCAS"}[net]
    rect("Metal4", x0, TRACK[net], ends[name][0][2], TRACK[net] + 0.5)


# -- Labels -------------------------------------------------------------------
# Only labelled nets keep their names in Magic's netlist, which the benches
# probe, so every port and inner net below needs its label.

LABELS = [
    ("VDD",   "Metal1", (130.0, sum(VDD_RAIL) / 2)),
    ("VSS",   "Metal1", (60.0, sum(VSS_RAIL) / 2)),
    ("VBP",   "Metal4", (165.0, sum(BUS) / 2)),
    ("VBN",   "Metal3", (sum(outputs["RFN"]) / 2, 20.0)),
    ("VCAS",  "Metal3", (sum(outputs["RFC"]) / 2, 20.0)),
    ("VBS",   "Metal4", (290.0, sum(BUS) / 2)),
    ("TRIM1", "Metal1", middle(mt1.strap)),
    ("TRIM0", "Metal1", middle(mt0.strap)),
    ("EN",    "Metal1", middle(p["MEP"].strap)),
    ("ENB",   "Metal4", (200.0, sum(ENB_BUS) / 2)),
    ("BP",    "Metal2", (130.0, sum(BP_GATES) / 2)),
    ("NR",    "Metal3", (sum(NR_RISER) / 2, 19.0)),
    ("SU",    "Metal4", (150.0, sum(LINE["SU"]) / 2)),
    ("NS",    "Metal2", (99.6, 10.0)),
    ("VC",    "Metal4", (140.0, sum(VC_LINE) / 2)),
    ("BC",    "Metal3", (sum(BC_X) / 2, 26.0)),
    ("BS",    "Metal3", (sum(BS_X) / 2, 26.0)),
    ("BN",    "Metal3", (sum(BN_X) / 2, 26.0)),
    ("D1",    "Metal1", (a_unit + 0.66, 12.2)),
    ("D2",    "Metal2", (b_units[0] + 0.66, sum(D2_BAR) / 2)),
    ("T1",    "Metal2", (33.0, 18.0)),
    ("T2",    "Metal2", (20.0, 3.6)),
    ("T3",    "Metal1", (23.0, 16.8)),
    ("NC",    "Metal3", (sum(NC_X) / 2, 26.0)),
    ("NB",    "Metal2", (135.0, sum(NB_LINE) / 2)),
]
for net, metal, (x, y) in LABELS:
    label(net, metal, x, y)

top.layout().write(OUT_PATH)
