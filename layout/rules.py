# -----------------------------------------------------------------------------
# rules.py  Latch-up, wide-metal spacing and isolated-well tie checks
# -----------------------------------------------------------------------------
import argparse
import ctypes
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

GDS_HEADER = b"\x00\x06\x00\x02"


# -- Kit layers (GDS layer, datatype) -----------------------------------------

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
VIA1        = (19, 0)
IND         = (27, 0)
VIA2        = (29, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
NBULAY      = (32, 0)
PWELL_BLOCK = (46, 21)
VIA3        = (49, 0)
METAL4      = (50, 0)
DIGISUB     = (60, 0)
VIA4        = (66, 0)
METAL5      = (67, 0)
TOPVIA1     = (125, 0)
TOPMETAL1   = (126, 0)
TOPVIA2     = (133, 0)
TOPMETAL2   = (134, 0)

# metals and cuts from Cont up, each joining its neighbours
STACK = [CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4,
         METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2]
METALS = STACK[1::2]
LABEL_DATATYPES = (0, 25)   # drawing and text


# -- Rule values (um) ---------------------------------------------------------

TIE_REACH = 20.0            # LU.b
TIE_STEP  = 0.5             # sizing step of the kit deck
OCTAGON   = 1               # Region.sized mode, octagon_limit in the DRC language

#         space  width  run
M1_E   = (0.22,  0.30,  1.0)
M1_F   = (0.60, 10.00, 10.0)
MN_E   = (0.24,  0.39,  1.0)
MN_F   = (0.60, 10.00, 10.0)
TM2_BR = (5.00,  5.00, 50.0)

WIDE_RULES = {
    "metal1":    (METAL1,    [M1_E, M1_F]),
    "metal2":    (METAL2,    [MN_E, MN_F]),
    "metal3":    (METAL3,    [MN_E, MN_F]),
    "metal4":    (METAL4,    [MN_E, MN_F]),
    "metal5":    (METAL5,    [MN_E, MN_F]),
    "topmetal2": (TOPMETAL2, [TM2_BR]),
}

MEASURED = [ACTIV] + [layer for layer, _ in WIDE_RULES.values()]

# Isolated p-wells (the kit's isolbox) hold the follower M6 of lna_core:
# the n-well ring must be on VDD and the p-well on OUT.
RING_NET = "VDD"
WELL_NET = "OUT"
PROBE    = 0.01             # um inside a ring or a well


class CheckError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


# -- Layout -------------------------------------------------------------------

def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path.name} is not a GDS file")

    layout = kdb.Layout()
    try:
        warnings = read_caught(layout, path)
    except RuntimeError as error:
        raise CheckError(f"{path.name} cannot be read: {error}") from None
    if warnings:
        raise CheckError(f"{path.name} cannot be read: {warnings[-1]}")

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError(f"{path.name} has no cell {top_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"{path.name} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path.name} has several top cells ({names}), name one with --top")
    return layout, tops[0]


def read_caught(layout, path):
    """Read a GDS file; the reader's warnings, which KLayout prints on stdout."""
    # The warnings would pass for figure lines, and a file that only reads
    # with warnings is damaged, so they are caught from the descriptor.
    libc = ctypes.CDLL(None)
    sys.stdout.flush()
    saved = os.dup(1)
    with tempfile.TemporaryFile() as caught:
        os.dup2(caught.fileno(), 1)
        try:
            layout.read(str(path))
        finally:
            libc.fflush(None)
            os.dup2(saved, 1)
            os.close(saved)
        caught.seek(0)
        text = caught.read().decode(errors="replace")
    return [line.strip() for line in text.splitlines() if line.strip()]


def flat_layers(layout, cell, numbers):
    regions = {}
    for number in numbers:
        index = layout.find_layer(*number)
        region = kdb.Region()
        if index is not None:
            region = kdb.Region(cell.begin_shapes_rec(index))
        regions[number] = region
    return regions


# -- LU.b ---------------------------------------------------------------------

def lu_b_violations(layers, chip, dbu):
    # Derived layers as the kit deck builds them (ihp-sg13g2.drc, common derivations).
    ring = max(1, round(0.001 / dbu))
    digisub_gap = layers[DIGISUB] - layers[DIGISUB].sized(-ring)
    pwell = chip - layers[PWELL_BLOCK] - layers[NWELL] - digisub_gap
    nactiv = layers[ACTIV] - (layers[PSD] + layers[NSD_BLOCK])
    ptap = layers[ACTIV] & layers[PSD] & pwell
    nact_fet = nactiv & pwell

    # A tie reaches only its own p-well. The deck takes an isolated p-well
    # for substrate, so its tie would cover N+ outside the ring and the
    # substrate's ties would cover N+ inside it.
    wells = isolated_wells(layers)
    outside = (nact_fet - wells) - tie_reach(ptap - wells, dbu)
    for well in wells.each():
        inside = kdb.Region(well)
        outside += (nact_fet & inside) - tie_reach(ptap & inside, dbu)

    # The deck only flags N+ shapes that miss the grown ties entirely. Here any
    # part left outside them fails, and every merged N+ shape with such a part
    # counts once.
    return nact_fet.merged().overlapping(outside).count()


def tie_reach(ties, dbu):
    # Grow the ties in octagon-limited steps like the deck, which keeps the
    # reach close to a true 20 um radius around corners.
    reach = ties
    step = round(TIE_STEP / dbu)
    for _ in range(round(TIE_REACH / TIE_STEP)):
        reach = reach.sized(step, OCTAGON)
    return reach


# -- Wide-metal spacing -------------------------------------------------------

def wide_space_markers(metal, space, width, run, dbu, exclude=None):
    # Opening by half the width keeps only the parts wider than the limit,
    # the same way the deck finds them. A line of exactly the limit vanishes.
    half = round(width / 2 / dbu)
    candidates = metal if exclude is None else metal - exclude
    wide = candidates.sized(-half).sized(half)

    # Run the check unshielded (transparent in the DRC language). Shielded, as
    # in the kit deck, each wide line hides behind its own metal edge and two
    # wide lines facing each other are never reported.
    pairs = metal.separation_check(wide, round(space / dbu),
                                   min_projection=round(run / dbu) + 1, shielded=False)
    return pairs.polygons()


def wide_space_violations(layers, dbu):
    counts = {}
    for figure, (layer, rules) in WIDE_RULES.items():
        # TM2.bR in the deck leaves inductor TopMetal2 out of the wide lines.
        exclude = layers[IND] if layer == TOPMETAL2 else None
        markers = kdb.Region()
        for space, width, run in rules:
            markers += wide_space_markers(layers[layer], space, width, run, dbu, exclude)

        # Merge the markers so that one gap breaking both the 1 um and the
        # 10 um rule counts once.
        counts[figure] = markers.merged().count()
    return counts


# -- Isolated p-wells ---------------------------------------------------------

def isolated_wells(layers):
    """Holes of the n-well that lie wholly on the n-buried layer."""
    holes = layers[NWELL].merged().holes()
    return holes.inside(layers[NBULAY].merged())


def label_points(layout, cell):
    """(text, metal, point) of every label on a metal's drawing or text purpose."""
    points = []
    for metal in METALS:
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(metal[0], datatype)
            if index is None:
                continue
            shapes = cell.begin_shapes_rec(index)
            shapes.shape_flags = kdb.Shapes.STexts
            while not shapes.at_end():
                text = shapes.shape().text.transformed(shapes.trans())
                points.append((text.string, metal, text.position()))
                shapes.next()
    return points


def inner_point(region):
    # The first trapezoid of a Manhattan region is a box, whose centre is
    # inside it. The pieces are held in a name while they are read, because
    # KLayout frees a temporary region under its iterator.
    pieces = region.decompose_trapezoids()
    boxes = [piece.bbox() for piece in pieces.each()]
    if not boxes:
        raise CheckError("an isolated p-well or its ring has no area to probe")
    return boxes[0].center()


def isolation_counts(layout, cell, layers):
    dbu = layout.dbu
    margin = max(1, round(PROBE / dbu))
    wells = isolated_wells(layers)
    rings = layers[NWELL].merged()

    # Conductors from the wells up to TopMetal2. Taps join a well to Cont:
    # n+ Activ in the n-well, p+ Activ in an isolated p-well. No other Activ
    # conducts, so no channel joins a source to its drain.
    conductors = {
        "ring": rings,
        "well": wells,
        "ntap": (layers[ACTIV] & rings) - layers[PSD],
        "ptap": layers[ACTIV] & layers[PSD] & wells,
    }
    for layer in STACK:
        conductors[f"{layer[0]}/{layer[1]}"] = layers[layer]

    net_of = kdb.LayoutToNetlist(cell.name, dbu)
    for name, region in conductors.items():
        net_of.register(region, name)
        net_of.connect(region)
    net_of.connect(conductors["ring"], conductors["ntap"])
    net_of.connect(conductors["well"], conductors["ptap"])
    for tap in ("ntap", "ptap"):
        net_of.connect(conductors[tap], layers[CONT])
    for lower, upper in zip(STACK, STACK[1:]):
        net_of.connect(layers[lower], layers[upper])
    net_of.extract_netlist()

    def net_id(region, point):
        net = net_of.probe_net(region, point)
        return None if net is None else net.cluster_id

    labelled = {RING_NET: set(), WELL_NET: set()}
    for text, metal, point in label_points(layout, cell):
        if text in labelled:
            labelled[text].add(net_id(layers[metal], point))

    # A ring or a well is tied when its net carries the label and every
    # label of that name sits on it, so a labelled piece apart from the
    # rest of its net fails too.
    ring_faults = well_faults = 0
    for well in list(wells.each()):
        inside = kdb.Region(well)
        band = (inside.sized(margin) - inside) & rings
        ring = net_id(rings, inner_point(band))
        tied = net_id(wells, inner_point(inside.sized(-margin)))
        ring_faults += labelled[RING_NET] != {ring}
        well_faults += labelled[WELL_NET] != {tied}

    # p-well over the buried layer that no closed ring holds
    exposed = (layers[NBULAY] - rings) - wells
    ring_faults += exposed.merged().count()

    return {
        "isolation_boxes": wells.count(),
        "isolation_ring_violations": ring_faults,
        "isolation_well_violations": well_faults,
    }


# -- Main ---------------------------------------------------------------------

def measure(argv):
    parser = Parser(description="LU.b and wide-metal spacing counts of a GDS layout")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", help="cell to check (default: the single top cell)")
    args = parser.parse_args(argv)

    layout, cell = load(args.gds, args.top)
    wanted = {ACTIV, PSD, NSD_BLOCK, NWELL, NBULAY, PWELL_BLOCK, DIGISUB, IND} | set(MEASURED) | set(STACK)
    layers = flat_layers(layout, cell, wanted)
    if all(layers[number].is_empty() for number in MEASURED):
        names = ", ".join(f"{layer}/{datatype}" for layer, datatype in MEASURED)
        raise CheckError(f"cell {cell.name} has no shapes on the checked layers ({names})")

    dbu = layout.dbu
    chip = kdb.Region(cell.bbox())
    per_metal = wide_space_violations(layers, dbu)

    figures = {
        "lu_b_violations": lu_b_violations(layers, chip, dbu),
        "wide_space_violations": sum(per_metal.values()),
    }
    for figure, count in per_metal.items():
        figures[f"wide_space_{figure}"] = count
    figures.update(isolation_counts(layout, cell, layers))
    return figures


def main(argv=None):
    try:
        figures = measure(argv)
    except (CheckError, OSError) as error:
        reason = " ".join(str(error).split())
        print(f"rules.py: {reason}", file=sys.stderr)
        sys.exit(1)
    for name, count in figures.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    main()
