import pytest

from sizing import mim


def test_one_plate_by_hand():
    # 10 um square: 10 + 2 x 0.6 enclosure + 0.6 Metal5 space
    assert mim.block_um2(10.0, 10.0, 1) == pytest.approx(11.8 ** 2, rel=1e-12)


def test_block_of_five_units_by_hand():
    # Three columns, two rows of 5 um units, MIM.b 0.6 between them
    width = 3 * 5 + 2 * 0.6 + 1.2 + 0.6
    height = 2 * 5 + 0.6 + 1.2 + 0.6
    assert mim.block_um(5.0, 5.0, 5) == pytest.approx((width, height), rel=1e-12)


def test_array_unit_has_its_own_plate():
    assert mim.array_unit_um2(5.11, 5.11) == pytest.approx((5.11 + 1.8) ** 2, rel=1e-12)
    assert mim.array_um2(5.11, 5.11, 20) == pytest.approx(20 * (5.11 + 1.8) ** 2, rel=1e-12)
    assert mim.array_um2(5.11, 5.11, 20) > mim.block_um2(5.11, 5.11, 20)


def test_grid_is_nearly_square():
    assert mim.grid(1) == (1, 1)
    assert mim.grid(2) == (2, 1)
    assert mim.grid(25) == (5, 5)
    assert mim.grid(26) == (6, 5)


def test_least_width_passes_and_just_below_fails():
    assert mim.block_um2(1.14, 1.14, 1) > 0
    with pytest.raises(mim.MimError, match="MIM.a"):
        mim.block_um2(1.135, 1.14, 1)
    with pytest.raises(mim.MimError, match="MIM.a"):
        mim.array_unit_um2(1.14, 1.13)


@pytest.mark.parametrize("units", [0, -1, 1.5, True, "3", None])
def test_garbled_count_fails(units):
    with pytest.raises(mim.MimError, match="units"):
        mim.block_um2(5.0, 5.0, units)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "5", None])
def test_garbled_size_fails(value):
    with pytest.raises(mim.MimError):
        mim.block_um2(value, 5.0, 1)


# Caps of the sizing file

UNITS = {"u40": {"w_um": 5.11, "l_um": 5.11}, "stage2": {"w_um": 2.55, "l_um": 2.55}}
PLATE = {"w_um": 25.0, "l_um": 25.0, "units": 1, "c_tt_f": 9.415e-13, "plates": ["pos", "vss"]}
RATIO = {"unit": "u40", "w_um": 5.11, "l_um": 5.11, "units": 40, "c_tt_f": 1.59943e-12, "plates": ["vdet", "inn1"]}


def test_one_plate_and_ratio_caps_read():
    assert mim.capacitor("Cfeed", PLATE, UNITS) == {"w_um": 25.0, "l_um": 25.0, "units": 1, "c_tt_f": 9.415e-13,
                                                    "plates": ("pos", "vss")}
    assert mim.capacitor("Cin1", RATIO, UNITS)["unit"] == "u40"
    assert mim.capacitor("Cin1", RATIO, UNITS)["plates"][0] == "vdet"


@pytest.mark.parametrize("name, changes, words", [
    ("Cfeed", {"units": 0}, "units"),
    ("Cfeed", {"w_um": 1.135}, "MIM.a"),
    ("Cfeed", {"c_tt_f": 0.0}, "no positive capacitance"),
    ("Cfeed", {"c_tt_f": "1p"}, "no positive capacitance"),
    ("Cfeed", {"plates": ["pos"]}, "two different nets"),
    ("Cfeed", {"plates": ["pos", "pos"]}, "two different nets"),
    ("Cfeed", {"plates": "pos vss"}, "two different nets"),
    ("Cin1", {"l_um": 5.12}, "not the size of its unit"),
    ("Cin1", {"unit": "u20"}, "ratio units"),
])
def test_cap_past_a_rule_or_garbled_fails(name, changes, words):
    part = {**(PLATE if name == "Cfeed" else RATIO), **changes}
    with pytest.raises(mim.MimError, match=f"{name}: .*{words}"):
        mim.capacitor(name, part, UNITS)


@pytest.mark.parametrize("missing", ["w_um", "l_um", "units", "c_tt_f", "plates"])
def test_cap_given_in_part_fails(missing):
    part = {key: value for key, value in PLATE.items() if key != missing}
    with pytest.raises(mim.MimError, match="Cfeed"):
        mim.capacitor("Cfeed", part, UNITS)
