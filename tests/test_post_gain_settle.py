# -----------------------------------------------------------------------------
# test_post_gain_settle.py  Known-answer tests of the tone gain's settling
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

F0     = 1e9                # Hz
EMF    = 0.02               # V peak
SWAP   = 50e-9              # s
LENGTH = 500e-9             # s
STEP   = 20e-12             # s


def write_run(folder, gain_db, length=LENGTH):
    """A tone whose transducer gain follows gain_db(time), as the bench writes it."""
    time = np.arange(0, length + STEP / 2, STEP)
    emf = EMF * np.sin(2 * np.pi * F0 * time)
    out = 0.5 * 10 ** (gain_db(time) / 20) * emf
    table = np.column_stack([time, emf, out])
    np.savetxt(folder / "step_settle.txt", table, fmt="% .10e",
               header=" time            v(emf)          v(p2)", comments="")


def exponential(before, after, tau):
    def gain(time):
        late = np.clip(time - SWAP, 0, None)
        return np.where(time < SWAP, before, after + (before - after) * np.exp(-late / tau))
    return gain


def run_settle(run_post, folder, *extra):
    return run_post("gain_settle", folder, "--f0", F0, "--swap", SWAP, "--before", 20e-9, *extra)


# -- Known answers ------------------------------------------------------------

def test_exponential_fall(tmp_path, run_post):
    # 12 dB down with a 20 ns time constant: within 0.5 dB after ln(24) tau, to the cycle.
    write_run(tmp_path, exponential(14, 2, 20e-9))
    status, figures, _ = run_settle(run_post, tmp_path)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(20e-9 * math.log(24) * 1e6, abs=1.5e-3)
    assert figures["gain_before_db"] == pytest.approx(14, abs=0.01)
    assert figures["gain_after_db"] == pytest.approx(2, abs=0.01)


def test_rise_and_fall_alike(tmp_path, run_post):
    # Both ways with unequal time constants, so a reading of one way only shows.
    for before, after, tau in ((2, 14, 10e-9), (14, 2, 40e-9)):
        write_run(tmp_path, exponential(before, after, tau))
        status, figures, _ = run_settle(run_post, tmp_path)
        assert status == 0
        assert figures["settle_us"] == pytest.approx(tau * math.log(24) * 1e6, abs=1.5e-3)


def test_late_excursion_counts(tmp_path, run_post):
    # A step that settles at once but leaves the band from 200 to 210 ns.
    def gain(time):
        base = np.where(time < SWAP, 14.0, 2.0)
        return base + 1.0 * ((time > 200e-9) & (time < 210e-9))
    write_run(tmp_path, gain)
    status, figures, _ = run_settle(run_post, tmp_path)
    assert status == 0
    assert figures["settle_us"] == pytest.approx((211e-9 - SWAP) * 1e6, abs=1.5e-3)


# -- Runs that cannot decide --------------------------------------------------

def test_no_change_fails(tmp_path, run_post):
    write_run(tmp_path, lambda time: 14 + 0 * time)
    status, _, error = run_settle(run_post, tmp_path)
    assert status == 1 and "changes" in error


def test_drifting_end_fails(tmp_path, run_post):
    write_run(tmp_path, lambda time: np.where(time < SWAP, 14.0, 2.0 + 1e7 * (time - SWAP)))
    status, _, error = run_settle(run_post, tmp_path)
    assert status == 1 and "final window" in error


def test_short_run_fails(tmp_path, run_post):
    write_run(tmp_path, exponential(14, 2, 5e-9), length=80e-9)
    status, _, error = run_settle(run_post, tmp_path)
    assert status == 1 and "windows" in error


def test_missing_file_fails(tmp_path, run_post):
    status, _, error = run_settle(run_post, tmp_path)
    assert status == 1 and "step_settle.txt" in error


def test_garbled_file_fails(tmp_path, run_post):
    write_run(tmp_path, exponential(14, 2, 20e-9))
    path = tmp_path / "step_settle.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    status, _, error = run_settle(run_post, tmp_path)
    assert status == 1 and "columns" in error
