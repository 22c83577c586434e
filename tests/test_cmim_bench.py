import re
import tomllib

import pytest

from bellow.report import ReportError, bench_values
from bellow.testcells import CMIM_SIZES
from conftest import CASES, ROOT, run_bench

SIZE = re.compile(r"\bw=(\S+)u\s+l=(\S+)u")
LIMIT = re.compile(r"^let (low|high) = (\S+)$", re.MULTILINE)
COUNT = len(CMIM_SIZES)
# Figures of one run and how many values each prints
PRINTED = {"c_model_ff": COUNT, "c_ratio_size": COUNT, "c_ratio_least": 1, "c_ratio": 1}


def rows():
    specs = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())["spec"]
    return {spec["name"]: spec for spec in specs}


LOW, HIGH = rows()["cmim_value"]["min"], rows()["cmim_value"]["max"]


def figures(output):
    found = {}
    for name, count in PRINTED.items():
        found.update(bench_values(output, (name,), count, "ngspice"))
    return found


def hand_ff(w, l):
    """The kit model card by hand: 1.5 fF/um2 of area and 0.04 fF/um of perimeter at tt."""
    return 1.5 * w * l + 0.04 * 2 * (w + l)


def sizes(path, prefix):
    return [tuple(map(float, SIZE.search(line).groups())) for line in path.read_text().splitlines()
            if line.startswith(prefix)]


def run(dut, folder):
    folder.mkdir(parents=True, exist_ok=True)
    code, output = run_bench("cmim", "cornerCAP.lib", "cap_typ", dut, folder)
    assert code == 0, output
    return figures(output)


# Rows and the deck's limits
def test_rows_name_the_bench_figures():
    found = rows()
    assert found["cmim_value"]["figure"] == "cmim.c_ratio"
    assert found["cmim_value_least"]["figure"] == "cmim.c_ratio_least"
    assert (found["cmim_value_least"]["min"], found["cmim_value_least"]["max"]) == (LOW, HIGH)


def test_worst_pick_uses_the_row_limits():
    limits = {name: float(value) for name, value in LIMIT.findall((ROOT / "bench" / "cmim.sp").read_text())}
    assert limits == {"low": LOW, "high": HIGH}


# Reference sizes
def test_reference_sizes_match_netlist(built):
    references = sizes(ROOT / "bench" / "cmim.sp", "XR")
    assert references == sizes(built / "netlist" / "tc_cmim.spice", "XC")
    assert references == [tuple(map(float, size)) for size in CMIM_SIZES]


# Simulation at tt
def test_drawn_netlist_matches_model(built, tmp_path):
    found = run(built / "netlist" / "tc_cmim.spice", tmp_path)
    assert found["c_ratio_size"] == pytest.approx([1.0] * COUNT, abs=1e-9)
    assert found["c_ratio_least"] == pytest.approx([1.0], abs=1e-9)
    assert found["c_ratio"] == pytest.approx([1.0], abs=1e-9)


def test_model_matches_hand_calculation(built, tmp_path):
    found = run(built / "netlist" / "tc_cmim.spice", tmp_path)
    assert found["c_model_ff"] == pytest.approx([hand_ff(w, l) for w, l in CMIM_SIZES], rel=0.02)


def test_half_or_double_capacitance_fails_hand_check(built, tmp_path):
    found = run(built / "netlist" / "tc_cmim.spice", tmp_path)
    for scale in (0.5, 2.0):
        assert found["c_model_ff"] != pytest.approx([scale * hand_ff(w, l) for w, l in CMIM_SIZES], rel=0.02)


def test_small_capacitor_reads_low(tmp_path):
    found = run(CASES / "tc_cmim_xc2_large_xc3_small.spice", tmp_path)
    ratios = found["c_ratio_size"]
    assert ratios[2] == pytest.approx(hand_ff(2, 19.4) / hand_ff(2, 20), rel=1e-4)
    assert ratios[2] < LOW
    assert ratios[0] == pytest.approx(1.0, abs=1e-9)
    assert found["c_ratio_least"] == pytest.approx([1.0], abs=1e-9)


@pytest.mark.xfail(strict=True, reason="the row allows up to 1.05, so a capacitor 3% too large reads 1.03 and passes it")
def test_large_capacitor_reads_high(tmp_path):
    ratios = run(CASES / "tc_cmim_xc2_large_xc3_small.spice", tmp_path)["c_ratio_size"]
    assert ratios[1] == pytest.approx(hand_ff(10, 10.3) / hand_ff(10, 10), rel=1e-4)
    assert ratios[1] > HIGH


# Worst of the sizes other than the least
@pytest.mark.parametrize("case, worst, other", [
    ("tc_cmim_xc2_large_xc3_small", 2, 1),
    ("tc_cmim_xc2_small_xc3_large", 1, 2),
    ("tc_cmim_xc2_inside_high_xc3_past_low", 2, 1),
    ("tc_cmim_xc2_past_low_xc3_inside_high", 1, 2),
])
def test_worst_pick_in_both_orders(tmp_path, case, worst, other):
    """The pick is the ratio with the least room to the nearer limit. In the last two cases the other
    ratio (1.045) lies farther from 1 than the worst (0.978) and still passes."""
    found = run(CASES / f"{case}.spice", tmp_path)
    ratios = found["c_ratio_size"]
    assert LOW - 0.011 < ratios[worst] < LOW < ratios[other] < HIGH
    assert found["c_ratio"] == [ratios[worst]]


def test_just_past_each_limit_fails_row(tmp_path):
    high = run(CASES / "tc_cmim_past_limits.spice", tmp_path / "high")
    assert high["c_ratio_size"][1] == pytest.approx(hand_ff(10, 10.55) / hand_ff(10, 10), rel=1e-4)
    assert high["c_ratio_size"][2] == pytest.approx(hand_ff(2, 19.55) / hand_ff(2, 20), rel=1e-4)
    assert HIGH < high["c_ratio"][0] < HIGH + 0.01
    low = run(CASES / "tc_cmim_xc2_inside_high_xc3_past_low.spice", tmp_path / "low")
    assert low["c_ratio"][0] == pytest.approx(hand_ff(2, 19.55) / hand_ff(2, 20), rel=1e-4)
    assert LOW - 0.01 < low["c_ratio"][0] < LOW


@pytest.mark.parametrize("case, length, inside", [
    ("tc_cmim_xc1_past_high", 1.21, lambda ratio: HIGH < ratio < HIGH + 0.01),
    ("tc_cmim_xc1_past_low", 1.12, lambda ratio: LOW - 0.01 < ratio < LOW),
])
def test_least_just_past_each_limit_fails_its_row(tmp_path, case, length, inside):
    found = run(CASES / f"{case}.spice", tmp_path)
    least = found["c_ratio_least"][0]
    assert least == pytest.approx(hand_ff(1.14, length) / hand_ff(1.14, 1.145), rel=1e-3)
    assert inside(least)
    assert found["c_ratio"] == pytest.approx([1.0], abs=1e-9)


def test_only_top_plate_wiring_counts(tmp_path):
    found = run(CASES / "tc_cmim_parasitics.spice", tmp_path)
    ratios = found["c_ratio_size"]
    assert ratios[0] == pytest.approx(1 + 0.2 / hand_ff(1.14, 1.145), rel=1e-4)
    assert ratios[1] == pytest.approx(1.01, rel=1e-4)
    assert ratios[2] == pytest.approx(1.0, abs=1e-9)
    assert found["c_ratio_least"] == [ratios[0]]
    # 1.0 has 0.02 to the lower limit, 1.01 has 0.03 to it
    assert found["c_ratio"] == [ratios[2]]


def test_missing_capacitor_fails_row(tmp_path):
    found = run(CASES / "tc_cmim_no_xc3.spice", tmp_path)
    assert not LOW <= found["c_ratio"][0] <= HIGH
    assert found["c_ratio"] == [found["c_ratio_size"][2]]


# Output parsing
CLEAN = ["c_model_ff = 2", "c_model_ff = 150", "c_model_ff = 60", "c_ratio_size = 1", "c_ratio_size = 1",
         "c_ratio_size = 1", "c_ratio_least = 1", "c_ratio = 1"]


def test_parse_reads_clean_output():
    found = figures("\n".join(CLEAN) + "\n")
    assert found["c_ratio_least"] == [1.0] and found["c_ratio"] == [1.0] and len(found["c_ratio_size"]) == COUNT


@pytest.mark.parametrize("output", [
    CLEAN[:-1],
    CLEAN[:-2] + CLEAN[-1:],
    CLEAN + ["c_ratio = 1"],
    CLEAN + ["c_ratio_least = 1"],
    CLEAN[:5] + CLEAN[6:],
    CLEAN[:-1] + ["c_ratio = $&worst"],
    CLEAN[:-1] + ["c_ratio = "],
    CLEAN[:-1] + ["c_ratio: 1"],
    CLEAN[:-1] + ["c_ratio = nan"],
    CLEAN[:-2] + ["c_ratio_least = inf"] + CLEAN[-1:],
    CLEAN[1:],
    [],
], ids=lambda lines: str(len(lines)) + "-" + (lines[-1].replace(" ", "") if lines else "empty"))
def test_parse_refuses_garbled_or_truncated_output(output):
    with pytest.raises(ReportError):
        figures("\n".join(output) + "\n")
