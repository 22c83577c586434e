import json
import math
import re

import pytest

from sizing import command, slicer
from sizing.slicer import (BENCH_FIGURES, DELAY_LIMIT_NS, JSON_PATH, SIZES, SlicerError, check_offset,
                           corner_figures, margin, mismatch_figures, mismatch_parameters, offset_terms, read_json,
                           run_deck, values_of, worst_edge)

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trip                =  3.998248e-01
offset_mv = -0.1752
idd_low_na = 181.813
idd_high_na = 240.398
idd_peak_na = 464.381
dout_low_v = 1.0e-06
dout_high_v = 1.2
gm_over_id_pair = 27.5773
gm_over_id_mirror = 15.099
cin_inp_low_ff = 17.029
cin_inp_high_ff = 3.551
cin_inn_low_ff = 23.706
cin_inn_high_ff = 54.08
delay_rise_ns = 142.185
delay_fall_ns = 156.169
settled_high_min_v = 1.081
settled_low_max_v = 0.115
vbp_kick_mv = 10.635
vbn_kick_mv = 12.214
"""


def log_with(name, value):
    return re.sub(rf"^{name} = .*$", f"{name} = {value}", LOG, flags=re.MULTILINE)


def figures_of(log, vdd=1.2):
    return corner_figures(values_of(log, BENCH_FIGURES, "case"), vdd, "case")


@pytest.fixture(scope="module")
def data():
    return read_json()


@pytest.fixture(scope="module")
def kit():
    return mismatch_parameters()


# Decode margin
def test_margin_by_hand():
    budget = margin()
    smallest = budget["smallest"]
    assert (smallest["corner"], smallest["sensitivity_mv"]) == ("ff_hot", 5)
    assert smallest["step_mv"] == pytest.approx(100 * 5.7 * 0.010 ** 2 * 1e3)
    assert smallest["half_swing_mv"] == pytest.approx(28.5)
    assert budget["sigma_allowed_mv"] == pytest.approx(28.5 / 5 / 3)
    largest = max(budget["cases"], key=lambda case: case["step_mv"])
    assert (largest["corner"], largest["step_mv"]) == ("ss_cold", pytest.approx(100 * 8.6 * 0.016 ** 2 * 1e3))


# Hand offset
def test_kit_mismatch_values(kit):
    assert kit["pmos"] == {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9}
    assert kit["nmos"] == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}


@pytest.mark.parametrize("text", [
    "",
    ".param sg13g2_lv_pmos_delvto_mm = 0.0022\n.param sg13g2_lv_pmos_factuo_mm = 0.0033\n"
    ".param sg13g2_lv_pmos_dw_mm = 4e-9\n.param sg13g2_lv_pmos_dl_mm = 2e-9\n",
])
def test_missing_kit_value_refused(text):
    with pytest.raises(SlicerError):
        mismatch_parameters(text)


def test_pair_threshold_term_by_hand(kit):
    # Four 1/2 um units a side: sqrt(2) x 2.2 mV um / sqrt(2 um2) / sqrt(4)
    terms = offset_terms(kit)["terms_mv"]
    assert SIZES["pair_a"] == slicer.Device("pmos", 1, 2, 4)
    assert terms["pair_delvto"] == pytest.approx(math.sqrt(2) * 2.2 / math.sqrt(2) / 2)


def test_mirror_terms_scale_with_gm_ratio(kit):
    hand = offset_terms(kit)
    mirror = SIZES["mirror_ref"]
    ratio = hand["gm_over_id_mirror"] / hand["gm_over_id_pair"]
    assert hand["terms_mv"]["mirror_delvto"] == pytest.approx(
        math.sqrt(2) * 3.9 / math.sqrt(mirror.w * mirror.l) * ratio)
    assert hand["terms_mv"]["mirror_w"] == pytest.approx(math.sqrt(2) * 4e-3 / mirror.w / hand["gm_over_id_pair"] * 1e3)


def test_hand_gm_over_id_near_the_bench(data, kit):
    hand = offset_terms(kit)
    row = data["corners"]["tt"]
    assert row["gm_over_id_pair"] == pytest.approx(hand["gm_over_id_pair"], rel=0.03)
    assert row["gm_over_id_mirror"] == pytest.approx(hand["gm_over_id_mirror"], rel=0.03)


def test_committed_hand_value_is_current(data, kit):
    assert data["offset"]["hand"]["sigma_mv"] == command.rounded(offset_terms(kit)["sigma_mv"])
    assert data["offset"]["hand"]["sigma_mv"] <= data["margin"]["sigma_allowed_mv"]


def test_mismatch_run_against_hand(data):
    mismatch = data["offset"]["mismatch"]
    assert mismatch["samples"] >= 40 and mismatch["seeds"] == [1, mismatch["samples"]]
    ratio = check_offset(data["offset"]["hand"]["sigma_mv"], mismatch["sigma_mv"])
    assert 1 / 1.3 <= ratio <= 1.3


@pytest.mark.parametrize("measured", [2.0, 0.5, 1.31, 1 / 1.31, 0.0, -1.0, math.nan])
def test_offset_far_from_hand_refused(measured):
    with pytest.raises(SlicerError):
        check_offset(1.0, measured)


@pytest.mark.parametrize("measured", [1.29, 1 / 1.29])
def test_offset_near_hand_kept(measured):
    assert check_offset(1.0, measured) == pytest.approx(measured)


def test_mismatch_statistics():
    offsets = [(-1) ** seed * 2.0 for seed in range(40)]
    result = mismatch_figures(offsets)
    assert result["mean_mv"] == pytest.approx(0) and result["sigma_mv"] == pytest.approx(2 * math.sqrt(40 / 39))
    with pytest.raises(SlicerError):
        mismatch_figures(offsets[:39])
    with pytest.raises(SlicerError):
        mismatch_figures(offsets[:39] + [math.nan])


# Delay and levels
def test_log_read():
    figures = figures_of(LOG)
    assert figures["delay_worst_ns"] == 156.169 and figures["worst_edge"] == "fall"
    assert figures["cin_inp_ff"] == 17.029 and figures["cin_inn_ff"] == 54.08


@pytest.mark.parametrize("rise, fall, edge", [(150.0, 120.0, "rise"), (120.0, 150.0, "fall")])
def test_worst_edge_in_both_orders(rise, fall, edge):
    assert worst_edge(rise, fall) == (edge, 150.0)
    figures = figures_of(log_with("delay_fall_ns", fall).replace("delay_rise_ns = 142.185", f"delay_rise_ns = {rise}"))
    assert (figures["worst_edge"], figures["delay_worst_ns"]) == (edge, 150.0)


@pytest.mark.parametrize("name", ["delay_rise_ns", "delay_fall_ns"])
def test_delay_just_past_limit_refused(name):
    assert figures_of(log_with(name, DELAY_LIMIT_NS - 0.1))["delay_worst_ns"] == pytest.approx(199.9)
    with pytest.raises(SlicerError, match="past 200 ns"):
        figures_of(log_with(name, DELAY_LIMIT_NS + 0.1))


@pytest.mark.parametrize("name, value", [
    ("delay_rise_ns", -5), ("settled_high_min_v", 0.59), ("settled_low_max_v", 0.61),
    ("dout_low_v", 0.07), ("dout_high_v", 1.13),
])
def test_slow_glitching_or_weak_output_refused(name, value):
    with pytest.raises(SlicerError):
        figures_of(log_with(name, value))


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("delay_fall_ns = 156.169\n", ""),
    LOG + "delay_rise_ns = 150\n",
    log_with("delay_rise_ns", ""),
    log_with("delay_rise_ns", "nan"),
    log_with("cin_inn_high_ff", "$&cin"),
])
def test_missing_or_garbled_log_refused(log):
    with pytest.raises(SlicerError):
        figures_of(log)


def test_failed_run_refused(tmp_path):
    deck = "broken deck\nV1 a 0 1\nXbad a 0 no_such_model\n.control\nop\necho \"rb_ohm = 1\"\n.endc\n.end\n"
    with pytest.raises(SlicerError):
        run_deck(deck, tmp_path / "broken")


def test_error_in_a_log_refused_even_with_exit_code_zero(tmp_path):
    deck = ("measure fails\nV1 a 0 1\nR1 a 0 1k\n.control\ndc V1 0 1 0.1\nmeas dc crossing when v(a)=5\n"
            "echo \"rb_ohm = 1\"\n.endc\n.end\n")
    with pytest.raises(SlicerError, match="reported"):
        run_deck(deck, tmp_path / "measure")


def test_more_parallel_runs_than_the_machine_allows_refused(tmp_path):
    with pytest.raises(SlicerError):
        slicer.study(tmp_path, jobs=3)


# Reference scaling and the RB stand-in
def test_reference_scales_by_hand():
    corners = slicer.corners()
    scales = slicer.reference_scales({"tt": 100.0, "ss_cold": 110.0, "ff_hot": 90.0}, corners)
    assert scales["tt"] == 1
    assert scales["ss_cold"] == pytest.approx(233.15 / 300.15 * 100 / 110)
    assert scales["ff_hot"] == pytest.approx(358.15 / 300.15 * 100 / 90)


def test_rb_against_sheet_resistance_and_temperature(data):
    # 286 and 234 Ohm/sq at wcs and bcs against 260, with the model's tc1 = 170 ppm/K and tc2 = 0.4 ppm/K2
    def ratio(sheet, kelvins):
        return sheet / 260 * (1 + 170e-6 * kelvins + 0.4e-6 * kelvins ** 2)
    rows = data["corners"]
    assert rows["ss_cold"]["rb_kohm"] / rows["tt"]["rb_kohm"] == pytest.approx(ratio(286, -67), rel=2e-3)
    assert rows["ff_hot"]["rb_kohm"] / rows["tt"]["rb_kohm"] == pytest.approx(ratio(234, 58), rel=2e-3)
    assert rows["tt"]["rb_kohm"] == pytest.approx(260 * 1350 / 1e3, rel=0.03)


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_supply_current_near_the_tail(data, corner):
    row = data["corners"][corner]
    assert row["idd_low_na"] == pytest.approx(row["tail_na"], rel=0.03)
    # Both figures hold six digits
    assert row["tail_na"] == pytest.approx(SIZES["tail"].count * 10 * row["reference_scale"], rel=1e-5)


def test_supply_current_at_ff_hot_holds_the_first_switch_leakage(data):
    # At 85 C on ff the first inverter's NMOS switch still carries tens of nA with its gate at 0.1 V
    row = data["corners"]["ff_hot"]
    assert row["tail_na"] < row["idd_low_na"] < row["tail_na"] + row["starve1_p_na"]


def test_supply_current_with_dout_high_adds_the_first_inverter(data):
    row = data["corners"]["tt"]
    assert row["idd_high_na"] == pytest.approx(row["tail_na"] + row["starve1_p_na"], rel=0.03)


# Runs against the committed figures
def test_bench_at_tt_reproduces_the_json(tmp_path, data):
    corner = slicer.corners()["tt"]
    log = run_deck(slicer.bench_deck(corner, 1.0), tmp_path / "bench", slicer.netlist_text())
    figures = figures_of(log)
    row = data["corners"]["tt"]
    for name in BENCH_FIGURES:
        assert figures[name] == pytest.approx(row[name], rel=2e-3, abs=1e-3), name


def test_delay_with_half_the_step(tmp_path, data):
    corner = slicer.corners()["tt"]
    text = slicer.bench_deck(corner, 1.0)
    assert "tran 1n 4.2u 0 1n" in text
    log = run_deck(text.replace("tran 1n 4.2u 0 1n", "tran 0.5n 4.2u 0 0.5n"), tmp_path / "fine", slicer.netlist_text())
    figures = figures_of(log)
    for name in ("delay_rise_ns", "delay_fall_ns"):
        assert figures[name] == pytest.approx(data["corners"]["tt"][name], rel=0.02)


def test_input_capacitance_from_charge(tmp_path, data):
    # A 5 mV step on bb2 in the low state, the charge it draws over 500 ns less the gate leakage
    deck = f"""charge into bb2 after a 5 mV step, tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include slicer.spice
Vdd vdd 0 1.2
Vbias vbias 0 1.2
Xbias vbp vbn vbias 0 slicer_bias
Ibp vbp 0 10n
Ibn vbias vbn 10n
Vinn inn 0 0.4
Vinp inp 0 pwl(0 0.39 100n 0.39 101n 0.395)
Xslicer inp inn dout vbp vbn vdd 0 slicer
Cload dout 0 20f
.control
set num_threads=1
tran 0.2n 600n 0 0.2n
let current = -i(Vinp)
meas tran leakage avg current from=20n to=100n
let net = current - leakage
meas tran charge integ net from=100n to=600n
let cin_ff = charge / 5m * 1e15
echo "cin_ff = $&cin_ff"
.endc
.end
"""
    log = run_deck(deck, tmp_path / "charge", slicer.netlist_text())
    charge = values_of(log, ("cin_ff",), "charge")["cin_ff"]
    assert charge == pytest.approx(data["corners"]["tt"]["cin_inp_low_ff"], rel=0.15)


def test_mismatch_sample_reproduces_and_seeds_differ(tmp_path, data):
    netlist = slicer.netlist_text()
    first = values_of(run_deck(slicer.offset_deck(1), tmp_path / "seed_1", netlist), ("offset_mv",), "seed 1")
    second = values_of(run_deck(slicer.offset_deck(2), tmp_path / "seed_2", netlist), ("offset_mv",), "seed 2")
    offsets = data["offset"]["mismatch"]["offsets_mv"]
    assert first["offset_mv"] == pytest.approx(offsets[0], abs=1e-3)
    assert second["offset_mv"] == pytest.approx(offsets[1], abs=1e-3)
    assert first["offset_mv"] != second["offset_mv"]


# Generated files
def test_netlist_matches_the_sizes():
    text = slicer.NETLIST_PATH.read_text()
    assert text == slicer.netlist_text()
    assert text.startswith("* Generated by python3 -m sizing.slicer")
    assert " m=" not in text
    for name, device in SIZES.items():
        assert len(re.findall(rf"^X{name}\d+ ", text, re.MULTILINE)) == device.count


def test_json_sizes_match_the_code(data):
    assert data["sizes"] == {name: {"model": device.model, "w_um": device.w, "l_um": device.l, "units": device.count}
                             for name, device in SIZES.items()}
    assert next(iter(data)) == "command" and data["command"].startswith(slicer.COMMAND)


def test_table_matches_json(data):
    assert slicer.TABLE_PATH.read_text() == slicer.table(data)


# The committed JSON
def edited(tmp_path, change):
    data = json.loads(JSON_PATH.read_text())
    change(data)
    path = tmp_path / "slicer.json"
    path.write_text(json.dumps(data))
    return path


def test_missing_json_refused(tmp_path):
    with pytest.raises(SlicerError, match="missing"):
        read_json(tmp_path / "slicer.json")


def test_garbled_json_refused(tmp_path):
    path = tmp_path / "slicer.json"
    path.write_text(JSON_PATH.read_text()[:-200])
    with pytest.raises(SlicerError):
        read_json(path)


def set_delay(data, value):
    data["corners"]["ff_hot"]["delay_fall_ns"] = value
    data["corners"]["ff_hot"]["delay_worst_ns"] = value


@pytest.mark.parametrize("change", [
    lambda data: data.pop("command"),
    lambda data: data.update(command="python3 -m sizing.other"),
    lambda data: data["corners"].pop("ss_cold"),
    lambda data: data["corners"]["tt"].pop("cin_inn_ff"),
    lambda data: data["corners"]["tt"].update(idd_low_na="181"),
    lambda data: data["corners"]["tt"].update(idd_low_na=None),
    lambda data: data["offset"]["mismatch"].update(sigma_mv=math.inf),
    lambda data: data["offset"]["mismatch"].update(samples=39),
    lambda data: data["offset"]["mismatch"]["offsets_mv"].pop(),
    lambda data: set_delay(data, DELAY_LIMIT_NS + 0.1),
    lambda data: data["corners"]["tt"].update(worst_edge="rise"),
])
def test_edited_json_refused(tmp_path, change):
    with pytest.raises(SlicerError):
        read_json(edited(tmp_path, change))
