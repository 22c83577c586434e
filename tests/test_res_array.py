import re

import klayout.db as db
import pytest

from bellow import tech
from bellow.devices.rppd import Rppd
from bellow.netlist import NetlistError
from bellow.structures.res_array import ResArray, ResArrayError, centroid_pattern, spread
from bellow.testcells import RES_ARRAY_SIZES
from conftest import polyres_misses

PATTERNS = ["BBABB", "ABBA", "BAB", "ABCCBA", "AABBAA", "ABBAABBA", "A"]


def region(array, key):
    return db.Region(array.shapes.get(key, [])).merged()


# Orders
@pytest.mark.parametrize("ratio, expected", [
    ((1, 4), "BBABB"),
    ((4, 1), "AABAA"),
    ((1, 2), "BAB"),
    ((2, 1), "ABA"),
    ((2, 2), "BAAB"),
    ((4, 4), "BABAABAB"),
    ((2, 6), "BBBAABBB"),
])
def test_pattern_from_ratio(ratio, expected):
    assert centroid_pattern(ratio) == expected
    assert ResArray(0.5, 1.0, ratio=ratio).pattern == expected


@pytest.mark.parametrize("ratio", [(1, 3), (1, 1), (3, 5), (0, 4), (1, 0), (1.0, 4), (True, 4), "1:4", (1, 2, 3), None])
def test_ratio_refused(ratio):
    with pytest.raises(ResArrayError, match=r"\bratio\b"):
        centroid_pattern(ratio)


# Parameter limits
@pytest.mark.parametrize("parameter, value", [
    ("w", 0.495), ("l", 0.495), ("w", 1000.005), ("l", 1000.005), ("w", 0.502), ("l", 0.503),
    ("w", float("nan")), ("l", float("inf")), ("w", -1), ("w", True), ("l", "10u"), ("l", None),
    ("pattern", "AB"), ("pattern", "AAB"), ("pattern", "ABB"), ("pattern", "ABCABC"), ("pattern", ""),
    ("pattern", "bab"), ("pattern", "B1B"), ("pattern", "B-B"), ("pattern", "ÄBÄ"), ("pattern", ["BAB"]),
    ("pattern", None), ("ratio", (1, 3)), ("ratio", (1, 1)), ("kit", "nokit"),
])
def test_refused(parameter, value):
    options = {"w": 0.5, "l": 10.0, "pattern": "BBABB", parameter: value}
    if parameter == "ratio":
        del options["pattern"]
    with pytest.raises(ResArrayError) as refusal:
        ResArray(**options)
    assert isinstance(refusal.value, ValueError)
    assert re.search(rf"\b{parameter}\b", str(refusal.value))


def test_pattern_and_ratio_together_refused():
    with pytest.raises(ResArrayError, match="pattern or a ratio"):
        ResArray(0.5, 10.0, pattern="BBABB", ratio=(1, 4))


def test_common_centroid_refusal_names_the_pattern():
    with pytest.raises(ResArrayError, match=r"pattern 'ABB' is not common-centroid"):
        ResArray(0.5, 10.0, pattern="ABB")


# Units, dummies and blocks
@pytest.fixture(params=[(w, l, "BBABB") for w, l in RES_ARRAY_SIZES] + [(0.505, 1.0, pattern) for pattern in PATTERNS]
                + [(2.0, 0.5, "ABBA")], ids=str)
def array(request):
    w, l, pattern = request.param
    return ResArray(w, l, pattern=pattern)


def bodies(array):
    """What Magic reads as rppd: GatPoly under EXTBlock, SalBlock and pSD."""
    found = (region(array, "gatpoly") & region(array, "extblock") & region(array, "salblock") & region(array, "psd"))
    return sorted((polygon.bbox() for polygon in found.merged().each()), key=lambda box: box.left)


def test_units_are_equal_straight_bodies(array):
    found = bodies(array)
    assert len(found) == len(array.pattern) + 2
    assert {(box.width(), box.height()) for box in found} == {(array.w, array.l)}
    assert all(polygon.is_box() for polygon in (region(array, "gatpoly") & region(array, "salblock")).each())
    assert len({right.left - left.left for left, right in zip(found, found[1:])}) == 1


def test_units_drawn_as_rppd_draws_its_segments(array):
    """Poly, contacts and blocks of the row are those of an Rppd of as many segments."""
    resistor = Rppd(array.w / 1000, array.l / 1000, len(array.pattern) + 2)
    inside = db.Region(array.ring.inner)
    for key in ("gatpoly", "cont", "salblock"):
        assert ((region(array, key) & inside) ^ region(resistor, key)).is_empty(), key
    for key in ("psd", "extblock"):
        assert (region(resistor, key) - region(array, key)).is_empty(), key


def marker_misses(shapes, units):
    return polyres_misses(shapes["gatpoly"], shapes["salblock"], shapes.get("polyres", []), units)


def test_polyres_is_exactly_each_unit_dummies_included(array):
    assert marker_misses(array.shapes, len(array.pattern) + 2) == []
    assert sorted(array.shapes["polyres"], key=lambda box: box.left) == array.bodies


@pytest.mark.parametrize("column", [0, 1, -1])
def test_polyres_comparison_refuses_a_unit_without_marker(column):
    array = ResArray(0.5, 10.0, ratio=(1, 4))
    markers = sorted(array.shapes["polyres"], key=lambda box: box.left)
    del markers[column]
    assert any("body outside PolyRes" in miss for miss in marker_misses({**array.shapes, "polyres": markers}, 7))


@pytest.mark.parametrize("side", ["top", "bottom"])
def test_polyres_comparison_refuses_a_shortened_marker(side):
    array = ResArray(1.0, 10.0, ratio=(1, 4))
    markers = sorted(array.shapes["polyres"], key=lambda box: box.left)
    first = markers[3]
    if side == "top":
        markers[3] = db.Box(first.left, first.bottom, first.right, first.top - tech.GRID_NM)
    else:
        markers[3] = db.Box(first.left, first.bottom + tech.GRID_NM, first.right, first.top)
    assert any("body outside PolyRes" in miss for miss in marker_misses({**array.shapes, "polyres": markers}, 7))


def test_dummies_at_both_ends_tied_to_the_ring(array):
    ring = db.Region(array.ring.shapes["metal1"])
    for column in (0, len(array.pattern) + 1):
        for side in ("top", "bottom"):
            assert not (db.Region(array.straps[column, side]) & ring).is_empty()
    for column in range(1, len(array.pattern) + 1):
        for side in ("top", "bottom"):
            assert (db.Region(array.straps[column, side]) & ring).is_empty()


def test_every_unit_head_has_one_contact_row_and_one_via(array):
    contacts, vias = region(array, "cont"), db.Region(array.shapes["via1"])
    counts = set()
    for (column, side), pad in array.pads.items():
        dummy = column in (0, len(array.pattern) + 1)
        on_strap = vias.interacting(db.Region(array.straps[column, side]))
        assert on_strap.count() == (0 if dummy else 1)
        counts.add(contacts.interacting(db.Region(pad)).count())
    assert len(counts) == 1


def test_no_metal_over_the_bodies(array):
    found = db.Region(bodies(array))
    for key in ("metal1", "metal2", "via1"):
        assert (region(array, key) & found).is_empty(), key


def test_shapes_on_grid(array):
    for boxes in array.shapes.values():
        for box in boxes:
            assert all(edge % tech.GRID_NM == 0 for edge in (box.left, box.bottom, box.right, box.top))


def test_metal_widths_spaces_and_areas(array):
    metal1, metal2 = region(array, "metal1"), region(array, "metal2")
    assert metal1.width_check(tech.rule_nm("M1.a")).is_empty()
    assert metal1.space_check(tech.rule_nm("M1.b")).is_empty()
    assert metal2.width_check(tech.rule_nm("M2.a")).is_empty()
    assert metal2.space_check(tech.rule_nm("M2.b")).is_empty()
    assert region(array, "via1").space_check(tech.rule_nm("V1.b")).is_empty()
    assert all(polygon.area() >= tech.rule("M2.d") * 1e6 for polygon in metal2.each())
    via = db.Region(array.shapes["via1"])
    assert (via - metal1).is_empty() and (via - metal2).is_empty()


# Routing
def test_nested_joins_take_two_levels():
    assert spread([(0, 3), (1, 2)]) == {(0, 3): 0, (1, 2): 1}
    assert spread([(1, 2), (3, 4), (2, 4)]) == {(1, 2): 0, (2, 4): 1, (3, 4): 0}
    assert spread([(1, 2), (4, 5)]) == {(1, 2): 0, (4, 5): 0}


def test_chain_alternates_and_ends():
    array = ResArray(0.5, 10.0, ratio=(1, 4))
    assert array.chain("B") == ((1, "bottom"), [(1, 2, "top"), (2, 4, "bottom"), (4, 5, "top")], (5, "bottom"))
    assert array.chain("A") == ((3, "bottom"), [], (3, "top"))


def test_ports_on_metal2_out_over_the_ring():
    array = ResArray(0.5, 10.0, ratio=(1, 4))
    assert sorted(array.ports) == ["aa", "ab", "ba", "bb", "bulk"]
    outer = array.ring.outer
    for name in ("aa", "ab", "ba", "bb"):
        pad = array.ports[name]
        assert any(pad is box for box in array.shapes["metal2"])
        assert pad.top == outer.top or pad.bottom == outer.bottom
    assert any(array.ports["bulk"] is box for box in array.shapes["metal1"])


def test_ring_encloses_the_row():
    array = ResArray(1.0, 10.0, ratio=(1, 4))
    inside = db.Region(array.ring.inner)
    for key in ("gatpoly", "cont", "salblock", "psd", "extblock"):
        assert (db.Region(array.shapes[key]) - db.Region(array.ring.shapes.get(key, [])) - inside).is_empty(), key


@pytest.mark.parametrize("pattern", PATTERNS)
def test_centroids_coincide(pattern):
    found = ResArray(0.5, 2.0, pattern=pattern).centroids()
    points = list(found.values())
    assert all(abs(x - points[0][0]) < 1 and abs(y - points[0][1]) < 1 for x, y in points)


def test_device_area_counts_units_only():
    assert ResArray(0.5, 10.0, ratio=(1, 4)).device_area_um2 == pytest.approx(25.0)
    assert ResArray(1.0, 2.0, pattern="ABBA").device_area_um2 == pytest.approx(8.0)


def test_name_and_cell_per_size():
    layout = db.Layout()
    first, second = ResArray(0.5, 1.0, pattern="BAB"), ResArray(0.5, 1.0, ratio=(1, 2))
    assert first.draw(layout).cell_index() == second.draw(layout).cell_index()
    assert ResArray(0.5, 1.0, pattern="ABA").name != first.name


# Netlist
def test_units_in_series_and_dummies_shorted():
    array = ResArray(0.5, 10.0, ratio=(1, 4))
    nets = {"aa": "p", "ab": "q", "ba": "r", "bb": "s", "bulk": "vss"}
    lines = [instance.line() for instance in array.instances("XR", nets)]
    assert lines == [
        "XRA1 p q vss rppd w=0.5u l=10u",
        "XRB1 r XRB_n1 vss rppd w=0.5u l=10u",
        "XRB2 XRB_n1 XRB_n2 vss rppd w=0.5u l=10u",
        "XRB3 XRB_n2 XRB_n3 vss rppd w=0.5u l=10u",
        "XRB4 XRB_n3 s vss rppd w=0.5u l=10u",
        "XRDUM1 vss vss vss rppd w=0.5u l=10u",
        "XRDUM2 vss vss vss rppd w=0.5u l=10u",
    ]


@pytest.mark.parametrize("nets", [
    {"aa": "p", "ab": "q", "ba": "r", "bb": "s"},
    {"aa": "p", "ab": "q", "ba": "r", "bb": "s", "bulk": "vss", "ca": "t"},
    {"aa": "p", "ab": "q", "ba": "r", "bb": "s b", "bulk": "vss"},
    ["aa", "ab", "ba", "bb", "bulk"],
])
def test_netlist_refuses_bad_nets(nets):
    with pytest.raises(NetlistError):
        ResArray(0.5, 10.0, ratio=(1, 4)).instances("XR", nets)


# The drawn test cell
def body_nets(gds, top_name):
    """{labels on the net: [body boxes]} of every rppd body in the layout, found through the drawn wiring."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(top_name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    chain = ["gatpoly", "cont", "metal1", "via1", "metal2"]
    layers = {key: l2n.make_layer(layout.layer(*tech.layer(key)), key) for key in chain}
    for key in chain:
        l2n.connect(layers[key])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    labels = {}
    for metal in ("metal1", "metal2"):
        for shape in top.shapes(layout.layer(*tech.layer(f"{metal}_text"))).each():
            point = shape.text.trans.disp
            net = l2n.probe_net(layers[metal], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
            assert net is not None, shape.text_string
            labels.setdefault((net.circuit().name, net.cluster_id), set()).add(shape.text_string)

    def flat(key):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(key))))

    found = {}
    for polygon in (flat("gatpoly") & flat("salblock")).merged().each():
        box = polygon.bbox()
        net = l2n.probe_net(layers["gatpoly"], db.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu))
        found.setdefault(frozenset(labels.get((net.circuit().name, net.cluster_id), ())), []).append(box)
    return found


def centroid(boxes):
    area = sum(box.area() for box in boxes)
    return (sum(box.area() * box.center().x for box in boxes) / area,
            sum(box.area() * box.center().y for box in boxes) / area)


@pytest.fixture(scope="module")
def drawn(built):
    return body_nets(built / "gds" / "tc_res_array.gds", "tc_res_array")


@pytest.mark.parametrize("index", [1, 2])
def test_drawn_devices_have_their_units(drawn, index):
    a, b = drawn[frozenset({f"aa{index}", f"ab{index}"})], drawn[frozenset({f"ba{index}", f"bb{index}"})]
    assert (len(a), len(b)) == (1, 4)
    w, l = (round(value * 1000) for value in RES_ARRAY_SIZES[index - 1])
    assert {(box.width(), box.height()) for box in a + b} == {(w, l)}


@pytest.mark.parametrize("index", [1, 2])
def test_drawn_centroids_coincide(drawn, index):
    a, b = drawn[frozenset({f"aa{index}", f"ab{index}"})], drawn[frozenset({f"ba{index}", f"bb{index}"})]
    xa, ya = centroid(a)
    xb, yb = centroid(b)
    assert abs(xa - xb) < 1 and abs(ya - yb) < 1


def test_drawn_dummies_end_both_rows_on_vss(drawn):
    dummies = sorted(drawn[frozenset({"vss"})], key=lambda box: box.left)
    assert len(dummies) == 4
    for index, (first, last) in enumerate([dummies[0:2], dummies[2:4]], start=1):
        units = drawn[frozenset({f"aa{index}", f"ab{index}"})] + drawn[frozenset({f"ba{index}", f"bb{index}"})]
        assert first.right < min(box.left for box in units)
        assert last.left > max(box.right for box in units)


def test_centroid_check_sees_a_moved_unit(drawn):
    a, b = drawn[frozenset({"aa1", "ab1"})], drawn[frozenset({"ba1", "bb1"})]
    moved = [a[0].moved(680, 0)]
    assert abs(centroid(moved)[0] - centroid(b)[0]) > 1


def test_drawn_cell_has_polyres_on_every_unit(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "tc_res_array.gds"))
    top = layout.cell("tc_res_array")

    def flat(key):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(key))))

    assert polyres_misses(flat("gatpoly"), flat("salblock"), flat("polyres"), 14) == []


def test_drawn_netlist(built):
    lines = (built / "netlist" / "tc_res_array.spice").read_text().splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    assert header.split()[2:] == "aa1 ab1 ba1 bb1 aa2 ab2 ba2 bb2 vss".split()
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 14
    assert all(line[3:5] == ["vss", "rppd"] for line in devices)
    shorted = [line for line in devices if line[1:3] == ["vss", "vss"]]
    assert len(shorted) == 4 and all("DUM" in line[0] for line in shorted)
