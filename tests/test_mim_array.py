import re

import klayout.db as db
import pytest

from bellow import layout as placing
from bellow import tech
from bellow.structures.mim_array import MimArray, MimArrayError
from bellow.testcells import CMIM_GAP_NM, MIM_ARRAY_ROWS, MIM_ARRAY_SIZES, mim_array_cell

ROWS = ["BBB", "BAB", "BBB"]


def rule(name):
    return tech.rule_nm(name)


def region(structure, key):
    return db.Region(structure.shapes.get(key, [])).merged()


# Refusals
@pytest.mark.parametrize("parameter, w, l, rows, dummies", [
    ("w", 1.135, 5.0, ROWS, True),
    ("l", 5.0, 1.135, ROWS, True),
    ("w", 5.002, 5.0, ROWS, True),
    ("l", 5.0, float("nan"), ROWS, True),
    ("w", "5u", 5.0, ROWS, True),
    ("l", 75.0, 75.005, ROWS, True),
    ("rows", 5.0, 5.0, "BBB", True),
    ("rows", 5.0, 5.0, [], True),
    ("rows", 5.0, 5.0, ["BBB", "BaB", "BBB"], True),
    ("rows", 5.0, 5.0, ["BBB", "B1B", "BBB"], True),
    ("rows", 5.0, 5.0, ["BBB", "BA", "BBB"], True),
    ("rows", 5.0, 5.0, ["AAAA"], True),
    ("rows", 5.0, 5.0, ["AB"], True),
    ("rows", 5.0, 5.0, ["BBB", "BBA", "BBB"], True),
    ("rows", 5.0, 5.0, ["ABB", "BBB", "BBB"], True),
    ("rows", 1.14, 5.0, ["ABCD", "BCDA", "CDAB", "DABC"], True),
    ("dummies", 5.0, 5.0, ROWS, 1),
    ("dummies", 5.0, 5.0, ROWS, None),
])
def test_refused(parameter, w, l, rows, dummies):
    with pytest.raises(MimArrayError) as refusal:
        MimArray(w, l, rows, dummies=dummies)
    assert isinstance(refusal.value, ValueError)
    assert re.search(rf"\b{parameter}\b", str(refusal.value))


def test_unknown_kit_refused():
    with pytest.raises(MimArrayError, match=r"\bkit\b.*nokit"):
        MimArray(5.0, 5.0, ROWS, kit="nokit")


@pytest.mark.parametrize("rows", [ROWS, ["AB", "BA"], ["ABBA", "BAAB"], ["ABC", "CAB", "BCA"]])
def test_common_centroid_accepted(rows):
    array = MimArray(5.0, 5.0, rows)
    centres = list(array.centroids().values())
    assert all(centre == pytest.approx(centres[0]) for centre in centres)


# Geometry of the structure
@pytest.fixture(params=[True, False], ids=["ring", "bare"])
def array(request):
    return MimArray(5.0, 5.0, ROWS, dummies=request.param)


def test_units_equal_and_on_own_plates(array):
    mims = [box for _, box in array.units] + array.dummy_units
    assert {(box.width(), box.height()) for box in mims} == {(5000, 5000)}
    plates = db.Region(array.shapes["metal5"]).merged()
    for _, mim in array.units:
        own = [plate for plate in plates.each() if plate.inside(mim.center())]
        assert [plate.bbox() for plate in own] == [mim.enlarged(rule("MIM.c"), rule("MIM.c"))]


def test_plates_keep_wide_metal_space(array):
    plates = db.Region(array.shapes["metal5"]).merged()
    assert plates.space_check(rule("Mn.f")).is_empty()


def test_sheet_covers_every_active_plate_and_no_dummy(array):
    sheet = array.ports["common"]
    for _, mim in array.units:
        assert sheet.contains(mim.p1) and sheet.contains(mim.p2)
    for mim in array.dummy_units:
        assert not sheet.overlaps(mim)
        assert db.Region(sheet).separation_check(db.Region(mim), rule("MIM.e")).is_empty()


def test_dummy_ring_top_and_bottom_joined():
    array = MimArray(5.0, 5.0, ROWS)
    assert len(array.dummy_units) == 16
    ring_top = region(array, "topmetal1") - db.Region(array.ports["common"])
    assert ring_top.count() == 1
    via, = array.shapes["topvia1"]
    assert ring_top.sized(-rule("TV1.d")).covering(db.Region(via)).count() == 1
    assert (region(array, "mim") & db.Region(via)).is_empty()
    assert region(array, "topmetal1").space_check(rule("TM1.b")).is_empty()


def test_device_area_leaves_dummies_out(array):
    assert array.device_area_um2 == pytest.approx(9 * 25.0)


# Netlist
def test_instances_put_common_top_plate_first():
    array = MimArray(5.0, 5.0, ROWS)
    lines = [item.line() for item in array.instances("X", {"common": "c", "a": "a", "b": "b", "dummy": "d"})]
    units = [line for line in lines if "DUM" not in line]
    assert sorted(line.split(" ", 1)[1] for line in units) == \
        ["c a cap_cmim w=5u l=5u"] + ["c b cap_cmim w=5u l=5u"] * 8
    assert [line.split(" ", 1)[1] for line in lines if "DUM" in line] == ["d d cap_cmim w=5u l=5u"] * 16


def test_bare_array_has_no_dummy_lines():
    array = MimArray(10.0, 10.0, ROWS, dummies=False)
    lines = [item.line() for item in array.instances("X", {"common": "c", "a": "a", "b": "b"})]
    assert len(lines) == 9 and "dummy" not in array.ports


@pytest.mark.parametrize("nets", [{"common": "c", "a": "a"}, {"common": "c", "a": "a", "b": "b"},
                                  {"common": "c", "a": "a", "b": "1b", "dummy": "d"}])
def test_instances_need_every_net(nets):
    with pytest.raises(MimArrayError, match="nets"):
        MimArray(5.0, 5.0, ROWS).instances("X", nets)


# The drawn test cell
@pytest.fixture(scope="module")
def drawn(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "tc_mim_array.gds"))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    keys = ("metal3", "via3", "metal4", "via4", "metal5", "topvia1", "topmetal1")
    layers = {key: l2n.make_layer(layout.layer(*tech.layer(key)), key) for key in keys}
    for key in keys:
        l2n.connect(layers[key])
    for lower, upper in zip(keys, keys[1:]):
        l2n.connect(layers[lower], layers[upper])
    for metal in ("metal3", "metal5", "topmetal1"):
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*tech.layer(f"{metal}_text")), f"{metal}_labels"))
    l2n.extract_netlist()

    def shapes(key):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(key))))

    nets = {}
    for mim in shapes("mim").merged().each():
        centre = mim.bbox().center()
        net = l2n.probe_net(layers["metal5"], db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
        nets.setdefault(net.expanded_name(), []).append(mim.bbox())
    return {"nets": nets, "l2n": l2n, "layers": layers, "shapes": shapes, "layout": layout}


def centroid(boxes):
    area = sum(box.area() for box in boxes)
    return (sum(box.area() * box.center().x for box in boxes) / area,
            sum(box.area() * box.center().y for box in boxes) / area)


@pytest.mark.parametrize("index", [1, 2])
def test_drawn_units_equal_and_centroids_coincide(drawn, index):
    a, b = drawn["nets"][f"a{index}"], drawn["nets"][f"b{index}"]
    assert len(a) == 1 and len(b) == 8
    w, l, _ = MIM_ARRAY_SIZES[index - 1]
    assert {(box.width(), box.height()) for box in a + b} == {(round(w * 1000), round(l * 1000))}
    xa, ya = centroid(a)
    xb, yb = centroid(b)
    assert abs(xa - xb) < 1 and abs(ya - yb) < 1


def test_drawn_dummies_on_their_own_net(drawn):
    assert len(drawn["nets"]["dum1"]) == 16
    assert sorted(drawn["nets"]) == ["a1", "a2", "b1", "b2", "dum1"]


def test_centroid_check_sees_a_moved_unit(drawn):
    a, b = drawn["nets"]["a1"], list(drawn["nets"]["b1"])
    b[0] = b[0].moved(-1000, 0)
    assert abs(centroid(a)[0] - centroid(b)[0]) > 1


def crossings(drawn, net_name):
    """Metal4 of a device under its common sheet where no Metal5 shields it, in um2."""
    l2n, layers = drawn["l2n"], drawn["layers"]
    circuit, = l2n.netlist().top_circuits()
    net = next(net for net in circuit.each_net() if net.expanded_name() == net_name)
    strips = l2n.shapes_of_net(net, layers["metal4"], True)
    sheet = drawn["shapes"]("topmetal1")
    return ((strips & sheet) - drawn["shapes"]("metal5")).area() / 1e6


@pytest.mark.parametrize("index", [1, 2])
def test_strips_cross_the_counted_gaps(drawn, index):
    """A crosses one gap and the sheet's margin; each of the three B strips two gaps and the margin."""
    piece = tech.rule("Mn.a") * tech.rule("Mn.f")
    assert crossings(drawn, f"a{index}") == pytest.approx(2 * piece)
    assert crossings(drawn, f"b{index}") == pytest.approx(9 * piece)


def test_test_cell_arrays_stand_apart():
    layout, _ = mim_array_cell("tc_mim_array")
    boxes = sorted((instance.bbox() for instance in layout.top_cell().each_inst()), key=lambda box: box.left)
    assert len(boxes) == len(MIM_ARRAY_SIZES)
    for left, right in zip(boxes, boxes[1:]):
        assert right.left - left.right >= CMIM_GAP_NM


def test_test_cell_ports_on_their_metal():
    array = MimArray(5.0, 5.0, MIM_ARRAY_ROWS)
    assert placing.metal_of(array, "common") == "topmetal1"
    assert placing.metal_of(array, "a") == placing.metal_of(array, "b") == "metal3"
    assert placing.metal_of(array, "dummy") == "metal5"
