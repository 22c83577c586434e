import copy
import math

import pytest

from sizing import chain, mim
from sizing.chain import ChainError


def three_poles(first, other, f):
    return 1 / math.sqrt((1 + (f / first) ** 2) * (1 + (f / other) ** 2) ** 2)


# Pole split

def test_equal_poles_stay_equal():
    assert chain.split_poles(1.22e6) == pytest.approx(1.22e6, rel=1e-9)


@pytest.mark.parametrize("stage1_hz", [0.7e6, 0.9e6, 1.1e6, 2.0e6])
def test_split_keeps_the_band_edge(stage1_hz):
    edge = 1.22e6 * math.sqrt(2 ** (1 / 3) - 1)
    assert three_poles(stage1_hz, chain.split_poles(stage1_hz), edge) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_split_by_hand():
    # Band edge 0.622 MHz; 1 + (0.622 / 0.9)^2 = 1.4776, 0.622 / sqrt(sqrt(2 / 1.4776) - 1) = 1.539 MHz
    assert chain.split_poles(0.9e6) == pytest.approx(1.539e6, rel=2e-3)


@pytest.mark.parametrize("stage1_hz", [0.62e6, 0.3e6, 0.0, -1e6])
def test_stage1_pole_at_or_below_the_band_edge_refused(stage1_hz):
    with pytest.raises(ChainError, match="band edge"):
        chain.split_poles(stage1_hz)


# Margins and the best point

def row(supply=3.0, sens=6.0, f3db=600.0, gain=100.0, corner="ss_cold", **changes):
    base = {name: {"idd_ua": 2.5, "sens_mv": 6.0, "f3db_khz": 600.0, "gain": 100.0} for name in chain.CORNER_NAMES}
    base["ff_hot"]["idd_ua"] = supply
    base[corner].update({"sens_mv": sens, "f3db_khz": f3db, "gain": gain})
    return {"idd_ua": {name: base[name]["idd_ua"] for name in chain.CORNER_NAMES},
            "sens_mv": {name: base[name]["sens_mv"] for name in chain.CORNER_NAMES},
            "f3db_khz": {name: base[name]["f3db_khz"] for name in chain.CORNER_NAMES},
            "gain": {name: base[name]["gain"] for name in chain.CORNER_NAMES}, **changes}


@pytest.mark.parametrize("corner", chain.CORNER_NAMES)
def test_margins_at_their_edges_kept(corner):
    assert chain.meets_margins(row(sens=8.0, f3db=550.0, gain=82.0, corner=corner))


@pytest.mark.parametrize("corner", chain.CORNER_NAMES)
@pytest.mark.parametrize("changes", [{"sens": 8.01}, {"f3db": 549.9}, {"gain": 81.9}])
def test_just_past_a_margin_refused(corner, changes):
    assert not chain.meets_margins(row(corner=corner, **changes))


@pytest.mark.parametrize("first, second, best", [(3.1, 2.9, 1), (2.9, 3.1, 0)])
def test_best_point_takes_the_least_supply_in_either_order(first, second, best):
    assert chain.best_point([row(supply=first), row(supply=second)]) == best


def test_points_ranked_by_supply_without_the_misses():
    rows = [row(supply=3.2), row(supply=2.8, sens=8.5), row(supply=3.0), row(supply=3.4)]
    assert chain.ranked_points(rows) == [2, 0, 3]


@pytest.mark.parametrize("order", [0, 1])
def test_best_point_passes_over_a_lower_supply_that_misses_a_margin(order):
    rows = [row(supply=2.0, sens=8.2), row(supply=3.0)]
    if order:
        rows.reverse()
    assert chain.best_point(rows) == (1 - order)


def test_best_point_takes_the_first_on_a_tie():
    assert chain.best_point([row(supply=3.0, tag="a"), row(supply=3.0, tag="b")]) == 0


def test_no_point_meeting_the_margins_refused():
    with pytest.raises(ChainError, match="no point"):
        chain.best_point([row(f3db=540.0), row(sens=9.0)])
    with pytest.raises(ChainError, match="no point"):
        chain.best_point([])


# The feed node reaches bb2 through both stages

def ideal_stage(cin, cf, inn):
    return {"cin_f": cin, "cf_eff_f": cf, "inn_f": inn, "a0": 1e12, "beta": cf / inn, "hp_hz": 1e-3,
            "pole_hz": 1e15}


def test_feed_paths_add_as_phasors_by_hand():
    one = ideal_stage(400e-15, 40e-15, 460e-15)
    two = ideal_stage(60e-15, 6e-15, 72e-15)
    # (1 + 420 / 40) (-60 / 6) + (1 + 66 / 6) = -115 + 12
    assert chain.feed_to_bb2(one, two, 50e3) == pytest.approx(-103.0, rel=1e-6)
    magnitudes = abs(chain.noise_gain(one, 50e3) * chain.signal_gain(two, 50e3)) + abs(chain.noise_gain(two, 50e3))
    assert abs(chain.feed_to_bb2(one, two, 50e3)) < magnitudes - 20


# Plates

class FakeNoise:
    """A term whose rms is k / C over a fixed rest, as a resistor with a large capacitor gives."""

    def __init__(self, rest):
        self.rest = rest

    def __call__(self, design, corner, tables, block):
        terms = {"Rg at the gate": 1e-18 / design["cc_f"], "vref feed": 1e-18 / design["feed_f"], "other": self.rest}
        terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
        return terms


def test_plates_are_the_least_that_meet_the_rise(monkeypatch):
    monkeypatch.setattr(chain, "noise_model", FakeNoise(50e-6))
    corner_set = chain.corners()
    design = {"cc_f": 2e-12, "feed_f": 2e-12}
    sized = {"blocks": {name: None for name in chain.CORNER_NAMES}}
    plates = chain.size_plates(design, sized, corner_set, None)
    allowed = math.sqrt(1.05 ** 2 - 1)
    for cap, (key, term) in chain.PLATES.items():
        side = plates[cap]
        assert design[key] == pytest.approx(chain.plate_f(side, corner_set["tt"]))
        assert chain.noise_rise(design, sized, corner_set, None, term) <= allowed
        smaller = {**design, key: chain.plate_f(side - chain.PLATE_STEP_UM, corner_set["tt"])}
        assert chain.noise_rise(smaller, sized, corner_set, None, term) > allowed


def test_plate_that_cannot_meet_the_rise_refused(monkeypatch):
    monkeypatch.setattr(chain, "noise_model", FakeNoise(1e-12))
    with pytest.raises(ChainError, match="even a plate"):
        chain.size_plates({"cc_f": 2e-12, "feed_f": 2e-12}, {"blocks": {n: None for n in chain.CORNER_NAMES}},
                          chain.corners(), None)


# Stale resistor sizing

def test_resistor_sizing_for_another_cf_is_stale():
    design = copy.deepcopy(chain.DESIGN)
    design["caps"]["Cin1"]["units"] = design["caps"]["Cin2"]["units"] = 1
    tt = chain.corners()["tt"]
    own = {name: chain.cap_f(design, name, tt) for name in ("Cf1", "Cf2")}
    assert chain.stale_high_pass(design, {"capacitors_f": own}, tt) == []
    assert chain.stale_high_pass(design, {"capacitors_f": {**own, "Cf2": own["Cf2"] * 1.01}}, tt) == ["Rf2"]
    assert chain.stale_high_pass(design, {"capacitors_f": {"Cf2": own["Cf2"]}}, tt) == ["Rf1"]
    sized = {"capacitors_f": own, "ohm": {"tt": {"Rf1": 1.16e9, "Rf2": 0.86e9}}}
    assert chain.stale_high_pass(design, sized, tt, (1e9, 1e9)) == ["Rf1"]
    assert chain.stale_high_pass(design, sized, tt, (1.02e9, 0.99e9)) == []


# The committed sizing

@pytest.fixture(scope="module")
def result():
    return chain.read_json()


def test_committed_best_points_are_the_least_supply(result):
    sweep = result["sweep"]
    assert chain.best_point(sweep["splits"]) == sweep["split"]
    assert sweep["ranked"] == chain.ranked_points(sweep["poles"])
    # The best pole point, or the next in order of supply where the best missed a margin once sized
    assert sweep["pole"] in sweep["ranked"][:chain.MOST_FINAL_TRIES]
    assert chain.meets_margins(sweep["final"])
    chosen, split = sweep["poles"][sweep["pole"]], sweep["splits"][sweep["split"]]
    assert chosen["stage1_gain_target"] == split["stage1_gain_target"]
    assert result["targets"]["gain"]["stage1"] == chosen["stage1_gain_target"]
    assert result["targets"]["pole_ss_cold_hz"]["stage1"] / 1e6 == pytest.approx(
        chosen["poles_ss_cold_mhz"]["stage1"], rel=1e-5)
    assert result["mim_units"]["stage2"]["w_um"] == chosen["stage2_unit_um"]


def test_committed_sizing_used_the_sized_resistors(result):
    assert result["rf_from_targets"] == []


def test_committed_capacitors_by_hand(result):
    caps = result["caps"]
    assert set(caps) == {"Cin1", "Cf1", "Cin2", "Cf2", "Cc", "Cfeed", "Cth", "Cbp", "Cbn", "Ct1", "Ct2", "Ct3", "Ct4"}
    side = caps["Cfeed"]["w_um"]
    assert caps["Cfeed"]["footprint_um2"] == pytest.approx((side + 1.2 + 0.6) ** 2, rel=1e-5)
    unit = caps["Cin1"]["w_um"]
    assert caps["Cin1"]["footprint_um2"] == pytest.approx(caps["Cin1"]["units"] * (unit + 1.8) ** 2, rel=1e-5)
    assert caps["Cfeed"]["c_tt_f"] == pytest.approx(1.5e-15 * side ** 2 + 40e-18 * 4 * side, rel=1e-5)
    total = result["mim_total"]
    assert total["c_tt_f"] == pytest.approx(sum(cap["c_tt_f"] for cap in caps.values()), rel=1e-5)
    assert total["footprint_um2"] == pytest.approx(sum(cap["footprint_um2"] for cap in caps.values()), rel=1e-5)
    for name, cap in caps.items():
        assert cap["footprint_um2"] >= mim.block_um2(cap["w_um"], cap["l_um"], cap["units"]) * (1 - 1e-6), name


def test_committed_vss_plates_are_bottom_plates(result):
    for name, cap in result["caps"].items():
        assert cap["plates"][0] != "vss", name


def test_sizing_file_without_its_sweep_refused(tmp_path, result):
    import json

    path = tmp_path / "wur_fe.json"
    path.write_text(json.dumps({key: value for key, value in result.items() if key != "sweep"}))
    with pytest.raises(ChainError, match="sweep"):
        chain.read_json(path)


def test_plot_from_the_committed_sizing(tmp_path, result):
    path = tmp_path / "sweep.png"
    chain.plot_sweep(result, path)
    assert path.stat().st_size > 10000


def test_committed_input_capacitors_hold_an_even_count(result):
    for name in ("Cin1", "Cin2"):
        assert result["caps"][name]["units"] % 2 == 0, name
