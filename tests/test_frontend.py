import copy
import json

import pytest

from bellow import xschem
from sizing import frontend, powerup, resistors
from sizing.chain_runs import corners, echo, run
from sizing.frontend import FrontEndError
from sizing.schematic import SHEETS


@pytest.fixture(scope="module")
def data():
    return frontend.read_json()


@pytest.fixture(scope="module")
def chain():
    return frontend.read_chain()


@pytest.fixture(scope="module")
def unit_a():
    return frontend.unit_current()


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xschem")
    return frontend.read_netlist(xschem.netlist(SHEETS / "wur_fe.sch", folder).path)


# Netlist

def test_unit_count_rounds_to_whole_units():
    assert frontend.unit_count(2.05e-6, 47e-9) == 44
    assert frontend.unit_count(285e-9, 47e-9) == 6
    with pytest.raises(FrontEndError, match="half a PMOS unit"):
        frontend.unit_count(20e-9, 47e-9)


def test_the_deck_places_the_schematic_netlist(netlist):
    deck = frontend.powerup_deck(corners()["tt"], netlist)
    assert "xdut vdd 0 rf dout wur_fe" in deck.splitlines() or \
        f"xdut {' '.join(frontend.PORT_NETS[port] for port in netlist['ports'])} wur_fe" in deck
    assert ".subckt wur_fe " in deck and deck.count(".subckt fe_") == 15
    assert "v(xdut.bb2)" in deck and "v(bb2)" not in deck


def test_a_netlist_without_the_block_fails(tmp_path):
    with pytest.raises(FrontEndError, match="make netlist"):
        frontend.read_netlist(tmp_path / "none.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(FrontEndError, match="no .subckt wur_fe"):
        frontend.read_netlist(other)
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(".subckt wur_fe rf dout vdd gnd\n.ends\n")
    with pytest.raises(FrontEndError, match="ports"):
        frontend.read_netlist(swapped)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(FrontEndError):
        frontend.read_chain(tmp_path / "none.json")
    garbled = tmp_path / "bias.json"
    garbled.write_text('{"corners": {"tt": {}}}')
    with pytest.raises(FrontEndError, match="core current"):
        frontend.unit_current(garbled)
    with pytest.raises(FrontEndError):
        frontend.read_json(tmp_path / "none.json")


@pytest.mark.parametrize("name, part, words", [
    ("Cfeed", None, "Cfeed"),
    ("Cc", {"c_tt_f": 2.1e-12, "note": "estimate, not sized here"}, "Cc"),
    ("Cfeed", {"w_um": 25.0, "l_um": 25.0, "units": 1, "c_tt_f": 9.4e-13, "plates": ["pos2", "vss"]}, "pos2"),
    ("Cth", {"w_um": 5.11, "l_um": 5.11, "units": 25, "c_tt_f": 1e-12, "plates": ["vth", "vth"]}, "two different"),
    ("Cf1", {"unit": "stage2", "w_um": 5.11, "l_um": 5.11, "units": 1, "c_tt_f": 4e-14, "plates": ["inn1", "bb1"]},
     "not the size of its unit"),
    ("Cin1", {"unit": "u20", "w_um": 5.11, "l_um": 5.11, "units": 40, "c_tt_f": 1.6e-12, "plates": ["vdet", "inn1"]},
     "ratio units"),
    ("Cfeed", {"w_um": 25.0, "l_um": 25.0, "units": 1.5, "c_tt_f": 9.4e-13, "plates": ["pos", "vss"]}, "units"),
])
def test_a_cap_missing_or_in_another_form_fails(caps_changed, name, part, words):
    path = caps_changed(frontend.CHAIN_JSON, {name: part})
    with pytest.raises(FrontEndError, match=words):
        frontend.read_chain(path)


# Limits

@pytest.mark.parametrize("releases", [[2.0, 5.0, 8.0, 10.0], [10.0, 15.0, 22.0, 30.0]])
def test_releases_inside_pass(releases):
    frontend.check_releases("case", releases)


@pytest.mark.parametrize("releases, words", [
    ([2.0, 5.0, 7.0, 9.9], "outside"),
    ([10.0, 15.0, 22.0, 30.1], "outside"),
    ([5.0, 8.0, 9.9, 12.0], "apart"),
    ([5.0, 10.0, 8.0, 14.0], "apart"),
])
def test_releases_past_a_limit_refused(releases, words):
    with pytest.raises(FrontEndError, match=words):
        frontend.check_releases("case", releases)


def test_first_step_inside_passes():
    frontend.check_first_step("case", {"bb1": 5.0, "bb2": -5.0})


@pytest.mark.parametrize("steps", [{"bb1": -5.01, "bb2": 0.0}, {"bb1": 0.0, "bb2": 5.01}])
def test_first_step_just_past_refused(steps):
    with pytest.raises(FrontEndError, match="first release steps"):
        frontend.check_first_step("case", steps)


def test_a_first_step_is_a_miss_or_a_refusal(data):
    figures = run_figures(data)
    figures["ff_hot"]["bb2_step1_mv"] = -5.01
    with pytest.raises(FrontEndError, match="ff_hot"):
        frontend.evaluate(copy.deepcopy(figures))
    misses = []
    frontend.evaluate(figures, misses)
    assert len(misses) == 1 and "-5.01" in misses[0]


def test_a_garbled_first_step_fails(data):
    figures = run_figures(data)
    del figures["tt"]["bb1_step1_mv"]
    with pytest.raises(KeyError):
        frontend.evaluate(figures)
    figures = run_figures(data)
    figures["tt"]["bb1_step1_mv"] = "-0.16 mV"
    with pytest.raises(TypeError):
        frontend.evaluate(figures)


def test_buffers_sample_their_inputs(netlist):
    body = netlist["text"].split(".subckt fe_settle ")[1].split(".ends")[0]
    pairs = {line.split()[0]: line.split() for line in body.splitlines() if line.startswith(("XMbufrefa ", "XMbufbda "))}
    assert pairs["XMbufrefa"][2] == "bufrefin" and pairs["XMbufbda"][2] == "bufbdin"
    assert not any(line.split()[2] in ("vref", "vbd") for line in body.splitlines() if line.startswith("XMbuf"))


def run_figures(data):
    """Run figures as the runs print them, rebuilt from the committed JSON."""
    out = {}
    for name, figures in data["corners"].items():
        values = {"t90_s": 1e-6, "drift_high_mv": figures["drift_high_mv"], "drift_low_mv": figures["drift_low_mv"],
                  "drift_final_mv": figures["drift_final_mv"], "idd_a": figures["idd_a"]}
        for stage in range(1, powerup.STAGES + 1):
            values[f"release{stage}_us"] = figures["release_us"][stage - 1]
            values[f"bb1_step{stage}_mv"] = figures["bb1_step_mv"][stage - 1]
            values[f"bb2_step{stage}_mv"] = figures["bb2_step_mv"][stage - 1]
        values.update({f"{node}_end_v": value for node, value in figures["end_v"].items()})
        values.update({f"{node}_slope_v_per_s": value for node, value in figures["slope_v_per_s"].items()})
        out[name] = values
    return out


def test_committed_figures_evaluate_again(data):
    again = frontend.evaluate(run_figures(data))
    assert again["ff_hot"]["release_us"] == data["corners"]["ff_hot"]["release_us"]
    assert again["tt"]["drift_worst_mv"] == pytest.approx(data["corners"]["tt"]["drift_worst_mv"])


def test_a_late_release_is_a_miss_or_a_refusal(data):
    figures = run_figures(data)
    figures["ss_cold"]["release4_us"] = 30.1
    with pytest.raises(FrontEndError, match="ss_cold"):
        frontend.evaluate(copy.deepcopy(figures))
    misses = []
    frontend.evaluate(figures, misses)
    assert len(misses) == 1 and "30.10" in misses[0]


def test_drift_takes_the_larger_side():
    assert frontend.evaluate({"x": {**run_figures(frontend.read_json())["tt"], "drift_high_mv": 3.0,
                                    "drift_low_mv": -7.0}})["x"]["drift_worst_mv"] == 7.0
    assert frontend.evaluate({"x": {**run_figures(frontend.read_json())["tt"], "drift_high_mv": 7.0,
                                    "drift_low_mv": -3.0}})["x"]["drift_worst_mv"] == 7.0


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_worst_corner_in_either_order(first, second):
    figures = {"a": {"v": first}, "b": {"v": second}}
    assert frontend.worst(figures, "v") == ("b" if second > first else "a", 5.0)
    assert frontend.worst(figures, "v", min) == ("a" if first < second else "b", 3.0)


def test_committed_releases_inside(data):
    low, high = frontend.LAST_RELEASE_US
    for name, figures in data["corners"].items():
        frontend.check_releases(name, figures["release_us"])
        assert low <= figures["release_us"][-1] <= high
    assert data["misses"] == []


# Missing or garbled run output

def test_missing_run_output_fails(tmp_path):
    def short(corner, netlist):
        return "\n".join(["Only the supply ramp", "Vdd vdd 0 1", "R1 vdd 0 1k", ".control", "op", 'echo "t90_s = 1e-06"', ".endc", ".end", ""])

    with pytest.raises(FrontEndError, match="release1_us"):
        frontend.simulate(corners(), tmp_path, None, names=("tt",), make_deck=short)


def test_garbled_run_output_fails(tmp_path):
    def garbled(corner, netlist):
        lines = [f'echo "{name} = 1"' for name in frontend.figure_names(powerup.STAGES)]
        lines[3] = 'echo "bb1_step1_mv = none"'
        return "\n".join(["Every figure printed, one garbled", "Vdd vdd 0 1", "R1 vdd 0 1k", ".control", "op", *lines, ".endc", ".end", ""])

    with pytest.raises(FrontEndError, match="bb1_step1_mv"):
        frontend.simulate(corners(), tmp_path, None, names=("tt",), make_deck=garbled)


# Against hand values and a second simulation

def test_stage_1_error_against_its_input_slope(data):
    # bb1 less inn1 carries Rf1 times the current that Cin1 passes, less the Rf1 share of the input
    # device's gate current (the Rf1 node shift of the resistor sizing)
    rf1 = resistors.read_json(resistors.JSON_PATH)["corners"]["Rf1"]["tt"]
    chain_data = json.loads(frontend.CHAIN_JSON.read_text())
    cin1 = chain_data["caps"]["Cin1"]["c_tt_f"]
    figures = data["corners"]["tt"]
    slope = figures["slope_v_per_s"]["inn1"] - figures["slope_v_per_s"]["vdet"]
    hand = rf1["r_ohm"] * cin1 * slope - rf1["shift_v"]
    simulated = figures["end_v"]["bb1"] - figures["end_v"]["inn1"]
    assert simulated == pytest.approx(hand, rel=0.3)
    assert simulated != pytest.approx(2 * hand, rel=0.3)
    assert simulated != pytest.approx(hand / 2, rel=0.3)


def test_release_spacing_against_the_timer_deck(data):
    # After the first release the stages run on a settled bias, so the spacings repeat those of the
    # timer's own deck, whose loads are the capacitors alone
    timer = powerup.read_json(powerup.JSON_PATH)
    for name in frontend.CORNER_NAMES:
        ours = data["corners"][name]["release_us"]
        theirs = timer["corners"][name]["release_us"]
        for stage in range(1, powerup.STAGES):
            spacing, reference = ours[stage] - ours[stage - 1], theirs[stage] - theirs[stage - 1]
            assert spacing == pytest.approx(reference, rel=0.1), (name, stage)


def test_supply_against_the_sum_of_blocks(data):
    # The chain sizing adds up the supply of each block from its own deck (doc/sizing.rst explains
    # what the whole front end draws beyond that sum)
    chain_data = json.loads(frontend.CHAIN_JSON.read_text())
    for name in frontend.CORNER_NAMES:
        whole = data["corners"][name]["idd_a"]
        blocks = chain_data["figures"][name]["supply_a"]["total"]
        assert whole == pytest.approx(blocks, rel=0.15), name
        assert whole != pytest.approx(2 * blocks, rel=0.15) and whole != pytest.approx(blocks / 2, rel=0.15)
