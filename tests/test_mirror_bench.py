import math
import tomllib

import pytest

from bellow.report import ReportError, bench_values
from conftest import CASES, ROOT, run_bench

NAMES = ("iref_na", "vgs_ref_v", "ratio_error_pct")
LIMIT_PCT = 1.0
UT_27C = 1.380649e-23 * 300.15 / 1.602176634e-19


def values(output):
    return bench_values(output, NAMES, 2, "ngspice")


def run(dut, folder):
    return run_bench("mirror", "cornerMOSlv.lib", "mos_tt", dut, folder)


def devices(path):
    """Every device line without its instance name, so that order and naming do not count."""
    lines = [line.split()[1:] for line in path.read_text().splitlines() if line.startswith("X")]
    return sorted(" ".join(line) for line in lines)


def run_case(name, folder):
    code, output = run(CASES / f"{name}.spice", folder)
    assert code == 0, output
    return values(output)


# Configuration
def test_row_and_bench_are_configured():
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "mirror_ratio")
    assert row["figure"] == "mirror.ratio_error_pct" and row["max"] == LIMIT_PCT
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert {"name": "mirror", "deck": "bench/mirror.sp"} in config["bench"]


# The cases against the generated cell
def test_case_has_devices_of_generated_cell(built):
    assert devices(CASES / "tc_mirror.spice") == devices(built / "netlist" / "tc_mirror.spice")


# Output parsing
GOOD = "iref_na = 10\niref_na = 10\nvgs_ref_v = 0.12\nvgs_ref_v = 0.26\nratio_error_pct = 0.01\nratio_error_pct = 0.02\n"


def test_good_output_read_in_order():
    found = values(GOOD)
    assert found["ratio_error_pct"] == [0.01, 0.02]
    assert found["vgs_ref_v"] == [0.12, 0.26]


@pytest.mark.parametrize("output", [
    "",
    GOOD.rsplit("ratio_error_pct", 1)[0],
    GOOD.replace("vgs_ref_v = 0.26\n", ""),
    GOOD + "ratio_error_pct = 0.01\n",
    GOOD.replace("ratio_error_pct = 0.01", "ratio_error_pct = $&error1"),
    GOOD.replace("ratio_error_pct = 0.01", "ratio_error_pct = "),
    GOOD.replace("ratio_error_pct = 0.01", "ratio_error_pct: 0.01"),
    GOOD.replace("ratio_error_pct = 0.01", "ratio_error_pct = nan"),
    GOOD.replace("ratio_error_pct = 0.02", "ratio_error_pct = inf"),
    GOOD.replace("iref_na = 10\n", "iref_na = 1O\n", 1),
])
def test_garbled_or_truncated_output_refused(output):
    with pytest.raises(ReportError):
        values(output)


# Simulation at tt
def test_specified_cell_reads_near_zero(tmp_path):
    found = run_case("tc_mirror", tmp_path)
    assert found["ratio_error_pct"] == pytest.approx([0, 0], abs=0.05)
    assert found["iref_na"] == [10, 10]


def test_generated_cell_reads_near_zero(built, tmp_path):
    code, output = run(built / "netlist" / "tc_mirror.spice", tmp_path)
    assert code == 0, output
    assert values(output)["ratio_error_pct"] == pytest.approx([0, 0], abs=0.05)


@pytest.mark.parametrize("name, nmos_units, pmos_units", [
    ("tc_mirror_out3_out5", 3, 5),
    ("tc_mirror_out5_out3", 5, 3),
])
def test_output_a_unit_off_reads_25_pct(name, nmos_units, pmos_units, tmp_path):
    found = run_case(name, tmp_path)
    hand = [abs(units / 4 - 1) * 100 for units in (nmos_units, pmos_units)]
    assert hand == [25, 25]
    assert found["ratio_error_pct"] == pytest.approx(hand, abs=0.1)


def test_just_past_the_limit_fails_row(tmp_path):
    found = run_case("tc_mirror_wide_outputs", tmp_path)
    for error in found["ratio_error_pct"]:
        assert LIMIT_PCT < error < LIMIT_PCT + 0.1


def test_reference_gate_follows_weak_inversion_law(tmp_path):
    """Two reference units carry half the density, so the gate drops by n UT ln 2 with n of 1.1 to 1.5."""
    (tmp_path / "single").mkdir()
    (tmp_path / "double").mkdir()
    single = run_case("tc_mirror", tmp_path / "single")
    double = run_case("tc_mirror_ref2", tmp_path / "double")
    assert double["ratio_error_pct"] == pytest.approx([50, 50], abs=0.1)
    for before, after in zip(single["vgs_ref_v"], double["vgs_ref_v"]):
        slope = (before - after) / (UT_27C * math.log(2))
        assert 1.1 < slope < 1.5


def test_missing_reference_stops_run(tmp_path):
    code, output = run(CASES / "tc_mirror_no_xn1.spice", tmp_path)
    assert code != 0
    assert "NMOS reference gate of tc_mirror is outside the supply" in output
    with pytest.raises(ReportError):
        values(output)


def test_missing_output_stops_run(tmp_path):
    code, output = run(CASES / "tc_mirror_no_xp_outputs.spice", tmp_path)
    assert code != 0
    assert "PMOS output of tc_mirror carries less than half a unit" in output
    with pytest.raises(ReportError):
        values(output)
