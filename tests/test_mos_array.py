import re

import klayout.db as db
import pytest

from bellow import tech
from bellow.structures.mos_array import MosArray, MosArrayError, common_centroid

PAIR = {"A": {"d": "da", "g": "ga"}, "B": {"d": "db", "g": "gb"}}


def make(device="sg13_lv_nmos", w=1.0, l=0.5, rows=("ABBA",), nets=PAIR, **options):
    return MosArray(device, w, l, rows, nets, **options)


def region(array, key):
    return db.Region(array.shapes.get(key, [])).merged()


def gate_regions(array):
    return list((region(array, "gatpoly") & region(array, "activ")).each())


# Parameter limits
@pytest.mark.parametrize("parameter, value", [
    ("w", 0.295),
    ("w", 10.005),
    ("l", 0.125),
    ("l", 10.005),
    ("w", None),
    ("l", "1u"),
    ("fingers", 1),
    ("fingers", 3),
    ("fingers", 0),
    ("fingers", True),
    ("fingers", 2.0),
    ("device", "sg13_hv_nmos"),
    ("kit", "nokit"),
    ("rows", []),
    ("rows", "ABBA"),
    ("rows", ["AbBA"]),
    ("rows", ["AB", ""]),
    ("rows", ["A1"]),
    ("nets", {"A": {"d": "da", "g": "ga"}}),
    ("nets", {**PAIR, "C": {"d": "dc", "g": "gc"}}),
    ("nets", {"A": {"d": "da"}, "B": {"d": "db", "g": "gb"}}),
    ("nets", {"A": {"d": "da", "g": "g a"}, "B": {"d": "db", "g": "gb"}}),
    ("nets", {"A": {"d": "s", "g": "ga"}, "B": {"d": "db", "g": "gb"}}),
    ("nets", [("A", "da")]),
    ("source", "1s"),
])
def test_refused(parameter, value):
    with pytest.raises((MosArrayError, tech.TechError)) as refusal:
        make(**{parameter: value})
    assert re.search(rf"\b{parameter}\b", str(refusal.value))


@pytest.mark.parametrize("parameter, value", [("w", 0.3), ("w", 10.0), ("l", 0.13), ("l", 10.0), ("fingers", 4)])
def test_limit_accepted(parameter, value):
    make(**{parameter: value})


# Units and dummies
@pytest.mark.parametrize("rows, fingers", [(["ABBA"], 2), (["AB", "BA"], 2), (["ABC", "CAB", "BCA"], 4)])
def test_every_row_ends_in_dummies(rows, fingers):
    nets = {letter: {"d": f"d{letter.lower()}", "g": f"g{letter.lower()}"} for letter in set("".join(rows))}
    array = make(rows=rows, nets=nets, fingers=fingers)
    gates = gate_regions(array)
    assert len(gates) == sum(len(row) for row in rows) * fingers + 2 * len(rows)
    assert len(array.gates) == sum(len(row) for row in rows) * fingers
    drawn_units = {(box.left, box.bottom) for _, box in array.gates}
    for row_gates in _by_row(gates):
        assert (row_gates[0].bbox().left, row_gates[0].bbox().bottom) not in drawn_units
        assert (row_gates[-1].bbox().left, row_gates[-1].bbox().bottom) not in drawn_units
        assert all((gate.bbox().left, gate.bbox().bottom) in drawn_units for gate in row_gates[1:-1])


def _by_row(gates):
    rows = {}
    for gate in gates:
        rows.setdefault(gate.bbox().bottom, []).append(gate)
    return [sorted(row, key=lambda gate: gate.bbox().left) for _, row in sorted(rows.items())]


def test_every_gate_is_one_size():
    array = make(w=2.0, l=1.0, rows=["ABBA", "BAAB"])
    assert {(gate.bbox().width(), gate.bbox().height(), gate.is_box()) for gate in gate_regions(array)} == {(1000, 2000, True)}


def test_one_diffusion_per_row():
    array = make(rows=["ABBA", "BAAB", "ABBA"])
    assert region(array, "activ").count() == 3


def test_pmos_in_well_and_psd():
    array = make(device="sg13_lv_pmos")
    activ = region(array, "activ")
    assert (activ - region(array, "nwell")).is_empty()
    assert (activ - region(array, "psd")).is_empty()
    assert (activ.sized(tech.rule_nm("NW.c")) - region(array, "nwell")).is_empty()


def test_nmos_has_no_implant_or_well():
    array = make()
    assert "psd" not in array.shapes and "nwell" not in array.shapes


# Buses
def test_buses_per_net_and_joins():
    array = make(rows=["ABBA", "BAAB"])
    nets = sorted(net for net, _ in array.buses)
    assert nets == sorted(["da", "db", "s", "ga", "gb"] * 2)
    assert sorted(array.joins) == ["da", "db", "ga", "gb", "s"]
    for net, strap in array.joins.items():
        for other, bus in array.buses:
            vias = db.Region([box for box in array.shapes["via1"]]) & db.Region(bus) & db.Region(strap)
            assert vias.is_empty() == (other != net), (net, other)


def test_single_row_needs_no_join():
    assert make().joins == {}


def test_mirror_joins_drain_to_gate():
    array = make(rows=["OROO"], nets={"R": {"d": "dref", "g": "dref"}, "O": {"d": "dout", "g": "dref"}})
    assert sorted(array.joins) == ["dref"]
    assert sorted(net for net, _ in array.buses) == ["dout", "dref", "dref", "s"]


# Centroids
def test_centroids_coincide_for_abba():
    centroids = make(rows=["ABBA", "BAAB"]).centroids()
    assert centroids["A"] == pytest.approx(centroids["B"])


@pytest.mark.parametrize("rows", [["AABB"], ["BBAA"], ["AB", "AB"]])
def test_centroids_differ_otherwise(rows):
    centroids = make(rows=rows).centroids()
    assert centroids["A"] != pytest.approx(centroids["B"])


@pytest.mark.parametrize("rows, expected", [
    (["ABBA"], True), (["AB"], False), (["BA"], False), (["AB", "BA"], True), (["BA", "AB"], True),
    (["AB", "AB"], False), (["OOROO"], True), (["OROO"], False), (["OORO"], False), (["ABBA", "AB"], False),
])
def test_common_centroid(rows, expected):
    assert common_centroid(rows) is expected


# Netlist
def test_instances():
    array = make(w=2.0, l=1.0, rows=["ABBA", "BAAB"])
    lines = [instance.line() for instance in array.instances("XP", "vss", rename={"s": "tail"})]
    units = [line for line in lines if "DUM" not in line]
    dummies = [line for line in lines if "DUM" in line]
    assert len(units) == 8 and len(dummies) == 4
    assert sum(line.startswith("XPA") for line in units) == 4
    assert all(line.endswith("sg13_lv_nmos w=4u l=1u ng=2") for line in units)
    assert "XPA1 da ga tail vss sg13_lv_nmos w=4u l=1u ng=2" in units
    assert "XPB4 db gb tail vss sg13_lv_nmos w=4u l=1u ng=2" in units
    assert all(line.split()[1:5] == ["tail", "tail", "tail", "vss"] and line.endswith("w=2u l=1u ng=1")
               for line in dummies)


def test_gate_area_leaves_dummies_out():
    assert make(w=2.0, l=1.0, rows=["ABBA", "BAAB"]).gate_area_um2 == pytest.approx(8 * 2 * 2.0 * 1.0)
