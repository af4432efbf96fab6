# -----------------------------------------------------------------------------
# test_layout_rules.py  Known-answer tests of the layout rule counts
# -----------------------------------------------------------------------------
import json
import random
import re
import struct
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT

SCRIPT   = ROOT / "layout" / "rules.py"
CASES    = json.loads((ROOT / "tests" / "cases" / "layout" / "cases.json").read_text())["cases"]
FIGURE   = re.compile(r"([a-z0-9_]+) = (\d+)")
REQUIRED = ["lu_b_violations", "wide_space_violations"]
ISOLATION = ["isolation_boxes", "isolation_ring_violations", "isolation_well_violations"]
DBU      = 0.001            # um

# Kit layer numbers, kept apart from the script so that a wrong number fails.
LAYERS = {
    "Activ":      (1, 0),
    "Cont":       (6, 0),
    "nSDBlock":   (7, 21),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "IND":        (27, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "nBuLay":     (32, 0),
    "PWellBlock": (46, 21),
    "Metal4":     (50, 0),
    "Metal5":     (67, 0),
    "TopMetal2":  (134, 0),
    "prBoundary": (189, 4),
}
TEXTS = {"Metal1": (8, 25)}


# -- Layout writer ------------------------------------------------------------

def add_boxes(layout, cell, shapes):
    for name, boxes in shapes.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            cell.shapes(index).insert(kdb.DBox(*box))


def write_case(path, case):
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    add_boxes(layout, top, case["shapes"])
    for name, labels in case.get("labels", {}).items():
        index = layout.layer(*TEXTS[name])
        for text, x, y in labels:
            top.shapes(index).insert(kdb.DText(text, x, y))

    for name, shapes in case.get("cells", {}).items():
        add_boxes(layout, layout.create_cell(name), shapes)
    for name, x, y in case.get("instances", []):
        child = layout.cell(name).cell_index()
        top.insert(kdb.DCellInstArray(child, kdb.DTrans(x, y)))

    layout.write(str(path))
    return path


def run_rules(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout, result.stderr


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        figures[match.group(1)] = int(match.group(2))
    return figures


def assert_fails(status, stdout, stderr, reason):
    assert status != 0
    assert stdout == ""
    assert stderr.strip() and "\n" not in stderr.strip()
    assert reason in stderr


# -- Known answers ------------------------------------------------------------

@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_counts(tmp_path, case):
    gds = write_case(tmp_path / f"{case['name']}.gds", case)
    status, stdout, stderr = run_rules(gds)
    assert status == 0, stderr

    figures = figures_of(stdout)
    assert list(figures)[:2] == REQUIRED
    assert set(ISOLATION) <= set(figures)
    for name, value in figures.items():
        assert value == case["expect"].get(name, 0), name


def test_per_metal_counts_add_up(tmp_path):
    case = next(case for case in CASES if case["name"] == "two_metals")
    figures = figures_of(run_rules(write_case(tmp_path / "two.gds", case))[1])
    per_metal = [value for name, value in figures.items() if name.startswith("wide_space_") and name != "wide_space_violations"]
    assert sum(per_metal) == figures["wide_space_violations"]


# -- Isolated p-well ----------------------------------------------------------

def isolation_case(name):
    return next(case for case in CASES if case["name"] == name)


@pytest.mark.parametrize("name, ring", [("iso_tied", 0), ("iso_ring_floating", 1), ("iso_ring_on_out", 1)])
def test_ring_tie(tmp_path, name, ring):
    status, stdout, stderr = run_rules(write_case(tmp_path / f"{name}.gds", isolation_case(name)))
    assert status == 0, stderr
    figures = figures_of(stdout)
    assert figures["isolation_boxes"] == 1
    assert figures["isolation_ring_violations"] == ring
    assert figures["isolation_well_violations"] == 0


def test_ring_moved_off_the_rail(tmp_path):
    case = isolation_case("iso_tied")
    shapes = dict(case["shapes"], Metal1=[box for box in case["shapes"]["Metal1"] if box != [5, -2, 6, 0.3]])
    figures = figures_of(run_rules(write_case(tmp_path / "moved.gds", dict(case, shapes=shapes)))[1])
    assert figures["isolation_ring_violations"] == 1


def test_truncated_isolation_case(tmp_path):
    data = write_case(tmp_path / "whole.gds", isolation_case("iso_tied")).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) * 2 // 3])
    assert_fails(*run_rules(path), "cannot be read")


def test_garbled_isolation_case(tmp_path):
    data = bytearray(write_case(tmp_path / "whole.gds", isolation_case("iso_tied")).read_bytes())
    data[4:] = random.Random(11).randbytes(len(data) - 4)
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(data))
    assert_fails(*run_rules(path), "cannot be read")


def test_reader_warning_fails(tmp_path):
    # An odd-length LIBNAME record reads with a warning and no error.
    data = write_case(tmp_path / "whole.gds", isolation_case("iso_tied")).read_bytes()
    records, position = [], 0
    while position < len(data):
        length, kind = struct.unpack(">HH", data[position:position + 4])
        record = data[position:position + length]
        if kind == 0x0206:
            name = record[4:].rstrip(b"\0")
            record = struct.pack(">HH", 4 + len(name), kind) + name
        records.append(record)
        position += length
    path = tmp_path / "odd_record.gds"
    path.write_bytes(b"".join(records))
    assert_fails(*run_rules(path), "Odd record length")


# -- Cell selection -----------------------------------------------------------

@pytest.fixture
def two_tops(tmp_path):
    layout = kdb.Layout()
    layout.dbu = DBU
    add_boxes(layout, layout.create_cell("lna_core"), {"Metal1": [[0, 0, 5, 0.5], [0, 0.7, 5, 1.2]]})
    add_boxes(layout, layout.create_cell("spare"), {"Metal1": [[0, 0, 5, 0.5]]})
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    return path


def test_several_tops_need_a_name(two_tops):
    assert_fails(*run_rules(two_tops), "several top cells")


def test_named_top_is_checked(two_tops):
    status, stdout, stderr = run_rules(two_tops, "--top", "lna_core")
    assert status == 0, stderr
    assert figures_of(stdout)["wide_space_violations"] == 1

    status, stdout, stderr = run_rules(two_tops, "--top", "spare")
    assert status == 0, stderr
    assert figures_of(stdout)["wide_space_violations"] == 0


def test_unknown_top(two_tops):
    assert_fails(*run_rules(two_tops, "--top", "nokit"), "no cell nokit")


# -- Inputs that cannot be checked --------------------------------------------

def test_missing_file(tmp_path):
    assert_fails(*run_rules(tmp_path / "absent.gds"), "does not exist")


def test_random_bytes(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_fails(*run_rules(path), "not a GDS file")


def test_truncated_gds(tmp_path):
    case = next(case for case in CASES if case["name"] == "clean")
    data = write_case(tmp_path / "whole.gds", case).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    assert_fails(*run_rules(path), "cannot be read")


def test_no_cells(tmp_path):
    path = tmp_path / "no_cells.gds"
    kdb.Layout().write(str(path))
    assert_fails(*run_rules(path), "no top cell")


def test_empty_layout(tmp_path):
    path = write_case(tmp_path / "empty.gds", {"shapes": {}})
    assert_fails(*run_rules(path), "no shapes")


def test_unchecked_layers_only(tmp_path):
    case = {"shapes": {"prBoundary": [[0, 0, 50, 50]], "NWell": [[0, 0, 10, 10]], "pSD": [[0, 0, 1, 1]]}}
    path = write_case(tmp_path / "outline.gds", case)
    assert_fails(*run_rules(path), "no shapes")


def test_no_arguments():
    assert_fails(*run_rules(), "required")
