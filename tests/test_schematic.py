"""Device lines to schematic groups: sense sources, strings, copies and what must be refused."""

import pytest

from sizing.schematic import Block, SchematicError, group, labels, parse, sheet_groups, stem

NMOS = "sg13_lv_nmos w=1u l=4u ng=1"


def groups_of(lines, ports=("a", "b", "vdd", "vss")):
    sections = parse(lines, set(ports))
    return [item for _, devices in sections for item in group(devices, set(ports))]


def test_copies_with_the_same_nets_are_one_vector_even_when_interleaved():
    items = groups_of([f"Xp1 a g vss vss {NMOS}", f"Xq1 b g vss vss {NMOS}",
                       f"Xp2 a g vss vss {NMOS}", f"Xq2 b g vss vss {NMOS}"])
    assert [(item.names, labels(item, "x")["D"]) for item in items] == [(["p1", "p2"], "a"), (["q1", "q2"], "b")]


@pytest.mark.parametrize("order", ["down", "up"])
def test_a_string_is_one_vector_with_its_joints_as_a_bus(order):
    lines = [f"Xr1 a g n1 vss {NMOS}", f"Xr2 n1 g n2 vss {NMOS}", f"Xr3 n2 g b vss {NMOS}"]
    if order == "up":
        lines = [f"Xr1 n1 g vss vss {NMOS}", f"Xr2 n2 g n1 vss {NMOS}", f"Xr3 b g n2 vss {NMOS}"]
    (item,) = groups_of(lines)
    pins = labels(item, "r")
    if order == "down":
        assert (pins["D"], pins["S"]) == ("a,r_n[1:2]", "r_n[1:2],b")
    else:
        assert (pins["D"], pins["S"]) == ("r_n[1:2],b", "vss,r_n[1:2]")
    assert pins["G"] == "g"


def test_a_joint_that_is_a_port_or_used_elsewhere_breaks_the_string():
    lines = [f"Xr1 a g n1 vss {NMOS}", f"Xr2 n1 g b vss {NMOS}"]
    assert len(groups_of(lines, ("a", "b", "n1", "vss"))) == 2
    assert len(groups_of([*lines, "Xc n1 vss cap_cmim w=5u l=5u"])) == 3


def test_other_sizes_or_gates_are_other_symbols():
    assert len(groups_of([f"Xr1 a g n1 vss {NMOS}", "Xr2 n1 g b vss sg13_lv_nmos w=1u l=5u ng=1"])) == 2
    assert len(groups_of([f"Xr1 a g n1 vss {NMOS}", f"Xr2 n1 h b vss {NMOS}"])) == 2


def test_sense_sources_join_their_nets_under_the_port_name():
    (section,) = parse(["Vsense inner a 0", f"Xm inner g 0 0 {NMOS}"], {"a"})
    assert section[1][0].nets == ["a", "g", "vss", "vss"]


@pytest.mark.parametrize("line, words", [
    ("Vbias a 0 dc 0.5", "ideal source"),
    ("R1 a b 1k", "no subcircuit instance"),
    ("Xm a g vss vss nfet w=1u l=1u", "no kit device"),
    (f"Xm a g vss {NMOS}", "4 pins"),
    (f"Xm a g vss vss {NMOS} m=2", "m=2"),
    ("Xr a b a rppd w=0.5u l=25u", "body on a"),
    ("Xm a g vss vss sg13_lv_nmos w=1u ng", "no parameter"),
])
def test_what_is_no_kit_device_line_is_refused(line, words):
    with pytest.raises(SchematicError, match=words):
        parse([line], {"a"})


def test_a_port_that_reaches_no_device_is_refused():
    block = Block("fe_test", "test", [f"Xm a g vss vss {NMOS}"], left=("a", "g"), right=("b",), top=())
    with pytest.raises(SchematicError, match="ports b reach no device"):
        sheet_groups(block)


@pytest.mark.parametrize("names, expected", [
    (["tail_1_1", "tail_2_1"], "tail"), (["rpmos1", "rpmos2"], "rpmos"), (["sink1_1", "sink1_2"], "sink1"),
    (["schmitt1n3", "schmitt1n3b"], "schmitt1n3"), (["cf1_1"], "cf1"), (["det"], "det")])
def test_group_names(names, expected):
    assert stem(names) == expected
