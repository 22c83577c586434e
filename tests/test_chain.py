import json
import math
import shutil

import pytest

from bellow import cli
from sizing import chain, chain_runs, detector
from sizing.chain import ChainError, check_limits
from sizing.chain_runs import (DETECTOR_AC, NOISE, STAGE_AC, STAGE_OP, corners, detector_ac_deck, noise_deck,
                               rb_deck, run, stage_deck)
from sizing.tables import DATA


@pytest.fixture(scope="module")
def result():
    return chain.read_json()


@pytest.fixture(scope="module")
def design(result):
    return chain.design_from_json(result)


@pytest.fixture(scope="module")
def tables():
    return chain.device_tables()


@pytest.fixture(scope="module")
def corner_set():
    return corners()


def at(result, corner, current):
    return result["currents_tt_a"][current] * result["current_scale"][corner]


# Each block alone in ngspice against the model, at ss_cold where every pole is sized

@pytest.mark.parametrize("stage", [1, 2])
def test_stage_pole_and_gain_against_ac(tmp_path, result, design, tables, corner_set, stage):
    figures = result["figures"]["ss_cold"]
    itail = at(result, "ss_cold", f"stage{stage}_tail")
    values = chain.stage_values(design, stage, "ss_cold", tables, itail, figures[f"rf{stage}_ohm"],
                                figures["feed_ohm"])
    simulated = run(tmp_path / "stage", stage_deck(corner_set["ss_cold"], stage, design, itail, values),
                    STAGE_OP + STAGE_AC)
    assert figures[f"stage{stage}_gain"] == pytest.approx(simulated["gain_mid"], rel=0.03)
    table = chain.operating_point(tables, design["devices"][f"M{stage}P"], "ss_cold", itail / 2)
    assert table["gm_s"] == pytest.approx(simulated["gm_pair_s"], rel=0.1)

    # The single-pole model leaves out the mirror pole and the moving tail, and reads low
    ratio = figures[f"stage{stage}_pole_hz"] / simulated["f_high_hz"]
    assert 0.8 <= ratio <= 1.02


def test_detector_pole_against_ac(tmp_path, result, design, tables, corner_set):
    current = at(result, "ss_cold", "detector")
    corner = corner_set["ss_cold"]
    deck = detector_ac_deck(corner, design, current, chain.detector_load_f(design, corner),
                            chain.sink_gate_v(design, "ss_cold", current, tables))
    simulated = chain.check_current(run(tmp_path / "detector", deck, DETECTOR_AC), current, "case")
    assert result["figures"]["ss_cold"]["detector_pole_hz"] == pytest.approx(simulated["f_high_hz"], rel=0.03)


def test_noise_model_against_noise_run(tmp_path, result, design, tables, corner_set):
    figures = result["figures"]["tt"]
    idet, itail = at(result, "tt", "detector"), at(result, "tt", "stage1_tail")
    values = {**chain.stage_values(design, 1, "tt", tables, itail, figures["rf1_ohm"], figures["feed_ohm"]),
              "idet_a": idet, "itail_a": itail, "vdet_load_f": chain.WIRING_F,
              "sink_gate_v": chain.sink_gate_v(design, "tt", idet, tables)}
    simulated = run(tmp_path / "noise", noise_deck(corner_set["tt"], design, values), NOISE)
    referred = simulated["noise_v"] / simulated["gain_mid"]
    model = result["noise_check_tt"]["model_v"]
    assert referred == pytest.approx(result["noise_check_tt"]["simulated_v"], rel=1e-3)
    assert model == pytest.approx(referred, rel=0.25)
    assert model / 2 != pytest.approx(referred, rel=0.25) and model * 2 != pytest.approx(referred, rel=0.25)


def test_rb_near_hand_value(tmp_path, corner_set):
    ohm = run(tmp_path / "rb", rb_deck(corner_set["tt"]), ("rb_ohm",))["rb_ohm"]
    squares = chain_runs.RB_SEGMENTS * chain_runs.RB_SEGMENT_L_UM / chain_runs.RB_SEGMENT_W_UM
    heads = chain_runs.RB_SEGMENTS * 2 * 35 / chain_runs.RB_SEGMENT_W_UM
    assert ohm == pytest.approx(260 * squares + heads, rel=0.03)


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_mim_unit_against_the_kit_model(tmp_path, corner_set, corner):
    unit = chain.DESIGN["mim_units"]["u40"]
    deck = "\n".join([f"one cap_cmim unit at {corner}", corner_set[corner].libraries(),
                      f"X1 a 0 cap_cmim w={unit['w_um']}u l={unit['l_um']}u", "V1 a 0 dc 0 ac 1",
                      ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
                      "let c = imag(-i(V1)) / (2 * pi * 1meg)", 'echo "c_f = $&c"', ".endc", ".end", ""])
    simulated = run(tmp_path / "cmim", deck, ("c_f",))["c_f"]
    assert chain.mim_unit_f(unit, corner_set[corner]) == pytest.approx(simulated, rel=0.01)


# Hand values

def test_current_law(corner_set):
    rb = {"tt": 350e3, "ss_cold": 385e3, "ff_hot": 315e3}
    scale = chain.current_scale(rb, corner_set)
    assert scale["tt"] == 1
    assert scale["ss_cold"] == pytest.approx(233.15 / 300.15 / 1.1)
    assert scale["ff_hot"] == pytest.approx(358.15 / 300.15 / 0.9)
    assert chain.resistance_scale(rb)["ss_cold"] == pytest.approx(1.1)


def test_subthreshold_gm_nearly_constant_over_temperature(result, tables):
    # gm = I gm/Id, with I PTAT over RB: from tt to the corners it moves with RB, not with T
    part = chain.DESIGN["devices"]["M1P"]
    itail = result["currents_tt_a"]["stage1_tail"] / 2
    gm = {name: chain.operating_point(tables, part, name, itail * result["current_scale"][name])["gm_s"]
          for name in chain.CORNER_NAMES}
    for name in ("ss_cold", "ff_hot"):
        assert gm[name] / gm["tt"] == pytest.approx(1 / result["resistance_scale"][name], rel=0.1)


def test_integration_of_a_single_pole():
    pole, density = 1e5, 1e-16
    found = chain.integrate_term(lambda f: density, lambda f: 1 / (1 + 1j * f / pole), (10, 5e5))
    assert found == pytest.approx(density * pole * (math.atan(5) - math.atan(1e-4)), rel=1e-6)


def test_integration_of_flicker_noise():
    found = chain.integrate_term(lambda f: 1e-12 / f, lambda f: 1, (10, 1e5))
    assert found == pytest.approx(1e-12 * math.log(1e4), rel=1e-6)


def test_sensitivity_formula():
    assert chain.sensitivity_v(1e-6, 4 * chain.SNR) == pytest.approx(0.5e-3)


def block(pole_hz, hp_hz=1e3):
    stage = {"a0": 1e9, "beta": 0.5, "cin_f": 1.0, "cf_eff_f": 1.0, "hp_hz": hp_hz, "pole_hz": pole_hz}
    return {"detector": {"gain": 1.0, "pole_hz": pole_hz}, "stage1": dict(stage), "stage2": dict(stage)}


def test_band_edges_of_three_equal_poles():
    low, high = chain.band_edges(block(1e6))
    assert high == pytest.approx(1e6 * math.sqrt(2 ** (1 / 3) - 1), rel=0.01)
    assert low == pytest.approx(1e3 * 1.554, rel=0.01)


def test_eye_opens_with_bandwidth():
    slow, fast = chain.eye_opening(block(0.4e6)), chain.eye_opening(block(4e6))
    assert slow < fast <= 1
    assert fast > 0.9


# Limits the sizing enforces

PASSING = {
    "detector_pole_hz": 1.3e6, "stage1_pole_hz": 1.3e6, "stage2_pole_hz": 1.3e6, "stage1_gain": 22.0,
    "stage2_gain": 4.0, "f3db_hz": 600e3, "fhp_hz": 2e3, "tau_th_s": 20e-6, "sensitivity_v": 6e-3, "idd_a": 3e-6,
}


def case(**changes):
    return {"tt": dict(PASSING), "ss_cold": {**PASSING, **changes}, "ff_hot": dict(PASSING)}


def test_passing_case_kept():
    check_limits(case())


@pytest.mark.parametrize("changes", [
    {"stage1_gain": 20.49}, {"stage2_gain": 3.72},
    {"tau_th_s": 41e-6}, {"tau_th_s": 9.9e-6}, {"f3db_hz": 549e3}, {"fhp_hz": 0.99e3}, {"fhp_hz": 5.01e3},
    {"sensitivity_v": 10.01e-3}, {"idd_a": 5.01e-6},
])
def test_just_past_a_limit_refused(changes):
    with pytest.raises(ChainError, match="ss_cold"):
        check_limits(case(**changes))


@pytest.mark.parametrize("changes", [
    {"stage1_gain": 20.5}, {"stage1_gain": 8.2, "stage2_gain": 10.0}, {"tau_th_s": 39e-6},
    {"tau_th_s": 10e-6}, {"f3db_hz": 550e3},
])
def test_at_a_limit_kept(changes):
    check_limits(case(**changes))


@pytest.mark.parametrize("first, last", [(549e3, 600e3), (600e3, 549e3)])
def test_narrow_band_found_in_either_corner(first, last):
    figures = {"tt": {**PASSING, "f3db_hz": first}, "ss_cold": dict(PASSING),
               "ff_hot": {**PASSING, "f3db_hz": last}}
    with pytest.raises(ChainError, match="tt" if first < last else "ff_hot"):
        check_limits(figures)


def test_committed_sizing_meets_its_limits(result):
    check_limits(result["figures"])


# Device tables

def test_missing_device_table_refused(tmp_path):
    for path in DATA.glob("sg13_lv_*.csv"):
        shutil.copy(path, tmp_path / path.name)
    (tmp_path / "sg13_lv_pmos_ss_cold.csv").unlink()
    with pytest.raises(ChainError, match="missing"):
        chain.device_tables(tmp_path)


@pytest.mark.parametrize("edit", [
    lambda line: line.replace(",", ",nan,", 1),
    lambda line: line.replace("e-", "e-x", 1),
    lambda line: line[: len(line) // 2],
])
def test_garbled_device_table_refused(tmp_path, edit):
    for path in DATA.glob("sg13_lv_*.csv"):
        shutil.copy(path, tmp_path / path.name)
    target = tmp_path / "sg13_lv_nmos_tt.csv"
    lines = target.read_text().splitlines()
    lines[10] = edit(lines[10])
    target.write_text("\n".join(lines) + "\n")
    with pytest.raises(ChainError, match="sg13_lv_nmos_tt"):
        chain.device_tables(tmp_path)


def test_length_outside_the_tables_refused(tables):
    part = {**chain.DESIGN["devices"]["MD"], "l_um": 0.7}
    with pytest.raises(Exception, match="0.7"):
        chain.operating_point(tables, part, "tt", 300e-9)


# The sink servo's other operating point

def test_detector_run_on_the_wrong_operating_point_refused():
    with pytest.raises(ChainError, match="other operating point"):
        chain.check_current({"id_a": 46e-6}, 300e-9, "case")


# The committed file and its tables

def test_json_names_its_command_and_holds_every_corner(result):
    assert result["generated_by"].startswith("python3 -m sizing.chain")
    for name in chain.CORNER_NAMES:
        assert set(result["corners"][name]) == {"idd_ua", "vrf_sens_mv", "f3db_khz", "fhp_khz", "tau_th_us",
                                                "idd_model_ua", "vth_offset_pct", "feed_shift_mv", "release_us"}
    for part in result["devices"].values():
        assert {"w_um", "l_um", "fingers", "units"} <= set(part)


def test_corner_figures_match_the_details(result):
    for name in chain.CORNER_NAMES:
        corner, figures = result["corners"][name], result["figures"][name]
        assert corner["idd_model_ua"] == pytest.approx(sum(value for key, value in figures["supply_a"].items()
                                                           if key != "total") * 1e6, rel=1e-4)
        assert corner["vrf_sens_mv"] == pytest.approx(
            chain.sensitivity_v(figures["noise_v"]["total"], figures["kdet"]) * 1e3, rel=1e-4)


def test_corner_keys_come_from_the_later_sizings(result):
    rth = json.loads((chain.DATA_FOLDER / "rth.json").read_text())
    frontend = json.loads((chain.DATA_FOLDER / "frontend.json").read_text())
    resistor = json.loads((chain.DATA_FOLDER / "resistors.json").read_text())
    for name in chain.CORNER_NAMES:
        corner = result["corners"][name]
        assert corner["idd_ua"] == pytest.approx(frontend["corners"][name]["idd_a"] * 1e6, rel=1e-4)
        assert corner["release_us"] == pytest.approx(frontend["corners"][name]["release_us"][-1], rel=1e-4)
        assert corner["vth_offset_pct"] == pytest.approx(rth["corners"][name]["vth_offset_pct"], rel=1e-4)
        assert corner["tau_th_us"] == pytest.approx(rth["corners"][name]["tau_us"], rel=1e-4)
        shift = abs(resistor["corners"]["Rfeed"][name]["shift_v"]) * 1e3
        assert corner["feed_shift_mv"] == pytest.approx(shift, rel=1e-4)


def test_resistor_sizing_without_its_capacitors_refused(tmp_path):
    data = json.loads((chain.DATA_FOLDER / "resistors.json").read_text())
    del data["capacitors_f"]
    path = tmp_path / "resistors.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ChainError, match="capacitor"):
        chain.resistor_figures.__wrapped__(path)


def test_missing_later_sizing_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="rth.json"):
        chain.block_figures.__wrapped__(tmp_path)


def test_kdet_carries_over_from_the_study(result):
    study = detector.read_csv()
    for name in chain.CORNER_NAMES:
        assert result["simulated"][name]["kdet"] == pytest.approx(study["follower", name]["kdet"], rel=0.03)


def test_missing_json_refused(tmp_path):
    with pytest.raises(ChainError, match="missing"):
        chain.read_json(tmp_path / "wur_fe.json")


@pytest.mark.parametrize("edit", [
    lambda data: data.update(generated_by="by hand"),
    lambda data: data["corners"]["ff_hot"].pop("tau_th_us"),
    lambda data: data["corners"]["tt"].update(idd_ua="3.3"),
    lambda data: data["corners"].pop("ss_cold"),
])
def test_garbled_json_refused(tmp_path, edit):
    data = json.loads(chain.JSON_PATH.read_text())
    edit(data)
    path = tmp_path / "wur_fe.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ChainError):
        chain.read_json(path)


@pytest.mark.parametrize("edit, words", [
    (lambda data: data.pop("caps"), "caps is missing"),
    (lambda data: data.update(devices="MD MS"), "devices is missing or no dict"),
    (lambda data: data.update(vref_v=None), "vref_v is no number"),
    (lambda data: data.update(vbd_v=True), "vbd_v is no number"),
    (lambda data: data["caps"].update(Cin1=2e-12), "every entry of caps"),
    (lambda data: data["devices"]["MD"].pop("role"), "cannot be tabled: KeyError 'role'"),
    (lambda data: data["rb_ohm"].update(tt=None), "cannot be tabled: TypeError"),
])
def test_table_only_refuses_a_sizing_file_that_lacks_a_part(tmp_path, capsys, edit, words):
    data = json.loads(chain.JSON_PATH.read_text())
    edit(data)
    path = tmp_path / "wur_fe.json"
    path.write_text(json.dumps(data))
    table = tmp_path / "chain_tables.rst"
    assert cli.run("sizing.chain", chain.main, ["--table-only", "--json", str(path), "--table", str(table)]) == 2
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and words in error, error
    assert not table.exists()


def test_table_only_from_a_file_outside_the_checkout(tmp_path, capsys):
    path = tmp_path / "wur_fe.json"
    path.write_text(chain.JSON_PATH.read_text())
    table, plot = tmp_path / "chain_tables.rst", tmp_path / "chain_sweep.png"
    assert cli.run("sizing.chain", chain.main, ["--table-only", "--json", str(path), "--table", str(table),
                                                "--plot", str(plot)]) == 0
    assert table.read_text() == chain.TABLE_PATH.read_text()
    assert plot.stat().st_size > 10000
    assert capsys.readouterr().out == f"wrote {table} and {plot}\n"


def test_truncated_json_refused(tmp_path):
    path = tmp_path / "wur_fe.json"
    path.write_text(chain.JSON_PATH.read_text()[:500])
    with pytest.raises(ChainError):
        chain.read_json(path)


def test_tables_match_json(result):
    assert chain.TABLE_PATH.read_text() == chain.tables_rst(result)


def test_every_deck_runs_on_one_thread(result, design, tables, corner_set):
    corner = corner_set["tt"]
    figures = result["figures"]["tt"]
    values = {**chain.stage_values(design, 1, "tt", tables, 1e-6, 1e9, 1e9), "idet_a": 3e-7, "itail_a": 1e-6,
              "vdet_load_f": 1e-14, "sink_gate_v": 0.3}
    decks = [rb_deck(corner), detector_ac_deck(corner, design, 3e-7, 1e-12, 0.3),
             noise_deck(corner, design, values),
             chain_runs.detector_kdet_deck(corner, 3e-7, 1e-12, design, 0.3)]
    for deck in decks:
        assert "set num_threads=1" in deck
    assert figures["kdet"] > 0


def test_slicer_sizing_reaches_the_load_and_the_budget(monkeypatch, result):
    sized = {"scale": result["current_scale"], "idet_a": 0.0, "itail1_a": 0.0, "itail2_a": 0.0}
    figures = chain.slicer_figures()
    assert figures["input_f"] == pytest.approx(17.6e-15, rel=0.05)
    load = chain.stage_loads(chain.DESIGN, 2)["out_load_f"]
    supply = chain.supply_rows(sized, "ff_hot")["slicer"]
    assert supply == pytest.approx(figures["current_a"]["ff_hot"], rel=1e-12, abs=0)
    doubled = {**figures, "input_f": 2 * figures["input_f"],
               "current_a": {name: 2 * value for name, value in figures["current_a"].items()}}
    monkeypatch.setattr(chain, "slicer_figures", lambda: doubled)
    assert chain.stage_loads(chain.DESIGN, 2)["out_load_f"] == pytest.approx(load + figures["input_f"], rel=1e-9, abs=0)
    assert chain.supply_rows(sized, "ff_hot")["slicer"] == pytest.approx(2 * supply, rel=1e-12, abs=0)


def test_missing_slicer_sizing_fails(tmp_path):
    with pytest.raises(chain.slicer.SlicerError, match="missing"):
        chain.slicer_figures.__wrapped__(tmp_path / "slicer.json")
