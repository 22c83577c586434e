"""Command-line entries: the kit is checked first, and a refusal of ours is one line on stderr with exit status 2."""

import sys
from pathlib import Path

from . import tech
from .errors import Refusal

REFUSED = 2


def run(name, main, argv=None):
    """main(argv) after the kit check; a bug of ours keeps its traceback."""
    try:
        tech.kit_root()
        return main(argv)
    except Refusal as error:
        print(f"{name}: {error}", file=sys.stderr)
        return REFUSED


def outputs(*paths):
    """Refuse an output file whose folder does not exist, before anything is run."""
    for path in paths:
        folder = Path(path).parent
        if not folder.is_dir():
            raise Refusal(f"{path} cannot be written: the folder {folder} does not exist")


def folders(*paths):
    """Refuse an output folder that does not exist, before anything is run."""
    for path in paths:
        if not Path(path).is_dir():
            raise Refusal(f"{path} cannot be written into: it is no folder")
