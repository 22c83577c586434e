"""Common part of the drawn primitives."""

import klayout.db as db

from .. import tech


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
