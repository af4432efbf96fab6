# -----------------------------------------------------------------------------
# test_post_nf_sweep.py  Known-answer tests of the noise figure sweep
# -----------------------------------------------------------------------------
import math
import shutil

import numpy as np
import pytest

from conftest import CASES
from post.noise import curve, noise_figure_db

# The stored sweep has F = 1 + f / 1 GHz at 290 K, with a source share that
# rises by half per GHz, so only the ratio of the two columns counts.
KELVIN_290 = 16.85          # C
TOL        = 0.005          # dB


def expected_db(freq, celsius=KELVIN_290):
    return 10 * math.log10(1 + freq / 1e9 * (celsius + 273.15) / 290)


@pytest.fixture
def rundir(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "nf_sweep", folder)
    return folder


def run_sweep(run_post, folder, temp=KELVIN_290, resistor="rs"):
    extra = [] if temp is None else ["--temp", temp]
    return run_post("nf_sweep", folder, "--source-resistor", resistor, *extra)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# -- Known answers ------------------------------------------------------------

def test_reference_temperature(rundir, run_post):
    status, figures, _ = run_sweep(run_post, rundir)
    assert status == 0
    assert figures["nf_1ghz_db"] == pytest.approx(10 * math.log10(2), abs=TOL)
    assert figures["nf_band_db"] == pytest.approx(10 * math.log10(3.2), abs=TOL)


def test_every_point(rundir):
    freq, nf_db = curve(rundir, "RS", KELVIN_290)
    assert len(freq) == 34 and freq[0] == pytest.approx(1e8)
    assert nf_db == pytest.approx([expected_db(f) for f in freq], abs=1e-6)


@pytest.mark.parametrize("celsius", [-40.0, 27.0, 85.0])
def test_source_referred_to_290_kelvin(rundir, run_post, celsius):
    status, figures, _ = run_sweep(run_post, rundir, temp=celsius)
    assert status == 0
    assert figures["nf_1ghz_db"] == pytest.approx(expected_db(1e9, celsius), abs=TOL)
    assert figures["nf_band_db"] == pytest.approx(expected_db(2.2e9, celsius), abs=TOL)


def test_worst_at_the_low_edge(rundir, run_post):
    # Noise falling with frequency puts the worst at 0.3 GHz, between grid points.
    path = rundir / "noise_sweep.txt"
    lines = path.read_text().splitlines()
    rows = [[float(field) for field in line.split()] for line in lines[1:]]
    body = [f" {f:.10e}  {1e-9 * math.sqrt(1 + 1e9 / f):.10e}  {1e-9:.10e} " for f, _, _ in rows]
    path.write_text("\n".join([lines[0], *body]) + "\n")

    status, figures, _ = run_sweep(run_post, rundir)
    assert status == 0
    assert figures["nf_band_db"] == pytest.approx(10 * math.log10(1 + 1 / 0.3), abs=0.02)
    assert figures["nf_1ghz_db"] == pytest.approx(10 * math.log10(2), abs=TOL)


def test_same_arithmetic_as_the_spot_figure(run_post):
    # The stored 1 GHz case of post.noise: total 2e-10, source 1e-10, NF of 6.02 dB.
    status, figures, _ = run_post("noise", CASES / "noise", "--gate", "xlna.g",
                                  "--drain", "xlna.xcore.y", "--cut", "xlna.xcore.gs,xlna.xcore.gp",
                                  "--source-resistor", "rs", "--width", 20e-6, "--temp", 27)
    assert status == 0
    assert noise_figure_db(2e-10, 1e-10, 27.0) == pytest.approx(figures["nf_db"], abs=1e-5)
    assert noise_figure_db(np.array([2e-10]), np.array([1e-10]), KELVIN_290)[0] == \
        pytest.approx(10 * math.log10(4), abs=1e-9)


def test_wrong_sums_miss_by_far():
    # Densities added as amplitudes, or the source left at 300 K, would show.
    as_amplitudes = 10 * math.log10(2.1213203436 / 1.5)
    assert abs(as_amplitudes - 10 * math.log10(2)) > 1
    assert abs(noise_figure_db(2e-10, 1e-10, 85.0) - noise_figure_db(2e-10, 1e-10, 16.85)) > 0.5


def test_temperature_from_environment(rundir, run_post, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    status, figures, _ = run_sweep(run_post, rundir, temp=None)
    assert status == 0
    assert figures["nf_1ghz_db"] == pytest.approx(expected_db(1e9, 85.0), abs=TOL)

    monkeypatch.delenv("SIGNOFF_TEMP")
    status, _, reason = run_sweep(run_post, rundir, temp=None)
    assert status == 1 and "SIGNOFF_TEMP" in reason


def test_command_line(rundir, run_cli):
    status, figures, _ = run_cli("nf_sweep", rundir, "--source-resistor", "rs", "--temp", KELVIN_290)
    assert status == 0 and list(figures) == ["nf_1ghz_db", "nf_band_db"]


# -- Failures -----------------------------------------------------------------

def test_missing_file(rundir, run_post):
    (rundir / "noise_sweep.txt").unlink()
    status, _, reason = run_sweep(run_post, rundir)
    assert status == 1 and "noise_sweep.txt" in reason


def test_wrong_source_resistor(rundir, run_post):
    status, _, reason = run_sweep(run_post, rundir, resistor="rsrc")
    assert status == 1 and "onoise_rsrc" in reason


@pytest.mark.parametrize("old, new", [
    ("2.1213203436e-09", "2.12132x3436e-09"),
    ("2.1213203436e-09", "nan"),
    ("2.1213203436e-09", ""),
    ("1.5000000000e-09", "2.5000000000e-09"),
    ("1.5000000000e-09", "0.0000000000e+00"),
    (" 1.0000000000e+09", " 1.0000000000e+07"),
    ("onoise_spectrum", "inoise_spectrum"),
])
def test_garbled_file(rundir, run_post, old, new):
    edit(rundir / "noise_sweep.txt", old, new)
    assert run_sweep(run_post, rundir)[0] == 1


def test_swapped_columns(rundir, run_post):
    edit(rundir / "noise_sweep.txt", "onoise_spectrum   onoise_rs", "onoise_rs   onoise_spectrum")
    status, _, reason = run_sweep(run_post, rundir)
    assert status == 1 and "within the total" in reason


def test_band_not_covered(rundir, run_post):
    path = rundir / "noise_sweep.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:25]) + "\n")
    status, _, reason = run_sweep(run_post, rundir)
    assert status == 1 and "GHz" in reason
