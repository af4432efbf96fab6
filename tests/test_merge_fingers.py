# -----------------------------------------------------------------------------
# test_merge_fingers.py  Tests of the finger merge on extracted netlists
# -----------------------------------------------------------------------------
import runpy
import subprocess
import sys

import pytest

from conftest import ROOT
from post.common import spice_number

SCRIPT  = ROOT / "layout" / "merge_fingers.py"
CASES   = ROOT / "tests" / "cases" / "layout"
FIXTURE = ROOT / "tests" / "fixtures" / "layout" / "fingers_extracted.spice"
BENCH   = ROOT / "benches" / "device_cap_fingers.spice"
MOS     = {"sg13_lv_nmos", "sg13_lv_pmos", "nch"}
REL     = 1e-9

# cfrw of sg13g2_moslv_parm.lib at rfmode 0, F per um of finger width
KIT_FRINGE = {"sg13_lv_nmos": 2e-16, "sg13_lv_pmos": 1e-16}


# -- Helpers ------------------------------------------------------------------

def merge(tmp_path, source, name="merged.spice"):
    output = tmp_path / name
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(output)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result, output


def merged_text(tmp_path, source):
    result, output = merge(tmp_path, source)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return output.read_text()


def cards(text):
    """Logical lines with continuations joined, comments left out."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    return joined


def transistors(text):
    devices = []
    for card in cards(text):
        words = card.split()
        head = [word for word in words if "=" not in word]
        if head[0][0].lower() not in "xm" or head[-1].lower() not in MOS:
            continue
        parameters = {}
        for word in words[len(head):]:
            key, value = word.split("=")
            parameters[key.lower()] = spice_number(value)
        devices.append({"name": head[0], "nets": head[1:5], "model": head[5], **parameters})
    return devices


def is_fringe(card):
    return card.split()[0].lower().endswith(("_fringe_drain", "_fringe_source"))


def plain(text):
    """Every card that is no MOS device or fringe capacitor, in order."""
    return [card for card in cards(text) if card.split()[0][0].lower() in "crx"
            and not any(word.lower() in MOS for word in card.split()) and not is_fringe(card)]


def fringe(text):
    """Fringe capacitors as (gate, other net, farads), sorted."""
    return sorted((card.split()[1], card.split()[2], round(spice_number(card.split()[3]), 24))
                  for card in cards(text) if is_fringe(card))


def lost_fringe(text):
    """Merged kit cards without both fringe capacitors of their other fingers.

    A card of ng above 1 is taken as merged from one-finger devices, as
    Magic writes them, so it needs C<name>_fringe_drain and _source between
    its gate and each side, of cfrw times the finger width times ng - 1.
    """
    capacitors = {}
    for card in cards(text):
        words = card.split()
        if words[0][0].lower() == "c":
            capacitors[words[0].lower()] = ({words[1].lower(), words[2].lower()}, spice_number(words[3]))

    lost = []
    for device in transistors(text):
        if device["name"][0].lower() != "x" or device.get("ng", 1) < 2:
            continue
        farads = KIT_FRINGE[device["model"]] * device["w"] / device["ng"] * 1e6 * (device["ng"] - 1)
        drain, gate, source, _ = [net.lower() for net in device["nets"]]
        for side, net in (("drain", drain), ("source", source)):
            found = capacitors.get(f"{device['name'].lower()}_fringe_{side}".replace("x", "cx", 1))
            if net != gate and (found is None or found[0] != {gate, net}
                                or found[1] != pytest.approx(farads, rel=1e-6)):
                lost.append(device["name"])
                break
    return lost


def side_view(device):
    # The same device whichever way round drain and source are written.
    drain, gate, source, bulk = device["nets"]
    sides = sorted([(drain, round(device.get("ad", 0) * 1e12, 6), round(device.get("pd", 0) * 1e6, 6)),
                    (source, round(device.get("as", 0) * 1e12, 6), round(device.get("ps", 0) * 1e6, 6))])
    return (device["model"], gate, bulk, tuple(sides), round(device["w"] * 1e6, 6),
            round(device["l"] * 1e6, 6), device.get("ng", device.get("nf", 1)))


def reversed_devices(text):
    """The netlist with the card order inside each subcircuit reversed."""
    lines, body = [], []
    for card in cards(text):
        word = card.split()[0].lower()
        if word == ".subckt":
            lines.append(card)
        elif word == ".ends":
            lines.extend(reversed(body))
            lines.append(card)
            body = []
        else:
            body.append(card)
    return "\n".join(lines) + "\n"


# -- Extracted netlist --------------------------------------------------------

def test_extracted_fingers_merge(tmp_path):
    before = transistors(FIXTURE.read_text())
    assert len(before) == 6

    text = merged_text(tmp_path, FIXTURE)
    after = {device["model"]: device for device in transistors(text)}
    assert len(transistors(text)) == 2
    nmos, pmos = after["sg13_lv_nmos"], after["sg13_lv_pmos"]
    assert nmos["w"] == pytest.approx(4e-6, rel=REL) and nmos["ng"] == 4
    assert pmos["w"] == pytest.approx(2e-6, rel=REL) and pmos["ng"] == 2
    assert nmos["l"] == pytest.approx(0.13e-6, rel=REL)
    assert nmos["pre_layout"] == 0


def test_extracted_diffusions_match_the_kit_formula(tmp_path):
    # X0 is written source first, so its ad is the outer diffusion: w/ng * (2 z1 + z2)
    # and w/ng * z2/2 * ng for the inner one, with z1 = 0.34u and z2 = 0.38u.
    text = merged_text(tmp_path, FIXTURE)
    nmos = next(device for device in transistors(text) if device["model"] == "sg13_lv_nmos")
    assert nmos["name"] == "X0" and nmos["nets"] == ["sn", "gn", "dn", "vss"]
    assert nmos["ad"] == pytest.approx(1.06e-12, rel=REL)
    assert nmos["as"] == pytest.approx(0.76e-12, rel=REL)
    assert nmos["pd"] == pytest.approx(8.12e-6, rel=REL)
    assert nmos["ps"] == pytest.approx(5.52e-6, rel=REL)


def test_extracted_totals_kept(tmp_path):
    # A reversed finger moves area between as and ad, so only their sums are kept.
    before = transistors(FIXTURE.read_text())
    after = transistors(merged_text(tmp_path, FIXTURE))
    for keys in (["w"], ["as", "ad"], ["ps", "pd"]):
        total = sum(device[key] for device in before for key in keys)
        assert sum(device[key] for device in after for key in keys) == pytest.approx(total, rel=REL)


def test_extracted_capacitors_and_resistors_untouched(tmp_path):
    original = FIXTURE.read_text()
    text = merged_text(tmp_path, FIXTURE)
    assert plain(text) == plain(original)
    assert sum(card.startswith("C") for card in plain(text)) == 41
    assert len(fringe(text)) == 4
    assert cards(text)[0] == cards(original)[0]
    assert cards(text)[-1] == cards(original)[-1] == ".ends fingers"


def test_extracted_order_does_not_matter(tmp_path):
    forward = merged_text(tmp_path, FIXTURE)
    backward_input = tmp_path / "backward.spice"
    backward_input.write_text(reversed_devices(FIXTURE.read_text()))
    backward = merged_text(tmp_path, backward_input)
    assert sorted(map(side_view, transistors(forward))) == sorted(map(side_view, transistors(backward)))
    assert sorted(plain(forward)) == sorted(plain(backward))
    assert fringe(forward) == fringe(backward)


def test_header_names_script_and_input(tmp_path):
    text = merged_text(tmp_path, FIXTURE)
    first = text.splitlines()[0]
    assert first.startswith("* Generated by layout/merge_fingers.py from ")
    assert str(FIXTURE) in first
    assert first.endswith("6 MOS fingers merged into 2 devices, 4 capacitors added for the fringe of the merged fingers")
    assert "* fingers, extracted by Magic" in text.splitlines()


# -- Gate capacitance ---------------------------------------------------------

def test_extracted_merged_cards_keep_the_fringe(tmp_path):
    text = merged_text(tmp_path, FIXTURE)
    assert lost_fringe(text) == []
    assert all(device["pre_layout"] == 0 for device in transistors(text))
    assert fringe(text) == [("gn", "dn", 6e-16), ("gn", "sn", 6e-16), ("gp", "dp", 1e-16), ("gp", "sp", 1e-16)]


def test_four_fingers_fringe(tmp_path):
    text = merged_text(tmp_path, CASES / "four_fingers.spice")
    assert lost_fringe(text) == []
    assert [card for card in cards(text) if is_fringe(card)] == [
        "CX0_fringe_drain g d 6e-16", "CX0_fringe_source g s 6e-16"]
    assert transistors(text)[0]["pre_layout"] == 0


def test_bench_fingers_merge_into_m1(tmp_path):
    text = merged_text(tmp_path, BENCH)
    devices = transistors(text)
    assert len(devices) == 1
    device = devices[0]
    assert device["w"] == pytest.approx(200e-6, rel=REL) and device["ng"] == 40
    assert device["pre_layout"] == 0
    assert fringe(text) == [("G", "VSS", 3.9e-14), ("G", "Y1", 3.9e-14)]
    assert lost_fringe(text) == []


def test_single_devices_get_no_fringe(tmp_path):
    source = CASES / "apart.spice"
    text = merged_text(tmp_path, source)
    assert [card.split()[0] for card in cards(text) if is_fringe(card)] == ["CX0_fringe_drain", "CX0_fringe_source"]
    original = {card.split()[0]: card for card in cards(source.read_text())}
    for name in ["X1", "X2", "X3", "X4", "X5", "X6"]:
        assert original[name] in cards(text)


def test_no_fringe_across_one_net(tmp_path):
    source = broken(tmp_path, "X0 d g s b", "X0 d g g b")
    source.write_text(source.read_text().replace("X2 d g s b", "X2 d g g b"))
    assert [card for card in cards(merged_text(tmp_path, source)) if is_fringe(card)] == [
        "CX0_fringe_drain g d 2e-16", "CX1_fringe_drain g s 2e-16", "CX1_fringe_source g d 2e-16"]


def test_m_cards_get_no_fringe(tmp_path):
    # The fringe of a bare model is not divided by nf.
    assert fringe(merged_text(tmp_path, CASES / "m_cards.spice")) == []


def test_lost_fringe_is_found():
    assert lost_fringe((CASES / "lost_fringe.spice").read_text()) == ["X5"]


def test_bench_fingers_are_generated():
    netlist = runpy.run_path(str(ROOT / "benches" / "device_cap_fingers.py"))["netlist"]
    assert BENCH.read_text() == netlist()


# -- Hand-written cases -------------------------------------------------------

def test_four_fingers_two_reversed(tmp_path):
    text = merged_text(tmp_path, CASES / "four_fingers.spice")
    devices = transistors(text)
    assert len(devices) == 1
    device = devices[0]
    assert device["name"] == "X0" and device["nets"] == ["d", "g", "s", "b"]
    assert device["w"] == pytest.approx(4e-6, rel=REL)
    assert device["ng"] == 4
    assert device["ad"] == pytest.approx(0.50e-12, rel=REL)
    assert device["as"] == pytest.approx(1.10e-12, rel=REL)
    assert device["pd"] == pytest.approx(5.0e-6, rel=REL)
    assert device["ps"] == pytest.approx(11.0e-6, rel=REL)


def test_four_fingers_keeps_the_rest(tmp_path):
    source = CASES / "four_fingers.spice"
    text = merged_text(tmp_path, source)
    assert plain(text) == plain(source.read_text())
    assert [card.split()[0] for card in plain(text)] == ["R0", "XR1", "Cw0", "Cw1", "XC1"]
    assert "* X1 and X3 name drain and source the other way round" in text.splitlines()
    assert cards(text)[0] == ".subckt four d g s b in out"
    assert cards(text)[-1] == ".ends four"


def test_four_fingers_in_reverse_order(tmp_path):
    source = CASES / "four_fingers.spice"
    backward_input = tmp_path / "backward.spice"
    backward_input.write_text(reversed_devices(source.read_text()))
    forward = transistors(merged_text(tmp_path, source))
    backward = transistors(merged_text(tmp_path, backward_input))
    assert backward[0]["name"] == "X3" and backward[0]["nets"] == ["s", "g", "d", "b"]
    assert [side_view(device) for device in forward] == [side_view(device) for device in backward]


def test_only_like_devices_merge(tmp_path):
    source = CASES / "apart.spice"
    text = merged_text(tmp_path, source)
    devices = {device["name"]: device for device in transistors(text)}
    assert sorted(devices) == ["X0", "X1", "X2", "X3", "X4", "X5", "X6"]

    # X7 has X0's finger width and length in other units, with drain and source reversed.
    assert devices["X0"]["w"] == pytest.approx(3e-6, rel=REL) and devices["X0"]["ng"] == 3
    original = {card.split()[0]: card for card in cards(source.read_text())}
    for name in ["X1", "X2", "X3", "X4", "X5", "X6"]:
        assert name + " " in text and original[name] in cards(text), name


@pytest.mark.parametrize("name, differs", [
    ("X1", "gate"), ("X2", "length"), ("X3", "model"), ("X4", "bulk"), ("X5", "drain"), ("X6", "finger width"),
])
def test_pair_that_differs_is_not_merged(tmp_path, name, differs):
    lines = (CASES / "apart.spice").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("X") or line.split()[0] in ("X0", name)]
    source = tmp_path / "pair.spice"
    source.write_text("\n".join(kept) + "\n")
    devices = transistors(merged_text(tmp_path, source))
    assert len(devices) == 2, differs
    assert all(device["w"] < 2.5e-6 and device.get("ng", 1) == 1 for device in devices), differs


def test_apart_in_reverse_order(tmp_path):
    source = CASES / "apart.spice"
    backward_input = tmp_path / "backward.spice"
    backward_input.write_text(reversed_devices(source.read_text()))
    forward = transistors(merged_text(tmp_path, source))
    backward = transistors(merged_text(tmp_path, backward_input))
    assert sorted(map(side_view, forward)) == sorted(map(side_view, backward))


def test_subcircuits_merge_apart(tmp_path):
    text = (CASES / "four_fingers.spice").read_text()
    source = tmp_path / "twice.spice"
    source.write_text(text + text.replace("four", "other"))
    devices = transistors(merged_text(tmp_path, source))
    assert len(devices) == 2
    assert all(device["w"] == pytest.approx(4e-6, rel=REL) for device in devices)


def test_m_cards_merge_on_nf(tmp_path):
    devices = transistors(merged_text(tmp_path, CASES / "m_cards.spice"))
    assert [device["name"] for device in devices] == ["M1", "M3"]
    assert devices[0]["w"] == pytest.approx(3e-6, rel=REL) and devices[0]["nf"] == 3
    assert devices[1]["w"] == pytest.approx(1e-6, rel=REL) and "nf" not in devices[1]


def test_width_summed_not_doubled(tmp_path):
    # Twice the sum, or the first finger counted twice, must both miss.
    device = transistors(merged_text(tmp_path, CASES / "four_fingers.spice"))[0]
    for wrong in (8e-6, 5e-6, 1e-6):
        assert abs(device["w"] - wrong) > 0.5e-6


# -- Failures -----------------------------------------------------------------

def broken(tmp_path, old, new):
    text = (CASES / "four_fingers.spice").read_text()
    assert old in text
    source = tmp_path / "broken.spice"
    source.write_text(text.replace(old, new, 1))
    return source


def assert_fails(tmp_path, source, words):
    result, output = merge(tmp_path, source)
    assert result.returncode != 0
    assert result.stdout == ""
    reason = result.stderr.strip()
    assert reason and "\n" not in reason
    assert words in reason
    assert not output.exists()


def test_failure_removes_an_earlier_output(tmp_path):
    source = broken(tmp_path, ".ends four", "* end")
    result, output = merge(tmp_path, CASES / "four_fingers.spice")
    assert result.returncode == 0 and output.exists()
    assert_fails(tmp_path, source, "ends inside")


def test_missing_input(tmp_path):
    assert_fails(tmp_path, tmp_path / "absent.spice", "cannot read")


def test_no_subcircuit(tmp_path):
    source = tmp_path / "flat.spice"
    lines = [line for line in (CASES / "four_fingers.spice").read_text().splitlines()
             if not line.startswith((".subckt", ".ends"))]
    source.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, source, "no .subckt")


def test_unterminated_subcircuit(tmp_path):
    assert_fails(tmp_path, broken(tmp_path, ".ends four", "* end"), "ends inside")


@pytest.mark.parametrize("old, new, words", [
    ("l=0.13u pre_layout=0\nX1", "l=0.13x pre_layout=0\nX1", "l=0.13x"),
    ("w=1u l=0.13u\n+", "w=1u l=0.13u\n+ junk", "junk"),
    ("ad=0.13p", "ad=", "ad="),
    ("Cw1 in b 2.1e-17", "Cw1 in b", "Cw1"),
    ("Cw1 in b 2.1e-17", "Cw1 in b 2.1q-17", "2.1q-17"),
    ("R0 in out 1e3", "R0 in out one", "one"),
    ("XR1 in out b rsil l=2u", "XR1 in out b rsil l=2uu", "l=2uu"),
    ("X2 d g s b sg13_lv_nmos", "X2 d g sg13_lv_nmos s b", "MOS model"),
    ("X2 d g s b", "Q2 d", "cannot read the device line"),
    ("X2 d g s b", "Y2 d g s b", "cannot read the device line"),
], ids=["length", "stray word", "empty value", "short capacitor", "capacitor value",
        "resistor value", "kit subcircuit value", "shifted model", "short line", "unknown element"])
def test_garbled_line(tmp_path, old, new, words):
    assert_fails(tmp_path, broken(tmp_path, old, new), words)


@pytest.mark.parametrize("nets", ["d g s", "d g s b b"])
def test_mos_with_wrong_terminal_count(tmp_path, nets):
    source = broken(tmp_path, "X2 d g s b sg13_lv_nmos", f"X2 {nets} sg13_lv_nmos")
    assert_fails(tmp_path, source, "terminals")


@pytest.mark.parametrize("old, new, words", [
    ("w=1u l=0.13u pre_layout=0\nXR1", "w=1u l=0.13u ng=1.5 pre_layout=0\nXR1", "ng=1.5"),
    ("X2 d g s b sg13_lv_nmos ad=0.13p pd=1.3u as=0.23p ps=2.3u w=1u",
     "X2 d g s b sg13_lv_nmos ad=0.13p pd=1.3u as=0.23p ps=2.3u w={wf}", "w={wf}"),
])
def test_unreadable_parameter(tmp_path, old, new, words):
    assert_fails(tmp_path, broken(tmp_path, old, new), words)


@pytest.mark.parametrize("new, words", [
    ("pre_layout=x", "pre_layout=x"),
    ("pre_layout=0.5", "neither 0 nor 1"),
    ("pre_layout={p}", "pre_layout={p}"),
])
def test_unreadable_pre_layout(tmp_path, new, words):
    assert_fails(tmp_path, broken(tmp_path, "l=0.13u pre_layout=0\nX1", f"l=0.13u {new}\nX1"), words)


def test_merged_rf_device(tmp_path):
    # A lone rf device is left as written; merged ones have a fringe the table lacks.
    source = tmp_path / "rf.spice"
    source.write_text((CASES / "four_fingers.spice").read_text().replace("pre_layout=0", "pre_layout=0 rfmode=1"))
    assert_fails(tmp_path, source, "rfmode=1")


def test_fringe_name_taken(tmp_path):
    assert_fails(tmp_path, broken(tmp_path, "Cw0 d g", "CX0_fringe_drain d g"), "already in the netlist")


def test_continuation_first(tmp_path):
    source = tmp_path / "first.spice"
    source.write_text("+ w=1u\n" + (CASES / "four_fingers.spice").read_text())
    assert_fails(tmp_path, source, "continuation")


# -- Devices parted for their mismatch draws ----------------------------------

def merge_split(tmp_path, source, *splits):
    output = tmp_path / "split.spice"
    command = [sys.executable, str(SCRIPT), str(source), str(output)]
    for entry in splits:
        command += ["--split", entry]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60), output


@pytest.mark.parametrize("count, devices, ng", [(2, 2, 2), (4, 4, 1), (8, 4, 1), (1, 1, 4)])
def test_split_into_equal_devices(tmp_path, count, devices, ng):
    result, output = merge_split(tmp_path, CASES / "four_fingers.spice", f"G={count}")
    assert result.returncode == 0, result.stderr
    found = transistors(output.read_text())
    assert len(found) == devices
    assert all(device["w"] == pytest.approx(ng * 1e-6, rel=REL) and device.get("ng", 1) == ng for device in found)
    assert sum(device["ad"] + device["as"] for device in found) == pytest.approx(
        sum(device["ad"] + device["as"] for device in transistors((CASES / "four_fingers.spice").read_text())),
        rel=REL)


def test_other_gates_still_merge(tmp_path):
    before = transistors(FIXTURE.read_text())
    gates = sorted({device["nets"][1] for device in before})
    kept = [device for device in before if device["nets"][1] == gates[0]]
    result, output = merge_split(tmp_path, FIXTURE, f"{gates[0]}={len(kept)}")
    assert result.returncode == 0, result.stderr
    after = transistors(output.read_text())
    assert len(after) == len(kept) + len({device["nets"][1] for device in before} - {gates[0]})


@pytest.mark.parametrize("entry, words", [("G=3", "do not part"), ("nb=2", "no MOS has its gate on nb"),
                                          ("G", "not NET=COUNT"), ("G=0", "not NET=COUNT")])
def test_split_refused(tmp_path, entry, words):
    result, output = merge_split(tmp_path, CASES / "four_fingers.spice", entry)
    assert result.returncode == 1
    assert words in result.stderr and not output.exists()


def test_split_refuses_a_multi_finger_device(tmp_path):
    source = tmp_path / "ng.spice"
    source.write_text(".subckt one d g s b\nX0 d g s b sg13_lv_nmos w=2u l=0.13u ng=2 pre_layout=0\n.ends one\n")
    result, output = merge_split(tmp_path, source, "g=2")
    assert result.returncode == 1
    assert "not one device a finger" in result.stderr and not output.exists()
