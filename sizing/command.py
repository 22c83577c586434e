"""The command line that the sizing steps share: run the study, write its JSON file, then its table."""

import argparse
import json
import sys
from pathlib import Path

from bellow import cli

ROOT = Path(__file__).resolve().parent.parent


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_json(path, error):
    """The JSON file at path, or error (a refusal class) for one that is missing or garbled."""
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as problem:
        raise error(f"{path} cannot be read: {problem}") from None


def study_main(argv, *, command, description, run, json_path, table_path, study, table, read):
    """Parse --run, --json and --table, refuse a missing output folder, then study, write and report.

    The table is made from the JSON file as written, so that it shows what was committed. Misses
    that a study records are printed after it, and they are in both files.
    """
    parser = argparse.ArgumentParser(prog=command, description=description)
    parser.add_argument("--run", default=run, help="run folder for the decks and logs")
    parser.add_argument("--json", default=str(json_path))
    parser.add_argument("--table", default=str(table_path))
    arguments = parser.parse_args(argv)
    cli.outputs(arguments.json, arguments.table)
    data = study(arguments.run)
    Path(arguments.json).write_text(json.dumps(data, indent=1) + "\n")
    Path(arguments.table).write_text(table(read(arguments.json), relative(arguments.json)))
    print(f"wrote {arguments.json} and {arguments.table}")
    for miss in data.get("misses", []):
        print(f"missed: {miss}", file=sys.stderr)
    return 0
