# -----------------------------------------------------------------------------
# results.py  Results table with each row named
# -----------------------------------------------------------------------------
import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def row_names(config):
    """Row names by their description, in order, over a configuration and its includes."""
    names = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        for spec in data.get("spec", []):
            names.setdefault(spec["about"], []).append(spec["name"])
        if "include" in data:
            pending.append(ROOT / data["include"])
    return names


def renamed(table, names):
    lines = Path(table).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise ValueError(f"{table} is not a results table")

    out = lines[:2]
    for line in lines[2:]:
        about, rest = line[2:].split(" | ", 1)
        about = about.replace("\\|", "|")
        if not names.get(about):
            raise ValueError(f"{table}: no row is described as {about!r}")
        out.append(f"| {names[about].pop(0)} | {rest}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="post.results")
    parser.add_argument("pairs", nargs="+", metavar="CONFIG=TABLE")
    args = parser.parse_args(argv)

    try:
        lines = []
        for pair in args.pairs:
            config, equals, table = pair.partition("=")
            if not equals:
                raise ValueError(f"{pair!r} is not CONFIG=TABLE")
            body = renamed(table, row_names(config))
            lines += body if not lines else body[2:]
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"post.results: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
