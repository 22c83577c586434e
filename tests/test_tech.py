import json
import re

import pytest

from bellow import tech
from conftest import CASES, KIT


@pytest.mark.parametrize("name, expected", [
    ("Activ.drawing", (1, 0)),
    ("Metal5.drawing", (67, 0)),
    ("MIM.drawing", (36, 0)),
    ("Vmim.drawing", (129, 0)),
    ("TopMetal1.drawing", (126, 0)),
    ("TopMetal1.pin", (126, 2)),
    ("GatPoly.drawing", (5, 0)),
    ("PolyRes.drawing", (128, 0)),
    ("Metal1.pin", (8, 2)),
    ("Metal1.text", (8, 25)),
    ("Metal2.drawing", (10, 0)),
])
def test_layer_read_from_kit(name, expected):
    assert tech.read_layer_properties(tech.layer_properties_path())[name] == expected


def test_layer_lookup_by_key():
    assert tech.layer("activ") == (1, 0)
    assert tech.layer("metal2") == (10, 0)


def test_missing_layer_properties_refused(tmp_path):
    with pytest.raises(tech.TechError):
        tech.load_layers(tmp_path / "absent.lyp")


@pytest.mark.parametrize("name", ["garbled.lyp", "no_metal2.lyp", "bad_source.lyp"])
def test_bad_layer_properties_refused(name):
    with pytest.raises(tech.TechError):
        tech.load_layers(CASES / name)


def test_missing_pdk_root_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.TechError, match="PDK_ROOT"):
        tech.kit_root()


def test_pdk_root_without_kit_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.TechError, match="holds no ihp-sg13g2"):
        tech.kit_root()


def test_unknown_kit_refused():
    with pytest.raises(tech.TechError, match="nokit"):
        tech.kit_root("nokit")


# Rule values from the kit
def kit_rule_name(name):
    if name == "Act.a":
        return "Act_a"
    if name.startswith("M2."):
        return "Mn_" + name[3:]
    if name.startswith("MIM."):
        return "Mim_" + name[4:]
    return name.replace(".", "_")


def kit_rules():
    return json.loads((KIT / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json").read_text())["drc_rules"]


def maximal_deck_rules():
    # The JSON has no Mn_c1, so M2.c1 and M4.c1 are read from the values the maximal deck prints.
    text = (KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc").read_text()
    return {name: float(value) for name, value in re.findall(r'output\("([\w.]+)", "[^"]*= ([0-9.]+)"\)', text)}


@pytest.mark.parametrize("name", sorted(tech.RULES))
def test_rule_matches_kit(name):
    json_rules = kit_rules()
    if kit_rule_name(name) in json_rules:
        assert tech.RULES[name] == json_rules[kit_rule_name(name)]
    else:
        assert tech.RULES[name] == maximal_deck_rules()[name]


def test_only_end_caps_come_from_maximal_deck():
    json_rules = kit_rules()
    assert [name for name in tech.RULES if kit_rule_name(name) not in json_rules] == ["M2.c1", "M4.c1"]


def test_model_range_matches_kit():
    header = (KIT / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    for key in ("L", "W"):
        found = set(re.findall(rf"\b{key} = \(([0-9.]+) - ([0-9.]+)\)um", header))
        assert {tuple(map(float, bounds)) for bounds in found} == {tech.MOS_MODEL_RANGE[key.lower()]}


# Grid
@pytest.mark.parametrize("value_um, value_nm", [(0.15, 150), (0.155, 155), (10.0, 10000), (0, 0), (2.005, 2005)])
def test_nm_on_grid(value_um, value_nm):
    assert tech.nm(value_um) == value_nm


@pytest.mark.parametrize("value_um", [0.152, 0.0025])
def test_nm_off_grid_refused(value_um):
    with pytest.raises(tech.TechError):
        tech.nm(value_um)
