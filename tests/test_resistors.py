import copy
import json

import pytest

from sizing import resistors
from sizing.chain_runs import corners
from sizing.resistors import ResistorError


@pytest.fixture(scope="module")
def data():
    return resistors.read_json(resistors.JSON_PATH)


@pytest.fixture(scope="module")
def corner_set():
    return corners()


@pytest.fixture(scope="module")
def inputs():
    return resistors.read_inputs()


@pytest.fixture(scope="module")
def tt_rf1(tmp_path_factory, corner_set, inputs):
    folder = tmp_path_factory.mktemp("rf1")
    return resistors.simulate(corner_set, folder, inputs, names=("Rf1",), corner_names=("tt",))


# Hand value

def test_hand_value():
    # 8 elements of 112.5 pA each at 27 C: 8 x 25.86 mV / 112.5 pA
    assert resistors.hand_ohm(300.15, 8, 8, 0.9e-9) == pytest.approx(1.8393e9, rel=1e-3)
    assert resistors.parallel([2e9, 2e9]) == pytest.approx(1e9)


@pytest.mark.parametrize("count, units, current", [(0, 1, 1e-9), (4, 0, 1e-9), (4, 1, 0.0)])
def test_hand_value_refuses_nothing_to_copy(count, units, current):
    with pytest.raises(ResistorError):
        resistors.hand_ohm(300.15, count, units, current)


def test_tt_run_against_hand_value(tt_rf1, corner_set):
    branch = resistors.RESISTORS["Rf1"]["branches"]["pmos"]
    replica = tt_rf1["Rf1"]["tt"]["irep_pmos_a"]
    assert replica == pytest.approx(branch["replica_tt_a"], rel=0.15)
    hand = resistors.hand_ohm(corner_set["tt"].kelvin, branch["count"], branch["units"], replica)
    value = tt_rf1["Rf1"]["tt"]["r_ohm"]
    assert 0.8 <= value / hand <= 1.25
    assert not 0.8 <= value / (2 * hand) <= 1.25
    assert not 0.8 <= 2 * value / hand <= 1.25


def test_committed_values_against_hand_value(data):
    assert list(data)[0] == "command"
    for name in resistors.RESISTORS:
        for corner in resistors.CORNER_NAMES:
            figures = data["corners"][name][corner]
            assert 0.8 <= figures["r_ohm"] / figures["hand_ohm"] <= 1.25, (name, corner)


def test_committed_corner_frequency_by_hand(data):
    for name, spec in resistors.RESISTORS.items():
        farad = data["capacitors_f"][spec["capacitor"]]
        for corner in resistors.CORNER_NAMES:
            figures = data["corners"][name][corner]
            assert figures["corner_hz"] * 2 * 3.14159265 * figures["r_ohm"] * farad == pytest.approx(1, rel=1e-5)


def test_shift_against_gate_current_times_value(tmp_path, corner_set, inputs):
    # The neighbour's part of the shift, with the elements' own part taken off by a run without it
    def alone(corner, name, spec, values):
        return "\n".join(line for line in resistors.deck(corner, name, spec, values).splitlines()
                         if not line.startswith(("Xnb", "Itailnb")))

    both = resistors.simulate(corner_set, tmp_path / "both", inputs, names=("Rf1",), corner_names=("ff_hot",))
    without = resistors.simulate(corner_set, tmp_path / "alone", inputs, names=("Rf1",), corner_names=("ff_hot",),
                                 make_deck=alone)
    values = both["Rf1"]["ff_hot"]
    part = values["shift_v"] - without["Rf1"]["ff_hot"]["shift_v"]
    hand = -values["ig_a"] * values["r_ohm"]
    assert hand > 1e-3
    assert 0.7 <= part / hand <= 1.4
    assert without["Rf1"]["ff_hot"]["shift_v"] == pytest.approx(values["own_shift_v"], abs=1e-5)


def test_feed_deck_holds_both_inputs(corner_set, inputs):
    text = resistors.deck(corner_set["ff_hot"], "Rfeed", resistors.RESISTORS["Rfeed"], inputs)
    gates = {}
    for line in text.splitlines():
        fields = line.split()
        if line.startswith(("Xnbm", "Xngm")) and "_" not in fields[0]:
            gates[fields[0]] = (fields[2], fields[5])
    assert gates == {"Xnbm1p": ("node", "sg13_lv_pmos"), "Xnbm2p": ("node", "sg13_lv_pmos"),
                     "Xngm1p": ("gate", "sg13_lv_pmos"), "Xngm2p": ("gate", "sg13_lv_pmos")}
    single = resistors.deck(corner_set["ff_hot"], "Rf1", resistors.RESISTORS["Rf1"], inputs)
    assert "Xnbm2p " not in single and "Xnbm1p " in single


def test_feed_shift_against_both_gate_currents(tmp_path, corner_set, inputs):
    # Both inputs draw from the one node, so the shift is their summed gate current times the value
    def without_inputs(corner, name, spec, values):
        return "\n".join(line for line in resistors.deck(corner, name, spec, values).splitlines()
                         if not line.startswith(("Xnb", "Itailnb")))

    both = resistors.simulate(corner_set, tmp_path / "both", inputs, names=("Rfeed",), corner_names=("ff_hot",))
    bare = resistors.simulate(corner_set, tmp_path / "bare", inputs, names=("Rfeed",), corner_names=("ff_hot",),
                              make_deck=without_inputs)
    values = both["Rfeed"]["ff_hot"]
    part = values["shift_v"] - bare["Rfeed"]["ff_hot"]["shift_v"]
    hand = -values["ig_a"] * values["r_ohm"]
    assert hand > 1e-3
    assert 0.7 <= part / hand <= 1.4
    assert not 0.7 <= part / (2 * hand) <= 1.4
    assert not 0.7 <= 2 * part / hand <= 1.4


# Limits just past each edge

@pytest.mark.parametrize("hz", [1e3, 2.2e3, 5e3])
def test_high_pass_inside_passes(hz):
    resistors.check_high_pass("Rf1", "tt", hz)


@pytest.mark.parametrize("hz", [0.99e3, 5.01e3])
def test_high_pass_just_outside_refused(hz):
    with pytest.raises(ResistorError, match="high-pass"):
        resistors.check_high_pass("Rf1", "ss_cold", hz)


@pytest.mark.parametrize("volts", [0.0249, -0.0249])
def test_shift_inside_passes(volts):
    resistors.check_shift("Rfeed", "ff_hot", volts)


@pytest.mark.parametrize("volts", [0.0251, -0.0251])
def test_shift_just_past_refused(volts):
    with pytest.raises(ResistorError, match="25 mV"):
        resistors.check_shift("Rfeed", "ff_hot", volts)


def test_feed_over_1_gohm_refused():
    resistors.check_feed_value("Rfeed", 1.0e9)
    with pytest.raises(ResistorError, match="Rfeed"):
        resistors.check_feed_value("Rfeed", 1.001e9)


def test_replica_in_leakage_floor_refused():
    resistors.check_replica("Rf2", "ff_hot", 0.1)
    with pytest.raises(ResistorError, match="leakage floor"):
        resistors.check_replica("Rf2", "ff_hot", 0.099)


def test_element_over_10_um_refused():
    with pytest.raises(ResistorError, match="10 um"):
        resistors.check_element({"w_um": 0.15, "l_um": 10.01})


def results_from(data):
    """Run figures as the runs print them, rebuilt from the committed JSON."""
    keep = ("r_ohm", "shift_v", "own_shift_v", "ig_a", "vgs_nmos_v", "vgs_pmos_v", "potential_v", "nano_a")

    def printed(figures):
        values = {key: value for key, value in figures.items() if key in keep}
        values.update({f"irep_{kind}_a": current for kind, current in figures["replica_a"].items()})
        return values

    return {name: {corner: printed(figures) for corner, figures in per_corner.items()}
            for name, per_corner in data["corners"].items()}


def test_committed_figures_evaluate_again(data, corner_set, inputs):
    again = resistors.evaluate(results_from(data), corner_set, inputs)
    # The JSON holds six digits, so a figure made again from them agrees to about 1e-5
    assert again["Rf2"]["ss_cold"]["corner_hz"] == pytest.approx(data["corners"]["Rf2"]["ss_cold"]["corner_hz"],
                                                                  rel=1e-5)
    assert again["Rfeed"]["ff_hot"]["shift_v"] == data["corners"]["Rfeed"]["ff_hot"]["shift_v"]


def test_committed_feed_within_its_limits(data):
    assert set(data["corners"]) == {"Rg", "Rf1", "Rf2", "Rfeed"}
    assert data["capacitors_f"]["Cfeed"] > 0
    assert data["corners"]["Rfeed"]["tt"]["r_ohm"] <= resistors.FEED_MOST_TT_OHM
    for corner in resistors.CORNER_NAMES:
        assert abs(data["corners"]["Rfeed"][corner]["shift_v"]) <= resistors.FEED_MOST_SHIFT_V


def test_committed_replica_supply_sums_every_replica(data):
    for corner in resistors.CORNER_NAMES:
        replicas = sum(data["corners"][name][corner]["replica_a"]["pmos"] for name in resistors.RESISTORS)
        lines = data["corners"]["Rg"][corner]["nano_a"]
        assert data["replica_supply_a"][corner] == pytest.approx(replicas + lines, rel=1e-5)


@pytest.mark.parametrize("name, corner, key, value, words", [
    ("Rf1", "ss_cold", "r_ohm", 1 / (2 * 3.14159265 * 0.99e3 * 3.99858e-14), "high-pass"),
    ("Rf2", "ff_hot", "r_ohm", 1 / (2 * 3.14159265 * 5.01e3 * 1.01617e-14), "high-pass"),
    ("Rfeed", "ff_hot", "shift_v", 0.0251, "25 mV"),
    ("Rfeed", "ff_hot", "shift_v", -0.0251, "25 mV"),
    ("Rfeed", "tt", "r_ohm", 1.01e9, "over 1e\\+09"),
    ("Rfeed", "ff_hot", "vgs_pmos_v", 0.099, "leakage floor"),
    ("Rg", "tt", "r_ohm", -1e9, "not positive"),
])
def test_evaluate_refuses_a_figure_past_its_limit(data, corner_set, inputs, name, corner, key, value, words):
    results = copy.deepcopy(results_from(data))
    results[name][corner][key] = value
    with pytest.raises(ResistorError, match=words):
        resistors.evaluate(results, corner_set, inputs)


# Layout

def test_every_branch_is_drawn(data):
    for name, spec in resistors.RESISTORS.items():
        for kind, branch in spec["branches"].items():
            string = resistors.drawn(kind, branch["count"])
            assert string.count == branch["count"]
            assert data["sizes"][name]["branches"][kind]["string_cell"] == string.name


# Missing or garbled input

def test_missing_run_output_fails(tmp_path, corner_set, inputs):
    def without_shift(corner, name, spec, values):
        return "\n".join(line for line in resistors.deck(corner, name, spec, values).splitlines()
                         if "shift_v" not in line)

    with pytest.raises(ResistorError, match="shift_v"):
        resistors.simulate(corner_set, tmp_path, inputs, names=("Rg",), corner_names=("tt",),
                           make_deck=without_shift)


def test_garbled_run_output_fails(tmp_path, corner_set, inputs):
    def garbled(corner, name, spec, values):
        return resistors.deck(corner, name, spec, values).replace('echo "r_ohm = $&resistance"',
                                                                 'echo "r_ohm = none"')

    with pytest.raises(ResistorError, match="r_ohm"):
        resistors.simulate(corner_set, tmp_path, inputs, names=("Rg",), corner_names=("tt",), make_deck=garbled)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(ResistorError):
        resistors.read_inputs(chain_path=tmp_path / "none.json")
    chain = json.loads(resistors.CHAIN_JSON.read_text())
    del chain["caps"]["Cf2"]
    path = tmp_path / "chain.json"
    path.write_text(json.dumps(chain))
    with pytest.raises(ResistorError, match="Cf2"):
        resistors.read_inputs(chain_path=path)
    garbled = tmp_path / "bias.json"
    garbled.write_text("{\"corners\": ")
    with pytest.raises(ResistorError):
        resistors.read_inputs(bias_path=garbled)


@pytest.mark.parametrize("caps, words", [
    ({"Cfeed": None}, "Cfeed"),
    ({"Cfeed": {"c_tt_f": 2.1e-12}}, "Cfeed"),
    ({"Cfeed": None, "Cfeed1": {"w_um": 25.0, "l_um": 25.0, "units": 1, "c_tt_f": 9.4e-13,
                                "plates": ["pos1", "vss"]}}, "Cfeed"),
    ({"Cc": {"w_um": 25.0, "l_um": 25.0, "units": 0, "c_tt_f": 9.4e-13, "plates": ["gate", "rf"]}}, "units"),
    ({"Cf1": {"unit": "u40", "w_um": 5.0, "l_um": 5.11, "units": 1, "c_tt_f": 4e-14,
              "plates": ["inn1", "bb1"]}}, "u40"),
])
def test_feed_cap_in_the_old_or_a_garbled_form_fails(caps_changed, caps, words):
    path = caps_changed(resistors.CHAIN_JSON, caps)
    with pytest.raises(ResistorError, match=words):
        resistors.read_inputs(chain_path=path)


def test_missing_committed_json_fails(tmp_path):
    with pytest.raises(ResistorError):
        resistors.read_json(tmp_path / "resistors.json")


def test_table_names_every_resistor_and_its_run(data):
    text = resistors.table(data, "sizing/data/resistors.json")
    assert "build/resistors/<resistor>_<corner>" in text
    for name in resistors.RESISTORS:
        assert f"{name}, value (GOhm)" in text


@pytest.mark.parametrize("name", resistors.HIGH_PASS)
def test_high_pass_string_meets_the_chain_target(name):
    target = json.loads(resistors.CHAIN_JSON.read_text())["rf_target_tt_ohm"][name]
    branch = resistors.RESISTORS[name]["branches"]["pmos"]
    kelvin = corners()["tt"].kelvin
    hand = resistors.hand_ohm(kelvin, branch["count"], branch["units"], branch["replica_tt_a"])
    assert hand == pytest.approx(target, rel=0.05)
    # One element more or less would be further from the target than the string is
    step = resistors.hand_ohm(kelvin, 1, branch["units"], branch["replica_tt_a"])
    assert abs(hand - target) <= step / 2
