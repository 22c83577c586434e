import re

import klayout.db as db
import pytest

from bellow import layout as placing
from bellow import tech
from bellow.devices.cmim import Cmim, CmimError
from bellow.testcells import CMIM_GAP_NM, CMIM_SIZES, cmim_cell


def region(cap, key):
    return db.Region(cap.shapes.get(key, [])).merged()


def rule(name):
    return tech.rule_nm(name)


# Parameter limits
@pytest.mark.parametrize("parameter, w, l", [
    ("w", 1.135, 2.0),
    ("l", 2.0, 1.135),
    ("w", 1.142, 2.0),
    ("l", 2.0, 1.1425),
    ("w", float("nan"), 2.0),
    ("l", 2.0, float("nan")),
    ("w", float("inf"), 2.0),
    ("l", 2.0, float("-inf")),
    ("w", True, 2.0),
    ("l", 2.0, False),
    ("w", "2u", 2.0),
    ("l", 2.0, "2"),
    ("w", None, 2.0),
    ("w", -2.0, 2.0),
    ("l", 2.0, 0),
    ("w", 1.14, 1.14),
    ("l", 75.0, 75.005),
    ("w", 1.14, 4934.215),
])
def test_refused(parameter, w, l):
    with pytest.raises(CmimError) as refusal:
        Cmim(w, l)
    assert isinstance(refusal.value, ValueError)
    assert re.search(rf"\b{parameter}\b", str(refusal.value))


def test_unknown_kit_refused():
    with pytest.raises(CmimError, match=r"\bkit\b.*nokit"):
        Cmim(2.0, 2.0, kit="nokit")


@pytest.mark.parametrize("w, l", [(1.14, 1.145), (1.145, 1.14), (1.14, 4934.2), (75.0, 75.0), (10, 10)])
def test_limit_accepted(w, l):
    cap = Cmim(w, l)
    assert (cap.w, cap.l) == (round(w * 1000), round(l * 1000))


# Geometry
SIZES = CMIM_SIZES + [
    (1.145, 1.14),
    (1.255, 1.3),
    (1.26, 1.26),
    (1.635, 2.095),
    (1.64, 1.64),
    (2.095, 2.1),
    (2.105, 3.0),
    (20.0, 2.0),
    (75.0, 75.0),
]


@pytest.fixture(params=SIZES, ids=lambda size: "x".join(map(str, size)))
def cap(request):
    return Cmim(*request.param)


def test_mim_is_w_by_l(cap):
    assert cap.shapes["mim"] == [db.Box(0, 0, cap.w, cap.l)]
    assert region(cap, "mim").area() / 1e6 == pytest.approx(cap.area_um2, abs=1e-9)


def test_bottom_plate_is_mim_with_its_enclosure(cap):
    assert cap.shapes["metal5"] == [db.Box(0, 0, cap.w, cap.l).enlarged(rule("MIM.c"), rule("MIM.c"))]


def test_vmim_are_exact_squares_apart(cap):
    vias = region(cap, "vmim")
    assert vias.count() == len(cap.shapes["vmim"]) >= 1
    for box in cap.shapes["vmim"]:
        assert box.width() == box.height() == rule("TV1.a")
    assert vias.space_check(rule("TV1.b")).is_empty()


def test_vmim_inside_mim_enclosure(cap):
    inner = region(cap, "mim").sized(-rule("MIM.d"))
    assert (region(cap, "vmim") - inner).is_empty()


def test_vmim_inside_top_plate_enclosure(cap):
    inner = region(cap, "topmetal1").sized(-rule("TV1.d"))
    assert (region(cap, "vmim") - inner).is_empty()


def test_top_plate_is_least_box(cap):
    top, = cap.shapes["topmetal1"]
    array = region(cap, "vmim").bbox().enlarged(rule("TV1.d"), rule("TV1.d"))
    assert min(top.width(), top.height()) >= rule("TM1.a")
    assert top.width() == max(array.width(), rule("TM1.a"))
    assert top.height() == max(array.height(), rule("TM1.a"))
    assert top.contains(array.p1) and top.contains(array.p2)


def test_top_plate_over_mim_where_it_can_be(cap):
    top, = cap.shapes["topmetal1"]
    mim = db.Box(0, 0, cap.w, cap.l)
    for low, high, start, end in ((top.left, top.right, 0, cap.w), (top.bottom, top.top, 0, cap.l)):
        overhang = max(start - low, high - end, 0)
        assert overhang <= max(0, (rule("TM1.a") - (end - start) + tech.GRID_NM) // 2)
    if cap.w >= rule("TM1.a") and cap.l >= rule("TM1.a"):
        assert mim.contains(top.p1) and mim.contains(top.p2)


def test_vmim_array_is_full(cap):
    pitch = rule("TV1.a") + rule("TV1.b")
    columns = len({box.left for box in cap.shapes["vmim"]})
    rows = len({box.bottom for box in cap.shapes["vmim"]})
    assert columns * rows == len(cap.shapes["vmim"])
    for count, length in ((columns, cap.w), (rows, cap.l)):
        assert (count + 1) * pitch - rule("TV1.b") + 2 * rule("TV1.d") > length


def test_shapes_on_grid(cap):
    for boxes in cap.shapes.values():
        for box in boxes:
            assert all(edge % tech.GRID_NM == 0 for edge in (box.left, box.bottom, box.right, box.top))


def test_ports_on_their_metal(cap):
    assert placing.metal_of(cap, "top") == "topmetal1"
    assert placing.metal_of(cap, "bottom") == "metal5"


def test_ten_um_square_holds_eleven_by_eleven():
    cap = Cmim(10.0, 10.0)
    assert len(cap.shapes["vmim"]) == 121
    top, = cap.shapes["topmetal1"]
    assert (top.left, top.bottom, top.right, top.top) == (170, 170, 9830, 9830)


def test_least_capacitor_holds_one_via_under_least_top_plate():
    cap = Cmim(1.14, 1.145)
    assert cap.shapes["vmim"] == [db.Box(360, 360, 780, 780)]
    assert cap.shapes["topmetal1"] == [db.Box(-250, -250, 1390, 1390)]


# Netlist
def test_instance_puts_top_plate_first():
    line = Cmim(2.0, 20.0).instance("XC1", "plus", "minus").line()
    assert line == "XC1 plus minus cap_cmim w=2u l=20u"


def test_instance_name_must_start_with_x():
    with pytest.raises(ValueError):
        Cmim(2.0, 2.0).instance("C1", "plus", "minus").line()


# Test cell
def test_test_cell_netlist_lists_top_plates_first():
    _, subckt = cmim_cell("tc_cmim")
    for index, instance in enumerate(subckt.instances, start=1):
        assert instance.nets == [f"top{index}", f"bottom{index}"]
        assert instance.model == "cap_cmim"


def test_test_cell_capacitors_stand_apart():
    layout, _ = cmim_cell("tc_cmim")
    top = layout.top_cell()
    boxes = sorted((instance.bbox() for instance in top.each_inst()), key=lambda box: box.left)
    assert len(boxes) == len(CMIM_SIZES)
    for left, right in zip(boxes, boxes[1:]):
        assert right.left - left.right >= CMIM_GAP_NM
