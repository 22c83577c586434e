import copy
import json
import math

import pytest

from sizing import bias
from sizing.bias import BiasError
from sizing.chain_runs import corners


@pytest.fixture(scope="module")
def data():
    return bias.read_json(bias.JSON_PATH)


@pytest.fixture(scope="module")
def corner_set():
    return corners()


@pytest.fixture
def settled():
    """Start-up figures of a core that reached 90% at 2 us and settled at 80 nA."""
    return {"tran_t90_s": 2e-6, "tran_final_a": 80e-9, "tran_settled_a": 80e-9, "core_a": 80e-9,
            "tran_startup_a": 1e-12}


# Hand value

def test_hand_value():
    # 27 C, 342 kOhm, K = 3: 25.86 mV ln 3 / 342 kOhm
    assert bias.hand_current(300.15, 342e3, 3) == pytest.approx(83.08e-9, rel=1e-3)
    assert bias.hand_current(358.15, 342e3, 3) / bias.hand_current(300.15, 342e3, 3) == pytest.approx(1.1932, rel=1e-3)


@pytest.mark.parametrize("rb, ratio", [(0, 3), (-1e3, 3), (342e3, 1)])
def test_hand_value_refuses_no_multiplier(rb, ratio):
    with pytest.raises(BiasError):
        bias.hand_current(300.15, rb, ratio)


def test_tt_run_against_hand_value(tmp_path, corner_set):
    values = bias.simulate(corner_set, tmp_path, names=("tt",))["tt"]
    rb = values["rb_v"] / values["core_a"]
    assert rb == pytest.approx(346.6e3, rel=0.05)
    hand = bias.hand_current(corner_set["tt"].kelvin, rb)
    bias.check_hand("tt", values["core_a"], hand)
    assert 0.8 <= values["core_a"] / hand <= 1.25
    for wrong in (hand * 2, hand / 2):
        with pytest.raises(BiasError):
            bias.check_hand("tt", values["core_a"], wrong)


def test_committed_figures_against_hand_value_and_ptat_law(data):
    for name in bias.CORNER_NAMES:
        figures = data["corners"][name]
        assert 0.8 <= figures["core_a"] / figures["hand_a"] <= 1.25
        assert figures["ratio_to_tt"] == pytest.approx(data["chain"]["current_scale"][name], rel=bias.PTAT_TOLERANCE)
    assert list(data)[0] == "command"


# vref and vbd windows

def test_vref_just_past_each_edge_refused():
    window = (0.3, 0.5)
    bias.check_vref("tt", 0.301, window)
    bias.check_vref("tt", 0.499, window)
    for vref in (0.299, 0.501):
        with pytest.raises(BiasError):
            bias.check_vref("tt", vref, window)


def test_vref_window_takes_the_tighter_stage_in_either_order():
    roomy = {"down_v": 0.25, "tail_v": 0.35}
    tight = {"down_v": 0.05, "tail_v": 0.02}
    assert bias.vref_window([roomy, tight], 0.4) == pytest.approx((0.35, 0.42))
    assert bias.vref_window([tight, roomy], 0.4) == pytest.approx((0.35, 0.42))
    assert bias.vref_window([roomy, roomy], 0.4) == pytest.approx(bias.VREF_DESIGN_WINDOW_V)


def test_vref_outside_tight_headroom_refused():
    window = bias.vref_window([{"down_v": 0.05, "tail_v": 0.02}], 0.4)
    with pytest.raises(BiasError):
        bias.check_vref("ss_cold", 0.421, window)
    with pytest.raises(BiasError):
        bias.check_vref("ss_cold", 0.349, window)


def test_vbd_just_past_each_edge_refused():
    low, high = bias.VBD_WINDOW_V
    bias.check_vbd("tt", low + 1e-3)
    for vbd in (low - 1e-3, high + 1e-3):
        with pytest.raises(BiasError):
            bias.check_vbd("tt", vbd)


# Start-up

def test_startup_within_bound_passes(settled):
    bias.check_startup("tt", settled)


@pytest.mark.parametrize("key, value", [
    ("tran_t90_s", bias.STARTUP_LIMIT_S * 1.01),
    ("tran_t90_s", -1.0),
    ("tran_settled_a", 80e-9 * (1 - 1.5 * bias.SETTLED_TOLERANCE)),
    ("tran_final_a", 0.0),
    ("core_a", 80e-9 * (1 + 1.5 * bias.SETTLED_TOLERANCE)),
    ("tran_startup_a", bias.STARTUP_LEAKAGE_A * 1.01),
    ("tran_startup_a", -bias.STARTUP_LEAKAGE_A * 1.01),
])
def test_startup_past_a_limit_refused(settled, key, value):
    settled[key] = value
    with pytest.raises(BiasError):
        bias.check_startup("tt", settled)


def test_committed_startup_and_windows(data):
    for name in bias.CORNER_NAMES:
        figures = data["corners"][name]
        assert 0 < figures["tran_t90_s"] <= bias.STARTUP_LIMIT_S
        low, high = figures["vref_window_v"]
        assert low <= figures["vref_v"] <= high


# Missing or garbled input

def test_missing_run_output_fails(tmp_path, corner_set):
    def without_vbd(corner):
        return "\n".join(line for line in bias.deck(corner).splitlines() if "vbd_v" not in line)

    with pytest.raises(BiasError, match="vbd_v"):
        bias.simulate(corner_set, tmp_path, names=("tt",), make_deck=without_vbd)


def test_garbled_run_output_fails(tmp_path, corner_set):
    def garbled(corner):
        return bias.deck(corner).replace('echo "vref_v = $&v(vref)"', 'echo "vref_v = none"')

    with pytest.raises(BiasError, match="vref_v"):
        bias.simulate(corner_set, tmp_path, names=("tt",), make_deck=garbled)


def test_missing_or_garbled_chain_json_fails(tmp_path):
    with pytest.raises(BiasError):
        bias.read_chain(tmp_path / "absent.json")
    chain = json.loads(bias.CHAIN_JSON.read_text())
    del chain["figures"]["ff_hot"]
    (tmp_path / "partial.json").write_text(json.dumps(chain))
    with pytest.raises(BiasError):
        bias.read_chain(tmp_path / "partial.json")
    (tmp_path / "garbled.json").write_text('{"rb_ohm": ')
    with pytest.raises(BiasError):
        bias.read_chain(tmp_path / "garbled.json")


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
@pytest.mark.parametrize("factor", [1 + 1.05 * bias.PTAT_TOLERANCE, 1 - 1.05 * bias.PTAT_TOLERANCE])
def test_ptat_law_miss_refused(corner_set, corner, factor):
    currents = {name: bias.hand_current(corner_set[name].kelvin, 342e3) for name in bias.CORNER_NAMES}
    scale = {name: currents[name] / currents["tt"] for name in bias.CORNER_NAMES}
    currents[corner] *= factor
    results = {name: {"core_a": current, "rb_v": current * 342e3} for name, current in currents.items()}
    with pytest.raises(BiasError, match="the chain assumes"):
        bias.evaluate(results, corner_set, {"current_scale": scale, "headroom": {}, "vref_v": 0.4})


# Second simulations

def test_replicas_against_ideal_feed(tmp_path, data, corner_set):
    """vref and vbd from their diodes alone on an ideal copy of half the core current."""
    from sizing.chain_runs import echo, run
    corner = corner_set["tt"]
    figures = data["corners"]["tt"]
    share = figures["core_a"] / bias.MIRROR_UNITS_CORE
    text = "\n".join([
        "vref and vbd diodes alone at tt on an ideal feed", corner.libraries(), f"Vdd vdd 0 {corner.vdd:g}",
        f"Iref vdd vref {share:.6g}", *bias.string("nref", "sg13_lv_nmos", "vref", "vref", "0", "0", bias.VREF_NMOS),
        f"Ibd vdd vbd {share:.6g}", *bias.string("pdiode", "sg13_lv_pmos", "0", "0", "vbd", "vbd", bias.VBD_PMOS),
        ".control", "set num_threads=1", "op", echo("vref_v", "v(vref)"), echo("vbd_v", "v(vbd)"),
        ".endc", ".end", ""])
    alone = run(tmp_path / "replicas", text, ("vref_v", "vbd_v"))
    assert figures["vref_v"] == pytest.approx(alone["vref_v"], abs=0.015)
    assert figures["vbd_v"] == pytest.approx(alone["vbd_v"], abs=0.015)


def test_startup_time_with_half_the_step(tmp_path, data, corner_set):
    def fine(corner):
        return bias.deck(corner).replace(f"tran {bias.STEP_S:g} {bias.STOP_S:g} 0 {bias.STEP_S:g} uic",
                                         f"tran {bias.STEP_S / 2:g} {bias.STOP_S:g} 0 {bias.STEP_S / 2:g} uic")

    assert fine(corner_set["ss_cold"]) != bias.deck(corner_set["ss_cold"])
    values = bias.simulate(corner_set, tmp_path, names=("ss_cold",), make_deck=fine)["ss_cold"]
    assert values["tran_t90_s"] == pytest.approx(data["corners"]["ss_cold"]["tran_t90_s"], rel=0.05)


def test_supply_against_branch_count(data):
    # two core branches and two replicas of half a branch; the release device carries nothing once settled
    for name in bias.CORNER_NAMES:
        figures = data["corners"][name]
        assert figures["supply_a"] == pytest.approx(3 * figures["core_a"], rel=0.05)
