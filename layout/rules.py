# -----------------------------------------------------------------------------
# rules.py  Latch-up tie distance and wide-metal spacing checks
# -----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as kdb

GDS_HEADER = b"\x00\x06\x00\x02"


# -- Kit layers (GDS layer, datatype) -----------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
IND         = (27, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4      = (50, 0)
DIGISUB     = (60, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)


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
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path.name} cannot be read: {error}") from None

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

    # Grow the ties in octagon-limited steps like the deck, which keeps the
    # reach close to a true 20 um radius around corners.
    reach = ptap
    step = round(TIE_STEP / dbu)
    for _ in range(round(TIE_REACH / TIE_STEP)):
        reach = reach.sized(step, OCTAGON)

    # The deck only flags N+ shapes that miss the grown ties entirely. Here any
    # part left outside them fails, and every merged N+ shape with such a part
    # counts once.
    outside = nact_fet - reach
    return nact_fet.merged().overlapping(outside).count()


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


# -- Main ---------------------------------------------------------------------

def measure(argv):
    parser = Parser(description="LU.b and wide-metal spacing counts of a GDS layout")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", help="cell to check (default: the single top cell)")
    args = parser.parse_args(argv)

    layout, cell = load(args.gds, args.top)
    wanted = {ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB, IND} | set(MEASURED)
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
