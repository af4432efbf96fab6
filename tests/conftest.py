# -----------------------------------------------------------------------------
# conftest.py  Shared fixtures for the post script tests
# -----------------------------------------------------------------------------
import importlib
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "post"
FIGURE_LINE = re.compile(r"([a-z0-9_]+) = (-?\d+(\.\d+)?(e[-+]?\d+)?)")

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture
def run_post(capsys):
    """Run a post module in-process: (status, figures, stderr)."""
    def run(module, *args):
        main = importlib.import_module(f"post.{module}").main
        status = 0
        try:
            main([str(arg) for arg in args])
        except SystemExit as stop:
            status = stop.code
        captured = capsys.readouterr()
        if status:
            assert captured.out == "", "a failing run printed figures"
            assert captured.err.strip() and "\n" not in captured.err.strip()
            return status, {}, captured.err
        return status, parse_figures(captured.out), captured.err
    return run


@pytest.fixture
def run_cli():
    """Run `python3 -m post.NAME` as the benches do: (status, figures, stderr)."""
    def run(module, *args):
        result = subprocess.run([sys.executable, "-m", f"post.{module}", *map(str, args)],
                                cwd=ROOT, capture_output=True, text=True, timeout=60)
        figures = parse_figures(result.stdout) if result.returncode == 0 else {}
        return result.returncode, figures, result.stderr
    return run
