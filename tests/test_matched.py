import klayout.db as db
import pytest

from bellow import tech
from bellow.structures.matched import DiffPair, Mirror
from bellow.structures.mos_array import MosArrayError


# Orders
@pytest.mark.parametrize("m, rows, expected", [
    (2, 1, ["ABBA"]),
    (4, 1, ["ABBAABBA"]),
    (4, 2, ["ABBA", "BAAB"]),
    (2, 2, ["AB", "BA"]),
    (6, 3, ["ABBA", "BAAB", "ABBA"]),
])
def test_pair_order(m, rows, expected):
    assert DiffPair("sg13_lv_nmos", 1.0, 0.5, m, rows=rows).array.rows == expected


@pytest.mark.parametrize("m, rows", [(1, 1), (3, 1), (3, 3), (0, 1), (4, 3), (True, 1), (2.0, 1), (2, 0), (2, True)])
def test_pair_refused(m, rows):
    with pytest.raises(MosArrayError):
        DiffPair("sg13_lv_nmos", 1.0, 0.5, m, rows=rows)


@pytest.mark.parametrize("n, expected", [(1, "RO"), (2, "ORO"), (3, "OROO"), (4, "OOROO")])
def test_mirror_order(n, expected):
    assert Mirror("sg13_lv_nmos", 1.0, 0.5, n).array.rows == [expected]


@pytest.mark.parametrize("n", [0, -1, True, 4.0])
def test_mirror_refused(n):
    with pytest.raises(MosArrayError, match=r"\bn\b"):
        Mirror("sg13_lv_nmos", 1.0, 0.5, n)


def test_ratio_by_unit_count_only():
    mirror = Mirror("sg13_lv_pmos", 1.0, 2.0, 4)
    lines = [instance.line() for instance in mirror.instances("XM", {"dref": "r", "dout": "o", "b": "vdd"})]
    units = [line for line in lines if "DUM" not in line]
    assert len([line for line in units if line.split()[1] == "o"]) == 4
    assert len([line for line in units if line.split()[1] == "r"]) == 1
    assert {line.split(" ", 5)[5] for line in units} == {"sg13_lv_pmos w=2u l=2u ng=2"}
    assert all(line.split()[3:5] == ["vdd", "vdd"] for line in lines)


# Rings
@pytest.mark.parametrize("device, kind", [("sg13_lv_nmos", "substrate"), ("sg13_lv_pmos", "well")])
def test_ring_encloses_the_array(device, kind):
    pair = DiffPair(device, 1.0, 0.5, 2)
    assert pair.ring_kind == kind
    inside = db.Region(pair.ring.inner)
    for key in ("activ", "gatpoly", "cont"):
        assert (db.Region(pair.array.shapes[key]) - inside).is_empty(), key


def test_mirror_source_on_ring():
    mirror = Mirror("sg13_lv_nmos", 1.0, 2.0, 4)
    bus = db.Region(mirror.ports["s"])
    sides = db.Region(mirror.ring.shapes["metal1"])
    vias = db.Region(mirror.shapes["via1"]) & bus & sides
    assert vias.count() == 2


# Centroids from the drawn test cell
def gate_nets(gds, top_name):
    """{net name: [gate boxes]} of every gate in the layout, by the labelled net its poly reaches."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(top_name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {key: l2n.make_layer(layout.layer(*tech.layer(key)), key)
              for key in ("gatpoly", "cont", "metal1", "via1", "metal2", "activ")}
    labels = l2n.make_text_layer(layout.layer(*tech.layer("metal2_text")), "labels")
    chain = ["gatpoly", "cont", "metal1", "via1", "metal2"]
    for key in chain:
        l2n.connect(layers[key])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["metal2"], labels)
    l2n.extract_netlist()
    gates = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("gatpoly")))) & \
        db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("activ"))))
    found = {}
    for gate in gates.merged().each():
        box = gate.bbox()
        net = l2n.probe_net(layers["gatpoly"], db.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu))
        assert net is not None
        found.setdefault(net.expanded_name(), []).append(box)
    return found


def centroid(boxes):
    area = sum(box.area() for box in boxes)
    return (sum(box.area() * box.center().x for box in boxes) / area,
            sum(box.area() * box.center().y for box in boxes) / area)


@pytest.mark.parametrize("index, units", [(1, 4), (2, 2)])
def test_pair_centroids_coincide_in_drawn_gates(built, index, units):
    nets = gate_nets(built / "gds" / "tc_diff_pair.gds", "tc_diff_pair")
    a, b = nets[f"ga{index}"], nets[f"gb{index}"]
    assert len(a) == len(b) == 2 * units
    assert len({(box.width(), box.height()) for box in a + b}) == 1
    xa, ya = centroid(a)
    xb, yb = centroid(b)
    assert abs(xa - xb) < 1 and abs(ya - yb) < 1


def test_centroid_check_sees_a_moved_gate(built):
    nets = gate_nets(built / "gds" / "tc_diff_pair.gds", "tc_diff_pair")
    a, b = nets["ga1"], nets["gb1"]
    moved = list(a)
    moved[0] = moved[0].moved(-1000, 0)
    assert abs(centroid(moved)[0] - centroid(b)[0]) > 1


# Netlists of the test cells
def subckt(built, name):
    lines = (built / "netlist" / f"{name}.spice").read_text().splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    return header.split()[2:], [line for line in lines if line.startswith("X")]


@pytest.mark.parametrize("name, ports, expected", [
    ("tc_diff_pair", "da1 db1 ga1 gb1 s1 vss da2 db2 ga2 gb2 s2 vnw",
     {"da1 ga1 s1 vss": 4, "db1 gb1 s1 vss": 4, "da2 ga2 s2 vnw": 2, "db2 gb2 s2 vnw": 2,
      "s1 s1 s1 vss": 4, "s2 s2 s2 vnw": 2}),
    ("tc_mirror", "dref1 dout1 vss dref2 dout2 vdd",
     {"dout1 dref1 vss vss": 4, "dref1 dref1 vss vss": 1, "dout2 dref2 vdd vdd": 4, "dref2 dref2 vdd vdd": 1,
      "vss vss vss vss": 2, "vdd vdd vdd vdd": 2}),
])
def test_structure_netlist(built, name, ports, expected):
    found_ports, lines = subckt(built, name)
    assert found_ports == ports.split()
    counts = {}
    for line in lines:
        key = " ".join(line.split()[1:5])
        counts[key] = counts.get(key, 0) + 1
    assert counts == expected
