# -----------------------------------------------------------------------------
# test_post_settle.py  Known-answer tests of start-up settling and leakage
# -----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

WORKING = 100e-6            # A
RAMP    = 1e-6              # s
LENGTH  = 20e-6             # s
TAU     = 0.5e-6            # s


def write_run(folder, iref, istart, working=WORKING):
    time = np.linspace(0, LENGTH, 2001)
    table = np.column_stack([time, iref(time), istart(time)])
    np.savetxt(folder / "startup.txt", table, fmt="% .8e",
               header=" time            iref            istart", comments="")
    (folder / "iref_work.txt").write_text(f"{working:.8e}\n")


def exponential(start, sign=1):
    # Current that rises (or falls) to its working value with one time constant after start.
    def iref(time):
        late = np.clip(time - start, 0, None)
        return sign * WORKING * (1 - np.exp(-late / TAU)) * (time >= start)
    return iref


def run_settle(run_post, folder, ramp=RAMP):
    return run_post("settle", folder, "--ramp", ramp)


# -- Known answers ------------------------------------------------------------

def test_exponential_rise(tmp_path, run_post):
    # Within 5% after ln(20) time constants from the start at 3 us.
    write_run(tmp_path, exponential(3e-6), lambda time: 0.5e-6 * np.exp(-time / 1e-6))
    status, figures, _ = run_settle(run_post, tmp_path)
    assert status == 0
    assert figures["settle_us"] == pytest.approx((3e-6 + TAU * np.log(20) - RAMP) * 1e6, abs=0.02)
    assert figures["leak_pct"] == pytest.approx(100 * 0.5e-6 * np.exp(-20) / WORKING, rel=1e-3)


def test_sign_of_the_current_is_ignored(tmp_path, run_post):
    write_run(tmp_path, exponential(3e-6, sign=-1), lambda time: -2e-6 + 0 * time)
    status, figures, _ = run_settle(run_post, tmp_path)
    assert status == 0
    assert figures["settle_us"] == pytest.approx((3e-6 + TAU * np.log(20) - RAMP) * 1e6, abs=0.02)
    assert figures["leak_pct"] == pytest.approx(2.0, rel=1e-6)


def test_overshoot_settles_from_above(tmp_path, run_post):
    def iref(time):
        return WORKING * (1 + 0.5 * np.exp(-time / TAU))
    write_run(tmp_path, iref, lambda time: 0 * time)
    status, figures, _ = run_settle(run_post, tmp_path, ramp=0)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(TAU * np.log(10) * 1e6, abs=0.02)


def test_never_starts_prints_the_run_length(tmp_path, run_post):
    write_run(tmp_path, lambda time: 1e-9 + 0 * time, lambda time: 0 * time)
    status, figures, _ = run_settle(run_post, tmp_path)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(LENGTH * 1e6)


def test_settles_on_the_run_end_value_only(tmp_path, run_post):
    # Settled at 80% of the working value: judged against .nodeset, so it never settles.
    write_run(tmp_path, lambda time: 0.8 * WORKING + 0 * time, lambda time: 0 * time)
    status, figures, _ = run_settle(run_post, tmp_path)
    assert status == 0 and figures["settle_us"] == pytest.approx(LENGTH * 1e6)


# -- Failures -----------------------------------------------------------------

def test_missing_working_value(tmp_path, run_post):
    write_run(tmp_path, exponential(3e-6), lambda time: 0 * time)
    (tmp_path / "iref_work.txt").unlink()
    status, _, reason = run_settle(run_post, tmp_path)
    assert status == 1 and "iref_work.txt" in reason


def test_zero_working_value(tmp_path, run_post):
    write_run(tmp_path, exponential(3e-6), lambda time: 0 * time, working=0.0)
    assert run_settle(run_post, tmp_path)[0] == 1


def test_garbled_row(tmp_path, run_post):
    write_run(tmp_path, exponential(3e-6), lambda time: 0 * time)
    path = tmp_path / "startup.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:12] + " nan?"
    path.write_text("\n".join(lines) + "\n")
    assert run_settle(run_post, tmp_path)[0] == 1


def test_ramp_past_the_run(tmp_path, run_post):
    write_run(tmp_path, exponential(3e-6), lambda time: 0 * time)
    assert run_settle(run_post, tmp_path, ramp=LENGTH * 2)[0] == 1


def test_command_line(tmp_path, run_cli):
    write_run(tmp_path, exponential(3e-6), lambda time: 0 * time)
    status, figures, _ = run_cli("settle", tmp_path, "--ramp", RAMP)
    assert status == 0 and list(figures) == ["settle_us", "leak_pct"]


@pytest.mark.parametrize("text, value", [("1u", 1e-6), ("100u", 1e-4), ("2.5meg", 2.5e6),
                                         ("3M", 3e-3), ("1e-6", 1e-6), ("-4n", -4e-9)])
def test_spice_numbers(text, value):
    from post.common import spice_number
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1x", "1 u", "1uu"])
def test_garbled_spice_numbers(text):
    from post.common import spice_number
    with pytest.raises(ValueError):
        spice_number(text)


def test_ramp_with_suffix(tmp_path, run_post):
    write_run(tmp_path, exponential(3e-6), lambda time: 0 * time)
    status, figures, _ = run_settle(run_post, tmp_path, ramp="1u")
    assert status == 0
    assert figures["settle_us"] == pytest.approx((3e-6 + TAU * np.log(20) - RAMP) * 1e6, abs=0.02)


# -- The enable bench: V(NS) after EN rises, no start-up column --------------

def write_enable_run(folder, vns, working=0.1):
    time = np.linspace(0, 10e-6, 1001)
    table = np.column_stack([time, vns(time)])
    np.savetxt(folder / "enable.txt", table, fmt="% .8e", header=" time            vns", comments="")
    (folder / "enable_work.txt").write_text(f"{working:.8e}\n")


def run_enable(run_post, folder, edge="100n"):
    return run_post("settle", folder, "--file", "enable.txt", "--work", "enable_work.txt",
                    "--iref", "vns", "--no-leak", "--ramp", edge)


def test_enable_known_answer(tmp_path, run_post):
    # 0.1 V reached with one time constant from the edge at 100 ns.
    def vns(time):
        late = np.clip(time - 100e-9, 0, None)
        return 0.1 * (1 - np.exp(-late / TAU))
    write_enable_run(tmp_path, vns)
    status, figures, _ = run_enable(run_post, tmp_path)
    assert status == 0 and list(figures) == ["settle_us"]
    assert figures["settle_us"] == pytest.approx(TAU * np.log(20) * 1e6, abs=0.01)


def test_enable_against_a_wrong_working_value(tmp_path, run_post):
    # Settled at 0.1 V, judged against 0.2 V: it never settles.
    write_enable_run(tmp_path, lambda time: 0.1 + 0 * time, working=0.2)
    status, figures, _ = run_enable(run_post, tmp_path)
    assert status == 0 and figures["settle_us"] == pytest.approx(10.0)


def test_enable_missing_column_fails(tmp_path, run_post):
    write_enable_run(tmp_path, lambda time: 0.1 + 0 * time)
    status, _, reason = run_post("settle", tmp_path, "--file", "enable.txt", "--work", "enable_work.txt",
                                 "--iref", "vns", "--ramp", "100n")
    assert status == 1 and "istart" in reason


def test_enable_missing_working_value_fails(tmp_path, run_post):
    write_enable_run(tmp_path, lambda time: 0.1 + 0 * time)
    (tmp_path / "enable_work.txt").unlink()
    status, _, reason = run_enable(run_post, tmp_path)
    assert status == 1 and "enable_work.txt" in reason


# -- The startup bench: V(NS) and the bias lines, and the nets it touches ----

LINES = {"vns": 0.1, "vbp": 0.6, "vbn": 0.45}
NETLIST = """* extracted bias
.subckt lna_bias VDD VSS VBP VBN VCAS VBS TRIM1 TRIM0 EN ENB
X0 BP BP VDD VDD sg13_lv_pmos w=11u l=0.2u
X1 NR
+ BP VDD VDD sg13_lv_pmos w=11u l=0.2u
X2 SU ENB VDD VDD sg13_lv_pmos w=0.5u l=8u
X3 NS RB1 VSS rsil w=2u l=10.87u
.ends lna_bias
"""


def write_line_run(folder, starts, netlist=NETLIST):
    # Each line rises to its working value with one time constant from its start.
    time = np.linspace(0, LENGTH, 4001)
    columns = [time]
    for name, working in LINES.items():
        late = np.clip(time - starts[name], 0, None)
        columns.append(working * (1 - np.exp(-late / TAU)))
        (folder / f"{name}_work.txt").write_text(f"{working:.8e}\n")
    np.savetxt(folder / "startup.txt", np.column_stack(columns), fmt="% .8e",
               header=" time " + " ".join(LINES), comments="")
    (folder / "cells.spice").write_text(netlist)


def run_lines(run_post, folder, *extra):
    return run_post("settle", folder, "--ramp", RAMP, "--iref", "vns", "--work", "vns_work.txt",
                    "--no-leak", "--line", "vbp", "--line", "vbn", *extra)


@pytest.mark.parametrize("late", ["vns", "vbp", "vbn"])
def test_latest_signal_sets_the_time(tmp_path, run_post, late):
    # The late signal starts at 6 us, the others at 2 us; a line has a 2% band.
    starts = {name: 6e-6 if name == late else 2e-6 for name in LINES}
    write_line_run(tmp_path, starts)
    status, figures, _ = run_lines(run_post, tmp_path)
    band = 0.05 if late == "vns" else 0.02
    expected = max(6e-6 + TAU * np.log(1 / band), 2e-6 + TAU * np.log(50)) - RAMP
    assert status == 0 and figures["settle_us"] == pytest.approx(expected * 1e6, abs=0.01)


def test_line_band_is_two_percent(tmp_path, run_post):
    # The same start: the lines' 2% band takes ln(50) time constants, not ln(20).
    write_line_run(tmp_path, {name: 3e-6 for name in LINES})
    status, figures, _ = run_lines(run_post, tmp_path)
    assert status == 0
    assert figures["settle_us"] == pytest.approx((3e-6 + TAU * np.log(50) - RAMP) * 1e6, abs=0.01)


def test_missing_line_working_value_fails(tmp_path, run_post):
    write_line_run(tmp_path, {name: 3e-6 for name in LINES})
    (tmp_path / "vbn_work.txt").unlink()
    status, _, reason = run_lines(run_post, tmp_path)
    assert status == 1 and "vbn_work.txt" in reason


def test_missing_line_column_fails(tmp_path, run_post):
    write_line_run(tmp_path, {name: 3e-6 for name in LINES})
    (tmp_path / "vcas_work.txt").write_text("0.4\n")
    status, _, reason = run_lines(run_post, tmp_path, "--line", "vcas")
    assert status == 1 and "vcas" in reason


def test_nets_present_pass(tmp_path, run_post):
    write_line_run(tmp_path, {name: 3e-6 for name in LINES})
    status, _, _ = run_lines(run_post, tmp_path, "--nets", "lna_bias:BP,NR,SU,NS")
    assert status == 0


@pytest.mark.parametrize("net", ["BP", "NR", "SU", "NS"])
def test_missing_net_fails(tmp_path, run_post, net):
    # The label of one net is lost, so the extraction names it after a place.
    lines = NETLIST.splitlines()
    lines = [" ".join("net_17_3" if field == net else field for field in line.split())
             if not line.startswith(".subckt") else line for line in lines]
    write_line_run(tmp_path, {name: 3e-6 for name in LINES}, "\n".join(lines) + "\n")
    status, _, reason = run_lines(run_post, tmp_path, "--nets", "lna_bias:BP,NR,SU,NS")
    assert status == 1 and net in reason


def test_missing_subcircuit_fails(tmp_path, run_post):
    write_line_run(tmp_path, {name: 3e-6 for name in LINES}, NETLIST.replace("lna_bias", "lna_other"))
    status, _, reason = run_lines(run_post, tmp_path, "--nets", "lna_bias:BP")
    assert status == 1 and "no subcircuit lna_bias" in reason


def test_subcircuit_in_two_files_fails(tmp_path, run_post):
    write_line_run(tmp_path, {name: 3e-6 for name in LINES})
    (tmp_path / "run.sp").write_text("title\n" + NETLIST)
    status, _, reason = run_lines(run_post, tmp_path, "--nets", "lna_bias:BP")
    assert status == 1 and "more than one" in reason


def test_unended_subcircuit_fails(tmp_path, run_post):
    write_line_run(tmp_path, {name: 3e-6 for name in LINES}, NETLIST.replace(".ends lna_bias", ""))
    status, _, reason = run_lines(run_post, tmp_path, "--nets", "lna_bias:BP")
    assert status == 1 and "does not end" in reason


@pytest.mark.parametrize("entry", ["lna_bias", "lna_bias:", ":BP", "lna_bias:BP,,NS"])
def test_garbled_nets_entry_fails(tmp_path, run_post, entry):
    write_line_run(tmp_path, {name: 3e-6 for name in LINES})
    status, _, _ = run_lines(run_post, tmp_path, "--nets", entry)
    assert status == 1


# -- The planted rename on the project's own bias ----------------------------

def bias_copy(folder, planted):
    """spice/lna_bias.spice and layout/lna_bias.py in a folder, the rename applied or not."""
    root = Path(__file__).resolve().parents[1]
    for name in ("spice/lna_bias.spice", "layout/lna_bias.py"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, folder / name)
    if planted:
        patch = root / "tests" / "faults" / "bias_net_renamed.patch"
        subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(patch)], check=True)
    run_folder = folder / "run"
    run_folder.mkdir()
    shutil.copy(folder / "spice" / "lna_bias.spice", run_folder / "cells.spice")
    return run_folder


def test_bias_as_designed_has_the_nets(tmp_path):
    from post.common import check_nets
    check_nets(bias_copy(tmp_path, planted=False), "lna_bias", ["BP", "NR", "SU", "NS"])


def test_bias_with_a_renamed_net_fails(tmp_path):
    from post.common import check_nets
    with pytest.raises(ValueError, match="no net BP"):
        check_nets(bias_copy(tmp_path, planted=True), "lna_bias", ["BP", "NR", "SU", "NS"])
