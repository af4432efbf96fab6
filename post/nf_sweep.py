# -----------------------------------------------------------------------------
# nf_sweep.py  Noise figure against frequency
# -----------------------------------------------------------------------------
import argparse
from pathlib import Path

import numpy as np

from post.common import check_increasing, read_columns, run
from post.noise import F_NOISE, bench_temperature, noise_factor
from post.sparams import value_at, worst_in_band

SWEEP_FILE = "noise_sweep.txt"


def read_sweep(path, resistor):
    """Frequency, total output noise and the source resistor's share (V/sqrt(Hz))."""
    path = Path(path)
    source_name = "onoise_" + resistor.lower()
    vectors = read_columns(path, ["frequency", "onoise_spectrum", source_name])
    freq, total, source = vectors["frequency"], vectors["onoise_spectrum"], vectors[source_name]
    check_increasing(freq, "frequency")

    outside = (source <= 0) | (source > total)
    if outside.any():
        raise ValueError(f"{path.name}: the source noise is not within the total "
                         f"at {freq[outside][0]:g} Hz")
    return freq, total, source


def noise_figure_db(total, source, celsius):
    return 10 * np.log10(noise_factor(total, source, celsius))


def curve(rundir, resistor, celsius):
    freq, total, source = read_sweep(Path(rundir) / SWEEP_FILE, resistor)
    return freq, noise_figure_db(total, source, celsius)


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
