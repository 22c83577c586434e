"""Area overhead of every placed primitive and every test cell: bounding box over device area."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import cli
from . import layout as placing
from . import tech
from .errors import Refusal
from .testcells import CELLS

TABLE = "area_table.rst"
GOALS = "primitives.area.toml"
COMMITTED = {TABLE: Path("doc"), GOALS: Path("signoff")}
WRITTEN_BY = "Written by make area (python3 -m bellow.area) from the test cells and their GDS. Do not edit."


class AreaError(Refusal):
    """A test cell or primitive whose area cannot be reported."""


@dataclass
class Row:
    kind: str
    name: str
    bbox_um2: float
    device_um2: float
    enclosed: bool = False

    @property
    def overhead(self):
        return self.bbox_um2 / self.device_um2 if self.device_um2 else None


def um2(box):
    return box.width() * box.height() / 1e6


def device_area(primitive, cell):
    """The primitive's own device area in um2, or AreaError naming it."""
    kind = type(primitive).__name__
    try:
        value = primitive.device_area_um2
    except AttributeError:
        raise AreaError(f"{cell}: {kind} {primitive.name} has no device_area_um2") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise AreaError(f"{cell}: {kind} {primitive.name} gives device_area_um2 = {value!r}, which is no area")
    return float(value)


def read_top(path, name):
    """The layout of a test cell's GDS and its top cell."""
    try:
        layout = placing.read_gds(path)
    except placing.GdsError as error:
        raise AreaError(f"{error} (make cells builds {name})") from None
    if abs(layout.dbu - tech.DBU_UM) > 1e-12:
        raise AreaError(f"{path} has a database unit of {layout.dbu} um, not {tech.DBU_UM} um")
    top = layout.cell(name)
    if top is None:
        raise AreaError(f"{path} holds no cell {name}")
    if top.bbox().empty():
        raise AreaError(f"{path}: cell {name} is empty")
    return layout, top


def check_placements(name, path, layout, top, placed):
    """The GDS must hold exactly what the generator places now, each primitive as drawn."""
    strays = sorted({placement.cell for placement in placed if placement.cell != name})
    if strays:
        raise AreaError(f"{name} places primitives in {strays}, not in its top cell, so its devices are unknown")
    expected = sorted((p.primitive.name, p.trans.disp.x, p.trans.disp.y) for p in placed)
    drawn = sorted((instance.cell.name, instance.trans.disp.x, instance.trans.disp.y) for instance in top.each_inst())
    if expected != drawn:
        missing = [entry for entry in expected if entry not in drawn]
        unknown = [entry for entry in drawn if entry not in expected]
        raise AreaError(f"{path} does not hold what {name} places (make cells): placed but not in the GDS "
                        f"{missing}, in the GDS but not placed {unknown}")
    for placement in placed:
        primitive = placement.primitive
        box = layout.cell(primitive.name).bbox()
        if box != primitive.bbox():
            raise AreaError(f"{path}: cell {primitive.name} spans {box}, but the generator draws {primitive.bbox()} "
                            f"(make cells)")


def measure_cell(name, build, gds_folder):
    """The test cell's own row and one row per placement.

    A primitive without a device of its own (a guard ring, a tap) is charged with the devices
    placed inside its bounding box in the same cell, so a ring reads as the cost of ringing them.
    """
    with placing.recording() as placed:
        build()
    if not placed:
        raise AreaError(f"{name} places no primitive through layout.place, so its devices are unknown")
    path = Path(gds_folder) / f"{name}.gds"
    layout, top = read_top(path, name)
    check_placements(name, path, layout, top, placed)

    boxes = [placement.primitive.bbox().transformed(placement.trans) for placement in placed]
    own = [device_area(placement.primitive, name) for placement in placed]
    rows = []
    for placement, box, area in zip(placed, boxes, own):
        primitive = placement.primitive
        row = Row(type(primitive).__name__, primitive.name, um2(primitive.bbox()), area)
        if area == 0:
            row.device_um2 = sum(other_area for other_box, other_area in zip(boxes, own)
                                 if other_box is not box and other_box.inside(box))
            row.enclosed = row.device_um2 > 0
        rows.append(row)

    total = sum(own)
    if total == 0:
        raise AreaError(f"{name} holds no device, so it has no overhead")
    return Row("test cell", name, um2(top.bbox()), total), rows


def measure(cells, gds_folder):
    """Primitive rows, each size once in the order first placed, and one row per test cell."""
    primitives, totals = {}, []
    for name, build in cells.items():
        total, rows = measure_cell(name, build, gds_folder)
        totals.append(total)
        for row in rows:
            primitives.setdefault(row.name, row)
    return list(primitives.values()), totals


def figure(value):
    return f"{value:.6g}"


def overhead_text(row):
    return "no device" if row.overhead is None else f"{row.overhead:.2f}"


def device_text(row):
    return f"{figure(row.device_um2)} enclosed" if row.enclosed else figure(row.device_um2)


def list_table(caption, headings, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for cells in [headings] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def table_text(primitives, cells):
    lines = [f".. {WRITTEN_BY}", ""]
    lines += list_table("Primitives placed in the test cells",
                        ["primitive", "size", "bounding box (um2)", "device area (um2)", "overhead"],
                        [[row.kind, f"``{row.name}``", figure(row.bbox_um2), device_text(row), overhead_text(row)]
                         for row in primitives])
    lines += list_table("Test cells",
                        ["test cell", "bounding box (um2)", "device area (um2)", "overhead"],
                        [[f"``{row.name}``", figure(row.bbox_um2), figure(row.device_um2), overhead_text(row)]
                         for row in cells])
    return "\n".join(lines)


def exact(value):
    """A device area in um2 with every digit that nm lengths give."""
    return f"{value:.6f}".rstrip("0").rstrip(".")


def goals_text(cells):
    lines = [f"# {WRITTEN_BY}",
             "# Each test cell's bounding box over its summed device area, with no bound, so every run prints it"]
    for row in cells:
        lines += ["", "[[goal]]", f'figure = "{row.name}_overhead"',
                  f'value = "{row.name}.area_um2 / {exact(row.device_um2)}"']
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the area overhead table and the signoff goals")
    parser.add_argument("--out", type=Path, default=Path("build"), help="build folder with gds/, written to area/")
    parser.add_argument("--update", action="store_true",
                        help=f"write the committed copies too, {COMMITTED[TABLE] / TABLE} and {COMMITTED[GOALS] / GOALS}")
    args = parser.parse_args(argv)

    primitives, cells = measure(CELLS, args.out / "gds")
    texts = {TABLE: table_text(primitives, cells), GOALS: goals_text(cells)}
    folder = args.out / "area"
    folder.mkdir(parents=True, exist_ok=True)
    for file, text in texts.items():
        (folder / file).write_text(text)
        if args.update:
            (COMMITTED[file] / file).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("bellow.area", main))
