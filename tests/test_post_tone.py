# -----------------------------------------------------------------------------
# test_post_tone.py  Known-answer tests of the tone amplitude and gain
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from post.tone import amplitude

F0     = 1e9
PERIOD = 1 / F0


def uneven_time(stop, seed=1):
    # Steps drawn between T/300 and T/100, as a variable-step transient gives.
    generator = np.random.default_rng(seed)
    steps = generator.uniform(PERIOD / 300, PERIOD / 100, int(stop / (PERIOD / 300)) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - PERIOD / 1000], stop)


def signal(time, peak, offset=0.0, harmonic=0.0, phase=0.3):
    angle = 2 * np.pi * F0 * time + phase
    return offset + peak * np.sin(angle) + harmonic * np.sin(3 * angle + 1.0)


def write_wave(path, time, columns):
    names = " ".join(f"{name:<15}" for name in columns)
    rows = [f" time            {names}"]
    for index, t in enumerate(time):
        values = " ".join(f"{column[index]: .8e}" for column in columns.values())
        rows.append(f" {t:.8e} {values}")
    path.write_text("\n".join(rows) + "\n")


# -- Amplitude ----------------------------------------------------------------

def test_offset_and_harmonic_rejected():
    time = uneven_time(12 * PERIOD)
    wave = signal(time, 0.25, offset=0.6, harmonic=0.1)
    assert amplitude(time, wave, F0, 2 * PERIOD, 10 * PERIOD) == pytest.approx(0.25, rel=1e-3)


def test_partial_cycle_trimmed():
    time = uneven_time(12 * PERIOD)
    wave = signal(time, 0.25, offset=0.6, harmonic=0.1)
    assert amplitude(time, wave, F0, 2 * PERIOD, 7.6 * PERIOD) == pytest.approx(0.25, rel=1e-3)


def test_window_without_whole_cycle():
    time = uneven_time(4 * PERIOD)
    with pytest.raises(ValueError):
        amplitude(time, signal(time, 1.0), F0, PERIOD, 1.9 * PERIOD)


def test_window_outside_data():
    time = uneven_time(4 * PERIOD)
    with pytest.raises(ValueError):
        amplitude(time, signal(time, 1.0), F0, 2 * PERIOD, 6 * PERIOD)


def test_unsorted_time():
    time = uneven_time(4 * PERIOD)
    time[10], time[11] = time[11], time[10]
    with pytest.raises(ValueError):
        amplitude(time, signal(time, 1.0), F0, 0, 3 * PERIOD)


# -- Gain from a file ---------------------------------------------------------

@pytest.mark.parametrize("ratio, expected", [(1.0, 6.0206), (2.0, 12.0412), (0.1, -13.9794)])
def test_gain_against_emf(tmp_path, run_post, ratio, expected):
    # Twice the voltage of a matched thru (output amplitude equal to the EMF) is 6.02 dB.
    time = uneven_time(8 * PERIOD)
    write_wave(tmp_path / "function.txt", time, {
        "v(emf)": signal(time, 0.1),
        "v(out)": signal(time, 0.1 * ratio, offset=0.9, harmonic=0.02, phase=2.0),
    })
    status, figures, _ = run_post("tone", tmp_path, "--file", "function.txt", "--f0", F0,
                                  "--from", 2 * PERIOD, "--to", 8 * PERIOD,
                                  "--out", "v(out)", "--emf", "v(emf)", "--name", "gain_db")
    assert status == 0
    assert figures["gain_db"] == pytest.approx(expected, abs=0.01)


def test_matched_thru_is_0_db(tmp_path, run_cli):
    time = uneven_time(6 * PERIOD)
    write_wave(tmp_path / "thru.txt", time, {"v(emf)": signal(time, 0.5), "v(out)": signal(time, 0.25)})
    status, figures, _ = run_cli("tone", tmp_path, "--file", "thru.txt", "--f0", F0,
                                 "--from", PERIOD, "--to", 6 * PERIOD, "--name", "thru_db")
    assert status == 0
    assert figures == {"thru_db": pytest.approx(0.0, abs=0.01)}


@pytest.mark.parametrize("column", ["v(out)", "v(emf)"])
def test_missing_column(tmp_path, run_post, column):
    time = uneven_time(6 * PERIOD)
    write_wave(tmp_path / "function.txt", time, {column: signal(time, 0.5)})
    status, _, reason = run_post("tone", tmp_path, "--file", "function.txt", "--f0", F0,
                                 "--from", PERIOD, "--to", 6 * PERIOD)
    assert status == 1 and "column" in reason


def test_missing_file_and_garbled_row(tmp_path, run_post):
    args = ["--file", "function.txt", "--f0", F0, "--from", PERIOD, "--to", 5 * PERIOD]
    assert run_post("tone", tmp_path, *args)[0] == 1

    time = uneven_time(6 * PERIOD)
    write_wave(tmp_path / "function.txt", time, {"v(emf)": signal(time, 0.5), "v(out)": signal(time, 0.2)})
    path = tmp_path / "function.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:30]
    path.write_text("\n".join(lines) + "\n")
    assert run_post("tone", tmp_path, *args)[0] == 1


def test_silent_emf(tmp_path, run_post):
    time = uneven_time(6 * PERIOD)
    write_wave(tmp_path / "function.txt", time, {"v(emf)": 0 * time, "v(out)": signal(time, 0.2)})
    status, _, _ = run_post("tone", tmp_path, "--file", "function.txt", "--f0", F0,
                            "--from", PERIOD, "--to", 5 * PERIOD)
    assert status == 1
