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
