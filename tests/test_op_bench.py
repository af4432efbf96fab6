# -----------------------------------------------------------------------------
# test_op_bench.py  The op bench's reference probe against the bias
# -----------------------------------------------------------------------------
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIZE = re.compile(r"\bw=(\S+)\s+l=(\S+)")


def reference_units(text):
    """Sizes of RB's units in lna_bias, in order."""
    return [SIZE.search(line).groups() for line in text.splitlines() if re.match(r"XRB\d+ ", line)]


def probe(text):
    """The probe unit's size and the unit count in the op bench's reference."""
    line = next(line for line in text.splitlines() if line.startswith("XRR "))
    count = re.search(r"let iref_ua\s+=.*\(\s*(\d+)\s*\*\s*v\(rr\)", text)
    return SIZE.search(line).groups(), int(count.group(1))


def test_probe_matches_the_reference_resistor():
    # op.sp divides the drop across RB by its unit count times one probe unit.
    units = reference_units((ROOT / "spice" / "lna_bias.spice").read_text())
    size, count = probe((ROOT / "benches" / "op.sp").read_text())
    assert len(units) == count == 20
    assert set(units) == {size}


def test_a_refitted_unit_is_seen():
    text = (ROOT / "spice" / "lna_bias.spice").read_text().replace("l=10.87u", "l=10.9u", 1)
    size, _ = probe((ROOT / "benches" / "op.sp").read_text())
    assert set(reference_units(text)) != {size}
