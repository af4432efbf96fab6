# -----------------------------------------------------------------------------
# test_datasheet_tables.py  Least, typical and greatest of the datasheet
# -----------------------------------------------------------------------------
import shutil
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import datasheet_tables  # noqa: E402

CASES = ROOT / "tests" / "cases" / "doc"


@pytest.fixture
def spec(tmp_path):
    folder = tmp_path / "spec"
    shutil.copytree(CASES / "spec", folder)
    return folder


def test_spread_over_corners_and_samples(spec):
    values = datasheet_tables.read_values(spec / "values.csv")
    assert datasheet_tables.spread(values, ["s21", "s21_mismatch"]) == (12.0, 13.5, 14.0)


def test_spread_in_both_orders(spec):
    values = datasheet_tables.read_values(spec / "values.csv")
    assert datasheet_tables.spread(values[::-1], ["s21", "s21_mismatch"]) == (12.0, 13.5, 14.0)


def test_typical_takes_the_slower_ramp(spec):
    values = datasheet_tables.read_values(spec / "values.csv")
    assert datasheet_tables.spread(values, ["startup"]) == (0.1, 0.2, 0.6)


def test_trim_codes(spec):
    lines = datasheet_tables.trim_table(datasheet_tables.read_values(spec / "values.csv"))
    assert ["Power gain S21", "00", "11.90", "12.90", "12.90", "dB"] in lines
    assert ["Power gain S21", "11", "13.10", "14.10", "14.10", "dB"] in lines


def test_post_figure_per_folder(spec):
    # sp/tt_pins_1 is a run with the LNA off (S22 -0.01 dB), which is left out.
    values = datasheet_tables.read_post_figure(spec, "sp", "s22_db")
    assert datasheet_tables.spread(values, ["@sp.s22_db"]) == (-4.5, -3.5, -2.5)


def test_missing_values_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        datasheet_tables.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("line", ["s21,tt,abc,dB,schematic", "s21,,13,dB,schematic", "s21,tt,nan,dB,schematic"])
def test_garbled_values_fail(spec, line):
    path = spec / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ValueError):
        datasheet_tables.read_values(path)


def test_post_figure_missing_fails(spec):
    (spec / "sp" / "ss_hot" / "post.log").write_text("s21_db = 12.5\n")
    with pytest.raises(ValueError, match="s22_db"):
        datasheet_tables.read_post_figure(spec, "sp", "s22_db")


def test_row_without_values_fails(spec):
    values = datasheet_tables.read_values(spec / "values.csv")
    with pytest.raises(ValueError, match="no values"):
        datasheet_tables.spread(values, ["nf"])


def test_command_fails_without_runs(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        datasheet_tables.main(["--runs", str(tmp_path), "--out", str(tmp_path)])
    assert stop.value.code == 1
    assert not list(tmp_path.glob("*.rst"))


def test_band_record(spec):
    lines = datasheet_tables.read_band(spec, ["tt"])
    assert lines[1] == ["tt", "1", "13.80", "13.85", "2.42", "2.43"]


def test_band_record_missing_corner_fails(spec):
    with pytest.raises(ValueError, match="missing"):
        datasheet_tables.read_band(spec, ["tt", "ss_hot"])


def test_band_record_garbled_fails(spec):
    path = spec / "model" / "tt" / "model_band.csv"
    path.write_text(path.read_text().replace("13.8533", "n/a"))
    with pytest.raises(ValueError, match="no number"):
        datasheet_tables.read_band(spec, ["tt"])


# -- Supply power at every corner and code ---------------------------------------
# The stored runs print 10 times the corner's place (tt 1, ss_hot 2, ss_cold 3,
# ff_cold 4) plus the code plus 0.25 mW.

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


@pytest.fixture
def power(tmp_path):
    folder = tmp_path / "power_runs"
    shutil.copytree(CASES / "power", folder)
    return folder


def test_power_by_code_and_corner(power):
    lines = datasheet_tables.read_power(power, CORNERS)
    assert lines[0] == ["00", "10.25", "20.25", "30.25", "40.25"]
    assert lines[2] == ["10", "12.25", "22.25", "32.25", "42.25"]


def test_power_corners_in_either_order(power):
    lines = datasheet_tables.read_power(power, CORNERS[::-1])
    assert lines[3] == ["11", "43.25", "33.25", "23.25", "13.25"]


def test_power_missing_run_fails(power):
    shutil.rmtree(power / "power" / "ss_cold_code_3.0")
    with pytest.raises(ValueError, match="ss_cold, code 11"):
        datasheet_tables.read_power(power, CORNERS)


@pytest.mark.parametrize("text", ["pavg = 0.01\n", "pdc_mw = abc\n", "pdc_mw = 1\npdc_mw = 2\n"])
def test_power_garbled_log_fails(power, text):
    (power / "power" / "tt_code_1.0" / "run.log").write_text(text)
    with pytest.raises(ValueError, match="pdc_mw"):
        datasheet_tables.read_power(power, CORNERS)


def test_power_down_rows(spec):
    # The hot off current runs at ff_cold alone, so it has no typical value;
    # EN = ENB runs at two pin codes, the greater at tt is typical.
    values = datasheet_tables.read_values(spec / "values.csv")
    assert datasheet_tables.spread(values, ["pins_illegal"]) == (0.0004, 0.3, 0.3)
    assert datasheet_tables.spread(values[::-1], ["pins_illegal"]) == (0.0004, 0.3, 0.3)
    lines = datasheet_tables.characteristics(values, [entry for entry in datasheet_tables.POWER_DOWN
                                                      if entry[2][0] in ("off_current", "off_current_hot")])
    assert lines[0][2:6] == ["0.040", "0.040", "0.060", "uA"]
    assert lines[1][2:6] == ["1.600", "", "1.600", "uA"]
