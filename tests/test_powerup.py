import copy
import json

import pytest

from sizing import powerup
from sizing.chain_runs import corners
from sizing.powerup import PowerupError


@pytest.fixture(scope="module")
def data():
    return powerup.read_json(powerup.JSON_PATH)


@pytest.fixture(scope="module")
def corner_set():
    return corners()


@pytest.fixture(scope="module")
def inputs():
    return powerup.read_caps()


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory, corner_set, inputs):
    folder = tmp_path_factory.mktemp("powerup")
    return powerup.simulate(corner_set, folder, inputs, names=("tt",))


def stage_hand_us(figures, inputs, stage):
    unit = inputs["units"]["u40"]["c_tt_f"]
    farad = powerup.TIMER_UNITS[stage - 1] * unit
    volts = figures["ramp_threshold_v"][stage - 2] - powerup.RAMP_START_V
    return powerup.hand_stage_us(farad, volts, figures["ramp_current_na"][stage - 2] * 1e-9)


# Hand value

def test_hand_stage_time():
    # 40 fF to 1 V at 10 nA
    assert powerup.hand_stage_us(40e-15, 1.0, 10e-9) == pytest.approx(4.0)


@pytest.mark.parametrize("farad, amperes", [(40e-15, 0.0), (0.0, 10e-9), (40e-15, -1e-9)])
def test_hand_stage_time_refuses_nothing_to_charge(farad, amperes):
    with pytest.raises(PowerupError):
        powerup.hand_stage_us(farad, 1.0, amperes)


def test_committed_stage_times_against_hand_value(data, inputs):
    for corner in powerup.CORNER_NAMES:
        figures = data["corners"][corner]
        for stage in range(2, powerup.STAGES + 1):
            measured = figures["ramp_us"][stage - 2]
            hand = stage_hand_us(figures, inputs, stage)
            assert 0.7 <= measured / hand <= 1.4, (corner, stage)
            assert not 0.7 <= measured / (2 * hand) <= 1.4
            assert not 0.7 <= 2 * measured / hand <= 1.4


def test_tt_run_repeats_the_committed_figures(tt_run, data, corner_set, inputs):
    figures = powerup.evaluate(tt_run, corner_set)["tt"]
    committed = data["corners"]["tt"]
    assert figures["release_us"] == pytest.approx(committed["release_us"], rel=1e-3)
    assert figures["settle_us"]["pos"] == pytest.approx(committed["settle_us"]["pos"], abs=0.05)
    for stage in range(2, powerup.STAGES + 1):
        measured = figures["ramp_us"][stage - 2]
        assert 0.7 <= measured / stage_hand_us(figures, inputs, stage) <= 1.4


# Limits just past each edge

@pytest.mark.parametrize("us", [10.0, 20.0, 30.0])
def test_last_release_inside_passes(us):
    powerup.check_last_release("ff_hot", us * 1e-6)


@pytest.mark.parametrize("us", [9.9, 30.1])
def test_last_release_just_outside_refused(us):
    with pytest.raises(PowerupError, match="last release"):
        powerup.check_last_release("ss_cold", us * 1e-6)


def test_spacing_just_under_2_us_refused():
    powerup.check_spacing("tt", [5e-6, 7e-6, 10e-6, 13e-6])
    with pytest.raises(PowerupError, match="apart"):
        powerup.check_spacing("tt", [5e-6, 6.9e-6, 10e-6, 13e-6])
    with pytest.raises(PowerupError, match="apart"):
        powerup.check_spacing("tt", [5e-6, 8e-6, 11e-6, 12.9e-6])


@pytest.mark.parametrize("releases", [[5e-6, 3e-6, 10e-6, 13e-6], [5e-6, 8e-6, 14e-6, 11e-6]])
def test_release_order_swapped_refused(releases):
    with pytest.raises(PowerupError, match="does not follow"):
        powerup.check_spacing("tt", releases)


def test_settle_just_past_5_us_at_ss_cold_refused():
    powerup.check_settle("ss_cold", "pos", 4.9e-6)
    powerup.check_settle("tt", "pos", 5.1e-6)
    with pytest.raises(PowerupError, match="5 us"):
        powerup.check_settle("ss_cold", "pos", 5.1e-6)


def test_settled_at_release():
    powerup.check_settled_at_release("tt", "gate", 0.99e-3)
    with pytest.raises(PowerupError, match="first release"):
        powerup.check_settled_at_release("tt", "gate", 1.01e-3)


def test_static_current_just_past_refused():
    powerup.check_static("tt", "timer", 4.9e-9)
    with pytest.raises(PowerupError, match="after the last release"):
        powerup.check_static("tt", "timer", 5.1e-9)


def glitch_values(**changes):
    values = {}
    for stage in range(1, powerup.STAGES + 1):
        values.update({f"release{stage}_low_after_v": 1.2, f"hold{stage}_high_after_v": 0.0,
                       f"release{stage}_high_before_v": 0.0, f"hold{stage}_low_before_v": 1.2})
    values.update(changes)
    return values


@pytest.mark.parametrize("key, value, words", [
    ("release3_low_after_v", 0.59, "crosses back after"),
    ("hold2_high_after_v", 0.61, "crosses back after"),
    ("release1_high_before_v", 0.61, "fires early"),
    ("hold4_low_before_v", 0.59, "fires early"),
])
def test_glitch_refused(key, value, words):
    stage = int(key[len("release"):][0]) if key.startswith("release") else int(key[len("hold"):][0])
    for other in range(1, powerup.STAGES + 1):
        powerup.check_glitch("tt", other, glitch_values(), 1.2)
    with pytest.raises(PowerupError, match=words):
        powerup.check_glitch("tt", stage, glitch_values(**{key: value}), 1.2)


# Worst and least picking, both orders

@pytest.mark.parametrize("releases, least", [([1.0, 3.0, 7.0, 12.0], 2.0), ([1.0, 6.0, 10.0, 12.5], 2.5),
                                             ([1.0, 5.0, 6.5, 12.0], 1.5)])
def test_least_spacing_wherever_it_lies(releases, least):
    assert powerup.least_spacing(releases) == pytest.approx(least)


def test_worst_corner_in_both_orders():
    first = {"tt": {"last_release_us": 28.0}, "ff_hot": {"last_release_us": 11.0}}
    second = {"tt": {"last_release_us": 11.0}, "ff_hot": {"last_release_us": 28.0}}
    assert powerup.worst(first, "last_release_us") == ("tt", 28.0)
    assert powerup.worst(second, "last_release_us") == ("ff_hot", 28.0)
    assert powerup.worst(first, "last_release_us", min) == ("ff_hot", 11.0)
    assert powerup.worst(second, "last_release_us", min) == ("tt", 11.0)


# The committed runs

def test_committed_json_names_its_command(data):
    assert list(data)[0] == "command"
    assert data["command"] == "python3 -m sizing.powerup --run build/powerup"


def test_committed_runs_evaluate_again(data, corner_set):
    misses = []
    again = powerup.evaluate(data["runs"], corner_set, misses)
    assert misses == data["misses"]
    for corner in powerup.CORNER_NAMES:
        assert again[corner]["release_us"] == pytest.approx(data["corners"][corner]["release_us"])


@pytest.mark.xfail(strict=True, reason="the vbd settle buffer holds the detector gate about 3 mV from vbd at ss_cold "
                                       "and ff_hot, and at ff_hot the timer and buffers leak over 5 nA each after "
                                       "the last release")
def test_committed_runs_meet_every_limit(data, corner_set):
    powerup.evaluate(data["runs"], corner_set)


@pytest.mark.parametrize("corner, key, value, words", [
    ("ff_hot", "release4_s", None, "last release"),
    ("tt", "release3_s", None, "does not follow"),
    ("tt", "release2_low_after_v", 0.1, "crosses back"),
])
def test_evaluate_refuses_a_changed_run(data, corner_set, corner, key, value, words):
    runs = copy.deepcopy({corner: data["runs"][corner]})
    values = runs[corner]
    if key == "release4_s":
        values[key] = values["t90_s"] + 9.9e-6
        values["release3_s"] = values["t90_s"] + 7.5e-6
        values["release2_s"] = values["t90_s"] + 5.0e-6
        values["release1_s"] = values["t90_s"] + 2.5e-6
    elif key == "release3_s":
        values[key] = values["release2_s"] - 1e-6
    else:
        values[key] = value
    with pytest.raises(PowerupError, match=words):
        powerup.evaluate(runs, corner_set)


# Circuit pieces

def test_switch_kinds():
    assert len(powerup.switch_lines("s", "a", "b", "g", "gb", "nmos")) == 1
    complementary = powerup.switch_lines("s", "a", "b", "g", "gb", "complementary")
    assert any("sg13_lv_pmos" in line and " gb " in line for line in complementary)
    with pytest.raises(PowerupError, match="no kind"):
        powerup.switch_lines("s", "a", "b", "g", "gb", "pmos")


def test_buffers_sample_and_park_their_pair_gates():
    lines = powerup.buffer_lines("b", "vref", "out", "en", "dis", "pmos")
    devices = {line.split()[0]: line.split()[1:5] for line in lines}
    assert devices["Xbsample"] == ["vref", "hold1", "bin", "0"]
    assert devices["Xbpark"] == ["bin", "en", "vdd", "vdd"]
    assert devices["Xba"][1] == "bin"
    lines = powerup.buffer_lines("b", "vbd", "out", "en", "dis", "nmos")
    devices = {line.split()[0]: line.split()[1:5] for line in lines}
    assert devices["Xbsamplep"] == ["vbd", "release1", "bin", "vdd"]
    assert devices["Xbpark"] == ["bin", "dis", "0", "0"]
    assert devices["Xba"][1] == "bin"


def test_enable_trips_low():
    devices = {line.split()[0]: line.split() for line in powerup.enable_lines("late")}
    assert devices["Xlatean"][1:4] == ["latebar", "hold1", "0"]
    assert devices["Xlateap"][3] == "vdd" and devices["Xlateapb"][1] == "latebar"
    strong = powerup.ENABLE_NMOS["w_um"] / powerup.ENABLE_NMOS["l_um"]
    weak = powerup.ENABLE_PMOS["w_um"] / powerup.ENABLE_PMOS["l_um"] / 2
    assert strong / weak > 4


def test_deck_holds_kit_devices_only(corner_set, inputs):
    text = powerup.deck(corner_set["tt"], inputs)
    for line in text.splitlines():
        assert " m=" not in line
        if line.startswith("X"):
            assert {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"} & set(line.split()[3:6]), line
    ideal = [line for line in text.splitlines() if line and line[0] in "VIRCEGBLF" and not line.startswith("Vcore")]
    assert [line.split()[0] for line in ideal] == ["Vdd", "Vtimer", "Vbuffers", "Vstart"]


def test_one_feed_bypass_and_load(corner_set, inputs):
    text = powerup.deck(corner_set["tt"], inputs)
    feeds = [bypass for bypass in powerup.BYPASSES if bypass["b"] == "pos"]
    assert [(bypass["a"], bypass["stage"]) for bypass in feeds] == [("vrefbuffered", 1)]
    assert "pos1" not in text and "pos2" not in text
    assert set(powerup.SETTLED_NODES) == {"gate", "pos"}


def test_loads_are_their_units_on_their_plates(corner_set, inputs):
    lines = powerup.deck(corner_set["tt"], inputs).splitlines()
    for name in powerup.LOADS:
        cap = inputs["caps"][name]
        placed = [line.split() for line in lines if line.startswith(f"Xc{name.lower()}_")]
        top, bottom = (powerup.LOAD_NETS[net] for net in cap["plates"])
        assert len(placed) == cap["units"], name
        for fields in placed:
            assert fields[1:] == [top, bottom, "cap_cmim", f"w={cap['w_um']:g}u", f"l={cap['l_um']:g}u"], name
    # one plate each of Cc and Cfeed, their top plates on the nodes the buffers hold
    assert inputs["caps"]["Cc"]["units"] == inputs["caps"]["Cfeed"]["units"] == 1
    assert inputs["caps"]["Cc"]["plates"][0] == "gate" and inputs["caps"]["Cfeed"]["plates"][0] == "pos"


# Missing or garbled run output and inputs

def short_deck(lines):
    def make(corner, inputs):
        return "\n".join(["Stand-in for the power-up deck", "V1 a 0 1", "R1 a 0 1k", ".control", "op", *lines,
                          ".endc", ".end", ""])
    return make


def test_missing_run_output_fails(tmp_path, corner_set, inputs):
    with pytest.raises(PowerupError, match="release1_s"):
        powerup.simulate(corner_set, tmp_path, inputs, names=("tt",), make_deck=short_deck(['echo "t90_s = 1e-6"']))


def test_garbled_run_output_fails(tmp_path, corner_set, inputs):
    lines = [f'echo "{name} = 1e-6"' for name in powerup.figure_names() if name != "release2_s"]
    lines.append('echo "release2_s = none"')
    with pytest.raises(PowerupError, match="release2_s"):
        powerup.simulate(corner_set, tmp_path, inputs, names=("tt",), make_deck=short_deck(lines))


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(PowerupError):
        powerup.read_caps(tmp_path / "none.json")
    chain = json.loads(powerup.CHAIN_JSON.read_text())
    del chain["caps"]["Cc"]
    path = tmp_path / "chain.json"
    path.write_text(json.dumps(chain))
    with pytest.raises(PowerupError, match="Cc"):
        powerup.read_caps(path)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"mim_units": ')
    with pytest.raises(PowerupError):
        powerup.read_caps(garbled)


@pytest.mark.parametrize("name, part, words", [
    ("Cfeed", None, "Cfeed"),
    ("Cfeed", {"c_tt_f": 2.1e-12, "note": "vref feed filter, as planned"}, "Cfeed"),
    ("Cfeed", {"w_um": 25.0, "l_um": 25.0, "units": 1, "c_tt_f": 9.4e-13, "plates": ["pos1", "vss"]}, "pos1"),
    ("Cfeed", {"w_um": 25.0, "l_um": 25.0, "units": 1, "c_tt_f": 9.4e-13, "plates": ["pos"]}, "two different nets"),
    ("Cc", {"w_um": 25.0, "l_um": 25.0, "units": 0, "c_tt_f": 9.4e-13, "plates": ["gate", "rf"]}, "units"),
    ("Cin2", {"unit": "u40", "w_um": 2.55, "l_um": 2.55, "units": 6, "c_tt_f": 6.1e-14, "plates": ["bb1", "inn2"]},
     "not the size of its unit"),
])
def test_a_load_missing_or_in_another_form_fails(caps_changed, name, part, words):
    path = caps_changed(powerup.CHAIN_JSON, {name: part})
    with pytest.raises(PowerupError, match=words):
        powerup.read_caps(path)


def test_missing_committed_json_fails(tmp_path):
    with pytest.raises(PowerupError):
        powerup.read_json(tmp_path / "powerup.json")


def test_table_names_every_release_and_its_run(data):
    text = powerup.table(data, "sizing/data/powerup.json")
    assert "build/powerup/<corner>" in text
    for stage in range(1, powerup.STAGES + 1):
        assert f"release {stage} (us)" in text
