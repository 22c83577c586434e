"""Common part of the drawn primitives."""

import math

import klayout.db as db

from .. import tech


def length_nm(error, name, value_um, least_um, greatest_um=math.inf, least_reason="", greatest_reason=""):
    """A length parameter in um as integer nm on the grid, or error naming the parameter."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise error(f"{name} must be a number in um, not {value_um!r}")
    if not math.isfinite(value_um):
        raise error(f"{name} = {value_um} um is no finite length")
    if value_um < least_um - 1e-9:
        raise error(f"{name} = {value_um} um is below the least {least_um:g} um{least_reason}")
    if value_um > greatest_um + 1e-9:
        raise error(f"{name} = {value_um} um is above {greatest_um:g} um{greatest_reason}")
    try:
        return tech.nm(value_um)
    except tech.TechError as failure:
        raise error(f"{name}: {failure}") from failure


def centred_row(length, size, space, margin, most=None):
    """Count and first offset of equal cuts on a pitch, centred along a length with margin at both ends, in nm."""
    count = max(1, (length - 2 * margin + space) // (size + space))
    if most is not None:
        count = min(count, most)
    span = count * size + (count - 1) * space
    return count, tech.snap_down((length - span) // 2)


class Primitive:
    """Boxes by layer key in nm, ports that are some of those boxes, and one cell per size."""

    name = "primitive"

    def __init__(self):
        self.shapes = {}
        self.ports = {}

    def _add(self, key, box):
        self.shapes.setdefault(key, []).append(box)
        return box

    def bbox(self):
        return sum((box for boxes in self.shapes.values() for box in boxes), db.Box())

    def draw(self, layout):
        """The primitive as a cell of layout, made once per name."""
        existing = layout.cell(self.name)
        if existing is not None:
            return existing
        cell = layout.create_cell(self.name)
        for key, boxes in self.shapes.items():
            index = layout.layer(*tech.layer(key))
            for box in boxes:
                cell.shapes(index).insert(box)
        return cell
