"""Device lines to schematic groups, and the drawn front end against the sizing."""

import re

import pytest

from bellow import xschem
from sizing import drawing, resistors, schematic

from sizing.schematic import (SHEETS, Block, SchematicError, compare, expected_devices, group, labels, parse,
                              read_netlist, sheet_groups, stem)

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


# The drawn front end against the sizing


@pytest.fixture(scope="module")
def netlist_text(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xschem")
    return xschem.netlist(SHEETS / "wur_fe.sch", folder).path.read_text()


@pytest.fixture(scope="module")
def drawn(netlist_text):
    return read_netlist(netlist_text)


@pytest.fixture(scope="module")
def blocks():
    return drawing.blocks()


def test_every_device_is_the_sizings(drawn, blocks):
    assert compare(drawn, expected_devices(blocks)) == []
    assert drawing.chain_misses(drawn) == []


def test_the_committed_sheets_are_what_the_sizing_draws(tmp_path, blocks):
    for block in blocks:
        drawing.draw_block(block, tmp_path)
    drawing.draw_top(blocks, tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in SHEETS.iterdir() if path.suffix in (".sch", ".sym"))
    for name in written:
        assert (tmp_path / name).read_text() == (SHEETS / name).read_text(), name


def test_probed_nets_keep_their_names(drawn):
    top_nets = {net for _, _, nets in drawn["wur_fe"] for net in nets}
    for net in ("gate", "vdet", "bb1", "bb2", "vth", "vbd", "vref", "pos", "inn1", "inn2"):
        assert net in top_nets, net


def test_the_block_has_the_port_table_order(netlist_text):
    assert re.search(r"^\.subckt wur_fe rf dout vdd vss$", netlist_text, re.MULTILINE)


def test_rppd_bodies_and_mim_bottom_plates_sit_on_vss(drawn):
    for name, devices in drawn.items():
        for instance, (kind, *_), nets in devices:
            if kind == "rppd":
                assert nets[2] == "vss", (name, instance)
            if kind == "cap_cmim" and "vss" in nets:
                assert nets == [nets[0], "vss"] and nets[0] != "vss", (name, instance)


def test_one_feed_serves_both_stages(drawn):
    instances = {instance: (nets, model) for instance, (_, model), nets in drawn["wur_fe"]}
    assert instances["xrfeed"][0][:3] == ["vref", "vref", "pos"]
    assert "pos" in instances["xstage1"][0] and "pos" in instances["xstage2"][0]
    assert sum(1 for _, (_, model), _ in drawn["wur_fe"] if model == "fe_rfeed") == 1


def test_every_resistor_string_has_its_count(drawn):
    for name, spec in resistors.RESISTORS.items():
        for kind, branch in spec["branches"].items():
            elements = [instance for instance, _, _ in drawn[f"fe_{name.lower()}"]
                        if instance.lower().startswith(f"xmr{kind}")]
            assert len(elements) == branch["count"], name


def test_no_ideal_element_and_no_multiplier(netlist_text):
    for line in netlist_text.splitlines():
        if line.strip() and not line.startswith(("*", ".")):
            assert line[0] in "xX", line
            assert " m=" not in line or " m=1" in line, line


# Planted differences, each of which the comparison must catch

def test_a_size_changed_is_caught(netlist_text, blocks):
    changed = re.sub(r"^(XMdet .* w=)10u", r"\g<1>9u", netlist_text, count=1, flags=re.MULTILINE)
    assert changed != netlist_text
    drawn = read_netlist(changed)
    assert any("fe_detector" in miss for miss in compare(drawn, expected_devices(blocks)))
    assert any("fe_detector" in miss for miss in drawing.chain_misses(drawn))


def test_a_device_missing_is_caught(netlist_text, blocks):
    lines = netlist_text.splitlines()
    tail = next(index for index, line in enumerate(lines) if line.startswith("XMtail[1] "))
    drawn = read_netlist("\n".join(lines[:tail] + lines[tail + 1:]))
    assert compare(drawn, expected_devices(blocks))
    assert drawing.chain_misses(drawn)


@pytest.mark.parametrize("line", ["XMbad a b c d sg13_lv_nmos w=1u l=", "R1 a b 1k", "XMbad a b c d sg13_lv_nmos w=1u l=1u m=2",
                                  "XMbad a b c d sg13_lv_nmos w=one l=1u"])
def test_a_garbled_line_fails(netlist_text, line):
    with pytest.raises(SchematicError):
        read_netlist(netlist_text.replace("\n.ends", f"\n{line}\n.ends", 1))


def test_sizes_read_the_same_in_both_spellings():
    assert schematic.size("sg13_lv_nmos", {"w": "1.8u", "l": "10e-6", "ng": "2"}) == ("sg13_lv_nmos", 1.8, 10.0, 2)


def test_a_missing_sizing_file_fails(tmp_path, drawn):
    with pytest.raises(SchematicError):
        drawing.chain_misses(drawn, tmp_path / "none.json")
