"""PNG views of the test cells for the documentation."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from . import cli, tech
from .errors import Refusal


def render(gds, png, width=1400, height=500):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(tech.layer_properties_path()))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="render test cell layouts to PNG")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--out", type=Path, default=Path("doc/img"))
    parser.add_argument("--size", default="1400x500", help="image width x height in pixels")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        width, height = (int(part) for part in args.size.split("x"))
    except ValueError:
        raise Refusal(f"--size {args.size!r} is not WIDTHxHEIGHT") from None
    for name in args.cells:
        gds = args.gds / f"{name}.gds"
        if not gds.is_file():
            raise Refusal(f"{gds} does not exist; run make first")
        render(gds, args.out / f"{name}.png", width, height)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("bellow.views", main))
