"""Layouts for the layout check, drawn from the library's own structures and then damaged."""

import klayout.db as db

from bellow import layout as placing
from bellow import tech
from bellow.devices.mos import Mos
from bellow.devices.tap import Tap
from bellow.structures.guard_ring import GuardRing
from bellow.structures.matched import DiffPair, Mirror
from bellow.structures.mos_array import MosArray
from bellow.structures.mos_string import MosString

GAP_NM = 3000


def nmos_pair():
    return DiffPair("sg13_lv_nmos", 1.0, 0.5, 2)


def nmos_mirror():
    return Mirror("sg13_lv_nmos", 1.0, 1.0, 2)


def copy(shapes):
    return {key: [db.Box(box) for box in boxes] for key, boxes in shapes.items()}


def without_ring(structure):
    return copy(structure.array.shapes)


def with_ring_gap(structure):
    """The ring's left side cut through every ring layer for 1 um at mid height."""
    shapes = copy(structure.array.shapes)
    ring = structure.ring
    outer = ring.outer
    middle = outer.center().y
    cut = db.Region(db.Box(outer.left - 1000, middle - 500, ring.inner.left, middle + 500))
    for key, boxes in ring.shapes.items():
        region = db.Region(boxes)
        kept = region.not_interacting(cut) if key == "cont" else region - cut
        shapes.setdefault(key, []).extend(kept.each())
    return shapes


def end_gate(shapes, end):
    gates = db.Region(shapes["activ"]) & db.Region(shapes["gatpoly"])
    boxes = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.center().x)
    return boxes[0] if end == "left" else boxes[-1]


def without_dummy(structure, end):
    """Ring kept, the GatPoly of the first or last gate of the row taken away."""
    shapes = copy(structure.shapes)
    gate = end_gate(shapes, end)
    shapes["gatpoly"] = [box for box in shapes["gatpoly"]
                         if not (box.left >= gate.left - 1 and box.right <= gate.right + 1)]
    return shapes


def put(top, name, shapes, dx=0, dy=0):
    layout = top.layout()
    cell = layout.create_cell(name)
    for key, boxes in shapes.items():
        index = layout.layer(*tech.layer(key))
        for box in boxes:
            cell.shapes(index).insert(box)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))
    return db.Region([box for boxes in shapes.values() for box in boxes]).bbox().moved(dx, dy)


def single(name, cell_name, shapes):
    layout = placing.new_layout()
    top = layout.create_cell(name)
    put(top, cell_name, shapes)
    return layout


def two_pairs_in_outer_ring(name):
    """Two NMOS pairs, the second without its own ring, and one substrate ring around both."""
    layout = placing.new_layout()
    top = layout.create_cell(name)
    first, second = nmos_pair(), nmos_pair()
    box = put(top, "pair_kept", copy(first.shapes))
    box += put(top, "pair_ring_deleted", without_ring(second), box.right + GAP_NM - second.array.bbox().left)
    inner = box.enlarged(2000, 2000)
    grid = tech.GRID_NM
    inner = db.Box(inner.left // grid * grid, inner.bottom // grid * grid,
                   -(-inner.right // grid) * grid, -(-inner.top // grid) * grid)
    put(top, "outer_ring", copy(GuardRing("substrate", inner).shapes))
    return layout


def rotated_pair(name):
    """A clean pair turned by 90 degrees, so that its row runs up the page."""
    layout = placing.new_layout()
    top = layout.create_cell(name)
    cell = layout.create_cell("pair_turned")
    for key, boxes in copy(nmos_pair().shapes).items():
        index = layout.layer(*tech.layer(key))
        for box in boxes:
            cell.shapes(index).insert(box)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    return layout


def two_pairs_ringed_in_outer_ring(name):
    """Two NMOS pairs, each in its own ring, and one more substrate ring around both."""
    layout = placing.new_layout()
    top = layout.create_cell(name)
    first, second = nmos_pair(), DiffPair("sg13_lv_nmos", 1.0, 0.5, 4)
    box = put(top, "pair_first", copy(first.shapes))
    box += put(top, "pair_second", copy(second.shapes), box.right + GAP_NM - second.bbox().left)
    grid = tech.GRID_NM
    inner = box.enlarged(2000, 2000)
    inner = db.Box(inner.left // grid * grid, inner.bottom // grid * grid,
                   -(-inner.right // grid) * grid, -(-inner.top // grid) * grid)
    put(top, "outer_ring", copy(GuardRing("substrate", inner).shapes))
    return layout


def cascode(name):
    """Two NMOS of two fingers each in series, the lower drain joined to the upper source in Metal3."""
    layout = placing.new_layout()
    top = layout.create_cell(name)
    lower, upper = Mos("sg13_lv_nmos", 1.0, 0.5, nf=2), Mos("sg13_lv_nmos", 1.0, 0.5, nf=2)
    shift = lower.bbox().right + GAP_NM - upper.bbox().left
    put(top, "lower", copy(lower.shapes))
    put(top, "upper", copy(upper.shapes), shift)
    via = tech.rule_nm("V1.a")
    drain, source = lower.ports["d"], upper.ports["s"].moved(shift, 0)
    wires = {"via2": [], "metal3": []}
    for port in (drain, source):
        x, y = port.center().x - via // 2, port.center().y - via // 2
        wires["via2"].append(db.Box(x, y, x + via, y + via))
        wires["metal3"].append(db.Box(x - 100, y - 100, x + via + 100, y + via + 100))
    wires["metal3"].append(db.Box(drain.center().x, source.center().y - 200, source.center().x, drain.center().y + 200))
    put(top, "join", wires)
    return layout


def rows_apart(gap_nm):
    """Two NMOS in rows gap_nm apart, different gates, sources joined in Metal3 and labelled s."""
    def build(name):
        layout = placing.new_layout()
        top = layout.create_cell(name)
        lower, upper = Mos("sg13_lv_nmos", 1.0, 0.5, nf=2, tap=False), Mos("sg13_lv_nmos", 1.0, 0.5, nf=2, tap=False)
        shift = lower.shapes["activ"][0].top + gap_nm - upper.shapes["activ"][0].bottom
        put(top, "lower", copy(lower.shapes))
        put(top, "upper", copy(upper.shapes), 0, shift)
        via = tech.rule_nm("V1.a")
        wires = {"via2": [], "metal3": []}
        for port in (lower.ports["s"], upper.ports["s"].moved(0, shift)):
            x, y = port.left + 100, port.center().y - via // 2
            wires["via2"].append(db.Box(x, y, x + via, y + via))
        wires["metal3"].append(db.Box(lower.ports["s"].left, lower.ports["s"].bottom,
                                      lower.ports["s"].left + via + 200, upper.ports["s"].top + shift))
        put(top, "join", wires)
        text = layout.layer(*tech.layer("metal3_text"))
        top.shapes(text).insert(db.Text("s", db.Trans(wires["via2"][0].center().x, wires["via2"][0].center().y)))
        return layout
    return build


def two_tops(path):
    layout = placing.new_layout()
    for name in ("first", "second"):
        put(layout.create_cell(name), f"{name}_pair", copy(nmos_pair().shapes))
    placing.write_gds(layout, path)


def pmos_pair(name):
    return single(name, "pair_pmos", copy(DiffPair("sg13_lv_pmos", 1.0, 0.5, 2).shapes))


def two_nmos_on_vss(name):
    """Devices A and B in rows of their own, sources on a substrate tap, different gates, no ring."""
    array = MosArray("sg13_lv_nmos", 1.0, 0.5, ["A", "B"], {"A": {"d": "da", "g": "ga"}, "B": {"d": "db", "g": "gb"}})
    shapes = copy(array.shapes)
    bus = array.ports["s"]
    tap = Tap("substrate", 1.0, 1.0)
    tap_box = tap.bbox()
    dx = bus.left - GAP_NM - tap_box.right
    dy = bus.center().y - tap.ports["tap"].center().y
    for key, boxes in tap.shapes.items():
        shapes.setdefault(key, []).extend(box.moved(dx, dy) for box in boxes)
    port = tap.ports["tap"].moved(dx, dy)
    via = tech.rule_nm("V1.a")
    x, y = port.center().x - via // 2, port.center().y - via // 2
    shapes["via1"].append(db.Box(x, y, x + via, y + via))
    shapes["metal2"].append(db.Box(x - 100, bus.bottom, bus.left + 100, bus.top))
    layout = placing.new_layout()
    top = layout.create_cell(name)
    put(top, "two_nmos", shapes)
    return layout


def string_two_gates(device):
    """A MosString whose elements alternate between two gate nets, with its own tap and no ring (S6)."""
    def build(name):
        string = MosString(device, 0.15, 2.0, 4, gates=["ga", "gb", "ga", "gb"])
        return single(name, "string_case", copy(string.shapes))
    return build


def not_gds(path):
    path.write_text("this is a text file, not a layout\n")


def empty_top(path):
    layout = placing.new_layout()
    layout.create_cell("empty")
    placing.write_gds(layout, path)


# name: (builder of a layout or writer of a file, expected findings; None means the check cannot run)
CASES = {
    "pair_clean": (lambda name: single(name, "pair_case", copy(nmos_pair().shapes)), []),
    "pair_no_ring": (lambda name: single(name, "pair_case", without_ring(nmos_pair())), ["guard ring missing"]),
    "pair_ring_gap": (lambda name: single(name, "pair_case", with_ring_gap(nmos_pair())), ["guard ring missing"]),
    "pair_no_left_dummy": (lambda name: single(name, "pair_case", without_dummy(nmos_pair(), "left")),
                           ["no dummy gate at the left end"]),
    "pair_no_right_dummy": (lambda name: single(name, "pair_case", without_dummy(nmos_pair(), "right")),
                            ["no dummy gate at the right end"]),
    "mirror_clean": (lambda name: single(name, "mirror_case", copy(nmos_mirror().shapes)), []),
    "mirror_no_ring": (lambda name: single(name, "mirror_case", without_ring(nmos_mirror())), ["guard ring missing"]),
    "mirror_ring_gap": (lambda name: single(name, "mirror_case", with_ring_gap(nmos_mirror())),
                        ["guard ring missing"]),
    "mirror_no_left_dummy": (lambda name: single(name, "mirror_case", without_dummy(nmos_mirror(), "left")),
                             ["no dummy gate at the left end"]),
    "mirror_no_right_dummy": (lambda name: single(name, "mirror_case", without_dummy(nmos_mirror(), "right")),
                              ["no dummy gate at the right end"]),
    "outer_ring_one_pair_bare": (two_pairs_in_outer_ring, ["innermost guard ring also encloses"]),
    "pmos_pair_in_well_ring": (pmos_pair, []),
    "two_nmos_on_vss": (two_nmos_on_vss, []),
    "unnamed_pair_no_ring": (lambda name: single(name, "amplifier_core", without_ring(nmos_pair())),
                             ["guard ring missing"]),
    "pair_turned_clean": (rotated_pair, []),
    "pair_tall_clean": (lambda name: single(name, "pair_case", copy(DiffPair("sg13_lv_nmos", 10.0, 0.5, 2).shapes)), []),
    "two_pairs_ringed_in_outer_ring": (two_pairs_ringed_in_outer_ring, []),
    "cascode_of_two_fingers": (cascode, []),
    "rows_at_cluster_gap": (rows_apart(10000), ["guard ring missing"]),
    "rows_past_cluster_gap": (rows_apart(10005), []),
    "nmos_string_two_gates": (string_two_gates("sg13_lv_nmos"), []),
    "pmos_string_two_gates": (string_two_gates("sg13_lv_pmos"), []),
}

FILE_CASES = {
    "missing_file": None,
    "not_gds": not_gds,
    "empty_top": empty_top,
    "two_top_cells": two_tops,
}


def write(name, folder):
    """The case's GDS (or broken file) in folder; returns its path."""
    path = folder / f"{name}.gds"
    if name in FILE_CASES:
        writer = FILE_CASES[name]
        if writer is not None:
            writer(path)
        return path
    builder, _ = CASES[name]
    placing.write_gds(builder(name), path)
    return path
