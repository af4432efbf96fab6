# -----------------------------------------------------------------------------
# noise.py  Noise figure, matching device share and cancellation depth
# -----------------------------------------------------------------------------
import argparse
import math
import os
import re
from pathlib import Path

import numpy as np

from post.common import check_increasing, read_columns, run
from post.sparams import worst_in_band

F_NOISE   = 1e9             # Hz
T_REF     = 290.0           # K
KELVIN    = 273.15
WIDTH_TOL = 0.01

MOS_LINE = re.compile(
    r"\s*\d+\s*:\s*([^.\s]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S*sg13g2_lv_[np]mos\S*)(.*)")
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


# -- Reading ------------------------------------------------------------------

def read_mos(path):
    """MOS devices of a `listing expand` output as dicts."""
    devices = []
    for line in Path(path).read_text().splitlines():
        match = MOS_LINE.match(line.lower())
        if not match:
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        parameters = dict(PARAMETER.findall(rest))
        try:
            width = float(parameters["w"]) * float(parameters.get("mult", "1"))
        except (KeyError, ValueError):
            raise ValueError(f"{path.name}: no readable w or mult on {name}") from None
        devices.append({"name": name, "drain": drain, "gate": gate, "source": source, "width": width})
    return devices


def read_noise(path, frequency=F_NOISE):
    """Entries of `print all` as (name, value) pairs, repeats kept."""
    path = Path(path)
    entries = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.rpartition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name.strip() or not math.isfinite(value) or value < 0:
            raise ValueError(f"{path.name} line {number} is not 'name = density'")
        entries.append((name.strip().lower(), value))

    found = entry(entries, "frequency", path)
    if not math.isclose(found, frequency, rel_tol=1e-6):
        raise ValueError(f"{path.name} is at {found:g} Hz, not {frequency:g} Hz")
    return entries


def entry(entries, name, path):
    values = [value for key, value in entries if key == name]
    if not values:
        raise ValueError(f"{path.name} has no entry {name}")
    if len(values) > 1:
        raise ValueError(f"{path.name} has {len(values)} entries {name}")
    return values[0]


# -- Figures ------------------------------------------------------------------

def matching_devices(devices, gate, drain, width):
    # Either channel side can sit on the drain net, depending on the extractor.
    chosen = [device for device in devices
              if device["gate"] == gate and drain in (device["drain"], device["source"])]
    found = sum(device["width"] for device in chosen)
    if abs(found - width) > WIDTH_TOL * width:
        raise ValueError(f"matching devices on gate {gate} and drain {drain} are {found:g} m wide, "
                         f"expected {width:g} m")
    return [device["name"] for device in chosen]


def cut_nets(values):
    """Nets of repeated --cut options, each a net or a comma list."""
    nets = []
    for value in values:
        for net in value.split(","):
            net = net.strip().lower()
            if not net:
                raise ValueError(f"--cut {value!r} holds an empty net name")
            if net in nets:
                raise ValueError(f"the cut net {net} is given twice")
            nets.append(net)
    return nets


def check_cut(devices, nets, gate):
    # ngspice makes a new dangling node for an unknown net, so a cut that
    # misses the circuit would leave the cancellation figure at 0 dB.
    for net in nets:
        if net == gate:
            raise ValueError(f"the cut net {net} is the matching device's gate")
        if not any(device["gate"] == net for device in devices):
            raise ValueError(f"the cut net {net} is no MOS gate in the listing")


def noise_factor(total, source, celsius):
    """Noise factor from the output noise densities of everything and of the source."""
    # The source resistor is simulated at the bench temperature, so refer it to 290 K.
    source_ref = source ** 2 * T_REF / (celsius + KELVIN)
    return (total ** 2 - source ** 2 + source_ref) / source_ref


def device_noise(entries, names, path):
    return math.sqrt(sum(entry(entries, "onoise_" + name, path) ** 2 for name in names))


def figures(rundir, gate, drain, cuts, resistor, width, celsius):
    closed_path, cut_path = rundir / "noise.txt", rundir / "noise_cut.txt"
    devices = read_mos(rundir / "listing.txt")
    names = matching_devices(devices, gate.lower(), drain.lower(), width)
    check_cut(devices, cuts, gate.lower())
    closed, cut = read_noise(closed_path), read_noise(cut_path)

    total = entry(closed, "onoise_spectrum", closed_path)
    source = entry(closed, "onoise_" + resistor.lower(), closed_path)
    if not 0 < source <= total:
        raise ValueError(f"source noise {source:g} is not within the total {total:g}")

    factor = noise_factor(total, source, celsius)

    matching = device_noise(closed, names, closed_path)
    matching_cut = device_noise(cut, names, cut_path)
    if matching == 0 or matching_cut == 0:
        raise ValueError("the matching device shows no noise")

    return {
        "nf_db":        10 * math.log10(factor),
        "m1_share_pct": 100 * matching ** 2 / total ** 2,
        "cancel_db":    20 * math.log10(matching_cut / matching),
    }


# -- Noise figure sweep ------------------------------------------------------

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

def bench_temperature(celsius=None):
    """The given temperature, or signoff's SIGNOFF_TEMP when none is given."""
    if celsius is None:
        text = os.environ.get("SIGNOFF_TEMP")
        if text is None:
            raise ValueError("no temperature: give --temp or set SIGNOFF_TEMP")
        try:
            celsius = float(text)
        except ValueError:
            raise ValueError(f"SIGNOFF_TEMP={text!r} is not a number") from None
    if not math.isfinite(celsius) or celsius + KELVIN <= 0:
        raise ValueError(f"temperature {celsius} C is not physical")
    return celsius


def measure(argv):
    parser = argparse.ArgumentParser(prog="post.noise")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--gate", required=True)
    parser.add_argument("--drain", required=True)
    parser.add_argument("--cut", action="append", required=True)
    parser.add_argument("--source-resistor", required=True)
    parser.add_argument("--width", type=float, required=True)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args(argv)

    celsius = bench_temperature(args.temp)
    if not args.width > 0:
        raise ValueError("--width must be positive")

    cuts = cut_nets(args.cut)
    result = figures(args.rundir, args.gate, args.drain, cuts, args.source_resistor, args.width, celsius)

    freq, nf_db = curve(args.rundir, args.source_resistor, celsius)
    result["nf_band_db"] = worst_in_band(freq, nf_db, max)
    return result


def main(argv=None):
    run("post.noise", measure, argv)


if __name__ == "__main__":
    main()
