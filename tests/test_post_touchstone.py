# -----------------------------------------------------------------------------
# test_post_touchstone.py  Known-answer tests of the Touchstone files
# -----------------------------------------------------------------------------
import cmath
import math
import shutil

import numpy as np
import pytest
import skrf

from conftest import CASES

# l_pad: 100 ohm in series at port 1, then 50 ohm to ground at port 2.
L_PAD = np.array([[3 / 7, 2 / 7], [2 / 7, -1 / 7]])

# amplifier: matched, gain 4, reverse transmission 0.01, 100 ps of delay.
DELAY = 100e-12


def amplifier(freq):
    delay = np.exp(-2j * np.pi * np.asarray(freq) * DELAY)
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 1, 0], s[:, 0, 1] = 4 * delay, 0.01 * delay
    return s


@pytest.fixture
def case(tmp_path):
    def copy(name):
        folder = tmp_path / name
        shutil.copytree(CASES / "touchstone" / name, folder)
        return folder
    return copy


def write(run_post, folder, corner="tt"):
    out = folder.parent / f"lna_{corner}.s2p"
    status, figures, reason = run_post("touchstone", folder, "--corner", corner, "--out", out)
    return status, figures, reason, out


# -- Known answers ------------------------------------------------------------

def test_l_pad_read_back(case, run_post):
    status, figures, _, out = write(run_post, case("l_pad"), "ss_hot")
    assert status == 0 and figures == {"points": 3}

    network = skrf.Network(str(out))
    assert np.allclose(network.f, [1e8, 1e9, 1e10], rtol=1e-12)
    assert np.allclose(network.z0, 50)
    for index in range(3):
        assert np.allclose(network.s[index], L_PAD, atol=1e-9)


def test_amplifier_read_back(case, run_post):
    status, _, _, out = write(run_post, case("amplifier"))
    assert status == 0

    network = skrf.Network(str(out))
    assert np.allclose(network.f, [1e9, 2.5e9, 5e9], rtol=1e-12)
    assert np.allclose(network.s, amplifier(network.f), atol=1e-9)
    assert network.s[1, 1, 0] == pytest.approx(-4j, abs=1e-9)
    assert 20 * math.log10(abs(network.s[0, 1, 0])) == pytest.approx(12.0412, abs=1e-4)


def test_wrong_conventions_miss_by_far(case, run_post):
    # Swapped ports, an EMF of 1 V or the driven port's 1 V left in would all show.
    status, _, _, out = write(run_post, case("l_pad"))
    assert status == 0
    s = skrf.Network(str(out)).s[0]
    assert abs(s[0, 0] - L_PAD[1, 1]) > 0.5
    assert abs(s[1, 0] - 2 * L_PAD[1, 0]) > 0.25
    assert abs(s[0, 0] - (1 + L_PAD[0, 0])) > 0.9

    status, _, _, out = write(run_post, case("amplifier"))
    assert status == 0
    s = skrf.Network(str(out)).s[0]
    assert abs(s[1, 0]) == pytest.approx(4, abs=1e-9) and abs(s[0, 1]) == pytest.approx(0.01, abs=1e-9)
    assert abs(s[1, 0] - cmath.exp(2j * math.pi * 1e9 * DELAY) * 4) > 4


@pytest.mark.parametrize("name, corner, conditions", [
    ("amplifier", "tt", "tt, 1.2 V, 27 C"),
    ("l_pad", "ss_hot", "ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs"),
])
def test_header_names_corner_and_extraction(case, run_post, name, corner, conditions):
    status, _, _, out = write(run_post, case(name), corner)
    assert status == 0
    lines = out.read_text().splitlines()
    assert lines[0] == f"! lna at corner {corner} ({conditions})"
    assert "lna_core, lna_bias and lna_step simulated from their extracted layouts" in lines[1]
    assert "50 ohm reference" in lines[2]
    assert lines[3] == "! in full gain (STEP = 0, STEPB = 1)"
    assert any(line.startswith("# Hz S RI R 50") for line in lines)


@pytest.mark.parametrize("state, gain", [("full", 2 / 7), ("step", 4)])
def test_step_states(case, run_post, state, gain):
    # The step bench's two states from unequal port files, each read by its own name.
    folder, other = case("amplifier"), case("l_pad")
    for port in (1, 2):
        (folder / f"sp_port{port}.txt").rename(folder / f"step_port{port}.txt")
        shutil.copy(other / f"sp_port{port}.txt", folder / f"full_port{port}.txt")
    out = folder.parent / f"lna_tt_{state}.s2p"
    status, _, _ = run_post("touchstone", folder, "--corner", "tt", "--out", out, "--state", state)
    assert status == 0
    network = skrf.Network(str(out))
    assert abs(network.s[0, 1, 0]) == pytest.approx(gain, abs=1e-9)
    expected = "full gain (STEP = 0, STEPB = 1)" if state == "full" else "the gain step (STEP = 1, STEPB = 0)"
    assert out.read_text().splitlines()[3] == f"! in {expected}"


def test_unknown_state_fails(case, run_post):
    folder = case("amplifier")
    status, _, reason = run_post("touchstone", folder, "--corner", "tt", "--out", folder.parent / "x.s2p",
                                 "--state", "nokit")
    assert status == 1 and "state" in reason


def test_command_line(case, run_cli):
    folder = case("amplifier")
    out = folder.parent / "lna_tt.s2p"
    status, figures, _ = run_cli("touchstone", folder, "--corner", "tt", "--out", out)
    assert status == 0 and figures == {"points": 3} and out.exists()


# -- Failures -----------------------------------------------------------------

@pytest.mark.parametrize("name", ["sp_port1.txt", "sp_port2.txt", "cells.spice", "run.sp"])
def test_missing_file(case, run_post, name):
    folder = case("l_pad")
    (folder / name).unlink()
    status, _, reason, out = write(run_post, folder)
    assert status == 1 and name in reason and not out.exists()


@pytest.mark.parametrize("name, old, new", [
    ("sp_port1.txt", "2.8571428571e-01", "2.85714x8571e-01"),
    ("sp_port2.txt", "8.5714285714e-01", "nan"),
    ("sp_port2.txt", " 1.0000000000e+09", " 1.0000000000e+11"),
    ("sp_port1.txt", "v(p2)", "v(p3)"),
    ("cells.spice", "* lna_core, extracted by the project\n", ""),
    ("cells.spice", "* lna_bias, extracted by the project\n", ""),
    ("cells.spice", "* lna_step, extracted by the project\n", ""),
    ("run.sp", "* run at ss", "* ss"),
])
def test_garbled_file(case, run_post, name, old, new):
    folder = case("l_pad")
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    status, _, _, out = write(run_post, folder)
    assert status == 1 and not out.exists()


def test_failure_removes_an_earlier_file(case, run_post):
    folder = case("l_pad")
    status, _, _, out = write(run_post, folder)
    assert status == 0 and out.exists()
    (folder / "sp_port2.txt").write_text("")
    status, _, reason, out = write(run_post, folder)
    assert status == 1 and "sp_port2.txt" in reason and not out.exists()


@pytest.mark.parametrize("corner, out", [("TT corner", "lna_tt.s2p"), ("tt", "lna_tt.txt")])
def test_bad_arguments(case, run_post, corner, out):
    folder = case("l_pad")
    status, _, _ = run_post("touchstone", folder, "--corner", corner, "--out", folder.parent / out)
    assert status == 1 and not (folder.parent / out).exists()
