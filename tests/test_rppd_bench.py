import re

import pytest

from bellow.devices import rppd
from bellow.devices.rppd import Rppd
from bellow.report import ReportError, bench_values
from bellow.testcells import RPPD_SIZES
from conftest import CASES, KIT, ROOT, run_bench

MODELS = KIT / "libs.tech/ngspice/models"
LOW, HIGH = 0.98, 1.02
COUNT = len(RPPD_SIZES)
SIZE = re.compile(r"^(X\w+) .* rppd w=(\S+) l=(\S+)$")


def values(output):
    return bench_values(output, ("r_model_ohm", "r_ratio"), COUNT)


def run(dut, folder):
    return run_bench("rppd", "cornerRES.lib", "res_typ", dut, folder)


def sizes(path, prefix):
    found = []
    for line in path.read_text().splitlines():
        match = SIZE.match(line.strip())
        if match and line.startswith(prefix):
            found.append(match.groups())
    return found


@pytest.fixture(scope="module")
def nominal_run(built, tmp_path_factory):
    return run(built / "netlist" / "tc_rppd.spice", tmp_path_factory.mktemp("rppd"))


# Reference resistors
def test_reference_matches_netlist(built):
    drawn = [(name[1:], w, l) for name, w, l in sizes(built / "netlist" / "tc_rppd.spice", "XR")]
    model = [(name[1:], w, l) for name, w, l in sizes(ROOT / "bench" / "rppd.sp", "XR")]
    assert model == drawn
    assert len(model) == sum(segments for _, _, segments in RPPD_SIZES)


# Output parsing
GOOD = "".join(f"r_model_ohm = {100 * (index + 1)}\n" for index in range(COUNT)) + "r_ratio = 1\n" * COUNT


def test_good_output_read_in_order():
    found = values(GOOD)
    assert found["r_model_ohm"] == [100.0 * (index + 1) for index in range(COUNT)]
    assert found["r_ratio"] == [1.0] * COUNT


@pytest.mark.parametrize("output", [
    "",
    GOOD.rsplit("r_ratio", 1)[0],
    GOOD.replace("r_model_ohm = 200\n", ""),
    GOOD + "r_ratio = 1\n",
    GOOD.replace("r_ratio = 1\n", "r_ratio = $&ratio1\n", 1),
    GOOD.replace("r_ratio = 1\n", "r_ratio = \n", 1),
    GOOD.replace("r_ratio = 1\n", "r_ratio: 1\n", 1),
    GOOD.replace("r_ratio = 1\n", "r_ratio = nan\n", 1),
    GOOD.replace("r_ratio = 1\n", "r_ratio = inf\n", 1),
    GOOD.replace("r_model_ohm = 100\n", "r_model_ohm = 1OO\n"),
    GOOD + "r_ratio =\n",
])
def test_garbled_or_truncated_output_refused(output):
    with pytest.raises(ReportError):
        values(output)


# Simulation at tt
def test_drawn_netlist_matches_model(nominal_run):
    code, output = nominal_run
    assert code == 0
    assert values(output)["r_ratio"] == pytest.approx([1.0] * COUNT, abs=1e-6)


def test_long_and_short_resistors_leave_the_row(tmp_path):
    code, output = run(CASES / "tc_rppd_off.spice", tmp_path)
    ratios = values(output)["r_ratio"]
    assert code == 0
    assert ratios[1] > HIGH and ratios[3] < LOW
    assert [ratios[0], ratios[2]] == pytest.approx([1.0, 1.0], abs=1e-6)


def test_missing_resistor_stops_run(tmp_path):
    code, output = run(CASES / "tc_rppd_no_xr1.spice", tmp_path)
    assert code != 0
    assert "resistor 1 of tc_rppd is open" in output
    with pytest.raises(ReportError):
        values(output)


# Hand calculation
def test_hand_constants_are_the_model_cards():
    card = (MODELS / "resistors_mod.lib").read_text()
    subckt = card[card.index(".subckt rppd"):card.index(".ends rppd")]
    assert float(re.search(r"\+rzspec=(\S+)", subckt)[1]) * 1e6 == pytest.approx(rppd.HEAD_OHM_UM)
    corners = (MODELS / "cornerRES.lib").read_text()
    typical = corners[corners.index(".LIB res_typ\n"):corners.index(".ENDL res_typ\n")]
    assert float(re.search(r"rsh_rppd\s*=\s*(\S+)", typical)[1]) == pytest.approx(rppd.SHEET_OHM)


def hand_ohm(w, l, segments):
    return segments * (260 * l / w + 2 * 35 / w)


@pytest.mark.parametrize("index", range(COUNT))
def test_model_resistance_matches_hand_value(nominal_run, index):
    # The model widens every body by 12 nm, so the hand value of a 0.5 um body reads 2.3 % high.
    w, l, segments = RPPD_SIZES[index]
    model = values(nominal_run[1])["r_model_ohm"][index]
    assert Rppd(w, l, segments).nominal_ohm == pytest.approx(hand_ohm(w, l, segments))
    assert hand_ohm(w, l, segments) == pytest.approx(model, rel=0.03)
    assert hand_ohm(w, l, segments) * 2 != pytest.approx(model, rel=0.03)
    assert hand_ohm(w, l, segments) / 2 != pytest.approx(model, rel=0.03)
    if w != l:
        assert hand_ohm(l, w, segments) != pytest.approx(model, rel=0.03)
