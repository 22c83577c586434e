import klayout.db as db
import pytest

from bellow import layout as placing
from bellow import tech, testcells
from bellow.check import Extraction
from bellow.structures.mos_string import MosString, MosStringError

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


# Parameters and refusals
@pytest.mark.parametrize("args, kwargs, words", [
    ((NMOS, 0.145, 10.0, 4), {}, "w = 0.145"),
    ((NMOS, 10.005, 1.0, 4), {}, "w = 10.005"),
    ((NMOS, 0.15, 0.125, 4), {}, "l = 0.125"),
    ((NMOS, 0.15, 10.005, 4), {}, "l = 10.005"),
    ((NMOS, 0.15, 5.0021, 4), {}, "l: "),
    ((NMOS, "0.15", 10.0, 4), {}, "w must be a number"),
    (("sg13_hv_nmos", 0.15, 10.0, 4), {}, "device"),
    ((NMOS, 0.15, 10.0, 0), {}, "count"),
    ((NMOS, 0.15, 10.0, 2.0), {}, "count"),
    ((NMOS, 0.15, 10.0, True), {}, "count"),
    ((PMOS, 0.15, 5.0, 3), {"gates": ["ga", "gb"]}, "gates names 2 port(s) for 3"),
    ((PMOS, 0.15, 5.0, 3), {"gates": "gag"}, "gates must be a list"),
    ((PMOS, 0.15, 5.0, 2), {"gates": ["ga", "g b"]}, "gates: 'g b'"),
    ((PMOS, 0.15, 5.0, 2), {"gates": ["ga", "w"]}, "gates: 'w' is taken"),
    ((NMOS, 0.15, 5.0, 2), {"gates": ["a", "g"]}, "gates: 'a' is taken"),
])
def test_refused(args, kwargs, words):
    with pytest.raises(MosStringError, match=words.replace("(", r"\(").replace(")", r"\)")):
        MosString(*args, **kwargs)


def test_model_range_ends_accepted():
    assert MosString(NMOS, 0.15, 10.0, 1).l == 10000
    assert MosString(PMOS, 10.0, 0.13, 2).w == 10000


def test_wrong_kit_refused():
    with pytest.raises(tech.TechError, match="nokit"):
        MosString(NMOS, 0.15, 10.0, 4, kit="nokit")


def test_device_area_and_ports():
    string = MosString(PMOS, 0.15, 5.0, 3, gates=["ga", "gb", "ga"])
    assert string.device_area_um2 == pytest.approx(3 * 0.15 * 5.0)
    assert sorted(string.ports) == ["a", "b", "ga", "gb", "w"]
    assert sorted(MosString(NMOS, 0.15, 10.0, 4).ports) == ["a", "b", "g", "sub"]


# Netlist lines
def test_instances_chain_the_elements():
    string = MosString(PMOS, 0.15, 5.0, 3, gates=["ga", "gb", "ga"])
    lines = [instance.line() for instance in string.instances("X2", {"a": "in", "b": "out", "ga": "g1",
                                                                     "gb": "g2", "w": "well"})]
    assert lines == [
        "X2E1 in g1 X2_n1 well sg13_lv_pmos w=0.15u l=5u ng=1",
        "X2E2 X2_n1 g2 X2_n2 well sg13_lv_pmos w=0.15u l=5u ng=1",
        "X2E3 X2_n2 g1 out well sg13_lv_pmos w=0.15u l=5u ng=1",
    ]


def test_instances_need_every_port():
    string = MosString(NMOS, 0.15, 10.0, 2)
    with pytest.raises(MosStringError, match=r"\['sub'\]"):
        string.instances("X1", {"a": "a", "b": "b", "g": "g"})


# The drawn strings, read back from the GDS
def string_cells(built):
    layout = placing.read_gds(built / "gds" / "tc_mos_string.gds")
    cells = [layout.cell(index) for index in layout.top_cell().each_child_cell()]
    return layout, {cell.name: cell for cell in cells}


def region(layout, cell, key):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(key)))).merged()


def test_cell_holds_the_three_strings(built):
    _, cells = string_cells(built)
    assert sorted(cells) == ["string_nmos_w150_l10000_n4", "string_pmos_w1000_l130_n3_g011",
                             "string_pmos_w150_l5000_n3_g010"]


@pytest.mark.parametrize("name, count, w, l", [
    ("string_nmos_w150_l10000_n4", 4, 150, 10000),
    ("string_pmos_w150_l5000_n3_g010", 3, 150, 5000),
    ("string_pmos_w1000_l130_n3_g011", 3, 1000, 130),
])
def test_elements_from_gds(built, name, count, w, l):
    layout, cells = string_cells(built)
    cell = cells[name]
    activ, poly = region(layout, cell, "activ"), region(layout, cell, "gatpoly")
    gates = sorted((activ & poly).each(), key=lambda polygon: polygon.bbox().left)
    assert len(gates) == count
    for gate in gates:
        assert gate.is_box()
        assert (gate.bbox().width(), gate.bbox().height()) == (l, w)


@pytest.mark.parametrize("name", ["string_nmos_w150_l10000_n4", "string_pmos_w150_l5000_n3_g010",
                                  "string_pmos_w1000_l130_n3_g011"])
def test_contacts_only_at_the_ends(built, name):
    layout, cells = string_cells(built)
    cell = cells[name]
    activ, poly = region(layout, cell, "activ"), region(layout, cell, "gatpoly")
    cont = region(layout, cell, "cont")
    strip = (activ & poly).bbox()
    on_strip = cont & activ.interacting(poly)
    assert not on_strip.is_empty()
    left = [box for box in (polygon.bbox() for polygon in on_strip.each()) if box.right <= strip.left]
    right = [box for box in (polygon.bbox() for polygon in on_strip.each()) if box.left >= strip.right]
    assert left and right
    assert len(left) + len(right) == on_strip.count()


def test_wells_of_the_two_pmos_strings_stand_nw_b1_apart(built):
    layout, _ = string_cells(built)
    wells = region(layout, layout.top_cell(), "nwell")
    assert wells.count() == 2
    assert wells.space_check(tech.rule_nm("NW.b1")).is_empty()
    assert not wells.space_check(tech.rule_nm("NW.b1") + tech.GRID_NM).is_empty()


def test_series_and_gate_nets_by_extraction():
    layout = placing.new_layout()
    top = layout.create_cell("string_top")
    string = MosString(PMOS, 0.15, 2.0, 4, gates=["ga", "gb", "gb", "ga"])
    placing.place(top, string, 0, 0)
    top.flatten(-1, True)
    fingers = sorted(Extraction(layout, top).fingers, key=lambda finger: finger.box.left)
    assert len(fingers) == 4
    gates = [finger.gate for finger in fingers]
    assert gates[0] == gates[3] and gates[1] == gates[2] and gates[0] != gates[1]
    for first, second in zip(fingers, fingers[1:]):
        assert len(set(first.sd) & set(second.sd)) == 1
    nets = [net for finger in fingers for net in finger.sd]
    assert len(set(nets)) == 5
    assert sum(1 for net in set(nets) if nets.count(net) == 1) == 2


def test_test_cell_netlist(built):
    text = (built / "netlist" / "tc_mos_string.spice").read_text()
    elements = [line for line in text.splitlines() if line.startswith("X")]
    assert len(elements) == 10
    assert "X1E4 X1_n3 g1 b1 vss sg13_lv_nmos w=0.15u l=10u ng=1" in elements
    assert "X3E1 a3 g3a X3_n1 w3 sg13_lv_pmos w=1u l=0.13u ng=1" in elements


def test_test_cell_is_listed():
    assert "tc_mos_string" in testcells.CELLS
