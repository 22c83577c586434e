import json
import re

import klayout.db as db
import pytest

from bellow import tech
from bellow.devices.rppd import Rppd, RppdError
from bellow.netlist import Subckt
from bellow.testcells import RPPD_SIZES, RPPD_SWEEP, rppd_cell
from conftest import KIT, polyres_misses


def region(resistor, key):
    return db.Region(resistor.shapes.get(key, [])).merged()


def body(resistor):
    """What Magic reads as rppd: GatPoly under EXTBlock, SalBlock and pSD."""
    return (region(resistor, "gatpoly") & region(resistor, "extblock") & region(resistor, "salblock")
            & region(resistor, "psd")).merged()


# Parameter limits
@pytest.mark.parametrize("parameter, value", [
    ("w", 0.495),
    ("l", 0.495),
    ("w", 1000.005),
    ("l", 1000.005),
    ("w", 0.502),
    ("l", 0.503),
    ("w", float("nan")),
    ("l", float("nan")),
    ("w", float("inf")),
    ("l", float("-inf")),
    ("w", -1),
    ("w", True),
    ("l", False),
    ("w", "0.5u"),
    ("l", None),
    ("segments", 0),
    ("segments", -1),
    ("segments", 1.5),
    ("segments", 2.0),
    ("segments", True),
    ("segments", "2"),
    ("kit", "nokit"),
])
def test_refused(parameter, value):
    options = {"w": 1.0, "l": 2.0, "segments": 2, parameter: value}
    with pytest.raises(RppdError) as refusal:
        Rppd(**options)
    assert isinstance(refusal.value, ValueError)
    assert re.search(rf"\b{parameter}\b", str(refusal.value))


@pytest.mark.parametrize("parameter, value", [
    ("w", 0.5), ("l", 0.5), ("w", 0.505), ("l", 0.505), ("w", 1000.0), ("l", 1000.0), ("segments", 1), ("w", 1),
])
def test_limit_accepted(parameter, value):
    options = {"w": 1.0, "l": 2.0, "segments": 2, parameter: value}
    Rppd(**options)


def test_least_values_are_the_rules():
    assert tech.RPPD_RANGE["w"][0] == tech.rule("Rppd.a")
    assert tech.RPPD_RANGE["l"][0] == tech.rule("Rppd.e")


def test_greatest_values_are_the_kits():
    device = json.loads((KIT / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json").read_text())["pcells"]
    assert (device["rppd_maxW"], device["rppd_maxL"]) == ("1m", "1m")
    assert tech.RPPD_RANGE["w"][1] == tech.RPPD_RANGE["l"][1] == 1000.0


# Geometry
SIZES = RPPD_SIZES + RPPD_SWEEP + [(0.5, 0.5, 2), (0.85, 3.0, 7)]


@pytest.fixture(params=SIZES, ids=lambda size: "-".join(map(str, size)))
def resistor(request):
    return Rppd(*request.param)


def test_one_straight_w_by_l_body_per_segment(resistor):
    bodies = sorted(body(resistor).each(), key=lambda polygon: polygon.bbox().left)
    assert len(bodies) == resistor.segments
    for polygon in bodies:
        assert polygon.is_box()
        assert (polygon.bbox().width(), polygon.bbox().height()) == (resistor.w, resistor.l)
    assert body(resistor).area() / 1e6 == pytest.approx(resistor.body_area_um2, abs=1e-9)


def test_strips_are_straight_and_at_least_pitch(resistor):
    strips = sorted(region(resistor, "gatpoly").each(), key=lambda polygon: polygon.bbox().left)
    assert len(strips) == resistor.segments
    assert all(polygon.is_box() and polygon.bbox().width() == resistor.w for polygon in strips)
    lefts = [polygon.bbox().left for polygon in strips]
    assert all(right - left == resistor.w + tech.rule_nm("Gat.b") for left, right in zip(lefts, lefts[1:]))


def test_body_length_between_heads_is_l(resistor):
    salblock = region(resistor, "salblock")
    assert salblock.count() == 1 and salblock.bbox().height() == resistor.l
    for contact in resistor.shapes["cont"]:
        gap = contact.bottom - resistor.l if contact.bottom > 0 else -contact.top
        assert gap == tech.rule_nm("Rppd.c")
        assert (db.Region(contact) & body(resistor)).is_empty()


def marker_misses(shapes, segments):
    return polyres_misses(shapes["gatpoly"], shapes["salblock"], shapes.get("polyres", []), segments)


def test_polyres_is_exactly_each_body(resistor):
    assert marker_misses(resistor.shapes, resistor.segments) == []
    assert all(box.height() == resistor.l and box.width() == resistor.w for box in resistor.shapes["polyres"])


def remove_first(boxes):
    return boxes[1:]


def remove_all(boxes):
    return []


def shorten_top(boxes):
    return [db.Box(boxes[0].left, boxes[0].bottom, boxes[0].right, boxes[0].top - tech.GRID_NM)] + boxes[1:]


def shorten_bottom(boxes):
    return boxes[:-1] + [db.Box(boxes[-1].left, boxes[-1].bottom + tech.GRID_NM, boxes[-1].right, boxes[-1].top)]


def narrow(boxes):
    return [db.Box(boxes[0].left + tech.GRID_NM, boxes[0].bottom, boxes[0].right, boxes[0].top)] + boxes[1:]


def into_head(boxes):
    return [db.Box(boxes[0].left, boxes[0].bottom, boxes[0].right, boxes[0].top + tech.GRID_NM)] + boxes[1:]


def doubled(boxes):
    return boxes + boxes[:1]


@pytest.mark.parametrize("size", [(0.5, 0.5, 1), (0.5, 10.0, 4), (2.0, 0.5, 6)], ids=str)
@pytest.mark.parametrize("change, miss", [
    (remove_first, "body outside PolyRes"),
    (remove_all, "0 PolyRes shapes"),
    (shorten_top, "body outside PolyRes"),
    (shorten_bottom, "body outside PolyRes"),
    (narrow, "body outside PolyRes"),
    (into_head, "PolyRes past the bodies"),
    (doubled, "PolyRes shapes for"),
])
def test_polyres_comparison_refuses_a_changed_marker(size, change, miss):
    resistor = Rppd(*size)
    shapes = {**resistor.shapes, "polyres": change(list(resistor.shapes["polyres"]))}
    assert any(miss in found for found in marker_misses(shapes, resistor.segments))


def test_head_contacts_sit_in_poly_under_metal(resistor):
    poly, metal = region(resistor, "gatpoly"), region(resistor, "metal1")
    contacts = db.Region(resistor.shapes["cont"])
    assert contacts.count() % (2 * resistor.segments) == 0
    assert (contacts - poly.sized(-tech.rule_nm("Cnt.d"))).is_empty()
    assert (contacts.sized(tech.rule_nm("M1.c1")) - metal).is_empty()


def test_shapes_on_grid(resistor):
    for boxes in resistor.shapes.values():
        for box in boxes:
            assert all(edge % tech.GRID_NM == 0 for edge in (box.left, box.bottom, box.right, box.top))


def test_implant_and_blocks_enclose_the_poly(resistor):
    poly = region(resistor, "gatpoly")
    for key, rule in (("psd", "Rppd.b"), ("extblock", "Rppd.d"), ("psd", "pSD.n")):
        assert (poly.sized(tech.rule_nm(rule)) - region(resistor, key)).is_empty(), key
    salblock_over = tech.rule_nm("Sal.c")
    assert (body(resistor).sized(salblock_over, 0, 2) - region(resistor, "salblock")).is_empty()


def test_metal_spacing_and_area(resistor):
    metal = region(resistor, "metal1")
    assert metal.space_check(tech.rule_nm("M1.b")).is_empty()
    assert all(polygon.area() >= round(tech.rule("M1.d") * 1e6) for polygon in metal.each())


def test_metal_joins_the_segments_in_series(resistor):
    # Each Metal1 island and the strips it touches, as a chain from a to b
    metal = list(region(resistor, "metal1").each())
    strips = sorted(region(resistor, "gatpoly").each(), key=lambda polygon: polygon.bbox().left)
    touched = []
    for island in metal:
        touched.append(sorted(index for index, strip in enumerate(strips)
                              if not (db.Region(island) & db.Region(strip)).is_empty()))
    assert len(metal) == resistor.segments + 1
    ends = [indices for indices in touched if len(indices) == 1]
    joins = sorted(indices for indices in touched if len(indices) == 2)
    assert len(ends) == 2 and joins == [[index, index + 1] for index in range(resistor.segments - 1)]

    a, b = resistor.ports["a"], resistor.ports["b"]
    assert a.top < 0 and a.left < strips[0].bbox().right
    assert b.left > strips[-1].bbox().left
    assert (b.bottom > resistor.l) == (resistor.segments % 2 == 1)
    for port in (a, b):
        assert any(port is box for box in resistor.shapes["metal1"])


def test_joins_alternate_top_and_bottom():
    resistor = Rppd(0.5, 2.0, 4)
    joins = [box for box in resistor.shapes["metal1"] if box.width() > resistor.w]
    assert [box.bottom > resistor.l for box in joins] == [True, False, True]


def test_pitch_is_set_by_poly_space():
    assert Rppd(0.5, 1.0, 3).pitch == 500 + tech.rule_nm("Gat.b")
    assert Rppd(2.0, 1.0, 2).pitch == 2000 + tech.rule_nm("Gat.b")


def test_pitch_follows_metal_space_where_that_binds(monkeypatch):
    monkeypatch.setitem(tech.RULES, "M1.b", 0.30)
    resistor = Rppd(0.5, 1.0, 3)
    assert resistor.pitch == 500 + 300 - 2 * (tech.rule_nm("Cnt.d") - tech.rule_nm("M1.c1"))
    assert region(resistor, "metal1").space_check(300).is_empty()


@pytest.mark.parametrize("rule, value, side, end", [
    ("Rppd.d", 0.25, 250, 250), ("Rppd.b", 0.19, 200, 190), ("Sal.c", 0.22, 220, 180),
])
def test_cover_takes_the_widest_margin(monkeypatch, rule, value, side, end):
    monkeypatch.setitem(tech.RULES, rule, value)
    resistor = Rppd(0.5, 1.0, 2)
    poly = region(resistor, "gatpoly").bbox()
    for key in ("psd", "extblock"):
        cover = region(resistor, key).bbox()
        assert (poly.left - cover.left, cover.right - poly.right) == (side, side)
        assert (poly.bottom - cover.bottom, cover.top - poly.top) == (end, end)


def test_single_segment_ends_top_and_bottom():
    resistor = Rppd(0.5, 1.0)
    assert resistor.ports["a"].top < 0 < resistor.l < resistor.ports["b"].bottom


def test_name_and_cell_per_size():
    layout = db.Layout()
    first, second = Rppd(0.5, 1.0, 2), Rppd(0.5, 1.0, 2)
    assert first.draw(layout).cell_index() == second.draw(layout).cell_index()
    assert Rppd(0.5, 1.0, 3).name != first.name
    assert Rppd(1.0, 0.5, 2).name != Rppd(0.5, 1.0, 2).name


# Netlist
def test_single_segment_line():
    (instance,) = Rppd(0.5, 10.0).instances("XR1", "a", "b", "vss")
    assert instance.line() == "XR1 a b vss rppd w=0.5u l=10u"


def test_segments_in_series_with_named_inner_nets():
    lines = [instance.line() for instance in Rppd(1.0, 4.0, 3).instances("XRB", "top", "bottom", "sub")]
    assert lines == [
        "XRB_1 top XRB_n1 sub rppd w=1u l=4u",
        "XRB_2 XRB_n1 XRB_n2 sub rppd w=1u l=4u",
        "XRB_3 XRB_n2 bottom sub rppd w=1u l=4u",
    ]


def test_two_resistors_share_a_subcircuit():
    subckt = Subckt("pair", ["a", "m", "b", "vss"])
    for instance in Rppd(0.5, 1.0, 2).instances("XR1", "a", "m", "vss") + Rppd(0.5, 1.0, 2).instances("XR2", "m", "b", "vss"):
        subckt.add(instance)
    text = subckt.text()
    assert text.count(" rppd ") == 4
    assert "XR1_n1" in text and "XR2_n1" in text


def test_netlist_refuses_bad_names():
    with pytest.raises(ValueError):
        Rppd(0.5, 1.0).instances("R1", "a", "b", "vss")
    with pytest.raises(ValueError):
        Rppd(0.5, 1.0).instances("XR1", "a b", "b", "vss")


# Hand value
def test_nominal_resistance_by_hand():
    # 4 x (260 x 10 / 0.5 + 2 x 35 / 0.5) Ohm
    assert Rppd(0.5, 10.0, 4).nominal_ohm == pytest.approx(21360)
    assert Rppd(1.0, 4.0, 3).nominal_ohm == pytest.approx(3330)


# Test cell
@pytest.mark.parametrize("name, bodies", [("tc_rppd", 9), ("tc_rppd_sweep", 17)])
def test_drawn_cell_has_polyres_on_every_body(built, name, bodies):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.cell(name)

    def flat(key):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(key))))

    assert tech.layer("polyres") == (128, 0)
    assert polyres_misses(flat("gatpoly"), flat("salblock"), flat("polyres"), bodies) == []
    lines = (built / "netlist" / f"{name}.spice").read_text().splitlines()
    assert sum(" rppd " in line for line in lines) == bodies


def test_cell_has_one_tap_as_the_only_substrate_net():
    layout, subckt = rppd_cell("tc_rppd")
    top = layout.top_cell()

    def flat(key):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(key)))).merged()

    activ, extblock = flat("activ"), flat("extblock")
    tap_psd = flat("psd").interacting(activ)
    assert activ.count() == 1
    assert extblock.separation_check(tap_psd, tech.rule_nm("EXTB.c")).is_empty()
    assert (extblock & tap_psd).is_empty()
    assert all(instance.nets[2] == "vss" for instance in subckt.instances)
    assert subckt.ports[-1] == "vss"
    texts = [shape.text for shape in top.shapes(layout.layer(*tech.layer("metal1_text"))).each() if shape.is_text()]
    vss = [text for text in texts if text.string == "vss"]
    assert len(vss) == 1 and activ.bbox().contains(vss[0].trans.disp)
