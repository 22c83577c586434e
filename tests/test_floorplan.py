import copy
import json

import pytest

from bellow import xschem
from bellow.structures.mos_array import common_centroid
from sizing import command, floorplan
from sizing.floorplan import FloorplanError

SCHEMATIC = floorplan.ROOT / "design" / "wur_fe" / "wur_fe.sch"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return xschem.netlist(SCHEMATIC, tmp_path_factory.mktemp("xschem")).path


@pytest.fixture(scope="module")
def plan(netlist):
    return floorplan.study(floorplan.CHAIN_JSON, netlist)


def changed_caps(folder, change):
    chain = json.loads(floorplan.CHAIN_JSON.read_text())
    change(chain["caps"])
    path = folder / "wur_fe.json"
    path.write_text(json.dumps(chain))
    return path


def changed_netlist(netlist, folder, change):
    path = folder / "wur_fe.spice"
    path.write_text(change(netlist.read_text()))
    return path


# Box

def test_box_just_under_the_limit_passes():
    floorplan.check_box(6999.9)


@pytest.mark.parametrize("box", [7000.0, 7000.1])
def test_box_at_or_past_the_limit_fails(box):
    with pytest.raises(FloorplanError, match="not under 7000"):
        floorplan.check_box(box)


@pytest.mark.xfail(reason="the rows (10800 um2 packed) and MIM need a box of about 15900 um2, see doc/floorplan.rst",
                   strict=True)
def test_plan_is_under_the_limit(plan):
    assert not plan["misses"]


def test_box_is_the_taller_of_rows_and_mim_in_both_orders():
    tall, low = [(10.0, 30.0)], [(10.0, 5.0)]
    for rows, plates in ((tall, low), (low, tall)):
        shape = floorplan.outline(rows, plates)
        assert shape["box_um2"] == pytest.approx(shape["w_um"] * max(shape["rows_h_um"], shape["mim_h_um"]))
        assert shape["box_um2"] == pytest.approx(300.0)


def test_long_part_lies_flat_in_a_wide_outline():
    # Standing, the 100 x 2 string makes every outline 2000 um2 or more. Lying flat below one shelf
    # of the ten 10 um squares, it gives 100 x 12.
    shape = floorplan.outline([(100.0, 2.0)] + [(10.0, 10.0)] * 10, [(10.0, 10.0)])
    assert shape["w_um"] == pytest.approx(100.0)
    assert shape["box_um2"] == pytest.approx(1200.0)


def test_shelf_packing_by_hand():
    # Two 4 x 2 and one 4 x 3 in a width of 8: one shelf of 3 (4 x 3 and a 4 x 2), then one of 2
    assert floorplan.shelf_height([(4, 2), (4, 3), (4, 2)], 8) == pytest.approx(5.0)
    assert floorplan.shelf_height([(9, 9)], 8) is None


# Rows

def test_every_device_is_in_a_group(netlist):
    devices = floorplan.read_netlist(netlist)
    groups = floorplan.grouped(devices)
    rows = [device for device in devices if device["kind"] != "cap"]
    assert sum(map(len, groups.values())) == len(rows)
    assert [device["name"] for device in groups["fe_bias"] if device["kind"] == "rppd"]


def test_copies_of_a_bias_line_go_to_the_distribution_units(netlist):
    groups = floorplan.grouped(floorplan.read_netlist(netlist))
    names = {device["name"] for device in groups["fe_distribution"]}
    assert {"xstage1.XMtail[1]", "xstage2.XMtail[13]", "xdetector.XMfeed"} <= names
    assert "xbias.XMpa[1]" in {device["name"] for device in groups["fe_bias"]}


def test_deck_with_the_block_inline_gives_the_same_devices(netlist, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("power-up deck\nVdd vdd 0 dc 1.2\nxdut rf dout vdd 0 wur_fe\n" + netlist.read_text()
                    + ".control\ntran 1e-08 1e-06\n.endc\n.end\n")
    devices = floorplan.read_netlist(netlist)
    assert floorplan.read_netlist(deck) == devices


def test_copies_of_m_are_devices_of_their_own(netlist, tmp_path):
    line = "XMdet vdd gate vdet vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1"
    path = changed_netlist(netlist, tmp_path, lambda text: text.replace(line, line[:-1] + "2"))
    names = [device["name"] for device in floorplan.read_netlist(path) if "XMdet" in device["name"]]
    assert names == ["xdetector.XMdet:1", "xdetector.XMdet:2"]


def test_device_in_an_unknown_sub_block_fails(netlist, tmp_path):
    path = changed_netlist(netlist, tmp_path, lambda text: text.replace("fe_timer", "fe_clock"))
    with pytest.raises(FloorplanError, match=r"xtimer\.XMsource1 sits in subcircuit fe_clock"):
        floorplan.grouped(floorplan.read_netlist(path))


def test_device_outside_every_sub_block_fails(netlist, tmp_path):
    loose = ".subckt wur_fe rf dout vdd vss\nXMloose dout rf vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1"
    path = changed_netlist(netlist, tmp_path, lambda text: text.replace(".subckt wur_fe rf dout vdd vss", loose))
    with pytest.raises(FloorplanError, match="XMloose stands in the block outside every sub-block"):
        floorplan.grouped(floorplan.read_netlist(path))


def test_second_unplaced_subcircuit_fails(netlist, tmp_path):
    path = changed_netlist(netlist, tmp_path, lambda text: text + ".subckt spare a b\n.ends\n")
    with pytest.raises(FloorplanError, match="exactly one subcircuit.*wur_fe, spare"):
        floorplan.read_netlist(path)


def test_matched_groups_carry_rings(plan):
    kinds = {(item["group"], item["kind"]) for item in plan["parts"]}
    for group in ("fe_stage1", "fe_stage2", "fe_slicer"):
        assert (group, "pair") in kinds
        assert (group, "mirror") in kinds
    assert ("fe_bias", "resistor") in kinds


def test_cells_are_measured_unless_named_estimates(plan):
    for item in plan["parts"]:
        assert item["how"] in ("measured", "estimate")
        if item["how"] == "estimate":
            assert "no structure" in item["cell"] or item["cell"].startswith("Mos(")
    assert plan["estimates"]["matched_overhead"] > 1


def test_long_gate_is_estimated_from_the_longest_drawn():
    device = {"model": "sg13_lv_nmos", "w_um": 0.3, "l_um": 12.0, "ng": 1}
    width, height, how = floorplan.mos_cell(device)
    longest = floorplan.mos_cell({**device, "l_um": 10.0})
    assert how == "estimate" and longest[2] == "measured"
    assert width > longest[0] and height == pytest.approx(longest[1])


# MIM

def test_plain_footprint_by_hand(plan):
    # Cbp: one 14 um square, MIM.c 0.6 on each side and half of Mn.f 0.6 on each side
    cbp = next(plate for plate in plan["plates"] if plate["name"] == "Cbp")
    assert (cbp["w_um"], cbp["h_um"]) == pytest.approx((15.8, 15.8))
    assert cbp["area_um2"] == pytest.approx(249.64)


@pytest.mark.parametrize("large, small", [(40, 1), (6, 1), (8, 2)])
def test_ratio_grids_keep_the_centroid(large, small):
    for rows in floorplan.ratio_grids(large, small):
        text = "".join(rows)
        assert text.count("A") == large and text.count("B") == small
        assert common_centroid(rows)


def test_smallest_array_is_taken_in_both_orders(monkeypatch):
    sizes = iter([(10.0, 10.0), (5.0, 5.0)])
    monkeypatch.setattr(floorplan, "ratio_grids", lambda large, small: [["AAB"], ["BAA"]])
    areas = {}
    monkeypatch.setattr(floorplan, "MimArray", lambda w, l, rows, dummies: (tuple(rows), dummies))
    monkeypatch.setattr(floorplan, "measured", lambda array: areas.setdefault(array, next(sizes, (7.0, 7.0))))
    caps = {name: {"w_um": 5.0, "l_um": 5.0, "units": 1, "c_tt_f": 1e-14, "plates": plates}
            for name, plates in (("Cin1", ["vdet", "inn1"]), ("Cf1", ["bb1", "inn1"]),
                                 ("Cin2", ["bb1", "inn2"]), ("Cf2", ["bb2", "inn2"]))}
    first = floorplan.mim_plates(caps, [])[0]["block"]
    assert "BAA" in first["cell"]
    sizes = iter([(5.0, 5.0), (10.0, 10.0)])
    areas.clear()
    first = floorplan.mim_plates(caps, [])[0]["block"]
    assert "AAB" in first["cell"]


def test_mim_total_counts_every_listed_capacitor(plan):
    caps = json.loads(floorplan.CHAIN_JSON.read_text())["caps"]
    listed = sum(cap["c_tt_f"] for cap in caps.values())
    assert plan["totals"]["mim_pf"] == pytest.approx(listed * 1e12, rel=1e-9)
    assert set(caps) <= set(plan["caps"])


def test_netlist_mim_missing_from_the_list_is_counted(plan):
    extra = [name for name, cap in plan["caps"].items() if cap["not_listed"]]
    assert extra == ["xbias.XChold"]


def test_netlist_holds_the_listed_units(plan):
    caps = json.loads(floorplan.CHAIN_JSON.read_text())["caps"]
    for name, cap in caps.items():
        assert plan["netlist_caps"][name]["units"] == cap["units"], name


def test_inner_plate_net_is_found_by_its_last_part():
    nets = {"vdd", "xslicer.vbp", "xstage1.tail", "xstage2.tail"}
    assert floorplan.plate_net("Cbp", "vbp", nets) == "xslicer.vbp"
    with pytest.raises(FloorplanError, match="xstage1.tail, xstage2.tail"):
        floorplan.plate_net("Cx", "tail", nets)


# Inputs

def test_missing_capacitor_list_fails(tmp_path):
    with pytest.raises(FloorplanError, match="cannot|no capacitor"):
        floorplan.read_caps(tmp_path / "none.json")


def test_garbled_capacitor_list_fails(tmp_path):
    path = tmp_path / "wur_fe.json"
    path.write_text('{"caps": {"Cc": ')
    with pytest.raises(FloorplanError, match="no capacitor list"):
        floorplan.read_caps(path)


@pytest.mark.parametrize("change, message", [
    (lambda caps: caps["Cc"].pop("plates"), "plates"),
    (lambda caps: caps["Cc"].update(units=1.5), "units"),
    (lambda caps: caps["Cc"].update(w_um=float("nan")), "positive"),
    (lambda caps: caps["Cc"].update(plates=["gate"]), "top net, bottom net"),
    (lambda caps: caps["Cc"].update(unit="u20"), "u40"),
    (lambda caps: caps.pop("Cf2"), "Cf2"),
])
def test_garbled_capacitor_entry_fails(tmp_path, change, message):
    with pytest.raises(FloorplanError, match=message):
        floorplan.read_caps(changed_caps(tmp_path, change))


def test_missing_netlist_fails_with_the_make_target(tmp_path):
    with pytest.raises(FloorplanError, match="does not exist \\(make netlist writes it\\)"):
        floorplan.read_netlist(tmp_path / "none.spice")


def test_garbled_netlist_fails(netlist, tmp_path):
    path = changed_netlist(netlist, tmp_path, lambda text: text.replace("w=10u l=0.5u", "w=ten l=0.5u", 1))
    with pytest.raises(FloorplanError, match="w, l, ng and m|in um"):
        floorplan.read_netlist(path)


@pytest.mark.parametrize("plates, words", [(["vthreshold", "vss"], "vthreshold"), (["vss", "vth"], "vss plate on top")])
def test_cth_plates_refused_in_the_list(netlist, tmp_path, plates, words):
    path = changed_caps(tmp_path, lambda caps: caps["Cth"].update(plates=plates))
    with pytest.raises(FloorplanError, match=words):
        floorplan.study(path, netlist)


def test_net_pattern_that_matches_nothing_fails():
    with pytest.raises(FloorplanError, match="no net"):
        floorplan.nets_matching(("dout",), {"vdd", "vss"}, "large-swing")


# Nets under plates

SENSITIVE = {"inn1", "vdet"}
SWINGING = {"dout"}


def blocks(plates, vss_bottom=False):
    return [{"name": "Cin1", "nets": sorted(plates), "facing": [plates[1]], "vss_bottom": vss_bottom,
             "plates_of": {"Cin1": plates}}]


PARTS = [{"id": "slicer 1", "nets": ["dout", "vdd", "vss"]}, {"id": "stage 1 1", "nets": ["inn1", "vdd"]}]


def test_large_swing_under_a_sensitive_plate_without_shield_fails():
    under = {"Cin1": [{"part": "slicer 1", "um2": 10.0, "shield": False}]}
    with pytest.raises(FloorplanError, match="dout"):
        floorplan.check_plan(blocks(["vdet", "inn1"]), PARTS, under, SENSITIVE, SWINGING)


def test_large_swing_under_a_sensitive_plate_with_shield_passes():
    under = {"Cin1": [{"part": "slicer 1", "um2": 10.0, "shield": True}]}
    floorplan.check_plan(blocks(["vdet", "inn1"]), PARTS, under, SENSITIVE, SWINGING)


def test_large_swing_under_a_vss_bottom_plate_passes():
    under = {"Cin1": [{"part": "slicer 1", "um2": 10.0, "shield": False}]}
    floorplan.check_plan(blocks(["vdet", "vss"], vss_bottom=True), PARTS, under, SENSITIVE, SWINGING)


def test_vss_plate_on_top_fails():
    with pytest.raises(FloorplanError, match="vss plate on top"):
        floorplan.check_plan(blocks(["vss", "vdet"]), PARTS, {"Cin1": []}, SENSITIVE, SWINGING)


def test_assignment_shields_only_when_it_must():
    parts = [{"id": "loud", "nets": ["dout"], "packed_um2": 30.0}, {"id": "quiet", "nets": ["inn1"], "packed_um2": 5.0}]
    plates = [{"name": "Cth", "nets": ["vss", "vth"], "facing": ["vss"], "vss_bottom": True, "area_um2": 20.0},
              {"name": "Cin1", "nets": ["inn1", "vdet"], "facing": ["inn1"], "vss_bottom": False, "area_um2": 20.0}]
    under, outside = floorplan.assign(plates, parts, SENSITIVE, SWINGING)
    assert under["Cth"] == [{"part": "loud", "um2": 20.0, "shield": False}]
    assert under["Cin1"][0] == {"part": "loud", "um2": 10.0, "shield": True}
    assert under["Cin1"][1] == {"part": "quiet", "um2": 5.0, "shield": False}
    assert not outside
    floorplan.check_plan(plates, parts, under, SENSITIVE, SWINGING)


def test_plan_keeps_both_rules(plan):
    for plate in plan["plates"]:
        if plate["sensitive"] and not plate["vss_bottom"]:
            loud = {entry["part"] for entry in plate["over"] if not entry["shield"]}
            assert not any(set(item["nets"]) & set(plan["large_swing_nets"])
                           for item in plan["parts"] if item["id"] in loud), plate["name"]


# Committed files

def test_committed_plan_is_made_from_the_default_inputs():
    assert floorplan.read_json()["command"] == (f"{floorplan.COMMAND} --chain sizing/wur_fe.json "
                                                "--netlist build/xschem/wur_fe.spice")


def test_committed_table_is_made_from_the_committed_json():
    data = floorplan.read_json()
    assert floorplan.TABLE_PATH.read_text() == floorplan.table(data, command.relative(floorplan.JSON_PATH))


def test_garbled_committed_json_fails(tmp_path):
    path = tmp_path / "floorplan.json"
    data = copy.deepcopy(floorplan.read_json())
    del data["totals"]
    path.write_text(json.dumps(data))
    with pytest.raises(FloorplanError, match="cannot be read"):
        floorplan.read_json(path)
