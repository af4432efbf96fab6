# -----------------------------------------------------------------------------
# test_post_noise.py  Known-answer tests of the noise figures
# -----------------------------------------------------------------------------
import math
import shutil

import pytest

from conftest import CASES

WIDTH = 20e-6
ARGS  = ["--gate", "xlna.g", "--drain", "xlna.xcore.y", "--cut", "xlna.xcore.gs", "--cut", "xlna.xcore.gp",
         "--source-resistor", "rs"]

# Matching fingers in the stored case, whole and cut: rss 5e-11 and 1e-10 V/sqrt(Hz).
MATCHING     = math.sqrt(2e-11 ** 2 + 2e-11 ** 2 + 4e-11 ** 2 + 1e-11 ** 2)
MATCHING_CUT = math.sqrt(6e-11 ** 2 + 8e-11 ** 2)
TOTAL        = 2e-10


@pytest.fixture
def rundir(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "noise", folder)
    return folder


def run_noise(run_post, folder, temp=16.85, width=WIDTH):
    extra = [] if temp is None else ["--temp", temp]
    return run_post("noise", folder, *ARGS, "--width", width, *extra)


def run_cuts(run_post, folder, *cuts):
    options = [item for cut in cuts for item in ("--cut", cut)]
    return run_post("noise", folder, *ARGS[:4], *options, *ARGS[-2:], "--width", WIDTH, "--temp", 27)


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count
    path.write_text(text.replace(old, new, count))


# -- Known answers ------------------------------------------------------------

def test_reference_temperature(rundir, run_post):
    status, figures, _ = run_noise(run_post, rundir)
    assert status == 0
    assert figures["nf_db"] == pytest.approx(10 * math.log10(4), abs=0.005)
    assert figures["m1_share_pct"] == pytest.approx(100 * MATCHING ** 2 / TOTAL ** 2, rel=1e-4)
    assert figures["m1_share_pct"] == pytest.approx(6.25, rel=1e-4)
    assert figures["cancel_db"] == pytest.approx(20 * math.log10(MATCHING_CUT / MATCHING), abs=0.005)
    assert figures["cancel_db"] == pytest.approx(20 * math.log10(2), abs=0.005)


def test_worst_in_band_from_the_sweep(rundir, run_post):
    # The stored sweep has F = 1 + f / 1 GHz at 290 K, so the band's worst is
    # at its top, 2.2 GHz.
    status, figures, _ = run_noise(run_post, rundir)
    assert status == 0
    assert figures["nf_band_db"] == pytest.approx(10 * math.log10(3.2), abs=0.005)


def test_sweep_short_of_the_band(rundir, run_post):
    sweep = rundir / "noise_sweep.txt"
    lines = sweep.read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < 2e9]
    sweep.write_text("\n".join(kept) + "\n")
    status, _, reason = run_noise(run_post, rundir)
    assert status == 1 and "span" in reason


@pytest.mark.parametrize("scale, expected_db", [(1.5, 9.5424), (0.25, -6.0206), (5.0, 20.0)])
def test_cancellation_depth(rundir, run_post, scale, expected_db):
    # M1's fingers in the cut run scaled by one factor: the depth is 20 log10(2 scale).
    path = rundir / "noise_cut.txt"
    lines = []
    for line in path.read_text().splitlines():
        name, _, value = line.rpartition(" = ")
        if name.startswith("onoise_n.xlna.xcore.xmatch."):
            line = f"{name} = {float(value) * scale:.6e}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    status, figures, _ = run_noise(run_post, rundir)
    assert status == 0
    assert figures["cancel_db"] == pytest.approx(expected_db, abs=0.001)
    assert figures["m1_share_pct"] == pytest.approx(6.25, rel=1e-4)


def test_cut_nets_as_a_list(rundir, run_post):
    status, figures, _ = run_cuts(run_post, rundir, "xlna.xcore.gs,xlna.xcore.gp")
    assert status == 0
    assert figures["cancel_db"] == pytest.approx(20 * math.log10(2), abs=0.005)
    assert run_cuts(run_post, rundir, "XLNA.XCORE.GP", "xlna.xcore.gs")[0] == 0


@pytest.mark.parametrize("celsius", [-40.0, 27.0, 125.0])
def test_source_referred_to_290_kelvin(rundir, run_post, celsius):
    status, figures, _ = run_noise(run_post, rundir, temp=celsius)
    assert status == 0
    expected = 1 + 3 * (celsius + 273.15) / 290
    assert figures["nf_db"] == pytest.approx(10 * math.log10(expected), abs=0.005)


def test_temperature_from_environment(rundir, run_post, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    status, figures, _ = run_noise(run_post, rundir, temp=None)
    assert status == 0
    assert figures["nf_db"] == pytest.approx(10 * math.log10(1 + 3 * 300.15 / 290), abs=0.005)

    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    assert run_noise(run_post, rundir, temp=None)[0] == 1
    monkeypatch.delenv("SIGNOFF_TEMP")
    status, _, reason = run_noise(run_post, rundir, temp=None)
    assert status == 1 and "SIGNOFF_TEMP" in reason


def test_wrong_sums_miss_by_far():
    # Plain sums, or sub-entries added again, would change the share a lot.
    linear = (2e-11 + 2e-11 + 4e-11 + 1e-11) ** 2 / TOTAL ** 2 * 100
    with_parts = MATCHING ** 2 * (1 + 0.3 ** 2 + 0.9 ** 2 + 0.4 ** 2) / TOTAL ** 2 * 100
    assert abs(linear - 6.25) > 10 and abs(with_parts - 6.25) > 3


def test_cancellation_sign(rundir, run_post):
    whole, cut = rundir / "noise.txt", rundir / "noise_cut.txt"
    text = whole.read_text()
    whole.write_text(cut.read_text())
    cut.write_text(text)
    status, figures, _ = run_noise(run_post, rundir)
    assert status == 0
    assert figures["cancel_db"] == pytest.approx(-20 * math.log10(2), abs=0.005)


def test_width_within_one_percent(rundir, run_post):
    assert run_noise(run_post, rundir, width=WIDTH * 1.005)[0] == 0
    assert run_noise(run_post, rundir, width=WIDTH * 1.02)[0] == 1


def test_swapped_fingers_are_counted(rundir, run_post):
    # Two of the four fingers sit with their source on the drain net.
    listing = (rundir / "listing.txt").read_text()
    assert listing.count(" 0 xlna.g xlna.xcore.y 0 ") == 2
    status, figures, _ = run_noise(run_post, rundir)
    assert status == 0 and figures["m1_share_pct"] == pytest.approx(6.25, rel=1e-4)


# -- Failures -----------------------------------------------------------------

def test_half_the_fingers_missing(rundir, run_post):
    path = rundir / "listing.txt"
    lines = [line for line in path.read_text().splitlines()
             if "xmatch.xm3.n" not in line and "xmatch.xm4.n" not in line]
    path.write_text("\n".join(lines) + "\n")
    status, _, reason = run_noise(run_post, rundir)
    assert status == 1 and "wide" in reason


def test_wrong_gate_net(rundir, run_post):
    status, _, _ = run_post("noise", rundir, "--gate", "xlna.gin", *ARGS[2:], "--width", WIDTH,
                            "--temp", 27)
    assert status == 1


def test_duplicate_total(rundir, run_post):
    path = rundir / "noise_cut.txt"
    path.write_text(path.read_text() + "onoise_n.xlna.xcore.xmatch.xm2.nsg13_lv_nmos = 1.000000e-11\n")
    status, _, reason = run_noise(run_post, rundir)
    assert status == 1 and "xm2" in reason


def test_missing_device_entry(rundir, run_post):
    edit(rundir / "noise_cut.txt", "onoise_n.xlna.xcore.xmatch.xm4.nsg13_lv_nmos = 0.000000e+00\n", "")
    status, _, reason = run_noise(run_post, rundir)
    assert status == 1 and "xm4" in reason


@pytest.mark.parametrize("old, new", [
    ("onoise_spectrum = 2.000000e-10", "onoise_spectrum = 2.00000x-10"),
    ("onoise_spectrum = 2.000000e-10", "onoise_spectrum = nan"),
    ("onoise_spectrum = 2.000000e-10", "onoise_spectrum 2.000000e-10"),
    ("onoise_rs = 1.000000e-10", "onoise_rs = -1.000000e-10"),
    ("frequency = 1.000000e+09", "frequency = 1.000000e+08"),
])
def test_garbled_noise_file(rundir, run_post, old, new):
    edit(rundir / "noise.txt", old, new)
    assert run_noise(run_post, rundir)[0] == 1


def test_garbled_cut_file(rundir, run_post):
    edit(rundir / "noise_cut.txt", "xm1.nsg13_lv_nmos = 6.000000e-11", "xm1.nsg13_lv_nmos = 6.000000e-11 V")
    assert run_noise(run_post, rundir)[0] == 1


def test_garbled_listing(rundir, run_post):
    edit(rundir / "listing.txt", "w=    5.000000000000000e-06", "w=    5.0e-06u")
    assert run_noise(run_post, rundir)[0] == 1


def test_source_above_total(rundir, run_post):
    edit(rundir / "noise.txt", "onoise_rs = 1.000000e-10", "onoise_rs = 3.000000e-10")
    assert run_noise(run_post, rundir)[0] == 1


def test_missing_source_entry(rundir, run_post):
    status, _, reason = run_post("noise", rundir, *ARGS[:6], "--source-resistor", "rsrc",
                                 "--width", WIDTH, "--temp", 27)
    assert status == 1 and "onoise_rsrc" in reason


@pytest.mark.parametrize("cut, words", [
    ("xlna.xcore.nowhere", "no MOS gate"),
    ("xlna.xcore.a", "no MOS gate"),
    ("gin", "no MOS gate"),
    ("xlna.g", "matching device's gate"),
])
def test_cut_net_not_a_sensing_gate(rundir, run_post, cut, words):
    # a missing net, a drain, a resistor node and M1's own gate
    status, _, reason = run_cuts(run_post, rundir, "xlna.xcore.gs", cut)
    assert status == 1 and cut in reason and words in reason

    status, _, reason = run_cuts(run_post, rundir, f"{cut},xlna.xcore.gp")
    assert status == 1 and cut in reason


@pytest.mark.parametrize("cuts", [
    ["xlna.xcore.gs,"],
    ["xlna.xcore.gs,,xlna.xcore.gp"],
    [" "],
    ["xlna.xcore.gs", "xlna.xcore.gs"],
    ["xlna.xcore.gs,xlna.xcore.gp", "xlna.xcore.gp"],
])
def test_garbled_cut_list(rundir, run_post, cuts):
    assert run_cuts(run_post, rundir, *cuts)[0] == 1


def test_cut_required(rundir, run_cli):
    args = ARGS[:4] + ARGS[-2:]
    assert run_cli("noise", rundir, *args, "--width", WIDTH, "--temp", 27)[0] != 0


@pytest.mark.parametrize("name", ["listing.txt", "noise.txt", "noise_cut.txt", "noise_sweep.txt"])
def test_missing_file(rundir, run_post, name):
    (rundir / name).unlink()
    status, _, reason = run_noise(run_post, rundir)
    assert status == 1 and name in reason


def test_command_line(rundir, run_cli):
    status, figures, _ = run_cli("noise", rundir, *ARGS, "--width", WIDTH, "--temp", 16.85)
    assert status == 0 and list(figures) == ["nf_db", "m1_share_pct", "cancel_db", "nf_band_db"]
