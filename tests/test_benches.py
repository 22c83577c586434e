import re

import pytest

from conftest import CASES, ROOT, run_bench

SIZE = re.compile(r"\bw=(\S+)\s+l=(\S+)\s+ng=(\d+)")
RATIO = re.compile(r"^id_ratio = (\S+)$")
LOW, HIGH = 0.98, 1.02


def sizes(path, prefix):
    return [SIZE.search(line).groups() for line in path.read_text().splitlines() if line.startswith(prefix)]


def ratios(output):
    values = []
    for line in output.splitlines():
        if line.startswith("id_ratio"):
            match = RATIO.match(line.strip())
            if not match:
                raise ValueError(f"unparsable line {line!r}")
            values.append(float(match.group(1)))
    if len(values) != 4:
        raise ValueError(f"{len(values)} id_ratio values, not 4")
    return values


def run(device, dut, folder):
    return run_bench(device, "cornerMOSlv.lib", "mos_tt", dut, folder)


# Reference sizes
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_reference_sizes_match_netlist(device, built):
    references = sizes(ROOT / "bench" / f"{device}.sp", "XR")
    assert references == sizes(built / "netlist" / f"tc_{device}.spice", "XM")
    assert len(references) == 4


# Output parsing
@pytest.mark.parametrize("output", [
    "id_ratio = 1\nid_ratio = 1\nid_ratio = 1\n",
    "id_ratio = 1\nid_ratio = 1\nid_ratio = 1\nid_ratio = $&ratio4\n",
    "id_ratio = 1\nid_ratio = 1\nid_ratio = 1\nid_ratio = \n",
    "id_ratio = 1\nid_ratio = 1\nid_ratio = 1\nid_ratio: 1\n",
])
def test_ratio_parse_refuses_incomplete_output(output):
    with pytest.raises(ValueError):
        ratios(output)


# Simulation at tt
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_drawn_netlist_matches_model(device, built, tmp_path):
    code, output = run(device, built / "netlist" / f"tc_{device}.spice", tmp_path)
    assert code == 0
    assert ratios(output) == pytest.approx([1.0] * 4, abs=1e-4)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_wide_device_reads_high(device, tmp_path):
    code, output = run(device, CASES / f"tc_{device}_xm3_wide.spice", tmp_path)
    values = ratios(output)
    assert code == 0 and values[2] > HIGH
    assert values[:2] + values[3:] == pytest.approx([1.0] * 3, abs=1e-4)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_narrow_device_reads_low(device, tmp_path):
    code, output = run(device, CASES / f"tc_{device}_xm3_narrow.spice", tmp_path)
    values = ratios(output)
    assert code == 0 and values[2] < LOW
    assert values[:2] + values[3:] == pytest.approx([1.0] * 3, abs=1e-4)


def test_missing_device_fails_limits(tmp_path):
    code, output = run("nmos", CASES / "tc_nmos_no_xm4.spice", tmp_path)
    try:
        missing = ratios(output)[3]
    except ValueError:
        missing = None
    assert code != 0 or missing is None or not LOW <= missing <= HIGH


@pytest.mark.xfail(strict=True, reason="with XM4 missing the bench prints id_ratio = -0 and exits 0, so only the row limits catch it")
def test_missing_device_stops_run(tmp_path):
    code, output = run("nmos", CASES / "tc_nmos_no_xm4.spice", tmp_path)
    assert code != 0 or len(re.findall(r"^id_ratio = ", output, re.MULTILINE)) < 4
