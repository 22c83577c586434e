"""Placing primitives in a top cell, with labelled ports."""

from collections import namedtuple
from contextlib import contextmanager

from pathlib import Path

import klayout.db as db

from . import tech
from .errors import Refusal

PIN_LAYERS = {
    "metal1": ("metal1_pin", "metal1_text"),
    "metal2": ("metal2_pin", "metal2_text"),
    "metal3": ("metal3_pin", "metal3_text"),
    "metal5": ("metal5_pin", "metal5_text"),
    "topmetal1": ("topmetal1_pin", "topmetal1_text"),
}


Placement = namedtuple("Placement", "cell primitive trans")

_records = []


@contextmanager
def recording():
    """Collects every placement made inside the block, so that a caller knows what a cell holds."""
    placed = []
    _records.append(placed)
    try:
        yield placed
    finally:
        _records[:] = [other for other in _records if other is not placed]


class GdsError(Refusal):
    """A file that cannot be read as a layout."""


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path} cannot be read as GDS ({str(error).splitlines()[0]})") from None
    return layout


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    return layout


def place(top, primitive, dx, dy):
    """Place a primitive's cell at (dx, dy) nm and return its ports moved there."""
    cell = primitive.draw(top.layout())
    shift = db.Trans(dx, dy)
    top.insert(db.CellInstArray(cell.cell_index(), shift))
    for placed in _records:
        placed.append(Placement(top.name, primitive, shift))
    return {name: box.transformed(shift) for name, box in primitive.ports.items()}


def metal_of(primitive, port):
    box = primitive.ports[port]
    for key, boxes in primitive.shapes.items():
        if key in PIN_LAYERS and any(shape is box for shape in boxes):
            return key
    raise ValueError(f"port {port} of {primitive.name} lies on no metal")


def label(top, metal, box, text):
    """A pin shape and its text on the metal, in the top cell."""
    layout = top.layout()
    pin, text_layer = PIN_LAYERS[metal]
    top.shapes(layout.layer(*tech.layer(pin))).insert(box)
    top.shapes(layout.layer(*tech.layer(text_layer))).insert(db.Text(text, db.Trans(box.center().x, box.center().y)))


def write_gds(layout, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
