# -----------------------------------------------------------------------------
# test_post_results.py  Tests of the named results table
# -----------------------------------------------------------------------------
import pytest

from conftest import CASES
from post.results import main

FOLDER = CASES / "results"
CONFIG = FOLDER / "config.toml"


def run(capsys, *pairs):
    status = 0
    try:
        main([str(pair) for pair in pairs])
    except SystemExit as stop:
        status = stop.code
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def test_rows_are_named(capsys):
    status, lines, _ = run(capsys, f"{CONFIG}={FOLDER / 'table.md'}")
    assert status == 0
    assert lines[0].startswith("| Row |")
    assert [line.split(" | ")[0] for line in lines[2:]] == ["| gain_typ", "| gain", "| match"]
    assert lines[3] == "| gain | at least 10 | 11.2 | dB | ss_cold | 11.2 | 12.5 | met |"


def test_shared_description_follows_the_file_order(tmp_path, capsys):
    limits = (FOLDER / "limits.toml").read_text()
    swapped = limits.replace('"gain_typ"', '"first"').replace('"gain"', '"gain_typ"').replace('"first"', '"gain"')
    (tmp_path / "limits.toml").write_text(swapped)
    (tmp_path / "config.toml").write_text(CONFIG.read_text().replace(
        "tests/cases/post/results/limits.toml", str(tmp_path / "limits.toml")))
    status, lines, _ = run(capsys, f"{tmp_path / 'config.toml'}={FOLDER / 'table.md'}")
    assert status == 0
    assert [line.split(" | ")[0] for line in lines[2:4]] == ["| gain", "| gain_typ"]


def test_two_tables_share_one_header(capsys):
    table = FOLDER / "table.md"
    status, lines, _ = run(capsys, f"{CONFIG}={table}", f"{CONFIG}={table}")
    assert status == 0
    assert len(lines) == 2 + 3 + 3 and sum(line.startswith("| Row |") for line in lines) == 1


def test_unknown_description_fails(tmp_path, capsys):
    table = tmp_path / "table.md"
    table.write_text((FOLDER / "table.md").read_text().replace("gain of a tone", "gain of two tones", 1))
    status, lines, reason = run(capsys, f"{CONFIG}={table}")
    assert status == 1 and lines == [] and "gain of two tones" in reason


@pytest.mark.parametrize("text", ["", "no table here\n", "| Row |\n"])
def test_garbled_table_fails(tmp_path, capsys, text):
    table = tmp_path / "table.md"
    table.write_text(text)
    status, lines, _ = run(capsys, f"{CONFIG}={table}")
    assert status == 1 and lines == []


def test_missing_files_fail(tmp_path, capsys):
    assert run(capsys, f"{CONFIG}={tmp_path / 'none.md'}")[0] == 1
    assert run(capsys, f"{tmp_path / 'none.toml'}={FOLDER / 'table.md'}")[0] == 1
    assert run(capsys, "no-equals-sign")[0] == 1
