# -----------------------------------------------------------------------------
# touchstone.py  Touchstone file of one corner's sp run
# -----------------------------------------------------------------------------
import argparse
import re
from pathlib import Path

from post.common import check_extracted, run, run_conditions
from post.sparams import Z0, load_network

CELLS       = ("lna_core", "lna_bias", "lna_step")
CORNER_NAME = re.compile(r"[a-z0-9_]+")

# run files, bench and gain-step state of each --state
STATES = {
    "sp":   ("sp",   "benches/sp.sp",   "full gain (STEP = 0, STEPB = 1)"),
    "full": ("full", "benches/step.sp", "full gain (STEP = 0, STEPB = 1)"),
    "step": ("step", "benches/step.sp", "the gain step (STEP = 1, STEPB = 0)"),
}


def header(corner, conditions, state="sp"):
    _, bench, name = STATES[state]
    return "\n".join([
        f" lna at corner {corner} ({conditions})",
        f" {', '.join(CELLS[:-1])} and {CELLS[-1]} simulated from their extracted layouts, Lg and Cin from their schematics",
        f" S-parameters of {bench}, {Z0:g} ohm reference",
        f" in {name}",
    ])


def write(rundir, corner, out, state="sp"):
    if not CORNER_NAME.fullmatch(corner):
        raise ValueError(f"{corner!r} is not a corner name")
    if state not in STATES:
        raise ValueError(f"{state!r} is not a state ({', '.join(STATES)})")
    for cell in CELLS:
        check_extracted(rundir, cell)
    conditions = run_conditions(rundir)
    network = load_network(rundir, STATES[state][0])

    network.comments = header(corner, conditions, state)
    out.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(filename=str(out))
    return {"points": len(network.f)}


# -- Command line -------------------------------------------------------------

def measure(argv):
    parser = argparse.ArgumentParser(prog="post.touchstone")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--state", default="sp",
                        help="sp: the sp bench's run; full or step: that state of the step bench's run")
    args = parser.parse_args(argv)
    if args.out.suffix != ".s2p":
        raise ValueError(f"{args.out} does not end in .s2p")

    # An earlier file is removed first, so a failed run leaves none behind.
    args.out.unlink(missing_ok=True)
    return write(args.rundir, args.corner, args.out, args.state)


def main(argv=None):
    run("post.touchstone", measure, argv)


if __name__ == "__main__":
    main()
