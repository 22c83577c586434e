import re
import tomllib

import klayout.db as db
import pytest

from bellow.report import ReportError, bench_values
from bellow.structures.mim_array import MimArray
from bellow.testcells import MIM_ARRAY_ROWS, MIM_ARRAY_SIZES
from conftest import CASES, KIT, ROOT, run_bench

NAMES = ("c_a_ff", "c_b_ff", "ratio_error_pct")
LIMIT_PCT = 1.0
SIZE = re.compile(r"\bw=(\S+)u\s+l=(\S+)u")


def values(output):
    return bench_values(output, NAMES, 2, "ngspice")


def run(dut, folder):
    return run_bench("mim_array", "cornerCAP.lib", "cap_typ", dut, folder)


def run_case(name, folder):
    code, output = run(CASES / f"{name}.spice", folder)
    assert code == 0, output
    return values(output)


def unit_ff(w, l):
    """The kit model card by hand: 1.5 fF/um2 of area and 0.04 fF/um of perimeter at tt."""
    return 1.5 * w * l + 0.04 * 2 * (w + l)


def devices(path):
    lines = [line.split()[1:] for line in path.read_text().splitlines() if line.startswith("X")]
    return sorted(" ".join(line) for line in lines)


# Configuration
def test_row_and_bench_are_configured():
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "mim_array_ratio")
    assert row["figure"] == "mim_array.ratio_error_pct" and row["max"] == LIMIT_PCT
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert {"name": "mim_array", "deck": "bench/mim_array.sp"} in config["bench"]
    assert {"name": "tc_mim_array"} in config["cell"]


def test_reference_units_match_test_cell():
    lines = (ROOT / "bench" / "mim_array.sp").read_text().splitlines()
    references = [tuple(map(float, SIZE.search(line).groups())) for line in lines if line.startswith("XU")]
    assert references == [(w, l) for w, l, _ in MIM_ARRAY_SIZES]


# The cases against the generated cell
def test_case_has_devices_of_generated_cell(built):
    assert devices(CASES / "tc_mim_array.spice") == devices(built / "netlist" / "tc_mim_array.spice")


# Output parsing
GOOD = "c_a_ff = 39.2\nc_a_ff = 153.2\nc_b_ff = 313.5\nc_b_ff = 1225.9\nratio_error_pct = 0.012\nratio_error_pct = 0.0013\n"


def test_good_output_read_in_order():
    found = values(GOOD)
    assert found["c_a_ff"] == [39.2, 153.2]
    assert found["ratio_error_pct"] == [0.012, 0.0013]


@pytest.mark.parametrize("output", [
    "",
    GOOD.rsplit("ratio_error_pct", 1)[0],
    GOOD.replace("c_b_ff = 313.5\n", ""),
    GOOD + "c_a_ff = 39.2\n",
    GOOD.replace("ratio_error_pct = 0.012", "ratio_error_pct = $&error1"),
    GOOD.replace("ratio_error_pct = 0.012", "ratio_error_pct = "),
    GOOD.replace("ratio_error_pct = 0.012", "ratio_error_pct: 0.012"),
    GOOD.replace("c_a_ff = 39.2", "c_a_ff = nan"),
    GOOD.replace("c_b_ff = 1225.9", "c_b_ff = inf"),
    GOOD.replace("c_a_ff = 153.2", "c_a_ff = 15E.2"),
])
def test_garbled_or_truncated_output_refused(output):
    with pytest.raises(ReportError):
        values(output)


# Simulation at tt
def test_generated_cell_reads_the_kit_model(built, tmp_path):
    code, output = run(built / "netlist" / "tc_mim_array.spice", tmp_path)
    assert code == 0, output
    found = values(output)
    units = [unit_ff(w, l) for w, l, _ in MIM_ARRAY_SIZES]
    assert found["c_a_ff"] == pytest.approx(units, rel=1e-6)
    assert found["c_b_ff"] == pytest.approx([8 * unit for unit in units], rel=1e-6)
    assert found["ratio_error_pct"] == pytest.approx([0, 0], abs=1e-9)
    for scale in (0.5, 2.0):
        assert found["c_a_ff"] != pytest.approx([scale * unit for unit in units], rel=0.02)


@pytest.mark.parametrize("name, long_first, long_second", [
    ("tc_mim_array_b1_long_a2_long", "b", "a"),
    ("tc_mim_array_a1_long_b2_long", "a", "b"),
])
def test_units_two_pct_long_in_both_orders(name, long_first, long_second, tmp_path):
    found = run_case(name, tmp_path)
    hand = []
    for (w, l, _), longer in zip(MIM_ARRAY_SIZES, (long_first, long_second)):
        ratio = unit_ff(w, 1.02 * l) / unit_ff(w, l)
        hand.append(abs((ratio if longer == "b" else 1 / ratio) - 1) * 100)
    assert hand[0] > LIMIT_PCT and hand[1] > LIMIT_PCT
    assert found["ratio_error_pct"] == pytest.approx(hand, rel=1e-4)


def test_just_past_the_limit_fails_row(tmp_path):
    found = run_case("tc_mim_array_past_limit", tmp_path)
    for error in found["ratio_error_pct"]:
        assert LIMIT_PCT < error < LIMIT_PCT + 0.02


def test_missing_unit_stops_run(tmp_path):
    code, output = run(CASES / "tc_mim_array_no_x2b8.spice", tmp_path)
    assert code != 0
    assert "array 2 has 7" in output and "units of B, not 8" in output
    with pytest.raises(ReportError):
        values(output)


def test_open_plate_stops_run(tmp_path):
    code, output = run(CASES / "tc_mim_array_open_a1.spice", tmp_path)
    assert code != 0
    assert "array 1 has 0 units of A, not 1" in output
    with pytest.raises(ReportError):
        values(output)


# Wiring: which capacitances count, and the hand count of what they should be
MAGIC_TECH = KIT / "libs.tech/magic/ihp-sg13g2-extract.tech"


def magic_coefficient(kind, first, second):
    """The first (default style) value of a capacitance line of Magic's extraction rules for this kit."""
    pattern = re.compile(rf"^\s*{kind}\s+\S*{first}\S*\s+\S+\s+\S*{second}\S*\s+\S+\s+([0-9.]+)\s*$")
    for line in MAGIC_TECH.read_text().splitlines():
        match = pattern.match(line)
        if match:
            return float(match[1])
    raise AssertionError(f"no {kind} {first} over {second} in {MAGIC_TECH}")


def counted_ff(array, letter):
    """Lower and upper hand figures of the wiring between a device and the sheet, in fF.

    The lower one holds only the sheet over the Metal5 plate outside the MIM and over the Metal4 that
    crosses a gap, at Magic's area coefficients. The upper one adds the full fringe coefficient of
    every plate edge and of both edges of every crossing piece.
    """
    area = magic_coefficient("defaultoverlap", "allm6", "allm5") * 1e-3
    plate_fringe = magic_coefficient("defaultsideoverlap", "allm5", "allm6") * 1e-3
    strip_area = magic_coefficient("defaultoverlap", "allm6", "allm4") * 1e-3
    strip_fringe = magic_coefficient("defaultsideoverlap", "allm4", "allm6") * 1e-3
    enclosure = 0.6
    plates = fringe = 0.0
    for other, mim in array.units:
        if other == letter:
            w, l = mim.width() / 1000, mim.height() / 1000
            plates += area * ((w + 2 * enclosure) * (l + 2 * enclosure) - w * l)
            fringe += plate_fringe * 2 * (w + l + 4 * enclosure)
    pieces = list(crossing_pieces(array, letter).each())
    plates += strip_area * sum(piece.area() for piece in pieces) / 1e6
    fringe += strip_fringe * sum(2 * max(piece.bbox().width(), piece.bbox().height()) for piece in pieces) / 1000
    return plates, plates + fringe


def crossing_pieces(array, letter):
    """The Metal4 strips of one device under the sheet and outside every Metal5 plate."""
    vias = db.Region([box for other, box in array.units if other == letter])
    strips = db.Region(array.shapes["metal4"]).interacting(db.Region(array.shapes["via4"]) & vias)
    return (strips & db.Region(array.ports["common"])) - db.Region(array.shapes["metal5"])


def test_only_capacitance_to_the_common_plate_counts(tmp_path):
    found = run_case("tc_mim_array_wiring", tmp_path)
    units = [unit_ff(w, l) for w, l, _ in MIM_ARRAY_SIZES]
    wiring = {"a": [0.8962, 1.630], "b": [7.132, 13.05]}
    assert found["c_a_ff"] == pytest.approx([unit + extra for unit, extra in zip(units, wiring["a"])], rel=1e-6)
    assert found["c_b_ff"] == pytest.approx([8 * unit + extra for unit, extra in zip(units, wiring["b"])], rel=1e-6)


def test_hand_count_brackets_the_extracted_wiring(tmp_path):
    """Each device's wiring in Magic's extraction lies between the hand figures, and so does the ratio."""
    found = run_case("tc_mim_array_wiring", tmp_path)
    for index, (w, l, ring) in enumerate(MIM_ARRAY_SIZES):
        array = MimArray(w, l, MIM_ARRAY_ROWS, dummies=ring)
        unit = unit_ff(w, l)
        a_low, a_high = counted_ff(array, "A")
        b_low, b_high = counted_ff(array, "B")
        assert unit + a_low < found["c_a_ff"][index] < unit + a_high
        assert 8 * unit + b_low < found["c_b_ff"][index] < 8 * unit + b_high
        ratio = found["c_b_ff"][index] / found["c_a_ff"][index]
        assert (8 * unit + b_low) / (unit + a_high) < ratio < (8 * unit + b_high) / (unit + a_low)
        assert found["ratio_error_pct"][index] == pytest.approx(abs(ratio / 8 - 1) * 100, rel=1e-4)
