# -----------------------------------------------------------------------------
# touchstone.py  Touchstone file of one corner's sp run
# -----------------------------------------------------------------------------
import argparse
import re
from pathlib import Path

from post.common import check_extracted, run, run_conditions
from post.sparams import Z0, load_network

CELLS       = ("lna_core", "lna_bias")
CORNER_NAME = re.compile(r"[a-z0-9_]+")


def header(corner, conditions):
    return "\n".join([
        f" lna at corner {corner} ({conditions})",
        f" {' and '.join(CELLS)} simulated from their extracted layouts, Lg, Cin and Cout from their schematics",
        f" S-parameters of benches/sp.sp, {Z0:g} ohm reference",
    ])


def write(rundir, corner, out):
    if not CORNER_NAME.fullmatch(corner):
        raise ValueError(f"{corner!r} is not a corner name")
    for cell in CELLS:
        check_extracted(rundir, cell)
    conditions = run_conditions(rundir)
    network = load_network(rundir)

    network.comments = header(corner, conditions)
    out.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(filename=str(out))
    return {"points": len(network.f)}


# -- Command line -------------------------------------------------------------

def measure(argv):
    parser = argparse.ArgumentParser(prog="post.touchstone")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    if args.out.suffix != ".s2p":
        raise ValueError(f"{args.out} does not end in .s2p")

    # An earlier file is removed first, so a failed run leaves none behind.
    args.out.unlink(missing_ok=True)
    return write(args.rundir, args.corner, args.out)


def main(argv=None):
    run("post.touchstone", measure, argv)


if __name__ == "__main__":
    main()
