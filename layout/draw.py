# -----------------------------------------------------------------------------
# draw.py  Shapes, cuts and PCells shared by the layout scripts
# -----------------------------------------------------------------------------
import pya


# -- Layers -------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = None

NUMBERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19,
           "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50,
           "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
           "NWell": 31, "TEXT": 63}
LAYER  = {}
GRID   = 0.005
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cut above each metal: size, space, enclosure kept on every side
CUTS = [("Via1", 0.19, 0.29, 0.06), ("Via2", 0.19, 0.29, 0.06),
        ("Via3", 0.19, 0.29, 0.06), ("Via4", 0.19, 0.29, 0.06),
        ("TopVia1", 0.42, 0.42, 0.42)]


def start(name):
    """The top cell, made before any layer so that both scripts number alike."""
    global top
    top = layout.create_cell(name)
    for layer, number in NUMBERS.items():
        LAYER[layer] = layout.layer(number, 0)
    return top


# -- Shapes -------------------------------------------------------------------

def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1, cell=None):
    cell = top if cell is None else cell
    cell.shapes(LAYER[layer]).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def cuts(layer, size, space, x0, y0, x1, y1, cell=None):
    pitch = size + space
    nx = max(1, int((x1 - x0 + space) / pitch + 1e-6))
    ny = max(1, int((y1 - y0 + space) / pitch + 1e-6))
    left = snap(x0 + (x1 - x0 - nx * pitch + space) / 2)
    bottom = snap(y0 + (y1 - y0 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            rect(layer, x, y, x + size, y + size, cell)


def stack(x0, y0, x1, y1, low, high, cell=None):
    """Metals low to high (indices into METALS) over one box, with their cuts."""
    for level in range(low, high + 1):
        rect(METALS[level], x0, y0, x1, y1, cell)
    for level in range(low, high):
        name, size, space, margin = CUTS[level]
        cuts(name, size, space, x0 + margin, y0 + margin, x1 - margin, y1 - margin, cell)


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# -- Cells --------------------------------------------------------------------

def place(cell, x, y, mirror=False, parent=None):
    parent = top if parent is None else parent
    trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    parent.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def um(value):
    return f"{round(value, 4):g}u"


# -- Resistor units -----------------------------------------------------------

def units(w, l, count, pitch, origin):
    """rsil units side by side; the (bottom, top) terminal boxes of each."""
    cell = pcell("rsil", w=um(w), l=um(l))
    x0, y0 = origin
    terminals = []
    for k in range(count):
        x = x0 + k * pitch
        place(cell, x, y0)
        terminals.append(((x + 0.02, y0 - 0.33, x + w - 0.02, y0 - 0.07),
                          (x + 0.02, y0 + l + 0.07, x + w - 0.02, y0 + l + 0.33)))
    return terminals


def join(a, b):
    """Metal1 between two terminal boxes at one height."""
    rect("Metal1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])


def series(terminals, first):
    """Metal1 jumpers at alternate ends; the string's two free terminals."""
    side = 0 if first == "bottom" else 1
    start = terminals[0][side]
    for k in range(len(terminals) - 1):
        side = 1 - side
        join(terminals[k][side], terminals[k + 1][side])
    return start, terminals[-1][1 - side]


# -- Text ---------------------------------------------------------------------

def name_tag(text, x, y):
    """A device's name on the kit's TEXT layer, which names no net."""
    top.shapes(LAYER["TEXT"]).insert(pya.DText(text, x, y))


def label(net, metal, x, y):
    """A net's label on the text purpose of the metal under it."""
    top.shapes(layout.layer(NUMBERS[metal], 25)).insert(pya.DText(net, x, y))
