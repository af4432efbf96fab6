# -----------------------------------------------------------------------------
# nf_sweep.py  Noise figure against frequency
# -----------------------------------------------------------------------------
import argparse
from pathlib import Path

from post.common import run
from post.noise import F_NOISE, bench_temperature, curve
from post.sparams import value_at, worst_in_band

# -- Command line -------------------------------------------------------------

def measure(argv):
    parser = argparse.ArgumentParser(prog="post.nf_sweep")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--source-resistor", required=True)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args(argv)

    freq, nf_db = curve(args.rundir, args.source_resistor, bench_temperature(args.temp))
    return {
        "nf_1ghz_db": value_at(freq, nf_db, F_NOISE),
        "nf_band_db": worst_in_band(freq, nf_db, max),
    }


def main(argv=None):
    run("post.nf_sweep", measure, argv)


if __name__ == "__main__":
    main()
