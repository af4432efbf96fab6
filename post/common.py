# -----------------------------------------------------------------------------
# common.py  Shared file readers and figure reporting
# -----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np


# -- Reading ------------------------------------------------------------------

def read_columns(path, real_names=(), complex_names=()):
    """Vectors of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name.

    A real vector fills one column and a complex vector two adjacent columns
    (real and imaginary part) under the same name.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path.name} is empty")
    header = [name.lower() for name in lines[0].split()]

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"{path.name} line {number} is not a row of numbers") from None
        if len(row) != len(header):
            raise ValueError(f"{path.name} line {number} has {len(row)} columns, the header {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path.name} holds fewer than two rows of data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path.name} contains NaN or infinite values")

    vectors = {}
    for name, width in [(name, 1) for name in real_names] + [(name, 2) for name in complex_names]:
        where = [index for index, field in enumerate(header) if field == name.lower()]
        if not where:
            raise ValueError(f"{path.name} has no column {name}")
        if len(where) != width or where[-1] - where[0] != width - 1:
            kind = "real" if width == 1 else "complex"
            raise ValueError(f"{path.name} column {name} is not one {kind} vector")
        columns = table[:, where]
        vectors[name] = columns[:, 0] if width == 1 else columns[:, 0] + 1j * columns[:, 1]
    return vectors


def check_increasing(scale, name):
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{name} is not strictly increasing")


def read_number(path):
    path = Path(path)
    fields = path.read_text().split()
    if len(fields) != 1:
        raise ValueError(f"{path.name} should hold exactly one number")
    try:
        value = float(fields[0])
    except ValueError:
        raise ValueError(f"{path.name} does not hold a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path.name} holds {fields[0]}")
    return value


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def spice_number(text):
    """A number as SPICE writes it, with an optional scale suffix (1u, 2.5meg)."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


# -- Run folders --------------------------------------------------------------

RUN_TITLE = "* run at "


def run_conditions(rundir):
    """Process, supply and temperature of a signoff run, from its deck's title."""
    path = Path(rundir) / "run.sp"
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(RUN_TITLE) or not lines[0][len(RUN_TITLE):].strip():
        raise ValueError(f"{path} does not begin with a title '{RUN_TITLE}...'")
    return lines[0][len(RUN_TITLE):].strip()


def run_temperature(rundir):
    path = Path(rundir) / "run.sp"
    cards = [line.split() for line in path.read_text().splitlines() if line.lower().startswith(".temp")]
    if len(cards) != 1 or len(cards[0]) != 2:
        raise ValueError(f"{path} should hold exactly one '.temp' card with one value")
    try:
        celsius = spice_number(cards[0][1])
    except ValueError:
        raise ValueError(f"{path} sets a temperature of {cards[0][1]!r}") from None
    if not math.isfinite(celsius) or celsius <= -273.15:
        raise ValueError(f"{path} sets a temperature of {cards[0][1]} C")
    return celsius


def check_extracted(rundir, cell):
    """Fail unless the run simulated the cell from its extraction."""
    path = Path(rundir) / "cells.spice"
    if f"* {cell}, extracted by the project" not in path.read_text().splitlines():
        raise ValueError(f"{path} holds no extraction of {cell}, so the run simulated its schematic")


def subcircuit_nets(path, name):
    """Every node name on the element lines of one subcircuit in a netlist."""
    path = Path(path)
    body, inside = [], False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            if inside or body:
                raise ValueError(f"{path.name} defines {name} twice")
            inside = True
            body.append(fields[2:])
        elif inside and keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("+"):
            body.append(([keyword[1:]] if keyword[1:] else []) + fields[1:])
        elif inside and not keyword.startswith("."):
            body.append(fields[1:])
    if inside:
        raise ValueError(f"{path.name} does not end {name}")
    if not body:
        return None
    return {field.lower() for fields in body for field in fields if "=" not in field}


def check_nets(rundir, name, nets):
    """Fail unless the subcircuit that the run simulated has every net named.

    An element that a bench attaches to a missing inner net makes a new node
    and no error, so a bench that touches inner nets checks them first.
    """
    found = None
    for file in ("cells.spice", "run.sp"):
        path = Path(rundir) / file
        if path.exists():
            nodes = subcircuit_nets(path, name)
            if nodes is not None:
                if found is not None:
                    raise ValueError(f"the run defines {name} in more than one file")
                found = nodes
    if found is None:
        raise ValueError(f"the run's netlist has no subcircuit {name}")
    missing = [net for net in nets if net.lower() not in found]
    if missing:
        raise ValueError(f"{name} in the run's netlist has no net {', '.join(missing)}")


# -- Reporting ----------------------------------------------------------------

def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(program, measure, argv):
    """Print the figures of measure(argv), or a one-line reason and exit 1."""
    try:
        figures = measure(argv)
        report(figures)
    except (OSError, ValueError) as error:
        reason = " ".join(str(error).split())
        print(f"{program}: {reason}", file=sys.stderr)
        sys.exit(1)
