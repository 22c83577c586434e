import pytest

from sizing import bias, distribution
from sizing.chain_runs import corners, echo, run
from sizing.distribution import DistributionError


def test_fewest_units_within_tolerance():
    # 5.22 nA line: 1/5 is 4.4 % high on 1 nA and beats 3/16 (2.1 % low) on unit count
    assert distribution.best_copy(1e-9, 5.22e-9) == (1, 5)
    assert distribution.best_copy(1e-9, 5.22e-9, tolerance=0.03) == (3, 16)


def test_nearest_copy_when_none_is_close():
    assert distribution.best_copy(100e-9, 5e-9, most_parallel=4) == (4, 1)


@pytest.mark.parametrize("target, line", [(0.0, 5e-9), (1e-9, 0.0), (-1e-9, 5e-9)])
def test_no_copy_of_nothing(target, line):
    with pytest.raises(DistributionError):
        distribution.best_copy(target, line)


@pytest.mark.parametrize("parallel, series", [(0, 1), (1, 0)])
def test_empty_copy_refused(parallel, series):
    with pytest.raises(DistributionError):
        distribution.sink_lines("x", "out", parallel, series)


def test_series_branches_chain_from_rail_to_output():
    lines = distribution.source_lines("s", "out", 2, 3)
    assert len(lines) == 6
    first = [line.split()[1:4] for line in lines[:3]]
    # drain, gate, source of each unit in one branch
    assert first == [["s_1_1", "vpp", "vdd"], ["s_1_2", "vpp", "s_1_1"], ["out", "vpp", "s_1_2"]]


def test_nano_copies_against_hand_ratio(tmp_path):
    # A sink of one branch of ten nano units against a ninth of a PMOS unit over ten, at tt
    corner = corners()["tt"]
    lines = [
        "Nano lines at tt: one sink of 1/10", corner.libraries(), f"Vdd vdd 0 dc {corner.vdd:g}",
        *bias.circuit_lines(), *distribution.nano_lines(),
        *distribution.sink_lines("probe", "out", 1, 10), "Vout out 0 dc 0.15",
        ".control", "set num_threads=1", "op",
        "let ratio = -i(Vout) / (i(Vcore) / 2)", echo("ratio", "ratio"),
        "let line = i(Vnnsense) / (i(Vcore) / 2)", echo("line", "line"),
        ".endc", ".end", ""]
    values = run(tmp_path, "\n".join(lines), ("ratio", "line"))
    assert values["line"] == pytest.approx(1 / distribution.NANO_SERIES, rel=0.03)
    hand = 1 / distribution.NANO_SERIES / 10
    assert values["ratio"] == pytest.approx(hand, rel=0.15)
    assert values["ratio"] != pytest.approx(2 * hand, rel=0.15)
    assert values["ratio"] != pytest.approx(hand / 2, rel=0.15)
