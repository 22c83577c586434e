import re
import tomllib

import klayout.db as db
import pytest

from bellow.report import ReportError, bench_values
from bellow.structures.res_array import ResArray
from bellow.testcells import RES_ARRAY_SIZES
from conftest import CASES, KIT, ROOT, run_bench

NAMES = ("r_a_ohm", "r_b_ohm", "ratio_error_pct")
LIMIT_PCT = 0.5
ITF = KIT / "libs.tech/parasitics/itf/sg13g2_typ.itf"

# Wire values of the kit's typical ITF, which Magic's extraction table repeats: Ohm per cut, Ohm per square
CONTACT_OHM = 15.0
VIA1_OHM = 9.0
METAL1_OHM_SQ = 0.110
METAL2_OHM_SQ = 0.088

# ratio_error_pct of array 1 at tt on the extracted tc_res_array, printed by signoff run
# signoff/primitives.toml (signoff 1.6c) on the commit that added the bench
EXTRACTED_ERROR_PCT = 0.00409


def values(output):
    return bench_values(output, NAMES, 2, "ngspice")


def run(dut, folder):
    return run_bench("res_array", "cornerRES.lib", "res_typ", dut, folder)


def run_case(name, folder):
    code, output = run(CASES / f"{name}.spice", folder)
    assert code == 0, output
    return values(output)


def devices(path):
    """Every device line without its instance name, so that order and naming do not count."""
    lines = [line.split()[1:] for line in path.read_text().splitlines() if line.startswith("X")]
    return sorted(" ".join(line) for line in lines)


# Configuration
def test_row_and_bench_are_configured():
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "res_array_ratio")
    assert row["figure"] == "res_array.ratio_error_pct" and row["max"] == LIMIT_PCT
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert {"name": "res_array", "deck": "bench/res_array.sp"} in config["bench"]
    assert {"name": "tc_res_array", "parasitics": "rc"} in config["cell"]


def test_case_has_devices_of_generated_cell(built):
    assert devices(CASES / "tc_res_array.spice") == devices(built / "netlist" / "tc_res_array.spice")


# Output parsing
GOOD = ("r_a_ohm = 5249\nr_a_ohm = 2659\nr_b_ohm = 20995\nr_b_ohm = 10636\n"
        "ratio_error_pct = 0.004\nratio_error_pct = 0.0002\n")


def test_good_output_read_in_order():
    found = values(GOOD)
    assert found["r_a_ohm"] == [5249, 2659]
    assert found["ratio_error_pct"] == [0.004, 0.0002]


@pytest.mark.parametrize("output", [
    "",
    GOOD.rsplit("ratio_error_pct", 1)[0],
    GOOD.replace("r_b_ohm = 10636\n", ""),
    GOOD + "ratio_error_pct = 0.01\n",
    GOOD.replace("ratio_error_pct = 0.004", "ratio_error_pct = $&error1"),
    GOOD.replace("ratio_error_pct = 0.004", "ratio_error_pct = "),
    GOOD.replace("ratio_error_pct = 0.004", "ratio_error_pct: 0.004"),
    GOOD.replace("ratio_error_pct = 0.004", "ratio_error_pct = nan"),
    GOOD.replace("ratio_error_pct = 0.0002", "ratio_error_pct = inf"),
    GOOD.replace("r_a_ohm = 5249", "r_a_ohm = 52A9"),
])
def test_garbled_or_truncated_output_refused(output):
    with pytest.raises(ReportError):
        values(output)


# Simulation at tt
def test_specified_cell_reads_near_zero(tmp_path):
    found = run_case("tc_res_array", tmp_path)
    assert found["ratio_error_pct"] == pytest.approx([0, 0], abs=1e-4)
    assert found["r_b_ohm"] == pytest.approx([4 * value for value in found["r_a_ohm"]], rel=1e-5)


def test_generated_cell_reads_near_zero(built, tmp_path):
    code, output = run(built / "netlist" / "tc_res_array.spice", tmp_path)
    assert code == 0, output
    assert values(output)["ratio_error_pct"] == pytest.approx([0, 0], abs=1e-4)


def unit_ohm(w, l):
    """The kit model by hand: 260 Ohm/sq over a body widened by 12 nm, and 35 Ohm um / w per head."""
    return 260 * l / (w + 0.012) + 2 * 35 / w


@pytest.mark.parametrize("name, a_units, b_units", [
    ("tc_res_array_b5_a2", [1, 2], [5, 4]),
    ("tc_res_array_a2_b5", [2, 1], [4, 5]),
])
def test_unequal_arrays_in_both_orders(name, a_units, b_units, tmp_path):
    found = run_case(name, tmp_path)
    hand = [abs(b / a / 4 - 1) * 100 for a, b in zip(a_units, b_units)]
    assert sorted(hand) == [25, 50]
    assert found["ratio_error_pct"] == pytest.approx(hand, abs=0.01)
    for index, (w, l) in enumerate(RES_ARRAY_SIZES):
        assert found["r_a_ohm"][index] == pytest.approx(a_units[index] * unit_ohm(w, l), rel=0.01)


def test_just_past_the_limit_fails_row(tmp_path):
    found = run_case("tc_res_array_past_limit", tmp_path)
    for error in found["ratio_error_pct"]:
        assert LIMIT_PCT < error < LIMIT_PCT + 0.05


def test_missing_unit_stops_run(tmp_path):
    code, output = run(CASES / "tc_res_array_no_x1b3.spice", tmp_path)
    assert code != 0
    assert "device B of array 1 is open" in output
    with pytest.raises(ReportError):
        values(output)


def test_join_on_another_port_stops_run(tmp_path):
    code, output = run(CASES / "tc_res_array_b2_to_ab2.spice", tmp_path)
    assert code != 0
    assert "of array 2 leaks to another net" in output
    with pytest.raises(ReportError):
        values(output)


# Hand calculation of the wiring
def test_hand_constants_are_the_itf():
    text = ITF.read_text()

    def field(kind, name, key):
        return float(re.search(rf"^{kind}\s+{name}\s+{{[^}}]*\b{key}=(\S+)", text, re.M)[1])

    assert field("VIA", "Cont", "RPV") == CONTACT_OHM
    assert field("VIA", "Via1", "RPV") == VIA1_OHM
    assert field("CONDUCTOR", "Metal1", "RPSQ") == METAL1_OHM_SQ
    assert field("CONDUCTOR", "Metal2", "RPSQ") == METAL2_OHM_SQ


def head_ohm(array, column, side, port=None):
    """One head: its contacts in parallel, its Via1, the strap from the pad edge to the via centre and,
    for a port, the Metal2 pad from the via centre to the label at the pad centre. The way through the
    pad itself is the same in every head and is left out."""
    pad, strap = array.pads[column, side], array.straps[column, side]
    contacts = db.Region(array.shapes["cont"]).interacting(db.Region(pad)).count()
    via = next(box for box in array.shapes["via1"] if strap.contains(box.center()))
    edge = pad.top if side == "top" else pad.bottom
    ohm = CONTACT_OHM / contacts + VIA1_OHM + METAL1_OHM_SQ * abs(via.center().y - edge) / strap.width()
    if port:
        label = array.ports[port]
        ohm += METAL2_OHM_SQ * abs(label.center().y - via.center().y) / label.width()
    return ohm


def device_wiring(array, letter):
    """Wire resistances of a device from port a to port b: a port head, every join, the other port head."""
    (first, first_side), joins, (last, last_side) = array.chain(letter)
    track_width = next(box.height() for box in array.shapes["metal2"] if box.width() > box.height())
    found = [head_ohm(array, first, first_side, f"{letter.lower()}a")]
    for left, right, side in joins:
        track = METAL2_OHM_SQ * (right - left) * array.pitch / track_width
        found.append(head_ohm(array, left, side) + track + head_ohm(array, right, side))
    return found + [head_ohm(array, last, last_side, f"{letter.lower()}b")]


def hand_error_pct(w, l):
    array = ResArray(w, l, ratio=(1, 4))
    wire_a, wire_b = sum(device_wiring(array, "A")), sum(device_wiring(array, "B"))
    return abs(wire_b - 4 * wire_a) / (4 * (unit_ohm(w, l) + wire_a)) * 100


def wired_netlist(path):
    """tc_res_array with the hand wire values as resistors between the units, dummies left out."""
    lines = [f".subckt tc_res_array {' '.join(f'{port}{index}' for index in (1, 2) for port in ('aa', 'ab', 'ba', 'bb'))} vss"]
    for index, (w, l) in enumerate(RES_ARRAY_SIZES, start=1):
        array = ResArray(w, l, ratio=(1, 4))
        for letter in array.letters:
            wires = device_wiring(array, letter)
            node = f"{letter.lower()}a{index}"
            for step, wire in enumerate(wires):
                last = step == len(wires) - 1
                end = f"{letter.lower()}b{index}" if last else f"w{index}{letter}{step}"
                lines.append(f"R{index}{letter}{step} {node} {end} {wire!r}")
                if not last:
                    node = f"u{index}{letter}{step}"
                    lines.append(f"X{index}{letter}{step + 1} {end} {node} vss rppd w={w}u l={l}u")
    path.write_text("* tc_res_array with hand wiring\n\n" + "\n".join(lines + [".ends tc_res_array"]) + "\n")


def test_hand_wiring_is_the_draft_lesson():
    """Six Via1 of the three joins, the draft's excess, are balanced by a Via1 in every port head."""
    array = ResArray(0.5, 10.0, ratio=(1, 4))
    wire_a, wire_b = sum(device_wiring(array, "A")), sum(device_wiring(array, "B"))
    assert wire_a == pytest.approx(2 * (CONTACT_OHM + VIA1_OHM), abs=1)
    assert wire_b - 4 * wire_a == pytest.approx(-0.87, abs=0.05)


def test_hand_ratio_error_against_the_bench(tmp_path):
    wired_netlist(tmp_path / "wired.spice")
    code, output = run(tmp_path / "wired.spice", tmp_path)
    assert code == 0, output
    found = values(output)["ratio_error_pct"]
    hand = hand_error_pct(*RES_ARRAY_SIZES[0])
    assert found[0] == pytest.approx(hand, rel=0.05)
    assert found[0] != pytest.approx(2 * hand, rel=0.05)
    assert found[0] != pytest.approx(hand / 2, rel=0.05)
    # The wide array's track and strap terms cancel to about 0.01 Ohm, so only its size is held
    assert found[1] == pytest.approx(hand_error_pct(*RES_ARRAY_SIZES[1]), abs=2e-4)


def test_hand_ratio_error_against_the_extracted_cell():
    hand = hand_error_pct(*RES_ARRAY_SIZES[0])
    assert hand == pytest.approx(EXTRACTED_ERROR_PCT, rel=0.1)
    assert 2 * hand != pytest.approx(EXTRACTED_ERROR_PCT, rel=0.1)
    assert hand / 2 != pytest.approx(EXTRACTED_ERROR_PCT, rel=0.1)
