import math
import re
import tomllib

import pytest

from bellow.report import ReportError, bench_values
from conftest import CASES, KIT, ROOT, run_bench

MODELS = KIT / "libs.tech/ngspice/models"
NAMES = ("itail_na", "vos_mv")
UT_27C_MV = 1.380649e-23 * 300.15 / 1.602176634e-19 * 1000
# Id/gm of pair 1 at its bias, from sizing/probes/pair_terms_tt.sp (factuo step of 0.322 mV per 1%)
ID_OVER_GM_MV = 32.4
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$")
DEVICE = re.compile(r"^(X\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(sg13_lv_[np]mos)\s+w=(\S+)u\s+l=(\S+)u\s+ng=(\d+)\s*$")


def values(output):
    return bench_values(output, NAMES, 1, "ngspice")


def run(dut, folder):
    return run_bench("diff_pair", "cornerMOSlv.lib", "mos_tt", dut, folder)


def run_case(name, folder):
    code, output = run(CASES / f"{name}.spice", folder)
    assert code == 0, output
    return values(output)


# Hand calculation of the offset sigma
def mismatch_parameters(text, device):
    """The kit's one-sigma mismatch values for one device: delvto (V um), factuo (um), dw and dl (m)."""
    found = {}
    for line in text.splitlines():
        match = PARAM.match(line.strip())
        if match and match[1].startswith(f"sg13g2_{device}_") and match[1].endswith("_mm"):
            found[match[1][len(f"sg13g2_{device}_"):-3]] = float(match[2])
    missing = {"delvto", "factuo", "dw", "dl"} - set(found)
    if missing:
        raise ValueError(f"no mismatch value for {device}: {sorted(missing)}")
    return found


def pair_fingers(text):
    """Fingers of each side of pair 1 and their common w and l in um, as Magic extracts them, one per finger."""
    sides = {"da1": [], "db1": []}
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if match and match[2] in sides:
            gate = {"da1": "ga1", "db1": "gb1"}[match[2]]
            if match[3] != gate or match[4] != "s1":
                raise ValueError(f"{match[1]} of pair 1 is not on {gate} and s1")
            fingers = int(match[9])
            sides[match[2]].append((float(match[7]) / fingers, float(match[8]), fingers))
    sizes = {(w, l) for side in sides.values() for w, l, _ in side}
    if not all(sides.values()) or len(sizes) != 1:
        raise ValueError(f"pair 1 needs both sides with one finger size, found {sides}")
    counts = [sum(fingers for _, _, fingers in side) for side in sides.values()]
    if counts[0] != counts[1]:
        raise ValueError(f"the sides of pair 1 have {counts[0]} and {counts[1]} fingers")
    (w, l), = sizes
    return counts[0], w, l


def side_sigma_mv(relative, fingers, w, l):
    """One side's sigma of a term that scales with 1/sqrt(w l) per finger, the fingers drawn apart."""
    return relative / math.sqrt(w * l) / math.sqrt(fingers)


def predicted_sigma_mv(parameters, fingers, w, l, id_over_gm_mv=ID_OVER_GM_MV):
    """delvto and factuo of both sides; dw and dl are left out (left_out_mv)."""
    delvto = side_sigma_mv(parameters["delvto"] * 1000, fingers, w, l)
    factuo = side_sigma_mv(parameters["factuo"], fingers, w, l) * id_over_gm_mv
    return math.sqrt(2) * math.hypot(delvto, factuo)


def left_out_mv(parameters, fingers, w, l, id_over_gm_mv=ID_OVER_GM_MV):
    """dw and dl of both sides, each acting on the current as W/L does in weak inversion."""
    width = parameters["dw"] * 1e6 / w / math.sqrt(fingers) * id_over_gm_mv
    length = parameters["dl"] * 1e6 / l / math.sqrt(fingers) * id_over_gm_mv
    return math.sqrt(2) * width, math.sqrt(2) * length


def row_max():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "diff_pair_offset")
    assert row["figure"] == "diff_pair.vos_mv" and row["statistic"] == "sigma" and row["samples"] == 40
    assert row["stretch"] is True and row["unit"] == "mV"
    assert {"name": "diff_pair", "deck": "bench/diff_pair.sp"} in config["bench"]
    return row["max"]


@pytest.fixture(scope="module")
def kit_parameters():
    return mismatch_parameters((MODELS / "sg13g2_moslv_mismatch.lib").read_text(), "lv_nmos")


def test_kit_scales_each_instance_by_its_own_area():
    card = (MODELS / "sg13g2_moslv_mod_mismatch.lib").read_text()
    nmos = card[card.index(".subckt sg13_lv_nmos"):card.index(".ends", card.index(".subckt sg13_lv_nmos"))]
    assert "delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)" in nmos
    assert "factuo='agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12)" in nmos
    assert "w='agauss(w, sg13g2_lv_nmos_dw_mm" in nmos and "l='agauss(l, sg13g2_lv_nmos_dl_mm" in nmos


def test_kit_values_by_hand(kit_parameters):
    assert kit_parameters == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}


@pytest.mark.parametrize("text", [
    "",
    ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_nmos_factuo_mm = 0.005\n.param sg13g2_lv_nmos_dw_mm = 4e-9\n",
    ".param sg13g2_lv_pmos_delvto_mm = 0.0022\n.param sg13g2_lv_pmos_factuo_mm = 0.0033\n"
    ".param sg13g2_lv_pmos_dw_mm = 4e-9\n.param sg13g2_lv_pmos_dl_mm = 2e-9\n",
])
def test_missing_kit_value_refused(text):
    with pytest.raises(ValueError):
        mismatch_parameters(text, "lv_nmos")


def test_garbled_kit_value_refused():
    with pytest.raises(ValueError):
        mismatch_parameters(".param sg13g2_lv_nmos_delvto_mm = 3.9m\n", "lv_nmos")


def devices(path):
    """Every device line without its instance name, so that order and naming do not count."""
    lines = [line.split()[1:] for line in path.read_text().splitlines() if line.startswith("X")]
    return sorted(" ".join(line) for line in lines)


def test_case_has_devices_of_generated_cell(built):
    assert devices(CASES / "tc_diff_pair.spice") == devices(built / "netlist" / "tc_diff_pair.spice")


def test_fingers_of_specified_pair(built):
    assert pair_fingers((CASES / "tc_diff_pair.spice").read_text()) == (8, 2.0, 1.0)
    assert pair_fingers((built / "netlist" / "tc_diff_pair.spice").read_text()) == (8, 2.0, 1.0)


@pytest.mark.parametrize("name", ["tc_diff_pair_a_to_b", "tc_diff_pair_b_to_a", "tc_diff_pair_no_side_a",
                                  "tc_diff_pair_drains_swapped"])
def test_unbalanced_or_broken_pair_refused(name):
    with pytest.raises(ValueError):
        pair_fingers((CASES / f"{name}.spice").read_text())


def test_row_max_is_kit_prediction(kit_parameters):
    fingers, w, l = pair_fingers((CASES / "tc_diff_pair.spice").read_text())
    predicted = predicted_sigma_mv(kit_parameters, fingers, w, l)
    # delvto alone: sqrt(2) 3.9 mV um / sqrt(16 um2)
    assert predicted == pytest.approx(math.sqrt(2) * 3.9 / 4, rel=0.002)
    assert row_max() == pytest.approx(predicted, rel=0.005)


def test_row_max_catches_factor_of_two(kit_parameters):
    fingers, w, l = pair_fingers((CASES / "tc_diff_pair.spice").read_text())
    predicted = predicted_sigma_mv(kit_parameters, fingers, w, l)
    for wrong in (2 * predicted, predicted / 2, predicted_sigma_mv(kit_parameters, fingers // 4, w, l),
                  predicted / math.sqrt(2)):
        assert row_max() != pytest.approx(wrong, rel=0.05)


def test_left_out_terms_are_small(kit_parameters):
    fingers, w, l = pair_fingers((CASES / "tc_diff_pair.spice").read_text())
    predicted = predicted_sigma_mv(kit_parameters, fingers, w, l)
    width, length = left_out_mv(kit_parameters, fingers, w, l)
    assert width == pytest.approx(0.032, abs=0.001) and length == pytest.approx(0.032, abs=0.001)
    assert math.sqrt(predicted ** 2 + width ** 2 + length ** 2) / predicted - 1 < 0.002


# Output parsing
GOOD = "itail_na = 1000\nvos_mv = -0.5\n"


def test_good_output_read():
    assert values(GOOD) == {"itail_na": [1000.0], "vos_mv": [-0.5]}


@pytest.mark.parametrize("output", [
    "",
    GOOD.replace("vos_mv = -0.5\n", ""),
    GOOD + "vos_mv = 0.1\n",
    GOOD.replace("vos_mv = -0.5", "vos_mv = $&vos"),
    GOOD.replace("vos_mv = -0.5", "vos_mv = "),
    GOOD.replace("vos_mv = -0.5", "vos_mv: -0.5"),
    GOOD.replace("vos_mv = -0.5", "vos_mv = nan"),
])
def test_garbled_or_truncated_output_refused(output):
    with pytest.raises(ReportError):
        values(output)


# Simulation at tt
def test_specified_pair_reads_zero(tmp_path):
    found = run_case("tc_diff_pair", tmp_path)
    assert found["vos_mv"] == pytest.approx([0], abs=1e-3)
    assert found["itail_na"] == [1000]


def test_generated_pair_reads_zero(built, tmp_path):
    code, output = run(built / "netlist" / "tc_diff_pair.spice", tmp_path)
    assert code == 0, output
    assert values(output)["vos_mv"] == pytest.approx([0], abs=1e-3)


@pytest.mark.parametrize("name, sign", [("tc_diff_pair_a_to_b", 1), ("tc_diff_pair_b_to_a", -1)])
def test_moved_unit_reads_weak_inversion_offset(name, sign, tmp_path):
    """Five units against three need n UT ln(5/3) more on the weaker gate, with n of 1.1 to 1.5."""
    vos = run_case(name, tmp_path)["vos_mv"][0]
    assert sign * vos > 0
    assert 1.1 < abs(vos) / (UT_27C_MV * math.log(5 / 3)) < 1.5


def test_moved_unit_reads_same_either_way(tmp_path):
    (tmp_path / "ab").mkdir()
    (tmp_path / "ba").mkdir()
    forward = run_case("tc_diff_pair_a_to_b", tmp_path / "ab")["vos_mv"][0]
    backward = run_case("tc_diff_pair_b_to_a", tmp_path / "ba")["vos_mv"][0]
    assert forward == pytest.approx(-backward, rel=1e-3)


def test_missing_side_stops_run(tmp_path):
    code, output = run(CASES / "tc_diff_pair_no_side_a.spice", tmp_path)
    assert code != 0
    assert "never balance" in output
    with pytest.raises(ReportError):
        values(output)


def test_swapped_drains_stop_run(tmp_path):
    code, output = run(CASES / "tc_diff_pair_drains_swapped.spice", tmp_path)
    assert code != 0
    assert "drains or gates are swapped" in output
    with pytest.raises(ReportError):
        values(output)
