import re

import pytest

from bellow.report import ReportError, bench_values
from bellow.testcells import CMIM_SIZES
from conftest import CASES, ROOT, run_bench

SIZE = re.compile(r"\bw=(\S+)u\s+l=(\S+)u")
LOW, HIGH = 0.98, 1.05
COUNT = len(CMIM_SIZES)


def figures(output):
    return bench_values(output, ("c_model_ff", "c_ratio"), COUNT, "ngspice")


def hand_ff(w, l):
    """The kit model card by hand: 1.5 fF/um2 of area and 0.04 fF/um of perimeter at tt."""
    return 1.5 * w * l + 0.04 * 2 * (w + l)


def sizes(path, prefix):
    return [tuple(map(float, SIZE.search(line).groups())) for line in path.read_text().splitlines()
            if line.startswith(prefix)]


def run(dut, folder):
    code, output = run_bench("cmim", "cornerCAP.lib", "cap_typ", dut, folder)
    assert code == 0, output
    return figures(output)


# Reference sizes
def test_reference_sizes_match_netlist(built):
    references = sizes(ROOT / "bench" / "cmim.sp", "XR")
    assert references == sizes(built / "netlist" / "tc_cmim.spice", "XC")
    assert references == [tuple(map(float, size)) for size in CMIM_SIZES]


# Simulation at tt
def test_drawn_netlist_matches_model(built, tmp_path):
    found = run(built / "netlist" / "tc_cmim.spice", tmp_path)
    assert found["c_ratio"] == pytest.approx([1.0] * COUNT, abs=1e-9)


def test_model_matches_hand_calculation(built, tmp_path):
    found = run(built / "netlist" / "tc_cmim.spice", tmp_path)
    assert found["c_model_ff"] == pytest.approx([hand_ff(w, l) for w, l in CMIM_SIZES], rel=0.02)


def test_half_or_double_capacitance_fails_hand_check(built, tmp_path):
    found = run(built / "netlist" / "tc_cmim.spice", tmp_path)
    for scale in (0.5, 2.0):
        assert found["c_model_ff"] != pytest.approx([scale * hand_ff(w, l) for w, l in CMIM_SIZES], rel=0.02)


def test_small_capacitor_reads_low(tmp_path):
    ratios = run(CASES / "tc_cmim_xc2_large_xc3_small.spice", tmp_path)["c_ratio"]
    assert ratios[2] == pytest.approx(hand_ff(2, 19.4) / hand_ff(2, 20), rel=1e-4)
    assert ratios[2] < LOW
    assert ratios[0] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.xfail(strict=True, reason="the row allows up to 1.05, so a capacitor 3% too large reads 1.03 and passes it")
def test_large_capacitor_reads_high(tmp_path):
    ratios = run(CASES / "tc_cmim_xc2_large_xc3_small.spice", tmp_path)["c_ratio"]
    assert ratios[1] == pytest.approx(hand_ff(10, 10.3) / hand_ff(10, 10), rel=1e-4)
    assert ratios[1] > HIGH


def test_just_past_each_limit_fails_row(tmp_path):
    ratios = run(CASES / "tc_cmim_past_limits.spice", tmp_path)["c_ratio"]
    assert ratios[1] == pytest.approx(hand_ff(10, 10.55) / hand_ff(10, 10), rel=1e-4)
    assert ratios[2] == pytest.approx(hand_ff(2, 19.55) / hand_ff(2, 20), rel=1e-4)
    assert ratios[1] > HIGH and ratios[1] < HIGH + 0.01
    assert ratios[2] < LOW and ratios[2] > LOW - 0.01


def test_only_top_plate_wiring_counts(tmp_path):
    ratios = run(CASES / "tc_cmim_parasitics.spice", tmp_path)["c_ratio"]
    assert ratios[0] == pytest.approx(1 + 0.2 / hand_ff(1.14, 1.145), rel=1e-4)
    assert ratios[1] == pytest.approx(1.01, rel=1e-4)
    assert ratios[2] == pytest.approx(1.0, abs=1e-9)


def test_missing_capacitor_fails_row(tmp_path):
    ratios = run(CASES / "tc_cmim_no_xc3.spice", tmp_path)["c_ratio"]
    assert not LOW <= ratios[2] <= HIGH


# Output parsing
@pytest.mark.parametrize("output", [
    "c_model_ff = 2\nc_model_ff = 150\nc_model_ff = 60\nc_ratio = 1\nc_ratio = 1\n",
    "c_model_ff = 2\nc_model_ff = 150\nc_model_ff = 60\nc_ratio = 1\nc_ratio = 1\nc_ratio = $&ratio3\n",
    "c_model_ff = 2\nc_model_ff = 150\nc_model_ff = 60\nc_ratio = 1\nc_ratio = 1\nc_ratio = \n",
    "c_model_ff = 2\nc_model_ff = 150\nc_model_ff = 60\nc_ratio = 1\nc_ratio = 1\nc_ratio: 1\n",
    "c_model_ff = 2\nc_model_ff = 150\nc_model_ff = 60\nc_ratio = 1\nc_ratio = 1\nc_ratio = nan\n",
    "c_model_ff = 2\nc_model_ff = 150\nc_ratio = 1\nc_ratio = 1\nc_ratio = 1\n",
    "",
])
def test_parse_refuses_garbled_or_truncated_output(output):
    with pytest.raises(ReportError):
        figures(output)
